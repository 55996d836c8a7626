#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
set cases [file join $root tests cases]

source [file join [file dirname [file normalize [info script]]] lib checks.tcl]

proc synthetic {params xs} {
    set ys {}
    foreach x $xs {
        lappend ys [fit::amam $params $x]
    }
    return $ys
}

proc recovers {name truth xs} {
    set found [fit::curve $xs [synthetic $truth $xs]]
    foreach key {gain saturation smoothness} {
        check "$name, $key" [near [dict get $found $key] [dict get $truth $key] [expr {0.02 * [dict get $truth $key]}]]
    }
    check "$name, expansion" [near [dict get $found expansion] [dict get $truth expansion] 0.02]
    check "$name, worst error" [expr {[dict get $found worst_db] < 0.001}]
}

# curve equation at known points
set linear [dict create gain 3.0 expansion 0.0 saturation 1e6 smoothness 2.0]
check "small signal is gain times input" [near [fit::amam $linear 0.1] 0.3 1e-9]
set hard [dict create gain 2.0 expansion 0.0 saturation 1.0 smoothness 2.0]
check "at the knee, output is saturation over the fourth root of 2" [near [fit::amam $hard 0.5] [expr {pow(2.0, -0.25)}] 1e-9]
set expanding [dict create gain 2.0 expansion 1.0 saturation 1e6 smoothness 2.0]
check "expansion raises the gain by exp(e x^2)" [near [fit::amam $expanding 0.5] [expr {exp(0.25)}] 1e-9]

# recovery of known parameters, expanding and compressing, tight enough for a factor of 2 or a sign
recovers "expanding cell" [dict create gain 4.0 expansion 0.5 saturation 2.0 smoothness 2.0] \
    {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0}
recovers "compressing driver" [dict create gain 1.3 expansion -0.3 saturation 0.8 smoothness 1.3] \
    {0.1 0.2 0.3 0.45 0.6 0.8 1.0 1.4}

# one point 0.2 dB high shows in the worst error
set xs {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0}
set ys [synthetic [dict create gain 4.0 expansion 0.5 saturation 2.0 smoothness 2.0] $xs]
lset ys 5 [expr {[lindex $ys 5] * pow(10.0, 0.2 / 20.0)}]
set found [fit::curve $xs $ys]
check "a bad point raises the worst error" [expr {[dict get $found worst_db] > 0.05 && [dict get $found worst_db] < 0.2}]
check "worst error is the largest of the errors" [near [dict get $found worst_db] [fit::worst [dict get $found errors]] 1e-12]

# worst of unequal values, in both orders and both signs
check "worst, larger negative last" [near [fit::worst {0.1 -0.3}] 0.3 1e-12]
check "worst, larger negative first" [near [fit::worst {-0.3 0.1}] 0.3 1e-12]
check "worst, larger positive first" [near [fit::worst {0.3 -0.1}] 0.3 1e-12]
check "worst, larger positive last" [near [fit::worst {-0.1 0.3}] 0.3 1e-12]
fails "worst of nothing" {fit::worst {}} "*no values*"
fails "worst of a word" {fit::worst {0.1 x}} "*not a number*"

# curves the fit refuses
fails "too few points" {fit::curve {0.1 0.2 0.3 0.4} {1 2 3 4}} "*five points*"
fails "falling input" {fit::curve {0.1 0.2 0.4 0.3 0.5} {1 2 3 4 5}} "*must rise*"
fails "negative output" {fit::curve {0.1 0.2 0.3 0.4 0.5} {1 2 -3 4 5}} "*must rise*"
fails "unequal lengths" {fit::curve {0.1 0.2 0.3 0.4 0.5} {1 2 3 4}} "*against*"

# block deck output
set steps [fit::read_steps [file join $cases model_steps_good.log] 3]
check "three steps read" [expr {[llength $steps] == 3}]
check "step 1, late gate amplitude" [near [lindex $steps 1 1] 0.227861 1e-12]
check "step 2, supply current" [near [lindex $steps 2 4] 0.0512864 1e-12]
fails "a step missing" {fit::read_steps [file join $cases model_steps_missing.log] 3} "*step 1 missing*"
fails "more steps expected than printed" {fit::read_steps [file join $cases model_steps_good.log] 4} "*step 3 missing*"
fails "a short line" {fit::read_steps [file join $cases model_steps_short.log] 3} "*unreadable*"
fails "a garbled number" {fit::read_steps [file join $cases model_steps_garbled.log] 3} "*unreadable*"
fails "a nan" {fit::read_steps [file join $cases model_steps_nan.log] 3} "*simulation error*"
fails "a failed measure" {fit::read_steps [file join $cases model_steps_error.log] 3} "*simulation error*"
fails "a step twice" {fit::read_steps [file join $cases model_steps_twice.log] 3} "*twice*"
fails "a zero power" {fit::read_steps [file join $cases model_steps_zero.log] 3} "*has the value*"
fails "no output file" {fit::read_steps [file join $cases model_absent.log] 3} "*missing*"

# trim and reference lines
set trim [fit::read_line [file join $cases model_trim_good.log] trim 4]
check "trim code and bias" [expr {[lindex $trim 0] == 51 && [near [lindex $trim 2] 0.513301 1e-9]}]
fails "timestep too small" {fit::read_line [file join $cases model_trim_timestep.log] trim 4} "*simulation error*"
fails "reference line short" {fit::read_line [file join $cases model_reference_short.log] reference 3} "*unreadable*"
fails "no reference line" {fit::read_line [file join $cases model_trim_good.log] reference 3} "*no 'reference' line*"

# model testbench output
lassign [fit::read_ramp [file join $cases model_ramp_good.txt] 3] pins pouts
check "ramp read" [expr {[lindex $pins 2] == 0.0 && [near [lindex $pouts 0] 13.344208 1e-9]}]
fails "ramp garbled" {fit::read_ramp [file join $cases model_ramp_garbled.txt] 3} "*unreadable*"
fails "ramp too short" {fit::read_ramp [file join $cases model_ramp_good.txt] 89} "*89 expected*"
fails "ramp missing" {fit::read_ramp [file join $cases model_absent.txt] 89} "*missing*"

# the SystemVerilog model computes what the fit describes
set driver [dict create gain 1.3 expansion -0.04 saturation 0.78 smoothness 1.3]
set cell [dict create gain 4.07 expansion 0.08 saturation 2.29 smoothness 2.45]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test.[pid]]
file mkdir $work
fit::write_params [file join $work jactap_model_params.svh] $driver $cell
set image [file join $work model.vvp]
set ramp [file join $work ramp.txt]
if {[catch {
    exec iverilog -g2012 -I $work -o $image \
        [file join $root model jactap_model_tb.sv] [file join $root model jactap_model.sv] 2>@1
    exec vvp -n $image +out=$ramp
    lassign [fit::read_ramp $ramp 89] pins pouts
} message]} {
    check "model compiles and runs: $message" 0
} else {
    foreach index {0 48 88} {
        set pin [lindex $pins $index]
        set gate [fit::amam $driver [expr {sqrt(0.1 * pow(10.0, $pin / 10.0))}]]
        set out [fit::amam $cell $gate]
        set expected [expr {10.0 * log10($out * $out / 100.0 / 1e-3)}]
        check "model at $pin dBm" [near [lindex $pouts $index] $expected 1e-4]
    }
}
file delete -force $work

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
