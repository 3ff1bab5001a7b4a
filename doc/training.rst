Training and ZQ calibration
===========================

ZQ calibration and deskew training are run by the logic in ``rtl/`` on the analog blocks of the byte. The rules of both loops come first, then the logic that follows them, its registers and its testbench.

ZQ calibration
--------------

ZQ calibration is a successive approximation on the 5-bit pull-up code against the 240 Ohm bench resistor, at an output of VDDQ/2. The pull-down code follows against the calibrated pull-up replica. Each decision is taken on an even number of comparator samples with the inputs swapped on alternate samples, and a final half-step decision rounds the code to the nearest value.

A comparator offset larger than the true difference makes every pair of swapped samples tie, so voting alone cannot cancel it. The whole search is therefore run once in each swap state, and the two end codes are averaged. The twin returns raw comparator decisions that include the offset and the swap, not averaged thresholds.

A search that ends at code 0 or 31 with the comparator still on the wrong side keeps that end code and raises a saturation status. A comparator that never answers within the time-out raises a time-out status and leaves the reset code.

ZQ calibration is rerun (register 0x00, bit 1) after the temperature or the supply has moved.

Deskew training
---------------

The host starts ZQ calibration and training no sooner than 10 us after VDDQ has reached its range. 10 us after a 1 us ramp from zero the line at fine 63 is within 0.01 ps of its operating point at tt, ss and ff (settle bench, same run).

Training runs in four steps, with all eight DQ in parallel and a vote counter each.

1. ZQ pull-up, then pull-down.
2. Centred strobe, PRBS7 on every DQ: word alignment (bit slip) of each DQ against the known sequence.
3. Edge-aligned strobe, PRBS7: on each transition of the known sequence the sampled value says early or late. Each DQ picks the coarse tap whose fine span holds the flip, then binary-searches the fine code on the vote.
4. Centred strobe, PRBS7 check of every DQ.

In edge-aligned mode a DQ sampled 60 ps early reads bit n and one 60 ps late reads bit n-1, and both are clean PRBS7. Realigning words there would slip both to the known sequence and remove the early or late reference. The strobe and the deserialiser's divider therefore restart at a fixed word phase, each DQ's bit slip found in step 2 is carried into step 3, and words are realigned only in centred mode. The twin returns serial bits, so the logic bench sees the same hazard.

The strobe phase changes only while the strobe is parked. The deserialiser's divider and the receive FIFO's write side are held in reset across each change and released together. A DQ whose search finds no flip keeps the end code nearest to it and raises its own failure status. Every loop has a time-out in cycles.

Logic
-----

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, on the 125 MHz core clock (``clk``) with a 16-bit word per DQ. Every register has an asynchronous reset, and the core reset is released through a two-stage synchroniser.

.. list-table::
   :header-rows: 1

   * - module
     - contents
   * - runslew_byte
     - top: registers, eight PRBS generators and checkers, the gearboxes, the sequencer and the code multiplexers
   * - tx_gear
     - 16-bit words at 125 MHz to 8-bit words, launched on the falling edge of ``tx_ck250`` because ser8 captures on the rising edge
   * - rx_gear
     - 16-entry FIFO with Gray pointers from the strobe's ``rx_ck250`` domain to the core, written on the falling edge of ``rx_ck250`` because deser8 launches on the rising edge, read two entries a core cycle
   * - train_seq
     - the training steps, the strobe phase change and the training cycle counter
   * - zq_search
     - successive approximation of one ZQ loop, both swap states
   * - dq_train
     - word alignment, deskew search and check of one DQ, eight copies
   * - prbs_gen, prbs_chk
     - PRBS7, PRBS15 and PRBS31, 16 bits a cycle, least significant bit sent first; the checker is self-synchronising with a saturating 16-bit error count
   * - regs
     - APB register block on the core clock
   * - reset_sync
     - reset synchroniser

The ports to the analog blocks are listed below. Buses hold one field a DQ, DQ0 in the least significant bits.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - ser_word[63:0], tx_ck250
     - out, in
     - 8-bit words to ser8, clock from clkdiv2
   * - deser_word[63:0], rx_ck250
     - in, in
     - 8-bit words from deser8, clock from strobe_div4
   * - deser_rst_n
     - out
     - reset of strobe_div4 and deser8, which also resets the FIFO's write side
   * - strobe_en, strobe_edge
     - out
     - strobe_ser enable and phase select (0 centred on Q, 1 edge-aligned on I)
   * - coarse[15:0], fine[47:0]
     - out
     - deskew codes
   * - pu_code, pd_code, vref_code
     - out
     - driver and ODT trim, Vref DAC code
   * - zq_ck, zq_swap
     - out
     - comparator clock and input swap, shared by both comparators
   * - zq_pu_code, zq_pd_code, zq_pu_half, zq_pd_half
     - out
     - replica codes and half-step selects
   * - zq_pu_p, zq_pu_n, zq_pd_p, zq_pd_n
     - in
     - comparator outputs, both low in reset

ZQ search
---------

A comparator sample raises ``zq_ck`` and waits, through a two-stage synchroniser, until exactly one of the comparator's outputs is high. The output is then taken, XORed with ``zq_swap``, and ``zq_ck`` falls until both outputs are low again. A decision takes six samples with the swap alternating, three in each state, after 4 settling cycles at the new code. The majority of the six decides. A tie goes to the majority of the three samples taken in the run's own swap state, so a run in swap state 0 and a run in swap state 1 end on opposite sides of a large comparator offset.

The pull-up loop counts a replica node below VDDQ/2 as a leg too weak. The pull-down loop counts a node above VDDQ/2 as too weak. A weak decision keeps the trial bit. After five bits, an end code of 31 is saturated high without a further decision. An end code of 0 is tested once more at code 0 and is saturated low if the leg is still too strong there. Otherwise the half-step decision is taken with ``zq_pu_half`` or ``zq_pd_half`` asserted and moves the code up by one if the replica is still too weak.

The half step needs a replica built as two half legs (``pu_half``, ``pd_half``), of which one takes the next code from the incrementer ``zq_next`` while the half select is asserted, so the replica sits between the two codes in conductance. zq_cal is built that way, and each zq_cmp gives its decision as a pair of outputs, both low in precharge, of which one rises (``out_p`` is high when the replica node is above VDDQ/2, inverted by ``swap``). The impedance bench measures the replica with the half select asserted at every code and writes those resistances as two more columns of ``legs.txt``. The twin uses them where they are given and otherwise the conductance average of the code and the next one.

Each loop runs the search in swap state 0 and then in swap state 1. The result is (a + b + 1) / 2 of the two end codes. Both end codes are kept in register 0x0C.

.. list-table:: ZQ status (pull-up and pull-down each)
   :header-rows: 1

   * - status
     - meaning
     - code
   * - 0
     - calibrated
     - average of the two runs
   * - 1
     - saturated low in either run
     - average of the two runs
   * - 2
     - saturated high in either run
     - average of the two runs
   * - 3
     - time-out, 2048 cycles in the loop
     - reset code 16

The pull-down loop runs after the pull-up loop in every case, against the replica at the pull-up result.

Alignment and deskew
--------------------

Word alignment compares each DQ's received words with the words that its PRBS generator sent. An offset of 16 times the word latency plus the bit slip is stepped from 0 to 126, one step a cycle on a mismatch, over word latencies of 5 to 12 core cycles. Four matching words in a row end the search. A window of 127 offsets holds one match only, because PRBS7 repeats every 127 bits and a 16-bit word of the sum of two shifts is never all zero. No match within the window gives status 3.

The FIFO's read side starts 6 core cycles after ``strobe_en`` rises, which sets the word latency by the transmit word phase alone. The latency is therefore the same in centred and edge-aligned mode, and the offset found in step 2 is carried into step 3.

A strobe phase change runs as follows.

.. list-table::
   :header-rows: 1

   * - cycles
     - action
   * - 4
     - ``strobe_en`` low, FIFO reading stopped
   * - 2
     - ``deser_rst_n`` low, FIFO read side in reset
   * - 4
     - ``strobe_edge`` set to the new phase
   * - 2
     - ``deser_rst_n`` high and FIFO read side released in the same cycle
   * - 6
     - ``strobe_en`` high, then FIFO reading starts
   * - 8
     - fill before the next step

In step 3 each DQ votes on every transition of the known sequence. A sampled bit equal to the new bit is an early vote, meaning the data needs more delay. A test waits 12 cycles (96 ns) after a code change and then votes over 16 words (about 128 transitions). The data is early when more than half of the transitions voted early.

The line follows its code within that wait. 48 ns and 96 ns after a step of fine 27 to 63, 0 to 63, 63 to 0 or 31 to 32 its delay lies within 0.08 ps of the new code's, against a mean fine step of 1.43 to 1.70 ps (settle bench at tt, ss and ff, with the fine stage, coarse buffer and mux extracted, in the clean-clone CI run of a105e14, ``doc/results/settle.txt``). The votes of a test are therefore taken on the code under test.

The tap search tests fine 63 of tap 0, 1, 2 and 3 in turn and stops at the first tap that is late there. If tap 3 is still early, the DQ keeps coarse 3, fine 63 with status 2. Fine 0 of the chosen tap is then tested. If it is late on tap 0, the DQ keeps coarse 0, fine 0 with status 1. Otherwise a binary search between fine 0 (early) and fine 63 (late) takes six tests. Of the last early and late codes, the one whose vote lies nearer an even split is kept.

Out of reset, on a restart and after a deskew time-out a DQ holds the strobe line's tie code (coarse 1, fine 27), so an untrained DQ has the strobe's own delay.

In step 4 each DQ is realigned in centred mode and compares 64 words with the known sequence.

.. list-table:: DQ status
   :header-rows: 1

   * - status
     - meaning
     - codes
   * - 0
     - trained
     - code at the flip
   * - 1
     - no flip, data late beyond the range
     - coarse 0, fine 0
   * - 2
     - no flip, data early beyond the range
     - coarse 3, fine 63
   * - 3
     - no alignment found
     - unchanged
   * - 4
     - time-out, 1024 cycles in alignment, deskew or check
     - coarse 1, fine 27 after a deskew time-out
   * - 5
     - bit errors in the step-4 check
     - trained codes

Training time
-------------

Training takes 1,572 core cycles (12.58 us at 125 MHz) on the generated tt tables, 1,533 cycles (12.26 us) on the ss tables and 1,550 cycles (12.40 us) on the ff tables, from ``tclsh tb/train.tcl`` on the twin, not from the model. The two ZQ loops take 992 cycles when no run ends at code 0 or 31. Alignment takes 7 cycles plus one for each offset step, so it follows the word latency. Deskew takes 29 cycles a test, and the DQ with the most tests sets its length. The ss tables need one tap test fewer than tt and ff on their slowest DQ, and each case's strobe lag changes the offset steps of its two alignments. The steps at tt are listed below.

.. list-table::
   :header-rows: 1

   * - step
     - cycles
   * - ZQ pull-up, two runs
     - 496
   * - ZQ pull-down, two runs
     - 496
   * - phase change to centred, alignment
     - 26 + 71
   * - phase change to edge-aligned, deskew
     - 26 + 293
   * - phase change to centred, realignment
     - 26 + 71
   * - check
     - 67

Registers
---------

Registers are 32 bits wide at byte addresses on the APB port, which runs on the core clock with no wait states. An unmapped or unaligned address returns ``pslverr``. Overrides take effect while training is not running.

.. list-table::
   :header-rows: 1

   * - address
     - access
     - fields
   * - 0x00
     - RW
     - bit 0 start training (self-clearing), bit 1 start ZQ only (self-clearing), bits 3:2 PRBS mode (0 PRBS7, 1 PRBS15, 2 PRBS31), bit 4 send PRBS in place of core data, bit 5 count PRBS errors (0 clears the counts)
   * - 0x04
     - R
     - bit 0 busy, bits 2:1 pull-up status, bits 4:3 pull-down status, bit 5 FIFO underflow, bit 6 FIFO overflow
   * - 0x08
     - R
     - bits 4:0 pull-up code, bits 12:8 pull-down code
   * - 0x0C
     - R
     - end codes of the swap-state runs: bits 4:0 and 9:5 pull-up, bits 14:10 and 19:15 pull-down
   * - 0x10
     - RW
     - bit 0 ZQ override, bits 12:8 pull-up code, bits 20:16 pull-down code (reset 16 and 16)
   * - 0x14
     - RW
     - bits 4:0 Vref code, Vref = (0.55 + 0.01 code) VDDQ (reset 20). The logic does not train Vref, so the host must write the code nearest the middle of the receive pad levels, which is 20 or 21 on the project's channel at the calibrated trim codes. The reset value is within one code of both.
   * - 0x18
     - R
     - cycles of the last training or ZQ run
   * - 0x1C
     - R
     - DQ status, 3 bits a DQ
   * - 0x20 + 4k
     - R
     - DQ k: bits 1:0 coarse, bits 13:8 fine, bits 22:16 alignment offset
   * - 0x40 + 4k
     - RW
     - DQ k: bit 0 override, bits 9:8 coarse, bits 21:16 fine (reset at the tie code, coarse 1, fine 27)
   * - 0x60 + 4k
     - R
     - DQ k: bits 15:0 PRBS errors, bits 31:16 step-4 check errors

Twin and testbench
------------------

``tb/analog_twin.sv`` stands for clkdiv_iq and clkdiv2, ser8, the strobe path, the samplers, deser8 and zq_cal. It reads ``params.txt``, ``legs.txt`` and ``delay.txt`` from a table folder and stops with an error on a missing file, a missing parameter, a short table or a line it cannot parse. The samplers return bits taken from the transmitted stream at the strobe edge, less the data's lateness (skew, table delay at the DQ's code and sampler offset) with seeded Gaussian jitter, so a late DQ in edge-aligned mode reads the previous bit. The Q edges sit half a UI plus ``iq_error_ps`` after the I edges. A start lag in whole bits (``+strobe_lag``) moves the strobe's first edge against the transmit words, so cases train with bit slips other than zero.

``tclsh tb/train.tcl --tables DIR --work DIR ?--case train|zq?`` builds the Verilator bench in its own work folder, runs the chosen command on the twin and prints the codes, statuses and training time. ``make logic`` runs the lint and ``bench/logic.tcl``, which runs the cases below, then the reset test in Icarus, and prints ``failures`` and ``reset_unknown_outputs``.

.. list-table::
   :header-rows: 1

   * - case
     - tables
     - checks
   * - train_tt, train_ss, train_ff
     - generated tt, ss and ff, strobe lag 0, 5 and 11 bits
     - override registers at the tie code out of reset, nearest ZQ codes, each DQ within one fine code of its best code in the chosen tap and within 8 ps of the flip, no check errors, bit slip unchanged in edge-aligned mode, FIFO flags, core data through the byte, PRBS7, 15 and 31
   * - zq_range
     - tt, resistor twice the code-0 leg and half the code-31 leg
     - saturated low at code 0, saturated high at code 31
   * - zq_sweep
     - ff, 16 resistors across the trim range
     - nearest codes, rounding both ways
   * - zq_mute
     - tt, comparator never answers
     - time-out status and code 16 on both loops; deskew still trains
   * - skew_range
     - tt, DQ2 at +200 ps and DQ5 at -200 ps
     - override registers at the tie code out of reset, status 1 at coarse 0, fine 0 and status 2 at coarse 3, fine 63; the other DQ train
   * - glitch_add, glitch_drop
     - tt, one strobe edge added or lost at every phase change, strobe lag 3 bits
     - as train_tt
   * - edge_realign
     - tt, six DQ 50 to 60 ps late, two 58 to 60 ps early, strobe lag 7 bits
     - as train_tt
   * - zq_offset_tt, zq_offset_ss
     - tt with +25 mV, ss with -25 mV comparator offset
     - codes within one of the nearest, the two swap-state runs at least two codes apart

The generated tables in ``tests/cases/twin_tt``, ``twin_ss`` and ``twin_ff`` come from ``tests/cases/twin_gen.tcl`` (``make twin_tables``) and are test inputs until the model writes tables from the transistors.
