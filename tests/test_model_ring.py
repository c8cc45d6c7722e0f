"""Ring model tests"""
import numpy as np
import pytest

from model import parameters, ring
from test_model_parameters import linear_parameters

BASE = 450e-6


def proportional(stretch=None, fine_span=0.05):
    """Frequency exactly 1e12 Hz/A times the tail, bands 3% apart, fine spans of 5%

    stretch maps a band to its own fine span.
    """
    table = linear_parameters()
    low = [BASE * 1.03 ** band for band in range(16)]
    spans = [(stretch or {}).get(band, fine_span) for band in range(16)]
    table["ring"].update(tail_fine0_a=low, tail_fine255_a=[a * (1 + s) for a, s in zip(low, spans)],
                         freq_current_a=[1e-6, 1e-3], freq_hz=[[1e6, 1e9]] * 16)
    return parameters.load(table).ring


def test_tail_current_interpolates_in_fine():
    table = linear_parameters()
    table["ring"]["tail_fine0_a"][3] = 140e-6
    table["ring"]["tail_fine255_a"][3] = 145e-6
    ring_params = parameters.load(table).ring
    assert ring.tail_current(ring_params, 3, 51) == pytest.approx(141e-6, rel=1e-12)
    assert ring.tail_current(ring_params, 3, 0) == pytest.approx(140e-6, rel=1e-12)
    assert ring.tail_current(ring_params, 3, 255) == pytest.approx(145e-6, rel=1e-12)


def test_frequency_follows_log_log_fit_and_end_slopes():
    table = linear_parameters()
    table["ring"].update(freq_current_a=[100e-6, 200e-6, 400e-6], freq_hz=[[400e6, 600e6, 700e6]] * 16)
    ring_params = parameters.load(table).ring
    assert ring.ideal_hz(ring_params, 4, 100e-6 * np.sqrt(2)) == pytest.approx(400e6 * np.sqrt(1.5))
    assert ring.ideal_hz(ring_params, 4, 50e-6) == pytest.approx(400e6 / 1.5)
    assert ring.ideal_hz(ring_params, 4, 800e-6) == pytest.approx(700e6 * 7 / 6)


def test_each_band_takes_its_own_row():
    # Capacitor bands: one tail current, band 9 runs 3% faster than band 8
    table = linear_parameters()
    rows = [[400e6 * 1.03 ** band, 600e6 * 1.03 ** band] for band in range(16)]
    table["ring"].update(tail_fine0_a=[150e-6] * 16, tail_fine255_a=[160e-6] * 16,
                         freq_current_a=[100e-6, 200e-6], freq_hz=rows)
    ring_params = parameters.load(table).ring
    ratio = ring.frequency_hz(ring_params, 9, 100) / ring.frequency_hz(ring_params, 8, 100)
    assert ratio == pytest.approx(1.03, rel=1e-12)
    assert ring.fine_for(ring_params, 9, ring.frequency_hz(ring_params, 9, 77)) == pytest.approx(77)
    edges = ring.band_edges_hz(ring_params)
    assert edges[15, 0] / edges[0, 0] == pytest.approx(1.03 ** 15)


def test_supply_offset_scales_the_frequency():
    table = linear_parameters()
    assert ring.frequency_hz(parameters.load(table).ring, 5, 0) == pytest.approx(500e6, rel=1e-12)
    table["ring"]["supply_offsets"] = [dict(band=5, fine=0, ppm=-4600.0)]
    assert ring.frequency_hz(parameters.load(table).ring, 5, 0) == pytest.approx(500e6 * (1 - 4600e-6),
                                                                                 rel=1e-12)


def test_supply_offset_follows_the_tail_current_between_two_bands():
    # Band 5 fine 0 draws 150 uA and band 6 fine 0 draws 155.1 uA; the offset runs along that line
    table = linear_parameters()
    table["ring"]["supply_offsets"] = [dict(band=6, fine=0, ppm=-2400.0), dict(band=5, fine=0, ppm=-800.0)]
    held = parameters.load(table).ring
    low, high = held.tail_a(5, 0), held.tail_a(6, 0)
    assert high / low == pytest.approx(1.034)
    assert ring.supply_offset_ppm(held, low) == pytest.approx(-800.0)
    assert ring.supply_offset_ppm(held, high) == pytest.approx(-2400.0)
    assert ring.supply_offset_ppm(held, (low + high) / 2) == pytest.approx(-1600.0)
    assert ring.supply_offset_ppm(held, low / 2) == pytest.approx(-800.0)
    assert ring.supply_offset_ppm(held, high * 2) == pytest.approx(-2400.0)
    assert np.allclose(ring.supply_offset_ppm(held, np.array([low, high])), [-800.0, -2400.0])

    # The frequency and its inverse carry the offset at their own current
    ideal = ring.ideal_hz(held, 6, high)
    assert ring.frequency_hz(held, 6, 0) == pytest.approx(ideal * (1 - 2400e-6), rel=1e-12)
    fine = 77
    assert ring.fine_for(held, 5, ring.frequency_hz(held, 5, fine)) == pytest.approx(fine, abs=1e-6)
    edges = ring.band_edges_hz(held)
    assert edges[6, 0] == pytest.approx(ideal * (1 - 2400e-6), rel=1e-12)


def test_overlap_of_even_bands():
    # Band b spans a to 1.05 a and band b + 1 starts at 1.03 a
    overlaps = ring.band_overlaps_percent(proportional())
    assert overlaps.size == 15
    assert np.allclose(overlaps, 100 * 0.02 / 1.04)


@pytest.mark.parametrize("stretch, band, percent", [
    ({2: 0.045, 12: 0.04}, 12, 100 * 0.01 / 1.035),
    ({2: 0.04, 12: 0.045}, 2, 100 * 0.01 / 1.035),
])
def test_smallest_overlap_picks_the_worst_pair_in_either_order(stretch, band, percent):
    found, worst = ring.smallest_overlap_percent(proportional(stretch))
    assert worst == band
    assert found == pytest.approx(percent)


def test_gap_between_bands_is_negative():
    found, worst = ring.smallest_overlap_percent(proportional({7: 0.02}))
    assert worst == 7
    assert found == pytest.approx(-100 * 0.01 / 1.025)


def test_fine_code_and_band_choice_for_500_mhz():
    ring_params = proportional()

    # 500 uA in band 3 (from 450 uA * 1.03^3) and band 2
    fine3 = 255 * (500e-6 / (BASE * 1.03 ** 3) - 1) / 0.05
    fine2 = 255 * (500e-6 / (BASE * 1.03 ** 2) - 1) / 0.05
    assert ring.fine_for(ring_params, 3, 500e6) == pytest.approx(fine3)
    assert ring.end_distance(ring_params, 2, 500e6) == pytest.approx(255 - fine2)
    assert ring.end_distance(ring_params, 3, 500e6) == pytest.approx(fine3)
    assert ring.end_distance(ring_params, 4, 500e6) < 0
    assert ring.best_band(ring_params, 500e6) == 3


def test_spare_at_both_ends_of_the_range():
    below, above = ring.spare_percent(proportional(), 500e6)
    assert below == pytest.approx(10.0)
    assert above == pytest.approx(100 * (BASE * 1.03 ** 15 * 1.05 * 1e12 / 500e6 - 1))


@pytest.mark.parametrize("band, fine", [(16, 0), (-1, 0), (0, 256), (0, 1.5)])
def test_codes_out_of_range_raise(band, fine):
    with pytest.raises(ValueError):
        ring.frequency_hz(proportional(), band, fine)


# Fine step and span against the band step

def banked(spans=None, unit=0.03, fine_span=0.16):
    """Capacitor bands on one tail line: f = 1e12 Hz/A * I / (1 + unit * (15 - band))"""
    table = linear_parameters()
    spans = spans or {}
    low = [BASE] * 16
    high = [BASE * (1 + spans.get(band, fine_span)) for band in range(16)]
    rows = [[1e6 / (1 + unit * (15 - band)), 1e9 / (1 + unit * (15 - band))] for band in range(16)]
    table["ring"].update(tail_fine0_a=low, tail_fine255_a=high, freq_current_a=[1e-6, 1e-3], freq_hz=rows)
    return parameters.load(table).ring


def test_fine_step_of_a_linear_ring():
    # Frequency proportional to current: the largest step is the first code's
    steps = ring.fine_steps_ppm(banked())
    assert steps.shape == (16,)
    assert steps == pytest.approx(1e6 * 0.16 / 255)


def test_band_step_and_span_known_answers():
    spans = ring.fine_spans_percent(banked())
    assert spans == pytest.approx(16.0)
    steps = ring.band_steps_percent(banked())
    assert steps.size == 15
    assert steps[14] == pytest.approx(3.0)
    assert steps[0] == pytest.approx(100 * (1 + 0.03 * 15) / (1 + 0.03 * 14) - 100)
    excess, band = ring.span_over_step_percent(banked())
    assert band == 14
    assert excess == pytest.approx(13.0)


@pytest.mark.parametrize("spans, band", [({3: 0.05, 9: 0.06}, 3), ({3: 0.06, 9: 0.05}, 9)])
def test_span_over_step_picks_the_worst_band_in_either_order(spans, band):
    excess, worst = ring.span_over_step_percent(banked(spans))
    assert worst == band
    assert excess == pytest.approx(5.0 - ring.band_steps_percent(banked(spans))[band])


def test_fine_step_picks_the_widest_band():
    steps = ring.fine_steps_ppm(banked({6: 0.32}))
    assert int(np.argmax(steps)) == 6
    assert steps[6] == pytest.approx(1e6 * 0.32 / 255)


def test_fine_step_rejects_a_garbled_table():
    with pytest.raises(ValueError):
        ring.fine_steps_ppm({"ring": "garbled"})


def test_fine_step_follows_the_power_of_the_current():
    # f ~ I^0.25 in every band: the first of 255 equal current steps over a 16% span
    table = linear_parameters()
    rows = [[1e9 * (1e-6) ** 0.25 / 1.03 ** (15 - band), 1e9 * (1e-3) ** 0.25 / 1.03 ** (15 - band)]
            for band in range(16)]
    table["ring"].update(tail_fine0_a=[BASE] * 16, tail_fine255_a=[BASE * 1.16] * 16,
                         freq_current_a=[1e-6, 1e-3], freq_hz=rows)
    steps = ring.fine_steps_ppm(parameters.load(table).ring)
    assert steps == pytest.approx(1e6 * ((1 + 0.16 / 255) ** 0.25 - 1))
    assert steps[0] == pytest.approx(156.8, abs=0.1)


# Step response

WORD = 8e-9


def step(time_s, fraction, slow_tau_s):
    return parameters.Step(np.array(time_s, dtype=float), np.array(fraction, dtype=float), slow_tau_s)


def lag(dead_s, lag_s):
    entry = ring.lag_step(dead_s, lag_s)
    return step(entry["time_s"], entry["fraction"], entry["slow_tau_s"])


def test_step_fraction_interpolates_then_decays():
    kicked = step([10e-9, 20e-9, 40e-9], [-0.1, 0.5, 0.9], 50e-9)
    times = [-1e-9, 0.0, 5e-9, 15e-9, 40e-9, 90e-9]
    expected = [0.0, 0.0, -0.05, 0.2, 0.9, 1 - 0.1 * np.exp(-1)]
    assert ring.step_fraction(kicked, times) == pytest.approx(expected, abs=1e-12)


def test_lag_of_two_words_gives_known_deficits():
    deficits, tail, ratio = ring.step_kernel(lag(0.0, 2 * WORD), WORD)
    expected = 2 * (1 - np.exp(-0.5)) * np.exp(-np.arange(4) / 2)
    assert deficits == pytest.approx(expected[:1], rel=1e-6)
    assert tail == pytest.approx(expected[1], rel=1e-6)
    assert ratio == pytest.approx(np.exp(-0.5), rel=1e-12)


def test_dead_time_holds_whole_words():
    deficits, tail, _ = ring.step_kernel(lag(WORD, 0.0), WORD)
    assert deficits == pytest.approx([1.0, 0.0], abs=1e-12)
    assert tail == 0.0


def test_slow_tail_continues_from_the_last_point():
    response = ring.StepResponse(step([8e-9, 16e-9], [0.5, 0.8], 40e-9), WORD)
    frequencies = [response.advance(100.0)] + [response.advance(110.0) for _ in range(30)]
    slow = 0.2 * 5 * (1 - np.exp(-0.2)) * np.exp(-0.2 * np.arange(28))
    deficits = np.concatenate([[0.75, 0.35], slow])
    assert frequencies[0] == 100.0
    assert frequencies[1:] == pytest.approx(110 - 10 * deficits[:30], rel=1e-12)


def test_two_steps_superpose():
    response = ring.StepResponse(lag(0.0, 2 * WORD), WORD)
    settled = [500.0] + [510.0] * 3 + [490.0] * 9
    frequencies = np.array([response.advance(f) for f in settled])
    deficit = 2 * (1 - np.exp(-0.5)) * np.exp(-np.arange(12) / 2)
    expected = np.array(settled, dtype=float)
    expected[1:] -= 10 * deficit
    expected[4:] += 20 * deficit[:9]
    assert frequencies == pytest.approx(expected, rel=1e-7)


def test_response_at_once_is_the_settled_frequency():
    response = ring.StepResponse(lag(0.0, 0.0), WORD)
    assert response.instant
    for f in (500e6, 500.1e6, 499.7e6, 499.7e6, 503e6):
        assert response.advance(f) == f


def test_history_carries_over_scaled():
    first = ring.StepResponse(lag(WORD, 2 * WORD), WORD)
    second = ring.StepResponse(lag(WORD, 2 * WORD), WORD)
    for f in (100.0, 110.0, 110.0):
        first.advance(f)
    second.take(first, scale=2.0)
    assert second.advance(220.0) == pytest.approx(2 * first.advance(110.0), rel=1e-12)


@pytest.mark.parametrize("word_s", [0.0, -8e-9, float("nan")])
def test_kernel_rejects_a_bad_word(word_s):
    with pytest.raises(ValueError):
        ring.step_kernel(lag(0.0, WORD), word_s)


@pytest.mark.parametrize("dead_s, lag_s", [(-1e-9, 0.0), (0.0, -1e-9), (float("nan"), 0.0)])
def test_lag_step_rejects_bad_times(dead_s, lag_s):
    with pytest.raises(ValueError):
        ring.lag_step(dead_s, lag_s)


def test_ring_without_a_step_has_no_response():
    table = proportional()
    bare = parameters.Ring(table.tail_fine0_a, table.tail_fine255_a, table.freq_current_a, table.freq_hz,
                           (parameters.Offset(0, 0, 0.0),))
    with pytest.raises(ValueError, match="ring.step"):
        ring.StepResponse(bare, WORD)
