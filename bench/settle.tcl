#!/usr/bin/env tclsh
# usage: tclsh bench/settle.tcl ?--corner tt? ?--dir DIR? ?--jobs N? ?--max-step SECONDS?
# Under signoff the header, netlist and run folder come from SIGNOFF_*.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require model
package require settle
package require padlevels
package require deskew_figures

proc fail {message} {
    puts stderr "settle: $message"
    exit 1
}

# the training's settle wait: 12 core cycles of 8 ns
set wait 96e-9
set core_cycle 8e-9

# code steps, old and new fine code at coarse 1; the first is the tap
# search's first test out of reset
set steps {{27 63} {0 63} {63 0} {31 32}}
set coarse 1
set vref_code 20

# the code edge, one burst before it and one a core cycle after it up to the wait
set step_at 10e-9
set bursts [list 2e-9]
for {set k 1} {$k <= round($wait / $core_cycle)} {incr k} {
    lappend bursts [expr {$step_at + $k * $core_cycle}]
}
set wait_index [expr {[llength $bursts] - 1}]
set half_index [expr {round($wait / $core_cycle / 2)}]

# a held deck reads its code on a few bursts only, because it stays put
set held_bursts {2e-9 10e-9 18e-9 26e-9}

# power-up: VDDQ from zero with no initial condition, and one burst once the
# host's wait after the ramp has passed
set ramp 1e-6
set ready 10e-6
set powerup_burst [expr {$ramp + $ready}]

proc options {argv} {
    set jobs [expr {[info exists ::env(SETTLE_JOBS)] ? $::env(SETTLE_JOBS) : 4}]
    set step ""
    set rest {}
    foreach {key value} $argv {
        switch -- $key {
            --jobs {set jobs $value}
            --max-step {set step $value}
            default {lappend rest $key $value}
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {fail "--jobs is a count of runs"}
    if {$step ne "" && (![string is double -strict $step] || $step <= 0)} {fail "--max-step is a time step in seconds"}
    return [list $jobs $step $rest]
}

proc code_source {name bit from to step_at vdd} {
    set old [expr {(($from >> $bit) & 1) * $vdd}]
    set new [expr {(($to >> $bit) & 1) * $vdd}]
    if {$old == $new} {return "$name fine$bit 0 $old"}
    return "$name fine$bit 0 pwl(0 $old $step_at $old [format %.6g [expr {$step_at + 100e-12}]] $new)"
}

# preamp from the pad, whose driver's 40 ohm and the channel's 21.5 ohm of dc
# resistance meet the ODT; the line loaded by databuf as in rx_dq
proc circuit {title header library vdd odt supply codes burst_times {dense 0}} {
    set lines [list $title ".include $header" ".include $library" "vddq VDDQ 0 $supply" "vpd pd 0 0" \
        "xbias pd ib_pre ib_pre_dqs ib_line ib_line_dqs VDDQ 0 bias_gen" \
        "xdiode1 ib_pre_dqs ib_pre_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5" \
        "xdiode2 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5" \
        [settle::burst_source vdata data VDDQ $vdd $burst_times 60e-12 $dense] \
        "rdata data pad 61.5" \
        "xpad pad core VDDQ 0 esd_pad" \
        "xodt VDDQ [model::tie $odt 5 VDDQ] core VDDQ 0 odt" \
        "xvref [model::tie $::vref_code 5 VDDQ] vref VDDQ 0 vref_dac" \
        "xsec core gate VDDQ 0 esd_sec" \
        "xpre gate vref ib_pre dp dn VDDQ 0 preamp"]
    lappend lines {*}$codes
    lappend lines \
        "xline dp dn fine5 fine4 fine3 fine2 fine1 fine0 [model::tie $::coarse 2 VDDQ] ib_line outp outn VDDQ 0 deskew_line" \
        "xbuf outp outn yp yn VDDQ 0 data_buf_pair"
    return $lines
}

proc held_codes {fine} {
    return [lmap bit {5 4 3 2 1 0} {expr {($fine >> $bit) & 1 ? "vfine$bit fine$bit VDDQ 0" : "vfine$bit fine$bit 0 0"}}]
}

proc transient {name stop maximum burst_times probe_at start} {
    set lines [list ".option method=trap chgtol=1e-12 klu" ".control" "tran 1p $stop 0 $maximum $start"]
    lappend lines {*}[settle::measure_lines $burst_times {dp dn} {outp outn}]
    lappend lines "let swing=-1" "meas tran swing find v(xline.vswing) at=$probe_at" "echo swing \$&swing"
    lappend lines "echo ${name}_deck_done" ".endc" ".end"
    return $lines
}

proc ps {seconds} {format %.2f [expr {$seconds * 1e12}]}

proc read_swing {log} {
    if {![regexp -line {^swing (\S+)\s*$} $log -> value] || ![string is double -strict $value] || $value <= 0} {
        error "no swing line voltage in the log"
    }
    return $value
}

proc main {argv} {
    global root steps step_at bursts held_bursts wait_index half_index ramp ready powerup_burst coarse
    lassign [options $argv] jobs maximum rest
    if {[catch {model::bench_inputs settle $rest} inputs]} {fail $inputs}
    dict with inputs {}
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        set corner $::env(SIGNOFF_CORNER)
    } elseif {[dict exists $rest --corner]} {
        set corner [dict get $rest --corner]
    } else {
        fail "no corner (SIGNOFF_CORNER or --corner)"
    }

    # ODT at the pull-up code that ZQ calibration settles on
    model::spit [file join $dir legs.sp] [string map [list ".endc" "echo legs_deck_done\n.endc"] \
        [legs::deck $header [list $netlist]]]
    if {[catch {padlevels::trim_codes [legs::parse [model::ngspice $dir legs 0]]} codes]} {fail "leg table: $codes"}
    set odt [dict get $codes odt]

    set library [file join $dir library.spice]
    model::spit $library [join [list ".include $netlist" \
        ".include [file join $root spice deskew_line.sp]" ".include [file join $root spice odt.sp]" \
        ".include [file join $root spice data_buf_pair.sp]"] \n]\n

    # a 20 ps step reads the line's delay about 5 ps (0.7 %) longer at tt
    # than a 5 ps step, which scales the errors and the fine step alike; the
    # faster corner's edges want the finer step
    if {$maximum eq ""} {set maximum [expr {[string match ff* $corner] ? 16e-12 : 20e-12}]}
    set stop [format %.6g [expr {[lindex $bursts end] + 3.5e-9}]]
    set held_stop [format %.6g [expr {[lindex $held_bursts end] + 3.5e-9}]]
    set supply "{vdd}"

    # held decks at every new code and the fine ends, then the steps
    set held_at [lsort -integer -unique [concat 0 63 [lmap step $steps {lindex $step 1}]]]
    set decks {}
    foreach fine $held_at {
        set name held_$fine
        set lines [circuit "deskew line held at fine $fine" $header $library $vdd $odt $supply [held_codes $fine] $held_bursts]
        model::spit [file join $dir $name.sp] [join [concat $lines [transient $name $held_stop $maximum $held_bursts [lindex $held_bursts end] ""]] \n]\n
        lappend decks $name
    }
    foreach step $steps {
        lassign $step from to
        set name step_${from}_$to
        set codes [lmap bit {5 4 3 2 1 0} {code_source vfine$bit $bit $from $to $step_at $vdd}]
        set lines [circuit "deskew line stepped from fine $from to $to" $header $library $vdd $odt $supply $codes $bursts]
        model::spit [file join $dir $name.sp] [join [concat $lines [transient $name $stop $maximum $bursts [lindex $bursts end] ""]] \n]\n
        lappend decks $name
    }

    # power-up at fine 63 from zero, and its held deck at the same burst; the
    # long idle before the burst takes 10 ns steps, and points of the data
    # source every 20 ps bound the step in the burst's window, which keeps the
    # two decks' edges within 0.01 ps of each other where 1 ns steps alone
    # left them 60 ps apart
    set idle_step 10e-9
    set dense 20e-12
    set pu_stop [format %.6g [expr {$powerup_burst + 3.5e-9}]]
    set ramp_supply "pwl(0 0 $ramp {vdd})"
    set lines [circuit "deskew line powered up at fine 63" $header $library $vdd $odt $ramp_supply [held_codes 63] [list $powerup_burst] $dense]
    model::spit [file join $dir powerup.sp] [join [concat $lines [transient powerup $pu_stop $idle_step [list $powerup_burst] $powerup_burst uic]] \n]\n
    set lines [circuit "deskew line held at fine 63 for the power-up burst" $header $library $vdd $odt $supply [held_codes 63] [list $powerup_burst] $dense]
    model::spit [file join $dir powerup_held.sp] [join [concat $lines [transient powerup_held $pu_stop $idle_step [list $powerup_burst] $powerup_burst ""]] \n]\n
    lappend decks powerup_held powerup

    # decks side by side, at most jobs at once
    set logs [dict create]
    set queue $decks
    if {[catch {
        while {[llength $queue]} {
            set started {}
            foreach name [lrange $queue 0 [expr {$jobs - 1}]] {lappend started [model::start_ngspice $dir $name 0]}
            set queue [lrange $queue $jobs end]
            foreach job $started {
                set name [lindex $job 1]
                set log [model::finish_ngspice $dir $job]
                set fault [deskew::log_fault $log]
                if {$fault ne ""} {error "$name: $fault"}
                dict set logs $name $log
            }
        }
    } message]} {fail $message}

    if {[catch {
        set held [dict create]
        foreach fine $held_at {
            dict set held $fine [settle::parse_edges [dict get $logs held_$fine] $held_bursts]
        }
        set step_ps [settle::fine_step [dict get $held 63] [dict get $held 0]]
        foreach fine $held_at {
            set moved [settle::drift [dict get $held $fine]]
            if {$moved > 0.25 * $step_ps} {error "the held deck at fine $fine moves by [format %.3f [expr {$moved * 1e12}]] ps over its bursts"}
        }
        set at_wait {}
        set at_half {}
        set trace {}
        foreach step $steps {
            lassign $step from to
            set name step_${from}_$to
            set errors [settle::errors [settle::parse_edges [dict get $logs $name] $bursts] [dict get $held $to]]
            settle::check_start [dict get $errors 0] $from $to
            lappend at_wait [list ${from}_$to [dict get $errors $wait_index]]
            lappend at_half [list ${from}_$to [dict get $errors $half_index]]
            lappend trace $name $errors
        }
        lassign [settle::worst $at_wait] - worst_error
        lassign [settle::worst $at_half] - half_error
        set pu_errors [settle::errors [settle::parse_edges [dict get $logs powerup] [list $powerup_burst]] \
            [settle::parse_edges [dict get $logs powerup_held] [list $powerup_burst]]]
        set pu_error [dict get $pu_errors 0]
        set pu_swing [expr {[read_swing [dict get $logs powerup]] - [read_swing [dict get $logs powerup_held]]}]
    } message]} {fail $message}

    # error of every burst against time from the code edge, for the plot
    set fh [open [file join $dir settle_trace.txt] w]
    puts $fh "# ns after the code edge, then the delay error in ps of each step: [join [lmap step $steps {join $step ->}] {, }]"
    for {set index 0} {$index < [llength $bursts]} {incr index} {
        set row [list [format %.1f [expr {([lindex $bursts $index] - $step_at) * 1e9}]]]
        foreach {name errors} $trace {lappend row [format %.3f [expr {[dict get $errors $index] * 1e12}]]}
        puts $fh [join $row " "]
    }
    close $fh

    puts "settle bench at $corner"
    puts "odt_code = $odt"
    puts "coarse_code = $coarse"
    puts "fine_step_ps = [format %.3f [expr {$step_ps * 1e12}]]"
    puts "settle_wait_ns = [format %.0f [expr {$::wait * 1e9}]]"
    foreach pair $at_wait {
        lassign $pair label error
        puts "settle_error_${label}_ps = [ps $error]"
    }
    puts "settle_error_max_ps = [ps [expr {abs($worst_error)}]]"
    puts "settle_error_max_steps = [format %.3f [expr {abs($worst_error) / $step_ps}]]"
    puts "settle_error_half_wait_max_steps = [format %.3f [expr {abs($half_error) / $step_ps}]]"
    puts "powerup_ramp_us = [format %.1f [expr {$ramp * 1e6}]]"
    puts "powerup_wait_us = [format %.1f [expr {$ready * 1e6}]]"
    puts "powerup_error_ps = [ps $pu_error]"
    puts "powerup_error_steps = [format %.3f [expr {abs($pu_error) / $step_ps}]]"
    puts "powerup_swing_error_mv = [format %.2f [expr {$pu_swing * 1e3}]]"

    # cost of every deck, with the bits that the bursts carry
    set cpu 0.0
    set kb 0
    set iterations 0
    foreach name $decks {
        set usage [dict get $model::decks $name]
        set cpu [expr {$cpu + [dict get $usage cpu]}]
        set kb [expr {max($kb, [dict get $usage kb])}]
        incr iterations [dict get $usage iterations]
    }
    set bits [expr {([llength $steps] * [llength $bursts] + [llength $held_at] * [llength $held_bursts] + 2) * $settle::edges_per_burst}]
    puts "bits_simulated = $bits"
    puts "iterations = $iterations"
    puts "iterations_per_bit = [format %.1f [expr {double($iterations) / $bits}]]"
    puts "cpu_s = [format %.1f $cpu]"
    puts "peak_memory_mb = [format %.0f [expr {$kb / 1024.0}]]"
}

if {[file normalize [pwd]] ne $root} {
    puts stderr "settle: run from the project root"
    exit 2
}
main $argv
