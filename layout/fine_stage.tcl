# the input pair's total width (um) and fingers a device; the pair is drawn
# as ABBA units of two fingers that share a drain, so fingers come in fours
set pair_w 10
set pair_nf 4

if {$pair_nf % 4} {error "pair_nf must be a multiple of four"}
set finger_w [expr {double($pair_w) / $pair_nf}]

snap internal
proc um {value} {expr {round($value * 200)}}
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# The kit's procedures draw at the origin, so each kind of device is drawn
# once in a cell of its own and placed by its origin, then flattened.
proc device {name kind params} {
    load fine_stage_$name
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p guard 0
    foreach {key value} $params {dict set p $key $value}
    sky130::sky130_fd_pr__${kind}_draw $p
}
proc place {name x y} {
    load fine_stage_devices
    getcell fine_stage_$name child 0 0 parent [um $x] [um $y]
}

foreach cell {fine_stage fine_stage_devices} {
    if {[file exists $cell.mag]} {file delete $cell.mag}
}

# single fingers with the gate pad below or above, the tail, load and poly
device pad_below nfet_01v8 [list w $finger_w l 0.15 nf 1 topc 0 botc 1]
device pad_above nfet_01v8 [list w $finger_w l 0.15 nf 1 topc 1 botc 0]
device tail nfet_01v8 {w 2.4 l 1 nf 4 topc 1 botc 0}
device load pfet_01v8_lvt {w 3 l 0.35 nf 4 topc 0 botc 1}
# the 0p69 procedure draws any width, and Magic extracts a width that is
# none of the kit's fixed ones as the plain res_high_po of the schematic
device poly res_high_po_0p69 {w 1 l 13}

# offsets of each drawing's diffusion centre from its origin
set below_dy 0.155
set tail_dy -0.155
set load_dy 0.18

# floorplan
set pitch 0.48
set positions [expr {2 * $pair_nf + 2}]
set pair_half [expr {($positions - 1) * $pitch / 2 + 0.365}]
set tap_dx [expr {max(3.45, $pair_half + 0.925)}]
set xc [expr {$tap_dx + 0.55}]
set width [expr {2 * $xc}]
set tail_bottom 0.75
set tail_top 3.15
set y_bias [expr {$tail_top + 0.275}]
set bias_rail 1.6
set y_a 4.3
set pair_bottom [expr {$y_a + 0.275}]
set pair_top [expr {$pair_bottom + $finger_w}]
set y_b [expr {$pair_top + 0.275}]
set y_tail [expr {$pair_bottom + 0.4}]
set y_outp [expr {$pair_bottom + $finger_w / 2}]
set y_outn [expr {$pair_top - 0.4}]
set y_vswing [expr {$y_b + 0.75}]
set load_bottom [expr {$y_vswing + 0.32}]
set load_top [expr {$load_bottom + 3}]
set vddq_bottom [expr {$load_top + 0.5}]
set vddq_top [expr {$vddq_bottom + 0.5}]
set vswing_rail [expr {$vddq_bottom + 0.25}]
set y_load [expr {$load_bottom + 1.5}]
set load_dx 1.8
set x_turn [expr {$xc + $pair_half + 0.425}]
set x_inp [expr {$xc - $pair_half - 0.325}]
set x_outn [expr {$x_turn + 0.4}]
set res_y [expr {$vddq_top + 0.8 + 8.58}]
set height [expr {$res_y + 8.8}]
set rail 0.5
set half 0.1

# pair: dummy, ABBA units of two fingers, dummy; A is Mip (inp, outn)
proc finger_x {position} {
    global xc pitch positions
    expr {$xc + ($position - ($positions - 1) / 2.0) * $pitch}
}
proc strip_x {index} {
    global xc pitch positions
    expr {$xc + ($index - $positions / 2.0) * $pitch}
}
set units $pair_nf
set unit_of {}
for {set unit 0} {$unit < $units} {incr unit} {
    lappend unit_of [expr {$unit % 4 == 0 || $unit % 4 == 3 ? "A" : "B"}]
}
set pair_y [expr {$pair_bottom + $finger_w / 2}]
place pad_above [finger_x 0] [expr {$pair_y + $below_dy}]
place pad_above [finger_x [expr {$positions - 1}]] [expr {$pair_y + $below_dy}]
for {set unit 0} {$unit < $units} {incr unit} {
    foreach position [list [expr {2 * $unit + 1}] [expr {2 * $unit + 2}]] {
        if {[lindex $unit_of $unit] eq "A"} {
            place pad_below [finger_x $position] [expr {$pair_y - $below_dy}]
        } else {
            place pad_above [finger_x $position] [expr {$pair_y + $below_dy}]
        }
    }
}

# tail, loads and poly
place tail $xc [expr {($tail_bottom + $tail_top) / 2 - $tail_dy}]
place load [expr {$xc - $load_dx}] [expr {$y_load - $load_dy}]
place load [expr {$xc + $load_dx}] [expr {$y_load - $load_dy}]
place poly [expr {$xc - $load_dx}] $res_y
place poly [expr {$xc + $load_dx}] $res_y

flatten fine_stage
load fine_stage

# The procedures run metal1 the full length of every source and drain, which
# couples each output to the tail and VDDQ strips beside it. Strips of the
# pair and of the loads keep their local interconnect, and metal1 only at one
# contact, under a via or at the end nearest VDDQ.
proc bare {x y1 y2} {
    box [um [expr {$x - 0.15}]] [um $y1] [um [expr {$x + 0.15}]] [um $y2]
    erase metal1
    erase viali
}
for {set index 0} {$index <= $positions} {incr index} {
    bare [strip_x $index] [expr {$pair_bottom - 0.01}] [expr {$pair_top + 0.01}]
}
foreach x [list [expr {$xc - $load_dx}] [expr {$xc + $load_dx}]] {
    foreach dx {-1.28 -0.64 0 0.64 1.28} {
        bare [expr {$x + $dx}] [expr {$load_bottom - 0.01}] [expr {$load_top + 0.01}]
    }
}
proc contact {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# gate pads of each run of units of one device joined in poly, li and metal1
set runs {}
set start 0
for {set unit 1} {$unit <= $units} {incr unit} {
    if {$unit == $units || [lindex $unit_of $unit] ne [lindex $unit_of $start]} {
        lappend runs [list [lindex $unit_of $start] [expr {2 * $start + 1}] [expr {2 * $unit}]]
        set start $unit
    }
}
foreach run $runs {
    lassign $run device first last
    set y [expr {$device eq "A" ? $y_a : $y_b}]
    set x1 [finger_x $first]
    set x2 [finger_x $last]
    rect poly [expr {$x1 - 0.165}] [expr {$y - 0.165}] [expr {$x2 + 0.165}] [expr {$y + 0.165}]
    rect locali [expr {$x1 - 0.165}] [expr {$y - 0.085}] [expr {$x2 + 0.165}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
}

# inp below the pair, inn above, each out to the left edge in metal2
set a_first [finger_x 1]
set a_last [finger_x [expr {$positions - 2}]]
set b_first [finger_x 3]
set b_last [finger_x [expr {$positions - 4}]]
rect metal1 [expr {$x_inp - 0.16}] [expr {$y_a - 0.115}] [expr {$a_last + 0.145}] [expr {$y_a + 0.115}]
rect metal1 [expr {$b_first - 0.145}] [expr {$y_b - 0.115}] [expr {$b_last + 0.145}] [expr {$y_b + 0.115}]
via1 $x_inp $y_a
via1 $xc [expr {$y_b + 0.03}]
rect metal2 0 [expr {$y_a - $half}] $x_inp [expr {$y_a + $half}]
rect metal2 0 [expr {$y_b - $half}] $xc [expr {$y_b + $half}]

# dummies' gates on the tail: LVS drops a dummy only when its drain, gate
# and source are one net
foreach position [list 0 [expr {$positions - 1}]] {
    set x [finger_x $position]
    rect metal1 [expr {$x - 0.4}] [expr {$pair_top - 0.35}] [expr {$x + 0.4}] [expr {$y_b + 0.115}]
    contact [expr {$x - $pitch / 2}] [expr {$pair_top - 0.2}]
    contact [expr {$x + $pitch / 2}] [expr {$pair_top - 0.2}]
}

# pair strips to the tail, outp and outn buses in metal2
for {set index 1} {$index < $positions} {incr index 2} {
    via1 [strip_x $index] $y_tail
    contact [strip_x $index] $y_tail
}
for {set index 2} {$index < $positions - 1} {incr index 2} {
    set y [expr {[lindex $unit_of [expr {($index - 2) / 2}]] eq "A" ? $y_outn : $y_outp}]
    via1 [strip_x $index] $y
    contact [strip_x $index] $y
}
rect metal2 [expr {[strip_x 1] - 0.16}] [expr {$y_tail - 0.16}] [expr {[strip_x [expr {$positions - 1}]] + 0.16}] [expr {$y_tail + 0.16}]
set link_p [strip_x 4]
set link_n [strip_x [expr {$positions - 2}]]
rect metal2 [expr {$link_p - 0.19}] [expr {$y_outp - $half}] [expr {$x_turn + $half}] [expr {$y_outp + $half}]
rect metal2 [expr {[strip_x 2] - 0.16}] [expr {$y_outn - $half}] [expr {$x_outn + $half}] [expr {$y_outn + $half}]

# outputs to the right edge at the inputs' heights
rect metal2 [expr {$x_turn - $half}] [expr {$y_a - $half}] [expr {$x_turn + $half}] [expr {$y_outp + $half}]
rect metal2 [expr {$x_turn - $half}] [expr {$y_a - $half}] $width [expr {$y_a + $half}]
rect metal2 [expr {$x_outn - $half}] [expr {$y_outn - $half}] [expr {$x_outn + $half}] [expr {$y_b + $half}]
rect metal2 [expr {$x_outn - $half}] [expr {$y_b - $half}] $width [expr {$y_b + $half}]

# outputs up to the loads in metal3, over the inn and outn wires
foreach x [list $link_p $link_n] y [list $y_outp $y_outn] {
    via2 $x $y
    via2 $x $y_load
    rect metal3 [expr {$x - 0.17}] $y [expr {$x + 0.17}] $y_load
}

# tail: sources down to VSS, drains up to the pair's tail bus, gate on bias
foreach dx {-2.58 0 2.58} {
    set x [expr {$xc + $dx}]
    rect metal1 [expr {$x - 0.115}] [expr {$rail - 0.05}] [expr {$x + 0.115}] [expr {$tail_bottom + 0.05}]
}
foreach dx {-1.29 1.29} {
    set x [expr {$xc + $dx}]
    via1 $x [expr {$tail_top - 0.3}]
    rect metal2 [expr {$x - 0.15}] [expr {$tail_top - 0.46}] [expr {$x + 0.15}] [expr {$y_tail + 0.15}]
}
rect metal1 [expr {$xc - 2.385}] [expr {$y_bias - 0.115}] [expr {$xc + 2.385}] [expr {$y_bias + 0.115}]
via1 [expr {$xc + 0.645}] $y_bias
rect metal2 [expr {$xc + 0.645 - 0.15}] $bias_rail [expr {$xc + 0.645 + 0.15}] $y_bias
via2 [expr {$xc + 0.645}] $bias_rail
rect metal3 0 [expr {$bias_rail - 0.2}] $width [expr {$bias_rail + 0.2}]

# loads: sources up to VDDQ, drains to the outputs, gates on vswing
foreach side {-1 1} {
    set x [expr {$xc + $side * $load_dx}]
    rect metal1 [expr {$x - 1.115}] [expr {$y_vswing - 0.115}] [expr {$x + 1.115}] [expr {$y_vswing + 0.115}]
    set outer [expr {$x + $side * 0.96}]
    via1 $outer $y_vswing
    via2 $outer $y_vswing
    rect metal3 [expr {$outer - 0.17}] $y_vswing [expr {$outer + 0.17}] $vswing_rail
    foreach dx {-1.28 0 1.28} {
        rect metal1 [expr {$x + $dx - 0.115}] [expr {$load_top - 0.3}] [expr {$x + $dx + 0.115}] [expr {$vddq_bottom + 0.05}]
        contact [expr {$x + $dx}] [expr {$load_top - 0.15}]
    }
    foreach dx {-0.64 0.64} {
        via1 [expr {$x + $dx}] $y_load
        contact [expr {$x + $dx}] $y_load
    }
    set ends [list [expr {$x - 0.64}] [expr {$x + 0.64}] [expr {$side < 0 ? $link_p : $link_n}]]
    rect metal2 [expr {[tcl::mathfunc::min {*}$ends] - 0.19}] [expr {$y_load - $half}] [expr {[tcl::mathfunc::max {*}$ends] + 0.19}] [expr {$y_load + $half}]

    # up across VDDQ to the poly's lower head
    set head [expr {$res_y - 7.5}]
    set up [expr {$x - $side * 0.64}]
    rect metal2 [expr {$up - $half}] $y_load [expr {$up + $half}] $head
    via1 $up $head
    rect metal1 [expr {min($x, $up)}] [expr {$head - 0.16}] [expr {max($x, $up)}] [expr {$head + 0.16}]
}
rect metal3 0 [expr {$vswing_rail - 0.2}] $width [expr {$vswing_rail + 0.2}]

# the poly's upper heads to VDDQ
rect metal1 [expr {$xc - $load_dx}] [expr {$res_y + 7.25}] [expr {$xc + $load_dx}] [expr {$res_y + 7.75}]
rect metal1 [expr {$xc - 0.3}] [expr {$vddq_top - 0.1}] [expr {$xc + 0.3}] [expr {$res_y + 7.75}]

# rails, substrate taps under VSS and up both sides of the pair, well tap under VDDQ
rect metal1 0 0 $width $rail
rect metal1 0 $vddq_bottom $width $vddq_top
set tap_left [expr {$xc - $tap_dx}]
set tap_right [expr {$xc + $tap_dx}]
rect psubdiff [expr {$tap_left - 0.205}] 0.1 [expr {$tap_right + 0.205}] 0.4
rect locali [expr {$tap_left - 0.085}] 0.085 [expr {$tap_right + 0.085}] 0.415
rect psubdiffcont [expr {$tap_left - 0.085}] 0.165 [expr {$tap_right + 0.085}] 0.335
rect viali [expr {$tap_left + 0.3}] 0.165 [expr {$tap_right - 0.3}] 0.335
foreach x [list $tap_left $tap_right] {
    rect psubdiff [expr {$x - 0.205}] 0.1 [expr {$x + 0.205}] $y_b
    rect locali [expr {$x - 0.085}] 0.085 [expr {$x + 0.085}] [expr {$y_b - 0.04}]
    rect psubdiffcont [expr {$x - 0.085}] 0.165 [expr {$x + 0.085}] [expr {$y_b - 0.12}]
}
rect nwell 0 [expr {$y_vswing - 0.2}] $width [expr {$vddq_top + 0.1}]
rect nsubdiff [expr {$xc - 3.4}] [expr {$vddq_top - 0.515}] [expr {$xc + 3.4}] [expr {$vddq_top - 0.215}]
rect locali [expr {$xc - 3.36}] [expr {$vddq_top - 0.45}] [expr {$xc + 3.36}] [expr {$vddq_top - 0.28}]
rect nsubdiffcont [expr {$xc - 3.28}] [expr {$vddq_top - 0.45}] [expr {$xc + 3.28}] [expr {$vddq_top - 0.28}]
rect viali [expr {$xc - 3.0}] [expr {$vddq_top - 0.45}] [expr {$xc + 3.0}] [expr {$vddq_top - 0.28}]

# ports
pin inp metal2 0 [expr {$y_a - $half}] 0.3 [expr {$y_a + $half}]
pin inn metal2 0 [expr {$y_b - $half}] 0.3 [expr {$y_b + $half}]
pin outp metal2 [expr {$width - 0.3}] [expr {$y_a - $half}] $width [expr {$y_a + $half}]
pin outn metal2 [expr {$width - 0.3}] [expr {$y_b - $half}] $width [expr {$y_b + $half}]
pin bias metal3 0 [expr {$bias_rail - 0.2}] 0.4 [expr {$bias_rail + 0.2}]
pin vswing metal3 0 [expr {$vswing_rail - 0.2}] 0.4 [expr {$vswing_rail + 0.2}]
pin VDDQ metal1 0 $vddq_bottom 0.5 $vddq_top
pin VSS metal1 0 0 0.5 $rail

select top cell
drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] {
    foreach found $boxes {puts "magic drc: $why at [lmap v $found {expr {$v / 200.0}}]"}
}
save fine_stage
gds write fine_stage
quit -noprompt
