"""Lane timing and bit comparison"""
import numpy as np
import pytest

from support import lane, prbs

UI = lane.UI


# Driver start against the sampling instants

def test_driver_delay_puts_centre_on_clock():
    delay = lane.driver_delay(first_edge=300e-12, aperture=30e-12, latency=7460e-12)
    centre = delay + 7460e-12
    slip = (centre - (300e-12 + 30e-12)) / UI
    assert slip == pytest.approx(round(slip), abs=1e-6)
    assert delay >= 1e-9
    assert delay < 1e-9 + UI


def test_driver_delay_moves_with_aperture_sign():
    early = lane.driver_delay(300e-12, 0.0, 7460e-12)
    late = lane.driver_delay(300e-12, 40e-12, 7460e-12)
    assert ((late - early) / UI) % 1.0 == pytest.approx(40e-12 / UI, abs=1e-6)


# Reading the demux words

def _words(bits, period=4e-9, vdd=1.8, step=10e-12):
    words = np.asarray(bits).reshape(-1, 8)
    t = np.arange(0, (len(words) + 1) * period, step)
    clock = np.where((t % period) < period / 2, 0.0, vdd)
    waves = []
    for k in range(8):
        # Each word changes at the falling clock edge, half a period before its rising edge
        index = np.clip((t // period).astype(int), 0, len(words) - 1)
        waves.append(words[index, k] * vdd)
    return t, clock, waves


def test_read_words_in_time_order():
    bits = prbs.prbs7(64)
    t, clock, waves = _words(bits)
    read, edges = lane.read_words(t, clock, waves, 1.8, skip=0)
    assert np.array_equal(read[:64], bits)
    assert edges[1] - edges[0] == pytest.approx(4e-9, rel=1e-3)


def test_read_words_needs_a_clock_edge():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(ValueError):
        lane.read_words(t, np.zeros_like(t), [np.zeros_like(t)] * 8, 1.8)


# Comparing with the sent bits

def test_compare_counts_errors_in_checked_bits_only():
    sent = prbs.prbs7(175)
    received = sent[3:].copy()
    received[0] ^= 1                     # a warm-up bit, not checked
    received[40] ^= 1                    # sent index 43, checked
    received[41] ^= 1                    # sent index 44, checked
    found = lane.compare(received, sent)
    assert found["offset"] == 3
    assert found["checked"] == 127
    assert found["errors"] == 2


def test_compare_reports_missing_bits():
    sent = prbs.prbs7(175)
    received = sent[60:].copy()          # sent bits 16 to 59 never arrived
    found = lane.compare(received, sent)
    assert found["checked"] == 127 - 44
    assert found["errors"] == 0


def test_compare_sees_an_inverted_stream():
    sent = prbs.prbs7(175)
    found = lane.compare(1 - sent[2:], sent)
    assert found["errors"] > 40


def test_compare_refuses_a_short_stream():
    sent = prbs.prbs7(175)
    with pytest.raises(ValueError):
        lane.compare(sent[:50], sent)


# Sampling phase against the eye centre

def test_circular_offset_sign_and_wrap():
    assert lane.circular_offset([0.62, 0.64], 0.5) == pytest.approx(0.13, abs=1e-9)
    assert lane.circular_offset([0.38, 0.36], 0.5) == pytest.approx(-0.13, abs=1e-9)
    assert lane.circular_offset([0.98, 0.04], 0.05) == pytest.approx(-0.04, abs=1e-9)


# Codes for a tail current

def test_nearest_codes_hits_the_current_and_keeps_room():
    from support import ring
    for band, fine in ((0, 128), (5, 40), (10, 250), (15, 128)):
        factor = ring.current_factor(band, fine)
        found = lane.nearest_codes(factor)
        assert abs(ring.current_factor(*found) / factor - 1) <= ring.FINE_SPAN
        assert 0 <= found[1] <= 255


def test_nearest_codes_prefers_the_middle_of_a_fine_range():
    from support import ring
    factor = ring.current_factor(5, 128)
    band, fine = lane.nearest_codes(factor)
    assert 64 <= fine <= 191


def test_nearest_codes_refuses_a_current_out_of_range():
    from support import ring
    with pytest.raises(ValueError):
        lane.nearest_codes(0.5 * ring.current_factor(0, 0))
    with pytest.raises(ValueError):
        lane.nearest_codes(2.0 * ring.current_factor(15, 255))
