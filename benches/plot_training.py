#!/usr/bin/env python3
"""Training trace plot"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STATES = {0: "reset", 1: "acquire", 2: "lock", 3: "adapt", 4: "mission", 5: "fail", 6: "hold"}


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tautap/spec/blocks/tt")
    output = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "training_trace.png")
    path = run / "training" / "trained.json"
    print(f"plot_training: reading {path}")
    trained = json.loads(path.read_text())
    trace = trained["trace"]
    if len(trace) < 2:
        raise SystemExit(f"{path} holds no training trace")
    time = [row["time_us"] for row in trace]

    # Draw state and codes against time
    figure, axes = plt.subplots(4, 1, figsize=(5.0, 5.0), dpi=90, sharex=True)
    rows = (("state", "state"), ("band", "band"), ("fine", "fine code"), ("post", "post code"))
    for axis, (key, label) in zip(axes, rows):
        axis.step(time, [row[key] for row in trace], where="post", lw=0.9)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_yticks(sorted(STATES))
    axes[0].set_yticklabels([STATES[k] for k in sorted(STATES)], fontsize=6)
    axes[-1].set_xlabel("time from reset release (us)", fontsize=8)
    axes[0].set_title(f"Logic trained on the model at {trained.get('corner', run.name)}, data "
                      f"{trained['data_ppm']:+.0f} ppm (RTL in Icarus, model)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_training: wrote {output}")


if __name__ == "__main__":
    main()
