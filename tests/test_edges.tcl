#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require edges
package require deskew_figures

source [file join $root tests check.tcl]

# edge pairs: rise 200 ps, fall 220 ps

set good "edge 0:5 1.0e-10 3.0e-10 1.4e-09 1.62e-09 1\nedge 1:0 1.0e-10 3.5e-10 1.4e-09 1.65e-09 1"
set pairs [edges::parse_pairs $good {0:5 1:0}]
near rise_delay [lindex [dict get $pairs 0:5] 0] 200e-12 1e-16
near fall_delay [lindex [dict get $pairs 0:5] 1] 220e-12 1e-16
near second_setting [lindex [dict get $pairs 1:0] 0] 250e-12 1e-16

fails swapped_edge {edges::parse_pairs "edge 0:5 3.0e-10 1.0e-10 1.4e-09 1.62e-09 1" {0:5}} "*output before input*"
fails not_settled {edges::parse_pairs "edge 0:5 1.0e-10 3.0e-10 1.4e-09 1.62e-09 0" {0:5}} "*not settled*"
fails failed_crossing {edges::parse_pairs "edge 0:5 -1 3.0e-10 1.4e-09 1.62e-09 1" {0:5}} "*failed crossing*"
fails garbled_number {edges::parse_pairs "edge 0:5 1.0e-10 abc 1.4e-09 1.62e-09 1" {0:5}} "*garbled*"
fails short_line {edges::parse_pairs "edge 0:5 1.0e-10 3.0e-10 1.4e-09 1" {0:5}} "*garbled*"
fails missing_setting {edges::parse_pairs $good {0:5 1:0 2:0}} "*no edge pair at 2:0*"
fails repeated_setting {edges::parse_pairs "$good\n$good" {0:5}} "*repeated*"
fails empty_log {edges::parse_pairs "" {0:5}} "*no edge pair*"
fails no_rise_time {edges::pair_lines {{0:0 {fine 0}}} -fall 1e-9 -stop 2e-9} "*-rise is required*"

# control lines carry the settings and a settle check

set lines [edges::pair_lines {{2:7 {fine 7 tap 2}}} -input {a b} -output {y z} -rise 1e-10 -fall 1e-9 -stop 2e-9 -threshold 1.4]
same alter_fine [lindex $lines 0] "alterparam fine=7"
same alter_tap [lindex $lines 1] "alterparam tap=2"
same output_crossing [lsearch -inline $lines "meas tran tout_r *"] "meas tran tout_r when v(y)=v(z) rise=1"
same settle_check [lsearch -inline $lines "if *"] "if ((0 - before) gt 1.4) and (middle gt 1.4) and ((0 - after) gt 1.4)"

# source levels instead of parameters, a stop of its own and start values

set lines [edges::pair_lines {{1:5 {vfine0 1.8 vcoarse0 0} 2.5e-9}} -apply alter -rise 1e-10 -fall 1e-9 -stop 2e-9 -start {v(a)-v(b) v(c)}]
same alter_source [lindex $lines 0] "alter vfine0 dc=1.8"
same alter_second_source [lindex $lines 1] "alter vcoarse0 dc=0"
same alter_no_reset [lsearch -inline $lines reset] ""
same own_stop [lsearch -inline $lines "tran *"] "tran 1e-12 2.5e-9 0 1e-12"
same start_probe [lsearch -inline $lines "let probe0=*"] "let probe0=v(a)-v(b)"
same start_sentinel [lsearch -inline $lines "let start1=*"] "let start1=1e99"
same start_echo [lsearch -inline $lines "echo start *"] {echo start 1:5 $&start0 $&start1}
same start_after_edges [expr {[lsearch $lines "echo start *"] > [lsearch $lines "echo edge *"]}] 1
set lines [edges::pair_lines {{0:0 {fine 0}}} -rise 1e-10 -fall 1e-9 -stop 2e-9]
same shared_stop [lsearch -inline $lines "tran *"] "tran 1e-12 2e-9 0 1e-12"
same no_start [lsearch -inline $lines "echo start *"] ""
fails unknown_apply {edges::pair_lines {{0:0 {fine 0}}} -apply set -rise 1e-10 -fall 1e-9 -stop 2e-9} "*-apply is alterparam or alter*"
fails stop_before_fall {edges::pair_lines {{0:0 {fine 0} 0.9e-9}} -rise 1e-10 -fall 1e-9 -stop 2e-9} "*not after the fall*"

set starts [edges::parse_starts "start 0:0 -0.808491 1.00653\nstart 3:0 -0.808490 1.00653" {0:0 3:0} 2]
near start_first [lindex [dict get $starts 0:0] 0] -0.808491 1e-12
near start_second_label [lindex [dict get $starts 3:0] 0] -0.808490 1e-12
fails start_failed_find {edges::parse_starts "start 0:0 1e99 1.00653" {0:0} 2} "*failed start value*"
fails start_short_line {edges::parse_starts "start 0:0 -0.808491" {0:0} 2} "*garbled*"
fails start_garbled {edges::parse_starts "start 0:0 -0.808491 x" {0:0} 2} "*garbled*"
fails start_missing {edges::parse_starts "start 0:0 -0.808491 1.00653" {0:0 3:0} 2} "*no start values at 3:0*"
fails start_repeated {edges::parse_starts "start 0:0 1 2\nstart 0:0 1 2" {0:0} 2} "*repeated*"

# pattern source: 0 1 1 0 at 500 ps with 100 ps edges after a 1 ns lead

same pattern_pwl [edges::pattern_source vpad d 0 0.72 1.8 {0 1 1 0} 500e-12 100e-12 1e-9] \
    "vpad d 0 pwl(0 0.72 1.45e-09 0.72 1.55e-09 1.8 2.45e-09 1.8 2.55e-09 0.72)"
same edge_counts [edges::edge_counts {0 1 1 0 1 0 0}] {rise 2 fall 2}

# pattern crossings and jitter

set bits {0 1 0 1 1 0}
proc crossing_log {rises falls} {
    set lines {}
    set k 0
    foreach delay $rises {
        incr k
        lappend lines "crossing 0:63 rise $k [expr {$k * 1e-9}] [expr {$k * 1e-9 + $delay}]"
    }
    set k 0
    foreach delay $falls {
        incr k
        lappend lines "crossing 0:63 fall $k [expr {$k * 1e-9 + 0.5e-9}] [expr {$k * 1e-9 + 0.5e-9 + $delay}]"
    }
    return [join $lines \n]
}
set crossings [edges::parse_pattern [crossing_log {300e-12 310e-12} {330e-12 326e-12}] {0:63} $bits]
near rise_delays [lindex [dict get $crossings 0:63 rise] 1] 310e-12 1e-16
set spreads [edges::pattern_jitter [dict get $crossings 0:63]]
near pp_rise [dict get $spreads rise] 10e-12 1e-16
near pp_fall [dict get $spreads fall] 4e-12 1e-16
near pp_all_edges [dict get $spreads all] 30e-12 1e-16

# the spread over both directions takes the earliest and latest edge of
# either, in both orders and with the fall early
foreach {name delays} {
    rise_first {rise {300e-12 302e-12} fall {330e-12 318e-12}}
    rise_reversed {rise {302e-12 300e-12} fall {318e-12 330e-12}}
} {
    set spreads [edges::pattern_jitter $delays]
    near pp_fall_$name [dict get $spreads fall] 12e-12 1e-16
    near pp_rise_$name [dict get $spreads rise] 2e-12 1e-16
    near pp_all_$name [dict get $spreads all] 30e-12 1e-16
}
set spreads [edges::pattern_jitter {rise {340e-12 345e-12} fall {300e-12 301e-12}}]
near pp_all_fall_early [dict get $spreads all] 45e-12 1e-16
near pp_all_overlapping [dict get [edges::pattern_jitter {rise {300e-12 320e-12} fall {305e-12 310e-12}}] all] 20e-12 1e-16

fails pattern_edge_missing {edges::parse_pattern [crossing_log {300e-12} {330e-12 326e-12}] {0:63} $bits} "*1 rise crossings, expected 2*"
fails pattern_setting_missing {edges::parse_pattern [crossing_log {300e-12 310e-12} {330e-12 326e-12}] {0:63 1:0} $bits} "*no pattern crossings at 1:0*"
fails pattern_garbled {edges::parse_pattern "crossing 0:63 rise 1 1e-9 x" {0:63} $bits} "*garbled*"
fails pattern_direction {edges::parse_pattern "crossing 0:63 up 1 1e-9 2e-9" {0:63} $bits} "*garbled*"
fails pattern_failed_crossing {edges::parse_pattern "crossing 0:63 rise 1 -1 2e-9" {0:63} $bits} "*failed crossing*"
fails pattern_no_edges {edges::pattern_jitter {rise {} fall {1e-10}}} "*no rise edges*"
fails pattern_no_fall_edges {edges::pattern_jitter {rise {1e-10} fall {}}} "*no fall edges*"

# fine figures over taps, the worst tap first and last

proc table_with_step {tap_with_bump} {
    set table [dict create]
    for {set tap 0} {$tap < 4} {incr tap} {
        for {set fine 0} {$fine < 64} {incr fine} {
            set delay [expr {500e-12 + 100e-12 * $tap + 2e-12 * $fine}]
            if {$tap == $tap_with_bump && $fine >= 40} {set delay [expr {$delay + 3e-12}]}
            dict set table [list $tap $fine] $delay
        }
    }
    return $table
}
foreach tap {0 3} {
    set worst [deskew::fine_worst [table_with_step $tap]]
    near worst_step_tap$tap [dict get $worst largest] 5e-12 1e-16
    near worst_reversals_tap$tap [dict get $worst reversals] 0 0
}
near worst_step_tap0_alone [dict get [deskew::fine_worst [table_with_step 0] 0] largest] 5e-12 1e-16
near bump_outside_judged_taps [dict get [deskew::fine_worst [table_with_step 3] {0 1}] largest] 2e-12 1e-16
fails no_judged_tap {deskew::fine_worst [table_with_step 0] {}} "*no tap*"
set table [table_with_step 9]
dict set table {2 30} [expr {[dict get $table {2 30}] - 3e-12}]
near reversal_summed [dict get [deskew::fine_worst $table] reversals] 1 0
dict set table {1 63} [dict get $table {1 0}]
fails flat_tap {deskew::fine_worst [dict map {key value} $table {expr {[lindex $key 0] == 1 ? 5e-10 : $value}}]} "*not positive*"

summary
