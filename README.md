# Tautap receive slice

Tautap is the receive slice of a SKY130 retimer's line port. It takes 2.0 GBd NRZ from a 14 dB
stripline at the pads, equalises it with a traveling-wave two-tap FFE, samples it at quarter rate
with StrongARM comparators on an eight-phase 500 MHz ring, and hands 18 bits at 250 MHz to the
logic through a transistor demux. The FFE's delay cells are scaled copies of the ring's stages and
take the ring's bias, so the tap spacing follows the recovered clock over process, supply and
temperature. Every circuit is an ngspice netlist on the sky130A kit's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1.

```
 driver ─ stripline ─ pads ─ rx_term ─ rx_buffer ─┬─ x0 ─ D1 ─ x1 ─ D2 ─ x2 ─ D3 ─ x3
 (bench)  (bench)   200 fF   2x50 ohm   CML       │                                 │
                                                  main tap (5 bit)            post tap (5 bit, negative)
                                                  │                                 │
          9 samplers ◄─ y0 ◄─ D6 ─ y1 ◄─ D5 ─ y2 ◄─ D4 ─ y3 ◄───────────────────────┘
          4 data, 4 edge, 1 error (threshold DAC) ─ demux ─ data[7:0] edge[7:0] err[1:0] at 250 MHz
          ring_bias ─ ring (4 stages, 8 phases, 500 MHz) ─ 8 clock buffers ─ samplers, demux
          supply_filter feeds the ring (vddr) from vddc; divider gives clk250 and clk125
```

This first cut runs the whole lane in transistors at the four sign-off corners with codes set by hand.
The logic, the model, the drawn FFE core and hold mode are not built yet, and every row that waits
for them is listed in `signoff/pending`.

## Results

Every figure below comes from the whole sign-off run (`signoff run signoff/tautap.toml`) that
`.ci/run` made on a clean clone of this design, simulated on the schematics with junction areas and
estimated wire loads. No layout is drawn yet, so no figure is from an extracted netlist. The lane used the
codes set by hand at every corner (main 24, post 14, threshold 20) and the ring codes that its own
run found. A 127-bit run proves no low error rate: it shows only that those 127 bits were right.

| figure | tt | ss | sc | ff | limit |
|---|---|---|---|---|---|
| PRBS7 errors among 127 checked bits, lane | 0 | 0 | 0 | 0 | 0 at tt; 0 at every corner on the extracted FFE core |
| FFE eye height at y0, lane (mV) | 111.7 | 86.3 | 127.2 | 126.7 | at least 60 at ss and sc |
| FFE eye width at y0, lane (UI) | 0.82 | 0.72 | 0.83 | 0.85 | at least 0.4 (stretch) |
| sampling instant from the eye centre, lane (UI) | 0.028 | 0.029 | 0.083 | 0.038 | at most 0.1 (project) |
| energy, lane (pJ/bit) | 13.3 | 13.4 | 11.2 | 14.1 | at most 60 at tt |
| ring supply ripple, lane (mVpp) | 1.06 | 0.87 | 0.85 | 1.28 | at most 30 (project) |
| main-to-post tap delay, tap bench (ps) | 532.5 | 539.9 | 496.0 | 454.6 | 425 to 575 |
| peaking at 1 GHz, tap bench (dB) | 17.1 | 15.7 | 19.3 | 19.3 | at least 16 at ss and sc, extracted |
| post tap reach over main at code 24, tap bench | 1.54 | 1.10 | 1.51 | 1.56 | at least 1.2 (project) |
| delay cell DC gain, blocks bench | 1.017 | 1.015 | 1.024 | 1.019 | 0.97 to 1.03 (project) |
| delay cell time constant, blocks bench (ps) | 85.3 | 97.4 | 80.7 | 73.1 | 83 (design target) |
| delay cell −1 dB compression, blocks bench (Vppd) | 0.97 | above 1.2 | 0.84 | 0.71 | at least 0.6 (project) |
| ring stage small-signal gain, tap bench | 1.98 | 1.89 | 2.10 | 2.17 | about 2 (design target) |
| ring margin below 500 MHz at band 0, fine 0 (%) | 8.4 | 13.8 | 14.0 | 5.7 | at least 3 (project) |
| ring margin above 500 MHz at band 15, fine 255 (%) | 17.6 | 5.8 | 8.9 | 27.7 | at least 3 (project) |
| FFE headroom, smallest V_DS − V_DSAT, ffe_op bench (mV) | 414 | 315 | 533 | 513 | at least 50 (project) |
| termination, blocks bench (Ω) | 98.8 | 116.3 | 109.5 | 82.9 | 80 to 120 (project) |
| vddc impedance peak, 100 MHz to 1 GHz, blocks bench (Ω) | 3.56 | 3.39 | 3.41 | 3.79 | at most 5 (project) |
| slicer offset, worst of 30 mismatch samples, offset bench (mV) | 13.2 | | | | at most 20 |

The channel bench gives 14.28 dB of loss at 1 GHz (14.0 to 14.5 dB) and a pulse error of 1.18%
against the inverse FFT of S21 (at most 3%), from the ladder with no kit device. The plots are
`doc/channel_loss.png` and `doc/lane_eye.png` (the eye at y0 over the 127 checked bits at tt, from
the same run).

The rows that are not met are listed in `signoff/pending` with their reasons. The locked row
prbs_corners passes in this run, on the schematics, with 0 errors at every corner; the
specification holds it on the extracted FFE core, which is not drawn yet, so that part stays listed
under `ffe-core-layout`.

### Run time

The wall time of each bench's run comes from the time stamps in the sign-off run's folder (from its
command file to its log). The sign-off ran eight runs at a time on the 8 cores, each ngspice on one
thread; the blocks part of the blocks and lane benches runs up to three of its simulations at once.
The whole spec check took 1796 s, the planted fault 592 s and the whole of `.ci/run` 41 minutes.
Each bench's allowance (`minutes` in `signoff/tautap.toml`) is now about twice its longest run
below: 30 minutes for tap and blocks, 20 for ffe_op and 60 for the lane.

| bench | tt | ss | sc | ff |
|---|---|---|---|---|
| channel (s) | 10 | | | |
| tap (s) | 458 | 407 | 479 | 777 |
| ffe_op (s) | 186 | 140 | 218 | 424 |
| offset, 30 samples at tt (s) | 108 | | | |
| blocks (s) | 258 | 230 | 222 | 347 |
| lane, with its blocks (s) | 1663 | 1663 | 1496 | 1796 |

The lane costs far more than the plan's budget of one CPU second a bit: its own part (snapshots with
data flowing, the pulse run and the 175-bit run) took 1165 to 1284 CPU seconds, about 7 a bit,
with about 1,100 transistors evaluated at every time point. The blocks part took 284 to 518 CPU
seconds a corner, against a budget of 120. Many DC sweep points fall back on gmin stepping, every
point of the delay cell's transfer at −40 °C, which alone costs about 145 s at ff (see
`doc/design_notes.rst`).

## Running it

You need ngspice 45, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 and the
project's sign-off tool `signoff`. The Python packages are pinned in `requirements.txt` (numpy,
scipy, scikit-rf, matplotlib, pytest and pandas, which scikit-rf reads). Every package that the
specification names is served as it is.

| command | what it does |
|---|---|
| `make lane` | runs the transistor lane at tt (`CORNER=ss make lane` for another corner) |
| `make check` | runs every test, then the whole sign-off |
| `make test` | runs the pytest suite alone |
| `make plots` | redraws the channel-loss and eye plots in `doc/` |
| `make netlists` | regenerates the sampler, demux and threshold DAC netlists from their generators |

`.ci/run` installs the pinned packages in a virtual environment and runs `make check`, then prints
`signoff/pending`.

## Sign-off

`signoff` is a tool that the project needs; it is not part of the project. `signoff run
signoff/tautap.toml` runs every bench at the four locked corners (tt; ss at 1.71 V and 105 °C; sc
at 1.71 V and −40 °C; ff at 1.89 V and −40 °C) and holds each figure to its limit. Only a last line
of SIGNOFF PASS is signed off. While rows stay in `signoff/pending` the verdict is SIGNOFF OPEN.
The limits of the specification sit in `signoff/tautap.limits.toml`, a copy of the locked file
that is never edited, and the project's own rows and benches in `signoff/tautap.toml`.

| bench | what it runs |
|---|---|
| channel | the stripline ladder with pads against the inverse FFT of its S21 from scikit-rf |
| tap | the ring search for 500 MHz, then the main and post step responses at y0 and the peaking sweep |
| ffe_op | the FFE operating point with both taps at codes 0 and 31 |
| offset | one data sampler, bisected for its input offset, over 30 mismatch samples |
| blocks | every block at the corner: ring span, stage gain, delay cell, termination, supply network, clocks, samplers and demux |
| lane | the blocks bench, then the transistor lane: PRBS7 through driver, channel, pads and bond wires |

## The lane bench

The lane bench finds the ring's band and fine codes for 500 MHz with a ring run at the corner, then
runs the whole lane with PRBS7 flowing and moves the band and fine codes, in up to five such runs,
until the ring runs within 1.5 fine steps of 500 MHz in the lane's own supply network with data on
it. The last of these runs gives the snapshot that starts the ring (its eight nodes and the clock
buffers' coupled inputs). A pulse run of the front end gives the
delay from a bit at the driver to its eye centre at y0, and the driver starts its first bit so that
that centre meets the data samplers' clocks. The lane then carries 175 PRBS7 bits: 16 warm-up bits,
127 checked bits and 32 that flush the demux. The demux words are read at the rising edges of
clk250, aligned on the sent bits, and the 127 checked bits are compared. The tap and threshold codes
are set by hand (main 24, post 14, threshold 20).

The blocks under `benches/standins/` are behavioural copies of every block with the same ports.
They were used to close the lane bench before the transistor blocks were ready, and can still be
used for a development run by setting `TAUTAP_STANDINS=all` (or a list of blocks). They are never
used in a sign-off run.

## Files

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per leaf block, and the parents `ffe_core`, `ring` and `lane` |
| `circuits/generators/` | the generators of the sampler, error sampler, demux and threshold DAC netlists |
| `benches/` | the bench scripts and the offset deck; `benches/parts/` holds the bond wires |
| `model/` | Python: kit headers, ngspice runs, the channel, PRBS, measurements and the lane |
| `tests/` | pytest; `tests/faults/` holds the planted faults |
| `doc/` | design review, design notes and plots |
