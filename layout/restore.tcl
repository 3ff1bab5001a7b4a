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

proc probe {kind w l gate_side} {
    set key "$kind $w $l $gate_side"
    if {[dict exists $::probes $key]} { return [dict get $::probes $key] }
    set cell restore_dev[dict size $::probes]
    load $cell
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    if {[string match res_* $kind]} {
        dict set p wmax $w
    } else {
        dict set p nf 1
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
    set taps [concat {*}[lmap layer {psubdiffcont nsubdiffcont} {expr {[dict exists $layers $layer] ? [dict get $layers $layer] : {}}}]]
    set ring [list [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 0}]] [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 1}]] \
                  [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 2}]] [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 3}]]]
    if {[string match res_* $kind]} {
        set pads [lsort -integer -index 1 [dict get $layers xpolycontact]]
        set geometry [dict create cell $cell ring $ring bottom [lindex $pads 0] top [lindex $pads 1]]
    } else {
        set contacts [concat {*}[lmap layer {ndiffc pdiffc} {expr {[dict exists $layers $layer] ? [dict get $layers $layer] : {}}}]]
        set strips [lsort -integer -index 0 $contacts]
        set geometry [dict create cell $cell ring $ring left [lindex $strips 0] right [lindex $strips 1] gate [lindex [dict get $layers polycont] 0]]
    }
    dict set ::probes $key $geometry
    load restore_build
    return $geometry
}

# Place a device with its ring's left edge at x and its ring's edge nearest
# the axis at y; side is 1 above the axis and -1 below, where the device is
# drawn upside down so that its gate contact faces away from the axis.
proc device {name kind w l x y side} {
    set g [probe $kind $w $l $side]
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
    set ::dev($name) $placed
    ring_tie $name
    return [expr {$rx2 + $dx}]
}

proc right_edge {name} { lindex [dict get $::dev($name) ring] 2 }

# ring tie: a contact on the ring's corner nearest the axis, under the rail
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
    if {$terminal eq "gate"} {
        paint_box metal1 [expr {$x - 29}] $y [expr {$x + 29}] [expr {($y1 + $y2) / 2}]
    } elseif {$terminal in {left right}} {
        paint_box metal1 [expr {$x1 - 6}] $y [expr {$x2 + 6}] [expr {($y1 + $y2) / 2}]
    } else {
        paint_box metal1 [expr {$x1 + 10}] $y [expr {$x2 - 10}] [expr {($y1 + $y2) / 2}]
    }
    via1 $x $y
    return $x
}

file delete -force restore.mag restore.gds
load restore_build

# tracks beside the axis, rails and channels, in um from the axis
set level(ctail) 0
set level(near1) [u 0.5]
set level(near2) [u 1.0]
set level(near3) [u 1.5]
set nmos_edge [u 2.0]
set gap [u 0.5]

# input column, then the followers, the amplifier and the inverters
proc nmos_row {side} {
    set s $side
    set y [expr {$::nmos_edge * $s}]
    set x [u 2.6]
    set x [expr {[device R$s res_high_po_0p69 1 7.5 $x $y $s] + [u 1.0]}]
    foreach name {quad_left quad_right} {
        set x [expr {[device $name$s nfet_01v8 1.5 0.15 $x $y $s] + $::gap}]
    }
    set x [expr {[device tail$s nfet_01v8 4 1 $x $y $s] + $::gap}]
    foreach name {follower1 follower2 follower3} {
        set x [expr {[device $name$s nfet_01v8_lvt 3.333 0.15 $x $y $s] + $::gap}]
    }
    foreach name {sink1 sink2} {
        set x [expr {[device $name$s nfet_01v8 4 1 $x $y $s] + $::gap}]
    }
    foreach name {amp_tail1 amp_tail2 amp_tail3 amp_tail4 amp_tail5} {
        set x [expr {[device $name$s nfet_01v8 8 1 $x $y $s] + $::gap}]
    }
    set x [expr {[device bleed_mirror$s nfet_01v8 1.6 1 $x $y $s] + $::gap}]
    foreach name {amp_mirror amp_out} {
        set x [expr {[device $name$s nfet_01v8_lvt 6 0.15 $x $y $s] + $::gap}]
    }
    set x [expr {[device bleed_out$s nfet_01v8 1.6 1 $x $y $s] + $::gap}]
    set x [expr {[device inv_n$s nfet_01v8 2.4 0.15 $x $y $s] + $::gap}]
    set x [expr {[device keep_n$s nfet_01v8 3 0.15 $x $y $s] + $::gap}]
    return [device drive_n$s nfet_01v8 2.5 0.15 $x $y $s]
}

set right [nmos_row 1]
nmos_row -1

proc center {name} {
    lassign [dict get $::dev($name) ring] x1 y1 x2 y2
    expr {($x1 + $x2) / 2}
}

proc far_edge {name} {
    lassign [dict get $::dev($name) ring] x1 y1 x2 y2
    expr {[dict get $::dev($name) side] > 0 ? $y2 : -$y1}
}

set nmos_top [tcl::mathfunc::max {*}[lmap name [array names dev *1] {expr {[string match R* $name] ? 0 : [far_edge $name]}}]]
set level(bias) [expr {$nmos_top + [u 0.55]}]
set level(gate1) [expr {$level(bias) + [u 0.5]}]
set level(gate2) [expr {$level(gate1) + [u 0.5]}]
set level(gate3) [expr {$level(gate2) + [u 0.5]}]
set level(pmos) [expr {$level(gate3) + [u 0.6]}]
set pmos_edge [expr {$level(pmos) + [u 0.5]}]
set level(vss) [expr {$nmos_edge + 17}]
set level(vddq) [expr {$pmos_edge + 17}]

proc pmos_row {side} {
    set s $side
    set y [expr {$::pmos_edge * $s}]
    set x [lindex [dict get $::dev(amp_mirror$s) ring] 0]
    set x [expr {[device amp_diode$s pfet_01v8_lvt 8 0.35 $x $y $s] + $::gap}]
    set x [expr {max($x, [lindex [dict get $::dev(amp_out$s) ring] 0])}]
    device amp_load$s pfet_01v8_lvt 8 0.35 $x $y $s
    set x [expr {max([right_edge amp_load$s] + $::gap, [lindex [dict get $::dev(inv_n$s) ring] 0])}]
    set x [expr {[device inv_p_a$s pfet_01v8 2.5 0.15 $x $y $s] + $::gap}]
    set x [device inv_p_b$s pfet_01v8 2.5 0.15 $x $y $s]
    set x [expr {max($x + $::gap, [lindex [dict get $::dev(keep_n$s) ring] 0])}]
    set x [expr {[device keep_p$s pfet_01v8 5 0.15 $x $y $s] + $::gap + [u 1.0]}]
    set x [expr {[device drive_p_a$s pfet_01v8 2.1 0.15 $x $y $s] + $::gap}]
    device drive_p_b$s pfet_01v8 2.1 0.15 $x $y $s
    # one well over the row
    set names [lmap name {amp_diode amp_load inv_p_a inv_p_b keep_p drive_p_a drive_p_b} {set name $name$s}]
    set x1 [tcl::mathfunc::min {*}[lmap name $names {lindex [dict get $::dev($name) ring] 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap name $names {lindex [dict get $::dev($name) ring] 2}]]
    set y1 [tcl::mathfunc::min {*}[lmap name $names {lindex [dict get $::dev($name) ring] 1}]]
    set y2 [tcl::mathfunc::max {*}[lmap name $names {lindex [dict get $::dev($name) ring] 3}]]
    paint_box nwell [expr {$x1 - 36}] [expr {$y1 - 36}] [expr {$x2 + 36}] [expr {$y2 + 36}]
}

pmos_row 1
pmos_row -1
set pmos_top [tcl::mathfunc::max {*}[lmap name {amp_diode1 amp_load1 inv_p_a1 inv_p_b1 keep_p1 drive_p_a1 drive_p_b1} {far_edge $name}]]
set level(pgate1) [expr {$pmos_top + [u 0.55]}]
set level(pgate2) [expr {$level(pgate1) + [u 0.5]}]
set top [expr {$level(pgate2) + [u 0.6]}]

# vertical drops
set x_bias [u 0.4]
set x_inn [u 1.2]
set x_inp [u 2.0]
set x_out [expr {max([right_edge drive_n1], [right_edge drive_p_b1]) + [u 0.8]}]
set x_vss [expr {$x_out + [u 0.8]}]
set x_vddq [expr {$x_vss + [u 0.8]}]
set edge [expr {$x_vddq + [u 0.6]}]
set x(cp) [expr {[center tail1] - [u 0.4]}]
set x(cn) [expr {[center tail1] + [u 0.4]}]
set x(fp) [center sink11]
set x(fn) [center sink21]
set x(za) [expr {[center inv_p_b1] + [u 0.6]}]
set x(zb) [expr {[lindex [dict get $dev(drive_p_a1) ring] 0] - [u 0.4]}]

# one half of the cell; the half below the axis is the mirror image, with
# the complementary nets
proc half {side} {
    set s $side
    if {$s > 0} {
        lassign {cp cn fp fn za zb inn inp} c_own c_other f_own f_other z_own z_other in_left in_right
    } else {
        lassign {cn cp fn fp zb za inp inn} c_own c_other f_own f_other z_own z_other in_left in_right
    }
    foreach key [array names ::level] { set y($key) [expr {$::level($key) * $s}] }

    # input pair, tail and poly loads
    set r_near [expr {$s > 0 ? "bottom" : "top"}]
    set r_far [expr {$s > 0 ? "top" : "bottom"}]
    set x_load [pin R$s $r_near $y(near1)]
    pin R$s $r_far $y(vddq)
    set x_local [expr {[right_edge R$s] + [u 0.5]}]
    track $y(near1) $x_load $x_local [pin quad_left$s right $y(near1)]
    track $y(near1) [pin quad_right$s right $y(near1)] $::x($c_other)
    track $y(ctail) [pin quad_left$s left $y(ctail)] [pin quad_right$s left $y(ctail)] [pin tail$s right $y(ctail)]
    pin tail$s left $y(vss)
    track $y(gate1) [expr {$s > 0 ? $::x_inn : $::x_inp}] [pin quad_left$s gate $y(gate1)]
    track $y(gate2) [expr {$s > 0 ? $::x_inp : $::x_inn}] [pin quad_right$s gate $y(gate2)]
    drop $x_local $y(near1) $y(gate3)
    track $y(gate3) $x_local $::x($c_own) [pin follower1$s gate $y(gate3)] [pin follower2$s gate $y(gate3)] [pin follower3$s gate $y(gate3)]

    # followers and sinks
    set x_supply [expr {([right_edge follower1$s] + [lindex [dict get $::dev(follower2$s) ring] 0]) / 2}]
    track $y(near1) [pin follower1$s left $y(near1)] [pin follower2$s left $y(near1)] [pin follower3$s left $y(near1)] $x_supply
    drop $x_supply $y(near1) $y(vddq)
    track $y(near2) [pin follower1$s right $y(near2)] [pin follower2$s right $y(near2)] [pin follower3$s right $y(near2)] \
        [pin sink1$s right $y(near2)] [pin sink2$s right $y(near2)]
    foreach name {tail sink1 sink2 amp_tail1 amp_tail2 amp_tail3 amp_tail4 amp_tail5 bleed_mirror bleed_out} {
        pin $name$s gate $y(bias)
    }
    foreach name {sink1 sink2 amp_tail1 amp_tail2 amp_tail3 amp_tail4 amp_tail5 bleed_mirror bleed_out inv_n keep_n drive_n} {
        pin $name$s left $y(vss)
    }

    # amplifier
    set x_mirror [center amp_tail5$s]
    set x_y [center bleed_out$s]
    track $y(near1) [pin amp_tail1$s right $y(near1)] [pin amp_tail2$s right $y(near1)] [pin amp_tail3$s right $y(near1)] \
        [pin amp_tail4$s right $y(near1)] [pin amp_tail5$s right $y(near1)] \
        [pin amp_mirror$s left $y(near1)] [pin amp_out$s left $y(near1)]
    track $y(near2) $x_mirror [pin amp_mirror$s right $y(near2)] [pin bleed_mirror$s right $y(near2)]
    track $y(near3) [pin amp_out$s right $y(near3)] [pin bleed_out$s right $y(near3)] $x_y
    track $y(gate1) $::x($f_own) [pin amp_mirror$s gate $y(gate1)]
    track $y(gate2) $::x($f_other) [pin amp_out$s gate $y(gate2)]
    track $y(pmos) $x_mirror [pin amp_diode$s right $y(pmos)]
    track $y(pmos) [pin amp_load$s right $y(pmos)] $x_y
    track $y(pgate1) $x_mirror [pin amp_diode$s gate $y(pgate1)] [pin amp_load$s gate $y(pgate1)]
    drop $x_mirror $y(near2) $y(pmos) $y(pgate1)

    # inverters and cross coupling
    set x_z $::x($z_own)
    track $y(gate1) $x_y [pin inv_n$s gate $y(gate1)]
    track $y(pgate1) $x_y [pin inv_p_a$s gate $y(pgate1)] [pin inv_p_b$s gate $y(pgate1)]
    drop $x_y $y(near3) $y(gate1) $y(pmos) $y(pgate1)
    track $y(near1) [pin inv_n$s right $y(near1)] [pin keep_n$s right $y(near1)] $x_z
    track $y(pmos) [pin inv_p_a$s right $y(pmos)] [pin inv_p_b$s right $y(pmos)] [pin keep_p$s right $y(pmos)] $x_z
    track $y(gate1) $x_z [pin drive_n$s gate $y(gate1)]
    track $y(pgate1) $x_z [pin drive_p_a$s gate $y(pgate1)] [pin drive_p_b$s gate $y(pgate1)]
    track $y(gate2) $::x($z_other) [pin keep_n$s gate $y(gate2)]
    track $y(pgate2) $::x($z_other) [pin keep_p$s gate $y(pgate2)]

    # output
    track $y(near2) [pin drive_n$s right $y(near2)] $::x_out
    track $y(pmos) [pin drive_p_a$s right $y(pmos)] [pin drive_p_b$s right $y(pmos)] $::x_out
    drop $::x_out $y(near2) $y(pmos)

    # pmos sources
    foreach name {amp_diode amp_load inv_p_a inv_p_b keep_p drive_p_a drive_p_b} {
        pin $name$s left $y(vddq)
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

# drops across the axis
drop $x(cp) -$level(near1) $level(gate3)
drop $x(cn) $level(near1) -$level(gate3)
drop $x(fp) $level(gate1) $level(near2) -$level(gate2)
drop $x(fn) -$level(gate1) -$level(near2) $level(gate2)
drop $x(za) -$level(pgate2) -$level(gate2) $level(near1) $level(gate1) $level(pmos) $level(pgate1)
drop $x(zb) $level(pgate2) $level(gate2) -$level(near1) -$level(gate1) -$level(pmos) -$level(pgate1)
drop $x_inn $level(gate1) -$level(gate2)
drop $x_inp $level(gate2) -$level(gate1)
drop $x_bias $level(bias) -$level(bias)
drop $x_vss $level(vss) -$level(vss)
drop $x_vddq $level(vddq) -$level(vddq)

# one flat cell
select top cell
flatten restore
load restore
foreach cell [lmap {key geometry} $probes {dict get $geometry cell}] {
    file delete $cell.mag
}

# ports
proc port_label {name layer x y} {
    box [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    label $name c $layer
    port make
}

port_label inp metal2 $x_inp $level(gate2)
port_label inn metal2 $x_inn $level(gate1)
port_label bias metal2 $x_bias $level(bias)
port_label outp metal2 $x_out $level(near2)
port_label outn metal2 $x_out -$level(near2)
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
