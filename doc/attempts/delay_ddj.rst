Deskew line data-dependent jitter
=================================

The project's goal is at most 20 ps of data-dependent jitter over every edge of both directions of the 32-bit pattern, at every code and corner on the schematic, so that the layout's parasitics have 10 ps of the specification's 30 ps. The line meets it at tt (11.84 ps) and ff (3.55 ps) and misses it at ss, where tap 0 at fine 63 gives 28.64 ps. In the full sweep at ss the jitter rises steadily with the fine code at every tap, from 11.5 ps at fine 0 to 20.9 ps at fine 42 and 28.64 ps at fine 63 (``doc/results/delay_full.txt``). The fine range at ss is 1.869 coarse steps against the 1.2 required, so the spare range can be traded for a smaller top-code swing, whose first fine stage settles to 2 % in 508 ps against 229 ps at fine 0.

Every trial below changed ``xschem/tail_dac.sch`` in a copy of the project and ran ``bench/delay.tcl -corner ss -sweep tap0 -pattern ends -jobs 3`` there (schematic, every fine code of tap 0, both fine ends of the other taps, the pattern at the tap ends). No trial was kept in the product.

Smaller bit weights, same code-0 swing
   The DAC's reference diode (``Mdio``) and its base current source (``Mbase``) went from 40 to 53 units together. Each bit then carries 40/53 of its former current, and the base keeps its former current, so the code-0 swing is unchanged and the top-code swing falls to about 85 % of before. At ss the jitter fell from 28.64 to 22.70 ps (18.24 and 18.20 ps for rising and falling edges alone), still at tap 0, fine 63. The fine range fell to 1.317 coarse steps (107.9 ps against a coarse step of 81.98 ps), the largest fine step to 2.13 ps and no step reversed. The goal is still missed by 2.7 ps. 581.8 CPU-s.

Smaller bit weights, further
   As the previous trial with 58 units in ``Mdio`` and ``Mbase`` (each bit at 40/58 of its former current). At ss the jitter fell to 21.50 ps (17.10 and 17.00 ps for one direction), at tap 0, fine 63, but the fine range fell to 1.181 coarse steps (96.8 ps against 81.98 ps), below the 1.2 required, with a largest fine step of 1.88 ps and no reversal. 735.8 CPU-s.

   The two trials bracket what the spare fine range can buy at ss. At the 1.2 steps still allowed, the jitter would sit near 21.7 ps, so a smaller top-code swing alone does not meet the goal. The rest must come from the settling of the fine stages themselves at the top code, or from the part that every code shares (11.5 ps at fine 0 at ss), which neither trial changed.
