#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require measure
set cases [file join $root tests cases]

source [file join $root tests check.tcl]

# prbs7

set sequence [measure prbs7 0x7f 254]
same prbs7_period [lrange $sequence 127 end] [lrange $sequence 0 126]
set shorter 0
foreach period {1 7 63} {
    if {[lrange $sequence $period [expr {$period + 126}]] eq [lrange $sequence 0 126]} {incr shorter}
}
same prbs7_no_shorter_period $shorter 0
same prbs7_ones [tcl::mathop::+ {*}[lrange $sequence 0 126]] 64
set recurrence 0
for {set n 7} {$n < 254} {incr n} {
    if {[lindex $sequence $n] != ([lindex $sequence [expr {$n - 6}]] ^ [lindex $sequence [expr {$n - 7}]])} {
        incr recurrence
    }
}
same prbs7_taps_7_6 $recurrence 0
same prbs7_first_bits [lrange $sequence 0 9] {0 0 0 0 0 0 1 0 0 0}
set longest 0
set run 0
foreach bit [concat [lrange $sequence 0 126] [lrange $sequence 0 126]] {
    if {$bit} {incr run; set longest [expr {max($longest, $run)}]} else {set run 0}
}
same prbs7_longest_ones $longest 7
report prbs7_seeds_differ [expr {[measure prbs7 0x7f 32] ne [measure prbs7 0x35 32]}] "two seeds gave the same bits"
fails prbs7_zero_seed {measure prbs7 0 8} "*seed*"

# words

same words_bit0_first [measure bits_to_words {1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1}] {1 130}
same words_round_trip [measure words_to_bits [measure bits_to_words [lrange $sequence 0 63]]] [lrange $sequence 0 63]
fails words_partial {measure bits_to_words {1 0 1}} "*whole number*"
fails words_range {measure words_to_bits {256}} "*8-bit*"

# wrdata

set table [measure read_wrdata [file join $cases wrdata_ramp.txt]]
same wrdata_names [dict keys $table] {time v(a) i(vdd)}
near wrdata_value [lindex [measure column $table v(a)] 2] 1.8 1e-12
fails wrdata_missing_column {measure column $table v(b)} "*no vector*"
fails wrdata_empty {measure read_wrdata [file join $cases wrdata_empty.txt]} "*too few*"
fails wrdata_text {measure read_wrdata [file join $cases wrdata_text.txt]} "*not a number*"
fails wrdata_nan {measure read_wrdata [file join $cases wrdata_nan.txt]} "*not a number*"
fails wrdata_short_row {measure read_wrdata [file join $cases wrdata_short_row.txt]} "*fields*"
fails wrdata_no_header {measure read_wrdata [file join $cases wrdata_no_header.txt]} "*header*"
fails wrdata_no_file {measure read_wrdata [file join $cases absent.txt]} "*cannot read*"

# crossings

set times [measure column $table time]
set values [measure column $table v(a)]
set rises [measure crossings $times $values 0.9 rise]
set falls [measure crossings $times $values 0.9 fall]
near crossing_rise [lindex $rises 0] 1.5e-9 1e-15
near crossing_fall [lindex $falls 0] 3.5e-9 1e-15
same crossing_counts [list [llength $rises] [llength $falls]] {1 1}
near crossing_low_level [lindex [measure crossings $times $values 0.45 rise] 0] 1.25e-9 1e-15
same crossing_both [llength [measure crossings $times $values 0.9]] 2
near sample_mid [lindex [measure sample $times $values {1.25e-9}] 0] 0.45 1e-12
fails sample_outside {measure sample $times $values {6e-9}} "*outside*"

# bit period

set edges {}
foreach n {0 1 3 4 7 9 10 14 20} {
    lappend edges [expr {1e-9 + $n * 499.5e-12 + (($n % 3) - 1) * 2e-12}]
}
near period_slope [measure bit_period $edges 550e-12] 499.5e-12 0.2e-12
near period_hint_low [measure bit_period $edges 450e-12] 499.5e-12 0.2e-12
fails period_hint_double {measure bit_period $edges 1e-9} "*off the bit grid*"
fails period_too_few {measure bit_period {1e-9 2e-9} 5e-10} "*need 3*"

# alignment

set sent [concat {1 0 1 0 1 0 1 0} [measure prbs7 0x7f 160]]
set received [concat {1 1 1 1 1 1 1 1 1 1 1 1 1} $sent]
lset received 40 [expr {1 - [lindex $received 40]}]
lset received 90 [expr {1 - [lindex $received 90]}]
lset received 5 0
set result [measure align $sent $received 8 -40 40 127]
same align_offset [dict get $result offset] -13
same align_errors [dict get $result errors] 2
same align_checked [dict get $result checked] 160
set late [measure align $sent [lrange $sent 21 end] 8 -40 40 127]
same align_offset_late [dict get $late offset] 21
same align_late_clean [list [dict get $late errors] [dict get $late checked]] {0 147}
fails align_short {measure align $sent [lrange $received 0 100] 8 -40 40 127} "*compares 127*"

# eye height

set ui 500e-12
set bits {0 1 0 1 1 0 0 1 0 1 1 1 0 0}
set dips {3 1.55 6 1.0}
set wave_times {}
set wave_values {}
set edge 100e-12
for {set k 0} {$k < [llength $bits]} {incr k} {
    set high [expr {[dict exists $dips $k] ? [dict get $dips $k] : 1.8}]
    set low 0.72
    set level [expr {[lindex $bits $k] ? $high : $low}]
    if {[dict exists $dips $k] && ![lindex $bits $k]} {set level [dict get $dips $k]}
    set start [expr {$k * $ui + 1e-9}]
    lappend wave_times [expr {$start + $edge}] [expr {$start + $ui}]
    lappend wave_values $level $level
}
set wave_times [concat 0 $wave_times]
set wave_values [concat 0.72 $wave_values]
set eye [measure eye_height $wave_times $wave_values 0 $ui $bits [lrange [lsearch -all $bits *] 1 end-1] 0 2e-9 1e-12]
near eye_height [dict get $eye height] 0.55 1e-9
report eye_delay [expr {[dict get $eye delay] > 1.1e-9 && [dict get $eye delay] < 1.5e-9}] "delay [dict get $eye delay]"
set flipped [lmap b $bits {expr {1 - $b}}]
set closed [measure eye_height $wave_times $wave_values 0 $ui $flipped [lrange [lsearch -all $bits *] 1 end-1] 1.2e-9 1.4e-9 1e-12]
report eye_inverted_closed [expr {[dict get $closed height] < 0}] "height [dict get $closed height]"
fails eye_one_level {measure eye_height $wave_times $wave_values 0 $ui {1 1 1} {0 1 2} 0 1e-9 1e-12} "*one level*"

# eye width

set ui 500e-12
set crossings [list [expr {1e-9 - 10e-12}] [expr {1.5e-9 + 12e-12}] [expr {3e-9 + 4e-12}] [expr {4.5e-9 - 3e-12}]]
near eye_width_spread [measure eye_width $crossings $ui] 478e-12 1e-15
near eye_width_order [measure eye_width [lreverse $crossings] $ui] 478e-12 1e-15
near eye_width_shifted [measure eye_width [lmap c $crossings {expr {$c + 230e-12}}] $ui] 478e-12 1e-15
near eye_width_wrapped [measure eye_width [lmap c $crossings {expr {$c + 250e-12}}] $ui] 478e-12 1e-15
set closed [measure eye_width [concat $crossings 2.25e-9] $ui]
report eye_width_centre_crossing [expr {$closed < 250e-12}] "width $closed with a crossing mid-bit"
fails eye_width_one {measure eye_width {1e-9} $ui} "*need 2*"

# word clock rate

set edges {}
for {set k 0} {$k < 18} {incr k} {lappend edges [expr {5e-9 + $k * 4e-9 + ($k in {4 13} ? 3e-12 : 0)}]}
near word_rate_known [measure word_rate $edges 8] 2.0 1e-9
set slow {}
for {set k 0} {$k < 18} {incr k} {lappend slow [expr {5e-9 + $k * 4.0008e-9}]}
near word_rate_slow [measure word_rate $slow 8] 1.9996 1e-5
near word_rate_sixteen [measure word_rate $edges 16] 4.0 2e-9
set slipped [lreplace $edges 9 9 [expr {[lindex $edges 9] + 500e-12}]]
fails word_rate_slipped {measure word_rate $slipped 8} "*not its period*"
fails word_rate_missing {measure word_rate [lreplace $edges 9 9] 8} "*not its period*"
fails word_rate_extra {measure word_rate [lsort -real [concat $edges 20.5e-9]] 8} "*not its period*"
fails word_rate_few {measure word_rate {1e-9 5e-9} 8} "*need 3*"

# energy

near integral_window [measure integrate $times $values 1e-9 3e-9] 2.7e-9 1e-18
near integral_partial [measure integrate $times $values 1.5e-9 2e-9] 0.675e-9 1e-18
near energy_supply [measure energy 1.8 $times [measure column $table i(vdd)] 0 5e-9] 90e-12 1e-18
near energy_sign [measure energy 1.8 $times [lmap i [measure column $table i(vdd)] {expr {-$i}}] 0 5e-9] -90e-12 1e-18
fails integral_empty {measure integrate $times $values 3e-9 1e-9} "*empty*"

# capture window

set edges {4e-9 8e-9}
same window_clear [measure window_violations $edges {2e-9 6e-9} 300e-12 200e-12] {}
same window_setup [llength [measure window_violations $edges {3.8e-9} 300e-12 200e-12]] 1
same window_hold [llength [measure window_violations $edges {8.1e-9} 300e-12 200e-12]] 1
same window_hold_outside [measure window_violations $edges {8.25e-9 3.65e-9} 300e-12 200e-12] {}

# worst of two runs

same smaller_first [measure smaller 131 140] 131
same smaller_second [measure smaller 140 131] 131
fails smaller_text {measure smaller 140 {}} "*not a number*"

summary
