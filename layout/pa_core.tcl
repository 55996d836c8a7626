# device sizes (um), per side unless named otherwise
set hp(cs_width) 1800
set hp(cs_finger) 5
set hp(cs_units) 40
set hp(cg_width) 1100
set hp(rep_cs_width) 450
set hp(rep_cg_width) 275
set hp(peak_ma) 140
set hp(dis_width) 20

set lp(cs_width) 440
set lp(cs_finger) 2.5
set lp(cs_units) 8
set lp(cg_width) 500
set lp(rep_cs_width) 440
set lp(rep_cg_width) 500
set lp(peak_ma) 65
set lp(dis_width) 20

set hold_width 2
set cs_length 0.13
set cg_length 0.45

# the generators' pitches, the current density limits and the drawing procedures
source [file join [file dirname [info script]] common.tcl]

# current density, SG13G2 Process Specification, section 2.15 (11 years at 105 C), beyond
# layout/common.tcl: Metal2 to Metal5 2 mA/um above 0.3 um, TopMetal2 16 mA/um. A strip shared
# by two fingers carries two fingers' current. A strip collects its current evenly along the
# finger, so only the stretch next to its exit carries more than the generator's 0.2 um metal2
# can take, and only that stretch is widened.
set hv_strip 0.6
set hv_strip_ma [expr {2.0 * $hv_strip}]
set topmetal2_ma_um 16.0

# gap between common-source units
set unit_gap 2.0

# finger count for a width per unit, under a limit, with the half finger on the 5 nm grid
proc split_fingers {width limit} {
    set fingers [expr {int(ceil($width / $limit - 1e-9))}]
    for {set count 0} {$count < 200} {incr count} {
        set finger [expr {$width / $fingers}]
        if {abs($finger / 0.01 - round($finger / 0.01)) < 1e-6} {
            return [list $fingers [snap $finger]]
        }
        incr fingers
    }
    error "no finger width on the grid for $width um"
}

# half of a mirrored sequence, each kind spread evenly
proc interleave {counts} {
    set keyed {}
    foreach {kind count} $counts {
        for {set i 0} {$i < $count} {incr i} {
            lappend keyed [list [expr {($i + 0.5) / $count}] $kind]
        }
    }
    set half {}
    foreach item [lsort -real -index 0 $keyed] {
        lappend half [lindex $item 1]
    }
    return [concat [lreverse $half] $half]
}

file delete -force pa_core.mag
load pa_core
cellname delete (UNNAMED)

# unit sizes per cell
foreach name {hp lp} {
    upvar 0 $name cell
    set cell(unit_cs) [expr {double($cell(cs_width)) / $cell(cs_units)}]
    set cell(rep_units) [expr {int(round($cell(rep_cs_width) / $cell(unit_cs)))}]
    set cell(cs_fingers) [expr {int(round($cell(unit_cs) / $cell(cs_finger)))}]
    set peak_finger [expr {$cell(peak_ma) * $cell(cs_finger) / $cell(cs_width)}]
    if {2 * $peak_finger > 2 * $strip_ma} {
        error "$name common-source strip over its current limit"
    }
    set cell(cs_zone) [exit_zone $cell(cs_finger) [expr {2 * $peak_finger}]]
    set unit_cg [expr {double($cell(cg_width)) / $cell(cs_units)}]
    if {abs($unit_cg - double($cell(rep_cg_width)) / $cell(rep_units)) > 1e-6} {
        error "$name replica cascode is not scaled with its common source"
    }
    set finger_limit [expr {$hv_strip_ma * $cell(cg_width) / (2.0 * $cell(peak_ma))}]
    lassign [split_fingers $unit_cg $finger_limit] cell(cg_fingers) cell(cg_finger)
    set cg_strip_ma [expr {2.0 * $cell(peak_ma) * $cell(cg_finger) / $cell(cg_width)}]
    set cell(cg_zone) [exit_zone $cell(cg_finger) $cg_strip_ma]
    set cs_span [expr {$cell(cs_fingers) * $lv_pitch + 2 * $diff_end}]
    set cg_span [expr {$cell(cg_fingers) * $hv_pitch + 2 * $diff_end}]
    set cell(pitch) [snap [expr {max($cs_span, $cg_span) + $unit_gap}]]
    set cell(order) [interleave [list P [expr {$cell(cs_units) / 2}] N [expr {$cell(cs_units) / 2}] \
        R [expr {$cell(rep_units) / 2}]]]
    set cell(order) [concat D $cell(order) D]
}
set hp(nets) {P XHP_P N XHP_N R XRHP}
set lp(nets) {P XLP_P N XLP_N R XRLP}
set hp(gates) {P GHP_P N GHP_N R VB_HP D VSS}
set lp(gates) {P GLP_P N GLP_N R VB_LP D VSS}
set hp(taps) {P TAP_HP_P N TAP_HP_N R REPD}
set lp(taps) {P TAP_LP_P N TAP_LP_N R REPD}
set hp(cg_gates) {P VCG N VCG R VCGRHP}
set lp(cg_gates) {P VCG N VCG R VCGRLP}
set hp(off) HP_OFF
set lp(off) LP_OFF
set hp(hold) HOLD_HP
set lp(hold) HOLD_LP

# rows: common-source diffusion from y = 0, ties between the rows
set cs_top [expr {max($hp(cs_finger), $lp(cs_finger))}]
set tie_y [expr {$cs_top + 1.6}]
set cg_bottom [expr {$cs_top + 4.2}]
set cg_top [expr {$cg_bottom + max($hp(cg_finger), $lp(cg_finger))}]
# the replica line runs between the two sides, because the sides swing in antiphase
set xline_y [dict create P [expr {$cs_top + 0.45}] R [expr {$cs_top + 1.9}] N [expr {$cs_top + 3.35}]]

# buses below the rows
set vss_band {-1.8 -0.8}
set gate_y [dict create GHP_P -3.3 GLP_P -3.3 GHP_N -4.3 GLP_N -4.3 VB_HP -5.3 VB_LP -5.3 VSS -1.3]
set ring_bottom -6.3

# buses above the rows, each from its strip band up
set tap1_y [expr {$cg_top + 1.0}]
set tap2_y [expr {$tap1_y + 6.0}]
set line_y [dict create TAP1 $tap1_y TAP2 $tap2_y REPD [expr {$tap2_y + 3.0}] \
    VCG [expr {$tap2_y + 4.2}] VCGR [expr {$tap2_y + 5.4}]]
set ring_top [expr {$tap2_y + 6.8}]

proc bus_y {cell net} {
    global gate_y line_y
    upvar #0 $cell c
    if {[dict exists $gate_y $net]} {return [dict get $gate_y $net]}
    if {$net eq [dict get $c(taps) P]} {return [expr {[dict get $line_y TAP1] + 0.5}]}
    if {$net eq [dict get $c(taps) N]} {return [expr {[dict get $line_y TAP2] + 0.5}]}
    if {$net eq "REPD"} {return [expr {[dict get $line_y REPD] + 0.4}]}
    if {$net eq "VCG"} {return [expr {[dict get $line_y VCG] + 0.4}]}
    return [expr {[dict get $line_y VCGR] + 0.4}]
}

# strip from a device edge to a bus, with a via2 on the bus
proc strip_to {x from net cell width {parallel 0} {reach 0.5}} {
    set to [bus_y $cell $net]
    set half [expr {$width / 2.0}]
    if {$to < $from} {
        set low [expr {$to - 0.3}]
        set high [expr {$from + $reach}]
    } else {
        set low [expr {$from - $reach}]
        set high [expr {$to + 0.3}]
    }
    rect m2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    if {$parallel} {
        rect m3 [expr {$x - $half}] [expr {min($from, $to)}] [expr {$x + $half}] [expr {max($from, $to)}]
    }
    rect via2 [expr {$x - $half}] [expr {$to - 0.3}] [expr {$x + $half}] [expr {$to + 0.3}]
}

# gate bar carried into the gap on its left, then a metal2 riser to its bus
proc gate_to {x bar net cell} {
    set to [bus_y $cell $net]
    rect m1 [expr {$x - 0.9}] [expr {$bar - 0.08}] $x [expr {$bar + 0.08}]
    rect m1 [expr {$x - 0.9}] [expr {$bar - 0.15}] [expr {$x - 0.6}] [expr {$bar + 0.15}]
    rect m2 [expr {$x - 0.9}] [expr {min($bar, $to) - 0.15}] [expr {$x - 0.6}] [expr {max($bar, $to) + 0.15}]
    rect via1 [expr {$x - 0.9}] [expr {$bar - 0.15}] [expr {$x - 0.6}] [expr {$bar + 0.15}]
    rect via2 [expr {$x - 0.9}] [expr {$to - 0.3}] [expr {$x - 0.6}] [expr {$to + 0.3}]
}

# one cell: dummies, interleaved units, switches, guard ring
proc draw_cell {name x0} {
    global lv_pitch hv_pitch lv_strip hv_strip cs_length cg_length cs_top tie_y cg_bottom xline_y hold_width
    upvar #0 $name c
    set x $x0
    set plates {}
    foreach kind $c(order) {
        set center [expr {$x + $c(pitch) / 2.0}]
        set fingers $c(cs_fingers)
        place sg13_lv_nmos $c(cs_finger) $cs_length $fingers $center [expr {$c(cs_finger) / 2.0 - 0.095}] bottom
        set first [strip_x $center $fingers $lv_pitch 0]
        gate_to $first -0.22 [dict get $c(gates) $kind] $name
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [strip_x $center $fingers $lv_pitch $k]
            set half [expr {$lv_strip / 2.0}]
            # sources leave downwards and drains upwards, so the widened ends never face each other
            set zone [expr {max($c(cs_zone), 0.6)}]
            if {$kind eq "D" || $k % 2 == 0} {
                strip_to $sx $zone VSS $name $lv_strip 1 0
                rect via2 [expr {$sx - $half}] 0.1 [expr {$sx + $half}] [expr {$zone - 0.1}]
            } else {
                set low [expr {$c(cs_finger) - $zone}]
                rect via2 [expr {$sx - $half}] [expr {$low + 0.1}] [expr {$sx + $half}] [expr {$c(cs_finger) - 0.1}]
                rect m2 [expr {$sx - $half}] $low [expr {$sx + $half}] [expr {$cs_top + 1.1}]
                rect m3 [expr {$sx - $half}] $low [expr {$sx + $half}] [expr {$cs_top + 0.6}]
                rect via2 [expr {$sx - $half}] [expr {$cs_top + 0.6}] [expr {$sx + $half}] [expr {$cs_top + 1.0}]
            }
        }
        if {$kind ne "D"} {
            set fingers $c(cg_fingers)
            place sg13_hv_nmos $c(cg_finger) $cg_length $fingers $center [expr {$cg_bottom + $c(cg_finger) / 2.0 + 0.095}] top
            set first [strip_x $center $fingers $hv_pitch 0]
            set cg_high [expr {$cg_bottom + $c(cg_finger)}]
            gate_to $first [expr {$cg_high + 0.22}] [dict get $c(cg_gates) $kind] $name
            for {set k 0} {$k <= $fingers} {incr k} {
                set sx [strip_x $center $fingers $hv_pitch $k]
                set half [expr {$hv_strip / 2.0}]
                set zone [expr {max($c(cg_zone), 0.4)}]
                if {$k % 2 == 0} {
                    rect m2 [expr {$sx - $half}] [expr {$cs_top + 1.5}] [expr {$sx + $half}] [expr {$cg_bottom + $zone}]
                    rect via2 [expr {$sx - $half}] [expr {$cs_top + 2.2}] [expr {$sx + $half}] [expr {$cs_top + 2.7}]
                } else {
                    strip_to $sx [expr {$cg_high - $zone}] [dict get $c(taps) $kind] $name $hv_strip 0 0
                }
            }
            # plate joining the drains below to the sources above, tied to its side's line
            set left [expr {$x + 0.6}]
            set right [expr {$x + $c(pitch) - 0.6}]
            set line [dict get $xline_y $kind]
            rect m3 $left [expr {$cs_top + 0.4}] $right [expr {max($line + 0.45, $cs_top + 2.8)}]
            rect via3 [expr {$left + 0.2}] $line [expr {$right - 0.2}] [expr {$line + 0.35}]
        }
        set x [expr {$x + $c(pitch)}]
    }
    set array_end $x

    # side lines joining the plates of each side
    foreach kind {P N R} {
        set line [dict get $xline_y $kind]
        rect m4 [expr {$x0 + 0.4}] [expr {$line - 0.05}] [expr {$array_end - 0.4}] [expr {$line + 0.4}]
    }

    # gate-disable switches, cut into fingers as wide as the common source
    set x [expr {$array_end + 1.5}]
    set fingers [expr {int(round($c(dis_width) / $c(cs_finger)))}]
    set span [expr {$fingers * $hv_pitch + 2.0}]
    set bars {}
    foreach kind {P N} {
        set center [expr {$x + $span / 2.0}]
        place sg13_hv_nmos $c(cs_finger) $cg_length $fingers $center [expr {$c(cs_finger) / 2.0 + 0.095}] top
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [strip_x $center $fingers $hv_pitch $k]
            if {$k % 2 == 0} {
                strip_to $sx $c(cs_finger) VSS $name 0.3
            } else {
                strip_to $sx $c(cs_finger) [dict get $c(gates) $kind] $name 0.3
            }
        }
        lappend bars [strip_x $center $fingers $hv_pitch 0] [strip_x $center $fingers $hv_pitch $fingers]
        set x [expr {$x + $span}]
    }
    set bar [expr {$c(cs_finger) + 0.22}]
    rect m1 [lindex $bars 0] [expr {$bar - 0.08}] [lindex $bars end] [expr {$bar + 0.08}]
    set c(off_at) [list [expr {([lindex $bars 1] + [lindex $bars 2]) / 2.0}] $bar]

    # replica hold switch
    set center [expr {$x + 1.5}]
    place sg13_hv_nmos $hold_width $cg_length 1 $center [expr {$cg_bottom + $hold_width / 2.0 - 0.095}] bottom
    set source [strip_x $center 1 $hv_pitch 0]
    set drain [strip_x $center 1 $hv_pitch 1]
    strip_to $source $cg_bottom VSS $name 0.3
    strip_to $drain [expr {$cg_bottom + $hold_width}] [dict get $c(cg_gates) R] $name 0.3
    set bar [expr {$cg_bottom - 0.22}]
    rect m1 $drain [expr {$bar - 0.08}] [expr {$drain + 1.0}] [expr {$bar + 0.08}]
    set c(hold_at) [list [expr {$drain + 0.8}] $bar]
    set c(x0) $x0
    set c(x1) [expr {$x + 3.5}]
}

set hp_start 2.0
draw_cell hp $hp_start
set lp_start [expr {$hp(x1) + 4.0}]
draw_cell lp $lp_start
set right_end $lp(x1)

# via bands from a metal3 band up to a top metal bus, drawn away from the rows
proc stack {x1 x2 y direction top bus_width} {
    set layers {via3 via4 via5 via6}
    set heights {0.65 0.8 1.5 2.6}
    set edge [expr {$y + $direction * 1.0}]
    set spans [list [lsort -real [list $y $edge]]]
    foreach layer $layers height $heights {
        set near [expr {$edge + $direction * 0.1}]
        set edge [expr {$near + $direction * $height}]
        lappend spans [lsort -real [list $near $edge]]
        if {"m[string index $layer end]" eq "m[expr {[string index $top end] - 1}]"} break
    }
    set metals {m3 m4 m5 m6 m7}
    set margins {0.05 0.05 0.1 0.5}
    for {set i 1} {$i < [llength $spans]} {incr i} {
        set both [concat [lindex $spans [expr {$i - 1}]] [lindex $spans $i]]
        set margin [lindex $margins [expr {$i - 1}]]
        set low [expr {[tcl::mathfunc::min {*}$both] - $margin}]
        set high [expr {[tcl::mathfunc::max {*}$both] + $margin}]
        rect [lindex $metals [expr {$i - 1}]] $x1 $low $x2 $high
    }
    lassign [lindex $spans end] low high
    if {$bus_width < 0} {
        rect $top $x1 [expr {$high + 0.55 + $bus_width}] $x2 [expr {$high + 0.55}]
    } elseif {$direction > 0} {
        rect $top $x1 [expr {$low - 0.55}] $x2 [expr {$low - 0.55 + $bus_width}]
    } else {
        rect $top $x1 [expr {$high + 0.55 - $bus_width}] $x2 [expr {$high + 0.55}]
    }
    for {set i 1} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans $i] low high
        set inset [expr {$i >= 3 ? 0.6 : 0.1}]
        rect [lindex $layers [expr {$i - 1}]] [expr {$x1 + $inset}] $low [expr {$x2 - $inset}] $high
    }
}

# substrate tie line, drawn as the kit's guard ring draws its sides
proc tie_line {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect psc [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    rect psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# buses
set vss_width [expr {ceil(($hp(peak_ma) + $lp(peak_ma)) * 2 / $topmetal1_ma_um) + 0.5}]
set left [expr {$hp_start - 1.6}]
set right [expr {$right_end + 0.6}]
rect m3 $left [lindex $vss_band 0] $right [lindex $vss_band 1]
stack $left $right [lindex $vss_band 1] -1 m6 $vss_width
foreach net {REPD VCG} {
    set y [dict get $line_y $net]
    rect m3 $left $y $right [expr {$y + 0.8}]
}
foreach name {hp lp} {
    upvar 0 $name c
    set x1 [expr {$c(x0) - 0.6}]
    set x2 [expr {$c(x1) - 0.6}]
    foreach kind {P N R} {
        set y [dict get $gate_y [dict get $c(gates) $kind]]
        rect m3 $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
    }
    set y [dict get $line_y VCGR]
    rect m3 $x1 $y $x2 [expr {$y + 0.8}]
    set tap_width [expr {ceil($c(peak_ma) / $topmetal1_ma_um) + 0.5}]
    stack $x1 $x2 [dict get $line_y TAP1] 1 m6 [expr {-$tap_width}]
    stack $x1 $x2 [dict get $line_y TAP2] 1 m7 [expr {ceil($c(peak_ma) / $topmetal2_ma_um) + 0.5}]

    # guard ring and the tie line between the rows, strapped to VSS at both ends
    set ring_left [expr {$c(x0) - 1.0}]
    set ring_right $c(x1)
    box values [snap $ring_left]um [snap $ring_bottom]um [snap $ring_right]um [snap $ring_top]um
    sg13g2::guard_ring_draw psc psd
    tie_line $ring_left $ring_right $tie_y
    foreach {edge inward} [list $ring_left 1 $ring_right -1] {
        set near [expr {$edge + $inward * 0.08}]
        set far [expr {$edge + $inward * 0.7}]
        set a [expr {min($near, $far)}]
        set b [expr {max($near, $far)}]
        rect m1 $a -1.65 $b -0.95
        rect m2 $a -1.65 $b -0.95
        rect via1 [expr {$a + 0.1}] -1.55 [expr {$b - 0.05}] -1.05
        rect m2 $a -2.4 $b -0.95
        rect via2 [expr {$a + 0.1}] -2.3 [expr {$b - 0.05}] -1.8
    }
}

# pins in the schematic's order
proc pin {name layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}
set pin_x [expr {$hp_start + 0.2}]
set lp_x [expr {$lp_start + 0.2}]
pin VSS m6 $pin_x -6.0
pin TAP_HP_P m6 $pin_x [expr {[dict get $line_y TAP1] + 2.0}]
pin TAP_HP_N m7 $pin_x [expr {[dict get $line_y TAP2] + 6.0}]
pin TAP_LP_P m6 $lp_x [expr {[dict get $line_y TAP1] + 2.0}]
pin TAP_LP_N m7 $lp_x [expr {[dict get $line_y TAP2] + 6.0}]
pin VCG m3 $pin_x [expr {[dict get $line_y VCG] + 0.4}]
foreach name {hp lp} prefix {HP LP} {
    upvar 0 $name c
    set x [expr {$c(x0) + 0.2}]
    set gates($name) [list [dict get $c(gates) P] [dict get $c(gates) N]]
}
foreach {net name} {GHP_P hp GHP_N hp GLP_P lp GLP_N lp} {
    pin $net m3 [expr {[set ${name}(x0)] + 0.2}] [dict get $gate_y $net]
}
foreach {net name kind} {XHP_P hp P XHP_N hp N XLP_P lp P XLP_N lp N} {
    pin $net m4 [expr {[set ${name}(x0)] + 0.6}] [expr {[dict get $xline_y $kind] + 0.2}]
}
pin HP_OFF m1 {*}$hp(off_at)
pin LP_OFF m1 {*}$lp(off_at)
pin VB_HP m3 [expr {$hp(x0) + 0.2}] [dict get $gate_y VB_HP]
pin VB_LP m3 [expr {$lp(x0) + 0.2}] [dict get $gate_y VB_LP]
pin VCGRHP m3 [expr {$hp(x0) + 0.2}] [expr {[dict get $line_y VCGR] + 0.4}]
pin VCGRLP m3 [expr {$lp(x0) + 0.2}] [expr {[dict get $line_y VCGR] + 0.4}]
pin HOLD_HP m1 {*}$hp(hold_at)
pin HOLD_LP m1 {*}$lp(hold_at)
pin REPD m3 $pin_x [expr {[dict get $line_y REPD] + 0.4}]
pin XRHP m4 [expr {$hp(x0) + 0.6}] [expr {[dict get $xline_y R] + 0.2}]
pin XRLP m4 [expr {$lp(x0) + 0.6}] [expr {[dict get $xline_y R] + 0.2}]

writeall force
gds write pa_core.gds
quit -noprompt
