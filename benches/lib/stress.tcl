namespace eval stress {
    variable mos_pattern {^sg13_(lv|hv)_(nmos|pmos)(_rf)?$}

    # kit subcircuits that hold no MOS device of their own
    variable kit_passives {
        rppd rhigh rsil rparasitic cap_cmim cap_rfcmim cparasitic bondpad
        dantenna dpantenna ddnwpsub dpwdnw isolbox ntap1 ptap1 schottky_nbl1
        diodevdd_2kv diodevdd_4kv diodevss_2kv diodevss_4kv nmoscl_2 nmoscl_4
        npn13g2 npn13g2_5t npn13g2l npn13g2l_5t npn13g2v npn13g2v_5t pnpmpa
        sg13_hv_svaricap
    }

    # element letters and the least number of nodes each must carry
    # A bare M or N element is refused, because a MOS device outside the kit
    # subcircuits would escape the count.
    variable element_nodes {
        r 2 c 2 l 2 k 0 d 2 v 2 i 2 e 4 g 4 f 2 h 2 b 2 q 3 j 3 t 4 o 4 u 3 w 2 s 4 a 1 y 2 p 2
    }
}

# split a line into tokens, keeping {...} and '...' groups whole
proc stress::tokens {text} {
    regsub -all {\s*=\s*} $text = text
    set result {}
    set token ""
    set depth 0
    set quote 0
    foreach char [split $text ""] {
        if {$quote} {
            append token $char
            if {$char eq "'"} {
                set quote 0
            }
            continue
        }
        switch -- $char {
            "\{" - "(" {
                incr depth
                append token $char
            }
            "\}" - ")" {
                incr depth -1
                append token $char
            }
            "'" {
                set quote 1
                append token $char
            }
            " " - "\t" - "," {
                if {$depth > 0} {
                    append token $char
                } elseif {$token ne ""} {
                    lappend result $token
                    set token ""
                }
            }
            default {
                append token $char
            }
        }
    }
    if {$depth != 0 || $quote} {
        error "unbalanced brackets or quotes"
    }
    if {$token ne ""} {
        lappend result $token
    }
    return $result
}

# logical lines of a netlist: continuations joined, comments removed
proc stress::logical_lines {path} {
    if {![file readable $path]} {
        error "stress: netlist $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {(^|\s);.*$} $line "" line
        regsub {\s\$\s.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "stress: $path:$number: continuation with nothing to continue"
            }
            set last [lindex $lines end]
            lset lines end 1 "[lindex $last 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list "$path:$number" $line]
    }
    return $lines
}

# one element line of a subcircuit body
proc stress::parse_element {where line} {
    variable element_nodes
    if {[catch {tokens $line} words]} {
        error "stress: $where: $words: $line"
    }
    set name [lindex $words 0]
    set letter [string tolower [string index $name 0]]

    if {$letter eq "x"} {
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                break
            }
            if {![regexp {^[^\{\}'()=]+$} $word]} {
                error "stress: $where: bad node or subcircuit name '$word': $line"
            }
            lappend nodes $word
        }
        set rest [lrange $words [expr {[llength $nodes] + 1}] end]
        foreach word $rest {
            if {[string tolower $word] ne "params:" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*=.+$} $word]} {
                error "stress: $where: bad parameter '$word': $line"
            }
        }
        if {[llength $nodes] < 2} {
            error "stress: $where: instance without nodes or subcircuit: $line"
        }
        return [dict create name $name kind x where $where \
            nodes [lrange $nodes 0 end-1] cell [string tolower [lindex $nodes end]]]
    }

    if {![dict exists $element_nodes $letter]} {
        error "stress: $where: unknown element '$name': $line"
    }
    if {$letter eq "k"} {
        if {[llength $words] < 4} {
            error "stress: $where: coupling needs two inductors and a value: $line"
        }
        return [dict create name $name kind k where $where nodes {}]
    }
    set least [dict get $element_nodes $letter]
    if {[llength $words] < $least + 1} {
        error "stress: $where: '$name' needs $least nodes: $line"
    }
    return [dict create name $name kind $letter where $where \
        nodes [lrange $words 1 $least]]
}

# reads subcircuits into the library variable and returns the top-level elements
proc stress::read_netlist {library_name path} {
    upvar 1 $library_name library
    if {![info exists library]} {
        set library [dict create]
    }
    set top {}
    set cell ""
    set in_control 0
    foreach item [logical_lines $path] {
        lassign $item where line
        set words [split [regsub -all {\s+} $line " "] " "]
        set keyword [string tolower [lindex $words 0]]

        if {$in_control} {
            if {$keyword eq ".endc"} {
                set in_control 0
            }
            continue
        }

        if {[string index $keyword 0] eq "."} {
            switch -- $keyword {
                .subckt {
                    if {$cell ne ""} {
                        error "stress: $where: nested .subckt inside $cell"
                    }
                    set cell [string tolower [lindex $words 1]]
                    if {$cell eq ""} {
                        error "stress: $where: .subckt without a name"
                    }
                    if {[dict exists $library $cell]} {
                        error "stress: $where: subcircuit $cell defined twice"
                    }
                    set ports {}
                    foreach word [lrange [tokens $line] 2 end] {
                        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                            break
                        }
                        lappend ports [string tolower $word]
                    }
                    set body {}
                }
                .ends {
                    if {$cell eq ""} {
                        error "stress: $where: .ends outside a subcircuit"
                    }
                    dict set library $cell [dict create ports $ports body $body where $where]
                    set cell ""
                }
                .param - .end {
                }
                .control {
                    if {$cell ne ""} {
                        error "stress: $where: .control inside subcircuit $cell"
                    }
                    set in_control 1
                }
                default {
                    if {$cell ne ""} {
                        error "stress: $where: unsupported '$keyword' inside subcircuit $cell"
                    }
                }
            }
            continue
        }

        set element [parse_element $where $line]
        if {$cell ne ""} {
            lappend body $element
        } else {
            lappend top $element
        }
    }
    if {$cell ne ""} {
        error "stress: $path: subcircuit $cell has no .ends"
    }
    return $top
}

proc stress::ground {node} {
    expr {$node eq "0" || $node eq "gnd"}
}

# every kit MOS instance below the elements, as {name model d g s} with ngspice node names
proc stress::flatten {library elements {prefix ""} {nodemap {}} {depth 0}} {
    variable mos_pattern
    variable kit_passives
    if {$depth > 20} {
        error "stress: hierarchy deeper than 20 levels at $prefix"
    }
    set devices {}
    foreach element $elements {
        if {[dict get $element kind] ne "x"} {
            continue
        }
        set name [dict get $element name]
        set cell [dict get $element cell]
        set where [dict get $element where]
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]

        set nodes {}
        foreach node [dict get $element nodes] {
            set node [string tolower $node]
            if {[ground $node]} {
                lappend nodes 0
            } elseif {[dict exists $nodemap $node]} {
                lappend nodes [dict get $nodemap $node]
            } elseif {$prefix eq ""} {
                lappend nodes $node
            } else {
                lappend nodes [string tolower $prefix].$node
            }
        }

        if {[regexp $mos_pattern $cell]} {
            if {[llength $nodes] != 4} {
                error "stress: $where: $name of $cell needs four nodes, has [llength $nodes]"
            }
            lassign $nodes drain gate source
            lappend devices [list $path $cell $drain $gate $source]
        } elseif {$cell in $kit_passives} {
            continue
        } elseif {[dict exists $library $cell]} {
            set ports [dict get $library $cell ports]
            if {[llength $ports] != [llength $nodes]} {
                error "stress: $where: $name has [llength $nodes] nodes, $cell has [llength $ports] ports"
            }
            set childmap [dict create]
            foreach port $ports node $nodes {
                dict set childmap $port $node
            }
            lappend devices {*}[flatten $library [dict get $library $cell body] \
                [string tolower $path] $childmap [expr {$depth + 1}]]
        } else {
            error "stress: $where: unknown subcircuit $cell in $name"
        }
    }
    return $devices
}

proc stress::device_class {model} {
    if {[string match sg13_lv_* $model]} {
        return lv
    }
    return hv
}

proc stress::count {devices class} {
    set count 0
    foreach device $devices {
        if {[device_class [lindex $device 1]] eq $class} {
            incr count
        }
    }
    return $count
}

# nets that carry a voltage, without ground
proc stress::nets {devices} {
    set nets [dict create]
    foreach device $devices {
        foreach node [lrange $device 2 4] {
            if {$node ne "0"} {
                dict set nets $node 1
            }
        }
    }
    return [lsort [dict keys $nets]]
}

# waveform table written by wrdata with wr_singlescale and wr_vecnames
proc stress::read_table {path} {
    if {![file readable $path]} {
        error "stress: waveform table $path cannot be read"
    }
    set channel [open $path r]
    gets $channel header
    set names {}
    foreach word $header {
        set word [string tolower $word]
        regexp {^v\((.*)\)$} $word -> word
        lappend names $word
    }
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $channel
        error "stress: $path: header is not a wrdata table: $header"
    }
    set width [llength $names]
    set rows {}
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $width} {
            close $channel
            error "stress: $path:$number: [llength $line] columns, header has $width"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "stress: $path:$number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    close $channel
    if {![llength $rows]} {
        error "stress: $path: no data rows"
    }
    return [dict create names $names rows $rows]
}

# largest |v(a) - v(b)| from the start time on, for each pair of nets asked for
proc stress::pair_peaks {table pairs start} {
    set names [dict get $table names]

    # ground reads from a zero column appended to every row
    set ground [llength $names]
    set columns {}
    foreach pair $pairs {
        set indices {}
        foreach net $pair {
            if {$net eq "0"} {
                lappend indices $ground
                continue
            }
            set column [lsearch -exact $names $net]
            if {$column < 1} {
                error "stress: net $net is not in the simulation results"
            }
            lappend indices $column
        }
        lappend columns {*}$indices
    }

    set maxima [lrepeat [llength $pairs] 0.0]
    set used 0
    foreach row [dict get $table rows] {
        if {[lindex $row 0] < $start} {
            continue
        }
        incr used
        lappend row 0.0
        set k 0
        foreach {a b} $columns {
            set difference [expr {abs([lindex $row $a] - [lindex $row $b])}]
            if {$difference > [lindex $maxima $k]} {
                lset maxima $k $difference
            }
            incr k
        }
    }
    if {!$used} {
        error "stress: no data rows at or after $start s"
    }

    set peaks [dict create]
    foreach pair $pairs value $maxima {
        dict set peaks $pair $value
    }
    return $peaks
}

# worst terminal pair of every device in one state, as {name model pair volts}
proc stress::device_peaks {devices table start} {
    set pairs {}
    foreach device $devices {
        lassign $device name model drain gate source
        lappend pairs [list $gate $source] [list $gate $drain] [list $drain $source]
    }
    set peaks [pair_peaks $table [lsort -unique $pairs] $start]

    set result {}
    foreach device $devices {
        lassign $device name model drain gate source
        set worst ""
        foreach label {gs gd ds} pair [list [list $gate $source] [list $gate $drain] [list $drain $source]] {
            set value [dict get $peaks $pair]
            if {$worst eq "" || $value > $volts} {
                set worst $label
                set volts $value
            }
        }
        lappend result [list $name $model $worst $volts]
    }
    return $result
}

# largest entry of one class over every state, as {volts name pair state}
proc stress::worst {state_peaks class} {
    set best ""
    dict for {state peaks} $state_peaks {
        foreach entry $peaks {
            lassign $entry name model pair volts
            if {[device_class $model] ne $class} {
                continue
            }
            if {$best eq "" || $volts > [lindex $best 0]} {
                set best [list $volts $name $pair $state]
            }
        }
    }
    if {$best eq ""} {
        error "stress: no $class device in any state"
    }
    return $best
}
