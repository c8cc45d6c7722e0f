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


# Decisions slot by slot

def _sampler_waves(bits, first_edge, aperture, vdd=1.8, step=5e-12, skip=()):
    """Four data clocks a UI apart and their latched decisions of bits (bit k on clock k % 4)."""
    t = np.arange(0, first_edge + (len(bits) + 8) * UI, step)
    plot = {"time": t}
    for k in range(4):
        edges = first_edge + (np.arange(len(bits)) * UI)[k::4]
        clock = np.zeros_like(t)
        q = np.zeros_like(t)
        for n, edge in zip(range(k, len(bits), 4), edges):
            if n in skip:
                continue
            clock[(t >= edge) & (t < edge + UI)] = vdd
            q[(t >= edge + 0.4e-9) & (t < edge + 0.4e-9 + 4 * UI)] = vdd * bits[n]
        plot[f"v(xlane.clk{2 * k})"] = clock
        plot[f"v(xlane.sq{k})"] = q
    return t, plot


def test_slot_decisions_read_bits_and_phase():
    bits = prbs.prbs7(24)
    first_edge, aperture = 2e-9, 100e-12
    t, plot = _sampler_waves(bits, first_edge, aperture)
    slot_start = first_edge + aperture - 0.3 * UI
    found = lane.slot_decisions(t, plot, slot_start, 20, aperture, 1.8)
    assert [d[1] for d in found] == [int(b) for b in bits[:20]]
    assert all(d[0] == pytest.approx(0.3, abs=0.02) for d in found)


def test_slot_decisions_flag_an_empty_slot():
    bits = prbs.prbs7(24)
    t, plot = _sampler_waves(bits, 2e-9, 100e-12, skip=(5,))
    found = lane.slot_decisions(t, plot, 2e-9 + 100e-12 - 0.5 * UI, 20, 100e-12, 1.8)
    assert found[5] is None
    assert found[4] is not None and found[6] is not None


def test_slot_errors_count_wrong_and_missing_bits():
    sent = np.array([1, 0, 1, 1, 0, 0])
    decisions = [(0.5, 1), (0.5, 1), None, (0.5, 1), (0.5, 0), (0.5, 0)]
    assert lane.slot_errors(decisions, sent, 0, 6) == 2
    assert lane.slot_errors(decisions, sent, 3, 3) == 0
