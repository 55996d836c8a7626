#!/usr/bin/env tclsh
# settling of each DAC node at its strobes, and each cell's current after it is switched on
source [file join [file dirname [info script]] lib settle.tcl]

proc fail {message} {
    puts stderr "cal: $message"
    exit 1
}

# Settled DAC levels come from an op of the analog macro at every code, under the run's own
# corner header, because a copy of each DAC stepped inside the calibration transient doubled its
# time. A mismatch sample draws the copy anew, so there the residual also holds the difference
# between the two draws. A levels file given with -levels replaces the simulation.
proc dac_levels {run} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    set handle [open [file join $run run.sp]]
    set header {}
    set found 0
    while {[gets $handle line] >= 0} {
        lappend header $line
        if {[string trim $line] eq ".include cells.spice"} {
            set found 1
            break
        }
    }
    close $handle
    if {!$found} {
        fail "no corner header ending in '.include cells.spice' in [file join $run run.sp]"
    }
    set deck [file join $run dac_levels.sp]
    set handle [open $deck w]
    puts $handle [join $header \n]
    foreach body {spice/jactap_analog.spice benches/lib/iq_probe.spice benches/analog_harness.spice
            benches/lib/dac_levels.spice} {
        puts $handle ".include [file join $root $body]"
    }
    puts $handle ".end"
    close $handle
    set spiceinit [file join $run .spiceinit]
    if {![file exists $spiceinit]} {
        file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $spiceinit
    }
    set log [file join $run dac_levels.log]
    set env(PDK) ihp-sg13g2
    if {[catch {exec sh -c "cd '$run' && ngspice -b dac_levels.sp > dac_levels.log 2>&1"} message]} {
        fail "the DAC level deck failed, see $log: $message"
    }
    return $log
}

# run folder of the deck
set levels ""
if {[lindex $argv 0] eq "-levels"} {
    set levels [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[info exists env(SIGNOFF_DIR)]} {
    set run $env(SIGNOFF_DIR)
} elseif {[llength $argv]} {
    set run [lindex $argv 0]
} else {
    fail "no run folder: SIGNOFF_DIR is not set and none was given"
}
if {$levels eq ""} {
    set levels [dac_levels $run]
}

set points [dict create hp {} lp {}]
set handle [open $levels]
while {[gets $handle line] >= 0} {
    if {[lindex $line 0] eq "dac_point"} {
        if {[llength $line] != 4 || ![dict exists $points [lindex $line 1]]} {
            fail "unreadable DAC point '$line' in $levels"
        }
        dict lappend points [lindex $line 1] [lindex $line 2] [lindex $line 3]
    }
}
close $handle
foreach cell {hp lp} {
    if {[catch {settle::dac_table [dict get $points $cell]} table]} {
        fail "$cell $table"
    }
    dict set dac $cell $table
}

set windows [dict create]
set handle [open [file join $run run.log]]
while {[gets $handle line] >= 0} {
    switch -- [lindex $line 0] {
        settled_window {
            dict set windows [lindex $line 1] [lrange $line 2 3]
        }
        mode_change {
            set mode_change [lindex $line 1]
        }
    }
}
close $handle
if {![info exists mode_change] || ![string is double -strict $mode_change]} {
    fail "no MODE change time in run.log"
}
foreach cell {hp lp} {
    if {![dict exists $windows $cell]} {
        fail "no settled window for $cell in run.log"
    }
}

if {[catch {settle::read_table [file join $run cal_wave.txt]} table]} {
    fail $table
}
set times [settle::column $table time]
set current [settle::column $table iq]
set level 0.6
set ready [lindex [settle::crossings $times [settle::column $table v(ready)] $level rise] 0]
if {$ready eq ""} {
    fail "READY never rises"
}

# strobes of each search, told apart by the gate released at the time
set strobes [settle::crossings $times [settle::column $table v(xdut.strobe)] $level rise]
set counts {}
foreach cell {hp lp} {
    set released [settle::column $table v(xdut.${cell}_off)]
    set own {}
    foreach t $strobes {
        if {$t < $ready && [settle::at $times $released $t] < $level} {
            lappend own $t
        }
    }
    lappend counts [llength $own]
    set node [settle::column $table v(xdut.xanalog.vb_$cell)]
    set codes [settle::column $table code_${cell}_level]
    if {[catch {settle::residual_lsb $times $node $codes $own [dict get $dac $cell]} residual]} {
        fail $residual
    }
    puts "settle_${cell}_lsb = [format %.3f $residual]"
}
if {$counts ne {8 8} || [llength $strobes] != 16} {
    fail "strobes [join $counts { and }] of [llength $strobes], eight a search expected"
}

# The window runs from the slice wake to the settled window, and the settling time counts from
# the gate release, before which the gate is held at VSS. A current that never settles prints
# 99 us, which no limit passes.
foreach cell {hp lp} {
    lassign [dict get $windows $cell] settled_from settled_to
    set from [expr {$cell eq "hp" ? $ready : $mode_change}]
    set wake [lindex [settle::crossings $times [settle::column $table v(xdut.${cell}_on)] $level rise $from] 0]
    set release [lindex [settle::crossings $times [settle::column $table v(xdut.${cell}_off)] $level fall $from] 0]
    if {$wake eq "" || $release eq "" || $release > $settled_from} {
        puts "overshoot_${cell}_pct = 999"
        puts "switch_on_${cell}_us = 99"
        continue
    }
    set settled [settle::average $times $current $settled_from $settled_to]

    # after a MODE change the old cell's current decays from the same tap, so the window opens once
    # the total has first fallen to the new cell's settled value
    set start $wake
    if {[settle::at $times $current $wake] > $settled} {
        set start [lindex [settle::crossings $times $current $settled fall $wake] 0]
        if {$start eq "" || $start > $settled_from} {
            fail "the $cell window never falls to its settled current"
        }
    }
    if {[catch {settle::overshoot_pct $times $current $start $settled_from $settled} overshoot]} {
        fail $overshoot
    }
    if {[catch {settle::settling_time $times $current $release $settled_to $settled 0.02} settling]} {
        set settling 99e-6
    }
    puts "overshoot_${cell}_pct = [format %.2f $overshoot]"
    puts "switch_on_${cell}_us = [format %.3f [expr {$settling * 1e6}]]"
}
