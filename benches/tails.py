#!/usr/bin/env python3
"""Tail bench: the saturation margin of the ring's tails over a period at band 15 fine 255"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from support import kit, ring, spice  # noqa: E402

BAND = ring.BANDS - 1
FINE = ring.FINES - 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/tails/{kit.corner()}").resolve()
    print(f"tail bench at {kit.corner()} in {folder}", flush=True)
    try:
        margins, cpu = ring.tail_margins(folder / "run", BAND, FINE)
        worst, smallest = ring.worst_margin({name: margins[name] for name in ring.RING_TAILS})
    except (spice.SimulationError, FileNotFoundError, KeyError, ValueError, RuntimeError) as err:
        print(f"tail bench failed: {err}", file=sys.stderr)
        return 1

    for name, value in margins.items():
        print(f"{name}_margin_mv = {value * 1e3:.2f}")
    print(f"tail_margin_mv = {smallest * 1e3:.2f}")
    print(f"tails: smallest at the {worst} tail, the run took {cpu:.1f} CPU seconds", flush=True)
    spice.close_bench(folder, "tails")
    return 0


if __name__ == "__main__":
    sys.exit(main())
