"""Training of the logic on the link model"""
import json
import os
import re
import resource
import sys
import threading
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
BENCHES = ROOT / "benches"
LOGIC = BENCHES / "logic"
RTL = ROOT / "rtl"
TOP = "tautap_logic"
WANDER_WORDS = 2600
WANDER_SEEDS = (1, 2, 3, 4)
JTOL_AMPLITUDES_UIPP = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0)
JTOL_WORDS = 2000
JTOL_HZ = 1e6

# Channel rescaling: FFT record, band kept, and the span over which the pulse's last level is held
RESCALE_POINTS = 8192
RESCALE_PASS_HZ = 6e9
RESCALE_STOP_HZ = 9e9
RESCALE_HOLD_S = 24e-9

for _path in (ROOT, BENCHES, LOGIC):
    if str(_path) not in sys.path:
        sys.path.insert(0, str(_path))


class TrainingError(RuntimeError):
    pass


class TrainingFailed(TrainingError):
    """The logic ran on the model and did not train: a result, not a broken run"""


# Build and run

def build(folder, parameters=None):
    """Compile the RTL with Icarus at femtosecond precision, with any top parameters given"""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise TrainingError(f"no RTL under {RTL}")

    # Add a root at 1 fs so that the ring's edges keep their femtoseconds
    precision = folder / "precision.sv"
    precision.write_text("`timescale 1ns/1fs\nmodule tautap_precision;\nendmodule\n")
    runner = get_runner("icarus")
    log = folder / "build.log"
    print(f"logic: building {len(sources)} RTL files in {folder}", flush=True)
    try:
        runner.build(sources=[*sources, precision], hdl_toplevel=TOP, build_dir=folder / "sim",
                     build_args=["-s", "tautap_precision"], always=True, log_file=log,
                     parameters=dict(parameters or {}))
    except (RuntimeError, SystemExit) as err:
        raise TrainingError(f"RTL build failed ({err}), see {log}") from None
    return runner


def _follow(log, stop, prefix):
    """Print the case lines of a simulator log as they appear"""
    offset = 0
    while True:
        done = stop.is_set()
        if log.exists():
            with open(log, errors="replace") as handle:
                handle.seek(offset)
                text = handle.read()
                cut = text.rfind("\n") + 1
                offset += len(text[:cut].encode(errors="replace"))
            for line in text[:cut].splitlines():
                if line.startswith("case "):
                    print(prefix + line.replace("=", ":"), flush=True)
        if done:
            return
        stop.wait(0.5)


def run_cases(runner, folder, module, params_path, testcase=None, prefix=""):
    """Run a cocotb module on the built RTL; results per case and CPU seconds"""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = folder / "cases.jsonl"
    cases.unlink(missing_ok=True)
    log = folder / "simulation.log"
    log.unlink(missing_ok=True)
    xml = folder / "results.xml"
    # Let writes go straight to the simulator to cut the cost of each ring edge
    env = dict(TAUTAP_PARAMS=str(Path(params_path).resolve()), TAUTAP_RESULTS=str(folder),
               COCOTB_TRUST_INERTIAL_WRITES="1")

    stop = threading.Event()
    follower = threading.Thread(target=_follow, args=(log, stop, prefix))
    follower.start()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    crashed = None
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=runner.build_dir,
                    test_dir=folder, extra_env=env, results_xml=str(xml), log_file=log,
                    testcase=testcase)
    except (RuntimeError, SystemExit) as err:
        crashed = f"simulator exited abnormally ({err})"
    finally:
        stop.set()
        follower.join()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Read each test's verdict and the cases' own records
    verdicts = {}
    if xml.exists():
        for node in ElementTree.parse(xml).getroot().iter("testcase"):
            failed = node.find("failure") is not None or node.find("error") is not None
            verdicts[node.get("name")] = not failed
    elif crashed is None:
        crashed = "simulator left no results"
    records = {}
    if cases.exists():
        for line in cases.read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record
    return dict(verdicts=verdicts, records=records, cpu_s=cpu, crashed=crashed, log=str(log))


# Snapshot of the flip-flops

def _flip_flops():
    """Names assigned with <= in each module, keyed by module"""
    targets = {}
    lead = re.compile(r"(?:^|;|\bbegin\b|\belse\b|\)|:)\s*(\w+)\s*(?:\[[^\]]*\]\s*)*<=", re.M)
    for path in sorted(RTL.glob("*.sv")):
        text = re.sub(r"//[^\n]*", "", path.read_text())
        text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
        for module in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
            body = module.group(2)
            names = set()
            for block in re.finditer(r"\balways_ff\b(.*?)(?=\balways_ff\b|\balways_comb\b|"
                                     r"\bassign\b|\bendmodule\b|$)", body, re.S):
                names.update(m.group(1) for m in lead.finditer(block.group(1)))
            names -= {"if", "else", "begin", "end", "case", "default"}
            targets[module.group(1)] = sorted(names)
    return targets


def snapshot(dut):
    """Every flip-flop of the DUT with its hierarchical name, width and value"""
    from cocotb.handle import HierarchyObject

    targets = _flip_flops()
    records = []
    visited = set()

    def walk(handle):
        module = handle._def_name
        for name in targets.get(module, ()):
            try:
                variable = getattr(handle, name)
            except AttributeError:
                raise TrainingError(f"{handle._path}.{name} is assigned in {module} but not "
                                    f"found in the hierarchy") from None
            text = str(variable.value)
            if any(bit not in "01" for bit in text):
                raise TrainingError(f"{variable._path} holds {text}")
            records.append(dict(name=variable._path, width=len(text), value=text))
        for child in handle:
            if isinstance(child, HierarchyObject) and child._path not in visited:
                visited.add(child._path)
                walk(child)

    walk(dut)
    if not records:
        raise TrainingError("no flip-flop found in the DUT")
    return records


# Training cases run in the simulator

async def _trained_case(dut, name, data_ppm, seed, tail):
    import test_logic as cases

    case = cases.Case(dut, name)
    try:
        link, marks, _, _ = await cases.train_case(case, data_ppm, seed)
        if link.state == 4 and tail is not None:
            await tail(case, link)
    finally:
        case.finish()


async def _wander(case, link):
    phases = []
    slips = link.slips

    def follow(harness):
        phases.append(harness.unwrapped_ui)

    link.watchers.append(follow)
    await link.run_for(WANDER_WORDS * 4 / link.ring_hz)
    link.watchers.remove(follow)
    wander = max(phases) - min(phases)
    case.figures.update(wander_uipp=round(wander, 4), wander_words=len(phases))
    case.check(link.state == 4, f"mission kept over the wander window (state {link.state})")
    case.check(link.slips == slips, f"no slip over {len(phases)} words")
    case.say(f"wander {wander:.4f} UIpp over {len(phases)} words "
             f"({len(phases) * 4 / link.ring_hz * 1e6:.1f} us), 0.02 UI rms random jitter")


def restore(dut, records):
    """Set every flip-flop of the DUT from a snapshot"""
    for record in records:
        handle = dut
        for name in record["name"].split(".")[1:]:
            handle = getattr(handle, name)
        handle.value = int(record["value"], 2)


async def _jitter_trial(case, link, trained, amplitude):
    """One amplitude from the trained state in mission, with no reacquisition"""
    restore(case.dut, trained["flip_flops"])
    link.retune(phase_ui=trained["phase_ui"], carry_ring=False, sj_ui_pp=amplitude, sj_hz=JTOL_HZ)
    await link.run_for(4 / link.ring_hz)
    errors = link.bit_errors
    slips = link.slips
    states = set()

    def follow(harness):
        states.add(harness.state)

    link.watchers.append(follow)
    await link.run_for(JTOL_WORDS * 4 / link.ring_hz)
    link.watchers.remove(follow)
    errors = link.bit_errors - errors
    passed = errors == 0 and states == {4}
    case.say(f"jitter {amplitude:.2f} UIpp at 1 MHz from the trained state: {errors} bit errors "
             f"over {16 * JTOL_WORDS} bits, {link.slips - slips} slips, states {sorted(states)}")
    return passed


async def _jitter_tolerance(case, link, trained):
    passed = [await _jitter_trial(case, link, trained, a) for a in JTOL_AMPLITUDES_UIPP]
    tolerance = 0.0
    for amplitude, ok in zip(JTOL_AMPLITUDES_UIPP, passed):
        if not ok:
            break
        tolerance = amplitude
    case.figures["jtol_1mhz_uipp"] = tolerance
    case.say(f"jitter tolerance at 1 MHz {tolerance:.2f} UIpp (model ESTIMATE, the largest "
             f"amplitude with no bit error and no state change over {16 * JTOL_WORDS} bits, "
             f"every smaller one passing too, 0.02 UI rms random jitter)")


async def _mission_tail(case, link):
    await _wander(case, link)

    # Write the trained state for the lane
    codes = dict(link.codes)
    record = dict(codes=codes, fine_distance=min(codes["fine"], 255 - codes["fine"]),
                  data_ppm=link.link.data_ppm, time_us=round(link.time_s * 1e6, 3),
                  phase_ui=link.phase_ui, ring_hz=link.ring_hz, trace=link.trace,
                  flip_flops=snapshot(case.dut))
    path = Path(os.environ.get("TAUTAP_TRAINED") or Path(os.environ["TAUTAP_RESULTS"]) / "trained.json")
    path.write_text(json.dumps(record, indent=1))
    case.say(f"trained state of {len(record['flip_flops'])} flip-flops written to {path.name}")

    await _jitter_tolerance(case, link, record)


@cocotb.test()
async def train_data_p300(dut):
    data_ppm = float(os.environ.get("TAUTAP_DATA_PPM", "300"))
    seed = int(os.environ.get("TAUTAP_SEED", "1"))
    tail = _wander if os.environ.get("TAUTAP_TAIL") == "wander" else _mission_tail
    await _trained_case(dut, "train_data_p300", abs(data_ppm), seed, tail)


@cocotb.test()
async def train_data_m300(dut):
    data_ppm = float(os.environ.get("TAUTAP_DATA_PPM", "300"))
    seed = int(os.environ.get("TAUTAP_SEED", "1"))
    await _trained_case(dut, "train_data_m300", -abs(data_ppm), seed, None)


# Channels other than the specification's

def stripline_length(loss_db, frequency_hz=1e9):
    """Length in metres of the board stripline that loses loss_db at frequency_hz"""
    from support import channel

    base = channel.parameters()
    loss = float(loss_db)
    if not np.isfinite(loss) or loss <= 0:
        raise ValueError(f"loss_db {loss_db!r} must be positive")
    low, high = 0.01, 10.0
    if not channel.loss_db(frequency_hz, dict(base, length=low)) < loss < \
            channel.loss_db(frequency_hz, dict(base, length=high)):
        raise ValueError(f"no stripline length gives {loss:g} dB at {frequency_hz / 1e9:g} GHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if channel.loss_db(frequency_hz, dict(base, length=middle)) < loss:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def rescaled_channel(table, loss_db):
    """Model parameters with the x0 pulse of a stripline scaled to lose loss_db at 1 GHz

    The recorded pulse is filtered by the ratio of the two lines' S21 (pads
    included), less the difference of their bulk delays, so the front end
    and everything after it stay as recorded.
    """
    from support import channel

    if not isinstance(table, dict) or "x0_pulse" not in table:
        raise ValueError("rescaled_channel needs the parameter dictionary")
    base = channel.parameters()
    length = stripline_length(loss_db)
    pulse = np.asarray(table["x0_pulse"]["volts"], dtype=float)
    dt = float(table["x0_pulse"]["dt_s"])
    if RESCALE_POINTS * dt < pulse.size * dt + RESCALE_HOLD_S + 16e-9:
        raise ValueError("the x0 pulse is too long for the rescaling record")

    # Hold the pulse's last level, then ramp it out, so that its cut end does not ring
    hold = int(round(RESCALE_HOLD_S / dt))
    record = np.zeros(RESCALE_POINTS)
    record[:pulse.size] = pulse
    record[pulse.size:pulse.size + hold] = pulse[-1] * np.linspace(1.0, 0.0, hold)

    # Filter by the S21 ratio with the bulk delay taken out
    freqs = np.fft.rfftfreq(RESCALE_POINTS, dt)
    kept = freqs <= RESCALE_STOP_HZ
    ratio = np.zeros(freqs.size, dtype=complex)
    scaled = channel.network(freqs[kept], dict(base, length=length)).s[:, 1, 0]
    recorded = channel.network(freqs[kept], base).s[:, 1, 0]
    delay = (length - base["length"]) * np.sqrt(base["l"] * base["c"])
    ratio[kept] = scaled / recorded * np.exp(2j * np.pi * freqs[kept] * delay)

    # Roll the ratio off above the front end's band, because for a shorter line it grows with
    # frequency and would lift the recorded pulse's numerical noise
    fall = np.clip((freqs - RESCALE_PASS_HZ) / (RESCALE_STOP_HZ - RESCALE_PASS_HZ), 0.0, 1.0)
    ratio *= 0.5 * (1 + np.cos(np.pi * fall))
    volts = np.fft.irfft(np.fft.rfft(record) * ratio, RESCALE_POINTS)[:pulse.size]

    result = json.loads(json.dumps(table))
    result["x0_pulse"]["volts"] = volts.tolist()
    result["source"] = (f"{table.get('source', 'model parameters')}; x0 pulse rescaled to a stripline of "
                        f"{length:.3f} m ({float(loss_db):g} dB at 1 GHz)")
    return result


# Entry for the blocks bench

def worst_seed(wanders):
    """Seed of the largest wander in a {seed: UIpp} map, the lowest seed on a tie"""
    if not wanders:
        raise TrainingError("no seed gave a wander")
    for seed, value in wanders.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) \
                or value < 0:
            raise TrainingError(f"seed {seed} gave the wander {value!r}")
    return max(sorted(wanders), key=lambda seed: wanders[seed])


def train(params, folder, data_ppm=300.0, seed=1, rtl_parameters=None, wander_seeds=WANDER_SEEDS):
    """Train the RTL on the model of params and return the figures and trained codes

    The trained state, reset to mission and the jitter tolerance come from
    the training with seed. Each of wander_seeds then trains again from reset
    with the data +data_ppm off, and the wander is the worst of them.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(params, (str, Path)):
        path = Path(params)
        if not path.exists():
            raise TrainingError(f"no parameter file {path}")
    else:
        path = folder / "model_parameters.json"
        path.write_text(json.dumps(params))
    started = time.process_time()

    # Refuse parameters that the model cannot take before any simulation
    from model import parameters as loaded

    try:
        loaded.load(path)
    except (ValueError, OSError) as err:
        raise TrainingError(f"the model refuses the parameters in {path}: {err}") from None

    runner = build(folder / "build", rtl_parameters)
    os.environ["TAUTAP_DATA_PPM"] = str(float(data_ppm))
    os.environ["TAUTAP_SEED"] = str(int(seed))
    os.environ["TAUTAP_TRAINED"] = str(folder / "trained.json")
    os.environ.pop("TAUTAP_TAIL", None)
    (folder / "trained.json").unlink(missing_ok=True)
    print(f"logic: training from reset with the data {data_ppm:+.0f} and {-data_ppm:+.0f} ppm, seed {seed}",
          flush=True)
    result = run_cases(runner, folder / "run", "support.training", path, prefix="logic: ")
    cpu = result["cpu_s"]
    if result["crashed"]:
        raise TrainingError(f"training: {result['crashed']}, see {result['log']}")

    # Gather the figures
    records = result["records"]
    for name in ("train_data_p300", "train_data_m300"):
        if name not in records:
            raise TrainingError(f"training case {name} left no record")
        if not result["verdicts"].get(name, False):
            raise TrainingFailed(f"training case {name} failed: {records[name]['failures']}")
    plus = records["train_data_p300"]["figures"]
    minus = records["train_data_m300"]["figures"]
    trained = json.loads((folder / "trained.json").read_text())

    # Train again from reset with each further seed, for its wander alone
    wanders = {int(seed): plus["wander_uipp"]}
    os.environ["TAUTAP_TAIL"] = "wander"
    try:
        for other in wander_seeds:
            if int(other) in wanders:
                continue
            os.environ["TAUTAP_SEED"] = str(int(other))
            print(f"logic: training from reset with the data {data_ppm:+.0f} ppm, seed {other}, for its wander",
                  flush=True)
            again = run_cases(runner, folder / f"run_seed{other}", "support.training", path,
                              testcase="train_data_p300", prefix=f"logic: seed {other}: ")
            cpu += again["cpu_s"]
            if again["crashed"]:
                raise TrainingError(f"training with seed {other}: {again['crashed']}, see {again['log']}")
            record = again["records"].get("train_data_p300")
            if record is None:
                raise TrainingError(f"training with seed {other} left no record")
            if not again["verdicts"].get("train_data_p300", False):
                raise TrainingFailed(f"training with seed {other} failed: {record['failures']}")
            wanders[int(other)] = record["figures"]["wander_uipp"]
    finally:
        os.environ.pop("TAUTAP_TAIL", None)
        os.environ["TAUTAP_SEED"] = str(int(seed))
    worst = worst_seed(wanders)

    cpu += time.process_time() - started
    figures = dict(reset_to_mission_us=max(plus["reset_to_mission_us"], minus["reset_to_mission_us"]),
                   reset_to_mission_plus_us=plus["reset_to_mission_us"],
                   reset_to_mission_minus_us=minus["reset_to_mission_us"],
                   wander_uipp=wanders[worst], wander_seed=worst,
                   wander_seeds={k: wanders[k] for k in sorted(wanders)},
                   jtol_1mhz_uipp=plus["jtol_1mhz_uipp"],
                   codes=trained["codes"], fine_distance=trained["fine_distance"],
                   trained=str(folder / "trained.json"), cpu_seconds=round(cpu, 1))
    each = ", ".join(f"seed {k} {v:.4f}" for k, v in figures["wander_seeds"].items())
    print(f"logic: reset to mission {figures['reset_to_mission_us']:.1f} us (model), wander "
          f"{figures['wander_uipp']:.4f} UIpp at worst, seed {worst} ({each}; model), jitter tolerance at "
          f"1 MHz {figures['jtol_1mhz_uipp']:.2f} UIpp (model ESTIMATE), {cpu:.1f} CPU seconds", flush=True)
    return figures
