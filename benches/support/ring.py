"""Ring oscillator, its bias and the FFE delay cell"""
import os
from pathlib import Path

import numpy as np

from support import kit, spice

BANDS = 16
FINES = 256
IREF = 50e-6
CLOCK_LOAD = 15e-15
NODE_LOAD = 15e-15

# Transient settings for the frequency run
SETTLE = 16e-9
CYCLES = 6
STEP = 10e-12
LONGEST_PERIOD = 2.6e-9
# Band 0 at the slow corners runs near 340 MHz, beyond the short run's window; its long run is this much longer
SLOWEST_PERIOD = 4.0e-9

# Short frequency run: from a kick the ring's period settles by a factor of about 3 a period (0.29 to 0.35 over
# 23 runs at tt, ss and ff), so five periods from 7 ns fix the settled period by a geometric fit. On those runs,
# each 34 ns long, the fit to 20 ns read within 4.1 ppm of the mean period after 26 ns, where six periods from
# 16 ns read within 3.9 ppm.
FIT_START = 7e-9
FIT_PERIODS = 5
FIT_RATIOS = np.linspace(0.01, 0.95, 941)
# A fit outside these is not trusted, and the long run decides
FIT_RATIO_MAX = 0.6
FIT_REACH_MAX = 300e-6

# Frequency against tail current near 500 MHz at tt, the first guess of the search
ALPHA = 0.28

# Band bank: bit k of the band code takes BANK_WEIGHTS[k] units of gate capacitance off each ring node, so band 0
# carries the whole bank. The weights are binary, so every band step is one unit. BANK_UNIT is a unit over the rest
# of a node's capacitance, as drawn.
BANK_WEIGHTS = (1, 2, 4, 8)
BANK_UNIT = 0.034

# Tail current span of one fine code at band 15, as the fine DAC in ring_bias sets it. The fine diode takes
# FINE_UNITS units at band 15 and BANK_FINE_UNITS[k] more for each band bit that is low, so the span follows the
# band's own step.
FINE_SPAN = 0.238 / 255
FINE_UNITS = 40
BANK_FINE_UNITS = (1, 3, 6, 11)

# Codes kept clear of either end of the fine range by the ring search
EDGE = 16


def bits(code, count):
    code = int(code)
    if not 0 <= code < 2 ** count:
        raise ValueError(f"code {code} does not fit in {count} bits")
    return [(code >> k) & 1 for k in range(count)]


def bank_units(band):
    """Units of the band bank left on each ring node at a band code"""
    return sum(weight for weight, bit in zip(BANK_WEIGHTS, bits(band, 4)) if not bit)


def fine_units(band):
    """Units of the fine DAC's reference diode at a band code"""
    return FINE_UNITS + sum(units for units, bit in zip(BANK_FINE_UNITS, bits(band, 4)) if not bit)


def current_factor(band, fine):
    """Tail current at (band, fine) over the tail at fine 0, which no band moves"""
    bits(fine, 8)
    return 1 + FINE_SPAN * FINE_UNITS / fine_units(band) * int(fine)


def nominal_factor(band, fine, alpha=ALPHA, unit=BANK_UNIT):
    """Nominal frequency at (band, fine) over that at band 15 and fine 0"""
    return current_factor(band, fine) ** alpha / (1 + unit * bank_units(band))


def _supply(corner):
    return kit.vdd(corner) if corner else kit.vdd()


def _header(corner):
    return kit.header(corner) if corner else kit.header()


def code_sources(band, fine, vdd):
    lines = [f"vb{k} b{k} 0 {vdd * bit:g}" for k, bit in enumerate(bits(band, 4))]
    lines += [f"vf{k} f{k} 0 {vdd * bit:g}" for k, bit in enumerate(bits(fine, 8))]
    return "\n".join(lines) + "\n"


def ring_netlist(band, fine, loads=True, vdd=None):
    """Ring, bias, codes, reference and loads on vddr, vddc and ground

    The caller supplies vddr (ring and bias), vddc (clock buffers, reference)
    and vdda (FFE bias load), all against node 0.
    """
    vdd = vdd if vdd is not None else _supply(None)
    leaves = ["ring_stage", "ring_bias", "ffe_bias"]
    buffers = loads and _leaf_ready("clock_buffer")
    if buffers:
        leaves.append("clock_buffer")
    lines = [kit.cells(leaves) + kit.parents(["ring"]).rstrip(),
             "",
             "* codes and reference",
             code_sources(band, fine, vdd).rstrip(),
             f"iref vddc iref {IREF:g}",
             "",
             "* bias and ring",
             "xbias iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 vbn vbp iffe ibuf iload iff iffn vddr 0 ring_bias",
             "xring vbn vbp b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 vddr 0 ring",
             "",
             "* gain loop, which sets the ring's loads through iload",
             "xffebias iffe fvbn fvbp iload iff iffn vdda 0 ffe_bias",
             "xbufdiode ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98",
             ""]
    if buffers:
        lines.append("* clock buffers")
        for k in range(8):
            lines.append(f"xck{k} p{k} p{(k + 4) % 8} clk{k} vddc 0 clock_buffer")
            lines.append(f"cck{k} clk{k} 0 {CLOCK_LOAD:g}")
    elif loads:
        lines.append("* stand-in load per ring node")
        lines += [f"cload{k} p{k} 0 {NODE_LOAD:g}" for k in range(8)]
    return "\n".join(lines) + "\n"


def _ring_deck(band, fine, corner, stop, saves, vddr_shift=0.0):
    vdd = _supply(corner)
    body = ring_netlist(band, fine, True, vdd)
    supplies = f"vddr vddr 0 {vdd + vddr_shift:.6g}\nvddc vddc 0 {vdd:g}\nvdda vdda 0 {vdd:g}\n"
    # Start from the operating point with a differential nudge; a balanced ring can sit there for many cycles
    ic = f".ic v(p0)={vdd:g} v(p4)={vdd - 0.4:g}\n"
    return (f"* ring frequency\n{_header(corner)}{body}{supplies}{ic}"
            f".control\nset filetype=binary\ntran {STEP:g} {stop:g} 0 {STEP:g}\n"
            f"write ring.raw {' '.join(saves)}\n.endc\n.end\n")


class FewEdges(ValueError):
    """A run too short for the ring's period"""


def crossings(time, wave, rising=True):
    """Times where wave crosses zero, linearly interpolated"""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.ndim != 1 or time.size != wave.size or time.size < 2:
        raise ValueError("time and wave must be 1-D arrays of one length")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(time) <= 0):
        raise ValueError("wave holds non-finite values or time is not increasing")
    if rising:
        index = np.where((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    else:
        index = np.where((wave[:-1] > 0) & (wave[1:] <= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency_from_wave(time, wave, settle=SETTLE, cycles=CYCLES):
    """Mean frequency over the first `cycles` full periods after `settle`"""
    edges = crossings(time, wave)
    edges = edges[edges >= settle]
    if edges.size < cycles + 1:
        raise ValueError(f"only {edges.size} rising crossings after {settle * 1e9:g} ns, "
                         f"{cycles + 1} needed")
    return float(cycles / (edges[cycles] - edges[0]))


def settled_period(periods, ratios=FIT_RATIOS):
    """Settled value of periods that approach it geometrically: p_k = p + a r^k, least squares

    Returns (p, r). For each r of the grid the fit is linear in p and a.
    """
    periods = np.asarray(periods, float)
    if periods.ndim != 1 or periods.size < 4 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("need at least four finite, positive periods")
    k = np.arange(periods.size)
    best = None
    for r in ratios:
        a = np.vstack([np.ones(periods.size), r ** k]).T
        coef = np.linalg.lstsq(a, periods, rcond=None)[0]
        error = float(np.sum((a @ coef - periods) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coef[0]), float(r))
    return best[1], best[2]


def fitted_frequency(time, wave, start=FIT_START, count=FIT_PERIODS):
    """Settled frequency from count periods after start, or None when the fit is not to be trusted"""
    edges = crossings(time, wave)
    edges = edges[edges >= start]
    if edges.size < count + 1:
        raise FewEdges(f"only {edges.size} rising crossings after {start * 1e9:g} ns, {count + 1} needed")
    periods = np.diff(edges[:count + 1])
    period, ratio = settled_period(periods)
    if not 0 < ratio <= FIT_RATIO_MAX or abs(period / periods[-1] - 1) > FIT_REACH_MAX:
        return None
    return 1 / period


def measure_frequency(folder, band, fine, corner=None, vddr_shift=0.0):
    """Ring frequency at (band, fine), in Hz

    The ring starts from its operating point with a small kick, and the five
    periods of phase 0 after 7 ns give the settled period by a geometric fit
    (settled_period); where that fit is not trusted a long run times six
    periods after 16 ns. With the long run, fine codes 0, 1 and 2 (tt, band 5)
    read 118.2 ppm apart both times, so the resolution is a few ppm. The 10 ps
    step reads 86 ppm low in absolute terms against a 2 ps step with 12 periods
    after 30 ns (tt, 500 MHz).
    """
    folder = Path(folder)
    name = corner or kit.corner()
    shifted = f", vddr {vddr_shift * 1e3:+.1f} mV" if vddr_shift else ""
    print(f"ring: band {band} fine {fine} at {name}{shifted}", flush=True)
    spice.run(frequency_deck(band, fine, corner, vddr_shift=vddr_shift), folder, "ring")
    slow = False
    try:
        freq = frequency_from_raw(folder / "ring.raw")
    except FewEdges:
        freq, slow = None, True
        print("ring: too slow for the short run; a longer run decides", flush=True)
    if freq is None:
        if not slow:
            print("ring: the short run's periods do not settle geometrically; a long run decides", flush=True)
        spice.run(frequency_deck(band, fine, corner, short=False, vddr_shift=vddr_shift, slow=slow), folder,
                  "ring_long")
        freq = frequency_from_raw(folder / "ring.raw", short=False)
    print(f"ring: {freq / 1e6:.3f} MHz", flush=True)
    return freq


def pick_band(freqs, target):
    """Band whose fine range holds target farthest from its ends

    freqs maps band to (f at fine 0, f at fine 255). A band that misses target
    scores by how far outside it falls, so the nearest band wins when none holds it.
    """
    if not freqs:
        raise ValueError("no band measured")
    best, score = None, None
    for band, (low, high) in freqs.items():
        if not low < high:
            raise ValueError(f"band {band}: fine 255 is not above fine 0")
        value = min(target - low, high - target) / (high - low)
        if score is None or value > score:
            best, score = band, value
    return best


def find_codes(folder, target=500e6, corner=None, runs=5):
    """Band then fine code for target, in at most `runs` ring runs

    The first run sits mid band and mid fine. The nominal bank and
    f ~ I ** ALPHA give the band that centres target in its fine span and a fine
    code. Each later run refits the scale (and ALPHA, once two runs in one band
    lie 2% of current apart), keeps the band while target stays EDGE codes inside
    its fine span and otherwise moves to the band that centres it.
    """
    folder = Path(folder)
    measured = []
    alpha = ALPHA
    band, fine = 7, 128
    while True:
        freq = measure_frequency(folder / f"run{len(measured) + 1}", band, fine, corner)
        measured.append((band, fine, freq))
        same = [m for m in measured[:-1] if m[0] == band]
        if same:
            ratio = current_factor(band, fine) / current_factor(band, same[-1][1])
            if abs(np.log(ratio)) > 0.02:
                alpha = float(np.clip(np.log(freq / same[-1][2]) / np.log(ratio), 0.1, 1.0))
        if abs(freq / target - 1) < 0.5 * FINE_SPAN * alpha or len(measured) >= runs:
            break

        # Place target on the ladder through this run
        scale = freq / nominal_factor(band, fine, alpha)

        def fine_in(b):
            want = (target / scale * (1 + BANK_UNIT * bank_units(b))) ** (1 / alpha)
            return (want - 1) / (current_factor(b, 1) - 1)

        if len(measured) == 1 or not EDGE <= fine_in(band) <= FINES - 1 - EDGE:
            spans = {b: (scale * nominal_factor(b, 0, alpha), scale * nominal_factor(b, FINES - 1, alpha))
                     for b in range(BANDS)}
            band = pick_band(spans, target)
        following = int(np.clip(round(fine_in(band)), 0, FINES - 1))
        if any(m[:2] == (band, following) for m in measured):
            break
        fine = following

    band, fine, freq = min(measured, key=lambda m: abs(m[2] - target))
    print(f"ring: band {band} fine {fine} gives {freq / 1e6:.3f} MHz after {len(measured)} runs",
          flush=True)
    return dict(band=band, fine=fine, freq=freq, runs=len(measured), alpha=alpha, points=measured)


def band_edges(folder, corner=None):
    """Frequency at band 0 fine 0 and band 15 fine 255, with the margins to 500 MHz"""
    folder = Path(folder)
    low = measure_frequency(folder / "low", 0, 0, corner)
    high = measure_frequency(folder / "high", BANDS - 1, FINES - 1, corner)
    return dict(f_low=low, f_high=high,
                margin_low_pct=100 * (500e6 - low) / 500e6,
                margin_high_pct=100 * (high - 500e6) / 500e6)


def _bias_block(band, fine, vdd):
    return (f"vddr vddr 0 {vdd:g}\nvddc vddc 0 {vdd:g}\nvdda vdda 0 {vdd:g}\n"
            + code_sources(band, fine, vdd)
            + f"iref vddc iref {IREF:g}\n"
            "xbias iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 vbn vbp iffe ibuf iload iff iffn vddr 0 ring_bias\n"
            "xffebias iffe fvbn fvbp iload iff iffn vdda 0 ffe_bias\n"
            "xbufdiode ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98\n")


def slope_at_zero(x, y):
    """Slope of y against x at x = 0 from a centred fit of the points within 10 mV"""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size != y.size or x.size < 3:
        raise ValueError("x and y must have one length of at least 3")
    near = np.abs(x) <= 0.0105
    if near.sum() < 3 or x[near].min() >= 0 or x[near].max() <= 0:
        raise ValueError("the sweep does not bracket zero with three points within 10 mV")
    return float(np.polyfit(x[near], y[near], 1)[0])


def compression_point(vin, vout, gain, limit_db=-1.0):
    """Smallest differential input (Vppd) where vout/(gain*vin) falls by 1 dB

    vin is the differential input sweep (V), vout the differential output. Returns
    twice the input amplitude at the crossing, or None when the sweep never compresses.
    """
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    if vin.size != vout.size or vin.size < 3 or gain <= 0:
        raise ValueError("sweep arrays must match and the gain must be positive")
    worst = None
    for sign in (1, -1):
        side = sign * vin > 1e-3
        x = sign * vin[side]
        y = sign * vout[side]
        order = np.argsort(x)
        x, y = x[order], y[order]
        ratio = 20 * np.log10(np.maximum(y, 1e-12) / (gain * x))
        below = np.where(ratio < limit_db)[0]
        if below.size == 0:
            continue
        i = below[0]
        if i == 0:
            point = x[0]
        else:
            point = np.interp(limit_db, [ratio[i], ratio[i - 1]], [x[i], x[i - 1]])
        worst = point if worst is None else min(worst, point)
    return None if worst is None else float(2 * worst)


def stage_gain(folder, band, fine, corner=None):
    """Small-signal DC gain of ring_stage at the bias of (band, fine), loaded by a stage"""
    folder = Path(folder)
    vdd = _supply(corner)
    print(f"ring: stage gain at band {band} fine {fine}", flush=True)
    deck = (f"* ring stage gain\n{_header(corner)}{kit.cells(['ring_stage', 'ring_bias', 'ffe_bias'])}"
            + _bias_block(band, fine, vdd)
            + "xref cm cm cm cm vbn vbp b0 b1 b2 b3 vddr 0 ring_stage\n"
            "vd d 0 0\ne1 ip cm d 0 0.5\ne2 in cm d 0 -0.5\n"
            "xdut ip in op on vbn vbp b0 b1 b2 b3 vddr 0 ring_stage\n"
            "xnext op on n1 n2 vbn vbp b0 b1 b2 b3 vddr 0 ring_stage\n"
            f".control\nset filetype=binary\n{kit.CONTINUED_SWEEP}dc vd -0.05 0.05 0.001\nwrite gain.raw v(op) v(on)\n"
            ".endc\n.end\n")
    spice.run(deck, folder, "gain")
    plot = spice.read_raw(folder / "gain.raw")
    vin = np.linspace(-0.05, 0.05, 101)
    vout = spice.wave(plot, "v(op)") - spice.wave(plot, "v(on)")
    if vout.size != vin.size:
        raise ValueError(f"gain sweep has {vout.size} points, expected {vin.size}")
    gain = slope_at_zero(vin, vout)
    print(f"ring: stage gain {gain:.3f}", flush=True)
    return gain


# Ring stage load over the delay cell's load as drawn: 7 load segments a side against 15
LOAD_RATIO = 7 / 15


def load_conductance(vdiff, pair_gds):
    """A half stage's load conductance from the differential voltage of a balanced unit current injection

    One ampere into each output in opposite phase leaves the tail still, so
    each side's node sees its load and its pair device's drain conductance.
    """
    vdiff = abs(complex(vdiff))
    pair_gds = float(pair_gds)
    if not np.isfinite(vdiff) or vdiff <= 0 or not np.isfinite(pair_gds) or pair_gds < 0:
        raise ValueError(f"a differential response of {vdiff} V and a pair gds of {pair_gds} S make no conductance")
    load = 2 / vdiff - pair_gds
    if load <= 0:
        raise ValueError(f"the pair's gds of {pair_gds} S exceeds the node's whole conductance {2 / vdiff} S")
    return load


def load_ratio_error_pct(ring_load, cell_load, drawn=LOAD_RATIO):
    """Ring stage load conductance over the cell's, against the drawn ratio, in percent"""
    if not all(np.isfinite(x) and x > 0 for x in (ring_load, cell_load, drawn)):
        raise ValueError("load conductances and the drawn ratio must be positive and finite")
    return 100 * (ring_load / cell_load / drawn - 1)


def stage_loads(folder, band, fine, corner=None):
    """Load conductance of a ring stage and of a delay cell, each at its own drop, at the bias of (band, fine)

    Each stage sits at its balanced operating point (inputs at the common
    mode of a stage closed on itself) on its own gate generator, and takes a
    1 kHz unit current into each output in opposite phase. The pair's drain
    conductance at the operating point is taken off.
    """
    from support import ffe

    folder = Path(folder)
    vdd = _supply(corner)
    print(f"ring: load conductance of a ring stage and a delay cell at band {band} fine {fine}", flush=True)
    text = ffe.netlist_text() if os.environ.get("SIGNOFF_NETLIST") else "".join(
        (kit.ROOT / "circuits" / f"{name}.spice").read_text() for name in ("ring_stage", "ffe_delay"))
    probes = {}
    for instance, subckt in (("xrs", "ring_stage"), ("xcs", "ffe_delay")):
        probes[instance] = [f"@m.{instance}.{name}.m{model}[gds]" if name.startswith("x") else f"@m.{instance}.{name}[gds]"
                            for name, model in ffe.pair_devices(text, subckt)]
    deck = (f"* stage loads\n{_header(corner)}{kit.cells(['ring_stage', 'ffe_delay', 'ring_bias', 'ffe_bias'])}"
            + _bias_block(band, fine, vdd)
            + "xrref rcm rcm rcm rcm vbn vbp b0 b1 b2 b3 vddr 0 ring_stage\n"
            "xrs rcm rcm rop ron vbn vbp b0 b1 b2 b3 vddr 0 ring_stage\n"
            "irp 0 rop dc 0 ac 1\nirn 0 ron dc 0 ac 1 180\n"
            "xcref ccm ccm ccm ccm fvbn fvbp b0 b1 b2 b3 vdda 0 ffe_delay\n"
            "xcs ccm ccm cop con fvbn fvbp b0 b1 b2 b3 vdda 0 ffe_delay\n"
            "icp 0 cop dc 0 ac 1\nicn 0 con dc 0 ac 1 180\n"
            ".control\nop\nprint v(vddr) v(rop) v(vdda) v(cop) "
            + " ".join(p for names in probes.values() for p in names)
            + "\nac lin 1 1k 1k\nlet ring_vdiff = mag(v(rop) - v(ron))\nlet cell_vdiff = mag(v(cop) - v(con))\n"
            "print ring_vdiff cell_vdiff\n.endc\n.end\n")
    spice.run(deck, folder, "loads")
    found = spice.measures(folder / "loads.log")
    wanted = ["ring_vdiff", "cell_vdiff", "v(rop)", "v(cop)"] + [p for names in probes.values() for p in names]
    missing = [name for name in wanted if name.lower() not in {k.lower() for k in found}]
    if missing:
        raise spice.SimulationError(f"the load run printed no {', '.join(missing)}")
    lower = {k.lower(): v for k, v in found.items()}
    gds = {instance: float(np.mean([lower[p.lower()] for p in names])) for instance, names in probes.items()}
    ring_load = load_conductance(lower["ring_vdiff"], gds["xrs"])
    cell_load = load_conductance(lower["cell_vdiff"], gds["xcs"])
    error = load_ratio_error_pct(ring_load, cell_load)
    print(f"ring: ring load {ring_load * 1e3:.4f} mS at {vdd - lower['v(rop)']:.3f} V, cell load "
          f"{cell_load * 1e3:.4f} mS at {vdd - lower['v(cop)']:.3f} V, {error:+.2f}% against the drawn ratio",
          flush=True)
    return dict(ring_load_ms=ring_load * 1e3, cell_load_ms=cell_load * 1e3,
                ring_load_drop_v=vdd - lower["v(rop)"], cell_load_drop_v=vdd - lower["v(cop)"],
                load_ratio_error_pct=error)


def group_delay(freq, response):
    """Group delay (s) at the lowest two frequencies of an ac response"""
    freq = np.asarray(freq, float)
    response = np.asarray(response, complex)
    if freq.size < 2 or freq.size != response.size or np.any(np.diff(freq) <= 0):
        raise ValueError("need an increasing frequency list matching the response")
    phase = np.unwrap(np.angle(response))
    return float(-(phase[1] - phase[0]) / (2 * np.pi * (freq[1] - freq[0])))


def cell_figures(folder, band, fine, corner=None, tap=True):
    """ffe_delay figures at the bias of (band, fine)

    Returns tau_ps (group delay of one cell driving the next cell's input, the
    line's usual node), tau_tap_ps (driving a tap input instead, as D3 does at x3,
    when ffe_tap is there), gain and gain6 (DC gains of one cell and of six in a row)
    and compression_vppd (input where the DC transfer of one cell falls 1 dB).
    When the cell stays within 1 dB over the whole sweep, compression_vppd is the
    sweep's 1.2 Vppd and compressed is False.
    """
    folder = Path(folder)
    vdd = _supply(corner)
    print(f"ring: delay cell figures at band {band} fine {fine}", flush=True)
    has_tap = tap and (_leaf_ready("ffe_tap") and _leaf_ready("ffe_load"))
    leaves = ["ring_bias", "ffe_bias", "ffe_delay"] + (["ffe_tap", "ffe_load"] if has_tap else [])
    bias = (_bias_block(band, fine, vdd)
            + "xref cm cm cm cm fvbn fvbp b0 b1 b2 b3 vdda 0 ffe_delay\n")
    common = f"{_header(corner)}{kit.cells(leaves)}" + "vd d 0 0 ac 1\ne1 ip cm d 0 0.5\ne2 in cm d 0 -0.5\n"
    chain = "".join(f"xc{k} c{k}p c{k}n c{k + 1}p c{k + 1}n fvbn fvbp b0 b1 b2 b3 vdda 0 ffe_delay\n"
                    for k in range(1, 7))
    body = (common
            + "xdut ip in op on fvbn fvbp b0 b1 b2 b3 vdda 0 ffe_delay\n"
            + "xnext op on n1p n1n fvbn fvbp b0 b1 b2 b3 vdda 0 ffe_delay\n"
            + "xlast n1p n1n n2p n2n fvbn fvbp b0 b1 b2 b3 vdda 0 ffe_delay\n"
            + "ec1 c1p cm d 0 0.5\nec2 c1n cm d 0 -0.5\n" + chain
            + "xend c7p c7n c8p c8n fvbn fvbp b0 b1 b2 b3 vdda 0 ffe_delay\n")
    saves = "v(op) v(on) v(c7p) v(c7n)"
    if has_tap:
        body += ("xdut3 ip in tp tn fvbn fvbp b0 b1 b2 b3 vdda 0 ffe_delay\n"
                 + "xtap tp tn sp sn fvbn 0 0 0 ctop ctop b0 b1 b2 b3 vdda 0 ffe_tap\n"
                 + f"vctop ctop 0 {vdd:g}\n"
                 + "xtload sp sn fvbp vdda 0 ffe_load\n")
        saves += " v(tp) v(tn)"
    control = ("set filetype=binary\n"
               "dc vd -0.6 0.6 0.005\n"
               f"write cell_dc.raw {saves}\n"
               "ac lin 3 1e6 3e6\n"
               f"write cell_ac.raw {saves}\n")
    # The bias network's nodes stay where the operating point puts them, as the cells draw no DC current from
    # them, so the sweep holds them with sources: with ring_bias in the deck each DC point took about 70 Newton
    # iterations, and a third of them fell back on gmin stepping (ss), against 23 a point without it
    spice.run(f"* delay cell bias\n{body}{bias}.control\nop\nprint v(fvbn) v(fvbp) v(cm)\n.endc\n.end\n",
              folder, "cell_bias")
    held = spice.measures(folder / "cell_bias.log")
    missing = [n for n in ("v(fvbn)", "v(fvbp)", "v(cm)") if n not in held]
    if missing:
        raise spice.SimulationError(f"the cell bias run printed no {', '.join(missing)}")
    hold = "".join(f"vhold_{n} {n} 0 dc {held[f'v({n})']:.9g}\n" for n in ("fvbn", "fvbp", "cm"))
    deck = (f"* delay cell figures\n{body}vdda vdda 0 {vdd:g}\n{hold}"
            f".control\n{control}.endc\n.end\n")
    spice.run(deck, folder, "cell")

    dc = spice.read_raw(folder / "cell_dc.raw")
    vin = np.linspace(-0.6, 0.6, 241)
    one = spice.wave(dc, "v(op)") - spice.wave(dc, "v(on)")
    six = spice.wave(dc, "v(c7p)") - spice.wave(dc, "v(c7n)")
    if one.size != vin.size:
        raise ValueError(f"cell sweep has {one.size} points, expected {vin.size}")
    gain = slope_at_zero(vin, one)
    gain6 = slope_at_zero(vin, six)
    comp = compression_point(vin, one, gain)

    ac = spice.read_raw(folder / "cell_ac.raw")
    freq = np.real(spice.wave(ac, "frequency"))
    tau = group_delay(freq, spice.wave(ac, "v(op)") - spice.wave(ac, "v(on)"))
    out = dict(tau_ps=tau * 1e12, gain=gain, gain6=gain6,
               compression_vppd=1.2 if comp is None else comp, compressed=comp is not None)
    if has_tap:
        out["tau_tap_ps"] = group_delay(freq, spice.wave(ac, "v(tp)") - spice.wave(ac, "v(tn)")) * 1e12
    else:
        out["tau_tap_ps"] = None
    text = "above 1.2" if comp is None else f"{comp:.2f}"
    print(f"ring: cell tau {out['tau_ps']:.1f} ps, gain {gain:.3f}, six cells {gain6:.3f}, "
          f"-1 dB at {text} Vppd", flush=True)
    return out


def _leaf_ready(name):
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
        return f".subckt {name} " in text
    return (kit.ROOT / "circuits" / f"{name}.spice").is_file()


def mean_frequency(time, wave, settle):
    """Mean frequency over every whole period that starts after settle"""
    edges = crossings(time, wave)
    edges = edges[edges >= settle]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising crossings after {settle * 1e9:g} ns, 3 needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def frequency_deck(band, fine, corner=None, short=True, vddr_shift=0.0, slow=False):
    """Deck of the frequency run at (band, fine): the short run for the fit, or the long one

    vddr_shift moves the ring's own supply (ring, ring_bias and its gate
    generator) against vdda and vddc.
    """
    longest = SLOWEST_PERIOD if slow else LONGEST_PERIOD
    stop = (FIT_START + (FIT_PERIODS + 1) * longest) if short else SETTLE + (CYCLES + 1) * longest
    return _ring_deck(band, fine, corner, stop, ["v(p0)", "v(p4)"], vddr_shift)


def frequency_from_raw(path, short=True):
    """Ring frequency from the raw file of a frequency run; None when a short run's fit is not trusted"""
    plot = spice.read_raw(path)
    wave = spice.wave(plot, "v(p0)") - spice.wave(plot, "v(p4)")
    if short:
        return fitted_frequency(spice.wave(plot, "time"), wave)
    return frequency_from_wave(spice.wave(plot, "time"), wave)


def cell_transfer(folder):
    """Differential DC transfer of one delay cell from the cell_figures run in folder"""
    plot = spice.read_raw(Path(folder) / "cell_dc.raw")
    vin = np.linspace(-0.6, 0.6, 241)
    vout = spice.wave(plot, "v(op)") - spice.wave(plot, "v(on)")
    if vout.size != vin.size:
        raise ValueError(f"cell sweep has {vout.size} points, expected {vin.size}")
    return vin, vout


# Tail device of each ring stage
TAIL = "@m.xring.xs{k}.xmt.msky130_fd_pr__nfet_01v8[id]"


def swept_code(prefix, count, node, vdd):
    """Code bits from the whole number of volts on node, so that one DC sweep steps the code

    With kit.CONTINUED_SWEEP each point starts from the last solution, and
    without it ngspice finds every point afresh.
    """
    number = f"floor(v({node}) + 0.5)"
    return "".join(f"b{prefix}{k} {prefix}{k} 0 v = {vdd:g} * (floor({number} / {2 ** k}) - 2 * floor({number} / "
                   f"{2 ** (k + 1)}))\n" for k in range(count))


def tail_deck(corner=None):
    """ring_bias on ideal supplies, loaded as in the frequency run, swept over band and fine 0 and 255

    The ring sits at its balanced operating point, so each stage's tail
    carries the current that the codes set.
    """
    vdd = _supply(corner)
    body = ring_netlist(0, 0, False, vdd)
    fixed = code_sources(0, 0, vdd).rstrip()
    if fixed not in body:
        raise ValueError("the ring netlist's code sources have changed")
    body = body.replace(fixed, "vband band 0 0\nvfine fine 0 0\n" + swept_code("b", 4, "band", vdd)
                        + swept_code("f", 8, "fine", vdd).rstrip())
    probes = " ".join(TAIL.format(k=k) for k in range(4))
    return (f"* ring tail current\n{_header(corner)}{body}"
            f"vddr vddr 0 {vdd:g}\nvddc vddc 0 {vdd:g}\nvdda vdda 0 {vdd:g}\n"
            f".control\nset filetype=binary\nsave {probes}\ndc vfine 0 {FINES - 1} {FINES - 1} vband 0 {BANDS - 1} 1\n"
            f"write tail.raw {probes}\n.endc\n.end\n")


def tail_table(plot):
    """Tail current at fine 0 and 255 for each band, from the raw file of tail_deck

    The four stages must agree within 0.1%, as they carry one bias.
    """
    stages = []
    for k in range(4):
        name = TAIL.format(k=k).lower()
        stages.append(spice.wave(plot, f"i({name})" if f"i({name})" in plot else name))
    table = np.array(stages)
    if table.shape != (4, 2 * BANDS) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"the tail run holds {table.shape} currents, not four stages at {2 * BANDS} codes")
    if np.any(np.ptp(table, axis=0) > 1e-3 * table.mean(axis=0)):
        raise ValueError("the four ring stages carry different tail currents")
    return table.mean(axis=0).reshape(BANDS, 2)
