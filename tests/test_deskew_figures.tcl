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

# a flat step counts as a reversal

set fine [deskew::fine_figures [deskew::delays [deskew::parse_points [log_text {50e-12 50e-12 50e-12} 2e-12 0 {31 -2e-12}]]] 0]
near flat_step_counted [dict get $fine reversals] 1 0

# decks of codes: near-equal parts, each after the first starting on the
# last code of the one before when they overlap

set codes [lsearch -all [lrepeat 64 x] x]
set parts [deskew::pieces $codes 16 1]
same part_count [llength $parts] 4
same first_part [lindex $parts 0] [lrange $codes 0 15]
same overlap_start [lindex [lindex $parts 1] 0] 15
same last_part_end [lindex [lindex $parts end] end] 63
same every_code_kept [lsort -integer -unique [concat {*}$parts]] $codes
same parts_apart [deskew::pieces {a b c d e} 2 0] {{a b} {c d} e}
same short_list_whole [deskew::pieces {0 63} 16 1] {{0 63}}
same joined_chain [deskew::joined {a b c} {{a b} {c b}}] 1
same joined_missing [deskew::joined {a b c d} {{a b} {c d}}] 0
same joined_alone [deskew::joined {a} {}] 1

# tables written by the bench, and the full sweep's comparisons

proc delay_lines {bend} {
    set lines {}
    for {set tap 0} {$tap < 4} {incr tap} {
        for {set fine 0} {$fine < 64} {incr fine} {
            set delay [expr {500.0 + 60.0 * $tap + 2.0 * $fine}]
            if {[dict exists $bend $tap:$fine]} {set delay [expr {$delay + [dict get $bend $tap:$fine]}]}
            lappend lines "$tap $fine $delay [expr {$delay + 1}] [expr {$delay - 1}]"
        }
    }
    return [join $lines \n]
}
set table [deskew::read_delays [delay_lines {2:40 1.5 3:10 -0.5}]]
near table_read [deskew::delay $table 1 5] 570e-12 1e-16
lassign [deskew::curve_difference $table 2] difference at
near curve_late $difference 1.5e-12 1e-16
same curve_late_code $at 40
lassign [deskew::curve_difference $table 3] difference at
near curve_early $difference -0.5e-12 1e-16
same curve_early_code $at 10
lassign [deskew::curve_difference $table 1] difference
near curve_same $difference 0 1e-16
set table [deskew::read_delays [delay_lines {0:20 1.5}]]
lassign [deskew::curve_difference $table 1] difference at
near curve_reference_bent $difference -1.5e-12 1e-16
same curve_reference_code $at 20
same no_reversed_step [deskew::reversed_steps $table 1] {}
same reversed_step [deskew::reversed_steps [deskew::read_delays [delay_lines {2:16 -2.5}]] 2] 16
same flat_step [deskew::reversed_steps [deskew::read_delays [delay_lines {2:16 -2.0}]] 2] 16
fails delay_garbled {deskew::read_delays "0 0 500 x 499"} "*garbled*"
fails delay_short {deskew::read_delays "0 0 500 501"} "*garbled*"
fails delay_repeated {deskew::read_delays "0 0 500 501 499\n0 0 500 501 499"} "*repeated*"
fails delay_empty {deskew::read_delays ""} "*no delay*"
fails delay_missing_code {deskew::curve_difference [deskew::read_delays "0 0 500 501 499"] 1} "*no point*"

set jitter [deskew::read_jitter "0 0 3.10 2.00 1.50\n0 40 12.50 9.00 8.00\n0 63 11.80 10.00 9.50\n3 63 4.00 3.00 3.00"]
lassign [deskew::worst_jitter $jitter] code spread
same worst_jitter_code $code {0 40}
near worst_jitter_spread $spread 12.5e-12 1e-16
lassign [deskew::worst_jitter $jitter {{0 0} {0 63} {3 63}}] code spread
same worst_measured_code $code {0 63}
lassign [deskew::worst_jitter [deskew::read_jitter "0 0 12.50 1 1\n0 63 3.10 1 1"]] code
same worst_jitter_first $code {0 0}
fails jitter_garbled {deskew::read_jitter "0 0 3.1 x 1"} "*garbled*"
fails jitter_empty {deskew::read_jitter ""} "*no jitter*"
fails jitter_missing_code {deskew::worst_jitter $jitter {{1 0}}} "*no jitter at 1:0*"

# solver iterations

same iterations_one [deskew::iterations "x\nTotal iterations = 4127\ny" 1] 4127
same iterations_sum [deskew::iterations "Total iterations = 300\nTotal iterations = 1200\n" 2] 1500
fails iterations_missing {deskew::iterations "Total iterations = 300\n" 2} "*1 iteration counts where 2*"
fails iterations_extra {deskew::iterations "Total iterations = 3\nTotal iterations = 4\n" 1} "*2 iteration counts where 1*"
fails iterations_garbled {deskew::iterations "Total iterations = 3x\n" 1} "*garbled*"

# bad input

fails no_points {deskew::parse_points "nothing here"} "*no point*"
fails garbled_delay {deskew::parse_points "point 0 1 abc 5e-10"} "*failed crossing*"
fails failed_crossing {deskew::parse_points "point 0 1 -1 5e-10"} "*failed crossing*"
fails short_line {deskew::parse_points "point 0 1 5e-10"} "*garbled*"
fails garbled_code {deskew::parse_points "point 0 x 5e-10 5e-10"} "*garbled*"
fails missing_code {deskew::fine_figures [deskew::delays [deskew::parse_points "point 0 0 5e-10 5e-10"]] 0} "*no point*"

# faults in a deck's log
set clean "Note: Compatibility modes selected: hs a\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
same log_clean [deskew::log_fault $clean] ""
same log_no_hsa [string match "*hsa*" [deskew::log_fault "Note: Starting dynamic gmin stepping\n"]] 1
same log_timestep [string match "*Timestep too small*" [deskew::log_fault "${clean}doAnalyses: Timestep too small\n"]] 1
same log_transient_op [string match "*transient operating point*" [deskew::log_fault "${clean}Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"]] 1

summary
