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
        stage = ring.stage_gain(folder / "stage", taps["band"], taps["fine"])
        # The spacing at the ring's range ends is the spacing bench's
        spacing_mid = measure.spacing_in_ui(taps["main_to_post_ps"] * 1e-12, taps["freq"])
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
    print(f"ring_stage_gain = {stage:.4f}")
    print(f"spacing_ui_mid = {spacing_mid:.5f}")
    spice.close_bench(folder, "tap")
    return 0


if __name__ == "__main__":
    sys.exit(main())
