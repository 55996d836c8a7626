set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib stress.tcl]

proc fail {message} {
    regsub {^stress: } $message "" message
    puts stderr "stress_vswr: $message"
    exit 1
}

set corner [stress::setting SIGNOFF_CORNER tt]
set rundir [file normalize [stress::setting SIGNOFF_DIR /tmp/stress_vswr/run]]
file mkdir $rundir

# models, supplies and hierarchy
# The bench runs at one corner, so the worst supplies of the stress rows are written over
# the header's own.
if {[catch {
    set source_header [stress::header $rundir 2.0 1.32]
    set header [stress::header_with $source_header [file join $rundir vswr_header.spice] {vdd 2.0 v12 1.32}]
    set supplies [stress::supplies $header]
    set leaves [stress::leaves $root]
    set devices [stress::macro_devices $root $leaves]
} message]} {
    fail $message
}
puts "corner $corner: VPA [dict get $supplies vdd] V, V12 [dict get $supplies v12] V, models from $source_header"

set lv_count [stress::count $devices lv]
set hv_count [stress::count $devices hv]
puts "lv_devices = $lv_count"
puts "hv_devices = $hv_count"
if {!$lv_count || !$hv_count} {
    fail "found $lv_count sg13_lv and $hv_count sg13_hv devices"
}
set terminals [dict create]
foreach device $devices {
    lassign $device name model drain gate source
    dict set terminals $name "d $drain, g $gate, s $source"
}
set common_source [dict create]
foreach cell {hp lp} {
    dict set common_source $cell [stress::common_source $devices $cell]
    if {![llength [dict get $common_source $cell]]} {
        fail "no common-source device of the $cell cell found"
    }
}

# loads, each 2:1 against the 50 ohm differential load of the other benches
set frequency 1.8e9
set loads {
    z100   {100 0}
    z25    {25 0}
    z40p30 {40 30}
    z40m30 {40 -30}
}
set phases [dict create]
dict for {load impedance} $loads {
    lassign $impedance resistance reactance
    lassign [stress::reflection $resistance $reactance 50.0] magnitude phase
    dict set phases $load $phase
    puts [format "load %-6s %g%+gj ohm, reflection %.3f at %.0f deg" $load $resistance $reactance $magnitude $phase]
}

# +6 dBm available is 0.631 V open-circuit a side behind 25 ohm
set amplitude 0.6310
set window_start 100e-9
set window_stop 300e-9

set probes [lsort -unique [concat [stress::nets $devices] {vpa v12 iq rfout_p rfout_n}]]
set vectors {}
foreach net $probes {
    lappend vectors "v($net)"
}
lappend vectors i(vload)

# deck
lassign [stress::load_elements {*}[dict get $loads z100] $frequency] resistance inductance capacitance
set deck [file join $rundir stress_vswr.sp]
set channel [open $deck w]
puts $channel "stress_vswr: both cells at full drive into four 2:1 VSWR loads"
puts $channel [stress::includes $root $header $leaves]
puts $channel "
.param arf=0 frf=$frequency
.param rload=$resistance lload=[format %.6g $inductance] cload=[format %.6g $capacitance]
VEMF emf 0 {arf}
xsource emf rfin_p rfin_n rf_source frf={frf}
RL rfout_p load_r {rload}
LL load_r load_l {lload}
CL load_l load_c {cload}
VLOAD load_c rfout_n 0
"
puts $channel [stress::saves $vectors]

# The trim runs once a mode, because the winding shorts the outputs at DC and no load
# can move the trimmed current.
set files {}
foreach mode {hp lp} {
    puts $channel [stress::trim_search $mode]
    puts $channel "alterparam arf = $amplitude"
    dict for {load impedance} $loads {
        lassign [stress::load_elements {*}$impedance $frequency] resistance inductance capacitance
        puts $channel "
* $mode at +6 dBm available into $load
alterparam rload = $resistance
alterparam lload = [format %.6g $inductance]
alterparam cload = [format %.6g $capacitance]
reset
tran 20p $window_stop $window_start 20p
wrdata ${mode}_$load.txt [join $vectors { }]"
        lappend files ${mode}_$load.txt
    }
}
puts $channel ".endc\n.end"
close $channel

# simulation
foreach name $files {
    file delete -force [file join $rundir $name]
}
if {[catch {stress::simulate $rundir stress_vswr {hp lp}} codes]} {
    fail $codes
}

# reduction
set peaks_channel [open [file join $rundir peaks.txt] w]
puts $peaks_channel [format "%-4s %-7s %-44s %-13s %-4s %s" mode load device model pair volts]
set case_peaks [dict create]
set off_worst ""
foreach mode {hp lp} {
    set off [expr {$mode eq "hp" ? "lp" : "hp"}]
    dict for {load impedance} $loads {
        set case ${mode}_$load
        if {[catch {
            set table [stress::read_table [file join $rundir $case.txt]]
            set last [lindex [dict get $table rows] end 0]
            if {$last < 0.999 * $window_stop} {
                error "$case stopped at $last s"
            }
            set peaks [stress::device_peaks $devices $table $window_start]
            set power [stress::window_power $table rfout_p rfout_n i(vload) $window_start]
            set drain [lindex [stress::window_range $table xdut.tap_${mode}_p $window_start] 1]
            set inner [lindex [stress::window_range $table xdut.x${mode}_p $window_start] 1]
        } message]} {
            fail $message
        }
        dict set case_peaks $case $peaks
        foreach entry $peaks {
            lassign $entry name model pair volts
            puts $peaks_channel [format "%-4s %-7s %-44s %-13s %-4s %.4f" $mode $load $name $model $pair $volts]
        }

        set dbm [expr {$power > 0 ? 10.0 * log10($power / 1e-3) : -100.0}]
        puts [format "vswr_${case}_pout_dbm = %.3f" $dbm]
        puts [format "vswr_${case}_drain_max_v = %.4f" $drain]
        puts [format "vswr_${case}_inner_max_v = %.4f" $inner]

        # common-source devices of the off cell
        set best ""
        foreach entry $peaks {
            if {[lindex $entry 0] in [dict get $common_source $off]
                    && ($best eq "" || [lindex $entry 3] > [lindex $best 3])} {
                set best $entry
            }
        }
        lassign $best name model pair volts
        puts [format "%s: off %s common source %s %s %.3f V" $case $off $name $pair $volts]
        puts [format "vswr_${case}_off_cs_peak_v = %.4f" $volts]
        if {$off_worst eq "" || $volts > [lindex $off_worst 0]} {
            set off_worst [list $volts $name $pair $case]
        }
    }
}
close $peaks_channel

# worst of each load over both modes
dict for {load impedance} $loads {
    set both [dict create]
    foreach mode {hp lp} {
        dict set both ${mode}_$load [dict get $case_peaks ${mode}_$load]
    }
    foreach class {lv hv} {
        lassign [stress::worst $both $class] volts name pair case
        puts [format "load %s: worst %s %s (%s) %s %.3f V in %s" $load $class $name \
            [dict get $terminals $name] $pair $volts [lindex [split $case _] 0]]
        puts [format "vswr_${load}_${class}_peak_v = %.4f" $volts]
    }
}

# worst over every load
foreach class {lv hv} {
    lassign [stress::worst $case_peaks $class] volts name pair case
    lassign [split $case _] mode load
    lassign [dict get $loads $load] resistance reactance
    puts [format "worst %s: %s (%s) %s %.3f V, %s into %g%+gj ohm, reflection phase %.0f deg" \
        $class $name [dict get $terminals $name] $pair $volts $mode $resistance $reactance [dict get $phases $load]]
    puts [format "vswr_%s_peak_v = %.4f" $class $volts]
    puts [format "vswr_%s_phase_deg = %.0f" $class [dict get $phases $load]]
}
lassign $off_worst volts name pair case
puts [format "worst off common source: %s (%s) %s %.3f V, %s" $name [dict get $terminals $name] $pair $volts $case]
puts [format "vswr_off_cs_peak_v = %.4f" $volts]
