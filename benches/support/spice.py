"""ngspice runs and raw files"""
import os
import subprocess
from pathlib import Path

import numpy as np

from support import kit


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="run", timeout=1800):
    """Run one batch deck in its own folder and return the path of its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    env = dict(os.environ, HOME=str(folder))
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as err:
        raise SimulationError(f"{path} ran past {timeout} s") from err
    log.write_text(proc.stdout)
    text = proc.stdout.lower()
    bad = [line for line in proc.stdout.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if proc.returncode != 0 or bad or "no such" in text and "error" in text:
        tail = "\n".join((bad or proc.stdout.splitlines())[-15:])
        raise SimulationError(f"{path} failed (exit {proc.returncode}):\n{tail}")
    return log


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
