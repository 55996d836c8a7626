# device sizes (um) from the schematic, one column a clamp
set clamp(HP) {width 2400 fingers 240 detector 240 detector_fingers 24 cap 115}
set clamp(LP) {width 800 fingers 80 detector 120 detector_fingers 12 cap 82}
set columns {HP_P HP HP_N HP LP_P LP LP_N LP}
set clamp_length 0.13
set detector_length 0.45
set enable_width 2
set resistor_width 0.5
set resistor_length 44
set top_units 10

# the generators' pitches, the current density limits and the drawing procedures
source [file join [file dirname [info script]] common.tcl]

# Each clamp sinks about 11 mA mean at ff_cold, and its wiring is sized for four times that.
set clamp_ma 44.0
set hv_strip 0.3

proc place_resistor {x y} {
    global resistor_width resistor_length
    set cell [magic::gencell_makecell sg13g2::rhigh w $resistor_width l $resistor_length guard 0 bar 0]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

# metal2 from a device edge to a metal3 bus, with metal3 beside it over the exit zone
proc strip_to {x from to width {zone 0} {reach 0.5}} {
    set half [expr {$width / 2.0}]
    set overlap [expr {max($zone, $reach)}]
    if {$to < $from} {
        rect m2 [expr {$x - $half}] [expr {$to - 0.3}] [expr {$x + $half}] [expr {$from + $overlap}]
        set inner [expr {$from + $zone}]
    } else {
        rect m2 [expr {$x - $half}] [expr {$from - $overlap}] [expr {$x + $half}] [expr {$to + 0.3}]
        set inner [expr {$from - $zone}]
    }
    if {$zone > 0} {
        rect m3 [expr {$x - $half}] [expr {min($inner, $to)}] [expr {$x + $half}] [expr {max($inner, $to)}]
        rect via2 [expr {$x - $half}] [expr {min($inner, $from) + 0.1}] [expr {$x + $half}] [expr {max($inner, $from) - 0.1}]
    }
    rect via2 [expr {$x - $half}] [expr {$to - 0.3}] [expr {$x + $half}] [expr {$to + 0.3}]
}

# gate bar carried into the gap on its left, then a metal2 riser to its bus
proc gate_to {x bar to} {
    rect m1 [expr {$x - 0.9}] [expr {$bar - 0.08}] $x [expr {$bar + 0.08}]
    rect m1 [expr {$x - 0.9}] [expr {$bar - 0.15}] [expr {$x - 0.6}] [expr {$bar + 0.15}]
    rect m2 [expr {$x - 0.9}] [expr {min($bar, $to) - 0.15}] [expr {$x - 0.6}] [expr {max($bar, $to) + 0.15}]
    rect via1 [expr {$x - 0.9}] [expr {$bar - 0.15}] [expr {$x - 0.6}] [expr {$bar + 0.15}]
    rect via2 [expr {$x - 0.9}] [expr {$to - 0.3}] [expr {$x - 0.6}] [expr {$to + 0.3}]
}

# metal3 up to a top metal over one rectangle
proc stack {x1 y1 x2 y2 top} {
    set metals {m3 m4 m5 m6 m7}
    set vias {via3 via4 via5 via6}
    # magic writes no TopVia2 cut into an area much under 2 um, so that via is inset less
    set insets {0.1 0.1 0.6 0.3}
    set last [lsearch $metals $top]
    for {set i 0} {$i <= $last} {incr i} {
        rect [lindex $metals $i] $x1 $y1 $x2 $y2
    }
    for {set i 0} {$i < $last} {incr i} {
        set inset [lindex $insets $i]
        rect [lindex $vias $i] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# via from metal1 up to a metal layer at one point
proc tie_up {x y top} {
    set layers {via1 via2 via3}
    set metals {m2 m3 m4}
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    foreach via $layers metal $metals {
        rect $via [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        if {$metal eq $top} break
    }
}

proc tap_line {x1 x2 y contact diffusion} {
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc ring {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    sg13g2::guard_ring_draw psc psd
}

file delete -force inner_clamp.mag
load inner_clamp
cellname delete (UNNAMED)

# rows from the bottom: divider feed, resistors, gate buses, detectors, inner-node bands,
# clamps in their n-well, V12 line, VSS band, gate hold capacitors
set feed_y -24.6
set resistor_y 0.0
set resistor_end [expr {$resistor_length / 2.0 + 0.28}]
set gate_y 24.6
set detector_bottom 28.0
set detector_top [expr {$detector_bottom + 10.0}]
set node_bottom [expr {$detector_top + 2.0}]
set node_top [expr {$node_bottom + ceil($clamp_ma / $topmetal1_ma_um) + 0.5}]
set clamp_bottom [expr {$node_top + 2.0}]
set clamp_top [expr {$clamp_bottom + 10.0}]
set tap_y [expr {$clamp_top + 1.2}]
set vss_bottom [expr {$tap_y + 2.5}]
set vss_top [expr {$vss_bottom + ceil(4 * $clamp_ma / $topmetal1_ma_um) + 0.5}]
set cap_bottom [expr {$vss_top + 2.5}]
set left_gutter 1.5
set right_gutter 6.5
set column_gap 1.0

# divider, its bleed units and the enables at the left
set bias_start 1.0
set resistor_pitch 2.0
for {set i 0} {$i <= $top_units} {incr i} {
    set x [expr {$bias_start + $i * $resistor_pitch}]
    place_resistor $x $resistor_y
    strip_to $x [expr {-$resistor_end}] $feed_y 0.36 0 0
    if {$i < $top_units} {
        strip_to $x $resistor_end $gate_y 0.36 0 0
    } else {
        set divider_x $x
    }
}

# V12 line over the bleed units, and its riser to the tap lines
set last_top [expr {$bias_start + ($top_units - 1) * $resistor_pitch}]
rect m3 [expr {$bias_start - 0.5}] [expr {$gate_y - 0.4}] [expr {$last_top + 0.5}] [expr {$gate_y + 0.4}]
set v12_x [expr {$bias_start + 0.5}]
rect m4 [expr {$v12_x - 0.5}] [expr {$gate_y - 0.4}] [expr {$v12_x + 0.5}] [expr {$tap_y + 0.5}]
rect via3 [expr {$v12_x - 0.4}] [expr {$gate_y - 0.3}] [expr {$v12_x + 0.4}] [expr {$gate_y + 0.3}]

# enables, drains on the divider line and sources on their ring
set divider_y [expr {$resistor_end + 4.0}]
set enable_bottom [expr {$divider_y + 2.0}]
set enable_top [expr {$enable_bottom + $enable_width}]
set enable_left [expr {$divider_x + 3.0}]
rect m2 [expr {$divider_x - 0.18}] $resistor_end [expr {$divider_x + 0.18}] [expr {$divider_y + 0.3}]
rect via2 [expr {$divider_x - 0.18}] [expr {$divider_y - 0.3}] [expr {$divider_x + 0.18}] [expr {$divider_y + 0.3}]
set enable_pins {}
foreach net {HP_ON LP_ON} offset {2.0 4.5} {
    set center [expr {$enable_left + $offset}]
    place sg13_lv_nmos $enable_width $clamp_length 1 $center [expr {$enable_bottom + $enable_width / 2.0 - 0.095}] bottom
    set source [strip_x $center 1 $lv_pitch 0]
    set drain [strip_x $center 1 $lv_pitch 1]
    strip_to $drain $enable_bottom $divider_y $lv_strip
    rect m2 [expr {$source - 0.14}] [expr {$enable_top - 0.3}] [expr {$source + 0.14}] [expr {$enable_top + 2.2}]
    rect via1 [expr {$source - 0.14}] [expr {$enable_top + 1.8}] [expr {$source + 0.14}] [expr {$enable_top + 2.2}]
    set bar [expr {$enable_bottom - 0.22}]
    rect m1 [expr {$source - 0.9}] [expr {$bar - 0.08}] $source [expr {$bar + 0.08}]
    rect m1 [expr {$source - 0.9}] [expr {$bar - 0.15}] [expr {$source - 0.6}] [expr {$bar + 0.15}]
    rect via1 [expr {$source - 0.9}] [expr {$bar - 0.15}] [expr {$source - 0.6}] [expr {$bar + 0.15}]
    rect m2 [expr {$source - 0.9}] [expr {$bar - 0.15}] [expr {$source - 0.6}] [expr {$bar + 0.6}]
    lappend enable_pins $net [expr {$source - 0.75}] [expr {$bar + 0.3}]
}
set enable_right [expr {$enable_left + 6.5}]
rect m3 [expr {$divider_x - 0.5}] [expr {$divider_y - 0.3}] [expr {$enable_right - 1.0}] [expr {$divider_y + 0.3}]

# enable ring strapped up to the VSS band
set ring_top [expr {$enable_top + 2.0}]
ring $enable_left [expr {$divider_y + 0.9}] $enable_right $ring_top
set bias_vss_x [expr {$enable_right + 1.0}]
rect m1 $enable_right [expr {$ring_top - 0.3}] [expr {$bias_vss_x + 0.3}] [expr {$ring_top + 0.08}]
rect via1 [expr {$bias_vss_x - 0.3}] [expr {$ring_top - 0.3}] [expr {$bias_vss_x + 0.3}] [expr {$ring_top + 0.08}]
rect m2 [expr {$bias_vss_x - 0.3}] [expr {$ring_top - 0.3}] [expr {$bias_vss_x + 0.3}] [expr {$vss_bottom + 1.0}]
rect via2 [expr {$bias_vss_x - 0.3}] [expr {$vss_bottom + 0.3}] [expr {$bias_vss_x + 0.3}] [expr {$vss_bottom + 0.9}]

# one column per clamp, the P and N clamps of a cell side by side
set x0 [expr {$bias_vss_x + 2.0}]
set node_pins {}
foreach {name size} $columns {
    set spec $clamp($size)
    set fingers [dict get $spec fingers]
    set finger [expr {double([dict get $spec width]) / $fingers}]
    set detector_fingers [dict get $spec detector_fingers]
    set detector_finger [expr {double([dict get $spec detector]) / $detector_fingers}]
    set cap [dict get $spec cap]
    set clamp_span [expr {$fingers * $lv_pitch + 2 * $diff_end}]
    set inner [expr {max($clamp_span, $cap + 4.2)}]
    set inner_left [expr {$x0 + $left_gutter}]
    set inner_right [expr {$inner_left + $inner}]
    set center [expr {($inner_left + $inner_right) / 2.0}]

    # gate bus and its feed unit
    rect m3 $x0 [expr {$gate_y - 0.4}] [expr {$inner_right + $right_gutter}] [expr {$gate_y + 0.4}]
    set feed_x [expr {$inner_left + 1.0}]
    place_resistor $feed_x $resistor_y
    strip_to $feed_x [expr {-$resistor_end}] $feed_y 0.36 0 0
    strip_to $feed_x $resistor_end $gate_y 0.36 0 0

    # detector at the right, its gate and drain on the gate bus
    set detector_span [expr {$detector_fingers * $hv_pitch + 2 * $diff_end}]
    set detector_center [expr {$inner_right - 2.5 - $detector_span / 2.0}]
    place sg13_hv_nmos $detector_finger $detector_length $detector_fingers $detector_center \
        [expr {$detector_bottom + $detector_finger / 2.0 - 0.095}] bottom
    for {set k 0} {$k <= $detector_fingers} {incr k} {
        set sx [strip_x $detector_center $detector_fingers $hv_pitch $k]
        if {$k % 2 == 0} {
            strip_to $sx $detector_top $node_bottom $hv_strip
        } else {
            strip_to $sx $detector_bottom $gate_y $hv_strip
        }
    }
    set first [strip_x $detector_center $detector_fingers $hv_pitch 0]
    gate_to $first [expr {$detector_bottom - 0.22}] $gate_y
    set ring_left [expr {$first - 2.0}]
    set ring_right [expr {$inner_right - 0.5}]
    ring $ring_left [expr {$detector_bottom - 1.4}] $ring_right [expr {$detector_top + 0.9}]

    # detector ring strapped up to the VSS band
    set riser_x [expr {$inner_right + 2.3}]
    set strap_y [expr {($detector_bottom + $detector_top) / 2.0}]
    rect m1 [expr {$ring_right - 0.08}] [expr {$strap_y - 0.3}] [expr {$riser_x + 0.3}] [expr {$strap_y + 0.3}]
    rect via1 [expr {$riser_x - 0.3}] [expr {$strap_y - 0.3}] [expr {$riser_x + 0.3}] [expr {$strap_y + 0.3}]
    rect m2 [expr {$riser_x - 0.3}] [expr {$strap_y - 0.3}] [expr {$riser_x + 0.3}] [expr {$vss_bottom + 1.0}]
    rect via2 [expr {$riser_x - 0.3}] [expr {$vss_bottom + 0.3}] [expr {$riser_x + 0.3}] [expr {$vss_bottom + 0.9}]

    # inner-node band, carried on TopMetal1
    stack $inner_left $node_bottom $inner_right $node_top m6
    lappend node_pins [string toupper X$name] [expr {$inner_left + 1.0}] [expr {($node_bottom + $node_top) / 2.0}]

    # clamp, sources down to the node band and drains up to VSS
    place sg13_lv_pmos $finger $clamp_length $fingers $center [expr {$clamp_bottom + $finger / 2.0 - 0.095}] bottom
    set strip_current [expr {2.0 * $clamp_ma / $fingers}]
    set zone [exit_zone $finger $strip_current]
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [strip_x $center $fingers $lv_pitch $k]
        if {$k % 2 == 0} {
            strip_to $sx $clamp_top $vss_bottom $lv_strip $zone
        } else {
            strip_to $sx $clamp_bottom $node_top $lv_strip $zone
        }
    }
    set first [strip_x $center $fingers $lv_pitch 0]
    gate_to $first [expr {$clamp_bottom - 0.22}] $gate_y

    # n-well with its V12 tap line along the top
    set well_left [expr {$center - $clamp_span / 2.0 - 2.0}]
    set well_right [expr {$center + $clamp_span / 2.0 + 2.0}]
    rect nwell $well_left [expr {$clamp_bottom - 1.0}] $well_right [expr {$tap_y + 0.8}]
    tap_line [expr {$well_left + 0.5}] [expr {$well_right - 0.5}] $tap_y nsc nsd
    tie_up [expr {$well_right - 0.8}] $tap_y m4
    tie_up [expr {$well_left + 0.8}] $tap_y m4

    # hold capacitor over the VSS band as four equal plates, because one MIM may not exceed 5625 um2 (MIM.g),
    # the top plates joined on TopMetal2 and carried down the right gutter
    set plate [expr {$cap / 2.0}]
    set plate_pitch [expr {$plate + 3.0}]
    set cap_span [expr {$plate_pitch + $plate + 1.2}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $plate l $plate wmax $plate lmax $plate]
    set cap_y [expr {$cap_bottom + $cap_span / 2.0}]
    set feed_left [expr {$inner_right + 3.0}]
    set feed_right [expr {$inner_right + 6.0}]
    foreach dy {-0.5 0.5} {
        set py [expr {$cap_y + $dy * $plate_pitch}]
        foreach dx {-0.5 0.5} {
            set px [expr {$center + $dx * $plate_pitch}]
            box values [snap $px]um [snap $py]um [snap $px]um [snap $py]um
            getcell $cell child 0 0
            rect via6 [expr {$px - 1.2}] [expr {$py - 1.2}] [expr {$px + 1.2}] [expr {$py + 1.2}]
        }
        rect m7 [expr {$center - 0.5 * $plate_pitch - 1.5}] [expr {$py - 1.5}] $feed_right [expr {$py + 1.5}]
    }
    set cap_half [expr {$cap_span / 2.0}]
    rect m5 [expr {$center - $cap_half}] [expr {$vss_top - 1.0}] [expr {$center + $cap_half}] [expr {$cap_bottom + $cap_span}]
    rect m7 $feed_left [expr {$gate_y - 1.5}] $feed_right [expr {$cap_y + 0.5 * $plate_pitch + 1.5}]
    stack $feed_left [expr {$gate_y - 1.5}] $feed_right [expr {$gate_y + 1.5}] m7

    set x0 [expr {$inner_right + $right_gutter + $column_gap}]
}
set right_end $x0

# shared lines
rect m3 [expr {$bias_start - 0.5}] [expr {$feed_y - 0.4}] [expr {$right_end - 1.0}] [expr {$feed_y + 0.4}]
rect m4 [expr {$bias_start}] [expr {$tap_y - 0.5}] [expr {$right_end - 1.0}] [expr {$tap_y + 0.5}]
stack [expr {$bias_start - 0.5}] $vss_bottom [expr {$right_end - 1.0}] $vss_top m6

# pins in the schematic's order
proc pin {name layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}
foreach {net x y} $node_pins {
    pin $net m6 $x $y
}
foreach {net x y} $enable_pins {
    pin $net m2 $x $y
}
pin V12 m4 [expr {$bias_start + 0.5}] $tap_y
pin VSS m6 [expr {$bias_start + 0.5}] [expr {($vss_bottom + $vss_top) / 2.0}]

writeall force
gds write inner_clamp.gds
quit -noprompt
