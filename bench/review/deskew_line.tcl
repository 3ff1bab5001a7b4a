#!/usr/bin/env tclsh
# usage: tclsh bench/review/deskew_line.tcl CORNER ?-sweep tap0|ends|all? ?-table FILE? ?-dir DIR?
# The table has one "code delay_ps" line for each code run, code = 64 * coarse + fine.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bench lib]
package require deskew_figures

set corner [lindex $argv 0]
if {$corner ni {tt ss ff}} {
    puts stderr "deskew_line.tcl: corner must be tt, ss or ff"
    exit 2
}
set options [dict create -table "" -sweep tap0 -dir [file join $root build run deskew review_$corner]]
foreach {key value} [lrange $argv 1 end] {
    if {![dict exists $options $key] || $value eq ""} {
        puts stderr "deskew_line.tcl: unknown option or missing value: $key"
        exit 2
    }
    dict set options $key $value
}
set dir [dict get $options -dir]
set tablefile [dict get $options -table]
file mkdir $dir

# header and leaf netlists
set header [file join $root build hdr $corner.spice]
if {![file exists $header]} {
    file mkdir [file dirname $header]
    exec tclsh [file join $root bench corner.tcl] $corner > $header
}
set leaves {tail_dac fine_stage restore coarse_buf mux4 bias_gen preamp databuf}
file mkdir [file join $root build xschem] [file join $::env(HOME) .xschem]
foreach leaf $leaves {
    set sch [file join $root xschem $leaf.sch]
    set net [file join $root build xschem $leaf.spice]
    if {![file exists $net] || [file mtime $net] < [file mtime $sch]} {
        exec xschem -n -s -q -x --rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
            --tcl {set undo_type memory; set top_is_subckt 1} -o [file join $root build xschem] $sch
        if {![file exists $net]} {error "no netlist for $leaf"}
    }
}

# codes to run
set sweep {}
switch -- [dict get $options -sweep] {
    all {
        for {set tap 0} {$tap < 4} {incr tap} {
            for {set fine 0} {$fine < 64} {incr fine} {lappend sweep [list $tap $fine]}
        }
    }
    ends {
        foreach tap {0 1 2 3} {lappend sweep [list $tap 0] [list $tap 63]}
    }
    tap0 {
        for {set fine 0} {$fine < 64} {incr fine} {lappend sweep [list 0 $fine]}
        foreach tap {1 2 3} {lappend sweep [list $tap 0] [list $tap 63]}
    }
    default {
        puts stderr "deskew_line.tcl: sweep must be tap0, ends or all"
        exit 2
    }
}

# deck
set fh [open $header]
regexp {\.param vdd=([0-9.]+)} [read $fh] -> vdd
close $fh
set span [dict get {tt 1.25e-9 ff 1.05e-9 ss 1.6e-9} $corner]
set rise 0.1e-9
set fall [expr {$rise + $span}]
set stop [expr {$fall + $span}]
set lines [list "deskew_line review at $corner" ".include $header"]
foreach leaf $leaves {lappend lines ".include [file join $root build xschem $leaf.spice]"}
lappend lines ".include [file join $root spice deskew_line.sp]"
lappend lines \
    "vddq VDDQ 0 {vdd}" \
    ".param fine=0 tap=0" \
    "vpd pd 0 0" \
    "xbias pd ib_pre ib_pre_dqs ib_line ib_line_dqs VDDQ 0 bias_gen" \
    "xdiode1 ib_pre_dqs ib_pre_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5" \
    "xdiode2 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5" \
    "vpad drive 0 pwl(0 {0.4*vdd} [expr {$rise - 50e-12}] {0.4*vdd} [expr {$rise + 50e-12}] {vdd} [expr {$fall - 50e-12}] {vdd} [expr {$fall + 50e-12}] {0.4*vdd})" \
    "rpad drive pad 24" \
    "cw_pad pad 0 200f" \
    "vref ref 0 {0.7*vdd}" \
    "rref ref vref 50" \
    "xpre pad vref ib_pre dp dn VDDQ 0 preamp"
for {set k 0} {$k < 6} {incr k} {
    lappend lines "vfine$k fine\[$k\] 0 {vdd*(floor(fine/[expr {1 << $k}])-2*floor(fine/[expr {2 << $k}]))}"
}
lappend lines "vcoarse0 coarse\[0\] 0 {vdd*(tap-2*floor(tap/2))}" "vcoarse1 coarse\[1\] 0 {vdd*floor(tap/2)}"
lappend lines "xline dp dn fine\[5\] fine\[4\] fine\[3\] fine\[2\] fine\[1\] fine\[0\] coarse\[1\] coarse\[0\] ib_line outp outn VDDQ 0 deskew_line" \
    "xloadp outp yp VDDQ 0 databuf" "xloadn outn yn VDDQ 0 databuf" "cw_yp yp 0 10f" "cw_yn yn 0 10f"
lappend lines ".control" "set num_threads=1" "option klu"
foreach point $sweep {
    lassign $point tap fine
    lappend lines "alterparam fine=$fine" "alterparam tap=$tap" "reset" "tran 1p $stop 0 1p" \
        "let tin_r=-1" "let tin_f=-1" "let tout_r=-1" "let tout_f=-1" "let low=-1" "let high=-1" "let last=-1" \
        "meas tran tin_r when v(dp)=v(dn) rise=1" \
        "meas tran tin_f when v(dp)=v(dn) fall=1" \
        "meas tran tout_r when v(outp)=[expr {$vdd / 2}] rise=1" \
        "meas tran tout_f when v(outp)=[expr {$vdd / 2}] fall=1" \
        "meas tran low max v(outp) from=0 to=[expr {$rise - 5e-12}]" \
        "meas tran high max v(outp) from=$rise to=$stop" "meas tran last find v(outp) at=[expr {$stop - 5e-12}]" \
        "let rise_d=tout_r-tin_r" "let fall_d=tout_f-tin_f" \
        "if (low > [expr {0.1 * $vdd}]) or (high < [expr {0.9 * $vdd}]) or (last > [expr {0.1 * $vdd}]) or (last < 0) or (tin_r < 0) or (tin_f < 0) or (tout_r < 0) or (tout_f < 0)" \
        "let rise_d=-1" "end" \
        "echo point $tap $fine \$&rise_d \$&fall_d"
}
lappend lines ".endc" ".end"
set deck [file join $dir deskew_line.sp]
set out [open $deck w]
puts $out [join $lines \n]
close $out

# run
set log [file join $dir deskew_line.log]
set cpu [file join $dir cpu.txt]
if {[catch {exec /usr/bin/time -f "%U %S" -o $cpu ngspice -b $deck > $log 2>@1} message]} {
    puts stderr "deskew_line.tcl: ngspice failed: $message"
    exit 1
}
set fh [open $cpu]
lassign [split [lindex [split [string trim [read $fh]] \n] end]] user system
close $fh
set fh [open $log]
set text [read $fh]
close $fh

if {[catch {
    set points [deskew::parse_points $text]
    set table [deskew::delays $points]
    if {[dict exists $table {0 1}]} {
        set fine [deskew::fine_figures $table 0]
    } else {
        set range [expr {[deskew::delay $table 0 63] - [deskew::delay $table 0 0]}]
        set fine [dict create range $range mean [expr {$range / 63.0}] largest none reversals none]
    }
    set coarse [deskew::coarse_figures $table]
} message]} {
    puts stderr "deskew_line.tcl: $message"
    exit 1
}

proc ps {seconds} {
    if {![string is double -strict $seconds]} {return none}
    format %.1f [expr {$seconds * 1e12}]
}
lassign [deskew::coarse_window $corner] coarse_low coarse_high
set coarse_step [dict get $coarse largest]
set fine_low [expr {1.2 * $coarse_step}]
set fine_high 150e-12
set fine_range [dict get $fine range]
set fine_worst [dict get $coarse fine_smallest]
puts "corner = $corner"
puts "fine_range_ps = [ps $fine_range]"
puts "fine_range_min_over_taps_ps = [ps $fine_worst]"
puts "fine_range_max_over_taps_ps = [ps [dict get $coarse fine_largest]]"
puts "fine_step_mean_ps = [ps [dict get $fine mean]]"
puts "fine_step_max_ps = [ps [dict get $fine largest]]"
if {[string is double -strict [dict get $fine largest]]} {
    puts "fine_step_ratio = [format %.2f [expr {[dict get $fine largest] / [dict get $fine mean]}]]"
} else {
    puts "fine_step_ratio = none"
}
puts "fine_reversals = [dict get $fine reversals]"
puts "coarse_step_ps = [ps $coarse_step]"
puts "coarse_step_min_ps = [ps [dict get $coarse smallest]]"
puts "range_ps = [ps [dict get $coarse range]]"
puts "fine_coarse_ratio = [format %.2f [expr {$fine_worst / $coarse_step}]]"
puts "insertion_ps = [ps [deskew::delay $table 0 0]]"
puts "duty_error_max_ps = [ps [deskew::duty_error $points]]"
puts "coarse_window_low_ps = [ps $coarse_low]"
puts "coarse_window_high_ps = [expr {$coarse_high == Inf ? "none" : [ps $coarse_high]}]"
puts "coarse_in_window = [expr {$coarse_step >= $coarse_low && [dict get $coarse smallest] >= $coarse_low && $coarse_step <= $coarse_high}]"
puts "fine_window_low_ps = [ps $fine_low]"
puts "fine_window_high_ps = [ps $fine_high]"
puts "fine_in_window = [expr {$fine_worst >= $fine_low && [dict get $coarse fine_largest] <= $fine_high}]"
puts "cpu_s = [format %.1f [expr {$user + $system}]]"

if {$tablefile ne ""} {
    set out [open $tablefile w]
    puts $out "code delay_ps"
    foreach key [lsort -command {apply {{a b} {expr {64 * [lindex $a 0] + [lindex $a 1] - 64 * [lindex $b 0] - [lindex $b 1]}}}} [dict keys $table]] {
        lassign $key tap fine
        puts $out "[expr {64 * $tap + $fine}] [ps [dict get $table $key]]"
    }
    close $out
}
