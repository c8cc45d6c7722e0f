"""Eye and margin tests"""
import numpy as np
import pytest
from scipy import special

from model import eye, ffe, link
from test_model_parameters import linear_parameters, rect_pulse, triangle_pulse

SPU = ffe.SAMPLES_PER_UI
CURSORS = [1.0, 0.3, -0.1]


def q(x):
    return 0.5 * special.erfc(x / np.sqrt(2))


def wave_of(values, bits, samples_per_ui=2):
    return ffe.Wave(np.asarray(values, dtype=float), samples_per_ui, np.asarray(bits, dtype=np.uint8),
                    True, 1)


def test_peak_distortion_and_pattern_eyes_differ_on_a_short_pattern():
    params = linear_parameters(rect_pulse(CURSORS))

    # Worst case over every pattern: 1 - 0.3 - 0.1
    worst = eye.peak_distortion_eye(ffe.pulse(params, 24, 0), SPU)
    assert worst["height"] == pytest.approx(0.6)
    assert worst["centre_ui"] == pytest.approx(47 / SPU)

    # 1100 repeated: ones at 0.40 and 0.70, zeros at -0.40 and -0.70
    short = eye.pattern_eye(ffe.y0_wave(params, [1, 1, 0, 0], 24, 0))
    assert short["height"] == pytest.approx(0.8)
    assert 1.0 < short["centre_ui"] < 2.0

    # PRBS7 holds every three-bit pattern, so it meets the worst case
    prbs = eye.pattern_eye(ffe.y0_wave(params, link.prbs7(), 24, 0))
    assert prbs["height"] == pytest.approx(0.6)


def test_sampling_margin_is_half_the_inner_height_here():
    params = linear_parameters(rect_pulse(CURSORS))
    centre = 47 / SPU
    assert eye.sampling_margin(ffe.y0_wave(params, [1, 1, 0, 0], 24, 0), centre) == pytest.approx(0.4)
    assert eye.sampling_margin(ffe.y0_wave(params, link.prbs7(), 24, 0), centre) == pytest.approx(0.3)


def test_margin_at_phase_counts_from_the_eye_centre():
    wave = ffe.y0_wave(linear_parameters(triangle_pulse()), link.prbs7(), 24, 0)

    # Worst bit between opposite neighbours: 0.5 - |phase|
    found = eye.margin_at_phase(wave, 0.2)
    assert found["centre_ui"] == pytest.approx(1.5)
    assert found["delay_ui"] == pytest.approx(1.7)
    assert found["margin"] == pytest.approx(0.3)
    assert eye.margin_at_phase(wave, -0.45)["margin"] == pytest.approx(0.05)
    assert eye.margin_at_phase(wave, 0.6)["margin"] == pytest.approx(-0.1)


def test_margin_on_checked_bits_of_a_single_pass():
    params = linear_parameters(rect_pulse(CURSORS))
    bits = [1, 1, 1, 1, 0, 1, 0, 0, 0, 0]
    wave = ffe.y0_wave(params, bits, 24, 0, periodic=False)

    # Bits 4 to 6: 0 after 1 1 (-0.4), 1 after 0 1 (0.3), 0 after 1 0 (-0.3)
    assert eye.sampling_margin(wave, 47 / SPU, first=4, count=3) == pytest.approx(0.3)

    # Ones after ones, the line held at 1 before the pattern (0.5 + 0.15 - 0.05)
    assert eye.sampling_margin(wave, 47 / SPU, first=0, count=4) == pytest.approx(0.6)


@pytest.mark.parametrize("values", [
    [0.2, 0.2, 0.5, 0.5, -0.7, -0.7, -0.3, -0.3],
    [0.5, 0.5, 0.2, 0.2, -0.3, -0.3, -0.7, -0.7],
])
def test_worst_one_sets_margin_and_height_in_either_order(values):
    wave = wave_of(values, [1, 1, 0, 0])
    assert eye.sampling_margin(wave, 0.0) == pytest.approx(0.2)
    assert eye.pattern_eye(wave)["height"] == pytest.approx(0.5)


@pytest.mark.parametrize("values", [
    [0.6, 0.6, 0.5, 0.5, -0.1, -0.1, -0.3, -0.3],
    [0.5, 0.5, 0.6, 0.6, -0.3, -0.3, -0.1, -0.1],
])
def test_worst_zero_sets_margin_and_height_in_either_order(values):
    wave = wave_of(values, [1, 1, 0, 0])
    assert eye.sampling_margin(wave, 0.0) == pytest.approx(0.1)
    assert eye.pattern_eye(wave)["height"] == pytest.approx(0.6)


@pytest.mark.parametrize("pulse", [[0.0, 1.0, -0.2, 0.1], [0.0, 1.0, 0.2, -0.1], [-0.2, 1.0, 0.1, 0.0]])
def test_peak_distortion_takes_every_other_cursor_by_magnitude(pulse):
    found = eye.peak_distortion_eye(pulse, 1)
    assert found["height"] == pytest.approx(0.7)
    assert found["centre_ui"] == pulse.index(1.0)


def test_bathtub_without_isi_is_q_of_the_margin():
    params = linear_parameters(rect_pulse([1.0]))
    wave = ffe.y0_wave(params, link.prbs7(), 24, 0)
    found = eye.bathtub(wave, [47 / SPU], noise_v_rms=0.1, jitter_ui_rms=0.0)
    assert found["margin_v"][0] == pytest.approx(0.5)
    assert found["ber"][0] == pytest.approx(q(5.0), rel=1e-6)


def test_bathtub_adds_jitter_on_a_slope_in_quadrature():
    bits = link.prbs7()
    wave = ffe.y0_wave(linear_parameters(triangle_pulse()), bits, 24, 0)

    # A quarter UI late a bit whose next bit differs sits on 0.25 - delay
    transitions = np.count_nonzero(bits != np.roll(bits, -1))
    quiet = eye.bathtub(wave, [1.75], noise_v_rms=0.05, jitter_ui_rms=0.0)
    jittery = eye.bathtub(wave, [1.75], noise_v_rms=0.05, jitter_ui_rms=0.03)
    assert quiet["ber"][0] == pytest.approx(transitions / bits.size * q(0.25 / 0.05), rel=1e-3)
    assert jittery["ber"][0] == pytest.approx(transitions / bits.size * q(0.25 / np.hypot(0.05, 0.03)),
                                              rel=0.02)


def test_triangle_eye_centre_is_its_peak():
    wave = ffe.y0_wave(linear_parameters(triangle_pulse()), link.prbs7(), 24, 0)
    found = eye.pattern_eye(wave)
    assert found["centre_ui"] == pytest.approx(1.5, abs=1e-9)
    assert found["height"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, count", [(4, None), (-1, 2), (2, 5), (1, 0)])
def test_checked_bits_must_fit(first, count):
    wave = wave_of([0.5, 0.5, 0.5, 0.5, -0.5, -0.5, -0.5, -0.5], [1, 1, 0, 0])
    with pytest.raises(ValueError):
        eye.sampling_margin(wave, 0.0, first=first, count=count)


@pytest.mark.parametrize("noise, jitter", [(0.0, 0.01), (float("nan"), 0.01), (0.01, -0.1)])
def test_bathtub_needs_stated_noise_and_jitter(noise, jitter):
    wave = wave_of([0.5, 0.5, 0.5, 0.5, -0.5, -0.5, -0.5, -0.5], [1, 1, 0, 0])
    with pytest.raises(ValueError):
        eye.bathtub(wave, [0.0], noise, jitter)
