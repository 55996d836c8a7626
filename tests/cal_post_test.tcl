#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib checks.tcl]

# SIGNOFF_DIR would take the place of the folder given
unset -nocomplain env(SIGNOFF_DIR)

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cal_post_test_[pid]]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc dac {code} {
    expr {0.52 + 0.0025 * $code}
}

# the LP DAC sits 8 LSB below the HP one, so a script that read one table for both would fail
proc dac_lp {code} {
    expr {0.50 + 0.0025 * $code}
}

# run log of the deck, with an optional number of DAC codes, each with the half element off and on
proc run_log {{points 64}} {
    set text ""
    for {set code 0} {$code < $points} {incr code} {
        set half [expr {$code + 0.5}]
        append text "dac_point hp $code [dac $code]\ndac_point lp $code [dac_lp $code]\n"
        append text "dac_point hp $half [dac $half]\ndac_point lp $half [dac_lp $half]\n"
    }
    append text "settled_window hp 12e-6 13e-6\nsettled_window lp 17e-6 18e-6\nmode_change 14e-6\n"
    return $text
}

# Samples every 50 ns (index n). A digital edge at n is written as two rows at the same time,
# the level before and the level after, so every crossing falls exactly on n.
# the last two strobes of each search read one code up and one down with the half element on
set hp_codes {32 48 40 36 34 33 34.5 32.5}
set lp_codes {32 16 24 28 30 31 32.5 30.5}
set hp_offsets {0.2 0.05 -0.05 0.05 0.05 -0.05 0.05 0.05}
set lp_offsets {0.02 0.02 -0.02 0.02 0.02 -0.1 0.02 0.02}

proc high {n ranges late} {
    foreach {from to} $ranges {
        if {($late && $n >= $from && $n < $to) || (!$late && $n > $from && $n <= $to)} {
            return 1.2
        }
    }
    return 0.0
}

proc row {n late strobe_count} {
    global hp_codes lp_codes hp_offsets lp_offsets
    set t [expr {$n * 50e-9}]

    # searches: HP strobes at n = 20, 30 .. 90, LP strobes at n = 110, 120 .. 180
    set hp_k [expr {min(max(($n - 14) / 10, 0), 7)}]
    set lp_k [expr {min(max(($n - 104) / 10, 0), 7)}]
    set hp_code [lindex $hp_codes $hp_k]
    set lp_code [lindex $lp_codes $lp_k]
    set vb_hp [expr {[dac $hp_code] + 0.0025 * [lindex $hp_offsets $hp_k]}]
    set vb_lp [expr {[dac_lp $lp_code] + 0.0025 * [lindex $lp_offsets $lp_k]}]
    set strobes {}
    for {set k 0} {$k < $strobe_count} {incr k} {
        lappend strobes [expr {20 + 10 * $k}] [expr {25 + 10 * $k}]
        lappend strobes [expr {110 + 10 * $k}] [expr {115 + 10 * $k}]
    }

    # switch-on: HP released at n = 211 with 10% overshoot, LP at n = 291 with 5%
    if {$n < 211 || ($n == 211 && !$late)} {
        set iq 0.0
    } elseif {$n <= 281} {
        set iq [expr {16e-3 * (1.0 + 0.1 * exp(-($n - 211) / 2.0))}]
    } elseif {$n <= 283} {
        set iq [expr {16e-3 - 6e-3 * ($n - 281)}]
    } elseif {$n < 291 || ($n == 291 && !$late)} {
        set iq 4e-3
    } else {
        set iq [expr {4e-3 * (1.0 + 0.05 * exp(-($n - 291) / 2.0))}]
    }

    list $t $iq $vb_hp $vb_lp [high $n $strobes $late] [high $n {200 1000} $late] \
        [high $n {8 100 201 281} $late] [expr {1.2 - [high $n {10 100 211 281} $late]}] \
        [high $n {102 200 281 1000} $late] [expr {1.2 - [high $n {104 200 291 1000} $late]}] \
        $hp_code $lp_code
}

proc wave {{strobe_count 8}} {
    set text "time iq v(xdut.xanalog.vb_hp) v(xdut.xanalog.vb_lp) v(xdut.strobe) v(ready)"
    append text " v(xdut.hp_on) v(xdut.hp_off) v(xdut.lp_on) v(xdut.lp_off) code_hp_level code_lp_level\n"
    set edges {8 10 100 102 104 200 201 211 281 291}
    for {set k 0} {$k < 8} {incr k} {
        lappend edges [expr {20 + 10 * $k}] [expr {25 + 10 * $k}] [expr {110 + 10 * $k}] [expr {115 + 10 * $k}]
    }
    for {set n 0} {$n <= 380} {incr n} {
        if {$n in $edges} {
            append text [join [row $n 0 $strobe_count]] \n
        }
        append text [join [row $n 1 $strobe_count]] \n
    }
    return $text
}

# figures printed by the script, or its error
proc post {log table {levels ""}} {
    global scratch root
    file delete -force $scratch
    file mkdir $scratch
    if {$log ne ""} {
        write_file [file join $scratch run.log] $log
    }
    if {$levels eq ""} {
        set levels $log
    }
    write_file [file join $scratch levels.txt] $levels
    if {$table ne ""} {
        write_file [file join $scratch cal_wave.txt] $table
    }
    set status [catch {exec tclsh [file join $root benches cal_post.tcl] -levels [file join $scratch levels.txt] $scratch 2>@1} output]
    if {$status} {
        error "cal_post: $output"
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        return "missing"
    }
    dict get $figures $name
}

# hand values: worst residuals 0.2 LSB (HP, first strobe) and 0.1 LSB (LP, sixth strobe, below)
# HP peaks at 17.6 mA and enters 2% at 200 ns, LP peaks at 4.2 mA and enters 2% at 100 ns
if {[catch {post [run_log] [wave]} figures]} {
    check "synthetic run: $figures" 0
} else {
    check "HP residual" [expr {[figure $figures settle_hp_lsb] eq "0.200"}]
    check "LP residual" [expr {[figure $figures settle_lp_lsb] eq "0.100"}]
    check "HP overshoot" [expr {[figure $figures overshoot_hp_pct] eq "10.00"}]
    check "LP overshoot" [expr {[figure $figures overshoot_lp_pct] eq "5.00"}]
    check "HP switch-on" [expr {[figure $figures switch_on_hp_us] eq "0.200"}]
    check "LP switch-on" [expr {[figure $figures switch_on_lp_us] eq "0.100"}]
}

# missing and garbled inputs
fails "no wave table" {post [run_log] ""} "*cal: settle: no table*"
fails "no run log" {post "" [wave] [run_log]} "*run.log*"
fails "63 DAC points" {post [run_log 63] [wave]} "*126 DAC levels*"
fails "no half levels" {post [run_log] [wave] [regsub -all -line {^dac_point \w+ \d+\.5 .*$} [run_log] ""]} "*64 DAC levels*"
fails "DAC point of no cell" {post [run_log] [wave] "dac_point mid 0 0.5\n"} "*unreadable DAC point*"
fails "no LP levels" {post [run_log] [wave] [regsub -all -line {^dac_point lp .*$} [run_log] ""]} "*lp settle: 0 DAC levels*"
fails "no MODE change" {post [string map {mode_change other} [run_log]] [wave]} "*no MODE change*"
fails "seven strobes a search" {post [run_log] [wave 7]} "*strobes 7 and 7 of 14*"
fails "garbled wave" {post [run_log] [string map {"\n0.0 0.0 " "\n0.0 nan "} [wave]]} "*not a number*"

file delete -force $scratch
puts "cal_post: $passed passed, $failed failed"
exit [expr {$failed != 0}]
