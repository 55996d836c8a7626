# gain compression of a power ramp, shared by the sweep bench and the model
#
# The high-power cell's gain expands before it compresses, so the 1 dB point is
# taken from the gain peak, not from the small-signal gain. The peak is a
# parabola through the highest gain and its two neighbours, and the crossing is
# interpolated linearly in input power. A ramp that never falls 1 dB below its
# peak has no compression point, and that is an error.

namespace eval compression {}

proc compression::check_ramp {pins pouts} {
    if {[llength $pins] != [llength $pouts]} {
        error "compression: [llength $pins] input powers against [llength $pouts] output powers"
    }
    if {[llength $pins] < 3} {
        error "compression: a ramp needs three points or more"
    }
    foreach value [concat $pins $pouts] {
        if {![string is double -strict $value]} {
            error "compression: '$value' is not a number"
        }
    }
    set last ""
    foreach pin $pins {
        if {$last ne "" && $pin <= $last} {
            error "compression: input powers must rise, $pin follows $last"
        }
        set last $pin
    }
}

# peak gain and the input power at which it stands
proc compression::peak {pins pouts} {
    check_ramp $pins $pouts
    set count [llength $pins]
    set best 0
    for {set i 0} {$i < $count} {incr i} {
        set gain [expr {double([lindex $pouts $i]) - [lindex $pins $i]}]
        if {$i == 0 || $gain > $best_gain} {
            set best $i
            set best_gain $gain
        }
    }
    set middle [expr {min(max($best, 1), $count - 2)}]
    foreach k {0 1 2} {
        set i [expr {$middle - 1 + $k}]
        set x($k) [expr {double([lindex $pins $i])}]
        set y($k) [expr {double([lindex $pouts $i]) - [lindex $pins $i]}]
    }

    # parabola through three points, in divided differences
    set d01 [expr {($y(1) - $y(0)) / ($x(1) - $x(0))}]
    set d12 [expr {($y(2) - $y(1)) / ($x(2) - $x(1))}]
    set curvature [expr {($d12 - $d01) / ($x(2) - $x(0))}]
    if {$curvature >= 0} {
        return [list $best_gain [lindex $pins $best]]
    }
    set slope [expr {$d01 - $curvature * ($x(0) + $x(1))}]
    set at [expr {-$slope / (2.0 * $curvature)}]
    set at [expr {min(max($at, $x(0)), $x(2))}]
    set gain [expr {$y(0) + $d01 * ($at - $x(0)) + $curvature * ($at - $x(0)) * ($at - $x(1))}]
    return [list [expr {max($gain, $best_gain)}] $at]
}

# output power at 1 dB below the gain peak, beyond the peak
proc compression::p1db {pins pouts} {
    lassign [peak $pins $pouts] peak_gain peak_at
    set target [expr {$peak_gain - 1.0}]
    set previous [list $peak_at $peak_gain]
    foreach pin $pins pout $pouts {
        if {$pin <= $peak_at} {
            continue
        }
        set gain [expr {double($pout) - $pin}]
        if {$gain <= $target} {
            lassign $previous pin0 gain0
            set at [expr {$pin0 + ($target - $gain0) * ($pin - $pin0) / ($gain - $gain0)}]
            return [expr {$at + $target}]
        }
        set previous [list $pin $gain]
    }
    error "compression: the gain never falls 1 dB below its peak of [format %.2f $peak_gain] dB"
}

# largest output at or below a given input power
proc compression::psat {pins pouts limit} {
    check_ramp $pins $pouts
    set best ""
    foreach pin $pins pout $pouts {
        if {$pin <= $limit + 1e-9 && ($best eq "" || $pout > $best)} {
            set best $pout
        }
    }
    if {$best eq ""} {
        error "compression: no point at or below $limit dBm input"
    }
    return $best
}
