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

# benches around the macro

proc stress::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Runs outside signoff get a typical header at the supplies given, and the kit's
# .spiceinit beside the deck, because nothing else loads the PSP models there.
proc stress::header {rundir vdd v12} {
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set header $::env(SIGNOFF_HEADER)
    } else {
        set header [file join $rundir header.spice]
        set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
        set channel [open $header w]
        puts $channel "* tt at the stress supplies"
        puts $channel ".lib $models/cornerMOSlv.lib mos_tt"
        puts $channel ".lib $models/cornerMOShv.lib mos_tt"
        puts $channel ".lib $models/cornerRES.lib res_typ"
        puts $channel ".lib $models/cornerCAP.lib cap_typ"
        puts $channel ".option method=gear reltol=1e-4"
        puts $channel ".temp 27"
        puts $channel ".param vdd=$vdd"
        puts $channel ".param v12=$v12"
        close $channel
    }
    if {![info exists ::env(PDK)] || $::env(PDK) ne "ihp-sg13g2"} {
        set ::env(PDK) ihp-sg13g2
    }
    if {![info exists ::env(SPICE_USERINIT_DIR)] && ![file exists [file join $rundir .spiceinit]]} {
        file copy $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $rundir
    }
    return $header
}

# vdd and v12 as a header sets them
proc stress::supplies {header} {
    set supplies [dict create]
    foreach item [logical_lines $header] {
        if {[regexp -nocase {^\.param\s+(vdd|v12)\s*=\s*([-0-9.eE+]+)\s*$} [lindex $item 1] -> name value]} {
            dict set supplies [string tolower $name] $value
        }
    }
    foreach name {vdd v12} {
        if {![dict exists $supplies $name]} {
            error "stress: header $header sets no $name"
        }
    }
    return $supplies
}

# copy of a header with some of its .param values written over
proc stress::header_with {source target values} {
    if {![file readable $source]} {
        error "stress: header $source cannot be read"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel

    set lines {}
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            dict for {name value} $values {
                if {[regsub -nocase "(\\s)${name}\\s*=\\s*\[-0-9.eE+\]+" $line "\\1${name}=$value" line]} {
                    lappend found $name
                }
            }
        }
        lappend lines $line
    }
    foreach name [dict keys $values] {
        if {$name ni $found} {
            error "stress: header $source sets no $name"
        }
    }
    set channel [open $target w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $target
}

# leaf netlists: signoff's own, or the schematics of a build
proc stress::leaves {root} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        return [list $::env(SIGNOFF_NETLIST)]
    }
    set leaves {}
    foreach cell {pa_core pa_feed autotransformer driver bias_dac sense vpa_network inner_clamp} {
        lappend leaves [file join $root build xschem $cell.spice]
    }
    return $leaves
}

# every MOS device of the macro in its harness
proc stress::macro_devices {root leaves} {
    set library [dict create]
    foreach path $leaves {
        read_netlist library $path
    }
    foreach path {spice/jactap_analog.spice benches/lib/iq_probe.spice
            benches/lib/rf_source.spice benches/lib/package.spice} {
        read_netlist library [file join $root $path]
    }
    set top [read_netlist library [file join $root benches analog_harness.spice]]
    return [flatten $library $top]
}

# the lv common-source devices of one cell (hp or lp), found by their drain and gate nets
proc stress::common_source {devices cell} {
    set names {}
    foreach device $devices {
        lassign $device name model drain gate
        if {[device_class $model] eq "lv"
                && [regexp "(^|\\.)x${cell}_\[pn\]\$" $drain]
                && [regexp "(^|\\.)g${cell}_\[pn\]\$" $gate]} {
            lappend names $name
        }
    }
    return $names
}

# deck lines from the header to the harness
proc stress::includes {root header leaves} {
    set lines [list ".include $header"]

    # At reltol 1e-4 the steps fall to 5 ps and one RF state takes 15 minutes.
    # Looser tolerances hold the step at its 20 ps limit, and trap replaces gear
    # because gear damps the output network's swing by 3% at that step. Against
    # 10 ps steps the HP peaks at tt read 4 mV low (lv) and 25 mV low (hv).
    lappend lines ".option reltol=1e-3 trtol=20 method=trap"
    foreach path $leaves {
        lappend lines ".include $path"
    }
    foreach path {spice/jactap_analog.spice benches/lib/iq_probe.spice
            benches/lib/rf_source.spice benches/analog_harness.spice} {
        lappend lines ".include [file join $root $path]"
    }
    return [join $lines \n]
}

# .save lines of six vectors each, then the start of the control block
proc stress::saves {vectors} {
    set lines {}
    foreach {a b c d e f} $vectors {
        lappend lines ".save [string trim [join [list $a $b $c $d $e $f] { }]]"
    }
    lappend lines ".control" "set num_threads=1" "set noaskquit" "set wr_singlescale" \
        "set wr_vecnames" "set numdgt=7"
    return [join $lines \n]
}

# binary search of one cell's code on the current of both halves, RF off, then the half bit set
proc stress::trim_search {mode} {
    switch -- $mode {
        hp {lassign {1 chp hhalf 16m} select param half target}
        lp {lassign {0 clp lhalf 4m} select param half target}
        default {error "stress: no mode $mode"}
    }
    return "
* $mode trim search on the current of both halves
alterparam mode = $select
alterparam chp = 0
alterparam clp = 0
alterparam hhalf = 0
alterparam lhalf = 0
alterparam arf = 0
let code = 0
let bit = 32
while bit >= 1
  let trial = code + bit
  alterparam $param = \$&trial
  reset
  op
  let iq = v(iq)
  if iq < $target
    let code = trial
  end
  let bit = floor(bit/2)
end
echo stress_code $mode \$&code
alterparam $param = \$&code
alterparam $half = 1"
}

# trim codes from an ngspice log, refused at either end of the range or after a simulator error
proc stress::log_codes {text modes} {
    set codes [dict create]
    foreach {line name code} [regexp -all -inline -line {^stress_code (\w+) (\d+)$} $text] {
        if {[dict exists $codes $name]} {
            error "stress: $name trim search reported twice"
        }
        if {$code == 0 || $code == 63} {
            error "stress: $name trim search ended at code $code"
        }
        dict set codes $name $code
    }
    foreach mode $modes {
        if {![dict exists $codes $mode]} {
            error "stress: no trim code for $mode in the log"
        }
    }
    if {[regexp -nocase -line {^.*(timestep too small|simulation\(s\) aborted|error).*$} $text line]} {
        error "stress: ngspice: $line"
    }
    return $codes
}

# least and largest value of one net from the start time on
proc stress::window_range {table net start} {
    set index [lsearch -exact [dict get $table names] $net]
    if {$index < 1} {
        error "stress: net $net is not in the simulation results"
    }
    set low ""
    set high ""
    foreach row [dict get $table rows] {
        if {[lindex $row 0] < $start} {
            continue
        }
        set value [lindex $row $index]
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "stress: no data rows at or after $start s"
    }
    return [list $low $high]
}

# time average of (v(plus) - v(minus)) * current from the start time on, by the trapezoid rule
proc stress::window_power {table plus minus current start} {
    set columns {}
    foreach net [list $plus $minus $current] {
        set index [lsearch -exact [dict get $table names] $net]
        if {$index < 1} {
            error "stress: $net is not in the simulation results"
        }
        lappend columns $index
    }
    lassign $columns a b c
    set energy 0.0
    set first ""
    set previous ""
    foreach row [dict get $table rows] {
        set time [lindex $row 0]
        if {$time < $start} {
            continue
        }
        set power [expr {([lindex $row $a] - [lindex $row $b]) * [lindex $row $c]}]
        if {$previous eq ""} {
            set first $time
        } else {
            lassign $previous last_time last_power
            set energy [expr {$energy + 0.5 * ($power + $last_power) * ($time - $last_time)}]
        }
        set previous [list $time $power]
    }
    if {$previous eq "" || [lindex $previous 0] <= $first} {
        error "stress: fewer than two data rows at or after $start s"
    }
    return [expr {$energy / ([lindex $previous 0] - $first)}]
}

# reflection magnitude and phase in degrees of R + jX against a real reference
proc stress::reflection {resistance reactance reference} {
    set denominator [expr {($resistance + $reference) ** 2 + $reactance ** 2}]
    if {$denominator == 0} {
        error "stress: no reflection for a load of zero against zero"
    }
    set real [expr {(($resistance - $reference) * ($resistance + $reference) + $reactance ** 2) / $denominator}]
    set imaginary [expr {2.0 * $reference * $reactance / $denominator}]
    set magnitude [expr {hypot($real, $imaginary)}]
    set phase [expr {$magnitude < 1e-9 ? 0.0 : atan2($imaginary, $real) * 180.0 / acos(-1)}]
    return [list $magnitude $phase]
}

# series R, L and C of a load R + jX at one frequency. Every load carries both an L and a C,
# solved so that the pair gives exactly X at that frequency, because one deck then steps through
# the loads by alterparam. The C is 1 nF where X is not negative, so it only blocks DC.
proc stress::load_elements {resistance reactance frequency} {
    if {$resistance <= 0} {
        error "stress: load resistance $resistance is not positive"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    if {$reactance >= 0} {
        set capacitance 1e-9
        set inductance [expr {($reactance + 1.0 / ($omega * $capacitance)) / $omega}]
    } else {
        set inductance 10e-12
        set capacitance [expr {1.0 / ($omega * ($omega * $inductance - $reactance))}]
    }
    return [list $resistance $inductance $capacitance]
}

# the one resistor of a subcircuit's body that has the net as a node
proc stress::resistor_on {library cell net} {
    set cell [string tolower $cell]
    if {![dict exists $library $cell]} {
        error "stress: no subcircuit $cell"
    }
    set found {}
    foreach element [dict get $library $cell body] {
        if {[dict get $element kind] ne "r"} {
            continue
        }
        if {[string tolower $net] in [string tolower [dict get $element nodes]]} {
            lappend found [string tolower [dict get $element name]]
        }
    }
    if {[llength $found] != 1} {
        error "stress: [llength $found] resistors on $net in $cell, one expected"
    }
    return [lindex $found 0]
}

# mean of one column from the start time on
proc stress::column_mean {table name start} {
    set column [lsearch -exact [dict get $table names] [string tolower $name]]
    if {$column < 1} {
        error "stress: $name is not in the simulation results"
    }
    set sum 0.0
    set count 0
    foreach row [dict get $table rows] {
        if {[lindex $row 0] >= $start} {
            set sum [expr {$sum + [lindex $row $column]}]
            incr count
        }
    }
    if {!$count} {
        error "stress: no data rows at or after $start s"
    }
    return [expr {$sum / $count}]
}

# run one deck in its folder, then read the trim codes of the given modes from its log
proc stress::simulate {rundir name modes} {
    set log [file join $rundir $name.log]
    set started [clock milliseconds]
    if {[catch {exec -ignorestderr sh -c "cd '$rundir' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "stress: ngspice failed ($message), see $log"
    }
    puts "ngspice [expr {([clock milliseconds] - $started) / 1000}] s wall, log $log"

    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {log_codes $text $modes} codes]} {
        error "stress: $codes, see $log"
    }
    dict for {mode code} $codes {
        puts "trim: $mode code $code"
    }
    return $codes
}
