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
   The amplifier tail beside the pair, both output blocks above the axis and the ya and yb routes matched, with tails of 24 µm at L 0.5 (the same current as 40 µm at L 1 on the schematic: 214, 326, 149 ps against 213, 324, 149 ps) and output NMOS of 2.4 µm: -0.8, 2.5 and -2.4 ps (355, 537, 244 ps), DRC clean and LVS matched at 4ca947f, and -0.7, 2.4 and -2.2 ps (353, 535, 242 ps) at 5f6b386 with the fp and fn drops 3 µm apart. A first version routed yb the long way round and gave opposite errors on the two outputs (-7.2 and 8.0 ps at tt), and one with the fp and fn drops moved apart lengthened fp and gave 8.6 ps at ss. Internal nodes still carry 10 to 19 fF of wiring, each with 4 to 7 fF to VSS and 3 to 5 fF to VDDQ from the rails and drops it crosses, which is three to four times the wiring budget.

The kept cell (5f6b386) has the same 33 transistors and two poly loads as before. Its schematic gives 1.6, 2.3 and 1.0 ps with rising delays of 214, 325 and 149 ps (at aeb3ac8: 214, 321 and 148 ps, with falling delays 24 ps shorter at ss). With the 32-bit pattern at the deck's levels the spread of one edge direction at ss is 0.16 ps on the schematic and 1.1 to 2.2 ps on the extracted cell, whose slow internal nodes still carry part of the previous bit.

In the deskew line (``DELAY_JOBS=3 signoff sim signoff/runslew.toml delay --corner ss_105C_1v71 --samples 0``, fine stage, coarse buffer and mux extracted) the new restore's schematic gives a range of 379.86 ps, 1.257 coarse steps of fine range, a largest fine step of 2.81 ps, no reversal and 26.4 ps of data-dependent jitter at tap 0, fine 63, against 380.8 ps, 1.262 steps, 2.80 ps and 26.3 ps with the schematic at aeb3ac8. With the extracted restore added to the cells the bench stopped at tap 0, fine 0 because the edge left its window (doc/failures.rst, "Drawn restore too slow for the delay bench").
