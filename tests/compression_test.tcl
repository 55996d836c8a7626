#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. benches lib compression.tcl]

source [file join [file dirname [file normalize [info script]]] lib checks.tcl]

# gain of 20 dB rising 0.5 dB a step to 23 dB at 0 dBm, then falling 0.8 dB a step
proc ramp {shape} {
    set pins {}
    set pouts {}
    for {set pin -6} {$pin <= 6} {incr pin} {
        set gain [expr {$pin <= 0 ? 23.0 + 0.5 * $pin : 23.0 - 0.8 * $pin}]
        if {$shape eq "flat"} {
            set gain 20.0
        }
        lappend pins $pin
        lappend pouts [expr {$pin + $gain}]
    }
    list $pins $pouts
}

# expanding gain: the crossing is 1.25 steps beyond the peak, output 22 + 1.25
lassign [ramp expanding] pins pouts
set value [compression::p1db $pins $pouts]
check "expanding ramp, crossing in mid-step" [near $value 23.25 0.3]
check "reference is the peak, not the small-signal gain" [expr {$value < 25.0}]

# peak between grid points: symmetric parabola with its top at +0.5 dBm
set pins {-2 -1 0 1 2 3 4}
set pouts {}
foreach pin $pins {
    lappend pouts [expr {$pin + 20.0 - 0.5 * ($pin - 0.5) ** 2}]
}
lassign [compression::peak $pins $pouts] gain at
check "peak between points, gain" [near $gain 20.0 0.01]
check "peak between points, position" [near $at 0.5 0.01]
set value [compression::p1db $pins $pouts]
check "peak between points, crossing" [near $value [expr {0.5 + sqrt(2.0) + 19.0}] 0.1]

# the worst is picked in either order of unequal values
# gains 10 12 11 lean the peak to the right, 11 12 10 to the left
lassign [compression::peak {0 1 2} {10 13 13}] gain at
check "peak leaning right" [expr {$gain > 12.0 && $at > 1.0 && $at < 1.5}]
lassign [compression::peak {0 1 2} {11 13 12}] gain at
check "peak leaning left" [expr {$gain > 12.0 && $at > 0.5 && $at < 1.0}]
check "psat is the largest output" [expr {[compression::psat {0 1 2 3} {15 17 16 18} 2] == 17}]
check "psat in the other order" [expr {[compression::psat {0 1 2 3} {17 15 16 18} 2] == 17}]

# the higher of two gain peaks is taken, in either order
lassign [compression::peak {0 1 2 3 4 5} {10 13 12 14 17 16}] gain at
check "higher peak later" [expr {[near $gain 13.0 1e-9] && [near $at 4.0 1e-9]}]
lassign [compression::peak {0 1 2 3 4 5} {10 14 12 14 16 16}] gain at
check "higher peak earlier" [expr {[near $gain 13.0 1e-9] && [near $at 1.0 1e-9]}]

# a peak at either end of the ramp stays on its own point
lassign [compression::peak {0 1 2} {12 11 13}] gain at
check "peak on the first point" [expr {[near $gain 12.0 1e-9] && [near $at 0.0 1e-9]}]
lassign [compression::peak {0 1 2} {11 11 14}] gain at
check "peak on the last point" [expr {[near $gain 12.0 1e-9] && [near $at 2.0 1e-9]}]

# worked by hand: peak 20.125 dB at -1.5 dBm, crossing at 2.625 dBm input
set pins {-3 0 3 6 9}
set pouts {17 20 22 23 23.5}
set value [compression::p1db $pins $pouts]
check "crossing against a hand value" [near $value 21.75 0.01]

# missing or garbled input and a ramp with no compression must fail
lassign [ramp flat] pins pouts
fails "no compression in the ramp" {compression::p1db $pins $pouts} "*never falls 1 dB*"
fails "unequal lengths" {compression::p1db {0 1 2} {10 11}} "*input powers against*"
fails "text in place of a number" {compression::p1db {0 1 2} {10 x 12}} "*not a number*"
fails "empty ramp" {compression::p1db {} {}} "*three points*"
fails "falling input" {compression::p1db {0 2 1} {10 12 11}} "*must rise*"
fails "psat with no point below the limit" {compression::psat {0 1 2} {10 11 12} -1} "*no point at or below*"
fails "psat with text in place of a number" {compression::psat {0 1 2} {10 {} 12} 2} "*not a number*"
fails "peak of unequal lengths" {compression::peak {0 1 2 3} {10 11 12}} "*input powers against*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
