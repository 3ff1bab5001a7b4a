Design review
=============

The plan was reviewed before design work began. The table keeps each failing case found, its severity, the fix taken and the run or pending row that covers it. Cases S1 to S4 come from a second reading of the plan and the specification, made without simulation. Cases L1 to L14 come from the review of the first transistor lane at typical, made by reading its netlists, benches and measurement code and by short decks beside it. Cases D1 to D9 come from the review made before the deskew line was drawn, with a clean-clone CI run and a trial of the stock flow on the byte logic. Runs named here are make targets or decks in ``bench/review``; a pending row is a line of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The strobe's mid code sat off the centre of the deskew range, leaving 50 to 65 ps on one side against 60 ps of skew and 15 ps of path offset. The lane ran only late skew, and databuf and clkbuf were sized alike without equal loads.
     - high
     - The strobe line is tied at coarse 1, fine 63, and later at coarse 1, fine 42 from the path deck (L5). databuf carries a dummy load equal to clkbuf's per-DQ share. The lane runs the DQ 60 ps late in one run and 60 ps early in the other.
     - ``make lane`` (both runs); ``bench/review/path_offset`` prints data and strobe delays to the StrongARM decision (``doc/results/review.txt``, path_offset at tt, ss and ff); deskew rows pending until the delay bench exists
   * - R2
     - With a fixed poly load the fine stage's swing and slew both scale with current, so four stages tuned only 4 to 21 ps.
     - high
     - A fixed tail current slews the load and the tail DAC sets the swing through a replica, so delay rises with code.
     - ``bench/review/deskew_line`` at tt prints fine range, largest step and reversals (``doc/results/review.txt``, deskew_line tt)
   * - R3
     - PRBS7 at all 256 codes could not finish inside a run's time limit.
     - high
     - Delay against code from one settled edge pair a code in one session. Every bench prints its simulated bits and CPU time.
     - lane log prints ``bits_simulated`` and ``cpu_s``; the README gives the CI wall time; delay bench pending
   * - R4
     - The coarse buffer slows about 2.2 times from fast to slow and a poly RC stage about 1.5 times, so a fine range of 1.2 steps at fast became 0.8 at slow.
     - high
     - The fine range is sized at the slow corner, with a coarse-step window of 40 to 55 ps at fast and 110 ps or less at slow.
     - ``bench/review/deskew_line`` at ff and ss prints coarse step, fine range and their ratio against the windows (``doc/results/review.txt``, deskew_line ss and ff)
   * - R5
     - The data StrongARM as the ZQ comparator had 2.2 to 3.3 % offset a sigma, trim steps of 3.9 to 5.9 % and truncating search, and a saturated search fell back to mid code.
     - medium
     - zq_cal gets its own chopped comparator with large inputs, a final half-step decision, trim steps of 2.5 % or less, and a saturated search keeps its end code with a status.
     - bench ``impedance`` (``bench/impedance.tcl``): replica tables and the comparator's offset at each corner and mismatch sample, the logic's ZQ search on the twin (cases zq_range, zq_sweep and zq_mute of ``make logic`` test the search itself), then drv6 and odt at the codes found; it prints ``pullup_ohm``, ``pulldown_ohm``, ``odt_ohm`` and the replicas' largest trim step
   * - R6
     - A phase_sel change from a 125 MHz flop could leave a 0 to 250 ps strobe pulse, which could slip the deserialiser's divider.
     - medium
     - phase_sel and strobe_en are retimed in the 1 GHz domain and the phase changes only while the strobe is parked.
     - ``bench/review/strobe_ser`` prints the narrowest strobe pulse across a phase change (``doc/results/review.txt``, strobe_ser); cases glitch_add and glitch_drop of ``make logic``
   * - R7
     - Training on 1010 centres the wrong eye, by 17 to 22 ps.
     - low
     - Edge-aligned training votes on every transition of PRBS7.
     - the logic's votes: training cases of ``make logic``; the eye at the trained codes: pending model
   * - R8
     - Sequential training of 256 codes a DQ takes 131 us for the byte.
     - low
     - All eight DQ train in parallel, picking the tap and binary-searching the fine code.
     - ``make logic`` prints ``training_cycles`` on the twin with generated tables; row ``training_time`` pending with the model
   * - R9
     - The timing budget's items summed to 218 ps while the plan stated a smaller eye.
     - low
     - The budget now states the sum and the eye it leaves.
     - bench ``model`` prints every ``timing_*`` item, their sum and the eye they leave at every corner
   * - R10
     - Unequal loads on I and Q spaced them 181 to 203 ps apart instead of 250 ps, an error training cannot remove.
     - medium
     - I and Q are buffered and loaded alike, with dummy loads.
     - ``bench/review/clkdiv_iq`` prints the I-to-Q spacing with the real next stages (``doc/results/review.txt``, clkdiv_iq)
   * - R11
     - No bench measured data path against strobe path through to the sampler, so the twin could not know the offset.
     - medium
     - The twin's delay table is the data path's delay less the strobe path's, both to the StrongARM decision.
     - bench ``model``: its data and flip decks write ``delay.txt`` at every corner, which ``tb/analog_twin.sv`` reads; ``bench/review/path_offset.sp`` (``doc/results/review.txt``, path_offset)
   * - R12
     - deser8 and rx_gear, and tx_gear and the serialiser, launch and capture on the same ck250 edge.
     - low
     - Each hand-off launches and captures on opposite edges, and the analog clock-to-output and setup times go into the flow's constraints.
     - the logic's opposite edges: ``rtl/tx_gear.sv`` and ``rtl/rx_gear.sv`` under ``make logic``; pending: flow rows
   * - R13
     - An NMOS switch in the Vref tree did not pass 0.94 to 1.63 V, and the preamp's output common mode left the next tail 0.24 V at slow.
     - low
     - The Vref tree uses transmission gates. The preamp's bias tracks its load resistor, holding its output common mode at 1.27 V at ss (``bench/review/preamp.sp``, schematic).
     - ``bench/review/vref_dac`` and ``bench/review/preamp`` at ss (``doc/results/review.txt``, vref_dac tt and preamp ss)
   * - S1
     - Realigning words in edge-aligned mode removes the early or late reference: a DQ 60 ps early and one 60 ps late both slip to clean PRBS7 and both read as early.
     - high
     - The strobe and divider restart at a fixed word phase, each DQ's bit slip from the centred step is carried into the edge-aligned step, words are realigned only in centred mode, and the twin returns serial bits.
     - case edge_realign of ``make logic``, and the check ``bit_slip_held`` in every training case
   * - S2
     - The shared strobe path was matched and simulated with one DQ's load, while in the byte it drives 16 samplers, eight deserialisers and the wire between them.
     - high
     - The byte's strobe distribution is defined in ``strobe_tree``, which carries the other seven DQ's sampler and deserialiser loads and estimated wire, and databuf is sized to match its insertion delay.
     - ``make lane`` runs with the loaded tree; ``bench/review/path_offset`` prints the offset
   * - S3
     - Voting on swapped comparator samples does not cancel an offset larger than the true difference, so every even vote ties and the code can be off by the offset.
     - medium
     - The complete search runs once in each swap state and the two end codes are averaged. The twin returns raw decisions with offset and swap.
     - cases zq_offset_tt and zq_offset_ss of ``make logic``; bench ``impedance``, whose ZQ search runs on zq_cal's own half-leg replica and paired comparator decisions
   * - S4
     - The lane's bit count was summed over two runs of 143 bits, neither of which could check a full PRBS7 period.
     - medium
     - ``bits_checked`` is the smaller of the two runs' counts, and each run goes on until at least 127 bits after the preamble have left the deserialiser.
     - rows ``prbs_bits_typical`` and ``prbs_bits``; the measurement's own tests in ``tests/test_measure.tcl``
   * - L1
     - The lane cost 11.9 CPU-s a bit and 3.9 GB a deck, so it ran at tt only.
     - high
     - A derived header drops the zero-valued process-variation terms, drv6's segments and odt's legs are single instances with ``m``, every lane deck runs trap with ``chgtol=1e-12``, the bench's sources are breakpoint-free, the path deck has 15 runs, and both reset releases are placed clear of their clocks. Each channel's short and full run start from one operating point deck, charged to them by their bits.
     - the lane prints ``iterations_per_bit``, ``transistors``, ``peak_memory_mb`` and ``cpu_s_per_bit`` at tt, ss and ff in CI (every lane deck at tt and ss is under the goal of 250 iterations a bit, 220.2 and 209.9 at most, and the full runs at ff miss it at 252.7 and 253.7 with the secondary ESD stage, ``signoff/pending``); each channel's short and full run start from one operating point deck, as do the receive path decks of ``--deskew search``; ``tests/test_header.tcl``; ``bench/review/drv6_fold.tcl`` and ``bench/review/integration.tcl`` at tt, ss and ff
   * - L2
     - At tap 0, fine 63 the deskew line added 31.4 ps of data-dependent jitter at tt and 39.3 ps at ss, because one stage took 83 to 89 ps at ss and did not settle within a bit.
     - high
     - The load poly sets the top-code resistance with the load PMOS nearly off, the MIM capacitors are removed, five fine stages share the range, and a level stage gives the restore a fixed swing. The mux inputs are inverters and transmission gates, and the restore's mirror diodes carry a bleed. At both fine ends of every tap the line adds 10.1, 24.5 and 2.9 ps at tt, ss and ff for edges of one direction, and 11.8, 28.4 and 3.8 ps with the rise and fall difference counted, the worst at tap 0, fine 63 at tt and ss (schematic, ``signoff sim`` of the delay bench, ``bench/delay.tcl -sweep ends -pattern ends``, at each corner; the pattern deck is unchanged in today's ``-sweep all -pattern ends``).
     - bench ``delay`` prints ``ddj_max_pp_ps``, over every edge of both directions, at both fine ends of every tap in CI; ``make delay CORNER=...`` adds every fine code of tap 0 (``doc/results/delay_full.txt``); see T3
   * - L3
     - The fine stage's code-0 swing was 0.185 V at ff and 0.345 V at ss, because the DAC current followed the beta multiplier, and at ff the pairs did not switch fully.
     - high
     - The DAC unit current and the fine tails are VDDQ/2 across the loads' poly inside ``tail_dac``, so the swing depends on resistor ratios. The code-0 swing at ff was 1.54 times the pair's full-switching voltage when this fix went in. The review deck now prints 1.527 (``make build/review/ff/fine_swing.log`` of 59c6464), above the 1.5 that this finding asked for. The reference loop that sets the unit current sits out of regulation at every corner (pending row ``tail_dac_reference``).
     - ``bench/review/fine_swing.sp`` (``make review``) prints the code-0 and code-63 swings against the full-switching voltage at ff (``doc/results/review.txt``, fine_swing ff)
   * - L4
     - The preamp's falling pad edge came through 9.5 to 12.4 ps later than the rising one, because the common source of the pair, loaded by the tail mirror's drain, slewed on the tail current alone.
     - medium
     - A 16/0.15 um pair and a cascoded tail that keeps the mirror's drain off the common source. With ``res_high_po`` loads and the corner's own poly, distortion 5.8, 8.9 and 3.5 ps at tt, ss and ff, gain 3.6, 3.6 and 3.5, bandwidth 5.4, 4.3 and 7.0 GHz, output common mode 1.39, 1.27 and 1.50 V (schematic).
     - ``bench/review/preamp.sp`` at each corner (``make review review-corners``, ``doc/results/review.txt``, preamp)
   * - L5
     - The data path less the strobe path at mid code was -25.2 ps at tt against the budget's 15 ps, the path deck ran at tt only, and the early reach at ff was not checked against 60 ps plus the offset.
     - medium
     - The path deck runs at any corner. The strobe's tie code is chosen by a script from the path deck's offsets and the line's delay table at each corner, centred on their mean. It is coarse 1, fine 27, found on the four-stage line (from fine 42 the script gave 28, and from 28 it gave 27). On the five-stage line at the 10 um pair, with both lines of the path deck at fine 27, the script gave fine 28 (mean of -40.2, -45.7 and -25.9 ps at tt, ss and ff), and fine 27 was kept, leaving 103.8/177.4 ps of early/late reach at tt, 127.3/219.7 ps at ss and 85.2/144.1 ps at ff against needs of 19.8/100.2, 14.3/105.7 and 34.1/85.9 ps (schematic, ``make tie-code``). On the line with the fine stage, coarse buffer and mux extracted, the tie code sits at 0.553, 0.531 and 0.572 of the range above tap 0, fine 0 at tt, ss and ff, against 0.557, 0.542 and 0.574 on the schematic (``make delay`` with ``EXTRACTED``, and ``signoff sim`` of the delay bench without the layout keys), so the extraction moves it by at most 1.1 % of the range (4.2 ps at ss) and the reach above still holds.
     - ``make tie-code`` (``bench/review/path_offset.sp`` and ``bench/review/deskew_line.tcl -sweep ends`` at each corner, then ``bench/review/tie_code.tcl``); the path deck's offsets at each corner in ``doc/results/review.txt`` (path_offset)
   * - L6
     - No ``cw_*`` wire load stood on the fine-stage outputs, the taps, the mux inputs or the bias and swing lines.
     - medium
     - Estimated wire loads are placed in fine_stage, restore, coarse_buf, mux4 and tail_dac, and on the taps and the bias and swing lines in ``spice/deskew_line.sp``. coarse_buf was resized to keep the coarse step in its window with them.
     - bench ``delay`` at three corners; the loads come out when the line is extracted
   * - L7
     - About 60 ps of duty-cycle distortion at strobe_ser's output and 9.1 ps of quadrature error at ss.
     - medium
     - Both strobe rails are launched through identical paths from complementary clocks, and the bench clock is 50 % at every corner. The pair's distortion is -0.8, -4.5 and -1.9 ps and the I-to-Q error on the I and Q pairs 0.04, 3.2 and 0.01 ps at tt, ss and ff (schematic). A single rail still carries up to 66 ps of distortion and 5.0 ps of I-to-Q error at ss, which the pair's crossings do not see.
     - ``bench/review/strobe_ser.sp`` and ``bench/review/clkdiv_iq.sp`` at each corner (``doc/results/review.txt``, strobe_ser and clkdiv_iq)
   * - L8
     - Only about 0.5 Ohm of metal lay between the pad diodes and the preamp's thin-oxide gates, and the IP had no rail clamp.
     - low
     - esd_sec (about 200 Ohm of ``res_high_po`` and two 2.5 um2 ESD diodes at the gate) sits between the core node and the preamp of DQ, DQS_t and DQS_c, with the ODT on the pad side. It delays both paths by 4.8 ps at tt, the DQ by 0.67 ps less than the strobe, and adds 9.5 to 9.9 fF to the pad. An RC-triggered bigFET clamp (rail_clamp) is placed once per byte from VDDQ to VSS. The offset bench and the model's receive decks use the same stage, and the lane passed at tt with both (signoff sim of the lane and offset benches at tt_25C_1v80, schematic). Under a 2 kV HBM-like event the clamp holds VDDQ under 3.9 V at every corner, and it draws at most 0.018 mA from a 1 us supply ramp.
     - ``bench/review/esd_sec.sp`` and ``bench/review/rail_clamp.sp`` at tt, ss, ff and the crossed corners (``doc/results/review.txt``, esd_sec and rail_clamp at tt, ss and ff); bench ``lane`` and bench ``offset``
   * - L9
     - The lane's rate restated the bench clock and printed three decimals.
     - medium
     - ``rate_gbps`` is the least-squares rate of the deserialised word clock over the compared words, to five significant digits, and a slipped, missing or extra word clock edge fails the run.
     - row ``prbs_rate``; ``word_rate`` cases in ``tests/test_measure.tcl``
   * - L10
     - No file held the lane's figures, and the eye plot came from a separate run.
     - medium
     - ``bench/results.tcl`` writes the figures that each bench printed in a signoff run into ``doc/results``, with the date, commit and command of that run. The README's figures and every plot name their run.
     - ``make results`` after ``make signoff``; no results file is committed yet, because no whole sign-off run of the final tree has finished
   * - L11
     - The lane's readers had no known-answer or bad-input tests, the flip bisection could end on its bounds silently, and a stale paths file could be read.
     - medium
     - Known-answer and bad-input tests of the word reader, timing, path delays, pad threshold, capture check, energy sum, reset releases and transistor count. The flip search fails on a bound and stale files are removed before a run.
     - ``tests/test_lane.tcl`` and ``tests/test_measure.tcl``
   * - L12
     - The product bench accepted stand-ins and then returned fixed trim codes.
     - low
     - Stand-in assembly lives in ``tests/standins/assemble.tcl`` and ``bench/lane.tcl`` refuses ``--standin``.
     - ``tests/test_lane.tcl``
   * - L13
     - strobe_tree wrote its met3 resistors as ``w=1u l=30u`` under the kit's scale of 1u.
     - low
     - The spine resistors are in plain microns and simulate as 1.43 and 2.86 Ohm at 30 C, where they were -0.1 mOhm.
     - ``tests/test_lane.tcl`` simulates each spine size
   * - L14
     - Every leaf schematic was a row of devices joined by labels, deser8 was flat, and one reason was repeated beside dozens of devices.
     - low
     - The redesigned cells (preamp, fine_stage, tail_dac, restore, coarse_buf, mux4, zq_cmp) are drawn with wires and labels only on ports and rails, with one reason a group of repeated devices. deser8 is covered by the next row, and the other leaf cells keep their labelled form until they are redesigned or laid out.
     - reading the schematics
   * - L14 (deser8)
     - deser8 was one flat schematic of 354 transistors and 1,791 components joined by labels, with the same reasons repeated beside each of its 17 flip-flops.
     - low
     - deser8 is a SPICE level (``spice/deser8.sp``) over two drawn latch cells. latch_set has a NAND whose reset holds its output high and latch_clear a NOR whose reset holds its output low, and each flip-flop is a latch_set master and a latch_clear slave with the devices and sizes of the flat cell. The level keeps the ports, the clock and reset buffers and the count of 354 transistors.
     - ``make review-deser8`` (``bench/review/deser8.tcl``) runs the flat schematic from the history beside the level on one PRBS7 stream at tt, ss, ff and the four crossed corners and fails on a differing word or a ck250 to q delay more than 3 ps apart. On the schematic both read the 16 expected words at every corner with equal delays (largest 418, 564 and 326 ps at tt, ss and ff) and equal solver iterations. signoff sim of the lane bench at ss_105C_1v71 on the level printed the same errors, eye, iterations and transistors as its earlier run on the flat cell
   * - L15
     - clkdiv_iq divides wrongly at ss when ck2g_p and ck2g_n come from two kit clkbuf_4 cells, whose edges leave pb and nb low together for 18 to 20 ps. From 50 Ohm sources it divides, also with 13 ps of overlap in the pair.
     - medium
     - Each latch now takes both of its clocks from one rail (master from ck2g_n, slave from ck2g_p) through an inverter, a NAND and a matched pass gate, so an overlap of the pair shuts both latches. Reset holds the master shut and pulls only mq and sq low. The review deck drives a second copy of the divider through two clkbuf_4 cells and fails on a missing or late edge.
     - ``bench/review/clkdiv_iq.sp`` at tt, ss and ff (``doc/results/review.txt``, clkdiv_iq), and at ss_cold through ``bench/crossed.tcl``; signoff sim of the lane bench at ss_105C_1v71 and tt_25C_1v80 with the clkbuf_4 drive (build/signoff/lane_ss, build/signoff/lane_tt)
   * - T1
     - The clean-clone ``.ci/run`` of bc6cc89 took 7,068 s against CI's 7,200 s, leaving no room for the drawn line and the flow. The delay bench swept all 256 codes at each corner and its fault did the same again, the model's block decks ran in three benches at every corner, and every review deck ran in ``make check``.
     - high
     - The delay bench sweeps every fine code of tap 0 and both fine ends of taps 1 to 3 in CI, and its mismatch samples sweep every fine code of tap 0. Recorded full sweeps at tt, ss and ff show the other taps' fine curves within 0.03 ps of tap 0's. The model shares operating points, sweeps fewer codes, runs its launch deck beside the flip and data decks and sends the launch word once behind its last byte, and the lane skips the model's byte eye. The twin's build takes a quarter of its time, the impedance bench reads its comparator sooner and searches the inner half of its window first, and the review decks moved to ``make review`` with recorded results, four short decks staying in CI. The fault clkdiv_q_wire is caught by the plan's quadrature row on a 6 ns deck of the transmit clocks (bench ``txclock``) instead of by a model run at each corner. The benches beside the lane, the tests and the review decks run under nice, so that the lane's decks keep their cores.
     - ``.ci/run`` prints ``make check``'s wall and CPU seconds: 2,717 s and 18,952 CPU-s in the clean-clone run of b477e2d, 0.46 of the CPU seconds of a clean-clone ``make check`` of eec0ac5 on the same machine (README, "Building and checking"); ``doc/results/cost.txt`` gives every bench run's CPU seconds and iterations; ``doc/results/delay_full.txt``; the fault clkdiv_q_wire against row ``tx_quadrature``; ``doc/attempts/model_cost.rst`` (the model bench at 0.76 and 0.53 of its former iterations at tt and ff, against a third)
   * - T2
     - The agreement rows compared the pad eye, 85 to 90 % open, so a model without a channel passed them. The model's source was one linear ramp and lost 8 to 10 ps of the UI where the transistors lost 52 to 77 ps.
     - high
     - The rows compare the closures (UI less width, DC swing less height on the lane's own levels). The model's source is drv6's own rising and falling transmit pad into the channel and ODT, superposed by transition, with the transmitter's duty-cycle distortion and single-bit edges from the launch deck. An edge-class table at both pads is printed beside the lane's.
     - ``tests/test_model.py`` (a square wave of the DC levels and twice the lane's closure both give 100 %); the lane bench's ``model_height_error_pct`` and ``model_width_error_pct`` at tt, ss and ff; ``doc/attempts/model_agreement.rst``; ``doc/img/model_lane_pad_tt.png``
   * - T3
     - ``delay_ddj`` took the worse of the rising-only and falling-only spreads, leaving out the line's duty-cycle part, which made 28.6 ps at ss against 30 ps before layout.
     - high
     - ``ddj_max_pp_ps`` is the spread over every edge of both directions, with the one-direction spreads printed beside it. A goal of 20 ps keeps margin for the layout. Giving up fine range for settling reached 21.7 ps at 1.2 coarse steps at ss. A fine-stage input pair narrowed from 12 to 8 um gave 13.5 ps at ss on a trial copy, and goes in with the drawn fine stage, so the goal stays open.
     - bench ``delay`` at the tap ends in CI; ``make delay`` full pattern sweeps at tt, ss and ff put the worst code at a tap end (``doc/results/delay_full.txt``); ``doc/attempts/delay_ddj.rst``; pending row ``runslew:goals:spec.delay_ddj``
   * - T4
     - A positive zap from a transmit pad charged the transmit VDDQ through its pad diode with no clamp to VSS.
     - medium
     - A second rail_clamp sits on the transmit chiplet's VDDQ, one a byte, charged at an eighth in the energy per bit as the receive clamp is. The lane has 2,968 transistors.
     - ``bench/review/rail_clamp.sp`` at tt, ss and ff (``doc/results/review.txt``); the lane bench's ``transistors`` and ``energy_pj_per_bit``; ``doc/esd.rst``
   * - T5
     - The offset bench measured at Vref code 15, 90 to 103 mV below the operating point that the channel's 21.5 ohm sets, and ``vref_code`` reset to 15.
     - medium
     - The offset bench takes the trim codes from the replica legs, runs the lane's pad-levels deck at them and measures at the Vref code nearest their middle (20 or 21). ``vref_code`` resets to 20, and the register table says the host writes it from the pad levels.
     - bench ``offset`` over 16 samples at tt (prints ``vref_code``); ``tests/test_offset.tcl``; ``make logic``
   * - T6
     - The lane's short runs put the DQ 6.4 to 13.1 ps later against the strobe than the model's launch deck.
     - low
     - Neither was right: the short runs' words hold no rise after a single zero, and the model's repeated word missed PRBS7's mean by 6.6 ps at ss. The launch deck sends a de Bruijn word of order 5 twice, within 0.4 ps of a PRBS7 period at tt and ff and 3.0 ps late at ss, and the lane reads the offset on one PRBS7 period of its full runs.
     - ``bench/review/launch_patterns.tcl`` at tt, ss and ff; ``tests/test_launch.py``; the lane bench's ``run*_launch_offset_ps`` beside ``model_launch_offset_ps``; pending row ``launch_offset``
   * - T7
     - No pending line for the jitter-injection port or the datasheet, four review decks naming the kit's path, the model's clock at 43 % duty, no symbols for esd_sec and rail_clamp, and dq_train falling back to coarse 1, fine 63.
     - low
     - Pending lines for both, review decks including the standard cells from a generated file, the model's clock at 50.0 % at its source (56.8 % behind the kit's buf_4), symbols for both cells, and dq_train's fallback and the override registers' reset at the strobe's tie code (coarse 1, fine 27).
     - ``signoff/pending``; ``make review``; the model bench's iq deck; ``make netlists``; ``make logic``
   * - D1
     - The narrower fine-stage pair (8 um) met the 20 ps jitter goal at ss but left the code-0 swing at ff at 1.366 times the pair's full-switching voltage, and buying 1.5 back from the swing left about 1.24 coarse steps of fine range at ss.
     - high
     - The pair, the DAC's base and the stage count were sized together: a 10 um pair (and replica input) and a 43-unit base give 1.527 times the full-switching voltage at ff. Four stages met every condition on the schematic with 4 fF wire estimates (18.87 ps, 1.326 steps at ss), but the drawn stage's output node is lighter than that estimate and four drawn stages gave 0.95 coarse steps at ss, so the line keeps five fine stages and a level stage.
     - ``make build/review/ff/fine_swing.log``; bench ``delay`` (fine_range, delay_ddj); ``doc/attempts/delay_ddj.rst``; pending row ``runslew:goals:spec.delay_ddj`` (20.5 ps at ss with the drawn cells and the redrawn mux)
   * - D2
     - Layout capacitance on the fine-stage outputs takes back the jitter margin that the narrower pair bought, about 3 ps of jitter a femtofarad at ss.
     - high
     - The fine stage was drawn and extracted first: stages abut in one row, outputs leave in metal2 and metal3 at the height of the next stage's gates, and the pair's shared drains keep each output at 4.8 to 5.0 fF of wiring against the 4 fF budget. The ss pattern at every fine code of tap 0 ran on the extracted stage before the other cells were drawn.
     - ``signoff run signoff/fine_stage.toml`` (rows fine_tuning and fine_delay_top); ``tclsh bench/delay.tcl -extracted DIR`` runs in ``doc/attempts/delay_ddj.rst``; bench ``delay`` on the extracted stage in CI
   * - D3
     - The transmit word hand-off from tx_gear to ser8 leaves the logic half a cycle less its clock tree, 0.05 ns of setup slack in the flow trial.
     - medium
     - Comes with the flow of the byte logic: ser8's capture timed in the constraints from a short deck at ss and ff, and the launch edge moved where setup misses.
     - pending rows ``runslew:spec:flow_*`` until the flow script and bench exist
   * - D4
     - Jitter injection runs through the tail DAC's replica loop, whose step response no deck has measured.
     - medium
     - A settle bench steps the fine code on the extracted line at every corner. It found the replica amplifier starved behind level shifters, and its pair now takes the replica and iswing directly. Injection rates come with the port.
     - rows ``code_settle`` and ``powerup_settle`` (``bench/settle.tcl``); pending row ``jitter_injection_port``
   * - D5
     - CI's cores were nearly all busy before the layout and the flow came in, and a layout fault aimed at a delay row would cost as much as dac_bit_weight.
     - medium
     - The layout fault leaves a source strap out of coarse_buf's output NMOS and is caught by LVS in the cell's own configuration in seconds. The drawn cells' configurations run DRC, LVS and short decks only.
     - fault ``coarse_buf_source_open`` in ``signoff/coarse_buf.toml``; ``.ci/run`` prints ``make check``'s wall and CPU seconds
   * - D6
     - Twelve leaf schematics were written by a Tcl schematic writer from device lists, so the .sch files were generated.
     - low
     - The writer and its lists are gone. Every leaf .sch is drawn in xschem with wires, labels on ports and rails only, arrays for repeated devices and the size reasons as text beside the devices. The netlists of the redrawn cells were compared device by device with the generated ones, and the faults that patch schematics were rewritten against the drawings.
     - ``make netlists``; review decks of preamp, clkdiv_iq, esd_sec, rail_clamp, strobe_ser, sampler and path_offset at tt printed the same figures before and after; faults ``clkdiv_q_wire`` and ``dac_bit_weight``
   * - D7
     - The model's transmitter edges hold two bits of history, so its width closure misses 20 % at tt and ss.
     - medium
     - Comes with the model's edge history, taken by up to four preceding bits from the de Bruijn launch word.
     - pending row ``runslew:spec:model_width_agreement``
   * - D8
     - The lane's eye plot had no axes in ps or mV, no Vref line and no opening marked.
     - low
     - The eye is drawn by ``model/eye_plot.py`` from the lane's run folder, with time in ps, the pad in mV, Vref, the measured height and width, and the corner, source and commit in its caption. The channel and overlay plots carry their units and run the same way.
     - ``tests/test_eye_plot.py`` (a synthetic eye of 600 mV and 480 ps, swapped levels and missing files fail); ``doc/img/channel_loss.png`` from ``make channel``; ``doc/img/deskew_cells.png`` from ``make layout-picture``; the lane and overlay pictures in ``doc/img`` still come from the earlier plotting code
   * - D9
     - The training's vote path takes two core cycles at the slow corner (-9.93 ns of setup slack in the flow trial).
     - high
     - Comes with the flow: the vote and check paths pipelined through registered adder trees.
     - pending rows ``runslew:spec:flow_*``
