"""ngspice runs and raw files"""
import os
import resource
import subprocess
import threading
from pathlib import Path

import numpy as np

from support import kit


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Every run of this process: (folder/name, CPU seconds, time points), in the order they ended
RUNS = []
_RUNS_LOCK = threading.Lock()


def run(deck, folder, name="run", timeout=1800):
    """Run one batch deck in its own folder and return the path of its log.

    Runs overlap in threads, so each ngspice is reaped with wait4 to read its
    own CPU time rather than the total of this process's children; the run
    is listed in RUNS with that time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    expired = threading.Event()

    def expire():
        expired.set()
        proc.kill()

    timer = threading.Timer(timeout, expire)
    timer.start()
    try:
        output = proc.stdout.read()
        _, status, usage = os.wait4(proc.pid, 0)
    finally:
        timer.cancel()
        proc.stdout.close()
    proc.returncode = os.waitstatus_to_exitcode(status)
    log = folder / f"{name}.log"
    log.write_text(output)
    cpu = usage.ru_utime + usage.ru_stime
    points = [int(line.split(":")[1]) for line in output.splitlines() if line.startswith("No. of Data Rows")]
    with _RUNS_LOCK:
        RUNS.append((f"{folder}/{name}", cpu, max(points, default=0)))
    if expired.is_set():
        raise SimulationError(f"{path} ran past {timeout} s")
    text = output.lower()
    bad = [line for line in output.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if proc.returncode != 0 or bad or "no such" in text and "error" in text:
        tail = "\n".join((bad or output.splitlines())[-15:])
        raise SimulationError(f"{path} failed (exit {proc.returncode}):\n{tail}")
    return log


def run_cpu(path):
    """CPU seconds of the listed run of this folder/name."""
    with _RUNS_LOCK:
        found = [cpu for name, cpu, _ in RUNS if name == str(path)]
    if len(found) != 1:
        raise KeyError(f"{path} ran {len(found)} times, not once")
    return found[0]


def listed_runs(root=None):
    """Every run of this process as (name, CPU seconds, time points), costliest first, names relative to root"""
    with _RUNS_LOCK:
        runs = sorted(RUNS, key=lambda r: -r[1])
    listed = []
    for name, cpu, points in runs:
        if root is not None:
            try:
                name = str(Path(name).relative_to(root))
            except ValueError:
                pass
        listed.append((name, cpu, points))
    return listed


def write_runs(path, root=None):
    """Every run of this process with its CPU seconds and time points, costliest first, as JSON."""
    import json

    rows = [{"run": name, "cpu_s": round(cpu, 2), "points": points} for name, cpu, points in listed_runs(root)]
    Path(path).write_text(json.dumps(rows, indent=1) + "\n")


def costliest(count=12, root=None):
    """The count runs of most CPU seconds, as text lines, folders relative to root."""
    return [f"{name}: {cpu:.0f} CPU seconds, {points} time points" for name, cpu, points in listed_runs(root)[:count]]


def close_bench(folder, label):
    """A bench's last lines: its costliest runs, every run in folder/runs.json, and its CPU seconds as a figure"""
    folder = Path(folder)
    for line in costliest(root=folder):
        print(f"{label}: costliest run: {line}")
    write_runs(folder / "runs.json", root=folder)
    print(f"cpu_seconds = {cpu_seconds():.1f}", flush=True)


def measures(log):
    """Values that .meas and print lines wrote as 'name = number'."""
    found = {}
    for line in Path(log).read_text().splitlines():
        if "=" not in line:
            continue
        key, _, rest = line.partition("=")
        key = key.strip().lower()
        words = rest.split()
        if not key or " " in key or not words:
            continue
        try:
            found[key] = float(words[0])
        except ValueError:
            continue
    return found


def read_raw(path):
    """Read an ngspice raw file (binary or ascii) into a dict of numpy arrays."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    data = path.read_bytes()
    plots = []
    pos = 0
    while pos < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", pos)
            line = data[pos:end].decode("latin-1")
            pos = end + 1
            if line.startswith("Variables:"):
                count = int(header["no. variables"])
                for _ in range(count):
                    end = data.index(b"\n", pos)
                    parts = data[pos:end].decode("latin-1").split()
                    pos = end + 1
                    names.append(parts[1].lower())
                continue
            if line.startswith(("Binary:", "Values:")):
                kind = line.split(":")[0]
                break
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
        npoints = int(header["no. points"])
        nvars = len(names)
        complex_data = "complex" in header.get("flags", "")
        if kind == "Binary":
            dtype = np.complex128 if complex_data else np.float64
            size = np.dtype(dtype).itemsize * npoints * nvars
            values = np.frombuffer(data[pos:pos + size], dtype=dtype).reshape(npoints, nvars)
            pos += size
            if pos < len(data) and data[pos:pos + 1] == b"\n":
                pos += 1
        else:
            rows = []
            for _ in range(npoints):
                row = []
                for _ in range(nvars):
                    end = data.index(b"\n", pos)
                    words = data[pos:end].decode("latin-1").split()
                    pos = end + 1
                    token = words[-1]
                    if "," in token:
                        re_part, im_part = token.split(",")
                        row.append(complex(float(re_part), float(im_part)))
                    else:
                        row.append(float(token))
                rows.append(row)
            values = np.array(rows)
        plots.append({name: values[:, i] for i, name in enumerate(names)})
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b" "):
            pos += 1
    if not plots:
        raise ValueError(f"{path} holds no plot")
    return plots[-1] if len(plots) == 1 else plots


def wave(plot, name):
    """Look up a vector by name, failing loudly when it is missing."""
    key = name.lower()
    if key not in plot:
        raise KeyError(f"vector {name} not in raw file ({len(plot)} vectors)")
    return np.real(plot[key]) if not np.iscomplexobj(plot[key]) or key == "time" else plot[key]
