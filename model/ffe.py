"""FFE response at the summing node"""
import math
from dataclasses import dataclass

import numpy as np

from model import parameters

SAMPLES_PER_UI = 32


class StaticTransfer:
    """DC transfer less its output at zero input, over its small-signal slope there

    Inputs beyond the table continue along the slope of its end segments.
    """

    def __init__(self, table):
        x = table.in_v
        y = table.out_v
        step = min(float(np.median(np.diff(x))), -x[0], x[-1])
        slope = (np.interp(step, x, y) - np.interp(-step, x, y)) / (2 * step)
        if slope == 0:
            raise ValueError("a DC transfer is flat at zero input")
        self.slope = float(slope)
        self._x = x
        self._y = (y - np.interp(0.0, x, y)) / slope
        self._low = (self._y[1] - self._y[0]) / (x[1] - x[0])
        self._high = (self._y[-1] - self._y[-2]) / (x[-1] - x[-2])

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        out = np.interp(v, self._x, self._y)
        out = np.where(v < self._x[0], self._y[0] + self._low * (v - self._x[0]), out)
        return np.where(v > self._x[-1], self._y[-1] + self._high * (v - self._x[-1]), out)


def impulse_taps(step, dt):
    """Impulse response on a grid of dt from a step response, normalised to unit DC gain

    Tap j is the normalised step's rise from (j - 1/2) dt to (j + 1/2) dt, so
    the taps sum to one and a step's timing is kept to the sample.
    """
    unit = (step.volts - step.volts[0]) / (step.volts[-1] - step.volts[0])
    count = int(math.ceil(step.duration_s / dt)) + 1
    edges = (np.arange(count + 1) - 0.5) * dt
    return np.diff(np.interp(edges, step.times, unit, left=0.0, right=1.0))


def pulse_samples(pulse, dt):
    """x0 pulse on a grid of dt from the start of the bit, zero past its record"""
    count = int(math.ceil(pulse.duration_s / dt)) + 1
    return np.interp(np.arange(count) * dt, pulse.times, pulse.volts, right=0.0)


def _bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must hold only 0 and 1")
    return array.astype(np.uint8)


def _filter(values, taps, periodic):
    if not periodic:
        size = values.size + taps.size - 1
        return np.fft.irfft(np.fft.rfft(values, size) * np.fft.rfft(taps, size), size)[:values.size]
    folded = np.zeros(values.size)
    np.add.at(folded, np.arange(taps.size) % values.size, taps)
    return np.fft.irfft(np.fft.rfft(values) * np.fft.rfft(folded), values.size)


@dataclass(frozen=True)
class Wave:
    """y0 sampled samples_per_ui times a UI from the start of bit 0 at the driver

    A periodic wave repeats every len(bits) UI. Otherwise the line is held at
    the first bit before it and at the last bit after it, and the wave runs on
    memory_ui past the last bit.
    """
    values: np.ndarray
    samples_per_ui: int
    bits: np.ndarray
    periodic: bool
    memory_ui: int

    @property
    def span_ui(self):
        return self.values.size / self.samples_per_ui

    def at(self, u):
        """y0 at positions u in UI, linearly interpolated"""
        position = np.asarray(u, dtype=float) * self.samples_per_ui
        if not np.all(np.isfinite(position)):
            raise ValueError("positions must be finite")
        size = self.values.size
        if self.periodic:
            position = np.mod(position, size)
        elif position.size and (np.min(position) < 0 or np.max(position) > size - 1):
            raise ValueError(f"positions {np.min(u):.4g} to {np.max(u):.4g} UI fall outside the "
                             f"wave's 0 to {(size - 1) / self.samples_per_ui:.4g} UI")
        index = np.floor(position).astype(int)
        fraction = position - index
        return (self.values[index % size] * (1 - fraction)
                + self.values[(index + 1) % size] * fraction)


class Response:
    """Main and post branches of y0 over one bit pattern, combined at tap codes"""

    def __init__(self, params, bits, samples_per_ui=SAMPLES_PER_UI, periodic=True):
        self.params = params = parameters.load(params)
        self.bits = _bits(bits)
        self.samples_per_ui = spu = int(samples_per_ui)
        self.periodic = bool(periodic)
        if spu < 2:
            raise ValueError(f"samples_per_ui {samples_per_ui} must be at least 2")
        dt = params.ui_s / spu

        # Grid the pulse and both impulse responses
        pulse = pulse_samples(params.x0_pulse, dt)
        main_taps = impulse_taps(params.main_step, dt)
        post_taps = impulse_taps(params.post_step, dt)
        self.memory_ui = int(math.ceil((pulse.size + max(main_taps.size, post_taps.size)) / spu)) + 1

        # Hold a single pass at its first bit before and its last bit after
        if self.periodic:
            lead = 0
            pattern = self.bits
        else:
            lead = self.memory_ui
            pattern = np.concatenate([np.full(lead, self.bits[0]), self.bits,
                                      np.full(self.memory_ui, self.bits[-1])])

        # Superpose one pulse a bit: x0 = sum (b_k - 1/2) p(t - kT)
        impulses = np.zeros(pattern.size * spu)
        impulses[::spu] = pattern - 0.5
        x0 = _filter(impulses, pulse, self.periodic)

        # Main branch: main tap's static transfer, then the main path
        main = _filter(StaticTransfer(params.main_tap)(x0), main_taps, self.periodic)

        # Post branch: the post path's own transfer from x0, which holds the line's cells
        post = _filter(StaticTransfer(params.post_tap)(x0), post_taps, self.periodic)

        start = lead * spu
        self.x0 = x0[start:]
        self.main_branch = main[start:]
        self.post_branch = post[start:]
        self._waves = {}

    def wave(self, main, post):
        """y0 at the tap codes, cached"""
        key = (parameters.checked_code("main", main, parameters.MAIN_CODES),
               parameters.checked_code("post", post, parameters.POST_CODES))
        if key not in self._waves:
            values = (self.params.main_weight[key[0]] * self.main_branch
                      + self.params.post_weight[key[1]] * self.post_branch)
            values.setflags(write=False)
            self._waves[key] = Wave(values, self.samples_per_ui, self.bits, self.periodic,
                                    self.memory_ui)
        return self._waves[key]


def y0_wave(params, bits, main, post, samples_per_ui=SAMPLES_PER_UI, periodic=True):
    """y0 for a bit pattern at tap codes (main, post)"""
    return Response(params, bits, samples_per_ui, periodic).wave(main, post)


def pulse(params, main, post, samples_per_ui=SAMPLES_PER_UI):
    """y0 for a lone 1-bit among 0-bits less the all-0 level, from the bit's start"""
    params = parameters.load(params)
    probe = np.zeros(2 + int(math.ceil(params.x0_pulse.duration_s / params.ui_s)), dtype=np.uint8)
    probe[1] = 1
    lone = y0_wave(params, probe, main, post, samples_per_ui, periodic=False)
    zeros = y0_wave(params, np.zeros_like(probe), main, post, samples_per_ui, periodic=False)
    return (lone.values - zeros.values)[samples_per_ui:]
