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
same sweep_ends [lrange [model::sweep_codes] 0 3] {{0 0} {0 21} {0 42} {0 63}}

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

summary
