#!/usr/bin/env python3
"""Channel loss plot"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from support import channel  # noqa: E402

UI = 500e-12
RISE = 80e-12


def main():
    target = ROOT / "doc" / "channel_loss.png"
    target.parent.mkdir(exist_ok=True)

    # Compute the loss of the line and of its SPICE ladder
    print("computing insertion loss, 10 MHz to 5 GHz")
    freqs = np.linspace(10e6, 5e9, 500)
    line = channel.loss_db(freqs)
    ladder = -20 * np.log10(np.abs(channel.ladder_network(freqs).s[:, 1, 0]))
    at_1ghz = channel.loss_db(1e9)

    # Compute the pulse response from the FFT of S21
    print("computing pulse response")
    times, volts = channel.pulse_fft(UI, RISE, amplitude=1.0)
    found = channel.cursors(times, volts, UI)
    window = (times > found["time"] - 3e-9) & (times < found["time"] + 6e-9)
    shifted = (times[window] - found["time"]) / UI

    # Draw both panels
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90,
                                         gridspec_kw={"width_ratios": [3, 2]})
    left.plot(freqs / 1e9, -line, color="tab:blue", label="distributed line (skrf)")
    left.plot(freqs / 1e9, -ladder, color="tab:orange", linestyle="--", label="SPICE ladder")
    left.plot([1.0], [-at_1ghz], "o", color="black")
    left.annotate(f"{at_1ghz:.2f} dB loss at 1 GHz", (1.0, -at_1ghz), xytext=(1.3, -at_1ghz + 4))
    left.set_xlim(0, 5)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("Sdd21 (dB)")
    left.set_title("Insertion loss, pads included", fontsize=10)
    left.grid(alpha=0.3)
    left.legend(fontsize=8, loc="lower left")

    right.plot(shifted, volts[window], color="tab:blue")
    marks = [(-1, found["pre1"]), (0, found["main"]), (1, found["post1"])]
    right.plot([m[0] for m in marks], [m[1] for m in marks], "o", color="black")
    for index, value in marks:
        right.annotate(f"{value:.3f}", (index, value), xytext=(index + 0.3, value + 0.02), fontsize=8)
    right.set_ylim(-0.02, 0.45)
    right.set_xlabel("time from peak (UI)")
    right.set_ylabel("share of launch")
    right.set_title("Pulse response, 500 ps, 80 ps edges", fontsize=10)
    right.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)
    print(f"wrote {target} ({target.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
