# Tautap receive slice

Tautap is the receive slice of a SKY130 retimer's line port. It takes 2.0 GBd NRZ from a 14 dB
stripline at the pads, equalises it with a traveling-wave two-tap FFE, samples it at quarter rate
with StrongARM comparators on an eight-phase 500 MHz ring, and hands 18 bits at 250 MHz through a
transistor demux to SystemVerilog logic that builds 16-bit words at 125 MHz. The FFE's delay cells
are copies of the ring's stages on one gain-law load: a replica loop holds a cell's gain at about 1.01
and the ring stage's at 2.0 through load gate generators on each supply, and the band code switches
the same share of gate capacitance in every ring stage and on every post-path node, so the tap
spacing follows the recovered clock over process, supply, temperature and band. The fine code is
the CDR's only actuator, so the fine DAC steers its units between the sum diode and a dump held at
its voltage, and twins of its units step both gate generators' trim gates through resistors at
once; the gain loop corrects only what that feed-forward misses. The logic acquires the ring's band
and fine code against a reference, runs the bang-bang CDR through a first-order delta-sigma on the
fine code, adapts the post tap and the error threshold by sign-sign LMS, and checks PRBS7. Every circuit is an ngspice netlist on the sky130A kit's nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1.

```
 driver ─ stripline ─ pads ─ rx_term ─ rx_buffer ─┬─ x0 ─ D1 ─ x1 ─ D2 ─ x2 ─ D3 ─ x3
 (bench)  (bench)   200 fF   2x50 ohm   CML       │                                 │
                                                  main tap (5 bit)            post tap (5 bit, negative)
                                                  │                                 │
          9 samplers ◄─ y0 ◄─ D6 ─ y1 ◄─ D5 ─ y2 ◄─ D4 ─ y3 ◄───────────────────────┘
          4 data, 4 edge, 1 error (threshold DAC) ─ demux ─ data[7:0] edge[7:0] err[1:0] at 250 MHz
          ring_bias ─ ring (4 stages, 8 phases, 500 MHz) ─ 8 clock buffers ─ samplers, demux
          supply_filter feeds the ring (vddr) from vddc; divider gives clk250 and clk125
          tautap_logic (rtl/) ─ main, post, band, fine, thr codes back to the analog
```

The slice trains itself: at every corner the blocks bench measures each block, builds the link
model from those runs, and trains the RTL on the model in Icarus from reset. The transistor lane
then runs with the same RTL in ngspice's d_cosim, preloaded to the state that training reached, on
the codes that it found. No bench moves a code. The FFE core is not drawn yet, so every figure
below is from the schematics or the model.

## Results

The ring's tails stay at the width of the cells' tails. Two sign-off runs of eight-times tails (8c2b9ec,
and 01722fd with a stronger trim-gate sink) met the tails row and ring_vddr_worst at every corner but
left errors in the lane at sc, and four-times tails met the tails row but took the band overlap at sc
under 1%; the three attempts are recorded under `doc/attempts/ring_tails_1.rst` to `ring_tails_3.rst`,
and both rows stand unmet in `signoff/pending`. The ring's trim-gate follower sinks 37 µA, so that the
trim gate recovers from the lane's restart at ss (design note Trim gate's follower after the lane's
restart).

Every figure below comes from the whole sign-off run (`signoff run signoff/tautap.toml`) that
`.ci/run` made on a clean clone of commit 59b862a with an empty HOME and nothing else on the
machine, simulated on the schematics with junction areas and estimated wire loads, or on the model
where the table says so. No layout is drawn yet, so no figure is from an extracted netlist. The lane ran on the codes that the logic
found on the model of its own corner (main 24 at every corner; post, band and fine code below). A
127-bit run proves no low error rate: it shows only that those 127 bits were right.

| figure | tt | ss | sc | ff | limit |
|---|---|---|---|---|---|
| PRBS7 errors among 127 checked bits, lane with the logic's codes | 0 | 0 | 0 | 0 | 0 (every corner on the extracted FFE core) |
| FFE eye height at y0, lane (mV) | 105.9 | 105.9 | 108.1 | 108.0 | at least 60 at ss and sc |
| pattern eye at y0 over the checked bits, model at the lane's codes (mV) | 100.6 | 93.1 | 111.8 | 104.9 |  |
| FFE eye width at y0, lane (UI) | 0.89 | 0.87 | 0.85 | 0.88 | at least 0.4 (stretch) |
| sampling instant from the eye centre, lane (UI) | 0.011 | 0.027 | 0.005 | 0.018 | at most 0.1 (project) |
| energy, lane (pJ/bit) | 14.5 | 13.7 | 12.7 | 16.4 | at most 60 at tt |
| sampling margin, lane / model (mV) | 52.8 / 49.5 | 51.5 / 44.9 | 53.3 / 55.5 | 52.8 / 51.1 |  |
| model against lane, sampling margin (%) | 6.2 | 12.7 | 4.2 | 3.3 | at most 20 |
| ring in the lane against the model that training used, at the logic's codes (ppm) | −46 | 41 | −38 | −19 | ±150 (project) |
| ring in the lane against 500 MHz at the logic's codes (ppm) | 462 | 435 | 538 | 495 |  |
| trained post code / code of the model's largest margin, model | 14 / 15 | 15 / 16 | 16 / 16 | 14 / 15 | within 1 (project) |
| trained band / fine code, model | 7 / 141 | 13 / 237 | 5 / 99 | 0 / 188 |  |
| reset to mission, data ±300 ppm, model (µs) | 83.8 | 109.0 | 98.3 | 134.9 | at most 300 |
| recovered-clock wander in mission, worst of seeds 1 to 4, model (UIpp) | 0.038 | 0.034 | 0.037 | 0.036 | at most 0.08 |
| jitter tolerance at 1 MHz, model estimate (UIpp) | 0.2 | 0.2 | 0.2 | 0.2 | at least 0.5 (stretch) |
| fine step's fraction of its change at 16 ns, worst of three steps, blocks bench | 0.60 | 0.63 | 1.13 | 0.63 | at least 0.8 (project), not met |
| fine step's wrong-way excursion, worst of three steps, blocks bench (%) | 118 | 146 | 497 | 72 | at most 5 (project), not met |
| settled ring against the model's table at the 500 MHz codes, blocks bench (ppm) | −10 | 96 | 42 | 1 |  |
| supply offset in the half lane at the lane band's / the other band's 500 MHz codes, blocks bench (ppm) | 5 / −20 | −745 / −2539 | −497 / −448 | 130 / 111 |  |
| smallest adjacent-band overlap, model of the corner's ring runs (%) | 2.23 | 1.30 | 1.08 | 2.38 | at least 1 (project) |
| smallest overlap of bands 0 and 1 and of 14 and 15, band_ends bench (%) | 2.19 | 1.47 | 1.04 | 2.35 | at least 1 (project) |
| largest fine step, model of the corner's ring runs (ppm) | 256 | 201 | 230 | 260 | at most 160 (project), not met |
| smallest fine span over its band step, model (%) | 2.20 | 1.26 | 1.02 | 2.37 | at least 1 (project) |
| main-to-post tap delay, tap bench (ps) | 497.3 | 496.8 | 500.3 | 487.6 | 425 to 575 |
| spacing in the ring's UI at band 0 fine 0, spacing bench | 0.993 | 1.003 | 1.010 | 0.977 | 0.95 to 1.05 (project) |
| spacing in the ring's UI at the 500 MHz codes, tap bench | 0.995 | 0.994 | 1.001 | 0.975 | 0.95 to 1.05 (project) |
| spacing in the ring's UI at band 15 fine 255, spacing bench | 0.988 | 0.988 | 0.973 | 0.981 | 0.95 to 1.05 (project) |
| peaking at 1 GHz, tap bench (dB) | 21.5 | 20.5 | 22.4 | 21.8 | at least 16 at ss and sc, extracted |
| post tap reach over main at code 24, tap bench | 1.31 | 1.27 | 1.28 | 1.31 | at least 1.2 (project) |
| y0 common-mode spread over the tap codes, ffe_op (mV) | 0.7 | 4.0 | 1.2 | 0.5 | at most 30 (project) |
| FFE headroom, smallest V_DS − V_DSAT, ffe_op (mV) | 521 | 355 | 623 | 625 | at least 50 (project) |
| delay cell DC gain, blocks bench | 1.005 | 1.000 | 1.006 | 1.006 | 0.97 to 1.03 (project) |
| delay cell DC gain over 30 mismatch samples, ffe_mismatch | 0.942 to 1.060 | | | | 0.97 to 1.03 (project), not met |
| ring stage DC gain, blocks bench | 1.988 | 2.006 | 2.033 | 1.962 | 2.0 ±5% (plan) |
| ring load over cell load against the drawn 7/15, blocks bench (%) | 0.77 | 0.40 | −0.03 | 0.65 | ±1.5 (project) |
| smallest V_DS − V_DSAT of the ring's tails over a period at band 15 fine 255, tails bench (mV) | 214 | −2 | 125 | 409 | at least 50 (project), not met at ss |
| ring frequency against vddr at the model's lane codes, blocks bench (ppm/mV) | 0.1 | 30.4 | 1.4 | 2.1 | at most 50 (project) |
| ring frequency against vddr at the trained codes, blocks bench (ppm/mV) | 0.1 | 100.1 | 1.5 | 2.1 |  |
| ring frequency against vddr at band 15 fine 255, blocks bench (ppm/mV) | 21.3 | 141.2 | 33.0 | 27.7 | worst of the two at most 50 (project), not met at ss |
| delay cell group delay into the next cell, blocks bench (ps) | 99.0 | 116.8 | 94.1 | 81.9 |  |
| ring margin below 500 MHz at band 0, fine 0 (%) | 18.9 | 32.1 | 12.2 | 3.7 | at least 3 (project) |
| ring margin above 500 MHz at band 15, fine 255 (%) | 31.7 | 7.4 | 36.5 | 59.2 | at least 3 (project) |
| termination, blocks bench (Ω) | 98.8 | 116.3 | 109.5 | 82.9 | 80 to 120 (project) |
| vddc impedance peak, 100 MHz to 1 GHz, blocks bench (Ω) | 3.56 | 3.39 | 3.41 | 3.79 | at most 5 (project) |
| slicer offset at y0's common mode, offset bench, worst / rms of 30 mismatch samples (mV) | 10.8 / 4.80 | | | | worst at most 20 |
| slicer offset clocked through clock_buffer, offset_clocked bench, worst / rms of 60 samples at tt and 30 at sc (mV) | 16.2 / 5.96 | | 13.2 / 5.16 | | worst at most 20 (project) |
| data sampler input load / aperture, blocks bench (fF / ps) | 17.3 / 51.2 | 17.5 / 61.6 | 17.6 / 58.6 | 17.3 / 44.7 | at most 10 / 40 (plan), not met |

The channel bench gives 14.28 dB of loss at 1 GHz (14.0 to 14.5 dB) and a pulse error of 1.18%
against the inverse FFT of S21 (at most 3%), from the ladder with no kit device. The logic bench
(RTL in Icarus around the model of `tests/cases/model_tt.json`) ran 29 cases with 0 failures and 0
unknown outputs after reset. That record was made from a tt blocks run before the data sampler
grew. Recorded again on the present sampler, it failed the lost_lock case, whose reacquisition
with the ring still drifting ended in the fail state (`logic-record-lost-lock` in `signoff/pending`). The model's rates and tolerances assume 0.02 UI rms of random jitter
and no other noise; `doc/bathtub.png` adds 2 mV rms at y0 and is an estimate.

The plots are `doc/channel_loss.png` (computed from the stripline model), `doc/lane_eye.png` (y0
over the 127 checked bits of the tt lane), `doc/training_trace.png` (state, band, fine and post
code of the tt training on the model), `doc/bathtub.png` (the model of the ss blocks run at its
trained codes) and `doc/fine_step.png` (the ring's frequency after the three fine steps of the tt and
ff blocks runs, schematic against the model's table), each drawn by `make plots` from the sign-off run named above.

The rows that are not met are listed in `signoff/pending` with their reasons: the fine step, the
cell gain over mismatch, the fine step's fraction at 16 ns and its wrong-way excursion (each with
three recorded attempts under `doc/attempts/`), the ring's tails at band 15 fine 255 and its
supply rejection at its worst codes (ring_tails and ring_vddr_worst, with three recorded attempts
shared under `doc/attempts/ring_tails_*.rst`) and the flow's rows. The logic's own PRBS7 checker,
started from reset in the lane, was in sync with 0 errors at every corner. The jitter-tolerance
stretch row gates nothing and is not met. The crossed corners (design notes, Crossed corners) were
run on the circuits before the fine DAC's feed-forward, outside CI; three of them failed. The
pending list also holds the plan's budgets that are not met (the
band overlap, the spacing, the post code, the step at 8 ns, the ring against vddr at ss, the
sampler's offset spread, its input load and aperture, the blocks part's cost and the whole run's cost against the plan's budget) and the
plan's rows that are not built yet. The ring in the lane stood within the plan's ±50 ppm of the
model that training used at every corner (−46 to +41 ppm).

### Run time

Every bench prints its CPU seconds (`cpu_seconds`: the bench's own process and every simulation it
waited for; for the offset, offset_clocked and ffe_mismatch decks, ngspice's analysis time of each
of their runs, summed), and the blocks, lane, tap, spacing and band_ends benches list their costliest runs and write every run's CPU
seconds and time points to `runs.json` in their folder. The figures below are CPU seconds from the
sign-off run of 59b862a, which had the machine to itself: signoff ran up to eight benches at a
time on the 8 cores, and every bench runs one ngspice at a time on one thread, on the one core
that signoff grants it (design note Oversubscribed cores).

| bench (CPU s) | tt | ss | sc | ff |
|---|---|---|---|---|
| channel, no corners | 7.5 | | | |
| tap | 258 | 436 | 526 | 420 |
| spacing | 344 | 328 | 296 | 344 |
| band_ends | 282 | 440 | 309 | 335 |
| tails | 62 | 56 | 62 | 94 |
| ffe_op | 157 | 274 | 391 | 342 |
| offset, 30 samples at tt | 591 | | | |
| offset_clocked, 60 samples at tt and 30 at sc | 1777 | | 748 | |
| ffe_mismatch, 30 samples at tt | 157 | | | |
| logic, no corners | 321 | | | |
| blocks, with the model's runs and training on seeds 1 to 4 | 2542 | 2656 | 2612 | 2625 |
| lane, with its blocks part | 2552 | 2770 | 2640 | 2997 |
| lane's blocks part (the runs that training takes) | 1812 | 1995 | 1938 | 2087 |
| lane's own part (snapshot, lane with the logic) | 739 | 775 | 701 | 909 |
| lane's own part a simulated bit (163 bits) | 4.53 | 4.75 | 4.30 | 5.58 |
| planted fault fine_unit, band_ends | 234 | 359 | 206 | 186 |
| planted fault third_load_delay, spacing | 251 | 234 | 224 | 232 |
| planted fault pd_sign, logic | 261 | | | |

The benches of the spec check took 30751 CPU seconds (512.5 CPU minutes) and the planted faults
2186 (36.4 CPU minutes); the whole `.ci/run`, with the venv and pytest, took 554.2 CPU minutes
(32928.6 s user and 323.6 s system, read by `/usr/bin/time -v` around `.ci/run`) and 1:14:56 of
wall time (the spec check 3901 s, the faults 548 s). That is over the plan's 200 CPU minutes, over
the 170 that leaves room for the drawn core and the flow, and over 35 minutes of wall time
(`run-cost` in `signoff/pending`). The sign-off run of 5e69892, whose circuits differ only in the
data sampler, took 278.3 CPU minutes and 39:47 alone on the machine of its day; in the run of
59b862a the benches took 1.15 (ffe_op at tt) to 2.9 (ffe_mismatch) times their CPU seconds of that run,
most of them 1.7 to 2.2, the tails bench too, whose cells did not change (62 against
29 CPU seconds at tt), so much of the rise comes from the machine; no run separated the two. The offset_clocked bench added 2525
CPU seconds (about 8% of the run). The blocks bench's time-out is 90 minutes, because at 45 minutes
it did not finish at ss, sc and ff in the sign-off run of cc154ec on this machine. The lane's own
part is over the plan's 3 CPU seconds a bit, and the blocks bench over its 300 CPU seconds a corner
(`blocks-cost`).

Cost figures are quoted only from a run with nothing else on the machine, because CPU time here
grows with the machine's load (up to twice on the same decks).
The costs of earlier sign-off runs, on other netlists or on a shared machine, stand in the design
notes (Lane cost, attempts on the plan's 3 CPU seconds a bit).

## Running it

You need ngspice 45, Icarus Verilog, Verilator, Yosys, the sky130A kit under `$PDK_ROOT` (default
`/opt/pdk`), Python 3.11 and the project's sign-off tool `signoff`. The Python packages are pinned in
`requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest, pandas and cocotb). Every package
that the specification names is served as it is. The first `make` command builds the virtual
environment `.venv` from `requirements.txt`.

| command | what it does |
|---|---|
| `make lane` | runs the transistor lane at tt with the logic's codes (`CORNER=ss make lane` for another corner) |
| `make check` | runs the tests, the RTL lint and synthesis checks, then the whole sign-off |
| `make test` | runs the pytest suite and the RTL checks alone |
| `make lint` | Verilator `-Wall`, a Yosys synthesis and an Icarus compile of `rtl/`, failing on any warning not waived in the source |
| `make logic` | runs the logic bench (cocotb in Icarus around the model) |
| `make cases` | records `tests/cases/model_tt.json`, the logic bench's model parameters, from a tt blocks run |
| `make lane_reset` | runs the lane from a plain reset in place of the preload, a listed case outside CI (development run of b134963 at tt: 2 errors in the 16 warm-up bits, schematic) |
| `make plots` | redraws the committed PNG plots from the sign-off run's folder |
| `make ring_step_long` | runs one fine LSB up for 400 ns at fine 0, 128 and 255 in each corner's 500 MHz band and writes `benches/records/ring_step_long.json`, which the blocks and lane benches read for the slow remainder of the step (outside CI) |

`.ci/run` checks the tools and runs `make check`, then prints `signoff/pending`.

## Sign-off

`signoff` is a tool that the project needs; it is not part of the project. `signoff run
signoff/tautap.toml` runs every bench at the four locked corners (tt; ss at 1.71 V and 105 °C; sc
at 1.71 V and −40 °C; ff at 1.89 V and −40 °C) and holds each figure to its limit. Only a last line
of SIGNOFF PASS is signed off. While rows stay in `signoff/pending` the verdict is SIGNOFF OPEN.
The limits of the specification sit in `signoff/tautap.limits.toml`, a copy of the locked file
that is never edited, and the project's own rows, benches and planted faults in
`signoff/tautap.toml`.

| bench | what it runs |
|---|---|
| channel | the stripline ladder with pads against the inverse FFT of its S21 from scikit-rf |
| tap | the ring search for 500 MHz, then the main and post step responses at y0 and the peaking sweep, and the spacing in the ring's own UI at the 500 MHz codes |
| spacing | the main and post step responses and the line gain at band 0 fine 0 and band 15 fine 255, and the ring alone at the same codes: the spacing in the ring's own UI at the two ends of its range |
| band_ends | four ring runs, band 0 at fine 255 against band 1 at fine 0 and band 14 at fine 255 against band 15 at fine 0: the overlap of the end bands |
| tails | one ring run at band 15 fine 255, read after the ring's bias settles: the smallest V_DS − V_DSAT over the last whole period of the ring stages' tails, the tail copy and the replica half-tail in ring_bias |
| ffe_op | the FFE operating point with both taps at codes 0 and 31, and y0's common-mode spread |
| offset | one data sampler at y0's common mode through y0's own network, bisected for its offset, 30 mismatch samples |
| offset_clocked | the same, with the sampler clocked through clock_buffer from two 500 MHz sine phases and drawn in the lane's instance order, 60 mismatch samples at tt and 30 at sc |
| ffe_mismatch | the FFE gain loop with its replica, both load gate generators, one delay cell and one ring stage, 30 mismatch samples at tt |
| logic | the cocotb bench of the RTL around the model, on `tests/cases/model_tt.json`, no corners |
| blocks | every block at the corner, two fine-step runs of the ring (one LSB up and back at the 500 MHz codes, and 127 to 128), the model's parameters from its own runs, and the RTL trained on the model from reset with seeds 1 to 4 |
| lane | the blocks runs that the model and training take (the step runs among them, training on seed 1 alone), then the transistor lane with the logic in d_cosim, then the model against the transistors |

Three faults are planted, each as a patch that signoff applies to a copy: the delay cell's node
capacitors sized to a third of the ring stage's (`tests/faults/third_load_delay.patch`, row
spacing_ui_low of the spacing bench), a fine DAC reference diode with 80 fixed units in place of 40,
which about halves each band's fine range (`tests/faults/fine_unit.patch`, row band_overlap_ends of
the band-end bench), and the phase detector's early and late swapped (`tests/faults/pd_sign.patch`,
row logic_bench). Each circuit fault reruns only its short bench at every corner. When the logic
does not train on a corner's model, the blocks bench prints `training_failed = 1` and its block
figures, and the rows that need a trained logic get no figure and fail.

## The model

The link model under `model/` reads like its equations. x0 is the superposition of the measured x0
pulse, one pulse a bit. The main branch is the main tap's measured DC transfer of x0 through the
main path's step response, the post branch the post path's DC transfer from x0 through its own step
response, each scaled by the tap's measured weight at its code, and y0 is their sum. The step
responses are taken with the samplers firing, because a firing StrongARM loads y0 more than an idle
one. The band code switches gate capacitance in every ring stage and delay cell and the fine code
trims the tail current, so the model holds the tail current at fine 0 and 255 from a DC run of
ring_bias and, for every band, the frequency against tail current. Ring runs on ideal supplies at
bands 0 and 15, at fine 0 and again at fine 255, give the bank's unit against the rest of a node's
capacitance at both ends of the current; every ring run (the search's, the band edges' and those
splitting the widest gaps in current) then gives a point of the ring's frequency with no bank, and
each band's row is that frequency over one plus the unit times the band's bank. The ring's offset
in the lane's own supply network comes from runs of the clocking half of the lane with PRBS7 at the
samplers, each against a ring run on ideal supplies at the same codes. A first run at the search's
codes places 500 MHz +300 ppm in the lane (the data offset that training runs at) on the ladder,
and the ring and the half lane then run at those codes in the two bands that reach them: the band
that leaves them farthest from its ends and its neighbour on their side, because the logic's counts
may keep either. The search's own run stands for a band's codes within 16 fine codes of it. The
model holds both offsets and takes the offset at any code on the line between them in tail current,
held at the nearer one beyond them, so that training sees the offset of whichever band it keeps. Every ring run
that feeds the table reads its periods only after the ring's bias has settled, about 30 ns after
the start. The ring follows a change of its codes through the step response that the blocks bench
measures at the same corner: one fine LSB up and back down at the 500 MHz codes, with the ring
settled and the gain loop in the deck, read as the fraction of the table's change against time
over 40 ns, and beyond that a remainder that decays with the time constant recorded for the corner
in `benches/records/ring_step_long.json` (`make ring_step_long`, outside CI). Each word the ring's
codes advance the sampling phase against the data, which carries a frequency offset and seeded random and
sinusoidal jitter, and the samplers decide on y0 at their instants. A bit error rate from the model
is an estimate and names the noise and jitter it assumes.

## The lane bench

The lane bench reads the state that training reached (`training/trained.json` in the blocks part's
folder): the codes and every flip-flop of the logic. For each of the bench's decks (and the model's
x0 pulse run) the channel (driver and stripline) runs on its own into a matched 100 Ω, whose
voltage is the line's incident wave. The deck drives each pad with twice its side's incident wave
behind 50 Ω, the line's Thevenin equivalent, and holds the pads and ESD (200 fF a side), so the
current that the receiver draws moves its pads as it would on the line. Both sides return to ground
through the driver's coupling capacitors, because the line carries no common mode of its own, and
the termination sets the pads' common mode. The bench takes one
snapshot of the whole lane at the trained codes with PRBS7 flowing, 40 ns after a kick, and starts
the lane from the ring's nodes, the clock buffers' coupled inputs and every node of the ring's and
the FFE's bias blocks, whose levels move once the ring oscillates. The
model gives the delay from a bit at the driver to its eye centre at y0, from its pattern eye over
the lane's own bits at the trained codes. The driver's first bit is placed so that the eye centre
of the middle checked bit meets that bit's data sampler instant, given the ring's period in the
snapshot, because the trained ring runs about 300 ppm above the data rate. The lane then carries 16
warm-up bits, 127 checked bits and 20 that flush the demux, with the logic in d_cosim. A wrapper
sets every flip-flop at time zero, the codes reach the analog through kit inverters, and the run
fails if the codes at time zero or the logic's first outputs differ from the trained codes. The
PRBS7 checker alone starts from its reset state, because its generator follows the model's stream,
whose phase the lane's own PRBS7 does not share. The
demux words are read at the rising edges of clk250, aligned on the sent bits and compared. The
model's sampling margin is taken on exactly the lane's bits and instants, and the lane's ring is
compared with the model that training used, at the logic's codes. The codes at the end of the run
are read at its last time point with every code net at a rail, because the logic moves the fine
code every few words and a run can end inside a code edge.

The blocks under `benches/standins/` are behavioural copies of every block with the same ports.
They can be used for a development run by setting `TAUTAP_STANDINS=all` (or a list of blocks).
They are never used in a sign-off run.

## Files

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per leaf block, and the parents `ffe_core`, `ring` and `lane` |
| `circuits/generators/` | the generators of the sampler, error sampler, demux and threshold DAC netlists |
| `rtl/` | the logic, one module a file; `rtl/rtl.mk` holds its lint and synthesis checks |
| `model/` | the link model |
| `benches/` | the bench scripts, the offset deck and the plots; `benches/support/` holds decks, runs and measurements, `benches/logic/` the cocotb bench, `benches/parts/` the bond wires, code drivers and the offset decks' y0 network |
| `tests/` | pytest; `tests/cases/` holds the recorded model parameters, `tests/faults/` the planted faults |
| `benches/records/` | the long fine-step record that `make ring_step_long` writes and the blocks and lane benches read |
| `doc/` | the logic's description, design review, design notes, the recorded attempts on unmet rows (`doc/attempts/`) and plots |
