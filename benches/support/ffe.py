"""Front end and FFE core benches"""
import os
import re
from pathlib import Path

import numpy as np

from support import kit, measure, spice

CORE_LEAVES = ["rx_term", "rx_buffer", "ffe_tap", "ffe_load", "ffe_delay", "ffe_bias", "ring_bias"]
SAMPLER_LEAVES = ["sampler", "error_sampler"]
STEP_AMPLITUDE = 0.2
EDGE = 80e-12
STEP_AT = 1e-9
STOP = 4e-9
HF = 1e9
DC = 1e6
SWING = 0.175
OFF_CURRENT = 1e-6
PRBS_SWING = 0.8
MAIN_REFERENCE = 24
FULL = 31


def bits(code, count):
    """Bits of a code, LSB first"""
    if not 0 <= code < 2 ** count:
        raise ValueError(f"code {code} does not fit in {count} bits")
    return [(code >> k) & 1 for k in range(count)]


def code_sources(prefix, code, count, vdd):
    return "".join(f"v{prefix}{k} {prefix}{k} 0 {bit * vdd:g}\n"
                   for k, bit in enumerate(bits(code, count)))


def code_alters(prefix, code, count, vdd):
    return "".join(f"alter v{prefix}{k} dc = {bit * vdd:g}\n"
                   for k, bit in enumerate(bits(code, count)))


def netlist_text():
    """Text of the cell netlist that this run simulates"""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "".join((kit.ROOT / "circuits" / f"{name}.spice").read_text()
                   for name in CORE_LEAVES if (kit.ROOT / "circuits" / f"{name}.spice").is_file())


def subckt_lines(text, subckt):
    """Ports of a subcircuit and its lines, continuation lines joined"""
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", text, re.S | re.M | re.I)
    if body is None:
        raise ValueError(f"subcircuit {subckt} not in the netlist")
    lines = body.group(0).replace("\n+", " ").splitlines()
    return lines[0].split()[2:], lines[1:-1]


def pair_devices(text, subckt):
    """Transistors of a subcircuit whose gate is inp or inn, leaving out gate capacitors (drain tied to source)"""
    _, lines = subckt_lines(text, subckt)
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith(("x", "m")):
            continue
        model = next((w for w in words[5:6] + words[4:5] if "fet_01v8" in w.lower()), None)
        if model and words[2].lower() in ("inp", "inn") and words[1].lower() != words[3].lower():
            found.append((words[0].lower(), model.lower()))
    if not found:
        raise ValueError(f"no input pair found in {subckt}")
    return found


def smallest_margin(vds, vdsat):
    """Smallest V_DS - V_DSAT over devices, in volts, for nfets"""
    vds = np.asarray(vds, float)
    vdsat = np.asarray(vdsat, float)
    if vds.shape != vdsat.shape or vds.size == 0 or not np.all(np.isfinite(vds + vdsat)):
        raise ValueError("margins need matching finite V_DS and V_DSAT")
    return float(np.min(vds - vdsat))


def spread_mv(volts):
    """Largest less smallest of a set of voltages, in millivolts"""
    volts = np.asarray(volts, float)
    if volts.ndim != 1 or volts.size < 2 or not np.all(np.isfinite(volts)):
        raise ValueError("a spread needs two or more finite voltages")
    return float((volts.max() - volts.min()) * 1e3)


def value_at(x, xs, ys):
    """Linear interpolation of ys(xs) at x, inside the range of a monotonic xs"""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    if xs.size < 2 or xs.shape != ys.shape:
        raise ValueError("need two or more matching points")
    if np.all(np.diff(xs) < 0):
        xs, ys = xs[::-1], ys[::-1]
    if not np.all(np.diff(xs) > 0):
        raise ValueError("xs is not monotonic")
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x} lies outside {xs[0]}..{xs[-1]}")
    return float(np.interp(x, xs, ys))


def gain_at(freq, h, f):
    """Complex gain at one analysis frequency"""
    freq = np.real(np.asarray(freq))
    match = np.where(np.isclose(freq, f, rtol=1e-6))[0]
    if not match.size:
        raise ValueError(f"no point at {f} Hz")
    return complex(np.asarray(h)[match[0]])


def device_wave(plot, name):
    """A saved device parameter, which ngspice may write wrapped in v() or i()"""
    key = name.lower()
    for candidate in (key, f"v({key})", f"i({key})"):
        if candidate in plot:
            return spice.wave(plot, candidate)
    return spice.wave(plot, key)


def on_grid(t, v, grid):
    t = np.asarray(t, float)
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not increasing")
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise ValueError("grid outside the run")
    return np.interp(grid, t, np.asarray(v, float))


# ring_bias as the FFE decks place it: its tail mirrors unloaded, iffe into the FFE's bias, ibuf into the buffer,
# iload from the FFE's gain loop
RING_BIAS_LINE = "xrb iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 rvbn rvbp iffe ibuf iload iff iffn vddc 0 ring_bias"


def front_end(vdd, main, post, band, fine, with_samplers):
    """Driver, pads, front end, ring bias and FFE core with y0's loads"""
    lines = [
        f"vdda vdda 0 {vdd:g}",
        f"vddb vddb 0 {vdd:g}",
        f"vddc vddc 0 {vdd:g}",
        "iref vddc iref 50u",
        code_sources("b", band, 4, vdd) + code_sources("f", fine, 8, vdd).rstrip(),
        RING_BIAS_LINE,
        "",
        "* driver and pads",
        f"vstep sp sn dc {-STEP_AMPLITUDE:g} ac 1 pwl(0 {-STEP_AMPLITUDE:g} {STEP_AT:g} {-STEP_AMPLITUDE:g} "
        f"{STEP_AT + EDGE:g} {STEP_AMPLITUDE:g})",
        "rsp sp pp 50",
        "rsn sn pn 50",
        "cpp pp 0 200f",
        "cpn pn 0 200f",
        "xterm pp pn vcm vdda 0 rx_term",
        "xbuf pp pn x0p x0n ibuf vddb 0 rx_buffer",
        "",
        "* FFE",
        code_sources("m", main, 5, vdd) + code_sources("q", post, 5, vdd).rstrip(),
        "xffe x0p x0n y0p y0n iffe iload iff iffn m0 m1 m2 m3 m4 q0 q1 q2 q3 q4 b0 b1 b2 b3 vdda 0 ffe_core",
        "",
        "* y0 loads",
    ]
    if with_samplers:
        lines += ["vclk clk 0 0", f"vthr thr 0 {0.55 * vdd:g}"]
        lines += [f"xs{k} y0p y0n clk sq{k} sqb{k} vddc 0 sampler" for k in range(8)]
        lines += ["xse y0p y0n thr thr clk sq8 sqb8 vddc 0 error_sampler"]
    else:
        lines += ["cyp y0p 0 90f", "cyn y0n 0 90f"]
    return "\n".join(lines) + "\n"


def samplers_ready():
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
        return all(f".subckt {name} " in text for name in SAMPLER_LEAVES)
    return all((kit.ROOT / "circuits" / f"{name}.spice").is_file() for name in SAMPLER_LEAVES)


def header(corner):
    """Kit lines: the sign-off header unless a corner is named"""
    return kit.header(corner) if corner else kit.header()


def supply(corner):
    return kit.vdd(corner) if corner else kit.vdd()


def deck(title, body, control, with_samplers, corner):
    leaves = CORE_LEAVES + (SAMPLER_LEAVES if with_samplers else [])
    return (f"* {title}\n{header(corner)}{kit.cells(leaves)}{kit.parents(['ffe_core'])}\n{body}\n"
            f".control\n{control}.endc\n.end\n")


def ring_codes(folder, corner):
    from support import ring
    print(f"ffe: searching the ring codes for 500 MHz at {corner or kit.corner()}", flush=True)
    codes = ring.find_codes(Path(folder) / "ring", target=500e6, corner=corner)
    print(f"ffe: band {codes['band']} fine {codes['fine']} ({codes['freq'] / 1e6:.2f} MHz)", flush=True)
    return codes


def step_responses(folder, vdd, codes, with_samplers, corner):
    """y0 step responses for main alone and post alone"""
    cases = {"main": (MAIN_REFERENCE, 0), "post": (0, FULL)}
    control = "set filetype=binary\n"
    for name, (main, post) in cases.items():
        control += code_alters("m", main, 5, vdd) + code_alters("q", post, 5, vdd)
        control += f"tran 2p {STOP:g}\nwrite step_{name}.raw v(y0p) v(y0n) v(x0p) v(x0n)\n"
    body = front_end(vdd, 0, 0, codes["band"], codes["fine"], with_samplers)
    print("ffe: step responses, main 24 alone and post 31 alone", flush=True)
    spice.run(deck("tap step", body, control, with_samplers, corner), folder, "step")
    grid = np.arange(0.5e-9, STOP, 1e-12)
    waves = {}
    for name in cases:
        plot = spice.read_raw(Path(folder) / f"step_{name}.raw")
        t = spice.wave(plot, "time")
        waves[name] = on_grid(t, spice.wave(plot, "v(y0p)") - spice.wave(plot, "v(y0n)"), grid)
    return grid, waves


# ngspice finds the operating point of every AC run, and of the first point of every DC sweep, afresh from its
# junction guess, where Newton fails on the on-switches at ff and on the input buffer at tt and falls back on gmin
# stepping. A .nodeset at every node moves that start to a solved point. ngspice releases it for the last
# iterations, so it only chooses where Newton starts.
def starting_point(folder, body, alters, with_samplers, corner):
    """A .nodeset line for every node at the operating point of body after alters, from a run of its own"""
    control = f"set filetype=binary\n{alters}op\nwrite start.raw\n"
    spice.run(deck("starting point", body, control, with_samplers, corner), folder, "start")
    plot = spice.read_raw(Path(folder) / "start.raw")
    lines = [f".nodeset {name}={float(np.real(value[0])):.9g}\n" for name, value in plot.items()
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise spice.SimulationError(f"the operating point in {folder} holds no node voltage")
    return "".join(lines)


def ac_sweep(folder, vdd, codes, with_samplers, corner):
    """DC and 1 GHz gains from x0 to y0 for main 24 with post 0..31, and post 31 alone"""
    cases = [(MAIN_REFERENCE, post) for post in range(FULL + 1)] + [(0, FULL)]
    nodes = "v(x0p) v(x0n) v(y0p) v(y0n) v(xffe.x3p) v(xffe.x3n) v(xffe.y3p) v(xffe.y3n)"
    alters = [code_alters("m", main, 5, vdd) + code_alters("q", post, 5, vdd) for main, post in cases]
    control = "set filetype=binary\noption reltol=1e-6\n"
    for k, case in enumerate(alters):
        control += f"{case}ac dec 1 {DC:g} {HF:g}\nwrite ac_{k}.raw {nodes}\n"
    body = front_end(vdd, 0, 0, codes["band"], codes["fine"], with_samplers)

    # Start every AC run from the first case's operating point. The reltol of 1e-6 lets a point started there settle
    # as far as one found from the junction guess did.
    print("ffe: operating point at main 24, post 0 to start the AC runs from", flush=True)
    body += starting_point(folder, body, alters[0], with_samplers, corner)
    print(f"ffe: {len(cases)} AC runs, main 24 with post 0 to 31, then post 31 alone", flush=True)
    spice.run(deck("tap ac", body, control, with_samplers, corner), folder, "ac")
    result = []
    for k, (main, post) in enumerate(cases):
        plot = spice.read_raw(Path(folder) / f"ac_{k}.raw")
        freq = plot["frequency"]
        x0 = spice.wave(plot, "v(x0p)") - spice.wave(plot, "v(x0n)")
        y0 = spice.wave(plot, "v(y0p)") - spice.wave(plot, "v(y0n)")
        x3 = spice.wave(plot, "v(xffe.x3p)") - spice.wave(plot, "v(xffe.x3n)")
        y3 = spice.wave(plot, "v(xffe.y3p)") - spice.wave(plot, "v(xffe.y3n)")
        result.append(dict(main=main, post=post,
                           dc=gain_at(freq, y0 / x0, DC), hf=gain_at(freq, y0 / x0, HF),
                           line=gain_at(freq, x3 / x0, DC) * gain_at(freq, y0 / y3, DC)))
    return result


def spacing_at(folder, codes, corner=None):
    """Main-to-post spacing and six-cell DC gain at any ring codes"""
    folder = Path(folder)
    vdd = supply(corner)
    with_samplers = samplers_ready()
    grid, waves = step_responses(folder / "step", vdd, codes, with_samplers, corner)
    spacing = measure.delay_50(grid, waves["main"], waves["post"])
    nodes = "v(x0p) v(x0n) v(y0p) v(y0n) v(xffe.x3p) v(xffe.x3n) v(xffe.y3p) v(xffe.y3n)"
    control = (f"set filetype=binary\n{code_alters('q', FULL, 5, vdd)}"
               f"ac dec 1 {DC:g} {HF:g}\nwrite line.raw {nodes}\n")
    body = front_end(vdd, 0, FULL, codes["band"], codes["fine"], with_samplers)
    spice.run(deck("line gain", body, control, with_samplers, corner), folder / "line", "line")
    plot = spice.read_raw(folder / "line" / "line.raw")
    freq = plot["frequency"]

    def pair(name):
        return spice.wave(plot, f"v({name}p)") - spice.wave(plot, f"v({name}n)")

    line = gain_at(freq, pair("xffe.x3") / pair("x0"), DC) * gain_at(freq, pair("y0") / pair("xffe.y3"), DC)
    print(f"ffe: band {codes['band']} fine {codes['fine']}: main to post {spacing * 1e12:.1f} ps, "
          f"six cells {abs(line):.3f}", flush=True)
    return dict(main_to_post_ps=spacing * 1e12, six_cell_gain=abs(line))


def band_spread(folder, corner=None):
    """Spacing and six-cell gain at the lowest and highest ring codes"""
    folder = Path(folder)
    low = spacing_at(folder / "low", dict(band=0, fine=0), corner)
    high = spacing_at(folder / "high", dict(band=15, fine=255), corner)
    return dict(main_to_post_low_ps=low["main_to_post_ps"], main_to_post_high_ps=high["main_to_post_ps"],
                six_cell_gain_low=low["six_cell_gain"], six_cell_gain_high=high["six_cell_gain"])


def tap_figures(folder, corner=None):
    """Tap spacing, peaking, post reach and six-cell gain at the ring's 500 MHz codes"""
    folder = Path(folder)
    vdd = supply(corner)
    codes = ring_codes(folder, corner)
    with_samplers = samplers_ready()
    if not with_samplers:
        print("ffe: sampler netlists missing, y0 carries 90 fF a side instead", flush=True)

    grid, waves = step_responses(folder / "step", vdd, codes, with_samplers, corner)
    spacing = measure.delay_50(grid, waves["main"], waves["post"])
    print(f"ffe: main to post {spacing * 1e12:.1f} ps", flush=True)

    sweep = ac_sweep(folder / "ac", vdd, codes, with_samplers, corner)
    reference = sweep[0]["dc"]
    peaked = sweep[:FULL + 1]
    best_db, index = measure.peaking([abs(s["dc"]) for s in peaked], [abs(s["hf"]) for s in peaked],
                                     abs(reference), floor=0.1)
    post_alone = sweep[-1]
    reach = abs(post_alone["dc"]) / abs(reference)
    print(f"ffe: peaking {best_db:.2f} dB at post {peaked[index]['post']}, reach {reach:.3f}", flush=True)
    return dict(main_to_post_ps=spacing * 1e12, peaking_db=best_db, peaking_code=peaked[index]["post"],
                post_reach=reach, six_cell_gain=abs(post_alone["line"]),
                main_gain=abs(reference), band=codes["band"], fine=codes["fine"], freq=codes["freq"],
                samplers=with_samplers)


def op_figures(folder, corner=None, codes=None):
    """Summing-node common modes and the smallest saturation margin of the tap, D4 and D6 pairs"""
    folder = Path(folder)
    vdd = supply(corner)
    codes = codes or ring_codes(folder, corner)
    text = netlist_text()
    devices = []
    for instance, subckt in (("xmain", "ffe_tap"), ("xpost", "ffe_tap"),
                             ("xd4", "ffe_delay"), ("xd6", "ffe_delay")):
        for name, model in pair_devices(text, subckt):
            devices.append(f"@m.xffe.{instance}.{name}.m{model}" if name.startswith("x")
                           else f"@m.xffe.{instance}.{name}")
    saves = " ".join(f"{d}[vds] {d}[vdsat] {d}[id]" for d in devices)
    nodes = "v(x0p) v(x0n) v(y0p) v(y0n) v(xffe.y3p) v(xffe.y3n)"
    cases = [(0, 0), (0, FULL), (FULL, 0), (FULL, FULL)]
    control = f"set filetype=binary\n{kit.CONTINUED_SWEEP}save {nodes} {saves}\n"
    for k, (main, post) in enumerate(cases):
        control += code_alters("m", main, 5, vdd) + code_alters("q", post, 5, vdd)
        control += f"dc vstep -1 1 0.02\nwrite op_{k}.raw {nodes} {saves}\n"
    body = front_end(vdd, 0, 0, codes["band"], codes["fine"], False)
    print(f"ffe: operating point at {corner or kit.corner()}, taps at codes 0 and 31, x0 at +-{SWING} V", flush=True)
    body += starting_point(folder, body, code_alters("m", 0, 5, vdd) + code_alters("q", 0, 5, vdd), False, corner)
    spice.run(deck("ffe operating point", body, control, False, corner), folder, "op")
    worst = np.inf
    worst_device = None
    y0_cm, y3_cm = [], []
    for k in range(len(cases)):
        plot = spice.read_raw(folder / f"op_{k}.raw")
        x0 = spice.wave(plot, "v(x0p)") - spice.wave(plot, "v(x0n)")
        middle = value_at(0.0, x0, spice.wave(plot, "v(y0p)") + spice.wave(plot, "v(y0n)")) / 2
        y0_cm.append(middle)
        y3_cm.append(value_at(0.0, x0, spice.wave(plot, "v(xffe.y3p)") + spice.wave(plot, "v(xffe.y3n)")) / 2)
        for level in (-SWING, SWING):
            # Skip the pair that the code has switched off: it carries no current
            live = [d for d in devices if abs(value_at(level, x0, device_wave(plot, f"{d}[id]"))) > OFF_CURRENT]
            vds = [value_at(level, x0, device_wave(plot, f"{d}[vds]")) for d in live]
            vdsat = [value_at(level, x0, device_wave(plot, f"{d}[vdsat]")) for d in live]
            margin = smallest_margin(vds, vdsat)
            if margin < worst:
                worst = margin
                where = int(np.argmin(np.array(vds) - np.array(vdsat)))
                name = re.sub(r"\.msky130\w*$", "", live[where]).replace("@m.", "")
                worst_device = f"{name} at main {cases[k][0]} post {cases[k][1]} x0 {level:+.3f} V"
    spread = spread_mv(y0_cm)
    print(f"ffe: y0 common mode {min(y0_cm):.3f} to {max(y0_cm):.3f} V ({spread:.1f} mV over the codes), "
          f"margin {worst * 1e3:.0f} mV at {worst_device}", flush=True)
    return dict(worst_device=worst_device, y0_cm_v=float(np.mean(y0_cm)), y3_cm_v=float(np.mean(y3_cm)),
                y0_cm_min_v=min(y0_cm), y3_cm_min_v=min(y3_cm), y0_cm_spread_mv=spread,
                vds_margin_mv=worst * 1e3)


def buffer_figures(folder, corner=None, codes=None):
    """Buffer gain and bandwidth from the pads to x0, supply currents and the x0 common mode"""
    folder = Path(folder)
    vdd = supply(corner)
    codes = codes or ring_codes(folder, corner)
    with_samplers = samplers_ready()
    control = ("set filetype=binary\nop\nprint i(vddb) i(vdda) v(x0p) v(x0n)\n"
               "ac dec 20 1e6 1e11\nwrite buffer.raw v(pp) v(pn) v(x0p) v(x0n)\n")
    body = front_end(vdd, MAIN_REFERENCE, 0, codes["band"], codes["fine"], with_samplers)
    print(f"ffe: buffer at {corner or kit.corner()}", flush=True)
    found = spice.measures(spice.run(deck("buffer", body, control, with_samplers, corner), folder, "buffer"))
    for key in ("i(vddb)", "i(vdda)", "v(x0p)", "v(x0n)"):
        if key not in found:
            raise spice.SimulationError(f"buffer run printed no {key}")
    plot = spice.read_raw(folder / "buffer.raw")
    freq = np.real(plot["frequency"])
    gain = np.abs((spice.wave(plot, "v(x0p)") - spice.wave(plot, "v(x0n)"))
                  / (spice.wave(plot, "v(pp)") - spice.wave(plot, "v(pn)")))
    # Report the top of the sweep when the gain stays within 3 dB up to it
    try:
        corner_ghz = bandwidth(freq, gain) / 1e9
    except ValueError:
        if not gain.min() >= gain[0] / np.sqrt(2):
            raise
        corner_ghz = freq[-1] / 1e9
    # Sweep the DC transfer without the samplers, which only load y0
    control = "set filetype=binary\ndc vstep -1.2 1.2 0.02\nwrite transfer.raw v(pp) v(pn) v(x0p) v(x0n)\n"
    body = front_end(vdd, MAIN_REFERENCE, 0, codes["band"], codes["fine"], False)
    spice.run(deck("buffer transfer", body, control, False, corner), folder, "transfer")
    transfer = spice.read_raw(folder / "transfer.raw")
    pad = spice.wave(transfer, "v(pp)") - spice.wave(transfer, "v(pn)")
    x0 = spice.wave(transfer, "v(x0p)") - spice.wave(transfer, "v(x0n)")
    swing = peak_to_peak_at(pad, x0, PRBS_SWING / 2)
    return dict(x0_vppd=swing, compression_db=20 * np.log10(swing / (PRBS_SWING * gain[0])),
                gain_db=20 * np.log10(gain[0]), bandwidth_ghz=corner_ghz,
                peaking_db=20 * np.log10(gain.max() / gain[0]),
                current_ma=-found["i(vddb)"] * 1e3, ffe_current_ma=-found["i(vdda)"] * 1e3,
                x0_cm_v=(found["v(x0p)"] + found["v(x0n)"]) / 2)


def peak_to_peak_at(drive, response, amplitude):
    """Response swing between drive levels -amplitude and +amplitude"""
    if amplitude <= 0:
        raise ValueError("amplitude must be positive")
    return value_at(amplitude, drive, response) - value_at(-amplitude, drive, response)


def bandwidth(freq, gain):
    """First frequency where the gain falls 3 dB below its first point"""
    freq = np.asarray(freq, float)
    gain = np.abs(np.asarray(gain))
    if freq.size < 2 or freq.shape != gain.shape or not np.all(np.diff(freq) > 0) or gain[0] <= 0:
        raise ValueError("bandwidth needs an increasing frequency axis and a matching nonzero gain")
    level = gain[0] / np.sqrt(2)
    below = np.flatnonzero(gain < level)
    if below.size == 0:
        raise ValueError("gain never falls 3 dB within the sweep")
    k = below[0]
    # Interpolate on a log frequency axis
    x = np.log10(freq[k - 1:k + 1])
    y = gain[k - 1:k + 1]
    return float(10 ** (x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def term_figures(folder, corner=None):
    """Differential termination resistance and the common-mode voltage"""
    vdd = supply(corner)
    text = (f"* termination\n{header(corner)}{kit.cells(['rx_term'])}\n"
            f"vdd vdd 0 {vdd:g}\nidiff pn pp 1m\nxterm pp pn vcm vdd 0 rx_term\n"
            ".control\nop\nlet rdiff = (v(pp) - v(pn)) / 1m\nprint rdiff v(vcm)\n.endc\n.end\n")
    print(f"ffe: termination at {corner or kit.corner()}", flush=True)
    found = spice.measures(spice.run(text, folder, "term"))
    if "rdiff" not in found or "v(vcm)" not in found:
        raise spice.SimulationError("termination run printed no resistance")
    return dict(term_ohm=found["rdiff"], vcm_v=found["v(vcm)"])
