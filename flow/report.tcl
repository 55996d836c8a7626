set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set libraries $::env(STDCELL_LIB_DIR)

read_db [file join $results 6_final.odb]
define_corners slow fast
read_liberty -corner slow [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]

# the flow's extraction serves both corners
read_spef -corner slow [file join $results 6_final.spef]
read_spef -corner fast [file join $results 6_final.spef]

set ::clock_tree_built 1
set_propagated_clock [all_clocks]
read_sdc [file join $::env(JACTAP_ROOT) flow cal_ctrl.sdc]
check_setup -verbose

# a slack of 1e6 ns or more means that nothing was timed, which must fail
proc worst {corner} {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    set slack [expr {min($setup, $hold)}]
    if {$slack >= 1e6} {
        puts "$corner corner: no timed path"
        return -1000.0
    }
    return $slack
}

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format end -group_path_count 3
    report_checks -corner $corner -path_delay min -format end -group_path_count 3
    set slack($corner) [worst $corner]
}

# routing violations as the detailed router left them, from its metrics and its report
set violations 1000000
set metrics [file join $::env(FLOW_LOGS) 5_2_route.json]
if {[file exists $metrics]} {
    set handle [open $metrics]
    if {[regexp {"detailedroute__route__drc_errors":\s*(\d+)} [read $handle] -> count]} {
        set violations $count
    }
    close $handle
}
set drc [file join $reports 5_route_drc.rpt]
if {[file exists $drc]} {
    set handle [open $drc]
    set violations [expr {max($violations, [regexp -all -line {^\s*violation type:} [read $handle]])}]
    close $handle
}
if {$violations == 1000000} {
    puts "no routing metrics in $metrics"
}

# power at 2 MHz with the default input activity, worst of the two corners
set power 0.0
foreach corner {slow fast} {
    report_power -corner $corner
    set total [lindex [sta::design_power [sta::find_scene $corner]] 3]
    set power [expr {max($power, $total)}]
}

# die and standard-cell area, fill left out
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set die [$block getDieArea]
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE"} {
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
puts [format "die_um2 = %.0f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
puts [format "cell_area_um2 = %.0f" $cell_area]
puts "route_violations = $violations"
puts [format "slack_slow_ns = %.3f" $slack(slow)]
puts [format "slack_fast_ns = %.3f" $slack(fast)]
puts "derate_pct = 5"
puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
