Statistical eye model
=====================

The model estimates the trained byte eye at the receive pad at a bit error rate of 1e-12. It is NumPy and scikit-rf code in ``model/``, fed with block figures that short schematic decks measure at the same corner, and with the deskew codes that the logic's training finds on the twin. Every figure it prints is a model estimate and carries the assumptions listed below.

Pulse and crosstalk responses
-----------------------------

The channel is the per-length RLGC table of ``spice/channel.param``, the same one the SPICE ladder uses, turned into the six-port Y matrix of the DQ bundle by ``model/channel.py``. Each end carries its 200 fF of pad and ESD capacitance. The far ends are loaded by the ODT, whose resistance is a quarter of the replica pull-up leg at the ODT code.

The source is the driver's own transmit pad. The driver deck runs drv6 at the model's trim codes into the SPICE DQ bundle, its neighbours held low by their own drivers, with the receive pads and the ODT at the pull-up code, and keeps the transmit pad through one rising and one falling edge 6 ns apart. These two steps drive the victim's near end of the channel model as voltages, and the same steps at a neighbour's near end give that neighbour's far-end crosstalk, with the victim's near end held by the driver's mean impedance. The channel is linear about VDDQ, where the termination holds the far ends, so the receive levels are VDDQ less the DC transfer of the transmit pad's distance from VDDQ. Any bit stream is the low level plus a rising step at every change to one and a falling step at every change to zero, so the rising and falling edges keep their own shapes and delays.

The driver deck's din comes from a kit buffer, while in the lane it comes from ser8, so the transmitter's own timing is taken from the launch deck, which runs ser8, drv6 and the package on its 32-bit launch word. The Vref crossings of the word, 15.5 to 34 ns, are sorted by direction and by the run before them, and the model's own on the same word are taken the same way. The rising less falling crossing after the run of three, less the model's, is the transmitter's duty-cycle distortion (``tx_dcd_ps``), split so that rising edges come half of it later and falling edges half of it earlier. In each direction the lead of the edge after a single bit over the edge after a run of three, less the model's, moves every edge of that direction that follows a single bit (``tx_single_rise_ps``, ``tx_single_fall_ps``). In the lane run at tt used for the agreement these were -54.6, -19.0 and +3.8 ps, taken from the launch deck's earlier word 00010111. The buffer-driven deck puts rising edges behind falling ones where ser8 puts them ahead, and the lane's rising edge after a single zero comes early at the transmit pad, which a superposition of steps taken after long runs does not give. The even and odd bits of ser8 are not told apart.

The driver deck's line has the nominal length. For a line of another length the steps are scaled for the change of the line's DC resistance between the driver's low impedance and the termination.

The steps are computed on a 1 ps grid by FFT, as in the ladder check.

Statistical eye
---------------

For each sampling instant over one UI the victim's bits are folded by their transitions, a bit at a time with the last two bits as the state, since they decide whether the next change rises or falls and whether it follows a single bit. Bits are independent and equiprobable, the sampled bit is forced to one and to zero, and every transition that has settled at every instant is summed into the level of the bit before the fold starts. Both neighbours are folded the same way and added as independent crosstalk. The grid is 0.5 mV, and it is widened while any probability falls off it. Gaussian noise is then convolved in, and the error rate against threshold is the mean of the two conditional tails. Timing jitter is folded along the time axis: random jitter of data and strobe together (their root sum of squares), the delay line's data-dependent jitter and the data path's duty-cycle distortion, each of the last two as a dual Dirac.

The sampler offset is the specification's 3-sigma bound, taken as a fixed shift of the threshold either way. The eye height is twice the smaller margin about the Vref level, less twice the offset. The horizontal opening is where the whole band of Vref plus and minus the offset stays below the target rate. Vref is the DAC code nearest the middle of the pad levels, so its step error is in the height.

Byte eye
--------

Training puts the mean crossing of real traffic on the strobe edge, and the centred strobe then samples half a UI later, moved by the I-to-Q spacing error. The even sampler takes the Q clock's rising edges and the odd sampler its falling edges, so each DQ is sampled at two instants, half the difference of the rising and falling I-to-Q spacings either side of the mean. The mean crossing is that of 1,024 random bits on the DQ and both neighbours, the rising and falling crossings averaged, each as the delay after the start of the bit that makes it. Each DQ has a skew, its package skew from the table below plus the transmit launch offset, and the code that training found. Its residual is the skew plus the delay table's entry at that code (data late is positive). A residual ``r`` moves that DQ's sampling instant ``r`` earlier in its own eye. The byte's error rate at each point is the worst of the eight DQ and both samplers, so the byte eye is their common opening about the strobe's sampling instant, and a DQ that trains badly narrows it. The eye width is twice the smaller margin either side of the sampling instant, as the height is twice the smaller margin about Vref, and the whole common opening is printed beside it.

==========  ===  ===  ===  ==  ==  ==  ==  ==
DQ          0    1    2    3   4   5   6   7
skew (ps)   -60  -43  -26  -9  9   26  43  60
==========  ===  ===  ===  ==  ==  ==  ==  ==

Assumptions
-----------

=========================  ==================  =====================================
quantity                   value               source
=========================  ==================  =====================================
bit error rate             1e-12               specification
random jitter              3 ps rms each       specification, data and strobe
noise                      2 mV rms            specification
sampler offset             30 mV               specification's offset row, 3 sigma
delay line DDJ             measured            ``ddj`` deck, tap 0 fine 63
data path DCD              measured            ``flip`` deck, mid code
I-to-Q spacing error       measured            ``iq`` deck, rising and falling edges
sampler aperture           15 ps               budget allowance, printed only
secondary ESD stage        in both paths       ``data`` and ``flip`` decks
=========================  ==================  =====================================

The aperture allowance is printed in the timing budget but is not folded into the eye.

The secondary ESD stage (esd_sec) sits between the pad and the preamp in rx_dq and in both inputs of rx_dqs. Its delay of 4.8 ps at tt (3.8 to 6.6 ps over tt, ss, ff and the crossed corners) is therefore in the data and the strobe path alike and cancels, and its data-less-strobe mismatch of -0.6 to -0.7 ps (``bench/review/esd_sec.sp``, schematic) is part of the measured path offset, so it has no timing item of its own.

Block decks
-----------

``bench/lib/model.tcl`` runs these decks in the corner's run folder, through ``$SIGNOFF_HEADER`` and the leaf netlists of ``$SIGNOFF_NETLIST``, with at most three ngspice processes at once. iq runs beside driver. launch runs beside flip_op and flip, and then beside flip_search, which itself runs beside data_op, data and ddj. Only the twin's skews need the launch offset, so the launch deck is collected last and the longer of it and the flip chain sets the wall time.

===========  =======================================================================
deck         measures
===========  =======================================================================
legs         pu_leg and pd_leg at VDDQ/2 for codes 0 to 31 (one operating point)
iq           clkdiv_iq loaded by ser8 and strobe_ser: I-to-Q spacing less 250 ps, and the clock's duty at its source and behind its buffer
driver       drv6 into 60 ohm to VDDQ and to VSS: both impedances and the 10-90 edges; drv6 into the DQ bundle and ODT: both pads of a rising and a falling edge
launch       tx_dq and tx_dqs through the package into the receive terminations: DQ crossings against the strobe's
flip_op      operating point of the flip deck's circuit at the mid code
flip         rx_dq and rx_dqs at the mid code, the data well ahead: strobe path and data path, and every node at the snapshot instant
flip_search  the same circuit from the snapshot: a bisection of the data edge's lead at which the even sampler just takes it
data_opN     the data circuit at coarse 1 and fine N (0, 21, 42, 63), its operating point by ngspice's own stepping
data         rx_dq with parked sampler clocks: pad to sampler input, coarse 0 at fine 0, 21, 42 and 63, coarse 1 to 3 at fine 0 and 63
ddj          rx_dq at tap 0 fine 63 on a 32-bit pattern with PRBS7's isolated bits and runs of seven
===========  =======================================================================

The delay table is the lead at the mid code plus the data path's change from the mid code. Tap 0 is linear between its four measured fine codes. Taps 1 to 3 are measured at their fine ends only and take tap 0's shape between them, scaled to their own range, because every tap's fine steps come from the same line stages. In a model bench run at tt that swept all four taps at four fine codes (commit eec0ac5, schematic), every tap lay 7.4 to 7.7 ps below a straight line at fine 21 and 42, and the four taps' shapes agreed within 0.06 ps. A flip search that ends on either end of its bracket fails the bench.

The delay table starts at the receive pads, so the launch deck supplies what the transmit side adds between DQ and strobe. It runs clkdiv_iq, tx_dq at the trim codes nearest 240 ohm and tx_dqs on its own fixed trim, both through the package (the DQ bundle with its neighbours held low by their drivers, and the strobe pair) into the receive ESD pads, ODT and Vref DAC. tx_dq sends the last byte of a de Bruijn word of order 5 and then the word once (five words from 6.8 ns) from a line idling low. The word holds every 5-bit history once, so its runs of one, two and three bits come in PRBS7's proportions, and it is rotated to start and end on a 0. The window from 15.5 to 34 ns holds the word's 16 crossings and no other. The leading byte gives every crossing in the window the history that it has in the word sent twice, and the launch offset and the transmitter corrections moved by at most 0.08 ps against the word sent twice at tt, ss and ff (Model bench cost attempts, "Launch word led by its last byte"). The DQ crosses once or twice after the transmit reset, before 8 ns at tt, ss and ff, and the window starts after those crossings. Each Vref crossing of the DQ's ODT node is paired with the next crossing of the strobe pair, and the deck runs 1 ns past the window so that the last crossings have a strobe crossing to pair with. The transmitter's rising and falling crossings at ss and ff lie 35 to 45 ps apart and each moves with the bits before it, so the word must carry PRBS7's mix of runs. The 8-bit word 00010111 missed PRBS7's mean by 6.6 ps at ss. One whole period of PRBS7 met it within 0.1 ps but cost 658 to 867 CPU-s a corner, three times the de Bruijn word, and the model runs in three benches at every corner. The launch offset is the mean of how late the DQ crossings come against the midpoint between strobe crossings. The count fails with fewer than four crossings, or when the crossings spread or stray by more than a quarter UI, since the pairing is then in doubt.

Twin's tables
-------------

The bench writes ``params.txt``, ``legs.txt`` and ``delay.txt`` in the format the logic's twin reads, into ``tables/`` of the run folder. Every ``skew_ps_K`` is the DQ's package skew plus the launch offset, so the twin trains on the skews that reach the receive pads. The ZQ comparator's offset is written as 0, because a corner run draws no mismatch, and its noise as 1 mV rms, because zq_cmp has no bench yet.

Bench ``model``
---------------

``bench/model.tcl`` prints the figures below, then the trained codes, each deck's CPU seconds, solver iterations and simulated bit times (``flip_cpu_s``, ``flip_iterations``, ``flip_bits_simulated`` and so on), and the totals ``iterations``, ``bit_times``, ``iterations_per_bit``, ``cpu_s`` (every child process, scripts included) and ``peak_memory_mb`` (the largest child).

==============================  ==========================================================
figure                          meaning
==============================  ==========================================================
eye_width_ui                    byte eye width at 1e-12, about the strobe's instant
eye_height_mv                   byte eye height at 1e-12 at that instant, less the offset
training_us                     training time on the twin, from the logic's runner
dqK_residual_ps                 skew plus trained code's delay of each DQ
timing_*                        timing budget items, their sum and the eye it leaves
path_offset_ps                  data path less strobe path at the mid code
launch_offset_ps                DQ late against the strobe's centre at the receive pads
ddj_pp_ps                       the line's data-dependent jitter, peak to peak
clock_duty_pct                  the transmit clock's duty at its source, midway up its edges
clock_duty_buffered_pct         the same behind the kit's buf_4, at clkdiv_iq's input
==============================  ==========================================================

Cost
----

Each deck's solver iterations are ngspice's "Total iterations", printed by ``rusage all`` before every reset and at the end of the deck, and summed. Bit times are each deck's transient stop times over its runs. Both decks of a pair that run side by side are charged their own CPU seconds. The figures below are from model bench runs on the schematic, before with the decks of eec0ac5 and after with the present ones.

============  =========  =========  =========  =========
deck          tt before  tt after   ff before  ff after
============  =========  =========  =========  =========
legs          7          7          8          8
iq            11,682     3,015      14,622     6,020
driver        3,254      3,254      3,456      3,456
launch        11,663     9,757      15,842     13,816
flip_op       1,378      1,378      4,765      4,765
flip          28,586     3,562      32,380     4,047
flip_search   none       13,419     none       14,410
data_op       none       2,341      none       25,667
data          28,505     10,504     116,076    10,110
ddj           6,393      4,877      11,446     5,087
total         91,468     52,114     198,595    87,386
CPU-s         848        620        1,452      819
bit times     350        221        350        212
============  =========  =========  =========  =========

The flip deck's search now starts from the snapshot, and the data_op row holds the four operating point decks. At tt the bench takes 0.57 of its former iterations and at ff 0.44, against the third aimed at. Its wall time was 382 s at tt and 548 s at ff with two decks at a time. Since then the driver deck has gained the line into the channel and the launch deck its de Bruijn word, which is now sent once after its last byte. With the launch deck beside the whole flip chain the bench took 69,121 iterations and 424 s of wall time at tt and 104,337 iterations and 590 s at ff, on a loaded machine (Model bench cost attempts, "Bench after these three"). The launch deck's fall at tt and ff comes from the 50 % clock drive (see "Model clock at 43 % duty" in the design failures).

Entry procedure
---------------

``model::run dir header netlist vdd ?byte_eye?`` runs the whole sequence and returns a dict. With ``byte_eye`` 0 the byte eye is not run, and the eye's figures and the ``vref`` code are left out of the dict.

============  ==================================================================
key           value
============  ==================================================================
figures       name and value of every printed figure
codes         ``pu``, ``pd``, ``odt``, ``vref``, and ``dq``: eight ``{coarse fine}``
tables        the folder of the twin's tables
blocks        the block figures file, for ``model::compare``
cpu_s         CPU seconds of every child process
peak_kb       peak memory of the largest child
bit_times     bit times simulated by the block decks
decks         each deck's ``iterations``, ``bits``, ``cpu`` (seconds) and ``kb`` (peak)
============  ==================================================================

Agreement with the lane
-----------------------

``model::compare dir blocks name dq nb1 nb2 compared extra_ps height_mv width_ui low_v high_v ?lane_bits lane_wave?`` writes the bits sent on the DQ and both neighbours of one lane run, with the indices the lane compared, and runs the model on exactly those bits. The lane's pad eye is 85 to 90 % open, so the figures compare what closes it. For either eye the width closure is the UI less the eye width and the height closure is the DC swing between the lane's own receive pad levels less the eye height. The model's height is first scaled from its own levels to the lane's. The error is the magnitude of the difference of the two closures over the lane's closure.

==================================  ==========================================================
figure                              meaning
==================================  ==========================================================
model_height_error_pct              error of the model's height closure against the lane's
model_width_error_pct               error of the model's width closure against the lane's
lane_height_closure_mv              lane's DC swing less its pad eye height
model_height_closure_mv             the same for the model, on the lane's levels
lane_width_closure_ps               UI less the lane's pad eye width
model_width_closure_ps              UI less the model's pad eye width
model_pad_eye_height_mv             model's pad eye height on its own levels
model_pad_crossing_width_ui         model's pad eye width, taken as the lane takes it
model_eye_height_error_signed_pct   model's eye height against the lane's
model_eye_width_error_signed_pct    model's horizontal opening at the eye's centre against the lane's width
edge_PAD_DIR_after_N_lane_ps        mean crossing of an edge class against the mean of all edges, lane
edge_PAD_DIR_after_N_model_ps       the same for the model
edge_PAD_class_spread_SOURCE_ps     largest less smallest class mean at that pad
==================================  ==========================================================

The model's eye height is the vertical opening at the best instant over the compared bits. Its width is taken as the lane takes its own: the UI less the spread of the pad's crossings, at the middle of that eye, about their circular mean over the compared bits. A model with no channel, the DC levels as a square wave, closes nothing and is 100 % off on both figures, and a model with twice the lane's closure is 100 % off. An edge class is the direction of an edge and the run of one to seven bits before it (seven standing for seven or more), and each class's mean crossing is taken against the mean of every edge at the transmit pad (``tx``) and at the receive pad (``rx``), at each pad's middle level.

The lane's levels for this come from its levels deck run again on run 2's own line (``run2_levels/`` in the run folder), which is 60 ps shorter than the line of the levels deck that sets Vref, and the model runs on the same line.

At tt, on the lane run of eec0ac5 on the schematic, with the model rerun on that run's bits and waveforms (``doc/attempts/model_agreement.rst``):

================  ============  ===========  =================  ===============
source            height (mV)   width (UI)   height closure     width closure
================  ============  ===========  =================  ===============
lane, schematic   761.8         0.895        148.9 mV           52.4 ps
model             748.7         0.908        166.5 mV           46.0 ps
================  ============  ===========  =================  ===============

The errors are 11.8 % on height and 12.2 % on width, and a lane run at tt of 5a90dd7 on the schematic, with this model in it, printed 11.80 and 12.21 %. ``doc/img/model_lane_pad_tt.png`` overlays the two receive pads over 24 of those bits, the model's moved by the lag that best matches the two (``model/pad_overlay.py``).

The comparison can be rerun on a finished lane run without its transistor decks: the lane's run folder keeps ``run2_bits.txt`` and ``run2.txt``, and ``model/`` in it keeps ``blocks.txt``, ``driver_edges.txt``, ``launch.txt`` and ``run2_model.bits``. ``python3 model/eye.py compare`` takes them with the lane's pad eye and levels from its log.

The lane bench calls ``model::run`` at its own corner, in ``model/`` of its run folder, and takes the trained pu, pd and ODT codes. Each of its two runs takes the deskew code of the twin's DQ with the same package skew, DQ 7 (+60 ps) for run 1 and DQ 0 (-60 ps) for run 2. The logic does not train Vref, so the lane sets it from its own pad levels. It prints none of the byte eye's figures, so it runs the model without the byte eye. After run 2 the lane calls ``model::compare`` on that run's bits and prints the model's errors.
