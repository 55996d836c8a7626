namespace eval fit {
    variable names {gain expansion saturation smoothness}
}

# rapp limiter whose small-signal gain moves as exp(expansion x^2), so a
# positive expansion is the HP cell's gain expansion
proc fit::amam {params x} {
    set gain [expr {[dict get $params gain] * exp([dict get $params expansion] * $x * $x)}]
    set linear [expr {$gain * $x}]
    set order [expr {2.0 * [dict get $params smoothness]}]
    expr {$linear / pow(1.0 + pow($linear / [dict get $params saturation], $order), 1.0 / $order)}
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

# the simplex works on logarithms of the positive parameters and on the
# expansion scaled by the largest input, so that every coordinate is near unity
proc fit::params_of {vector scale} {
    lassign $vector log_gain expansion log_saturation log_smoothness
    dict create gain [expr {exp($log_gain)}] \
        expansion [expr {$expansion / ($scale * $scale)}] \
        saturation [expr {exp($log_saturation)}] \
        smoothness [expr {exp($log_smoothness)}]
}

proc fit::cost {xs ys scale vector} {
    lassign $vector log_gain expansion log_saturation log_smoothness
    if {abs($expansion) > 10.0 || $log_smoothness < log(0.3) || $log_smoothness > log(30.0)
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

    # expansion and saturation trade against each other, so the search starts
    # from several shapes, and each restart gives a collapsed simplex back its size
    set best ""
    foreach expansion {-0.5 0.0 0.5} {
        foreach smoothness {1.0 2.5} {
            set vector [list [expr {log($gain)}] $expansion [expr {log($saturation)}] [expr {log($smoothness)}]]
            for {set round 0} {$round < 6} {incr round} {
                lassign [minimize [list fit::cost $xs $ys $scale] $vector {0.1 0.3 0.3 0.3} 1500] vector value
            }
            if {$best eq "" || $value < $best} {
                set best $value
                set best_vector $vector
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
proc fit::read_log {path} {
    if {![file exists $path]} {
        error "fit: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\s*Error\M|\mfailed\M|[Tt]imestep too small|aborted|\m[Nn][Aa][Nn]\M} $line]} {
            error "fit: simulation error in $path: [string trim $line]"
        }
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

# generated SystemVerilog parameters for the testbench
proc fit::write_params {path driver cell} {
    variable names
    set handle [open $path w]
    foreach {prefix params} [list DRIVER $driver CELL $cell] {
        foreach name $names {
            puts $handle [format "localparam real %s_%s = %.9e;" $prefix [string toupper $name] [dict get $params $name]]
        }
    }
    close $handle
}
