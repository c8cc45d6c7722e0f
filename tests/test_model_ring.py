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
                         freq_current_a=[1e-6, 1e-3], freq_hz=[1e6, 1e9])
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
    table["ring"].update(freq_current_a=[100e-6, 200e-6, 400e-6], freq_hz=[400e6, 600e6, 700e6])
    ring_params = parameters.load(table).ring
    assert ring.ideal_hz(ring_params, 100e-6 * np.sqrt(2)) == pytest.approx(400e6 * np.sqrt(1.5))
    assert ring.ideal_hz(ring_params, 50e-6) == pytest.approx(400e6 / 1.5)
    assert ring.ideal_hz(ring_params, 800e-6) == pytest.approx(700e6 * 7 / 6)


def test_supply_offset_scales_the_frequency():
    table = linear_parameters()
    assert ring.frequency_hz(parameters.load(table).ring, 5, 0) == pytest.approx(500e6, rel=1e-12)
    table["ring"]["supply_offset_ppm"] = -4600.0
    assert ring.frequency_hz(parameters.load(table).ring, 5, 0) == pytest.approx(500e6 * (1 - 4600e-6),
                                                                                 rel=1e-12)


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
