"""Link model parameters"""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from support import clocking, cosim, ffe, kit, lane, prbs, ring, sampler, spice
from support.measure import supply_ppm_per_mv

UI = 500e-12

# Runs of the blocks bench that are read back, in the folders slice.py gives them
CELL_RUN = Path("cell")
APERTURE_RUN = Path("sampler") / "aperture"
DAC_RUN = Path("sampler") / "dac"
STEP_RUN = Path("ring_step")

# Figures of the fine step runs, printed under their own names
STEP_FIGURES = ("ring_step_fraction_8ns", "ring_step_fraction_16ns", "ring_step_wrong_way_pct", "ring_step_dead_ns",
                "ring_step_drift_pct", "ring_table_error_ppm")

# Tap codes of the pulse run and of the reference weights
MAIN_CODE = 24
POST_CODE = 8
FULL = 31
TAPS = 32

# DC transfers over x0's swing and the two points of each weight
SWEEP = 0.6
SWEEP_STEP = 0.02
WEIGHT_POINT = 0.02
# An idle tap's weight is zero to within its leakage (1.7e-9 at code 0, ss)
WEIGHT_ZERO = 1e-6

# Step at x0 of 100 mV, over which both taps keep their slope within 3%, edge short against a cell's 83 ps
STEP = 0.1
STEP_EDGE = 5e-12
STEP_DT = 1e-12
STEP_LENGTH = 2.5e-9
STEP_BASELINE = 0.4e-9
STEP_MAX = 10e-12

# Steps once the bench ring's clocks have settled, at two times half a firing apart. The samplers fire every
# 250 ps, so the mean of the two responses cancels the fundamental of their load's variation.
STEP_TIMES = (1.5e-9, 1.625e-9)
STEP_LEAVES = ["sampler", "error_sampler", "threshold_dac", "clock_buffer", "divider"]

# Pulse at x0
PULSE_LEAD = 2
PULSE_DELAY = 0.5e-9
PULSE_DT = 10e-12
PULSE_UI = 32

# Clocking half of the lane
# The ring's bias rings for about 20 ns after the start (tt); at 10 to 20 ns the frequency was still
# 200 to 600 ppm below its later periods
HALF_LANE_SETTLE = 30e-9
HALF_LANE_STOP = 40e-9

# Threshold code of the runs with an error sampler: the logic's reset code
THRESHOLD_CODE = 16

# Ring runs in band 15 beyond the search, the band edges and the bank's pairs, and the fewest currents in the end
# bands' frequency table: one run splitting the widest gap in current keeps the log-log interpolation of the ring's
# frequency with no bank within a few hundred ppm of a run between them.
EXTRA_RING_RUNS = 1
FREQUENCY_POINTS = 5

# Step of the ring's own supply for its slope against vddr
VDDR_STEP = 0.010

# Data offset that the blocks bench trains the logic at, with the data fast: the logic's integrator holds the ring
# there, so the ring's runs at the lane's codes aim at 500 MHz this far up
TRAINING_DATA_PPM = 300.0


def log(text):
    print(f"model: {text}", flush=True)


# Measurements

def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a non-empty 1-D array of finite numbers")
    return array


def two_point_gain(x, y):
    """Slope between two DC points"""
    x = _finite("x", x)
    y = _finite("y", y)
    if x.size != 2 or y.size != 2 or x[1] == x[0]:
        raise ValueError("a two-point gain needs two distinct inputs with one output each")
    return float((y[1] - y[0]) / (x[1] - x[0]))


def monotonic(values, rising=True):
    """True when every step of values is strictly up (or strictly down)"""
    steps = np.diff(_finite("values", values))
    if steps.size == 0:
        raise ValueError("monotonicity needs two or more values")
    return bool(np.all(steps > 0) if rising else np.all(steps < 0))


def response(t, v, start, dt, count, scale=1.0, baseline=0.4e-9):
    """v on a grid from start, less its mean over the baseline before start, over scale"""
    t = _finite("t", t)
    v = _finite("v", v)
    if t.size != v.size or np.any(np.diff(t) <= 0):
        raise ValueError("t must rise and match v")
    if dt <= 0 or count < 2 or scale == 0 or baseline <= 0:
        raise ValueError("dt and baseline must be positive, count at least 2 and scale nonzero")
    before = (t >= start - baseline) & (t < start)
    if np.count_nonzero(before) < 2:
        raise ValueError("fewer than two samples in the baseline before start")
    grid = start + dt * np.arange(count)
    if grid[-1] > t[-1]:
        raise ValueError(f"the record ends at {t[-1]:.4g} s, before {grid[-1]:.4g} s")
    return (np.interp(grid, t, v) - float(np.mean(v[before]))) / scale


def offset_ppm(freq, ideal):
    """Frequency offset in ppm against the run on ideal supplies"""
    if not (np.isfinite(freq) and np.isfinite(ideal)) or freq <= 0 or ideal <= 0:
        raise ValueError("frequencies must be positive and finite")
    return float((freq / ideal - 1) * 1e6)


def frequency_table(points):
    """Tail currents and frequencies of (current, frequency) pairs, sorted by current

    Both must rise together: a ring that slows as its current grows, or two
    runs at one current, mean a run or a code went wrong.
    """
    table = np.array(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 4:
        raise ValueError("the frequency table needs four or more (current, frequency) pairs")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("currents and frequencies must be positive and finite")
    table = table[np.argsort(table[:, 0])]
    if not monotonic(table[:, 0]) or not monotonic(table[:, 1]):
        raise ValueError("frequency does not rise strictly with tail current")
    return table[:, 0], table[:, 1]


def gap_codes(codes, count):
    """Codes in band 15 that split the widest gaps in nominal tail current between measured codes"""
    levels = sorted({float(np.log(ring.current_factor(b, f))) for b, f in codes})
    if len(levels) < 2:
        raise ValueError("gaps need two or more distinct measured currents")
    top = ring.BANDS - 1
    chosen = []
    for _ in range(count):
        k = int(np.argmax(np.diff(levels)))
        fine = int(round((np.exp((levels[k] + levels[k + 1]) / 2) - 1) / (ring.current_factor(top, 1) - 1)))
        level = float(np.log(ring.current_factor(top, fine)))
        if level in levels:
            raise ValueError(f"band {top} fine {fine} is measured already")
        chosen.append((top, fine))
        levels = sorted(levels + [level])
    return chosen


def matched_fine(band, fine, other):
    """Fine code in band other whose nominal tail current is nearest that of (band, fine)"""
    want = ring.current_factor(band, fine)
    return int(np.clip(round((want - 1) / (ring.current_factor(other, 1) - 1)), 0, ring.FINES - 1))


def bank_unit(band_a, freq_a, band_b, freq_b):
    """Bank unit over the rest of a node's capacitance, from two bands at one tail current

    With f = F / (1 + unit * u(band)), u the bank units left on each node.
    """
    units_a, units_b = ring.bank_units(band_a), ring.bank_units(band_b)
    if units_a == units_b:
        raise ValueError(f"bands {band_a} and {band_b} leave the same bank on the node")
    if not (np.isfinite(freq_a) and np.isfinite(freq_b)) or freq_a <= 0 or freq_b <= 0:
        raise ValueError("frequencies must be positive and finite")
    ratio = freq_b / freq_a
    unit = (ratio - 1) / (units_a - ratio * units_b)
    if not unit > 0:
        raise ValueError(f"band {band_a} at {freq_a:.6g} Hz and band {band_b} at {freq_b:.6g} Hz give a bank unit "
                         f"of {unit:.4g}, not positive")
    return float(unit)


def band_table(measured, tails):
    """Frequency against tail current for every band, from ring runs at (band, fine) on ideal supplies

    Runs at bands 0 and 15 at fine 0, and again at band 0's fine 255 with
    band 15 at the fine code of about the same current, give the bank's unit
    at both ends of band 0's tail current, taken as linear in log current
    through them. Band 15's runs are brought to band 0's currents along the power of the
    current through band 15's fine ends, as the fine DAC's twins move the tail at fine 0
    with the band by a few tenths of a percent. The runs in bands 0 and 15 then give
    the ring's frequency with no bank, F(I) = f (1 + unit u(band)), and a
    band's row is F(I) / (1 + unit u(band)) times the band's own factor: the
    mean ratio of its runs to that row, interpolated in bank units for a band
    with no run, so that every row passes through the runs in its band.
    Returns the currents, the rows (16 by currents) and the units at the two
    ends.
    """
    top, last = ring.BANDS - 1, ring.FINES - 1
    matched = matched_fine(0, last, top)
    for band, fine in ((0, 0), (top, 0), (0, last), (top, matched), (top, last)):
        if (band, fine) not in measured:
            raise ValueError(f"the band table needs a run at band {band} fine {fine}")
    power = (np.log(measured[(top, last)] / measured[(top, 0)])
             / np.log(tail_at(tails, top, last) / tail_at(tails, top, 0)))
    low, high = tail_at(tails, 0, 0), tail_at(tails, 0, last)
    brought_low = measured[(top, 0)] * (low / tail_at(tails, top, 0)) ** power
    brought = measured[(top, matched)] * (high / tail_at(tails, top, matched)) ** power
    units = np.array([bank_unit(0, measured[(0, 0)], top, brought_low),
                      bank_unit(0, measured[(0, last)], top, brought)])
    ends = np.log([low, high])

    def unit_at(current):
        return float(units[0] + (units[1] - units[0]) * (np.log(current) - ends[0]) / (ends[1] - ends[0]))

    # Frequency with no bank from the end bands' runs; runs within 0.01% of one current are one point
    points = []
    for (band, fine), freq in sorted(measured.items(), key=lambda item: tail_at(tails, *item[0])):
        if band in (0, top):
            current = tail_at(tails, band, fine)
            bare = np.log(freq * (1 + unit_at(current) * ring.bank_units(band)))
            if points and current / np.exp(points[-1][0][-1]) - 1 < 1e-4:
                points[-1][0].append(np.log(current))
                points[-1][1].append(bare)
            else:
                points.append(([np.log(current)], [bare]))
    current, bare = frequency_table([(float(np.exp(np.mean(i))), float(np.exp(np.mean(f)))) for i, f in points])

    def plain(band, at):
        f = np.exp(np.interp(np.log(at), np.log(current), np.log(bare)))
        return f / (1 + unit_at(at) * ring.bank_units(band))

    # Each band's factor from its own runs
    factors = {}
    for (band, fine), freq in measured.items():
        factors.setdefault(band, []).append(np.log(freq / plain(band, tail_at(tails, band, fine))))
    known = sorted((ring.bank_units(band), float(np.mean(logs))) for band, logs in factors.items())
    spans = np.array([u for u, _ in known])
    logs = np.array([v for _, v in known])
    rows = np.array([[plain(band, i) * np.exp(np.interp(ring.bank_units(band), spans, logs)) for i in current]
                     for band in range(ring.BANDS)])
    return current, rows, units


def tail_at(table, band, fine):
    """Tail current at (band, fine) on the line between the band's fine 0 and fine 255

    The fine DAC adds equal units, so the line holds within 60 ppm of current
    at every code (tt), and the model maps codes to current the same way.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (ring.BANDS, 2) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("the tail table must hold positive currents at fine 0 and 255 for 16 bands")
    ring.bits(band, 4)
    ring.bits(fine, 8)
    low, high = table[band]
    return float(low + (high - low) * fine / (ring.FINES - 1))


def table_ring(tails, current, freq, offsets):
    """The model's ring table from the tail table, the frequency table and the supply offsets

    offsets is a list of (band, fine, ppm), one or two of them; a bare number
    is one offset held at every current.
    """
    from model import parameters as loaded

    table = np.asarray(tails, dtype=float)
    if np.ndim(offsets) == 0:
        offsets = [(0, 0, float(offsets))]
    held = tuple(loaded.Offset(int(band), int(fine), float(ppm)) for band, fine, ppm in offsets)
    ring_table = loaded.Ring(tail_fine0_a=table[:, 0], tail_fine255_a=table[:, 1],
                             freq_current_a=np.asarray(current, dtype=float),
                             freq_hz=np.asarray(freq, dtype=float).reshape(ring.BANDS, -1), supply_offsets=())
    held = tuple(sorted(held, key=lambda entry: ring_table.tail_a(entry.band, entry.fine)))
    return loaded.Ring(ring_table.tail_fine0_a, ring_table.tail_fine255_a, ring_table.freq_current_a,
                       ring_table.freq_hz, held)


def fine_step(folder, band, fine, table, corner, carry=True):
    """The model's step response and the step figures, from the step runs in folder against the table

    The runs sit on ideal supplies, so the settled frequency before the
    up step is read against the table's frequency on ideal supplies.
    carry=False reads the one-LSB run alone, which is all the model takes.
    """
    from model import ring as model_ring

    def table_hz(b, f):
        return float(model_ring.ideal_hz(table, b, model_ring.tail_current(table, b, f)))

    plan = ring.step_plan(fine)
    if not carry:
        plan = {name: run for name, run in plan.items() if name != "mid"}
    steps = ring.step_responses(folder, band, plan, table_hz)
    (Path(folder) / "steps.json").write_text(json.dumps(
        {name: {"time_s": list(map(float, step["time_s"])), "fraction": list(map(float, step["fraction"]))}
         for name, step in steps.items()}) + "\n")
    each = {name: ring.step_figures(step["time_s"], step["fraction"]) for name, step in steps.items()}
    worst = ring.worst_step(each)
    for name, figures in each.items():
        if not figures["dead_reached"]:
            log(f"ring step {name} does not reach {ring.DEAD_LEVEL:g} of its change within "
                f"{figures['dead_ns']:.1f} ns, which stands as its dead time")
    times, fraction = ring.mean_response(*[(steps[name]["time_s"], steps[name]["fraction"]) for name in ("up", "down")])
    response = {"time_s": times.tolist(), "fraction": fraction.tolist(), "slow_tau_s": ring.slow_time_constant(corner)}
    error = (steps["up"]["before_hz"] / table_hz(band, fine) - 1) * 1e6
    drift = max((step["drift_pct"] for step in steps.values() if step["drift_pct"] is not None), key=abs)
    log(f"ring step: worst {worst['fraction_8ns']:.3f} at 8 ns ({worst['fraction_8ns_step']}), "
        f"{worst['fraction_16ns']:.3f} at 16 ns ({worst['fraction_16ns_step']}), wrong way "
        f"{worst['wrong_way_pct']:.1f}% ({worst['wrong_way_pct_step']}), 10% after {worst['dead_ns']:.1f} ns "
        f"({worst['dead_ns_step']}); settled ring {error:+.1f} ppm against the table, drift before a step "
        f"{drift:+.2f}% of its change")
    figures = {"ring_step_fraction_8ns": worst["fraction_8ns"], "ring_step_fraction_16ns": worst["fraction_16ns"],
               "ring_step_wrong_way_pct": worst["wrong_way_pct"], "ring_step_dead_ns": worst["dead_ns"],
               "ring_step_drift_pct": drift, "ring_table_error_ppm": error}
    return response, figures


def lane_codes(tails, current, freq, offset, data_ppm=TRAINING_DATA_PPM):
    """Band and fine code at which the model puts the ring at 500 MHz plus data_ppm in the lane

    The band is the one that leaves that frequency farthest from its fine
    range's ends, as the logic's search keeps it. A frequency that falls
    between two bands' ranges takes the nearer end, as the logic would;
    one beyond the whole ladder is an error.
    """
    from model import ring as model_ring

    table = table_ring(tails, current, freq, offset)
    target = lane.TARGET_HZ * (1 + data_ppm * 1e-6)
    band = model_ring.best_band(table, target)
    fine = model_ring.fine_for(table, band, target)
    edges = model_ring.band_edges_hz(table)
    if not edges[0, 0] <= target <= edges[-1, 1]:
        raise ValueError(f"{target / 1e6:.4f} MHz lies beyond the ring's whole range")
    if not 0 <= fine <= ring.FINES - 1:
        log(f"{target / 1e6:.4f} MHz falls between two bands' fine ranges; band {band} at its nearer end")
    return int(band), int(np.clip(round(fine), 0, ring.FINES - 1))


def neighbour_codes(tails, current, freq, offset, band, data_ppm=TRAINING_DATA_PPM):
    """Codes for 500 MHz plus data_ppm in the band beside band on the target's side, or None at the ladder's end

    The logic keeps whichever of the two bands its counts place nearer
    the target, so the model needs the supply offset in both. A fine code
    past the neighbour's range is held at its nearer end.
    """
    from model import ring as model_ring

    table = table_ring(tails, current, freq, offset)
    target = lane.TARGET_HZ * (1 + data_ppm * 1e-6)
    other = band + 1 if model_ring.fine_for(table, band, target) > (ring.FINES - 1) / 2 else band - 1
    if not 0 <= other < ring.BANDS:
        return None
    fine = model_ring.fine_for(table, other, target)
    return int(other), int(np.clip(round(fine), 0, ring.FINES - 1))


def check_parameters(params):
    """Raise on a missing, misshapen or non-monotonic parameter"""
    def table(name, rising):
        entry = params[name]
        x = _finite(f"{name}.in_v", entry["in_v"])
        y = _finite(f"{name}.out_v", entry["out_v"])
        if x.size != y.size or x.size < 3 or not monotonic(x) or not monotonic(y, rising):
            raise ValueError(f"{name} is not a monotonic transfer")

    def wave(name):
        if not params[name]["dt_s"] > 0 or _finite(f"{name}.volts", params[name]["volts"]).size < 2:
            raise ValueError(f"{name} needs a positive step and two or more points")

    def sized(name, values, size):
        array = _finite(name, values)
        if array.size != size:
            raise ValueError(f"{name} has {array.size} values, not {size}")
        return array

    try:
        if not params["corner"] in kit.CORNERS or not params["source"] or params["ui_s"] != UI:
            raise ValueError("corner, source or ui_s is wrong")
        for name in ("x0_pulse", "main_step", "post_step"):
            wave(name)
        table("line", True)
        table("main_tap", True)
        table("post_tap", False)
        sized("main_weight", params["main_weight"], TAPS)
        if np.any(sized("post_weight", params["post_weight"], TAPS) > WEIGHT_ZERO):
            raise ValueError("post_weight holds a positive weight")
        held = params["sampler"]
        sized("sampler.offset_v", held["offset_v"], 8)
        if not (held["aperture_centre_s"] > 0 and held["aperture_width_s"] > 0):
            raise ValueError("the aperture must have a positive centre and width")
        if list(params["threshold"]["codes"]) != list(range(64)):
            raise ValueError("threshold.codes must be 0 to 63")
        if not monotonic(sized("threshold.volts", params["threshold"]["volts"], 64)):
            raise ValueError("threshold.volts is not monotonic")
        clock = params["ring"]
        low = sized("ring.tail_fine0_a", clock["tail_fine0_a"], 16)
        high = sized("ring.tail_fine255_a", clock["tail_fine255_a"], 16)
        if np.any(low <= 0) or np.any(high <= low):
            raise ValueError("ring tails must be positive and rise with the fine code")
        rows = clock["freq_hz"]
        if len(rows) != ring.BANDS:
            raise ValueError(f"ring.freq_hz has {len(rows)} rows, not one a band")
        for row in rows:
            current, _ = frequency_table(list(zip(clock["freq_current_a"], row)))
            if len(current) != len(row):
                raise ValueError("a ring.freq_hz row does not match the currents")
        if np.any(np.diff(np.asarray(rows, dtype=float), axis=0) < 0):
            raise ValueError("ring.freq_hz falls with band")
        if current[0] > low.min() * (1 + 1e-6) or current[-1] < high.max() * (1 - 1e-6):
            raise ValueError("the frequency table does not span fine 0 to fine 255")
        offsets = clock["supply_offsets"]
        if not isinstance(offsets, list) or not 1 <= len(offsets) <= 2:
            raise ValueError("ring.supply_offsets must hold one or two offsets")
        for entry in offsets:
            if not np.isfinite(entry["ppm"]) or not 0 <= entry["band"] < 16 or not 0 <= entry["fine"] < 256:
                raise ValueError("a supply offset or its codes are out of range")
        step = clock["step"]
        times = _finite("ring.step.time_s", step["time_s"])
        fraction = _finite("ring.step.fraction", step["fraction"])
        if times.size != fraction.size or times.size < 2 or times[0] < 0 or not monotonic(times):
            raise ValueError("ring.step needs two or more rising, non-negative times with one fraction each")
        tau = step["slow_tau_s"]
        if isinstance(tau, bool) or not np.isfinite(tau) or tau <= 0:
            raise ValueError(f"ring.step.slow_tau_s of {tau!r} is not a positive time")
    except (KeyError, TypeError) as err:
        raise ValueError(f"model parameters: missing or garbled entry {err}") from err


# Runs

def run(deck, folder, name, timeout=1800):
    """Run one deck as spice.run does; return its log and the run's own CPU seconds."""
    log_path = spice.run(deck, folder, name, timeout)
    return log_path, spice.run_cpu(Path(folder) / name)


def tail_currents(folder):
    """Ring stage tail current at fine 0 and 255 of every band, from one DC run of ring_bias"""
    log("ring_bias DC run over the bands at fine 0 and 255")
    _, cpu = run(ring.tail_deck(), folder, "tail")
    return ring.tail_table(spice.read_raw(Path(folder) / "tail.raw")), cpu


def ring_frequency(folder, band, fine, vddr_shift=0.0):
    """One ring run on ideal supplies, as the search runs it, and its CPU seconds (a long run's too, if one decided)"""
    folder = Path(folder)
    freq = ring.measure_frequency(folder, band, fine, vddr_shift=vddr_shift)
    cpu = sum(spice.run_cpu(folder / name) for name in ("ring", "ring_long") if (folder / f"{name}.sp").is_file())
    return freq, cpu


def _ffe_bias(vdd, band, fine):
    """Ideal supplies, the ring's bias at the codes and the buffer's bias diode"""
    return (f"vdda vdda 0 {vdd:g}\nvddc vddc 0 {vdd:g}\niref vddc iref 50u\n"
            + ffe.code_sources("b", band, 4, vdd) + ffe.code_sources("f", fine, 8, vdd)
            + ffe.RING_BIAS_LINE + "\n"
            + "xbufdiode ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 nf=1 ad=1.218 as=1.218 "
              "pd=8.98 ps=8.98\n")


def operating_point(folder, codes):
    """x0 and y0 common modes of the front end with no differential input"""
    vdd = kit.vdd()
    body = ffe.front_end(vdd, MAIN_CODE, POST_CODE, codes["band"], codes["fine"], False)
    control = "alter vstep dc = 0\nop\nprint v(x0p) v(x0n) v(y0p) v(y0n) i(vdda) i(vddb)\n"
    log("front-end operating point")
    log_path, cpu = run(ffe.deck("front-end operating point", body, control, False, None), folder, "op")
    found = spice.measures(log_path)
    missing = [k for k in ("v(x0p)", "v(x0n)", "v(y0p)", "v(y0n)", "i(vdda)", "i(vddb)") if k not in found]
    if missing:
        raise spice.SimulationError(f"the operating point printed no {missing}")
    x0 = (found["v(x0p)"] + found["v(x0n)"]) / 2
    y0 = (found["v(y0p)"] + found["v(y0n)"]) / 2
    log(f"x0 common mode {x0:.3f} V, y0 {y0:.3f} V")
    return (x0, y0), -(found["i(vdda)"] + found["i(vddb)"]), cpu


def bias_current(folder, codes):
    """vdda current of ffe_bias alone on the ring's bias at the codes, which the half lane holds already"""
    vdd = kit.vdd()
    deck = (f"* FFE bias current\n{kit.header()}{kit.cells(['ring_bias', 'ffe_bias'])}"
            + _ffe_bias(vdd, codes["band"], codes["fine"])
            + "xffebias iffe fvbn fvbp iload iff iffn vdda 0 ffe_bias\n"
            + ".control\nop\nprint i(vdda)\n.endc\n.end\n")
    log_path, cpu = run(deck, folder, "bias")
    found = spice.measures(log_path)
    if "i(vdda)" not in found:
        raise spice.SimulationError("the FFE bias run printed no i(vdda)")
    return -found["i(vdda)"], cpu


def front_current(total, bias):
    """Front end's and FFE cells' mean vdda current: the front end's whole current less the FFE bias's"""
    if not (np.isfinite(total) and np.isfinite(bias)) or bias <= 0 or total <= bias:
        raise ValueError(f"a front end drawing {total} A with its FFE bias at {bias} A leaves no current")
    return float(total - bias)


def _x0_core(vdd, codes, x0_cm, drive):
    """ffe_core on the ring's bias with x0 driven about its common mode by node d

    The tap codes follow the whole volts of sources vmain and vpost.
    """
    # Use the sparse solver: under KLU every DC point falls back to gmin stepping at tt, and with idle samplers on
    # y0 a transient takes 15 times as long
    return (".option sparse\n" + _ffe_bias(vdd, codes["band"], codes["fine"])
            + f"vcm xcm 0 {x0_cm:.6g}\n{drive}\nex0p x0p xcm d 0 0.5\nex0n x0n xcm d 0 -0.5\n"
            + "vmain maincode 0 0\nvpost postcode 0 0\n"
            + ring.swept_code("m", 5, "maincode", vdd) + ring.swept_code("q", 5, "postcode", vdd)
            + "xffe x0p x0n y0p y0n iffe iload iff iffn m0 m1 m2 m3 m4 q0 q1 q2 q3 q4 b0 b1 b2 b3 vdda 0 ffe_core\n")


def _codes(main, post):
    return f"alter vmain dc = {main}\nalter vpost dc = {post}\n"


def ffe_transfers(folder, codes, x0_cm):
    """Large-signal transfers of each tap and the weight of every code, x0 to y0"""
    vdd = kit.vdd()
    body = _x0_core(vdd, codes, x0_cm, "vd d 0 0")
    nodes = "v(x0p) v(x0n) v(y0p) v(y0n)"
    control = f"set filetype=binary\n{kit.CONTINUED_SWEEP}"
    for name, main, post in (("main_tap", MAIN_CODE, 0), ("post_tap", 0, FULL)):
        control += _codes(main, post) + f"dc vd {-SWEEP:g} {SWEEP:g} {SWEEP_STEP:g}\nwrite {name}.raw {nodes}\n"

    # Step the code inside the sweep of x0, because ngspice starts afresh at each step of the outer source
    for name, source in (("main_weight", "vmain"), ("post_weight", "vpost")):
        control += (_codes(0, 0) + f"dc {source} 0 {TAPS - 1} 1 vd {-WEIGHT_POINT:g} {WEIGHT_POINT:g} "
                    f"{2 * WEIGHT_POINT:g}\nwrite {name}.raw {nodes}\n")
    log(f"FFE DC transfers over +-{SWEEP:g} V at x0 and the weights of every tap code")
    body += ffe.starting_point(folder, body, _codes(MAIN_CODE, 0), False, None)
    _, cpu = run(ffe.deck("FFE transfers and weights", body, control, False, None), folder, "dc")
    cpu += spice.run_cpu(Path(folder) / "start")
    result = {}
    for name in ("main_tap", "post_tap", "main_weight", "post_weight"):
        plot = spice.read_raw(Path(folder) / f"{name}.raw")
        x0 = spice.wave(plot, "v(x0p)") - spice.wave(plot, "v(x0n)")
        y0 = spice.wave(plot, "v(y0p)") - spice.wave(plot, "v(y0n)")
        if name.endswith("_tap"):
            result[name] = dict(in_v=x0.tolist(), out_v=y0.tolist())
            continue
        if x0.size != 2 * TAPS:
            raise spice.SimulationError(f"{name} run holds {x0.size} points, not two for each of {TAPS} codes")
        result[name] = [two_point_gain(x, y) for x, y in zip(x0.reshape(2, TAPS).T, y0.reshape(2, TAPS).T)]
    return result, cpu


def step_drive(times=STEP_TIMES):
    """x0's drive d: the level of source vbase and one STEP edge at each time, each edge on its own source's gain

    Every run of the deck keeps the same sources, and so the same time
    points up to the first edge; a run picks its edge by the gains.
    """
    lines = ["vbase s0 0 0"]
    for k, at in enumerate(times, 1):
        lines += [f"vs{k} e{k} 0 pwl(0 0 {at - STEP_EDGE / 2:.6g} 0 {at + STEP_EDGE / 2:.6g} {STEP:g})",
                  f"es{k} {'d' if k == len(times) else f's{k}'} s{k - 1} e{k} 0 1"]
    return "\n".join(lines)


def step_difference(run, reference, at, count=None):
    """Step response from a run less the reference run of the same deck, per volt at x0

    Both are (time, volts) records of y0; the difference takes out what the
    clocked samplers add alike to both.
    """
    count = int(round(STEP_LENGTH / STEP_DT)) if count is None else count
    grid = at - STEP_BASELINE + STEP_DT * np.arange(int(round(STEP_BASELINE / STEP_DT)) + count)
    for t, v in (run, reference):
        t = _finite("t", t)
        if t.size != _finite("v", v).size or np.any(np.diff(t) <= 0):
            raise ValueError("t must rise and match v")
        if grid[0] < t[0] or grid[-1] > t[-1]:
            raise ValueError(f"a record from {t[0]:.4g} to {t[-1]:.4g} s does not cover the step at {at:.4g} s")
    difference = np.interp(grid, *run) - np.interp(grid, *reference)
    return response(grid, difference, at, STEP_DT, count, STEP, STEP_BASELINE)


def ffe_steps(folder, codes, x0_cm):
    """y0 per volt of a small step at x0, main tap alone and post path alone, the samplers clocked as in the lane"""
    vdd = kit.vdd()
    # Keep KLU here: with the samplers clocked it runs a third faster than the sparse solver
    body = _x0_core(vdd, codes, x0_cm, step_drive()).replace(".option sparse\n", "")
    thr = " ".join(cosim.code_nets(THRESHOLD_CODE, 6, "vddc", "0"))
    body += lane.clocked_samplers(thr, "vddc", "0")
    gains = {"none": (0, 0), "early": (1, 0), "late": (0, 1)}
    ends = {"none": STEP_TIMES[1], "early": STEP_TIMES[0], "late": STEP_TIMES[1]}
    control = "set filetype=binary\n"
    # Keep y0 below zero, and so below the error threshold, through each step: a sampler whose decision flips
    # kicks y0 by several millivolts, which no step response can carry
    for name, main, post, rest in (("main_step", MAIN_CODE, 0, -1.5 * STEP), ("post_step", 0, FULL, STEP / 2)):
        control += _codes(main, post) + f"alter vbase dc = {rest:g}\n"
        for case, (early, late) in gains.items():
            stop = ends[case] + STEP_LENGTH + 0.05e-9
            control += (f"alter @es1[gain] = {early}\nalter @es2[gain] = {late}\n"
                        f"tran 1p {stop:.6g} 0 {STEP_MAX:g}\nwrite {name}_{case}.raw v(y0p) v(y0n)\n")
    log(f"y0 steps for {STEP * 1e3:g} mV at x0, main {MAIN_CODE} alone and post {FULL} alone, "
        f"samplers clocked, each step at {STEP_TIMES[0] * 1e9:g} and {STEP_TIMES[1] * 1e9:g} ns less a run without")
    deck = (f"* FFE steps at x0 with clocked samplers\n{kit.header()}{kit.cells(ffe.CORE_LEAVES + STEP_LEAVES)}"
            f"{kit.parents(['ffe_core'])}\n{body}\n.control\n{control}.endc\n.end\n")
    _, cpu = run(deck, folder, "step")
    result = {}
    for name in ("main_step", "post_step"):
        records = {}
        for case in gains:
            plot = spice.read_raw(Path(folder) / f"{name}_{case}.raw")
            records[case] = (spice.wave(plot, "time"), spice.wave(plot, "v(y0p)") - spice.wave(plot, "v(y0n)"))
        early = step_difference(records["early"], records["none"], STEP_TIMES[0])
        late = step_difference(records["late"], records["none"], STEP_TIMES[1])
        volts = (early + late) / 2
        log(f"{name}: {volts[-1]:.4f} V/V settled, the two step times differ by at most "
            f"{np.max(np.abs(early - late)) / np.max(np.abs(volts)) * 100:.2f}% of the peak")
        result[name] = dict(dt_s=STEP_DT, volts=volts.tolist())
    return result, cpu


def pulse_deck(codes, drive, tstop):
    """The pads driven through the line's Thevenin equivalent (lane.pad_drive), front end and FFE core on the lane's
    supplies, saving x0

    The samplers load y0 only, so they are left out: x0 is the same without
    them, and the run takes half the time.
    """
    vdd = kit.vdd()
    nets = {key: " ".join(cosim.code_nets(codes[key], width, high, low))
            for key, width, high, low in (("main", 5, "vdda", "vssa"), ("post", 5, "vdda", "vssa"),
                                          ("band", 4, "vddc", "vssc"), ("fine", 8, "vddc", "vssc"))}
    body = ["xterm pad_p pad_n vcm vdda vssa rx_term",
            "xbuf pad_p pad_n x0p x0n ibuf vdda vssa rx_buffer",
            f"xffe x0p x0n y0p y0n iffe iload iff iffn {nets['main']} {nets['post']} {nets['band']} vdda vssa ffe_core",
            "xfilter vddc vddr vssc supply_filter",
            f"xbias iref {nets['band']} {nets['fine']} vbn vbp iffe ibuf iload iff iffn vddr vssc ring_bias"]
    leaves = ["rx_term", "rx_buffer", "ffe_delay", "ffe_bias", "ffe_tap", "ffe_load", "ring_bias", "supply_filter"]
    # The sparse solver and a 1 TOhm shunt at every node: this deck stalled in its first nanoseconds under KLU (ss,
    # fine reference drawn short), under the sparse solver alone (tt, shorter still) and under KLU with the shunt
    # (ff), and ran with both at every corner; the shunt moves x0 by under 25 uV in 256 mV (see the design note)
    return "\n".join([f"* x0 pulse at {kit.corner()}",
                      kit.header() + ".option sparse rshunt=1e12\n" + kit.cells(leaves) + kit.parents(["ffe_core"]),
                      clocking.board(vdd), drive, "\n".join(body), ".control", "set filetype=binary", "save v(x0p) v(x0n)",
                      f"tran 1p {tstop:.6g} 0 {lane.MAX_STEP:g}", "write pulse.raw", ".endc", ".end", ""])


def x0_pulse(folder, codes):
    """x0 for one '1' bit amid '0's from the driver, less the all-zero level"""
    bits = np.zeros(PULSE_LEAD + PULSE_UI, dtype=np.uint8)
    bits[PULSE_LEAD] = 1
    start = PULSE_DELAY + PULSE_LEAD * UI
    tstop = start + PULSE_UI * UI + 0.05e-9
    log(f"front-end pulse run, main {MAIN_CODE} post {POST_CODE}, {PULSE_UI} UI")
    drive = lane.pad_drive(Path(folder) / "pad", bits, PULSE_DELAY, tstop, idle=False)
    deck = pulse_deck(dict(codes, main=MAIN_CODE, post=POST_CODE), drive, tstop)
    _, cpu = run(deck, folder, "pulse")
    cpu += spice.run_cpu(Path(folder) / "pad" / "pad")
    plot = spice.read_raw(Path(folder) / "pulse.raw")
    x0 = spice.wave(plot, "v(x0p)") - spice.wave(plot, "v(x0n)")
    volts = response(spice.wave(plot, "time"), x0, start, PULSE_DT, int(round(PULSE_UI * UI / PULSE_DT)),
                     baseline=2 * UI)
    log(f"x0 pulse peaks at {volts.max() * 1e3:.1f} mV, {np.argmax(volts) * PULSE_DT * 1e12:.0f} ps "
        f"after the bit leaves the driver, and ends at {volts[-1] * 1e3:.2f} mV")
    return dict(dt_s=PULSE_DT, volts=volts.tolist()), cpu


def half_lane(folder, codes, common_mode, front_a):
    """Ring frequency in the clocking half of the lane, with PRBS7 at the samplers and the front end's current on vdda"""
    bits = prbs.prbs7(int(np.ceil(HALF_LANE_STOP / UI)) + 1, lane.SEED)
    half_codes = dict(codes, thr=THRESHOLD_CODE)
    deck = clocking.half_lane_deck(half_codes, common_mode, bits, UI, HALF_LANE_STOP, front_a=front_a)
    log(f"clocking half-lane run at band {codes['band']} fine {codes['fine']}, "
        f"{HALF_LANE_STOP * 1e9:g} ns with PRBS7 at y0")
    _, cpu = run(deck, folder, "half_lane")
    plot = spice.read_raw(Path(folder) / "half_lane.raw")
    time = spice.wave(plot, "time")
    freq = ring.mean_frequency(time, spice.wave(plot, "v(p0)") - spice.wave(plot, "v(p4)"), HALF_LANE_SETTLE)
    after = time >= HALF_LANE_SETTLE
    supply = spice.wave(plot, "v(vddr)") - spice.wave(plot, "v(vssc)")
    log(f"half lane: {freq / 1e6:.4f} MHz, ring supply {np.mean(supply[after]):.4f} V, "
        f"{cpu:.0f} CPU seconds")
    return freq, cpu


def vddr_worst(folder, codes, high_hz, known=None):
    """The ring's slope against vddr at the trained codes and at band 15 fine 255, each in ppm/mV, and CPU seconds

    Each slope compares two ring runs on ideal supplies 10 mV apart in
    vddr; high_hz is the band-edge run at band 15 fine 255, which is the
    top code's own reference. known is (band, fine, slope) of the model's
    own pair of runs at its lane codes, which stands in when training kept
    exactly those codes.
    """
    folder = Path(folder)
    band, fine = int(codes["band"]), int(codes["fine"])
    top = (ring.BANDS - 1, ring.FINES - 1)
    if known is not None and (int(known[0]), int(known[1])) == (band, fine):
        slopes, cpu = {"trained": float(known[2])}, 0.0
        log(f"ring against vddr: training kept the model's lane codes, band {band} fine {fine}, so the model's "
            f"own pair of runs there stands in")
    else:
        base, cpu = ring_frequency(folder / "trained", band, fine)
        shifted, seconds = ring_frequency(folder / "trained_vddr_high", band, fine, VDDR_STEP)
        slopes = {"trained": supply_ppm_per_mv(base, shifted, VDDR_STEP * 1e3)}
        cpu += seconds
    if (band, fine) == top:
        slopes["top"] = slopes["trained"]
    else:
        shifted, seconds = ring_frequency(folder / "top_vddr_high", *top, VDDR_STEP)
        slopes["top"] = supply_ppm_per_mv(high_hz, shifted, VDDR_STEP * 1e3)
        cpu += seconds
    log(f"ring against vddr: {slopes['trained']:.1f} ppm/mV at the trained band {band} fine {fine}, "
        f"{slopes['top']:.1f} ppm/mV at band 15 fine 255")
    return slopes, cpu


# Codes within this of the ring search's, in its band, take the search's own supply offset run
OFFSET_REACH = 16


# Parameters

def model_block_parts(folder, band, fine, demux=False, carry=True):
    """The block runs that the model reads back, as (figure prefix, run) pairs

    The fine step runs at (band, fine), the ring's band ends, the delay
    cell at (band, fine) and the sampler, each in the folder that measure()
    reads (STEP_RUN, CELL_RUN, APERTURE_RUN, DAC_RUN). The step runs come
    first, as they are the longest. carry=False leaves out the step over
    the fine DAC's carry, which serves a blocks figure and not the model.
    """
    folder = Path(folder)

    def step(name, fines, times, stop):
        return lambda: {"cpu_s": ring.step_run(folder / STEP_RUN / name, band, fines, times, stop)}

    steps = [(f"ring_step_{name}_", step(name, *spec[:3])) for name, spec in ring.step_plan(fine).items()
             if carry or name != "mid"]
    return steps + [("ring_", lambda: ring.band_edges(folder / "ring_edges")),
                    ("cell_", lambda: ring.cell_figures(folder / CELL_RUN, band, fine)),
                    ("sampler_", lambda: sampler.sampler_figures(folder / "sampler", demux=demux))]


def run_parts(parts, workers=3):
    """Run (prefix, run) pairs, up to workers at once, and gather their figures in the pairs' order"""
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(prefix, pool.submit(run)) for prefix, run in parts]
        for prefix, future in futures:
            results.update({f"{prefix}{k}": v for k, v in future.result().items()})
    return results


def measure(folder, codes, results, workers=3, bench="blocks bench", vddr=True, carry=True):
    """Model parameters and the bench's figures from the blocks bench's runs and the model's own

    codes are the ring search's (with its points), results the blocks
    bench's figures. The front end's operating point runs first, as three
    runs take its common modes; the other runs are independent and share
    the workers. vddr=False leaves out the run for the ring's slope against
    vddr, and carry=False the step over the fine DAC's carry, neither of
    which the model takes.
    """
    folder = Path(folder)
    work = folder / "model"
    corner = kit.corner()
    band, fine = codes["band"], codes["fine"]

    # Runs of the blocks bench
    line_in, line_out = ring.cell_transfer(folder / CELL_RUN)
    threshold, _, _ = sampler.dac_table(folder / DAC_RUN)
    offset = sampler.input_offset(folder / APERTURE_RUN)
    measured = {(b, f): freq for b, f, freq in codes["points"]}
    measured.setdefault((0, 0), results["ring_f_low"])
    measured.setdefault((ring.BANDS - 1, ring.FINES - 1), results["ring_f_high"])
    top = ring.BANDS - 1
    extra = [code for code in ((top, 0), (0, ring.FINES - 1), (top, matched_fine(0, ring.FINES - 1, top)))
             if code not in measured]
    ends = [(b, f) for b, f in list(measured) + extra if b in (0, top)]
    currents = {round(ring.current_factor(b, f), 9) for b, f in ends}
    extra += gap_codes(ends, max(EXTRA_RING_RUNS, FREQUENCY_POINTS - len(currents)))

    (x0_cm, y0_cm), front_total, cpu_op = operating_point(work / "op", codes)
    bias_a, cpu_bias = bias_current(work / "bias", codes)
    front_a = front_current(front_total, bias_a)
    cpu_op += cpu_bias
    log(f"front end and FFE cells draw {front_a * 1e3:.2f} mA on vdda, besides the FFE bias's {bias_a * 1e3:.2f} mA")
    jobs = {"half_lane": lambda: half_lane(work / "half_lane", codes, y0_cm, front_a),
            "x0_pulse": lambda: x0_pulse(work / "pulse", codes),
            "ffe_step": lambda: ffe_steps(work / "step", codes, x0_cm)}
    for k, (b, f) in enumerate(extra):
        jobs[f"ring_{k + 1}"] = lambda b=b, f=f, k=k: ring_frequency(work / f"ring{k + 1}", b, f)
    jobs["ffe_dc"] = lambda: ffe_transfers(work / "dc", codes, x0_cm)
    jobs["ring_tail"] = lambda: tail_currents(work / "tail")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        done = {name: future.result() for name, future in futures.items()}
    cpu = {"op": cpu_op, **{name: value[1] for name, value in done.items()}}

    # Frequency against tail current on ideal supplies
    tails = done["ring_tail"][0]
    for k, (b, f) in enumerate(extra):
        measured[(b, f)] = done[f"ring_{k + 1}"][0]
    current, freq, units = band_table(measured, tails)
    offset_search = offset_ppm(done["half_lane"][0], codes["freq"])

    # The ring on ideal supplies and in the half lane at the 500 MHz codes of the band that the model expects
    # training to keep and of its neighbour, which the logic's counts may keep instead; the model's offset
    # follows the tail current between the two
    lane_band, lane_fine = lane_codes(tails, current, freq, offset_search)
    other = neighbour_codes(tails, current, freq, offset_search, lane_band)
    wanted = [(lane_band, lane_fine)] + ([other] if other is not None else [])
    ideal_runs, half_runs = {}, {}
    offsets = []
    for b, f in wanted:
        if b == band and abs(f - fine) <= OFFSET_REACH:
            offsets.append((band, fine, offset_search))
            continue
        offsets.append((b, f, None))
        ideal_runs[(b, f)] = lambda b=b, f=f: ring_frequency(work / f"ring_b{b}f{f}", b, f)
        half_runs[(b, f)] = lambda b=b, f=f: half_lane(work / f"half_lane_b{b}f{f}", dict(codes, band=b, fine=f),
                                                      y0_cm, front_a)

    # The ring's own supply 10 mV up at the model's lane codes, for its slope against vddr
    if vddr and (lane_band, lane_fine) != (band, fine) and (lane_band, lane_fine) not in ideal_runs:
        ideal_runs[(lane_band, lane_fine)] = lambda: ring_frequency(work / "ring_lane", lane_band, lane_fine)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        shifted = pool.submit(ring_frequency, work / "ring_vddr_high", lane_band, lane_fine, VDDR_STEP) \
            if vddr else None
        ideal_done = {code: pool.submit(job) for code, job in ideal_runs.items()}
        half_done = {code: pool.submit(job) for code, job in half_runs.items()}
        ideal_done = {code: future.result() for code, future in ideal_done.items()}
        half_done = {code: future.result() for code, future in half_done.items()}
        shifted = shifted.result() if vddr else None
    for (b, f), (hz, seconds) in ideal_done.items():
        measured[(b, f)] = hz
        cpu[f"ring_b{b}f{f}"] = seconds
    for (b, f), (hz, seconds) in half_done.items():
        cpu[f"half_lane_b{b}f{f}"] = seconds
    offsets = [(b, f, ppm if ppm is not None else offset_ppm(half_done[(b, f)][0], ideal_done[(b, f)][0]))
               for b, f, ppm in offsets]
    if vddr:
        ideal_lane = codes["freq"] if (lane_band, lane_fine) == (band, fine) else measured[(lane_band, lane_fine)]
        vddr_slope = supply_ppm_per_mv(ideal_lane, shifted[0], VDDR_STEP * 1e3)
        cpu["ring_vddr_high"] = shifted[1]
        log(f"ring against vddr at band {lane_band} fine {lane_fine}: {vddr_slope:.1f} ppm/mV")
    if ideal_done:
        current, freq, units = band_table(measured, tails)
    log("supply offset " + ", ".join(f"{ppm:.0f} ppm at band {b} fine {f}" for b, f, ppm in offsets)
        + f"; the search's band {band} fine {fine} gave {offset_search:.0f} ppm")
    fine0, fine255 = tails[:, 0].tolist(), tails[:, 1].tolist()

    # Fine steps against the table
    step, step_figures = fine_step(folder / STEP_RUN, band, fine, table_ring(tails, current, freq, offsets), corner,
                                   carry=carry)

    ffe_dc = done["ffe_dc"][0]
    steps = done["ffe_step"][0]
    runs = "".join(f", a ring run at band {b} fine {f}" for b, f in extra)
    step_runs = ("two fine step runs at the search's codes and at fine 127" if carry
                 else "a fine step run at the search's codes")
    params = {
        "source": (f"{bench} at {corner}: ring search and band-edge runs{runs}, "
                   f"{step_runs}, "
                   f"runs at the codes for 500 MHz {TRAINING_DATA_PPM:+.0f} ppm in the lane in "
                   + " and ".join(f"band {b} (fine {f})" for b, f, _ in offsets)
                   + f" and a ring_bias DC run on ideal supplies; clocking half-lane runs with PRBS7 at y0 on the "
                   f"board supplies at the search's codes and at those codes; a front-end pulse run; FFE DC "
                   f"transfer, weight and step runs with x0 driven; the delay cell DC run; the sampler aperture "
                   f"run; the threshold DAC run"),
        "corner": corner,
        "ui_s": UI,
        "x0_pulse": done["x0_pulse"][0],
        "line": {"in_v": line_in.tolist(), "out_v": line_out.tolist()},
        "main_tap": ffe_dc["main_tap"],
        "post_tap": ffe_dc["post_tap"],
        "main_step": steps["main_step"],
        "post_step": steps["post_step"],
        "main_weight": ffe_dc["main_weight"],
        "post_weight": ffe_dc["post_weight"],
        "sampler": {"aperture_centre_s": results["sampler_aperture_centre_ps"] * 1e-12,
                    "aperture_width_s": results["sampler_aperture_ps"] * 1e-12,
                    "offset_v": [offset] * 8},
        "threshold": {"codes": list(range(64)), "volts": threshold.tolist()},
        "ring": {"tail_fine0_a": fine0, "tail_fine255_a": fine255,
                 "freq_current_a": current.tolist(), "freq_hz": freq.tolist(),
                 "supply_offsets": [{"band": int(b), "fine": int(f), "ppm": float(ppm)} for b, f, ppm in offsets],
                 "step": step},
    }
    check_parameters(params)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    figures = {
        "main_weight_monotonic": int(monotonic(params["main_weight"])),
        "post_weight_monotonic": int(monotonic(params["post_weight"], rising=False)),
        "main_weight_24": params["main_weight"][MAIN_CODE],
        "post_weight_31": params["post_weight"][FULL],
        "ring_supply_offset_ppm": offsets[0][2],
        "ring_offset_band": offsets[0][0],
        "ring_offset_fine": offsets[0][1],
        **({"ring_supply_offset_other_ppm": offsets[1][2], "ring_offset_other_band": offsets[1][0],
            "ring_offset_other_fine": offsets[1][1]} if len(offsets) > 1 else {}),
        "ring_search_offset_ppm": offset_search,
        "front_ma": front_a * 1e3,
        "y0_cm_v": y0_cm,
        "ring_lane_band": lane_band,
        "ring_lane_fine": lane_fine,
        "ring_tail_low_ua": fine0[0] * 1e6,
        "ring_tail_high_ua": fine255[-1] * 1e6,
        "ring_bank_unit_fine0": units[0],
        "ring_bank_unit_fine255": units[1],
        "sampler_offset_uv": offset * 1e6,
        **step_figures,
    }
    if vddr:
        figures["ring_vddr_ppm_per_mv"] = vddr_slope
    figures.update({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})
    figures["cpu_s"] = sum(cpu.values())
    log(f"{figures['cpu_s']:.0f} CPU seconds in {len(cpu)} runs, parameters in {folder / 'params.json'}")
    return params, figures


def model_parameters(folder, codes, results, workers=3):
    """Every model parameter at this corner, written to params.json in folder"""
    return measure(folder, codes, results, workers)[0]
