#!/usr/bin/env tclsh
# usage: tclsh bench/delay.tcl ?-corner tt|ss|ff? ?-dir DIR? ?-sweep all|tap0|ends|CODES? ?-pattern all|ends|none?
#     ?-taps TAPS? ?-step SECONDS|{S0 S1 S2 S3}? ?-pattern-step SECONDS? ?-jobs N?
#     ?-sample-sweep tap0|ends|all? ?-extracted DIR?
# -sweep tap0 runs every fine code of tap 0 and fine 0 and 63 of the other
# taps. A list of fine codes as -sweep runs those codes at every tap, and
# -taps a shorter list of taps, for design work. -jobs (or DELAY_JOBS) caps
# the ngspice runs at once. -extracted takes each leaf from DIR/LEAF.spice
# where that file exists (signoff extract writes build/extracted).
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
set options [dict create -corner "" -dir "" -sweep all -pattern all -taps {0 1 2 3} -step "" -pattern-step "" -jobs $jobs -sample-sweep tap0 -extracted ""]
foreach {key value} $argv {
    if {![dict exists $options $key] || $value eq ""} {fail "unknown option or missing value: $key"}
    dict set options $key $value
}

# a mismatch sample runs the edge sweep alone, by default every fine code of
# tap 0, because every code of every tap costs about 20 CPU-minutes a sample
# at tt
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
if {[dict get $options -sample-sweep] ni {tap0 ends all}} {fail "-sample-sweep is tap0, ends or all"}
set sweep [dict get $options -sweep]
if {$sample} {set sweep [dict get $options -sample-sweep]}
set every_fine [lsearch -all [lrepeat 64 x] x]
if {$sweep in {all tap0 ends}} {
    set mode $sweep
} else {
    set mode list
    foreach fine $sweep {
        if {![string is integer -strict $fine] || $fine < 0 || $fine > 63} {fail "fine codes run from 0 to 63: $sweep"}
    }
    set listed [lsort -integer -unique $sweep]
    if {[lindex $listed 0] != 0 || [lindex $listed end] != 63} {fail "a list of fine codes must hold 0 and 63"}
}
set taps [dict get $options -taps]
foreach tap $taps {
    if {$tap ni {0 1 2 3}} {fail "taps run from 0 to 3: $taps"}
}
set every_tap [expr {[lsort -unique $taps] eq {0 1 2 3}}]

# fine codes of each tap, and the taps swept at every fine code
set fines_of [dict create]
foreach tap $taps {
    switch -- $mode {
        all {dict set fines_of $tap $every_fine}
        tap0 {dict set fines_of $tap [expr {$tap == 0 ? $every_fine : {0 63}}]}
        ends {dict set fines_of $tap {0 63}}
        list {dict set fines_of $tap $listed}
    }
}
set full_taps [lmap tap $taps {expr {[llength [dict get $fines_of $tap]] == 64 ? $tap : [continue]}}]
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
    if {[dict get $options -dir] ne ""} {set dir [dict get $options -dir]}
    file mkdir $dir
    set netlist [file join $dir netlist.spice]
    set leaves {bias_gen preamp tail_dac fine_stage restore coarse_buf mux4 databuf}
    set extracted [dict get $options -extracted]
    set sources {}
    set taken 0
    foreach leaf $leaves {
        set path [file join $root build xschem $leaf.spice]
        if {$extracted ne "" && [file exists [file join $extracted $leaf.spice]]} {
            set path [file join $extracted $leaf.spice]
            incr taken
            puts "extracted leaf: $leaf from [file normalize $path]"
        }
        lappend sources [slurp $path]
    }
    if {$extracted ne "" && $taken == 0} {fail "no leaf in $extracted"}
    spit $netlist [join $sources \n]
} else {
    fail "no SIGNOFF_HEADER, and -corner is not tt, ss or ff"
}
if {[info exists ::env(SIGNOFF_HEADER)] && [dict get $options -extracted] ne ""} {
    fail "-extracted is for runs outside signoff, which supplies its own netlist"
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
# the reaches leave room for the drawn restore, whose extraction put tap 0
# at fine 0 at 1.14 ns at ss against 0.87 ns with its schematic
set speed [expr {[string match ss* $corner] ? 1.35 : ([string match ff* $corner] ? 0.9 : 1.0)}]
set reach [expr {[string match ss* $corner] ? 1.45e-9 : ([string match ff* $corner] ? 0.9e-9 : 1.05e-9)}]
set step [expr {[string match ss* $corner] ? 0.1e-9 : ([string match ff* $corner] ? 0.05e-9 : 0.07e-9)}]
# maximum time steps of taps 0 to 3 and of the pattern, which kept every
# delay within 0.05 ps and every jitter figure within 0.3 ps of the earlier
# 1.5 ps sweep (1.35 ps at ff) and 4 ps pattern at each corner; taps 1 to 3
# take less than tap 0 because the coarse buffers' faster edges moved them by
# 0.09 ps at 2.5 ps, and ff's edges need 0.8 of each step
set scale [expr {[string match ff* $corner] ? 0.8 : 1.0}]
set time_steps [dict get $options -step]
if {$time_steps eq ""} {set time_steps [lmap seconds {2.5e-12 2e-12 2e-12 2e-12} {expr {$seconds * $scale}}]}
if {[llength $time_steps] == 1} {set time_steps [lrepeat 4 $time_steps]}
if {[llength $time_steps] != 4} {fail "-step is one time step or one a tap: $time_steps"}
foreach seconds $time_steps {
    if {![string is double -strict $seconds] || $seconds <= 0 || $seconds > 5e-12} {fail "-step is a time step up to 5e-12"}
}
set pattern_step [dict get $options -pattern-step]
if {$pattern_step eq ""} {set pattern_step [expr {8e-12 * $scale}]}
if {![string is double -strict $pattern_step] || $pattern_step <= 0 || $pattern_step > 10e-12} {fail "-pattern-step is a time step up to 10e-12"}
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

# decks run side by side, at most jobs at once, the costliest first;
# name -> {log cpu peak}
proc run_decks {decks costs} {
    global dir jobs
    spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    set order {}
    dict for {name lines} $decks {
        spit [file join $dir $name.sp] [join [concat $lines [list "echo ${name}_done" ".endc" ".end"]] \n]
        lappend order [list $name [dict get $costs $name]]
    }
    set queue [lmap entry [lsort -real -decreasing -index 1 $order] {lindex $entry 0}]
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
        set fault [deskew::log_fault $text]
        if {$fault ne ""} {fail "$name: $fault, see $log"}
        lassign [slurp [file join $dir $name.time]] user system peak
        dict set results $name [list $text [expr {$user + $system}] $peak]
    }
    return $results
}

# edge sweep, one transient a code in decks of up to 16 codes; the fall
# follows once every stage has settled, and each run stops once its output
# has; the code's sources are altered between runs, so a deck parses its
# circuit and draws its mismatch once; the decks' netlists are identical, so
# their draws must be too, and the start values of every code are compared
set rise 0.1e-9
set fall [expr {$rise + 0.8e-9 * $speed}]
set low [expr {0.4 * $vdd}]
set decks [dict create]
set costs [dict create]
set sweep_labels [dict create]
set probes {v(dp)-v(dn) v(xline.bias) v(xline.vswing)}
foreach tap $taps {
    set parts [deskew::pieces [dict get $fines_of $tap] 16 1]
    set part 0
    foreach fines $parts {
        set name [expr {[llength $parts] > 1 ? "sweep${tap}_$part" : "sweep$tap"}]
        incr part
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
            dict lappend sweep_labels $name $tap:$fine
        }
        set lines [concat $lines [edges::pair_lines $settings -input {dp dn} -output {outp outn} -apply alter \
            -rise $rise -fall $fall -stop $stop -step [lindex $time_steps $tap] -threshold [expr {0.8 * $vdd}] \
            -start $probes]]
        lappend lines "rusage totiter"
        dict set decks $name $lines
        dict set costs $name [llength $fines]
    }
}

# data-dependent jitter in decks of up to 8 codes, in the same queue; a
# pattern code costs about two and a half sweep codes
set pattern_labels [dict create]
if {$pattern} {
    set period 500e-12
    set word {1 1 1 1 1 1 1 0 1 0 0 0 0 0 0 0 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0}
    set lead 1.5e-9
    set bits_pattern [concat {0 0} $word]
    set pattern_settings {}
    set pattern_fines [expr {[dict get $options -pattern] eq "all" ? $every_fine : {0 63}}]
    foreach fine $pattern_fines {
        lappend pattern_settings [list 0:$fine [list fine $fine tap 0]]
    }
    foreach tap {1 2 3} {
        foreach fine {0 63} {
            lappend pattern_settings [list $tap:$fine [list fine $fine tap $tap]]
        }
    }
    set pattern_stop [expr {$lead + [llength $bits_pattern] * $period + 1.2e-9 * $speed}]
    set parts [deskew::pieces $pattern_settings 8 0]
    set part 0
    foreach settings $parts {
        set name [expr {[llength $parts] > 1 ? "pattern_$part" : "pattern"}]
        incr part
        set lines [bench_lines "deskew line data-dependent jitter at $corner" params]
        lappend lines [edges::pattern_source vpad drive 0 $low $vdd $bits_pattern $period 80e-12 $lead]
        lappend lines ".control" "option klu"
        # reset starts a new circuit and its count, so each run prints its own
        foreach line [edges::pattern_lines $settings $bits_pattern -input {dp dn} -output {outp outn} \
            -stop $pattern_stop -step $pattern_step] {
            lappend lines $line
            if {[string match "tran *" $line]} {lappend lines "rusage totiter"}
        }
        dict set decks $name $lines
        dict set costs $name [expr {2.5 * [llength $settings]}]
        dict set pattern_labels $name [lmap setting $settings {lindex $setting 0}]
    }
}

set results [run_decks $decks $costs]

# sweep figures; a code run in two decks must agree
set cpu 0.0
set peak 0
set iterations 0
set codes 0
set pairs [dict create]
set start_sets [dict create]
if {[catch {
    dict for {name labels} $sweep_labels {
        lassign [dict get $results $name] log deck_cpu deck_peak
        set cpu [expr {$cpu + $deck_cpu}]
        set peak [expr {max($peak, $deck_peak)}]
        if {[catch {deskew::iterations $log 1} count]} {error "$name: $count"}
        incr iterations $count
        incr codes [llength $labels]
        dict for {label delays} [edges::parse_pairs $log $labels] {
            if {[dict exists $pairs $label]} {
                foreach a [dict get $pairs $label] b $delays {
                    if {abs($a - $b) > 0.05e-12} {error "$label differs between decks ($a, $b)"}
                }
            } else {
                dict set pairs $label $delays
            }
        }
        dict for {label values} [edges::parse_starts $log $labels [llength $probes]] {
            dict lappend start_sets [lindex [split $label :] 1] [list $name $values]
        }
    }

    # one mismatch draw in every deck
    set links {}
    dict for {fine sets} $start_sets {
        lassign [lindex $sets 0] first_name first
        foreach entry [lrange $sets 1 end] {
            lassign $entry name values
            foreach a $first b $values probe $probes {
                # another draw moves these by millivolts
                if {abs($a - $b) > 100e-6} {error "$probe at fine $fine differs between decks $first_name and $name ($a, $b)"}
            }
            lappend links [list $first_name $name]
        }
    }
    if {![deskew::joined [dict keys $sweep_labels] $links]} {error "some decks share no code with the others, so their draws are not compared"}

    set points {}
    dict for {label delays} $pairs {
        lassign [split $label :] tap fine
        lappend points [list $tap $fine {*}$delays]
    }
    set table [deskew::delays $points]
    set tap_figures [dict create]
    foreach tap $full_taps {dict set tap_figures $tap [deskew::fine_figures $table $tap]}
    if {$every_tap && [llength $full_taps]} {set fine_worst [deskew::fine_worst $table $full_taps]}
    if {$mode eq "list"} {
        set reversals 0
        foreach tap $taps {
            foreach a [lrange $listed 0 end-1] b [lrange $listed 1 end] {
                if {[deskew::delay $table $tap $b] <= [deskew::delay $table $tap $a]} {incr reversals}
            }
        }
    }
    if {$every_tap} {set coarse [deskew::coarse_figures $table]}
} message]} {
    fail "edge sweep: $message"
}
set bits [expr {2 * $codes}]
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
        if {[dict exists $tap_figures $tap]} {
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
if {[llength $full_taps]} {
    puts "fine_swept_taps = [llength $full_taps]"
    puts "fine_step_max_ps = [ps [dict get $fine_worst largest]]"
    puts "fine_step_ratio = [format %.2f [dict get $fine_worst ratio]]"
    puts "fine_reversals = [dict get $fine_worst reversals]"
    foreach tap $full_taps {
        puts "tap${tap}_fine_step_max_ps = [ps [dict get $tap_figures $tap largest]]"
    }
} elseif {$mode eq "list"} {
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
puts "sweep_iterations_per_code = [format %.0f [expr {double($iterations) / $codes}]]"
set cpu_total $cpu
set peak_total $peak

# data-dependent jitter: the spread over every edge of both directions,
# which holds the line's rise and fall difference, and each direction's own
if {$pattern} {
    set cpu 0.0
    set peak 0
    set iterations 0
    set crossings [dict create]
    if {[catch {
        dict for {name labels} $pattern_labels {
            lassign [dict get $results $name] text deck_cpu deck_peak
            set cpu [expr {$cpu + $deck_cpu}]
            set peak [expr {max($peak, $deck_peak)}]
            if {[catch {deskew::iterations $text [llength $labels]} count]} {error "$name: $count"}
            incr iterations $count
            set crossings [dict merge $crossings [edges::parse_pattern $text $labels $bits_pattern]]
        }
        set worst [dict create all 0.0 rise 0.0 fall 0.0]
        set worst_label ""
        set fh [open [file join $dir ddj.txt] w]
        dict for {label delays} $crossings {
            set spreads [edges::pattern_jitter $delays]
            puts $fh "[split $label :] [join [lmap key {all rise fall} {ps [dict get $spreads $key]}]]"
            if {$worst_label eq "" || [dict get $spreads all] > [dict get $worst all]} {set worst_label $label}
            foreach key {all rise fall} {
                dict set worst $key [expr {max([dict get $worst $key], [dict get $spreads $key])}]
            }
        }
        close $fh
    } message]} {
        fail "pattern: $message"
    }
    puts "ddj_max_pp_ps = [ps [dict get $worst all]]"
    lassign [split $worst_label :] worst_tap worst_fine
    puts "ddj_worst_tap = $worst_tap"
    puts "ddj_worst_fine = $worst_fine"
    puts "ddj_rise_max_pp_ps = [ps [dict get $worst rise]]"
    puts "ddj_fall_max_pp_ps = [ps [dict get $worst fall]]"
    puts "pattern_codes = [dict size $crossings]"
    puts "pattern_cpu_s = [format %.1f $cpu]"
    puts "pattern_iterations = $iterations"
    set bits [expr {$bits + [dict size $crossings] * [llength $bits_pattern]}]
    set cpu_total [expr {$cpu_total + $cpu}]
    set peak_total [expr {max($peak_total, $peak)}]
}

puts "bits_simulated = $bits"
puts "cpu_s = [format %.1f $cpu_total]"
puts "peak_memory_mb = [format %.0f [expr {$peak_total / 1024.0}]]"
