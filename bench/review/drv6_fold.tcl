#!/usr/bin/env tclsh
# usage: tclsh bench/review/drv6_fold.tcl CORNER ?FOLDER?
# Pad crossings of drv6 into odt with the segments folded by m against six
# and four separate instances, on 60 bits of prbs7 at 2 Gb/s.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bench lib]
package require measure
package require header

lassign $argv corner folder
if {$corner ni {tt ss ff}} {
    puts stderr "usage: tclsh bench/review/drv6_fold.tcl tt|ss|ff ?FOLDER?"
    exit 2
}
if {$folder eq ""} {set folder [file join $root build review fold_$corner]}
file mkdir $folder
set folder [file normalize $folder]

proc spit {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc slurp {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

set header [header derive [file join $root build hdr $corner.spice] $folder]
exec tclsh [file join $root bench stdcells.tcl] [file join $folder stdcells.spice] inv_2 inv_4

# separate segments, as drawn
set codes {pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]}
set lines [list ".subckt drv6 din $codes pad VDDQ VSS"]
for {set k 0} {$k < 6} {incr k} {
    set pg [lmap b {5 4 3 2 1 0} {set b pg${k}_$b}]
    set ng [lmap b {5 4 3 2 1 0} {set b ng${k}_$b}]
    lappend lines "xpre$k din $codes $pg $ng VDDQ VSS drv_pre"
    lappend lines "xpu$k $pg pad VDDQ VSS pu_leg" "xpd$k $ng pad VDDQ VSS pd_leg"
}
lappend lines "cw_din din VSS 8f" "cw_pad pad VSS 20f" ".ends drv6"
set pg {pg_5 pg_4 pg_3 pg_2 pg_1 pg_0}
set ng {ng_5 ng_4 ng_3 ng_2 ng_1 ng_0}
set odt_codes [lrange $codes 0 4]
lappend lines ".subckt odt en $odt_codes pad VDDQ VSS"
lappend lines "xpre en $odt_codes VSS VSS VSS VSS VSS $pg $ng VDDQ VSS drv_pre"
for {set k 0} {$k < 4} {incr k} {lappend lines "xleg$k $pg pad VDDQ VSS pu_leg"}
lappend lines "cw_pad pad VSS 12f" ".ends odt"
spit [file join $folder separate.spice] [join $lines \n]\n

# prbs7 bits from 3 ns
set bits [measure prbs7 0x7f 60]
set points {0 0}
set level 0
set k 0
foreach bit $bits {
    set t [expr {3e-9 + $k * 500e-12}]
    if {$bit != $level} {
        lappend points [format %.4e $t] [expr {$level ? {vdd} : 0}] [format %.4e [expr {$t + 40e-12}]] [expr {$bit ? {vdd} : 0}]
        set level $bit
    }
    incr k
}
set stimulus "vpat pat 0 pwl([join [lmap p $points {expr {$p eq {vdd} ? {{vdd}} : $p}}]])"

spit [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
set jobs {}
foreach name {folded separate} levels [list [list [file join $root spice drv6.sp] [file join $root spice odt.sp]] \
        [list [file join $folder separate.spice]]] {
    set lines [list "drv6 folding check" ".include $header" ".include [file join $folder stdcells.spice]"]
    foreach cell {drv_pre pu_leg pd_leg} {lappend lines ".include [file join $root build xschem $cell.spice]"}
    foreach level $levels {lappend lines ".include $level"}
    lappend lines "vdrv VDDQ 0 {vdd}" "vstd VSTD 0 {vdd}" $stimulus
    lappend lines "xsrc1 pat 0 0 VSTD VSTD pat_n sky130_fd_sc_hd__inv_2"
    lappend lines "xsrc2 pat_n 0 0 VSTD VSTD din sky130_fd_sc_hd__inv_4"
    lappend lines "xdut din 0 VDDQ VDDQ VDDQ 0 0 VDDQ VDDQ 0 VDDQ pad VDDQ 0 drv6"
    lappend lines "cpad pad 0 200f" "tline pad 0 far 0 z0=50 td=150p" "cfar far 0 200f"
    lappend lines "xodt VDDQ VDDQ VDDQ VDDQ 0 0 far VDDQ 0 odt"
    lappend lines ".option method=gear klu" ".tran 2p 34n" ".control" "run" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=12" "wrdata [file join $folder $name.txt] v(pad) v(far)" "rusage all" "quit" ".endc" ".end"
    spit [file join $folder $name.sp] [join $lines \n]\n
    cd $folder
    lappend jobs $name [open "|/usr/bin/time -f %M ngspice -b [file join $folder $name.sp] 2>@1" r]
    cd $root
}
foreach {name fd} $jobs {
    set log [read $fd]
    if {[catch {close $fd} message]} {
        puts stderr "$name: ngspice failed: $message"
        exit 1
    }
    spit [file join $folder $name.log] $log
    regexp {Total iterations\s*=\s*(\d+)} $log -> iterations($name)
    set memory($name) [lindex [split [string trim $log] \n] end]
}

set worst 0.0
foreach node {v(pad) v(far)} {
    foreach name {separate folded} {
        set table [measure read_wrdata [file join $folder $name.txt]]
        set times [measure column $table time]
        set values [measure column $table $node]
        if {$name eq "separate"} {
            set settled [lrange $values [expr {[llength $values] / 10}] end]
            set threshold [expr {([tcl::mathfunc::max {*}$settled] + [tcl::mathfunc::min {*}$settled]) / 2}]
        }
        set cross($name) [measure crossings $times $values $threshold]
    }
    if {[llength $cross(folded)] != [llength $cross(separate)] || [llength $cross(folded)] < 20} {
        puts stderr "$node: [llength $cross(folded)] crossings folded against [llength $cross(separate)] separate"
        exit 1
    }
    foreach a $cross(folded) b $cross(separate) {set worst [expr {max($worst, abs($a - $b))}]}
}
puts "crossings = [llength $cross(folded)]"
puts "moved_ps = [format %.3f [expr {$worst * 1e12}]]"
foreach name {folded separate} {
    puts "${name}_iterations = $iterations($name)"
    puts "${name}_peak_memory_mb = [format %.0f [expr {$memory($name) / 1024.0}]]"
}
