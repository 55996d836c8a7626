#!/usr/bin/env tclsh
# datasheet plots from the signoff sim run folders, drawn with gnuplot into doc/
source [file join [file dirname [info script]] .. benches lib settle.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build signoff]

# a whole sign-off run, when given, supplies every bench it ran; the rest come from signoff sim
set whole [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : ""}]
set doc [file join $root doc]
set drawn {}
set undrawn {}
set notes {}

# hp_pae drives 0 dBm available, which its run log does not repeat
set hp_pae_pin_dbm 0.0
set target_hp_ma 16.0
set target_lp_ma 4.0
set iq_tolerance 0.08

proc note {message} {
    lappend ::notes $message
}

proc run_folder {bench corner} {
    if {$::whole ne "" && [file isdirectory [file join $::whole spec $bench $corner]]} {
        return [file join $::whole spec $bench $corner]
    }
    file join $::runs jactap.sim.$bench spec $bench $corner
}

proc run_log {bench corner} {
    set log [file join [run_folder $bench $corner] run.log]
    if {![file exists $log]} {
        error "no run of $bench at $corner (no $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# name = value lines, kept only where the value is a number
# the deck's run log, then the figures of its post-processing where it has one
proc figures {bench corner} {
    set result [dict create]
    set text [run_log $bench $corner]
    set post [file join [run_folder $bench $corner] post.log]
    if {[file exists $post]} {
        set handle [open $post]
        append text \n [read $handle]
        close $handle
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line - name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc figure {figures name bench corner} {
    if {![dict exists $figures $name]} {
        error "the $bench run at $corner printed no $name (run unfinished or failed)"
    }
    set value [dict get $figures $name]
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$name of the $bench run at $corner is $value"
    }
    return $value
}

# lines that start with keyword, each with count numeric fields after it
proc points {bench corner keyword count} {
    set result {}
    foreach line [split [run_log $bench $corner] \n] {
        if {[lindex $line 0] ne $keyword} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != $count} {
            error "$bench at $corner: unreadable line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                error "$bench at $corner: '$field' in '$line' is not a number"
            }
        }
        lappend result $fields
    }
    if {[llength $result] < 2} {
        error "the $bench run at $corner holds [llength $result] $keyword lines (run unfinished or failed)"
    }
    return $result
}

proc datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
}

# The image is written beside its final name and moved in place, so a failed gnuplot run never
# leaves a partial PNG in doc/.
proc draw {name script} {
    set path [file join $::doc $name.png]
    set partial $path.partial
    set preamble "set terminal pngcairo noenhanced size 640,400 font 'sans,9'\nset output '$partial'\nset grid\n"
    if {[catch {exec gnuplot << "$preamble$script\nunset output\n"} message]} {
        file delete -force $partial
        error "gnuplot failed on $name: $message"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        file delete -force $partial
        error "gnuplot wrote no $name.png"
    }
    file rename -force $partial $path
}

# rows of a whitespace table of numbers, each with count columns; blank and '#' lines are skipped
proc read_table {path count} {
    set rows {}
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set numbers [expr {[llength $text] == $count}]
        foreach value $text {
            if {![string is double -strict $value]} {
                set numbers 0
            }
        }
        if {!$numbers} {
            close $handle
            error "unreadable line '$line' in $path"
        }
        lappend rows $text
    }
    close $handle
    return $rows
}

# a datablock of (input, output, gain) rows and its two curves
proc add_output_and_gain {script_name curves_name name rows output_style gain_style label} {
    upvar $script_name script $curves_name curves
    append script [datablock $name $rows]
    lappend curves "\$$name using 1:2 with $output_style title 'output, $label'" \
        "\$$name using 1:3 with $gain_style title 'gain, $label'"
}

proc plot_hp_sweep {} {
    set rows {}
    foreach point [points sweep tt ramp_point 3] {
        lassign $point pin early late
        lappend rows [list $pin $late [expr {$late - $pin}]]
    }
    set script [datablock sweep $rows]
    set curves {"\$sweep using 1:2 with linespoints pointtype 7 title 'output, sweep'"
        "\$sweep using 1:3 with linespoints pointtype 5 title 'gain, sweep'"}
    set sources "sweep at tt"

    # the model bench's transistor reference, read on a settled bias from -12 dBm available
    set reference [file join [run_folder model tt] reference_ramp.txt]
    if {[file exists $reference]} {
        set rows {}
        foreach row [read_table $reference 4] {
            lassign $row pin gate power
            if {$power <= 0} {
                error "no output power at $pin dBm in $reference"
            }
            set pout [expr {10.0 * log10($power / 1e-3)}]
            lappend rows [list $pin $pout [expr {$pout - $pin}]]
        }
        add_output_and_gain script curves reference $rows "linespoints pointtype 6" "linespoints pointtype 4" "transistor reference"
        append sources ", transistor reference of the model bench at tt"
    } else {
        note "hp_sweep: no transistor reference ramp at tt, so its curve is left out"
    }

    # the HP ramp of a model run with both modes, else the single ramp of an older one
    set ramp ""
    foreach name {model_hp_ramp.txt model_ramp.txt} {
        if {[file exists [file join [run_folder model tt] $name]]} {
            set ramp [file join [run_folder model tt] $name]
            break
        }
    }
    if {$ramp ne ""} {
        set model {}
        foreach row [read_table $ramp 2] {
            lassign $row pin pout
            lappend model [list $pin $pout [expr {$pout - $pin}]]
        }
        add_output_and_gain script curves model $model "lines dashtype 2" "lines dashtype 2" model
        append sources ", model at tt"
    } else {
        note "hp_sweep: no model ramp at tt, so the model curve is left out"
    }

    if {[catch {
        set pae [figure [figures hp_pae tt] pae_pct hp_pae tt]
    } message]} {
        note "hp_sweep: no PAE point ($message)"
    } else {
        append script [datablock pae [list [list $::hp_pae_pin_dbm $pae]]]
        lappend curves "\$pae using 1:2 axes x1y2 with points pointtype 9 pointsize 2 title 'PAE, hp_pae'"
        append script "set y2label 'PAE (%)'\nset y2tics\nset y2range \[0:*\]\n"
        append sources ", hp_pae at tt"
    }

    append script "set title 'HP output and gain at tt, extracted core'\n"
    append script "set xlabel 'available input power (dBm)'\nset ylabel 'output (dBm), gain (dB)'\n"
    append script "set key right bottom font ',8'\n"
    append script "plot [join $curves {, }]\n"
    draw hp_sweep $script
    return $sources
}

proc plot_lp_sweep {} {
    set rows {}
    foreach point [points lp_sweep tt lp_point 3] {
        lassign $point pin pout pae
        if {$pout <= -100 || $pae <= -100} {
            error "lp_sweep at tt reports a failed step at $pin dBm"
        }
        lappend rows [list $pout $pae [expr {$pout - $pin}]]
    }
    set script [datablock lp $rows]
    set curves {"\$lp using 1:2 with linespoints pointtype 7 title 'PAE, lp_sweep'"
        "\$lp using 1:3 axes x1y2 with linespoints pointtype 5 dashtype 2 title 'gain, lp_sweep'"}
    set sources "lp_sweep at tt"
    if {[catch {
        set single [figures lp_pae tt]
        set pae [figure $single pae_pct lp_pae tt]
        set pout [figure $single lp_pout_dbm lp_pae tt]
    } message]} {
        note "lp_pae: no single point ($message)"
    } elseif {$pae > -100} {
        append script [datablock single [list [list $pout $pae]]]
        lappend curves "\$single using 1:2 with points pointtype 9 pointsize 2 title 'PAE, lp_pae'"
        append sources ", lp_pae at tt"
    }
    append script "set title 'LP PAE against output power ($sources, extracted core)'\n"
    append script "set xlabel 'output power (dBm)'\nset ylabel 'PAE (%)'\nset y2label 'gain (dB)'\n"
    append script "set y2tics\nset ytics nomirror\nset key left top\n"
    append script "set arrow from 10, graph 0 to 10, graph 1 nohead dashtype 2 linecolor 'black'\n"
    append script "plot [join $curves {, }]\n"
    draw lp_pae $script
    return $sources
}

proc plot_iq_corners {} {
    set labels {}
    set rows {}
    set absent {}
    set samples {}
    foreach folder [glob -nocomplain -directory [file dirname [run_folder cal tt]] tt_sample_*] {
        if {[regexp {tt_sample_([0-9]+)$} $folder - index]} {
            lappend samples $index
        }
    }
    set corners {tt ss_hot ss_cold ff_cold}
    foreach index [lsort -integer $samples] {
        lappend corners tt_sample_$index
    }
    set position 0
    set found_samples 0
    set present {}
    foreach corner $corners {
        if {[catch {
            set values [figures cal $corner]
            set hp [figure $values iq_hp_ma cal $corner]
            set lp [figure $values iq_lp_ma cal $corner]
        } message]} {
            lappend absent $corner
            note "iq_corners: $message"
            continue
        }
        incr position
        set label [string map {tt_sample_ s} $corner]
        lappend labels "'$label' $position"
        lappend rows [list $position $hp $lp]
        if {[string match tt_sample_* $corner]} {
            incr found_samples
        } else {
            lappend present $corner
        }
    }
    if {![llength $rows]} {
        error "no cal run holds both currents"
    }
    set high [expr {1 + $::iq_tolerance}]
    set low [expr {1 - $::iq_tolerance}]
    set caption "cal at [join $present {, }]"
    if {$found_samples} {
        append caption " and $found_samples mismatch samples at tt"
    } else {
        note "iq_corners: no mismatch sample of cal at tt holds both currents"
    }
    append caption ", extracted core"
    set script [datablock iq $rows]
    append script "set xtics ([join $labels {, }]) rotate by 45 right\n"
    append script "set xrange \[0.5:[expr {$position + 0.5}]\]\nset key off\n"
    append script "set multiplot layout 2,1 title 'Iq after calibration ($caption)'\n"
    append script "set ylabel 'HP Iq (mA)'\n"
    append script "plot \$iq using 1:2 with points pointtype 7, [expr {$::target_hp_ma * $low}] dashtype 2, [expr {$::target_hp_ma * $high}] dashtype 2\n"
    append script "set ylabel 'LP Iq (mA)'\n"
    append script "plot \$iq using 1:3 with points pointtype 7, [expr {$::target_lp_ma * $low}] dashtype 2, [expr {$::target_lp_ma * $high}] dashtype 2\n"
    append script "unset multiplot\n"
    draw iq_corners $script
    if {[llength $absent]} {
        append caption ", absent: [join $absent {, }]"
    }
    return $caption
}

proc plot_iq_temp {} {
    set values [figures iq_temp tt]
    set rows {}
    foreach temperature {-40 27 105} label {m40c 27c 105c} {
        set hp [figure $values iq_hp_${label}_ma iq_temp tt]
        set lp [figure $values iq_lp_${label}_ma iq_temp tt]
        if {$hp <= 0 || $lp <= 0} {
            error "iq_temp at tt reports a failed measurement"
        }
        lappend rows [list $temperature $hp $lp]
    }
    set code_hp [figure $values code_hp iq_temp tt]
    set code_lp [figure $values code_lp iq_temp tt]
    set script [datablock held $rows]
    append script "set title 'Iq trimmed at 27 C and held (iq_temp at tt, codes $code_hp and $code_lp, extracted core)'\n"
    append script "set xlabel 'temperature (C)'\nset ylabel 'HP Iq (mA)'\nset y2label 'LP Iq (mA)'\n"
    append script "set xtics (-40, 27, 105)\nset ytics nomirror\nset y2tics\nset key right top\n"
    append script "set yrange \[[expr {$::target_hp_ma * 0.8}]:[expr {$::target_hp_ma * 1.2}]\]\n"
    append script "set y2range \[[expr {$::target_lp_ma * 0.8}]:[expr {$::target_lp_ma * 1.2}]\]\n"
    append script "plot \$held using 1:2 with linespoints pointtype 7 title 'HP', "
    append script "\$held using 1:3 axes x1y2 with linespoints pointtype 5 title 'LP', "
    append script "[expr {$::target_hp_ma * (1 - $::iq_tolerance)}] dashtype 2 linecolor 'gray' title 'target +/-8%', "
    append script "[expr {$::target_hp_ma * (1 + $::iq_tolerance)}] dashtype 2 linecolor 'gray' notitle\n"
    draw iq_temp $script
    return "iq_temp at tt"
}

proc plot_cal_wave {} {
    set path [file join [run_folder cal tt] cal_wave.txt]
    if {![file exists $path]} {
        error "no calibration waveform at tt (no $path)"
    }
    set table [settle::read_table $path]
    set columns {}
    foreach name {time v(xdut.xanalog.vb_hp) v(xdut.xanalog.vb_lp) code_hp_level code_lp_level v(ready)} {
        lappend columns [settle::column $table $name]
    }
    set rows {}
    foreach time [lindex $columns 0] vb_hp [lindex $columns 1] vb_lp [lindex $columns 2] \
            code_hp [lindex $columns 3] code_lp [lindex $columns 4] ready [lindex $columns 5] {
        lappend rows [list [expr {$time * 1e6}] $vb_hp $vb_lp $code_hp $code_lp $ready]
    }
    set script [datablock wave $rows]
    append script "set multiplot layout 3,1 title 'Calibration from EN (cal at tt, extracted core, logic co-simulated)'\n"
    append script "set lmargin 10\nset key left top\nset format x ''\n"
    append script "set ylabel 'gate bias (V)'\nset ytics 0.1\n"
    append script "plot \$wave using 1:2 with lines title 'VB_HP', \$wave using 1:3 with lines title 'VB_LP'\n"
    append script "set ylabel 'code'\nset yrange \[-2:66\]\nset ytics 16\n"
    append script "plot \$wave using 1:4 with steps title 'HP', \$wave using 1:5 with steps title 'LP'\n"
    append script "set ylabel 'READY (V)'\nset yrange \[-0.1:1.4\]\nset ytics 0.6\nset format x '%g'\nset xlabel 'time (us)'\n"
    append script "plot \$wave using 1:6 with lines title 'READY'\n"
    append script "unset multiplot\n"
    draw cal_wave $script
    return "cal at tt"
}

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not installed (Debian package gnuplot-nox)"
    exit 1
}
file mkdir $doc

foreach {name procedure} {
    hp_sweep plot_hp_sweep
    lp_pae plot_lp_sweep
    iq_corners plot_iq_corners
    iq_temp plot_iq_temp
    cal_wave plot_cal_wave
} {
    if {[catch {$procedure} result]} {
        lappend undrawn "doc/$name.png: $result"
    } else {
        lappend drawn "doc/$name.png from $result"
    }
}

foreach line $drawn {
    puts "plots: drew $line"
}
foreach line $notes {
    puts "plots: note: $line"
}
foreach line $undrawn {
    puts stderr "plots: not drawn $line"
}
if {[llength $undrawn]} {
    exit 1
}
