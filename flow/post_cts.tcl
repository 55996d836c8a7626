# port delays move to the built tree's mean arrival, then setup and hold are repaired
set ::clock_tree_built 1
source $::env(JACTAP_SDC)
repair_timing_helper
detailed_placement
