#!/usr/bin/env tclsh
# usage: tclsh bench/logic.tcl (from the project root; works in $SIGNOFF_DIR or build/logic)
set root [pwd]
source [file join $root tb verilate.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# signoff hands every command bench a corner header and a netlist. The logic
# has no cell in them, so both are read to confirm that they exist and nothing
# else is taken from them.
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} continue
    if {![file readable $env($name)]} {fail "cannot read $name ($env($name))"}
    set fd [open $env($name) r]
    set size [string length [read $fd]]
    close $fd
    puts "note: $name read ($size characters), not used: the logic bench simulates no analog cell"
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work
set work [file normalize $work]

proc slurp {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

set cpu 0.0
set memory 0

# CPU seconds and peak memory of every tool run, from /usr/bin/time
set usage [file join $work usage.txt]
set timer [list /usr/bin/time -f "%U %S %M" -o $usage]

proc account {what} {
    global cpu memory usage
    set text [lindex [split [string trim [slurp $usage]] \n] end]
    if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9]+)$} $text -> user system peak]} {
        fail "cannot read the usage of $what: $text"
    }
    set cpu [expr {$cpu + $user + $system}]
    set memory [expr {max($memory, $peak)}]
}

proc timed {log args} {
    global timer
    set code [catch {exec {*}$timer {*}$args >& $log}]
    account [lindex $args 0]
    return $code
}

set failures 0
set bit_times 0
set sources [lsort [glob -directory [file join $root rtl] *.sv]]

# lint
set log [file join $work lint.log]
if {[timed $log verilator --lint-only -Wall --top-module runslew_byte {*}$sources]} {
    puts "case lint: FAIL, see $log"
    incr failures
} else {
    puts "case lint: clean"
}

# verilator bench
if {[catch {verilate_bench $root $work $timer} binary]} {fail $binary}
account verilator

set tt [file join $root tests cases twin_tt]
set ss [file join $root tests cases twin_ss]
set ff [file join $root tests cases twin_ff]
set cases [list \
    train_tt     $tt normal       {} \
    train_ss     $ss normal       {+strobe_lag=5} \
    train_ff     $ff normal       {+strobe_lag=11} \
    zq_range     $tt zq_range     {} \
    zq_sweep     $ff zq_sweep     {} \
    zq_mute      $tt zq_mute      {+mute} \
    skew_range   $tt skew_range   {+skew2=200 +skew5=-200} \
    glitch_add   $tt glitch_add   {+glitch_add +strobe_lag=3} \
    glitch_drop  $tt glitch_drop  {+glitch_drop +strobe_lag=3} \
    edge_realign $tt edge_realign {+strobe_lag=7 +skew0=60 +skew1=58 +skew2=56 +skew3=54 +skew4=52 +skew5=50 +skew6=-60 +skew7=-58} \
    zq_offset_tt $tt zq_offset    {+cmp_offset=25} \
    zq_offset_ss $ss zq_offset    {+cmp_offset=-25} \
]

foreach {name tables mode extra} $cases {
    set log [file join $work $name.log]
    set code [timed $log $binary +tables=$tables +case=$mode {*}$extra]
    set text [slurp $log]
    if {$code} {
        puts [join [lrange [split $text \n] end-20 end] \n]
        fail "case $name: the simulation failed, see $log"
    }
    if {![regexp -line {^case_failures = ([0-9]+)$} $text -> counted]} {fail "case $name printed no case_failures"}
    if {![regexp -line {^bit_times = ([0-9]+)$} $text -> bits]} {fail "case $name printed no bit_times"}
    set checks [regexp -all -line {^check } $text]
    set failed [regexp -all -line {^check .*: FAIL} $text]
    if {$checks == 0 || $failed != $counted} {fail "case $name: $checks checks, $failed failed, $counted counted"}
    foreach line [split $text \n] {
        if {[string match {check *: FAIL*} $line]} {puts "  $name $line"}
    }
    puts "case $name: $checks checks, $failed failed"
    incr failures $failed
    incr bit_times $bits
    if {$name eq "train_tt"} {
        regexp -line {^training_cycles = ([0-9]+)} $text -> training_cycles
    }
}

# icarus reset test
set vvp [file join $work reset.vvp]
set log [file join $work reset_build.log]
if {[timed $log iverilog -g2012 -o $vvp [file join $root tb reset_tb.sv] {*}$sources]} {
    puts [slurp $log]
    fail "iverilog build failed"
}
set log [file join $work reset.log]
if {[timed $log vvp -n $vvp]} {fail "the reset test failed, see $log"}
if {![regexp -line {^reset_unknown_outputs = ([0-9]+)$} [slurp $log] -> unknown]} {
    fail "the reset test printed no reset_unknown_outputs"
}

puts "training_cycles = $training_cycles"
puts "failures = $failures"
puts "reset_unknown_outputs = $unknown"
puts "bit_times = $bit_times"
puts [format "cpu_seconds = %.1f" $cpu]
puts [format "peak_memory_mb = %.0f" [expr {$memory / 1024.0}]]
