Lane cost
=========

The lane's own goal is at most 250 solver iterations a simulated bit in every lane deck. Iterations are ngspice's "Total iterations" (operating point and transient) over the deck's bits. Before these attempts the short runs missed it at tt and ff: timing1 took 12,300 iterations over 48 bits at tt (256.2 a bit, of which 2,253 in its operating point) in the clean-clone run of 3df5d62, and timing2 13,744 at ff (286.3 a bit, 2,880 in its operating point by true gmin stepping) in the signoff sim of the lane at ff_n40C_1v89 of bb2f5c3. The full runs at ff took 253.6 and 249.9 a bit.

Every trial below ran a copy of those runs' decks by hand, one ngspice process each, in the bench's run folder set-up (same ``.spiceinit``, headers and library).

Cheaper operating point at -40 C
   The operating point deck of timing2 at ff (the deck's circuit with ``op`` in place of ``tran``) took 2,880 iterations: direct Newton iteration fails, dynamic gmin stepping fails, and true gmin stepping converges. ``gminsteps=10``, which goes straight to the older fixed-factor gmin stepping, failed and fell through to source stepping, which also failed. ``gminfactor`` of 2, 3 and 100 made true gmin stepping fail too. ``itl1=20`` left the count at 2,880. None of these was kept.

One operating point a channel, every node held
   Each channel's short run and full run were given the same sources at t=0 (the full run takes the short run's word and neighbour levels and changes to its own at 1 ns, while the transmitter is still in reset), and both started from ``.ic`` lines on every circuit node of one operating point deck. The transient's own operating point then took 9 iterations. timing2 at ff moved by up to 0.76 ps at the sampler clock, 0.58 ps at the receive DQ pad and 0.55 ps at the bench clock buffer from its first edge, and its transient took 11,074 iterations against 10,864. At the first time step the neighbour's transmit pad jumped from 0.640 to 0.575 V. The channel's inductor currents are not node voltages, and with both ends of each inductor held they started away from their solved values, so the line rang at t=0. This attempt was not kept.

One operating point a channel, channel nodes free
   As the previous attempt, with the 1,075 nodes inside the channel's two bundles (``xlane.xdq``, ``xlane.xdqs``) left out of the initial conditions, which leaves 1,866 held nodes. timing1 and timing2 at ff matched their reference runs to 0.0000 ps at every probe crossing (transmit and receive DQ pads, strobe pads, neighbour pad, both ck250, the sampler clock and q3), and their transient iterations were identical (10,828 and 10,864). At tt, timing1 matched to 0.0000 ps with 10,047 transient iterations, as before. The transient's own operating point took 8 to 9 iterations. This is the change kept in ``bench/lane.tcl``. Its figures are in doc/failures.rst, section Lane, "Operating point of the short runs".

With the secondary ESD stage
   The same change with esd_sec in front of every receive preamp and the rail clamp on the byte supply, in the clean-clone ``.ci/run`` of bc6cc89: the largest deck took 220.2 iterations a bit at tt and 209.9 at ss, and at ff the short runs took 245.1 and 245.0 and the full runs 252.7 and 253.7. The stage's 200 Ohm and the gate capacitance form a node of a few picoseconds at each receive preamp, which the time step follows on every pad edge, so the full runs at ff are over the goal again.
