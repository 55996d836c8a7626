#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib stress.tcl]

source [file join [file dirname [file normalize [info script]]] lib checks.tcl]

proc case {name} {
    file join $::here cases $name
}

proc write_table {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# flattening
set library [dict create]
set top [stress::read_netlist library [case stress_two_level.spice]]
set devices [stress::flatten $library $top]
set expected {
    {xtop.xstage1.XMN[1]} sg13_lv_nmos xtop.n1 in xtop.xstage1.mid
    {xtop.xstage1.XMN[0]} sg13_lv_nmos xtop.n1 in xtop.xstage1.mid
    xtop.xstage1.xmc sg13_hv_nmos xtop.xstage1.mid xtop.xstage1.bias 0
    {xtop.xstage2.XMN[1]} sg13_lv_nmos out xtop.n1 xtop.xstage2.mid
    {xtop.xstage2.XMN[0]} sg13_lv_nmos out xtop.n1 xtop.xstage2.mid
    xtop.xstage2.xmc sg13_hv_nmos xtop.xstage2.mid xtop.xstage2.bias 0
    xtop.XMP sg13_hv_pmos out in supply
}
check "device count" [expr {[llength $devices] == 7}]
foreach {name model drain gate source} $expected {
    set found [lsearch -exact -index 0 -inline $devices $name]
    check "$name found" [expr {$found ne ""}]
    check "$name model and nets" [expr {$found eq [list $name $model $drain $gate $source]}]
}
check "lv count" [expr {[stress::count $devices lv] == 4}]
check "hv count" [expr {[stress::count $devices hv] == 3}]
check "nets without ground" [expr {[stress::nets $devices] eq [lsort {
    in out supply xtop.n1 xtop.xstage1.mid xtop.xstage1.bias xtop.xstage2.mid xtop.xstage2.bias}]}]
check "subcircuit ports" [expr {[dict get $library inner ports] eq {in out vdd vss}}]
check "passives skipped, elements kept" [expr {[llength [dict get $library outer body]] == 6}]

# series resistor on a net
check "resistor on a net" [expr {[stress::resistor_on $library Outer N2] eq "r1"}]
fails "no resistor on a net" {
    stress::resistor_on $library outer a
} "*0 resistors on a in outer*"
fails "resistor in an unknown cell" {
    stress::resistor_on $library no_such_cell n2
} "*no subcircuit no_such_cell*"

# the same cell read twice is an error
fails "duplicate subcircuit" {
    stress::read_netlist library [case stress_two_level.spice]
} "*defined twice*"

# missing and garbled netlists
# a netlist that reading alone must refuse
proc refused {name file pattern} {
    set script "set scratch \[dict create\]\nstress::read_netlist scratch [list [case $file]]"
    uplevel 1 [list fails $name $script $pattern]
}
refused "missing netlist" stress_does_not_exist.spice "*cannot be read*"
fails "unknown subcircuit" {
    set scratch [dict create]
    set elements [stress::read_netlist scratch [case stress_unknown_cell.spice]]
    stress::flatten $scratch $elements
} "*unknown subcircuit no_such_cell*"
refused "garbled instance" stress_garbled_instance.spice "*bad parameter 'l'*"
fails "three-node MOS" {
    set scratch [dict create]
    set elements [stress::read_netlist scratch [case stress_port_count.spice]]
    stress::flatten $scratch $elements
} "*needs four nodes*"
refused "unknown element" stress_unknown_element.spice "*unknown element 'Zfoo'*"
refused "bare MOS element" stress_bare_mos.spice "*unknown element 'M1'*"
refused "unbalanced bracket" stress_unbalanced.spice "*unbalanced brackets*"
refused "leading continuation" stress_leading_continuation.spice "*continuation with nothing to continue*"
refused "unclosed subcircuit" stress_no_ends.spice "*has no .ends*"

# reduction on a hand-made table
# Device a (d=na, g=ga, s=0) peaks at gs 1.4, gd 1.7 and ds 1.0, so gd is its
# worst. Device b (nb, gb, sb) peaks at gs 1.4, gd 1.6 and ds 2.4, and device c
# (ga, nb, 0) at gs 2.6, gd 1.8 and ds 1.4. The row at 0 s lies before the start.
set scratch_dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stress_test_[pid]]
file mkdir $scratch_dir
set table_path [file join $scratch_dir table.txt]
write_table $table_path { time            v(na)           v(ga)           v(nb)           v(gb)           v(sb)
 0.00000000e+00  5.0  5.0  5.0  -5.0  0.0
 1.00000000e-09  1.0  0.2  2.0   0.5  0.4
 2.00000000e-09  0.3  1.4  2.6   1.0  0.2
 3.00000000e-09 -0.5  1.2  1.0   0.1  1.5
}
set table [stress::read_table $table_path]
check "table names" [expr {[dict get $table names] eq {time na ga nb gb sb}}]
check "table rows" [expr {[llength [dict get $table rows]] == 4}]

set peaks [stress::pair_peaks $table {{ga 0} {ga na} {na 0}} 1e-9]
check "a gs" [near [dict get $peaks {ga 0}] 1.4 1e-9]
check "a gd" [near [dict get $peaks {ga na}] 1.7 1e-9]
check "a ds" [near [dict get $peaks {na 0}] 1.0 1e-9]
check "column mean from the start" [near [stress::column_mean $table ga 1e-9] 0.9333333333 1e-9]
check "column mean, upper-case name" [near [stress::column_mean $table NB 2e-9] 1.8 1e-9]
fails "column mean of a missing column" {
    stress::column_mean $table nq 0
} "*nq is not in the simulation results*"
fails "column mean after the last row" {
    stress::column_mean $table na 1e-6
} "*no data rows at or after*"
set early [stress::pair_peaks $table {{ga 0}} 0]
check "start time includes the first row" [near [dict get $early {ga 0}] 5.0 1e-9]

set trio {
    {a sg13_lv_nmos na ga 0}
    {b sg13_hv_nmos nb gb sb}
    {c sg13_lv_pmos ga nb 0}
}
set result [stress::device_peaks $trio $table 1e-9]
check "a worst is gd" [expr {[lrange [lindex $result 0] 0 2] eq {a sg13_lv_nmos gd}}]
check "a worst value" [near [lindex $result 0 3] 1.7 1e-9]
check "b worst is ds" [expr {[lindex $result 1 2] eq "ds"}]
check "b worst value" [near [lindex $result 1 3] 2.4 1e-9]
check "c worst is gs" [expr {[lindex $result 2 2] eq "gs"}]
check "c worst value" [near [lindex $result 2 3] 2.6 1e-9]

# worst device over states, both orders, other class ignored
set first_high [dict create \
    hp {{x sg13_lv_nmos gd 1.30} {y sg13_lv_nmos ds 1.20} {z sg13_hv_nmos ds 2.5}} \
    off {{x sg13_lv_nmos gs 1.25}}]
set second_high [dict create \
    hp {{x sg13_lv_nmos gd 1.20} {y sg13_lv_nmos ds 1.30} {z sg13_hv_nmos ds 2.5}} \
    off {{x sg13_lv_nmos gs 1.35}}]
check "worst lv, first device" [expr {[stress::worst $first_high lv] eq {1.30 x gd hp}}]
check "worst lv, later state" [expr {[stress::worst $second_high lv] eq {1.35 x gs off}}]
set swapped [dict create off {{x sg13_lv_nmos gs 1.25}} \
    hp {{y sg13_lv_nmos ds 1.20} {x sg13_lv_nmos gd 1.30}}]
check "worst lv, second device" [expr {[stress::worst $swapped lv] eq {1.30 x gd hp}}]
check "worst hv" [expr {[stress::worst $first_high hv] eq {2.5 z ds hp}}]
fails "no device of a class" {
    stress::worst [dict create hp {{x sg13_lv_nmos gd 1.3}}] hv
} "*no hv device*"

# missing and garbled tables
fails "net not simulated" {
    stress::device_peaks {{m sg13_lv_nmos na nq 0}} $table 0
} "*net nq is not in the simulation results*"
fails "missing table" {
    stress::read_table [file join $scratch_dir missing.txt]
} "*cannot be read*"
write_table $table_path " time v(na)\n 0.0 1.0\n 1e-9 abc\n"
fails "garbled value" {
    stress::read_table $table_path
} "*'abc' is not a number*"
write_table $table_path " time v(na) v(ga)\n 0.0 1.0\n"
fails "short row" {
    stress::read_table $table_path
} "*2 columns, header has 3*"
write_table $table_path "Error: no such vector\n"
fails "not a table" {
    stress::read_table $table_path
} "*header is not a wrdata table*"
write_table $table_path " time v(na)\n 0.0 1.0\n"
fails "no rows after the start" {
    stress::pair_peaks [stress::read_table $table_path] {{na 0}} 1e-9
} "*no data rows at or after*"
file delete -force $scratch_dir

# bench helpers
set scratch_dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stress_bench_[pid]]
file mkdir $scratch_dir

set env(STRESS_TEST_SETTING) ""
check "empty setting gives the default" [expr {[stress::setting STRESS_TEST_SETTING 7] eq "7"}]
set env(STRESS_TEST_SETTING) ss
check "setting from the environment" [expr {[stress::setting STRESS_TEST_SETTING 7] eq "ss"}]
unset env(STRESS_TEST_SETTING)
check "unset setting gives the default" [expr {[stress::setting STRESS_TEST_SETTING tt] eq "tt"}]

# header written outside signoff, then signoff's own
set saved_header [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}]
unset -nocomplain env(SIGNOFF_HEADER)
set userinit [info exists env(SPICE_USERINIT_DIR)]
if {[info exists env(PDK_ROOT)]} {
    set header [stress::header $scratch_dir 2.0 1.32]
    check "typical header path" [expr {$header eq [file join $scratch_dir header.spice]}]
    check "typical header supplies" [expr {[stress::supplies $header] eq {vdd 2.0 v12 1.32}}]
    check "spiceinit beside the deck" [expr {$userinit || [file exists [file join $scratch_dir .spiceinit]]}]
}
set env(SIGNOFF_HEADER) [file join $scratch_dir signoff.spice]
write_table $env(SIGNOFF_HEADER) ".lib models mos_ss\n.temp 105\n.param vdd = 1.6\n.param v12=1.08\n.param other=3\n"
check "signoff header kept" [expr {[stress::header $scratch_dir 2.0 1.32] eq $env(SIGNOFF_HEADER)}]
check "supplies with spaces" [expr {[stress::supplies $env(SIGNOFF_HEADER)] eq {vdd 1.6 v12 1.08}}]

set written [stress::header_with $env(SIGNOFF_HEADER) [file join $scratch_dir over.spice] {vdd 2.0 v12 1.32}]
check "supplies written over" [expr {[stress::supplies $written] eq {vdd 2.0 v12 1.32}}]
set channel [open $written r]
set text [read $channel]
close $channel
check "other lines kept" [expr {[string match "*.temp 105*" $text] && [string match "*other=3*" $text]}]
fails "header without the parameter" {
    stress::header_with $written [file join $scratch_dir bad.spice] {vcg 1.5}
} "*sets no vcg*"
write_table [file join $scratch_dir short.spice] ".param vdd=1.8\n"
fails "header without v12" {
    stress::supplies [file join $scratch_dir short.spice]
} "*sets no v12*"
if {$saved_header ne ""} {
    set env(SIGNOFF_HEADER) $saved_header
} else {
    unset env(SIGNOFF_HEADER)
}

# leaves and the macro read from a project tree
set saved_netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
unset -nocomplain env(SIGNOFF_NETLIST)
set leaves [stress::leaves /project]
check "eight schematic leaves" [expr {[llength $leaves] == 8 && [lindex $leaves 0] eq "/project/build/xschem/pa_core.spice"}]
check "vpa network among the leaves" [expr {"/project/build/xschem/vpa_network.spice" in $leaves}]
check "inner clamp among the leaves" [expr {"/project/build/xschem/inner_clamp.spice" in $leaves}]
set env(SIGNOFF_NETLIST) /signoff/cells.spice
check "signoff netlist alone" [expr {[stress::leaves /project] eq {/signoff/cells.spice}}]
if {$saved_netlist ne ""} {
    set env(SIGNOFF_NETLIST) $saved_netlist
} else {
    unset env(SIGNOFF_NETLIST)
}

set project [file join $scratch_dir project]
file mkdir [file join $project spice] [file join $project benches lib]
write_table [file join $project leaf.spice] ".subckt cell d g s\nXM1 d g s s sg13_lv_nmos w=1u l=0.13u\n.ends cell\n"
write_table [file join $project spice jactap_analog.spice] ".subckt jactap_analog a b\nxc a b 0 cell\nXMH a b 0 0 sg13_hv_nmos w=1u l=0.45u\n.ends jactap_analog\n"
write_table [file join $project benches lib iq_probe.spice] ".subckt iq_probe a\nR1 a 0 1\n.ends iq_probe\n"
write_table [file join $project benches lib rf_source.spice] ".subckt rf_source a\nR1 a 0 25\n.ends rf_source\n"
write_table [file join $project benches lib package.spice] ".subckt package_line a b\nL1 a b 1n\n.ends package_line\n"
write_table [file join $project benches analog_harness.spice] ".include lib/package.spice\nxpackage vpa pin package_line\nxdut p q jactap_analog\n"
set macro [stress::macro_devices $project [list [file join $project leaf.spice]]]
check "macro devices" [expr {$macro eq {{xdut.xc.XM1 sg13_lv_nmos p q 0} {xdut.XMH sg13_hv_nmos p q 0}}}]
fails "missing leaf" {
    stress::macro_devices $project {}
} "*unknown subcircuit cell*"

# common-source devices by their nets
set cells {
    {a sg13_lv_nmos xdut.xhp_p xdut.ghp_p 0}
    {b sg13_lv_nmos xdut.xhp_n xdut.ghp_n 0}
    {c sg13_hv_nmos xdut.tap_hp_p xdut.vcg xdut.xhp_p}
    {d sg13_lv_nmos xdut.xlp_p xdut.glp_p 0}
    {e sg13_lv_nmos xdut.xhp_p xdut.vb_hp 0}
    {f sg13_lv_nmos xdut.xrhp xdut.ghp_p 0}
}
check "hp common source" [expr {[stress::common_source $cells hp] eq {a b}}]
check "lp common source" [expr {[stress::common_source $cells lp] eq {d}}]

# deck text
set text [stress::includes /project /run/header.spice {/leaf/a.spice /leaf/b.spice}]
set lines [split $text \n]
check "header first" [expr {[lindex $lines 0] eq ".include /run/header.spice"}]
check "bench options" [expr {[lindex $lines 1] eq ".option reltol=1e-3 trtol=20 method=trap"}]
check "harness last" [expr {[lindex $lines end] eq ".include /project/benches/analog_harness.spice"}]
check "leaves before the macro" [expr {[lsearch $lines "*/leaf/b.spice"] < [lsearch $lines "*jactap_analog.spice"]}]

set lines [split [stress::saves {v(a) v(b) v(c) v(d) v(e) v(f) v(g) i(vload)}] \n]
check "six vectors a save" [expr {[lindex $lines 0] eq ".save v(a) v(b) v(c) v(d) v(e) v(f)"}]
check "last save short" [expr {[lindex $lines 1] eq ".save v(g) i(vload)"}]
check "control block opened" [expr {[lindex $lines 2] eq ".control" && "set num_threads=1" in $lines}]

set hp [stress::trim_search hp]
check "hp search on chp" [string match "*alterparam mode = 1*alterparam chp = \$&trial*if iq < 16m*echo stress_code hp \$&code*alterparam chp = \$&code*alterparam hhalf = 1" $hp]
set lp [stress::trim_search lp]
check "lp search on clp" [string match "*alterparam mode = 0*alterparam clp = \$&trial*if iq < 4m*echo stress_code lp \$&code*alterparam lhalf = 1" $lp]
fails "unknown mode" {stress::trim_search off} "*no mode off*"

# trim codes from a log
check "codes read" [expr {[stress::log_codes "x\nstress_code hp 26\nstress_code lp 31\n" {hp lp}] eq {hp 26 lp 31}}]
fails "code at the top" {stress::log_codes "stress_code hp 63\n" hp} "*ended at code 63*"
fails "code at zero" {stress::log_codes "stress_code lp 0\n" lp} "*ended at code 0*"
fails "code missing" {stress::log_codes "stress_code hp 20\n" {hp lp}} "*no trim code for lp*"
fails "code twice" {stress::log_codes "stress_code hp 20\nstress_code hp 21\n" hp} "*reported twice*"

# a deck run by a stand-in ngspice on the path
set stand_in [file join [pwd] build tests stress_simulate]
file delete -force $stand_in
file mkdir [file join $stand_in bin]
set script [file join $stand_in bin ngspice]
set channel [open $script w]
puts $channel "#!/bin/sh\ncase \"\$2\" in good.sp) printf 'stress_code hp 28\\nstress_code lp 32\\n' ;; *) exit 3 ;; esac"
close $channel
file attributes $script -permissions 0755
set saved_path $env(PATH)
set env(PATH) "[file join $stand_in bin]:$saved_path"
check "deck run, codes read" [expr {[stress::simulate $stand_in good {hp lp}] eq {hp 28 lp 32}}]
fails "ngspice exit status" {stress::simulate $stand_in bad {hp lp}} "*ngspice failed*bad.log*"
set env(PATH) $saved_path
fails "simulator error" {
    stress::log_codes "stress_code hp 20\nError: timestep too small\n" hp
} "*ngspice: Error: timestep too small*"

# window figures on a hand-made table
# From 1 ns on, (vp - vm) * i is 2, 2 and 5 W at 1, 2 and 3 ns: the trapezoid gives 5.5 nJ over 2 ns.
set table_path [file join $scratch_dir window.txt]
write_table $table_path { time v(vp) v(vm) i(vload)
 0.0    9.0  0.0  9.0
 1e-9   2.0  1.0  2.0
 2e-9   1.0 -1.0  1.0
 3e-9   3.0  0.5  2.0
}
set table [stress::read_table $table_path]
check "window range" [expr {[stress::window_range $table vp 1e-9] eq {1.0 3.0}}]
check "range from the start" [expr {[stress::window_range $table vp 0] eq {1.0 9.0}}]
check "window power" [near [stress::window_power $table vp vm i(vload) 1e-9] 2.75 1e-12]
fails "range of a net not simulated" {stress::window_range $table vq 0} "*vq is not in*"
fails "power after the last row" {stress::window_power $table vp vm i(vload) 3e-9} "*fewer than two data rows*"
fails "range after the last row" {stress::window_range $table vp 4e-9} "*no data rows*"

# loads of a 2:1 VSWR on 50 ohm
foreach {resistance reactance phase} {100 0 0 25 0 180 40 30 90 40 -30 -90} {
    lassign [stress::reflection $resistance $reactance 50.0] magnitude angle
    check "reflection of $resistance$reactance j" [expr {[near $magnitude [expr {1.0 / 3.0}] 1e-9] && [near $angle $phase 1e-6]}]
}
check "matched load" [expr {[stress::reflection 50 0 50] eq {0.0 0.0}}]
set omega [expr {2.0 * acos(-1) * 1.8e9}]
foreach reactance {0 30 -30} {
    lassign [stress::load_elements 40 $reactance 1.8e9] resistance inductance capacitance
    check "load $reactance ohm reactance" [near [expr {$omega * $inductance - 1.0 / ($omega * $capacitance)}] $reactance 1e-9]
    check "load $reactance ohm elements" [expr {$resistance == 40 && $inductance > 0 && $capacitance > 0}]
}
check "dc block" [expr {[lindex [stress::load_elements 100 30 1.8e9] 2] == 1e-9}]
fails "load without resistance" {stress::load_elements 0 30 1.8e9} "*not positive*"
file delete -force $scratch_dir

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
