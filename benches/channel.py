#!/usr/bin/env python3
"""Channel bench"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from support import channel, kit, spice  # noqa: E402

UI = 500e-12
RISE = 80e-12
START = 1e-9
STOP = 20e-9
STEP = 5e-12


def deck():
    """Driver, ladder, pads and 50 ohm terminations."""
    lines = ["* Channel bench: stripline ladder and pads", ""]
    lines.append(channel.stripline_subckt())
    lines.append(channel.pads_subckt())

    # Drive a lone one between zeros, holding the zero level from t = 0
    lines.append(channel.driver_lines([0, 1, 0], UI, START, RISE, name="drv", idle=False,
                                       ac=True))
    lines += ["xline ch_p ch_n pad_p pad_n stripline",
              "xpads pad_p pad_n pads",
              "rterm_p pad_p 0 50",
              "rterm_n pad_n 0 50",
              ""]

    # Run S21dd at 1 GHz on the same circuit (Vs = 1 V differential), then the pulse
    lines += [".options klu noinit",
              ".control",
              "save v(pad_p) v(pad_n)",
              "ac lin 1 1e9 1e9",
              "write ac.raw v(pad_p) v(pad_n)",
              f"tran 1p {STOP:g} 0 {STEP:g}",
              "write tran.raw v(pad_p) v(pad_n)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main():
    print(f"channel bench at corner {kit.corner()} (no kit device in the deck)")
    params = channel.parameters()
    print(f"ladder of {params['cells']} cells in {params['cells'] // params['cells_per_section']}"
          f" loss sections per side over {params['length']:.3f} m")

    # Run ac and the pulse transient in one deck
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    else:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "build/channel").resolve() / "channel"
    wall = time.time()
    try:
        log = spice.run(deck(), folder, "channel")
    except spice.SimulationError as err:
        print(f"ngspice run failed: {err}", file=sys.stderr)
        return 1
    print(f"ngspice took {spice.run_cpu(folder / 'channel'):.1f} s CPU,"
          f" {time.time() - wall:.1f} s wall, log {log}")

    # Take S21dd at 1 GHz from the ac run
    ac = spice.read_raw(folder / "ac.raw")
    freq = np.real(spice.wave(ac, "frequency"))
    if freq.size != 1 or abs(freq[0] - 1e9) > 1:
        print(f"ac run gave frequencies {freq}, not 1 GHz alone", file=sys.stderr)
        return 1
    s21 = 2 * (spice.wave(ac, "v(pad_p)") - spice.wave(ac, "v(pad_n)"))
    loss = -20 * np.log10(np.abs(s21[0]))
    ladder = -20 * np.log10(np.abs(channel.ladder_network(1e9).s[0, 1, 0]))
    print(f"at 1 GHz the distributed line gives {channel.loss_db(1e9):.3f} dB,"
          f" the ladder's own ABCD {ladder:.3f} dB, ngspice {loss:.3f} dB")

    # Compare the pulse with the inverse FFT of S21, both timed from the same edge
    tran = spice.read_raw(folder / "tran.raw")
    times = spice.wave(tran, "time")
    if times[-1] < STOP * (1 - 1e-6):
        print(f"transient stopped at {times[-1]:.4g} s", file=sys.stderr)
        return 1
    volts = spice.wave(tran, "v(pad_p)") - spice.wave(tran, "v(pad_n)")
    ref_times, ref_volts = channel.pulse_fft(UI, RISE, amplitude=1.0, delay=START + UI)
    inside = ref_times <= STOP
    error = channel.pulse_error_pct(times, volts, ref_times[inside], ref_volts[inside])
    sim = channel.cursors(times, volts, UI)
    ref = channel.cursors(ref_times, ref_volts, UI)
    print(f"ladder pulse: main {sim['main']:.4f} post {sim['post1']:.4f} pre {sim['pre1']:.4f}"
          f" of launch, peak at {sim['time'] * 1e9:.3f} ns")
    print(f"fft pulse:    main {ref['main']:.4f} post {ref['post1']:.4f} pre {ref['pre1']:.4f}"
          f" of launch, peak at {ref['time'] * 1e9:.3f} ns")

    print(f"loss_1ghz_db = {loss:.3f}")
    print(f"pulse_error_pct = {error:.3f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
