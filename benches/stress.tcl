set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib stress.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    if {![string match "stress:*" $message]} {
        set message "stress: $message"
    }
    puts stderr $message
    exit 1
}

set corner [setting SIGNOFF_CORNER tt]
set rundir [file normalize [setting SIGNOFF_DIR /tmp/stress/run]]
file mkdir $rundir

# models and supplies
# Runs outside signoff get a typical header at the stress supplies, and the kit's
# .spiceinit beside the deck, because nothing else loads the PSP models there.
if {[info exists env(SIGNOFF_HEADER)]} {
    set header $env(SIGNOFF_HEADER)
} else {
    set header [file join $rundir header.spice]
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set channel [open $header w]
    puts $channel "* tt at the stress supplies"
    puts $channel ".lib $models/cornerMOSlv.lib mos_tt"
    puts $channel ".lib $models/cornerMOShv.lib mos_tt"
    puts $channel ".lib $models/cornerRES.lib res_typ"
    puts $channel ".lib $models/cornerCAP.lib cap_typ"
    puts $channel ".option method=gear reltol=1e-4"
    puts $channel ".temp 27"
    puts $channel ".param vdd=2.0"
    puts $channel ".param v12=1.32"
    close $channel
}
if {![info exists env(PDK)] || $env(PDK) ne "ihp-sg13g2"} {
    set env(PDK) ihp-sg13g2
}
if {![info exists env(SPICE_USERINIT_DIR)] && ![file exists [file join $rundir .spiceinit]]} {
    file copy $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $rundir
}

# supplies as the header sets them
set supplies [dict create]
foreach item [stress::logical_lines $header] {
    if {[regexp -nocase {^\.param\s+(vdd|v12)\s*=\s*([-0-9.eE+]+)\s*$} [lindex $item 1] -> name value]} {
        dict set supplies [string tolower $name] $value
    }
}
foreach name {vdd v12} {
    if {![dict exists $supplies $name]} {
        fail "header $header sets no $name"
    }
}
puts "corner $corner: VPA [dict get $supplies vdd] V, V12 [dict get $supplies v12] V from $header"

# hierarchy
if {[info exists env(SIGNOFF_NETLIST)]} {
    set leaves [list $env(SIGNOFF_NETLIST)]
} else {
    set leaves {}
    foreach cell {pa_core pa_feed autotransformer driver bias_dac sense vpa_network} {
        lappend leaves [file join $root build xschem $cell.spice]
    }
}
set analog [file join $root spice jactap_analog.spice]
set harness [file join $root benches analog_harness.spice]
set probe [file join $root benches lib iq_probe.spice]
set source [file join $root benches lib rf_source.spice]
set package [file join $root benches lib package.spice]

if {[catch {
    set library [dict create]
    foreach path $leaves {
        stress::read_netlist library $path
    }
    stress::read_netlist library $analog
    stress::read_netlist library $probe
    stress::read_netlist library $source
    stress::read_netlist library $package
    set top [stress::read_netlist library $harness]
    set devices [stress::flatten $library $top]
} message]} {
    fail $message
}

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
puts $channel ".include $header"

# At reltol 1e-4 the steps fall to 5 ps and one RF state takes 15 minutes.
# Looser tolerances hold the step at its 20 ps limit, and trap replaces gear
# because gear damps the output network's swing by 3% at that step. Against
# 10 ps steps the HP peaks at tt read 4 mV low (lv) and 25 mV low (hv).
puts $channel ".option reltol=1e-3 trtol=20 method=trap"
foreach path $leaves {
    puts $channel ".include $path"
}
puts $channel ".include $analog"
puts $channel ".include $probe"
puts $channel ".include $source"
puts $channel ".include $harness"
puts $channel {
.param arf=0 frf=1.8e9
VEMF emf 0 {arf}
xsource emf rfin_p rfin_n rf_source frf={frf}
RL rfout_p rfout_n 50
}
foreach {a b c d e f} $vectors {
    puts $channel ".save [string trim [join [list $a $b $c $d $e $f] { }]]"
}
puts $channel ".control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=7"

foreach {mode param half target} {1 chp hhalf 16m 0 clp lhalf 4m} {
    set name [expr {$mode ? "hp" : "lp"}]
    puts $channel "
* $name trim search on the current of both halves
alterparam mode = $mode
alterparam chp = 0
alterparam clp = 0
alterparam hhalf = 0
alterparam lhalf = 0
alterparam arf = 0
let code = 0
let bit = 32
while bit >= 1
  let trial = code + bit
  alterparam $param = \$&trial
  reset
  op
  let iq = v(iq)
  if iq < $target
    let code = trial
  end
  let bit = floor(bit/2)
end
echo stress_code $name \$&code
alterparam $param = \$&code
alterparam $half = 1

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
set log [file join $rundir stress.log]
foreach {state settings} $states {
    file delete -force [file join $rundir $state.txt]
}
set started [clock milliseconds]
if {[catch {exec -ignorestderr sh -c "cd '$rundir' && ngspice -b stress.sp > stress.log 2>&1"} message]} {
    fail "ngspice failed ($message), see $log"
}
puts "ngspice [expr {([clock milliseconds] - $started) / 1000}] s wall, log $log"

set channel [open $log r]
set text [read $channel]
close $channel
foreach {line name code} [regexp -all -inline -line {^stress_code (\w+) (\d+)$} $text] {
    puts "trim: $name code $code"
    if {$code == 0 || $code == 63} {
        fail "$name trim search ended at code $code"
    }
}
if {[regexp -nocase -line {^.*(timestep too small|simulation\(s\) aborted|error).*$} $text line]} {
    fail "ngspice: $line"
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
