# coordinates in internal units of 5 nm
snap internal
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's procedure always draws at the origin, so each device is drawn
# in a cell of its own, placed by its origin and flattened in the end. Only
# the source and drain get metal1, so the gate pads stay in local
# interconnect and metal1 runs over them.
proc device {name kind x y w nf} {
    load coarse_buf_$name
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p nf $nf
    dict set p guard 0
    dict set p viagate 0
    sky130::sky130_fd_pr__${kind}_draw $p
    load coarse_buf_devices
    box $x $y $x $y
    getcell coarse_buf_$name child 0 0 parent $x $y
}

set width 700
set height 2200
set c1 200
set c2 500

# devices
device M1p pfet_01v8 $c1 1550 4 1
device M1n nfet_01v8_lvt $c1 710 1.6 1
device M2p pfet_01v8 $c2 1550 4 2
device M2n nfet_01v8_lvt [expr {$c2 - 48}] 550 3.2 1
flatten coarse_buf
load coarse_buf

# well and taps
rect nwell 0 1000 $width $height
foreach {diff contact y} {psubdiff psubdiffcont 31 nsubdiff nsubdiffcont 2100} {
    rect $diff 46 $y [expr {$width - 46}] [expr {$y + 34}]
    rect locali 54 $y [expr {$width - 54}] [expr {$y + 34}]
    rect $contact 70 $y [expr {$width - 70}] [expr {$y + 34}]
    rect viali 70 $y [expr {$width - 70}] [expr {$y + 34}]
}

# rails
rect metal1 0 0 $width 96
rect metal1 0 2069 $width 2165

# sources to the rails
rect metal1 [expr {$c1 - 67}] 1950 [expr {$c1 - 21}] 2069
rect metal1 [expr {$c2 - 119}] 1950 [expr {$c2 - 73}] 2069
rect metal1 [expr {$c2 + 73}] 1950 [expr {$c2 + 119}] 2069
rect metal1 [expr {$c1 - 67}] 96 [expr {$c1 - 21}] 550
rect metal1 [expr {$c2 - 115}] 96 [expr {$c2 - 69}] 230

# M2p's two fingers share one gate pad
rect poly [expr {$c2 - 81}] 1053 [expr {$c2 + 63}] 1119
rect poly [expr {$c2 + 33}] 1110 [expr {$c2 + 63}] 1150

# input a
rect locali [expr {$c1 - 17}] 908 [expr {$c1 + 17}] 1103
rect locali [expr {$c1 - 140}] 983 [expr {$c1 + 17}] 1017
rect viali [expr {$c1 - 140}] 983 [expr {$c1 - 106}] 1017
rect metal1 0 970 [expr {$c1 - 94}] 1030

# mid
rect metal1 [expr {$c1 + 21}] 870 [expr {$c1 + 67}] 1150
rect locali [expr {$c2 - 65}] 908 [expr {$c2 - 31}] 1103
rect locali [expr {$c2 - 172}] 983 [expr {$c2 - 31}] 1017
rect viali [expr {$c2 - 160}] 983 [expr {$c2 - 126}] 1017
rect metal1 [expr {$c1 + 21}] 970 [expr {$c2 - 114}] 1030

# output y
rect metal1 [expr {$c2 - 27}] 870 [expr {$c2 + 23}] 1150
rect metal1 [expr {$c2 - 27}] 970 $width 1030

# ports
box 0 970 60 1030
label a c metal1
port make 1
box [expr {$width - 60}] 970 $width 1030
label y c metal1
port make 2
box 0 2069 $width 2165
label VDDQ c metal1
port make 3
box 0 0 $width 96
label VSS c metal1
port make 4

select top cell
drc check
drc catchup
puts "drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why : [lrange $boxes 0 2]" }
save coarse_buf
gds write coarse_buf
quit -noprompt
