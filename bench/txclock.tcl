#!/usr/bin/env tclsh
# usage: tclsh bench/txclock.tcl ?--corner tt? ?--dir DIR?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require header
package require model

proc fail {message} {
    puts stderr "txclock: $message"
    exit 1
}

proc main {argv} {
    global root env
    set options [dict create -corner "" -dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]]
    foreach {key value} $argv {
        regsub {^--} $key - key
        if {![dict exists $options $key]} {fail "unknown option $key"}
        dict set options $key $value
    }
    set corner [dict get $options -corner]
    set dir [dict get $options -dir]
    if {$dir eq ""} {set dir [file join $root build run txclock $corner]}
    set dir [file normalize $dir]
    file mkdir $dir

    if {[info exists env(SIGNOFF_HEADER)] && [info exists env(SIGNOFF_NETLIST)]} {
        set header $env(SIGNOFF_HEADER)
        set netlist $env(SIGNOFF_NETLIST)
    } elseif {$corner ne ""} {
        set header [file join $root build hdr $corner.spice]
        set leaves [lsort [glob -nocomplain [file join $root build xschem *.spice]]]
        if {![llength $leaves]} {fail "no leaf netlists in build/xschem"}
        set netlist [file join $dir netlist.spice]
        model::spit $netlist [join [lmap leaf $leaves {model::slurp $leaf}] \n]
    } else {
        fail "no header or netlist (SIGNOFF_HEADER and SIGNOFF_NETLIST, or --corner)"
    }
    set header [file normalize $header]
    if {[catch {model::slurp $header} text]} {fail $text}
    if {[catch {header derive $header $dir} derived]} {fail $derived}
    if {![regexp {\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $text -> vdd]} {fail "no vdd in $header"}
    if {[info exists env(SIGNOFF_VDD)]} {set vdd $env(SIGNOFF_VDD)}

    # clkdiv_iq loaded by ser8 and strobe_ser, as in the model's own deck
    if {[catch {
        set library [model::library $dir [file normalize $netlist]]
        model::iq_deck $dir $derived $library $vdd
        set log [model::ngspice $dir iq]
        set figures {}
        foreach name {iq_error iq_rise_fall} {dict set figures ${name}_ps [model::echoed $log $name]}
        foreach name {clock_duty buffered_duty} {dict set figures ${name}_pct [model::echoed $log $name]}
    } message]} {fail $message}
    dict for {name value} $figures {puts "$name = [format %.2f $value]"}

    set deck [dict get $model::decks iq]
    puts "iterations = [dict get $deck iterations]"
    puts "bit_times = [dict get $deck bits]"
    puts "iterations_per_bit = [format %.1f [expr {double([dict get $deck iterations]) / [dict get $deck bits]}]]"
    puts "cpu_s = [format %.1f [dict get $deck cpu]]"
    puts "peak_memory_mb = [format %.0f [expr {[dict get $deck kb] / 1024.0}]]"
}

if {[file normalize [pwd]] ne $root} {
    puts stderr "txclock: run from the project root"
    exit 2
}
main $argv
