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

This first cut runs the whole lane in transistors at the typical corner with codes set by hand.
The logic, the model, the drawn FFE core and hold mode are not built yet, and every row that waits
for them is listed in `signoff/pending`.

## Results

RESULTS_TABLE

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
runs the lane with idle data and moves the fine code until the ring runs within 1.5 fine steps of
500 MHz in the lane's own supply network. The last of these runs gives the snapshot that starts the
ring (its eight nodes and the clock buffers' coupled inputs). A pulse run of the front end gives the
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
