#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 test
source [file join $root bench review tie_code.tcl]
source [file join $root tests check.tcl]

# a line of 500 ps at code 0, 2 ps a fine code and 100 ps a tap, ends only
proc table_text {base} {
    set lines [list "code delay_ps"]
    for {set tap 0} {$tap < 4} {incr tap} {
        lappend lines "[expr {64 * $tap}] [expr {$base + 100 * $tap}]"
        lappend lines "[expr {64 * $tap + 63}] [expr {$base + 100 * $tap + 126}]"
    }
    return [join $lines \n]
}

lassign [tie::read_table [table_text 500]] table measured
same measured_codes $measured 8
near interpolated [dict get $table 10] 520 1e-9
near tap_end [dict get $table 127] 726 1e-9

# middle 713 ps; a mean offset of -25 ps puts the tie at 688 ps, code 64 + 44
set corners [list [list tt -20 $table] [list ss -30 $table]]
lassign [tie::choose $corners] code mean
near mean_offset $mean -25 1e-9
same tie_code $code 108
set r [tie::reach $table 108 -20]
near early_reach [dict get $r early] 188 1e-9
near late_reach [dict get $r late] 238 1e-9
near early_need [dict get $r early_need] 40 1e-9
near late_need [dict get $r late_need] 80 1e-9

# a positive offset moves the tie later, whichever corner comes first
lassign [tie::choose [list [list ss 30 $table] [list tt 20 $table]]] late_code
same tie_code_positive $late_code 147
lassign [tie::choose [list [list tt 20 $table] [list ss 30 $table]]] late_code
same tie_code_order $late_code 147

# equal misses in taps 1 and 2 (fine 51 or 52, and 21 or 22): fine 22 lies nearer mid range
set twins [dict create]
for {set code 0} {$code < 256} {incr code} {
    dict set twins $code [expr {500 + 60 * ($code / 64) + 2 * ($code % 64)}]
}
lassign [tie::choose [list [list tt 10 $twins]]] twin
same tie_code_twin $twin 150

# bad inputs
fails offset_missing {tie::read_offset "data_path_ps = 1"} "*one path_offset_ps*"
fails offset_twice {tie::read_offset "path_offset_ps = 1\npath_offset_ps = 2"} "*one path_offset_ps*"
fails offset_garbled {tie::read_offset "path_offset_ps = none"} "*is 'none'*"
fails table_garbled {tie::read_table "code delay_ps\n0 x"} "*garbled*"
fails table_no_end {tie::read_table "0 500\n63 626"} "*tap 1 lacks*"
fails no_corners {tie::choose {}} "*no corners*"

summary
