"""Ring frequency against its codes"""
import numpy as np

from model import parameters

FINE_TOP = parameters.FINE_CODES - 1

# Passes of the fine code's inverse through the offset's line, and the relative change of current that ends them.
# Each pass cuts the error by the offset's slope against log current over the frequency's power of the current,
# about 0.06 with 1700 ppm over 10% of current and f ~ I ** 0.3
OFFSET_PASSES = 60
OFFSET_SETTLED = 1e-13


def _ring(source):
    return source if isinstance(source, parameters.Ring) else parameters.load(source).ring


def _loglog(x, xs, ys):
    """Piecewise-linear interpolation of log y against log x, extrapolated along the end slopes"""
    log_x = np.log(np.asarray(x, dtype=float))
    log_xs = np.log(xs)
    log_ys = np.log(ys)
    log_y = np.interp(log_x, log_xs, log_ys)
    low = (log_ys[1] - log_ys[0]) / (log_xs[1] - log_xs[0])
    high = (log_ys[-1] - log_ys[-2]) / (log_xs[-1] - log_xs[-2])
    log_y = np.where(log_x < log_xs[0], log_ys[0] + low * (log_x - log_xs[0]), log_y)
    log_y = np.where(log_x > log_xs[-1], log_ys[-1] + high * (log_x - log_xs[-1]), log_y)
    return np.exp(log_y)


def tail_current(ring, band, fine):
    """Tail current in amperes, linear in fine code between the band's ends"""
    ring = _ring(ring)
    band = parameters.checked_code("band", band, parameters.BANDS)
    fine = parameters.checked_code("fine", fine, parameters.FINE_CODES)
    low = ring.tail_fine0_a[band]
    high = ring.tail_fine255_a[band]
    return float(low + (high - low) * fine / FINE_TOP)


def ideal_hz(ring, band, current):
    """Frequency on ideal supplies in a band at a tail current"""
    ring = _ring(ring)
    band = parameters.checked_code("band", band, parameters.BANDS)
    current = np.asarray(current, dtype=float)
    if np.any(~np.isfinite(current)) or np.any(current <= 0):
        raise ValueError("tail current must be positive and finite")
    return _loglog(current, ring.freq_current_a, ring.freq_hz[band])


def supply_offset_ppm(ring, current):
    """The lane's supply offset at a tail current

    The offset runs sit at the 500 MHz codes of the two bands that reach
    500 MHz, and the offset between them follows the tail current on a
    line; beyond them it holds the nearer run's value.
    """
    ring = _ring(ring)
    current = np.asarray(current, dtype=float)
    currents = [ring.tail_a(entry.band, entry.fine) for entry in ring.supply_offsets]
    offsets = [entry.ppm for entry in ring.supply_offsets]
    if len(currents) == 1:
        return np.full(current.shape, offsets[0]) if current.ndim else float(offsets[0])
    found = np.interp(current, currents, offsets)
    return found if current.ndim else float(found)


def frequency_hz(ring, band, fine):
    """Frequency in the lane's supply network at (band, fine)"""
    ring = _ring(ring)
    current = tail_current(ring, band, fine)
    ideal = float(ideal_hz(ring, band, current))
    return ideal * (1 + supply_offset_ppm(ring, current) * 1e-6)


def band_edges_hz(ring):
    """Frequency at fine 0 and fine 255 of every band, one row a band"""
    ring = _ring(ring)
    ends = []
    for band in range(parameters.BANDS):
        currents = np.array([ring.tail_fine0_a[band], ring.tail_fine255_a[band]])
        ends.append(ideal_hz(ring, band, currents) * (1 + supply_offset_ppm(ring, currents) * 1e-6))
    return np.array(ends)


def band_overlaps_percent(ring):
    """Overlap of each band's fine range with the next band's, in percent of its centre

    Entry b compares bands b and b + 1. A gap between them gives a negative entry.
    """
    edges = band_edges_hz(ring)
    low = np.maximum(edges[:-1, 0], edges[1:, 0])
    high = np.minimum(edges[:-1, 1], edges[1:, 1])
    return 100 * (high - low) / ((high + low) / 2)


def smallest_overlap_percent(ring):
    """Smallest adjacent-band overlap in percent, and the lower band of that pair"""
    overlaps = band_overlaps_percent(ring)
    band = int(np.argmin(overlaps))
    return float(overlaps[band]), band


def fine_for(ring, band, target_hz):
    """Fine code, fractional and unclipped, that puts the ring at target_hz in a band"""
    ring = _ring(ring)
    band = parameters.checked_code("band", band, parameters.BANDS)
    if not np.isfinite(target_hz) or target_hz <= 0:
        raise ValueError(f"target frequency {target_hz} must be positive")

    # Invert the fit, then the tail current's line; the offset moves with the current, so passes settle it
    current = float(_loglog(target_hz, ring.freq_hz[band], ring.freq_current_a))
    for _ in range(OFFSET_PASSES):
        ideal = target_hz / (1 + supply_offset_ppm(ring, current) * 1e-6)
        last, current = current, float(_loglog(ideal, ring.freq_hz[band], ring.freq_current_a))
        if abs(current / last - 1) < OFFSET_SETTLED:
            break
    else:
        raise ValueError(f"band {band}: the supply offset moves faster with the tail current than the frequency "
                         f"does, so no fine code gives {target_hz / 1e6:.4f} MHz")
    low = ring.tail_fine0_a[band]
    high = ring.tail_fine255_a[band]
    return FINE_TOP * (current - low) / (high - low)


def end_distance(ring, band, target_hz):
    """Fine codes from target_hz to the nearer end of a band's range, negative outside it"""
    fine = fine_for(ring, band, target_hz)
    return float(min(fine, FINE_TOP - fine))


def best_band(ring, target_hz):
    """Band that leaves target_hz farthest from the ends of its fine range"""
    distances = [end_distance(ring, band, target_hz) for band in range(parameters.BANDS)]
    return int(np.argmax(distances))


def spare_percent(ring, target_hz):
    """How far the whole range reaches past target_hz, below and above, in percent"""
    edges = band_edges_hz(ring)
    below = 100 * (target_hz - edges[0, 0]) / target_hz
    above = 100 * (edges[-1, 1] - target_hz) / target_hz
    return float(below), float(above)


def fine_steps_ppm(ring):
    """Step of the first fine code in each band, the largest, in ppm

    The fine DAC adds equal units of current, so the first code is the
    largest step of the current in relative terms. The frequency follows a
    power of the current through the band's two fine ends.
    """
    ring = _ring(ring)
    edges = band_edges_hz(ring)
    low, high = ring.tail_fine0_a, ring.tail_fine255_a
    power = np.log(edges[:, 1] / edges[:, 0]) / np.log(high / low)
    first = (low + (high - low) / FINE_TOP) / low
    return 1e6 * (first ** power - 1)


def fine_spans_percent(ring):
    """Whole fine range of each band over its frequency at fine 0, in percent"""
    edges = band_edges_hz(ring)
    return 100 * (edges[:, 1] / edges[:, 0] - 1)


def band_steps_percent(ring):
    """Step from each band to the next at one fine code, the larger of fine 0 and fine 255, in percent

    Entry b compares bands b and b + 1.
    """
    edges = band_edges_hz(ring)
    return 100 * np.max(edges[1:] / edges[:-1] - 1, axis=1)


def span_over_step_percent(ring):
    """Smallest excess of a band's fine span over its step to the next band, in percent, and that band"""
    excess = fine_spans_percent(ring)[:-1] - band_steps_percent(ring)
    band = int(np.argmin(excess))
    return float(excess[band]), band


# Response to a code change in time

# A word's deficit below this fraction of a change is taken as zero, so that a response that lands
# within a few femtoseconds leaves the settled frequency exactly as it is
DEFICIT_FLOOR = 1e-6

# Shortest time in a built step entry, which must start after the change
STEP_ONSET_S = 1e-15


def lag_step(dead_time_s=0.0, lag_s=0.0):
    """Step entry of a ring that answers after a dead time through a first-order lag

    With both at zero the change lands within a femtosecond, which the
    model takes as at once.
    """
    dead, lag = float(dead_time_s), float(lag_s)
    if not (np.isfinite(dead) and np.isfinite(lag)) or dead < 0 or lag < 0:
        raise ValueError(f"dead time {dead_time_s!r} and lag {lag_s!r} must be finite and not negative")
    onset = max(dead, STEP_ONSET_S)
    if lag == 0:
        return {"time_s": [onset, onset + STEP_ONSET_S], "fraction": [0.0, 1.0], "slow_tau_s": 1e-9}
    return {"time_s": [onset], "fraction": [0.0], "slow_tau_s": lag}


def _step(source):
    if isinstance(source, parameters.Step):
        return source
    step = _ring(source).step
    if step is None:
        raise ValueError("the ring parameters hold no step response (ring.step)")
    return step


def step_fraction(step, time_s):
    """Fraction of a code change's final frequency change reached time_s after it"""
    step = _step(step)
    t = np.asarray(time_s, dtype=float)
    times = np.concatenate([[0.0], step.time_s])
    fractions = np.concatenate([[0.0], step.fraction])
    last_t, last_f = times[-1], fractions[-1]
    inside = np.interp(t, times, fractions)
    tail = 1 - (1 - last_f) * np.exp(-np.maximum(t - last_t, 0.0) / step.slow_tau_s)
    return np.where(t <= 0, 0.0, np.where(t <= last_t, inside, tail))


def _step_integral(step, time_s):
    """Integral of the step's fraction from the code change to time_s"""
    times = np.concatenate([[0.0], step.time_s])
    fractions = np.concatenate([[0.0], step.fraction])
    areas = np.concatenate([[0.0], np.cumsum(np.diff(times) * (fractions[1:] + fractions[:-1]) / 2)])
    t = float(time_s)
    if t <= 0:
        return 0.0
    if t <= times[-1]:
        k = int(np.searchsorted(times, t, side="right")) - 1
        k = min(k, times.size - 2)
        f = np.interp(t, times, fractions)
        return float(areas[k] + (t - times[k]) * (fractions[k] + f) / 2)
    rest = t - times[-1]
    tau = step.slow_tau_s
    return float(areas[-1] + rest - (1 - fractions[-1]) * tau * (1 - np.exp(-rest / tau)))


def step_kernel(step, word_s):
    """Deficits of a code change's response, one a word, for the words that the step's points span

    Entry m is one less the mean fraction over the m-th word after the change
    (the change at that word's start). The words from len(deficits) on fall
    off geometrically: the first of them has deficit tail and each later one
    ratio times the one before.
    """
    step = _step(step)
    if not np.isfinite(word_s) or word_s <= 0:
        raise ValueError(f"word time {word_s!r} must be positive")
    words = int(np.ceil(step.time_s[-1] / word_s - 1e-12))
    edges = [_step_integral(step, m * word_s) for m in range(words + 2)]
    deficits = 1 - np.diff(edges) / word_s
    deficits[np.abs(deficits) < DEFICIT_FLOOR] = 0.0
    ratio = float(np.exp(-word_s / step.slow_tau_s))
    return deficits[:words], float(deficits[words]), ratio


class StepResponse:
    """The ring's frequency word by word as its settled frequency changes

    Each change's shortfall is kept for the words that the step's points
    span and then joins one first-order state for the slow remainder.
    """

    def __init__(self, step, word_s):
        self.deficits, self.tail, self.ratio = step_kernel(step, word_s)
        self.instant = not np.any(self.deficits) and self.tail == 0.0
        self.changes = np.zeros(self.deficits.size)
        self.slow = 0.0
        self.settled = None

    def take(self, other, scale=1.0):
        """Continue from another response's history, its frequencies multiplied by scale"""
        if other.settled is None:
            return
        if other.deficits.size != self.deficits.size:
            raise ValueError("the two responses keep different histories")
        self.changes = other.changes * scale
        self.slow = other.slow * scale
        self.settled = other.settled * scale

    def advance(self, settled_hz):
        """Mean frequency over the next word, with the codes' settled frequency settled_hz"""
        if self.settled is None:
            self.settled = settled_hz
        change = settled_hz - self.settled
        self.settled = settled_hz
        if self.instant:
            return settled_hz

        # Age the changes by a word, the oldest into the slow state
        oldest = self.changes[-1]
        self.changes[1:] = self.changes[:-1]
        self.changes[0] = change
        self.slow = self.ratio * self.slow + self.tail * oldest
        return settled_hz - float(self.deficits @ self.changes) - self.slow
