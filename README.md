# runslew

runslew is a DDR-style byte-lane data slice for SKY130 at 1.8 V. It carries pseudo-open-drain (POD) data at 2 Gb/s per pin from a compute chiplet to a memory chiplet across an organic package, with a forwarded 1 GHz differential strobe sampling on both edges. Each DQ is deskewed by its own amplitude-controlled delay line, which follows a change of its fine code well within the training's settle wait, so training on PRBS7 votes centres bits that arrive up to 60 ps early or late on the strobe edge without losing a coarse step from an eye that crosstalk has already narrowed.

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

The deskew line has five slew-limited differential fine stages whose swing is set by a 6-bit tail-current DAC through a replica, a level stage, a restore stage to full-swing CMOS, and four coarse taps one buffer apart selected by a balanced 4:1 mux. A fixed tail current slews each stage's load and the DAC-set swing fixes how far it slews, so delay rises with code in near-uniform steps. The DAC's unit current is meant to be VDDQ/2 across the same poly as the stage loads, so that the swing holds over corners, but the reference loop that sets it sits out of regulation at every corner and gives about 86 % of that current (`signoff/pending`, `tail_dac_reference`). The strobe passes an identical line tied at coarse 1, fine 27, and a clock tree that carries the samplers and deserialisers of all eight DQ of the byte.

Each receive pad reaches its preamp through a secondary ESD stage (esd_sec, about 200 Ohm of poly and two small diodes at the gate), the same on DQ, DQS_t and DQS_c, so its 4 to 6 ps delay cancels between data and strobe. An RC-triggered clamp with a hold stage ties VDDQ to VSS once a byte on each chiplet (`doc/esd.rst`). deser8 is a SPICE level over two latch cells, one set and one cleared by reset.

ZQ calibration compares a replica of two half legs against the 240 Ohm bench resistor and against the calibrated pull-up with a chopped comparator, and the logic runs the successive approximation. For the final half step one half leg takes the next code, so the replica sits midway between two codes. The logic (`rtl/`) trains the byte in four steps: ZQ, word alignment, edge-aligned per-bit deskew on PRBS7 votes, and a PRBS7 check, all eight DQ in parallel. `doc/training.rst` gives its rules, ports and registers, and `doc/model.rst` the statistical eye model.

## Results

The figures come from one clean-clone `.ci/run` of commit a105e14 on 2026-12-23, whose `signoff run` of `signoff/runslew.toml` ended SIGNOFF OPEN with every failing item in `signoff/pending`. In that run every bench simulated the extracted layout of the fine stage, the coarse buffer and the mux and the schematic of every other cell, the restore included ("line extracted" below). The files in `doc/results` (written by `bench/results.tcl`) hold every figure that the benches printed in that run, and `doc/results/cost.txt` the cost of each bench run. The drawn cells' own configurations are in the Layout section.

| figure | tt / ss / ff | limit | bench | source |
|---|---|---|---|---|
| PRBS7 bit errors, both runs | 0 / 0 / 0 | 0 | lane | schematic, line extracted |
| PRBS7 bits checked, smaller of the two runs | 136 / 136 / 136 | at least 127 | lane | schematic, line extracted |
| data rate at the receiver (Gb/s) | 2.0000 / 2.0000 / 2.0000 | at least 2.0 | lane | schematic, line extracted |
| receiver pad eye height, antiphase neighbours, DQ 60 ps early (bundle shortened by its skew) (mV) | 761.8 / 714.1 / 804.1 | at least 450 | lane | schematic, line extracted |
| receiver pad eye width (UI) | 0.895 / 0.854 / 0.846 |  | lane | schematic, line extracted |
| model's height closure error against the lane (%) | 10.52 / 10.40 / 10.28 | at most 20 | lane | model and schematic, line extracted |
| model's width closure error against the lane (%) | 28.47 / 23.14 / 12.13 | at most 20 (pending) | lane | model and schematic, line extracted |
| energy per bit, DQ slice and an eighth of the strobe path and both clamps (pJ) | 18.334 / 16.235 / 21.364 | under 30 at tt (stretch) | lane | schematic, line extracted |
| lane solver iterations a simulated bit, largest deck | 217.9 / 209.9 / 246.1 | at most 250 (own goal) | lane | schematic, line extracted |
| lane transistors / peak memory of a deck (MB) | 3212 / 163 | 3,200 / 1,000 (own goal, pending) | lane at tt, ss and ff | schematic, line extracted |
| lane CPU-s a simulated bit | 5.415 / 5.867 / 6.621 |  | lane | schematic, line extracted |
| modelled byte eye width at 1e-12 (UI) | 0.6780 / 0.6420 / 0.6580 | at least 0.35 | model | model, blocks schematic, line extracted |
| modelled byte eye height at 1e-12, pad-referred (mV) | 526.7 / 483.3 / 549.7 | at least 150 | model | model, blocks schematic, line extracted |
| byte training on the twin (us) | 12.576 / 12.576 / 12.576 | under 100 (stretch) | model | model and logic |
| transmit launch offset, DQ late against the strobe (ps) | 23.45 / 29.64 / 19.23 |  | model | schematic |
| transmit clock quadrature error, I to Q less 250 ps (ps) | -0.18 / -4.78 / 0.21 | -5 to 5 (own row, from the plan) | txclock | schematic |
| driver pull-up after ZQ (Ohm) | 40.112 / 40.042 / 39.937 | 36 to 44 | impedance | schematic |
| driver pull-down after ZQ (Ohm) | 40.141 / 40.244 / 39.856 | 36 to 44 | impedance | schematic |
| ODT after ZQ (Ohm) | 60.168 / 60.063 / 59.905 | 54 to 66 | impedance | schematic |
| pull-up / pull-down / ODT over 8 mismatch samples at tt (Ohm) | 39.4-40.2 / 39.4-40.2 / 59.2-60.4 | as above | impedance | schematic |
| deskew range (ps) | 308.24 / 377.65 / 250.96 | at least 150 | delay | schematic, line extracted |
| fine range over coarse step | 1.453 / 1.236 / 1.671 | at least 1.2 | delay | schematic, line extracted |
| largest fine step, every fine code of tap 0 and the other taps' ends (ps) | 2.32 / 2.77 / 1.90 | at most 4 | delay | schematic, line extracted |
| fine reversals, the same codes | 0 / 0 / 0 | 0 | delay | schematic, line extracted |
| fine reversals over every fine code of tap 0, 4 mismatch samples at tt | 0 (steps up to 2.55 ps) | 0 | delay | schematic, line extracted |
| data-dependent jitter over every edge of both directions, tap ends (ps pp) | 8.76 / 20.50 / 4.15 | under 30; 20 (own goal, pending at ss) | delay | schematic, line extracted |
| coarse step, largest (ps) | 69.64 / 89.65 / 54.06 | 40 to 55 at ff, 110 or less at ss | delay | schematic, line extracted |
| receiver offset at the operating Vref code, pad-referred, mean and 3 sigma over 16 samples (mV) | 0.67 and 12.55 | +-30 | offset | schematic, line extracted |
| deskew line's delay error 96 ns after a fine code step (the training's settle wait), largest of 27 to 63, 0 to 63, 63 to 0 and 31 to 32 (fine steps) | 0.038 / 0.043 / 0.016 | at most 1 (own row) | settle | schematic, line extracted |
| the same 48 ns after the step (fine steps) | 0.038 / 0.043 / 0.042 |  | settle | schematic, line extracted |
| deskew line's delay error at fine 63, 10 us after a 1 us VDDQ ramp from zero (fine steps) | 0.001 / 0.003 / 0.005 | at most 1 (own row) | settle | schematic, line extracted |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | logic | RTL |

The agreement rows compare closures on the bits of the lane's run 2: the UI less the pad eye width, and the DC swing between the lane's own receive pad levels less the pad eye height. A model without a channel, or one with twice the lane's closure, misses both rows by 100 % (`tests/test_model.py`). On the same 136 bits the model and the lane stand as follows.

| corner | pad eye height, antiphase neighbours, DQ 60 ps early, lane / model (mV) | pad eye width, lane / model (UI) | height closure, lane / model (mV) | width closure, lane / model (ps) |
|---|---|---|---|---|
| tt | 761.8 / 750.6 | 0.895 / 0.924 | 148.9 / 164.6 | 52.4 / 37.5 |
| ss | 714.1 / 705.1 | 0.854 / 0.888 | 147.4 / 162.8 | 72.8 / 56.0 |
| ff | 804.1 / 791.0 | 0.846 / 0.864 | 154.6 / 170.5 | 76.9 / 67.6 |

The overlay of the two receive pads over run 2's bits at tt is `doc/img/model_lane_pad_tt.png`, drawn by `model/pad_overlay.py` from the lane's run folder at tt in the clean-clone `.ci/run` of 9166d2a (extracted fine stage, coarse buffers and mux, the other cells from their schematics). The model loses too little of the UI at tt and ss because its transmitter timing comes from one rise and one fall of each run length in the launch deck, and the width row stands in `signoff/pending`.

The eye of run 2 at tt (antiphase neighbours, DQ 60 ps early) is `doc/img/lane_eye_tt.png`, drawn by `model/eye_plot.py` from the same run folder, with Vref and the measured opening. The lane writes run 2's eye figures, the Vref it sampled and the caption to `run2_eye.txt` in its run folder, so `python3 model/eye_plot.py --run DIR --out PNG` draws the eye again without simulating. That run's caption file named the source as schematic, because the lane did not yet read signoff's marks of extracted cells, and the line was corrected by hand before drawing. The lane simulates about 470 bit times a corner, of which 372 are in its two full runs, and compares 136 PRBS7 bits in each run. That proves no error rate, and ngspice's devices are silent in transient, so no bit error rate is claimed from it. The model's eye width and height are estimates at a bit error rate of 1e-12, assuming 3 ps rms jitter on data and on strobe, 2 mV rms noise and the specification's 30 mV 3-sigma offset either way (`doc/model.rst`).

Five planted faults are in the sign-off, each a patch applied to a copy of the project (`tests/faults`). In the clean-clone run of a105e14 each patched copy failed its check.

| fault | slip | check that catches it |
|---|---|---|
| zq_divider_long | the pull-up comparator's VDDQ/2 divider drawn off size | driver_pullup (46.3 to 47.5 Ohm at tt, ss and ff) |
| clkdiv_q_wire | clkdiv_iq's Q buffer wired to the master latch, so I and Q are in phase | tx_quadrature (-250.2 ps at each corner) |
| dac_bit_weight | tail DAC bit 4 drawn with 12 units instead of 16 | fine_monotonic (2 reversals at each corner) |
| zq_search_short | the ZQ search stops one bit early | logic_bench (5 failed checks) |
| coarse_buf_source_open | the source strap of coarse_buf's output NMOS left out of the layout script | LVS of coarse_buf (the source is not on VSS) |

The lane runs the model at its own corner and takes the pu, pd and ODT codes and each run's deskew code from the logic's training on the model's twin. The twin's skews include the transmitter's own launch offset of DQ against strobe, which the model measures in a launch deck on a de Bruijn word of order 5, led by its own last byte (23.45 ps at tt). The lane reads the same offset on one PRBS7 period of run 1 as 24.5, 26.6 and 20.3 ps at tt, ss and ff, so the two agree within 1.1 ps at tt and ff and differ by 3.0 ps at ss (`doc/failures.rst`, "Launch offset read on repeated words"). Vref is set from the lane's own pad levels at the trained trim codes, because the logic does not train Vref, and the strobe line keeps its tie code (coarse 1, fine 27). At tt training put run 1 at coarse 0, fine 46 and run 2 at coarse 2, fine 33.

The channel's 21.5 Ohm of DC resistance, which 4 dB at 1 GHz implies for a package trace, raises the POD low at the receiver pad to 0.917 V at tt (0.874 and 0.961 V at ss and ff), so the Vref code is 20 or 21 rather than the nominal 15. The lane's energy figure is simulated with that channel, so the termination's share already carries it. `vref_code` resets to 20 and the host writes it from the pad levels (`doc/training.rst`). The offset bench measures at the code that the receive pad levels give at its corner or sample, code 20 in 15 of the 16 samples at tt and 21 in one.

## Layout

The fine stage, restore, coarse buffer and 4:1 mux are drawn in Magic, one Tcl script a cell in `layout/`, with the kit's own device procedures and wires, taps and guard rings placed by coordinates. `make layout` writes the views into `build/layout`, and each cell has a configuration of its own in `signoff/` that checks DRC, LVS and one row from a short deck in `bench/cells`. The figures below are from the clean-clone `.ci/run` of 9166d2a (extracted, capacitance only), except the restore row, which comes from `signoff run signoff/restore.toml` on c9207f4, and the mux4 row, from `signoff run signoff/mux4.toml` on c18f48d. `doc/img/deskew_cells.png` shows the four cells.

| cell | size (um) | area (um2) | wiring (fF, all nets) | matching | own row, worst of tt, ss and ff |
|---|---|---|---|---|---|
| fine_stage | 8.0 x 30.6 | 244.8 | 27.3, of which 4.8 to 5.0 on each output | pair in ABBA fingers with end dummies, loads mirrored about the pair's axis; inputs on the left edge and outputs on the right at the next stage's gate height, so stages abut in a row | tuning 18.04 ps (at least 10), top-code delay 83.4 ps (at most 100) |
| restore | 60.5 x 36.7 | 2223.3 | 187.2 | the two amplifiers mirrored about the horizontal axis with matched ya and yb routes, each input's fingers in its own half so that no input crosses the axis | duty error 0.23, 2.30 and -1.08 ps at tt, ss and ff (within 5) |
| coarse_buf | 3.5 x 11.0 | 38.5 | 9.1 | input left, output right, so buffers chain by abutment | delay 67.2, 86.5 and 52.2 ps at tt, ss and ff, each in its own band |
| mux4 | 39.5 x 13.6 | 537.2 | 122.9, mostly rails, 6.1 on y | slices 1 and 3 mirrored, the transmission gates of each pair drawn as one two-finger device with y on the shared middle strip, each tap's stage held quiet while unselected, select tracks across the whole width | tap spread 0.83 ps (at most 2) |

The line on the schematic and with the drawn cells extracted stands as follows at each corner, schematic first. The schematic figures come from the CI's sweep outside signoff (`tclsh bench/delay.tcl -corner C -sweep tap0 -pattern ends`: every fine code of tap 0, the other taps at fine 0 and 63, the jitter pattern at the tap ends), the extracted figures from full sweeps over every code of every tap with the pattern at every code (`make delay CORNER=C EXTRACTED=build/extracted`, `doc/results/delay_full.txt`). Both ran on the circuits of a105e14 (the sweeps at commits 5b7a394 and 59c6464, which change documents only), with the fine stage, coarse buffer and mux extracted in the second and the restore simulated from its schematic in both.

| figure | tt | ss | ff |
|---|---|---|---|
| deskew range (ps) | 279.58 / 308.24 | 344.19 / 377.65 | 228.98 / 250.96 |
| coarse step, largest (ps) | 62.31 / 69.64 | 79.42 / 89.65 | 48.85 / 54.06 |
| fine range (coarse steps) | 1.509 / 1.453 | 1.352 / 1.236 | 1.710 / 1.671 |
| largest fine step (ps) | 1.94 / 2.33 | 2.36 / 2.77 | 1.65 / 1.90 |
| data-dependent jitter, both edge directions (ps pp) | 2.85 / 8.76 | 12.20 / 20.50 | 0.90 / 4.15 |
| wiring of each drawn cell, all nets (fF) | none / fine stage 27.3, coarse buffer 9.1, mux 122.9 | the same | the same |

The schematic carries 6 fF on each tap and 15 fF on the bias and swing lines in both views, for the wiring between cells. The extraction adds about 10 % to every delay and 8 ps of jitter at ss, most of it from the fine stages' outputs, and takes 0.12 coarse steps of fine range at ss. In the full sweeps no tap reverses a step, the taps' fine curves agree within 0.01 ps, and the worst jitter lies at codes that the CI's sweep runs (tap 0, fine 63 at tt and ss, tap 3, fine 63 at ff). Before the mux's transmission gates were paired on a short output, the extracted line gave 26.3 ps at ss, of which the mux took about 6 ps (`doc/attempts/delay_ddj.rst`, "Share of each drawn cell").

## What is open

`signoff/pending` lists every row, cell and fault not yet met or built, each with its reason. In short:

- The lane passes at tt, ss and ff on trained codes. The model's height closure agrees with the lane's within 10.6 % at every corner, but its width closure misses 20 % at tt and ss (28.5 and 23.1 %), so the width row is pending with its attempts (`doc/attempts/model_agreement.rst`).
- Every cell of the deskew line is drawn in Magic and passes DRC, LVS and its own row. Every bench simulates the extraction of the fine stage, the coarse buffer and the mux, and the restore's schematic. With the restore extracted too, the delay bench at ff found three reversals at tap 0, because the operating point at two fine codes fell back to ngspice's transient operating point and left the tail DAC's replica loop in a second state (`doc/attempts/delay_ddj.rst`, "Restore extracted in the line"). That run came before the replica loop's amplifier was mended and has not been repeated, so the restore stays on its schematic in the benches.
- With the mux's transmission gates paired on a short output, the line gives 20.5 ps of data-dependent jitter at ss at tap 0, fine 63 (clean-clone run of a105e14), inside the specification's 30 ps and 0.5 ps over the project's goal of 20 ps, with 1.236 coarse steps of fine range against 1.2. Four fine stages, which met every condition on the schematic with 4 fF wire estimates, gave 0.95 coarse steps once drawn, so the line keeps five (`doc/attempts/delay_ddj.rst`).
- The OpenROAD flow of the logic, the jitter-injection port and the datasheet are not built.
- The lane's cost goal of 250 solver iterations a simulated bit and 3,200 transistors is met at every corner for the iterations (246.1 at ff, clean-clone run of a105e14), and the extracted cells' dummies and the mux's hold devices bring the lane to 3,212 transistors.
- The model bench takes 0.76 and 0.53 of its former solver iterations at tt and ff (69,121 and 104,337), not the third aimed at, after the driver deck and the launch word were added, and the model's launch offset is 3.0 ps late at ss against a PRBS7 period.
- At ff the model's flip deck and the lane's path deck start from a 10 us transient operating point. Since the replica loop's amplifier was mended that point leaves the receive line settled, and the model's path offset at ff is 26.03 ps against 23.00 and 28.31 ps at tt and ss.
- Every block that failed at the crossed corners is mended (`doc/crossed.rst`). That file predates esd_sec, rail_clamp and the deser8 level, whose review decks ran at the same corners (`doc/esd.rst`, design review L14), and the delay bench's full sweep, which has not run there. The passive crossings run on the project's own headers, because `signoff sim --at res=high` kept the low resistor sections in its header.

## Building and checking

The project needs these tools on the path: ngspice 45, xschem 3.4, tclsh 8.6 with tcllib, Verilator 5, Icarus Verilog 13, Python 3.11 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make check` | the test command: netlists every schematic, draws the layouts and runs `signoff run` whole on every configuration in `signoff/` (the four drawn cells first, then `runslew.toml`), with the project's own tests, the channel check and the four review decks that guard what no sign-off bench covers beside it under nice |
| `make test` | the own tests of the measurement code, the twin's reader, the model and the header |
| `make lane CORNER=tt` | the transistor lane at one corner, with its eye plot |
| `make model CORNER=tt` | the block decks, the twin's tables, training on the twin and the model's byte eye |
| `tclsh bench/txclock.tcl --corner tt` | clkdiv_iq loaded by ser8 and strobe_ser: the I-to-Q spacing and the clock duty |
| `make delay CORNER=tt` | the deskew line at every code of every tap, four decks at once, and the 32-bit pattern at every fine code of tap 0 (CI sweeps tap 0 and the other taps' fine ends, and the pattern at the fine ends only); `tclsh bench/delay_full.tcl` writes the runs into `doc/results/delay_full.txt` |
| `make settle CORNER=tt` | the deskew line after fine code steps and after a VDDQ ramp from zero, on the schematic |
| `make impedance CORNER=tt` | ZQ calibration and the driver and ODT at the codes found |
| `make logic` | Verilator lint, the self-checking bench around the twin and the Icarus reset test |
| `make review`, `make review-corners` | the short decks of the design review, at tt and at ss and ff, into `doc/results/review.txt` |
| `make tie-code` | the strobe's tie code from the path deck and the line's delay at each corner |
| `make crossed` | each block's shortest bench at the crossed corners, into `doc/crossed.rst` |
| `make results` | the figures of the last `make signoff` into `doc/results` (`bench/results.tcl -stopped REASON` for a run without a verdict) |
| `make channel` | the ladder against the scikit-rf model, and the loss plot in `build/img`, of which `doc/img/channel_loss.png` is a copy |
| `make layout-picture` | the drawn cells of `build/layout` side by side in the kit's colours, with their names and a scale bar, into `doc/img/deskew_cells.png` |

`.ci/run` installs what CI needs and runs `make check` under `/usr/bin/time`, which prints its wall time and the CPU seconds of every process under it. The clean-clone run of a105e14 on 8 cores took 4,138 s of wall time for `make check` (69 minutes, within the 90 minutes allowed with the drawn cells in) and 28,953 CPU-s (28,700 user and 253 system). Its benches took 4,340,148 solver iterations against 3,939,035 in the clean-clone run of f022265 (of which the settle bench, new since, took 362,021), but 27,887 CPU-s against 11,788, so the machine ran about 2.1 times slower per iteration that day. The run of f022265 took 1,748 s of wall time and 12,337 CPU-s. The drawn cells' four configurations took under a minute each. The table gives each bench's runs in the run of a105e14 (`doc/results/cost.txt`).

| run | bench | runs | CPU-s printed | solver iterations | longest run (s wall) |
|---|---|---|---|---|---|
| rows | delay | 7 | 6,598 | 1,925,661 | 2,003 |
| rows | impedance | 11 | 910 | 140,333 | 653 |
| rows | lane | 3 | 10,459 | 329,132 | 1,975 |
| rows | logic | 1 | 32 | (RTL) | 43 |
| rows | model | 3 | 3,004 | 237,864 | 781 |
| rows | offset | 16 | 1,154 | 184,732 | 222 |
| rows | settle | 3 | 1,752 | 362,021 | 493 |
| rows | txclock | 3 | 55 | 12,068 | 63 |
| fault clkdiv_q_wire | txclock | 3 | 51 | 10,332 | 32 |
| fault dac_bit_weight | delay | 3 | 3,533 | 1,083,819 | 449 |
| fault zq_divider_long | impedance | 3 | 315 | 54,186 | 183 |
| fault zq_search_short | logic | 1 | 26 | (RTL) | 39 |
| all benches | | | 27,887 | 4,340,148 | |

The lane's iterations count its own decks only. The benches under nice wait for the lanes' decks, so their wall times run longer than their CPU seconds (the impedance runs at up to 653 s for about 80 CPU-s each).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic and symbol, drawn in xschem (the .sch files are the sources) |
| `spice/` | hand-written levels above the leaf cells, and the package channel |
| `layout/` | the Magic scripts of the drawn cells, and `picture.py`, which draws them with KLayout |
| `rtl/` | the byte's SystemVerilog |
| `tb/` | the analog twin, the Verilator bench, the Icarus reset test and the training runner |
| `bench/` | the benches of the sign-off, their measurement library, the review decks and the crossed-corner runner |
| `model/` | the channel's RLGC model and the statistical eye in NumPy and scikit-rf |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases (`tests/cases`), planted faults (`tests/faults`) and the behavioural stand-ins used for bring-up (`tests/standins`) |
| `doc/` | design review table, training and model reference, design failures, crossed corners, results and plots |
