"""Waveform measurements"""
import numpy as np


def _array(name, values, length=None, complex_ok=False):
    array = np.asarray(values)
    if array.dtype.kind == "c" and not complex_ok:
        raise ValueError(f"{name} is complex")
    try:
        array = array.astype(complex if array.dtype.kind == "c" else float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not numeric") from err
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} points, expected {length}")
    return array


def _series(t, v, name="v"):
    t = _array("t", t)
    v = _array(name, v, len(t))
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("t is not sorted in increasing order")
    return t, v


def _scalar(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not a number: {value!r}") from err
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


def _count(name, value, minimum=1):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if value < minimum:
        raise ValueError(f"{name} {value} must be at least {minimum}")
    return int(value)


def _bits(name, bits, length=None):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence of bits")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} bits, expected {length}")
    return array.astype(np.uint8)


def _inside(t, times):
    """Times clipped into t's span, raising when one lies outside it.

    A time past either end by less than 1e-9 of the span counts as the end,
    so that rounding of a computed end time does not fail.
    """
    slack = 1e-9 * (t[-1] - t[0])
    if np.min(times) < t[0] - slack or np.max(times) > t[-1] + slack:
        return None
    return np.clip(times, t[0], t[-1])


def sample_levels(t, v, times):
    """Linear interpolation of v at times, which must lie within t."""
    t, v = _series(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("sample times must be finite and non-empty")
    clipped = _inside(t, times)
    if clipped is None:
        raise ValueError(f"sample times {np.min(times):.6g} to {np.max(times):.6g} "
                         f"fall outside the waveform {t[0]:.6g} to {t[-1]:.6g}")
    return np.interp(clipped, t, v)


def crossing_times(t, v, level, direction=0, minimum=0):
    """Linearly interpolated times where v crosses level.

    direction +1 keeps rising crossings, -1 falling and 0 both. A sample
    exactly at level counts as above it. Raise when fewer than minimum
    crossings are found (the default accepts an empty answer).
    """
    t, v = _series(t, v)
    level = _scalar("level", level)
    if direction not in (-1, 0, 1) or isinstance(direction, bool):
        raise ValueError(f"direction must be +1, -1 or 0, not {direction!r}")
    minimum = _count("minimum", minimum, 0)

    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction == 1:
        index = index[above[index + 1]]
    elif direction == -1:
        index = index[~above[index + 1]]
    v0 = v[index]
    v1 = v[index + 1]
    found = t[index] + (t[index + 1] - t[index]) * (level - v0) / (v1 - v0)
    if found.size < minimum:
        raise ValueError(f"found {found.size} crossings of {level:.6g}, expected at least {minimum}")
    return found


def crossing_50(t, v):
    """First crossing of the midpoint between the first and last samples.

    The crossing is taken in the direction of the step (rising or falling).
    """
    t, v = _series(t, v)
    initial = v[0]
    final = v[-1]
    if final == initial:
        raise ValueError("waveform has no step: first and last samples are equal")
    direction = 1 if final > initial else -1
    found = crossing_times(t, v, (initial + final) / 2, direction)
    if found.size == 0:
        raise ValueError("waveform never crosses its 50% level")
    return float(found[0])


def delay_50(t, a, b):
    """Delay of b's 50% crossing after a's, each on its own step."""
    return crossing_50(t, b) - crossing_50(t, a)


def peaking(dc_gains, hf_gains, reference_dc, floor=0.1):
    """Largest high-frequency over DC gain ratio in dB, and its index.

    Only entries whose |dc| is at least floor * |reference_dc| take part.
    Gains may be signed or complex; their magnitudes are used.
    """
    dc = np.abs(_array("dc_gains", dc_gains, complex_ok=True))
    hf = np.abs(_array("hf_gains", hf_gains, len(dc), complex_ok=True))
    reference = np.abs(_array("reference_dc", [reference_dc], complex_ok=True))[0]
    floor = _scalar("floor", floor)
    if reference == 0:
        raise ValueError("reference_dc is zero")
    if floor <= 0:
        raise ValueError(f"floor {floor} must be positive")

    allowed = np.flatnonzero(dc >= floor * reference)
    if allowed.size == 0:
        raise ValueError("no entry has a DC gain above the floor")
    if np.any(hf[allowed] == 0):
        raise ValueError("a qualifying entry has zero high-frequency gain")
    ratio_db = 20 * np.log10(hf[allowed] / dc[allowed])
    best = int(np.argmax(ratio_db))
    return float(ratio_db[best]), int(allowed[best])


def _inner(samples, ones):
    """Per-phase inner height and zero-level margin of a bits x phases array.

    A set with no 1-bits (or no 0-bits) gives an infinite height and puts no
    limit on the margin.
    """
    low_of_ones = samples[ones].min(axis=0) if ones.any() else np.full(samples.shape[1], np.inf)
    high_of_zeros = samples[~ones].max(axis=0) if (~ones).any() else np.full(samples.shape[1], -np.inf)
    return low_of_ones - high_of_zeros, np.minimum(low_of_ones, -high_of_zeros)


def _centre(heights):
    """Index of the best height, the middle of a flat top."""
    best = int(np.argmax(heights))
    tolerance = 1e-9 * max(np.ptp(heights), abs(heights[best]), 1e-30)
    flat = heights >= heights[best] - tolerance
    start = best
    while start > 0 and flat[start - 1]:
        start -= 1
    stop = best
    while stop < len(heights) - 1 and flat[stop + 1]:
        stop += 1
    return (start + stop) // 2


def _longest_open(margin, spu):
    """Longest run (in UI) where margin > 0, edges interpolated linearly."""
    best = 0.0
    open_ = margin > 0
    j = 0
    n = len(margin)
    while j < n:
        if not open_[j]:
            j += 1
            continue
        start = j
        while j < n and open_[j]:
            j += 1
        stop = j - 1
        length = float(stop - start)
        if start > 0:
            length += margin[start] / (margin[start] - margin[start - 1])
        if stop < n - 1:
            length += margin[stop] / (margin[stop] - margin[stop + 1])
        best = max(best, length / spu)
    return min(best, 1.0)


def eye(t, v, bits, t_first, ui, count, samples_per_ui=64):
    """Inner eye of a differential waveform carrying known bits.

    Bit k occupies [t_first + k*ui, t_first + (k+1)*ui). At each phase of the
    UI the inner height is the lowest 1-bit sample minus the highest 0-bit
    sample. height is the best over phase, centre_ui its phase (fraction of
    a UI from the bit's start, the middle of a flat top) and heights the
    whole curve, so choose t_first with the eye inside the bit slot.

    width_ui is the longest stretch of phase where every 1-bit is above
    zero and every 0-bit below. The stretch may run over the end of the
    slot into the next one (or back into the previous one) with the same
    bit's label, so a slot boundary inside the eye does not cut its width.
    """
    t, v = _series(t, v)
    count = _count("count", count)
    spu = _count("samples_per_ui", samples_per_ui, 2)
    bits = _bits("bits", bits, count)
    t_first = _scalar("t_first", t_first)
    ui = _scalar("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui {ui} must be positive")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("bits must hold both 1s and 0s")

    # Sample every bit at every phase of its slot
    phase = np.arange(spu) / spu
    grid = t_first + (np.arange(count)[:, None] + phase[None, :]) * ui
    samples = sample_levels(t, v, grid.ravel()).reshape(count, spu)
    heights, margin = _inner(samples, ones)
    best = _centre(heights)

    # Extend the zero-level margin one slot either side of the bit
    parts = [margin]
    if count > 1:
        parts.insert(0, _inner(samples[:-1], ones[1:])[1])
        parts.append(_inner(samples[1:], ones[:-1])[1])
    width = _longest_open(np.concatenate(parts), spu)

    return dict(height=float(heights[best]), width_ui=float(width),
                centre_ui=float(phase[best]), heights=heights)


def energy_per_bit(t, supplies, t0, t1, nbits):
    """Energy per bit in joules drawn from the supplies between t0 and t1.

    supplies is a list of (voltage, current) arrays on the time base t, with
    the current flowing out of the source's positive terminal into the
    circuit. A voltage may also be a single number. ngspice reports i(vsource) into the positive terminal, so
    negate it. The power v*i is integrated by the trapezoid rule with its
    values interpolated at t0 and t1.
    """
    t = _array("t", t)
    if t.size < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("t is not sorted in increasing order")
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if isinstance(nbits, (bool, np.bool_)):
        raise ValueError("nbits must be a number")
    nbits = _scalar("nbits", nbits)
    if nbits <= 0:
        raise ValueError(f"nbits {nbits} must be positive")
    if t1 <= t0:
        raise ValueError(f"t1 {t1} must follow t0 {t0}")
    ends = _inside(t, np.array([t0, t1]))
    if ends is None:
        raise ValueError("the interval lies outside the waveform")
    t0, t1 = ends
    if len(supplies) == 0:
        raise ValueError("no supplies given")

    power = np.zeros_like(t)
    for n, pair in enumerate(supplies):
        if len(pair) != 2:
            raise ValueError(f"supply {n} is not a (voltage, current) pair")
        volts = pair[0]
        if np.ndim(volts) == 0:
            volts = np.full(len(t), _scalar(f"supply {n} voltage", volts))
        volts = _array(f"supply {n} voltage", volts, len(t))
        amps = _array(f"supply {n} current", pair[1], len(t))
        power += volts * amps

    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]])
    energy = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))
    if energy < 0:
        raise ValueError("the supplies delivered negative energy; check the current sign")
    return energy / nbits


def count_errors(received, expected):
    """Number of positions where two equal-length bit streams differ."""
    expected = _bits("expected", expected)
    received = _bits("received", received, expected.size)
    return int(np.count_nonzero(received != expected))


def align_bits(received, sent, max_lag=None):
    """Lag of sent that best matches received, and its error count.

    received[i] is compared with sent[i + lag] for lag from 0 to
    len(sent) - len(received) (or max_lag if smaller). The smallest lag
    wins a tie. An inverted stream is not flipped back.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    if received.size > sent.size:
        raise ValueError(f"received ({received.size}) is longer than sent ({sent.size})")
    last = sent.size - received.size
    if max_lag is not None:
        last = min(last, _count("max_lag", max_lag, 0))

    errors = [int(np.count_nonzero(received != sent[lag:lag + received.size]))
              for lag in range(last + 1)]
    lag = int(np.argmin(errors))
    return dict(lag=lag, errors=errors[lag], checked=int(received.size))


def peak_to_peak(t, v, t0, t1):
    """Peak-to-peak of v over [t0, t1], ends interpolated."""
    t, v = _series(t, v)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if t1 <= t0:
        raise ValueError(f"t1 {t1} must follow t0 {t0}")
    ends = sample_levels(t, v, [t0, t1])
    inside = v[(t > t0) & (t < t1)]
    values = np.concatenate([ends, inside])
    return float(values.max() - values.min())


def spacing_in_ui(spacing, ring_hz):
    """Tap spacing in the ring's own UI: four UI to a ring period at quarter rate"""
    spacing = _scalar("spacing", spacing)
    ring_hz = _scalar("ring frequency", ring_hz)
    if spacing <= 0 or ring_hz <= 0:
        raise ValueError(f"spacing {spacing} s and ring frequency {ring_hz} Hz must be positive")
    return 4 * spacing * ring_hz


def supply_ppm_per_mv(f_low, f_high, step_mv):
    """Magnitude of the frequency's slope against its supply, in ppm of f_low a mV"""
    f_low = _scalar("f_low", f_low)
    f_high = _scalar("f_high", f_high)
    step_mv = _scalar("step", step_mv)
    if f_low <= 0 or f_high <= 0 or step_mv <= 0:
        raise ValueError("frequencies and the supply step must be positive")
    return abs(f_high / f_low - 1) * 1e6 / step_mv


def end_overlap_pct(lower_top, upper_bottom):
    """Overlap of two adjacent bands in percent of its centre

    lower_top is the lower band's frequency at fine 255, upper_bottom the
    upper band's at fine 0; a gap between the bands gives a negative value.
    For bands whose ranges both rise with the band this is the model's
    band_overlaps_percent, from two runs in place of four.
    """
    lower_top = _scalar("lower band's top", lower_top)
    upper_bottom = _scalar("upper band's bottom", upper_bottom)
    if lower_top <= 0 or upper_bottom <= 0:
        raise ValueError(f"frequencies {lower_top} and {upper_bottom} Hz must be positive")
    return 100 * (lower_top - upper_bottom) / ((lower_top + upper_bottom) / 2)


def smallest_end_overlap(pairs):
    """Smallest overlap over {lower band: (lower_top, upper_bottom)}, and its lower band"""
    if not isinstance(pairs, dict) or not pairs:
        raise ValueError("the band pairs must be a non-empty mapping of lower band to two frequencies")
    overlaps = {}
    for band, frequencies in pairs.items():
        if len(frequencies) != 2:
            raise ValueError(f"band {band} needs the lower band's top and the upper band's bottom")
        overlaps[_count("lower band", band, minimum=0)] = end_overlap_pct(*frequencies)
    band = min(overlaps, key=overlaps.get)
    return overlaps[band], band
