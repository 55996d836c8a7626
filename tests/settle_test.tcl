#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib settle.tcl]
source [file join $here lib checks.tcl]

proc case {name} {
    file join $::here cases $name
}

# table reading
set table [settle::read_table [case settle_good.txt]]
set times [settle::column $table time]
check "rows" [expr {[llength $times] == 41}]
check "columns" [expr {[dict keys $table] eq {time v(vb) code v(strobe)}}]
fails "missing column" {settle::column $table v(other)} "*no column*"
fails "missing file" {settle::read_table [case settle_absent.txt]} "*no table*"
fails "garbled value" {settle::read_table [case settle_garbled.txt]} "*not a number*"
fails "short row" {settle::read_table [case settle_short_row.txt]} "*fields*"
fails "no header" {settle::read_table [case settle_no_header.txt]} "*no header*"
fails "time backwards" {settle::read_table [case settle_backwards.txt]} "*backwards*"
fails "one row" {settle::read_table [case settle_one_row.txt]} "*holds 1 rows*"

# strobe edges, between samples
set strobe [settle::column $table v(strobe)]
set rises [settle::crossings $times $strobe 0.6 rise]
check "two rises" [expr {[llength $rises] == 2}]
check "first rise mid-step" [near [lindex $rises 0] 0.575e-6 1e-12]
check "second rise" [near [lindex $rises 1] 1.575e-6 1e-12]
set falls [settle::crossings $times $strobe 0.6 fall]
check "falls are not rises" [near [lindex $falls 0] 0.775e-6 1e-12]
check "rises after a time" [expr {[llength [settle::crossings $times $strobe 0.6 rise 1e-6]] == 1}]
fails "unknown direction" {settle::crossings $times $strobe 0.6 up} "*neither*"

# residual against the settled DAC voltage, 2.5 mV a code with code 32 at 0.6 V, and the half
# element 1.3 mV (0.52 LSB)
proc dac_points {shift_33 {half 0.0013}} {
    set points {}
    for {set code 0} {$code < 64} {incr code} {
        set volts [expr {0.52 + 0.0025 * $code}]
        if {$code == 33} {
            set volts [expr {$volts + $shift_33}]
        }
        lappend points $code $volts [expr {$code + 0.5}] [expr {$volts + $half}]
    }
    return $points
}
set dac [settle::dac_table [dac_points 0.0]]
check "lsb" [near [dict get $dac lsb] 0.0025 1e-9]
set node [settle::column $table v(vb)]
set codes [settle::column $table code]
set first [expr {0.1 * exp(-0.575 / 0.2) / 0.0025}]
set second [expr {abs(0.5 + 0.1 * (1 - exp(-1.575 / 0.2)) - 0.6025) / 0.0025}]
check "residual of one strobe" [near [settle::residual_lsb $times $node $codes [lrange $rises 0 0] $dac] $first 0.05]
check "residual of the other" [near [settle::residual_lsb $times $node $codes [lrange $rises 1 1] $dac] $second 0.05]
check "worst, first strobe larger" [near [settle::residual_lsb $times $node $codes $rises $dac] $first 0.05]
check "worst, reversed order" [near [settle::residual_lsb $times $node $codes [lreverse $rises] $dac] $first 0.05]
set shifted [settle::dac_table [dac_points 0.02]]
set later [expr {$second + 8.0}]
check "worst, second strobe larger" [near [settle::residual_lsb $times $node $codes $rises $shifted] $later 0.05]
check "worst, second larger reversed" [near [settle::residual_lsb $times $node $codes [lreverse $rises] $shifted] $later 0.05]
fails "no strobe" {settle::residual_lsb $times $node $codes {} $dac} "*no strobe*"
fails "63 DAC points" {settle::dac_table [lrange [dac_points 0.0] 0 end-2]} "*127 DAC levels*"
set whole {}
foreach {code volts} [dac_points 0.0] {
    if {$code == int($code)} {
        lappend whole $code $volts
    }
}
fails "no half levels" {settle::dac_table $whole} "*64 DAC levels*"
fails "quarter code" {settle::dac_table [lreplace [dac_points 0.0] 2 2 0.25]} "*unreadable*"
fails "garbled DAC point" {settle::dac_table [lreplace [dac_points 0.0] 5 5 x]} "*unreadable*"
set falling {}
foreach {code volts} [dac_points 0.0] {
    lappend falling $code [expr {-$volts}]
}
fails "falling DAC" {settle::dac_table $falling} "*falls*"
fails "code given twice" {settle::dac_table [lreplace [dac_points 0.0] 20 20 4]} "*127 DAC levels*"
fails "code beyond 63" {settle::dac_table [concat [dac_points 0.0] {64 0.68}]} "*unreadable*"
set wild [lrepeat [llength $codes] 70]
fails "code outside the DAC table" {settle::residual_lsb $times $node $wild $rises $dac} "*outside the DAC table*"

# a strobe with the half element on is judged against the half level, not the code below or above
set half_codes [lmap code $codes {expr {$code + 0.5}}]
set half_node [lmap volts $node {expr {$volts + 0.0013}}]
check "residual at a half code" [near [settle::residual_lsb $times $half_node $half_codes [lrange $rises 0 0] $dac] $first 0.05]
set unequal [settle::dac_table [dac_points 0.0 0.0025]]
check "half level read from its own table" \
    [near [settle::residual_lsb $times $half_node $half_codes [lrange $rises 0 0] $unequal] [expr {$first + 0.48}] 0.05]
fails "strobe before the table" {settle::residual_lsb $times $node $codes {-1e-6} $dac} "*outside the table*"

# switch-on: a step to 16 mA at 0.1 us with 30% overshoot decaying in 100 ns
set times {}
set over {}
set under {}
for {set k 0} {$k <= 300} {incr k} {
    set t [expr {$k * 10e-9}]
    lappend times $t
    if {$t < 0.1e-6} {
        lappend over 0.0
        lappend under 0.0
    } else {
        lappend over [expr {16e-3 * (1 + 0.3 * exp(-($t - 0.1e-6) / 100e-9))}]
        lappend under [expr {16e-3 * (1 - 0.3 * exp(-($t - 0.1e-6) / 100e-9))}]
    }
}
check "overshoot" [near [settle::overshoot_pct $times $over 0 3e-6 16e-3] 30.0 0.01]
check "undershoot is no overshoot" [expr {[settle::overshoot_pct $times $under 0 3e-6 16e-3] < 0.0}]
check "overshoot against a lower settled value" \
    [near [settle::overshoot_pct $times $over 0 3e-6 8e-3] 160.0 0.01]
fails "overshoot with no sample" {settle::overshoot_pct $times $over 4e-6 5e-6 16e-3} "*no sample*"
fails "overshoot against zero" {settle::overshoot_pct $times $over 0 3e-6 0.0} "*not positive*"
# 0.3 exp(-t/100 ns) falls to 2% at 270.8 ns, the first sample inside is 280 ns after the step
check "settling from the step" [near [settle::settling_time $times $over 0.1e-6 3e-6 16e-3 0.02] 280e-9 1e-12]
check "settling from before the step" [near [settle::settling_time $times $over 0 3e-6 16e-3 0.02] 380e-9 1e-12]
check "settling of an undershoot" [near [settle::settling_time $times $under 0.1e-6 3e-6 16e-3 0.02] 280e-9 1e-12]
check "settling to 10%" [near [settle::settling_time $times $over 0.1e-6 3e-6 16e-3 0.1] 110e-9 1e-12]
fails "never settles" {settle::settling_time $times $over 0.1e-6 3e-6 20e-3 0.02} "*still outside*"
fails "settling with no sample" {settle::settling_time $times $over 4e-6 5e-6 16e-3 0.02} "*no samples*"

# two bumps of unequal height, in both orders
set bump_times {0 1 2 3 4 5 6 7 8 9}
check "overshoot, higher bump first" \
    [near [settle::overshoot_pct $bump_times {0 18 16 17 16 16 16 16 16 16} 1 9 16.0] 12.5 1e-9]
check "overshoot, higher bump second" \
    [near [settle::overshoot_pct $bump_times {0 17 16 18 16 16 16 16 16 16} 1 9 16.0] 12.5 1e-9]

# settling counts from the last entry into the band
check "settling after leaving the band again" \
    [near [settle::settling_time $bump_times {0 16 16 16 16 19 16 16 16 16} 1 9 16.0 0.02] 5.0 1e-9]
check "settling when the band is kept" \
    [near [settle::settling_time $bump_times {0 19 16 16 16 16 16 16 16 16} 1 9 16.0 0.02] 1.0 1e-9]

# window average of a ramp
set ramp {}
foreach t $times {
    lappend ramp [expr {$t * 1e6}]
}
check "average of a ramp" [near [settle::average $times $ramp 1e-6 2e-6] 1.5 1e-9]
check "average between samples" [near [settle::average $times $ramp 1.005e-6 1.015e-6] 1.01 1e-9]
fails "empty window" {settle::average $times $ramp 2e-6 1e-6} "*empty window*"
fails "interpolation outside" {settle::at $times $ramp 4e-6} "*outside*"

puts "settle: $passed passed, $failed failed"
exit [expr {$failed != 0}]
