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


# Bench ring and clocked samplers

def test_ring_phase_points_start_at_the_common_level_and_follow_the_phase():
    print("ring phases: common level until the first crossing, then a sine rising for p0..p3")
    period = lane.RING_PERIOD
    for k in range(8):
        times, volts = lane.ring_phase_points(k, first_rise=50e-12)
        lag = 50e-12 + k * period / 8
        crossing = lag % (period / 2)
        assert times[0] == 0 and volts[0] == lane.RING_COMMON
        assert times[1] == pytest.approx(crossing) and volts[1] == lane.RING_COMMON
        assert times[-1] == pytest.approx(crossing + period)
        top = np.interp(crossing + period / 4, times, volts)
        sign = 1 if k < 4 else -1
        assert top - lane.RING_COMMON == pytest.approx(sign * lane.RING_PEAK, rel=1e-6)
        assert np.interp(crossing + period / 2, times, volts) == pytest.approx(lane.RING_COMMON)


def test_ring_phase_points_reject_bad_input():
    print("ring phases: node 8, a negative start or too few points raise")
    for args in ((8,), (-1,), (0, -1e-12), (0, 0.0, 0.0), (0, 0.0, 2e-9, 4)):
        with pytest.raises(ValueError):
            lane.ring_phase_points(*args)


def test_clocked_samplers_as_in_the_lane():
    print("clocked samplers: 8 buffers on opposite ring nodes, data on even and edge on odd phases")
    text = lane.clocked_samplers("c0 c1 c2 c3 c4 c5", "vddc", "vssc")
    lines = text.splitlines()
    for k in range(8):
        assert f"xck{k} p{k} p{(k + 4) % 8} clk{k} vddc vssc clock_buffer" in lines
        source = [line for line in lines if line.startswith(f"vring{k} ")][0]
        times, _ = lane.ring_phase_points(k)
        assert source.endswith(f"r={times[-1] - lane.RING_PERIOD:.6g}")
    data = [line for line in lines if line.startswith("xsd")]
    edge = [line for line in lines if line.startswith("xse") and not line.startswith("xserr")]
    assert [line.split()[3] for line in data] == ["clk0", "clk2", "clk4", "clk6"]
    assert [line.split()[3] for line in edge] == ["clk1", "clk3", "clk5", "clk7"]
    assert "xdac c0 c1 c2 c3 c4 c5 thrp thrn vddc vssc threshold_dac" in lines
    assert "xserr y0p y0n thrp thrn clk0 sq8 sqb8 vddc vssc error_sampler" in lines


def test_pulse_latency_takes_the_one_run_less_the_zero_run(monkeypatch, tmp_path):
    print("pulse latency: kickback common to both runs cancels, the known pulse and its latency remain")
    spu = 50
    start = lane.PULSE_DELAY + lane.PULSE_LEAD * UI
    t = np.arange(0, lane.PULSE_DELAY + (lane.PULSE_LEAD + lane.PULSE_SPAN) * UI + 20e-12, 2e-12)
    kick = 0.01 * np.sign(np.sin(2 * np.pi * t / 250e-12))
    centre = start + 7.3e-9
    pulse = 0.2 * np.exp(-((t - centre) / 150e-12) ** 2)
    runs = {}

    def fake_run(deck, folder, name):
        runs[name] = deck
        assert f"write {name}.raw" in deck

    def fake_read(path):
        level = 1 if str(path).endswith("frontend1.raw") else 0
        return {"time": t, "v(y0p)": kick + level * pulse / 2, "v(y0n)": -level * pulse / 2}

    monkeypatch.setattr(lane, "frontend_deck", lambda codes, bits, delay, tstop, raw: f"write {raw}\n{bits}")
    monkeypatch.setattr(lane.spice, "run", fake_run)
    monkeypatch.setattr(lane.spice, "read_raw", fake_read)
    bits = prbs.prbs7(lane.WARMUP + lane.CHECKED, lane.SEED)
    found = lane.pulse_latency(tmp_path, dict(main=24, post=14, band=5, fine=117, thr=24), bits, spu)
    assert sorted(runs) == ["frontend0", "frontend1"]
    assert found["main"] == pytest.approx(0.2, abs=1e-3)
    assert found["peak_latency"] == pytest.approx(7.3e-9, abs=UI / spu)
    assert found["latency"] == pytest.approx(7.3e-9, abs=UI / spu)
    assert found["height"] == pytest.approx(0.2, abs=2e-3)
