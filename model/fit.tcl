namespace eval fit {
    variable names {gain expansion onset saturation smoothness}
}

# g(x) = gain (1 + expansion u) / (1 + u), u = (x / onset)^2, so the gain moves
# from its small-signal value to expansion times it as the drive passes onset
proc fit::expanded_gain {params x} {
    set u [expr {($x / [dict get $params onset]) ** 2}]
    expr {[dict get $params gain] * (1.0 + [dict get $params expansion] * $u) / (1.0 + $u)}
}

# rapp limiter, y = v / (1 + (v / saturation)^(2 smoothness))^(1 / (2 smoothness))
proc fit::rapp {params v} {
    set order [expr {2.0 * [dict get $params smoothness]}]
    expr {$v / pow(1.0 + pow($v / [dict get $params saturation], $order), 1.0 / $order)}
}

# am-am of one block, y = rapp(g(x) x)
proc fit::amam {params x} {
    rapp $params [expr {[expanded_gain $params $x] * $x}]
}

proc fit::worst {values} {
    if {[llength $values] == 0} {
        error "fit: no values to take the worst of"
    }
    set worst 0.0
    foreach value $values {
        if {![number $value]} {
            error "fit: '$value' is not a number"
        }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# a finite decimal number, as ngspice and Icarus print them
proc fit::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# errors in dB of the curve against the points
proc fit::errors {params xs ys} {
    set errors {}
    foreach x $xs y $ys {
        lappend errors [expr {20.0 * log10([amam $params $x] / $y)}]
    }
    return $errors
}

# Nelder-Mead simplex, bounded by a count of iterations
proc fit::minimize {cost start steps iterations} {
    set size [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $size} {incr i} {
        set point $start
        lset point $i [expr {[lindex $point $i] + [lindex $steps $i]}]
        lappend simplex $point
    }
    set values {}
    foreach point $simplex {
        lappend values [{*}$cost $point]
    }

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set sorted {}
        set sorted_values {}
        foreach i $order {
            lappend sorted [lindex $simplex $i]
            lappend sorted_values [lindex $values $i]
        }
        set simplex $sorted
        set values $sorted_values
        set best [lindex $values 0]
        set worst [lindex $values end]
        set second [lindex $values end-1]
        if {abs($worst - $best) <= 1e-14 * (abs($best) + 1e-14)} {
            break
        }

        set centroid [lrepeat $size 0.0]
        foreach point [lrange $simplex 0 end-1] {
            for {set i 0} {$i < $size} {incr i} {
                lset centroid $i [expr {[lindex $centroid $i] + [lindex $point $i] / $size}]
            }
        }
        set highest [lindex $simplex end]

        set reflected [along $centroid $highest -1.0]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < $best} {
            set expanded [along $centroid $highest -2.0]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset simplex end $expanded
                lset values end $expanded_value
            } else {
                lset simplex end $reflected
                lset values end $reflected_value
            }
            continue
        }
        if {$reflected_value < $second} {
            lset simplex end $reflected
            lset values end $reflected_value
            continue
        }

        if {$reflected_value < $worst} {
            set contracted [along $centroid $highest -0.5]
        } else {
            set contracted [along $centroid $highest 0.5]
        }
        set contracted_value [{*}$cost $contracted]
        if {$contracted_value < min($worst, $reflected_value)} {
            lset simplex end $contracted
            lset values end $contracted_value
            continue
        }

        set lowest [lindex $simplex 0]
        for {set k 1} {$k <= $size} {incr k} {
            set point [along $lowest [lindex $simplex $k] 0.5]
            lset simplex $k $point
            lset values $k [{*}$cost $point]
        }
    }
    set i [lindex [lsort -real -indices $values] 0]
    list [lindex $simplex $i] [lindex $values $i]
}

# centroid + factor * (point - centroid)
proc fit::along {centroid point factor} {
    set result {}
    foreach c $centroid p $point {
        lappend result [expr {$c + $factor * ($p - $c)}]
    }
    return $result
}

# the simplex works on logarithms of the parameters, with onset scaled by the
# largest input, so that every coordinate is near unity
proc fit::params_of {vector scale} {
    lassign $vector log_gain log_expansion log_onset log_saturation log_smoothness
    dict create gain [expr {exp($log_gain)}] \
        expansion [expr {exp($log_expansion)}] \
        onset [expr {$scale * exp($log_onset)}] \
        saturation [expr {exp($log_saturation)}] \
        smoothness [expr {exp($log_smoothness)}]
}

proc fit::cost {xs ys scale vector} {
    lassign $vector log_gain log_expansion log_onset log_saturation log_smoothness
    if {abs($log_expansion) > log(100.0) || abs($log_onset) > log(30.0)
            || $log_smoothness < log(0.3) || $log_smoothness > log(30.0)
            || abs($log_gain) > 30.0 || abs($log_saturation) > 30.0} {
        return 1e30
    }
    set params [params_of $vector $scale]
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + (20.0 * log10([amam $params $x] / $y)) ** 2}]
    }
    return $sum
}

proc fit::check_curve {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] inputs against [llength $ys] outputs"
    }
    if {[llength $xs] < 5} {
        error "fit: a curve needs five points or more, it has [llength $xs]"
    }
    set last 0.0
    foreach x $xs y $ys {
        if {![number $x] || ![number $y]} {
            error "fit: point '$x $y' is not a pair of numbers"
        }
        if {$x <= $last || $y <= 0.0} {
            error "fit: inputs must rise from above zero and outputs must be positive, at '$x $y'"
        }
        set last $x
    }
}

# fitted parameters, errors in dB of the output and the worst of them
proc fit::curve {xs ys} {
    check_curve $xs $ys
    set scale [lindex $xs end]
    set gain [expr {[lindex $ys 0] / [lindex $xs 0]}]
    set saturation [expr {1.5 * max([lindex $ys end], [lindex $ys end-1])}]

    # expansion, onset and saturation trade against each other, so the search starts
    # from several shapes, and each restart gives a collapsed simplex back its size
    set best ""
    foreach expansion {0.5 2.0} {
        foreach onset {0.3 1.0} {
            foreach smoothness {1.0 2.5} {
                set vector [list [expr {log($gain)}] [expr {log($expansion)}] [expr {log($onset)}] \
                    [expr {log($saturation)}] [expr {log($smoothness)}]]
                for {set round 0} {$round < 4} {incr round} {
                    lassign [minimize [list fit::cost $xs $ys $scale] $vector {0.1 0.3 0.3 0.3 0.3} 1500] vector value
                }
                if {$best eq "" || $value < $best} {
                    set best $value
                    set best_vector $vector
                }
            }
        }
    }
    set params [params_of $best_vector $scale]
    set errors [errors $params $xs $ys]
    dict set params worst_db [worst $errors]
    dict set params errors $errors
    return $params
}

# lines "block_step INDEX AMP_EARLY AMP_LATE POUT_EARLY POUT_LATE IVPA" from a block deck
proc fit::read_steps {path count} {
    set text [read_log $path]
    set rows [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "block_step"} {
            continue
        }
        if {[llength $line] != 7} {
            error "fit: unreadable line '$line' in $path"
        }
        set values [lrange $line 1 end]
        foreach value $values {
            if {![number $value]} {
                error "fit: unreadable line '$line' in $path"
            }
        }
        set index [lindex $values 0]
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "fit: step '$index' out of range in $path"
        }
        if {[dict exists $rows $index]} {
            error "fit: step $index appears twice in $path"
        }
        foreach value [lrange $values 1 end] {
            if {!($value > 0.0) || $value > 1e3} {
                error "fit: step $index has the value '$value' in $path"
            }
        }
        dict set rows $index [lrange $values 1 end]
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $rows $index]} {
            error "fit: step $index missing from $path"
        }
        lappend result [dict get $rows $index]
    }
    return $result
}

# one line "KEY VALUE ..." with the given number of numbers
proc fit::read_line {path key count} {
    set text [read_log $path]
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne $key} {
            continue
        }
        if {$found ne ""} {
            error "fit: '$key' appears twice in $path"
        }
        set values [lrange $line 1 end]
        if {[llength $values] != $count} {
            error "fit: unreadable line '$line' in $path"
        }
        foreach value $values {
            if {![number $value]} {
                error "fit: unreadable line '$line' in $path"
            }
        }
        set found $values
    }
    if {$found eq ""} {
        error "fit: no '$key' line in $path"
    }
    return $found
}

# ngspice output, refused when the simulator reported an error
#
# An operating point whose gmin and source stepping fail falls back to a transient one. That is
# taken only where the fallback reports success, because the trim reads the cells' drain current,
# which a latch left undecided by the fallback does not carry.
proc fit::read_log {path} {
    if {![file exists $path]} {
        error "fit: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set fallback ""
    foreach line [split $text \n] {
        if {[regexp {gmin stepping failed|source stepping failed} $line]} {
            set fallback [string trim $line]
            continue
        }
        if {[regexp {Transient op finished successfully} $line]} {
            set fallback ""
            continue
        }
        if {[regexp {^\s*Error\M|\mfailed\M|[Tt]imestep too small|aborted|\m[Nn][Aa][Nn]\M} $line]} {
            error "fit: simulation error in $path: [string trim $line]"
        }
    }
    if {$fallback ne ""} {
        error "fit: simulation error in $path: $fallback, with no operating point after it"
    }
    return $text
}

# the model testbench's "pin pout" lines
proc fit::read_ramp {path count} {
    if {![file exists $path]} {
        error "fit: $path is missing"
    }
    set handle [open $path]
    set pins {}
    set pouts {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![number [lindex $line 0]] || ![number [lindex $line 1]]} {
            close $handle
            error "fit: unreadable line '$line' in $path"
        }
        lappend pins [lindex $line 0]
        lappend pouts [lindex $line 1]
    }
    close $handle
    if {[llength $pins] != $count} {
        error "fit: [llength $pins] ramp points in $path, $count expected"
    }
    list $pins $pouts
}

# final value of a single-exponential recovery from the averages of two equal
# consecutive windows, p = late + (late - early) / (exp(half / recovery) - 1)
proc fit::settled {early late half recovery} {
    if {!($half > 0.0) || !($recovery > 0.0)} {
        error "fit: window half '$half' and recovery time '$recovery' must be positive"
    }
    expr {$late + ($late - $early) / (exp($half / $recovery) - 1.0)}
}

# input power at which a rising ramp first reaches a target output, linear in between
proc fit::crossing {pins pouts target} {
    if {[llength $pins] != [llength $pouts] || [llength $pins] < 2} {
        error "fit: a crossing needs two points or more of input and output"
    }
    if {[lindex $pouts 0] >= $target} {
        error "fit: the ramp starts at or above $target dBm"
    }
    foreach pin $pins pout $pouts {
        if {$pout >= $target} {
            return [expr {$last_pin + ($target - $last_pout) * ($pin - $last_pin) / ($pout - $last_pout)}]
        }
        set last_pin $pin
        set last_pout $pout
    }
    error "fit: the ramp never reaches $target dBm"
}

# output of a ramp at one of its input powers
proc fit::at {pins pouts pin} {
    foreach p $pins pout $pouts {
        if {abs($p - $pin) < 1e-6} {
            return $pout
        }
    }
    error "fit: the ramp has no point at $pin dBm"
}

# generated SystemVerilog parameters, one group for each block name
proc fit::write_params {path blocks} {
    variable names
    set handle [open $path w]
    dict for {prefix params} $blocks {
        foreach name $names {
            puts $handle [format "localparam real %s_%s = %.9e;" [string toupper $prefix] [string toupper $name] [dict get $params $name]]
        }
    }
    close $handle
}
