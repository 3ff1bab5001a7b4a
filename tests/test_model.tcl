#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]
lappend auto_path [file join $root bench lib]
package require model

set good {pu_code = 14
pd_code = 13
zq_status = 0
dq0_coarse = 2, dq0_fine = 56, dq0_status = 0
dq1_coarse = 2, dq1_fine = 47, dq1_status = 0
dq2_coarse = 1, dq2_fine = 63, dq2_status = 0
dq3_coarse = 1, dq3_fine = 55, dq3_status = 0
dq4_coarse = 1, dq4_fine = 46, dq4_status = 0
dq5_coarse = 0, dq5_fine = 63, dq5_status = 0
dq6_coarse = 0, dq6_fine = 54, dq6_status = 1
dq7_coarse = 3, dq7_fine = 0, dq7_status = 0
training_cycles = 2414, training_us = 19.312}

# training output
set parsed [model::parse_training $good]
same training_pu [dict get $parsed pu_code] 14
same training_dq0_fine [dict get $parsed dq0_fine] 56
same training_dq7_coarse [dict get $parsed dq7_coarse] 3
same training_dq6_status [dict get $parsed dq6_status] 1
near training_us [dict get $parsed training_us] 19.312 1e-9
set lines [string map {", " "\n"} $good]
same training_one_a_line [dict get [model::parse_training $lines] dq5_fine] 63
fails training_missing {model::parse_training [string map {"dq7_fine = 0, " ""} $good]} "*dq7_fine*"
fails training_garbled {model::parse_training [string map {"training_us = 19.312" "training_us = soon"} $good]} "*training_us*"
fails training_fine_range {model::parse_training [string map {"dq3_fine = 55" "dq3_fine = 64"} $good]} "*dq3_fine = 64*"
fails training_coarse_range {model::parse_training [string map {"dq1_coarse = 2" "dq1_coarse = -1"} $good]} "*dq1_coarse*"
fails training_pu_range {model::parse_training [string map {"pu_code = 14" "pu_code = 32"} $good]} "*pu_code*"
fails training_empty {model::parse_training ""} "*training printed no*"

# driver into the termination: 40 ohm against 60 ohm gives 0.4 and 0.6 of the supply
set log "v_low = 0.72\nv_high = 1.08\nv_top = 1.8\nv_bottom = 0.7205\nrise = 8.0e-11\nfall = 1.0e-10\n"
set driver [model::driver_figures $log 1.8]
near driver_pd [dict get $driver r_pd_ohm] 40.0 1e-9
near driver_pu [dict get $driver r_pu_ohm] 40.0 1e-9
near driver_rise [dict get $driver rise_ps] 80.0 1e-9
near driver_fall [dict get $driver fall_ps] 100.0 1e-9
set weak [model::driver_figures [string map {"v_low = 0.72" "v_low = 0.9" "v_bottom = 0.7205" "v_bottom = 0.9"} $log] 1.8]
near driver_pd_weak [dict get $weak r_pd_ohm] 60.0 1e-9
set weak [model::driver_figures [string map {"v_high = 1.08" "v_high = 0.9"} $log] 1.8]
near driver_pu_weak [dict get $weak r_pu_ohm] 60.0 1e-9
fails driver_missing {model::driver_figures [string map {"rise = 8.0e-11\n" ""} $log] 1.8} "*rise*"
fails driver_garbled {model::driver_figures [string map {"fall = 1.0e-10" "fall = nan"} $log] 1.8} "*fall*"
fails driver_unsettled {model::driver_figures [string map {"v_bottom = 0.7205" "v_bottom = 0.8"} $log] 1.8} "*settle*"
fails driver_negative_edge {model::driver_figures [string map {"rise = 8.0e-11" "rise = -8.0e-11"} $log] 1.8} "*edges*"

# figures printed by the model
set printed [model::figures_from "eye_width_ui = 0.54\nnote: text\neye_height_mv = 524.3\n"]
same figures_width [dict get $printed eye_width_ui] 0.54
same figures_count [dict size $printed] 2
fails figures_needed {model::need $printed {eye_width_ui training_us} "the model"} "*training_us*"

# codes on the deck's lines
same tie_code [model::tie 13 5 vddq] {0 vddq vddq 0 vddq}
same sweep_tap0 [lrange [model::sweep_codes] 0 3] {{0 0} {0 21} {0 42} {0 63}}
same sweep_tap_ends [lrange [model::sweep_codes] 4 end] {{1 0} {1 63} {2 0} {2 63} {3 0} {3 63}}

# comparison input
set folder [file join [pwd] build test_model]
file mkdir $folder
fails compare_lengths {model::compare $folder blocks.txt run2 {0 1 0} {1 0} {1 0 1} {1} -60 700 0.9 0.91 1.8} "*bits*"
fails compare_missing_figures {model::compare $folder [file join $folder none.txt] run2 {0 1 0 1} {1 0 1 0} {1 0 1 0} {1 2} -60 700 0.9 0.91 1.8} "*run2 failed*"
file delete -force $folder

# initial conditions of the flip deck

set cases [file join $root tests cases]

set target [file join [file dirname [file tempfile probe]] model_ic_[pid].spice]
file delete $probe
same flip_ic_nodes [model::initial_conditions [file join $cases lane_op paths_op.txt] $target] 7
set lines [split [string trim [model::slurp $target]] \n]
same flip_ic_plain [lindex $lines 0] ".ic v(vddq_rxdq)=1.800000000000000e+00"
same flip_ic_no_internal [lsearch -all -inline -glob $lines "*#*"] {}
file delete $target
fails flip_ic_no_values {model::initial_conditions [file join $cases lane_op no_values.txt] $target} "*no variables and values*"
fails flip_ic_short {model::initial_conditions [file join $cases lane_op short.txt] $target} "*differ in number*"

# iteration counts of a deck

set deck ".tran 2p 3.8n 0 10p\n.control\nset num_threads=1\nreset\nrun\nreset\nrun\n.endc\n.end"
set counted [split [model::count_iterations $deck] \n]
same rusage_places [lsearch -all $counted "rusage all"] {3 6 9}
same rusage_before_end [lindex $counted 10] ".endc"
same rusage_outside [model::count_iterations ".tran 2p 1n\nreset\n.end"] ".tran 2p 1n\nreset\n.end"
same iterations_sum [model::iterations "Total iterations = 0\nx\nTotal iterations = 1017\nTotal iterations = 6\n"] 1023
fails iterations_none {model::iterations "Transient iterations = 12\n"} "*no iteration count*"
same deck_bits_two_runs [model::deck_bits $deck] 15
same deck_bits_one_run [model::deck_bits ".tran 1p 7n 0 5p\n.control\nrun\n.endc"] 14
same deck_bits_no_tran [model::deck_bits ".control\nop\n.endc"] 0
fails deck_bits_garbled {model::deck_bits ".tran 2p 7x\n.control\nrun\n.endc"} "*stop time*"

# initial conditions of the data circuit, chosen by the run's code

set cases [file join $root tests cases model_op]
set target [file join [file dirname $target] model_line_ic_[pid].spice]
set raws {}
foreach fine {0 21 42 63} {dict set raws $fine [file join $cases data_op$fine.txt]}
same line_ic_nodes [model::line_conditions $raws $target] 4
set lines [split [string trim [model::slurp $target]] \n]
same line_ic_mid [lindex $lines 0] ".param line_code=5"
same line_ic_plain [lsearch -inline -glob $lines "*xrxdq.core*"] ".ic v(xrxdq.core)=0.91"
same line_ic_no_copies [lsearch -all -inline -glob $lines "*copy*=*"] {}

# each expression read with the run's index in place of line_code
proc chosen {lines node index} {
    set line [lsearch -inline -glob $lines ".ic $node=*"]
    regsub {^\.ic [^=]+=} $line {} value
    set value [string map [list line_code $index] [string trim $value "{}"]]
    return [expr $value]
}
set bias {}
set mux {}
foreach index {0 1 2 3 4 5 6 7 8 9} {
    lappend bias [chosen $lines v(xrxdq.xline.bias) $index]
    lappend mux [chosen $lines v(xrxdq.xline.xmuxp.net8) $index]
}
same line_ic_bias_by_fine $bias {0.5 0.55 0.59 0.63 0.5 0.63 0.5 0.63 0.5 0.63}
same line_ic_mux_by_coarse $mux {1.79 1.79 1.79 1.79 0.001 0.001 0.01 0.01 1.78 1.78}
file delete $target
fails line_ic_no_copy {model::line_conditions [dict replace $raws 0 [file join $cases data_op0_no_copy.txt]] $target} \
    "*no v(xcopy_mux2p.net8) at fine 0*"
fails line_ic_no_fine {model::line_conditions [dict remove $raws 42] $target} "*no operating point at fine 42*"
fails line_ic_no_values {model::line_conditions [dict replace $raws 63 [file join $root tests cases lane_op no_values.txt]] $target} \
    "*no variables and values*"

# the flip search's snapshot
lassign [model::last_point [file join $cases snapshot.txt]] time solved
near snapshot_time $time 2.904e-9 1e-15
same snapshot_nodes [dict keys $solved] {v(clk) v(xrxdq.core)}
same snapshot_last [dict get $solved v(clk)] 1.75
set target [file join [file dirname $target] model_snapshot_[pid].spice]
near snapshot_conditions [model::snapshot_conditions [file join $cases snapshot.txt] $target] 2.904e-9 1e-15
same snapshot_lines [split [string trim [model::slurp $target]] \n] {{.ic v(clk)=1.75} {.ic v(xrxdq.core)=0.91}}
file delete $target
fails snapshot_late {model::snapshot_conditions [file join $cases snapshot_late.txt] $target} "*not within the strobe's high level*"
fails snapshot_cut {model::last_point [file join $cases snapshot_cut.txt]} "*differ in number*"
fails snapshot_garbled {model::last_point [file join $cases snapshot_garbled.txt]} "*v(clk) has no value*"
fails snapshot_missing {model::last_point [file join $cases none.txt]} "*no waveform*"

# quadrature measures on ideal 1 GHz clocks, Q after I by the given
# rising and falling spacings, the source clock at the given duty
proc iq_case {rise fall duty} {
    set dir [file join [file dirname [info script]] .. build test_iq_[pid]]
    file mkdir $dir
    set high [expr {5e-10 * $duty / 100.0 - 20e-12}]
    set qhigh [expr {5e-10 - 20e-12 + $fall - $rise}]
    set lines [list "quadrature measures" \
        "vclock clock_p 0 pulse(0 1.8 0 20p 20p [format %.4e $high] 500p)" \
        "vbuffered ck2g_p 0 pulse(0 1.8 0 20p 20p 230p 500p)" \
        "vi i 0 pulse(0 1.8 100p 20p 20p 480p 1n)" \
        "vq q 0 pulse(0 1.8 [format %.4e [expr {100e-12 + $rise}]] 20p 20p [format %.4e $qhigh] 1n)" \
        ".tran 1p 6n 0 1p" ".control" "run"]
    lappend lines {*}[model::iq_measures 0.9] ".endc" ".end"
    model::spit [file join $dir iq.sp] [join $lines \n]\n
    set log [exec ngspice -b [file join $dir iq.sp] 2>@1]
    file delete -force $dir
    return [lmap name {iq_error iq_rise_fall clock_duty buffered_duty} {model::echoed $log $name}]
}
lassign [iq_case 250e-12 250e-12 50] error rise_fall duty buffered
near iq_quadrature $error 0 0.05
near iq_quadrature_edges $rise_fall 0 0.05
near iq_duty $duty 50 0.05
near iq_buffered_duty $buffered 50 0.05
lassign [iq_case 260e-12 250e-12 40] error rise_fall duty
near iq_late_rise $error 5 0.05
near iq_rise_fall $rise_fall 10 0.05
near iq_duty_40 $duty 40 0.05
lassign [iq_case 250e-12 260e-12 50] error rise_fall
near iq_late_fall $error 5 0.05
near iq_fall_rise $rise_fall -10 0.05
lassign [iq_case 240e-12 240e-12 50] error
near iq_early $error -10 0.05
lassign [iq_case 750e-12 750e-12 50] error
near iq_swapped $error 500 0.05
fails iq_no_q {model::echoed "iq_error = \n" iq_error} "*no number for iq_error*"
# the launch deck's word on the wire: its last byte, the word once, then idle

proc launch_wire {deck start} {
    set changes {}
    foreach line [split $deck \n] {
        if {![regexp {^vword(\d) word\d 0 pwl\((.*)\)$} $line -> k points]} continue
        foreach {t value} [lrange $points 2 end] {
            set index [expr {round(($t - $start + 20e-12) / 4e-9)}]
            if {abs($t - $start + 20e-12 - $index * 4e-9) < 1e-15} {lappend changes [list $k $index]}
        }
    }
    set words [lrepeat 8 0]
    foreach change [lsort -index 1 -integer $changes] {
        lassign $change k index
        for {set w $index} {$w < 8} {incr w} {lset words $w [expr {[lindex $words $w] ^ (1 << $k)}]}
    }
    set bits {}
    foreach word $words {
        for {set k 0} {$k < 8} {incr k} {lappend bits [expr {($word >> $k) & 1}]}
    }
    return $bits
}

set folder [file join [file dirname [file tempfile probe]] model_launch_[pid]]
file delete $probe
file mkdir $folder
model::launch_deck $folder header.spice library.spice 1.8 {pu 14 pd 13 odt 14 vref 20}
set deck [model::slurp [file join $folder launch.sp]]
set expected [concat [lrange $model::launch_bits end-7 end] $model::launch_bits [lrepeat 24 0]]
same launch_wire_bits [launch_wire $deck $model::launch_start] $expected
same launch_stop [regexp -inline -line {^\.tran .*$} $deck] {{.tran 2p 3.5000e-08 0 10p}}
same launch_sources [llength [regexp -all -inline -line {^vword\d } $deck]] 8
regexp -line {^LAUNCH_WINDOW = \(([^,]+), ([^)]+)\)} [model::slurp [file join $root model eye.py]] -> start stop
same launch_window_in_eye [list $start $stop] $model::launch_window
file delete -force $folder

# run folder's ngspice set-up, and decks that ran without it
set folder [file normalize [file join [file dirname [file tempfile probe]] model_init_[pid]]]
file delete $probe
file mkdir $folder
model::spit [file join $folder .spiceinit] "set num_threads=1\n"
model::spice_init $folder
same spice_init_hsa [model::slurp [file join $folder .spiceinit]] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
same spice_init_no_leftover [file exists [file join $folder .spiceinit.new]] 0
set ran "Note: Compatibility modes selected: hs a\nTotal iterations = 12\nhsa_deck_done\n"
set job [model::start_child $folder hsa [list printf $ran]]
same ngspice_hsa [string match *hsa_deck_done* [model::finish_ngspice $folder [list $job hsa 1]]] 1
set job [model::start_child $folder plain [list printf "Total iterations = 12\nplain_deck_done\n"]]
fails ngspice_without_hsa {model::finish_ngspice $folder [list $job plain 1]} "*hsa compatibility mode*"
file delete -force $folder

summary
