Model agreement
===============

The model's agreement rows allow at most 20 % between the model's closure of the receive pad eye and the lane's, on the bits of the lane's run 2 (antiphase neighbours, DQ 60 ps early). Width closure is the UI less the eye width, and height closure is the DC swing between the lane's receive pad levels less the eye height (``doc/model.rst``, "Agreement with the lane").

Every figure below is at tt, from one lane run at tt on the schematic at eec0ac5 (``make lane CORNER=tt`` in a clean copy of that commit), whose run 2 compared 136 bits with a pad eye of 761.8 mV and 447.6 ps (0.895 UI). Each model was rerun on that run's bits and waveforms with ``python3 model/eye.py compare``, without rerunning the transistor decks. The driver deck was rerun at the run's trained codes (pu 14, pd 13, ODT 14), and ``launch.txt`` is the run's own launch deck.

==========================================  ===========  ==========  ================  ===============
model                                       height (%)   width (%)   model closure     lane closure
==========================================  ===========  ==========  ================  ===============
linear ramp source, before these attempts   15.3         83.4        126.1 mV, 8.7 ps  148.9 mV, 52.4 ps
1: driver's own edges and launch DCD        26.8         26.7        154.0 mV, 38.4 ps 121.4 mV, 52.4 ps
2: as 1, on run 2's own line                6.6          26.7        158.8 mV, 38.4 ps 148.9 mV, 52.4 ps
3: as 2, with single-bit edges corrected    11.8         12.2        166.5 mV, 46.0 ps 148.9 mV, 52.4 ps
==========================================  ===========  ==========  ================  ===============

The first row is the model as it stood, a linear ramp with the mean of the driver's 10-90 rise and fall behind the pull-down impedance, measured by the closure figure. It already failed the width row.

Driver's own edges and launch DCD
   The source became the driver deck's transmit pad, one rising and one falling step into the SPICE DQ bundle and the ODT, superposed by transition, with the transmitter's duty-cycle distortion of -66.0 ps from the launch deck (the mean rising less the mean falling crossing of the launch deck, less the model's own on its word). The lane's height closure here used the levels deck's low of 0.917 V, which is taken on the nominal line. The width closure came to 38.4 ps against the lane's 52.4 ps. At the transmit pad the model's rising edges all came within 1.5 ps of each other whatever run came before, while the lane's rising edge after a single zero came 16.7 ps early against the mean edge and most of those after longer runs 6 to 11 ps late.

Run 2's own line
   Run 2's line is 60 ps shorter than the nominal one, so its DC low at the receive pad is 0.889 V and not 0.917 V. The lane now runs the levels deck on run 2's line for the comparison, and the model scales its transmit steps for the line's DC resistance between the driver and the termination. The height closure then came within 6.6 %, and the width was unchanged.

Single-bit edges corrected from the launch deck
   The launch deck's word 00010111 has a rise and a fall after a run of three and a rise and a fall after a single bit. The duty-cycle distortion is now taken from the edges after runs of three (-54.6 ps), and each direction's edges after a single bit are moved by the launch deck's single-bit lead over its run-of-three edge less the model's own, -19.0 ps for rises and +3.8 ps for falls. The fold of the statistical eye keeps the last two bits as its state for this. Both rows pass, at 11.8 and 12.2 %. The modelled byte eye at tt became 0.654 UI and 521.7 mV (0.742 UI and 546.4 mV before these attempts), and the ISI and crosstalk item of the timing budget 80 ps (47 ps before).

Falls after a single one still come 10 to 13 ps late in the model at both pads against the lane's, and rises after runs of two or three 4 to 7 ps early. These agree within the rows but are the model's largest edge class errors.

A lane run at tt of 5a90dd7 (``make lane CORNER=tt``, schematic), which runs the corrected model itself, printed 11.80 % on height and 12.21 % on width, with the same lane figures, the same trained codes and a byte eye of 0.654 UI and 521.7 mV. Its model took 987.5 CPU-s against 852.0 before these attempts: the driver deck with the channel takes 23 CPU-s a run against 3, and the byte eye 71 against 13.

Launch deck on the de Bruijn word
   The launch deck's word 00010111 missed PRBS7's mean launch offset by 6.6 ps at ss, so the deck now sends a de Bruijn word of order 5 twice (``doc/model.rst``), and the corrections of the third attempt are taken from that word's edges after the run of three and after single bits. In the clean-clone ``.ci/run`` of 719ef4e these came to -46.7, -21.1 and +2.8 ps at tt, against -54.6, -19.0 and +3.8 ps from the 8-bit word, and the model's width closure fell from 46.0 to 37.5 ps against the lane's 52.4 ps. The width row then missed at 28.5 % at tt and 23.0 % at ss, while the height row held at 10.5 and 10.3 %. The third attempt therefore rested on one rise and one fall of the 8-bit word, and its width agreement does not hold when the transmitter's timing is read on edges in PRBS7's proportions. The width row stands in ``signoff/pending`` with these figures.
