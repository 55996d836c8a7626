#!/usr/bin/env tclsh
# reads the ramp points that the sweep deck printed and gives saturated power and P1dB
source [file join [file dirname [info script]] lib compression.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
set handle [open $log]
set pins {}
set pouts {}
set spread 0.0
while {[gets $handle line] >= 0} {
    if {[lindex $line 0] ne "ramp_point"} {
        continue
    }
    if {[llength $line] != 4} {
        puts stderr "sweep: unreadable line '$line'"
        exit 1
    }
    lassign $line - pin early late
    lappend pins $pin
    lappend pouts $late
    set spread [expr {max($spread, abs($late - $early))}]
}
close $handle
if {[llength $pins] != 16} {
    puts stderr "sweep: [llength $pins] ramp points in $log, 16 expected"
    exit 1
}

lassign [compression::peak $pins $pouts] peak_gain peak_at
puts "hp_peak_gain_db = [format %.3f $peak_gain]"
puts "hp_psat_dbm = [format %.3f [compression::psat $pins $pouts 6]]"
puts "hp_p1db_dbm = [format %.3f [compression::p1db $pins $pouts]]"
puts "window_spread_db = [format %.3f $spread]"
