#!/usr/bin/env tclsh
# usage: tclsh bench/delay.tcl ?-corner tt|ss|ff? ?-dir DIR? ?-sweep all|ends|CODES? ?-pattern all|ends|none?
#     ?-taps TAPS? ?-step SECONDS? ?-jobs N? ?-sample-sweep ends|all?
# A list of fine codes as -sweep runs those codes at every tap, and -taps a
# shorter list of taps, for design work. -jobs (or DELAY_JOBS) caps the
# ngspice runs at once.
# Under signoff the header, netlist, folder and corner come from SIGNOFF_*.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require edges
package require deskew_figures

proc fail {message} {
    puts stderr "delay: $message"
    exit 1
}

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc spit {path text} {
    set fh [open $path w]
    puts $fh $text
    close $fh
}

set jobs [expr {[info exists ::env(DELAY_JOBS)] ? $::env(DELAY_JOBS) : 4}]
set options [dict create -corner "" -dir "" -sweep all -pattern all -taps {0 1 2 3} -step "" -jobs $jobs -sample-sweep ends]
foreach {key value} $argv {
    if {![dict exists $options $key] || $value eq ""} {fail "unknown option or missing value: $key"}
    dict set options $key $value
}

# a mismatch sample runs the edge sweep alone, and by default only at the
# tap ends, because every code of every tap costs about 35 CPU-minutes a sample
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
if {[dict get $options -sample-sweep] ni {ends all}} {fail "-sample-sweep is ends or all"}
set sweep [dict get $options -sweep]
if {$sample && [dict get $options -sample-sweep] eq "ends"} {set sweep ends}
if {$sweep eq "all"} {
    set fines [lsearch -all [lrepeat 64 x] x]
} elseif {$sweep eq "ends"} {
    set fines {0 63}
} else {
    foreach fine $sweep {
        if {![string is integer -strict $fine] || $fine < 0 || $fine > 63} {fail "fine codes run from 0 to 63: $sweep"}
    }
    set fines [lsort -integer -unique $sweep]
    if {[lindex $fines 0] != 0 || [lindex $fines end] != 63} {fail "a list of fine codes must hold 0 and 63"}
}
set taps [dict get $options -taps]
foreach tap $taps {
    if {$tap ni {0 1 2 3}} {fail "taps run from 0 to 3: $taps"}
}
set every_tap [expr {[lsort -unique $taps] eq {0 1 2 3}}]
if {[dict get $options -pattern] ni {all ends none}} {
    fail "-pattern is all, ends or none"
}
set jobs [dict get $options -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {fail "-jobs is a count of runs"}

# header, netlist and folder
set corner [dict get $options -corner]
if {[info exists ::env(SIGNOFF_HEADER)]} {
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set dir $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)
} elseif {$corner in {tt ss ff}} {
    set header [file join $root build hdr $corner.spice]
    set dir [file join $root build run delay $corner]
    file mkdir $dir
    set netlist [file join $dir netlist.spice]
    set leaves {bias_gen preamp tail_dac fine_stage restore coarse_buf mux4 databuf}
    spit $netlist [join [lmap leaf $leaves {slurp [file join $root build xschem $leaf.spice]}] \n]
} else {
    fail "no SIGNOFF_HEADER, and -corner is not tt, ss or ff"
}
if {[dict get $options -dir] ne ""} {set dir [dict get $options -dir]}
foreach path [list $header $netlist] {
    if {![file readable $path]} {fail "cannot read $path"}
}
set dir [file normalize $dir]
file mkdir $dir
if {![regexp {\.param\s+vdd\s*=\s*([0-9.eE+-]+)} [slurp $header] -> vdd]} {fail "no vdd in $header"}
if {[info exists ::env(SIGNOFF_VDD)]} {set vdd $::env(SIGNOFF_VDD)}

set pattern [expr {!$sample && [dict get $options -pattern] ne "none"}]

# rough top-code delay of tap 0 and coarse step, to size the windows
# the ss reach is 1.15 ns because tap 0 at fine 63 takes 1.08 ns there with
# the corner's high poly, and the output needs another 140 ps to settle
set speed [expr {[string match ss* $corner] ? 1.35 : ([string match ff* $corner] ? 0.9 : 1.0)}]
set reach [expr {[string match ss* $corner] ? 1.15e-9 : ([string match ff* $corner] ? 0.7e-9 : 0.82e-9)}]
set step [expr {[string match ss* $corner] ? 0.1e-9 : ([string match ff* $corner] ? 0.05e-9 : 0.07e-9)}]
# the sweep's step shrinks with the fast corner's edges and stays at the
# typical one's at ss
set time_step [dict get $options -step]
if {$time_step eq ""} {set time_step [expr {1.5e-12 * min($speed, 1.0)}]}
if {![string is double -strict $time_step] || $time_step <= 0 || $time_step > 5e-12} {fail "-step is a time step up to 5e-12"}
# line driven by a preamp from the pad's 24 ohm Thevenin source, loaded by databuf
proc bench_lines {title sources} {
    global header netlist root vdd
    set lines [list $title ".include [file normalize $header]" ".include [file normalize $netlist]" \
        ".include [file join $root spice deskew_line.sp]"]
    lappend lines \
        "vddq VDDQ 0 {vdd}" \
        ".param fine=0 tap=0" \
        "vpd pd 0 0" \
        "xbias pd ib_pre ib_pre_dqs ib_line ib_line_dqs VDDQ 0 bias_gen" \
        "xdiode1 ib_pre_dqs ib_pre_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5" \
        "xdiode2 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5" \
        "rpad drive pad 24" \
        "cw_pad pad 0 200f" \
        "vref ref 0 {0.7*vdd}" \
        "rref ref vref 50" \
        "xpre pad vref ib_pre dp dn VDDQ 0 preamp"
    if {$sources eq "params"} {
        for {set k 0} {$k < 6} {incr k} {
            lappend lines "vfine$k fine\[$k\] 0 {vdd*(floor(fine/[expr {1 << $k}])-2*floor(fine/[expr {2 << $k}]))}"
        }
        lappend lines "vcoarse0 coarse\[0\] 0 {vdd*(tap-2*floor(tap/2))}" "vcoarse1 coarse\[1\] 0 {vdd*floor(tap/2)}"
    } else {
        for {set k 0} {$k < 6} {incr k} {lappend lines "vfine$k fine\[$k\] 0 0"}
        lappend lines "vcoarse0 coarse\[0\] 0 0" "vcoarse1 coarse\[1\] 0 0"
    }
    lappend lines \
        "xline dp dn fine\[5\] fine\[4\] fine\[3\] fine\[2\] fine\[1\] fine\[0\] coarse\[1\] coarse\[0\] ib_line outp outn VDDQ 0 deskew_line" \
        "xloadp outp yp VDDQ 0 databuf" "xloadn outn yn VDDQ 0 databuf" "cw_yp yp 0 10f" "cw_yn yn 0 10f"
    return $lines
}

# decks run side by side, at most jobs at once; name -> {log cpu peak}
proc run_decks {decks} {
    global dir jobs
    spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    set queue {}
    dict for {name lines} $decks {
        spit [file join $dir $name.sp] [join [concat $lines [list "echo ${name}_done" ".endc" ".end"]] \n]
        lappend queue $name
    }
    set here [pwd]
    cd $dir
    set running [dict create]
    set failures {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue name]
            set channel [open "|/usr/bin/time -f {%U %S %M} -o $name.time ngspice -b $name.sp 2>@1"]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list set ::ready $name]
            dict set running $name [list $channel [open $name.log w]]
        }
        vwait ::ready
        set name $::ready
        lassign [dict get $running $name] channel log
        puts -nonewline $log [read $channel]
        if {![eof $channel]} continue
        close $log
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {lappend failures "$name: ngspice failed ($message)"}
        dict unset running $name
    }
    cd $here
    if {[llength $failures]} {fail "[join $failures {; }], see the logs in $dir"}
    set results [dict create]
    foreach name [dict keys $decks] {
        set log [file join $dir $name.log]
        set text [slurp $log]
        if {![string match "*${name}_done*" $text]} {fail "$name: the deck did not finish, see $log"}
        foreach pattern {{*Timestep too small*} {*simulation(s) aborted*} {*Error:*} {*error:*}} {
            if {[string match $pattern $text]} {fail "$name: ngspice reported [string trim $pattern *], see $log"}
        }
        lassign [slurp [file join $dir $name.time]] user system peak
        dict set results $name [list $text [expr {$user + $system}] $peak]
    }
    return $results
}

# edge sweep, one deck a tap and one transient a code; the fall follows once
# every stage has settled, and each run stops once its output has
# the code's sources are altered between runs, so a deck parses its circuit
# and draws its mismatch once; the decks' netlists are identical, so their
# draws must be too, and the start values of every code are compared
set rise 0.1e-9
set fall [expr {$rise + 0.8e-9 * $speed}]
set low [expr {0.4 * $vdd}]
set labels {}
set decks [dict create]
set probes {v(dp)-v(dn) v(xline.bias) v(xline.vswing)}
foreach tap $taps {
    set lines [bench_lines "deskew line edge sweep at $corner, tap $tap" sources]
    lappend lines "vpad drive 0 pwl(0 $low [expr {$rise - 40e-12}] $low [expr {$rise + 40e-12}] {vdd} [expr {$fall - 40e-12}] {vdd} [expr {$fall + 40e-12}] $low)"
    lappend lines ".option klu" ".control"
    set settings {}
    foreach fine $fines {
        set levels {}
        for {set k 0} {$k < 6} {incr k} {lappend levels vfine$k [expr {(($fine >> $k) & 1) * $vdd}]}
        lappend levels vcoarse0 [expr {($tap & 1) * $vdd}] vcoarse1 [expr {($tap >> 1) * $vdd}]
        # low codes cross earlier, so their runs end earlier
        set stop [expr {$fall + $reach * (0.8 + 0.2 * $fine / 63.0) + $tap * $step + 0.25e-9}]
        lappend settings [list $tap:$fine $levels $stop]
        lappend labels $tap:$fine
    }
    set lines [concat $lines [edges::pair_lines $settings -input {dp dn} -output {outp outn} -apply alter \
        -rise $rise -fall $fall -stop $stop -step $time_step -threshold [expr {0.8 * $vdd}] \
        -start $probes]]
    lappend lines "rusage totiter"
    dict set decks sweep$tap $lines
}

# data-dependent jitter, in the same queue
if {$pattern} {
    set period 500e-12
    set word {1 1 1 1 1 1 1 0 1 0 0 0 0 0 0 0 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0}
    set lead 1.5e-9
    set bits_pattern [concat {0 0} $word]
    set pattern_settings {}
    set pattern_labels {}
    set pattern_fines [expr {[dict get $options -pattern] eq "all" ? [lsearch -all [lrepeat 64 x] x] : {0 63}}]
    foreach fine $pattern_fines {
        lappend pattern_settings [list 0:$fine [list fine $fine tap 0]]
        lappend pattern_labels 0:$fine
    }
    foreach tap {1 2 3} {
        foreach fine {0 63} {
            lappend pattern_settings [list $tap:$fine [list fine $fine tap $tap]]
            lappend pattern_labels $tap:$fine
        }
    }
    set lines [bench_lines "deskew line data-dependent jitter at $corner" params]
    lappend lines [edges::pattern_source vpad drive 0 $low $vdd $bits_pattern $period 80e-12 $lead]
    set pattern_stop [expr {$lead + [llength $bits_pattern] * $period + 1.2e-9 * $speed}]
    lappend lines ".control" "option klu"
    set lines [concat $lines [edges::pattern_lines $pattern_settings $bits_pattern -input {dp dn} -output {outp outn} \
        -stop $pattern_stop -step 4e-12]]
    dict set decks pattern $lines
}

set results [run_decks $decks]

# sweep figures
set cpu 0.0
set peak 0
set iterations 0
set text ""
foreach tap $taps {
    lassign [dict get $results sweep$tap] log deck_cpu deck_peak
    append text $log \n
    set cpu [expr {$cpu + $deck_cpu}]
    set peak [expr {max($peak, $deck_peak)}]
    if {![regexp {Total iterations = (\d+)} $log -> count]} {fail "sweep$tap: no iteration count in its log"}
    incr iterations $count
}
if {[catch {
    set pairs [edges::parse_pairs $text $labels]
    set starts [edges::parse_starts $text $labels [llength $probes]]
    foreach fine $fines {
        set first [dict get $starts [lindex $taps 0]:$fine]
        foreach tap [lrange $taps 1 end] {
            foreach a $first b [dict get $starts $tap:$fine] probe $probes {
                # another draw moves these by millivolts
                if {abs($a - $b) > 100e-6} {error "$probe at fine $fine differs between the decks of taps [lindex $taps 0] and $tap ($a, $b)"}
            }
        }
    }
    set points {}
    dict for {label delays} $pairs {
        lassign [split $label :] tap fine
        lappend points [list $tap $fine {*}$delays]
    }
    set table [deskew::delays $points]
    if {!$every_tap} {
        foreach tap $taps {
            if {$sweep eq "all"} {dict set tap_figures $tap [deskew::fine_figures $table $tap]}
        }
    } elseif {$sweep eq "all"} {
        set fine_worst [deskew::fine_worst $table]
    } elseif {$sweep ne "ends"} {
        set reversals 0
        for {set tap 0} {$tap < 4} {incr tap} {
            foreach a [lrange $fines 0 end-1] b [lrange $fines 1 end] {
                if {[deskew::delay $table $tap $b] <= [deskew::delay $table $tap $a]} {incr reversals}
            }
        }
    }
    if {$every_tap} {set coarse [deskew::coarse_figures $table]}
} message]} {
    fail "edge sweep: $message"
}
set bits [expr {2 * [llength $labels]}]
proc ps {seconds} {format %.2f [expr {$seconds * 1e12}]}

# delays of every code, for design work
set fh [open [file join $dir delays.txt] w]
foreach point [lsort -integer -index 0 [lsort -integer -index 1 $points]] {
    lassign $point tap fine rise fall
    puts $fh "$tap $fine [format %.4f [expr {($rise + $fall) * 0.5e12}]] [format %.4f [expr {$rise * 1e12}]] [format %.4f [expr {$fall * 1e12}]]"
}
close $fh

# some taps only: fine figures of each
if {!$every_tap} {
    puts "delay bench at $corner"
    foreach tap $taps {
        puts "tap${tap}_fine_range_ps = [ps [expr {[deskew::delay $table $tap 63] - [deskew::delay $table $tap 0]}]]"
        if {[info exists tap_figures] && [dict exists $tap_figures $tap]} {
            set figures [dict get $tap_figures $tap]
            puts "tap${tap}_fine_step_max_ps = [ps [dict get $figures largest]]"
            puts "tap${tap}_fine_step_ratio = [format %.2f [expr {[dict get $figures largest] / [dict get $figures mean]}]]"
            puts "tap${tap}_fine_reversals = [dict get $figures reversals]"
        }
    }
    puts "duty_error_max_ps = [ps [deskew::duty_error $points]]"
    puts "sweep_cpu_s = [format %.1f $cpu]"
    puts "sweep_iterations = $iterations"
    puts "bits_simulated = $bits"
    puts "peak_memory_mb = [format %.0f [expr {$peak / 1024.0}]]"
    exit 0
}

puts "delay bench at $corner"
puts "mismatch_sample = $sample"
puts "range_ps = [ps [dict get $coarse range]]"
puts "fine_coarse_ratio = [format %.3f [expr {[dict get $coarse fine_smallest] / [dict get $coarse largest]}]]"
puts "fine_range_min_ps = [ps [dict get $coarse fine_smallest]]"
puts "fine_range_max_ps = [ps [dict get $coarse fine_largest]]"
if {$sweep eq "all"} {
    puts "fine_step_max_ps = [ps [dict get $fine_worst largest]]"
    puts "fine_step_ratio = [format %.2f [dict get $fine_worst ratio]]"
    puts "fine_reversals = [dict get $fine_worst reversals]"
} elseif {$sweep ne "ends"} {
    puts "listed_code_reversals = $reversals"
}
puts "coarse_step_max_ps = [ps [dict get $coarse largest]]"
puts "coarse_step_min_ps = [ps [dict get $coarse smallest]]"
for {set tap 0} {$tap < 3} {incr tap} {
    puts "coarse_step_${tap}_ps = [ps [expr {[deskew::delay $table [expr {$tap + 1}] 0] - [deskew::delay $table $tap 0]}]]"
}
puts "delay_min_ps = [ps [deskew::delay $table 0 0]]"
puts "delay_tie_ps = [ps [deskew::delay $table 1 63]]"
puts "duty_error_max_ps = [ps [deskew::duty_error $points]]"
puts "sweep_cpu_s = [format %.1f $cpu]"
puts "sweep_iterations = $iterations"
set cpu_total $cpu
set peak_total $peak

# data-dependent jitter
if {$pattern} {
    lassign [dict get $results pattern] text cpu peak
    if {[catch {
        set crossings [edges::parse_pattern $text $pattern_labels $bits_pattern]
        set worst 0.0
        set worst_all 0.0
        set worst_label ""
        dict for {label delays} $crossings {
            lassign [edges::pattern_jitter $delays] pp pp_all
            if {$pp > $worst} {
                set worst $pp
                set worst_label $label
            }
            set worst_all [expr {max($worst_all, $pp_all)}]
        }
    } message]} {
        fail "pattern: $message"
    }
    puts "ddj_max_pp_ps = [ps $worst]"
    lassign [split $worst_label :] worst_tap worst_fine
    puts "ddj_worst_tap = $worst_tap"
    puts "ddj_worst_fine = $worst_fine"
    puts "ddj_with_duty_max_pp_ps = [ps $worst_all]"
    puts "pattern_cpu_s = [format %.1f $cpu]"
    set bits [expr {$bits + [llength $pattern_settings] * [llength $bits_pattern]}]
    set cpu_total [expr {$cpu_total + $cpu}]
    set peak_total [expr {max($peak_total, $peak)}]
}

puts "bits_simulated = $bits"
puts "cpu_s = [format %.1f $cpu_total]"
puts "peak_memory_mb = [format %.0f [expr {$peak_total / 1024.0}]]"
