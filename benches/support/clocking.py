"""Clock buffer, divider and supply network figures"""
from pathlib import Path

import numpy as np

from support import cosim, kit, prbs, spice

BONDWIRES = kit.ROOT / "benches" / "parts" / "bondwires.spice"

# Budgeted DC currents of the vddc loads at tt: clock buffers, samplers, demux
# and divider on vddc, the ring and its bias on vddr
CLOCKED_LOAD_A = 10e-3
RING_LOAD_A = 3e-3


def board(vdd):
    """Board supplies behind the bond wires, and the chip's reference current."""
    return (f".include {BONDWIRES}\n"
            f"vdda_b vdda_board 0 {vdd}\nvssa_b vssa_board 0 0\n"
            f"vddc_b vddc_board 0 {vdd}\nvssc_b vssc_board 0 0\n"
            "xbond vdda_board vssa_board vddc_board vssc_board vdda vssa vddc vssc bondwires\n"
            "iiref vddc iref dc 50u\n")


def _network(vdd):
    """Board supplies, bond wires, supply_filter and the loads as resistors."""
    return f"""vddc_board vddc_board 0 dc {vdd}
vdda_board vdda_board 0 dc {vdd}
xbond vdda_board 0 vddc_board 0 vdda vssa vddc vssc bondwires
xfilter vddc vddr vssc supply_filter
rclocked vddc vssc {vdd / CLOCKED_LOAD_A:.2f}
rring vddr vssc {vdd / RING_LOAD_A:.2f}
"""


def peak_in_band(freq, magnitude, low=100e6, high=1e9):
    """Largest magnitude and its frequency inside [low, high]."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.size == 0 or freq.shape != magnitude.shape:
        raise ValueError("frequency and magnitude must be non-empty and of equal length")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not inside.any():
        raise ValueError(f"no point between {low:g} and {high:g} Hz")
    if not np.all(np.isfinite(magnitude[inside])):
        raise ValueError("magnitude holds a non-finite value")
    index = np.flatnonzero(inside)[np.argmax(magnitude[inside])]
    return float(magnitude[index]), float(freq[index])


def supply_impedance(folder, corner=None):
    """Impedance into vddc from the chip side, 100 MHz to 1 GHz."""
    folder = Path(folder)
    vdd = kit.vdd(corner)
    print(f"supply_impedance: AC run of the vddc network at {corner or kit.corner()}", flush=True)
    deck = "* vddc supply impedance\n" + kit.header(corner) + kit.cells(["supply_filter"])
    deck += f".include {BONDWIRES}\n" + _network(vdd)
    deck += """iprobe vssc vddc dc 0 ac 1
.control
op
print v(vddc)-v(vddr)
ac dec 200 50meg 2g
write impedance.raw v(vddc) v(vssc)
.endc
.end
"""
    log = spice.run(deck, folder, "impedance")
    drop = None
    for line in Path(log).read_text().splitlines():
        if line.lower().startswith("v(vddc)-v(vddr)"):
            drop = float(line.split("=")[1].split()[0])
    if drop is None:
        raise spice.SimulationError(f"{log} holds no filter drop")
    plot = spice.read_raw(folder / "impedance.raw")
    freq = np.real(spice.wave(plot, "frequency"))
    impedance = np.abs(spice.wave(plot, "v(vddc)") - spice.wave(plot, "v(vssc)"))
    z_max, f_max = peak_in_band(freq, impedance)
    print(f"supply_impedance: peak {z_max:.2f} ohm at {f_max / 1e6:.0f} MHz, "
          f"filter drop {drop * 1e3:.1f} mV", flush=True)
    return dict(z_max_ohm=z_max, f_at_max_hz=f_max, filter_drop_mv=drop * 1e3)


def crossings(time, wave, level, rising=True):
    """Times where a waveform crosses level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.shape != wave.shape:
        raise ValueError("time and waveform must be of equal length, at least two points")
    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_period(time, wave, level):
    """Median period between rising crossings, which must be regular."""
    up = crossings(time, wave, level, rising=True)
    if up.size < 3:
        raise ValueError("fewer than three rising crossings")
    spans = np.diff(up)
    if np.ptp(spans) > 0.05 * np.median(spans):
        raise ValueError("the waveform's periods differ by more than 5%")
    return float(np.median(spans))


def fundamental_admittance(time, voltage, current, frequency):
    """Current over voltage at one frequency, over whole periods of the record."""
    time = np.asarray(time, dtype=float)
    if time.size < 3 or np.shape(voltage) != time.shape or np.shape(current) != time.shape:
        raise ValueError("time, voltage and current must be of equal length")
    cycles = np.floor((time[-1] - time[0]) * frequency)
    if cycles < 1:
        raise ValueError("the record is shorter than one period")
    keep = time <= time[0] + cycles / frequency
    basis = np.exp(-2j * np.pi * frequency * time[keep])
    volts = np.trapezoid((np.asarray(voltage) - np.mean(voltage))[keep] * basis, time[keep])
    amps = np.trapezoid((np.asarray(current) - np.mean(current))[keep] * basis, time[keep])
    if abs(volts) == 0:
        raise ValueError("no voltage at that frequency")
    return complex(amps / volts)


def duty_cycle(time, wave, level):
    """Mean share of each whole period that the waveform spends above level."""
    up = crossings(time, wave, level, rising=True)
    down = crossings(time, wave, level, rising=False)
    clock_period(time, wave, level)
    highs = []
    for start, stop in zip(up[:-1], up[1:]):
        fall = down[(down > start) & (down < stop)]
        if fall.size != 1:
            raise ValueError("a period holds no single falling crossing")
        highs.append((fall[0] - start) / (stop - start))
    return float(np.mean(highs))


def edge_delay(time, first, second, first_level, second_level=None):
    """Mean delay of second's rising crossings after the nearest of first's."""
    if second_level is None:
        second_level = first_level
    a = crossings(time, first, first_level, rising=True)
    b = crossings(time, second, second_level, rising=True)
    if a.size < 2 or b.size < 1:
        raise ValueError("too few rising crossings")
    period = float(np.median(np.diff(a)))
    delays = []
    for edge in b:
        offset = edge - a
        nearest = offset[np.argmin(np.abs(offset))]
        if abs(nearest) < period / 2:
            delays.append(nearest)
    if not delays:
        raise ValueError("no paired edges")
    return float(np.mean(delays))


def divides(time, clock, output, ratio, level, periods=3):
    """True when the last periods of output each span ratio clock periods."""
    clock_edges = crossings(time, clock, level, rising=True)
    output_edges = crossings(time, output, level, rising=True)
    if clock_edges.size < ratio * periods + 1:
        raise ValueError("too few clock edges for the check")
    if output_edges.size < periods + 1:
        return False
    period = float(np.median(np.diff(clock_edges)))
    spans = np.diff(output_edges[-(periods + 1):])
    if not np.all(np.abs(spans - ratio * period) < 0.1 * period):
        return False
    return abs(duty_cycle(time, output, level) - 0.5) < 0.1


# Clock buffer bench: one ring phase from a source with the ring node's
# impedance, two buffers, the light one loaded as an edge sampler's phase and
# the heavy one as phase 0 (two samplers, the demux and the divider)
RING_OHM = 500
RING_NODE_F = 20e-15
LIGHT_F = 25e-15
HEAVY_F = 50e-15
AMPLITUDES = (0.3, 0.8)
CLOCK_HZ = 500e6
SUPPLY_STEP_V = 0.05
DIVIDER_SWEEP_HZ = (500e6, 550e6, 800e6, 1.2e9, 2.0e9, 3.0e9)
INVERTER_CHAIN = """xsp1 sa src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1 sa src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 clk sa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsn2 clk sa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def _ring_phase(vdd, amplitude, phase_deg=0.0, name="k"):
    """Differential sine for one ring phase, through the ring node's impedance."""
    common = vdd - 0.2
    half = amplitude / 2
    delay = phase_deg / 360 / CLOCK_HZ
    return f"""vp{name} sp{name} 0 dc {common} sin({common} {half} {CLOCK_HZ:g} {-delay:.4e} 0 0)
vn{name} sn{name} 0 dc {common} sin({common} {-half} {CLOCK_HZ:g} {-delay:.4e} 0 0)
rp{name} sp{name} ckp{name} {RING_OHM}
rn{name} sn{name} ckn{name} {RING_OHM}
cp{name} ckp{name} 0 {RING_NODE_F:g}
cn{name} ckn{name} 0 {RING_NODE_F:g}
"""


def _buffer_run(folder, corner, amplitude, droop=0.0):
    """Duty, skew and current of two buffers on one phase at one amplitude."""
    vdd = kit.vdd(corner) - droop
    period = 1 / CLOCK_HZ
    deck = "* clock buffer skew and duty\n" + kit.header(corner)
    deck += kit.cells(["clock_buffer", "divider"]) + _ring_phase(vdd, amplitude)
    deck += f"""vlight vlight 0 dc {vdd}
vheavy vheavy 0 dc {vdd}
vdiv vdiv 0 dc {vdd}
xlight ckpk cknk clklight vlight 0 clock_buffer
xheavy ckpk cknk clkheavy vheavy 0 clock_buffer
xdiv clkheavy div250 div125 vdiv 0 divider
clight clklight 0 {LIGHT_F:g}
cheavy clkheavy 0 {HEAVY_F:g}
c250 div250 0 30f
c125 div125 0 30f
.control
tran 5p {10 * period:g} {4 * period:g} 5p
write buffer.raw v(spk) v(ckpk) v(cknk) v(clklight) v(clkheavy) i(vlight)
.endc
.end
"""
    tag = f"buffer_{amplitude * 1000:.0f}mv_droop_{droop * 1000:.0f}mv"
    spice.run(deck, folder / tag, "buffer")
    plot = spice.read_raw(folder / tag / "buffer.raw")
    time = spice.wave(plot, "time")
    light = spice.wave(plot, "v(clklight)")
    heavy = spice.wave(plot, "v(clkheavy)")
    phase = spice.wave(plot, "v(ckpk)") - spice.wave(plot, "v(cknk)")
    current = -np.trapezoid(spice.wave(plot, "i(vlight)"), time) / (time[-1] - time[0])
    reference = clock_period(time, phase, 0.0)
    for wave in (light, heavy):
        if abs(clock_period(time, wave, vdd / 2) - reference) > 0.01 * reference:
            raise RuntimeError(f"clock buffer output misses edges at {amplitude:.1f} V")

    # input load of one buffer from the current into the shared node
    node = spice.wave(plot, "v(ckpk)")
    into_node = (spice.wave(plot, "v(spk)") - node) / RING_OHM
    into_buffer = (into_node - RING_NODE_F * np.gradient(node, time)) / 2
    admittance = fundamental_admittance(time, node, into_buffer, CLOCK_HZ)
    return dict(input_f=admittance.imag / (2 * np.pi * CLOCK_HZ),
                input_ohm=1 / admittance.real if admittance.real > 0 else float("inf"),
                duty_light=duty_cycle(time, light, vdd / 2),
                duty_heavy=duty_cycle(time, heavy, vdd / 2),
                skew=edge_delay(time, light, heavy, vdd / 2),
                delay=edge_delay(time, phase, light, 0.0, vdd / 2),
                current=float(current),
                swing=float(np.ptp(phase)) / 2)


def _divider_run(folder, corner, frequency):
    """Whether the divider divides by 2 and 4 at one clock frequency."""
    vdd = kit.vdd(corner)
    period = 1 / frequency
    cycles = 28
    deck = "* divider toggle\n" + kit.header(corner) + kit.cells(["divider"])
    deck += f"""vdd vdd 0 dc {vdd}
vdiv vdiv 0 dc {vdd}
vsrc src 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})
{INVERTER_CHAIN}xdiv clk clk250 clk125 vdiv 0 divider
c250 clk250 0 30f
c125 clk125 0 30f
.control
tran {period / 100:.4e} {cycles * period:.4e}
write divider.raw v(clk) v(clk250) v(clk125) i(vdiv)
.endc
.end
"""
    tag = f"divider_{frequency / 1e6:.0f}mhz"
    spice.run(deck, folder / tag, "divider")
    plot = spice.read_raw(folder / tag / "divider.raw")
    time = spice.wave(plot, "time")
    keep = time > 12 * period
    time = time[keep]
    clock = spice.wave(plot, "v(clk)")[keep]
    half = spice.wave(plot, "v(clk250)")[keep]
    quarter = spice.wave(plot, "v(clk125)")[keep]
    ok = divides(time, clock, half, 2, vdd / 2) and divides(time, clock, quarter, 4, vdd / 2)
    result = dict(ok=ok)
    if ok:
        result["delay"] = edge_delay(time, clock, half, vdd / 2)
        drawn = -np.trapezoid(spice.wave(plot, "i(vdiv)")[keep], time)
        result["current"] = float(drawn / (time[-1] - time[0]))
    return result


def clock_figures(folder, corner=None):
    """Clock buffer duty, skew and current, and the divider's toggle range."""
    folder = Path(folder)
    name = corner or kit.corner()
    figures = {}

    # buffers at the ends of the ring's swing
    runs = []
    for amplitude in AMPLITUDES:
        print(f"clock_figures: two buffers at {name}, {amplitude:.1f} V peak differential", flush=True)
        runs.append(_buffer_run(folder, corner, amplitude))
    duties = [r[k] for r in runs for k in ("duty_light", "duty_heavy")]
    worst = max(duties, key=lambda d: abs(d - 0.5))
    figures["buffer_duty_pct"] = 100 * worst
    figures["buffer_phase_error_ps"] = 1e12 * max((r["skew"] for r in runs), key=abs)
    figures["buffer_current_ma"] = 1e3 * max(r["current"] for r in runs)
    figures["buffer_delay_ps"] = 1e12 * max(r["delay"] for r in runs)
    figures["buffer_input_ff"] = 1e15 * max(r["input_f"] for r in runs)
    figures["buffer_input_kohm"] = 1e-3 * min(r["input_ohm"] for r in runs)
    # delay against supply, which turns vddc ripple into clock jitter
    print(f"clock_figures: buffer delay with vddc {SUPPLY_STEP_V * 1e3:.0f} mV low", flush=True)
    drooped = _buffer_run(folder, corner, AMPLITUDES[0], SUPPLY_STEP_V)
    figures["buffer_supply_ps_per_mv"] = (drooped["delay"] - runs[0]["delay"]) * 1e12 / (SUPPLY_STEP_V * 1e3)
    print(f"clock_figures: duty {figures['buffer_duty_pct']:.1f}%, skew "
          f"{figures['buffer_phase_error_ps']:.1f} ps for {(HEAVY_F - LIGHT_F) * 1e15:.0f} fF "
          f"and the divider, {figures['buffer_current_ma']:.2f} mA a buffer, "
          f"{figures['buffer_supply_ps_per_mv']:.2f} ps/mV", flush=True)

    # divider sweep, stopping at the first failure
    highest = None
    for frequency in DIVIDER_SWEEP_HZ:
        result = _divider_run(folder, corner, frequency)
        print(f"clock_figures: divider at {frequency / 1e6:.0f} MHz "
              f"{'divides' if result['ok'] else 'fails'}", flush=True)
        if not result["ok"]:
            break
        highest = frequency
        if frequency == CLOCK_HZ:
            figures["divider_delay_ps"] = 1e12 * result["delay"]
            figures["divider_current_ma"] = 1e3 * result["current"]
    if highest is None or "divider_delay_ps" not in figures:
        raise RuntimeError(f"divider fails at {DIVIDER_SWEEP_HZ[0] / 1e6:.0f} MHz")
    figures["divider_max_mhz"] = highest / 1e6
    return figures


# Clocking half of the lane with data at the samplers
HALF_LANE_LEAVES = ["ring_stage", "ring_bias", "ffe_bias", "clock_buffer", "sampler", "error_sampler",
                    "threshold_dac", "divider", "demux", "supply_filter"]
DATA_SWING = 0.15
DATA_EDGE = 60e-12


def half_lane_deck(codes, common_mode, bits, ui, tstop, corner=None, front_a=0.0):
    """Ring, bias, supply filter, bond wires, clock buffers, samplers, demux and divider, as in the lane

    The board supplies feed the chip through the bond wires. A differential
    PRBS source drives y0 through 240 ohm of res_high_po a side, the rx_buffer's
    load, at y0's common mode. The FFE bias and the input buffer's bias
    diode take iffe and ibuf on vdda, as in the lane, and front_a (A) from
    vdda to vssa stands for the front end's and the FFE cells' mean current,
    whose drop in the bond wires moves the ring through the gain loop. The
    ring starts from the lane's kick.
    """
    if not (front_a >= 0 and front_a < 0.1):
        raise ValueError(f"a front-end current of {front_a} A on vdda makes no sense")
    vdd = kit.vdd(corner)
    band = " ".join(cosim.code_nets(codes["band"], 4, "vddc", "vssc"))
    fine = " ".join(cosim.code_nets(codes["fine"], 8, "vddc", "vssc"))
    thr = " ".join(cosim.code_nets(codes["thr"], 6, "vddc", "vssc"))
    lines = [f"* clocking half of the lane at {corner or kit.corner()}",
             kit.header(corner) + kit.cells(HALF_LANE_LEAVES) + kit.parents(["ring"]).rstrip(),
             board(vdd).rstrip(),
             "",
             "* ring supply, bias and ring",
             "xfilter vddc vddr vssc supply_filter",
             f"xbias iref {band} {fine} vbn vbp iffe ibuf iload iff iffn vddr vssc ring_bias",
             f"xring vbn vbp {band} p0 p1 p2 p3 p4 p5 p6 p7 vddr vssc ring",
             "xffebias iffe fvbn fvbp iload iff iffn vdda vssa ffe_bias",
             "xbufdiode ibuf ibuf vssa vssa sky130_fd_pr__nfet_01v8 w=4.2 l=1 nf=1 ad=1.218 as=1.218 "
             "pd=8.98 ps=8.98 $ the rx_buffer's bias diode",
             f"ifront vdda vssa dc {front_a:.6g} $ the front end's and the FFE cells' mean current",
             "",
             "* phase buffers"]
    lines += [f"xck{k} p{k} p{(k + 4) % 8} clk{k} vddc vssc clock_buffer" for k in range(8)]
    lines += ["", "* samplers"]
    lines += [f"xsd{k} y0p y0n clk{2 * k} sq{k} sqb{k} vddc vssc sampler" for k in range(4)]
    lines += [f"xse{k} y0p y0n clk{2 * k + 1} sq{k + 4} sqb{k + 4} vddc vssc sampler" for k in range(4)]
    lines += [f"xdac {thr} thrp thrn vddc vssc threshold_dac",
              "xserr y0p y0n thrp thrn clk0 sq8 sqb8 vddc vssc error_sampler",
              "",
              "* divider and demux",
              "xdiv clk0 clk250 clk125 vddc vssc divider",
              "xdmx " + " ".join(f"sq{k}" for k in range(9)) + " " + " ".join(f"clk{k}" for k in range(8))
              + " clk250",
              "+ " + " ".join(f"data{k}" for k in range(8)) + " " + " ".join(f"edge{k}" for k in range(8))
              + " err0 err1 vddc vssc demux",
              "",
              "* data at y0"]
    half = DATA_SWING / 4
    for side, sign in (("p", 1), ("n", -1)):
        times, values = prbs.pwl_points(bits, ui, DATA_EDGE, common_mode + sign * half,
                                        common_mode - sign * half)
        lines.append(f"vy{side} ys{side} 0 {prbs.pwl_text(times, values)}")
        lines.append(f"xry{side} ys{side} y0{side} vssa sky130_fd_pr__res_high_po w=5.73 l=3 $ 240 ohm: "
                     "the rx_buffer's load as y0's source")
    lines += ["",
              f".ic v(p0)={vdd - 0.1:g} v(p4)={vdd - 0.5:g}",
              ".control",
              "set filetype=binary",
              "save v(p0) v(p4) v(vddr) v(vddc) v(vssc) v(y0p) v(y0n) v(clk0) v(clk250)",
              f"tran 1p {tstop:.6g} 0 10p",
              "write half_lane.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"
