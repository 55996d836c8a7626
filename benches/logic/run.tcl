#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set build [file join build logic]
file mkdir $build

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        puts stderr "logic: command failed: [join $args]"
        exit 1
    }
    return $output
}

# each image is built from scratch so that a stale one can never be run
set rtl [file join rtl cal_ctrl.sv]
set images {}
foreach {name sources} [list \
        cal_ctrl_tb    [list [file join benches logic cal_ctrl_tb.sv] $rtl] \
        cal_ctrl_reset [list [file join benches logic cal_ctrl_reset.sv] $rtl] \
        cal_ctrl_cosim [list [file join rtl cal_ctrl_cosim.sv] $rtl]] {
    set image [file join $build $name.vvp]
    file delete -force $image
    set output [run iverilog -g2012 -o $image {*}$sources]
    if {$output ne ""} {
        puts $output
    }
    dict set images $name $image
}

# every figure line must appear exactly once
set status 0
foreach {name figure} {cal_ctrl_tb failures cal_ctrl_reset unknown_outputs} {
    set output [run vvp -n [dict get $images $name]]
    puts $output
    set found [regexp -all -line "^$figure = \\d+\$" $output]
    if {$found != 1} {
        puts stderr "logic: $name printed $found '$figure =' lines, expected one"
        set status 1
    }
}
exit $status
