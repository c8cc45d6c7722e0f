"""Ring frequency against its codes"""
import numpy as np

from model import parameters

FINE_TOP = parameters.FINE_CODES - 1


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


def frequency_hz(ring, band, fine):
    """Frequency in the lane's supply network at (band, fine)"""
    ring = _ring(ring)
    ideal = float(ideal_hz(ring, band, tail_current(ring, band, fine)))
    return ideal * (1 + ring.supply_offset_ppm * 1e-6)


def band_edges_hz(ring):
    """Frequency at fine 0 and fine 255 of every band, one row a band"""
    ring = _ring(ring)
    ends = [ideal_hz(ring, band, [ring.tail_fine0_a[band], ring.tail_fine255_a[band]])
            for band in range(parameters.BANDS)]
    return np.array(ends) * (1 + ring.supply_offset_ppm * 1e-6)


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

    # Invert the fit, then the tail current's line
    ideal = target_hz / (1 + ring.supply_offset_ppm * 1e-6)
    current = float(_loglog(ideal, ring.freq_hz[band], ring.freq_current_a))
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
