Model bench cost
================

The goal is the model bench at a third of its solver iterations at tt and ff, with every printed figure as before (design review, "Review of the trained lane", T1). Iterations are ngspice's "Total iterations" summed over every deck, operating points included. Before these attempts the bench took 91,468 iterations (848 CPU-s) at tt and 198,595 (1,452 CPU-s) at ff, in model bench runs on the schematic with the decks of eec0ac5. The last runs below are the same bench after the attempts that were kept.

Tap ends with tap 0's shape
   Taps 1 to 3 swept at fine 0 and 63 only, their interior shaped as tap 0's. On the full sweep at tt every tap lay 7.4 to 7.7 ps below a straight line at fine 21 and 42 and the four taps' shapes agreed within 0.06 ps, so a straight line was not tried. The data deck fell from 16 runs to 10. Kept.

One operating point for every data run, transient at -40 C
   One deck held the data circuit at the mid code, copies of the line at fine 0, 21 and 42 with their own bias cores, and copies of the tap muxes, and every data and ddj run started from its ``.ic`` lines. At tt every delay matched the separate operating points within 0.01 ps and each run's own operating point took 6 iterations. At ff the deck used the transient operating point, which leaves the line at fine 63 unsettled (Design failures, section Model, "Transient operating point leaves the cold line unsettled"), and the fine range fell from 119.0 to 81.8 ps. The same deck without the transient phase failed gmin and source stepping and fell back on ngspice's own transient operating point. Not kept.

One operating point deck a fine code
   The data circuit at coarse 1 and each swept fine code, each solved by ngspice's own stepping, the tap mux copies in the fine 0 deck. At ff every delay matched the separate operating points within 0.01 ps. The four decks take 25,667 iterations at ff. Kept.

Flip search from a snapshot
   The timing run keeps every node at 2.9 ns, where the strobe pads sit high and no run's data has moved, and each search run starts there from ``.ic`` lines with its sources shifted, and stops 50 ps after the instant it reads. The path offset came out the same to 0.01 ps at tt and ff, and a search run fell from 3,570 to 1,920 iterations at tt. Kept.

iq deck at a 10 ps maximum step
   With no maximum step the deck's 2 ps print step set it. At a 10 ps maximum step and a 6.2 ns stop the I-to-Q spacing error moved by 0.003 ps at tt and the deck fell from 11,682 to 3,015 iterations. A 5 ps step was not finished. Kept.

Shorter data windows
   The data runs' edges start 0.3 ns after t=0 instead of 0.8 ns, and the runs stop 0.4 ns after the mid code's data path past the falling edge. The ddj pattern's seven leading zeros take no time, because the run starts from a settled low. Kept.

Launch word led by its last byte
   The launch deck sent its 32-bit word twice and read the second time, 27.5 to 46 ns. It now sends the word's last byte and then the word once, reads 15.5 to 34 ns and stops at 35 ns instead of 47 ns. Each crossing in the window has at least the same eight bits before it as in the repeated word, and only bits further back are the idle line's zeros instead of the word's. The new deck was run alone at tt, ss and ff on the circuit and codes of the model bench in the clean-clone CI run of 719ef4e, whose launch deck is the old one line for line, and its figures were read as the bench reads them (blocks.py launch, and eye.py's transmitter corrections with that run's block figures and driver edges). The old deck was not run again, and its figures are those of the CI run. Each entry below is the CI run's figure and the change on the new deck (ps).

   ==================  ================  ================  ================
   figure              tt                ss                ff
   ==================  ================  ================  ================
   launch_offset_ps    23.452, -0.007    29.654, -0.012    19.226, +0.004
   launch_edges        16, 0             16, 0             16, 0
   tx_dcd_ps           -46.733, +0.004   -31.755, +0.024   -81.458, -0.063
   tx_single_rise_ps   -21.123, -0.009   -34.053, -0.027   -15.108, +0.075
   tx_single_fall_ps   2.826, -0.008     9.506, -0.054     4.810, -0.061
   ==================  ================  ================  ================

   The mean crossing of each class (direction and run of 1, 2, 3 or 5 bits) moved by at most 0.12 ps (rise after 2 at ff). The deck took 214.6, 194.0 and 270.6 CPU-s and 18,820, 17,251 and 24,461 iterations at tt, ss and ff, against 310.1, 274.2 and 385.0 CPU-s and 25,423, 23,269 and 32,302 iterations in the CI run. A lead of two bytes was started as a fallback and stopped unfinished once one byte met the 0.3 ps bound at every corner. Kept.

Launch deck beside the whole flip chain
   The launch deck ran beside flip_op and flip only, and flip_search with the data chain started after it, so the bench's critical path was the launch deck followed by the flip search. The launch deck now runs beside the flip chain to its end and is collected last, with three decks at most at once. The decks and their inputs are unchanged, and every deck but the shortened launch deck took the same iterations as before at tt and ff. In signoff sim runs of the model bench at ff the launch deck ran 374 s of wall time, the flip chain to the end of the flip search 422 s and the data chain to the end of ddj 461 s, so the data chain now sets the path there. Kept.

Byte eye left out of the lane's model run
   The lane bench sets Vref from its own pad levels and prints none of the byte eye's figures, so it now calls the model without the byte eye (67 CPU-s at tt in the CI run, 13 of them system time). The model bench still runs it. Kept.

Bench after these three
   Signoff sim runs of the model bench on the schematic, against the model bench of the clean-clone CI run of 719ef4e. Both ran on a machine loaded with other runs, about 20 processes on 8 cores in the later runs, so CPU and wall time are rough. Iterations are exact.

   ===============  =================  =================
   figure           tt before, after   ff before, after
   ===============  =================  =================
   iterations       75,724, 69,121     112,178, 104,337
   launch deck      25,423, 18,820     32,302, 24,461
   CPU-s            870.8, 707.7       1,095.7, 1,063.0
   wall s           801, 424           921, 590
   bit times        292, 268           281, 257
   ===============  =================  =================

   At tt every printed figure came out the same except ``tx_single_rise_ps`` (-21.12 to -21.13) and ``tx_single_fall_ps`` (2.83 to 2.82), and the ISI closure of the timing budget, found on a 1 ps grid, which went from 73 to 74 ps and took ``timing_sum_ps`` from 162.7 to 163.7 ps and ``timing_eye_ui`` from 0.6746 to 0.6726. The eye width and height, the training figures and the launch offset did not move. At ff only ``tx_dcd_ps`` (-81.46 to -81.52), ``tx_single_rise_ps`` (-15.11 to -15.03) and ``tx_single_fall_ps`` (4.81 to 4.75) moved.

   A signoff sim of the lane at tt on the same machine took 1,434 s of wall time against 2,587 s in the CI run. Its model run took 348 s from the first deck to the end of training (about 1,700 s in the CI run) and 719.1 CPU-s against 896.7, and the flip search, not the launch deck, ended last. The lane's own figures and solver iterations came out the same. Of the model's figures that the lane prints, ``tx_single_rise_ps`` and ``tx_single_fall_ps`` moved by 0.01 ps, ``edge_tx_rise_after_5_model_ps`` from 5.1 to 5.2 ps and ``model_width_error_pct`` from 28.48 to 28.47 %.

Where the rest goes
   At tt the launch deck takes 18,820 of the remaining 69,121 iterations, the flip search 13,421, the driver deck 11,342 and the data deck 10,511. At ff the four stepping operating points take 23,793 of 104,337. A bracket narrower than 120 ps or fewer than seven steps would move the path offset by up to 1 ps and was not tried.
