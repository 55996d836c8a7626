# Magic writes rhigh resistors without their nSD (7/0) and EXTBlock (111/0) layers, so the kit's DRC and
# a read of the GDS see plain poly. Each rhigh cell's pSD (14/0) shape is copied onto both layers.
lassign $argv path

set file [open $path rb]
set data [read $file]
close $file

set out {}
set cell {}
set element {}
set layer -1
set datatype -1
set added 0
set offset 0
set size [string length $data]
while {$offset + 4 <= $size} {
    binary scan $data @${offset}Sucuc length type kind
    if {$length < 4} {error "bad record at byte $offset"}
    set record [string range $data $offset [expr {$offset + $length - 1}]]
    incr offset $length

    # records: 0x06 STRNAME, 0x08 BOUNDARY, 0x0D LAYER, 0x0E DATATYPE, 0x11 ENDEL
    switch -- $type {
        6 {set cell [string trimright [string range $record 4 end] \0]}
        8 {set element [list $record]; set layer -1; set datatype -1; continue}
        13 {binary scan $record @4S layer}
        14 {binary scan $record @4S datatype}
    }
    if {[llength $element]} {
        lappend element $record
        if {$type != 17} continue
        append out {*}$element
        if {[string match rhigh* $cell] && $layer == 14 && $datatype == 0} {
            foreach copy {7 111} {
                foreach part $element {
                    binary scan $part @2c part_type
                    if {$part_type == 13} {set part [binary format SccS 6 13 2 $copy]}
                    append out $part
                }
                incr added
            }
        }
        set element {}
        continue
    }
    append out $record
}

set file [open $path wb]
puts -nonewline $file $out
close $file
puts "$path: $added implant shapes added"
