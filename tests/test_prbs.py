"""PRBS source tests"""
import re

import numpy as np
import pytest

from support import prbs


def runs(bits):
    edges = np.flatnonzero(np.diff(bits)) + 1
    bounds = np.concatenate([[0], edges, [len(bits)]])
    return [(int(bits[a]), int(b - a)) for a, b in zip(bounds[:-1], bounds[1:])]


def parse_pwl(text):
    assert text.startswith("pwl(") and text.endswith(")")
    words = text[4:-1].replace("\n+", " ").split()
    numbers = np.array([float(w) for w in words])
    return numbers[0::2], numbers[1::2]


# prbs7

def test_prbs7_first_bits_from_all_ones_seed():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert prbs.prbs7(len(expected)).tolist() == expected


def test_prbs7_follows_x7_x6_recurrence_not_its_reciprocal():
    bits = prbs.prbs7(400).astype(int)
    n = np.arange(7, len(bits))
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])
    assert not np.array_equal(bits[n], bits[n - 1] ^ bits[n - 7])


def test_prbs7_period_is_127_with_64_ones():
    bits = prbs.prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    for shorter in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shorter))


def test_prbs7_longest_runs_are_seven_ones_and_six_zeros():
    found = runs(prbs.prbs7(127 + 14)[7:134])
    assert max(length for value, length in found if value == 1) == 7
    assert max(length for value, length in found if value == 0) == 6


def test_prbs7_other_seed_is_a_rotation():
    base = prbs.prbs7(127)
    other = prbs.prbs7(127, seed=0x2A)
    assert not np.array_equal(base, other)
    assert any(np.array_equal(np.roll(base, k), other) for k in range(127))


def test_prbs7_every_seed_gives_a_distinct_phase():
    starts = {prbs.prbs7(7, seed=s).tobytes() for s in range(1, 128)}
    assert len(starts) == 127


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, True, None, "7f"])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [0, -5, 2.0, None])
def test_prbs7_rejects_bad_count(count):
    with pytest.raises(ValueError):
        prbs.prbs7(count)


# pwl_points

def test_pwl_points_places_edges_on_bit_boundaries():
    ui, rise, delay = 500e-12, 100e-12, 200e-12
    times, values = prbs.pwl_points([1, 0, 0, 1], ui, rise, 0.9, 0.5, delay=delay)
    expected_times = [0.0, 650e-12, 750e-12, 1650e-12, 1750e-12, 2200e-12]
    expected_values = [0.9, 0.9, 0.5, 0.5, 0.9, 0.9]
    assert np.allclose(times, expected_times, rtol=0, atol=1e-18)
    assert np.allclose(values, expected_values, rtol=0, atol=1e-12)


def test_pwl_points_levels_at_centres_and_midpoint_at_boundaries():
    bits = prbs.prbs7(60)
    ui, rise, delay = 500e-12, 80e-12, 30e-12
    times, values = prbs.pwl_points(bits, ui, rise, 1.1, 0.7, delay=delay)
    centres = delay + (np.arange(len(bits)) + 0.5) * ui
    assert np.allclose(np.interp(centres, times, values), np.where(bits == 1, 1.1, 0.7))
    change = np.flatnonzero(np.diff(bits)) + 1
    boundaries = delay + change * ui
    assert np.allclose(np.interp(boundaries, times, values), 0.9)
    assert times[-1] == pytest.approx(delay + len(bits) * ui)
    assert np.all(np.diff(times) > 0)


def test_pwl_points_full_ui_rise_shares_corner_points():
    times, values = prbs.pwl_points([1, 0, 1, 0], 1.0, 1.0, 1.0, -1.0)
    assert np.allclose(times, [0.0, 0.5, 1.5, 2.5, 3.5, 4.0])
    assert np.allclose(values, [1, 1, -1, 1, -1, -1])


def test_pwl_points_allows_an_inverted_leg():
    times, values = prbs.pwl_points([1, 0], 1.0, 0.2, 0.5, 0.9)
    assert values[0] == 0.5 and values[-1] == 0.9


@pytest.mark.parametrize("bits, ui, rise, delay", [
    ([1, 0], 1.0, 0.0, 0.0),
    ([1, 0], 1.0, 1.5, 0.0),
    ([1, 0], -1.0, 0.1, 0.0),
    ([1, 0], float("nan"), 0.1, 0.0),
    ([1, 0], 1.0, 0.1, -0.5),
    ([1, 2], 1.0, 0.1, 0.0),
    ([], 1.0, 0.1, 0.0),
    ([[1, 0]], 1.0, 0.1, 0.0),
])
def test_pwl_points_rejects_bad_arguments(bits, ui, rise, delay):
    with pytest.raises(ValueError):
        prbs.pwl_points(bits, ui, rise, 1.0, 0.0, delay=delay)


# pwl_text

def test_pwl_text_round_trips_to_a_femtosecond():
    times, values = prbs.pwl_points(prbs.prbs7(200), 500e-12, 37.3e-12, 0.95, 0.45, delay=1.234567e-9)
    text = prbs.pwl_text(times, values)
    parsed_times, parsed_values = parse_pwl(text)
    assert np.max(np.abs(parsed_times - times)) <= 0.5e-15
    assert np.allclose(parsed_values, values, rtol=0, atol=1e-9)


def test_pwl_text_uses_continuation_lines_of_sane_width():
    times, values = prbs.pwl_points(prbs.prbs7(127), 500e-12, 50e-12, 0.9, 0.5)
    lines = prbs.pwl_text(times, values).split("\n")
    assert len(lines) > 10
    assert all(line.startswith("+ ") for line in lines[1:])
    assert max(len(line) for line in lines) < 120


def test_pwl_text_short_form():
    assert prbs.pwl_text([0, 1e-10], [0.5, 0.9]) == "pwl(0 0.5 1e-10 0.9)"
    assert re.fullmatch(r"pwl\(0 0\.5 1\.23456789e-07 -0\.25\)",
                        prbs.pwl_text([0, 1.23456789e-7], [0.5, -0.25]))


@pytest.mark.parametrize("times, values", [
    ([0, 2e-10, 1e-10], [0, 1, 0]),
    ([0, 1e-10, 1e-10 + 1e-16], [0, 1, 0]),
    ([0, 1e-10], [0, 1, 0]),
    ([0, float("nan")], [0, 1]),
    ([], []),
    ([-1e-10, 0], [0, 1]),
])
def test_pwl_text_rejects_garbled_points(times, values):
    with pytest.raises(ValueError):
        prbs.pwl_text(times, values)
