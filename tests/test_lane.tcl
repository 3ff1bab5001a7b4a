#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lane.tcl]
set cases [file join $root tests cases]

source [file join $root tests check.tcl]

# deskew code choice

set table {}
foreach coarse {0 1 2 3} {
    lappend table [list $coarse 0] [expr {600e-12 + $coarse * 65e-12}]
    lappend table [list $coarse 63] [expr {717e-12 + $coarse * 65e-12}]
}
set pick [lane::pick_code $table 740e-12]
same pick_tap_with_margin [list [dict get $pick coarse] [dict get $pick fine]] {1 40}
set reversed {}
foreach {code delay} $table {set reversed [linsert $reversed 0 $code $delay]}
set pick [lane::pick_code $reversed 740e-12]
same pick_order_free [list [dict get $pick coarse] [dict get $pick fine]] {1 40}
set pick [lane::pick_code $table 900e-12]
same pick_late_tap [list [dict get $pick coarse] [dict get $pick fine]] {3 57}
set pick [lane::pick_code $table 500e-12]
same pick_below_range [list [dict get $pick coarse] [dict get $pick fine] [dict get $pick margin]] {0 0 -1}
set pick [lane::pick_code $table 1000e-12]
same pick_above_range [list [dict get $pick coarse] [dict get $pick fine] [dict get $pick margin]] {3 63 -1}

# vref from the pad levels

same vref_from_levels [lindex [lane::vref_code [file join $cases lane_levels] 1.8] 0] 20
fails vref_garbled {lane::vref_code [file join $cases lane_levels_bad] 1.8} "*level_low*"
fails vref_no_log {lane::vref_code [file join $cases absent] 1.8} "*cannot read*"

# sampler flip lead

near flip_lead [lane::flip_lead [file join $cases lane_flip]] 4e-12 1e-18
fails flip_missing {lane::flip_lead [file join $cases lane_flip_bad]} "*flip_fall_high*"
fails flip_at_bound {lane::flip_lead [file join $cases lane_flip_bound]} "*rise edge ended on its bound*"
fails flip_reversed {lane::flip_lead [file join $cases lane_flip_reversed]} "*fall edge ends reversed*"

# netlist reading

set text ".subckt top a b VDDQ VSS\nx1 a n1 VDDQ VSS leaf_a \$ note\nx2 n1\n+ b VDDQ VSS leaf_b w=2\nxch a b 0 0 a b 0 dq_bundle extra_ps={skew}\n.ends\n"
same references [lane::references $text] {dq_bundle leaf_a leaf_b}
same definitions [lane::definitions $text] {top}
same drop_subckt [string trim [lane::drop_subckts ".subckt a x\nr1 x 0 1\n.ends\n.subckt b y\nr2 y 0 1\n.ends" {a}]] ".subckt b y\nr2 y 0 1\n.ends"

# stimuli

same code_bits [lane::bits_msb 14 5] {0 1 1 1 0}
same pwl_levels [lane::pwl 1.8 0 {1e-9 1 2e-9 0}] "v = pwl(time, 0, 0.0, 9.80000e-10, 0.0, 1.02000e-09, 1.8, 1.98000e-09, 1.8, 2.02000e-09, 0.0, 1, 0.0)"
same pwl_constant [lane::pwl 1.8 1 {1e-9 1}] "v = 1.8"
fails pwl_overlap {lane::pwl 1.8 0 {1e-9 1 1.02e-9 0}} "*overlaps*"

# stand-ins are assembled here, never by the product bench

source [file join $root tests standins assemble.tcl]
set work [file join $root build test_lane]
file mkdir $work
set leaves [file join $work leaves.spice]
lane::spit $leaves ".subckt drv_pre a y\nr1 a y 1\n.ends\n.subckt esd_pad pad core vddq vss\nr1 pad core 1\n.ends\n.subckt esd_sec in out vddq vss\nr1 in out 1\n.ends\n.subckt rail_clamp vddq vss\nr1 vddq vss 1g\n.ends\n"
set names {bias_gen clkbuf clkdiv_iq databuf deser8 deskew_line drv6 esd_pad odt preamp ser8 strobe_delay strobe_div4 strobe_ser strongarm vref_dac}
set library [standins::library $work $leaves $names]
set text [lane::slurp $library]
same standin_drv6 [regexp {\* drv6 stand-in} $text] 1
same standin_dropped_leaf [regexp -nocase {\.subckt esd_pad pad core vddq vss\nr1} $text] 0
fails standin_unknown {standins::library $work $leaves {nosuchblock}} "*no stand-in for nosuchblock*"
set code [catch {exec tclsh [file join $root bench lane.tcl] --standin drv6 2>@1} message]
report bench_refuses_standins [expr {$code == 1 && [string match "*takes no stand-ins*" $message]}] $message

# strobe tree spine resistors in plain microns simulate as met3 of that size

set tree [lane::slurp [file join $root spice strobe_tree.sp]]
set sizes [lsort -unique [regexp -all -inline {res_generic_m3 w=\S+ l=\S+} $tree]]
same spine_plain_microns [lmap size $sizes {regexp {w=[0-9.]+ l=[0-9.]+$} $size}] [lmap size $sizes {expr 1}]
lane::spit [file join $work kit.spice] [exec tclsh [file join $root bench corner.tcl] tt]
package require header
set kit [header derive [file join $work kit.spice] [file join $work kit]]
lane::spit [file join $work .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
set lines [list "spine resistors" ".include $kit" ".temp 30"]
set k 0
foreach size $sizes {
    lappend lines "v$k n$k 0 1" "r$k n$k 0 sky130_fd_pr__$size"
    incr k
}
lappend lines ".control" "op"
for {set n 0} {$n < $k} {incr n} {lappend lines "let r$n = -1 / i(v$n)" "echo spine_$n = \$&r$n"}
lappend lines ".endc" ".end"
lane::spit [file join $work spine.sp] [join $lines \n]\n
set here [pwd]
cd $work
catch {exec ngspice -b [file join $work spine.sp] 2>@1} log
cd $here
set n 0
foreach size $sizes {
    regexp {w=([0-9.]+) l=([0-9.]+)} $size -> w l
    set got [expr {[regexp "spine_$n = (\\S+)" $log -> value] ? $value : "none"}]
    near spine_$n $got [expr {0.046 * $l / $w}] [expr {0.05 * 0.046 * $l / $w}]
    incr n
}

# synthetic waveforms on a 10 ps grid, each a list of time and level pairs
# joined by straight lines

proc waves {stop columns} {
    set times {}
    set count [expr {int(round($stop / 10e-12))}]
    for {set n 0} {$n <= $count} {incr n} {lappend times [expr {$n * 10e-12}]}
    set table [dict create time $times]
    foreach {name points} $columns {
        set values {}
        foreach t $times {
            set value [lindex $points 1]
            foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
                if {$t >= $ta && $t <= $tb} {set value [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]; break}
                if {$t > $tb} {set value $vb}
            }
            lappend values $value
        }
        dict set table $name $values
    }
    return $table
}

proc square {first period high low stop} {
    set points [list 0 $low]
    for {set t $first} {$t < $stop} {set t [expr {$t + $period}]} {
        lappend points [expr {$t - 10e-12}] $low [expr {$t + 10e-12}] $high
        lappend points [expr {$t + $period / 2 - 10e-12}] $high [expr {$t + $period / 2 + 10e-12}] $low
    }
    return $points
}

proc steps {initial changes} {
    set points [list 0 $initial]
    set level $initial
    foreach {t v} $changes {
        lappend points [expr {$t - 10e-12}] $level [expr {$t + 10e-12}] $v
        set level $v
    }
    return $points
}

# word reader: q changes 300 ps after each rising ck250 edge, so it is read on falling edges

set words {0x5a 0xc3 0x01 0xfe 0x81}
set columns [list v(rx_ck250) [square 2e-9 4e-9 1.8 0 24e-9]]
for {set k 0} {$k < 8} {incr k} {
    set changes {}
    set w 0
    foreach word $words {
        lappend changes [expr {2.3e-9 + $w * 4e-9}] [expr {(($word >> $k) & 1) * 1.8}]
        incr w
    }
    lappend columns v(q$k) [steps 0 $changes]
}
set table [waves 24e-9 $columns]
lassign [lane::read_words $table 1.8] direction edges bits
same words_falling $direction fall
same words_known [lrange [measure bits_to_words $bits] 0 4] {90 195 1 254 129}
near words_first_edge [lindex $edges 0] 4e-9 1e-13

set early [list v(rx_ck250) [square 4e-9 4e-9 1.8 0 24e-9]]
foreach {name points} [lrange $columns 2 end] {lappend early $name $points}
lassign [lane::read_words [waves 24e-9 $early] 1.8] direction
same words_rising $direction rise

set garbled $columns
lset garbled 3 [steps 0 {2.3e-9 0.9}]
fails words_mid_level {lane::read_words [waves 24e-9 $garbled] 1.8} "*not a logic level*"
set quiet [list v(rx_ck250) [square 2e-9 4e-9 1.8 0 24e-9]]
for {set k 0} {$k < 8} {incr k} {lappend quiet v(q$k) {0 0 24e-9 0}}
fails words_never_change {lane::read_words [waves 24e-9 $quiet] 1.8} "*never changes*"
fails words_missing_vector {lane::read_words [dict remove $table v(q3)] 1.8} "*no vector*"

# pad threshold after a start time

set pad [waves 4e-9 [list v(pad) [steps 1.8 {0.5e-9 0 2e-9 0.9 3e-9 1.7}]]]
near threshold_after [lane::pad_threshold [dict get $pad time] [dict get $pad v(pad)] 1e-9] 0.85 1e-9
near threshold_all [lane::pad_threshold [dict get $pad time] [dict get $pad v(pad)] 0] 0.9 1e-9

# capture check: a word change 200 ps before a rising tx ck250 edge falls inside the 450 ps setup

set clean [list v(tx_ck250) [square 1e-9 4e-9 1.8 0 12e-9]]
for {set k 0} {$k < 8} {incr k} {lappend clean v(d$k) [steps 0 {3e-9 1.8 7e-9 0}]}
same capture_clear [lane::capture_check [waves 12e-9 $clean] 1.8 clean] 16
set late $clean
lset late 5 [steps 0 {3e-9 1.8 4.8e-9 0}]
fails capture_setup {lane::capture_check [waves 12e-9 $late] 1.8 late} "*inside the ser8 capture window*"
set after $clean
lset after 5 [steps 0 {5.05e-9 1.8}]
fails capture_hold {lane::capture_check [waves 12e-9 $after] 1.8 after} "*inside the ser8 capture window*"

# path delays: data pad at 3.1 and 5.1 ns reaches the sampler 600 and 640 ps later,
# the fourth strobe pad edge at 3.5 ns its clock 1000 ps later

set columns [list v(xrxdq.vref) {0 1.35 8e-9 1.35} \
    v(xrxdq.core) [steps 0.9 {3.1e-9 1.8 5.1e-9 0.9}] \
    v(xrxdq.data_p) [steps 0 {3.7e-9 1.8 5.74e-9 0}] v(xrxdq.data_n) [steps 1.8 {3.7e-9 0 5.74e-9 1.8}] \
    v(xrxdqs.core_t) [square 0.5e-9 1e-9 1.8 0.9 8e-9] v(xrxdqs.core_c) [square 0.5e-9 1e-9 0.9 1.8 8e-9] \
    v(clk) [concat {0 0} [lrange [square 1.5e-9 1e-9 1.8 0 8e-9] 2 end]]]
set table [waves 7.5e-9 $columns]
lassign [lane::path_delays $table 1.8] data strobe
near path_data [expr {$data * 1e12}] 620 0.5
near path_strobe [expr {$strobe * 1e12}] 1000 0.5
set swapped $columns
lset swapped 5 [steps 1.8 {3.7e-9 0 5.74e-9 1.8}]
lset swapped 7 [steps 0 {3.7e-9 1.8 5.74e-9 0}]
lassign [lane::path_delays [waves 7.5e-9 $swapped] 1.8] data_swapped
near path_polarity_free [expr {$data_swapped * 1e12}] 620 0.5
set few $columns
lset few 13 {0 0 8e-9 0}
fails path_no_clock {lane::path_delays [waves 7.5e-9 $few] 1.8} "*fewer than four strobe edges*"

# energy: the DQ's supplies whole, an eighth of clock and strobe, no neighbour

set energy_columns {}
foreach group {clk txdq txdqs rxdq rxdqs nb} charge {-8e-12 -2e-12 -8e-12 -1e-12 -16e-12 -50e-12} {
    lappend energy_columns q_$group [list 0 0 10e-9 $charge]
}
set table [waves 10e-9 $energy_columns]
near energy_known [lane::energy_per_bit $table 1.8 0 10e-9 10] [expr {1.8 * (2 + 1 + (8 + 8 + 16) / 8.0) / 10}] 1e-9
near energy_window [lane::energy_per_bit $table 1.8 5e-9 10e-9 5] [expr {1.8 * (2 + 1 + (8 + 8 + 16) / 8.0) / 10}] 1e-9
fails energy_no_bits {lane::energy_per_bit $table 1.8 0 10e-9 0} "*over 0 bits*"
fails energy_missing_group {lane::energy_per_bit [dict remove $table q_rxdqs] 1.8 0 10e-9 10} "*no vector*"

# timing from the short run: ck250 captures every 4 ns from 2 ns, the d1
# marker word leaves the pad 1.5 ns after its capture, the neighbour lags its
# source by 300 and 350 ps, and the strobe sits 100 ps off the data's centre

proc timing_table {captures pad} {
    set strobe_true [list 0 0]
    set strobe_complement [list 0 1.8]
    for {set k 0} {$k < 46} {incr k} {
        set t [expr {0.35e-9 + $k * 0.5e-9}]
        set level [expr {$k % 2 ? 0 : 1.8}]
        lappend strobe_true [expr {$t - 10e-12}] [expr {1.8 - $level}] [expr {$t + 10e-12}] $level
        lappend strobe_complement [expr {$t - 10e-12}] $level [expr {$t + 10e-12}] [expr {1.8 - $level}]
    }
    set ck {0 0}
    foreach c $captures {lappend ck [expr {$c - 10e-12}] 0 [expr {$c + 10e-12}] 1.8 [expr {$c + 2e-9 - 10e-12}] 1.8 [expr {$c + 2e-9 + 10e-12}] 0}
    return [waves 24e-9 [list v(tx_ck250) $ck v(d1) [steps 0 {8e-9 1.8}] v(d2) [steps 0 {10e-9 1.8}] \
        v(xlane.dq_tx) $pad v(xlane.nb1_tx) [steps 0.9 {5.3e-9 1.8 7.35e-9 0.9}] \
        v(xlane.xrxdq.vref) {0 1.35 24e-9 1.35} v(xlane.dq_rx) [steps 0.9 {12e-9 1.8 13e-9 0.9}] \
        v(xlane.dqs_t_rx) $strobe_true v(xlane.dqs_c_rx) $strobe_complement]]
}
set short [dict create tx_reset 2.1e-9 rx_reset 6.1e-9 nb1 {5.0e-9 1 7.0e-9 0}]
set pad [steps 0.9 {3.5e-9 1.8 4e-9 0.9 7.5e-9 1.8 8e-9 0.9 11.5e-9 1.8 12.5e-9 0.9 15.5e-9 1.8 17e-9 0.9}]
set captures {2e-9 6e-9 10e-9 14e-9 18e-9 22e-9}
set result [lane::timing [timing_table $captures $pad] $short 1.8]
near timing_capture0 [dict get $result capture0] 2e-9 1e-13
near timing_latency [dict get $result latency] 1.5e-9 1e-13
near timing_neighbour [dict get $result nb_delay] 325e-12 1e-13
near timing_strobe_offset [dict get $result strobe_offset] 100e-12 1e-13
near timing_marker_clearance [dict get $result marker_clearance] 2e-9 1e-13
fails timing_few_captures {lane::timing [timing_table {2e-9 6e-9 10e-9} $pad] $short 1.8} "*3 rising edges*"
fails timing_wrong_period {lane::timing [timing_table {2e-9 6.5e-9 11e-9 15.5e-9 20e-9} $pad] $short 1.8} "*period is 4.5e-09 s*"
fails timing_no_marker {lane::timing [timing_table $captures [steps 0.9 {3.5e-9 1.8 4e-9 0.9}]] $short 1.8} "*never reached*"

# a paths file of an earlier run never reaches the new one

set stale [file join $work stale]
file mkdir $stale
lane::spit [file join $stale paths_0.txt] "time v(a)\n0 0\n1 1\n2 2\n"
set paths [lane::receive_paths_deck $stale library.spice header.spice 1.8 [dict create odt 14 vref 20 pad_low 0.917]]
same stale_paths_removed [file exists [file join $stale paths_0.txt]] 0
same paths_mid_code_last [lindex [dict get $paths sweep] end] {1 63}
same paths_runs [tcl::mathop::+ {*}[dict values [dict get $paths decks]]] 15
same paths_decks [dict keys [dict get $paths decks]] {paths_flip paths_low paths_high}
same paths_op_deck [file exists [file join $stale paths_op.sp]] 1
same paths_start_shared [llength [lsearch -all [split [lane::slurp [file join $stale paths_low.sp]] \n] ".include*paths_ic.spice"]] 1

# reset releases

set columns [list v(ck2g_p) [square 0.25e-9 500e-12 1.8 0 6e-9] v(tx_rst_n) [steps 0 {2.16e-9 1.8}] \
    v(xlane.clk) [square 1.3e-9 1e-9 1.8 0 12e-9] v(rx_rst_n) [steps 0 {6.2e-9 1.8}]]
set table [waves 12e-9 $columns]
lassign [lane::release $table v(tx_rst_n) v(ck2g_p) 1.8] released clearance
near release_time $released 2.16e-9 1e-13
near release_clearance $clearance 90e-12 1e-13
near rx_release_moved [lane::rx_release_time $table 1.8 6.1e-9] 6.45e-9 1e-13
set twice $columns
lset twice 3 [steps 0 {2.16e-9 1.8 3e-9 0 4e-9 1.8}]
fails release_twice {lane::release [waves 12e-9 $twice] v(tx_rst_n) v(ck2g_p) 1.8} "*rises 2 times*"

# transistor count of a flattened deck

set text ".subckt inv a y vdd vss\nxn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nxp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends\n"
append text ".subckt pair a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv m=6\nrw m vss sky130_fd_pr__res_generic_m1 w=1 l=2\n.ends\n"
append text "xtop in out vdd 0 pair\nxone in out2 vdd 0 inv\n"
same transistors_known [lane::transistors $text] 6
same transistors_not_control [lane::transistors "$text.control\nmeas tran a when v(x)=1\n.endc\n"] 6
fails transistors_undefined {lane::transistors "xtop a b c 0 missing_cell\n"} "*no subcircuit missing_cell*"

# trained codes: each run takes the twin's DQ with its package skew
set stand_in_run {
    set ::byte_eye_asked $byte_eye
    set dq {}
    for {set k 0} {$k < 8} {incr k} {lappend dq [list [expr {$k % 4}] [expr {10 + $k}]]}
    set figures {}
    for {set k 0} {$k < 8} {incr k} {dict set figures dq${k}_status [expr {$k == 7 ? 2 : 0}]}
    return [dict create figures $figures codes [dict create pu 14 pd 13 odt 14 vref 20 dq $dq] bit_times 1]
}
rename model::run model::run_product
proc model::run {dir header netlist vdd {byte_eye 1}} $stand_in_run
set folder [file join [pwd] build test_lane_codes]
set trained [lane::code_source $folder header netlist 1.8]
same trained_without_byte_eye $byte_eye_asked 0
same trained_trim [list [dict get $trained pu] [dict get $trained pd] [dict get $trained odt]] {14 13 14}
same trained_run1 [dict get $trained runs 1] {dq 7 coarse 3 fine 17 status 2}
same trained_run2 [dict get $trained runs 2] {dq 0 coarse 0 fine 10 status 0}
set skews $model::skews_ps
set model::skews_ps [lreplace $skews 7 7 59.8]
same trained_near_skew [dict get [lane::code_source $folder header netlist 1.8] runs 1 dq] 7
set model::skews_ps [lreplace $skews 0 0 -50]
fails trained_no_skew {lane::code_source $folder header netlist 1.8} "*no DQ with a package skew of -60 ps*"
set model::skews_ps $skews
rename model::run {}
rename model::run_product model::run
file delete -force $folder

# an operating point's cost shared by bits

set usage [dict create timing1 {cpu 100.0 memory_mb 120.0 iterations 10000} \
    run1 {cpu 400.0 memory_mb 150.0 iterations 40000} levels {cpu 1.0 memory_mb 10.0 iterations 50}]
set bits [dict create timing1 48 run1 192 levels 0]
set op {cpu 60.0 memory_mb 130.0 iterations 2400}
set charged [lane::charge $usage $bits $op {timing1 run1}]
same charge_short [dict get $charged timing1] {cpu 112.0 memory_mb 130.0 iterations 10480}
same charge_full [dict get $charged run1] {cpu 448.0 memory_mb 150.0 iterations 41920}
same charge_others [dict get $charged levels] [dict get $usage levels]
same charge_order_free [lane::charge $usage $bits $op {run1 timing1}] $charged
same charge_one_deck [dict get [lane::charge $usage $bits $op run1] run1 iterations] 42400
fails charge_missing_deck {lane::charge $usage $bits $op {timing1 run2}} "*no figures of run2*"
fails charge_no_bits {lane::charge $usage $bits $op levels} "*no simulated bits*"

# initial conditions from the operating point deck

set sweep {{0 0} {0 63} {1 0} {1 63}}
set target [file join [file dirname [file tempfile probe]] lane_ic_[pid].spice]
file delete $probe
same ic_nodes [lane::initial_conditions [file join $cases lane_op paths_op.txt] $sweep $target] 3
set lines [split [string trim [lane::slurp $target]] \n]
same ic_code_default [lindex $lines 0] ".param line_code=3"
same ic_plain_node [lsearch -inline -glob $lines ".ic v(vddq_rxdq)=*"] ".ic v(vddq_rxdq)=1.800000000000000e+00"
same ic_no_internal [lsearch -all -inline -glob $lines "*#*"] {}
same ic_no_copies [lsearch -all -inline -glob $lines "*copy*=*"] {}
foreach {node want} {bias {1.1 1.0 1.1 1.0} xmuxp.net8 {1.7 1.7 0.5 0.4}} {
    regexp "\\.ic v\\(xrxdq\\.xline\\.$node\\)=\\{(.*)\\}" [lsearch -inline -glob $lines "*xline.$node)*"] -> choice
    set got {}
    foreach code {0 1 2 3} {lappend got [expr [string map [list line_code $code] $choice]]}
    same ic_choice_$node $got $want
}
file delete $target
set count [lane::start_conditions [file join $cases lane_op lane_start.txt] $target]
same start_nodes $count 4
same start_lines [split [string trim [lane::slurp $target]] \n] [list \
    ".ic v(vddq_rxdq)=1.800000000000000e+00" ".ic v(dq_rx)=1.250000000000000e+00" \
    ".ic v(xlane.xdq_spare.n1)=3.000000000000000e-01" ".ic v(xlane.xtxdq.xser.n4)=1.890000000000000e+00"]
file delete $target
fails start_no_channel {lane::start_conditions [file join $cases lane_op lane_no_channel.txt] $target} "*no node of the channel*"
fails start_short {lane::start_conditions [file join $cases lane_op short.txt] $target} "*differ in number*"
fails start_absent {lane::start_conditions [file join $cases lane_op absent.txt] $target} "*no operating point*"
fails ic_missing_copy {lane::initial_conditions [file join $cases lane_op no_copy.txt] $sweep $target} "*no v(xcopy_mux0p.net8)*"
fails ic_no_values {lane::initial_conditions [file join $cases lane_op no_values.txt] $sweep $target} "*no variables and values*"
fails ic_short {lane::initial_conditions [file join $cases lane_op short.txt] $sweep $target} "*differ in number*"
fails ic_absent {lane::initial_conditions [file join $cases lane_op absent.txt] $sweep $target} "*no operating point*"


# eye plot inputs

same source_schematic [lane::netlist_source ".subckt restore a b\n.ends\n"] schematic
same source_extracted [lane::netlist_source [join [list "* NGSPICE file created from fine_stage.ext - technology: sky130A" \
    ".subckt fine_stage a" ".ends" "* NGSPICE file created from coarse_buf.ext - technology: sky130A" \
    "* NGSPICE file created from fine_stage.ext - technology: sky130A"] \n]] \
    "extracted layout of coarse_buf, fine_stage, schematic elsewhere"
same source_signoff [lane::netlist_source [join [list "* mux4, extracted by Magic" ".subckt mux4 a" ".ends" \
    "* fine_stage, extracted by Magic" ".subckt fine_stage a" ".ends"] \n]] \
    "extracted layout of fine_stage, mux4, schematic elsewhere"
same source_signoff_other [lane::netlist_source "* mux4, extracted by hand\n"] schematic
same source_other_comment [lane::netlist_source "* created from fine_stage.sch\n"] schematic
same revision_form [regexp {^[0-9a-f]{12}( with uncommitted changes)?$} [lane::revision]] 1

# the lane's eye file, read back by model/eye_plot.py on the synthetic pad of tests/cases/eye_run
set eye_run [file join $root build test_lane_eye]
file delete -force $eye_run
file mkdir $eye_run
foreach name {run2_pad.txt run2_bits.txt} {file copy [file join $cases eye_run $name] $eye_run}
set figures [dict create case "synthetic pad" corner tt source schematic commit none command "tclsh tests/test_lane.tcl" \
    ui_s 500e-12 t0_s 2e-9 first_bit 8 last_bit 39 delay_s 1.3e-9 window_start_s 6e-9 window_stop_s 22e-9 \
    vref_v 1.31 vref_code 18 height_mv 600.00 width_ps 480.00]
lane::write_eye [file join $eye_run run2_eye.txt] $figures
set plotted [catch {exec python3 [file join $root model eye_plot.py] --run $eye_run --out [file join $eye_run eye.png] 2>@1} printed]
same eye_plot_reads_lane_file [list $plotted [regexp -line {^eye_height_mv = 600.0$} $printed] \
    [regexp -line {^eye_width_ps = 480.0$} $printed]] {0 1 1}
lane::write_eye [file join $eye_run run2_eye.txt] [dict replace $figures height_mv 1200.00]
same eye_plot_rejects_wrong_height [catch {exec python3 [file join $root model eye_plot.py] --run $eye_run \
    --out [file join $eye_run eye_wrong.png] 2>@1}] 1

# the opening as the lane measures it, which eye_plot.py must measure again within its tolerance
set times {}
set pad {}
foreach line [split [lane::slurp [file join $cases eye_run run2_pad.txt]] \n] {
    if {[llength $line] == 2 && [string is double -strict [lindex $line 0]]} {lappend times [lindex $line 0]; lappend pad [lindex $line 1]}
}
set sent {}
foreach line [split [lane::slurp [file join $cases eye_run run2_bits.txt]] \n] {
    if {[llength $line] == 5 && [string is integer -strict [lindex $line 0]]} {lappend sent [lindex $line 2]}
}
set indices {}
for {set k 8} {$k <= 39} {incr k} {lappend indices $k}
set eye [measure eye_height $times $pad 2e-9 500e-12 $sent $indices 0 3e-9 2e-12]
set delay [dict get $eye delay]
set eye [measure eye_height $times $pad 2e-9 500e-12 $sent $indices [expr {$delay - 4e-12}] [expr {$delay + 4e-12}] 0.5e-12]
set level [expr {([dict get $eye top] + [dict get $eye bottom]) / 2}]
set crossings {}
foreach c [measure crossings $times $pad $level both] {if {$c > 6e-9 && $c < 22e-9} {lappend crossings $c}}
set width [measure eye_width $crossings 500e-12]
lane::write_eye [file join $eye_run run2_eye.txt] [dict merge $figures [dict create delay_s [format %.6e [dict get $eye delay]] \
    height_mv [format %.2f [expr {[dict get $eye height] * 1e3}]] width_ps [format %.2f [expr {$width * 1e12}]]]]
set plotted [catch {exec python3 [file join $root model eye_plot.py] --run $eye_run --out [file join $eye_run eye.png] 2>@1} printed]
same eye_plot_agrees_with_lane_measure [list $plotted [format %.1f [expr {[dict get $eye height] * 1e3}]] \
    [format %.1f [expr {$width * 1e12}]]] {0 800.0 480.0}

fails eye_file_line_break {lane::write_eye [file join $eye_run run2_eye.txt] [dict create command "a\nb"]} "*line break*"
file delete -force $eye_run

summary
