"""Transistor lane decks and their analysis"""
import json
import os
from pathlib import Path

import numpy as np

from support import channel, kit, measure, prbs, spice

UI = 500e-12
WARMUP = 16
CHECKED = 127
FLUSH = 32
SEED = 0x7F

# Data leaves the driver this long after the start of a snapshot run
SNAPSHOT_DELAY = 0.5e-9

# Largest time step: edges take 30 to 80 ps, so 10 ps leaves the truncation control in charge
MAX_STEP = 10e-12

# Hand-set codes for the first lane
MAIN_CODE = 24
POST_CODE = 14
THRESHOLD_CODE = 20

LEAVES = ["rx_term", "rx_buffer", "ffe_delay", "ffe_bias", "ffe_tap", "ffe_load", "sampler", "error_sampler",
          "threshold_dac", "ring_stage", "ring_bias", "clock_buffer", "divider", "demux",
          "supply_filter"]
PARENTS = {"ffe_core": ["ffe_delay", "ffe_bias", "ffe_tap", "ffe_load"], "ring": ["ring_stage"]}
STANDINS = Path(__file__).resolve().parents[1] / "standins"
PARTS = Path(__file__).resolve().parents[1] / "parts"

RING_NODES = [f"p{k}" for k in range(8)]


def standins():
    """Blocks replaced by behavioural stand-ins (development runs only)."""
    names = [n for n in os.environ.get("TAUTAP_STANDINS", "").replace(",", " ").split() if n]
    if names and os.environ.get("SIGNOFF_NETLIST"):
        raise RuntimeError("stand-ins are never used in a sign-off run")
    if names == ["all"]:
        names = LEAVES + list(PARENTS)
    unknown = set(names) - set(LEAVES) - set(PARENTS)
    if unknown:
        raise ValueError(f"no stand-in for {sorted(unknown)}")
    return names


def circuit_lines(parents):
    """Leaf, parent and stand-in includes for a deck."""
    replaced = standins()
    if not replaced:
        return kit.cells(LEAVES) + kit.parents(parents)
    text = ""
    dropped = set()
    for parent in PARENTS:
        if parent in replaced:
            dropped.update(PARENTS[parent])
    for name in LEAVES:
        if name in dropped:
            continue
        if name in replaced:
            text += f".include {STANDINS / (name + '.spice')}\n"
        else:
            text += kit.cells([name])
    for parent in parents:
        path = STANDINS if parent in replaced else kit.ROOT / "circuits"
        text += f".include {path / (parent + '.spice')}\n"
    return text


def code_nets(value, width, high, low):
    return [high if (value >> bit) & 1 else low for bit in range(width)]


def lane_instance(codes):
    """The lane with its codes tied to the chip's rails."""
    nets = ["pad_p", "pad_n", "vdda", "vssa", "vddc", "vssc", "iref"]
    nets += code_nets(codes["main"], 5, "vdda", "vssa")
    nets += code_nets(codes["post"], 5, "vdda", "vssa")
    nets += code_nets(codes["band"], 4, "vddc", "vssc")
    nets += code_nets(codes["fine"], 8, "vddc", "vssc")
    nets += code_nets(codes["thr"], 6, "vddc", "vssc")
    nets += [f"data{k}" for k in range(8)] + [f"edge{k}" for k in range(8)]
    nets += ["err0", "err1", "clk250", "clk125"]
    lines = ["xlane"]
    for k in range(0, len(nets), 12):
        lines.append("+ " + " ".join(nets[k:k + 12]))
    lines.append("+ lane")
    return "\n".join(lines) + "\n"


def board(vdd):
    """Board supplies behind the bond wires, and the chip's reference current."""
    return (f".include {PARTS / 'bondwires.spice'}\n"
            f"vdda_b vdda_board 0 {vdd}\nvssa_b vssa_board 0 0\n"
            f"vddc_b vddc_board 0 {vdd}\nvssc_b vssc_board 0 0\n"
            "xbond vdda_board vssa_board vddc_board vssc_board vdda vssa vddc vssc bondwires\n"
            "iiref vddc iref dc 50u\n")


def channel_lines():
    return (channel.stripline_subckt() + channel.pads_subckt()
            + "xline ch_p ch_n pad_p pad_n stripline\nxpads pad_p pad_n pads\n")


def lane_deck(codes, bits, delay, tstop, initial=None, idle=True, save=None, raw="lane.raw"):
    """Whole transistor lane: driver, channel, pads, bond wires and the slice."""
    vdd = kit.vdd()
    text = [f"Tautap lane at {kit.corner()}", kit.header(), circuit_lines(["ffe_core", "ring", "lane"]),
            board(vdd), channel_lines(), channel.driver_lines(bits, UI, delay, idle=idle)]
    text.append(lane_instance(codes))
    if initial:
        text.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
    vectors = save or lane_vectors()
    text.append(".control\nset noaskquit\nsave " + " ".join(vectors))
    text.append(f"tran 1p {tstop:.6g} 0 {MAX_STEP:g}\nwrite {raw}\n.endc\n.end\n")
    return "\n".join(text)


def lane_vectors():
    nodes = ["xlane.y0p", "xlane.y0n", "xlane.x0p", "xlane.x0n", "pad_p", "pad_n",
             "xlane.clk0", "xlane.clk2", "xlane.clk4", "xlane.clk6", "clk250",
             "xlane.vddr", "vssc", "vdda_board", "vddc_board"]
    nodes += [f"data{k}" for k in range(8)] + [f"xlane.{n}" for n in RING_NODES]
    return [f"v({n})" for n in nodes] + ["i(vdda_b)", "i(vddc_b)"]


def frontend_deck(codes, bits, delay, tstop):
    """Driver to y0 with the samplers as idle loads, for the pulse response."""
    vdd = kit.vdd()
    m = " ".join(code_nets(codes["main"], 5, "vdda", "vssa"))
    p = " ".join(code_nets(codes["post"], 5, "vdda", "vssa"))
    b = " ".join(code_nets(codes["band"], 4, "vddc", "vssc"))
    f = " ".join(code_nets(codes["fine"], 8, "vddc", "vssc"))
    t = " ".join(code_nets(codes["thr"], 6, "vddc", "vssc"))
    body = [
        "xterm pad_p pad_n vcm vdda vssa rx_term",
        "xbuf pad_p pad_n x0p x0n ibuf vdda vssa rx_buffer",
        f"xffe x0p x0n y0p y0n iffe {m} {p} vdda vssa ffe_core",
        "xfilter vddc vddr vssc supply_filter",
        f"xbias iref {b} {f} vbn vbp iffe ibuf vddr vssc ring_bias",
        f"xdac {t} thrp thrn vddc vssc threshold_dac",
        "xserr y0p y0n thrp thrn vssc sq8 sqb8 vddc vssc error_sampler",
    ]
    body += [f"xs{k} y0p y0n vssc sq{k} sqb{k} vddc vssc sampler" for k in range(8)]
    text = [f"Tautap front end at {kit.corner()}", kit.header(), circuit_lines(["ffe_core"]),
            board(vdd), channel_lines(), channel.driver_lines(bits, UI, delay, idle=False),
            "\n".join(body) + "\n",
            ".control\nset noaskquit\nsave v(y0p) v(y0n) v(x0p) v(x0n) v(pad_p) v(pad_n)",
            f"tran 1p {tstop:.6g} 0 {MAX_STEP:g}\nwrite frontend.raw\n.endc\n.end\n"]
    return "\n".join(text)


def pulse_latency(folder, codes, bits_for_eye, samples_per_ui=50):
    """Delay from a bit's start at the driver to its eye centre at y0."""
    lead = 12
    pattern = np.zeros(lead + 40, dtype=np.uint8)
    pattern[lead] = 1
    delay = 1e-9
    tstop = delay + pattern.size * UI
    spice.run(frontend_deck(codes, pattern, delay, tstop), folder, "frontend")
    plot = spice.read_raw(Path(folder) / "frontend.raw")
    t = spice.wave(plot, "time")
    y = spice.wave(plot, "v(y0p)") - spice.wave(plot, "v(y0n)")

    # Subtract the settled 0-level just before the pulse leaves the driver
    start = delay + lead * UI
    before = (t > start - 2 * UI) & (t < start)
    if not before.any():
        raise ValueError("no settled record before the pulse")
    base = float(np.mean(y[before]))
    grid = start + np.arange(0, (pattern.size - lead) * samples_per_ui) * UI / samples_per_ui
    grid = grid[grid <= t[-1]]
    pulse = measure.sample_levels(t, y, grid) - base
    heights = measure.pattern_eye_from_pulse(pulse, samples_per_ui, bits_for_eye, first=WARMUP,
                                                count=CHECKED)
    best = int(np.argmax(heights))
    peak = int(np.argmax(pulse))
    return dict(latency=best * UI / samples_per_ui, height=float(heights[best]),
                peak_latency=peak * UI / samples_per_ui, main=float(pulse[peak]),
                base=base)


def snapshot_nodes():
    """Ring outputs and the clock buffers' coupled inputs, which start the lane."""
    nodes = [f"xlane.{n}" for n in RING_NODES]
    if "ring" in standins():
        nodes.append("xlane.xring.ph")
    if "clock_buffer" not in standins():
        nodes += [f"xlane.xck{k}.{n}" for k in range(8) for n in ("ga", "gb")]
    return nodes


def ring_snapshot(folder, codes, start=None, tstop=26e-9, at=20e-9):
    """Free-running lane with PRBS7 flowing: its ring state, clk0 phase and frequency.

    From a kick the ring and the clock buffers' coupling settle by about
    15 ns. A start state from an earlier snapshot shortens that. Data leaves
    the driver at SNAPSHOT_DELAY and reaches the samplers about 8 ns later;
    the ring is timed from 8 ns before the snapshot to the end of the run,
    so with data on the supplies, which moves it by up to 660 ppm (sc).
    """
    vdd = kit.vdd()
    nodes = snapshot_nodes()
    if start:
        initial = start
    elif "ring" in standins():
        initial = {}
    else:
        initial = {"xlane.p0": vdd - 0.1, "xlane.p4": vdd - 0.5}
    save = [f"v({n})" for n in nodes] + ["v(xlane.clk0)", "v(xlane.p0)", "v(xlane.p4)"]
    bits = prbs.prbs7(int(np.ceil((tstop - SNAPSHOT_DELAY) / UI)) + 2, SEED)
    deck = lane_deck(codes, bits, SNAPSHOT_DELAY, tstop, initial=initial, save=sorted(set(save)),
                     raw="snapshot.raw")
    spice.run(deck, folder, "snapshot")
    plot = spice.read_raw(Path(folder) / "snapshot.raw")
    t = spice.wave(plot, "time")
    state = {n: float(np.interp(at, t, spice.wave(plot, f"v({n})"))) for n in nodes}

    # Phase 0 of the ring sets the frequency, clk0 the sampling phase
    ring = spice.wave(plot, "v(xlane.p0)") - spice.wave(plot, "v(xlane.p4)")
    periods = np.diff(measure.crossing_times(t, ring, 0.0, direction=+1))
    late = measure.crossing_times(t, ring, 0.0, direction=+1)[1:] > at - 4 * UI * 4
    if np.count_nonzero(late) < 3:
        raise ValueError("the ring gave fewer than three periods after settling")
    period = float(np.mean(periods[late]))
    clk = spice.wave(plot, "v(xlane.clk0)")
    edges = measure.crossing_times(t, clk, vdd / 2, direction=+1)
    edges = edges[edges > at]
    if edges.size < 1:
        raise ValueError("clk0 gave no edge after the snapshot")
    return dict(state=state, first_edge=float(edges[0] - at), period=period)


def nearest_codes(factor):
    """Band and fine code whose tail current is nearest factor, fine kept off its ends."""
    from support import ring

    best = None
    for band in range(ring.BANDS):
        fine = int(round((factor / ring.current_factor(band, 0) - 1) / ring.FINE_SPAN))
        if not 0 <= fine < ring.FINES:
            continue
        room = min(fine, ring.FINES - 1 - fine)
        if best is None or room > best[2]:
            best = (band, fine, room)
    if best is None:
        raise ValueError(f"no band and fine code give {factor:.4f} of the lowest tail current")
    return best[0], best[1]


def lane_frequency(folder, codes, log=print, target=1 / (4 * UI), tries=5, alpha=None):
    """Snapshots in the lane's own supply network, moving the codes until the ring fits.

    The ring search runs on ideal supplies, while in the lane the ring sits
    behind the bond wires and its filter. Each move scales the tail current
    by the measured error through f ~ I ** alpha: the alpha that the search
    fitted at this corner (else the nominal one) first, then the slope
    between the last two snapshots. The band moves too when the fine code
    would leave its range.
    """
    from support import ring

    alpha = ring.ALPHA if alpha is None else alpha
    snap = ring_snapshot(folder / "snapshot1", codes)
    error = 1 / (snap["period"] * target) - 1
    log(f"lane: ring at {1e-6 / snap['period']:.3f} MHz in the lane at band {codes['band']} "
        f"fine {codes['fine']}, {error * 1e6:.0f} ppm")
    history = [(ring.current_factor(codes["band"], codes["fine"]), error)]
    for attempt in range(2, tries + 1):
        if abs(error) <= 1.5 * ring.ALPHA * ring.FINE_SPAN:
            break
        if len(history) >= 2 and history[-1][0] != history[-2][0]:
            alpha = (history[-1][1] - history[-2][1]) / np.log(history[-1][0] / history[-2][0])
        factor = history[-1][0] * np.exp(-error / alpha)
        band, fine = nearest_codes(factor)
        if (band, fine) == (codes["band"], codes["fine"]):
            break
        codes = dict(codes, band=band, fine=fine)
        snap = ring_snapshot(folder / f"snapshot{attempt}", codes, start=snap["state"],
                             tstop=24e-9, at=18e-9)
        error = 1 / (snap["period"] * target) - 1
        history.append((ring.current_factor(band, fine), error))
        log(f"lane: ring at {1e-6 / snap['period']:.3f} MHz in the lane at band {band} "
            f"fine {fine}, {error * 1e6:.0f} ppm")
    return codes, snap, error


def driver_delay(first_edge, aperture, latency, minimum=1e-9):
    """Start of the first bit so that bit centres meet the data samplers' instants."""
    phase = (first_edge + aperture - latency) % UI
    count = int(np.ceil((minimum - phase) / UI)) if phase < minimum else 0
    return phase + count * UI


def read_words(t, clock, words, vdd, skip=1):
    """Bits of each word at the rising edges of its clock, in time order."""
    edges = measure.crossing_times(t, clock, vdd / 2, direction=+1)
    edges = edges[skip:]
    if edges.size == 0:
        raise ValueError("no clock edge to read words at")
    bits = []
    for edge in edges:
        levels = [float(np.interp(edge, t, w)) for w in words]
        bits.extend(1 if level > vdd / 2 else 0 for level in levels)
    return np.array(bits, dtype=np.uint8), edges


def compare(received, sent, first=WARMUP, count=CHECKED, tail=100):
    """Errors among the checked sent bits, aligned on the received stream's tail."""
    received = np.asarray(received, dtype=np.uint8)
    if received.size < tail:
        raise ValueError(f"only {received.size} bits received, fewer than the {tail} needed to align")
    found = measure.align_bits(received[-tail:], sent)
    offset = found["lag"] - (received.size - tail)
    errors = checked = 0
    for index in range(first, first + count):
        position = index - offset
        if 0 <= position < received.size:
            checked += 1
            errors += int(received[position] != sent[index])
    return dict(errors=errors, checked=checked, offset=offset, tail_errors=found["errors"])


def circular_offset(phases, centre):
    """Mean phase (in UI) less the centre, wrapped into [-0.5, 0.5)."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases))))
    mean = (angle / (2 * np.pi)) % 1.0
    return float((mean - centre + 0.5) % 1.0 - 0.5)


def run_lane(folder, codes, aperture, log=print, alpha=None):
    """Snapshot, pulse latency, then the whole lane with PRBS7; figures in a dict."""
    folder = Path(folder)
    vdd = kit.vdd()
    total = WARMUP + CHECKED + FLUSH
    sent = prbs.prbs7(total, SEED)

    log("lane: ring snapshots with PRBS7 flowing")
    codes, snap, ring_error = lane_frequency(folder, codes, log, alpha=alpha)
    log(f"lane: clk0 first edge {snap['first_edge'] * 1e12:.1f} ps after the snapshot")

    log("lane: pulse response to y0")
    pulse = pulse_latency(folder / "frontend", codes, sent)
    log(f"lane: eye centre {pulse['latency'] * 1e12:.1f} ps after the bit leaves the driver, "
        f"pattern eye {pulse['height'] * 1e3:.1f} mV")

    delay = driver_delay(snap["first_edge"], aperture, pulse["latency"])
    tstop = delay + total * UI + pulse["latency"] + 1e-9
    log(f"lane: {total} bits from {delay * 1e12:.1f} ps, run to {tstop * 1e9:.2f} ns")
    spice.run(lane_deck(codes, sent, delay, tstop, initial=snap["state"]), folder / "lane", "lane")
    plot = spice.read_raw(folder / "lane" / "lane.raw")
    t = spice.wave(plot, "time")

    # Compare the demux words with the sent bits
    words = [spice.wave(plot, f"v(data{k})") for k in range(8)]
    received, _ = read_words(t, spice.wave(plot, "v(clk250)"), words, vdd)
    result = compare(received, sent)
    log(f"lane: {result['checked']} bits checked, {result['errors']} errors, "
        f"{received.size} bits read")

    # Eye at y0 over the checked bits
    y = spice.wave(plot, "v(xlane.y0p)") - spice.wave(plot, "v(xlane.y0n)")
    t_first = delay + WARMUP * UI + pulse["latency"] - UI / 2
    opening = measure.eye(t, y, sent[WARMUP:WARMUP + CHECKED], t_first, UI, CHECKED)

    # Data sampling instants against the eye centre
    instants = []
    for k in (0, 2, 4, 6):
        edges = measure.crossing_times(t, spice.wave(plot, f"v(xlane.clk{k})"), vdd / 2, direction=+1)
        instants.extend(edges[(edges > t_first) & (edges < t_first + CHECKED * UI)] + aperture)
    if len(instants) < CHECKED // 2:
        raise ValueError("too few data clock edges in the checked window")
    phases = ((np.array(instants) - t_first) / UI) % 1.0
    offset = circular_offset(phases, opening["centre_ui"])

    # Keep the timing for the eye plot
    (folder / "lane" / "timing.json").write_text(json.dumps(dict(
        t_first=t_first, ui=UI, checked=CHECKED, bits=[int(b) for b in sent[WARMUP:WARMUP + CHECKED]],
        corner=kit.corner(), codes={k: int(v) for k, v in codes.items()})))

    # Energy and ring supply over the checked bits
    t_end = t_first + CHECKED * UI
    energy = measure.energy_per_bit(
        t, [(spice.wave(plot, "v(vdda_board)"), -spice.wave(plot, "i(vdda_b)")),
            (spice.wave(plot, "v(vddc_board)"), -spice.wave(plot, "i(vddc_b)"))],
        t_first, t_end, CHECKED)
    ripple = measure.peak_to_peak(t, spice.wave(plot, "v(xlane.vddr)") - spice.wave(plot, "v(vssc)"),
                                  t_first, t_end)
    return {
        "bit_errors": result["errors"],
        "bits_checked": result["checked"],
        "ffe_eye_height_mv": opening["height"] * 1e3,
        "ffe_eye_width_ui": opening["width_ui"],
        "sample_offset_ui": abs(offset),
        "energy_pj_per_bit": energy * 1e12,
        "ring_ripple_mvpp": ripple * 1e3,
        "pulse_eye_mv": pulse["height"] * 1e3,
        "eye_latency_ps": pulse["latency"] * 1e12,
        "ring_period_ps": snap["period"] * 1e12,
        "ring_error_ppm": ring_error * 1e6,
        "lane_band": codes["band"],
        "lane_fine": codes["fine"],
    }
