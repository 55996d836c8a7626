#!/usr/bin/env tclsh
# layout/reduce.tcl on hand-written cases in tests/cases/reduce
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib checks.tcl]

set cases [file join $here cases reduce]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reduce_test_[pid]]
file mkdir $scratch

proc reduce {extracted schematic} {
    global root scratch
    set output [file join $scratch out.spice]
    file delete -force $output
    set summary [exec tclsh [file join $root layout reduce.tcl] $extracted $schematic $output 2>@1]
    set handle [open $output]
    set cards [split [string trim [read $handle]] \n]
    close $handle
    return [list $summary $cards]
}

lassign [reduce [file join $cases extracted.spice] [file join $cases schematic.spice]] summary cards
set nmos [lsearch -all -inline $cards {* sg13_lv_nmos *}]
set pmos [lsearch -all -inline $cards {* sg13_lv_pmos *}]
set passives [lsearch -all -inline $cards {XP*}]
set capacitors [lsearch -all -inline $cards {C*}]

check "two NMOS instances, as the schematic has" [expr {[llength $nmos] == 2}]
check "each NMOS instance two fingers, drain on D" \
    [expr {[llength [lsearch -all $nmos {XR* D G S B sg13_lv_nmos w=20u * ng=2 *}]] == 2}]
check "the turned finger's areas turned with it" [expr {[llength [lsearch -all $nmos {* ad=2p as=4p *}]] == 2}]
check "one PMOS on the unlabelled gate, both fingers" \
    [expr {[llength $pmos] == 1 && [string match {* a_5_5# * w=20u * ng=2 *} [lindex $pmos 0]]}]
check "resistor and MIM kept as drawn" \
    [expr {[lsort $passives] eq [list {XP0 V12 a_5_5# VSS rhigh l=44u w=0.5u} {XP1 a_5_5# VSS cap_cmim l=20u w=20u}]}]
check "the resistor body's capacitors dropped" \
    [expr {[llength $capacitors] == 2 && [lsearch $capacitors {*a_9_n9#*}] < 0}]
check "the header is the schematic's" [expr {[lindex $cards 1] eq ".subckt cell D G S B V12 VSS"}]
check "the summary counts what was dropped" [string match {*2 capacitors, 3.5 fF, and 2 capacitors of resistor bodies dropped, 3.5 fF*} $summary]

# ports in another order are refused
set handle [open [file join $cases extracted.spice]]
set text [read $handle]
close $handle
set swapped [file join $scratch swapped.spice]
set handle [open $swapped w]
puts -nonewline $handle [string map {".subckt cell_flat D G S B" ".subckt cell_flat G D S B"} $text]
close $handle
fails "ports in another order" {reduce $swapped [file join $cases schematic.spice]} "*ports of*differ*"

# an extraction with no device is refused
set empty [file join $scratch empty.spice]
set handle [open $empty w]
puts $handle ".subckt cell_flat D G S B V12 VSS\nC0 D S 1f\n.ends"
close $handle
fails "no devices" {reduce $empty [file join $cases schematic.spice]} "*holds no extracted subcircuit*"

file delete -force $scratch
puts "reduce: $passed passed, $failed failed"
exit [expr {$failed > 0}]
