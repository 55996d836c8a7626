# capacitance only, because magic extracts no inductance and the buses carry no resistance model
crashbackups stop
drc off
addpath ../layout
load pa_core

# magic lumps a node's junction area onto one device of a hierarchy, so the core is flattened first,
# and the device cells lose their terminal labels (D0, S1, G) in memory so that only the ports name nets
foreach cell [cellname list children pa_core] {
    load $cell
    box values -1000um -1000um 1000um 1000um
    erase labels
}
load pa_core
flatten pa_core_flat
load pa_core_flat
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
ext2spice -o magic.spice pa_core_flat
quit -noprompt
