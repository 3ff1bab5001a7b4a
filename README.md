# runslew

runslew is a DDR-style byte-lane data slice for SKY130 at 1.8 V. It carries pseudo-open-drain (POD) data at 2 Gb/s per pin from a compute chiplet to a memory chiplet across an organic package, with a forwarded 1 GHz differential strobe sampling on both edges. Each DQ is deskewed by its own amplitude-controlled delay line, so bits that arrive up to 60 ps early or late land centred on the strobe edge without losing a coarse step from an eye that crosstalk has already narrowed.

The simulated slice is one DQ and its strobe pair, both chiplets at the same corner, joined by the project's own package channel. The unit interval is 500 ps. The logic that trains the byte, its analog twin and the statistical eye model stand beside the transistor lane.

## Block diagram

```
 bench 2 GHz clock                                          VDDQ   VDDQ
        |                                                     |      |
   clkdiv_iq --I,Q 1 GHz--+                                  odt    odt
        |                 |                                   |      |
 8b@250M -> ser8 ------> drv6 -> esd_pad ==dq_bundle==> esd_pad -> esd_sec -> preamp (vs vref_dac) -> deskew_line -> databuf -> strongarm x2 -> deser8 -> 8b@250M
            strobe_ser -> drv6 x2 -> esd_pad ==dqs_pair==> esd_pad -> esd_sec -> preamp (DQS_t vs DQS_c) -> strobe_delay -> strobe_tree -> clk, clkb, ck250
      rail_clamp (transmit VDDQ to VSS, one a byte)      rail_clamp (receive VDDQ to VSS, one a byte)

 zq pin -- zq_cal (half-leg replicas, zq_next, two zq_cmp) -- runslew_byte (train_seq, gearboxes, PRBS, APB registers)
```

The deskew line has five slew-limited differential fine stages whose swing is set by a 6-bit tail-current DAC through a replica, a level stage, a restore stage to full-swing CMOS, and four coarse taps one buffer apart selected by a balanced 4:1 mux. A fixed tail current slews each stage's load and the DAC-set swing fixes how far it slews, so delay rises with code in near-uniform steps. The DAC's unit current is VDDQ/2 across the same poly as the stage loads, so the swing holds over corners. The strobe passes an identical line tied at coarse 1, fine 42, and a clock tree that carries the samplers and deserialisers of all eight DQ of the byte.

Each receive pad reaches its preamp through a secondary ESD stage (esd_sec, about 200 Ohm of poly and two small diodes at the gate), the same on DQ, DQS_t and DQS_c, so its 4 to 6 ps delay cancels between data and strobe. An RC-triggered clamp with a hold stage ties VDDQ to VSS once a byte on each chiplet (`doc/esd.rst`). deser8 is a SPICE level over two latch cells, one set and one cleared by reset.

ZQ calibration compares a replica of two half legs against the 240 Ohm bench resistor and against the calibrated pull-up with a chopped comparator, and the logic runs the successive approximation. For the final half step one half leg takes the next code, so the replica sits midway between two codes. The logic (`rtl/`) trains the byte in four steps: ZQ, word alignment, edge-aligned per-bit deskew on PRBS7 votes, and a PRBS7 check, all eight DQ in parallel. `doc/training.rst` gives its rules, ports and registers, and `doc/model.rst` the statistical eye model.

## Results

All figures are from the schematic (no block is laid out yet) unless marked as the model. They come from one clean-clone `.ci/run` of commit bc6cc89 on 2026-12-21, whose `signoff run` ended SIGNOFF OPEN with every failing item in `signoff/pending` and all four faults caught. Its `make check` then failed on the sampler review deck, which still included the flat deser8 (`doc/failures.rst`, "Review decks still read the flat deser8"). The next commit mends that deck and the path offset deck and changes no circuit or sign-off bench, and `make test channel review` on a clean clone of it passed (1,663 s). The files in `doc/results` (written by `bench/results.tcl`) hold every figure that the benches printed in that run.

| figure | tt / ss / ff | limit | bench | source |
|---|---|---|---|---|
| PRBS7 bit errors, both runs | 0 / 0 / 0 | 0 | lane | schematic |
| PRBS7 bits checked, smaller of the two runs | 136 / 136 / 136 | at least 127 | lane | schematic |
| data rate at the receiver (Gb/s) | 2.0000 / 2.0000 / 2.0000 | at least 2.0 | lane | schematic |
| receiver pad eye height, antiphase neighbours (mV) | 761.8 / 714.0 / 804.1 | at least 450 | lane | schematic |
| receiver pad eye width (UI) | 0.895 / 0.855 / 0.846 |  | lane | schematic |
| model's pad eye height error against the lane (%) | 3.74 / 4.34 / 3.61 | at most 20 | lane | model and schematic |
| model's pad eye width error against the lane (%) | 9.93 / 14.65 / 16.28 | at most 20 | lane | model and schematic |
| energy per bit, DQ slice and an eighth of the strobe path, tt (pJ) | 17.454 | under 30 (stretch) | lane | schematic |
| lane solver iterations a simulated bit, largest deck | 220.2 / 209.9 / 253.7 | at most 250 (own goal) | lane | schematic |
| lane transistors / peak memory of a deck (MB) | 2961 / 155 | 3,200 / 1,000 | lane at tt, ss and ff | schematic |
| lane CPU-s a simulated bit | 5.358 / 5.213 / 6.260 |  | lane | schematic |
| modelled byte eye width at 1e-12 (UI) | 0.7420 / 0.7140 / 0.7620 | at least 0.35 | model | model |
| modelled byte eye height at 1e-12, pad-referred (mV) | 546.4 / 504.9 / 580.9 | at least 150 | model | model |
| byte training on the twin (us) | 12.576 / 12.576 / 12.808 | under 100 (stretch) | model | model and logic |
| driver pull-up after ZQ (Ohm) | 40.112 / 40.042 / 39.937 | 36 to 44 | impedance | schematic |
| driver pull-down after ZQ (Ohm) | 40.141 / 40.244 / 39.856 | 36 to 44 | impedance | schematic |
| ODT after ZQ (Ohm) | 60.168 / 60.063 / 59.905 | 54 to 66 | impedance | schematic |
| pull-up / pull-down / ODT over 8 mismatch samples at tt (Ohm) | 39.4-40.2 / 39.4-40.2 / 59.2-60.4 | as above | impedance | schematic |
| deskew range (ps) | 326.89 / 398.12 / 271.00 | at least 150 (extracted) | delay | schematic |
| fine range over coarse step | 2.093 / 1.869 / 2.380 | at least 1.2 (extracted) | delay | schematic |
| largest fine step, every code of every tap (ps) | 2.62 / 3.13 / 2.25 | at most 4 (extracted) | delay | schematic |
| fine reversals, every code of every tap | 0 / 0 / 0 | 0 (extracted) | delay | schematic |
| data-dependent jitter at the tap ends (ps pp) | 10.06 / 24.40 / 2.82 | under 30 (extracted, every code) | delay | schematic |
| coarse step, largest (ps) | 64.40 / 81.97 / 50.54 | 40 to 55 at ff, 110 or less at ss | delay | schematic |
| receiver offset, pad-referred, mean and 3 sigma over 16 samples (mV) | -0.15 and 13.35 | +-30 | offset | schematic |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | logic | RTL |

The eye of run 2 at tt (antiphase neighbours, DQ 60 ps early) is `doc/img/lane_eye_tt.png`, from the lane at tt in the same clean-clone run. The lane simulates about 470 bit times a corner, of which 372 are in its two full runs, and compares 136 PRBS7 bits in each run. That proves no error rate, and ngspice's devices are silent in transient, so no bit error rate is claimed from it. The model's eye width and height are estimates at a bit error rate of 1e-12, assuming 3 ps rms jitter on data and on strobe, 2 mV rms noise and the specification's 30 mV 3-sigma offset either way (`doc/model.rst`).

Four planted faults are in the sign-off, each a patch applied to a copy of the project (`tests/faults`). In the same run each patched copy failed its row.

| fault | slip | row that catches it |
|---|---|---|
| zq_divider_long | the pull-up comparator's VDDQ/2 divider drawn off size | driver_pullup (47.5, 47.1 and 46.3 Ohm at tt, ss and ff) |
| clkdiv_q_wire | clkdiv_iq's Q buffer wired to the master latch, so I and Q are in phase | model_eye_width (0.474, 0.350 and 0.226 UI at tt, ss and ff) |
| dac_bit_weight | tail DAC bit 4 drawn with 12 units instead of 16 | fine_monotonic (8 reversals at each corner, fine 15 to 16 and 47 to 48 of every tap) |
| zq_search_short | the ZQ search stops one bit early | logic_bench (5 failed checks) |

The lane runs the model at its own corner and takes the pu, pd and ODT codes and each run's deskew code from the logic's training on the model's twin. The twin's skews include the transmitter's own launch offset of DQ against strobe, which the model measures in a launch deck (28.2 ps at tt). Vref is set from the lane's own pad levels at the trained trim codes, because the logic does not train Vref, and the strobe line keeps its tie code (coarse 1, fine 42). At tt training put run 1 at coarse 0, fine 48 and run 2 at coarse 2, fine 44.

The channel's 21.5 Ohm of DC resistance, which 4 dB at 1 GHz implies for a package trace, raises the POD low at the receiver pad to 0.917 V at tt, so the Vref code is 20 rather than the nominal 15.

## What is open

`signoff/pending` lists every row, cell and fault not yet met or built, each with its reason. In short:

- The lane passes at tt, ss and ff on trained codes, and the model agrees with it within 20 % at every corner. The widest error is the pad eye width at ff (16.3 %), where the model opens 0.984 UI against the transistors' 0.846.
- The delay rows are judged on the extracted line, which is not drawn. On the schematic every delay row is met at every corner, the largest fine step and the reversals over every code of every tap. The four mismatch samples sweep only the tap ends in CI (every code costs about 35 CPU-minutes a sample), so the monotonic row over the samples prints no figure.
- The OpenROAD flow of the logic is not built.
- The lane's cost goal of 250 solver iterations a simulated bit is met at tt and ss and missed at ff (252.7 and 253.7 in the full runs), since the secondary ESD stage adds a fast node at every receive preamp.
- Every block that failed at the crossed corners is mended (`doc/crossed.rst`). That file predates esd_sec, rail_clamp and the deser8 level, whose review decks ran at the same corners (`doc/esd.rst`, design review L14), and the delay bench's full sweep, which has not run there. The passive crossings run on the project's own headers, because `signoff sim --at res=high` kept the low resistor sections in its header.

## Building and checking

The project needs these tools on the path: ngspice 45, xschem 3.4, tclsh 8.6 with tcllib, Verilator 5, Icarus Verilog 13, Python 3.11 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make check` | the test command: netlists every schematic, runs the project's own tests, the channel check and the review decks, then `signoff run signoff/runslew.toml` whole |
| `make test` | the own tests of the measurement code, the twin's reader, the model and the header |
| `make lane CORNER=tt` | the transistor lane at one corner, with its eye plot |
| `make model CORNER=tt` | the block decks, the twin's tables, training on the twin and the model's byte eye |
| `make delay CORNER=tt` | the deskew line at every code of every tap, four decks at once, and the 32-bit pattern at every fine code of tap 0 (CI runs the pattern at the fine ends only) |
| `make impedance CORNER=tt` | ZQ calibration and the driver and ODT at the codes found |
| `make logic` | Verilator lint, the self-checking bench around the twin and the Icarus reset test |
| `make review`, `make review-corners` | the short decks of the design review, at tt and at ss and ff |
| `make tie-code` | the strobe's tie code from the path deck and the line's delay at each corner |
| `make crossed` | each block's shortest bench at the crossed corners, into `doc/crossed.rst` |
| `make results` | the figures of the last `make signoff` into `doc/results` (`bench/results.tcl -stopped REASON` for a run without a verdict) |
| `make channel` | the ladder against the scikit-rf model, and the loss plot |

`.ci/run` installs what CI needs and runs `make check`. The clean-clone run of bc6cc89 on 8 cores took 7,068 s (118 minutes), against the 30 minutes aimed at. Its `signoff run` took 4,240 s for the rows and 2,815 s for the faults. The long poles are the lane at each corner (the model at its corner, then about 2,500 CPU-s of decks), the delay bench's full sweep at each corner (49 to 61 CPU-minutes in that run, four decks at once), and the faults that rerun the model and the delay bench at three corners. `doc/failures.rst` says why the sign-off takes this long.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic and symbol; the deskew cells are drawn by `xschem/draw.tcl` from `xschem/src` |
| `spice/` | hand-written levels above the leaf cells, and the package channel |
| `rtl/` | the byte's SystemVerilog |
| `tb/` | the analog twin, the Verilator bench, the Icarus reset test and the training runner |
| `bench/` | the benches of the sign-off, their measurement library, the review decks and the crossed-corner runner |
| `model/` | the channel's RLGC model and the statistical eye in NumPy and scikit-rf |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases (`tests/cases`), planted faults (`tests/faults`) and the behavioural stand-ins used for bring-up (`tests/standins`) |
| `doc/` | design review table, training and model reference, design failures, crossed corners, results and plots |
