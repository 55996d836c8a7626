proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc corners_of {config} {
    set names {}
    foreach line [split [read_text $config] \n] {
        if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# one run: figures from the summary line, verdicts from the row lines
proc parse_run {text bench corner} {
    set result [dict create figures {} rows {} fault ""]
    set summary ""
    foreach line [split $text \n] {
        if {[string first "$bench $corner: " $line] == 0} {
            set summary [string range $line [string length "$bench $corner: "] end]
        } elseif {[regexp {^row (\S+), ([a-z ]+): (.*)$} $line -> row status detail]} {
            set status [string map {" on the schematic" ""} $status]
            if {$status eq "not measured"} {
                dict set result fault "row $row not measured: $detail"
            } elseif {[regexp {^(\S+) ?(\S*) \(([^)]*)\) at } $detail -> value unit limit]} {
                dict set result rows $row [list $value $unit $limit $status]
            } else {
                dict set result fault "row $row unread: $detail"
            }
        } elseif {[string match "SIGNOFF ERROR*" $line]} {
            dict set result fault $line
        }
    }
    if {$summary eq ""} {
        if {[dict get $result fault] eq ""} {
            dict set result fault "no summary line"
        }
        return $result
    }
    set pairs [regexp -all -inline {(\w+)=(\S+?)(?:,|$)} $summary]
    if {[llength $pairs] == 0} {
        dict set result fault $summary
        return $result
    }
    # a figure printed more than once in a run (a search loop) comes as least..greatest
    foreach {-> name value} $pairs {
        set ends [split [string map {.. |} $value] |]
        foreach end $ends {
            if {![string is double -strict $end] || [llength $ends] > 2} {
                dict set result fault "$name=$value"
            }
        }
        dict set result figures $name $value
    }
    return $result
}

proc cell {value} {
    set ends {}
    foreach end [split [string map {.. |} $value] |] {
        if {[string is double -strict $end]} {
            lappend ends [format %.4g $end]
        } else {
            lappend ends $end
        }
    }
    return [join $ends " to "]
}

# the tests source this file for its procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh crossings/table.tcl RUNDIR TABLE ?BENCHES?"
        exit 2
    }
    lassign $argv folder table_path benches

    set corners [corners_of crossings/crossings.toml]
    foreach path [lsort [glob -nocomplain -directory $folder *.status]] {
        set bench [lindex [split [file tail $path] .] 0]
        if {$bench ni $benches} {
            lappend benches $bench
        }
    }
    if {[llength $corners] == 0 || [llength $benches] == 0} {
        puts stderr "crossings: no corners in crossings/crossings.toml or no runs in $folder"
        exit 1
    }

    # gather
    set failures {}
    set row_names {}
    set figure_names [dict create]
    foreach bench $benches {
        dict set figure_names $bench {}
        foreach corner $corners {
            set log [file join $folder $bench.$corner.log]
            set status_path [file join $folder $bench.$corner.status]
            if {![file exists $log] || ![file exists $status_path]} {
                set run [dict create figures {} rows {} fault "not run"]
            } else {
                set run [parse_run [read_text $log] $bench $corner]
                set exit_code [string trim [read_text $status_path]]
                set missed 0
                dict for {row verdict} [dict get $run rows] {
                    if {[lindex $verdict 3] eq "missed"} {
                        set missed 1
                    }
                }
                # signoff sim exits 1 on a miss too, so only an exit that no miss explains is a fault
                if {$exit_code ne "0" && !$missed && [dict get $run fault] eq ""} {
                    dict set run fault "signoff sim exited $exit_code with every row met"
                }
            }
            set runs($bench,$corner) $run
            if {[dict get $run fault] ne ""} {
                lappend failures "$bench at $corner: [dict get $run fault]"
            }
            dict for {row verdict} [dict get $run rows] {
                if {$row ni $row_names} {
                    lappend row_names $row
                    set limits($row) [lindex $verdict 1]|[lindex $verdict 2]
                    set row_bench($row) $bench
                }
            }
            foreach name [dict keys [dict get $run figures]] {
                if {$name ni [dict get $figure_names $bench]} {
                    dict lappend figure_names $bench $name
                }
            }
        }
    }

    # write
    set commit "unknown"
    if {[file exists [file join $folder commit]]} {
        set commit [string trim [read_text [file join $folder commit]]]
    }
    set lines {}
    lappend lines "Crossings on commit $commit, schematic netlists, one signoff sim run for each bench and crossing."
    lappend lines ""
    set header "| Row | Unit | Limit | [join $corners { | }] |"
    lappend lines $header "|---|---|---|[string repeat ---| [llength $corners]]"
    foreach row $row_names {
        lassign [split $limits($row) |] unit limit
        set line "| $row | $unit | $limit |"
        foreach corner $corners {
            set run $runs($row_bench($row),$corner)
            set found [dict get $run rows]
            if {[dict exists $found $row]} {
                lassign [dict get $found $row] value - - status
                set text "[cell $value] $status"
            } elseif {[dict get $run fault] eq "not run"} {
                set text "not run"
            } else {
                set text "run failed"
            }
            append line " $text |"
        }
        lappend lines $line
    }
    lappend lines ""
    lappend lines "| Bench | Figure | [join $corners { | }] |" "|---|---|[string repeat ---| [llength $corners]]"
    foreach bench $benches {
        foreach name [dict get $figure_names $bench] {
            set line "| $bench | $name |"
            foreach corner $corners {
                set found [dict get $runs($bench,$corner) figures]
                if {[dict exists $found $name]} {
                    append line " [cell [dict get $found $name]] |"
                } else {
                    append line " none |"
                }
            }
            lappend lines $line
        }
    }
    if {[llength $failures] > 0} {
        lappend lines "" "Failed runs:" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
    }

    set channel [open $table_path w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]

    if {[llength $failures] > 0} {
        puts stderr "crossings: [llength $failures] runs failed"
        exit 1
    }
}
