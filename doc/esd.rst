ESD protection
==============

Every pad of the lane, on either chiplet, sits behind the pad cell (esd_pad), which carries the kit's 35 um2 ESD diodes to VDDQ and VSS and a 0.5 Ohm metal strap to its core node. On the transmit chiplet the driver (drv6) is connected at the core node, and each of its pull-up and pull-down legs reaches it through kit poly in series, so no gate sees the pad. On the receive chiplet the ODT is connected at the core node, and a secondary stage (esd_sec) lies between that node and the preamp gate, so the lvt input devices see the pad only through about 200 Ohm of poly and two small diodes to the rails. DQ, DQS_t and DQS_c use the same stage, which keeps the data and strobe paths matched.

Each chiplet has one rail clamp (rail_clamp) per byte from its VDDQ to VSS. A positive zap from any DQ, DQS_t or DQS_c pad to VSS forward-biases the pad's upper diode into VDDQ, and the clamp's bigFET takes the current on to VSS. After a short peak on the first edge the clamp holds that rail, and with it the thin-oxide gates of ser8, drv_pre and clkdiv_iq on the transmit side or of the receive path, near 1.5 V through the event (Results below). A negative zap takes the pad's lower diode directly.

Placement
---------

The lane splits each chiplet's VDDQ into separate sources so that the energy figure can count them apart. Each clamp sits on the strobe's supply of its chiplet, which stands for the byte.

==========  =============  ==============  ===========================
chiplet     instance       lane supply     share in the energy per bit
==========  =============  ==============  ===========================
transmit    ``xclamp_tx``  ``vddq_txdqs``  one eighth
receive     ``xclamp``     ``vddq_rxdqs``  one eighth
==========  =============  ==============  ===========================

One clamp serves the eight DQ of a byte and its strobe, so each DQ carries an eighth of its leakage, which is the share that the energy measure already gives the strobe supplies. At the clamp's worst leakage (5.6 uA at ff_hot_low, 1.71 V) the two clamps add 1.2 fJ to a bit at 2 Gb/s, and at tt 0.003 fJ, against the lane's 17.5 pJ at tt. The lane has 2,968 transistors with both clamps against a limit of 3,200. The figure is the lane bench's own transistor count on a lane deck written with the bench's own procedures at tt, which ngspice parsed and solved for its operating point (schematic). Both bigFET gates sit at 0.3 uV there.

Secondary stage
---------------

=======  ============================================  ===============================
device   size                                          role
=======  ============================================  ===============================
R1       ``res_high_po``, W 5.73 L 2.3, about 200 Ohm  limits the gate diodes' current
D1       ``diode_pw2nd_05v5_esd``, 2.5 um2, 11 um      gate to VSS
D2       ``diode_pd2nw_05v5_esd``, 2.5 um2, 11 um      gate to VDDQ
=======  ============================================  ===============================

The ESD variants of the kit's diodes are used because the plain models stalled the transient (Design failures, "Plain diodes stall the secondary stage").

Rail clamp
----------

The clamp is an RC-triggered NMOS. The trigger node is 50 kOhm of ``res_xhigh_po`` to VDDQ and 2 pF of MIM to VSS, about 100 ns. A fast rise of VDDQ holds the trigger low, and a strong PMOS (16/0.15 um) charges the hold node (stage1, with 0.2 pF of MIM) within a nanosecond. Two inverters (8/4 and 96/24 um) then drive the gate of the 3840/0.18 um bigFET high. Once the trigger has recovered, only a weak NMOS (0.42/10 um) discharges the hold node, so the bigFET stays on through the event's decay. A supply ramp of 1 us leaves the trigger within 0.2 V of VDDQ, so the hold node stays low and the bigFET stays off.

Results
-------

The figures below come from ``bench/review/esd_sec.sp`` and ``bench/review/rail_clamp.sp`` on the schematic, at tt, ss and ff (``make review review-corners``) and at the crossed corners (``bench/crossed.tcl -only "esd_sec rail_clamp"``). Delays are from the core node to the preamp gate at the Vref crossing (DQ) or the zero crossing of the pair (DQS), averaged over four rising and four falling edges from a 24 Ohm source. The added capacitance is the difference at 1 GHz between a preamp input with and without the stage, at 0.4, 0.7 and 1.0 VDDQ.

.. list-table:: esd_sec
   :header-rows: 1

   * - corner
     - DQ delay (ps)
     - DQS delay (ps)
     - DQ less DQS (ps)
     - added capacitance (fF)
   * - tt
     - 4.78
     - 5.45
     - -0.67
     - 9.5 to 9.9
   * - ss
     - 5.98
     - 6.64
     - -0.66
     - 11.0 to 11.5
   * - ff
     - 3.83
     - 4.46
     - -0.63
     - 8.0 to 8.3
   * - ss_cold
     - 5.46
     - 6.13
     - -0.67
     - 10.5 to 10.9
   * - ff_hot_low
     - 4.07
     - 4.73
     - -0.66
     - 8.5 to 9.0
   * - ss_rc_low
     - 4.46
     - 5.04
     - -0.58
     - 10.1 to 10.6
   * - ff_rc_high
     - 5.03
     - 5.76
     - -0.72
     - 8.9 to 9.2

The strobe input is slower by about 0.7 ps because its preamp's second gate swings in antiphase. The stage adds 8 to 11.5 fF to each receive pad on top of the 200 fF of pad and ESD capacitance that the channel and esd_pad give. The channel's pad metal was left unchanged, so the lane's receive ends carry about 210 fF while the model keeps 200 fF.

The clamp's deck drives one clamp on a bare rail. Either chiplet's loads on VDDQ only add capacitance, which lowers the first-edge peak, and a pad zap reaches VDDQ through the same upper diode on both chiplets, so the one deck covers both placements. It measures the leakage at the corner's supply, the largest clamp current during a ramp of VDDQ from 0 to its corner value in 1 us through 1 Ohm, and an HBM-like event of 2 kV through 1.5 kOhm (10 ns rise, 150 ns decay) into an unpowered VDDQ.

.. list-table:: rail_clamp
   :header-rows: 1

   * - corner
     - leakage (nA)
     - ramp peak (mA)
     - VDDQ at 50 ns (V)
     - VDDQ peak (V)
     - VDDQ at 300 ns (V)
   * - tt
     - 11.4
     - 0.014
     - 1.47
     - 3.73
     - 0.95
   * - ss
     - 126.6
     - 0.011
     - 1.56
     - 3.75
     - 0.96
   * - ff
     - 3.0
     - 0.017
     - 1.37
     - 3.61
     - 0.73
   * - ss_cold
     - 0.016
     - 0.018
     - 1.45
     - 3.86
     - 0.97
   * - ff_hot_low
     - 5576
     - 0.013
     - 1.50
     - 3.57
     - 0.93
   * - ss_rc_low
     - 126.6
     - 0.010
     - 1.56
     - 3.54
     - 0.96
   * - ff_rc_high
     - 3.0
     - 0.018
     - 1.37
     - 3.88
     - 0.92

The event's peak current is 1.32 A at every corner. The clamp holds VDDQ between 1.37 and 1.56 V at 50 ns, and at or below 0.97 V by 300 ns. The peak of 3.5 to 3.9 V comes on the first edge, before the clamp has fired. The largest leakage is 5.6 uA at ff_hot_low.
