#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lane.tcl]
set cases [file join $root tests cases]

source [file join $root tests check.tcl]

# deskew code choice

set table {}
foreach coarse {0 1 2 3} {
    lappend table [list $coarse 0] [expr {600e-12 + $coarse * 65e-12}]
    lappend table [list $coarse 63] [expr {717e-12 + $coarse * 65e-12}]
}
set pick [lane::pick_code $table 740e-12]
same pick_tap_with_margin [list [dict get $pick coarse] [dict get $pick fine]] {1 40}
set reversed {}
foreach {code delay} $table {set reversed [linsert $reversed 0 $code $delay]}
set pick [lane::pick_code $reversed 740e-12]
same pick_order_free [list [dict get $pick coarse] [dict get $pick fine]] {1 40}
set pick [lane::pick_code $table 900e-12]
same pick_late_tap [list [dict get $pick coarse] [dict get $pick fine]] {3 57}
set pick [lane::pick_code $table 500e-12]
same pick_below_range [list [dict get $pick coarse] [dict get $pick fine] [dict get $pick margin]] {0 0 -1}
set pick [lane::pick_code $table 1000e-12]
same pick_above_range [list [dict get $pick coarse] [dict get $pick fine] [dict get $pick margin]] {3 63 -1}

# vref from the pad levels

same vref_from_levels [lindex [lane::vref_code [file join $cases lane_levels] 1.8] 0] 20
fails vref_garbled {lane::vref_code [file join $cases lane_levels_bad] 1.8} "*level_low*"
fails vref_no_log {lane::vref_code [file join $cases absent] 1.8} "*cannot read*"

# sampler flip lead

near flip_lead [lane::flip_lead [file join $cases lane_flip]] 4e-12 1e-18
fails flip_missing {lane::flip_lead [file join $cases lane_flip_bad]} "*flip_fall_high*"

# netlist reading

set text ".subckt top a b VDDQ VSS\nx1 a n1 VDDQ VSS leaf_a \$ note\nx2 n1\n+ b VDDQ VSS leaf_b w=2\nxch a b 0 0 a b 0 dq_bundle extra_ps={skew}\n.ends\n"
same references [lane::references $text] {dq_bundle leaf_a leaf_b}
same definitions [lane::definitions $text] {top}
same drop_subckt [string trim [lane::drop_subckts ".subckt a x\nr1 x 0 1\n.ends\n.subckt b y\nr2 y 0 1\n.ends" {a}]] ".subckt b y\nr2 y 0 1\n.ends"

# stimuli

same code_bits [lane::bits_msb 14 5] {0 1 1 1 0}
same pwl_levels [lane::pwl 1.8 0 {1e-9 1 2e-9 0}] "pwl(0 0.0 9.80000e-10 0.0 1.02000e-09 1.8 1.98000e-09 1.8 2.02000e-09 0.0)"
fails pwl_overlap {lane::pwl 1.8 0 {1e-9 1 1.02e-9 0}} "*overlaps*"

summary
