# Folds Magic's flat extraction of a drawn cell (one device per finger) into multi-finger kit devices,
# and keeps every parasitic capacitor as extracted. The output goes to build/ and is never committed.
#
# Fingers in parallel (same model, length, gate, body, and drain and source in either order) are dealt
# round robin to as many instances as the schematic has on those nets. The kit draws mismatch once per
# instance, so a bank of matched units keeps its count, and its statistics, in the extracted core.
# A bank on a net that only the layout names (an unlabelled internal node) is one device, turned so
# that its drain is the first of its two nets in sort order. Resistors and capacitors are kept as drawn.

lassign $argv extracted_path schematic_path output_path

proc read_cards {path} {
    set file [open $path]
    set cards {}
    foreach line [split [read $file] \n] {
        if {[string match +* $line]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    close $file
    return $cards
}

proc si {value} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set unit [string index $value end]
    if {[dict exists $scale $unit]} {
        return [expr {[string range $value 0 end-1] * [dict get $scale $unit]}]
    }
    return [expr {double($value)}]
}

# kit MOS card: name d g s b model key=value ...
proc device {card} {
    set words [regexp -all -inline {\S+} $card]
    set params {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set params [string tolower $key] $value
    }
    return [list [lrange $words 1 4] [lindex $words 5] $params]
}

proc bank_key {model length gate body drain source} {
    return [list $model [format %.3f [expr {[si $length] * 1e6}]] $gate $body \
        [lsort [list $drain $source]]]
}

# schematic instances per bank, and which side is the drain
set banks [dict create]
set subcircuit {}
foreach card [read_cards $schematic_path] {
    if {[string match .subckt* $card]} {set subcircuit [regexp -all -inline {\S+} $card]}
    if {![string match {[Xx]*} $card]} continue
    if {![string match sg13_*mos [lindex [regexp -all -inline {\S+} $card] 5]]} continue
    lassign [device $card] nets model params
    lassign $nets drain gate source body
    set key [bank_key $model [dict get $params l] $gate $body $drain $source]
    dict incr banks $key
    set drains($key) $drain
}

# fingers per bank, turned so that the drain is the schematic's
set header {}
set capacitors {}
set passives {}
set fingers [dict create]
set finger_count 0
set capacitance 0.0
foreach card [read_cards $extracted_path] {
    switch -glob -- $card {
        .subckt* {set header $card}
        C* {
            lappend capacitors $card
            set capacitance [expr {$capacitance + [si [lindex $card 3]]}]
        }
        X* {
            set words [regexp -all -inline {\S+} $card]
            if {![string match sg13_*mos [lindex $words 5]]} {
                lappend passives [lrange $words 1 end]
                continue
            }
            lassign [device $card] nets model params
            lassign $nets drain gate source body
            set key [bank_key $model [dict get $params l] $gate $body $drain $source]
            if {[info exists drains($key)]} {
                set turn [expr {$drains($key) ne $drain}]
            } else {
                set turn [expr {[string compare $drain $source] > 0}]
            }
            if {$turn} {
                lassign [list $source $drain] drain source
                foreach {a b} {ad as pd ps} {
                    set swap [dict get $params $a]
                    dict set params $a [dict get $params $b]
                    dict set params $b $swap
                }
            }
            dict lappend fingers $key [list $drain $source $params]
            incr finger_count
        }
        .ends* - {} - \** - .end {}
        default {error "unexpected card in $extracted_path: $card"}
    }
}
if {$header eq "" || $finger_count == 0} {
    error "$extracted_path holds no extracted subcircuit"
}

# magic names the flattened copy, so the schematic gives the name, and the ports must agree in order
if {[lrange [regexp -all -inline {\S+} $header] 2 end] ne [lrange $subcircuit 2 end]} {
    error "ports of $extracted_path differ from the schematic's: $header"
}
set header [join $subcircuit]

# the nets that a port, a transistor or a drawn resistor or capacitor touches
foreach net [lrange $header 2 end] {set terminal($net) 1}
foreach key [dict keys $fingers] {
    foreach finger [dict get $fingers $key] {
        lassign $finger drain source
        set terminal($drain) 1
        set terminal($source) 1
    }
    lassign $key model length gate body
    set terminal($gate) 1
    set terminal($body) 1
}
foreach passive $passives {
    foreach word [lrange $passive 0 end] {
        if {[string first = $word] < 0} {set terminal($word) 1}
    }
}

# one kit device per instance, fingers dealt round robin
set out [open $output_path w]
puts $out "* [lindex $header 1], extracted by Magic, fingers folded by layout/reduce.tcl"
puts $out $header
set index 0
foreach key [lsort [dict keys $fingers]] {
    set list [dict get $fingers $key]
    set count [expr {[dict exists $banks $key] ? [dict get $banks $key] : 1}]
    if {[llength $list] % $count != 0} {
        error "bank $key: [llength $list] fingers do not split into $count equal instances"
    }
    lassign $key model length gate body
    for {set unit 0} {$unit < $count} {incr unit} {
        array set sum {w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0}
        set ng 0
        for {set i $unit} {$i < [llength $list]} {incr i $count} {
            lassign [lindex $list $i] drain source params
            foreach name {w ad as pd ps} {
                set sum($name) [expr {$sum($name) + [si [dict get $params $name]]}]
            }
            incr ng
        }
        puts $out [format "XR%d %s %s %s %s %s w=%.6gu l=%su ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu pre_layout=0" \
            $index $drain $gate $source $body $model [expr {$sum(w) * 1e6}] $length $ng \
            [expr {$sum(ad) * 1e12}] [expr {$sum(as) * 1e12}] [expr {$sum(pd) * 1e6}] [expr {$sum(ps) * 1e6}]]
        incr index
    }
}
# Magic lists the capacitors in an order that changes from one extraction to the next, and the
# order moved the model's P1dB by 0.01 dB through the solver's pivoting; sorted by their nets and
# renumbered, they come out the same from every build
set keyed {}
set body_caps 0
set body_capacitance 0.0
foreach card $capacitors {
    lassign $card name a b value
    # Magic extracts each resistor's body as a conductor of its own (xres) that no device or port
    # touches; the kit's resistor model carries that capacitance, and a floating node leaves the
    # operating point singular, so the capacitors of such nodes are dropped and counted
    if {!([info exists terminal($a)] && [info exists terminal($b)])} {
        incr body_caps
        set body_capacitance [expr {$body_capacitance + [si $value]}]
        continue
    }
    lappend keyed [list [lsort [list $a $b]] $value]
}
set number 0
foreach entry [lsort -index 0 $keyed] {
    lassign $entry nets value
    puts $out "C$number [lindex $nets 0] [lindex $nets 1] $value"
    incr number
}
# drawn resistors and MIM plates, in a fixed order for the same reason
set number 0
foreach passive [lsort $passives] {
    puts $out "XP$number [join $passive]"
    incr number
}
puts $out ".ends"
close $out

puts [format "%s: %d fingers into %d devices, %d resistors and MIM plates, %d capacitors, %.1f fF, and %d capacitors of resistor bodies dropped, %.1f fF" \
    $output_path $finger_count $index [llength $passives] [expr {[llength $capacitors] - $body_caps}] \
    [expr {($capacitance - $body_capacitance) * 1e15}] $body_caps [expr {$body_capacitance * 1e15}]]
