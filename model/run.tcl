#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root benches lib compression.tcl]
source [file join $root model fit.tcl]

set frequency 1.8e9
set hold 150e-9
set window 100e-9

# driver steps in dBm available, closest around compression
set driver_pins {-12 -6 -2 0 3 10}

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

proc simulate {name} {
    global dir
    set log [file join $dir $name.log]
    set start [clock seconds]
    if {[catch {exec ngspice -b [file join $dir $name.sp] >& $log} message]} {
        error "ngspice failed on $name.sp, see $log: $message"
    }
    puts "$name: [expr {[clock seconds] - $start}] s"
    return $log
}

# stepped envelope of the source amplitude, each step held for the same time
proc envelope_lines {amplitudes} {
    global frequency hold window
    set points [list 0 [lindex $amplitudes 0]]
    for {set k 1} {$k < [llength $amplitudes]} {incr k} {
        set edge [expr {$hold * $k}]
        lappend points $edge [lindex $amplitudes $k-1] [expr {$edge + 1e-9}] [lindex $amplitudes $k]
    }
    set lines [list "VENV envelope 0 PWL("]
    foreach {time value} $points {
        lappend lines [format "+ %.6e %.6e" $time $value]
    }
    lappend lines "+ )"
    set stop [expr {$hold * [llength $amplitudes]}]
    lappend lines [format ".csparam frf=%g steps=%d tfirst=%g thold=%g window=%g tstop=%g" \
        $frequency [llength $amplitudes] $hold $hold $window $stop]
    return $lines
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

proc write_table {path heading rows} {
    set handle [open $path w]
    puts $handle $heading
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc main {} {
    global dir header netlist root frequency driver_pins env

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

    # gate bias of the HP cell from the dc trim search
    write_deck trim "model block: dc trim search of the HP code" {} trim.sp $levels
    lassign [fit::read_line [simulate trim] trim 4] code iq vb vin_dc
    puts [format "trim: code %d, quiescent %.2f mA, HP gate bias %.4f V" [expr {int($code)}] [expr {$iq * 1e3}] $vb]

    # driver AM-AM with the HP cell and the output network as its load
    set amplitudes {}
    foreach pin $driver_pins {
        lappend amplitudes [source_amplitude $pin]
    }
    set lines [concat [list ".param vb=$vb frf=$frequency"] [envelope_lines $amplitudes]]
    write_deck driver "model block: HP slice into the HP cell" $lines driver.sp [list [file join benches lib rf_source.spice]]
    set driver_steps [fit::read_steps [simulate driver] [llength $amplitudes]]
    set gates {}
    set rows {}
    foreach pin $driver_pins amplitude $amplitudes step $driver_steps {
        lassign $step - gate - pout ivpa
        lappend gates $gate
        lappend rows [list $pin $amplitude $gate $pout $ivpa]
    }
    write_table [file join $dir driver_amam.txt] "# pin_dbm source_v gate_v pout_w ivpa_a" $rows
    set driver [fit::curve $amplitudes $gates]

    # cell AM-AM from an ideal sine, at the driver's gate amplitudes and a little beyond
    set targets [list [expr {0.8 * [lindex $gates 0]}]]
    foreach gate [lrange $gates 1 end-1] {
        lappend targets $gate
    }
    lappend targets [expr {1.1 * [lindex $gates end]}]
    set lines [concat [list ".param vb=$vb vin_dc=$vin_dc frf=$frequency"] [envelope_lines $targets]]
    write_deck cell "model block: HP cell and output network from an ideal sine" $lines cell.sp
    set cell_steps [fit::read_steps [simulate cell] [llength $targets]]
    set cell_gates {}
    set outputs {}
    set rows {}
    foreach step $cell_steps {
        lassign $step - gate - pout ivpa
        lappend cell_gates $gate
        lappend outputs [expr {sqrt(2.0 * 50.0 * $pout)}]
        lappend rows [list $gate $pout $ivpa]
    }
    write_table [file join $dir cell_amam.txt] "# gate_v pout_w ivpa_a" $rows
    set cell [fit::curve $cell_gates $outputs]
    puts [format "cell block covers %.3f to %.3f V at the gate, the driver reaches %.3f to %.3f V" \
        [lindex $cell_gates 0] [lindex $cell_gates end] [lindex $gates 0] [lindex $gates end]]
    puts [format "settling: the halves of each window differ by %.3f dB at most" \
        [fit::worst [list [spread $driver_steps] [spread $cell_steps]]]]
    foreach {name params} [list driver $driver cell $cell] {
        set text {}
        foreach key $fit::names {
            lappend text "$key [format %.4g [dict get $params $key]]"
        }
        puts "$name fit: [join $text {, }]"
    }

    # model ramp in Icarus
    fit::write_params [file join $dir jactap_model_params.svh] $driver $cell
    set image [file join $dir jactap_model.vvp]
    file delete -force $image
    exec iverilog -g2012 -I $dir -o $image \
        [file join $root model jactap_model_tb.sv] [file join $root model jactap_model.sv] 2>@1
    set ramp [file join $dir model_ramp.txt]
    file delete -force $ramp
    exec vvp -n $image +out=$ramp 2>@1
    lassign [fit::read_ramp $ramp 89] pins pouts
    set pout [lindex $pouts [lsearch -exact -real $pins 0.0]]
    set p1db [compression::p1db $pins $pouts]

    puts [format "hp_p1db_dbm = %.3f" $p1db]
    puts [format "hp_pout_dbm = %.3f" $pout]
    puts [format "fit_err_db = %.4f" [fit::worst [list [dict get $driver worst_db] [dict get $cell worst_db]]]]

    # transistor reference, only where the agreement row is judged
    if {$corner ne "tt"} {
        puts "reference: not run at $corner, the agreement row is judged at tt only"
        return
    }
    write_deck reference "model reference: jactap_analog at 0 dBm available" {} reference.sp $levels
    lassign [fit::read_line [simulate reference] reference 3] code reference ivpa
    puts [format "reference: schematic transistors (the macro benches use the schematic core), code %d, %.3f dBm" \
        [expr {int($code)}] $reference]
    puts [format "hp_pout_err_db = %.3f" [expr {abs($pout - $reference)}]]
}

if {[catch {main} message]} {
    puts stderr "model: $message"
    exit 1
}
