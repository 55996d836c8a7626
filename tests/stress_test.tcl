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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
