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
   With a single-ended POD input the falling pad edge reached the preamp's output 19 ps later than the rising one at tt (23 ps at ss, 15 ps at ff, ``bench/review/preamp.sp``). On a falling pad the input device cuts off, and the common source must fall by about half the pad swing before the Vref device takes the tail current. That node carried two 32 um lvt sources and the 80 um drain of the tail mirror, and only the tail current discharged it. An ideal tail source in the same deck gave 5.7 ps, and 40 fF added to the common source cost about 7 ps at ss, so the mirror's drain was the larger part. The pair is now 16/0.15 um, and a cascode of 46 times a 0.42/0.25 um device, biased by a weak device above the mirror's unit, keeps the mirror's drain off the common source while the common source falls to 0.3 V at ss. The distortion is 5.8, 7.0 and 5.5 ps at tt, ss and ff.

Cascode without headroom
   A first cascode used a reference device weaker than the mirror's unit, which set the mirror's drain at 50 mV and left the cascode itself in triode at ss. The tail current then fell from 880 to 610 uA as the common source fell, which moves the output's crossing as much as the slewing did (9.6 ps at ss). A short-channel mirror of 0.15 um with no cascode had little capacitance but lost current the same way (8.5 to 10.1 ps). The cascode is now sized for 46 times the reference current at the same density, with the load resistors widened so that the output common mode stays at 1.29 V at ss.

Slow Vref settling
   The first transmission-gate tree took 920 ns to settle after a code change. Wider gates bring it to 750 ns for the largest step.

Offset measured below the operating Vref
   The offset bench held Vref at code 15 (0.70 VDDQ, 1.26 V at tt), while the channel's DC resistance puts the receive levels' middle at code 20 or 21, 90 to 103 mV higher, where the preamp works at another common mode and gain. The register block also reset ``vref_code`` to 15. The bench now takes the trim codes that ZQ calibration settles on from a replica leg table (pull-up nearest 240 Ohm, pull-down nearest that pull-up), runs the lane's pad levels deck at those codes and sets Vref to the code nearest their middle, all at its own corner or sample, for about 3 CPU-s more. At tt this gives codes 14, 13 and Vref code 20 as in the lane. Over the 16 samples (``signoff sim signoff/runslew.toml offset --corner tt_25C_1v80``, schematic) the pad-referred offset has a mean of -0.17 mV and 13.5 mV at 3 sigma, against -0.15 and 13.3 mV at code 15 in the clean-clone run of bc6cc89. One sample's pad levels round to code 21, because the middle of the levels lies at code 20.47. ``vref_code`` now resets to 20.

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

Bench clock duty cycle moved with the corner
   The 2 GHz bench clock came through the kit's buf_4 with pulses trimmed for 50 % at tt. At ss the buffer's rise and fall delays differ, and the clock's duty error read as quadrature error of clkdiv_iq (9.1 ps at ss). Both clock rails now come from 50 Ohm sources with 30 ps edges and 250 ps high, so the clock is 50 % at every corner as the plan requires.

Strobe duty cycle read on one rail
   strobe_ser's ``out`` alone is high 66 ps short of half a period at ss (the P and N paths of each buffer slow differently when hot), which was read as about 60 ps of strobe distortion. The receiver compares DQS_t with DQS_c. Both rails are launched through identical paths from the complementary clocks, so each crossing of the pair is made by one rising and one falling edge of the same two chains, and the crossing stays at mid period. The strobe_ser deck now prints the distortion of the pair's crossing (-0.8, -4.5 and -1.9 ps at tt, ss and ff) beside the single rail's (-4.8, -65.8 and 17.4 ps), leaving out the first cycle after each enable, which the enable retiming shortens. clkdiv_iq's I-to-Q spacing is read the same way on the I and Q pairs: the worst error over two cycles and both edges is 0.04, 3.2 and 0.01 ps at tt, ss and ff, against 0.43, 5.02 and 0.10 ps on the single rails.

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

Review decks still read the flat deser8
   Once deser8 became a SPICE level over latch_set and latch_clear, the sampler and path offset review decks still included the flat cell's netlist, which is no longer built, and the clean-clone ``.ci/run`` of bc6cc89 stopped ``make check`` on the sampler deck. Both decks now include the two latch cells and ``spice/deser8.sp``, as the lane's library does.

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

Swing followed the bias core
   The first stage's static swing at fine 0 was 0.345 V at ss, 0.245 V at tt and 0.185 V at ff, so at ff the pairs stayed in their linear region and the line split rise from fall. The DAC's unit current came from the beta multiplier, whose current falls as the poly resistance and mobility rise. The unit current is now VDDQ/2 across a ``res_high_po`` of the loads' width inside ``tail_dac``, and the reference resistor, the replica load and the fine-stage loads are the same poly, so the swing depends on resistor ratios and VDDQ. The fine stage's tails come from the same current. ``bench/review/fine_swing.sp`` (schematic, ff) gives a code-0 swing of 0.334 V against a full-switching voltage of 0.216 V (98 % of the tail on one side), a ratio of 1.54. The reference loop inside ``tail_dac`` has since been found out of regulation at every corner, so the unit current follows its PMOS rather than the poly (``signoff/pending``, ``tail_dac_reference``).

Top-code edges did not settle within a bit
   At tap 0, fine 63 the line added 31.4 ps of data-dependent jitter at tt and 39.3 ps at ss. At the top code the load was 9 kOhm of poly beside a PMOS driven into saturation, with a MIM capacitor, so one stage took 83 to 89 ps and its tail outlasted a bit. The load poly (13 squares) now sets the top-code resistance with the PMOS nearly off, the MIM capacitors are gone and the delay comes from the next pair's gate, and five stages share the range. A stage takes 50 to 57 ps at fine 0 and about 82 ps at fine 63 at ss.

Restore delay fell with swing
   The first trial of the five-stage line gave a fine range of -55 ps at ss. The restore took 300 to 400 ps and ran faster with a larger input, which outweighed the fine stages. A sixth stage with its load PMOS held off (``xlevel``) now hands the restore a fixed swing set by the load poly alone.

Replica amplifier output range
   With a wider load PMOS the replica amplifier, a PMOS pair behind the level shifters, held vswing under about 1.0 V, so at ss and ff the top codes saturated the loop. The amplifier is now an NMOS pair behind the level shifters with a PMOS mirror, whose output reaches from about 0.5 V to within a saturation voltage of VDDQ.

Replica loop slow to follow the code
   Stepped in time rather than set by a fresh operating point, the line did not follow its fine code. 96 ns after a step from fine 0 to 63 it was 76.5 ps short of the new code at tt, and 10 us after a VDDQ ramp from zero the swing line at fine 63 was 78 mV short of its operating point (``bench/settle.tcl`` on the schematic). The replica amplifier took its inputs from lvt followers at 0.26 to 0.63 V, at or below its pair's threshold, so its tail node sat at a millivolt or less and the pair slewed the swing line's 1.2 pF on nanoamps, which fell further as the swing rose. The followers were there because a ``pfet_01v8`` mirror put its diode near 0.45 V, which left no room for the pair's inputs at the replica's own level. The pair's gates now sit on the replica node and on iswing (1.0 to 1.56 V), and the mirror is an lvt pair of 8/2 um whose diode sits near 1.0 V, so the tail node stays at 0.29 to 0.72 V with 16 to 20 uA. The line now lies within 0.08 ps of the new code 48 ns after every step of the settle bench at tt, ss and ff, and within 0.01 ps of its operating point 10 us after the ramp (fine stage, coarse buffer and mux extracted, clean-clone CI run of a105e14).

Wire loads lengthened the coarse step
   With 8 fF of estimated wire on each tap the coarse step at ff was 67 ps against the 40 to 55 ps window, and doubling the output inverter alone moved it by 1 ps. The tap estimate is now 6 fF (a 20 to 40 um run to the mux), the first inverter is larger, the output PMOS has two fingers and the NMOS devices are ``nfet_01v8_lvt``. The ``pfet_01v8_lvt`` model has no bin at L=0.15, so the PMOS devices stay standard. The step at ff is now 50.4 ps.

Expression in a measure
   ``meas tran ... max v(outp)-v(outn)`` failed with "no such vector". The edge library now makes the difference a vector with ``let`` before measuring it.

Data-dependent jitter in the mux and restore
   At ss, fine 0, the rising edge after seven zeros lagged the one after a single zero by 3.3 ps at the fifth stage, 8.4 ps at the restore output and 18.2 ps at the mux output (schematic, a pattern deck beside the delay bench). At tt the mux alone added 4.6 ps, with or without the databuf load. The selected tristate's inner node floated while the output was low and sank towards a threshold above ground at a rate set by the run length, so the next rising edge started from a level that depended on the bits before. Putting the enable devices at the output side instead made it 6.9 ps, from charge sharing with the unselected inputs. Each input is now an inverter and a transmission gate, whose inner node is always driven, and the mux adds 0.0 ps at tt. In the restore each mirror diode of the two amplifiers lost its current when its pair steered fully. A small bleed from the bias line into each diode, with a twin at the amplifier output, took the restore's share at tt from 2.0 to 1.2 ps.

Sweep window short at ss
   In a clean-clone run of the whole sign-off the delay bench stopped at ss with "edges not settled at 0:63". The sweep's window was sized for a top-code delay of 1.0 ns at ss, but with the corner's high poly tap 0 at fine 63 takes 1.08 ns from the preamp output to the line's output crossing, so the window closed 138 ps after the falling crossing, and the output needs 140 ps to come within 10 % of its rails. The edge itself is not slow: the output takes 151 and 152 ps from its crossing to 90 % of its differential swing at fine 0 and fine 63, and only the latency differs (a settle deck beside the delay bench, schematic, ss). The fine stages settle more slowly at the top code, the first one reaching 2 % of its final level 508 ps after its crossing against 229 ps at fine 0, and the 32-bit pattern at tap 0, fine 63 measures what this costs: 24.5 ps of data-dependent jitter against the 30 ps limit. The ss window now assumes 1.15 ns. The line then gives a range of 398.1 ps, a fine range of 1.87 coarse steps and 24.5 ps of data-dependent jitter at ss (``signoff sim`` of the delay bench at ss_105C_1v71, schematic), and all four mismatch samples settle there too.

Data-dependent jitter read one direction at a time
   The delay_ddj row took the worse of the spreads of the rising and of the falling edges. The jitter that the line adds to the sampled data includes the difference between its rising and falling delays, which that figure left out: 11.84, 28.64 and 3.55 ps at tt, ss and ff over every edge of both directions against 10.06, 24.40 and 2.82 ps (clean-clone CI run of bc6cc89, schematic). ``ddj_max_pp_ps`` is now the spread over every edge of both directions at each code, and ``ddj_rise_max_pp_ps`` and ``ddj_fall_max_pp_ps`` keep the single directions. The row still holds at ss against the specification's 30 ps, but the goal of 20 ps, which keeps room for the layout's parasitics, is missed at ss. Two attempts that traded fine range for a smaller top-code swing are in doc/attempts/delay_ddj.rst.

Open: duty-cycle error
   Rise less fall through the line is 16.7 ps at tt, 19.5 ps at ss and 17.6 ps at ff, from the preamp's own distortion and the restore.

Cost of the delay bench
   One settled edge pair a code with a 1 ps step costs 10 to 14 CPU-s a code on this machine, so the 256-code sweep takes 45 to 60 CPU-minutes a corner and each mismatch sample as long. The 32-bit pattern costs about 50 CPU-s a code with a 2 ps step and 28 to 30 CPU-s with a 4 ps step, so its 70 codes take about 35 CPU-minutes. ngspice kept every code's vectors, and a 64-code sweep reached 1.1 GB, so each code's vectors are now destroyed once measured. A whole corner is about 85 CPU-minutes, against the plan's 5 (which assumed about 0.05 CPU-s a bit, where 1.5 was measured).

Full fine sweep too slow for CI
   CI ran only fine 0 and 63 of every tap, so fine_step, fine_monotonic and fine_monotonic_mismatch had no figure. A larger time step was the first candidate, but on trial decks beside the delay bench (tt, taps 0 and 3, fine 0 and 63, against the 1 ps step) a fixed step of 2, 3 and 4 ps made the delay up to 0.07, 0.16 and 0.32 ps longer. The error grows with the square of the step and is largest at tap 3, whose coarse buffers and mux have the fastest edges. It comes from the integration and not from the linear interpolation of the crossings, because the 1 ps waveform read only at 10 ps points moved the delay by 0.2 ps, while a 10 ps run moved it by 1.8 ps. Each time point also takes more Newton iterations at larger steps (2.8 at 1 ps, 3.4 at 8 ps). Other settings were no better. A step set by the truncation error (``trtol=0.05``) took 742 points at tap 0, fine 0 and was 0.32 ps off, against 679 points and 0.05 ps for a fixed 3 ps step. Gear of order 3 at 4 ps was 0.6 to 1.1 ps off, device bypass 0.5 ps, and ``abstol=1e-9`` with ``vntol=1e-5`` moved the delay by up to 0.36 ps for 10 % fewer iterations. The fall cannot come sooner either: 0.6 ns between the edges in place of 0.8 ns shortened the fall delay at tap 0, fine 63 by 4.4 ps, and 1.0 ns lengthened it by 0.09 ps.

   The bench now runs one deck a tap, up to four at once (``-jobs``, or ``DELAY_JOBS`` under signoff), and the 32-bit pattern deck waits in the same queue. Each deck parses its circuit once and sets each code by altering the DC levels of the fine and coarse sources, which gives the same delays as ``alterparam`` with ``reset`` to 0.0001 ps and saves the 0.85 CPU-s of parsing a code. Each run stops 0.25 ns after a reach scaled from 80 % of the top-code reach at fine 0 to all of it at fine 63. The time step was 1.5 ps at tt and ss and 1.35 ps at ff, where the edges are faster, and has since been raised (below). The four decks must hold one mismatch draw, so each prints the preamp output and the line's bias and swing at the start of every code, and the bench fails when two decks differ by more than 0.1 mV.

   Against the 1 ps bench of 8ba442d (``bench/delay.tcl -taps "0 3" -sweep "0 7 14 15 16 21 28 31 32 35 42 49 56 63" -pattern none``, schematic) every listed code's delay is within 0.041 ps at tt and 0.025 ps at ff, every step between listed codes within 0.020 and 0.005 ps, and no step changed its sign. At ss the listed delays differ by up to 0.106 ps with a 1.5 ps step and 0.099 ps with 2.0 ps, early at fine 7 to 21 of tap 0 and late towards fine 63, while the steps agree within 0.060 ps and keep their signs. The time step is therefore not the cause at ss, and the cause is not yet known. The full sweep costs 33 CPU-minutes at tt and 38 at ff, and 35 at ss with a 2.0 ps step (``sweep_cpu_s``, ``signoff sim`` of the delay bench), against about 15 aimed at, and takes about 4,300 solver iterations a code at tt against about 6,000 before. At ff each code's operating point takes about 1,270 iterations of dynamic gmin stepping at -40 C, even with the previous code's solution at hand. Nodesets from the same code's operating point cut this to 8 iterations in a trial deck, while those of another code did not help.

   The maximum time step was later raised, and each setting was compared code by code with the bench as it stood (1.5 ps at tt and ss, 1.35 ps at ff, 4 ps in the pattern), each corner run with ``bench/delay.tcl -sweep tap0 -pattern ends`` (schematic). At tt a 2.5 ps step moved tap 0's delays by 0.041 ps at most, but those of taps 1 to 3 by up to 0.088 ps, because the coarse buffers and mux have faster edges than the fine stages. With 2.0 ps at every tap the delays stayed within 0.042 ps. The sweep now takes 2.5 ps at tap 0 and 2.0 ps at taps 1 to 3 at tt and ss, and the pattern 8 ps. At ff, 2.25, 1.8 and 8 ps moved the delays of tap 0 by up to 0.060 ps and the jitter at tap 1, fine 63 by 0.38 ps, so every step at ff is 0.8 of tt's (2.0, 1.6 and 6.4 ps). ``-step`` takes one step or one a tap, and ``-pattern-step`` the pattern's. Each pattern run starts a new circuit, so the bench now adds up the solver iterations of every run (``pattern_iterations``).

   Against the earlier steps every delay stayed within 0.042 ps at tt, 0.040 ps at ss and 0.036 ps at ff, and every fine step of tap 0 within 0.007, 0.020 and 0.008 ps with no change of sign. The range moved by 0.047 ps at most (398.12 to 398.17 ps at ss) and fine_coarse_ratio by 0.001, while fine_step_max_ps printed the same at every corner. fine_step_ratio at tt moved from 1.2243 to 1.2251 and is printed as 1.23 in place of 1.22. The jitter of a code moved by up to 0.20 ps at tt and ss and 0.23 ps at ff, and ddj_max_pp_ps went from 11.84 to 11.91 ps at tt, 28.64 to 28.76 ps at ss and 3.55 to 3.75 ps at ff. Its worst code moved between codes that had been within 0.04 ps of each other, to tap 3 from tap 2 at tt and to tap 2 from tap 3 at ff, both at fine 63.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sweep CPU-s
        - Sweep iterations
        - Pattern CPU-s
        - Pattern iterations
      * - tt
        - 342 (528)
        - 197,624 (301,272)
        - 102 (156)
        - 68,150 (116,872)
      * - ss
        - 494 (796)
        - 250,460 (383,680)
        - 119 (220)
        - 67,600 (118,440)
      * - ff
        - 404 (622)
        - 307,841 (388,569)
        - 109 (189)
        - 92,157 (129,478)

   The table gives the CPU seconds and solver iterations of the sweep and the pattern of ``bench/delay.tcl -corner C -sweep tap0 -pattern ends`` at each corner with the steps now used and, in parentheses, with the earlier steps (e1f47bb at tt, and the earlier steps passed as options at ss and ff), schematic, three decks at once and two in the tt run with the new steps. The earlier pattern at tt printed no count, and its iterations come from the same deck run again with a count after each run, which gave the same crossings. The whole bench took 445, 612 and 512 CPU-s at tt, ss and ff against 684, 1,017 and 811. CPU seconds vary by 10 to 20 % with the machine's load, so the iterations are the measure. ``signoff sim`` of the delay bench at ff_n40C_1v89 on f594ae0 (without samples) printed the same figures and iterations as the ff run in the table. The mismatch samples, the fault's rerun and the full sweeps of ``make delay`` take the same steps and were not run with them.

   CI now sweeps every fine code of tap 0 and fine 0 and 63 of taps 1 to 3 (``-sweep tap0``), and a mismatch sample sweeps the same codes, so fine_monotonic_mismatch has a reversal count. The other taps' fine curves are shown to follow tap 0's by the full sweeps of ``make delay`` (``doc/results/delay_full.txt``, written by ``bench/delay_full.tcl``). At ss each tap's delay less its fine-0 delay stays within 0.03 ps of tap 0's at every fine code, and no fine step of any tap changes sign. The jitter over every edge rises steadily with the fine code at every tap, from 11.4 to 11.5 ps at fine 0 to 28.50 to 28.64 ps at fine 63, so its worst code (tap 0, fine 63) is one that CI's pattern measures. At tt and ff the curves agree within 0.01 ps and no step changes sign, and the jitter is largest at fine 63 of tap 2 (11.84 ps) and of tap 3 (3.55 ps), again codes in CI's pattern. The full sweeps took 3,071, 4,335 and 3,879 CPU-s at tt, ss and ff, of which 1,392, 1,754 and 1,616 in the pattern at every fine code of tap 0, and 18, 37 and 27 minutes with three decks at once. Their sweeps printed the same range, fine range, largest fine step and jitter as the clean-clone run of bc6cc89 at every corner. The decks hold at most 16 codes, so tap 0's sweep runs in four decks beside the others, and each of its decks after the first begins on the last code of the deck before. That shared code must give the same delays in both decks within 0.05 ps, and every deck must share a code with another, so that the mismatch draws of all decks are compared. At tt the CI sweep printed the same range, fine range, largest fine step and jitter as the full sweep of bc6cc89 (326.89 ps, 2.093 steps, 2.62 ps, 11.84 ps) for 753 CPU-s against 2,917, of which 567 CPU-s and 4,127 solver iterations a code in the sweep (``bench/delay.tcl -corner tt -sweep tap0 -pattern ends -jobs 3``, schematic, 8.1 minutes of wall time on a loaded machine).

   Nodesets were not added. A code's operating point is solved once in each deck that runs it, and the only second solution of the same code is the pattern deck's run at a code that a sweep deck also runs (8 of the 81 runs in CI) or the code shared by two sweep decks (3). ngspice reads ``.nodeset`` only with the netlist, so each such run would need its own parsed circuit (0.85 CPU-s) and would have to wait for the sweep deck that solved its code. At ff that saves about 2 CPU-s a run, about 20 CPU-s in CI, and ngspice's ``wrnodev`` records the transient's last point rather than its operating point, so the values would come from an extra ``op`` at the same cost as the one saved.

ZQ calibration
--------------

Comparator latch too slow
   With the cross-coupled pair of zq_cmp at L=0.5 um, both latch nodes still sat at 0.54 and 1.04 V 1 ns into the evaluation, in a transient of zq_cmp alone at tt. The latch devices are now at L=0.15 um, and a decision settles about 1.2 ns after the clock edge. The latch's own offset is divided by the gain of the 4 um2 input pair, and the swap removes the rest.

Comparator hysteresis from the SR latch
   With the NAND SR latch on the latch nodes, the comparator read +2 mV and -2 mV alike and flipped only near -7 mV, and a second decision followed the first. The NAND gates loaded the two latch nodes with a gate capacitance that depended on the stored state. Each latch node now drives a small inverter, and the inverters set a NOR latch, so the load on both nodes is the same in either state. The threshold is now within 0.5 mV of zero without mismatch. The comparator has since lost its output latch altogether: the logic reads the two buffered latch nodes as a pair, which are both low in precharge (see "ZQ half step").

Kickback on the VDDQ/2 divider
   With 200 fF on a shared poly divider, the evaluation edge of both comparators pulled VDDQ/2 down by 17 mV, while the zq pin, held by the bench resistor and the replica, hardly moved. The comparator read a pin 16 mV below VDDQ/2 as high in both swap states, so the swap could not remove it. Each comparator now has its own divider with 2 pF, and each replica node reaches its comparator through a kit poly resistor equal to the divider's source resistance and an equal 2 pF cap, so the kickback moves both inputs alike (3.3 and 3.0 mV).

Weak chopper switches
   With the chopper's switches at 1 um (NMOS) and 2 um (PMOS), the comparator's threshold on eight mismatch samples at tt spread from -50 to +43 mV, and the part that the swap did not cancel reached 36 mV. At 0.9 V the switches barely conduct, so the input pair's gates float through the evaluation, and the kickback and the mismatch of the switches, which differ between the two swap states, set the decision. At 8 um and 16 um the thresholds of a standalone comparator on the same eight sample seeds spread from -5.0 to +4.8 mV, and the part left after the swap stayed within 1.2 mV.

Offset search slowed by the driver
   With drv6 and odt in the same deck as zq_cal, one comparator decision took 37 CPU-s, because every driver device is evaluated at every time step of the transient. The bench now runs the replica tables and the offset search in a deck that holds zq_cal alone, and measures the driver in a second deck that holds zq_cal first and then the driver. signoff seeds every run of a sample with the same ``.option seed``, and with zq_cal placed first it draws the same mismatch in both decks: on sample 1 at tt the replica and divider nodes agreed to every printed digit. The bench checks this on every run: the replica node at the calibrated code must agree between the two decks within 1 uV. A run then costs 65 to 89 CPU-s at the three corners and on eight samples.

ZQ half step
------------

Twin refused its three-column legs table
   Once the twin's legs reader took the two half-step columns of the impedance bench with a single ``$sscanf`` of five numbers and a trailing string, every three-column table was refused ("cannot parse '0 330.000 325.050' as code 0", 7 failures of ``tests/test_twin.tcl``). Verilator's ``$sscanf`` did not return 3 for a line that ended before the later conversions. The reader now counts the fields of a line and parses a line of 3 or 5 fields with a format of exactly that length, and a table whose lines differ in field count is refused.

Half-leg replica cost
   The first replica of two half legs had a drv_pre for each of its five gate sets, and the impedance bench at tt took 259 CPU-s in ngspice and 791 MB (``signoff sim signoff/runslew.toml impedance --corner tt_25C_1v80``), against 60 CPU-s and 356 MB with one leg. Each of the offset search's 24 decision transients evaluates every static replica device at every time point, 801 iterations and 4.3 CPU-s a transient. The half legs at the next code now take both gate polarities from the incrementer zq_next, which drops two of them, and the run takes 184 CPU-s and 642 MB with the same codes and figures.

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
   The StrongARM takes data up to 43 ps after its clock's 50 % crossing at tt (51 ps at ss). The path deck (``bench/review/path_offset.sp``) finds this flip point by bisection, and the data path less the strobe path to the decision, with both lines at the same code, is -21.8 ps at tt and -14.9 ps at ss (schematic). The strobe's tie code is no longer the line's mid code but the code whose delay above the middle of the range, averaged over the corners, equals the mean offset (``bench/review/tie_code.tcl``, ``make tie-code``). With the present line this is coarse 1, fine 42, which leaves 143.9 and 169.3 ps of early and late reach at tt against 38.2 and 81.8 ps needed, and 158.3 and 205.0 ps at ss against 45.1 and 74.9 ps. The deck at ff did not finish in time, because each of its ten runs repeats an operating point that fails gmin stepping at -40 C. From the ff delay table alone the tie code leaves 133.6 and 143.7 ps. The path deck's data line carries the same tie code, so the script's inputs stay at equal codes when it is rerun on a new line.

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
        - 295.0
        - 2,934
        - 153 MB
        - 7.06 (5.92)
        - 3,687, 693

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
   At ss (105 C, 1.71 V) the lane's short runs stopped because tx ck250 came every 5.0 to 5.9 ns instead of 4 ns. In a 9 ns cut of the short run, clkdiv_iq's I output rose at 3.13, 4.23, 5.18, 6.18 and 7.68 ns instead of every 1.0 ns. The bench drove ck2g_p and ck2g_n through two kit clkbuf_4 cells. At ss their rising output leads their falling one by 12 ps, so both rails were high together for 13 ps at every crossing, and inside clkdiv_iq the P-side clocks of master and slave (pb and nb) were low together for 18 to 20 ps. While both are low the pull-up halves of both latches conduct. The same cut with both rails from 50 Ohm sources with 30 ps edges leaves pb and nb low together for 7 to 9 ps and divides correctly (I rising at 5.18, 6.18, 7.19 and 8.19 ns). The clkdiv_iq review deck at ss fails the same way when its pair comes through clkbuf_4 cells, and still divides when its 50 Ohm pulses are widened to the same 13 ps overlap (quadrature error 8.3 ps against 3.2 ps), so the buffers' slower edges count as much as the overlap. Driven from 50 Ohm sources, with ck2g edges at 2.36 and 2.61 ns around the transmit reset release, the lane passed at ss on the schematic (signoff sim of the lane bench at ss_105C_1v71): 0 errors over 136 bits in each run, 2.0000 Gb/s, a pad eye of 707.1 mV and 410.5 ps, and a transmit reset release 86.8 ps from the nearest ck2g edge. The divider's tolerance of the edges of a real clock buffer is design review case L15. In a clean-clone run of the whole sign-off the same drive left tx ck250 without a single rising edge at tt ("timing1: tx ck250 shows 0 rising edges"), so the bench went back to the clkbuf_4 drive, which passes at tt, and the lane ran at tt only until the divider worked behind a real clock buffer.

   The cause lay in the latch clocks: each latch took its P-side clock from one rail and its N-side clock from the other, so any overlap of the pair opened the same half of both latches at once. clkdiv_iq now clocks each latch from one rail alone, the master from ck2g_n and the slave from ck2g_p. Each rail drives one inverter (4 and 2 um, 6 um of gate against 4.5 um before). Its output feeds a NAND, which gives the latch's P-side clock, and a pass gate of about the same delay, which gives its N-side clock, so pull-ups and pull-downs open together and I and Q stay near 50 % duty. While both rails are high at a crossing both latches are shut, so the buffers' overlap becomes a short pause. In reset the master's NAND and pass gate hold it shut and reset pulls only mq and sq low, so no reset device fights an open latch. A first trial that kept the reset PMOS on mqb and sqb lost that fight to the wider pull-down stacks at ss_cold and left mq and mqb low together after the release. The stacks are 4 um P over 1.5 um N, and a small first output stage keeps the latch nodes light enough to settle within the 250 ps window at ss_cold. The cell has 70 transistors against 50, and the lane 2,954. The review deck now runs a second copy of the divider and its loads behind two clkbuf_4 cells with 40 ps input edges, as the lane bench drives them, and fails when a rising edge of I or Q is missing or lands more than 20 ps from 1 ns after the previous one. The old divider fails it at ss (I rising edge 3 came 947 ps after edge 2). On the schematic the new divider gives:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Quadrature error, 50 Ohm (ps)
        - Quadrature error, clkbuf_4 (ps)
        - I duty, clkbuf_4 (%)
        - strobe_ser pair distortion (ps)
      * - tt
        - 0.19
        - 0.14
        - 49.6
        - -5.6
      * - ss
        - 0.36
        - 0.63
        - 50.7
        - -9.7
      * - ff
        - 0.26
        - 0.22
        - 50.2
        - 2.7
      * - ss_cold
        - 0.68
        - 3.23
        - 50.5
        - 3.8

   The quadrature and duty figures come from ``bench/review/clkdiv_iq.sp`` and the distortion from ``bench/review/strobe_ser.sp``, at ss_cold through ``bench/crossed.tcl``. With the bench's clkbuf_4 drive unchanged, the lane passed at ss (signoff sim of the lane bench at ss_105C_1v71, build/signoff/lane_ss): 0 errors over 136 bits in each run, 2.0000 Gb/s, a pad eye of 714.4 mV and 427.4 ps, and a transmit reset release 121.7 ps from the nearest ck2g edge. At tt it passed the same way (build/signoff/lane_tt): 0 errors over 136 bits in each run, a pad eye of 762.1 mV and 447.6 ps, and a release 110.4 ps from the nearest ck2g edge. The strobe's pair distortion at ss sits 0.3 ps inside its 10 ps budget, against -4.5 ps with the old divider. At ss_cold strobe_ser's park check first failed, because the parked rail sat 1.3 uV below ground and the check took any negative value for a failed measure. Only the measure's initial -1 is now taken as a failure.

Slow operating points at ff
   At ff (-40 C) the short runs took 319 solver iterations a simulated bit against 233 for their transients alone, because their operating point needed true gmin stepping (4,137 iterations). Each receive path run's operating point failed gmin and source stepping and ended in ngspice's transient operating point after about 11,000 iterations, 240 CPU-s a run, which put the path decks at 868 to 962 iterations a simulated bit and the path stage at about 30 minutes.

   The cause is the kit's transistor models at -40 C, not the circuit. Direct Newton iteration never converges where a conducting transistor with full gate drive sits at zero drain-source voltage, which is the state of every settled static gate. One inverter (``nfet_01v8_lvt`` 1.6/0.15, ``pfet_01v8`` 4/0.15) with its input high takes 131 iterations at ff and at tt when cold (the 100 direct iterations fail and dynamic gmin stepping finishes), against 9 at 25 C. With its input low it converges in 5, and 1,000 direct iterations on coarse_buf do not converge either. The same NMOS alone converges in 7 iterations with its drain held by a source and fails with its drain on a 1 MOhm load. Looser tolerances (``vntol`` 1e-3, ``abstol`` 1e-6, ``reltol`` 1e-2), ``rshunt``, a larger ``gmin`` and gear leave it unchanged. Each receive block alone at ff, its inputs held at their solved levels, gives the same picture:

   .. list-table::
      :header-rows: 1

      * - Block
        - Iterations
        - Operating point
      * - bias_gen, vref_dac, preamp, restore
        - 13, 24, 9, 12
        - direct
      * - databuf, clkbuf, strongarm, deser8
        - 8, 8, 21, 37
        - direct
      * - coarse_buf, mux4, tail_dac, strobe_div4
        - 141, 153, 199, 168
        - direct fails, dynamic gmin stepping
      * - deskew line with tail_dac
        - 882
        - direct fails, dynamic gmin stepping
      * - strobe tree (clkbuf, strobe_div4, samplers)
        - 1,630
        - dynamic gmin fails, true gmin stepping

   The self-biased bias core, with its start-up branch, and the analog loops find their operating point directly, so there is no start-up hazard. The samplers' output latches, deser8 and the strobe divider are bistable at dc, and the solver's choice among their states differs between methods. Every such state is set by reset or by the first strobe edges before any figure is read.

   Node sets do not help. With all 1,095 circuit nodes set to the converged solution the operating point still failed every stepping method (13,591 iterations), because direct iteration fails even from the solution. Initial conditions do help. With an ``.ic`` on every circuit node at its solved level the transient's own operating point needs only the devices' internal body nodes and converges in 7 iterations. The lane bench therefore runs one operating point deck before the path decks (``paths_op``): the path circuit at the mid code, a copy of the data line at fine 0 with its own bias core on the same preamp outputs, and copies of the tap muxes at coarse 0, 2 and 3 on the line's own taps (2,305 transistors). Every path run starts from it, with the data line's nodes chosen by the run's code. At -40 C the deck skips the failing phases (``optran 0 0 0 100n 10u 0``) and takes 7,082 iterations and 115 CPU-s at ff, which the bench charges to the path decks by their runs. A path run at coarse 0, fine 0 from these initial conditions matched the same run from its own operating point to 0.000 ps at the data, pad and strobe crossings and 0.17 ps at the sampler clock, against 0.74 ps between trap and a converged reference at ff (see "Integration method"). Against the plain operating point the deck's analog nodes differ by at most 0.77 mV (the strobe line's tail DAC, which a 10 us transient leaves that far from settled), and the muxes' internal stack nodes by up to 17 mV. Initial conditions taken from the plain operating point reproduced its run to 0.008 ps at the clock. At tt the same pair of runs agrees to 0.003 ps, and each path run's operating point falls from 634 iterations (dynamic gmin stepping) to 6 against 693 for the shared deck. The whole lane at tt (signoff sim of the lane at tt_25C_1v80) gave the same figures as before (0 errors, 765.3 mV, strobe path 1012.9 ps, data path 1071.3 ps, flip point 44.4 ps, the same deskew codes and the same iterations in its lane decks), and its path decks fell from 226.9 to 236.5 iterations a simulated bit to 203.4 and 203.5.

   With this the lane passed at ff (signoff sim of the lane at ff_n40C_1v89 on the schematic): 0 errors over 136 bits in each run, 2.0000 Gb/s, a pad eye of 809.3 mV and 457.3 ps, strobe path 772.6 ps, data path at mid code 786.6 ps and flip point 31.3 ps. Its path decks took 252.6 to 252.9 iterations a simulated bit, 31 of them their share of ``paths_op``, and each path run about 3,320 iterations and 50 CPU-s, against 16,193 iterations and 208 CPU-s for the mid code's run from its own operating point.

   The lane decks kept their own operating point at first. At ff the short run's operating point took 3,281 iterations by true gmin stepping against 7,447 by a 10 us transient, while true gmin stepping without the direct phase failed, so the short runs stayed at 294 to 295 iterations a simulated bit and the full runs at 252 to 256. They now share one operating point a channel (see "Operating point of the short runs"). The model bench's flip deck (``bench/lib/model.tcl``) runs all its runs at the mid code and now starts each of them from one operating point deck in the same way. Its first run from that deck agrees with the same run from its own operating point to 0.002 ps at every probe crossing at tt, and to 0.025 ps at ff. At ff the flip deck alone, on the project's own ff header, now takes 490 CPU-s for its eight runs and 64 CPU-s for the operating point deck, against 1,441 CPU-s in the clean-clone sign-off run (see "Sign-off longer than 30 minutes"). The whole model bench has not been rerun at ff since.

Operating point of the short runs
   In the signoff sim of the lane at ff_n40C_1v89 of bb2f5c3, timing2 took 13,744 solver iterations over its 48 bits (286.3 a bit), 2,880 of them in its operating point, and the full runs took 253.6 and 249.9 a bit with 3,591 and 2,880 in theirs. At tt timing1 took 256.2 a bit with 2,253 in its operating point (clean-clone run of 3df5d62). A short run's transient alone costs 209 iterations a bit at tt and 226 at ff, so the excess was its own operating point spread over only 48 bits.

   Each channel now runs one operating point deck (``op1``, ``op2``), which is its short run's circuit with ``op`` in place of ``tran``, and its short run and its full run both start from it through ``.ic`` lines. The full run therefore starts from the short run's sources. Its words and neighbour levels take the short run's values at t=0 and change to the run's own at 1 ns, while the transmitter is still held in reset (released at 2.28 ns). The deck's iterations and CPU time are charged to the two runs by their bits, in the same way as ``paths_op`` is charged to the path decks, and the bench prints them as ``op1_iterations`` and so on. A deskew search that gives a full run other codes than its short run runs an operating point deck for that run alone (``op1_full``, ``op2_full``).

   The channel's nodes (``xlane.xdq`` and ``xlane.xdqs``, 1,075 of 2,941) are left out of the initial conditions. With every node held, the inductors' currents started away from their solved values, the neighbour's transmit pad jumped from 0.640 to 0.575 V at the first time step, and timing2 at ff moved by up to 0.76 ps at the sampler clock and 0.58 ps at the receive pad. With the channel free, the transient's own operating point takes 7 to 9 iterations. Copies of timing1 and timing2 run by hand from the new operating point decks at tt, ss and ff matched the bench's earlier runs to 0.0000 ps at every probe crossing (transmit and receive DQ pads, strobe pads, neighbour pad, both ck250, the sampler clock and q3), with the same transient iterations. The attempts are listed in doc/attempts/lane_cost.rst.

   The full run's first words and neighbour levels now differ from before until 1 ns, so its figures were compared after that. In the signoff sim of the lane at ff_n40C_1v89 on commit 62c005a every figure that the bench prints apart from CPU time and iterations came out as in the run of bb2f5c3: 0 errors over 136 bits in each run, the same codes and strobe offsets, a pad eye of 804.3 mV and 423.1 ps, and the same energy a bit and model errors. Run 2 matched its earlier run to 0.0000 ps at the receive DQ pad, and run 1 to 0.012 ps over the compared bits and 0.053 ps at the first preamble edge. At tt and ss the full runs were run by hand. Run 2 matched to 0.0000 ps at the DQ pads at both corners, so its pad eye is unchanged. Run 1 gave 0 errors over the same 136 sent bits, 2.0000 Gb/s and the same energy a bit at both corners, but its crossings moved by up to 0.10 ps (tt) and 0.17 ps (ss) at the receive pad after 15 ns, decaying to zero by about 38 ns. Run 1 is the only run whose neighbours start high. Its neighbour lines now step up at 1 ns, and the channel's slow skin branches carry that step's tail for tens of nanoseconds (0.48 ps at the neighbour's own pad at ff). Run 1 also now takes the transmit start-up of its short run. The pad pattern before the preamble (the first transmit pad edge at 8.31 ns at tt in both, where the old full run had one more at 7.85 ns) and the receive reset's distance from the strobe clock (246.4 ps at ss, against 292.0 ps from the old full run's own operating point) now follow the short run from which the schedule is taken. The deserialiser reads one more word before the preamble, so the compared stream starts 8 received bits later, on the same sent bits.

   .. list-table::
      :header-rows: 1

      * - Corner
        - timing1
        - timing2
        - run1
        - run2
        - op1, op2 iterations
      * - tt
        - 219.0 (256.2)
        - 216.0 (241.0)
        - 223.0 (224.4)
        - 219.9 (221.5)
        - 2,253, 1,517
      * - ss
        - 205.0 (225.7)
        - 205.2 (225.9)
        - 209.7 (213.3)
        - 209.8 (211.1)
        - 1,254, 1,258
      * - ff
        - 238.1 (285.9)
        - 238.8 (286.3)
        - 246.8 (253.6)
        - 246.8 (249.9)
        - 2,897, 2,880

   The table gives solver iterations a simulated bit of each lane deck, each run charged with its share of its channel's operating point deck, with the earlier figure in parentheses. The ff figures come from the signoff sim of the lane at ff_n40C_1v89 on commit 62c005a (schematic). The tt and ss figures come from copies of the lane decks of the clean-clone run of 3df5d62 at tt and of the signoff sim at ss_105C_1v71, rewritten in the same way as the bench now writes them and run by hand with the same ``.spiceinit`` (schematic), and the charge is applied as the bench applies it (48 bits a short run, 188 a full run). Transistors (2,954) and peak memory (155 MB at ff) are unchanged. The full runs at ff are the largest, with 12.3 iterations a bit of their operating point on top of 234.3 of transient, and stay the closest to the goal.

   With the secondary ESD stage at every receive preamp the full runs at ff went over the goal again: 252.7 and 253.7 a bit, with the short runs at 245.1 and 245.0, against 220.2 at most at tt and 209.9 at ss (clean-clone ``.ci/run`` of bc6cc89, schematic). The stage's 200 Ohm into the preamp's gate is a node of a few picoseconds on every pad edge, which the time step follows. The goal stays open at ff in ``signoff/pending``.

Logic
-----

ZQ sweep too coarse to catch a short search
   A copy of the logic whose ZQ search stops one bit early (``tests/faults/zq_search_short.patch``) passed the first ZQ sweep, which set the bench resistor a quarter and three quarters of the way between two codes' legs. The check accepts either neighbouring code when the target lies within three comparator sigmas plus the offset of the half-step point, 1.2 ohm at ff, and both quarter points fell inside that band. The sweep now sets the resistor a tenth and nine tenths of the way, and the copy fails five checks (``tclsh bench/logic.tcl``).

Bit slip never exercised
   Every training case found a bit slip of zero, because the twin started the strobe exactly on a transmit word boundary, so the slip multiplexer was never tested away from zero. The twin now takes a start lag in whole bits, and the ss, ff, glitch and edge-aligned cases train with lags of 5, 11, 3 and 7 bits.

Override registers reset away from the tie code
   The DQ override registers came out of reset at coarse 1 and fine 63, while training holds an untrained DQ at the strobe line's tie code (coarse 1, fine 42), so a host that set the override bit before writing a code gave that DQ 21 fine codes more delay than its strobe. The registers now take the tie code from the same parameters as the training, passed down from runslew_byte, and the training cases read every override register back out of reset (``make logic``, 40 checks a training case).

Model
-----

Flip search outside its bracket
   The first flip deck bisected the data edge's lead over plus and minus 24 ps about an estimate that put the data at the sampler input on the clock node's midway crossing. Every step came back taken, and the search ended on its late bound at tt, because the StrongARM still takes data that arrives 30 to 70 ps after that crossing. The bracket now runs from 20 ps early to 100 ps late of the estimate, and a search that ends on either bound fails the bench.

Eye closed by the choice of its window
   The statistical eye is computed over one UI of sampling instants and treated as periodic. With the window centred on the pulse's peak, a flat-topped test pulse put the window's edge inside the eye, and the known 1 UI opening came out as 0.6 UI. The window is now centred half a UI after the mean crossing, so its edges fall on the crossings.

Data-dependent jitter of 525 ps
   The first jitter measure paired each pad edge with the next crossing at the sampler input and reported 525 ps peak to peak. The data path is about two UI long, so the next crossing belonged to an earlier edge. The k-th crossing at the sampler input is now paired with the k-th pad edge, and the two counts must agree.

Bracket lost between runs
   The flip deck kept its bisection bracket in vectors, which the next run's new plot hid, so the bracket printed empty. The bracket is now kept in shell variables, as the bounds already were.

Model bench past its time limit at ff
   At ff the data deck took 589 CPU-s for its 16 codes against about 180 at tt, and the flip deck about 20 minutes, so signoff stopped the bench at 30 minutes. The bench's limit was then set to an hour. Its cost is in the model manual, section "Cost".

Data runs repeated the cold operating point
   At ff (-40 C) each of the data deck's 16 runs and the ddj run found its own operating point. Direct iteration and dynamic and true gmin stepping failed in every run, and source stepping or the transient operating point took 5,400 to 7,400 iterations, against about 1,150 for a run's transient, so the data deck took 116,076 iterations and the ddj deck 11,446 (model bench at ff on the schematic, the decks of eec0ac5). The data and ddj runs now start from ``.ic`` lines on every node, taken from one operating point deck at each swept fine code, with the line's nodes chosen by the run's code as in the lane's path decks, and their own operating points take 6 iterations.

Transient operating point leaves the cold line unsettled
   A first shared operating point deck for the data runs used ngspice's transient operating point (``optran``, 10 us) at -40 C, as the flip deck does. At ff its runs at fine 63 came out 37 ps faster than from source stepping, and every tap's fine range 81.8 ps against 119.0. The first fine stage's output (``f1p``) of the line at fine 63 sat at 1.232 V after 10 us, 1.136 V after 200 us and 1.101 V from source stepping, so the tail DAC at its smallest current is still settling after hundreds of microseconds. Fine 0 and 21 agree to 0.01 ps, fine 42 by 1 ps. Each fine code's operating point deck now takes ngspice's own stepping. The flip deck (``flip_op``) still starts from the 10 us transient at -40 C, because its direct, gmin and source stepping fail. Its data path at the mid code at ff is 795.1 ps, against 830.9 ps from the data deck's source stepping at the same code, so the path offset at ff is measured on a line that has not settled. This is open.

Model clock at 43 % duty
   The model's clock rails came from 187 ps pulses, 43 % duty at their source, chosen so that the kit's buf_4 would give 50 % at tt. The plan asks for the bench clock at 50 +- 0.5 %. Both rails now come from 220 ps pulses with 30 ps edges, which are high for 250 ps at mid level. The iq deck measures 50.00 % at the source at tt and ff, and 56.8 and 56.9 % behind the buf_4 at clkdiv_iq's input. The I-to-Q spacing error moved from -0.09 to -0.18 ps at tt and stayed at 0.21 ps at ff.

Twin trained without the transmit launch offset
   The logic's training on the model's twin found the same pu, pd and ODT codes as the lane's own search at tt, ss and ff, but deskew codes 15 to 19 fine codes away from it. The twin's skews held only the package's 60 ps either way, while the lane's transmit side launches the DQ late against the strobe. At the receive pads the lane's short runs at tt put the DQ 98.6 ps late with the package's +60 ps, and 25.2 ps early with its -60 ps, so 34.8 to 38.6 ps come from tx_dq and tx_dqs. The model now runs a launch deck at the corner (tx_dq and tx_dqs through the package into the receive terminations, ``doc/model.rst``) and adds its offset to every skew of the twin. The offset is 26.3 ps at tt (in the lane's own run of the model), and 29.0 and 22.5 ps at ss and ff (the deck alone on the headers of ``bench/corner.tcl``, schematic). At tt training then puts run 1's DQ at coarse 0, fine 49 and run 2's at coarse 2, fine 44, against 0, 41 and 2, 38 from the lane's own search. In the run on trained codes the lane's own estimates from its short runs are 38.6 and 33.1 ps, 12.3 and 6.8 ps above the deck's, because the launch deck's word has runs of one and three bits while the short runs see rises after five to seven zeros and falls after one to three ones. That accounts for most of the 17.0 and 12.8 ps between the trained codes and the search's. On the trained codes the lane at tt had no errors over 136 bits in each run (signoff sim of the lane at tt_25C_1v80, schematic).

Launch deck ended before the strobe's last crossing
   In a clean-clone sign-off run the lane's model stopped at ss and ff with "the strobe pair stops crossing before 17.000 ns". The launch deck ran 400 ps past its 9 to 17 ns window, and the measure needs a strobe crossing after the window to pair the last DQ crossings with. With the redrawn clkdiv_iq the strobe reached the receive pads 0.36 to 0.41 ns after its transmit edge at ss, so its crossings there fell at 16.92 and about 17.47 ns, the first inside the window and the second past the end of the run. The deck now runs 1 ns past the window, a path delay plus a strobe half period, and the same deck at ss then measures its offset.

Launch offset read on repeated words
   The lane's short runs put the DQ 6.4 to 13.1 ps later against the strobe than the model's launch deck at every corner (41.3 and 37.4 ps against 28.2 ps at tt in the clean-clone run of bc6cc89). The two circuits used different patterns, so one deck was run at each corner with the model's launch circuit at the lane's trim and Vref codes, sending the model's word 00010111, the short runs' words 00000001, 00000011 and 00000111 and 136 bits of PRBS7 one after another, every crossing read at the Vref DAC's level (``bench/review/launch_patterns.tcl``, schematic, 1,140 to 1,358 CPU-s a corner). At the receive pads at tt the model's window gave 28.3 ps and the word 00000111 37.7 ps, while the PRBS7 crossings averaged 23.8 ps. A rise after a single zero came 3.5 ps late against 26.6 to 31.8 ps after two to five zeros, and the short runs' words hold no such rise, so their figure is late. The model's word holds one, but a repeated word cannot stand for PRBS7 where the transmitter's rising and falling crossings part. These lie 36 ps apart at ss (44.6 and 8.3 ps) and 43 ps apart at ff (-2.0 and 41.2 ps), and each moves with the bits before it, so the word missed PRBS7's mean by 6.6 ps at ss (33.1 against 26.5 ps) and 3.2 ps at ff (22.8 against 19.6 ps). Training puts the mean crossing of real traffic on the strobe edge, so neither figure was the one that the twin needs.

   The model's launch deck now sends one period of PRBS7 (seed 0x7f) and takes the mean of its 64 crossings. Run alone at the same codes it gives 23.84, 26.48 and 19.54 ps at tt, ss and ff, against 23.76, 26.46 and 19.59 ps at the pads of the pattern deck, and costs 658, 658 and 867 CPU-s for 79 ns, against about 170 CPU-s at tt for the old 18 ns (scaled from a 7 ns deck of the same circuit). The lane prints ``run*_launch_offset_ps`` from the same period of its full runs, which send PRBS7 from the same seed after the preamble, by the model's own measure at the receive pads, and the short runs' figure as ``run*_short_launch_offset_ps``. The lane has not been run with this change. Its run 2 sends the inverse of the DQ on both neighbours, whose crosstalk moves the DQ's crossings, and the package's 60 ps comes out as +60.9 and -59.8 ps at the 50 % crossing, so run 1 is the nearer comparison.

   The PRBS7 deck tripled the model's launch cost in every bench that runs the model, so the deck now sends a de Bruijn word of order 5 twice and reads the second time (``doc/model.rst``). It has since been cut to the word's last byte and the word once, which moved the model bench's launch offset by at most 0.012 ps at tt, ss and ff (Model bench cost attempts, "Launch word led by its last byte"). Run alone at the same codes (schematic, derived headers of ``bench/corner.tcl``) it gives 23.45, 29.51 and 19.23 ps at tt, ss and ff, against PRBS7's 23.84, 26.48 and 19.54 ps, for 303, 293 and 384 CPU-s on a loaded machine. At ss it stays 3.0 ps late, outside the 2 ps aimed at. Reading the word once or twice gave the same figure at ss (29.47 and 29.51 ps), so the line's settling is not the cause. The likely cause is that the four words do not spread each direction's edges evenly over ser8's eight bit positions, which PRBS7's sixteen words do; it has not been tested.

Agreement rows that could not fail
   The model's agreement rows compared its pad eye with the lane's on the same bits, but that eye is 85 to 90 % open, so a model with no channel at all, the DC levels as a square wave, came within 20 % of the lane at every corner. On 136 bits the transistors closed 52.4 ps of the UI at tt and the model 8 ps, because its source was one linear ramp of the driver's mean edge behind the pull-down impedance. The rows now compare the closures, UI less width and DC swing less height, and the model's source is the driver's own rising and falling transmit pad into the channel, with the transmitter's duty-cycle distortion from the launch deck (``doc/model.rst``, "Agreement with the lane").

Driver's pad still moving 3 ns after its edge
   The first driver deck into the channel switched its edges 3 ns apart. At tt the transmit pad was still 6 mV above VDDQ and the receive pad 11 mV below it 2.9 ns after the rising edge, because the line's skin and dielectric loss settle over nanoseconds, so the model's steps were cut short. The edges are now 6 ns apart, and both pads settle within 1 mV.

Benches
-------

Short decks on nominal poly at ss and ff
   The generated headers for short decks at ss and ff included the kit's nominal resistor and capacitor parameter files, while signoff's headers take the high and low ones, so every review deck run outside signoff at ss or ff saw typical poly sheet resistance (325 against 370 Ohm a square for ``res_high_po`` at ss). ``bench/corner.tcl`` now includes the corner's own ``parameters_res`` and ``parameters_cap`` files, and its ss header equals signoff's line for line apart from the seed. Figures of review decks at ss and ff from before this change are from nominal poly.

Blocks that fail at the crossed corners
   ``make crossed`` ran each block's shortest bench once at ss and -40 C, ff at 1.71 V and 105 C, and each process corner with the opposite poly and capacitor corner. Five runs failed, all on slow transistors. The preamp found a false operating point at ss and -40 C, with its output common mode at 11.3 V and 195 mA of supply current, which is the kit's xhigh poly voltage term turning negative at large voltage, as once seen on short driver legs. clkdiv_iq lost its phase there (130.6 ps of quadrature error), and strobe_ser, driven by it, dropped a strobe cycle. The drv6 deck's transient stopped with a time step too small at ss and -40 C and at ss with low poly, after its figures were measured. All five are mended: the preamp and the drv6 deck under "Crossed corners" below, clkdiv_iq and strobe_ser under "Transmit clocks divide wrongly at ss". ``doc/crossed.rst`` holds every run.

Passive corners through signoff
   ``signoff sim --at res=high`` at the fast corner accepted the option and labelled its run ``res=high``, but the run's header still included the low resistor and capacitor sections. The crossings of poly and capacitors against the transistors therefore run on the project's own headers from ``bench/corner.tcl`` (``make crossed``), and the fault is listed in ``signoff/pending``.

Sign-off longer than 30 minutes
   A clean-clone ``.ci/run`` on 8 cores on 2026-12-21 took 3,682 s (61 minutes) with the lane at tt only, against the 30 minutes aimed at, and the model bench at ff was its long pole (its flip deck took 1,441 CPU-s before its runs shared one operating point). The lane now runs at three corners and runs the model at its own corner first, because benches share no results. In the clean-clone run of 3df5d62 the lane at tt took 3,493 CPU-s (983 of them in the model) and about 45 minutes of wall time beside the other benches, and the model bench and the fault clkdiv_q_wire each run the model at three corners. Sharing one model run between the lane and the model bench, or fewer fine codes a tap in the model's data deck, are the places to cut. The CI run of 8ba442d took 5,939 s with the lane at three corners. The clean-clone ``.ci/run`` of bc6cc89 took 7,068 s, of which 4,240 s for the rows and 2,815 s for the faults, after the delay bench began to sweep every fine code of every tap (49 to 61 CPU-minutes a corner in that run, against about 35 with the machine to itself) and the fault dac_bit_weight reran that sweep at three corners.

   In the clean-clone ``.ci/run`` of 719ef4e, after the delay bench swept tap 0 and the taps' ends, the model shared its operating points and the review decks left ``make check``, the rows took 2,842 s and the faults 1,875 s. ``make check`` took 4,754 s of wall time and 25,286 CPU-s (user and system), the last 15 minutes with a second CI run on the same machine. The lane is now the long pole: 2,582 to 2,841 s of wall time a corner, its model first and its two full runs after, and the faults start only when every row has ended.

Fault run past its time limit
   In the same run the model bench under the fault clkdiv_q_wire had not finished at ff after its 20 minutes, while a second CI run shared the machine, so the fault check failed although the tt and ss runs gave an eye width of 0 UI. The limit came from the bench's 9.1 minutes alone on a shared machine. Every bench's limit is now at least twice its wall time in that run (model 40, delay 40 and impedance 10 minutes).

   The clean-clone ``.ci/run`` of b477e2d took 2,717 s of wall time for ``make check`` and 18,952 CPU-s, with 2,323 s for the rows and 389 s for the faults. Four changes made the difference. The model runs its launch deck beside the flip and data decks and sends the launch word once behind its last byte, and the lane skips the model's byte eye, so the lane's model took 6 to 7 minutes instead of about 28. The delay bench takes larger time steps, 35 to 40 % fewer CPU-s, with every delay within 0.05 ps. The fault clkdiv_q_wire is caught by the plan's quadrature row on a 6 ns deck (bench ``txclock``, 31 s) instead of a model run at three corners (1,523 s). Every bench beside the lane runs under nice, so the lanes ended after 23 to 28 minutes and the other benches filled the cores around them. Their time limits were raised, because under nice the impedance runs took up to 685 s for about 90 CPU-s each.

Width agreement resting on one word
   The third attempt at the model's agreement met the width row at 12.2 % at tt with the transmitter's timing read on the launch word 00010111. When the launch deck moved to a de Bruijn word, whose offset follows PRBS7's, the same corrections came to -46.7 ps of duty-cycle distortion instead of -54.6 ps, and the width row missed at 28.5 % at tt and 23.0 % at ss. The row is pending (``doc/attempts/model_agreement.rst``).

Twin's bench build
   The Verilator build of the logic's bench took about 150 CPU-s with its default optimisation, and every impedance, model and logic run builds its own copy. The C++ is now built at -O0 (about 56 CPU-s), and a training run still takes under a second. Of those, most went on one initial block of 64,000 lines, which was the testbench's loops unrolled into 10 MB of C++, and the rest on compiling the runtime in four units that each parsed its headers. Verilator now keeps loops rolled (``--unroll-count 1``) and compiles the model and the runtime as one unit, 13 CPU-s a build on one core. The twin prints the same codes and training figures on the three corner tables in ``tests/cases``, and the logic bench the same checks and bit count.

Crossed corners
---------------

False operating point of the preamp at ss and -40 C
   At ss, 1.71 V and -40 C with high poly the preamp deck's operating point settled with outn at 20.9 V and outp at VDDQ (common mode 11.3 V) and 195 mA of supply current. Each load was a 6.4 by 3.45 um ``res_xhigh_po``. The kit's voltage term for that resistor makes its body negative above about 27 V across it, and the solver found the point where R1's body held 29.6 V (-98.7 Ohm with its heads) and its current left through M1's drain junction. Any length of ``res_xhigh_po`` has such a point, only further out, so a longer one was not taken. The loads are now ``res_high_po`` of 2.85 by 8.5 um, which has no voltage term, so no node of the pair can sit above VDDQ at DC. R2 of bias_gen, the branch that sets the preamp's current from VDDQ, is the same poly (1.41 by 200 um), so the load drop still tracks the resistor. At tt the load is 1,110 Ohm against 1,116 and R2 46.3 kOhm against 46.4, so their ratio moved by 0.2 %. The new loads carry about as much poly (3.2 fF to the substrate against 3.7) and, by the kit's mismatch coefficients, 0.54 % of random mismatch a resistor against 0.95 %. The deck now settles at every corner (``bench/review/preamp.sp``, schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Output common mode (V)
        - Supply (uA)
        - Gain
        - Bandwidth (GHz)
        - Duty-cycle distortion (ps)
      * - tt
        - 1.386
        - 746
        - 3.62
        - 5.43
        - 5.8
      * - ss
        - 1.273
        - 666
        - 3.61
        - 4.28
        - 8.9
      * - ff
        - 1.502
        - 835
        - 3.48
        - 6.97
        - 3.5
      * - ss_cold
        - 1.278
        - 704
        - 4.30
        - 4.77
        - 7.7
      * - ss_rc_low
        - 1.308
        - 814
        - 3.12
        - 5.54
        - 5.8
      * - ff_hot_low
        - 1.381
        - 662
        - 2.74
        - 6.09
        - 4.5
      * - ff_rc_high
        - 1.498
        - 634
        - 3.85
        - 5.49
        - 6.8

   Against the xhigh loads, the common mode moved by at most 4 mV at tt, ss and ff, the gain by at most 0.06 and the distortion by at most 0.3 ps (8.6 to 8.9 ps at ss). The xhigh body showed almost no temperature dependence in these runs (1,276 Ohm at ss and 105 C against 1,281 Ohm at -40 C), while ``res_high_po`` rises about 0.05 % a kelvin, so the tail current at ss is now 2 % lower than before. The gain at ff_hot_low (1.71 V, 105 C, low poly) is under the plan's 3, as it was with the xhigh loads (2.69).

   The offset bench at tt (``signoff sim``, 16 samples, schematic) gave a mean of -0.7 mV and 16.5 mV at 3 sigma, and 0.1 and 17.9 mV with a second seed set (``--seed 2``), against 1.2 and 10.4 mV and -0.8 and 15.4 mV for the xhigh loads under the same seeds. The two netlists draw different mismatch from the same seed, so the spread moves by chance between runs. At the preamp's own outputs, over 60 seeds of an operating point of the same deck, the difference of the two loads was 0.64 % against 1.23 % and the output offset 15.8 mV against 20.8 mV at one standard deviation.

Transient of the drv6 deck stopped at slow corners
   The drv6 deck's transient stopped with a time step too small at 27.0 ns at ss and -40 C and at 21.5 ns at ss with low poly. At both times the pad had been steady for over a nanosecond. The trouble node was the ground source's branch, and the step was cut to 2.5e-24 s without a converged Newton solution. The stop moved whenever the time points moved. With VSS tied to ground the deck ran at ss and -40 C but stopped at ss with low poly on the pattern source's branch. A 50 Ohm source resistance on the pattern let both slow corners run and stopped tt and ss instead. A breakpoint-free pattern source stopped at 9.0 ns at tt, away from any corner of the pattern, and a looser abstol only moved the trouble node into drv_pre's din buffer. Trap with ``chgtol=1e-12`` ran at ss and -40 C, but at reltol 1e-4 it stopped at ss with low poly. Every stop came with ngspice's lossless line (``tline``, 150 ps) between the two pads and none without it, so the fault lay in the deck and not in the driver or in gear. The line is now 20 LC sections of 7.5 ps, and the deck runs at all seven corners with gear and fails if its transient ends before 30 ns. Where the lossless line ran (tt, ss, ff, ff_hot_low and ff_rc_high) the ladder moves every pad crossing by 0.18 ps or less and the rise and fall times by 0.24 ps or less, with 26 % fewer iterations. Gear at the deck's tolerance stays within 0.07 ps of trap at reltol 1e-4 at every pad crossing at tt, ss_cold and ss_rc_low, and trap within 0.07 ps of gear at reltol 1e-4, so the deck keeps gear.

Secondary ESD and rail clamp
----------------------------

Plain diodes stall the secondary stage
   With the plain ``diode_pw2nd_05v5`` and ``diode_pd2nw_05v5`` devices of 5 um2 at the preamp gate, the esd_sec deck made no progress past 0.5 ns of its transient in 10 CPU-minutes, before any pad edge. The same deck with the kit's ESD subcircuits of the same junctions ran in 17 CPU-seconds. The stage now uses ``diode_pw2nd_05v5_esd`` and ``diode_pd2nw_05v5_esd`` like the pad.

Rail clamp fired on the supply ramp at ss
   With a trigger of 100 kOhm and 2 pF (200 ns), the clamp drew 129 mA from a 1 us supply ramp at ss and 105 C, against 0.07 mA at tt and 0.06 mA at ff (``bench/review/rail_clamp.sp``). The trigger lagged the ramp by 0.34 V, so early in the ramp the chain held the bigFET gate near VDDQ while VDDQ was already above its threshold. A first inverter skewed to a low threshold (1 um PMOS, 4 um NMOS) kept the ramp at 0.02 mA but was too slow to fire on the HBM edge, and VDDQ reached 14 to 16 V. The trigger is now 50 kOhm and 2 pF (100 ns) with the first inverter unchanged, which draws 0.09 mA from the ramp at ss.

Rail clamp lets go at the hot crossings
   Under the HBM-like event of ``bench/review/rail_clamp.sp`` the clamp held VDDQ near 1.5 V at the peak at every corner, but its 100 ns trigger timed out while the event still carried a third to a half of its peak current. At tt, ss and ff VDDQ then rose to 3.7 to 4.4 V until the clamp fired again. At ff_hot_low and ss_rc_low (``bench/crossed.tcl``) the trigger settled a little below VDDQ with the bigFET gate near 0.9 V, and VDDQ reached 10.9 and 7.4 V. A trigger of 200 ns fired on the 1 us ramp at ss (see "Rail clamp fired on the supply ramp at ss"). A first inverter skewed towards its PMOS (8 and 0.42 um) held VDDQ under 2.9 V at ss, ff_hot_low and ss_rc_low but drew 79 mA from the ramp at ss. The first stage is now a hold stage, in which a 16 um PMOS sets a node carrying 0.2 pF and a 0.42/10 um NMOS lets it fall slowly. The clamp now stays on through the decay, and VDDQ peaks at 3.5 to 3.9 V on the first edge at all seven corners while the ramp draws at most 0.018 mA. With 0.13 pF and a 0.42/16 um NMOS the clamp drew 105 mA from the ramp at ff_hot_low.

Restore layout
--------------

Devices drawn at the origin
   The first run of ``layout/restore.tcl`` drew every device of the kit on top of the others at the cell's origin, and Magic's DRC listed 883 errors there. The kit's ``_draw`` procedures draw at the origin of the edit cell whatever the box, so each device kind is now drawn once in a cell of its own, placed with ``getcell`` and flattened into ``restore`` at the end.

Old cell read back
   A rerun read the previous ``build/layout/restore.mag`` and drew the new cell over it. The script now deletes it before it starts.

Via sizes
   Vias drawn as bare cuts (0.15 and 0.2 um) broke Magic's via.1a and via2.1a, 793 and 288 times. Magic's via layers include their metal enclosure, so via1 is painted 0.26 um square and via2 0.28 um.

Duty-cycle error after extraction
   The duty deck (``bench/cells/restore.sp``, rising less falling delay from the restore's input crossing to half swing, worse output) gave 11.5, 24.3 and 4.2 ps at tt, ss and ff on the schematic without wire loads and 26.4, 55.7 and 9.4 ps on the extracted cell (``signoff run signoff/restore.toml`` on 578cc78). The drawn wiring is 12.9 fF on za, 13.6 fF on zb, 8.2 fF on ya and yb and 8.8 fF on the mirror nodes, where the schematic had estimated 1 fF on ya and yb and nothing on za and zb. On the schematic at ss, loads of that size on za and zb added 18 ps and on ya and yb 14 ps, while 16 fF on fp and fn added nothing. Moving the bleeds beside their pair, splitting the followers and drawing the za and zb drops 3 um apart took the extracted figure from 61.3 to 55.7 ps at ss. Wider track pitches gained only 1 ps and were not kept. The plan's 5 ps for the restore is met by neither view at tt and ss. The row holds the plan's 5 ps and stands in ``signoff/pending``.

   In the deskew line the drawn restore costs more than its duty figure shows. The delay bench at ss (``signoff sim signoff/runslew.toml delay --corner ss_105C_1v71`` on copies of 79736a8, four fine stages) gave 29.7 ps of data-dependent jitter at tap 0, fine 0 with the restore extracted and 12.6 ps with its schematic, and tap 0 at fine 0 took 1,144.6 against 867.1 ps. Its wires slow every internal node, so each edge still carries the bit before it. The benches of ``signoff/runslew.toml`` simulate the restore's schematic until it is drawn again in a compact floorplan with short za, zb, ya and yb nodes.

Coarse buffer and mux layout
----------------------------

Devices drawn on top of each other
   The kit's Magic procedure (``sky130::sky130_fd_pr__pfet_01v8_draw`` and the like) draws every device centred on the origin and ignores the box, so the first coarse_buf layout had all four transistors in one place (68 Magic DRC errors). Moving the selection afterwards did nothing in a headless run with ``-dnull``. Each device is now drawn in a cell of its own, placed with ``getcell NAME child 0 0 parent X Y`` and flattened into the layout cell.

Tap contacts without enclosure
   A tap strip painted only as ``psubdiffcont`` or ``nsubdiffcont`` broke licon.7 and li.5 at its ends. The tap diffusion now extends 0.12 um and the local interconnect 0.08 um past the contact at each end.

Tap-to-tap spread of the drawn mux4
   In the first drawn mux4 every slice's inverter output (td) switched whenever its tap did, selected or not. In the drawn transmission gate the td and y strips face each other for the device's full width, and Magic extracts 1.2 fF from every td into y, most of it from the local interconnect and metal1 edges over the other terminal's diffusion. The taps that switch just before and after the selected one then moved its delay, so the spread from ``signoff run signoff/mux4.toml`` was 3.0 ps at tt, 5.8 ps at ss and 4.0 ps at ff against 0.2 ps on the schematic, over the 2 ps budget. Adding 1.1 fF from each td to y in the schematic alone gave 2.5 ps at tt, which confirmed the cause. Metal1 on only half of each strip cut the coupling to 0.8 fF and the spread to 2.2 to 4.2 ps, and a full y layer over every slice changed nothing, because the spread followed the switching order, not the geometry.

   The second stage of each slice is now a NAND of the tap inverter's output and the slice's enable, so td is held high in an unselected slice. Its series NMOS are 2 um each. At 2.6 um (twice the inverter's 1.3 um) the tap inverter's larger load left the rising edge 17 ps slower than the falling one on the schematic at tt. The tap input's load is unchanged. The NAND alone brought the extracted spread to 2.3, 4.1 and 3.1 ps at tt, ss and ff, now set by wiring. The select tracks stopped at their last user, so each slice's tap nodes crossed a different set of them (0.37 fF less on the fastest slice's NAND input). The four tracks now run the full width. ``signoff run signoff/mux4.toml`` on the extracted cell then gives 1.1, 1.6 and 0.8 ps at tt, ss and ff (0.08, 0.15 and 0.03 ps on the schematic), with DRC and LVS clean. The extracted tap-to-output delay rose from about 157 to 175 ps at tt (208 to 235 ps at ss, 119 to 131 ps at ff), and the cell grew from 452 to 547 um2.

Stale layout after a script error
   Magic exits with status 0 when its Tcl script stops on an error, so ``make layout`` kept the previous mux4.mag and signoff judged the old cell. The rule now deletes the .mag and .gds before it runs Magic.

Deskew line sizing
------------------

Strobe tie code not settled after one pass
   On the four-stage line ``make tie-code`` with both lines of the path deck still at fine 42 chose coarse 1, fine 28. With both lines at fine 28 the path offset at ss moved from -45.7 to -48.4 ps and the script chose fine 27, which a third pass kept (schematic, tt, ss and ff). The two lines of the path deck do not cancel exactly, so the offset moves with their common code by a few picoseconds at ss. After a change to the line, the tie code is rerun until the path deck's own code comes back.

Drawn fine stage
----------------

Output nodes twice the wiring budget
   The first drawing of the fine stage (``layout/fine_stage.tcl`` at f394e43) extracted 8.54 fF on outp and 7.60 fF on outn, against a budget of 4 fF a node, and the ss jitter of tap 0 rose from 18.20 ps on the schematic to 36.20 ps (``bench/delay.tcl -corner ss -sweep tap0 -pattern all`` with the extracted stage). The kit's procedures run metal1 the whole length of every source and drain, so each drain strip lay beside tail and VDDQ strips over its full width, and the poly loads stood beside the core with their output heads at the bottom of the cell, 8 um of metal1 from the load transistors. The strips of the pair and of the loads now keep only their local interconnect with one contact under a via, and the poly loads stand above the load transistors, fed from their drains through a short metal2 rise. The outputs extract 5.01 and 4.84 fF, of which about 1.1 fF a node lies between each drain strip and the tail strips beside it.

Magic crashed after the device cells were deleted
   Deleting the per-device cells with ``cellname delete`` after ``flatten`` made Magic 8.3 crash at the next ``drc check``, with no message. The script now keeps those cells in memory and saves only ``fine_stage``.

Via pads beside narrower wires
   Magic's rules flagged met2.2 where a via pad of 0.32 um stood 0.02 um proud of a 0.30 um bus next to another pad of the same net, met1.2 where the inn via's pad came within 0.115 um of a tail strip's end, and via2.4a where a metal2 pad gave a via2 only 0.03 um of extra enclosure. Buses that carry several vias are now as wide as the pads, the inn via sits 0.03 um higher, and a via2's metal2 pad is 0.38 um long.

Four drawn fine stages short of fine range
   The four-stage line met every sizing condition on the schematic, where each stage output carried a 4 fF wire estimate and the junctions of a single-finger pair. The drawn pair has four fingers with shared drains, so its outputs are lighter, and with the drawn stage, buffers and mux the line gave 0.954 coarse steps of fine range at ss against the specification's 1.2 (``signoff sim signoff/runslew.toml delay --corner ss_105C_1v71`` on 79736a8). A fifth stage at the same pair and base brought it to 1.262.

Launch deck without the compatibility mode
   On another machine the model bench stopped at ss with "DQ runs -224.3 to 229.6 ps against the strobe's centre" (clean-clone CI of aeb3ac8), while the same commit passed here. The model rewrote its run folder's ``.spiceinit`` as it started each deck, and the launch deck, started just before the flip deck beside it, read the file truncated and ran without ``ngbehavior=hsa``. Run here by hand without that file, the launch deck at ss gives exactly the figures of that failure, with the strobe stuck near 1.4 V. The model now writes the file once and renames it into place, and a deck whose log lacks the hsa mode fails, as the lane's decks already did. The delay bench checks its logs the same way.

Restore duty cycle
------------------

Duty error spread over corners
   With cross-coupling inverters of 0.84/0.42 µm the restore's two paths rose and fell apart by 10.6, 23.3 and 3.7 ps at tt, ss and ff on the schematic and 25.7, 55.0 and 9.0 ps extracted (aeb3ac8), the same on both outputs, because the PMOS-driven edges slow more at ss than the NMOS-driven ones. The cross coupling is now about as strong as the inverters that drive za and zb (5/3 against 5/2.4 µm), which ties the two nodes together and leaves 2 ps of spread over corners, and larger amplifier tails and lvt mirrors win back the speed the coupling costs. The schematic gives 1.9, 2.6 and 1.3 ps and the extracted cell 0.2, 2.3 and -1.1 ps (``signoff run signoff/restore.toml`` at 165e229). The trials are in doc/attempts/restore_duty.rst.

Gate contacts on both sides of short fingers
   The first extraction of the redrawn restore merged nearly every net into one. The kit's procedures place the gate contacts of L=0.15 devices with two or more fingers alternately above and below the channel, whatever ``topc`` and ``botc`` ask, so a stub from a lower contact to a gate track above ran across the device's drain strips. Devices at L=0.15 are drawn as single fingers side by side, and fingered devices are kept at L=0.35 and longer, where every contact lands on the requested side. The probe now fails when a device has other than one contact a finger.

Drops of both halves at one place
   The fp and fn drops across the axis were both put at the centre of their half's sink, which is the same x in both halves, and LVS found fp and fn as one net. They now stand 0.8 µm apart.

Unmatched ya and yb routes
   With the output blocks above the axis, yb first ran under the whole block to the far end, so the two paths differed and the outputs had opposite errors (-7.2 and 8.0 ps at tt). ya and yb now run along either side of the axis to the middle of the block and extract at 11.8 and 12.0 fF (165e229).

Drawn restore too slow for the delay bench
   With the extracted restore in the cells of a copy of ``signoff/runslew.toml`` the delay bench at ss (``DELAY_JOBS=3 signoff sim COPY delay --corner ss_105C_1v71 --samples 0`` at 4ca947f) stopped with "edges not settled at 0:0", the output crossing 1.215 ns after the input at tap 0, fine 0. The cell then took 537 ps at ss from its input crossing against 325 ps on the schematic, with 10 to 19 fF of wiring on each internal node, much of it from every transistor's own guard ring and the kit's metal1 along each source and drain. Without guard rings and with that metal1 taken off, the cell took 488 ps and the bench ran, with 30.87 ps of data-dependent jitter against 30 ps (996424a).

Restore inputs loading the level stage
   In the drawn restore each input reached its two pair fingers across the axis, one in each half, through 18 µm of metal3, and carried about 7 fF of wiring on the level stage's poly-loaded outputs. A faster restore with those inputs (911fbfd) raised the line's jitter to 32.7 ps. With both fingers of each input device in one half, each input carries 1.5 fF and the line gives 29.3 ps at ss (b2cf3c8), and 28.7 ps with bleeds of 3.2 µm (165e229). That meets the row but is 2.4 ps over the line with the schematic restore, so the line's benches keep the schematic restore until the cell is drawn within its 4 fF budget.

Mux output settling
-------------------

Drawn mux4 output not settled within a bit
   With only the mux extracted, the line's data-dependent jitter at ss rose from 12.80 to 18.70 ps at tap 0, fine 63 (``bench/delay.tcl -corner ss -sweep ends -pattern ends`` on 6a25973). The y tree crossed the whole 40 µm cell on metal2 beside the select tracks, and inside each transmission gate the td and y strips faced each other in metal1 0.21 µm apart, so y carried 14.5 fF of wiring that the schematic lacked. Driven through the NAND and the gate, y was still 115 mV from its rail half a nanosecond after an edge, so every edge began from a level set by the bits before. Slices 1 and 3 are now mirrored, the two transmission gates of each pair are the two fingers of one device on each row with y as their shared middle strip, the gate strips keep metal1 only at their wired ends, and the two pairs are joined by one metal3 link. The y wiring fell to 6.1 fF and each gate's drain junction to half, and the jitter to 13.20 ps at the same 60 transistors (c18f48d).

Operating point left on a second state
   With the drawn restore extracted in the line, the delay bench at ff gave three reversals at tap 0 (fine 47 and 55 about 15 ps early). At those codes the operating point failed gmin and source stepping and ngspice fell back to its transient operating point, which held the tail DAC's replica loop at a second state (swing line 1.313 V against 1.361 V) for as long as the transient ran. The bench took the figures as they came. It now fails a deck whose log shows that fallback, and the benches keep the restore's schematic until the DAC's operating point is unique at ff.
