"""Logic in the lane through d_cosim"""
import re
import subprocess
from pathlib import Path

import numpy as np

from support import kit

TOP = "tautap_logic"
WRAPPER = "lane_logic"
RTL = kit.ROOT / "rtl"
PARTS = Path(__file__).resolve().parents[1] / "parts"

# Code outputs: trained.json key, RTL port, width, rails of the blocks that read them
CODES = [("main", "main_code", 5, "vdda", "vssa"),
         ("post", "post_code", 5, "vdda", "vssa"),
         ("band", "band", 4, "vddc", "vssc"),
         ("fine", "fine", 8, "vddc", "vssc"),
         ("thr", "thr", 6, "vddc", "vssc")]

# Outputs read back from the logic's own trace
READOUTS = [("state", 3), ("locked", 1), ("prbs_sync", 1), ("prbs_errors", 16)]

LANE_OUTPUTS = ([f"data{k}" for k in range(8)] + [f"edge{k}" for k in range(8)]
                + ["err0", "err1", "clk250", "clk125"])
INPUTS = ["ref_clk"] + LANE_OUTPUTS

# Bridge and gate timing: none takes the XSPICE default of 1 ns
SENSE_DELAY = 1e-12       # adc_bridge, the demux and divider carry their own timing
LOGIC_DELAY = 10e-12      # d_cosim, from a clock edge to the code outputs
LATCH_DELAY = 1e-12       # d_dlatch, every delay
DRIVE_EDGE = 50e-12       # dac_bridge ramp into the first kit inverter

# Bench reference clock
REF_PERIOD = 8e-9
REF_EDGE = 100e-12
REF_START = 1e-9

# Plain reset: rst_n low from time zero for this long
RESET_RELEASE = 2e-9

# The PRBS checker starts the lane from its reset state: its generator and count follow the model's stream, whose
# phase the lane's own PRBS7 does not share, so it synchronises on the lane's words as after a reset
MONITOR = "prbs_checker."

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])*(\.[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])*)*")


def code_nets(value, width, high, low):
    """Rail names that tie a code's bits, least significant first"""
    return [high if (value >> bit) & 1 else low for bit in range(width)]


def output_ports():
    """d_cosim output bits in port order, each (port, RTL signal, bit)."""
    ports = [("live", None, None)]
    for key, signal, width, _, _ in CODES:
        ports += [(f"{key}{k}", signal, k) for k in range(width)]
    for signal, width in READOUTS:
        ports += [(f"{signal}{k}", signal, k) for k in range(width)]
    return ports


def trained_codes(trained):
    """The five trained codes, checked against their widths."""
    found = trained.get("codes")
    if not isinstance(found, dict):
        raise ValueError(f"trained state has no codes (keys: {sorted(trained)})")
    codes = {}
    for key, _, width, _, _ in CODES:
        if key not in found:
            raise ValueError(f"trained state has no code {key!r}")
        value = found[key]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"code {key} must be an integer, not {value!r}")
        if not 0 <= value < 1 << width:
            raise ValueError(f"code {key} = {value} does not fit {width} bits")
        codes[key] = int(value)
    return codes


def trained_flops(trained):
    """Every flip-flop of the trained snapshot as (name under the top, width, binary value)."""
    entries = trained.get("flip_flops")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"trained state has no list of flip-flops under 'flip_flops' "
                         f"(keys: {sorted(trained)})")
    found = []
    seen = set()
    for entry in entries:
        try:
            name, width, value = entry["name"], entry["width"], entry["value"]
        except (KeyError, TypeError) as err:
            raise ValueError(f"flip-flop entry {entry!r} lacks name, width or value") from err
        if not isinstance(name, str):
            raise ValueError(f"flip-flop name {name!r} is not a string")
        if name.startswith(TOP + "."):
            name = name[len(TOP) + 1:]
        if not NAME.fullmatch(name):
            raise ValueError(f"flip-flop name {name!r} is not a hierarchical Verilog name")
        if isinstance(width, bool) or not isinstance(width, int) or width < 1:
            raise ValueError(f"flip-flop {name} has width {width!r}")
        if not isinstance(value, str) or len(value) != width or set(value) - {"0", "1"}:
            raise ValueError(f"flip-flop {name} value {value!r} is not {width} binary digits")
        if name in seen:
            raise ValueError(f"flip-flop {name} appears twice")
        seen.add(name)
        found.append((name, width, value))
    return found


def wrapper(trained, preload=True):
    """Verilog around tautap_logic with its flip-flops set at time zero."""
    outputs = output_ports()
    lines = ["`timescale 1ns/1ps", "", f"module {WRAPPER} ("]
    ports = [f"  input  logic {name}" for name in INPUTS]
    ports += [f"  output logic {port}" for port, _, _ in outputs]
    lines.append(",\n".join(ports))
    lines += [");", "  logic        rst_n;", "  logic [7:0]  data_in, edge_in;", "  logic [1:0]  err_in;",
              "  logic [15:0] reg_rdata;"]
    for _, signal, width, _, _ in CODES:
        lines.append(f"  logic [{width - 1}:0] {signal};")
    lines += ["  logic [2:0]  state, fail_step;", "  logic        locked, prbs_sync;",
              "  logic [15:0] prbs_errors;", ""]

    # Demux and divider outputs in
    lines.append("  assign data_in = {" + ", ".join(f"data{k}" for k in reversed(range(8))) + "};")
    lines.append("  assign edge_in = {" + ", ".join(f"edge{k}" for k in reversed(range(8))) + "};")
    lines += ["  assign err_in = {err1, err0};", ""]

    # The top, with hold low and the register port idle
    lines += [f"  {TOP} dut (",
              "    .ref_clk, .clk250, .clk125, .rst_n, .data_in, .edge_in, .err_in,",
              "    .hold(1'b0), .reg_write(1'b0), .reg_addr(6'd0), .reg_wdata(16'd0), .reg_rdata,",
              "    " + ", ".join(f".{signal}" for _, signal, _, _, _ in CODES) + ",",
              "    .state, .fail_step, .locked, .prbs_sync, .prbs_errors", "  );", ""]

    # Code and readout bits out
    lines.append("  assign live = 1'b1;")
    widths = {signal: width for _, signal, width, _, _ in CODES}
    widths.update(READOUTS)
    for port, signal, bit in outputs[1:]:
        lines.append(f"  assign {port} = {signal}" + (f"[{bit}];" if widths[signal] > 1 else ";"))
    lines.append("")

    if preload:
        lines += ["  // Preload the trained state before any clock edge", "  initial begin",
                  "    rst_n = 1'b1;"]
        for name, width, value in trained_flops(trained):
            if name.startswith(MONITOR):
                value = "0" * width
            lines.append(f"    dut.{name} = {width}'b{value};")
        lines.append("  end")
    else:
        release = round(RESET_RELEASE * 1e9, 3)
        lines += ["  // Plain reset from time zero", "  initial begin", "    rst_n = 1'b0;",
                  f"    #{release:g} rst_n = 1'b1;", "  end"]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise FileNotFoundError(f"no SystemVerilog sources under {RTL}")
    return sources


def build(folder, trained, preload=True, sources=None, log=print):
    """Write the wrapper into folder and compile it for ivlng; return the vvp file's name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(s).resolve() for s in (sources or rtl_sources())]
    (folder / f"{WRAPPER}.sv").write_text(wrapper(trained, preload))
    command = ["iverilog", "-g2012", "-o", "logic.vvp", "-s", WRAPPER, f"{WRAPPER}.sv"]
    command += [str(s) for s in sources]
    log(f"cosim: iverilog on {len(sources)} sources and the wrapper")
    proc = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(proc.stdout)
    if proc.returncode != 0 or not (folder / "logic.vvp").is_file():
        raise RuntimeError(f"iverilog failed (exit {proc.returncode}):\n{proc.stdout[-2000:]}")
    return "logic.vvp"


def digital(port):
    return f"logic_{port}"


def deck_lines(codes, vdd, vvp="logic.vvp"):
    """d_cosim, its bridges and the kit inverters that drive the lane's code pins.

    d_cosim holds every output at 0 through the operating point and sends
    the logic's time-zero values one LOGIC_DELAY later. Each code bit
    therefore passes a latch that holds the trained bit until the logic's
    first output (live) and is transparent from then on, so that the
    operating point sees the codes that the logic was preloaded with.
    """
    outputs = output_ports()
    sensed = [f"sense_{name}" for name in INPUTS]
    text = [f"* logic in d_cosim\n.include {PARTS / 'code_driver.spice'}",
            # XSPICE devices cut trtol from 7 to 1, which doubles the lane's time points; keep 7
            ".option xtrtol=7",
            f"vref_clk ref_clk 0 pulse(0 {vdd:g} {REF_START:g} {REF_EDGE:g} {REF_EDGE:g} "
            f"{REF_PERIOD / 2 - REF_EDGE:g} {REF_PERIOD:g})"]

    # Lane outputs and the reference into the logic
    text.append("asense [" + " ".join(INPUTS) + "]\n+ [" + " ".join(sensed) + "] logic_sense")
    text.append(f".model logic_sense adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
                f"rise_delay={SENSE_DELAY:g} fall_delay={SENSE_DELAY:g}")
    text.append("alogic [" + " ".join(sensed) + "]\n+ [" + " ".join(digital(p) for p, _, _ in outputs)
                + "] logic")
    text.append(f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:g}')

    # Code bits held through the operating point
    delays = " ".join(f"{kind}_delay={LATCH_DELAY:g}" for kind in ("data", "enable", "set", "reset", "rise", "fall"))
    for level in (0, 1):
        text.append(f".model code_hold{level} d_dlatch ic={level} {delays}")
    held = []
    for key, _, width, _, _ in CODES:
        for k in range(width):
            port = f"{key}{k}"
            level = (codes[key] >> k) & 1
            text.append(f"ahold_{port} {digital(port)} {digital('live')} null null held_{port} null "
                        f"code_hold{level}")
            held.append(port)

    # Code bits out through the logic's own drivers
    text.append("adrive [" + " ".join(f"held_{p}" for p in held) + "]\n+ ["
                + " ".join(f"gate_{p}" for p in held) + "] logic_drive")
    text.append(f".model logic_drive dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
                f"t_rise={DRIVE_EDGE:g} t_fall={DRIVE_EDGE:g}")
    for key, _, width, vdd_net, vss_net in CODES:
        for k in range(width):
            text.append(f"xdrive_{key}{k} gate_{key}{k} {key}{k} {vdd_net} {vss_net} code_driver")
    return "\n".join(text) + "\n"


def code_vectors():
    return [f"v({key}{k})" for key, _, width, _, _ in CODES for k in range(width)]


def trace_command(path="logic.vcd"):
    """Control line that writes the logic's outputs as a VCD."""
    return "eprvcd " + " ".join(digital(p) for p, _, _ in output_ports()) + f" > {path}"


def read_vcd(path):
    """Each net's changes as (times in seconds, values as characters)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no trace {path}")
    scale = None
    names = {}
    traces = {}
    now = 0.0
    words = path.read_text().split()
    index = 0
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    while index < len(words):
        word = words[index]
        if word == "$timescale":
            text = ""
            index += 1
            while words[index] != "$end":
                text += words[index]
                index += 1
            number = re.fullmatch(r"(\d+)\s*([a-z]+)", text)
            if not number or number.group(2) not in units:
                raise ValueError(f"{path}: timescale {text!r} not understood")
            scale = int(number.group(1)) * units[number.group(2)]
        elif word == "$var":
            code, name = words[index + 3], words[index + 4]
            names[code] = name
            traces[name] = ([], [])
            index += 5
        elif word.startswith("#"):
            if scale is None:
                raise ValueError(f"{path}: a time comes before the timescale")
            now = int(word[1:]) * scale
        elif word[0] in "01xzXZuU" and word[1:] in names:
            times, values = traces[names[word[1:]]]
            times.append(now)
            values.append(word[0].lower())
        index += 1
    if not traces:
        raise ValueError(f"{path} holds no nets")
    return {name: (np.array(times), values) for name, (times, values) in traces.items()}


def level_at(traces, net, time):
    """Value of a traced net at time, the last change at or before it."""
    if net not in traces:
        raise KeyError(f"net {net} not in the trace")
    times, values = traces[net]
    before = np.flatnonzero(times <= time)
    if before.size == 0:
        raise ValueError(f"net {net} has no value at {time:.4g} s")
    return values[before[-1]]


def traced_word(traces, name, width, time):
    """Integer on the logic's output bits name0 .. name{width-1} at time."""
    value = 0
    for k in range(width):
        level = level_at(traces, digital(f"{name}{k}"), time)
        if level not in "01":
            raise ValueError(f"logic output {name}{k} is {level!r} at {time:.4g} s")
        value |= int(level) << k
    return value


def traced_history(traces, name, width):
    """Every value of a traced output word from the logic's first output on, as (time, value)."""
    start = first_output_time(traces)
    times = {float(t) for k in range(width) for t in traces[digital(f"{name}{k}")][0] if t >= start}
    return [(time, traced_word(traces, name, width, time)) for time in sorted(times | {start})]


def traced_codes(traces, time):
    return {key: traced_word(traces, key, width, time) for key, _, width, _, _ in CODES}


def first_output_time(traces):
    """Time of the logic's first output, when live rises."""
    times, values = traces[digital("live")]
    rises = [t for t, v in zip(times, values) if v == "1"]
    if not rises:
        raise ValueError("the logic never raised live")
    return float(rises[0])


def last_settled_levels(waves, vdd):
    """Each net's voltage at the last time point where every net sits at a rail (name -> array over time)

    The logic moves the fine code every few words, so a run can end inside
    a code edge; the codes at the end are those before it.
    """
    names = list(waves)
    arrays = [np.asarray(waves[name], dtype=float) for name in names]
    if not arrays or any(a.ndim != 1 or a.size != arrays[0].size or a.size == 0 for a in arrays):
        raise ValueError("the code nets' waves must be non-empty and of one length")
    stacked = np.vstack(arrays)
    if not np.all(np.isfinite(stacked)):
        raise ValueError("a code net's wave holds a non-finite value")
    settled = np.all((stacked <= 0.2 * vdd) | (stacked >= 0.8 * vdd), axis=0)
    if not np.any(settled):
        raise ValueError("the code nets never sit at the rails together")
    at = int(np.flatnonzero(settled)[-1])
    return {name: float(stacked[k, at]) for k, name in enumerate(names)}


def codes_from_levels(levels, vdd):
    """Codes from the code nets' voltages (name -> volts); a level between the rails raises."""
    codes = {}
    for key, _, width, _, _ in CODES:
        value = 0
        for k in range(width):
            volts = float(levels[f"{key}{k}"])
            if 0.2 * vdd < volts < 0.8 * vdd:
                raise ValueError(f"code net {key}{k} sits at {volts:.3f} V, between the rails")
            value |= int(volts > vdd / 2) << k
        codes[key] = value
    return codes
