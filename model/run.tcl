#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root benches lib compression.tcl]
source [file join $root model fit.tcl]

set frequency 1.8e9
set first 200e-9
set hold 100e-9
set window 40e-9

# After each step the HP gate's common mode recovers through its 5 kohm feeds and 20 pF
# coupling capacitors, about 120 ns in the slice deck with its ideal bias and 250 ns in
# the whole chain, where the DAC resistor adds to the feeds (both measured at tt against
# runs held 1.2 us and more). A hold that long is beyond the CPU budget, so each HP step
# is read as the final value of that recovery from its two half windows. The LP gate has
# a 4 pF coupling capacitor and is read from the late half as it is.
set recovery [dict create hp 120e-9 lp {} reference 250e-9]

# steps in dBm available, closest around compression
set hp_pins {-12 -8 -5 -3 -1 0 1 2 4}
set lp_pins {-6 -2 1 3 4 6}
set reference_pins {-12 -8 -5 -3 -1 0 1 2 3 4}

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc source_amplitude {pin} {
    expr {sqrt(0.1 * pow(10.0, $pin / 10.0))}
}

# top deck: kit header, leaf cells, the levels above them, then a block body
proc write_deck {name title lines body {levels {}}} {
    global dir header netlist root
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    foreach level $levels {
        puts $handle ".include [file join $root $level]"
    }
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".include [file join $root model blocks $body]"
    puts $handle ".end"
    close $handle
    return $path
}

# Each deck is one single-threaded ngspice process. The slices and the reference do not depend on
# one another, so they run side by side: the bench's critical path is the trim and the reference
# at tt (it took 13 minutes a run with the decks in turn, and each planted fault aimed at a model
# row waited for it).
proc start {name} {
    global dir
    set log [file join $dir $name.log]
    set chan [open |[list ngspice -b [file join $dir $name.sp] >& $log] w]
    return [list $name $chan $log [clock seconds]]
}

proc finish {run} {
    lassign $run name chan log start
    if {[catch {close $chan} message]} {
        error "ngspice failed on $name.sp, see $log: $message"
    }
    puts "$name: [expr {[clock seconds] - $start}] s"
    return $log
}

proc simulate {name} {
    return [finish [start $name]]
}

# stepped envelope of the source amplitude, the first step held longer to settle the bias networks
proc envelope_lines {amplitudes} {
    global frequency first hold window
    set points [list 0 [lindex $amplitudes 0]]
    for {set k 1} {$k < [llength $amplitudes]} {incr k} {
        set edge [expr {$first + $hold * ($k - 1)}]
        lappend points $edge [lindex $amplitudes $k-1] [expr {$edge + 1e-9}] [lindex $amplitudes $k]
    }
    set lines [list "VENV envelope 0 PWL("]
    foreach {time value} $points {
        lappend lines [format "+ %.6e %.6e" $time $value]
    }
    lappend lines "+ )"
    set stop [expr {$first + $hold * ([llength $amplitudes] - 1)}]
    lappend lines [format ".csparam frf=%g steps=%d tfirst=%g thold=%g window=%g tstop=%g" \
        $frequency [llength $amplitudes] $first $hold $window $stop]
    return $lines
}

proc amplitudes {pins} {
    set result {}
    foreach pin $pins {
        lappend result [source_amplitude $pin]
    }
    return $result
}

# largest change in dB between the two halves of each window
proc spread {steps} {
    set changes {}
    foreach step $steps {
        lassign $step amp_early amp_late pout_early pout_late
        lappend changes [expr {20.0 * log10($amp_late / $amp_early)}] [expr {10.0 * log10($pout_late / $pout_early)}]
    }
    fit::worst $changes
}

# gate amplitude, output power and supply current of one step, settled
proc settle_step {step mode} {
    global window recovery
    lassign $step gate_early gate_late pout_early pout_late ivpa
    set time [dict get $recovery $mode]
    if {$time eq ""} {
        return [list $gate_late $pout_late $ivpa]
    }
    set half [expr {$window / 2.0}]
    list [fit::settled $gate_early $gate_late $half $time] \
        [fit::settled $pout_early $pout_late $half $time] $ivpa
}

proc write_table {path heading rows} {
    set handle [open $path w]
    puts $handle $heading
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# one mode's slice into its cell: gate and output amplitudes at each step
# The cell's curve is read at its gate in this deck, driven by its own slice. Driven from an
# ideal sine behind 38 ohm instead, the HP cell gave 0.5 to 1.2 dB less output at the same
# gate amplitude, which is why a model composed from that curve read low.
proc slice_start {mode pins vb_hp vb_lp} {
    global frequency
    set name [expr {$mode ? "hp" : "lp"}]
    set lines [list ".param mode=$mode vb_hp=$vb_hp vb_lp=$vb_lp frf=$frequency" ".csparam mode=$mode"]
    set lines [concat $lines [envelope_lines [amplitudes $pins]]]
    write_deck $name "model block: [string toupper $name] slice into the [string toupper $name] cell" \
        $lines slice.sp [list [file join benches lib rf_source.spice] [file join benches lib package.spice]]
    return [start $name]
}

proc slice_read {mode pins run} {
    global dir
    set name [expr {$mode ? "hp" : "lp"}]
    set steps [fit::read_steps [finish $run] [llength $pins]]
    set gates {}
    set outputs {}
    set rows {}
    foreach pin $pins amplitude [amplitudes $pins] step $steps {
        lassign [settle_step $step $name] gate pout ivpa
        lappend gates $gate
        lappend outputs [expr {sqrt(2.0 * 50.0 * $pout)}]
        lappend rows [list $pin $amplitude $gate $pout $ivpa]
    }
    write_table [file join $dir ${name}_amam.txt] "# pin_dbm source_v gate_v pout_w ivpa_a" $rows
    dict create steps $steps \
        driver [fit::curve [amplitudes $pins] $gates] \
        cell [fit::curve $gates $outputs]
}

proc report_fit {name params} {
    set text {}
    foreach key $fit::names {
        lappend text "$key [format %.4g [dict get $params $key]]"
    }
    puts "$name fit: [join $text {, }]"
}

proc main {} {
    global dir header netlist root frequency hp_pins lp_pins reference_pins env

    set dir [file normalize [setting SIGNOFF_DIR]]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set corner [setting SIGNOFF_CORNER]
    set pdk_root [setting PDK_ROOT]
    set env(PDK) ihp-sg13g2
    file mkdir $dir
    set spiceinit [file join $dir .spiceinit]
    if {![file exists $spiceinit]} {
        file copy [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $spiceinit
    }
    cd $dir
    set levels [list [file join spice jactap_analog.spice] [file join benches lib iq_probe.spice] [file join benches lib rf_source.spice] [file join benches analog_harness.spice]]

    # the transistor reference, only where the agreement row is judged; it trims its own codes
    if {$corner eq "tt"} {
        set lines [concat [list ".param frf=$frequency"] [envelope_lines [amplitudes $reference_pins]]]
        write_deck reference "model reference: jactap_analog ramped in HP" $lines reference.sp $levels
        set reference_run [start reference]
    }

    # gate bias of each cell from the dc trim searches
    write_deck trim "model block: dc trim search of each mode's code" {} trim.sp $levels
    set log [simulate trim]
    lassign [fit::read_line $log trim_hp 3] code_hp iq_hp vb_hp
    lassign [fit::read_line $log trim_lp 3] code_lp iq_lp vb_lp
    puts [format "trim: HP code %d, gate bias %.4f V; LP code %d, gate bias %.4f V" \
        [expr {int($code_hp)}] $vb_hp [expr {int($code_lp)}] $vb_lp]

    # each slice into its cell and the output network, with the gate bias of the other cell at zero
    set hp_run [slice_start 1 $hp_pins $vb_hp 0]
    set lp_run [slice_start 0 $lp_pins 0 $vb_lp]
    set hp [slice_read 1 $hp_pins $hp_run]
    set lp [slice_read 0 $lp_pins $lp_run]
    set blocks [dict create hp_driver [dict get $hp driver] hp_cell [dict get $hp cell] \
        lp_driver [dict get $lp driver] lp_cell [dict get $lp cell]]
    dict for {name params} $blocks {
        report_fit $name $params
    }

    # model ramps in Icarus
    fit::write_params [file join $dir jactap_model_params.svh] $blocks
    set image [file join $dir jactap_model.vvp]
    file delete -force $image
    exec iverilog -g2012 -I $dir -o $image \
        [file join $root model jactap_model_tb.sv] [file join $root model jactap_model.sv] 2>@1
    set hp_ramp [file join $dir model_hp_ramp.txt]
    set lp_ramp [file join $dir model_lp_ramp.txt]
    file delete -force $hp_ramp $lp_ramp
    exec vvp -n $image +hp=$hp_ramp +lp=$lp_ramp 2>@1
    lassign [fit::read_ramp $hp_ramp 89] pins pouts
    lassign [fit::read_ramp $lp_ramp 89] lp_model_pins lp_model_pouts
    set pout [fit::at $pins $pouts 0.0]
    set p1db [compression::p1db $pins $pouts]
    set spreads [list [spread [dict get $hp steps]] [spread [dict get $lp steps]]]

    puts [format "hp_p1db_dbm = %.3f" $p1db]
    puts [format "hp_pout_dbm = %.3f" $pout]
    set lp_most [tcl::mathfunc::max {*}$lp_model_pouts]
    if {$lp_most >= 10.0} {
        puts [format "lp_pin_dbm = %.3f" [fit::crossing $lp_model_pins $lp_model_pouts 10.0]]
    } else {
        # the LP figures have no row, so a shortfall is reported and leaves the HP rows measured
        puts [format "lp: the LP path reaches %.2f dBm at most, never 10.0 dBm, so lp_pin_dbm has no value" $lp_most]
        puts [format "lp_pout_most_dbm = %.3f" $lp_most]
    }
    puts [format "iq_hp_ma = %.3f" [expr {$iq_hp * 1e3}]]
    puts [format "iq_lp_ma = %.3f" [expr {$iq_lp * 1e3}]]
    set errors {}
    dict for {name params} $blocks {
        lappend errors [dict get $params worst_db]
    }
    puts [format "fit_err_db = %.4f" [fit::worst $errors]]

    # transistor reference, only where the agreement row is judged
    if {$corner ne "tt"} {
        puts [format "settling: the halves of each window differ by %.3f dB at most" [fit::worst $spreads]]
        puts "reference: not run at $corner, the agreement row is judged at tt only"
        return
    }
    set log [finish $reference_run]
    lassign [fit::read_line $log reference 1] code
    set steps [fit::read_steps $log [llength $reference_pins]]
    lappend spreads [spread $steps]
    puts [format "settling: the halves of each window differ by %.3f dB at most" [fit::worst $spreads]]
    set references {}
    set rows {}
    foreach pin $reference_pins step $steps {
        lassign [settle_step $step reference] gate power ivpa
        lappend references [expr {10.0 * log10($power / 1e-3)}]
        lappend rows [list $pin $gate $power $ivpa]
    }
    write_table [file join $dir reference_ramp.txt] "# pin_dbm gate_v pout_w ivpa_a" $rows
    set differences {}
    foreach pin $reference_pins reference $references {
        lappend differences [expr {[fit::at $pins $pouts $pin] - $reference}]
    }

    # the ramp must run 2 dB past the reference's own compression point
    set reference_p1db [compression::p1db $reference_pins $references]
    set reference_peak [lindex [compression::peak $reference_pins $references] 0]
    set reference_p1db_pin [expr {$reference_p1db - ($reference_peak - 1.0)}]
    if {[lindex $reference_pins end] < $reference_p1db_pin + 2.0 - 1e-9} {
        error [format "the reference ramp ends at %g dBm, under 2 dB past its P1dB input of %.2f dBm" \
            [lindex $reference_pins end] $reference_p1db_pin]
    }
    puts [format "reference: the chain as the bench netlist has it, code %d, %.3f dBm at 0 dBm available" \
        [expr {int($code)}] [fit::at $reference_pins $references 0.0]]
    puts [format "reference_p1db_dbm = %.3f" $reference_p1db]
    puts [format "ramp_err_db = %.3f" [fit::worst $differences]]
    puts [format "hp_pout_err_db = %.3f" [expr {abs($pout - [fit::at $reference_pins $references 0.0])}]]
}

if {[catch {main} message]} {
    puts stderr "model: $message"
    exit 1
}
