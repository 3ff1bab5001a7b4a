#!/usr/bin/env tclsh
# usage: tclsh bench/model.tcl ?--corner tt? ?--dir DIR?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require header
package require model

proc fail {message} {
    puts stderr "model: $message"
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
    if {$dir eq ""} {set dir [file join $root build run model $corner]}
    set dir [file normalize $dir]
    file mkdir $dir

    # signoff's header and netlist, or the corner's header and the leaf netlists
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
        fail "no model header or netlist (SIGNOFF_HEADER and SIGNOFF_NETLIST, or --corner)"
    }
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    if {[catch {model::slurp $header} text]} {fail $text}

    # the kit's commented model copies took a flip deck past 1.3 GB
    if {[catch {header derive $header $dir} derived]} {fail $derived}
    set header $derived
    if {![regexp {\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $text -> vdd]} {fail "no vdd in $header"}
    if {[info exists env(SIGNOFF_VDD)]} {set vdd $env(SIGNOFF_VDD)}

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
