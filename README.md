# runslew

runslew is a DDR-style byte-lane data slice for SKY130 at 1.8 V. It carries pseudo-open-drain (POD) data at 2 Gb/s per pin from a compute chiplet to a memory chiplet across an organic package, with a forwarded 1 GHz differential strobe sampling on both edges. Each DQ is deskewed by its own amplitude-controlled delay line, so bits that arrive up to 60 ps early or late land centred on the strobe edge without losing a coarse step from an eye that crosstalk has already narrowed.

The simulated slice is one DQ and its strobe pair, both chiplets at the same corner, joined by the project's own package channel. The unit interval is 500 ps.

## Block diagram

```
 bench 2 GHz clock                                          VDDQ   VDDQ
        |                                                     |      |
   clkdiv_iq --I,Q 1 GHz--+                                  odt    odt
        |                 |                                   |      |
 8b@250M -> ser8 ------> drv6 -> esd_pad ==dq_bundle==> esd_pad -> preamp (vs vref_dac) -> deskew_line -> databuf -> strongarm x2 -> deser8 -> 8b@250M
            strobe_ser -> drv6 x2 -> esd_pad ==dqs_pair==> esd_pad -> preamp (DQS_t vs DQS_c) -> strobe_delay -> strobe_tree -> clk, clkb, ck250
```

The deskew line has four slew-limited differential fine stages whose swing is set by a 6-bit tail-current DAC through a replica, a restore stage to full-swing CMOS, and four coarse taps one buffer apart selected by a balanced 4:1 mux. A fixed tail current slews each stage's load and the DAC-set swing fixes how far it slews, so delay rises with code in near-uniform steps. The strobe passes an identical line tied at coarse 1, fine 63, and a clock tree that carries the samplers and deserialisers of all eight DQ of the byte.

## Results

All figures are from the schematic (no block is laid out yet) unless marked as the model. Each names the run that made it.

| figure | value | limit | run | source |
|---|---|---|---|---|
| PRBS7 bit errors, tt | 0 (run 1: 0 of 136, run 2: 0 of 136) | 0 | `bench/lane.tcl` under `signoff run`, tt | schematic |
| PRBS7 bits checked, smaller of the two runs, tt | 136 | at least 127 | same | schematic |
| data rate, tt | 2.000 Gb/s | at least 2.0 | same | schematic |
| receiver pad eye height, antiphase neighbours, tt | 759.1 mV | at least 450 | same | schematic |
| energy per bit, DQ slice and an eighth of the strobe path, tt | 15.85 pJ | under 30 (stretch) | same | schematic |
| lane at ss and ff | not yet run | | `make lane CORNER=ss` | |
| DQ insertion loss at 1 GHz | 4.00 dB | 4 dB | `model/channel.py` | model |
| far-end crosstalk from each neighbour | 6.0 % | about 6 % | `model/channel.py` | model |
| ladder against the model, pulse peak and delay | -0.41 %, +0.85 ps | | `model/check_ladder.py` | schematic against model |
| pull-up and pull-down leg at VDDQ/2, tt (code) | 240.7 Ohm (14), 240.9 Ohm (13) | 240 Ohm a leg | `bench/review/legs.tcl`, tt | schematic |
| largest trim step, every corner | 2.27 % | 2.5 % | `bench/review/legs.tcl`, tt, ss, ff | schematic |
| driver high and low at the far end, tt | 1.800 V, 0.720 V | | `bench/review/drv6.sp` | schematic |
| Vref at code 15, tt | 1.260 V | 0.70 VDDQ | `bench/review/vref_dac.sp` | schematic |
| preamp gain, bandwidth, output common mode, tt | 13.4 dB, 3.28 GHz, 1.322 V | 3 (9.5 dB), 1.4 GHz | `bench/review/preamp.sp` | schematic |
| deskew fine range, largest step, reversals, tt | 116.7 ps, 1.9 ps, 0 | | `bench/review/deskew_line.tcl tt` | schematic |
| coarse step, tt / ff / ss | 65.0 / 51.3 / 83.9 ps | 40 to 55 at ff, 110 or less at ss | `bench/review/deskew_line.tcl` | schematic |
| fine range over coarse step, tt / ff / ss | 1.80 / 2.35 / 1.32 | at least 1.2 | same | schematic |
| deskew range, tt / ff / ss | 311.6 / 274.5 / 362.5 ps | at least 150 | same | schematic |
| I-to-Q spacing with real loads, tt | 249.6 ps | 250 +- 5 ps | `bench/review/clkdiv_iq.sp` | schematic |
| narrowest strobe pulse across a phase change, tt | 479.6 ps | no runt | `bench/review/strobe_ser.sp` | schematic |
| data less strobe path at mid code, to the StrongARM decision, tt | -25.2 ps | +-15 ps budget | `bench/review/path_offset.sp` | schematic |
| StrongARM flip point after its clock, tt | 42.8 ps | | `bench/review/sampler.sp` | schematic |

The lane bench, the review decks and `doc/design_review.rst` give more figures. The rows of the specification that are not yet met or not yet built stand in `signoff/pending`, each with its reason.

The lane runs at tt under `signoff run` simulated 738 bit times in all, 372 of them in the two full runs, and compared 136 PRBS7 bits in each run. That proves no error rate, and ngspice's devices are silent in transient, so no bit error rate is claimed from it. The trim, Vref and deskew codes come from the bench's own search on transistor tables at the corner, because the training logic is not built yet. The eye of run 2 (antiphase neighbours, DQ 60 ps early) is in `doc/img/lane_eye_tt.png`, from `bench/lane.tcl` at tt on the schematic.

The channel's 21.5 Ohm of DC resistance, which 4 dB at 1 GHz implies for a package trace, raises the POD low at the receiver pad to 0.917 V at tt, so the bench's Vref search settles on code 20 rather than the nominal 15.

## Building and checking

The project needs these tools on the path: ngspice 45, xschem 3.4, tclsh 8.6 with tcllib, Python 3.11 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists every row, cell and fault of the specification not yet met or built, each with its reason.

| command | what it does |
|---|---|
| `make check` | the test command: netlists every schematic, runs the project's own tests, the channel check and the review decks, then `signoff run signoff/runslew.toml` whole |
| `make lane CORNER=tt` | the transistor lane at one corner, with its eye plot |
| `make review` | the short decks of the design review |
| `make channel` | the ladder against the scikit-rf model, and the loss plot |
| `make test` | the own tests of the measurement code |

`.ci/run` installs what CI needs and runs `make check`. On the 8-core machine, `make check` took 2856 s of wall time in a clean clone on 2026-12-20, almost all of it the lane at tt. The lane costs about 11 CPU-s a simulated bit with KLU and 3.9 GB a deck, far over the plan's 1 CPU-s, so CI runs it at tt only and its rows at ss and ff stand in `signoff/pending` (see `doc/failures.rst`).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic and symbol |
| `spice/` | hand-written levels above the leaf cells, and the package channel |
| `bench/` | the lane bench, its measurement library and the review decks |
| `model/` | the channel's RLGC model in NumPy and scikit-rf |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases (`tests/cases`) and the behavioural stand-ins used for bring-up (`tests/standins`) |
| `doc/` | design review table, training rules, design failures and plots |
