#!/usr/bin/env tclsh
# usage: tclsh bench/txclock.tcl ?--corner tt? ?--dir DIR?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require model

proc fail {message} {
    puts stderr "txclock: $message"
    exit 1
}

proc main {argv} {
    if {[catch {model::bench_inputs txclock $argv} inputs]} {fail $inputs}
    dict with inputs {}

    # clkdiv_iq loaded by ser8 and strobe_ser, as in the model's own deck
    if {[catch {
        set library [model::library $dir $netlist]
        model::iq_deck $dir $header $library $vdd
        set figures [model::iq_figures [model::ngspice $dir iq]]
    } message]} {fail $message}
    foreach {name unit} {iq_error ps iq_rise_fall ps clock_duty pct buffered_duty pct} {
        puts "${name}_$unit = [dict get $figures $name]"
    }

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
