#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. crossings table.tcl]
source [file join $here lib checks.tcl]

# a missed row
set run [parse_run "hp_pae sf: code_hp=33, pout_dbm=13.888, pae_pct=17.747
row hp_pae, missed on the schematic: 17.7466 % (at least 25) at sf
Not a sign-off." hp_pae sf]
check "missed: no fault" [expr {[dict get $run fault] eq ""}]
check "missed: figures in order" [expr {[dict keys [dict get $run figures]] eq {code_hp pout_dbm pae_pct}}]
check "missed: pae value" [near [dict get $run figures pae_pct] 17.747 1e-9]
check "missed: verdict" [expr {[dict get $run rows hp_pae] eq {17.7466 % {at least 25} missed}}]

# a met row with two limits, and a negative figure
set run [parse_run "cal ss_bcs: done_us=15.4, iq_hp_ma=16.1, iq_hp_err_pct=-0.5
row iq_hp, met on the schematic: 16.1 mA (at least 14.72, at most 17.28) at ss_bcs" cal ss_bcs]
check "met: verdict" [expr {[dict get $run rows iq_hp] eq {16.1 mA {at least 14.72, at most 17.28} met}}]
check "met: negative figure" [near [dict get $run figures iq_hp_err_pct] -0.5 1e-9]

# another corner's summary is not this run's
set run [parse_run "cal sf: done_us=15.4" cal fs]
check "wrong corner fails" [expr {[dict get $run fault] eq "no summary line"}]

# a crashed run
set run [parse_run "lp_pae fs: ngspice stopped: timestep too small; see run.log
row lp_pae, not measured on the schematic: ngspice stopped" lp_pae fs]
check "crash fails" [expr {[dict get $run fault] ne ""}]

# a figure that was not printed
set run [parse_run "hp_pae fs: code_hp=33, pae_pct=none" hp_pae fs]
check "missing figure fails" [string match "pae_pct=none" [dict get $run fault]]

# a figure of a search loop, printed once a pass
set run [parse_run "lp_pae sf: pout=0.0093558..0.0099832, ivpa=-0.030001..-0.029064, pae_pct=11.741" lp_pae sf]
check "range: no fault" [expr {[dict get $run fault] eq ""}]
check "range: kept" [expr {[dict get $run figures ivpa] eq "-0.030001..-0.029064"}]
check "range: cell" [expr {[cell [dict get $run figures pout]] eq "0.009356 to 0.009983"}]
set run [parse_run "lp_pae sf: pout=0.1..x" lp_pae sf]
check "broken range fails" [expr {[dict get $run fault] eq "pout=0.1..x"}]

# empty and garbled logs
check "empty log fails" [expr {[dict get [parse_run "" cal sf] fault] ne ""}]
set run [parse_run "cal sf: done in fifteen microseconds" cal sf]
check "garbled summary fails" [expr {[dict get $run fault] ne ""}]
set run [parse_run "cal sf: done_us=15.4\nrow cal_time, met: quickly" cal sf]
check "garbled row fails" [string match "row cal_time unread*" [dict get $run fault]]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
