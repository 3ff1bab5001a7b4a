#!/usr/bin/env tclsh
# usage: tclsh bench/review/integration.tcl CORNER ?FOLDER? ?PARALLEL?
# The lane's transmit driver, channel and receive front end on 40 bits of
# prbs7, run with the landed gear, with trap and against converged references
# (reltol 1e-4, gear and trap).  Prints how far each moves the crossings at
# the receive pad and at the deskew line's output from the gear reference.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bench lib]
package require measure
package require header

lassign $argv corner folder parallel
if {$parallel eq ""} {set parallel 3}
if {$corner ni {tt ss ff}} {
    puts stderr "usage: tclsh bench/review/integration.tcl tt|ss|ff ?FOLDER? ?PARALLEL?"
    exit 2
}
if {$folder eq ""} {set folder [file join $root build review integration_$corner]}
file mkdir $folder
set folder [file normalize $folder]

proc spit {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

set header [header derive [file join $root build hdr $corner.spice] $folder]
exec tclsh [file join $root bench stdcells.tcl] [file join $folder stdcells.spice] buf_2

# prbs7 from 3 ns with 40 ps edges, a breakpoint-free source
set points {0 0}
set level 0
set k 0
foreach bit [measure prbs7 0x7f 40] {
    set t [expr {3e-9 + $k * 500e-12}]
    if {$bit != $level} {
        lappend points [format %.4e [expr {$t - 20e-12}]] $level [format %.4e [expr {$t + 20e-12}]] $bit
        set level $bit
    }
    incr k
}
set tstop 25e-9

# a behavioural pwl continues its last slope past its last point
lappend points 1 $level

set settings {
    gear {method=gear}
    trap {method=trap chgtol=1e-12}
    gear_reference {method=gear reltol=1e-4}
    trap_reference {method=trap reltol=1e-4 chgtol=1e-12}
    trap_fine {method=trap reltol=1e-5 chgtol=1e-12}
}
spit [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
set lines [list "lane front end" ".include $header" ".include [file join $folder stdcells.spice]"]
foreach cell {drv_pre pu_leg pd_leg esd_pad bias_gen vref_dac preamp tail_dac fine_stage restore coarse_buf mux4} {
    lappend lines ".include [file join $root build xschem $cell.spice]"
}
foreach level {drv6 odt channel deskew_line} {lappend lines ".include [file join $root spice $level.sp]"}
lappend lines "vddq vddq 0 {vdd}" "vbench vbench 0 {vdd}"
lappend lines "bpat pat 0 v = {vdd} * pwl(time, [join $points {, }])"
lappend lines "xsrc pat 0 0 vbench vbench din sky130_fd_sc_hd__buf_2"
lappend lines "xdrv din 0 vddq vddq vddq 0 0 vddq vddq 0 vddq core_tx vddq 0 drv6"
lappend lines "xpad_tx pad_tx core_tx vddq 0 esd_pad"
lappend lines "xline 0 pad_tx 0 0 pad_rx 0 0 dq_bundle"
lappend lines "xpad_rx pad_rx core_rx vddq 0 esd_pad"
lappend lines "xodt vddq vddq vddq vddq 0 0 core_rx vddq 0 odt"
lappend lines "xbias 0 ib_pre ib_pre_dqs ib_line ib_line_dqs vddq 0 bias_gen"
lappend lines "xvref vddq 0 vddq 0 0 vref vddq 0 vref_dac"
lappend lines "xpre core_rx vref ib_pre pre_p pre_n vddq 0 preamp"
lappend lines "xdeskew pre_p pre_n vddq 0 0 0 0 0 0 vddq ib_line line_p line_n vddq 0 deskew_line"
set body [join $lines \n]
set jobs {}
foreach {name options} $settings {
    set deck [file join $folder $name.sp]
    spit $deck "$body\n.option $options klu\n.tran 2p $tstop 0 10p\n.control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata [file join $folder $name.txt] v(core_rx) v(line_p) v(line_n)\nrusage all\nquit\n.endc\n.end\n"
    lappend jobs $name $deck
}

# at most parallel at a time
proc run {folder name deck} {
    cd $folder
    set fd [open "|/usr/bin/time -f %M ngspice -b $deck 2>@1" r]
    return $fd
}
set pending $jobs
set running {}
while {[llength $pending] || [llength $running]} {
    while {[llength $running] / 2 < $parallel && [llength $pending]} {
        set pending [lassign $pending name deck]
        lappend running $name [run $folder $name $deck]
    }
    set running [lassign $running name fd]
    set log [read $fd]
    if {[catch {close $fd} message]} {
        spit [file join $folder $name.log] $log
        puts stderr "$name: ngspice failed: $message"
        exit 1
    }
    spit [file join $folder $name.log] $log
    if {![regexp {Total iterations\s*=\s*(\d+)} $log -> iterations($name)]} {
        puts stderr "$name: no iteration count"
        exit 1
    }
}

proc edges {folder name threshold} {
    set table [measure read_wrdata [file join $folder $name.txt]]
    set times [measure column $table time]
    set pad [measure crossings $times [measure column $table v(core_rx)] $threshold]
    set difference [lmap p [measure column $table v(line_p)] n [measure column $table v(line_n)] {expr {$p - $n}}]
    return [list $pad [measure crossings $times $difference 0.0]]
}

set table [measure read_wrdata [file join $folder gear_reference.txt]]
set pad [lrange [measure column $table v(core_rx)] [expr {[llength [measure column $table time]] / 4}] end]
set threshold [expr {([tcl::mathfunc::max {*}$pad] + [tcl::mathfunc::min {*}$pad]) / 2}]
foreach reference {gear_reference trap_reference trap_fine} {
    lassign [edges $folder $reference $threshold] reference_pad reference_line
    if {[llength $reference_pad] < 16 || [llength $reference_line] < 16} {
        puts stderr "$reference: [llength $reference_pad] pad and [llength $reference_line] line crossings"
        exit 1
    }
    foreach name {gear trap gear_reference trap_reference trap_fine} {
        if {$name eq $reference} continue
        lassign [edges $folder $name $threshold] pad line
        foreach node {pad line} {
            set wanted [set reference_$node]
            set got [set $node]
            if {[llength $got] != [llength $wanted]} {
                puts stderr "$name: [llength $got] $node crossings against [llength $wanted] in $reference"
                exit 1
            }
            set worst 0.0
            foreach a $got b $wanted {set worst [expr {max($worst, abs($a - $b))}]}
            puts "${name}_${node}_from_${reference}_ps = [format %.2f [expr {$worst * 1e12}]]"
        }
    }
}
foreach name {gear trap gear_reference trap_reference trap_fine} {puts "${name}_iterations = $iterations($name)"}
