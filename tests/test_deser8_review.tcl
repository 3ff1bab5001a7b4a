#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench review deser8.tcl]
source [file join $root tests check.tcl]

# 0 to 1 in 20 ps, half way at the given time
proc ramp {t centre} {
    return [expr {min(1.0, max(0.0, ($t - $centre) / 20e-12 + 0.5))}]
}

# A table with ck250 rising at 1, 5 and 9 ns and each device's q[k] taking
# word bit k a given delay after each rise.
proc table {words delays {missing {}} {stuck {}}} {
    set vdd 1.8
    set times {}
    for {set t 0} {$t <= 12e-9} {set t [expr {$t + 5e-12}]} {lappend times $t}
    set edges {1e-9 5e-9 9e-9}
    set table [dict create time $times]
    set clock {}
    foreach t $times {
        set level 0.0
        foreach edge $edges {
            set level [expr {$level + [ramp $t $edge] - [ramp $t [expr {$edge + 2e-9}]]}]
        }
        lappend clock [expr {$level * $vdd}]
    }
    dict set table v(ck250) $clock
    foreach dut {flat level} {
        set delay [dict get $delays $dut]
        for {set k 0} {$k < 8} {incr k} {
            if {"${dut}_q$k" eq $missing} continue
            set values {}
            foreach t $times {
                set level 0.0
                set previous 0
                foreach edge $edges word $words {
                    set bit [lindex $word $k]
                    set level [expr {$level + ($bit - $previous) * [ramp $t [expr {$edge + $delay}]]}]
                    set previous $bit
                }
                lappend values [expr {"${dut}_q$k" eq $stuck ? 0.9 : $level * $vdd}]
            }
            dict set table v(${dut}_q$k) $values
        }
    }
    return $table
}

set words {{1 0 1 1 0 0 1 0} {0 0 1 0 1 1 1 0} {1 1 0 0 0 1 0 1}}
set same_delay [dict create flat 100e-12 level 102e-12]

# words and delays of a known table

set flat [review::words [table $words $same_delay] 1.8 flat 3]
same words_read [dict get $flat words] $words
near delay_largest [review::largest_delay [dict get $flat delays]] 100e-12 0.1e-12
set level [review::words [table $words $same_delay] 1.8 level 3]
near difference_known [review::delay_difference [dict get $flat delays] [dict get $level delays]] 2e-12 0.1e-12
near difference_swapped [review::delay_difference [dict get $level delays] [dict get $flat delays]] 2e-12 0.1e-12
same transitions_counted [llength [dict get $flat delays]] 14

# the worst of unequal differences in both orders

set first {{0 1e-9 100e-12} {1 1e-9 100e-12}}
set second {{0 1e-9 101e-12} {1 1e-9 103e-12}}
near worst_last [review::delay_difference $first $second] 3e-12 1e-15
near worst_first [review::delay_difference [lreverse $first] [lreverse $second]] 3e-12 1e-15
fails edge_in_one_only {review::delay_difference {{0 1e-9 1e-10}} {{0 5e-9 1e-10}}} "*in one device only*"
fails transition_missing {review::delay_difference $first [lrange $second 0 0]} "*transitions*"

# a wrong or broken table must fail

fails q_missing {review::words [table $words $same_delay level_q3] 1.8 level 3} "*no vector*"
fails q_undecided {review::words [table $words $same_delay {} flat_q5] 1.8 flat 3} "*q\\\[5\\\]*"
fails rises_short {review::words [table $words $same_delay] 1.8 flat 4} "*3 ck250 rises*"
fails no_transition {review::largest_delay {}} "*no q transition*"

# the oldest bit of a word goes to q[0]

set bits [measure prbs7 0x7f 24]
same expected_first [lindex [review::expected 2] 0] [lrange $bits 8 15]
same expected_second [lindex [review::expected 2] 1] [lrange $bits 16 23]

# transistors through subcircuit levels

set text ".subckt leaf a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n+ nf=1\nXM2 a b 1 1 sky130_fd_pr__pfet_01v8 W=1 L=0.15\n.ends\n.subckt top a b\nx1 a b leaf \$ one\nx2 b a leaf\nXM3 a a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n"
same transistors_nested [review::transistors $text top] 5
fails transistors_unknown {review::transistors ".subckt top a\nx1 a nowhere\n.ends\n" top} "*no subcircuit nowhere*"

summary
