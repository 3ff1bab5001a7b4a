#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/bench/review/legs.tcl

set failures 0
set passes 0

proc check {name got want} {
    if {$got ne $want} {
        puts "FAIL $name: got '$got', want '$want'"
        incr ::failures
    } else {
        puts "ok   $name"
        incr ::passes
    }
}

proc check_near {name got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        puts "FAIL $name: got $got, want $want"
        incr ::failures
    } else {
        puts "ok   $name"
        incr ::passes
    }
}

proc check_error {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $name: no error"
        incr ::failures
    } elseif {![string match $pattern $message]} {
        puts "FAIL $name: wrong error '$message'"
        incr ::failures
    } else {
        puts "ok   $name"
        incr ::passes
    }
}

# nearest code, unequal neighbours in both orders
check nearest_down [legs::nearest {300 260 245 236 220} 240] 3
check nearest_up [legs::nearest {220 236 245 260 300} 240] 1
check nearest_tie [legs::nearest {250 230} 240] 0
check nearest_end [legs::nearest {300 290 280} 240] 2

# conductance steps of 2% from code 0, the largest at code 0
set table [list]
for {set code 0} {$code < 32} {incr code} {lappend table [expr {300.0 / (1 + 0.02 * $code)}]}
check_near step_uniform [legs::step_max $table] 2.0 0.001
check_near step_reversed [legs::step_max [lreverse $table]] 2.0 0.001
check_near step_jump [legs::step_max {100 99 94 93}] [expr {500.0 / 94}] 1e-9
check_near step_jump_reversed [legs::step_max {93 94 99 100}] [expr {500.0 / 94}] 1e-9
check monotonic_yes [legs::monotonic $table] 1
check monotonic_reversal [legs::monotonic {300 280 285 250}] 0
check monotonic_flat [legs::monotonic {300 280 280 250}] 0

# figures of a table
set figures [legs::figures pu $table]
check figure_code [dict get $figures pu_code] 13
check figure_in_range [dict get $figures pu_in_range] 1
check figure_out_of_range [dict get [legs::figures pd {300 290 280}] pd_in_range] 0
check figure_min [dict get $figures pu_min_ohm] [format %.2f [lindex $table end]]

# gate ties of one code in the deck
set deck [legs::deck hdr.spice {pu.spice pd.spice}]
check deck_pu5 [regexp -line {^xpu5 VDDQ VDDQ VSS VDDQ VSS VSS pu5 VDDQ VSS pu_leg$} $deck] 1
check deck_pd5 [regexp -line {^xpd5 VSS VSS VDDQ VSS VDDQ VDDQ pd5 VDDQ VSS pd_leg$} $deck] 1
check deck_pd31 [regexp -line {^xpd31 VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ pd31 VDDQ VSS pd_leg$} $deck] 1

# simulator output
set output ""
for {set code 0} {$code < 32} {incr code} {append output "leg $code [expr {300 - $code}] [expr {280 - $code}]\n"}
check parse_good [lindex [dict get [legs::parse $output] 7] 1] 273
check_error parse_missing {legs::parse [join [lrange [split $output \n] 1 end] \n]} "*31 of 32 codes*"
check_error parse_garbled {legs::parse [string map {"leg 5 295" "leg 5 nan"} $output]} "*bad resistance*"
check_error parse_text {legs::parse [string map {"leg 5 295" "leg 5 abc"} $output]} "*bad resistance*"
check_error parse_negative {legs::parse [string map {"leg 5 295" "leg 5 -295"} $output]} "*bad resistance*"
check_error parse_twice {legs::parse "$output\nleg 3 1 1\n"} "*twice*"
check_error parse_code {legs::parse "$output\nleg 32 1 1\n"} "*bad code*"
check_error parse_empty {legs::parse ""} "*0 of 32*"
check_error nearest_empty {legs::nearest {} 240} "*empty*"
check_error run_no_header {legs::run $root/build/hdr/nokit.spice {}} "*cannot read*"

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
