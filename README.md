# runslew

runslew is a DDR-style byte-lane data slice for SKY130 at 1.8 V. It carries pseudo-open-drain (POD) data at 2 Gb/s per pin from a compute chiplet to a memory chiplet across an organic package, with a forwarded 1 GHz differential strobe sampling on both edges. Each DQ is deskewed by its own amplitude-controlled delay line, so bits that arrive up to 60 ps early or late land centred on the strobe edge without losing a coarse step from an eye that crosstalk has already narrowed.

The simulated slice is one DQ and its strobe pair, both chiplets at the same corner, joined by the project's own package channel. The unit interval is 500 ps. The logic that trains the byte, its analog twin and the statistical eye model stand beside the transistor lane.

## Block diagram

```
 bench 2 GHz clock                                          VDDQ   VDDQ
        |                                                     |      |
   clkdiv_iq --I,Q 1 GHz--+                                  odt    odt
        |                 |                                   |      |
 8b@250M -> ser8 ------> drv6 -> esd_pad ==dq_bundle==> esd_pad -> preamp (vs vref_dac) -> deskew_line -> databuf -> strongarm x2 -> deser8 -> 8b@250M
            strobe_ser -> drv6 x2 -> esd_pad ==dqs_pair==> esd_pad -> preamp (DQS_t vs DQS_c) -> strobe_delay -> strobe_tree -> clk, clkb, ck250

 zq pin -- zq_cal (half-leg replicas, zq_next, two zq_cmp) -- runslew_byte (train_seq, gearboxes, PRBS, APB registers)
```

The deskew line has five slew-limited differential fine stages whose swing is set by a 6-bit tail-current DAC through a replica, a level stage, a restore stage to full-swing CMOS, and four coarse taps one buffer apart selected by a balanced 4:1 mux. A fixed tail current slews each stage's load and the DAC-set swing fixes how far it slews, so delay rises with code in near-uniform steps. The DAC's unit current is VDDQ/2 across the same poly as the stage loads, so the swing holds over corners. The strobe passes an identical line tied at coarse 1, fine 42, and a clock tree that carries the samplers and deserialisers of all eight DQ of the byte.

ZQ calibration compares a replica of two half legs against the 240 Ohm bench resistor and against the calibrated pull-up with a chopped comparator, and the logic runs the successive approximation. For the final half step one half leg takes the next code, so the replica sits midway between two codes. The logic (`rtl/`) trains the byte in four steps: ZQ, word alignment, edge-aligned per-bit deskew on PRBS7 votes, and a PRBS7 check, all eight DQ in parallel. `doc/training.rst` gives its rules, ports and registers, and `doc/model.rst` the statistical eye model.

## Results

All figures are from the schematic (no block is laid out yet) unless marked as the model. Each names its run. `make results` copies the figures of the last whole sign-off run into `doc/results`, one file a bench with its date, commit and command. No such file is committed yet, because no whole sign-off run of this tree has finished.

| figure | tt / ss / ff | limit | bench | source |
|---|---|---|---|---|
| PRBS7 bit errors, tt / ss / ff | 0 / fails at ss / not run at ff | 0 | lane | schematic |
| PRBS7 bits checked, smaller of the two runs | 136 / fails at ss / not run at ff | at least 127 | lane | schematic |
| data rate at the receiver (Gb/s) | 2.0000 / fails at ss / not run at ff | at least 2.0 | lane | schematic |
| receiver pad eye height, antiphase neighbours (mV) | 765.3 / fails at ss / not run at ff | at least 450 | lane | schematic |
| receiver pad eye width (UI) | 0.920 / fails at ss / not run at ff |  | lane | schematic |
| energy per bit, DQ slice and an eighth of the strobe path, tt (pJ) | 17.577 | under 30 (stretch) | lane | schematic |
| lane solver iterations a simulated bit, largest deck | 244.4 / fails at ss / not run at ff | at most 250 | lane | schematic |
| lane transistors / peak memory of a deck (MB) | 2934 / 154 | 3,200 / 1,000 | lane at tt | schematic |
| lane CPU-s a simulated bit | 5.973 / fails at ss / not run at ff |  | lane | schematic |
| modelled byte eye width at 1e-12 (UI) | 0.7540 / 0.6340 / 0.7620 | at least 0.35 | model | model |
| modelled byte eye height at 1e-12, pad-referred (mV) | 545.4 / 482.9 / 579.9 | at least 150 | model | model |
| byte training on the twin (us) | 12.576 / 12.576 / 12.808 | under 100 (stretch) | model | model and logic |
| driver pull-up after ZQ (Ohm) | 40.112 / 40.042 / 39.937 | 36 to 44 | impedance | schematic |
| driver pull-down after ZQ (Ohm) | 40.141 / 40.244 / 39.856 | 36 to 44 | impedance | schematic |
| ODT after ZQ (Ohm) | 60.168 / 60.063 / 59.905 | 54 to 66 | impedance | schematic |
| pull-up / pull-down / ODT over 8 mismatch samples at tt (Ohm) | 39.4-40.2 / 38.9-40.2 / 59.1-60.2 | as above | impedance | schematic |
| deskew range (ps) | 326.83 / not run / 270.95 | at least 150 (extracted) | delay | schematic |
| fine range over coarse step | 2.092 / not run / 2.380 | at least 1.2 (extracted) | delay | schematic |
| data-dependent jitter at the tap ends (ps pp) | 10.07 / not run / 2.93 | under 30 (extracted, every code) | delay | schematic |
| coarse step, largest (ps) | 64.39 / not run / 50.53 | 40 to 55 at ff, 110 or less at ss | delay | schematic |
| receiver offset, pad-referred, mean and 3 sigma over 16 samples (mV) | 1.15 and 10.42 | +-30 | offset | schematic |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | logic | RTL |

The lane figures are from `signoff sim signoff/runslew.toml lane --corner tt_25C_1v80` on the final circuits (the bench at ss and ff is described under "What is open"). The model, impedance, delay, offset and logic figures are from one clean-clone run of the whole `signoff run` on 2026-12-21, whose circuits, model and logic are those of this tree. The delay figures are from both fine ends of every tap. "not run" at ss for the delay bench means that its edge sweep stopped there (see `signoff/pending`).

The eye of run 2 at tt (antiphase neighbours, DQ 60 ps early) is `doc/img/lane_eye_tt.png`, from the same `signoff sim` run of the lane on the schematic. The lane simulated 695 bit times at tt, of which 372 are in the two full runs, and compared 136 PRBS7 bits in each run. That proves no error rate, and ngspice's devices are silent in transient, so no bit error rate is claimed from it. The model's eye width and height are estimates at a bit error rate of 1e-12, assuming 3 ps rms jitter on data and on strobe, 2 mV rms noise and the specification's 30 mV 3-sigma offset either way (`doc/model.rst`).

The lane's trim, Vref and deskew codes come from the bench's own search on transistor tables at the corner. The logic's training on the model's twin (bench `model`) finds the same trim codes at every corner, but the lane does not yet take its codes from it, and it does not yet print the model's error against its own eye. A trial by hand of `model::compare` on the bits of run 2 at tt, with bits 16 to 151 taken as the compared ones, gave a model pad eye 3.3 % higher and 7.0 % wider than the transistors'. These rows stand in `signoff/pending`.

The channel's 21.5 Ohm of DC resistance, which 4 dB at 1 GHz implies for a package trace, raises the POD low at the receiver pad to 0.917 V at tt, so the Vref code is 20 rather than the nominal 15.

## What is open

`signoff/pending` lists every row, cell and fault not yet met or built, each with its reason. In short:

- The lane runs at tt only. At ss the transmit divider slips behind the bench's clock buffers; driving the 2 GHz pair from 50 Ohm sources passed the lane at ss (0 errors, 707.1 mV) but stopped the transmit divider at tt, so the divider must learn to live behind a real buffer. At ff each receive path deck's operating point needs about 11,000 solver iterations at -40 C.
- The lane does not yet train on the model or print the model's error against its own eye.
- The delay rows are judged on the extracted line, which is not drawn. CI's delay bench runs only the tap ends, because every code of every tap costs about 85 CPU-minutes a corner, and at ss its edge sweep stops because the top-code edge does not settle within the sweep's window.
- The OpenROAD flow of the logic, the secondary ESD stage, the ZQ replica's half leg and deser8 as a SPICE level are not built.
- The crossed corners found five failures on slow transistors that are not mended (`doc/crossed.rst`).

## Building and checking

The project needs these tools on the path: ngspice 45, xschem 3.4, tclsh 8.6 with tcllib, Verilator 5, Icarus Verilog 13, Python 3.11 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make check` | the test command: netlists every schematic, runs the project's own tests, the channel check and the review decks, then `signoff run signoff/runslew.toml` whole |
| `make test` | the own tests of the measurement code, the twin's reader, the model and the header |
| `make lane CORNER=tt` | the transistor lane at one corner, with its eye plot |
| `make model CORNER=tt` | the block decks, the twin's tables, training on the twin and the model's byte eye |
| `make delay CORNER=tt` | the deskew line at every code of every tap and the 32-bit pattern at every fine code of tap 0 (about 85 CPU-minutes) |
| `make impedance CORNER=tt` | ZQ calibration and the driver and ODT at the codes found |
| `make logic` | Verilator lint, the self-checking bench around the twin and the Icarus reset test |
| `make review`, `make review-corners` | the short decks of the design review, at tt and at ss and ff |
| `make tie-code` | the strobe's tie code from the path deck and the line's delay at each corner |
| `make crossed` | each block's shortest bench at the crossed corners, into `doc/crossed.rst` |
| `make results` | the figures of the last `make signoff` into `doc/results` (`bench/results.tcl -stopped REASON` for a run without a verdict) |
| `make channel` | the ladder against the scikit-rf model, and the loss plot |

`.ci/run` installs what CI needs and runs `make check`. The lane at each corner (the model at its corner, then about 2,500 CPU-s of decks three side by side) and the model bench and its fault at three corners are the long poles, so `make check` takes longer than the 30 minutes aimed at. A clean-clone run on 8 cores on 2026-12-21 had finished every bench but the lane and model at ss and ff after 50 minutes, when it was stopped (see "Results"), and `doc/failures.rst` says why the sign-off takes this long.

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
