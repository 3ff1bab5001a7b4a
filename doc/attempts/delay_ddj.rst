Deskew line data-dependent jitter
=================================

The project's goal is at most 20 ps of data-dependent jitter over every edge of both directions of the 32-bit pattern, at every code and corner on the schematic, so that the layout's parasitics have 10 ps of the specification's 30 ps. The line meets it at tt (11.84 ps) and ff (3.55 ps) and misses it at ss, where tap 0 at fine 63 gives 28.64 ps. In the full sweep at ss the jitter rises steadily with the fine code at every tap, from 11.5 ps at fine 0 to 20.9 ps at fine 42 and 28.64 ps at fine 63 (``doc/results/delay_full.txt``). The fine range at ss is 1.869 coarse steps against the 1.2 required, so the spare range can be traded for a smaller top-code swing, whose first fine stage settles to 2 % in 508 ps against 229 ps at fine 0.

The first two trials below changed ``xschem/tail_dac.sch`` and the third ``xschem/fine_stage.sch``, each in a copy of the project, and ran ``bench/delay.tcl -corner ss -sweep tap0 -pattern ends`` there (schematic, every fine code of tap 0, both fine ends of the other taps, the pattern at the tap ends), with ``-jobs 3`` for the first two and ``-jobs 2`` for the third. No trial was kept in the product.

Smaller bit weights, same code-0 swing
   The DAC's reference diode (``Mdio``) and its base current source (``Mbase``) went from 40 to 53 units together. Each bit then carries 40/53 of its former current, and the base keeps its former current, so the code-0 swing is unchanged and the top-code swing falls to about 85 % of before. At ss the jitter fell from 28.64 to 22.70 ps (18.24 and 18.20 ps for rising and falling edges alone), still at tap 0, fine 63. The fine range fell to 1.317 coarse steps (107.9 ps against a coarse step of 81.98 ps), the largest fine step to 2.13 ps and no step reversed. The goal is still missed by 2.7 ps. 581.8 CPU-s.

Smaller bit weights, further
   As the previous trial with 58 units in ``Mdio`` and ``Mbase`` (each bit at 40/58 of its former current). At ss the jitter fell to 21.50 ps (17.10 and 17.00 ps for one direction), at tap 0, fine 63, but the fine range fell to 1.181 coarse steps (96.8 ps against 81.98 ps), below the 1.2 required, with a largest fine step of 1.88 ps and no reversal. 735.8 CPU-s.

   The two trials bracket what the spare fine range can buy at ss. At the 1.2 steps still allowed, the jitter would sit near 21.7 ps, so a smaller top-code swing alone does not meet the goal. The rest must come from the settling of the fine stages themselves at the top code, or from the part that every code shares (11.5 ps at fine 0 at ss), which neither trial changed.

Narrower input pair in the fine stage
   The input pair of the fine stage (``Mip`` and ``Min``) went from 12 to 8 µm wide, in the five fine stages and the level stage alike. At the top code the load's trim transistor is nearly off, so each stage settles on its poly resistance times the capacitance of its output node, which carries the next stage's pair (gate and gate-drain overlap) and the stage's own pair (drain junction and overlap). A narrower pair lowers that capacitance at every code, so the range shrinks in proportion to the delay, whereas a smaller top-code swing takes range from the top code alone. At ss the jitter fell from 28.64 to 13.50 ps (10.43 and 10.60 ps for rising and falling edges alone), still at tap 0, fine 63, and at fine 0 from 11.5 to 8.00 ps. The fine range fell to 1.323 coarse steps (108.5 ps against a coarse step of 81.97 ps), the range to 353.42 ps and the largest fine step to 2.32 ps, with no reversal. The delay of tap 0 at fine 0 fell from 923.3 to 866.3 ps. 749.6 CPU-s and 381,663 solver iterations.

   The same change, run with the same command at the other corners, gave these figures.

   ======  ========  ==================  ==========  ===============  =========  =====  ==========
   Corner  DDJ (ps)  Fine range (steps)  Range (ps)  Fine step (ps)   Reversals  CPU-s  Iterations
   ======  ========  ==================  ==========  ===============  =========  =====  ==========
   tt      4.10      1.499               288.65      1.95             0          775.6  296,662
   ff      0.42      1.721               237.70      1.65             0          737.9  367,612
   ======  ========  ==================  ==========  ===============  =========  =====  ==========

   Before the change these corners gave 11.84 and 3.55 ps at 2.093 and 2.380 coarse steps. The pattern ran at the tap ends only, and the codes between them were not patterned. Before the change the jitter at ss rose steadily with the fine code, so fine 63 is likely still the worst, but the full sweep was not run. How far the narrower pair steers its tail at the code-0 swing was not measured directly. The change was not kept in the product, because a kept change would have to rerun the lane and every bench at every corner.

The three attempts show that a smaller top-code swing alone cannot meet the goal at ss, while a smaller capacitance on the fine stages' outputs meets it at every corner on the schematic, at the tap ends, with the fine range above the 1.2 steps required.

Sizing sweep of the pair, the DAC and the stage count
------------------------------------------------------

The narrower pair met the jitter goal but left the code-0 swing at ff at 1.366 times the pair's full-switching voltage, so the pair width, the DAC's base, the bit weights and the stage count were then chosen together, holding three conditions on the schematic: a code-0 swing of at least 1.5 times the full-switching voltage at ff (``bench/review/fine_swing.sp``), a fine range of at least 1.3 coarse steps at ss, which leaves 0.1 of the specification's 1.2 for the layout's wiring, and at most 20 ps of data-dependent jitter at ss at every fine code of tap 0.

The review deck was first run on copies of the netlists with other pair widths and base units (ff, schematic, 26 s a run). The full-switching voltage falls only slowly with width, because the pair at its 98 % point is in moderate inversion, and the DAC's base raises the code-0 and top-code swings together, so the bit weights keep the swing span and the fine range is hardly lost. The replica's input device (``Mrin``) was kept at the pair's width in every run.

=========  =================  ==================  ============
Pair (µm)  Base units (Mdio)  Full switching (V)  Swing ratio
=========  =================  ==================  ============
8          40 (40)            0.2317              1.368
9          44 (40)            0.2303              1.516
10         43 (40)            0.2257              1.511
11         42 (40)            0.2219              1.501
12         42 (40)            0.2193              1.519
=========  =================  ==================  ============

Three trials followed, each run with ``tclsh bench/delay.tcl -corner ss -sweep tap0 -pattern ends -jobs 3`` (schematic, every fine code of tap 0, both fine ends of the other taps, the pattern at the tap ends) in the worktree at 894e2c5 with the change not yet committed. The third is the product's line at 284e1b1, which differs from the trial only in comments.

===============================  ========  ==========  ==========  ==========  =========  =========  ===========  =====  ==================
Trial                            DDJ (ps)  Fine range  Fine range  Range (ps)  Fine       Reversals  Swing ratio  CPU-s  Iterations (sweep,
                                           (steps)     (ps)                    step (ps)             at ff               pattern)
===============================  ========  ==========  ==========  ==========  =========  =========  ===========  =====  ==================
five stages, 9 µm pair, base 44  17.80     1.527       125.21      370.14      2.60       0          1.516        232.2  252,385, 68,954
four stages, 10.5 µm, base 43    20.64     1.380       113.15      358.10      2.31       0          1.522        233.3  256,098, 69,715
four stages, 10 µm, base 43      18.87     1.326       108.67      353.62      2.23       0          1.511        225.0  255,559, 69,571
===============================  ========  ==========  ==========  ==========  =========  =========  ===========  =====  ==================

The jitter is the worst over every edge of both directions, at tap 0, fine 63 in every trial (14.41 and 14.40 ps, 16.68 and 16.70 ps, 15.08 and 15.10 ps for rising and falling edges alone). The coarse step is 81.98 ps in each. The swing ratio of the first trial is from the review deck on a copy of the netlists, and those of the others from ``make build/review/ff/fine_swing.log``.

Five stages at 9 µm meet all three conditions with room in each, and four stages need about 10 µm to keep 1.3 coarse steps, because a stage's delay range is about its top-code R C less its code-0 R C and four stages share what five did. At 10.5 µm four stages miss the jitter goal by 0.64 ps. At 10 µm they meet all three, by 0.026 coarse steps, 0.011 of the swing ratio and 1.13 ps, so the line now has four fine stages, as the specification names, with a 10 µm pair and a 43-unit base.

The third trial was confirmed with the pattern at every fine code of tap 0, ``tclsh bench/delay.tcl -corner ss -sweep tap0 -pattern all -jobs 3`` on 284e1b1 (schematic). The worst of the 70 patterned codes is still tap 0, fine 63 at 18.87 ps, and the jitter rises with the code, 9.50 ps at fine 0, 12.00 ps at fine 21 and 14.90 ps at fine 42. The pattern took 351.2 CPU-s and 606,390 iterations.

The same line, run in the CI form of the bench at each corner (``tclsh bench/delay.tcl -corner C -sweep tap0 -pattern ends -jobs 3`` on 284e1b1, schematic), gave these figures.

======  ========  ===========  ==========  ==========  ==============  =========  =====
Corner  DDJ (ps)  Fine range   Fine range  Range (ps)  Fine step (ps)  Reversals  CPU-s
                  (steps)      (ps)
======  ========  ===========  ==========  ==========  ==============  =========  =====
tt      6.70      1.486        95.71       287.85      1.86            0          171.4
ss      18.87     1.326        108.67      353.62      2.23            0          220.9
ff      1.25      1.693        85.54       236.27      1.59            0          188.4
======  ========  ===========  ==========  ==========  ==============  =========  =====

Extracted fine stage
--------------------

The fine stage is drawn in ``layout/fine_stage.tcl`` and extracted by ``signoff extract signoff/fine_stage.toml fine_stage`` (Magic, capacitance only) into ``build/extracted/fine_stage.spice``. Each run below is ``tclsh bench/delay.tcl -corner ss -sweep tap0 -pattern all -extracted DIR`` (every fine code of tap 0 and the fine ends of the other taps, the 32-bit pattern at each of them), where DIR held a copy of that drawing's extraction, so the extracted stage stood in all five fine stages and the level stage and every other leaf came from its schematic. The schematic row is the same command without ``-extracted``. The runs took ``-jobs 1`` or ``-jobs 2``, which moves no figure. The schematic has no wire loads on the stage's outputs since it was drawn, so its row gives the stage with no wiring at all. The delay bench is that of 080b7ec in every run. The output and input columns give the extracted capacitance of each node to every other net, summed.

.. list-table::
   :header-rows: 1

   * - Fine stage
     - Layout commit
     - outp / outn (fF)
     - inp / inn (fF)
     - DDJ (ps)
     - Fine range (steps)
     - Range (ps)
     - Fine step (ps)
     - Reversals
     - CPU-s
     - Iterations
   * - Schematic, W 12
     - (080b7ec)
     - 0 / 0
     - 0 / 0
     - 18.20
     - 1.560
     - 372.86
     - 2.74
     - 0
     - 555.0
     - 847,482
   * - Extracted, W 12, first drawing
     - f394e43
     - 8.54 / 7.60
     - 2.52 / 2.24
     - 36.20
     - 1.775
     - 390.44
     - 3.38
     - 0
     - 798.6
     - 831,025
   * - Extracted, W 12, strips bare
     - 518f6d9
     - 5.57 / 4.92
     - 2.30 / 1.99
     - 26.70
     - 1.596
     - 375.81
     - 3.14
     - 0
     - 813.8
     - 831,854
   * - Extracted, W 12, loads above
     - 172bbb7
     - 5.01 / 4.84
     - 1.86 / 1.70
     - 24.80
     - 1.573
     - 373.92
     - 3.10
     - 0
     - 718.2
     - 832,428

   * - Schematic, W 8
     - (080b7ec)
     - 0 / 0
     - 0 / 0
     - 8.60
     - 1.021
     - 328.68
     - 1.94
     - 0
     - 515.3
     - 847,895
   * - Extracted, W 8, loads above
     - fd103e2
     - 4.83 / 4.65
     - 1.78 / 1.62
     - 15.80
     - 1.082
     - 333.68
     - 2.29
     - 0
     - 710.4
     - 830,497
   * - Extracted, W 10, loads above
     - fd103e2
     - 4.89 / 4.72
     - 1.82 / 1.66
     - 19.50
     - 1.328
     - 353.84
     - 2.70
     - 0
     - 749.0
     - 830,078

The W 8 and W 10 rows ran with ``set pair_w`` changed in a copy of the layout script and the pair's W changed alike in a copy of the schematic's netlist, against which each drawing passed DRC and LVS. They were not kept, because the product's pair is still 12 um wide. The worst code was tap 0, fine 63 in every run, where the one-direction spreads were 14.16 and 14.20 ps on the schematic and 15.65 and 16.40 ps on the last drawing. The last drawing meets the specification's 30 ps at ss but not the project's goal of 20 ps. The first drawing showed how steep the slope is: about 3 ps of jitter for each femtofarad on an output node. About 1.1 fF of each output's 5 fF lies between its drain strips and the tail strips beside them, and about 0.6 fF in each poly load's lower head by the extraction's poly coefficients, so little more can be taken from the wiring at this pair width.

At W 8 the extracted stage meets the goal of 20 ps, but its fine range of 1.082 coarse steps misses the specification's 1.2. The trial with an 8 um pair recorded above reached 1.323 steps with 4 fF of estimated wire on each output and the junction areas that the schematic computes for a single finger of the full width, in the pair and in the load PMOS. The drawn devices share each drain between two fingers, so their extracted drain junctions are smaller, which likely outweighs the extra wiring. On the extracted stage the pair width therefore trades fine range against jitter, with W 12 short of the goal and W 8 short of the range. W 10 meets both at ss (19.50 ps, 1.328 steps), with 0.5 ps to spare on the goal, and was run at ss only.

Four or five stages on the drawn cells
--------------------------------------

With the drawn fine stage, coarse buffer and mux extracted in the line, the delay bench was run as CI runs it at ss (``signoff sim signoff/runslew.toml delay --corner ss_105C_1v71``). The drawn pair's shared drains leave each output lighter than the schematic with its 4 fF wire estimates, so the four-stage line lost fine range.

==================================================================  ========  ==================  ===============  ===================  ==========
Line                                                                DDJ (ps)  Fine range (steps)  Fine range (ps)  Largest coarse step  Fine step
==================================================================  ========  ==================  ===============  ===================  ==========
four stages, drawn stage, drawn restore, first mux (79736a8)        36.65     0.954               88.8             93.03                2.19
four stages, schematic restore, first mux (copy of 79736a8)         20.74     0.967               90.6             93.73                n/a
four stages, drawn restore, schematic mux (copy of 79736a8)         31.98     1.009               88.8             87.97                n/a
five stages, drawn stage, gated mux, schematic restore (9166d2a)    26.30     1.262               113.2            89.70                2.80
==================================================================  ========  ==================  ===============  ===================  ==========

The first mux let every unselected slice switch, which made its coarse steps unequal (85.6 to 93.0 ps), and the drawn restore added about 17 ps of jitter at every code. Four drawn stages miss the specification's 1.2 coarse steps whatever the restore and mux, so the line has five fine stages again, at the 10 µm pair and 43-unit base. It meets every delay row at ss and misses the project's 20 ps goal by 6.3 ps, of which the drawn stage's wiring takes about 5 ps (19.5 ps with the schematic buffers and mux in the extracted-stage runs above).

Drawn mux output
----------------

With only the mux extracted, the line's jitter at ss rose from 7.40 and 12.80 ps (tap 0 at fine 0 and 63, every leaf from its schematic) to 13.00 and 18.70 ps. Every run below is ``DELAY_JOBS=1 tclsh bench/delay.tcl -corner CORNER -sweep ends -pattern ends -extracted DIR``, with DIR holding the mux's netlist from ``signoff run signoff/mux4.toml`` on the named commit and every other leaf from its schematic, unless a row says otherwise.

A probe of the same deck at tap 0, fine 63 placed the loss in the mux's output stage. The tap crossings jittered by 11.3 ps peak to peak in both views, and the stage from the tap to the NAND output (td) added 1.3 ps on the schematic and 6.5 ps on the extraction. Half a nanosecond after an edge, y still sat 115 mV from its rail and td 68 mV (41 and 28 mV on the schematic), so each edge started from a level that the bits before had set. The extraction put 14.5 fF of wiring on y, of which 4.6 fF came from the four td strips facing y inside the transmission gates, 2.2 fF from the s0b track beside the y tree and 4.0 fF from the rails. Scaling y's wiring alone in a copy of that netlist gave 12.80 ps at none, 13.60 ps at a quarter and 14.80 ps at half of it. Wider output devices (transmission gate NMOS 2.6 µm, NAND NMOS 3 µm) gave 17.70 ps, because their junctions land on y and td too, so the fix had to come from the layout.

=========================================================================  =============  =======================  ============================
Mux layout                                                                 y wiring (fF)  DDJ at fine 0 / 63 (ps)  Tap spread tt / ss / ff (ps)
=========================================================================  =============  =======================  ============================
four slices drawn alike, y tree on metal2 (6a25973)                        14.5           13.00 / 18.70            1.12 / 1.60 / 0.77
slices 1 and 3 mirrored, gates in pairs, one metal2 link (c9cd6e6)         9.8            10.20 / 15.80            1.02 / 1.46 / 0.76
gate strips bare of metal1 but at their wired ends, metal3 link (97c4f95)  7.4            9.40 / 14.90             0.71 / 0.88 / 0.57
each gate two fingers, y on the middle strip, schematic nf 2 as well       7.9            8.50 / 14.00             0.77 / 1.08 / 0.60
each pair one two-finger device sharing y (e8a37cd, c18f48d)               6.1            7.70 / 13.20             0.62 / 0.83 / 0.50
=========================================================================  =============  =======================  ============================

The two-finger gates halved the drain junction of each gate on y, but Magic extracts every finger as a transistor, which would have added eight to each mux, so they were not kept. Drawing the two gates of a pair as the two fingers of one device gives each gate half of one shared drain strip, the same junction on y, at the same 60 transistors. Each slice's pad at the far end of its finger is moved into the gap beside the other finger's. The schematic now gives each gate's drain half of that 0.33 µm strip (ad and pd), which puts the all-schematic figures at ss at 6.70 and 12.10 ps (c18f48d). The cell shrank from 546.7 to 537.2 µm².

On the kept layout the line gives the following with the mux extracted (c18f48d), against the mux of 6a25973 at tt and ff. The ss figures are in the table above.

=======  ==================  =================  ==================  =================
Corner   DDJ worst, before   DDJ worst, after   Coarse steps,       Coarse steps,
         (ps)                (ps)               before (ps)         after (ps)
=======  ==================  =================  ==================  =================
tt       4.77                3.98               62.94 to 63.89      62.53 to 63.70
ss       18.70               13.20              80.43 to 81.32      79.75 to 81.18
ff       0.51                0.54               49.36 to 50.12      49.09 to 49.98
=======  ==================  =================  ==================  =================

With the fine stage, coarse buffer and mux all extracted (each from ``signoff extract`` of its own configuration on c18f48d's tree, the restore from its schematic), as CI runs the line, the worst jitter at ss fell from 26.30 to 20.30 ps (tap 0, fine 63) and at ff from 3.57 to 3.50 ps. The coarse steps moved from 88.84 to 89.70 ps to 88.35 to 89.65 ps at ss and from 53.43 to 54.14 ps to 53.20 to 54.07 ps at ff.

Share of each drawn cell
------------------------

Before the mux was redrawn, each drawn cell was extracted alone in the line at ss, the others from their schematics (``tclsh bench/delay.tcl -corner ss -sweep "0 63" -taps 0 -pattern ends -extracted DIR`` on 62b3356's tree, DIR holding one cell's netlist from its own ``signoff run``, the pattern's spread read from the run's ``pattern.log``). The jitter at tap 0 is given at fine 0 and fine 63.

================================  ============  =============
Extracted cell                    Fine 0 (ps)   Fine 63 (ps)
================================  ============  =============
none                              7.40          12.80
coarse buffer                     7.40          12.80
mux                               13.00         18.70
fine stage                        11.70         19.90
fine stage, coarse buffer, mux                  26.30
================================  ============  =============

The mux and the fine stage each added about 6 ps, and the buffer nothing, which led to the mux's redraw above.

Restore extracted in the line
-----------------------------

The restore resized for its drawing meets its duty row on its extraction (``restore_duty_error``). With it extracted beside the other three cells, the delay bench at ss (``DELAY_JOBS=3 signoff sim`` of the delay bench on a copy of ``signoff/runslew.toml`` with the restore's layout key, before the mux was redrawn) met every row, with 28.7 ps of jitter against 26.3 ps for its schematic. At ff the same configuration on 52a952c's cells gave 3 reversals and a fine step of 19.1 ps at tap 0. The operating point at fine 47 and 55 failed gmin and source stepping and fell back to ngspice's transient operating point, which left the tail DAC's replica loop at a second state (swing line at 1.313 V against 1.361 V, the first stage's low output at 1.204 against 1.128 V), and that state held over 40 ns of transient. With the restore's schematic every code converged, so the benches keep the restore's schematic until the DAC's operating point is made unique at ff.

With the redrawn mux and the resized restore's schematic, the bench at ss (``signoff sim signoff/runslew.toml delay --corner ss_105C_1v71`` on 52a952c's tree) gave 20.5 ps at tap 0, fine 63, range 378.31 ps, 1.243 coarse steps of fine range and a largest fine step of 2.79 ps.
