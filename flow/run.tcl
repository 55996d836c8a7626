#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 cal_ctrl base]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}

# a fresh run every time, so that no stage is taken from an older netlist
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set env(JACTAP_ROOT) $root
set env(PDK) ihp-sg13g2

if {[catch {exec make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish >& $log}]} {
    puts [exec tail -n 40 $log]
    puts stderr "flow: the OpenROAD flow failed, see $log"
    exit 1
}

set env(FLOW_RESULTS) $results
set env(FLOW_REPORTS) [file join $work reports ihp-sg13g2 cal_ctrl base]
set env(FLOW_LOGS) [file join $work logs ihp-sg13g2 cal_ctrl base]
set env(STDCELL_LIB_DIR) [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
if {[catch {exec openroad -no_init -threads 2 -exit [file join $root flow report.tcl] 2>@1} output]} {
    puts $output
    puts stderr "flow: the sign-off report failed"
    exit 1
}
puts $output

set status 0
foreach figure {route_violations slack_slow_ns slack_fast_ns derate_pct power_mw} {
    if {[regexp -all -line "^$figure = \\S+\$" $output] != 1} {
        puts stderr "flow: no single '$figure =' line"
        set status 1
    }
}
exit $status
