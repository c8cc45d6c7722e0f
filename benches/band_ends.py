#!/usr/bin/env python3
"""Band-end bench: the overlap of the two lowest and the two highest bands, from four ring runs

The blocks bench judges the overlap of every pair of bands from the model's
ring table; this bench measures the end pairs directly, the lower band at
fine 255 against the upper band at fine 0, in a few minutes a corner, so that
a fault in the fine DAC is caught without the whole blocks bench.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from support import kit, measure, ring, spice  # noqa: E402

# Lower band of each pair: bands 0 and 1, and bands 14 and 15
PAIRS = (0, ring.BANDS - 2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/band_ends/{kit.corner()}").resolve()
    print(f"band-end bench at {kit.corner()} in {folder}", flush=True)
    try:
        # One run at a time: signoff grants a command bench one core
        pairs = {}
        for band in PAIRS:
            top = ring.measure_frequency(folder / f"band{band}_top", band, ring.FINES - 1)
            bottom = ring.measure_frequency(folder / f"band{band + 1}_bottom", band + 1, 0)
            pairs[band] = (top, bottom)
        smallest, band = measure.smallest_end_overlap(pairs)
    except (spice.SimulationError, FileNotFoundError, ValueError, RuntimeError) as err:
        print(f"band-end bench failed: {err}", file=sys.stderr)
        return 1

    for lower, (top, bottom) in pairs.items():
        print(f"band{lower}_top_mhz = {top / 1e6:.4f}")
        print(f"band{lower + 1}_bottom_mhz = {bottom / 1e6:.4f}")
        print(f"overlap_band{lower}_pct = {measure.end_overlap_pct(top, bottom):.4f}")
    print(f"overlap_min_pct = {smallest:.4f}")
    print(f"overlap_min_band = {band}")
    spice.close_bench(folder, "band_ends")
    return 0


if __name__ == "__main__":
    sys.exit(main())
