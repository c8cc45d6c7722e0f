"""PRBS source"""
import numpy as np

PERIOD7 = 127


def prbs7(count, seed=0x7F):
    """PRBS7 bits from the x^7 + x^6 + 1 generator (period 127).

    The register holds the last seven bits with the newest in bit 0. Each
    step emits bit6 xor bit5 and shifts it in, so b[n] = b[n-6] ^ b[n-7]
    and the seed's bits act as b[-1] (bit 0) back to b[-7] (bit 6).
    """
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, not {seed!r}")
    if not 0 < seed < 1 << 7:
        raise ValueError(f"seed {seed} is not a nonzero 7-bit value")
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"count must be an integer, not {count!r}")
    if count < 1:
        raise ValueError(f"count {count} must be at least 1")

    # Run one period, then repeat it
    state = int(seed)
    period = np.empty(PERIOD7, dtype=np.uint8)
    for n in range(PERIOD7):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period[n] = bit
    reps = -(-int(count) // PERIOD7)
    return np.tile(period, reps)[:count].copy()


def _bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must hold only 0 and 1")
    return array.astype(np.uint8)


def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


def pwl_points(bits, ui, rise, high, low, delay=0.0):
    """Times and levels of a piecewise-linear NRZ waveform.

    Bit k holds its level over [delay + k*ui, delay + (k+1)*ui) and the first
    bit's level is held from t = 0. Each change of level is a linear edge of
    length rise (0 to 100%) centred on the bit boundary. The last point is
    the end of the last bit.
    """
    levels = _bits(bits)
    ui = _finite("ui", ui)
    rise = _finite("rise", rise)
    high = _finite("high", high)
    low = _finite("low", low)
    delay = _finite("delay", delay)
    if ui <= 0:
        raise ValueError(f"ui {ui} must be positive")
    if not 0 < rise <= ui:
        raise ValueError(f"rise {rise} must lie in (0, ui]")
    if delay < 0:
        raise ValueError(f"delay {delay} must not be negative")
    if high == low:
        raise ValueError("high and low are equal")

    value = np.where(levels == 1, high, low)
    times = [0.0]
    values = [value[0]]

    # Add an edge at each change of level
    for k in np.flatnonzero(levels[1:] != levels[:-1]) + 1:
        boundary = delay + k * ui
        start = boundary - rise / 2
        if start <= times[-1] + 1e-9 * ui:
            # Edges of 100% rise meet; share the point
            if start < times[-1] - 1e-9 * ui or values[-1] != value[k - 1]:
                raise ValueError("edges overlap")
        else:
            times.append(start)
            values.append(value[k - 1])
        times.append(boundary + rise / 2)
        values.append(value[k])

    # Hold the last bit to its end
    end = delay + len(levels) * ui
    if end > times[-1]:
        times.append(end)
        values.append(value[-1])

    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise ValueError("times are not strictly increasing")
    return times, np.array(values)


def pwl_text(times, values, width=100):
    """SPICE PWL argument for the points, times rounded to 1 fs."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise ValueError("times and values must be equal, non-empty 1-D arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("times and values must be finite")
    if width < 40:
        raise ValueError("width must be at least 40 characters")

    # Round to whole femtoseconds and check the order survives
    femto = np.rint(times * 1e15).astype(np.int64)
    if femto[0] < 0:
        raise ValueError("times must not be negative")
    if np.any(np.diff(femto) <= 0):
        raise ValueError("times are not strictly increasing at 1 fs resolution")

    # Fill lines up to the width
    lines = [""]
    for f, v in zip(femto, values):
        pair = f"{f * 1e-15:.15g} {v:.9g}"
        if lines[-1] and len(lines[-1]) + len(pair) + 1 > width - 4:
            lines.append("")
        lines[-1] += (" " if lines[-1] else "") + pair
    return "pwl(" + "\n+ ".join(lines) + ")"
