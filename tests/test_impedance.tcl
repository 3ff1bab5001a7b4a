#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench impedance.tcl]
source [file join $root tests check.tcl]
set cases [file join $root tests cases]

proc slurp {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# resistance from the pad current
near pullup_40 [impedance::resistance pullup 1.8 0.9 0.0225] 40.0 1e-9
near pullup_80 [impedance::resistance pullup 1.8 0.9 0.01125] 80.0 1e-9
near pulldown_40 [impedance::resistance pulldown 1.8 0.9 -0.0225] 40.0 1e-9
near pulldown_low_pad [impedance::resistance pulldown 1.8 0.45 -0.0225] 20.0 1e-9
near pullup_low_pad [impedance::resistance pullup 1.8 0.45 0.0225] 60.0 1e-9
fails pullup_sign {impedance::resistance pullup 1.8 0.9 -0.0225} {*wrong sign*}
fails pulldown_sign {impedance::resistance pulldown 1.8 0.9 0.0225} {*wrong sign*}
fails current_garbled {impedance::resistance pullup 1.8 0.9 2.2e-2x} {*bad number*}
fails current_missing {impedance::resistance pullup 1.8 0.9 {}} {*bad number*}
fails current_nan {impedance::resistance pullup 1.8 0.9 NaN} {*bad number*}
fails side_unknown {impedance::resistance odt 1.8 0.9 0.0225} {*unknown side*}
fails pad_above_supply {impedance::resistance pullup 1.8 1.9 0.0225} {*not positive*}

# twin resistances from replica nodes
set node [expr {1.8 * 240 / (240 + 200.0)}]
near node_pullup [impedance::pullup_from_node 1.8 240 $node] 200.0 1e-9
set node [expr {1.8 * 220 / (240 + 220.0)}]
near node_pulldown [impedance::pulldown_from_node 1.8 240 $node] 220.0 1e-9
near node_pulldown_half [impedance::pulldown_from_node 1.8 240 0.9] 240.0 1e-9
fails node_pullup_rail {impedance::pullup_from_node 1.8 240 1.8} {*outside the rails*}
fails node_pulldown_negative {impedance::pulldown_from_node 1.8 240 -0.1} {*outside the rails*}

# threshold search on decisions with a known threshold
proc step_at {threshold level} {expr {$level > $threshold ? 1 : 0}}
lassign [impedance::search {step_at 0.9123} 0.88 0.92 1e-4] low high
report search_bracket [expr {$low <= 0.9123 && 0.9123 <= $high && $high - $low <= 1e-4}] "bracket $low $high"
lassign [impedance::search {step_at 0.8871} 0.88 0.92 1e-4] low high
report search_bracket_low [expr {$low <= 0.8871 && 0.8871 <= $high && $high - $low <= 1e-4}] "bracket $low $high"
fails search_high_everywhere {impedance::search {step_at 0.5} 0.88 0.92 1e-4} {*already high*}
fails search_low_everywhere {impedance::search {step_at 1.5} 0.88 0.92 1e-4} {*still low*}
fails search_window {impedance::search {step_at 0.9} 0.92 0.88 1e-4} {*bad search window*}
proc garbled {level} {expr {$level < 0.89 ? 0 : $level > 0.91 ? 1 : "x"}}
fails search_garbled {impedance::search garbled 0.88 0.92 1e-4} {*neither 0 nor 1*}

# the inner half first gives the whole window's bracket, in fewer trials
proc counted_step {threshold level} {
    incr ::trials
    expr {$level > $threshold ? 1 : 0}
}
foreach threshold {0.9123 0.8871 0.9001 0.90005 0.8799 0.9201 0.8751 0.8925 0.9074 0.8851 0.9149} {
    set ::trials 0
    set whole [impedance::search [list counted_step $threshold] 0.87 0.93 1e-4]
    set whole_trials $::trials
    set ::trials 0
    set found [impedance::window_search [list counted_step $threshold] 0.9 0.03 1e-4]
    lassign $found low high
    report window_bracket_$threshold [expr {$low <= $threshold && $threshold <= $high && $high - $low <= 1e-4}] "bracket $found"
    near window_low_$threshold $low [lindex $whole 0] 1e-15
    near window_high_$threshold $high [lindex $whole 1] 1e-15
    if {abs($threshold - 0.9) < 0.015} {
        same window_trials_$threshold $::trials [expr {$whole_trials - 3}]
    } else {
        report window_outer_$threshold [expr {$::trials > $whole_trials}] "$::trials trials against $whole_trials"
    }
}
fails window_below {impedance::window_search {step_at 0.85} 0.9 0.03 1e-4} {*already high*}
fails window_above {impedance::window_search {step_at 0.95} 0.9 0.03 1e-4} {*still low*}
fails window_span {impedance::window_search {step_at 0.9} 0.9 -0.03 1e-4} {*bad search span*}
fails window_garbled {impedance::window_search garbled 0.9 0.03 1e-4} {*neither 0 nor 1*}
lassign [impedance::bisect {step_at 0.95} 0.885 0.915 1e-4] low high
near bisect_stays_high $high 0.915 1e-15
lassign [impedance::bisect {step_at 0.85} 0.885 0.915 1e-4] low high
near bisect_stays_low $low 0.885 1e-15

# offset and common part, thresholds in both orders
lassign [impedance::offset 0.897 0.905 0.9] offset common
near offset_value $offset 0.004 1e-12
near offset_common $common 0.001 1e-12
lassign [impedance::offset 0.905 0.897 0.9] offset common
near offset_sign $offset -0.004 1e-12
near offset_sign_common $common 0.001 1e-12

# tables, with the half-step columns
set params [dict create ui_ps 500 vddq_mv 1800 rzq_ohm 240 cmp_offset_mv -1.25 cmp_sigma_mv 0.5 seed 3]
set pullup {}
set pulldown {}
set pullup_half {}
set pulldown_half {}
for {set code 0} {$code < 32} {incr code} {
    lappend pullup [expr {320.0 / (1 + 0.0175 * $code)}]
    lappend pulldown [expr {310.0 / (1 + 0.0175 * $code)}]
    lappend pullup_half [expr {320.0 / (1 + 0.0175 * ($code + 0.5))}]
    lappend pulldown_half [expr {310.0 / (1 + 0.0175 * ($code + 0.5))}]
}
set dir [file join $root build test_impedance]
file delete -force $dir
impedance::write_tables $dir $params $pullup $pulldown $pullup_half $pulldown_half
set legs [split [string trim [slurp [file join $dir legs.txt]]] \n]
same legs_lines [llength $legs] 32
same legs_first [lindex $legs 0] "0 320.0000 310.0000 317.2243 307.3110"
set last [lindex $legs end]
same legs_last_code [lindex $last 0] 31
near legs_last_pullup [lindex $last 1] [expr {320.0 / (1 + 0.0175 * 31)}] 1e-4
near legs_last_pulldown [lindex $last 2] [expr {310.0 / (1 + 0.0175 * 31)}] 1e-4
near legs_last_pullup_half [lindex $last 3] [expr {320.0 / (1 + 0.0175 * 31.5)}] 1e-4
near legs_last_pulldown_half [lindex $last 4] [expr {310.0 / (1 + 0.0175 * 31.5)}] 1e-4
set written [dict create]
foreach line [split [string trim [slurp [file join $dir params.txt]]] \n] {dict set written {*}$line}
same params_offset [dict get $written cmp_offset_mv] -1.25
same params_rzq [dict get $written rzq_ohm] 240
set tables [list $pullup $pulldown $pullup_half $pulldown_half]
fails table_short {impedance::write_tables $dir $params [lrange $pullup 1 end] $pulldown $pullup_half $pulldown_half} {*pullup table of 31 codes*}
fails table_half_short {impedance::write_tables $dir $params $pullup $pulldown $pullup_half [lrange $pulldown_half 0 end-1]} {*pulldown_half table of 31 codes*}
fails table_half_missing {impedance::write_tables $dir $params $pullup $pulldown $pullup_half} {*wrong # args*}
fails table_nan {impedance::write_tables $dir $params [lreplace $pullup 5 5 NaN] $pulldown $pullup_half $pulldown_half} {*not a number*}
fails table_garbled {impedance::write_tables $dir $params $pullup [lreplace $pulldown 7 7 2x0] $pullup_half $pulldown_half} {*not a number*}
fails table_half_garbled {impedance::write_tables $dir $params $pullup $pulldown [lreplace $pullup_half 3 3 {}] $pulldown_half} {*not a number*}
fails table_negative {impedance::write_tables $dir $params [lreplace $pullup 9 9 -240] $pulldown $pullup_half $pulldown_half} {*not positive*}
fails table_half_negative {impedance::write_tables $dir $params $pullup $pulldown $pullup_half [lreplace $pulldown_half 4 4 -1]} {*pulldown_half at code 4 is not positive*}
fails params_missing {impedance::write_tables $dir [dict remove $params cmp_offset_mv] $pullup $pulldown $pullup_half $pulldown_half} {*no cmp_offset_mv*}
fails params_garbled {impedance::write_tables $dir [dict replace $params vddq_mv 1.8k] $pullup $pulldown $pullup_half $pulldown_half} {*not a number*}

# half-step position between a code and the next, in conductance
set positions [impedance::half_positions $pullup $pullup_half]
same half_count [llength $positions] 31
near half_middle_low [tcl::mathfunc::min {*}$positions] 0.5 1e-9
near half_middle_high [tcl::mathfunc::max {*}$positions] 0.5 1e-9
set quarter {}
for {set code 0} {$code < 32} {incr code} {
    lappend quarter [expr {320.0 / (1 + 0.0175 * ($code + 0.25))}]
}
near half_quarter [lindex [impedance::half_positions $pullup $quarter] 12] 0.25 1e-9
# the half at the leg itself is 0 and at the next leg 1, not the other way round
near half_at_code [lindex [impedance::half_positions $pullup $pullup] 3] 0.0 1e-9
near half_at_next [lindex [impedance::half_positions $pullup [lrange [concat $pullup [lindex $pullup end]] 1 end]] 3] 1.0 1e-9
fails half_short {impedance::half_positions $pullup [lrange $pullup_half 0 end-1]} {*31 codes, not 32*}
fails half_garbled {impedance::half_positions $pullup [lreplace $pullup_half 2 2 abc]} {*not a number*}
fails half_reversed {impedance::half_positions [lreverse $pullup] $pullup_half} {*code 1 is not stronger than code 0*}

# comparator pairs as the logic reads them: p XOR swap, one output high
same pair_high [impedance::pair_decision 0 0.01 0.02 1.79 0.01 1.8] 1
same pair_low [impedance::pair_decision 0 0.01 0.02 0.01 1.79 1.8] 0
same pair_swapped_high [impedance::pair_decision 1 0.01 0.02 1.79 0.01 1.8] 0
same pair_swapped_low [impedance::pair_decision 1 0.01 0.02 0.01 1.79 1.8] 1
fails pair_both_high {impedance::pair_decision 0 0.01 0.02 1.79 1.78 1.8} {*both at 1*}
fails pair_both_low {impedance::pair_decision 1 0.01 0.02 0.03 0.01 1.8} {*both at 0*}
fails pair_undecided {impedance::pair_decision 0 0.01 0.02 0.9 0.01 1.8} {*output p at 0.9 undecided*}
fails pair_not_reset {impedance::pair_decision 0 0.01 1.2 1.79 0.01 1.8} {*output n at 1.2 in precharge*}
fails pair_garbled {impedance::pair_decision 0 0.01 0.02 1.7x 0.01 1.8} {*not a number*}

# an early read only when the latch sits on both rails
same settled_high [impedance::settled_decision 0 1.75 0.02 1.8] 1
same settled_low [impedance::settled_decision 0 0.02 1.75 1.8] 0
same settled_swapped_high [impedance::settled_decision 1 1.75 0.02 1.8] 0
same settled_swapped_low [impedance::settled_decision 1 0.02 1.75 1.8] 1
same settled_not_yet [impedance::settled_decision 0 1.5 0.02 1.8] {}
same settled_not_yet_n [impedance::settled_decision 0 0.3 1.75 1.8] {}
same settled_both_high [impedance::settled_decision 0 1.75 1.75 1.8] {}
same settled_both_low [impedance::settled_decision 1 0.01 0.02 1.8] {}
fails settled_garbled {impedance::settled_decision 0 1.7x 0.02 1.8} {*not a number*}
fails settled_missing {impedance::settled_decision 0 {} 0.02 1.8} {*not a number*}

# the session's iteration count
same iterations_read [impedance::iteration_count {{ngspice 9 -> rusage totiter} {Total iterations = 11653}}] 11653
same iterations_blank [impedance::iteration_count {{} {Total iterations = 93} {}}] 93
fails iterations_missing {impedance::iteration_count {{ngspice 9 -> rusage totiter} {}}} {*0 iteration counts*}
fails iterations_twice {impedance::iteration_count {{Total iterations = 93} {Total iterations = 94}}} {*2 iteration counts*}
fails iterations_garbled {impedance::iteration_count {{Total iterations = 9x3}}} {*not a count*}

# the runner's answer
set answer [impedance::read_twin [slurp [file join $cases twin_zq.txt]]]
same twin_pu [dict get $answer pu_code] 14
same twin_pd [dict get $answer pd_code] 13
same twin_status [dict get $answer zq_status] 0
fails twin_missing {impedance::read_twin [slurp [file join $cases twin_zq_no_pd.txt]]} {*no pd_code*}
fails twin_garbled {impedance::read_twin [slurp [file join $cases twin_zq_garbled.txt]]} {*not an integer*}
fails twin_twice {impedance::read_twin [slurp [file join $cases twin_zq_twice.txt]]} {*twice*}
fails twin_range {impedance::read_twin [slurp [file join $cases twin_zq_range.txt]]} {*out of range*}
fails twin_empty {impedance::read_twin ""} {*no pu_code*}

# values echoed by the session
near echo_value [impedance::value {{ngspice 7 -> echo zq $&v(zq)} {zq 0.8975}} zq] 0.8975 1e-12
fails echo_missing {impedance::value {{ngspice 7 -> echo zq $&v(zq)}} zq} {*0 values of zq*}
fails echo_garbled {impedance::value {{zq 0.89.75}} zq} {*not a number*}

summary
