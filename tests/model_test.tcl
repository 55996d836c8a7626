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
    foreach key $fit::names {
        check "$name, $key" [near [dict get $found $key] [dict get $truth $key] [expr {0.02 * [dict get $truth $key]}]]
    }
    check "$name, worst error" [expr {[dict get $found worst_db] < 0.001}]
}

# curve equations at known points
set linear [dict create gain 3.0 expansion 1.0 onset 0.5 saturation 1e6 smoothness 2.0]
check "without expansion, small signal is gain times input" [near [fit::amam $linear 0.1] 0.3 1e-9]
set expanding [dict create gain 2.0 expansion 3.0 onset 0.5 saturation 1e6 smoothness 2.0]
check "at onset, the gain is halfway to expansion times gain" [near [fit::expanded_gain $expanding 0.5] 4.0 1e-9]
check "far past onset, the gain is expansion times gain" [near [fit::expanded_gain $expanding 500.0] 6.0 1e-4]
check "well below onset, the gain is the small-signal gain" [near [fit::expanded_gain $expanding 0.005] 2.0 1e-3]
set compressing [dict create gain 2.0 expansion 0.25 onset 0.5 saturation 1e6 smoothness 2.0]
check "an expansion under 1 lowers the gain" [near [fit::amam $compressing 0.5] [expr {0.5 * 2.0 * 1.25 / 2.0}] 1e-9]
set hard [dict create gain 2.0 expansion 1.0 onset 0.5 saturation 1.0 smoothness 2.0]
check "at the knee, output is saturation over the fourth root of 2" [near [fit::amam $hard 0.5] [expr {pow(2.0, -0.25)}] 1e-9]
check "the limiter alone" [near [fit::rapp $hard 2.0] [expr {2.0 / pow(17.0, 0.25)}] 1e-9]

# recovery of known parameters, expanding and compressing, tight enough for a factor of 2 or a sign
recovers "expanding cell" [dict create gain 2.6 expansion 4.0 onset 0.5 saturation 1.9 smoothness 1.5] \
    {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0}
recovers "compressing driver" [dict create gain 2.1 expansion 0.5 onset 0.25 saturation 0.76 smoothness 2.5] \
    {0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.7}

# one point 0.2 dB high shows in the worst error
set xs {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0}
set ys [synthetic [dict create gain 2.6 expansion 4.0 onset 0.5 saturation 1.9 smoothness 1.5] $xs]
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
set trim_hp [fit::read_line [file join $cases model_trim_good.log] trim_hp 3]
set trim_lp [fit::read_line [file join $cases model_trim_good.log] trim_lp 3]
check "HP trim code and bias" [expr {[lindex $trim_hp 0] == 33 && [near [lindex $trim_hp 2] 0.448994 1e-9]}]
check "LP trim code and current" [expr {[lindex $trim_lp 0] == 32 && [near [lindex $trim_lp 1] 0.00401832 1e-12]}]
fails "timestep too small" {fit::read_line [file join $cases model_trim_timestep.log] trim_hp 3} "*simulation error*"
set fallback [fit::read_line [file join $cases model_trim_fallback.log] trim_lp 3]
check "operating point found by the transient fallback" [expr {[lindex $fallback 0] == 32}]
fails "stepping failed with no fallback after it" {fit::read_line [file join $cases model_trim_no_fallback.log] trim_lp 3} "*no operating point after it*"
fails "a trim line twice" {fit::read_line [file join $cases model_trim_twice.log] trim_lp 3} "*twice*"
fails "reference line short" {fit::read_line [file join $cases model_reference_short.log] reference 1} "*unreadable*"
fails "no reference line" {fit::read_line [file join $cases model_trim_good.log] reference 1} "*no 'reference' line*"

# final value of an exponential recovery from two half windows
set final 2.0
set amount 0.5
set recovery 120e-9
set half 20e-9
set early [expr {$final + $amount * exp(-100e-9 / $recovery)}]
set late [expr {$final + $amount * exp(-120e-9 / $recovery)}]
check "a falling recovery settles to its final value" [near [fit::settled $early $late $half $recovery] $final 1e-12]
set early [expr {$final - $amount * exp(-100e-9 / $recovery)}]
set late [expr {$final - $amount * exp(-120e-9 / $recovery)}]
check "a rising recovery settles to its final value" [near [fit::settled $early $late $half $recovery] $final 1e-12]
check "a settled step stays where it is" [near [fit::settled 1.5 1.5 $half $recovery] 1.5 1e-12]
fails "a recovery time of zero" {fit::settled 1.0 1.1 $half 0} "*must be positive*"

# input for a target output, and a ramp read at one input
lassign [fit::read_ramp [file join $cases model_lp_ramp_good.txt] 5] pins pouts
check "crossing between two points" [near [fit::crossing $pins $pouts 10.0] 1.625 1e-9]
check "crossing on the first rising segment" [near [fit::crossing $pins $pouts 8.8] 1.125 1e-9]
fails "a ramp that never reaches the target" {fit::crossing $pins $pouts 11.0} "*never reaches*"
fails "a ramp that starts above the target" {fit::crossing $pins $pouts 8.0} "*starts at or above*"
check "ramp read at one input" [near [fit::at $pins $pouts 1.75] 10.3 1e-12]
fails "ramp read off its points" {fit::at $pins $pouts 1.1} "*no point at*"

# model testbench output
lassign [fit::read_ramp [file join $cases model_ramp_good.txt] 3] pins pouts
check "ramp read" [expr {[lindex $pins 2] == 0.0 && [near [lindex $pouts 0] 13.344208 1e-9]}]
fails "ramp garbled" {fit::read_ramp [file join $cases model_ramp_garbled.txt] 3} "*unreadable*"
fails "ramp too short" {fit::read_ramp [file join $cases model_ramp_good.txt] 89} "*89 expected*"
fails "ramp missing" {fit::read_ramp [file join $cases model_absent.txt] 89} "*missing*"

# the SystemVerilog model computes what the fit describes, in both modes
set blocks [dict create \
    hp_driver [dict create gain 2.1 expansion 0.53 onset 0.26 saturation 0.76 smoothness 2.6] \
    hp_cell [dict create gain 2.6 expansion 4.3 onset 0.9 saturation 1.94 smoothness 1.5] \
    lp_driver [dict create gain 1.8 expansion 0.7 onset 0.3 saturation 0.9 smoothness 1.2] \
    lp_cell [dict create gain 3.1 expansion 1.6 onset 0.4 saturation 1.1 smoothness 2.2]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test.[pid]]
file mkdir $work
fit::write_params [file join $work jactap_model_params.svh] $blocks
set image [file join $work model.vvp]
set hp_ramp [file join $work hp_ramp.txt]
set lp_ramp [file join $work lp_ramp.txt]
if {[catch {
    exec iverilog -g2012 -I $work -o $image \
        [file join $root model jactap_model_tb.sv] [file join $root model jactap_model.sv] 2>@1
    exec vvp -n $image +hp=$hp_ramp +lp=$lp_ramp
    set ramps [dict create hp [fit::read_ramp $hp_ramp 89] lp [fit::read_ramp $lp_ramp 89]]
} message]} {
    check "model compiles and runs: $message" 0
} else {
    foreach mode {hp lp} {
        lassign [dict get $ramps $mode] pins pouts
        foreach index {0 48 88} {
            set pin [lindex $pins $index]
            set gate [fit::amam [dict get $blocks ${mode}_driver] [expr {sqrt(0.1 * pow(10.0, $pin / 10.0))}]]
            set out [fit::amam [dict get $blocks ${mode}_cell] $gate]
            set expected [expr {10.0 * log10($out * $out / 100.0 / 1e-3)}]
            check "$mode model at $pin dBm" [near [lindex $pouts $index] $expected 1e-4]
        }
    }
    check "the modes differ" [expr {abs([lindex [dict get $ramps hp] 1 48] - [lindex [dict get $ramps lp] 1 48]) > 0.1}]
}
file delete -force $work

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
