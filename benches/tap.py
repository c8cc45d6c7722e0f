#!/usr/bin/env python3
"""FFE tap bench"""
import sys
import os
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from support import ffe, kit, measure, ring, spice  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/tap/{kit.corner()}").resolve()
    print(f"tap bench at {kit.corner()} in {folder}", flush=True)
    try:
        taps = ffe.tap_figures(folder / "tap")
        spread = ffe.band_spread(folder / "bands")
        stage = ring.stage_gain(folder / "stage", taps["band"], taps["fine"])
        edges = ring.band_edges(folder / "ring_edges")
        spacing = {"low": measure.spacing_in_ui(spread["main_to_post_low_ps"] * 1e-12, edges["f_low"]),
                   "mid": measure.spacing_in_ui(taps["main_to_post_ps"] * 1e-12, taps["freq"]),
                   "high": measure.spacing_in_ui(spread["main_to_post_high_ps"] * 1e-12, edges["f_high"])}
    except (spice.SimulationError, FileNotFoundError, KeyError, ValueError, RuntimeError) as err:
        print(f"tap bench failed: {err}", file=sys.stderr)
        return 1

    # Report figures
    print(f"main_to_post_ps = {taps['main_to_post_ps']:.2f}")
    print(f"peaking_db = {taps['peaking_db']:.3f}")
    print(f"post_reach = {taps['post_reach']:.4f}")
    print(f"six_cell_gain = {taps['six_cell_gain']:.4f}")
    print(f"main_gain = {taps['main_gain']:.4f}")
    print(f"peaking_code = {taps['peaking_code']}")
    print(f"main_to_post_low_ps = {spread['main_to_post_low_ps']:.2f}")
    print(f"main_to_post_high_ps = {spread['main_to_post_high_ps']:.2f}")
    print(f"six_cell_gain_low = {spread['six_cell_gain_low']:.4f}")
    print(f"six_cell_gain_high = {spread['six_cell_gain_high']:.4f}")
    print(f"ring_stage_gain = {stage:.4f}")
    for end, value in spacing.items():
        print(f"spacing_ui_{end} = {value:.5f}")
    for line in spice.costliest(root=folder):
        print(f"tap: costliest run: {line}")
    spice.write_runs(folder / "runs.json", root=folder)
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
