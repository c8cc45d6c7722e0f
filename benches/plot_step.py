#!/usr/bin/env python3
"""Fine-step response plot"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ff")
STEPS = (("up", "one LSB up"), ("down", "one LSB down"), ("mid", "127 to 128"))


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tautap/spec/blocks")
    output = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "fine_step.png")
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(6.4, 2.8), dpi=90, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        path = runs / corner / "ring_step" / "steps.json"
        print(f"plot_step: reading {path}")
        steps = json.loads(path.read_text())
        for name, label in STEPS:
            if name not in steps:
                raise SystemExit(f"{path} holds no {name} step")
            time = [1e9 * t for t in steps[name]["time_s"]]
            axis.plot(time, steps[name]["fraction"], lw=0.9, label=label)

        # Mark the rows' times and levels
        axis.axhline(1.0, color="0.6", lw=0.6)
        axis.axhline(0.8, color="0.6", lw=0.6, ls=":")
        axis.axvline(16, color="0.6", lw=0.6, ls=":")
        axis.set_title(f"{corner}, schematic", fontsize=8)
        axis.set_xlabel("time after the code changes (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("fraction of the final change", fontsize=8)
    axes[0].legend(fontsize=6)
    figure.suptitle("Ring frequency after a fine step, against the model's table (blocks bench)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_step: wrote {output}")


if __name__ == "__main__":
    main()
