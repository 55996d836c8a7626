set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib stress.tcl]

proc fail {message} {
    if {![string match "stress:*" $message]} {
        set message "stress: $message"
    }
    puts stderr $message
    exit 1
}

set corner [stress::setting SIGNOFF_CORNER tt]
set rundir [file normalize [stress::setting SIGNOFF_DIR /tmp/stress/run]]
file mkdir $rundir

# models, supplies and hierarchy
if {[catch {
    set header [stress::header $rundir 2.0 1.32]
    set supplies [stress::supplies $header]
    set leaves [stress::leaves $root]
    set devices [stress::macro_devices $root $leaves]

    # each inner node and the wire resistor that feeds its clamp
    set analog [dict create]
    stress::read_netlist analog [file join $root spice jactap_analog.spice]
    set inner {HP_P xhp_p HP_N xhp_n LP_P xlp_p LP_N xlp_n}
    set feeds {}
    foreach {label net} $inner {
        lappend feeds $label "@r.xdut.[stress::resistor_on $analog jactap_analog $net]\[i\]"
    }
} message]} {
    fail $message
}
puts "corner $corner: VPA [dict get $supplies vdd] V, V12 [dict get $supplies v12] V from $header"

set lv_count [stress::count $devices lv]
set hv_count [stress::count $devices hv]
puts "lv_devices = $lv_count"
puts "hv_devices = $hv_count"
if {!$lv_count || !$hv_count} {
    fail "found $lv_count sg13_lv and $hv_count sg13_hv devices"
}

# deck
set nets [stress::nets $devices]
set probes [concat $nets {vpa v12 iq}]
set probes [lsort -unique $probes]
set vectors {}
foreach net $probes {
    lappend vectors "v($net)"
}
foreach {label current} $feeds {
    lappend vectors $current
}

# +6 dBm available is 0.631 V open-circuit a side behind 25 ohm
set amplitude 0.6310

# at +6 dBm no node's extreme moves by more than 11 mV after 300 ns (tt, 100 ns more run)
set states {
    hp_6dbm {from 100e-9 stop 300e-9}
    hp_idle {from 0 stop 2e-6}
    lp_6dbm {from 100e-9 stop 300e-9}
    lp_idle {from 0 stop 2e-6}
    off     {from 0 stop 2e-6}
}

set deck [file join $rundir stress.sp]
set channel [open $deck w]
puts $channel "stress: every MOS device at full drive, RF idle and with EN low"
puts $channel [stress::includes $root $header $leaves]
puts $channel {
.param arf=0 frf=1.8e9
VEMF emf 0 {arf}
xsource emf rfin_p rfin_n rf_source frf={frf}
RL rfout_p rfout_n 50
}
puts $channel [stress::saves $vectors]

foreach name {hp lp} {
    puts $channel "[stress::trim_search $name]

* $name at +6 dBm available
alterparam arf = $amplitude
reset
tran 20p 300n 100n 20p
wrdata ${name}_6dbm.txt [join $vectors { }]

* $name with RF idle
alterparam arf = 0
reset
tran 2n 2u 0 2n
wrdata ${name}_idle.txt [join $vectors { }]"
}

puts $channel "
* EN low: both cells and slices off, codes 0
let rail = mean(v(v12))
alterparam mode = 1
alterparam chp = 0
alterparam clp = 0
alterparam hhalf = 0
alterparam lhalf = 0
alterparam arf = 0
reset
alter vhpon dc = 0
alter vhpoff dc = \$&rail
tran 2n 2u 0 2n
wrdata off.txt [join $vectors { }]
.endc
.end"
close $channel

# simulation
foreach {state settings} $states {
    file delete -force [file join $rundir $state.txt]
}
if {[catch {stress::simulate $rundir stress {hp lp}} codes]} {
    fail $codes
}

# reduction
set state_peaks [dict create]
foreach {state settings} $states {
    if {[catch {
        set table [stress::read_table [file join $rundir $state.txt]]
        set last [lindex [dict get $table rows] end 0]
        if {$last < 0.999 * [dict get $settings stop]} {
            error "$state stopped at $last s"
        }
        dict set state_peaks $state [stress::device_peaks $devices $table [dict get $settings from]]
    } message]} {
        fail $message
    }


    # centre tap current over the window
    set names [dict get $table names]
    set vpa_column [lsearch -exact $names vpa]
    set iq_column [lsearch -exact $names iq]
    set sum 0.0
    set count 0
    foreach row [dict get $table rows] {
        if {[lindex $row 0] >= [dict get $settings from]} {
            set vpa [lindex $row $vpa_column]
            set sum [expr {$sum + [lindex $row $iq_column]}]
            incr count
        }
    }
    puts [format "state %-8s centre tap %.2f mA mean, VPA %.3f V" $state [expr {1e3 * $sum / $count}] $vpa]

    # inner-node peaks and mean clamp currents
    set line [format "state %-8s inner node peak" $state]
    foreach {label net} $inner {
        set peak [dict get [stress::pair_peaks $table [list [list xdut.$net 0]] [dict get $settings from]] [list xdut.$net 0]]
        append line [format " %s %.3f V" $label $peak]
        dict set inner_peaks $state $label $peak
    }
    puts $line
    set line [format "state %-8s clamp mean" $state]
    foreach {label current} $feeds {
        set mean [stress::column_mean $table $current [dict get $settings from]]
        append line [format " %s %.3f uA" $label [expr {1e6 * $mean}]]
        dict set clamp_means $state $label $mean
    }
    puts $line
}

foreach {state settings} $states {
    set line "state $state:"
    foreach class {lv hv} {
        lassign [stress::worst [dict create $state [dict get $state_peaks $state]] $class] volts name pair
        append line [format " %s %s %s %.3f V" $class $name $pair $volts]
    }
    puts $line
}

foreach class {lv hv} {
    lassign [stress::worst $state_peaks $class] volts name pair state
    puts [format "worst %s: %s %s %.3f V, state %s" $class $name $pair $volts $state]
    puts [format "%s_peak_v = %.4f" $class $volts]
}

# largest inner node over every state and largest clamp current with RF idle
set peak 0.0
set idle 0.0
foreach {state settings} $states {
    foreach {label net} $inner {
        set peak [expr {max($peak, [dict get $inner_peaks $state $label])}]
        if {![string match *_6dbm $state]} {
            set idle [expr {max($idle, abs([dict get $clamp_means $state $label]))}]
        }
    }
}
puts [format "inner_peak_v = %.4f" $peak]
puts [format "clamp_idle_ua = %.3f" [expr {1e6 * $idle}]]
