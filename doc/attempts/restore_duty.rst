Restore duty-cycle error
========================

The restore's row (``restore_duty_error`` in ``signoff/restore.toml``) holds the rising less the falling delay from the restore's input crossing to half swing on the worse output within ±5 ps at tt_25C_1v80, ss_105C_1v71 and ff_n40C_1v89, on the extracted cell. At aeb3ac8 the schematic gave 10.6, 23.3 and 3.7 ps and the drawn cell 25.7, 55.0 and 9.0 ps (``signoff sim signoff/restore.toml duty --schematic`` and ``signoff run signoff/restore.toml``).

Every trial below ran the row's deck (``bench/cells/restore.sp``) in a copy of signoff's run folder for each corner, with the same ``.spiceinit`` and header and the restore's netlist replaced by a trial netlist, one ngspice process a corner. "Wire" is a capacitor to VSS on every internal node of the trial: cp, cn, fp, fn, both mirror nodes, ya, yb, za and zb, and 1 fF on each tail node. Figures are the duty error at tt, ss and ff, then the rising delay of outp at the same corners.

The level stage hands the restore 0.9 to 1.75 V at tt (0.89 to 1.59 V at ss), which is about 0.85 V of swing at a common mode of 1.35 V. The kit's pfet_01v8 carries 11 µA/µm at a gate 0.9 V below its source against 143 µA/µm at 1.8 V, so no PMOS can switch from these levels, and an NMOS pair on them leaves its drains above about 1.1 V. Every input stage tried therefore starts with NMOS devices, and a level shift comes before any full-swing node.

Today's cell with wire
   3 fF of wire on every internal node of the cell at aeb3ac8 gave 15.8, 32.4 and 6.1 ps (263, 393, 181 ps). The error is the same on both outputs at every corner, so it is the rising less falling delay of one path and not a mismatch between the two amplifiers.

Followers straight from the level stage
   The CML stage removed and the followers on the inputs: 18.0, 30.4 and 9.0 ps (235, 368, 150 ps). The CML stage raises the followers' common mode, which the amplifiers' lvt pair needs at ss.

Complementary self-biased amplifiers
   Two self-biased amplifiers with NMOS and PMOS pairs behind the followers. The followers' 0.76 V of swing moved each amplifier's bias node by 0.6 V, the PMOS tail starved after every edge, and the outputs switched late by most of a bit. Not pursued.

Complementary steering pairs
   An NMOS pair and a PMOS pair, both on the followers' outputs, pulling za and zb up and down. Each pair's tail node collapsed onto the low output between edges, so the pairs acted as two inverters and the NMOS side started late at ss: -20.9, -142.3 and 28.0 ps.

Pair into cross-coupled inverters
   One NMOS pair pulling za or zb down against a latch of two inverters. The rising node follows only through the latch's PMOS: -173 and -140 ps at tt and ff, and no edge within the window at ss.

Followers into inverters
   Each follower driving an inverter, the two inverters cross-coupled: 25.3, 92.0 and -10.9 ps. The inverters switch at a fixed level on one input each, so the error follows the corner's threshold.

Second CML stage
   A second pair with poly loads behind the followers, its outputs driving the inverters. A swing of 1.1 V needs 17 to 20 squares at the tail current, the loads' RC took 40 to 50 ps, and at ss the pair ran out of gate drive and gave no valid edge.

Strength of the cross coupling
   The cell at aeb3ac8 without wire, cross-coupling inverters widened from 0.84/0.42 µm: 1.68/0.84 gave 2.1, 7.3 and -1.5 ps (224, 334, 157 ps), 3/1.5 gave -4.1, -3.3 and -5.2 ps (248, 367, 174 ps) and 5/2.5 gave -6.8, -8.6 and -6.3 ps. The spread over corners falls from 20 to 2 ps as za and zb are tied together, and the delay grows as each inverter fights the coupling, so the rest of the cell was sized for speed around a strong coupling.

Sizing for speed
   Cross coupling 3/1.5 µm, za and zb inverters 5/2 µm, output NMOS 2.2 µm, amplifier pairs 6 µm, mirrors pfet_01v8_lvt 6/0.35 µm, amplifier tails 32 µm at L 1, CML loads 7.5 squares. Without wire -0.1, 2.8 and -1.7 ps (195, 297, 135 ps), with 2 fF -0.2, 3.4 and -2.1 ps (213, 325, 148 ps), with 3 fF -0.2, 3.8 and -2.2 ps and with 5 fF -0.1, 4.7 and -2.5 ps. The 32-bit pattern of the delay bench at the deck's levels gave 0.33 ps of spread on rising edges at ss against 0.41 ps for the cell at aeb3ac8, and 1.27 ps without the bleeds, so the bleeds stay.

Drawn in the earlier floorplan
   The sizes above in the earlier script's floorplan extracted 24 fF on fp and fn, 17 fF on the tail nodes, 16 fF on za and zb and 10 to 11 fF on the other internal nodes, and gave -3.0, 5.7 and -5.4 ps (321, 483, 227 ps). A trial netlist carrying the extracted capacitors came within 2 ps of the extracted cell, and a sweep on it set cross coupling 5/3 µm, za and zb NMOS 2.4 µm, outputs 4.2/2.5 µm, mirrors 8 µm and tails 40 µm, which extracted at -2.8, 1.8 and -2.3 ps (342, 514, 244 ps) at 32de42c.

Drawn in the present floorplan
   The amplifier tail beside the pair, both output blocks above the axis and the ya and yb routes matched, with tails of 24 µm at L 0.5 (the same current as 40 µm at L 1 on the schematic: 214, 326, 149 ps against 213, 324, 149 ps) and output NMOS of 2.4 µm: -0.8, 2.5 and -2.4 ps (355, 537, 244 ps), DRC clean and LVS matched at 4ca947f. A first version routed yb the long way round and gave opposite errors on the two outputs (-7.2 and 8.0 ps at tt), and one with the fp and fn drops moved apart lengthened fp and gave 8.6 ps at ss.

Transistors without guard rings
   Each transistor drawn without its own guard ring, with a tap strip under each rail reaching the rail in the gaps between devices: 2,686 to 2,086 µm² and 238 to 207 fF of wiring, 0.3, 3.0 and -1.3 ps (340, 516, 233 ps) at 616a686. The kit's metal1 taken off every source and drain strip except where its stub lands: 187 fF, 0.4, 3.0 and -1.2 ps (328, 498, 225 ps) at 55fe5ed. The amplifier's two inputs on tracks 1 µm apart and the ya and yb drops 2.4 µm apart: 188 fF, -0.5, 3.2 and -1.3 ps (322, 488, 221 ps) at 996424a. The inverters' PMOS split into two fingers each made the block wider, za and zb longer (16 fF) and the delay 12 ps longer at tt, and was not kept.

Speed for the drawn wiring
   On a trial netlist carrying the capacitors extracted at 996424a, amplifier pairs of 8 µm, mirrors of 10 µm, tails of 32 µm at L 0.5 and a CML tail of 12 µm with 5-square loads (the same swing) took 48 ps off at ss, while wider follower sinks made ss 23 ps slower by lowering the followers' level. Drawn at 911fbfd: -0.2, 2.3 and -1.3 ps (300, 445, 211 ps). In the line this restore raised the jitter (32.7 ps), although it is faster.

Inputs in one half
   The input pair was split across the axis in common centroid, so each input ran 18 µm of metal3 across the cell and carried about 7 fF of wiring, which loads the level stage's poly. Both fingers of Mcip now sit above the axis and both of Mcin below, and each input carries 1.5 fF: -0.3, 1.8 and -1.4 ps (297, 441, 209 ps) at b2cf3c8. Tails of 40 µm at L 0.5 gave 293, 433 and 208 ps and 29.1 ps of jitter in the line against 29.3 ps, and were not kept.

Wider bleeds
   On a trial netlist carrying the capacitors extracted at b2cf3c8, the 32-bit pattern at ss spread one edge direction by 6.2 ps without the bleeds, 1.45 ps with 1.6 µm, 0.7 ps with 3.2 µm and 0.5 ps with 4.8 µm, each step adding 5 to 8 ps of delay. Drawn with 3.2 µm at 165e229, the kept cell: 0.2, 2.3 and -1.1 ps (302, 449, 213 ps), and 28.7 ps of jitter in the line. 4.8 µm gave 0.6, 3.1 and -0.8 ps and the same 28.7 ps, and was not kept.

The kept cell (165e229) has the same 33 transistors and two poly loads as before and measures 60.5 by 36.7 µm (2,223 µm²). Its schematic gives 1.9, 2.6 and 1.3 ps with rising and falling delays of 209 and 207, 314 and 312, and 147 and 146 ps at tt, ss and ff (at aeb3ac8: 214 and 203, 321 and 298, and 148 and 145 ps). Extracted, its internal nodes carry 6 to 14 fF of wiring (fp and fn 14.0 and 13.4 fF, za and zb 12.6 and 12.1 fF, ya and yb 11.8 and 12.0 fF, the mirror nodes 11.8 fF, cp and cn 8.8 and 9.0 fF), about three times the budget, of which 4 to 6 fF goes to VSS and 2 to 4 fF to VDDQ, and each input 1.5 fF. With the 32-bit pattern at the deck's levels the spread of one edge direction at ss is 0.17 ps on the schematic and 0.9 ps on the extracted cell.

In the deskew line (``DELAY_JOBS=3 signoff sim CONFIG delay --corner ss_105C_1v71 --samples 0``, fine stage, coarse buffer and mux extracted) the bench gave these figures.

.. list-table::
   :header-rows: 1

   * - Restore
     - Range (ps)
     - Fine range (steps)
     - Fine step (ps)
     - Reversals
     - DDJ at tap 0, fine 0 and 63 (ps)
     - Worst DDJ (ps)
   * - schematic, aeb3ac8
     - 380.8
     - 1.262
     - 2.80
     - 0
     - 26.3 at fine 63
     - 26.3
   * - schematic, 4ca947f
     - 379.86
     - 1.257
     - 2.81
     - 0
     - 17.20, 26.40
     - 26.40
   * - schematic, b2cf3c8
     - 378.49
     - 1.242
     - 2.79
     - 0
     - 17.60, 26.70
     - 26.70
   * - schematic, 165e229
     - 378.62
     - 1.243
     - 2.79
     - 0
     - 17.20, 26.30
     - 26.30
   * - extracted, 4ca947f
     - none
     - none
     - none
     - none
     - none
     - none, the edge at tap 0, fine 0 did not settle in its window
   * - extracted, 996424a
     - 377.6
     - 1.233
     - 2.76
     - 0
     - 22.20, 30.81
     - 30.87 at tap 3, fine 63
   * - extracted, 911fbfd
     - 376.53
     - 1.221
     - 2.72
     - 0
     - 23.70, 32.70
     - 32.70
   * - extracted, b2cf3c8
     - 379.8
     - 1.258
     - 2.81
     - 0
     - 20.40, 29.30
     - 29.30
   * - extracted, 165e229
     - 379.83
     - 1.258
     - 2.81
     - 0
     - 19.80, 28.70
     - 28.70

CONFIG is ``signoff/runslew.toml`` for the schematic rows and a copy of it with a ``[[cell]]`` entry for the restore's layout for the extracted ones. With the kept drawing the line meets every delay row at ss, but its data-dependent jitter is 2.4 ps above the line with the schematic restore, of aeb3ac8 or of 165e229 alike, so ``signoff/runslew.toml`` keeps the restore's schematic. The drawn cell adds 2.6 ps at fine 0 and 2.4 ps at fine 63 of tap 0, and 2.3 ps to a single edge direction at fine 0.
