"""Post code of the largest margin and rescaled channels"""
import json
from pathlib import Path

import numpy as np
import pytest

from model import adapt
from support import training
from test_model_parameters import linear_parameters, rect_pulse

CASE = Path(__file__).resolve().parent / "cases" / "model_tt.json"


def cancelling(first_post_cursor=0.2):
    """Linear taps on a pulse whose first post-cursor the post tap cancels at code 16"""
    return linear_parameters(rect_pulse([1.0, first_post_cursor]))


def test_margins_peak_where_the_post_tap_cancels_the_post_cursor():
    margins = adapt.post_margins(cancelling(), 24)

    # Ones at 0.5 - |0.2 - 0.0125 p| / 2 - 0.0125 p * 0.2 / 2
    expected = [0.5 - abs(0.2 - 0.0125 * p) / 2 - 0.00125 * p for p in range(32)]
    assert margins == pytest.approx(expected, abs=1e-9)
    assert int(np.argmax(margins)) == 16


@pytest.mark.parametrize("trained, error", [(16, 0), (15, -1), (18, 2)])
def test_error_is_trained_less_best(trained, error):
    found = adapt.post_code_error(cancelling(), dict(main=24, post=trained))
    assert found["best_post"] == 16
    assert found["post_code_error"] == error
    assert found["best_margin_v"] == found["largest_margin_v"] == pytest.approx(0.48)
    assert found["trained_margin_v"] == pytest.approx(found["margins_v"][trained])


@pytest.mark.parametrize("low, high, best", [(0.30, 0.31, 12), (0.31, 0.30, 10)])
def test_larger_of_two_unequal_margins_wins_in_either_order(low, high, best):
    margins = np.full(32, 0.1)
    margins[10], margins[12] = low, high
    assert adapt.best_code(margins, 11) == (best, 11 - best)
    assert adapt.best_code(margins, 11, tolerance_v=0.0) == (best, 11 - best)


def test_tolerance_takes_the_nearest_code_of_a_flat_top():
    margins = np.full(32, 0.1)
    margins[9:12] = [0.1590, 0.1591, 0.1592]
    assert adapt.best_code(margins, 8, tolerance_v=0.0) == (11, -3)
    assert adapt.best_code(margins, 8) == (9, -1)
    assert adapt.best_code(margins, 8, tolerance_v=1.5e-4) == (10, -2)


@pytest.mark.parametrize("codes", [dict(main=24), dict(post=12), [24, 12], dict(main=24, post=32),
                                   dict(main=24, post=-1), dict(main=24, post="12"),
                                   dict(main=24, post=12.0), dict(main=40, post=12)])
def test_garbled_codes_raise(codes):
    with pytest.raises(ValueError):
        adapt.post_code_error(cancelling(), codes)


@pytest.mark.parametrize("margins, tolerance", [([0.1, float("nan"), 0.2], 0.0), ([], 0.0),
                                                ([[0.1, 0.2]], 0.0), ([0.1, 0.2], -1e-3)])
def test_garbled_margins_raise(margins, tolerance):
    with pytest.raises(ValueError):
        adapt.best_code(margins, 0, tolerance)


def test_garbled_parameters_raise():
    table = cancelling()
    del table["post_weight"]
    with pytest.raises(ValueError):
        adapt.post_code_error(table, dict(main=24, post=16))


def test_stripline_length_follows_the_loss():
    assert training.stripline_length(14.24) == pytest.approx(1.007, abs=2e-3)
    assert training.stripline_length(8.0) < training.stripline_length(20.0)
    with pytest.raises(ValueError):
        training.stripline_length(0.0)


def test_rescaled_channel_keeps_the_recorded_line_and_scales_others():
    table = json.loads(CASE.read_text())
    recorded = np.asarray(table["x0_pulse"]["volts"])
    same = np.asarray(training.rescaled_channel(table, 14.244)["x0_pulse"]["volts"])
    assert np.max(np.abs(same - recorded)) < 0.01 * recorded.max()

    # A longer line lowers and widens the pulse, a shorter one raises it
    longer = np.asarray(training.rescaled_channel(table, 20.0)["x0_pulse"]["volts"])
    shorter = np.asarray(training.rescaled_channel(table, 8.0)["x0_pulse"]["volts"])
    assert longer.max() < recorded.max() < shorter.max()
    assert longer.size == recorded.size == shorter.size
    assert table["x0_pulse"]["volts"] == recorded.tolist()
