#!/usr/bin/env python3
"""Lane eye plot"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from support import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tautap/spec/lane/tt/lane_run/lane")
    output = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "lane_eye.png")
    timing = json.loads((run / "timing.json").read_text())
    print(f"plot_lane: reading {run / 'lane.raw'}")
    plot = spice.read_raw(run / "lane.raw")
    t = spice.wave(plot, "time")
    y = spice.wave(plot, "v(xlane.y0p)") - spice.wave(plot, "v(xlane.y0n)")
    ui = timing["ui"]

    # Fold two UI windows around each checked bit
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    grid = np.linspace(-0.5, 1.5, 200)
    for k in range(timing["checked"] - 1):
        start = timing["t_first"] + k * ui
        axis.plot(grid, 1e3 * np.interp(start + grid * ui, t, y), color="tab:blue", lw=0.4, alpha=0.35)
    axis.axhline(0, color="grey", lw=0.6)
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("y0 differential (mV)")
    codes = timing["codes"]
    axis.set_title(f"Schematic transistor lane at {timing['corner']}, {timing['checked']} PRBS7 bits, "
                   f"main {codes['main']}, post {codes['post']}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_lane: wrote {output}")


if __name__ == "__main__":
    main()
