#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require threshold
package require padlevels
source [file join $root tests check.tcl]

proc above {threshold level} {expr {$level > $threshold}}

# known threshold inside the window

set result [threshold::bisect 1.18 1.34 10 {above 1.2634}]
near bisect_low [dict get $result low] 1.2634 0.00016
near bisect_high [dict get $result high] 1.2634 0.00016
same bisect_levels [llength [dict get $result levels]] 10
near bisect_first [lindex [dict get $result levels] 0] 1.26 1e-12
near bisect_second [lindex [dict get $result levels] 1] 1.30 1e-12

# thresholds outside the window, or a decision stuck at one answer

fails bisect_above_window {threshold::bisect 1.18 1.34 10 {above 1.40}} "*converged onto a bound*"
fails bisect_below_window {threshold::bisect 1.18 1.34 10 {above 1.10}} "*converged onto a bound*"
fails bisect_stuck_high {threshold::bisect 1.18 1.34 10 {above -1}} "*converged onto a bound*"
fails bisect_bad_decision {threshold::bisect 1.18 1.34 4 {string cat x}} "*not 0 or 1*"
fails bisect_swapped_bounds {threshold::bisect 1.34 1.18 4 {above 1.26}} "*low < high*"
fails bisect_no_steps {threshold::bisect 1.18 1.34 0 {above 1.26}} "*positive integer*"

# a logged search replayed, pad 0.5 mV below the source level

# the deck's own loop, written out here so that a log can run onto a bound
proc log_of {low high steps threshold vref} {
    set lines {}
    for {set n 0} {$n < $steps} {incr n} {
        set level [expr {($low + $high) / 2.0}]
        set decision [expr {$level > $threshold}]
        lappend lines [format "trial %.7e %.7e %.7e %d" $level [expr {$level - 0.0005}] $vref $decision]
        if {$decision} {set high $level} else {set low $level}
    }
    return [join $lines \n]
}

set text [log_of 1.18 1.34 10 1.2634 1.2600]
set trials [threshold::parse_trials "noise line\n$text\nsearch done"]
same parse_count [llength $trials] 10
lassign [threshold::replay 1.18 1.34 10 $trials] level vref
near replay_threshold $level 1.2629 0.0002
near replay_vref $vref 1.26 1e-9
near offset_positive [threshold::pad_referred_mv $level $vref] 2.9 0.2
near offset_negative [threshold::pad_referred_mv 1.2555 1.2600] -4.5 1e-9

# bad logs

fails parse_empty {threshold::parse_trials "search done"} "*no trial lines*"
fails parse_garbled {threshold::parse_trials "trial 1.26 1.26 x 1"} "*garbled*"
fails parse_short {threshold::parse_trials "trial 1.26 1.26 1"} "*garbled*"
fails parse_decision {threshold::parse_trials "trial 1.26 1.26 1.26 0.5"} "*decision*"
fails replay_missing_trial {threshold::replay 1.18 1.34 10 [lrange $trials 0 8]} "*9 trials logged*"
set flipped [lreplace $trials 3 3 [lreplace [lindex $trials 3] 3 3 [expr {1 - [lindex $trials 3 3]}]]]
fails replay_wrong_path {threshold::replay 1.18 1.34 10 $flipped} "*the deck tried*"
set edge [threshold::parse_trials [log_of 1.18 1.34 10 1.50 1.26]]
fails replay_onto_bound {threshold::replay 1.18 1.34 10 $edge} "*converged onto a bound*"
# levels rounded to six digits, as ngspice logs them, still replay; a level
# off by a quarter step does not
set rounded [threshold::parse_trials [string map {1.2968750e+01 1.29688e+01} [log_of -80 80 10 12.9 0]]]
same replay_rounded [llength [threshold::replay -80 80 10 $rounded]] 2
set shifted [threshold::parse_trials [string map {1.2968750e+01 1.3007810e+01} [log_of -80 80 10 12.9 0]]]
fails replay_off_level {threshold::replay -80 80 10 $shifted} "*the deck tried*"
fails offset_not_number {threshold::pad_referred_mv none 1.26} "*not a number*"

# trim codes as ZQ calibration settles: pull-up nearest 240 ohm, pull-down
# nearest that pull-up, which is not the code nearest 240 ohm here

proc leg_table {} {
    set table {}
    for {set code 0} {$code < 32} {incr code} {
        dict set table $code [list [expr {388.0 - 10.0 * $code}] [expr {280.0 - 3.0 * $code}]]
    }
    return $table
}
set codes [padlevels::trim_codes [leg_table]]
same trim_pu [dict get $codes pu] 15
same trim_pd_against_pullup [dict get $codes pd] 14
same trim_odt [dict get $codes odt] 15
set table [leg_table]
dict set table 15 [list 235.0 [lindex [dict get $table 15] 1]]
dict set table 14 [list 245.0 [lindex [dict get $table 14] 1]]
same trim_tie_lower [dict get [padlevels::trim_codes $table] pu] 14
fails trim_missing_code {padlevels::trim_codes [dict remove [leg_table] 7]} "*code 7*"

# Vref code from the receive levels, and the DAC's fraction of VDDQ

set cases [file join $root tests cases]
same vref_code_tt [lindex [padlevels::vref_code [file join $cases lane_levels] 1.8] 0] 20
same vref_code_ss [lindex [padlevels::vref_code [file join $cases offset_levels_ss] 1.71] 0] 21
same vref_code_levels [lrange [padlevels::vref_code [file join $cases offset_levels_ss] 1.71] 1 2] {8.740000e-01 1.710000e+00}
fails vref_code_swapped {padlevels::vref_code [file join $cases offset_levels_swapped] 1.8} "*barely differ*"
fails vref_code_nan {padlevels::vref_code [file join $cases lane_levels_bad] 1.8} "*level_low*"
fails vref_code_absent {padlevels::vref_code [file join $cases absent] 1.8} "*cannot read*"
near vref_fraction_15 [padlevels::vref_fraction 15] 0.70 1e-12
near vref_fraction_20 [padlevels::vref_fraction 20] 0.75 1e-12
fails vref_fraction_range {padlevels::vref_fraction 32} "*no code*"
fails vref_fraction_text {padlevels::vref_fraction x} "*no code*"

# solver iterations, one count a run

same iterations_sum [threshold::iterations "Total iterations = 3\nnoise\n  Total iterations = 2131\n"] 2134
same iterations_one [threshold::iterations "Total iterations = 48"] 48
fails iterations_none {threshold::iterations "Transient iterations = 12"} "*no iteration count*"
fails iterations_garbled {threshold::iterations "Total iterations = 1e3"} "*not a count*"

summary
