Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures are from the schematic at the typical corner unless stated, from the block's deck in ``bench/review`` or, for the lane, from ``bench/lane.tcl``.

Channel and pad
---------------

Kit resistor scale
   A ``res_generic_m2`` strap written as ``W=3u`` simulated as -38 uOhm. The kit's combined models set ``.option scale=1.0u``, so every W and L of a kit device is already in microns. Sizes are now written as plain numbers in microns (``W=6 L=24``).

Inverse FFT of a step wraps round
   The model's first crosstalk figure was +9 %, with the aggressor seeming to start high. The inverse FFT of a step wrapped round its window. The source is now differenced before the transform and the result summed after it.

Line too short for the crosstalk
   A 30 mm line set to 4 dB at 1 GHz gave only 2.9 % far-end crosstalk even with an inductive coupling of 0.2, and its skin reactance exceeded its inductive reactance. The line is now 50 mm of 8 by 5 um copper.

Skew set by phase delay
   Setting the 60 ps skew from the line's high-frequency delay per mm (5.48 ps/mm) gave 76 ps at the 50 % crossing, because the lossy line is slower there. The extra length is now set from the 50 % step delay per mm of the driven line (7.17 ps/mm), which gives +60.9 and -59.8 ps.

ESD diode stops the transient
   With plain ``diode_pd2nw_05v5`` devices of 50 um2 on the pad, every transient that drove the pad towards 1.8 V stopped with "timestep too small" near 1.4 V. Smaller areas ran, so the fault lay in the plain diode model at that size. The pad now uses the kit's ESD diode subcircuits (``diode_pw2nd_05v5_esd`` and ``diode_pd2nw_05v5_esd``, 35 um2 each, with their own 1.1 Ohm series resistance), which run cleanly and give 88 fF at 1.26 V, so the channel's pad metal is unchanged.

Receiver front end
------------------

Bias core stalls when cold
   With ``pfet_01v8`` mirrors (threshold near 1.0 V) the beta multiplier settled at 2 uA instead of 20 uA at -40 C, short of headroom. The mirrors are now ``pfet_01v8_lvt``.

Preamp output common mode moves with temperature
   Fed from the beta multiplier, whose current rises about 27 % when hot, the preamp's output common mode was 1.31 V at tt, 1.04 V at ss and 1.47 V at ff, which leaves the next tail too little headroom at ss. The preamp currents (``ib_pre_dq``, ``ib_pre_dqs``) now come from a branch referred to VDDQ through the same xhigh poly as the preamp loads, so the load drop tracks the resistor. The common mode is now 1.322, 1.287 and 1.356 V at tt, ss and ff. The line currents stay on the beta multiplier.

Preamp duty-cycle distortion
   With a single-ended POD input the rising pad edge is faster through the preamp than the falling one. At a 400 uA tail the distortion was 39 ps, and source degeneration did not help. Doubling the tail to 800 uA brought it to 20 ps at tt (24 ps ss, 16 ps ff), still above the 10 ps line of the timing budget. This stays open.

Slow Vref settling
   The first transmission-gate tree took 920 ns to settle after a code change. Wider gates bring it to 750 ns for the largest step.

Driver and termination
----------------------

Slow pad edges
   The first legs used wide, long poly on the pad side, and the pad edges took 150 ps with a long settling tail from the resistor's distributed capacitance. The legs now use 0.35 um wide ``res_high_po`` in shorter pieces.

False operating point with xhigh poly
   A trial with short ``res_xhigh_po`` legs found an operating point near +-170 V with 1.3 A of supply current. The kit's voltage term for that resistor turns negative at large voltage on short lengths, and the solver settled on that false solution. The legs went back to ``res_high_po``, which has no voltage term.

Mobility fault on multi-finger NMOS
   NMOS devices with two or three fingers of 1.68 to 2.64 um stopped the simulator with "u0 not positive" in one of the kit's model bins, at ff and -40 C and also at tt. Every finger in the driver now has nf=1, with ``mult`` and widths checked at all three corners.

Trapezoidal integration stalls
   The driver transient stopped with "timestep too small" at 6.4 ns. The driver decks use gear integration.

Larger output devices made slower edges
   Enlarging the slow side's output devices slowed the pad edges further, because the din buffer inside drv_pre was the real limit. That buffer was strengthened, and din still loads the serialiser with 35 fF.

Transmit clocks and serialiser
------------------------------

Divider stuck after reset
   After a reset release with the master latch open, both rails of the divide-by-2 sat high and the divider stopped. The reset gates sat inside the loop, which also made it slow (over 250 ps) and gave up to 150 ps of duty-cycle distortion on I, and the clocked keepers were too weak to resolve a half-switched latch. The latches now cross-connect directly, reset acts through sized transistors on the latch nodes, and the keepers are 0.65/1.3 um.

Little margin in the half-rate stage
   Capturing the 2:1 stage's inputs on the falling clock edge left about 150 ps, because they settle 340 to 410 ps after the rising edge. They are captured on the rising edge, which leaves 340 and 590 ps.

Duty-cycle distortion in the clock-select mux
   Stacked PMOS pull-ups in the first clock-select mux took 165 ps rising against 211 ps falling, and the strobe's high time was 544 ps. P/N ratios of 3.3 in the latch and divider, 3.0 in mux2 and 2.5 in the first output inverter bring it to 492.5 ps at tt.

Bench clock duty cycle
   The kit's buf_4 has unequal rise and fall delays, so a 50 % source gave a 57 % clock. Both clock rails now come from identical 187 ps pulses 250 ps apart, which leaves 250 ps high after the buffer.

Kit model fault on a two-finger NMOS
   ``nfet_01v8`` with W=6 and nf=2 stops the ff run at -40 C with "u0 not positive" in model bin 16. The device is drawn with nf=1.

Redirection inside a control block
   ``shell cmd > file`` inside a ``.control`` block left the file empty, because ngspice takes the ``>`` as its own redirection. The Tcl scripts write their output files themselves.

Open at the slow corner
   At ss the I-to-Q spacing is 240.9 ps (9.1 ps of quadrature error against a 5 ps target) and the strobe carries about 60 ps of duty-cycle distortion at ``out``. Both stay open until the corners are closed.

Samplers and strobe distribution
--------------------------------

Kit models without their compatibility mode
   Decks run without ``set ngbehavior=hsa`` stopped with "u0 not positive" on some NMOS sizes and gave other device figures than under signoff. Every deck now runs in the kit's compatibility mode, from the project's ``.spiceinit`` or its own run folder's.

Byte strobe tree too slow to simulate
   With eight full deser8 instances as dummy loads the tree held about 2,500 devices and took over two minutes for 7 ns. The seven dummy DQ now carry deser8's clock-input stages, which present the same load.

Word capture raced the shift chain
   ck250 arrived 519 ps after clk while the chain shifted on clkb, leaving about 80 ps, and the divider's three output inverters inverted ck250. The chain now shifts on clk with the even bit retimed on clkb first, so capture sits mid-window, and the divider's output has two inverters.

StrongARM decides late
   The first StrongARM placed its flip point 58 ps after its clock's 50 % crossing, with 88 ps clock edges. A larger tail and input pair, minimum precharge devices and a larger clkbuf bring the flip point to 43 ps at tt (70 ps at ss, 31 ps at ff). The rest stays: the deskew codes are chosen on delays measured to the StrongARM decision, and the late reach this uses is tracked with the deskew rows.

Stray files from control lines
   A ``>`` in an ngspice control line is taken as output redirection and left files named ``0`` and ``half`` in the project root. The decks compare with ``gt``, ``lt`` and ``eq``.

Deskew line
-----------

False operating point with xhigh poly loads
   ``res_xhigh_po`` loads in the fine stage gave a converged operating point with nodes at 17 V. The loads are ``res_high_po``.

Slow settling with a PMOS load
   A plain PMOS load saturated at large swing, so the fine stage's edges were slow and rose and fell unequally. The load is an lvt PMOS in triode in parallel with a kit poly resistor.

Replica loop clipped at high codes
   The swing replica's amplifier could not drive its output high enough at the top codes. lvt level shifters were added and the replica's load and resistor resized.

Restore too slow
   Source followers into a self-biased amplifier took 180 to 300 ps, because the common mode reaching the amplifier was too low. The restore is now a CML stage with lvt followers and two mirrored amplifiers closed by cross-coupled inverters.

Unequal mux taps
   An AOI22 and NAND2 mux gave 121 ps on one tap and 77 ps on another. A tristate mux evened the taps but gave 67 ps of rise and fall error at ss. Each input now has a small inverter and a tristate.

Coarse step too long
   The coarse step was 67 ps at ff against a 40 to 55 ps window. coarse_buf was resized and the mux input lightened, giving 51.3 ps.

Measurements left stale
   A failed ``meas`` keeps its previous value, and vector names clashed with node and subcircuit names (``b4``, ``sw``, ``line``). Every value is preset to -1 and checked after the run, and the names were changed.

Edges not settled
   Overlapping the rising and falling edges of successive codes to save CPU moved the fine range by 3 ps. The sweep uses fully settled edges again.

Open: restore duty-cycle error
   The restore's rise-fall difference is 5.5 ps at ss and 8.4 ps at ff against a 5 ps target, and 15 to 22 ps through the whole line with the real preamp, whose own distortion is 16 to 24 ps.

Lane
----

Transient crawl without the kit's compatibility mode
   With the real drivers in, the operating point failed gmin and source stepping and 0.3 ns of transient took over five minutes. ngspice ran in folders without the hsa behaviour that the kit's multi-finger models need. The bench writes a ``.spiceinit`` with that behaviour, one thread and no model check into its run folder and runs ngspice there.

Memory of a full lane
   A lane deck that kept every node reached 5 GB in two CPU-minutes, so every deck saves only its probes and supply currents. Even so, each lane deck held about 3.9 GB from its start (one drv6 alone took 380 MB). The cause was not the expansion of the kit's models, since ngspice keeps only the model bin that a device uses. The kit's process-variation parameters carry terms such as ``process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)``. ngspice turns each such parameter into a function, rewrites every model line that uses it and keeps the old line as a comment, and subcircuit expansion copies those comments into every transistor instance, about 800 KB each. With the switch at 0 the terms are zero, so the bench's header package (``bench/lib/header.tcl``) includes copies of the ``parameters_fet``, ``parameters_res`` and ``parameters_cap`` files without them and leaves the mismatch terms in the model files untouched. An inverter chain gives byte-identical waveforms with either header (``tests/test_header.tcl``). A lane deck now peaks at 152 MB at tt.

Pad low level set wrong in the path deck
   The bench's 50 Ohm pad source into the 60 Ohm termination put the pad's low level at 1.32 V, only 40 mV under Vref, which gave a false 132 ps rise and fall split. The source's low level is now set so that the pad sits at 0.917 V, as the transistor driver and channel give it.

Strobe delay ambiguous by a period
   The strobe path delay is close to one strobe period, so a steady clock edge could not be paired with its pad edge. With clk parked low, the bench pairs the fourth pad edge with the fourth clk edge. The first edge is 17 ps slow and is not used.

Sampler decides after its clock
   The StrongARM takes data up to 43 ps after its clock's 50 % crossing at tt. The bench finds this flip point by bisection and includes it in the deskew target. Data path less strobe path at the decision is -25.2 ps at mid code, outside the plan's +-15 ps, with the flip point the larger part. This stays open.

Rate read as 1.9999 Gb/s
   The word schedule used a fitted ck250 period, whose small error from jitter came out in the rate. The schedule uses 8 x 500 ps. The rate first restated the bench's clock, because the bench checked that pad crossings sat on an 8 x 500 ps grid and printed three decimals. It is now measured at the receiver from the least-squares period of the deserialised word clock over the compared words and printed to five significant digits, and a word clock interval more than 5 % off its period (a slipped, missing or extra edge) fails the run.

Cost per bit
   A lane run cost about 18 CPU-s a bit at tt without KLU (3421 CPU-s for run 2, 186 bit times), against the plan's 1 CPU-s, and about 11 CPU-s a bit with KLU in the clean-clone CI run of 2026-12-20 (2049 and 2002 CPU-s for 372 bit times, 5875 CPU-s for the bench). An earlier note here said that a 20 ps maximum step saved 10 %. That was measured before KLU. With KLU a 20 ps maximum step is slower and puts the receive pad 5 to 10 ps off a converged reference, so the decks keep 10 ps. The time goes into device evaluation at every solver iteration, so the cost follows iterations times transistors. Five changes cut it: the derived header above, drv6's six segments and odt's four legs as single instances with ``m`` (0.000 ps moved at every pad crossing of ``bench/review/drv6_fold.tcl`` at tt, ss and ff, and the lane's transistors fall from 4,830 to 2,890), trap with ``chgtol=1e-12`` in place of gear (see the next entry), breakpoint-free sources, and a path deck of 15 runs instead of 18 with the flip search centred on the mid code's own timing. The figures below are the lane bench's own, the largest over its lane decks, from ``signoff sim signoff/runslew.toml lane`` at each corner on the schematic.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Iterations a bit
        - Transistors
        - Peak memory
        - CPU-s a bit (full runs)
        - Bench CPU-s, bits simulated
      * - tt
        - 243.7
        - 2,890
        - 152 MB
        - 6.26 (5.17)
        - 3,324, 695
      * - ss
        - 222.7 (short runs)
        - 2,890
        - 126 MB
        - 5.76 (short runs)
        - stopped after the path decks
      * - ff
        - 319.2 (short runs)
        - 2,890
        - 126 MB
        - 7.48 (short runs)
        - full runs not finished

   The tt run of 2026-12-21 stopped in its eye-width reader after every deck had finished, and its figures come from the same decks read again by the corrected bench.

Integration method
   The driver decks once stalled with trap (see "Trapezoidal integration stalls"), so the lane landed on gear. On a short deck of the folded driver, the channel and the receive front end with 40 bits of PRBS7 (``bench/review/integration.tcl``), run against converged references, trap with ``chgtol=1e-12`` ran at all three corners and came closer to every reference than the landed gear:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Gear from trap at reltol 1e-5 (pad, line output)
        - Trap from trap at reltol 1e-5
        - Gear from gear at reltol 1e-4
        - Trap from gear at reltol 1e-4
      * - tt
        - 4.29, 7.33 ps
        - 0.42, 1.26 ps
        - 3.31, 5.46 ps
        - 2.06, 2.38 ps
      * - ss
        - 3.45, 5.82 ps
        - 0.49, 0.60 ps
        - 2.79, 3.50 ps
        - 2.00, 3.31 ps
      * - ff
        - 5.36, 8.41 ps
        - 0.74, 1.88 ps
        - 4.41, 6.84 ps
        - 1.32, 1.68 ps

   The two references themselves differ by 1.4 to 2.4 ps at the pad, and trap at default tolerance stays within 0.8 ps of the trap references. Gear and trap take the same iterations within 1 %. Every lane deck now uses trap with ``chgtol=1e-12`` and a 10 ps maximum step. Bypass is not used, because with trap it drifted the receive divider by 50 to 360 ps in a full run and then stalled it. A behavioural ``pwl`` continues its last slope past its last point, which drove the first trial's reset sources to hundreds of volts, so every such source now ends on a flat segment.

Start-up file read empty
   In the first trial of the new bench one of three decks started together ran without the kit's compatibility mode, with no scale option, 864 MB and 173 s of subcircuit expansion. The bench rewrote the run folder's ``.spiceinit`` as it started each deck, so a deck starting beside another could read it truncated. The file is now written once before any deck starts, and a deck whose log does not show the hsa mode fails.

Reset releases raced their clocks
   The transmit start-up and the receive divider's phase after reset changed with the solver tolerance alone. The transmit reset was released 100 ps before a bench clock edge at the source, and the receive reset at a fixed time against a strobe that arrives with the channel's and the receive path's delay. The transmit release now sits midway between two bench clock edges (2.125 ns at the source), and the receive release is placed midway between two strobe clock edges that the short run measured at the divider. Each lane deck prints the distance of both releases from the nearest edge of the clock they race and fails below 60 ps. At tt the transmit release lands 130.7 ps from the nearest ck2g edge and the receive release 229.9 and 242.6 ps from the nearest strobe clock edge in the two full runs, and at ss and ff the transmit release lands 107.6 and 136.2 ps from the nearest ck2g edge. Word alignment would absorb any bit offset of the receive divider, but not a start-up that differs between the short run, whose timing the full run's schedule reuses, and the full run, so both releases are made deterministic.

Spine resistors near zero
   The strobe tree's met3 spine was written as ``w=1u l=30u``. Under the kit's scale of 1u that is a width of 1e-12 m, against which the model's width correction dominates, and each segment simulated as -0.1 mOhm. The resistors are now written in plain microns (``w=1 l=30``) and simulate as 1.43 and 2.86 Ohm at 30 C, checked by ``tests/test_lane.tcl``.

Transmit clocks divide wrongly at ss
   At ss (105 C, 1.71 V) the lane's short runs stopped because tx ck250 came every 5.0 to 5.9 ns instead of 4 ns, and the strobe clock at the receiver missed edges. clkdiv_iq's I output rose 1.0 to 1.5 ns apart instead of every 1.0 ns after reset, so the 2 GHz divider misses bench clock edges at that corner. The same deck cut to 9 ns misses edges with gear as well (I rising at 3.13, 4.23, 5.18, 6.18 and 7.68 ns), and with trap its I edges come 1.10 ns apart and then settle, so the divider works at the edge of its speed at that corner whatever the integration method. The fix belongs to clkdiv_iq, which is being redesigned, and the lane's rows at ss stay open until it lands.

Slow operating points at ff
   At ff (-40 C) the short runs took 319 solver iterations a simulated bit against 233 for their transients alone, because their operating point needed true gmin stepping (4,137 iterations). The receive path decks fared worse: each run's operating point failed gmin and source stepping and took about 11,000 iterations, 240 CPU-s a run, which put the path decks at 868 to 962 iterations a simulated bit and the ff bench's path stage at about 30 minutes. Its path figures were complete (strobe 758.8 ps, data at mid code 763.6 ps, flip point 31.0 ps), but its full runs did not finish in the time given. Node sets for the receive chain, or one operating point shared by the path runs, are the places to cut.

