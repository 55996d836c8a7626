#!/usr/bin/env tclsh
# settled HP output, and for hp_pae its efficiency, from the deck's three equally spaced windows
#
# The gate bias recovers from the rectification of the burst through the DAC and the 5 kohm feeds,
# about 250 ns at tt, so the output is still falling when the deck ends. Each averaged quantity is
# taken at the final value of that recovery instead of at its last window.
source [file join [file dirname [info script]] lib settled.tcl]

proc fail {message} {
    puts stderr "settled: $message"
    exit 1
}

set bench [lindex $argv 0]
if {$bench ni {hp_pae chip}} {
    fail "usage: settled_post.tcl hp_pae|chip \[RUN_FOLDER\]"
}
if {[info exists env(SIGNOFF_DIR)]} {
    set run $env(SIGNOFF_DIR)
} elseif {[llength $argv] > 1} {
    set run [lindex $argv 1]
} else {
    fail "no run folder: SIGNOFF_DIR is not set and none was given"
}

set log [file join $run run.log]
if {![file exists $log]} {
    fail "$log is missing"
}
set windows [dict create]
set valid ""
set handle [open $log]
while {[gets $handle line] >= 0} {
    switch -- [lindex $line 0] {
        window_point {
            if {[llength $line] != 4 || ![string is integer -strict [lindex $line 2]]
                    || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [lindex $line 3]]} {
                close $handle
                fail "unreadable line '$line' in $log"
            }
            lassign $line - name index value
            if {[dict exists $windows $name $index]} {
                close $handle
                fail "window $index of $name appears twice in $log"
            }
            dict set windows $name $index $value
        }
        burst_valid {
            set valid [lindex $line 2]
        }
    }
}
close $handle

proc final {name} {
    global windows log
    foreach index {0 1 2} {
        if {![dict exists $windows $name $index]} {
            fail "window $index of $name is missing in $log"
        }
    }
    if {[catch {settled::final [dict get $windows $name 0] [dict get $windows $name 1] \
            [dict get $windows $name 2]} value]} {
        fail "$name: $value"
    }
    return $value
}

set pout [final pout]
if {$pout <= 0} {
    fail "settled output power $pout W is not positive"
}
set pout_dbm [expr {10.0 * log10($pout / 1e-3)}]

if {$bench eq "chip"} {
    # a burst that missed its cell gives no output figure
    if {$valid ne "1" && $valid ne "0"} {
        fail "no 'burst_valid = 0 or 1' line in $log"
    }
    if {!$valid} {
        set pout_dbm -100
    }
    puts [format "hp_pout_dbm = %.3f" $pout_dbm]
    exit 0
}

set pdc [final pdc]
if {$pdc <= 0} {
    fail "settled supply power $pdc W is not positive"
}
puts [format "pout_dbm = %.3f" $pout_dbm]
puts [format "pdc_mw = %.3f" [expr {$pdc * 1e3}]]
puts [format "pae_pct = %.3f" [expr {100.0 * ($pout - 1e-3) / $pdc}]]
