#!/usr/bin/env python3
"""Slice benches: blocks and lane"""
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from support import kit, lane  # noqa: E402


def log(text):
    print(text.replace("=", ":"), flush=True)


def figure(name, value):
    """Print a number as a figure; anything else is progress text."""
    if isinstance(value, (bool, int, float)) or hasattr(value, "dtype"):
        print(f"{name} = {float(value):.6g}", flush=True)
    else:
        log(f"{name}: {value}")


def cpu_seconds():
    """CPU time of this script and the simulations it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Block runs after the ring search that may share the corner's cores
WORKERS = 3


def blocks(folder):
    """Every block measured at this corner.

    The ring search comes first, as the other runs take its codes. Those
    runs are independent of each other, so up to WORKERS of them run at
    once, each ngspice on one thread; their figures are gathered in a fixed
    order.
    """
    from concurrent.futures import ThreadPoolExecutor

    from support import clocking, ffe, ring, sampler

    results = {}
    started = cpu_seconds()

    # Ring codes for 500 MHz
    log(f"blocks: ring search at {kit.corner()}")
    codes = ring.find_codes(folder / "ring_search")
    results.update(ring_band=codes["band"], ring_fine=codes["fine"], ring_freq_mhz=codes["freq"] / 1e6,
                   ring_alpha=codes["alpha"])
    band, fine = codes["band"], codes["fine"]

    parts = [
        ("ring_", lambda: ring.band_edges(folder / "ring_edges")),
        ("", lambda: {"ring_stage_gain": ring.stage_gain(folder / "stage_gain", band, fine)}),
        ("cell_", lambda: ring.cell_figures(folder / "cell", band, fine)),
        ("", lambda: ffe.term_figures(folder / "term")),
        ("supply_", lambda: clocking.supply_impedance(folder / "supply")),
        ("clock_", lambda: clocking.clock_figures(folder / "clock")),
        ("sampler_", lambda: sampler.sampler_figures(folder / "sampler")),
    ]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(prefix, pool.submit(run)) for prefix, run in parts]
        for prefix, future in futures:
            results.update({f"{prefix}{k}": v for k, v in future.result().items()})
    log(f"blocks: {cpu_seconds() - started:.0f} CPU seconds with the simulations")
    return results, codes


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "lane"):
        sys.exit("usage: slice.py blocks|lane")
    mode = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/slice/{mode}/{kit.corner()}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results, ring_codes = blocks(folder)
    if mode == "lane":
        codes = dict(main=lane.MAIN_CODE, post=lane.POST_CODE, thr=lane.THRESHOLD_CODE,
                     band=ring_codes["band"], fine=ring_codes["fine"])
        log(f"lane: main {codes['main']}, post {codes['post']}, band {codes['band']}, "
            f"fine {codes['fine']}, threshold {codes['thr']}")
        # Sample at the data samplers' own decision instant, from the aperture run
        aperture = results["sampler_aperture_centre_ps"] * 1e-12
        started = cpu_seconds()
        results.update(lane.run_lane(folder, codes, aperture, log=log, alpha=ring_codes["alpha"]))
        log(f"lane: {cpu_seconds() - started:.0f} CPU seconds with the simulations")
    for name, value in results.items():
        figure(name, value)


if __name__ == "__main__":
    main()
