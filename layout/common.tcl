# Constants and drawing procedures shared by the Magic Tcl scripts of the drawn cells
# (layout/pa_core.tcl, layout/inner_clamp.tcl), sourced by each before it draws.

# current density, SG13G2 Process Specification, section 2.15 (11 years at 105 C):
# Metal2 to Metal5 0.6 mA for a line of 0.2 to 0.3 um, TopMetal1 15 mA/um
set strip_ma 0.6
set exit_margin 0.25
set topmetal1_ma_um 15.0

# pitches and offsets of the kit's device generators
set lv_pitch 0.51
set hv_pitch 0.83
set diff_end 0.15
set lv_strip 0.28

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc place {device width length fingers x y contact} {
    set top [expr {$contact eq "top"}]
    set cell [magic::gencell_makecell sg13g2::$device w $width l $length nf $fingers \
        topc $top botc [expr {1 - $top}] conn_gates 1 viagate 0]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

proc strip_x {center fingers pitch index} {
    return [expr {$center + ($index - $fingers / 2.0) * $pitch}]
}

# length next to a strip's exit that carries more than one narrow strip can; a strip is
# widened only over that stretch, so one carrying more than two strips' current is refused
proc exit_zone {finger strip_current} {
    global strip_ma exit_margin
    if {$strip_current <= $strip_ma} {return 0.0}
    if {$strip_current > 2 * $strip_ma} {error "strip over its current limit"}
    return [snap [expr {$finger * (1.0 - $strip_ma / $strip_current) + $exit_margin}]]
}
