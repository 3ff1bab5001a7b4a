#!/usr/bin/env tclsh
# usage: tclsh bench/model.tcl ?--corner tt? ?--dir DIR?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require model

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc main {argv} {
    if {[catch {model::bench_inputs model $argv} inputs]} {fail $inputs}
    dict with inputs {}

    if {[catch {model::run $dir $header $netlist $vdd} result]} {fail $result}
    puts "figures below are model estimates fed by schematic block decks at this corner: BER 1e-12,\
        3 ps rms jitter on data and on strobe, 2 mV rms noise, 30 mV 3-sigma offset either way,\
        the line's measured DDJ and the data path's DCD as dual Diracs, the sampler aperture not modelled"
    dict for {name value} [dict get $result figures] {puts "$name = $value"}
    set codes [dict get $result codes]
    foreach name {pu pd odt vref} {puts "${name}_code = [dict get $codes $name]"}
    set k 0
    foreach code [dict get $codes dq] {
        puts "dq${k}_coarse = [lindex $code 0]"
        puts "dq${k}_fine = [lindex $code 1]"
        incr k
    }
    puts "bit_times_simulated = [dict get $result bit_times]"

    # cost of each deck, then of the bench
    set iterations 0
    set bits 0
    dict for {name deck} [dict get $result decks] {
        puts "${name}_cpu_s = [format %.1f [dict get $deck cpu]]"
        puts "${name}_iterations = [dict get $deck iterations]"
        puts "${name}_bits_simulated = [dict get $deck bits]"
        incr iterations [dict get $deck iterations]
        incr bits [dict get $deck bits]
    }
    if {$bits <= 0} {fail "no simulated bits"}
    puts "iterations = $iterations"
    puts "bit_times = $bits"
    puts "iterations_per_bit = [format %.1f [expr {double($iterations) / $bits}]]"
    puts "cpu_s = [format %.1f [dict get $result cpu_s]]"
    puts "peak_memory_mb = [format %.0f [expr {[dict get $result peak_kb] / 1024.0}]]"
    puts "tables: [dict get $result tables]"
}

if {[file normalize [pwd]] ne $root} {
    puts stderr "model: run from the project root"
    exit 2
}
main $argv
