#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib checks.tcl]
source [file join $root benches lib settled.tcl]

# windows of 10 - 2 exp(-t / tau), equally spaced: the final value is 10 whatever the ratio
foreach ratio {0.3 0.67 0.9} {
    set x0 [expr {10.0 - 2.0}]
    set x1 [expr {10.0 - 2.0 * $ratio}]
    set x2 [expr {10.0 - 2.0 * $ratio * $ratio}]
    check "rising recovery, ratio $ratio" [near [settled::final $x0 $x1 $x2] 10.0 1e-9]
    check "falling recovery, ratio $ratio" [near [settled::final [expr {20 - $x0}] [expr {20 - $x1}] [expr {20 - $x2}]] 10.0 1e-9]
}

# a settled run returns its last window; the HP run at tt (extracted) gives 13.61 dBm
check "flat windows" [near [settled::final 5.0 5.0 5.0] 5.0 1e-12]
set power [settled::final 0.0260676 0.0254743 0.0249938]
check "HP windows at tt" [near [expr {10.0 * log10($power / 1e-3)}] 13.607 0.002]

fails "growing steps" {settled::final 1.0 2.0 4.0} "*do not close in*"
fails "steps of both signs" {settled::final 1.0 2.0 1.5} "*do not close in*"
fails "a step of zero first" {settled::final 1.0 1.0 1.5} "*do not close in*"
fails "a word" {settled::final 1.0 x 1.5} "*not a number*"
fails "a nan" {settled::final 1.0 nan 1.5} "*not a number*"

# the post-processing on made-up run folders
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] settled_test_[pid]]
unset -nocomplain env(SIGNOFF_DIR)

proc post {bench log} {
    global scratch root
    file delete -force $scratch
    file mkdir $scratch
    if {$log ne ""} {
        set handle [open [file join $scratch run.log] w]
        puts -nonewline $handle $log
        close $handle
    }
    if {[catch {exec tclsh [file join $root benches settled_post.tcl] $bench $scratch 2>@1} output]} {
        error "settled_post: $output"
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# output settles at 20 mW and supply power at 100 mW, from above: PAE (20 - 1) / 100
proc windows {name final start ratio} {
    set text ""
    for {set index 0} {$index < 3} {incr index} {
        append text "window_point $name $index [expr {$final + $start * pow($ratio, $index)}]\n"
    }
    return $text
}
set log "[windows pout 0.02 0.004 0.6][windows pdc 0.1 0.01 0.6]"
set figures [post hp_pae $log]
check "hp_pae output" [expr {[dict get $figures pout_dbm] eq "13.010"}]
check "hp_pae supply" [expr {[dict get $figures pdc_mw] eq "100.000"}]
check "hp_pae efficiency" [expr {[dict get $figures pae_pct] eq "19.000"}]

set figures [post chip "[windows pout 0.02 0.004 0.6]burst_valid = 1\n"]
check "chip output" [expr {[dict get $figures hp_pout_dbm] eq "13.010"}]
set figures [post chip "[windows pout 0.02 0.004 0.6]burst_valid = 0\n"]
check "chip burst that missed its cell" [expr {[dict get $figures hp_pout_dbm] eq "-100.000"}]

fails "no run log" {post hp_pae ""} "*run.log is missing*"
fails "no supply windows" {post hp_pae [windows pout 0.02 0.004 0.6]} "*window 0 of pdc is missing*"
fails "a window twice" {post hp_pae "[windows pout 0.02 0.004 0.6]window_point pout 1 0.02\n[windows pdc 0.1 0.01 0.6]"} "*appears twice*"
fails "a garbled window" {post hp_pae "window_point pout 0 nan\n"} "*unreadable*"
fails "chip without its burst check" {post chip [windows pout 0.02 0.004 0.6]} "*burst_valid*"
fails "unknown bench" {post sweep [windows pout 0.02 0.004 0.6]} "*usage*"
fails "windows that do not settle" {post chip "[windows pout 0.02 0.004 1.5]burst_valid = 1\n"} "*do not close in*"

file delete -force $scratch
puts "settled: $passed passed, $failed failed"
exit [expr {$failed > 0}]
