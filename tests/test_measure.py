"""Measurement tests"""
import numpy as np
import pytest

from support import measure, prbs

NAN = float("nan")


def nrz(bits, ui, rise, amplitude, delay=0.0, step=None):
    """Differential NRZ of +-amplitude on a fine grid."""
    times, values = prbs.pwl_points(bits, ui, rise, amplitude, -amplitude, delay=delay)
    grid = np.arange(0, times[-1], step or ui / 200)
    return grid, np.interp(grid, times, values)


def jittered(bits, ui, rise, amplitude, jitter):
    """NRZ whose edges alternate between +jitter and -jitter from the boundary."""
    times = [0.0]
    values = [amplitude if bits[0] else -amplitude]
    for n, k in enumerate(np.flatnonzero(np.diff(bits)) + 1):
        centre = k * ui + (jitter if n % 2 == 0 else -jitter)
        times += [centre - rise / 2, centre + rise / 2]
        values += [values[-1], -values[-1]]
    times.append(len(bits) * ui)
    values.append(values[-1])
    grid = np.arange(0, times[-1], ui / 500)
    return grid, np.interp(grid, times, values)


def step(t, t_mid, tau, low, high):
    return low + (high - low) / (1 + np.exp(-(t - t_mid) / tau))


# sample_levels

def test_sample_levels_interpolates_linearly():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert np.allclose(measure.sample_levels(t, v, [0.5, 2.0, 3.0]), [1.0, 0.0, -2.0])


def test_sample_levels_accepts_rounding_at_the_ends_only():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert measure.sample_levels(t, v, [3.0 + 1e-12])[0] == pytest.approx(-2.0)
    assert measure.sample_levels(t, v, [-1e-12])[0] == pytest.approx(0.0)
    with pytest.raises(ValueError):
        measure.sample_levels(t, v, [3.0 + 1e-6])


@pytest.mark.parametrize("times", [[-0.1], [3.5], [NAN], []])
def test_sample_levels_rejects_times_outside_the_waveform(times):
    with pytest.raises(ValueError):
        measure.sample_levels([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], times)


@pytest.mark.parametrize("t, v", [
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, NAN, 2.0]),
    ([0.0], [1.0]),
    ([], []),
    ([0.0, 1.0], ["a", "b"]),
])
def test_sample_levels_rejects_garbled_waveforms(t, v):
    with pytest.raises(ValueError):
        measure.sample_levels(t, v, [0.5])


# crossing_times

def test_crossing_times_of_a_sine():
    t = np.linspace(0.1e-9, 2.1e-9, 2001)
    v = 0.3 + 0.2 * np.sin(2 * np.pi * 1e9 * t)
    rising = measure.crossing_times(t, v, 0.3, +1)
    falling = measure.crossing_times(t, v, 0.3, -1)
    both = measure.crossing_times(t, v, 0.3, 0)
    assert np.allclose(rising, [1e-9, 2e-9], atol=1e-13)
    assert np.allclose(falling, [0.5e-9, 1.5e-9], atol=1e-13)
    assert np.allclose(both, np.sort(np.concatenate([rising, falling])))


def test_crossing_times_keeps_rising_and_falling_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0, 5.0])
    v = np.array([0.0, 4.0, 4.0, 0.0, 0.0])
    assert np.allclose(measure.crossing_times(t, v, 1.0, +1), [0.25])
    assert np.allclose(measure.crossing_times(t, v, 1.0, -1), [2.75])


def test_crossing_times_counts_a_sample_on_the_level_once():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert np.allclose(measure.crossing_times(t, v, 0.0, +1), [1.0])
    assert np.allclose(measure.crossing_times(t, v, 0.0, -1), [3.0])


def test_crossing_times_minimum_raises_when_short():
    t = np.arange(4.0)
    v = np.array([0.0, 1.0, 1.0, 1.0])
    assert measure.crossing_times(t, v, 2.0).size == 0
    with pytest.raises(ValueError):
        measure.crossing_times(t, v, 2.0, minimum=1)


@pytest.mark.parametrize("direction", [2, "up", True, 0.5])
def test_crossing_times_rejects_bad_direction(direction):
    with pytest.raises(ValueError):
        measure.crossing_times([0.0, 1.0], [0.0, 1.0], 0.5, direction)


def test_crossing_times_rejects_unsorted_time_and_nan_level():
    with pytest.raises(ValueError):
        measure.crossing_times([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossing_times([0.0, 1.0], [0.0, 1.0], NAN)


# crossing_50 and delay_50

def test_delay_50_of_two_rising_steps():
    t = np.linspace(0, 1e-9, 4001)
    a = step(t, 200e-12, 10e-12, 0.0, 1.8)
    b = step(t, 270e-12, 20e-12, 0.4, 1.0)
    assert measure.crossing_50(t, a) == pytest.approx(200e-12, abs=0.1e-12)
    assert measure.delay_50(t, a, b) == pytest.approx(70e-12, abs=0.2e-12)
    assert measure.delay_50(t, b, a) == pytest.approx(-70e-12, abs=0.2e-12)


def test_delay_50_takes_each_step_in_its_own_direction():
    t = np.linspace(0, 1e-9, 4001)
    a = step(t, 300e-12, 10e-12, 0.2, 0.8)
    b = step(t, 345e-12, 10e-12, 0.9, 0.1)
    assert measure.delay_50(t, a, b) == pytest.approx(45e-12, abs=0.2e-12)


def test_crossing_50_takes_the_first_crossing_of_a_ringing_step():
    t = np.linspace(0, 10.0, 10001)
    v = np.where(t < 2.0, 0.0, 1.0 - np.exp(-(t - 2.0) / 6.0) * np.cos(3.0 * (t - 2.0)))
    assert v[-1] == pytest.approx(1.0, abs=0.15)
    assert len(measure.crossing_times(t, v, (v[0] + v[-1]) / 2, 0)) > 1
    first = measure.crossing_times(t, v, (v[0] + v[-1]) / 2, +1)[0]
    assert measure.crossing_50(t, v) == pytest.approx(first)
    assert 2.0 < first < 2.6


def test_delay_50_raises_without_a_step():
    t = np.linspace(0, 1.0, 11)
    flat = np.full_like(t, 0.5)
    with pytest.raises(ValueError):
        measure.delay_50(t, flat, t)
    with pytest.raises(ValueError):
        measure.delay_50(t, t, flat)


def test_delay_50_rejects_garbled_input():
    t = np.linspace(0, 1.0, 11)
    with pytest.raises(ValueError):
        measure.delay_50(t, t, t[:-1])
    with pytest.raises(ValueError):
        measure.delay_50(t[::-1], t, t)
    bad = t.copy()
    bad[3] = NAN
    with pytest.raises(ValueError):
        measure.delay_50(t, t, bad)


# peaking

def test_peaking_picks_the_largest_ratio_in_both_orders():
    dc = [1.0, 0.5, 0.8]
    hf = [1.0, 1.0, 1.2]
    best, index = measure.peaking(dc, hf, 1.0)
    assert index == 1 and best == pytest.approx(20 * np.log10(2.0))
    best, index = measure.peaking(dc[::-1], hf[::-1], 1.0)
    assert index == 1 and best == pytest.approx(20 * np.log10(2.0))


def test_peaking_skips_entries_below_the_dc_floor():
    dc = [1.0, 0.05, 0.5]
    hf = [1.0, 1.0, 0.8]
    best, index = measure.peaking(dc, hf, 1.0)
    assert index == 2 and best == pytest.approx(20 * np.log10(1.6))
    best, index = measure.peaking(dc, hf, 1.0, floor=0.04)
    assert index == 1 and best == pytest.approx(20 * np.log10(20.0))


def test_peaking_uses_magnitudes_of_signed_and_complex_gains():
    best, index = measure.peaking([-0.5, 1.0], [1.0j, 1.0], -1.0)
    assert index == 0 and best == pytest.approx(6.0206, abs=1e-3)


def test_peaking_can_report_a_loss():
    best, index = measure.peaking([1.0, 0.9], [0.5, 0.3], 1.0)
    assert index == 0 and best == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("dc, hf, reference, floor", [
    ([0.01, 0.02], [1.0, 1.0], 1.0, 0.1),
    ([1.0, 0.5], [1.0], 1.0, 0.1),
    ([], [], 1.0, 0.1),
    ([1.0, NAN], [1.0, 1.0], 1.0, 0.1),
    ([1.0], [1.0], 0.0, 0.1),
    ([1.0], [1.0], NAN, 0.1),
    ([1.0], [0.0], 1.0, 0.1),
    ([1.0], [1.0], 1.0, 0.0),
])
def test_peaking_rejects_garbled_input(dc, hf, reference, floor):
    with pytest.raises(ValueError):
        measure.peaking(dc, hf, reference, floor)


# eye

def test_eye_of_triangle_waveform_follows_known_height_curve():
    bits = prbs.prbs7(127)
    ui, amplitude = 1.0, 0.2
    t, v = nrz(bits, ui, ui, amplitude, delay=0.25 * ui)
    result = measure.eye(t, v, bits, 0.0, ui, 127, samples_per_ui=64)
    phase = np.arange(64) / 64
    expected = 2 * amplitude * (1 - 2 * np.abs(phase - 0.75))
    assert np.allclose(result["heights"], expected, atol=1e-9)
    assert result["height"] == pytest.approx(0.4, abs=1e-9)
    assert result["centre_ui"] == pytest.approx(0.75)
    assert result["width_ui"] == pytest.approx(1.0, abs=0.02)


def test_eye_with_isi_has_reduced_flat_height():
    bits = prbs.prbs7(127)
    ui, amplitude, rise = 1.0, 0.5, 0.1
    levels = np.where(bits == 1, amplitude, -amplitude)
    levels[1:] += 0.2 * np.where(bits[:-1] == 1, amplitude, -amplitude)
    times, values = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        times += [k * ui - rise / 2, k * ui + rise / 2]
        values += [levels[k - 1], levels[k]]
    times.append(len(bits) * ui)
    values.append(levels[-1])
    t = np.arange(0, times[-1], ui / 400)
    v = np.interp(t, times, values)
    result = measure.eye(t, v, bits, 0.0, ui, len(bits))
    assert result["height"] == pytest.approx(1.6 * amplitude, abs=1e-9)
    assert result["centre_ui"] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("offset", [0.0, 0.5, -0.3])
def test_eye_width_with_edge_jitter_wherever_the_slot_starts(offset):
    bits = prbs.prbs7(127)
    ui, jitter = 1.0, 0.1
    t, v = jittered(bits, ui, 0.02, 0.3, jitter)
    first = 2 + offset
    count = 120
    result = measure.eye(t, v, bits[2:2 + count], first, ui, count, samples_per_ui=100)
    assert result["width_ui"] == pytest.approx(1 - 2 * jitter, abs=0.01)
    assert result["height"] == pytest.approx(0.6, abs=1e-9)
    if offset == 0.0:
        assert result["centre_ui"] == pytest.approx(0.5, abs=0.02)


def test_eye_of_inverted_labels_is_closed():
    bits = prbs.prbs7(127)
    t, v = nrz(bits, 1.0, 0.1, 0.2)
    result = measure.eye(t, v, 1 - bits, 0.0, 1.0, 127)
    assert result["height"] == pytest.approx(-0.4, abs=1e-9)
    assert result["width_ui"] == 0.0


def test_eye_of_mislabelled_waveform_loses_height():
    bits = prbs.prbs7(127)
    t, v = nrz(bits, 1.0, 0.1, 0.2)
    wrong = bits.copy()
    wrong[40] ^= 1
    result = measure.eye(t, v, wrong, 0.0, 1.0, 127)
    assert result["height"] == pytest.approx(0.0, abs=1e-9)
    assert result["width_ui"] == 0.0


@pytest.mark.parametrize("change", ["short_bits", "all_ones", "late_start", "nan", "bad_bits", "zero_ui", "spu"])
def test_eye_rejects_garbled_input(change):
    bits = prbs.prbs7(40)
    t, v = nrz(bits, 1.0, 0.1, 0.2)
    args = dict(t=t, v=v, bits=bits, t_first=0.0, ui=1.0, count=40, samples_per_ui=32)
    if change == "short_bits":
        args["bits"] = bits[:-1]
    elif change == "all_ones":
        args["bits"] = np.ones(40, dtype=np.uint8)
    elif change == "late_start":
        args["t_first"] = 0.5
    elif change == "nan":
        args["v"] = np.where(t > 10, NAN, v)
    elif change == "bad_bits":
        args["bits"] = np.where(bits == 1, 2, 0)
    elif change == "zero_ui":
        args["ui"] = 0.0
    elif change == "spu":
        args["samples_per_ui"] = 1
    with pytest.raises(ValueError):
        measure.eye(**args)


# energy_per_bit

def test_energy_per_bit_of_constant_supply():
    t = np.linspace(0, 200e-9, 1001)
    supply = (np.full_like(t, 1.8), np.full_like(t, 10e-3))
    energy = measure.energy_per_bit(t, [supply], 50e-9, 150e-9, 200)
    assert energy == pytest.approx(1.8 * 10e-3 * 100e-9 / 200, rel=1e-9)


def test_energy_per_bit_interpolates_ends_and_sums_supplies():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    ramp = (np.full_like(t, 2.0), t.copy())
    fixed = (np.full_like(t, 1.0), np.full_like(t, 0.5))
    energy = measure.energy_per_bit(t, [ramp, fixed], 0.5, 2.5, 4)
    expected = (2.0 * (2.5 ** 2 - 0.5 ** 2) / 2 + 0.5 * 2.0) / 4
    assert energy == pytest.approx(expected, rel=1e-12)


def test_energy_per_bit_of_sine_current():
    t = np.linspace(0, 1e-6, 100001)
    current = 1e-3 * (1 + np.sin(2 * np.pi * 10e6 * t))
    energy = measure.energy_per_bit(t, [(np.full_like(t, 1.8), current)], 0.0, 1e-6, 2000)
    assert energy == pytest.approx(1.8 * 1e-3 * 1e-6 / 2000, rel=1e-6)


def test_energy_per_bit_takes_a_fixed_voltage():
    t = np.linspace(0, 1e-6, 11)
    energy = measure.energy_per_bit(t, [(1.8, np.full_like(t, 2e-3))], 0.0, 1e-6, 500)
    assert energy == pytest.approx(1.8 * 2e-3 * 1e-6 / 500, rel=1e-12)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, [(NAN, np.full_like(t, 2e-3))], 0.0, 1e-6, 500)


def test_energy_per_bit_rejects_ngspice_current_sign():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, [(np.full_like(t, 1.8), np.full_like(t, -1e-3))], 0.0, 1e-6, 10)


@pytest.mark.parametrize("change", ["nbits0", "nbits_neg", "reversed", "outside", "empty", "short", "nan", "pair"])
def test_energy_per_bit_rejects_garbled_input(change):
    t = np.linspace(0, 1e-6, 11)
    supplies = [(np.full_like(t, 1.8), np.full_like(t, 1e-3))]
    t0, t1, nbits = 0.0, 1e-6, 10
    if change == "nbits0":
        nbits = 0
    elif change == "nbits_neg":
        nbits = -3
    elif change == "reversed":
        t0, t1 = 1e-6, 0.0
    elif change == "outside":
        t1 = 2e-6
    elif change == "empty":
        supplies = []
    elif change == "short":
        supplies = [(np.full(10, 1.8), np.full(10, 1e-3))]
    elif change == "nan":
        supplies = [(np.full_like(t, 1.8), np.where(t > 5e-7, NAN, 1e-3))]
    elif change == "pair":
        supplies = [(np.full_like(t, 1.8),)]
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, supplies, t0, t1, nbits)


# align_bits and count_errors

def test_align_bits_finds_the_lag():
    sent = prbs.prbs7(200)
    received = sent[37:137]
    assert measure.align_bits(received, sent) == dict(lag=37, errors=0, checked=100)


def test_align_bits_counts_errors_at_the_best_lag():
    sent = prbs.prbs7(200)
    received = sent[20:120].copy()
    received[[5, 50, 90]] ^= 1
    assert measure.align_bits(received, sent) == dict(lag=20, errors=3, checked=100)


def test_align_bits_does_not_flip_an_inverted_stream():
    sent = prbs.prbs7(200)
    result = measure.align_bits(1 - sent[10:110], sent)
    assert result["errors"] > 30


def test_align_bits_max_lag_limits_the_search():
    sent = prbs.prbs7(200)
    received = sent[60:160]
    limited = measure.align_bits(received, sent, max_lag=10)
    assert limited["lag"] <= 10 and limited["errors"] > 20
    assert measure.align_bits(received, sent, max_lag=60)["lag"] == 60


def test_align_bits_tie_goes_to_the_smallest_lag():
    sent = prbs.prbs7(300)
    assert measure.align_bits(sent[:100], sent)["lag"] == 0
    assert measure.align_bits(sent[5:105], sent)["lag"] == 5


@pytest.mark.parametrize("received, sent, max_lag", [
    ([1, 0, 1], [1, 0], None),
    ([], [1, 0], None),
    ([1, 2], [1, 0, 1], None),
    ([1, 0], [1, NAN, 1], None),
    ([1, 0], [1, 0, 1], -1),
])
def test_align_bits_rejects_garbled_input(received, sent, max_lag):
    with pytest.raises(ValueError):
        measure.align_bits(received, sent, max_lag=max_lag)


def test_count_errors_counts_mismatches():
    assert measure.count_errors([1, 0, 1, 1, 0], [1, 1, 1, 0, 0]) == 2
    assert measure.count_errors([0, 1], [0, 1]) == 0


@pytest.mark.parametrize("received, expected", [([1, 0], [1, 0, 1]), ([], []), ([1, 5], [1, 0])])
def test_count_errors_rejects_garbled_input(received, expected):
    with pytest.raises(ValueError):
        measure.count_errors(received, expected)


# peak_to_peak

def test_peak_to_peak_of_a_sine_window():
    t = np.linspace(0, 1e-6, 10001)
    v = 1.8 + 0.01 * np.sin(2 * np.pi * 5e6 * t)
    assert measure.peak_to_peak(t, v, 0.0, 1e-6) == pytest.approx(0.02, rel=1e-4)
    assert measure.peak_to_peak(t, v, 0.0, 0.05e-6) == pytest.approx(0.01, rel=1e-4)


def test_peak_to_peak_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 4.0, 0.0])
    assert measure.peak_to_peak(t, v, 0.25, 0.5) == pytest.approx(1.0)
    assert measure.peak_to_peak(t, v, 0.5, 1.75) == pytest.approx(3.0)


@pytest.mark.parametrize("t0, t1", [(0.5, 0.5), (0.8, 0.2), (-1.0, 1.0), (0.0, 3.0), (NAN, 1.0)])
def test_peak_to_peak_rejects_bad_window(t0, t1):
    with pytest.raises(ValueError):
        measure.peak_to_peak([0.0, 1.0, 2.0], [0.0, 4.0, 0.0], t0, t1)


# Tap spacing in the ring's UI and supply slope

def test_spacing_in_ui_known_answers():
    print("spacing in UI: 500 ps at 500 MHz is one UI, and it scales with either")
    assert measure.spacing_in_ui(500e-12, 500e6) == pytest.approx(1.0)
    assert measure.spacing_in_ui(525e-12, 500e6) == pytest.approx(1.05)
    assert measure.spacing_in_ui(500e-12, 475e6) == pytest.approx(0.95)
    assert measure.spacing_in_ui(250e-12, 500e6) == pytest.approx(0.5)


@pytest.mark.parametrize("spacing, ring_hz", [(-5e-10, 5e8), (5e-10, 0.0), (float("nan"), 5e8), ("x", 5e8)])
def test_spacing_in_ui_rejects_garbled_input(spacing, ring_hz):
    with pytest.raises(ValueError):
        measure.spacing_in_ui(spacing, ring_hz)


def test_supply_slope_known_answers_in_both_directions():
    print("supply slope: 500 ppm over 10 mV is 50 ppm/mV, falling or rising")
    assert measure.supply_ppm_per_mv(500e6, 500.25e6, 10) == pytest.approx(50.0)
    assert measure.supply_ppm_per_mv(500e6, 499.75e6, 10) == pytest.approx(50.0)
    assert measure.supply_ppm_per_mv(500e6, 500.25e6, 5) == pytest.approx(100.0)
    assert measure.supply_ppm_per_mv(500e6, 500e6, 10) == 0.0


@pytest.mark.parametrize("args", [(0.0, 5e8, 10), (5e8, 5e8, 0), (5e8, None, 10), (float("inf"), 5e8, 10)])
def test_supply_slope_rejects_garbled_input(args):
    with pytest.raises(ValueError):
        measure.supply_ppm_per_mv(*args)


def test_end_overlap_known_answers():
    print("band-end overlap: 505 against 495 MHz is 2% of 500, a gap is negative, and a swap flips the sign")
    assert measure.end_overlap_pct(505e6, 495e6) == pytest.approx(2.0)
    assert measure.end_overlap_pct(495e6, 505e6) == pytest.approx(-2.0)
    assert measure.end_overlap_pct(501e6, 499e6) == pytest.approx(0.4)
    assert measure.end_overlap_pct(500e6, 500e6) == 0.0


def test_smallest_end_overlap_picks_the_worst_pair_in_both_orders():
    print("band-end overlap: the smaller of 2% and 1% wins, whichever pair comes first")
    low, high = (505e6, 495e6), (502.5e6, 497.5e6)
    assert measure.smallest_end_overlap({0: low, 14: high}) == (pytest.approx(1.0), 14)
    assert measure.smallest_end_overlap({14: high, 0: low}) == (pytest.approx(1.0), 14)
    assert measure.smallest_end_overlap({0: high, 14: low}) == (pytest.approx(1.0), 0)
    assert measure.smallest_end_overlap({14: low, 0: high}) == (pytest.approx(1.0), 0)


@pytest.mark.parametrize("pairs", [{}, None, {0: (5e8,)}, {0: (5e8, -5e8)}, {0: (5e8, float("nan"))},
                                   {0: ("x", 5e8)}, {-1: (5e8, 5e8)}, {0.5: (5e8, 5e8)}])
def test_smallest_end_overlap_rejects_garbled_input(pairs):
    with pytest.raises(ValueError):
        measure.smallest_end_overlap(pairs)
