"""Transistor lane decks and their analysis"""
import json
import os
import re
from pathlib import Path

import numpy as np

from support import channel, clocking, cosim, ffe, kit, measure, prbs, spice
from support.spice import cpu_seconds

UI = 500e-12
WARMUP = 16
CHECKED = 127
SEED = 0x7F

# Bits after the last checked one: its decision leaves the demux within 9 ns
FLUSH = 20

# Plain-reset case: bits checked from the first, warm-up included
RESET_BITS = WARMUP + 8

# Data leaves the driver this long after the start of a snapshot run
SNAPSHOT_DELAY = 0.5e-9

# Largest time step: edges take 30 to 80 ps, so 10 ps leaves the truncation control in charge
MAX_STEP = 10e-12

# Node tolerance of the snapshot and lane decks. ngspice's default of 1 uV holds the near-ground body and diffusion
# nodes of every kit transistor far tighter than reltol holds any other node, and cost about 7% of the lane's Newton
# iterations; at 0.1 mV the ring moved 2.5 ppm and y0 0.6 mV at most. The block runs of the model keep the default.
NODE_TOLERANCE = ".option vntol=1e-4\n"

# A sampler's latch holds its decision this long after the clock edge (clock to q is under 0.6 ns)
DECISION_READ = 1e-9

TARGET_HZ = 1 / (4 * UI)

LEAVES = ["rx_term", "rx_buffer", "ffe_delay", "ffe_bias", "ffe_tap", "ffe_load", "sampler", "error_sampler",
          "threshold_dac", "ring_stage", "ring_bias", "clock_buffer", "divider", "demux",
          "supply_filter"]
PARENTS = {"ffe_core": ["ffe_delay", "ffe_bias", "ffe_tap", "ffe_load"], "ring": ["ring_stage"]}
STANDINS = Path(__file__).resolve().parents[1] / "standins"

RING_NODES = [f"p{k}" for k in range(8)]

# Ring nodes as the lane's ring drives them at tt: a near sine of 0.128 V peak about 1.61 V
RING_COMMON = 1.61
RING_PEAK = 0.128
RING_PERIOD = 4 * UI

# First rise of ring phase 0 through its common level in the runs with a bench ring
RING_FIRST_RISE = 50e-12

# The channel's own run goes this far past the deck it drives, so that its table covers the whole run
PAD_BEYOND = 50e-12

# The lane decks start this far into the channel's own run, where the first bit is still on the line
# (a bit reaches the pads about 6.3 ns after it leaves the driver), so they do not simulate its flight
FLIGHT_SKIP = 5e-9

# The line's end counts as quiet below this, where a deck starts in the channel's run
PAD_QUIET = 1e-3

# Earliest start of the driver in the channel's own run
DRIVER_START = 1e-9

# The bench driver's coupling capacitor on each side
COUPLING = 100e-9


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


def lane_instance(codes=None):
    """The lane with its codes tied to the chip's rails, or on the code nets that the logic drives."""
    nets = ["pad_p", "pad_n", "vdda", "vssa", "vddc", "vssc", "iref"]
    for key, _, width, high, low in cosim.CODES:
        if codes is None:
            nets += [f"{key}{k}" for k in range(width)]
        else:
            nets += cosim.code_nets(codes[key], width, high, low)
    nets += cosim.LANE_OUTPUTS
    lines = ["xlane"]
    for k in range(0, len(nets), 12):
        lines.append("+ " + " ".join(nets[k:k + 12]))
    lines.append("+ lane")
    return "\n".join(lines) + "\n"


def pad_deck(bits, delay, tstop, idle=True, raw="pad.raw"):
    """The channel's own run: driver and stripline into a matched 100 ohm, the pads left out

    A matched end takes the whole wave and reflects none, so its voltage
    is the line's incident wave. No kit device is in the deck, so it is the
    same at every corner.
    """
    return "\n".join([
        "Tautap channel into a matched load", ".options klu", channel.stripline_subckt(),
        channel.driver_lines(bits, UI, delay, idle=idle), "xline ch_p ch_n line_p line_n stripline",
        f"rmatch_p line_p 0 {channel.Z_SIDE:g}", f"rmatch_n line_n 0 {channel.Z_SIDE:g}",
        ".control\nset noaskquit\nsave v(line_p) v(line_n)",
        f"tran 1p {tstop + PAD_BEYOND:.9g} 0 {MAX_STEP:g}\nwrite {raw}\n.endc\n.end\n"])


def pad_source(times, volts, per_line=6):
    """Lines that drive the pads through the line's Thevenin equivalent, given its differential incident wave

    Each side is twice its own incident wave, which is half the differential
    one, behind 50 ohm, and the pads and ESD sit on the pad nodes. A B
    source's pwl() sets no breakpoint, where a PWL source would set one at
    every point and cut the next step tenfold.
    """
    times = np.asarray(times, float)
    volts = np.asarray(volts, float)
    if times.ndim != 1 or times.size != volts.size or times.size < 2 or times[0] != 0:
        raise ValueError("the incident wave needs one value a time from time zero")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(volts)) or np.any(np.diff(times) <= 0):
        raise ValueError("the incident wave holds a non-finite value or its times do not rise")
    pairs = [f"{t:.9g},{v:.6g}" for t, v in zip(times, volts)]
    rows = [", ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return ("* the line's differential incident wave, from its own run into a matched load\n"
            "bpad pad_d 0 v = pwl(time, " + ",\n+ ".join(rows) + ")\n"
            "\n* the line's Thevenin source and impedance on each side\n"
            "epad_p line_p pad_k pad_d 0 1\nepad_n pad_k line_n pad_d 0 1\n"
            f"rline_p line_p pad_p {channel.Z_SIDE:g}\nrline_n line_n pad_n {channel.Z_SIDE:g}\n"
            "\n* Return both sides through the two coupling capacitors in parallel. The driver's sides are exact\n"
            "* mirrors, so the line carries no common mode of its own: at DC the termination's vcm holds the\n"
            "* pads, and above the coupling's corner each pad sees 50 ohm to ground, as on the line.\n"
            f"cpad_k pad_k 0 {2 * COUPLING:g}\n"
            "\n" + channel.pads_subckt() + "xpads pad_p pad_n pads\n")


def pad_drive(folder, bits, delay, tstop, idle=True, skip=0.0):
    """Run the channel into a matched load and return the lines that drive a deck's pads from its incident wave

    delay is the driver's start in the channel's run, tstop the deck's end.
    The deck's time zero is skip into the channel's run, where the line's
    end must still be quiet, so that the deck starts as it would have.
    """
    folder = Path(folder)
    if skip < 0 or delay < 0:
        raise ValueError("the driver's start and the skipped time cannot be negative")
    spice.run(pad_deck(bits, delay, tstop + skip, idle), folder, "pad")
    plot = spice.read_raw(folder / "pad.raw")
    time = spice.wave(plot, "time")
    volts = spice.wave(plot, "v(line_p)") - spice.wave(plot, "v(line_n)")
    if time[-1] < tstop + skip:
        raise spice.SimulationError(f"the channel's run stopped at {time[-1]:.4g} s, before {tstop + skip:.4g} s")
    if skip > 0:
        at_skip = float(np.interp(skip, time, volts))
        if np.max(np.abs(volts[time <= skip])) > PAD_QUIET:
            raise ValueError(f"the line's end carries {np.max(np.abs(volts[time <= skip])) * 1e3:.2f} mV before "
                             f"{skip * 1e9:g} ns, where the deck starts: a bit reached it in the skipped time")
        later = time > skip
        time = np.concatenate(([0.0], time[later] - skip))
        volts = np.concatenate(([at_skip], volts[later]))
    return pad_source(time, volts)


def lane_deck(codes, drive, tstop, initial=None, save=None, raw="lane.raw", logic=None):
    """Whole transistor lane: the pads driven through the line's Thevenin equivalent, bond wires and the slice.

    drive holds the pad lines of pad_drive. With logic (d_cosim lines from
    cosim.deck_lines) the logic drives the code pins and its outputs are
    traced to logic.vcd; else the codes are tied to the rails.
    """
    vdd = kit.vdd()
    text = [f"Tautap lane at {kit.corner()}", kit.header() + NODE_TOLERANCE,
            circuit_lines(["ffe_core", "ring", "lane"]), clocking.board(vdd), drive]
    text.append(lane_instance(None if logic else codes))
    if logic:
        text.append(logic)
    if initial:
        text.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
    vectors = save or lane_vectors()
    text.append(".control\nset noaskquit\nsave " + " ".join(vectors))
    text.append(f"tran 1p {tstop:.6g} 0 {MAX_STEP:g}\nwrite {raw}")
    if logic:
        text.append(cosim.trace_command())
    text.append(".endc\n.end\n")
    return "\n".join(text)


def lane_vectors():
    nodes = ["xlane.y0p", "xlane.y0n", "xlane.x0p", "xlane.x0n", "pad_p", "pad_n",
             "xlane.clk0", "xlane.clk2", "xlane.clk4", "xlane.clk6", "clk250",
             "xlane.vddr", "vssc", "vdda_board", "vddc_board"]
    nodes += [f"data{k}" for k in range(8)] + [f"xlane.{n}" for n in RING_NODES]
    nodes += [f"xlane.sq{k}" for k in range(4)]
    return [f"v({n})" for n in nodes] + ["i(vdda_b)", "i(vddc_b)"]


def ring_phase(k, first_rise=RING_FIRST_RISE, period=RING_PERIOD):
    """Ring node k's first crossing of the common level and the sign of the sine that follows it

    The node holds the common level until that crossing. Holding it starts
    each clock buffer's coupling capacitor at the charge that whole periods
    keep, so its 100 kohm bias needs no 5 ns to settle.
    """
    if not 0 <= k < 8 or first_rise < 0 or period <= 0:
        raise ValueError("ring node, first rise or period out of range")
    lag = first_rise + k * period / 8
    half = int(lag // (period / 2))
    return lag - half * (period / 2), (1.0 if half % 2 == 0 else -1.0)


def ring_phase_source(k, first_rise=RING_FIRST_RISE, period=RING_PERIOD):
    """A sine source for ring node k, at the common level until its first crossing

    A sine source sets no breakpoint after its delay, where a PWL of 40
    points a period set one every 50 ps over the eight nodes, each cutting
    the next time step tenfold: a clocked front-end run at ss took 19% more CPU.
    """
    crossing, sign = ring_phase(k, first_rise, period)
    return (f"vring{k} ring{k} 0 sin({RING_COMMON:g} {sign * RING_PEAK:g} {1 / period:.6g} {crossing:.6g} 0 0)")


def clocked_samplers(thr, supply, ground, first_rise=RING_FIRST_RISE):
    """Eight ring phases, the lane's clock buffers and every sampler on y0, clocked as in the lane

    Each ring node comes from a sine through the ring node's impedance of
    the clock buffer bench. Each phase also carries the demux's clock
    inverter, and phase 0 the divider, so the edges at the samplers have
    the lane's load. thr holds the threshold DAC's six code nets.
    """
    lines = ["* ring phases"]
    for k in range(8):
        lines += [ring_phase_source(k, first_rise),
                  f"rring{k} ring{k} p{k} {clocking.RING_OHM}",
                  f"cring{k} p{k} 0 {clocking.RING_NODE_F:g}"]
    lines += ["", "* phase buffers and their loads"]
    lines += [f"xck{k} p{k} p{(k + 4) % 8} clk{k} {supply} {ground} clock_buffer" for k in range(8)]
    for k in range(8):
        lines += [f"xpk{k} kb{k} clk{k} {supply} {supply} sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 "
                  "as=0.58 pd=4.58 ps=4.58 $ the demux's clock inverter",
                  f"xnk{k} kb{k} clk{k} {ground} {ground} sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 "
                  "as=0.29 pd=2.58 ps=2.58 $ the demux's clock inverter"]
    lines.append(f"xdiv clk0 clk250 clk125 {supply} {ground} divider")
    lines += ["", "* samplers"]
    lines += [f"xsd{k} y0p y0n clk{2 * k} sq{k} sqb{k} {supply} {ground} sampler" for k in range(4)]
    lines += [f"xse{k} y0p y0n clk{2 * k + 1} sq{k + 4} sqb{k + 4} {supply} {ground} sampler" for k in range(4)]
    lines += [f"xdac {thr} thrp thrn {supply} {ground} threshold_dac",
              f"xserr y0p y0n thrp thrn clk0 sq8 sqb8 {supply} {ground} error_sampler"]
    return "\n".join(lines) + "\n"


def sent_bits():
    """The lane's PRBS7 bits: warm-up, checked and flush"""
    return prbs.prbs7(WARMUP + CHECKED + FLUSH, SEED)


def model_eye_centre(parameters, codes, bits):
    """Delay from a bit's start at the driver to the eye centre at y0, and the eye's height, from the model

    The model's y0 for the lane's own bits at the trained tap codes gives
    the pattern eye over the checked bits, the warm-up bits shaping it too.
    """
    from model import eye, ffe

    wave = ffe.y0_wave(parameters, np.asarray(bits, dtype=np.uint8), codes["main"], codes["post"], periodic=False)
    found = eye.pattern_eye(wave, first=WARMUP, count=CHECKED)
    return found["centre_ui"] * UI, found["height"]


def subckt_nodes(text, subckt):
    """Ports and internal nodes of a subcircuit in a netlist's text"""
    ports, lines = ffe.subckt_lines(text, subckt)
    nodes = set()
    for line in lines:
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        if tokens[0][0].lower() == "x":
            plain = [tok for tok in tokens[1:] if "=" not in tok]
            nodes.update(plain[:-1])
        elif tokens[0][0].lower() in "crvi":
            nodes.update(tokens[1:3])
    return ports, sorted(nodes - set(ports) - {"0"})


# The bias blocks in the lane, by instance path, and the lane's nets on their ports
BIAS_INSTANCES = (("ring_bias", "xlane.xbias"), ("ffe_bias", "xlane.xffe.xbias"))
BIAS_NETS = ["xlane.vbn", "xlane.vbp", "xlane.iffe", "xlane.iload", "xlane.iff", "xlane.iffn", "xlane.xffe.vbn",
             "xlane.xffe.vbp"]


def snapshot_nodes(text=None):
    """Ring outputs, the clock buffers' coupled inputs and both bias blocks' nodes, which start the lane

    The bias blocks' nodes move once the ring oscillates and take about 20 ns to settle, so a lane
    started from the ring alone runs slow over its first bits.
    """
    nodes = [f"xlane.{n}" for n in RING_NODES]
    if "ring" in standins():
        nodes.append("xlane.xring.ph")
    if "clock_buffer" not in standins():
        nodes += [f"xlane.xck{k}.{n}" for k in range(8) for n in ("ga", "gb")]
    if not {"ring_bias", "ffe_bias"} & set(standins()):
        text = text if text is not None else ffe.netlist_text()
        for cell, path in BIAS_INSTANCES:
            nodes += [f"{path}.{n}" for n in subckt_nodes(text, cell)[1]]
        nodes += BIAS_NETS
    return nodes


def ring_snapshot(folder, codes, tstop=42.5e-9, at=40e-9):
    """Free-running lane with PRBS7 flowing: its ring and bias state and clk0 phase at one instant.

    From a kick the ring settles within about 15 ns and its bias within about 35 ns, and data
    leaving the driver at SNAPSHOT_DELAY reaches the samplers about 8 ns later, so the state is
    taken at 40 ns with data on the supplies. The run goes on only as far as the next clk0 edge.
    The ring is timed over its last 6 ns for the log; the lane run times it properly.
    """
    vdd = kit.vdd()
    nodes = snapshot_nodes()
    initial = {} if "ring" in standins() else {"xlane.p0": vdd - 0.1, "xlane.p4": vdd - 0.5}
    save = [f"v({n})" for n in nodes] + ["v(xlane.clk0)", "v(xlane.p0)", "v(xlane.p4)"]
    bits = prbs.prbs7(int(np.ceil((tstop - SNAPSHOT_DELAY) / UI)) + 2, SEED)
    drive = pad_drive(Path(folder) / "pad", bits, SNAPSHOT_DELAY, tstop)
    deck = lane_deck(codes, drive, tstop, initial=initial, save=sorted(set(save)), raw="snapshot.raw")
    spice.run(deck, folder, "snapshot")
    plot = spice.read_raw(Path(folder) / "snapshot.raw")
    t = spice.wave(plot, "time")
    state = {n: float(np.interp(at, t, spice.wave(plot, f"v({n})"))) for n in nodes}

    # Phase 0 of the ring for the frequency, clk0 for the sampling phase
    ring = spice.wave(plot, "v(xlane.p0)") - spice.wave(plot, "v(xlane.p4)")
    rises = measure.crossing_times(t, ring, 0.0, direction=+1)
    rises = rises[rises > at - 6e-9]
    if rises.size < 3:
        raise ValueError("the ring gave fewer than three periods after settling")
    period = float((rises[-1] - rises[0]) / (rises.size - 1))
    clk = spice.wave(plot, "v(xlane.clk0)")
    edges = measure.crossing_times(t, clk, vdd / 2, direction=+1)
    edges = edges[edges > at]
    if edges.size < 1:
        raise ValueError("clk0 gave no edge after the snapshot")
    return dict(state=state, first_edge=float(edges[0] - at), period=period)


def driver_delay(first_edge, aperture, latency, minimum=1e-9, period=RING_PERIOD, middle=0):
    """Start of the first bit so that bit centres meet the data samplers' instants: the earliest at or after
    minimum, which may be negative where the deck starts after the driver does.

    The four data samplers fire every quarter of the ring's period, so a
    ring off the data rate moves the instants against the bit centres by
    period / 4 - UI a bit, and the bits are placed so that bit middle's
    centre meets its firing exactly.
    """
    firing = period / 4
    base = first_edge + aperture - middle * UI - latency
    return base + int(np.ceil((minimum - base) / firing - 1e-9)) * firing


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


def slot_decisions(t, plot, slot_start, count, aperture, vdd):
    """Data samplers' decision in each of count bit slots at y0.

    Slot k spans [slot_start + k*UI, slot_start + (k+1)*UI). Each entry is
    (phase of the decision instant in the slot, in UI, and the bit), or
    None when no instant or more than one falls in the slot.
    """
    instants = []
    decisions = []
    for k in range(4):
        edges = measure.crossing_times(t, spice.wave(plot, f"v(xlane.clk{2 * k})"), vdd / 2, direction=+1)
        edges = edges[edges + DECISION_READ <= t[-1]]
        q = measure.sample_levels(t, spice.wave(plot, f"v(xlane.sq{k})"), edges + DECISION_READ)
        instants.extend(edges + aperture)
        decisions.extend(q > vdd / 2)
    instants = np.asarray(instants)
    decisions = np.asarray(decisions)
    found = []
    for k in range(count):
        start = slot_start + k * UI
        inside = np.flatnonzero((instants >= start) & (instants < start + UI))
        if inside.size == 1:
            found.append((float((instants[inside[0]] - start) / UI), int(decisions[inside[0]])))
        else:
            found.append(None)
    return found


def slot_errors(decisions, sent, first, count):
    """Errors among sent[first:first + count]; a slot with no single decision counts as one."""
    return sum(1 for k in range(first, first + count)
               if decisions[k] is None or decisions[k][1] != int(sent[k]))


def prepare(folder, codes, latency, aperture, log):
    """Ring snapshot and the driver's start for the lane runs, the eye centre at latency after a bit's start."""
    log("lane: one ring snapshot at the trained codes with PRBS7 flowing")
    started = cpu_seconds()
    snap = ring_snapshot(folder / "snapshot", codes)
    snapshot_cpu = cpu_seconds() - started
    log(f"lane: ring at {1e-6 / snap['period']:.3f} MHz in the snapshot, clk0 first edge "
        f"{snap['first_edge'] * 1e12:.1f} ps after it ({snapshot_cpu:.0f} CPU seconds)")

    # The lane run starts FLIGHT_SKIP into the channel's run, so the driver starts before the run does. Meet the
    # instants at the middle of the checked bits, as the ring drifts against the data over the run
    middle = WARMUP + (CHECKED - 1) // 2
    delay = driver_delay(snap["first_edge"], aperture, latency, minimum=DRIVER_START - FLIGHT_SKIP,
                         period=snap["period"], middle=middle)
    return dict(snap=snap, latency=latency, delay=delay, snapshot_cpu=snapshot_cpu)


def logic_run(folder, trained, codes, sent, count, setup, preload, sources, log):
    """The lane with the logic in d_cosim from the snapshot; its waves and the logic's trace.

    The run ends one FLUSH of bits and 1 ns after the eye centre of bit
    count - 1 at y0. With preload set, a code net at time zero or a first
    output of the logic that differs from the trained codes raises.
    """
    folder = Path(folder)
    vdd = kit.vdd()
    vvp = cosim.build(folder, trained, preload=preload, sources=sources, log=log)
    delay = setup["delay"]
    tstop = delay + (count + FLUSH) * UI + setup["latency"] + 1e-9
    log(f"lane: {sent.size} bits from {delay * 1e12:.1f} ps, run to {tstop * 1e9:.2f} ns with the logic "
        + ("preloaded" if preload else "from a plain reset"))
    drive = pad_drive(folder / "pad", sent, delay + FLIGHT_SKIP, tstop, skip=FLIGHT_SKIP)
    deck = lane_deck(codes, drive, tstop, initial=setup["snap"]["state"],
                     save=lane_vectors() + cosim.code_vectors(), logic=cosim.deck_lines(codes, vdd, vvp))
    started = cpu_seconds()
    spice.run(deck, folder, "lane")
    run_cpu = cpu_seconds() - started
    log(f"lane: {run_cpu:.0f} CPU seconds in the lane run")
    plot = spice.read_raw(folder / "lane.raw")
    traces = cosim.read_vcd(folder / "logic.vcd")

    # Codes on the nets at time zero and in the logic's first output
    start = cosim.codes_from_levels({n: spice.wave(plot, f"v({n})")[0] for n in code_nets_all()}, vdd)
    first = cosim.traced_codes(traces, cosim.first_output_time(traces))
    log("lane: codes at time zero " + code_text(start) + ", logic's first output " + code_text(first))
    if preload:
        for name, found in (("code nets at time zero", start), ("logic's first output", first)):
            wrong = {k: (found[k], codes[k]) for k in codes if found[k] != codes[k]}
            if wrong:
                raise RuntimeError(f"the {name} differ from the trained codes: "
                                   + ", ".join(f"{k} {a} against {b}" for k, (a, b) in wrong.items()))
    return dict(plot=plot, traces=traces, delay=delay, tstop=tstop, run_cpu=run_cpu, start=start, first=first)


def code_nets_all():
    return [f"{key}{k}" for key, _, width, _, _ in cosim.CODES for k in range(width)]


def code_text(codes):
    return ", ".join(f"{k} {v}" for k, v in codes.items())


def run_lane(folder, trained, aperture, latency, log=print, sources=None):
    """The transistor lane with the logic preloaded to its trained state; figures in a dict.

    trained is the training's state (codes and every flip-flop), aperture
    the data sampler's aperture centre in seconds and latency the delay
    from a bit's start at the driver to its eye centre at y0 (from
    model_eye_centre). The entry "comparison"
    holds what the model needs to run on the same bits, warm-up and
    sampling phase.
    """
    folder = Path(folder)
    started = cpu_seconds()
    vdd = kit.vdd()
    codes = cosim.trained_codes(trained)
    cosim.trained_flops(trained)
    log("lane: trained codes " + code_text(codes))
    total = WARMUP + CHECKED + FLUSH
    sent = sent_bits()

    setup = prepare(folder, codes, latency, aperture, log)
    run = logic_run(folder / "lane", trained, codes, sent, WARMUP + CHECKED, setup, True, sources, log)
    plot, traces, delay = run["plot"], run["traces"], run["delay"]
    t = spice.wave(plot, "time")

    # Compare the demux words with the sent bits
    words = [spice.wave(plot, f"v(data{k})") for k in range(8)]
    received, _ = read_words(t, spice.wave(plot, "v(clk250)"), words, vdd)
    result = compare(received, sent)
    log(f"lane: {result['checked']} bits checked, {result['errors']} errors, "
        f"{received.size} bits read")

    # Decisions at the samplers, slot by slot
    slot_start = delay + latency - UI / 2
    decisions = slot_decisions(t, plot, slot_start, WARMUP + CHECKED, aperture, vdd)
    sampler_errors = slot_errors(decisions, sent, WARMUP, CHECKED)

    # Eye at y0 over the checked bits
    y = spice.wave(plot, "v(xlane.y0p)") - spice.wave(plot, "v(xlane.y0n)")
    t_first = slot_start + WARMUP * UI
    opening = measure.eye(t, y, sent[WARMUP:WARMUP + CHECKED], t_first, UI, CHECKED)

    # Data sampling instants against the eye centre
    phases = [d[0] for d in decisions[WARMUP:] if d is not None]
    if len(phases) < CHECKED // 2:
        raise ValueError("too few data sampling instants in the checked slots")
    offset = circular_offset(phases, opening["centre_ui"])

    # Ring in the lane over the checked bits
    t_end = t_first + CHECKED * UI
    ring = spice.wave(plot, "v(xlane.p0)") - spice.wave(plot, "v(xlane.p4)")
    rises = measure.crossing_times(t, ring, 0.0, direction=+1)
    rises = rises[(rises >= t_first) & (rises <= t_end)]
    if rises.size < 10:
        raise ValueError("the ring gave fewer than ten periods over the checked bits")
    period = float((rises[-1] - rises[0]) / (rises.size - 1))
    ring_error = 1 / (period * TARGET_HZ) - 1

    # Keep the timing for the eye plot
    (folder / "lane" / "timing.json").write_text(json.dumps(dict(
        t_first=t_first, ui=UI, checked=CHECKED, bits=[int(b) for b in sent[WARMUP:WARMUP + CHECKED]],
        corner=kit.corner(), codes=codes)))

    # Energy and ring supply over the checked bits
    energy = measure.energy_per_bit(
        t, [(spice.wave(plot, "v(vdda_board)"), -spice.wave(plot, "i(vdda_b)")),
            (spice.wave(plot, "v(vddc_board)"), -spice.wave(plot, "i(vddc_b)"))],
        t_first, t_end, CHECKED)
    ripple = measure.peak_to_peak(t, spice.wave(plot, "v(xlane.vddr)") - spice.wave(plot, "v(vssc)"),
                                  t_first, t_end)

    # What the logic drove and read
    end = cosim.codes_from_levels(
        cosim.last_settled_levels({n: spice.wave(plot, f"v({n})") for n in code_nets_all()}, vdd), vdd)
    fine = [value for _, value in cosim.traced_history(traces, "fine", 8)]
    readout = {name: cosim.traced_word(traces, name, width, t[-1]) for name, width in cosim.READOUTS}
    log("lane: codes at the end " + code_text(end) + f", fine {min(fine)} to {max(fine)} over the run")

    cpu = cpu_seconds() - started
    log(f"lane: {cpu:.0f} CPU seconds, {cpu / total:.2f} a bit")
    # Sampling margin at the data samplers' instants, from the first bit's start at the driver
    checked_bits = [k for k in range(WARMUP, WARMUP + CHECKED) if decisions[k] is not None]
    instants = np.array([slot_start + (k + decisions[k][0]) * UI for k in checked_bits])
    signs = 2 * sent[checked_bits].astype(float) - 1
    margin = float(np.min(measure.sample_levels(t, y, instants) * signs))
    log(f"lane: sampling margin {margin * 1e3:.1f} mV over {len(checked_bits)} checked bits")
    comparison = dict(
        bits=[int(b) for b in sent], warmup=WARMUP, first_checked=WARMUP, checked=CHECKED,
        checked_bits=checked_bits, instants_ui=[float(x) for x in (instants - delay) / UI],
        lane_margin_v=margin,
        decision_phase_ui=[None if d is None else d[0] for d in decisions],
        phase_reference="0.5 UI is the model's eye centre at y0 over the checked bits",
        eye_centre_ui=opening["centre_ui"], aperture_s=aperture, corner=kit.corner(), codes=codes)
    (folder / "lane" / "comparison.json").write_text(json.dumps(comparison))
    return {
        "bit_errors": result["errors"],
        "bits_checked": result["checked"],
        "sampler_bit_errors": sampler_errors,
        "ffe_eye_height_mv": opening["height"] * 1e3,
        "ffe_eye_width_ui": opening["width_ui"],
        "sample_offset_ui": abs(offset),
        "energy_pj_per_bit": energy * 1e12,
        "ring_ripple_mvpp": ripple * 1e3,
        "eye_latency_ps": latency * 1e12,
        "ring_period_ps": period * 1e12,
        "ring_error_ppm": (1 / (setup["snap"]["period"] * TARGET_HZ) - 1) * 1e6,
        "ring_error_run_ppm": ring_error * 1e6,
        **{f"logic_{key}": value for key, value in end.items()},
        "logic_fine_min": min(fine),
        "logic_fine_max": max(fine),
        "logic_state": readout["state"],
        "logic_locked": readout["locked"],
        "prbs_errors": readout["prbs_errors"],
        "prbs_sync": readout["prbs_sync"],
        "snapshot_cpu_s": setup["snapshot_cpu"],
        "run_cpu_s": run["run_cpu"],
        "lane_cpu_s": cpu,
        "lane_cpu_s_per_bit": cpu / total,
        "comparison": comparison,
    }


def run_reset_case(folder, trained, aperture, latency, log=print, sources=None):
    """The same lane with the logic from a plain reset; it must show errors within the warm-up bits.

    The snapshot, the operating point and the driver's start are those of
    the preloaded lane; only the logic's state differs. Errors are counted
    at the samplers slot by slot, as the demux stream cannot be aligned
    once the ring has slipped.
    """
    folder = Path(folder)
    started = cpu_seconds()
    vdd = kit.vdd()
    codes = cosim.trained_codes(trained)
    # The run drives the first part of the preloaded lane's bits
    sent = sent_bits()[:RESET_BITS + FLUSH]
    setup = prepare(folder, codes, latency, aperture, log)
    run = logic_run(folder / "reset", trained, codes, sent, RESET_BITS, setup, False, sources, log)
    plot = run["plot"]
    t = spice.wave(plot, "time")
    slot_start = run["delay"] + latency - UI / 2
    decisions = slot_decisions(t, plot, slot_start, RESET_BITS, aperture, vdd)
    warm = slot_errors(decisions, sent, 0, WARMUP)
    errors = slot_errors(decisions, sent, 0, RESET_BITS)
    end = cosim.codes_from_levels(
        cosim.last_settled_levels({n: spice.wave(plot, f"v({n})") for n in code_nets_all()}, vdd), vdd)
    cpu = cpu_seconds() - started
    log(f"reset: {warm} errors in the {WARMUP} warm-up bits, {errors} in the first {RESET_BITS}; "
        f"codes at the end {code_text(end)} ({cpu:.0f} CPU seconds)")
    figures = {"reset_warmup_errors": warm, "reset_errors": errors, "reset_bits": RESET_BITS,
               **{f"reset_{key}": value for key, value in end.items()}, "reset_cpu_s": cpu}
    if warm == 0:
        raise RuntimeError("the lane from a plain reset showed no error within the warm-up bits")
    return figures
