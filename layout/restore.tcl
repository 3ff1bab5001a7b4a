snap internal
set grid 200

proc u {um} { expr {int(round($um * $::grid))} }

proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# device cells
# The kit's procedures draw at the origin of the edit cell and return no
# terminal list, so each device kind is drawn once in a cell of its own and
# its contacts are read back from the saved file.
set probes {}
set bare {}
set stubs {}

proc probe {kind w l gate_side {nf 1}} {
    set key "$kind $w $l $gate_side $nf"
    if {[dict exists $::probes $key]} { return [dict get $::probes $key] }
    set cell restore_dev[dict size $::probes]
    load $cell
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    if {[string match res_* $kind]} {
        dict set p wmax $w
    } else {
        dict set p guard 0
        dict set p nf $nf
        dict set p topc [expr {$gate_side > 0}]
        dict set p botc [expr {$gate_side < 0}]
    }
    dict set p w $w
    dict set p l $l
    sky130::sky130_fd_pr__${kind}_draw $p
    save $cell
    set layers {}
    set section ""
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\w+) >>} $line -> section]} { continue }
        if {[lindex $line 0] eq "rect"} { dict lappend layers $section [lrange $line 1 4] }
    }
    close $file
    if {[string match res_* $kind]} {
        set taps [concat {*}[lmap layer {psubdiffcont nsubdiffcont} {expr {[dict exists $layers $layer] ? [dict get $layers $layer] : {}}}]]
    } else {
        # no guard ring: the outline of everything but the well
        set taps [concat {*}[dict values [dict remove $layers nwell checkpaint]]]
    }
    set ring [list [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 0}]] [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 1}]] \
                  [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 2}]] [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 3}]]]
    if {[string match res_* $kind]} {
        set pads [lsort -integer -index 1 [dict get $layers xpolycontact]]
        set geometry [dict create cell $cell ring $ring bottom [lindex $pads 0] top [lindex $pads 1]]
    } else {
        set contacts [concat {*}[lmap layer {ndiffc pdiffc} {expr {[dict exists $layers $layer] ? [dict get $layers $layer] : {}}}]]
        set strips [lsort -integer -index 0 $contacts]
        set gates [lsort -integer -index 0 [dict get $layers polycont]]
        if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
            error "$kind nf $nf: [llength $strips] contact strips and [llength $gates] gate contacts"
        }
        set geometry [dict create cell $cell ring $ring left [lindex $strips 0] right [lindex $strips end] gate [lindex $gates 0]]
        for {set i 0} {$i <= $nf} {incr i} { dict set geometry s$i [lindex $strips $i] }
        for {set i 0} {$i < $nf} {incr i} { dict set geometry g$i [lindex $gates $i] }
    }
    dict set ::probes $key $geometry
    load restore_build
    return $geometry
}

# Place a device with its outline's left edge at x and its outline's edge
# nearest the axis at y; side is 1 above the axis and -1 below, where the
# device is drawn upside down so that its gate contact faces away from the
# axis. Transistors have no guard ring of their own and take their taps from
# the strip under each rail; the outline of a poly load is its ring.
proc device {name kind w l x y side {nf 1}} {
    set g [probe $kind $w $l $side $nf]
    lassign [dict get $g ring] rx1 ry1 rx2 ry2
    set dx [expr {$x - $rx1}]
    set dy [expr {$side > 0 ? $y - $ry1 : $y - $ry2}]
    box $dx $dy $dx $dy
    getcell [dict get $g cell] child 0 0 parent $dx $dy
    set placed [dict create side $side]
    dict for {key r} [dict remove $g cell] {
        lassign $r x1 y1 x2 y2
        dict set placed $key [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    dict set placed nf $nf
    set ::dev($name) $placed
    if {[string match res_* $kind]} { ring_tie $name }
    return [expr {$rx2 + $dx}]
}

proc right_edge {name} { lindex [dict get $::dev($name) ring] 2 }

# ring tie of a poly load: a contact on the ring's corner nearest the axis,
# under the rail
proc ring_tie {name} {
    lassign [dict get $::dev($name) ring] x1 y1 x2 y2
    set side [dict get $::dev($name) side]
    set band [expr {$side > 0 ? $y1 + 17 : $y2 - 17}]
    paint_box viali $x1 [expr {$band - 17}] [expr {$x1 + 34}] [expr {$band + 17}]
    paint_box metal1 [expr {$x1 - 10}] [expr {$band - 40}] [expr {$x1 + 74}] [expr {$band + 40}]
    via1 [expr {$x1 + 32}] $band
}

proc via1 {x y} {
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    paint_box metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    paint_box metal2 [expr {$x - 32}] [expr {$y - 30}] [expr {$x + 32}] [expr {$y + 30}]
}

proc via2 {x y} {
    paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    paint_box metal2 [expr {$x - 37}] [expr {$y - 30}] [expr {$x + 37}] [expr {$y + 30}]
    paint_box metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

# horizontal metal2 track through the given x places
proc track {y args} {
    set xs [lsort -integer $args]
    paint_box metal2 [expr {[lindex $xs 0] - 40}] [expr {$y - 30}] [expr {[lindex $xs end] + 40}] [expr {$y + 30}]
}

# vertical metal3 with a via2 on each listed track
proc drop {x args} {
    set ys [lsort -integer $args]
    paint_box metal3 [expr {$x - 40}] [expr {[lindex $ys 0] - 40}] [expr {$x + 40}] [expr {[lindex $ys end] + 40}]
    foreach y $ys { via2 $x $y }
}

# terminal x and a metal1 stub from the terminal to a track at y
proc pin {name terminal y} {
    lassign [dict get $::dev($name) $terminal] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    if {$terminal eq "gate" || [string match g* $terminal]} {
        paint_box metal1 [expr {$x - 29}] $y [expr {$x + 29}] [expr {($y1 + $y2) / 2}]
    } elseif {$terminal in {left right} || [string match s* $terminal]} {
        # The stub reaches 0.45 um into the strip, and the kit's metal1 over
        # the rest of the strip is taken off once the cell is flat, so that
        # a drain does not run beside its source for the device's whole width.
        if {$y < $y1} {
            set reach [expr {$y1 + 90}]
            lappend ::bare viali [list [expr {$x1 - 20}] [expr {$reach - 20}] [expr {$x2 + 20}] [expr {$y2 + 20}]]
            lappend ::bare metal1 [list [expr {$x1 - 20}] $reach [expr {$x2 + 20}] [expr {$y2 + 20}]]
        } else {
            set reach [expr {$y2 - 90}]
            lappend ::bare viali [list [expr {$x1 - 20}] [expr {$y1 - 20}] [expr {$x2 + 20}] [expr {$reach + 20}]]
            lappend ::bare metal1 [list [expr {$x1 - 20}] [expr {$y1 - 20}] [expr {$x2 + 20}] $reach]
        }
        paint_box metal1 [expr {$x1 - 6}] $y [expr {$x2 + 6}] $reach
        lappend ::stubs [list [expr {$x1 - 6}] $y [expr {$x2 + 6}] $reach]
    } else {
        paint_box metal1 [expr {$x1 + 10}] $y [expr {$x2 - 10}] [expr {($y1 + $y2) / 2}]
    }
    via1 $x $y
    return $x
}

# every strip of one parity (0 even, 1 odd) or every gate to a track at y
proc strips {name parity y} {
    set nf [dict get $::dev($name) nf]
    set xs {}
    for {set i $parity} {$i <= $nf} {incr i 2} { lappend xs [pin $name s$i $y] }
    return $xs
}

proc gates {name y} {
    set xs {}
    for {set i 0} {$i < [dict get $::dev($name) nf]} {incr i} { lappend xs [pin $name g$i $y] }
    return $xs
}

file delete -force restore.mag restore.gds
load restore_build

# tracks beside the axis, rails and channels, in um from the axis
set level(ctail) 0
set level(near1) [u 0.5]
set level(near2) [u 1.0]
set level(near3) [u 1.5]
set level(near4) [u 2.0]
set nmos_edge [u 2.5]
set tap_width 68
set nmos_dev [expr {$nmos_edge + $tap_width + [u 0.3]}]
set gap [u 0.8]

# The amplifier tail is split either side of its pair, with the tail node
# on a track of its own.
set x_bias [u 0.4]

proc nmos_row {side} {
    set s $side
    set x [expr {[device R$s res_high_po_0p69 1 5 [u 2.6] [expr {$::nmos_edge * $s}] $s] + [u 1.0]}]
    set y [expr {$::nmos_dev * $s}]
    foreach name {quad_left quad_right} {
        set x [expr {[device $name$s nfet_01v8 1.5 0.15 $x $y $s] + $::gap}]
    }
    set x [expr {[device tail$s nfet_01v8 3 1 $x $y $s 2] + $::gap}]
    foreach name {follower1 follower2 follower3} {
        set x [expr {[device $name$s nfet_01v8_lvt 3.333 0.15 $x $y $s] + $::gap}]
    }
    set x [expr {[device sink$s nfet_01v8 2 1 $x $y $s 4] + $::gap}]
    set x [expr {[device bleed_mirror$s nfet_01v8 3.2 1 $x $y $s] + $::gap}]
    set x [expr {[device amp_tail_l$s nfet_01v8 4 0.5 $x $y $s 4] + $::gap}]
    foreach name {amp_mirror_a amp_mirror_b amp_out_a amp_out_b} {
        set x [expr {[device $name$s nfet_01v8_lvt 4 0.15 $x $y $s] + $::gap}]
    }
    set x [expr {[device amp_tail_r$s nfet_01v8 4 0.5 $x $y $s 4] + $::gap}]
    set x [expr {[device bleed_out$s nfet_01v8 3.2 1 $x $y $s] + $::gap}]
    return $x
}

set x_y_drop [nmos_row 1]
nmos_row -1

proc center {name} {
    lassign [dict get $::dev($name) ring] x1 y1 x2 y2
    expr {($x1 + $x2) / 2}
}

proc far_edge {name} {
    lassign [dict get $::dev($name) ring] x1 y1 x2 y2
    expr {[dict get $::dev($name) side] > 0 ? $y2 : -$y1}
}

proc ring_width {kind w l nf} {
    lassign [dict get [probe $kind $w $l 1 $nf] ring] x1 y1 x2 y2
    expr {$x2 - $x1}
}

# mirror loads above the pair, then the ya drop and the inverters, cross
# coupling and output drivers of both outputs above the axis
set x_diode [lindex [dict get $dev(amp_mirror_a1) ring] 0]
set x_load [expr {max($x_diode + [ring_width pfet_01v8_lvt 2.5 0.35 4] + $gap, [lindex [dict get $dev(amp_out_a1) ring] 0])}]
set x_y [expr {max([center bleed_out1], $x_load + [ring_width pfet_01v8_lvt 2.5 0.35 4] + [u 0.4])}]

# columns: name, nmos w, pmos w, the side of its drain and the room after it
set columns {
    drive_a 2.4 4.2 right 0.8
    keep_a  3   5   right 0.8
    inv_a   2.4 5   left  3.2
    inv_b   2.4 5   right 0.8
    keep_b  3   5   left  0.8
    drive_b 2.4 4.2 left  0
}
set x_col [expr {max($x_y + [u 0.5], [right_edge bleed_out1] + $gap)}]
foreach {name wn wp drain room} $columns {
    set xcol($name) $x_col
    set drain_of($name) $drain
    set source_of($name) [expr {$drain eq "left" ? "right" : "left"}]
    device ${name}_n1 nfet_01v8 $wn 0.15 $x_col $nmos_dev 1
    set width [expr {max([right_edge ${name}_n1] - $x_col, [ring_width pfet_01v8 $wp 0.15 1])}]
    set xend($name) [expr {$x_col + $width}]
    set x_col [expr {$x_col + $width + $gap + [u $room]}]
}
set x_op [expr {$xend(drive_a) + [u 0.65]}]
set x(za) [expr {$xend(keep_a) + [u 0.65]}]
set x_ya [expr {$xend(inv_a) + [u 0.65]}]
set x_yb [expr {$x_ya + [u 2.4]}]
set x(zb) [expr {$xend(inv_b) + [u 0.65]}]
set x_on [expr {$xend(keep_b) + [u 0.65]}]
set z_end $x_col

set nmos_top [tcl::mathfunc::max {*}[lmap name [array names dev *1] {expr {[string match R* $name] ? 0 : [far_edge $name]}}]]
set level(bias) [expr {$nmos_top + [u 0.55]}]
set level(gate1) [expr {$level(bias) + [u 0.5]}]
set level(gate2) [expr {$level(gate1) + [u 0.5]}]
set level(gate3) [expr {$level(gate2) + [u 0.5]}]
set level(pmos) [expr {$level(gate3) + [u 0.6]}]
set pmos_edge [expr {$level(pmos) + [u 0.5]}]
set pmos_dev [expr {$pmos_edge + $tap_width + [u 0.3]}]
set level(vss) [expr {$nmos_edge + $tap_width / 2}]
set level(vddq) [expr {$pmos_edge + $tap_width / 2}]

proc pmos_row {side} {
    set s $side
    set y [expr {$::pmos_dev * $s}]
    device amp_diode$s pfet_01v8_lvt 2.5 0.35 $::x_diode $y $s 4
    device amp_load$s pfet_01v8_lvt 2.5 0.35 $::x_load $y $s 4
    set names [list amp_diode$s amp_load$s]
    if {$s > 0} {
        foreach {name wn wp drain room} $::columns {
            device ${name}_p1 pfet_01v8 $wp 0.15 $::xcol($name) $y 1
            lappend names ${name}_p1
        }
    }
    # one well over the row
    set x1 [tcl::mathfunc::min {*}[lmap name $names {lindex [dict get $::dev($name) ring] 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap name $names {lindex [dict get $::dev($name) ring] 2}]]
    set y1 [tcl::mathfunc::min {*}[lmap name $names {lindex [dict get $::dev($name) ring] 1}]]
    set y2 [tcl::mathfunc::max {*}[lmap name $names {lindex [dict get $::dev($name) ring] 3}]]
    set edge [expr {$::pmos_edge * $s}]
    set y1 [expr {min($y1, $edge - 36, $edge + $s * $::tap_width - 36)}]
    set y2 [expr {max($y2, $edge + 36, $edge + $s * $::tap_width + 36)}]
    paint_box nwell [expr {$x1 - 36}] [expr {$y1 - 36}] [expr {$x2 + 36}] [expr {$y2 + 36}]
}

# A tap strip runs under each rail; it reaches the rail through a contact
# in every gap between devices, so that no drain or source stub crosses a
# contact.
proc tap_row {side kind names} {
    set s $side
    set edge [expr {($kind eq "p" ? $::pmos_edge : $::nmos_edge) * $s}]
    set y1 [expr {min($edge, $edge + $s * $::tap_width)}]
    set y2 [expr {max($edge, $edge + $s * $::tap_width)}]
    set yc [expr {($y1 + $y2) / 2}]
    set boxes [lsort -integer -index 0 [lmap name $names {dict get $::dev($name) ring}]]
    set x1 [expr {[lindex $boxes 0 0] - [u 0.5]}]
    set x2 [expr {[lindex $boxes end 2] + [u 0.5]}]
    set diff [expr {$kind eq "p" ? "nsubdiff" : "psubdiff"}]
    paint_box $diff $x1 $y1 $x2 $y2
    paint_box locali $x1 $y1 $x2 $y2
    set spots {}
    if {$kind eq "p"} {
        set top [tcl::mathfunc::max {*}[lmap box $boxes {expr {$s > 0 ? [lindex $box 3] : -[lindex $box 1]}}]]
        set wy1 [expr {$s > 0 ? $y1 - 36 : -$top - 72}]
        set wy2 [expr {$s > 0 ? $top + 72 : $y2 + 36}]
        paint_box nwell [expr {$x1 - 36}] $wy1 [expr {$x2 + 36}] $wy2
    }
    for {set i 1} {$i < [llength $boxes]} {incr i} {
        set left [lindex $boxes [expr {$i - 1}] 2]
        set right [lindex $boxes $i 0]
        if {$right - $left >= [u 0.7]} { lappend spots [expr {($left + $right) / 2}] }
    }
    foreach x $spots {
        paint_box ${diff}cont [expr {$x - 17}] [expr {$yc - 17}] [expr {$x + 17}] [expr {$yc + 17}]
        paint_box viali [expr {$x - 17}] [expr {$yc - 17}] [expr {$x + 17}] [expr {$yc + 17}]
        via1 $x $yc
    }
}

pmos_row 1
pmos_row -1
foreach s {1 -1} {
    set nmos_names {}
    set pmos_names {}
    foreach name [array names dev] {
        if {[dict get $dev($name) side] != $s || [string match R* $name]} { continue }
        if {[string match *diode* $name] || [string match *load* $name] || [string match *_p1 $name]} {
            lappend pmos_names $name
        } else {
            lappend nmos_names $name
        }
    }
    tap_row $s n $nmos_names
    tap_row $s p $pmos_names
}
set pmos_top [tcl::mathfunc::max {*}[lmap name [array names dev *_p1] {far_edge $name}] [far_edge amp_diode1]]
set level(pgate1) [expr {$pmos_top + [u 0.55]}]
set level(pgate2) [expr {$level(pgate1) + [u 0.5]}]
set level(pgate3) [expr {$level(pgate2) + [u 0.5]}]

# vertical drops
set x_vss [expr {$z_end + [u 0.3]}]
set x_vddq [expr {$x_vss + [u 0.8]}]
set edge [expr {$x_vddq + [u 0.6]}]
set x(cp) [expr {[center tail1] - [u 0.4]}]
set x(cn) [expr {[center tail1] + [u 0.4]}]
set x(fp) [expr {[center sink1] - [u 1.5]}]
set x(fn) [expr {[center sink-1] + [u 1.5]}]

# one half of the input stage, followers and amplifier; the half below the
# axis is the mirror image, with the complementary nets
proc half {side} {
    set s $side
    if {$s > 0} {
        lassign {cp cn fp fn} c_own c_other f_own f_other
    } else {
        lassign {cn cp fn fp} c_own c_other f_own f_other
    }
    foreach key [array names ::level] { set y($key) [expr {$::level($key) * $s}] }

    # input pair, tail and poly loads; both fingers of one input device sit
    # in one half, so that neither input crosses the axis
    set r_near [expr {$s > 0 ? "bottom" : "top"}]
    set r_far [expr {$s > 0 ? "top" : "bottom"}]
    set x_load [pin R$s $r_near $y(near1)]
    pin R$s $r_far $y(vddq)
    set x_local [expr {[right_edge R$s] + [u 0.5]}]
    track $y(near1) $x_load $x_local
    track $y(near1) [pin quad_left$s right $y(near1)] [pin quad_right$s right $y(near1)] $::x($c_other)
    track $y(ctail) [pin quad_left$s left $y(ctail)] [pin quad_right$s left $y(ctail)] {*}[strips tail$s 1 $y(ctail)]
    strips tail$s 0 $y(vss)
    track $y(gate1) [pin quad_left$s gate $y(gate1)] [pin quad_right$s gate $y(gate1)]
    drop $x_local $y(near1) $y(gate3)
    track $y(gate3) $x_local $::x($c_own) [pin follower1$s gate $y(gate3)] [pin follower2$s gate $y(gate3)] [pin follower3$s gate $y(gate3)]

    # followers and sinks
    set x_supply [expr {([right_edge follower1$s] + [lindex [dict get $::dev(follower2$s) ring] 0]) / 2}]
    track $y(near1) [pin follower1$s left $y(near1)] [pin follower2$s left $y(near1)] [pin follower3$s left $y(near1)] $x_supply
    drop $x_supply $y(near1) $y(vddq)
    track $y(near2) [pin follower1$s right $y(near2)] [pin follower2$s right $y(near2)] [pin follower3$s right $y(near2)] \
        {*}[strips sink$s 1 $y(near2)] $::x($f_own)
    foreach name {bleed_mirror bleed_out} {
        pin $name$s gate $y(bias)
    }
    foreach name {tail sink amp_tail_l amp_tail_r} {
        gates $name$s $y(bias)
        strips $name$s 0 $y(vss)
    }
    foreach name {bleed_mirror bleed_out} {
        pin $name$s left $y(vss)
    }

    # amplifier
    set x_mirror [center bleed_mirror$s]
    set pair {amp_mirror_a amp_mirror_b amp_out_a amp_out_b}
    track $y(near4) {*}[strips amp_tail_l$s 1 $y(near4)] {*}[lmap name $pair {pin $name$s left $y(near4)}] {*}[strips amp_tail_r$s 1 $y(near4)]
    track $y(near2) $x_mirror [pin bleed_mirror$s right $y(near2)] [pin amp_mirror_a$s right $y(near2)] [pin amp_mirror_b$s right $y(near2)]
    track $y(near3) [pin amp_out_a$s right $y(near3)] [pin amp_out_b$s right $y(near3)] [pin bleed_out$s right $y(near3)] $::x_y
    track $y(gate1) $::x($f_own) [pin amp_mirror_a$s gate $y(gate1)] [pin amp_mirror_b$s gate $y(gate1)]
    track $y(gate3) $::x($f_other) [pin amp_out_a$s gate $y(gate3)] [pin amp_out_b$s gate $y(gate3)]
    track $y(pmos) $x_mirror {*}[strips amp_diode$s 1 $y(pmos)]
    track $y(pmos) {*}[strips amp_load$s 1 $y(pmos)] $::x_y
    track $y(pgate1) $x_mirror {*}[gates amp_diode$s $y(pgate1)] {*}[gates amp_load$s $y(pgate1)]
    drop $x_mirror $y(near2) $y(pmos) $y(pgate1)
    foreach name {amp_diode amp_load} {
        strips $name$s 0 $y(vddq)
    }

    # rails
    track $y(vss) 0 $::edge
    track $y(vddq) 0 $::edge
    track $y(bias) $::x_bias $::edge
    paint_box metal2 0 [expr {$y(vss) - 50}] $::edge [expr {$y(vss) + 50}]
    paint_box metal2 0 [expr {$y(vddq) - 50}] $::edge [expr {$y(vddq) + 50}]
}

half 1
half -1

# ya and yb along either side of the axis to the inverters in the middle of
# the upper block, so that both outputs see the same wiring
drop $x_y $level(near3) $level(pmos)
drop $x_y -$level(near3) -$level(pmos)
track $level(near3) $x_y $x_ya
track -$level(near3) $x_y $x_yb
drop $x_ya $level(near3) $level(gate1) $level(pgate1)
drop $x_yb -$level(near3) $level(gate1) $level(pgate1)
track $level(gate1) [pin inv_a_n1 gate $level(gate1)] $x_ya
track $level(pgate1) {*}[gates inv_a_p1 $level(pgate1)] $x_ya
track $level(gate1) $x_yb [pin inv_b_n1 gate $level(gate1)]
track $level(pgate1) $x_yb {*}[gates inv_b_p1 $level(pgate1)]

# za and zb: drains on near1 and pmos, gates of the drivers on gate1 and
# pgate1, gates of the other side's cross coupling on gate2 and pgate2 (za)
# or gate3 and pgate3 (zb)
proc drain {name level} { pin $name $::drain_of([string range $name 0 end-3]) $level }
proc source {name level} { pin $name $::source_of([string range $name 0 end-3]) $level }
track $level(near1) [drain keep_a_n1 $level(near1)] $x(za) [drain inv_a_n1 $level(near1)]
track $level(pmos) [drain keep_a_p1 $level(pmos)] $x(za) [drain inv_a_p1 $level(pmos)]
track $level(gate1) [pin drive_a_n1 gate $level(gate1)] $x(za)
track $level(pgate1) {*}[gates drive_a_p1 $level(pgate1)] $x(za)
track $level(gate2) $x(za) [pin keep_b_n1 gate $level(gate2)]
track $level(pgate2) $x(za) {*}[gates keep_b_p1 $level(pgate2)]
drop $x(za) $level(near1) $level(pmos) $level(gate1) $level(pgate1) $level(gate2) $level(pgate2)
track $level(near1) [drain inv_b_n1 $level(near1)] $x(zb) [drain keep_b_n1 $level(near1)]
track $level(pmos) [drain inv_b_p1 $level(pmos)] $x(zb) [drain keep_b_p1 $level(pmos)]
track $level(gate1) $x(zb) [pin drive_b_n1 gate $level(gate1)]
track $level(pgate1) $x(zb) {*}[gates drive_b_p1 $level(pgate1)]
track $level(gate3) [pin keep_a_n1 gate $level(gate3)] $x(zb)
track $level(pgate3) {*}[gates keep_a_p1 $level(pgate3)] $x(zb)
drop $x(zb) $level(near1) $level(pmos) $level(gate1) $level(pgate1) $level(gate3) $level(pgate3)

# outputs
track $level(near2) [drain drive_a_n1 $level(near2)] $x_op
track $level(pmos) [drain drive_a_p1 $level(pmos)] $x_op
drop $x_op $level(near2) $level(pmos)
track $level(near2) $x_on [drain drive_b_n1 $level(near2)]
track $level(pmos) $x_on [drain drive_b_p1 $level(pmos)]
drop $x_on $level(near2) $level(pmos)

# sources of the upper block
foreach {name wn wp drain room} $columns {
    source ${name}_n1 $level(vss)
    source ${name}_p1 $level(vddq)
}

# drops across the axis
drop $x(cp) -$level(near1) $level(gate3)
drop $x(cn) $level(near1) -$level(gate3)
drop $x(fp) $level(gate1) $level(near2) -$level(gate3)
drop $x(fn) -$level(gate1) -$level(near2) $level(gate3)
drop $x_bias $level(bias) -$level(bias)
drop $x_vss $level(vss) -$level(vss)
drop $x_vddq $level(vddq) -$level(vddq)

# one flat cell
select top cell
flatten restore
load restore
foreach layer {viali metal1} {
    foreach {kind strip} $bare {
        if {$kind ne $layer} { continue }
        box {*}$strip
        erase $layer
    }
}
foreach stub $stubs { paint_box metal1 {*}$stub }
foreach cell [lmap {key geometry} $probes {dict get $geometry cell}] {
    file delete $cell.mag
}

# ports
proc port_label {name layer x y} {
    box [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    label $name c $layer
    port make
}

port_label inp metal2 [center quad_left1] $level(gate1)
port_label inn metal2 [center quad_left-1] -$level(gate1)
port_label bias metal2 $x_bias $level(bias)
port_label outp metal2 $x_op $level(near2)
port_label outn metal2 $x_on $level(near2)
port_label VDDQ metal2 [u 0.3] $level(vddq)
port_label VSS metal2 [u 0.3] $level(vss)

select top cell
drc catchup
drc check
drc catchup
puts "drc count: [drc list count total]"
puts "drc why: [drc listall why]"
save restore
gds write restore
quit -noprompt
