# coordinates in internal units of 5 nm
snap internal

# slices 1 and 3 are drawn mirrored about their own axis, so that the
# transmission gates meet in pairs and y stays short
set mirror 0
set axis 0
proc mx {x} {
    global mirror axis
    expr {$mirror ? 2 * $axis - $x : $x}
}

proc rect {layer x1 y1 x2 y2} {
    set u [mx $x1]
    set v [mx $x2]
    box [expr {min($u, $v)}] $y1 [expr {max($u, $v)}] $y2
    paint $layer
}

# The kit's procedure always draws at the origin, so each device is drawn
# in a cell of its own, placed by its origin and flattened in the end. Only
# the source and drain get metal1, so the gate pads stay in local
# interconnect and metal1 runs over them.
proc device {name kind x y w nf} {
    load mux4_$name
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p nf $nf
    dict set p guard 0
    dict set p viagate 0
    sky130::sky130_fd_pr__${kind}_draw $p
    load mux4_devices
    set x [mx $x]
    box $x $y $x $y
    getcell mux4_$name child 0 0 parent $x $y
}

# rows: p bottoms and n tops aligned, so all gate pads in the gap line up
set ptop_of {}
set nbottom_of {}
proc column {x pname pw nname nw} {
    global ptop_of nbottom_of
    device $pname pfet_01v8 $x [expr {1544 + round($pw * 100)}] $pw 1
    device $nname nfet_01v8 $x [expr {600 - round($nw * 100)}] $nw 1
    dict set ptop_of $x [expr {1544 + round($pw * 200)}]
    dict set nbottom_of $x [expr {600 - round($nw * 200)}]
}

# gate link from the n top pad to the p bottom pad
proc link {x} {
    rect locali [expr {$x - 17}] 638 [expr {$x + 17}] 1497
}

# local interconnect stub left of a gate, contact and metal1 pad, and a
# via to metal2 when asked
proc stack {x y {reach 140} {via 0}} {
    rect locali [expr {$x - $reach - 12}] [expr {$y - 17}] $x [expr {$y + 17}]
    rect viali [expr {$x - $reach}] [expr {$y - 17}] [expr {$x - $reach + 34}] [expr {$y + 17}]
    if {$via} {
        rect metal1 [expr {$x - $reach - 14}] [expr {$y - 30}] [expr {$x - $reach + 52}] [expr {$y + 30}]
        rect via1 [expr {$x - $reach - 6}] [expr {$y - 26}] [expr {$x - $reach + 46}] [expr {$y + 26}]
    } else {
        rect metal1 [expr {$x - $reach - 12}] [expr {$y - 30}] [expr {$x - $reach + 46}] [expr {$y + 30}]
    }
}

# drain strip widened to the right to carry a via to metal2
proc drain_via {x y} {
    rect metal1 [expr {$x + 21}] [expr {$y - 30}] [expr {$x + 100}] [expr {$y + 30}]
    rect via1 [expr {$x + 30}] [expr {$y - 26}] [expr {$x + 82}] [expr {$y + 26}]
}

proc vdd_strap {x} {
    global ptop_of
    rect metal1 [expr {$x - 67}] [dict get $ptop_of $x] [expr {$x - 21}] 2560
}

proc vss_strap {x side} {
    global nbottom_of
    set x1 [expr {$side eq "left" ? $x - 67 : $x + 21}]
    rect metal1 $x1 96 [expr {$x1 + 46}] [dict get $nbottom_of $x]
}

# p and n drains joined across the gap
proc drains {x} {
    rect metal1 [expr {$x + 21}] 600 [expr {$x + 67}] 1544
}

set width 7900
set height 2720
set s1 300
set s0 560

# slice origins, nominal before mirroring; the transmission gates of slices
# 0 and 1, and of 2 and 3, are the two fingers of one device on each row,
# and the decode columns of slices 1 and 2 keep 0.36 um between their stubs
set origin {820 2476 4416 6072}
proc slice {i} {
    global origin mirror axis
    set a [lindex $origin $i]
    set mirror [expr {$i % 2}]
    set axis [expr {$a + 780}]
    return $a
}

# met2 levels: en at 660, selects at 760 to 1120, enb at 1480
set track(s1) 760
set track(s1b) 880
set track(s0) 1000
set track(s0b) 1120

# select inverters
column $s1 Ms1bp 1 Ms1bn 0.42
column $s0 Ms0bp 1 Ms0bn 0.42

# slices: decode, enable inverter, tap inverter, nand of en and of the tap,
# transmission gate
for {set i 0} {$i < 4} {incr i} {
    set a [slice $i]
    column $a Md${i}pa 1.68 Md${i}na 0.42
    column [expr {$a + 260}] Md${i}pb 1.68 Md${i}nb 0.42
    column [expr {$a + 520}] Me${i}p 1 Me${i}n 0.42
    column [expr {$a + 780}] Mb${i}p 2.2 Mb${i}n 0.65
    column [expr {$a + 1040}] Mt${i}pb 1 Mt${i}nb 2
    column [expr {$a + 1300}] Mt${i}pa 4.5 Mt${i}na 2

    # transmission gates of a pair: one device a row, a finger a slice (the
    # kit's width is a finger's), y on the middle strip
    if {$i % 2 == 0} {
        set x [expr {$a + 1608}]
        device Mt${i}pe pfet_01v8 $x 1994 4.5 2
        device Mt${i}ne nfet_01v8 $x 470 1.3 2
    }
}
set mirror 0
flatten mux4
load mux4

# The kit runs metal1 the full length of every strip of a transmission
# gate, 0.21 um from the next, which put 1.1 fF from every td onto y. Each
# strip keeps its local interconnect, and metal1 only at the end where it is
# wired.
proc bare {x1 y1 x2 y2 kept} {
    set u [mx $x1]
    set v [mx $x2]
    box [expr {min($u, $v)}] $y1 [expr {max($u, $v)}] $y2
    erase metal1
    erase viali
    set y [expr {$kept eq "below" ? $y1 : $y2}]
    rect metal1 [expr {$x1 + 6}] [expr {$y - 12}] [expr {$x2 - 6}] [expr {$y + 12}]
}
for {set i 0} {$i < 4} {incr i} {
    set f [expr {[slice $i] + 1560}]
    bare [expr {$f + 19}] 1640 [expr {$f + 77}] 2450 below
    bare [expr {$f + 19}] 334 [expr {$f + 77}] 520 above
    bare [expr {$f - 77}] 1538 [expr {$f - 19}] 2340 above
    bare [expr {$f - 77}] 430 [expr {$f - 19}] 606 below
}
set mirror 0

# well, taps and rails
rect nwell 0 1340 $width $height
foreach {diff contact y} {psubdiff psubdiffcont 31 nsubdiff nsubdiffcont 2590} {
    rect $diff 46 $y [expr {$width - 46}] [expr {$y + 34}]
    rect locali 54 $y [expr {$width - 54}] [expr {$y + 34}]
    rect $contact 70 $y [expr {$width - 70}] [expr {$y + 34}]
    rect viali 70 $y [expr {$width - 70}] [expr {$y + 34}]
}
rect metal1 0 0 $width 96
rect metal1 0 2560 $width 2656

# select inverters
foreach {x in out} [list $s1 s1 s1b $s0 s0 s0b] {
    vdd_strap $x
    vss_strap $x left
    link $x
    drains $x
    stack $x $track($in) 140 1
    drain_via $x $track($out)
}

for {set i 0} {$i < 4} {incr i} {
    set a [slice $i]
    set b [expr {$a + 260}]
    set c [expr {$a + 520}]
    set d [expr {$a + 780}]
    set g [expr {$a + 1040}]
    set e [expr {$a + 1300}]
    set f [expr {$a + 1560}]

    # supplies
    foreach x [list $a $c $d $g $e] {
        vdd_strap $x
    }
    foreach x [list $a $c $d $g] {
        vss_strap $x left
    }
    vss_strap $b right

    # decode: dm bridge, en from the three drains to the enable inverter
    link $a
    link $b
    link $c
    rect metal1 [expr {$a + 21}] 1840 [expr {$b - 21}] 1900
    stack $a $track([expr {$i < 2 ? "s1" : "s1b"}]) 140 1
    stack $b $track([expr {$i % 2 ? "s0b" : "s0"}]) 140 1
    rect metal1 [expr {$a + 21}] 600 [expr {$a + 67}] 690
    rect metal1 [expr {$b - 67}] 600 [expr {$b - 21}] 690
    rect metal1 [expr {$b + 21}] 630 [expr {$b + 67}] 1544
    stack $c 660
    rect metal1 [expr {$a + 21}] 630 [expr {$c - 92}] 690
    rect via1 [expr {$c - 230}] 634 [expr {$c - 178}] 686
    rect metal2 [expr {$c - 236}] 630 [expr {$f - 92}] 690

    # enb to the transmission gate's p gate
    drains $c
    drain_via $c 1480
    rect metal2 [expr {$c + 24}] 1450 [expr {$f - 92}] 1510

    # tap input and inverter
    link $d
    drains $d
    stack $d 660
    rect metal1 [expr {$d - 152}] 620 [expr {$d - 94}] 700

    # nand: en half, gate from the en track
    link $g
    stack $g 660 140 1

    # nand: tap half, its gate reached below the select tracks, away from y,
    # because this node still switches in an unselected slice
    link $e
    stack $e 940
    rect metal1 [expr {$d + 21}] 910 [expr {$e - 92}] 970

    # series node between the two nmos
    rect metal1 [expr {$g + 21}] 200 [expr {$e - 21}] 260

    # td: nand drains, the en pmos over met2, bridged to the gate's outer
    # strip at both rows
    drains $e
    drain_via $g 1644
    drain_via $e 1644
    rect metal2 [expr {$g + 24}] 1614 [expr {$e + 88}] 1674
    rect metal1 [expr {$e + 21}] 2404 [expr {$f - 25}] 2464
    rect metal1 [expr {$e + 21}] 340 [expr {$f - 25}] 400

    # transmission gate, en and enb from met2: the kit pads the two fingers
    # at opposite ends, so the outer end's pad of each slice is moved into
    # the gap beside the other finger's
    stack $f 660 150 1
    if {$i % 2 == 0} {
        rect poly [expr {$f - 15}] 600 [expr {$f + 15}] 740
        rect poly [expr {$f - 33}] 734 [expr {$f + 33}] 800
        rect polycont [expr {$f - 17}] 750 [expr {$f + 17}] 784
        rect locali [expr {$f - 162}] 750 [expr {$f + 33}] 784
        rect locali [expr {$f - 162}] 643 [expr {$f - 128}] 784
        stack $f 1480 150 1
    } else {
        rect poly [expr {$f - 15}] 1374 [expr {$f + 15}] 1544
        rect poly [expr {$f - 33}] 1314 [expr {$f + 33}] 1380
        rect polycont [expr {$f - 17}] 1330 [expr {$f + 17}] 1364
        rect locali [expr {$f - 33}] 1330 [expr {$f + 33}] 1364
        stack $f 1347 150 1
        rect metal2 [expr {$f - 164}] 1317 [expr {$f - 98}] 1510
    }
    rect metal1 [expr {$f + 25}] 600 [expr {$f + 71}] 1544
}
set mirror 0

# y: the shared middle strip of each pair, the two pairs joined by one
# metal3 link above every other wire
set pairs {}
foreach i {0 2} {
    set centre [expr {[lindex $origin $i] + 1608}]
    rect metal1 [expr {$centre - 35}] 1270 [expr {$centre + 35}] 1330
    rect via1 [expr {$centre - 26}] 1274 [expr {$centre + 26}] 1326
    rect metal2 [expr {$centre - 38}] 1266 [expr {$centre + 38}] 1334
    rect via2 [expr {$centre - 28}] 1272 [expr {$centre + 28}] 1328
    lappend pairs $centre
}
lassign $pairs mid01 mid23
rect metal3 [expr {$mid01 - 34}] 1266 [expr {$mid23 + 34}] 1334

# select tracks, all run the full width so that every slice's tap nodes
# cross the same metal and see the same load
set end [expr {$width - 60}]
rect metal2 0 730 $end 790
rect metal2 [expr {$s1 + 24}] 850 $end 910
rect metal2 0 970 $end 1030
rect metal2 [expr {$s0 + 24}] 1090 $end 1150

# ports
set number 1
for {set i 3} {$i >= 0} {incr i -1} {
    set d [expr {[slice $i] + 780}]
    set u [mx [expr {$d - 152}]]
    set v [mx [expr {$d - 94}]]
    set mirror 0
    box [expr {min($u, $v)}] 620 [expr {max($u, $v)}] 700
    label a\[$i\] c metal1
    port make $number
    incr number
}
box 0 730 60 790
label s\[1\] c metal2
port make 5
box 0 970 60 1030
label s\[0\] c metal2
port make 6
set centre [expr {($mid01 + $mid23) / 2}]
box [expr {$centre - 30}] 1270 [expr {$centre + 30}] 1330
label y c metal3
port make 7
box 0 2560 $width 2656
label VDDQ c metal1
port make 8
box 0 0 $width 96
label VSS c metal1
port make 9

select top cell
drc check
drc catchup
puts "drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why : [lrange $boxes 0 2]" }
save mux4
gds write mux4
quit -noprompt
