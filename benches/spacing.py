#!/usr/bin/env python3
"""Spacing bench: the FFE's main-to-post spacing in the ring's own UI at the two ends of the ring's range

The delay cells are scaled copies of the ring's stages, so the spacing should
stay one ring UI at every band. At band 0 fine 0 and at band 15 fine 255 this
bench runs the FFE's tap steps and line gain and the ring alone, and prints
the spacing times four times the ring's frequency (measure.spacing_in_ui).
The tap bench keeps the spacing at the 500 MHz codes.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from support import ffe, kit, measure, ring, spice  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/spacing/{kit.corner()}").resolve()
    print(f"spacing bench at {kit.corner()} in {folder}", flush=True)
    try:
        spread = ffe.band_spread(folder / "bands")
        edges = ring.band_edges(folder / "ring_edges")
        spacing = {"low": measure.spacing_in_ui(spread["main_to_post_low_ps"] * 1e-12, edges["f_low"]),
                   "high": measure.spacing_in_ui(spread["main_to_post_high_ps"] * 1e-12, edges["f_high"])}
    except (spice.SimulationError, FileNotFoundError, KeyError, ValueError, RuntimeError) as err:
        print(f"spacing bench failed: {err}", file=sys.stderr)
        return 1

    print(f"main_to_post_low_ps = {spread['main_to_post_low_ps']:.2f}")
    print(f"main_to_post_high_ps = {spread['main_to_post_high_ps']:.2f}")
    print(f"six_cell_gain_low = {spread['six_cell_gain_low']:.4f}")
    print(f"six_cell_gain_high = {spread['six_cell_gain_high']:.4f}")
    print(f"ring_low_mhz = {edges['f_low'] / 1e6:.4f}")
    print(f"ring_high_mhz = {edges['f_high'] / 1e6:.4f}")
    for end, value in spacing.items():
        print(f"spacing_ui_{end} = {value:.5f}")
    spice.close_bench(folder, "spacing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
