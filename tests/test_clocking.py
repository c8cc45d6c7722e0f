"""Clocking measurement tests"""
import numpy as np
import pytest

from support import clocking


def square(time, period, duty, delay=0.0, high=1.8, edge=10e-12):
    """Trapezoidal clock with the given duty cycle and delay."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall)


TIME = np.arange(0, 20e-9, 1e-12)


# crossings

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 2.0, 0.0, 2.0])
    assert np.allclose(clocking.crossings(time, wave, 0.5), [0.25, 2.25])
    assert np.allclose(clocking.crossings(time, wave, 0.5, rising=False), [1.75])


def test_crossings_reject_unequal_lengths():
    with pytest.raises(ValueError):
        clocking.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# clock_period and duty_cycle

def test_period_of_a_500_mhz_clock():
    wave = square(TIME, 2e-9, 0.5)
    assert clocking.clock_period(TIME, wave, 0.9) == pytest.approx(2e-9, rel=1e-4)


def test_period_rejects_a_missing_edge():
    wave = square(TIME, 2e-9, 0.5)
    wave[(TIME > 7.9e-9) & (TIME < 10.5e-9)] = 0.0
    with pytest.raises(ValueError):
        clocking.clock_period(TIME, wave, 0.9)


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_cycle_known_answer(duty):
    wave = square(TIME, 2e-9, duty)
    assert clocking.duty_cycle(TIME, wave, 0.9) == pytest.approx(duty, abs=1e-3)


def test_duty_cycle_of_inverted_clock_is_complement():
    wave = square(TIME, 2e-9, 0.3)
    assert clocking.duty_cycle(TIME, 1.8 - wave, 0.9) == pytest.approx(0.7, abs=1e-3)


def test_duty_cycle_rejects_a_flat_line():
    with pytest.raises(ValueError):
        clocking.duty_cycle(TIME, np.zeros_like(TIME), 0.9)


# edge_delay

def test_edge_delay_sign_and_size():
    early = square(TIME, 2e-9, 0.5, delay=0.3e-9)
    late = square(TIME, 2e-9, 0.5, delay=0.31e-9)
    assert clocking.edge_delay(TIME, early, late, 0.9) == pytest.approx(10e-12, abs=0.2e-12)
    assert clocking.edge_delay(TIME, late, early, 0.9) == pytest.approx(-10e-12, abs=0.2e-12)


def test_edge_delay_takes_separate_levels():
    reference = square(TIME, 2e-9, 0.5, delay=0.3e-9, high=0.6) - 0.3
    clock = square(TIME, 2e-9, 0.5, delay=0.7e-9)
    assert clocking.edge_delay(TIME, reference, clock, 0.0, 0.9) == pytest.approx(0.4e-9, abs=1e-12)


def test_edge_delay_rejects_a_wave_without_edges():
    clock = square(TIME, 2e-9, 0.5)
    with pytest.raises(ValueError):
        clocking.edge_delay(TIME, clock, np.zeros_like(TIME), 0.9)


# divides

def test_divides_by_two_and_four():
    clock = square(TIME, 1e-9, 0.5)
    half = square(TIME, 2e-9, 0.5, delay=0.2e-9)
    quarter = square(TIME, 4e-9, 0.5, delay=0.3e-9)
    assert clocking.divides(TIME, clock, half, 2, 0.9)
    assert clocking.divides(TIME, clock, quarter, 4, 0.9)
    assert not clocking.divides(TIME, clock, half, 4, 0.9)
    assert not clocking.divides(TIME, clock, quarter, 2, 0.9)


def test_divides_fails_for_a_stuck_output():
    clock = square(TIME, 1e-9, 0.5)
    assert not clocking.divides(TIME, clock, np.full_like(TIME, 1.8), 2, 0.9)


def test_divides_fails_for_a_divide_by_three():
    clock = square(TIME, 1e-9, 0.5)
    third = square(TIME, 3e-9, 0.5)
    assert not clocking.divides(TIME, clock, third, 2, 0.9)
    assert not clocking.divides(TIME, clock, third, 4, 0.9)


def test_divides_needs_enough_clock_edges():
    short = TIME[TIME < 4e-9]
    with pytest.raises(ValueError):
        clocking.divides(short, square(short, 1e-9, 0.5), square(short, 2e-9, 0.5), 2, 0.9)


# peak_in_band

def test_peak_in_band_ignores_points_outside():
    freq = np.array([50e6, 100e6, 260e6, 1e9, 2e9])
    magnitude = np.array([9.0, 1.0, 4.0, 2.0, 8.0])
    assert clocking.peak_in_band(freq, magnitude) == (4.0, 260e6)


def test_peak_in_band_picks_the_larger_in_either_order():
    freq = np.array([200e6, 600e6])
    assert clocking.peak_in_band(freq, np.array([3.0, 5.0])) == (5.0, 600e6)
    assert clocking.peak_in_band(freq, np.array([5.0, 3.0])) == (5.0, 200e6)


def test_peak_in_band_rejects_bad_input():
    with pytest.raises(ValueError):
        clocking.peak_in_band([10e6, 20e6], [1.0, 2.0])
    with pytest.raises(ValueError):
        clocking.peak_in_band([200e6, 300e6], [1.0, float("nan")])
    with pytest.raises(ValueError):
        clocking.peak_in_band([200e6, 300e6], [1.0])


# fundamental_admittance

def test_admittance_of_a_capacitor_and_resistor():
    frequency = 500e6
    time = np.arange(0, 8e-9, 1e-12)
    omega = 2 * np.pi * frequency
    voltage = 1.5 + 0.2 * np.sin(omega * time)
    current = 10e-15 * 0.2 * omega * np.cos(omega * time) + 0.2 * np.sin(omega * time) / 20e3
    admittance = clocking.fundamental_admittance(time, voltage, current, frequency)
    assert admittance.imag / omega == pytest.approx(10e-15, rel=1e-3)
    assert 1 / admittance.real == pytest.approx(20e3, rel=1e-3)


def test_admittance_rejects_a_short_record():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        clocking.fundamental_admittance(time, np.sin(time), np.sin(time), 500e6)


# module layering

def test_clocking_imports_no_lane_module():
    import ast
    tree = ast.parse(open(clocking.__file__).read())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
    assert "lane" not in names and "support.lane" not in names
