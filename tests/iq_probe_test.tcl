#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib checks.tcl]

proc case {name} {
    file join $::here cases $name
}

# readings echoed by a deck as "iq_probe NAME VALUE", each exactly once
proc readings {text} {
    if {[regexp -nocase -line {^.*(error|too few|warning: singular|aborted).*$} $text line]} {
        error "iq_probe: ngspice reported '$line'"
    }
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^iq_probe (\S+) (.*)$} $text] {
        if {[dict exists $values $name]} {
            error "iq_probe: reading $name printed twice"
        }
        if {![string is double -strict $value]} {
            error "iq_probe: reading $name is '$value', not a number"
        }
        dict set values $name $value
    }
    if {![dict size $values]} {
        error "iq_probe: no reading in the output"
    }
    return $values
}

# The deck runs in a scratch folder, so that no .spiceinit of the project is read. Its
# .include is resolved beside the deck.
proc simulate {deck} {
    if {[auto_execok ngspice] eq ""} {
        error "iq_probe: ngspice is not on the path"
    }
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] iq_probe_test_[pid]]
    file mkdir $scratch
    set status [catch {exec sh -c "cd '$scratch' && ngspice -b '$deck' 2>&1"} output]
    file delete -force $scratch
    if {$status} {
        error "iq_probe: ngspice failed on [file tail $deck]: [lindex [split $output \n] 0]"
    }
    readings $output
}

proc reading {values name} {
    if {![dict exists $values $name]} {
        error "iq_probe: no reading $name"
    }
    dict get $values $name
}

# hand values: 1.8 V over 1.91451 ohm plus the load of each half
if {[catch {simulate [case iq_probe.sp]} values]} {
    check "deck runs: $values" 0
} else {
    check "N 10 mA and P 6 mA read 16 mA" [near [reading $values n_high] 16e-3 1e-6]
    check "N 6 mA and P 10 mA read 16 mA" [near [reading $values p_high] 16e-3 1e-6]
    check "5 ohm halves with their own resistance read 3 mA" [near [reading $values own_resistance] 3e-3 1e-6]
    check "no current reads zero" [near [reading $values idle] 0.0 1e-9]
    check "four readings" [expr {[dict size $values] == 4}]
}
fails "instance without its tap node" {simulate [case iq_probe_missing_node.sp]} "*ngspice failed*"
fails "deck that does not exist" {simulate [case iq_probe_absent.sp]} "*ngspice failed*"

# reading the output
check "reading parsed" [expr {[readings "x\niq_probe a 0.016\n"] eq {a 0.016}}]
fails "no reading" {readings "Circuit: empty\n"} "*no reading in the output*"
fails "garbled reading" {readings "iq_probe a 1.6e-2x\n"} "*not a number*"
fails "reading twice" {readings "iq_probe a 0.016\niq_probe a 0.016\n"} "*printed twice*"
fails "ngspice error" {readings "Error: no such vector iq\niq_probe a 0.016\n"} "*reported*"
fails "reading not printed" {reading [dict create a 1.0] b} "*no reading b*"

# the probe's default resistance must be the autotransformer's R3 and R4
proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
# A SPICE expression of numbers with scale suffixes, atan and the names in values, evaluated in Tcl
proc spice_eval {expression values} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    set text [string tolower [string trim $expression "'\"{} "]]
    set out ""
    foreach token [regexp -all -inline {[0-9.]+(?:e[-+]?[0-9]+)?[a-z]*|[a-z_][a-z_0-9]*|\*\*|[-+*/()]} $text] {
        if {[regexp {^([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $token -> number suffix]} {
            if {$suffix eq ""} {
                append out $number
            } elseif {[dict exists $scales $suffix]} {
                append out "($number*[dict get $scales $suffix])"
            } else {
                error "unknown scale '$suffix' in '$expression'"
            }
        } elseif {$token eq "atan"} {
            append out "atan"
        } elseif {[regexp {^[a-z_]} $token]} {
            if {![dict exists $values $token]} {
                error "unknown name '$token' in '$expression'"
            }
            append out "([dict get $values $token])"
        } else {
            append out $token
        }
    }
    expr "double($out)"
}
check "scaled number" [near [spice_eval 3.2p {}] 3.2e-12 1e-24]
check "power and atan" [near [spice_eval {'8*atan(1)*n**2'} {n 3}] [expr {18 * acos(-1)}] 1e-9]
fails "unknown name" {spice_eval {'2*x'} {}} "*unknown name*"

set probe [text_of [file join $root benches lib iq_probe.spice]]
set schematic [text_of [file join $root xschem autotransformer.sch]]
set winding {}
check "winding parameters given" [regexp {value="\.param ([^"]*)"} $schematic -> parameters]
if {[info exists parameters]} {
    foreach pair $parameters {
        lassign [split $pair =] name value
        dict set winding $name [spice_eval $value {}]
    }
}
check "probe resistance given" [regexp -line {^\.subckt iq_probe .* rprimary=(\S+)$} $probe -> rprimary]
foreach name {R3 R4} {
    check "$name of the autotransformer equals rprimary" \
        [expr {[regexp "name=$name value=\"(\[^\"\]+)\"" $schematic -> value] && [info exists rprimary]
               && ![catch {spice_eval $value $winding} section] && ![catch {spice_eval $rprimary {}} probe_ohm]
               && abs($section - $probe_ohm) < 1e-9 * $section}]
}
check "primary section at Q of 10" [expr {[info exists probe_ohm]
    && abs(2 * acos(-1) * 1.8e9 * 23 * 23 * 3.2e-12 / 10 - $probe_ohm) < 1e-9}]

# every bench reads the centre tap, both halves across R3 and R4, and the P tap, in port order
foreach path [concat [glob [file join $root benches *.sp]] [list [file join $root benches analog_harness.spice]]] {
    set text [text_of $path]
    set instances [regexp -all -line {^xiq\s} $text]
    if {[string first iq_probe.spice $text] >= 0 && ![regexp -line {^\.include .*analog_harness\.spice} $text]} {
        check "[file tail $path] has one probe" [expr {$instances == 1}]
    }
    set lines [regexp -all -inline -line {^xiq\s+(.*\S)\s+iq_probe\s*$} $text]
    check "[file tail $path] probe lines read" [expr {[llength $lines] == 2 * $instances}]
    foreach {line nodes} $lines {
        set tails {}
        foreach node [lrange $nodes 0 3] {
            lappend tails [lindex [split [string tolower $node] .] end]
        }
        check "[file tail $path] probe nodes $tails" [expr {$tails eq {ctap n3 n4 wtap_hp_p} && [llength $nodes] == 5}]
    }
}

puts "iq_probe: $passed passed, $failed failed"
exit [expr {$failed != 0}]
