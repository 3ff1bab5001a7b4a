#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require deskew_figures

source [file join $root tests check.tcl]

# ngspice log lines for a line with 50 ps taps and 2 ps fine steps, rise 1 ps late
proc log_text {coarse_steps fine_step skew {bend {}}} {
    set lines {}
    set base 500e-12
    for {set tap 0} {$tap < 4} {incr tap} {
        set offset [expr {$base + [tcl::mathop::+ 0 {*}[lrange $coarse_steps 0 [expr {$tap - 1}]]]}]
        for {set fine 0} {$fine < 64} {incr fine} {
            set delay [expr {$offset + $fine * $fine_step}]
            if {[dict exists $bend $fine]} {set delay [expr {$delay + [dict get $bend $fine]}]}
            lappend lines "point $tap $fine [expr {$delay + $skew / 2}] [expr {$delay - $skew / 2}]"
        }
    }
    return [join $lines \n]
}

# known line

set points [deskew::parse_points [log_text {50e-12 50e-12 50e-12} 2e-12 2e-12]]
set table [deskew::delays $points]
set fine [deskew::fine_figures $table 0]
set coarse [deskew::coarse_figures $table]
near fine_range [dict get $fine range] 126e-12 1e-15
near fine_mean [dict get $fine mean] 2e-12 1e-15
near fine_largest [dict get $fine largest] 2e-12 1e-15
near fine_reversals [dict get $fine reversals] 0 0
near coarse_largest [dict get $coarse largest] 50e-12 1e-15
near total_range [dict get $coarse range] 276e-12 1e-15
near mean_of_edges [deskew::delay $table 0 0] 500e-12 1e-15
near duty_late_rise [deskew::duty_error $points] 2e-12 1e-15
near duty_late_fall [deskew::duty_error [deskew::parse_points [log_text {50e-12 50e-12 50e-12} 2e-12 -3e-12]]] 3e-12 1e-15

# worst picks in both orders

foreach {name steps} {rising {40e-12 60e-12 50e-12} falling {60e-12 40e-12 50e-12}} {
    set coarse [deskew::coarse_figures [deskew::delays [deskew::parse_points [log_text $steps 2e-12 0]]]]
    near coarse_largest_$name [dict get $coarse largest] 60e-12 1e-15
    near coarse_smallest_$name [dict get $coarse smallest] 40e-12 1e-15
}

# a reversal and a large step

set fine [deskew::fine_figures [deskew::delays [deskew::parse_points [log_text {50e-12 50e-12 50e-12} 2e-12 0 {31 3e-12}]]] 0]
near reversal_counted [dict get $fine reversals] 1 0
near large_step [dict get $fine largest] 5e-12 1e-15

# bad input

fails no_points {deskew::parse_points "nothing here"} "*no point*"
fails garbled_delay {deskew::parse_points "point 0 1 abc 5e-10"} "*failed crossing*"
fails failed_crossing {deskew::parse_points "point 0 1 -1 5e-10"} "*failed crossing*"
fails short_line {deskew::parse_points "point 0 1 5e-10"} "*garbled*"
fails garbled_code {deskew::parse_points "point 0 x 5e-10 5e-10"} "*garbled*"
fails missing_code {deskew::fine_figures [deskew::delays [deskew::parse_points "point 0 0 5e-10 5e-10"]] 0} "*no point*"

summary
