#!/usr/bin/env tclsh
# usage: tclsh tb/train.tcl --tables DIR --work DIR ?--case train|zq?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb verilate.tcl]

proc usage {} {
    puts stderr "usage: tclsh tb/train.tcl --tables DIR --work DIR ?--case train|zq?"
    exit 2
}

set options [dict create --case train]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {$key ni {--tables --work --case}} usage
    dict set options $key $value
}
if {![dict exists $options --tables] || ![dict exists $options --work]} usage
set mode [dict get $options --case]
if {$mode ni {train zq}} usage
set tables [file normalize [dict get $options --tables]]
set work [file normalize [dict get $options --work]]
if {![file isdirectory $tables]} {
    puts stderr "train: no table folder $tables"
    exit 1
}

if {[catch {verilate_bench $root $work} binary]} {
    puts stderr "train: $binary"
    exit 1
}

if {[catch {exec $binary +tables=$tables +case=$mode 2>@1} output]} {
    puts stderr $output
    puts stderr "train: the training run failed"
    exit 1
}

set names {pu_code pd_code zq_status}
if {$mode eq "train"} {
    for {set k 0} {$k < 8} {incr k} {lappend names dq${k}_coarse}
    lappend names training_cycles
}
set found {}
foreach line [split $output \n] {
    if {[regexp {^([a-z0-9_]+) = } $line -> name] && $name in $names} {
        puts $line
        lappend found $name
    }
}
foreach name $names {
    if {$name ni $found} {
        puts stderr "train: the run printed no $name"
        exit 1
    }
}
