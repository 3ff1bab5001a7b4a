#!/usr/bin/env tclsh
# usage: tclsh xschem/draw.tcl CELL
# xschem joins any pin or wire end that lies on a wire, so every net gets its
# own trunk row and every drop its own column; a wire never crosses a pin.

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval cell {
    variable ports {}
    variable rails {}
    variable labelled {}
    variable devices {}
    variable notes {}
}

proc port {name dir} {lappend cell::ports $name $dir}
proc rail {args} {lappend cell::rails {*}$args}

# a bus port stands alone, and its bits are labelled at the pins like rails
proc bus_port {name msb lsb dir} {
    lappend cell::ports "$name\[$msb:$lsb\]" $dir
    for {set i $msb} {$i >= $lsb} {incr i -1} {lappend cell::labelled "$name\[$i\]"}
}

# kind name pins properties
proc device {kind name pins properties} {
    lappend cell::devices [list $kind $name $pins $properties]
}
proc nmos {name pins properties} {device nmos $name $pins [dict merge {model nfet_01v8 nf 1 mult 1} $properties]}
proc pmos {name pins properties} {device pmos $name $pins [dict merge {model pfet_01v8 nf 1 mult 1} $properties]}
proc res {name pins properties} {device res $name $pins [dict merge {model res_high_po mult 1} $properties]}
proc mim {name pins properties} {device mim $name $pins [dict merge {model cap_mim_m3_1 MF 1} $properties]}
proc diode {name pins properties} {device diode $name $pins [dict merge {model diode_pw2nd_05v5_esd} $properties]}
proc wire_cap {name pins value} {device wire $name $pins [list value $value]}

# one reason for a group of devices
proc note {names text} {lappend cell::notes [list $names $text]}

set pin_offsets {
    nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pmos {S {20 -30} G {-20 0} D {20 30} B {20 0}}
    res {P {0 -30} M {0 30} B {-20 0}}
    mim {c0 {0 -30} c1 {0 30}}
    diode {a {0 30} c {0 -30}}
    wire {p {0 -30} m {0 30}}
}

set junctions {ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

proc symbol_line {kind name properties x} {
    global junctions
    set p $properties
    switch -- $kind {
        nmos - pmos {
            set symbol sky130_fd_pr/[dict get $p model].sym
            set attributes "name=$name W=[dict get $p W] L=[dict get $p L] nf=[dict get $p nf] mult=[dict get $p mult] model=[dict get $p model] spiceprefix=X\n$junctions"
        }
        res {
            set symbol sky130_fd_pr/[dict get $p model].sym
            set attributes "name=$name W=[dict get $p W] L=[dict get $p L] model=[dict get $p model] spiceprefix=X mult=[dict get $p mult]"
        }
        mim {
            set symbol sky130_fd_pr/[dict get $p model].sym
            set attributes "name=$name model=[dict get $p model] W=[dict get $p W] L=[dict get $p L] MF=[dict get $p MF] spiceprefix=X"
        }
        diode {
            set symbol sky130_fd_pr/diode.sym
            set attributes "name=$name model=[dict get $p model] area=[dict get $p area] perim=[dict get $p perim] spiceprefix=X"
        }
        wire {
            set symbol capa.sym
            set attributes "name=$name m=1 value=[dict get $p value]"
        }
    }
    return "C {$symbol} $x 0 0 0 {$attributes}"
}

proc draw {cellname} {
    global root pin_offsets
    set rails [concat $cell::rails $cell::labelled]
    set portdirs [dict create]
    foreach {name dir} $cell::ports {dict set portdirs $name $dir}

    # place devices and collect pin points by net
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set up [dict create]
    set down [dict create]
    set x 300
    set spacing 140
    foreach item $cell::devices {
        lassign $item kind name pins properties
        lappend lines [symbol_line $kind $name $properties $x]
        set offsets [dict get $pin_offsets $kind]
        if {[lsort [dict keys $offsets]] ne [lsort [dict keys $pins]]} {
            error "$cellname $name: pins [dict keys $pins], symbol has [dict keys $offsets]"
        }
        dict for {pin net} $pins {
            lassign [dict get $offsets $pin] dx dy
            set px [expr {$x + $dx}]
            set py $dy
            if {$net in $rails} {
                lappend lines "C {lab_pin.sym} $px $py 0 0 {name=l_${name}_$pin sig_type=std_logic lab=$net}"
                continue
            }
            if {$kind in {nmos pmos} && $pin eq "B"} {error "$cellname $name: body on signal net $net"}
            if {$py > 0} {dict lappend down $net [list $px $py]} else {dict lappend up $net [list $px $py]}
        }
        incr x $spacing
    }
    set right $x

    # trunks, verticals and ports
    set nets [lsort -unique [concat [dict keys $up] [dict keys $down]]]
    foreach name [dict keys $portdirs] {
        if {$name ni $rails && $name ni $nets && ![string match {*:*} $name]} {error "$cellname: port $name has no pin"}
    }
    set top -80
    set bottom 80
    set left 200
    set joined 0
    foreach net $nets {
        if {[dict exists $up $net] && [dict exists $down $net]} {incr joined}
    }
    set portx [expr {$left - 20 * $joined - 60}]
    foreach net $nets {
        set count 0
        foreach side [list $up $down] {
            if {[dict exists $side $net]} {incr count [llength [dict get $side $net]]}
        }
        if {$count < 2 && ![dict exists $portdirs $net]} {error "$cellname: net $net has one pin"}
        set ys {}
        foreach {side y step} [list $up top -20 $down bottom 20] {
            if {![dict exists $side $net]} continue
            set ytrunk [set $y]
            incr $y $step
            set xs {}
            foreach point [dict get $side $net] {
                lassign $point px py
                lappend lines "N $px $py $px $ytrunk {}"
                lappend xs $px
            }
            lappend ys [list $ytrunk $xs]
        }
        set extra {}
        if {[llength $ys] == 2} {
            lappend extra $left
            lappend lines "N $left [lindex $ys 0 0] $left [lindex $ys 1 0] {}"
            incr left -20
        }
        if {[dict exists $portdirs $net]} {
            set symbol [dict get {in ipin.sym out opin.sym io iopin.sym} [dict get $portdirs $net]]
            set xport [expr {$portx - 40 * [lsearch -exact [dict keys $portdirs] $net]}]
            set yport [lindex $ys 0 0]
            lappend lines "C {$symbol} $xport $yport 0 0 {name=p[incr ::portcount] lab=$net}"
            set extra_port $xport
        } else {
            set extra_port {}
        }
        foreach trunk $ys {
            lassign $trunk ytrunk xs
            set span [concat $xs $extra]
            if {$trunk eq [lindex $ys 0] && $extra_port ne ""} {lappend span $extra_port}
            set span [lsort -integer -unique $span]
            if {[llength $span] > 1} {
                # one segment between each neighbouring pair, so every drop ends on an endpoint
                for {set i 1} {$i < [llength $span]} {incr i} {
                    lappend lines "N [lindex $span [expr {$i - 1}]] $ytrunk [lindex $span $i] $ytrunk {}"
                }
            }
        }
    }
    if {$left <= $portx} {error "$cellname: too many joined nets for the left margin"}

    # rail ports stand alone and join their labels by name
    set i 0
    foreach name [dict keys $portdirs] {
        if {$name ni $rails && ![string match {*:*} $name]} continue
        set symbol [dict get {in ipin.sym out opin.sym io iopin.sym} [dict get $portdirs $name]]
        lappend lines "C {$symbol} [expr {$portx - 40 * [lsearch -exact [dict keys $portdirs] $name]}] [expr {$bottom + 20}] 0 0 {name=p[incr ::portcount] lab=$name}"
    }

    # reasons
    set y [expr {$bottom + 60}]
    foreach item $cell::notes {
        lassign $item names text
        lappend lines "T {[join $names {, }]: $text} 300 $y 0 0 0.25 0.25 {}"
        incr y 30
    }
    lappend lines "T {drawn by xschem/draw.tcl from xschem/src/$cellname.tcl} 300 [expr {$top - 60}] 0 0 0.25 0.25 {}"

    set out [open [file join $root xschem $cellname.sch] w]
    puts $out [join $lines \n]
    close $out
}

set portcount 0
set cellname [lindex $argv 0]
if {$cellname eq ""} {
    puts stderr "usage: tclsh xschem/draw.tcl CELL"
    exit 2
}
source [file join $root xschem src $cellname.tcl]
draw $cellname
