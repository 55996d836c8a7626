# capacitance only, because magic extracts no inductance and the buses carry no resistance model;
# the cell is named by the environment variable CELL and written to CELL.magic.spice
crashbackups stop
set top $env(CELL)
drc off
addpath ../layout
load $top

# magic lumps a node's junction area onto one device of a hierarchy, so the core is flattened first,
# and the device cells lose their terminal labels (D0, S1, G) in memory so that only the ports name nets
foreach cell [cellname list children $top] {
    load $cell
    box values -1000um -1000um 1000um 1000um
    erase labels
}
load $top
flatten ${top}_flat
load ${top}_flat
select top cell
extract path .
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $top.magic.spice ${top}_flat
quit -noprompt
