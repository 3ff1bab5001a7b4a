Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures are from the schematic at the typical corner unless stated.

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
