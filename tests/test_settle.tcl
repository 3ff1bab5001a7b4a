#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require settle

source [file join $root tests check.tcl]

set bursts {2e-9 18e-9 26e-9}

# log lines of a line whose delay is base plus the burst's entry in extra;
# rising edges (2 and 4) come out skew later than falling ones
proc log_text {bursts base extra {skew 0}} {
    set lines {}
    foreach start $bursts index [lsearch -all $bursts *] more $extra {
        for {set k 1} {$k <= 4} {incr k} {
            set tin [expr {$start + ($k - 1) * 500e-12 + 30e-12}]
            set delay [expr {$base + $more + ($k % 2 ? 0 : $skew)}]
            lappend lines "edge $index $k $tin $delay"
        }
    }
    return [join $lines \n]
}

# known answers

set held [settle::parse_edges [log_text $bursts 700e-12 {0 0 0} 2e-12] $bursts]
set moving [settle::parse_edges [log_text $bursts 700e-12 {-60e-12 -5e-12 0.5e-12} 2e-12] $bursts]
set errors [settle::errors $moving $held]
near error_before [dict get $errors 0] -60e-12 1e-16
near error_after [dict get $errors 1] -5e-12 1e-16
near error_last [dict get $errors 2] 0.5e-12 1e-16

# a held deck with other bursts is read by its edges' means
set held_other [settle::parse_edges [log_text {3e-9 11e-9} 700e-12 {-0.2e-12 0.2e-12} 2e-12] {3e-9 11e-9}]
near error_against_mean [dict get [settle::errors $moving $held_other] 1] -5e-12 1e-16
near burst_mean_with_skew [dict get [settle::burst_means $held] 0] 701e-12 1e-16
near held_drift [settle::drift $held] 0 1e-16
near moving_drift [settle::drift $moving] 60.5e-12 1e-16

# fine step from the ends: 126 ps over 63 codes
set top [settle::parse_edges [log_text $bursts 826e-12 {0 0 0} 2e-12] $bursts]
near fine_step [settle::fine_step $top $held] 2e-12 1e-16
fails fine_step_swapped_ends {settle::fine_step $held $top} "*does not rise*"

# worst by size, sign kept, in both orders
same worst_negative_last [settle::worst {{a 1e-12} {b -3e-12}}] {b -3e-12}
same worst_negative_first [settle::worst {{b -3e-12} {a 1e-12}}] {b -3e-12}
same worst_positive_last [settle::worst {{a -1e-12} {b 3e-12}}] {b 3e-12}
fails worst_of_nothing {settle::worst {}} "no errors*"

# a step deck must start on the far side of its new code
settle::check_start -60e-12 27 63
settle::check_start 40e-12 63 0
fails start_wrong_side_up {settle::check_start 1e-12 27 63} "*does not start on the far side*"
fails start_wrong_side_down {settle::check_start -1e-12 63 0} "*does not start on the far side*"

# bad logs

fails missing_edge {settle::parse_edges [join [lrange [split [log_text $bursts 700e-12 {0 0 0}] \n] 0 end-1] \n] $bursts} "no edge 4 in burst 2"
fails failed_crossing {settle::parse_edges [string map {"edge 1 2 " "edge 1 2 -1 -1 ; "} [log_text $bursts 700e-12 {0 0 0}]] $bursts} "garbled line*"
fails negative_crossing {settle::parse_edges "edge 0 1 -1 -1" {2e-9}} "failed crossing*"
fails garbled_number {settle::parse_edges "edge 0 1 2.03e-9 x" {2e-9}} "garbled line*"
fails nan_number {settle::parse_edges "edge 0 1 2.03e-9 nan" {2e-9}} "garbled line*"
fails failed_output {settle::parse_edges "edge 0 1 2.03e-9 -1" {2e-9}} "failed output crossing*"
fails output_before_input {settle::parse_edges "edge 0 1 2.03e-9 -0.1e-9" {2e-9}} "failed output crossing*"
fails output_of_another_burst {settle::parse_edges "edge 0 1 2.03e-9 8.1e-9" {2e-9}} "output crossing more than*"
fails crossing_outside_burst {settle::parse_edges "edge 0 1 9e-9 0.7e-9" {2e-9}} "input crossing outside*"
fails repeated_edge {settle::parse_edges "[log_text {2e-9} 700e-12 {0}]\nedge 0 1 2.03e-9 0.7e-9" {2e-9}} "repeated edge*"
fails unknown_burst {settle::parse_edges "edge 5 1 2.03e-9 0.7e-9" {2e-9}} "garbled line*"
fails empty_log {settle::parse_edges "" {2e-9}} "no edge 1 in burst 0"
fails held_empty {settle::errors $moving [dict create]} "no bursts*"

# the source: idle high, a burst of fall, rise, fall, rise one UI apart
same burst_source [settle::burst_source vdata data VDDQ 1.8 {2e-9} 60e-12] \
    "vdata data VDDQ pwl(0 0 1.97e-09 0 2.03e-09 -1.8 2.47e-09 -1.8 2.53e-09 0 2.97e-09 0 3.03e-09 -1.8 3.47e-09 -1.8 3.53e-09 0)"

# with dense points the waveform is the same, its times rise strictly, and
# the flat parts carry a point every dense seconds
set dense [settle::burst_source vdata data VDDQ 1.8 {2e-9} 60e-12 100e-12]
regexp {pwl\((.*)\)} $dense -> pairs
set times [lmap {t v} $pairs {set t}]
same dense_times_rise [expr {[lsort -real -unique $times] eq $times}] 1
same dense_low_between_edges [lindex $pairs [expr {[lsearch $times 2.2e-09] * 2 + 1}]] -1.8
same dense_high_after_burst [lindex $pairs [expr {[lsearch $times 4e-09] * 2 + 1}]] 0
same dense_first_point [lindex $times 1] 1.9e-09
same dense_last_point [lindex $times end] 6.9e-09

summary
