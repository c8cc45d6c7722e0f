"""Sampler measurement tests"""
import numpy as np
import pytest

from support import sampler


def square(period, rise, high, count, step=1e-12):
    """Clock of count periods, first rise at period / 4."""
    time = np.arange(0, count * period, step)
    phase = (time - period / 4) % period
    wave = np.where(phase < period / 2, high, 0.0)
    ramp = np.clip(phase / rise, 0, 1) * high
    wave = np.where(phase < rise, ramp, wave)
    return time, wave


# Crossings

def test_crossings_rise_and_fall():
    time, wave = square(2e-9, 50e-12, 1.8, 3)
    rises = sampler.crossings(time, wave, 0.9, "rise")
    falls = sampler.crossings(time, wave, 0.9, "fall")
    assert np.allclose(rises, 0.5e-9 + 25e-12 + 2e-9 * np.arange(3), atol=1e-13)
    assert np.allclose(falls, 1.5e-9 + 2e-9 * np.arange(3), atol=2e-12)


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        sampler.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        sampler.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError):
        sampler.crossings([0, 1, 2], [0, 1, 0], 0.5, "up")


# Clock to q

def test_clock_to_q_takes_the_slowest_transition():
    clocks = [1e-9, 3e-9, 5e-9]
    assert sampler.clock_to_q(clocks, [1.3e-9, 3.5e-9, 5.2e-9]) == pytest.approx(0.5e-9)
    assert sampler.clock_to_q(clocks, [1.5e-9, 3.3e-9]) == pytest.approx(0.5e-9)


def test_clock_to_q_needs_edges():
    with pytest.raises(ValueError):
        sampler.clock_to_q([], [1e-9])
    with pytest.raises(ValueError):
        sampler.clock_to_q([2e-9], [1e-9])


# Setup and hold

def test_window_margins_known_answer():
    clocks = [2.0, 4.0, 6.0]
    data = [1.5, 2.4, 3.7, 4.9, 5.2]
    setup, hold = sampler.window_margins(clocks, data)
    assert setup == pytest.approx(0.3)
    assert hold == pytest.approx(0.4)


def test_window_margins_do_not_swap_setup_and_hold():
    setup, hold = sampler.window_margins([2.0], [1.0, 2.9])
    assert (setup, hold) == pytest.approx((1.0, 0.9))
    setup, hold = sampler.window_margins([2.0], [1.1, 3.0])
    assert (setup, hold) == pytest.approx((0.9, 1.0))


def test_window_margins_need_data_and_clock():
    with pytest.raises(ValueError):
        sampler.window_margins([1.0], [])
    with pytest.raises(ValueError):
        sampler.window_margins([], [1.0])


# Aperture

def test_aperture_of_a_linear_window():
    times = np.arange(0, 201, 10) * 1e-12
    weights = np.clip(1 - (times - 50e-12) / 100e-12, 0, 1)
    assert sampler.aperture(times, weights) == pytest.approx(80e-12, rel=1e-6)


def test_aperture_scales_with_the_window():
    times = np.arange(0, 401, 10) * 1e-12
    weights = np.clip(1 - (times - 50e-12) / 200e-12, 0, 1)
    assert sampler.aperture(times, weights) == pytest.approx(160e-12, rel=1e-6)


def test_aperture_rejects_a_reversed_or_short_sweep():
    times = np.arange(0, 201, 10) * 1e-12
    weights = np.clip((times - 50e-12) / 100e-12, 0, 1)
    with pytest.raises(ValueError):
        sampler.aperture(times, weights)
    with pytest.raises(ValueError):
        sampler.aperture(times[:2], weights[:2])


# Input capacitance

def test_average_capacitance_of_a_plain_capacitor():
    time = np.linspace(0, 20e-9, 20001)
    voltage = 1.0 + 1e7 * time
    current = 10e-15 * np.gradient(voltage, time)
    value = sampler.average_capacitance(time, current, voltage, 2e-9, 2e-9, 8)
    assert value == pytest.approx(10e-15, rel=1e-3)


def test_average_capacitance_ignores_clocked_charge():
    time = np.linspace(0, 20e-9, 40001)
    voltage = 1.0 + 1e7 * time
    kick = 50e-15 * 2 * np.pi / 2e-9 * np.cos(2 * np.pi * time / 2e-9)
    current = 5e-15 * 1e7 + kick
    value = sampler.average_capacitance(time, current, voltage, 2e-9, 2e-9, 8)
    assert value == pytest.approx(5e-15, rel=1e-2)


def test_average_capacitance_needs_a_moving_input():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError):
        sampler.average_capacitance(time, np.zeros_like(time), np.ones_like(time), 2e-9, 2e-9, 8)
    with pytest.raises(ValueError):
        sampler.average_capacitance(time, np.zeros_like(time), time, 2e-9, 2e-9, 20)


# DAC transfer

def test_dac_linearity_finds_the_largest_step():
    levels = np.arange(64) * 5e-3
    levels[40:] += 2e-3
    monotonic, step = sampler.dac_linearity(np.arange(64), levels)
    assert monotonic
    assert step == pytest.approx(7e-3)


def test_dac_linearity_flags_a_reversal_in_either_order():
    levels = np.arange(8) * 1.0
    levels[5] = 3.5
    assert not sampler.dac_linearity(np.arange(8), levels)[0]
    assert not sampler.dac_linearity(np.arange(8)[::-1], levels[::-1])[0]


def test_dac_linearity_rejects_missing_codes():
    with pytest.raises(ValueError):
        sampler.dac_linearity([0, 1, 3], [0.0, 1.0, 2.0])


# Demux words

def test_expected_words_follow_the_phase_order():
    bits = np.zeros(16, dtype=int)
    bits[1] = 1
    bits[8 + 6] = 1
    word = sampler.expected_words(bits, 2)[0]
    assert word["e0"] == 1 and word["d0"] == 0
    assert word["d7"] == 1 and word["r1"] == 0
    assert sum(word.values()) == 2


# Clock pin charge

def test_clock_pin_charge_of_a_plain_capacitor():
    time, wave = square(2e-9, 50e-12, 1.8, 4)
    current = 20e-15 * np.gradient(wave, time)
    edges = sampler.crossings(time, wave, 0.9, "rise")
    charge = sampler.clock_pin_charge(time, current, edges[1:], 100e-12, 400e-12)
    assert charge / 1.8 == pytest.approx(20e-15, rel=2e-2)


def test_clock_pin_charge_rejects_a_window_off_the_end():
    time, wave = square(2e-9, 50e-12, 1.8, 2)
    with pytest.raises(ValueError):
        sampler.clock_pin_charge(time, np.zeros_like(time), [time[-1] - 50e-12], 100e-12, 400e-12)
    with pytest.raises(ValueError):
        sampler.clock_pin_charge(time, np.zeros_like(time), [], 100e-12, 400e-12)


def test_aperture_centre_of_a_linear_window():
    times = np.arange(0, 221, 20) * 1e-12
    weights = np.clip(1 - (times - 60e-12) / 80e-12, 0, 1)
    assert sampler.aperture_centre(times, weights) == pytest.approx(100e-12, rel=1e-6)


def test_aperture_centre_moves_with_the_window():
    times = np.arange(0, 221, 20) * 1e-12
    early = np.clip(1 - (times - 20e-12) / 80e-12, 0, 1)
    late = np.clip(1 - (times - 100e-12) / 80e-12, 0, 1)
    assert sampler.aperture_centre(times, late) - sampler.aperture_centre(times, early) == pytest.approx(80e-12, rel=1e-6)


def test_aperture_centre_rejects_a_rising_sweep():
    times = np.arange(0, 221, 20) * 1e-12
    with pytest.raises(ValueError):
        sampler.aperture_centre(times, np.linspace(0, 1, times.size))
