"""Sampler, threshold DAC and demux figures"""
from pathlib import Path

import numpy as np

from support import kit, spice

PERIOD = 2e-9
COMMON_MODE = 1.1
STEP_TIMES_PS = np.arange(0, 221, 20)
DEMUX_PERIODS = 7

LOW = ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3", "r0"]
HIGH = ["d4", "d5", "d6", "d7", "e4", "e5", "e6", "e7", "r1"]
EARLY = [0, 1, 4, 5, 8]
LATE = [2, 3, 6, 7]

# Clock phase of each sampler output q0..q8
SAMPLER_PHASE = [0, 2, 4, 6, 1, 3, 5, 7, 0]


def demux_flops():
    """(name, D net, clock net) of every demux flop, as named in circuits/demux.spice."""
    table = [(f"fe{i}", f"sq{i}", "xdut.kt6") for i in EARLY]
    table += [(f"fl{i}", f"sq{i}", "xdut.kt2") for i in LATE]
    table += [(f"fr{i}", f"xdut.ea{i}", "xdut.kt2") for i in EARLY]
    table += [(f"fh{i}", f"xdut.x{i}", "xdut.ht") for i in range(9)]
    table += [(f"fo{i}", f"xdut.h{i}", "xdut.hb") for i in range(9)]
    table += [(f"fp{i}", f"xdut.x{i}", "xdut.hb") for i in range(9)]
    return table


# Waveform measurements

def crossings(time, wave, level, direction="both"):
    """Times where wave crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.shape != wave.shape:
        raise ValueError("time and wave must be equal-length arrays of two or more points")
    if not np.all(np.isfinite(wave)):
        raise ValueError("wave holds a non-finite value")
    above = wave >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    rising = above[index + 1]
    if direction == "rise":
        index = index[rising]
    elif direction == "fall":
        index = index[~rising]
    elif direction != "both":
        raise ValueError(f"unknown direction {direction}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def clock_to_q(clock_edges, output_edges):
    """Largest delay from a clock edge to the next output transition."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    output_edges = np.asarray(output_edges, dtype=float)
    if clock_edges.size == 0 or output_edges.size == 0:
        raise ValueError("need clock edges and output transitions")
    delays = []
    for edge in output_edges:
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise ValueError("no output transition follows a clock edge")
    return float(np.max(delays))


def window_margins(clock_edges, data_edges):
    """Smallest setup and hold time of data_edges around clock_edges.

    Setup is the time from the last data transition to a clock edge, hold the
    time from the edge to the next data transition. Edges with no data
    transition on one side count as unbounded on that side."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    if clock_edges.size == 0:
        raise ValueError("no clock edge")
    if data_edges.size == 0:
        raise ValueError("the data never toggles, so no margin can be measured")
    setup, hold = np.inf, np.inf
    for edge in clock_edges:
        before = data_edges[data_edges <= edge]
        after = data_edges[data_edges > edge]
        if before.size:
            setup = min(setup, edge - before[-1])
        if after.size:
            hold = min(hold, after[0] - edge)
    return float(setup), float(hold)


def _sweep(step_times, weights):
    """Step times and weights as arrays, checked for shape and order."""
    step_times = np.asarray(step_times, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if step_times.size < 3 or step_times.shape != weights.shape:
        raise ValueError("need three or more step times with one weight each")
    if not np.all(np.diff(step_times) > 0):
        raise ValueError("step times must rise")
    return step_times, weights


def aperture(step_times, weights, low=0.1, high=0.9):
    """Width of the sensitivity window from a swept step response.

    weights[i] is the decision's response to an input step at step_times[i],
    relative to a step long before the clock: 1 for early steps, 0 for late."""
    step_times, weights = _sweep(step_times, weights)
    if not (weights[0] > high and weights[-1] < low):
        raise ValueError("the sweep must start above the high level and end below the low level")
    first = crossings(step_times, weights, high, "fall")[0]
    last = crossings(step_times, weights, low, "fall")[-1]
    return float(last - first)


def aperture_centre(step_times, weights):
    """Time at which the decision weighs a step by one half: the sampling instant."""
    step_times, weights = _sweep(step_times, weights)
    if not (weights[0] > 0.5 > weights[-1]):
        raise ValueError("the sweep must start above one half and end below it")
    return float(crossings(step_times, weights, 0.5, "fall")[0])


def average_capacitance(time, current, voltage, start, period, cycles, phases=40):
    """Charge per volt taken by a slowly ramped input, averaged over the clock phase.

    current flows into the node. The ratio is taken between points one whole
    number of periods apart, so the clocked charge cancels."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if not (time.shape == current.shape == voltage.shape) or time.size < 2:
        raise ValueError("time, current and voltage must be equal-length arrays")
    if start < time[0] or start + cycles * period > time[-1]:
        raise ValueError("the window runs outside the waveform")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    values = []
    for offset in np.linspace(0, period, phases, endpoint=False):
        a = start + offset
        b = a + (cycles - 1) * period
        qa, qb = np.interp([a, b], time, charge)
        va, vb = np.interp([a, b], time, voltage)
        if abs(vb - va) < 1e-6:
            raise ValueError("the input does not move across the window")
        values.append((qb - qa) / (vb - va))
    return float(np.mean(values))


def clock_pin_charge(time, current, edges, before, after):
    """Mean charge drawn from the clock source across each of its rising edges."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal-length arrays")
    if edges.size == 0:
        raise ValueError("no clock edge")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    if edges.min() - before < time[0] or edges.max() + after > time[-1]:
        raise ValueError("an edge window runs outside the waveform")
    values = np.interp(edges + after, time, charge) - np.interp(edges - before, time, charge)
    return float(np.mean(values))


def dac_linearity(codes, levels):
    """Monotonicity and largest step of a DAC transfer given in code order."""
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if codes.size < 2 or codes.shape != levels.shape:
        raise ValueError("need two or more codes with one level each")
    if not np.array_equal(np.sort(codes), np.arange(codes.min(), codes.min() + codes.size)):
        raise ValueError("codes must be consecutive with none missing")
    order = np.argsort(codes)
    steps = np.diff(levels[order])
    return bool(np.all(steps > 0)), float(np.max(np.abs(steps)))


# Bench fragments

def _mos(name, d, g, s, kind, w, nf=1):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    body = "0" if kind == "n" else "vdd"
    return (f"{name} {d} {g} {s} {body} {model} w={w} l=0.15 nf={nf} "
            f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g}\n")


def _clock_driver(name, source, out):
    """Two inverters from a PWL clock, sized like a phase buffer's output."""
    mid = f"{name}_b"
    return (_mos(f"xp{name}1", mid, source, "vdd", "p", 4, 2) + _mos(f"xn{name}1", mid, source, "0", "n", 2)
            + _mos(f"xp{name}2", out, mid, "vdd", "p", 16, 4) + _mos(f"xn{name}2", out, mid, "0", "n", 8, 2))


def _inverter_load(name, node):
    return _mos(f"xp{name}", f"{name}_o", node, "vdd", "p", 1) + _mos(f"xn{name}", f"{name}_o", node, "0", "n", 0.5)


def _pulse(name, node, vdd, delay, period=PERIOD):
    return f"{name} {node} 0 pulse(0 {vdd} {delay:.4e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})\n"


def sampler_deck(corner=None):
    """One sampler toggled by +-20 mV, one with ramped inputs and one on an ideal clock."""
    vdd = kit.vdd(corner)
    points = ["0 0.01"]
    for k in range(1, 12):
        t = 1.5e-9 + PERIOD * (k - 1) + 1e-9
        old, new = (0.01, -0.01) if k % 2 else (-0.01, 0.01)
        points += [f"{t:.4e} {old}", f"{t + 50e-12:.4e} {new}"]
    start, stop = 4e-9, 4e-9 + 8 * PERIOD
    return f"""sampler timing, current and input load
{kit.header(corner)}{kit.cells(['sampler'])}
vsup vdd 0 dc {vdd}
vdut vdut 0 dc {vdd}
vcm cm 0 dc {COMMON_MODE}
{_pulse('vck', 'cksrc', vdd, 0.95e-9)}{_clock_driver('ck', 'cksrc', 'clk')}
* toggled sampler behind 50 ohm legs
vdp inps cm pwl({' '.join(points)})
vdn cm inns pwl({' '.join(points)})
rp inps inp 50
rn inns inn 50
xdut inp inn clk q qb vdut 0 sampler
{_inverter_load('ld', 'q')}
* ramped sampler on ideal sources, decision held at 1
vrp rinp 0 pwl(0 {COMMON_MODE + 0.025} {start:.4e} {COMMON_MODE + 0.025} {stop:.4e} {COMMON_MODE + 0.125})
vrn rinn 0 pwl(0 {COMMON_MODE - 0.025} {start:.4e} {COMMON_MODE - 0.025} {stop:.4e} {COMMON_MODE - 0.125})
xramp rinp rinn clk rq rqb vdd 0 sampler
{_inverter_load('lr', 'rq')}
* sampler on an ideal clock for its clock pin charge
vcl clki 0 pulse(0 {vdd} 0.95e-9 30p 30p 970p {PERIOD})
vci1 cinp 0 dc {COMMON_MODE + 0.01}
vci2 cinn 0 dc {COMMON_MODE - 0.01}
xclk cinp cinn clki cq cqb vdd 0 sampler
{_inverter_load('lc', 'cq')}
.control
tran 5p {stop + 0.1e-9:.4e}
write sampler.raw v(clk) v(q) i(vdut) v(rinp) v(rinn) i(vrp) i(vrn) v(inp) v(inn) v(inps) v(inns) v(clki) i(vcl)
.endc
.end
"""


def aperture_deck(corner=None, step_mv=2.0):
    """Copies of the sampler, each with its own clock driver and a step at its own time.

    A first clock edge with +20 mV on every copy sets all the output latches
    alike, so that the copies differ only in their step."""
    vdd = kit.vdd(corner)
    edge = 3.05e-9
    preset = 0.01
    lines = [f"sampler aperture\n{kit.header(corner)}{kit.cells(['sampler'])}",
             f"vsup vdd 0 dc {vdd}\nvcm cm 0 dc {COMMON_MODE}\n",
             _pulse("vck", "cksrc", vdd, edge - 2e-9 - 25e-12)]
    cases = [("zero", None, 0.0), ("dc", None, step_mv)] + [(f"s{i}", t, step_mv) for i, t in enumerate(STEP_TIMES_PS)]
    for name, t, level in cases:
        at = edge - 0.5e-9 if t is None else edge + 40e-12 + t * 1e-12
        release = edge - 1.0e-9
        wave = (f"pwl(0 {preset} {release:.5e} {preset} {release + 20e-12:.5e} 0 "
                f"{at:.5e} 0 {at + 1e-12:.5e} {level / 2000:.6g})")
        lines.append(f"vp{name} p{name} cm {wave}\nvn{name} cm n{name} {wave}\n")
        lines.append(_clock_driver(f"c{name}", "cksrc", f"k{name}"))
        lines.append(f"x{name} p{name} n{name} k{name} q{name} qb{name} vdd 0 sampler\n")
        lines.append(_inverter_load(f"l{name}", f"q{name}"))
    saves = " ".join(f"v(x{name}.on) v(x{name}.op)" for name, _, _ in cases)
    lines.append(f".control\ntran 5p {edge + 0.85e-9:.4e}\nwrite aperture.raw v(kzero) {saves}\n.endc\n.end\n")
    return "".join(lines)


def dac_deck(corner=None):
    vdd = kit.vdd(corner)
    sources = "".join(f"vc{i} c{i} 0 dc 0\n" for i in range(6))
    return f"""threshold DAC transfer
{kit.header(corner)}{kit.cells(['threshold_dac'])}
vsup vdd 0 dc {vdd}
{sources}xdut c0 c1 c2 c3 c4 c5 thrp thrn vdd 0 threshold_dac
.control
let code = 0
let diff = vector(64)
let mid = vector(64)
let supply = vector(64)
while code < 64
  let rest = code
  let i = 0
  while i < 6
    let level = (rest - 2 * floor(rest / 2)) * {vdd}
    alter vc$&i dc = level
    let rest = floor(rest / 2)
    let i = i + 1
  end
  op
  let diff[code] = v(thrp) - v(thrn)
  let mid[code] = (v(thrp) + v(thrn)) / 2
  let supply[code] = -i(vsup)
  destroy all
  let code = code + 1
end
set width=200
print diff mid supply > dac.txt
.endc
.end
"""


def demux_pattern(periods=DEMUX_PERIODS, seed=7):
    """One random bit per clock phase slot, 8 slots a period.

    Every slot toggles between periods 3 and 4 and between periods 2 and 5, so
    that every flop, the clk250 ones included, sees its data move
    inside the measured window."""
    slots = np.random.default_rng(seed).integers(0, 2, size=(periods, 8))
    for k in range(8):
        first = k % 2
        slots[2:6, k] = [first, first, 1 - first, 1 - first]
    return slots.reshape(-1)


def demux_deck(corner=None, bits=None, clk250_delay=150e-12, clk250_odd=False, amplitude=0.06):
    """Nine samplers and the demux, input at one symbol per clock phase so that every bit is known."""
    vdd = kit.vdd(corner)
    bits = demux_pattern() if bits is None else np.asarray(bits)
    start = 1e-9
    slot = PERIOD / 8
    # Centre each symbol on its phase's sampling instant (driver delay about 40 ps)
    points = []
    level = 0.0
    for n, bit in enumerate(bits):
        t = start + n * slot + 40e-12 - slot / 2
        new = amplitude / 2 if bit else -amplitude / 2
        points += [f"{max(t - 20e-12, 0):.5e} {level:.5g}", f"{t + 20e-12:.5e} {new:.5g}"]
        level = new
    stop = start + len(bits) * slot
    lines = [f"sampler and demux retiming\n{kit.header(corner)}"
             f"{kit.cells(['sampler', 'error_sampler', 'demux'])}",
             f"vsup vdd 0 dc {vdd}\nvdmx vdmx 0 dc {vdd}\nvcm cm 0 dc {COMMON_MODE}\n",
             f"vdp ps cm pwl({' '.join(points)})\nvdn cm ns pwl({' '.join(points)})\n",
             "rp ps y0p 25\nrn ns y0n 25\ncyp y0p 0 20f\ncyn y0n 0 20f\n",
             f"vtp thrp 0 dc {COMMON_MODE}\nvtn thrn 0 dc {COMMON_MODE}\n"]
    for k in range(8):
        lines.append(_pulse(f"vck{k}", f"cs{k}", vdd, start + k * slot - 25e-12))
        lines.append(_clock_driver(f"c{k}", f"cs{k}", f"clk{k}"))
    first = start + (PERIOD if clk250_odd else 0) + clk250_delay - 25e-12
    lines.append(_pulse("vck250", "cs250", vdd, first, 2 * PERIOD))
    lines.append(_clock_driver("c250", "cs250", "clk250"))
    for i, phase in enumerate(SAMPLER_PHASE[:8]):
        lines.append(f"xs{i} y0p y0n clk{phase} sq{i} sqb{i} vdd 0 sampler\n")
    lines.append("xs8 y0p y0n thrp thrn clk0 sq8 sqb8 vdd 0 error_sampler\n")
    outputs = LOW[:4] + HIGH[:4] + LOW[4:8] + HIGH[4:8] + ["r0", "r1"]
    lines.append("xdut " + " ".join(f"sq{i}" for i in range(9)) + " "
                 + " ".join(f"clk{k}" for k in range(8)) + " clk250 " + " ".join(outputs) + " vdmx 0 demux\n")
    for name in outputs:
        lines.append(_inverter_load(f"l{name}", name))
    nets = sorted({d for _, d, _ in demux_flops()} | {c for _, _, c in demux_flops()})
    saves = " ".join(f"v({n})" for n in ["clk0", "clk250"] + nets + outputs) + " i(vdmx)"
    lines.append(f".control\ntran 50p {stop + 3 * PERIOD:.4e}\nwrite demux.raw {saves}\n.endc\n.end\n")
    return "".join(lines)


# Evaluation

def _sampler_part(folder, corner):
    vdd = kit.vdd(corner)
    spice.run(sampler_deck(corner), folder, "sampler")
    plot = spice.read_raw(Path(folder) / "sampler.raw")
    time = spice.wave(plot, "time")
    edges = crossings(time, spice.wave(plot, "v(clk)"), vdd / 2, "rise")
    q_edges = crossings(time, spice.wave(plot, "v(q)"), vdd / 2)
    q_edges = q_edges[q_edges > edges[1]]
    if q_edges.size < 6:
        raise ValueError(f"the toggled sampler switched only {q_edges.size} times")
    delay = clock_to_q(edges, q_edges)
    window = (time >= 4e-9) & (time <= 4e-9 + 8 * PERIOD)
    current = -spice.wave(plot, "i(vdut)")[window]
    t = time[window]
    average = float(np.sum(np.diff(t) * 0.5 * (current[1:] + current[:-1])) / (t[-1] - t[0]))
    caps = [average_capacitance(time, -spice.wave(plot, f"i(vr{side})"), spice.wave(plot, f"v(rin{side})"),
                                4e-9, PERIOD, 8) for side in "pn"]
    clock_edges = crossings(time, spice.wave(plot, "v(clki)"), vdd / 2, "rise")
    clock_charge = clock_pin_charge(time, -spice.wave(plot, "i(vcl)"), clock_edges[1:], 100e-12, 400e-12)
    seen = spice.wave(plot, "v(inp)") - spice.wave(plot, "v(inn)")
    driven = spice.wave(plot, "v(inps)") - spice.wave(plot, "v(inns)")
    common = 0.5 * (spice.wave(plot, "v(inp)") + spice.wave(plot, "v(inn)")) - COMMON_MODE
    kick = float(np.max(np.abs(seen - driven)[window]))
    kick_common = float(np.max(np.abs(common[window])))
    return {"clock_to_q_ps": delay * 1e12, "current_ma": average * 1e3,
            "clock_cap_ff": clock_charge / vdd * 1e15, "kickback_diff_mv": kick * 1e3, "kickback_common_mv": kick_common * 1e3,
            "input_cap_ff": float(np.mean(caps)) * 1e15, "input_cap_p_ff": caps[0] * 1e15,
            "input_cap_n_ff": caps[1] * 1e15}


def _aperture_splits(folder, corner):
    """Clock edge, latch splits and the instant to read them, from the aperture run in folder"""
    plot = spice.read_raw(Path(folder) / "aperture.raw")
    time = spice.wave(plot, "time")
    vdd = kit.vdd(corner)
    edge = crossings(time, spice.wave(plot, "v(kzero)"), vdd / 2, "rise")[-1]

    def split(name):
        return spice.wave(plot, f"v(x{name}.on)") - spice.wave(plot, f"v(x{name}.op)")

    zero = split("zero")
    full = split("dc") - zero
    # Observe while the latch is still linear: the full step has grown to 50 mV
    grown = np.flatnonzero((np.abs(full) > 0.05) & (time > edge))
    if grown.size == 0:
        raise ValueError("the latch never resolved the step")
    return edge, split, zero, full, grown[0]


def _aperture_part(folder, corner):
    spice.run(aperture_deck(corner), folder, "aperture")
    edge, split, zero, full, observe = _aperture_splits(folder, corner)
    weights = [(split(f"s{i}")[observe] - zero[observe]) / full[observe] for i in range(len(STEP_TIMES_PS))]
    # A step at t contributes what the sampler sees after t: 1 - F(t)
    times = edge + 40e-12 + STEP_TIMES_PS * 1e-12
    width = aperture(times, weights)
    centre = aperture_centre(times, weights) - edge
    return {"aperture_ps": width * 1e12, "aperture_centre_ps": centre * 1e12}


def dac_table(folder):
    """Differential threshold, common mode and supply current per code from the DAC run in folder"""
    rows = [line.split() for line in (Path(folder) / "dac.txt").read_text().splitlines()]
    table = np.array([[float(x) for x in row] for row in rows if len(row) == 4 and row[0].isdigit()])
    if table.shape != (64, 4):
        raise ValueError(f"dac.txt holds {table.shape} values, not 64 codes")
    if not np.array_equal(table[:, 0], np.arange(64)) or not np.all(np.isfinite(table)):
        raise ValueError("dac.txt does not hold codes 0 to 63 in order with finite values")
    return table[:, 1], table[:, 2], table[:, 3]


def aperture_offset(zero, full, step):
    """Input offset from the latch's split with no input and the split that a small step adds

    Both splits are read at one instant while the latch is still linear, so
    the decision is the sign of input + offset.
    """
    zero, full, step = (float(v) for v in (zero, full, step))
    if not all(np.isfinite([zero, full, step])) or full == 0 or step == 0:
        raise ValueError("the splits and the step must be finite and the step's split nonzero")
    if abs(zero) >= abs(full):
        raise ValueError("the offset reaches the step's size, where the split is no longer linear")
    return step * zero / full


def input_offset(folder, corner=None, step_mv=2.0):
    """Systematic input offset of the sampler from the aperture run in folder"""
    _, _, zero, full, observe = _aperture_splits(folder, corner)
    return aperture_offset(zero[observe], full[observe], step_mv * 1e-3)


def _dac_part(folder, corner):
    spice.run(dac_deck(corner), folder, "dac")
    diff, mid, supply = dac_table(folder)
    monotonic, step = dac_linearity(np.arange(64), diff)
    return {"dac_monotonic": monotonic, "dac_step_mv": step * 1e3, "dac_full_scale_mv": diff[-1] * 1e3,
            "dac_zero_mv": diff[0] * 1e3, "dac_common_mode_v": float(np.mean(mid)),
            "dac_current_ua": float(np.max(supply)) * 1e6}


def expected_words(bits, periods):
    """The 18 outputs expected for a word made of periods p and p + 1."""
    slots = np.asarray(bits).reshape(-1, 8)
    words = {}
    for p in range(len(slots) - 1):
        word = {}
        for half, names in ((p, LOW), (p + 1, HIGH)):
            row = slots[half]
            for j in range(4):
                word[names[j]] = row[2 * j]
                word[names[4 + j]] = row[2 * j + 1]
            word[names[8]] = row[0]
        words[p] = word
    return words


def decode_words(time, outputs, clk250, vdd, settle=8e-9):
    """Output bits just before every rise of clk250 after settle."""
    rises = crossings(time, clk250, vdd / 2, "rise")
    rises = rises[rises > settle]
    found = []
    for t in rises:
        found.append({name: int(np.interp(t - 50e-12, time, wave) > vdd / 2) for name, wave in outputs.items()})
    return rises, found


def _demux_part(folder, corner, clk250_delay=150e-12, clk250_odd=False):
    vdd = kit.vdd(corner)
    bits = demux_pattern()
    spice.run(demux_deck(corner, bits, clk250_delay, clk250_odd), folder, "demux")
    plot = spice.read_raw(Path(folder) / "demux.raw")
    time = spice.wave(plot, "time")
    settle = 1e-9 + 3 * PERIOD
    setup, hold = np.inf, np.inf
    worst = {}
    for name, data, clock in demux_flops():
        edges = crossings(time, spice.wave(plot, f"v({clock})"), vdd / 2, "rise")
        edges = edges[edges > settle]
        toggles = crossings(time, spice.wave(plot, f"v({data})"), vdd / 2)
        toggles = toggles[toggles > settle - PERIOD]
        if toggles.size == 0:
            raise ValueError(f"the data of flop {name} never toggles in the run")
        s, h = window_margins(edges, toggles)
        worst[name] = (s, h)
        setup, hold = min(setup, s), min(hold, h)
    outputs = {n: spice.wave(plot, f"v({n})") for n in LOW + HIGH}

    # Margins of the outputs at the rise of clk250, where the logic takes them
    rises = crossings(time, spice.wave(plot, "v(clk250)"), vdd / 2, "rise")
    rises = rises[rises > settle + PERIOD]
    out_setup, out_hold = np.inf, np.inf
    for wave in outputs.values():
        toggles = crossings(time, wave, vdd / 2)
        if toggles.size:
            s, h = window_margins(rises, toggles)
            out_setup, out_hold = min(out_setup, s), min(out_hold, h)
    rises, found = decode_words(time, outputs, spice.wave(plot, "v(clk250)"), vdd, settle + 2 * PERIOD)
    words = expected_words(bits, DEMUX_PERIODS)
    best = None
    for shift in range(-8, 2):
        errors = 0
        checked = 0
        for k, (t, word) in enumerate(zip(rises, found)):
            p = int(round((t - 1e-9) / PERIOD)) + shift
            if p not in words:
                continue
            checked += 1
            errors += sum(word[n] != words[p][n] for n in word)
        if checked >= 2 and (best is None or errors < best[0]):
            best = (errors, checked, shift)
    if best is None:
        raise ValueError("no complete demux word in the run")
    window = time > settle
    t = time[window]
    current = -spice.wave(plot, "i(vdmx)")[window]
    average = float(np.sum(np.diff(t) * 0.5 * (current[1:] + current[:-1])) / (t[-1] - t[0]))
    tightest_setup = min(worst, key=lambda n: worst[n][0])
    tightest_hold = min(worst, key=lambda n: worst[n][1])
    return {"demux_setup_ns": setup * 1e9, "demux_hold_ns": hold * 1e9,
            "output_setup_ns": out_setup * 1e9, "output_hold_ns": out_hold * 1e9,
            "demux_setup_flop": tightest_setup, "demux_hold_flop": tightest_hold,
            "demux_bit_errors": best[0], "demux_words_checked": best[1], "demux_latency_periods": -best[2],
            "demux_current_ma": average * 1e3}


def sampler_figures(folder, corner=None, demux=True):
    """Aperture, input load, clock-to-q, current, DAC transfer and demux margins at one corner."""
    name = corner or kit.corner()
    folder = Path(folder)
    figures = {}
    print(f"sampler: timing and input load at {name}", flush=True)
    figures.update(_sampler_part(folder / "sampler", corner))
    print(f"sampler: aperture at {name}", flush=True)
    figures.update(_aperture_part(folder / "aperture", corner))
    print(f"sampler: threshold DAC at {name}", flush=True)
    figures.update(_dac_part(folder / "dac", corner))
    if demux:
        print(f"sampler: demux retiming at {name}", flush=True)
        figures.update(_demux_part(folder / "demux", corner))
    return figures
