namespace eval settle {}

# table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc settle::read_table {path} {
    if {![file exists $path]} {
        error "settle: no table $path"
    }
    set handle [open $path]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        close $handle
        error "settle: $path has no header line"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set rows 0
    set previous -inf
    while {[gets $handle line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            close $handle
            error "settle: row [expr {$rows + 2}] of $path has [llength $values] fields, [llength $names] expected"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                close $handle
                error "settle: '$value' in column $name of $path is not a number"
            }
            dict lappend table $name $value
        }
        set time [lindex $values 0]
        if {$time < $previous} {
            close $handle
            error "settle: time runs backwards at row [expr {$rows + 2}] of $path"
        }
        set previous $time
        incr rows
    }
    close $handle
    if {$rows < 2} {
        error "settle: $path holds $rows rows"
    }
    return $table
}

proc settle::column {table name} {
    if {![dict exists $table $name]} {
        error "settle: no column $name"
    }
    dict get $table $name
}

# value at time t, interpolated linearly
proc settle::at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "settle: time $t outside the table"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# times where values cross level in the given direction (rise or fall), from time after on
proc settle::crossings {times values level direction {after -inf}} {
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set crossing [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            if {$crossing >= $after} {
                lappend found $crossing
            }
        } elseif {$direction ni {rise fall}} {
            error "settle: direction '$direction' is neither rise nor fall"
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

proc settle::average {times values from to} {
    if {$to <= $from} {
        error "settle: empty window $from to $to"
    }
    set sum 0.0
    set t_last $from
    set v_last [settle::at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v + $v_last) * ($t - $t_last)}]
        set t_last $t
        set v_last $v
    }
    set v_end [settle::at $times $values $to]
    set sum [expr {$sum + 0.5 * ($v_end + $v_last) * ($to - $t_last)}]
    expr {$sum / ($to - $from)}
}

# Settled DAC voltage of each code, with the half element off (code n) and on (code n + 0.5),
# from a list of code and volts pairs. The table is keyed by twice the code.
proc settle::dac_table {points} {
    set table [dict create]
    foreach {code volts} $points {
        if {![string is double -strict $code] || $code < 0 || $code > 63.5
                || 2.0 * $code != round(2.0 * $code) || ![string is double -strict $volts]} {
            error "settle: unreadable DAC point '$code $volts'"
        }
        dict set table [expr {round(2.0 * $code)}] $volts
    }
    if {[dict size $table] != 128} {
        error "settle: [dict size $table] DAC levels, 128 expected (64 codes, half element off and on)"
    }
    set lsb [expr {([dict get $table 126] - [dict get $table 0]) / 63.0}]
    if {$lsb <= 0} {
        error "settle: DAC output falls with the code"
    }
    dict set table lsb $lsb
    return $table
}

# largest distance, in LSB, between the node at each strobe and the settled value of the code then
# applied, the half element counted as half a code
proc settle::residual_lsb {times node codes strobes dac} {
    if {[llength $strobes] == 0} {
        error "settle: no strobe"
    }
    set worst 0.0
    foreach t $strobes {
        set level [settle::at $times $codes $t]
        set key [expr {round(2.0 * $level)}]
        if {![dict exists $dac $key]} {
            error "settle: code $level at $t outside the DAC table"
        }
        set residual [expr {abs([settle::at $times $node $t] - [dict get $dac $key]) / [dict get $dac lsb]}]
        set worst [expr {max($worst, $residual)}]
    }
    return $worst
}

# percent by which the current exceeds its settled value from start to stop
proc settle::overshoot_pct {times current start stop settled} {
    if {$settled <= 0} {
        error "settle: settled current $settled is not positive"
    }
    set peak -inf
    foreach t $times i $current {
        if {$t >= $start && $t <= $stop} {
            set peak [expr {max($peak, $i)}]
        }
    }
    if {$peak == -inf} {
        error "settle: no sample from $start to $stop"
    }
    expr {100.0 * ($peak / $settled - 1.0)}
}

# time from start until the current enters the band around its settled value and stays there up to stop
proc settle::settling_time {times current start stop settled fraction} {
    set band [expr {abs($settled) * $fraction}]
    set inside_from ""
    set samples 0
    foreach t $times i $current {
        if {$t < $start || $t > $stop} {
            continue
        }
        incr samples
        if {abs($i - $settled) > $band} {
            set inside_from ""
        } elseif {$inside_from eq ""} {
            set inside_from $t
        }
    }
    if {$samples < 2} {
        error "settle: no samples from $start to $stop"
    }
    if {$inside_from eq ""} {
        error "settle: the current is still outside the band at $stop"
    }
    expr {$inside_from - $start}
}
