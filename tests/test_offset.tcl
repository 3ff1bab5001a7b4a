#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require threshold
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

summary
