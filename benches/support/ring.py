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

# Transient settings for the frequency run. Once the ring oscillates its bias moves and settles, and the frequency
# is read only after that: from the kick the ring's frequency on the steered fine DAC (codes held, 70 ns,
# schematic) was within 1 ppm of its last value from 29 ns at tt, 37 ns at ss and 31 ns at ff, and within 5 ppm
# of it at sc from 17 ns.
SETTLE = 40e-9
CYCLES = 6
STEP = 10e-12
LONGEST_PERIOD = 2.6e-9
# Band 0 at the slow corners runs near 340 MHz, beyond the short run's window; its long run is this much longer
SLOWEST_PERIOD = 4.0e-9

# Short frequency run: five periods from 28 ns, where the bias's last mode decays by a factor of about 2 a period
# (ss, the slowest), fix the settled period by a geometric fit; where the fit is not trusted the long run decides.
FIT_START = 28e-9
FIT_PERIODS = 5
FIT_RATIOS = np.linspace(0.01, 0.95, 941)
# A fit outside these is not trusted, and the long run decides
FIT_RATIO_MAX = 0.6
FIT_REACH_MAX = 300e-6
# Periods within this of each other have settled: their mean is the reading
FLAT_SPREAD = 4e-6
# Where the fit is not trusted but the five periods lie within this of each other, the last two are the reading and
# no long run is made: the 60 long runs of the sign-off run of 2d31caa, read in the short run's window (spreads of 2.9
# to 15.8 ppm, every corner), gave a mean of the last two periods within 5.1 ppm of their own six periods after 40 ns
# (mean -0.9 ppm), and those long runs took 2495 of the run's 17210 CPU seconds
SETTLED_SPREAD = 20e-6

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


def _ring_deck(band, fine, corner, stop, saves, vddr_shift=0.0, sources=None, title="ring frequency", probes=()):
    vdd = _supply(corner)
    body = ring_netlist(band, fine, True, vdd)
    if sources is not None:
        fixed = code_sources(band, fine, vdd).rstrip()
        if fixed not in body:
            raise ValueError("the ring netlist's code sources have changed")
        body = body.replace(fixed, sources.rstrip())
    supplies = f"vddr vddr 0 {vdd + vddr_shift:.6g}\nvddc vddc 0 {vdd:g}\nvdda vdda 0 {vdd:g}\n"
    # Start from the operating point with a differential nudge; a balanced ring can sit there for many cycles
    ic = f".ic v(p0)={vdd:g} v(p4)={vdd - 0.4:g}\n"
    # Save device quantities by name, which a plain write cannot reach
    keep = f"save {' '.join(list(saves) + list(probes))}\n" if probes else ""
    return (f"* {title}\n{_header(corner)}{body}{supplies}{ic}"
            f".control\nset filetype=binary\n{keep}tran {STEP:g} {stop:g} 0 {STEP:g}\n"
            f"write ring.raw {' '.join(list(saves) + list(probes))}\n.endc\n.end\n")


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

    # Take the mean of periods that have settled already, whose spread a geometric fit cannot resolve
    if np.ptp(periods) <= FLAT_SPREAD * np.mean(periods):
        return float(1 / np.mean(periods))
    period, ratio = settled_period(periods)
    if not 0 < ratio <= FIT_RATIO_MAX or abs(period / periods[-1] - 1) > FIT_REACH_MAX:
        # A slow last approach that has nearly settled reads its last two periods
        if np.ptp(periods) <= SETTLED_SPREAD * np.mean(periods):
            return float(1 / np.mean(periods[-2:]))
        return None
    return 1 / period


def measure_frequency(folder, band, fine, corner=None, vddr_shift=0.0):
    """Ring frequency at (band, fine), in Hz

    The ring starts from its operating point with a small kick, and the five
    periods of phase 0 after FIT_START give the settled period by a geometric
    fit (settled_period); where that fit is not trusted the last two periods
    stand if the five lie within SETTLED_SPREAD, and else a long run times six
    periods after SETTLE. With the long run, fine codes 0, 1 and 2 (tt, band 5)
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


# Tails on vbn: the four ring stages' tails, the tail copy and the replica half-tail in ring_bias, and the replica
# half-tail in ffe_bias, each through the kit subcircuit's inner device
RING_TAILS = {"stage": [f"xring.xs{k}.xmt" for k in range(4)], "copy": ["xbias.xmt"], "replica": ["xbias.xgn"]}
FFE_TAIL = {"ffe_replica": ["xffebias.xgn"]}
# The ring's bias settles about 30 ns after the start (see FIT_START); the run then holds two of the slowest periods
TAIL_SETTLE = 30e-9
TAIL_STOP = TAIL_SETTLE + 2 * LONGEST_PERIOD


def device_probe(path, quantity):
    return f"@m.{path}.msky130_fd_pr__nfet_01v8[{quantity}]"


def tail_probes(groups):
    return [device_probe(path, q) for paths in groups.values() for path in paths for q in ("vds", "vdsat")]


def tail_margin_deck(band, fine, corner=None):
    """Ring run on ideal supplies, started as the frequency run, saving V_DS and V_DSAT of every tail on vbn"""
    probes = tail_probes({**RING_TAILS, **FFE_TAIL})
    return _ring_deck(band, fine, corner, TAIL_STOP, ["v(p0)", "v(p4)"], title="ring tails", probes=probes)


def last_period_margin(time, wave, vds, vdsat):
    """Smallest V_DS - V_DSAT over the last whole period of wave, from its last two rising zero crossings"""
    time = np.asarray(time, float)
    vds = np.asarray(vds, float)
    vdsat = np.asarray(vdsat, float)
    if vds.shape != time.shape or vdsat.shape != time.shape:
        raise ValueError("V_DS and V_DSAT must hold one value at every time point")
    if not np.all(np.isfinite(vds)) or not np.all(np.isfinite(vdsat)):
        raise ValueError("V_DS or V_DSAT holds non-finite values")
    edges = crossings(time, wave)
    if edges.size < 2:
        raise FewEdges(f"only {edges.size} rising crossings, a whole period needs 2")
    start, end = edges[-2], edges[-1]
    inside = (time >= start) & (time <= end)

    # Add the margin at both ends of the period, interpolated, so that no point of it is missed
    ends = np.interp([start, end], time, vds - vdsat)
    return float(min(np.min((vds - vdsat)[inside], initial=np.inf), ends.min()))


def worst_margin(margins):
    """Name and value of the smallest of several margins"""
    if not margins:
        raise ValueError("no margins to pick the worst of")
    if any(not np.isfinite(v) for v in margins.values()):
        raise ValueError("a margin is not finite")
    name = min(margins, key=margins.get)
    return name, float(margins[name])


def tail_margins(folder, band, fine, corner=None):
    """Smallest V_DS - V_DSAT over the last whole period of each group of tails, in volts, and the run's CPU seconds"""
    folder = Path(folder)
    print(f"ring: tails at band {band} fine {fine} at {corner or kit.corner()}", flush=True)
    spice.run(tail_margin_deck(band, fine, corner), folder, "tails")
    plot = spice.read_raw(folder / "ring.raw")
    time = spice.wave(plot, "time")
    wave = spice.wave(plot, "v(p0)") - spice.wave(plot, "v(p4)")
    edges = crossings(time, wave)
    if edges.size < 2 or edges[-2] < TAIL_SETTLE:
        raise FewEdges(f"the ring's last whole period starts before {TAIL_SETTLE * 1e9:g} ns")
    margins = {}
    for name, paths in {**RING_TAILS, **FFE_TAIL}.items():
        each = {path: last_period_margin(time, wave, device_wave(plot, device_probe(path, "vds")),
                                         device_wave(plot, device_probe(path, "vdsat"))) for path in paths}
        margins[name] = worst_margin(each)[1]
    return margins, spice.run_cpu(folder / "tails")


def device_wave(plot, name):
    """A saved device quantity, which ngspice may write wrapped in v()"""
    key = name.lower()
    return spice.wave(plot, f"v({key})" if f"v({key})" in plot else key)


# Fine step runs: the ring's frequency after a change of the fine code, from its eight phases. From the kick the
# period settles first, so the code changes only after STEP_SETTLE: with the codes held (band and fine of the
# 500 MHz codes, 70 ns, schematic of the steered fine DAC) the ring read within 1 ppm of its frequency at 70 ns
# from 31 ns at tt, 33 ns at ss and 29 ns at ff, and within 5 ppm at sc. One-period spans, each from a phase edge
# to the same edge a period on, scatter by 0.26 ppm rms (tt), so one period a window is enough.
STEP_SETTLE = 50e-9
STEP_RECORD = 40e-9
STEP_EDGE = 100e-12
STEP_PHASES = [f"v(p{k})" for k in range(8)]
STEP_BEFORE = 4
STEP_AVERAGE = 1
STEP_MID = (127, 128)
STEP_MARKS = (8e-9, 16e-9)
DEAD_LEVEL = 0.1

# The remainder's time constant until benches/records/ring_step_long.json holds the corner: the development run of
# 600 ns at tt and ff (schematic) decayed with about 75 ns
SLOW_TAU = 75e-9
LONG_RECORD = kit.ROOT / "benches" / "records" / "ring_step_long.json"
LONG_STOP = 400e-9
LONG_FINES = (0, 128, 255)
LONG_FROM = 40e-9
LONG_TAUS = np.geomspace(2e-9, 2e-6, 601)


def step_sources(band, fines, times, vdd, edge=STEP_EDGE):
    """Band code held and fine code bits that go through fines, changing at times with edges `edge` long"""
    fines = [int(f) for f in fines]
    times = [float(t) for t in times]
    if not times or len(fines) != len(times) + 1:
        raise ValueError("the fine codes need one change time between each two")
    if times[0] <= edge or np.any(np.diff(times) <= edge):
        raise ValueError("change times must start after one edge and rise by more than one")
    lines = [f"vb{k} b{k} 0 {vdd * bit:g}" for k, bit in enumerate(bits(band, 4))]
    levels = np.array([bits(f, 8) for f in fines])
    for k in range(8):
        column = levels[:, k]
        if np.all(column == column[0]):
            lines.append(f"vf{k} f{k} 0 {vdd * column[0]:g}")
            continue
        points = [f"0 {vdd * column[0]:g}"]
        for at, old, new in zip(times, column[:-1], column[1:]):
            if old != new:
                points.append(f"{at - edge / 2:.9g} {vdd * old:g} {at + edge / 2:.9g} {vdd * new:g}")
        lines.append(f"vf{k} f{k} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def step_deck(band, fines, times, stop, corner=None):
    """Ring run on ideal supplies, started as the frequency run, whose fine code goes through fines at times"""
    if stop <= max(times):
        raise ValueError("the run must go on past its last code change")
    sources = step_sources(band, fines, times, _supply(corner))
    return _ring_deck(band, fines[0], corner, stop, STEP_PHASES, sources=sources, title="ring fine step")


def step_plan(fine, settle=STEP_SETTLE, record=STEP_RECORD):
    """The blocks bench's two step runs at a fine code, as run: (fines, change times, stop, step names)

    lsb steps one code up and back down a record later, mid steps 127 to 128, where every bit switches.
    """
    if not 0 <= int(fine) < FINES - 1:
        raise ValueError(f"fine {fine} leaves no code above it to step to")
    return {"lsb": ([int(fine), int(fine) + 1, int(fine)], [settle, settle + record], settle + 2 * record,
                    ("up", "down")),
            "mid": (list(STEP_MID), [settle], settle + record, ("mid",))}


def phase_edges(time, phases, start=0.0):
    """Zero crossings of p_k - p_(k+4), k = 0 to 3, both edges, from start on, in time order

    A running ring gives the eight series in turn, an eighth of a period
    apart; any other order means a phase stalled or glitched.
    """
    if len(phases) != 8:
        raise ValueError(f"{len(phases)} phases given, not 8")
    found, labels = [], []
    for k in range(4):
        wave = np.asarray(phases[k], float) - np.asarray(phases[k + 4], float)
        for edge, rising in enumerate((True, False)):
            times = crossings(time, wave, rising)
            times = times[times >= start]
            found.append(times)
            labels.append(np.full(times.size, 2 * k + edge))
    found = np.concatenate(found)
    labels = np.concatenate(labels)
    order = np.argsort(found, kind="stable")
    found, labels = found[order], labels[order]
    if found.size < 24:
        raise FewEdges(f"only {found.size} phase crossings after {start * 1e9:g} ns, three periods needed")
    turn = labels[:8]
    if sorted(turn.tolist()) != list(range(8)) or np.any(labels != np.resize(turn, labels.size)):
        raise ValueError("the phases' crossings do not take turns, so the ring is not running as eight phases")
    return found


def windowed_periods(edges, start, stop, count=STEP_AVERAGE):
    """Ring period over count periods from each phase edge to the same edge count periods on

    Each span runs from a crossing to the 8 * count-th after it, so the
    phases' own spacing drops out. Spans start at or after start (any, when
    start is None) and end by stop. Returns their midpoints and periods,
    an eighth of a period apart.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 9 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be nine or more finite, rising times")
    if count < 1:
        raise ValueError("a window needs one period or more")
    reach = 8 * int(count)
    starts, ends = edges[:-reach], edges[reach:]
    inside = ends <= stop
    if start is not None:
        inside &= starts >= start
    if np.count_nonzero(inside) < 8:
        where = f"before {stop * 1e9:g} ns" if start is None else f"from {start * 1e9:g} to {stop * 1e9:g} ns"
        raise FewEdges(f"no whole window of {count} periods {where}")
    return (starts[inside] + ends[inside]) / 2, (ends[inside] - starts[inside]) / count


def step_frequency(edges, at, stop, before=STEP_BEFORE, count=STEP_AVERAGE):
    """Settled frequency over the before periods that end by the code change at `at`, and the frequency over
    windows of count periods after it up to stop

    Returns (frequency before, window midpoints after at, frequencies).
    """
    edges = np.asarray(edges, float)
    if not (edges[0] < at < edges[-1] and at < stop):
        raise ValueError(f"a change at {at * 1e9:g} ns, windows to {stop * 1e9:g} ns, does not fit the crossings "
                         f"from {edges[0] * 1e9:g} to {edges[-1] * 1e9:g} ns")
    held = settled_periods(edges, at, before)
    centres, periods = windowed_periods(edges, at, stop, count)
    return float(1 / held[-1]), centres - at, 1 / periods


def settled_periods(edges, at, before=STEP_BEFORE):
    """Mean one-period span over each group of before periods that ends by at, the latest last"""
    _, periods = windowed_periods(edges, None, at, 1)
    groups = periods.size // (8 * before)
    if groups < 1:
        raise FewEdges(f"fewer than {before} periods before {at * 1e9:g} ns")
    return periods[periods.size - groups * 8 * before:].reshape(groups, 8 * before).mean(axis=1)


def step_fraction(freqs, before_hz, change):
    """Fraction of the final change, change being the table's f_after / f_before - 1 (negative downwards)"""
    freqs = np.asarray(freqs, float)
    if not np.all(np.isfinite(freqs)) or not np.isfinite(before_hz) or before_hz <= 0:
        raise ValueError("frequencies must be finite and the one before positive")
    if not np.isfinite(change) or change == 0:
        raise ValueError(f"a final change of {change} cannot scale a step")
    return (freqs / before_hz - 1) / change


def _response(times, fraction):
    times = np.asarray(times, float)
    fraction = np.asarray(fraction, float)
    if times.ndim != 1 or times.size < 2 or times.size != fraction.size:
        raise ValueError("a step response needs two or more times, each with a fraction")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(fraction)) or times[0] < 0 \
            or np.any(np.diff(times) <= 0):
        raise ValueError("a step response needs rising, non-negative times and finite fractions")
    return times, fraction


def fraction_at(times, fraction, at):
    """Fraction at a time after the change, between the windows around it"""
    times, fraction = _response(times, fraction)
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"{at * 1e9:g} ns lies outside the response's {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns")
    return float(np.interp(at, times, fraction))


def dead_time(times, fraction, level=DEAD_LEVEL):
    """First time the fraction reaches level, interpolated from the window before (or from nothing at the change);
    None when it never does"""
    times, fraction = _response(times, fraction)
    above = np.where(fraction >= level)[0]
    if above.size == 0:
        return None
    i = above[0]
    t0, f0 = (0.0, 0.0) if i == 0 else (times[i - 1], fraction[i - 1])
    return float(t0 + (level - f0) * (times[i] - t0) / (fraction[i] - f0))


def step_figures(times, fraction, marks=STEP_MARKS):
    """Fraction at the marks, the largest wrong-way excursion in percent and the time to DEAD_LEVEL

    A step that never reaches DEAD_LEVEL takes the record's last time,
    the least it can be, and dead_reached 0.
    """
    times, fraction = _response(times, fraction)
    figures = {f"fraction_{at * 1e9:g}ns": fraction_at(times, fraction, at) for at in marks}
    figures["wrong_way_pct"] = float(max(0.0, -100 * fraction.min()))
    dead = dead_time(times, fraction)
    figures["dead_ns"] = (times[-1] if dead is None else dead) * 1e9
    figures["dead_reached"] = int(dead is not None)
    return figures


def worst_step(steps):
    """The worst of several steps' figures: the smallest fractions, the largest wrong-way excursion and dead time"""
    if not steps:
        raise ValueError("no steps to pick the worst of")
    names = set(next(iter(steps.values())))
    if any(set(figures) != names for figures in steps.values()):
        raise ValueError("the steps do not carry the same figures")
    worst = {}
    for name in sorted(names):
        values = {step: figures[name] for step, figures in steps.items()}
        if any(not np.isfinite(v) for v in values.values()):
            raise ValueError(f"a step's {name} is not finite")
        pick = max if name in ("wrong_way_pct", "dead_ns") else min
        step = pick(values, key=values.get)
        worst[name] = values[step]
        worst[f"{name}_step"] = step
    return worst


def mean_response(up, down):
    """Mean of two sign-corrected responses, each (times, fraction), at the first's times within the second's"""
    up_times, up_fraction = _response(*up)
    down_times, down_fraction = _response(*down)
    keep = (up_times >= down_times[0]) & (up_times <= down_times[-1])
    if np.count_nonzero(keep) < 2:
        raise ValueError("the two responses share fewer than two times")
    times = up_times[keep]
    return times, (up_fraction[keep] + np.interp(times, down_times, down_fraction)) / 2


def remainder_time_constant(times, fraction, start=LONG_FROM, taus=LONG_TAUS):
    """Time constant of what remains after start, fraction = final - a exp(-(t - start) / tau), least squares

    For each tau of the grid the fit is linear in final and a. Returns
    (tau, final); a tau at either end of the grid means the remainder does
    not decay as one exponential within the record.
    """
    times, fraction = _response(times, fraction)
    late = times >= start
    if np.count_nonzero(late) < 4:
        raise ValueError(f"fewer than four windows after {start * 1e9:g} ns to fit the remainder")
    t, f = times[late] - start, fraction[late]
    best = None
    for tau in taus:
        a = np.vstack([np.ones(t.size), -np.exp(-t / tau)]).T
        coef = np.linalg.lstsq(a, f, rcond=None)[0]
        error = float(np.sum((a @ coef - f) ** 2))
        if best is None or error < best[0]:
            best = (error, float(tau), float(coef[0]))
    return best[1], best[2]


def step_run(folder, band, fines, times, stop, corner=None):
    """One step run in its own folder; returns its CPU seconds"""
    folder = Path(folder)
    changes = ", ".join(f"{a} to {b} at {t * 1e9:g} ns" for a, b, t in zip(fines, fines[1:], times))
    print(f"ring: fine step run at band {band}, fine {changes}, {stop * 1e9:g} ns", flush=True)
    spice.run(step_deck(band, fines, times, stop, corner), folder, "step")
    return spice.run_cpu(folder / "step")


def step_responses(folder, band, plan, table_hz, before=STEP_BEFORE, count=STEP_AVERAGE):
    """Every step of the plan's runs (in folder/run) as name: its response and settled frequency

    table_hz(band, fine) is the model table's frequency, whose ratio over
    a step gives its final change. Each step holds before_hz (the settled
    frequency before it), change, time_s and fraction (sign-corrected), and
    drift_pct, the frequency's move over the last two windows of before
    periods in percent of the change, for the first step of each run only
    (a later step follows the one before it).
    """
    steps = {}
    for run, (fines, times, stop, names) in plan.items():
        plot = spice.read_raw(Path(folder) / run / "ring.raw")
        edges = phase_edges(spice.wave(plot, "time"), [spice.wave(plot, name) for name in STEP_PHASES],
                            start=max(0.0, times[0] - 4 * before * LONGEST_PERIOD))
        for i, (name, at) in enumerate(zip(names, times)):
            end = times[i + 1] if i + 1 < len(times) else stop
            before_hz, after, freqs = step_frequency(edges, at, end, before, count)
            change = table_hz(band, fines[i + 1]) / table_hz(band, fines[i]) - 1
            step = dict(before_hz=before_hz, change=change, time_s=after,
                        fraction=step_fraction(freqs, before_hz, change), drift_pct=None)
            if i == 0:
                held = settled_periods(edges, at, before)
                if held.size < 2:
                    raise FewEdges(f"the run {run} holds fewer than {2 * before} periods before its step")
                step["drift_pct"] = float(100 * (held[-2] / held[-1] - 1) / change)
            steps[name] = step
            print(f"ring: step {name}, fine {fines[i]} to {fines[i + 1]}: {before_hz / 1e6:.4f} MHz before, "
                  f"{change * 1e6:+.1f} ppm in the table, fraction {step['fraction'][0]:+.3f} at "
                  f"{after[0] * 1e9:.1f} ns and {step['fraction'][-1]:+.3f} at {after[-1] * 1e9:.1f} ns", flush=True)
    return steps


def slow_time_constant(corner, path=LONG_RECORD):
    """Time constant of a step's remainder at a corner: the largest of the long-step record's codes

    Without the record it is SLOW_TAU; a record that lacks the corner or
    one of its codes fails.
    """
    path = Path(path)
    if not path.is_file():
        print(f"ring: no {path.name}, so the step's remainder decays with {SLOW_TAU * 1e9:g} ns", flush=True)
        return SLOW_TAU
    import json

    try:
        entry = json.loads(path.read_text())["corners"][corner]
        taus = [float(entry["fines"][str(fine)]["tau_s"]) for fine in LONG_FINES]
    except (KeyError, TypeError, ValueError) as err:
        raise ValueError(f"{path} holds no time constant at {corner} for every fine code of {LONG_FINES}: "
                         f"{err!r}") from err
    if not all(np.isfinite(tau) and tau > 0 for tau in taus):
        raise ValueError(f"{path} holds a time constant at {corner} that is not positive: {taus}")
    return max(taus)


def long_step(folder, band, fine, stop=LONG_STOP, corner=None):
    """One fine LSB up at fine (from 254 at the top code), held for stop, against two frequency runs at the codes

    Returns the fraction at 16 and 40 ns, the residual at 40 ns, the
    time constant and final fraction of what remains, and CPU seconds.
    """
    folder = Path(folder)
    low = min(int(fine), FINES - 2)
    fines = [low, low + 1]
    cpu = step_run(folder / "step", band, fines, [STEP_SETTLE], STEP_SETTLE + stop, corner)
    table = {code: measure_frequency(folder / f"fine{code}", band, code, corner) for code in fines}
    cpu += sum(spice.run_cpu(folder / f"fine{code}" / name) for code in fines for name in ("ring", "ring_long")
               if (folder / f"fine{code}" / f"{name}.sp").is_file())
    plan = {"step": (fines, [STEP_SETTLE], STEP_SETTLE + stop, ("up",))}
    step = step_responses(folder, band, plan, lambda b, f: table[f])["up"]
    times, fraction = step["time_s"], step["fraction"]
    tau, final = remainder_time_constant(times, fraction)
    limit = tau in (LONG_TAUS[0], LONG_TAUS[-1])
    if limit:
        print(f"ring: the remainder after {LONG_FROM * 1e9:g} ns does not decay as one exponential; its fit "
              f"stops at the grid's {tau * 1e9:g} ns", flush=True)
    marks = {at: fraction_at(times, fraction, at) for at in (16e-9, LONG_FROM)}
    return {"step": fines, "fraction_16ns": marks[16e-9], "fraction_40ns": marks[LONG_FROM],
            "residual_40ns": 1 - marks[LONG_FROM], "tau_s": tau, "tau_at_limit": int(limit), "final_fit": final,
            "before_hz": step["before_hz"], "change_ppm": step["change"] * 1e6, "drift_pct": step["drift_pct"],
            "stop_s": stop, "cpu_s": cpu}


def long_step_record(path, corner, fines=LONG_FINES, stop=LONG_STOP, folder=None):
    """Long steps at the corner's 500 MHz band, written into the record at path beside its other corners"""
    import json
    from datetime import datetime, timezone

    path = Path(path)
    folder = Path(folder or kit.ROOT / "build" / "ring_step_long") / corner
    codes = find_codes(folder / "search", corner=corner)
    band = codes["band"]
    entry = {"band": band, "fine_500mhz": codes["fine"], "fines": {}}
    for fine in fines:
        found = long_step(folder / f"fine{fine}", band, fine, stop, corner)
        entry["fines"][str(fine)] = found
        print(f"ring: {corner} band {band} fine {fine}: {found['fraction_16ns']:.3f} at 16 ns, "
              f"{found['fraction_40ns']:.3f} at 40 ns, remainder {found['tau_s'] * 1e9:.1f} ns to "
              f"{found['final_fit']:.3f}, {found['cpu_s']:.0f} CPU seconds", flush=True)
    record = json.loads(path.read_text()) if path.is_file() else {"corners": {}}
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    record["generated"] = (f"generated by make ring_step_long (benches/support/ring.py, long_step_record) from the "
                           f"schematics in circuits/; {corner} last written {stamp}")
    record["about"] = ("one fine LSB up (254 to 255 at the top code) in the corner's 500 MHz band after "
                       f"{STEP_SETTLE * 1e9:g} ns of settling, on ideal supplies with the gain loop in the deck; "
                       "fractions of the change between two frequency runs at the codes, residual 1 - fraction, "
                       "tau_s and final_fit from fraction = final - a exp(-(t - 40 ns) / tau), tau_at_limit 1 "
                       "where that fit stops at its grid's end (2 ns or 2 us)")
    record["corners"][corner] = entry
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    print(f"ring: {corner} written to {path}", flush=True)
    return entry


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="ring measurements outside the benches")
    parser.add_argument("command", choices=["long_step"])
    parser.add_argument("--corner", required=True, choices=sorted(kit.CORNERS))
    parser.add_argument("--fines", type=int, nargs="+", default=list(LONG_FINES))
    parser.add_argument("--stop", type=float, default=LONG_STOP)
    parser.add_argument("--record", type=Path, default=LONG_RECORD)
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    if any(name.startswith("SIGNOFF_") for name in os.environ):
        raise SystemExit("the long step runs outside signoff, on kit.header() and circuits/")
    long_step_record(args.record, args.corner, args.fines, args.stop, args.folder)


if __name__ == "__main__":
    main()
