#!/usr/bin/env tclsh
# reads the points that the sweep deck printed and gives the saturated output up to +6 dBm available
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
if {[llength $pins] != 4} {
    puts stderr "sweep: [llength $pins] ramp points in $log, 4 expected"
    exit 1
}

puts "hp_psat_dbm = [format %.3f [compression::psat $pins $pouts 6]]"
puts "window_spread_db = [format %.3f $spread]"
