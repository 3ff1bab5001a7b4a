#!/usr/bin/env tclsh
# usage: tclsh bench/review/legs.tcl HEADER ?PU_LEG_NETLIST PD_LEG_NETLIST?
# Resistance of pu_leg and pd_leg at an output of VDDQ/2 for every trim code,
# and the codes nearest 240 ohm.  All 64 legs sit in one operating point.

namespace eval legs {
    variable target 240.0
    variable codes 32
}

proc legs::deck {header netlists} {
    variable codes
    set lines [list "leg trim table" ".include $header"]
    foreach n $netlists {lappend lines ".include $n"}
    lappend lines "vsupply VDDQ 0 {vdd}"
    lappend lines "vground VSS 0 0"
    for {set code 0} {$code < $codes} {incr code} {
        set pg [list]
        set ng [list]
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            if {($code >> $bit) & 1} {
                lappend pg VSS
                lappend ng VDDQ
            } else {
                lappend pg VDDQ
                lappend ng VSS
            }
        }
        lappend lines "xpu$code [join $pg] VSS pu$code VDDQ VSS pu_leg"
        lappend lines "vpu$code pu$code 0 {vdd/2}"
        lappend lines "xpd$code [join $ng] VDDQ pd$code VDDQ VSS pd_leg"
        lappend lines "vpd$code pd$code 0 {vdd/2}"
    }
    lappend lines ".control" "set num_threads=1" "op"
    lappend lines "echo vout_v = \$&v(pu0)"
    for {set code 0} {$code < $codes} {incr code} {
        # a pull-up sources current into its probe, a pull-down sinks it
        lappend lines "let rpu = (v(VDDQ) - v(pu$code)) / i(vpu$code)"
        lappend lines "let rpd = v(pd$code) / (-i(vpd$code))"
        lappend lines "echo leg $code \$&rpu \$&rpd"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# parse "leg CODE PU PD" lines
# every code must appear once with finite positive values, which rejects nan and inf from a failed point
proc legs::parse {text} {
    variable codes
    set table [dict create]
    foreach line [split $text \n] {
        if {![regexp {^leg\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> code pu pd]} continue
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "legs: bad code '$code'"
        }
        foreach value [list $pu $pd] {
            if {![regexp {^[+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
                error "legs: bad resistance '$value' at code $code"
            }
        }
        if {[dict exists $table $code]} {error "legs: code $code twice"}
        dict set table $code [list $pu $pd]
    }
    if {[dict size $table] != $codes} {
        error "legs: [dict size $table] of $codes codes in the simulator output"
    }
    return $table
}

# code whose resistance is nearest the target, the lower code on a tie
proc legs::nearest {values target} {
    set best -1
    set error_best 0
    set code 0
    foreach value $values {
        set error_now [expr {abs($value - $target)}]
        if {$best < 0 || $error_now < $error_best} {
            set best $code
            set error_best $error_now
        }
        incr code
    }
    if {$best < 0} {error "legs: empty table"}
    return $best
}

# largest change between neighbouring codes, in percent of the smaller resistance
proc legs::step_max {values} {
    if {[llength $values] < 2} {error "legs: table too short for a step"}
    set worst 0.0
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        set step [expr {100.0 * abs($a - $b) / min($a, $b)}]
        if {$step > $worst} {set worst $step}
    }
    return $worst
}

# 1 when every code lowers the resistance
proc legs::monotonic {values} {
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {$b >= $a} {return 0}
    }
    return 1
}

proc legs::figures {name values} {
    variable target
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set code [legs::nearest $values $target]
    return [list \
        ${name}_code $code \
        ${name}_ohm [format %.2f [lindex $values $code]] \
        ${name}_step_max_pct [format %.3f [legs::step_max $values]] \
        ${name}_min_ohm [format %.2f $low] \
        ${name}_max_ohm [format %.2f $high] \
        ${name}_in_range [expr {$low <= $target && $target <= $high}] \
        ${name}_monotonic [legs::monotonic $values]]
}

proc legs::run {header netlists} {
    foreach f [concat [list $header] $netlists] {
        if {![file readable $f]} {error "legs: cannot read $f"}
    }
    set channel [file tempfile deck_path legs.sp]
    puts -nonewline $channel [legs::deck [file normalize $header] [lmap n $netlists {file normalize $n}]]
    close $channel
    set status [catch {exec ngspice -b $deck_path 2>@1} output]
    file delete $deck_path
    if {$status} {error "legs: ngspice failed\n$output"}
    if {![regexp {vout_v = (\S+)} $output -> vout]} {error "legs: no operating point\n$output"}
    return [list $vout [legs::parse $output]]
}

proc legs::main {argv} {
    variable codes
    if {[llength $argv] ni {1 3}} {
        puts stderr "usage: legs.tcl HEADER ?PU_LEG_NETLIST PD_LEG_NETLIST?"
        exit 2
    }
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    set header [lindex $argv 0]
    if {[llength $argv] == 3} {
        set netlists [lrange $argv 1 2]
    } else {
        set netlists [list $root/build/xschem/pu_leg.spice $root/build/xschem/pd_leg.spice]
    }
    if {[catch {legs::run $header $netlists} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result vout table
    set pu [list]
    set pd [list]
    puts [format "%4s %10s %10s" code pu_ohm pd_ohm]
    for {set code 0} {$code < $codes} {incr code} {
        lassign [dict get $table $code] r_pu r_pd
        lappend pu $r_pu
        lappend pd $r_pd
        puts [format "%4d %10.2f %10.2f" $code $r_pu $r_pd]
    }
    puts "vout_v = [format %.4f $vout]"
    foreach {name value} [concat [legs::figures pu $pu] [legs::figures pd $pd]] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    legs::main $argv
}
