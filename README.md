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

Every figure below comes from the whole sign-off run (`signoff run signoff/tautap.toml`) that
`.ci/run` made on a clean clone of commit dee5e4e with an empty HOME and nothing else on the
machine, simulated on the schematics with junction areas and estimated wire loads, or on the model
where the table says so. dee5e4e carries the circuits, benches, model and logic of 0eaf2d1, and
every figure of the table matches that commit's sign-off run to the digits shown. No layout is
drawn yet, so no figure is from an extracted netlist. The lane ran on the codes that the logic
found on the model of its own corner (main 24 at every corner; post, band and fine code below). A
127-bit run proves no low error rate: it shows only that those 127 bits were right.

| figure | tt | ss | sc | ff | limit |
|---|---|---|---|---|---|
| PRBS7 errors among 127 checked bits, lane with the logic's codes | 0 | 0 | 0 | 0 | 0 (every corner on the extracted FFE core) |
| FFE eye height at y0, lane (mV) | 125.4 | 125.4 | 131.0 | 119.9 | at least 60 at ss and sc |
| pattern eye at y0 over the checked bits, model at the lane's codes (mV) | 118.2 | 114.6 | 134.9 | 122.5 | |
| FFE eye width at y0, lane (UI) | 0.89 | 0.88 | 0.85 | 0.86 | at least 0.4 (stretch) |
| sampling instant from the eye centre, lane (UI) | 0.045 | 0.050 | 0.037 | 0.003 | at most 0.1 (project) |
| energy, lane (pJ/bit) | 14.4 | 12.7 | 12.6 | 15.6 | at most 60 at tt |
| sampling margin, lane / model (mV) | 61.0 / 58.2 | 60.9 / 55.9 | 64.2 / 66.0 | 58.6 / 60.6 | |
| model against lane, sampling margin (%) | 4.7 | 8.2 | 2.9 | 3.4 | at most 20 |
| ring in the lane against the model at the logic's codes (ppm) | −233 | −142 | −158 | −126 | ±300 (project) |
| ring in the lane against 500 MHz at the logic's codes (ppm) | 248 | 341 | 10 | −79 | |
| trained post code / code of the model's largest margin, model | 14 / 15 | 14 / 15 | 16 / 16 | 15 / 15 | within 1 (project) |
| trained band / fine code, model | 7 / 177 | 14 / 63 | 5 / 132 | 1 / 73 | |
| reset to mission, data ±300 ppm, model (µs) | 83.8 | 117.9 | 83.8 | 134.9 | at most 300 |
| recovered-clock wander in mission, model (UIpp) | 0.052 | 0.062 | 0.054 | 0.072 | at most 0.08 |
| jitter tolerance at 1 MHz, model estimate (UIpp) | 0.2 | 0.2 | 0.2 | 0.2 | at least 0.5 (stretch) |
| smallest adjacent-band overlap, model of the corner's ring runs (%) | 1.76 | 1.14 | 1.27 | 1.89 | at least 1 (project) |
| largest fine step, model of the corner's ring runs (ppm) | 230 | 194 | 238 | 240 | at most 160 (project), not met |
| smallest fine span over its band step, model (%) | 1.69 | 1.09 | 1.21 | 1.89 | at least 1 (project) |
| main-to-post tap delay, tap bench (ps) | 488.5 | 493.5 | 492.9 | 481.1 | 425 to 575 |
| spacing in the ring's UI at band 0 fine 0, tap bench | 0.982 | 0.992 | 0.996 | 0.967 | 0.95 to 1.05 (project) |
| spacing in the ring's UI at the 500 MHz codes, tap bench | 0.977 | 0.987 | 0.986 | 0.962 | 0.95 to 1.05 (project) |
| spacing in the ring's UI at band 15 fine 255, tap bench | 0.967 | 0.970 | 0.961 | 0.962 | 0.95 to 1.05 (project) |
| peaking at 1 GHz, tap bench (dB) | 22.6 | 21.2 | 22.2 | 22.5 | at least 16 at ss and sc, extracted |
| post tap reach over main at code 24, tap bench | 1.30 | 1.32 | 1.27 | 1.31 | at least 1.2 (project) |
| y0 common-mode spread over the tap codes, ffe_op (mV) | 0.8 | 2.5 | 1.3 | 0.5 | at most 30 (project) |
| FFE headroom, smallest V_DS − V_DSAT, ffe_op (mV) | 516 | 386 | 619 | 625 | at least 50 (project) |
| delay cell DC gain, blocks bench | 1.004 | 1.009 | 1.005 | 1.005 | 0.97 to 1.03 (project) |
| delay cell DC gain over 30 mismatch samples, ffe_mismatch | 0.954 to 1.086 | | | | 0.97 to 1.03 (project), not met |
| ring stage DC gain, blocks bench | 2.001 | 2.037 | 2.045 | 1.971 | 2.0 ±5% (plan) |
| ring load over cell load against the drawn 7/15, blocks bench (%) | −0.22 | −0.38 | −0.88 | −0.10 | ±1.5 (project) |
| ring frequency against vddr at the model's lane codes, blocks bench (ppm/mV) | 0.8 | 12.2 | 9.3 | 4.9 | at most 50 (project) |
| delay cell group delay into the next cell, blocks bench (ps) | 98.2 | 121.6 | 93.5 | 81.4 | |
| ring margin below 500 MHz at band 0, fine 0 (%) | 19.2 | 32.4 | 12.9 | 4.0 | at least 3 (project) |
| ring margin above 500 MHz at band 15, fine 255 (%) | 30.5 | 6.8 | 36.3 | 58.2 | at least 3 (project) |
| termination, blocks bench (Ω) | 98.8 | 116.3 | 109.5 | 82.9 | 80 to 120 (project) |
| vddc impedance peak, 100 MHz to 1 GHz, blocks bench (Ω) | 3.56 | 3.39 | 3.41 | 3.79 | at most 5 (project) |
| slicer offset at y0's common mode, worst of 30 mismatch samples (mV) | 16.7 | | | | at most 20 |

The channel bench gives 14.28 dB of loss at 1 GHz (14.0 to 14.5 dB) and a pulse error of 1.18%
against the inverse FFT of S21 (at most 3%), from the ladder with no kit device. The logic bench
(RTL in Icarus around the model of `tests/cases/model_tt.json`) ran 27 cases with 0 failures and 0
unknown outputs after reset. The model's rates and tolerances assume 0.02 UI rms of random jitter
and no other noise; `doc/bathtub.png` adds 2 mV rms at y0 and is an estimate.

The plots are `doc/channel_loss.png` (computed from the stripline model), `doc/lane_eye.png` (y0
over the 127 checked bits of the tt lane), `doc/training_trace.png` (state, band, fine and post
code of the tt training on the model) and `doc/bathtub.png` (the model of the ss blocks run at its
trained codes), each drawn by `make plots` from the sign-off run named above.

The rows that are not met are listed in `signoff/pending` with their reasons: the fine step, the
cell gain over mismatch (each with three recorded attempts under `doc/attempts/`) and the flow's
rows. The logic's own PRBS7 checker, started from reset in the lane, was in sync with 0 errors at
every corner. The jitter-tolerance stretch row gates nothing and is not met. The crossed corners
(design notes, Crossed corners) were run outside CI; three of them fail. The pending list also
holds the stretch row, the plan's budgets that are not met (the ring against the model, the
wander, the band overlap, the spacing, the post code, the sampler's offset spread and the blocks
part's cost) and the plan's rows that are not built yet.

### Run time

Every bench prints its CPU seconds (`cpu_seconds`: the bench's own process and every simulation it
waited for; for the offset and ffe_mismatch decks, ngspice's analysis time of each of their 30 runs,
summed), and the blocks, lane and tap benches list their costliest runs and write every run's CPU
seconds and time points to `runs.json` in their folder. The figures below are CPU seconds from the
sign-off run of dee5e4e, which had the machine to itself: signoff ran up to eight benches at a
time on the 8 cores, each ngspice on one thread, and the blocks part of the blocks and lane benches
runs up to three of its simulations at once.

| bench (CPU s) | tt | ss | sc | ff |
|---|---|---|---|---|
| channel, no corners | 4.6 | | | |
| tap | 203 | 176 | 253 | 238 |
| ffe_op | 38 | 41 | 100 | 87 |
| offset, 30 samples at tt | 214 | | | |
| ffe_mismatch, 30 samples at tt | 26 | | | |
| logic, no corners | 104 | | | |
| blocks, with the model's runs and training | 347 | 367 | 617 | 490 |
| lane, with its blocks part | 632 | 650 | 878 | 828 |
| lane's blocks part (the runs that training takes) | 307 | 355 | 565 | 475 |
| lane's own part (snapshot, lane with the logic) | 325 | 294 | 313 | 352 |
| lane's own part a simulated bit (163 bits) | 1.99 | 1.81 | 1.92 | 2.16 |
| planted fault fine_unit, blocks | 404 | 373 | 535 | 323 |
| planted fault third_load_delay, tap | 167 | 172 | 224 | 226 |
| planted fault pd_sign, logic | 115 | | | |

The benches of the spec check took 6295 CPU seconds (104.9 CPU minutes) and the planted faults
2538 (42.3 CPU minutes), 147.2 CPU minutes in all against the plan's 200 and its budget of 150.
The spec check took 865 s and the faults 520 s of wall time, and the whole `.ci/run` 1425 s. The
lane's own part took 1.81 to 2.16 CPU seconds a bit, under the plan's 3. The blocks part is over
the plan's 300 CPU seconds a corner at every corner (`blocks-cost` in `signoff/pending`). Its ring
runs carry the gain loop and the cascoded ring_bias, and their frequency settles with a slow second
mode from the ring's own bias, so 9 of the 12 short ring runs at sc and 5 at ff fall back on the
long run (design notes, Ring's bias settles after the start). The ring runs took 132 to 275 CPU
seconds a corner and the FFE step run 49 to 146 (146 at sc, for 446 time points). Training on the
model takes 13 to 19 CPU seconds of each blocks part.

Cost figures are quoted only from a run with nothing else on the machine, because CPU time here
grows with the machine's load (up to twice on the same decks). The costs of earlier sign-off runs,
on other netlists or on a shared machine, stand in the design notes (Lane cost, attempts on the
plan's 3 CPU seconds a bit).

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
| tap | the ring search for 500 MHz, then the main and post step responses at y0 and the peaking sweep, and the spacing in the ring's own UI at band 0 fine 0, the 500 MHz codes and band 15 fine 255 |
| ffe_op | the FFE operating point with both taps at codes 0 and 31, and y0's common-mode spread |
| offset | one data sampler at y0's common mode through y0's own network, bisected for its offset, 30 mismatch samples |
| ffe_mismatch | the FFE gain loop with its replica, both load gate generators, one delay cell and one ring stage, 30 mismatch samples at tt |
| logic | the cocotb bench of the RTL around the model, on `tests/cases/model_tt.json`, no corners |
| blocks | every block at the corner, two fine-step runs of the ring (one LSB up and back at the 500 MHz codes, and 127 to 128), the model's parameters from its own runs, and the RTL trained on the model from reset with seeds 1 to 4 |
| lane | the blocks runs that the model and training take (the step runs among them, training on seed 1 alone), then the transistor lane with the logic in d_cosim, then the model against the transistors |

Three faults are planted, each as a patch that signoff applies to a copy: the delay cell's node
capacitors sized to a third of the ring stage's (`tests/faults/third_load_delay.patch`, row
tap_delay), a fine DAC reference diode with 80 fixed units in place of 40, which about halves each
band's fine range (`tests/faults/fine_unit.patch`, row band_overlap), and the phase detector's early
and late swapped (`tests/faults/pd_sign.patch`, row logic_bench). When the logic does not train on a corner's model (as
with the fine-unit fault at some corners), the blocks bench prints `training_failed = 1` and its
block figures, and the rows that need a trained logic get no figure and fail.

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
in the lane's own supply network comes from a run of the clocking half of the lane with PRBS7 at
the samplers. The ring and the half lane are
run again at the codes where that first model puts the trained ring (500 MHz +300 ppm in the lane),
so that the model holds a measured point and the supply offset where the logic settles. Every ring run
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

The lane bench reads the state that training reached (`training/trained.json` in the blocks
part's folder): the codes and every flip-flop of the logic. The channel (driver, stripline and
pads) runs on its own into rx_term and rx_buffer for each of the bench's decks, and a B source
drives the deck's pads with the differential pad voltage it found, through the line's common-mode
termination; the receiver's differential load is the same in both runs. The bench takes one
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
model's sampling margin is taken on exactly the lane's bits and instants.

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
| `benches/` | the bench scripts, the offset deck and the plots; `benches/support/` holds decks, runs and measurements, `benches/logic/` the cocotb bench, `benches/parts/` the bond wires and code drivers |
| `tests/` | pytest; `tests/cases/` holds the recorded model parameters, `tests/faults/` the planted faults |
| `benches/records/` | the long fine-step record that `make ring_step_long` writes and the blocks and lane benches read |
| `doc/` | the logic's description, design review, design notes, the recorded attempts on unmet rows (`doc/attempts/`) and plots |
