#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench lib]
package require header
set cases [file join $root tests cases]
set work [file join $root build test_header]
file delete -force $work
file mkdir $work

source [file join $root tests check.tcl]

proc slurp {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# derived copy of a cut-down kit

set derived [header derive [file join $cases header_off.spice] [file join $work cut]]
same derived_path $derived [file join $work cut derived_header.spice]
set text [slurp $derived]
set includes [regexp -all -inline -line {^\.include\s+.*$} $text]
same derived_fet_copy [lindex $includes 0] ".include [file join $work cut parameters_fet_tt.spice]"
same derived_res_copy [lindex $includes 1] ".include [file join $work cut parameters_res_nom.spice]"
same derived_models_kept [lindex $includes 3] ".include [file join $cases header_kit models_fet.spice]"
same derived_seed_kept [regexp -line {^\.option seed=3$} $text] 1
same derived_temp_vdd_kept [regexp -line {^\.temp 25\n\.param vdd=1.8$} $text] 1
same derived_mismatch_switch_kept [regexp -line {^\.param MC_MM_SWITCH=1$} $text] 1
same stripped_fet [slurp [file join $work cut parameters_fet_tt.spice]] [join {
    {* cut-down parameter file}
    {.param sw_tox_lv_corner = {4.148e-09+corner_factor*0.0}}
    {.param sw_polycd = {0.0+corner_factor*0.0}}
    {.param sw_nw_rs_mult = {1.0+corner_factor*0.0}}
    {}} \n]
same stripped_spaced_term [string trim [slurp [file join $work cut parameters_cap_nom.spice]]] \
    {.param sw_li_cap = {1.0+corner_factor*0.0}}
same untouched_kit [string match *AGAUSS* [slurp [file join $cases header_kit parameters_fet_tt.spice]]] 1
same switch_value [header switch ".param A=1 MC_PR_SWITCH = 0\n* .param MC_PR_SWITCH=1"] 0

# refused headers

fails switch_on {header derive [file join $cases header_on.spice] [file join $work on]} "*MC_PR_SWITCH=1*"
fails switch_missing {header derive [file join $cases header_no_switch.spice] [file join $work none]} "*does not set MC_PR_SWITCH*"
fails include_missing {header derive [file join $cases header_missing_include.spice] [file join $work missing]} \
    "*parameters_res_absent.spice, which does not exist*"
fails odd_term {header derive [file join $cases header_odd_term.spice] [file join $work odd]} "*unrecognised*"
fails header_missing {header derive [file join $cases absent.spice] [file join $work absent]} "*cannot read*"

# same waveforms from the kit's header and the derived one

set kit [file join $work kit.spice]
set fd [open $kit w]
puts -nonewline $fd [exec tclsh [file join $root bench corner.tcl] tt]
close $fd
set kit_derived [header derive $kit [file join $work kit]]
set fd [open [file join $work .spiceinit] w]
puts $fd "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $fd
foreach name {kit derived} model [list $kit $kit_derived] {
    set deck [file join $work chain_$name.sp]
    set fd [open $deck w]
    puts $fd "inverter chain\n.include $model"
    puts $fd ".subckt inverter a y vdd vss"
    puts $fd "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    puts $fd "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15"
    puts $fd ".ends"
    puts $fd "vdd vdd 0 {vdd}"
    puts $fd "vin n0 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)"
    for {set k 0} {$k < 4} {incr k} {puts $fd "x$k n$k n[expr {$k + 1}] vdd 0 inverter"}
    puts $fd "r4 n4 0 100k"
    puts $fd ".tran 2p 2n\n.control\nrun\nset wr_singlescale\noption numdgt=12"
    puts $fd "wrdata [file join $work chain_$name.txt] v(n1) v(n4) i(vdd)\nquit\n.endc\n.end"
    close $fd
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    report ngspice_$name [expr {!$status && [file size [file join $work chain_$name.txt]] > 1000}] $log
}
report waveforms_identical [expr {[slurp [file join $work chain_kit.txt]] eq [slurp [file join $work chain_derived.txt]]}] \
    "the derived header changed the inverter chain's waveforms"

summary
