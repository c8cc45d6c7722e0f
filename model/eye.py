"""Eye and sampling margin of y0"""
import numpy as np
from scipy import special

# Sub-sample steps of the centre search either side of the best grid phase
REFINE_STEPS = 16

# Gauss-Hermite points for the jitter average of the bathtub
JITTER_POINTS = 15


def _checked(wave, first, count, both=True):
    bits = wave.bits
    if isinstance(first, (bool, np.bool_)) or not isinstance(first, (int, np.integer)) or first < 0:
        raise ValueError(f"first must be a non-negative integer, not {first!r}")
    stop = bits.size if count is None else first + int(count)
    if first >= bits.size or stop > bits.size or stop <= first:
        raise ValueError(f"first {first} and count {count} do not fit the {bits.size} bits")
    index = np.arange(first, stop)
    ones = bits[index] == 1
    if both and (ones.all() or not ones.any()):
        raise ValueError("checked bits must hold both 1s and 0s")
    return index, ones


def _inner(samples, ones):
    """Lowest 1 less highest 0, per column of a bits x delays array"""
    return samples[ones].min(axis=0) - samples[~ones].max(axis=0)


def _flat_middle(heights):
    """Index of the best height, the middle of the earliest flat top"""
    top = float(np.max(heights))
    tolerance = 1e-9 * max(np.ptp(heights), abs(top), 1e-30)
    flat = heights >= top - tolerance
    best = int(np.argmax(flat))
    start = best
    while start > 0 and flat[start - 1]:
        start -= 1
    stop = best
    while stop < heights.size - 1 and flat[stop + 1]:
        stop += 1
    return (start + stop) // 2


def pattern_eye(wave, first=0, count=None):
    """Inner eye of y0 over the wave's bits against the delay from each bit's start

    Bits wave.bits[first:first + count] are checked (to the end when count is
    None). heights holds the inner height (lowest 1 less highest 0) at
    delays_ui, which run over the wave's memory on its grid. centre_ui is the
    delay of the best height, refined between grid points, and height the
    inner height there.
    """
    index, ones = _checked(wave, first, count)
    spu = wave.samples_per_ui

    # Inner height at every grid delay
    delays = np.arange(wave.memory_ui * spu) / spu
    positions = index[:, None] + delays[None, :]
    heights = _inner(wave.at(positions), ones)
    coarse = _flat_middle(heights)

    # Refine between the neighbouring grid delays
    fine = delays[coarse] + np.arange(-REFINE_STEPS, REFINE_STEPS + 1) / (REFINE_STEPS * spu)
    fine = fine[(fine >= 0) & (fine <= delays[-1])]
    fine_heights = _inner(wave.at(index[:, None] + fine[None, :]), ones)
    best = _flat_middle(fine_heights)
    return dict(height=float(fine_heights[best]), centre_ui=float(fine[best]),
                delays_ui=delays, heights=heights)


def margins(wave, delays_ui, first=0, count=None):
    """Smallest y0 * (2b - 1) over the checked bits at each delay from the bits' starts"""
    index, ones = _checked(wave, first, count, both=False)
    delays = np.atleast_1d(np.asarray(delays_ui, dtype=float))
    signs = np.where(ones, 1.0, -1.0)
    samples = wave.at(index[:, None] + delays[None, :])
    return (samples * signs[:, None]).min(axis=0)


def sampling_margin(wave, delay_ui, first=0, count=None):
    """Sampling margin: the smallest y0 * (2b - 1) over the checked bits

    Bit k is decided at delay_ui after its start at the driver, the sampler's
    clock edge plus its aperture centre, with no offset.
    """
    return float(margins(wave, [delay_ui], first, count)[0])


def margin_at_phase(wave, phase_ui, first=0, count=None):
    """Sampling margin phase_ui after the pattern eye's centre over the same bits (+ = late)"""
    centre = pattern_eye(wave, first, count)["centre_ui"]
    delay = centre + float(phase_ui)
    return dict(margin=sampling_margin(wave, delay, first, count), centre_ui=centre, delay_ui=delay)


def peak_distortion_eye(pulse, samples_per_ui):
    """Worst-case inner eye over every pattern from a pulse response

    pulse is sampled samples_per_ui times a UI from the bit's start, with the
    x0 convention of +-1/2 a bit. Entry d of heights is the cursor pulse[d]
    less the sum of |pulse[d + m samples_per_ui]| over every other m.
    """
    pulse = np.asarray(pulse, dtype=float)
    spu = int(samples_per_ui)
    if pulse.ndim != 1 or pulse.size == 0 or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse must be a non-empty 1-D array of finite values")
    if spu < 1:
        raise ValueError(f"samples_per_ui {samples_per_ui} must be at least 1")

    # Sum the magnitudes of every cursor at each phase
    rows = -(-pulse.size // spu)
    grid = np.zeros(rows * spu)
    grid[:pulse.size] = np.abs(pulse)
    total = grid.reshape(rows, spu).sum(axis=0)
    heights = pulse - (total[np.arange(pulse.size) % spu] - np.abs(pulse))
    best = _flat_middle(heights)
    return dict(height=float(heights[best]), centre_ui=best / spu, heights=heights)


def bathtub(wave, delays_ui, noise_v_rms, jitter_ui_rms, first=0, count=None):
    """ESTIMATE of the bit error rate against the sampling delay

    The estimate assumes Gaussian noise of noise_v_rms at y0 and Gaussian
    random jitter of jitter_ui_rms on the sampling instant, independent of
    each other and of the data, and no other jitter or noise. Every checked
    bit counts once, so the pattern's own ISI is taken as it is. ber is the
    mean over the checked bits of Q(y0 * (2b - 1) / noise) averaged over the
    jitter, and margin_v the noise-free sampling margin at each delay.
    """
    noise = float(noise_v_rms)
    jitter = float(jitter_ui_rms)
    if not np.isfinite(noise) or noise <= 0:
        raise ValueError(f"noise_v_rms {noise_v_rms} must be positive")
    if not np.isfinite(jitter) or jitter < 0:
        raise ValueError(f"jitter_ui_rms {jitter_ui_rms} must not be negative")
    index, ones = _checked(wave, first, count, both=False)
    delays = np.atleast_1d(np.asarray(delays_ui, dtype=float))
    signs = np.where(ones, 1.0, -1.0)

    # Average the error probability over the jitter
    points, weights = special.roots_hermitenorm(JITTER_POINTS)
    weights = weights / weights.sum()
    ber = np.zeros(delays.size)
    for point, weight in zip(points, weights):
        samples = wave.at(index[:, None] + delays[None, :] + jitter * point)
        ber += weight * special.ndtr(-samples * signs[:, None] / noise).mean(axis=0)
    return dict(delays_ui=delays, ber=ber, margin_v=margins(wave, delays, first, count))
