#!/usr/bin/env python3
"""Bathtub plot from the model"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import eye, ffe, link  # noqa: E402

# Assumed noise and jitter of the estimate
NOISE_V_RMS = 2e-3
JITTER_UI_RMS = 0.02


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tautap/spec/blocks/ss")
    output = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "bathtub.png")
    params = json.loads((run / "params.json").read_text())
    codes = json.loads((run / "training" / "trained.json").read_text())["codes"]
    print(f"plot_margin: model of {run} at main {codes['main']}, post {codes['post']}")

    # Scan the sampling delay across the PRBS7 eye
    wave = ffe.y0_wave(params, link.prbs7(), codes["main"], codes["post"])
    centre = eye.pattern_eye(wave, 0, 127)["centre_ui"]
    delays = centre + np.linspace(-0.5, 0.5, 101)
    scan = eye.bathtub(wave, delays, NOISE_V_RMS, JITTER_UI_RMS, 0, 127)
    floor = 1e-18
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    axis.semilogy(delays - centre, np.maximum(scan["ber"], floor), lw=1.0)
    axis.set_ylim(floor, 1)
    axis.set_xlabel("sampling instant from the eye centre (UI)", fontsize=8)
    axis.set_ylabel("bit error rate, estimate", fontsize=8)
    axis.set_title(f"Model at {params['corner']}: {NOISE_V_RMS * 1e3:g} mV rms noise, "
                   f"{JITTER_UI_RMS:g} UI rms random jitter (estimate)", fontsize=8)
    axis.grid(True, which="major", lw=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_margin: wrote {output}")


if __name__ == "__main__":
    main()
