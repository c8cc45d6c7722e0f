"""Lane timing and bit comparison"""
import json
from pathlib import Path

import numpy as np
import pytest

from support import lane, prbs, spice

UI = lane.UI


# Driver start against the sampling instants

def test_driver_delay_puts_centre_on_clock():
    delay = lane.driver_delay(first_edge=300e-12, aperture=30e-12, latency=7460e-12)
    centre = delay + 7460e-12
    slip = (centre - (300e-12 + 30e-12)) / UI
    assert slip == pytest.approx(round(slip), abs=1e-6)
    assert delay >= 1e-9
    assert delay < 1e-9 + UI


def test_driver_delay_may_start_before_the_deck():
    print("driver delay: with a negative minimum the earliest start at or after it, on the same phase")
    for minimum in (-4e-9, -4e-9 + 0.3e-12, 1e-9):
        delay = lane.driver_delay(first_edge=300e-12, aperture=30e-12, latency=7460e-12, minimum=minimum)
        slip = (delay + 7460e-12 - (300e-12 + 30e-12)) / UI
        assert slip == pytest.approx(round(slip), abs=1e-6)
        assert minimum <= delay < minimum + UI


def test_driver_delay_meets_the_instants_at_the_middle_bit():
    print("driver delay: with the ring 300 ppm off, bit 79 meets its firing and bit 0 sits 79 x 0.15 ps off its own")
    for sign in (-1, 1):
        period = 4 * UI * (1 + sign * 300e-6)
        delay = lane.driver_delay(300e-12, 30e-12, 7460e-12, period=period, middle=79)
        assert 1e-9 <= delay < 1e-9 + period / 4
        for bit, offset in ((79, 0.0), (0, -sign * 79 * 0.15e-12)):
            centre = delay + bit * UI + 7460e-12
            firing = 330e-12 + round((centre - 330e-12) / (period / 4)) * period / 4
            assert firing - centre == pytest.approx(offset, abs=1e-16)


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

def test_ring_phase_crossings_and_signs():
    print("ring phases: first crossing of the common level a period/8 apart, p0..p3 rising first")
    period = lane.RING_PERIOD
    for k in range(8):
        crossing, sign = lane.ring_phase(k, first_rise=50e-12)
        assert crossing == pytest.approx((50e-12 + k * period / 8) % (period / 2))
        assert sign == (1.0 if k < 4 else -1.0)
    # Past half a period the node falls first
    assert lane.ring_phase(0, first_rise=1.2e-9) == (pytest.approx(0.2e-9), -1.0)


def test_ring_phase_source_holds_the_common_level_then_follows_the_sine():
    print("ring phase source: sin(common, +-peak, 500 MHz, crossing), ngspice's sine held before its delay")
    for k in (0, 5):
        words = lane.ring_phase_source(k).split("sin(")[1].rstrip(")").split()
        common, peak, freq, delay, theta, phase = (float(w) for w in words)
        crossing, sign = lane.ring_phase(k)
        assert (common, peak, theta, phase) == (lane.RING_COMMON, sign * lane.RING_PEAK, 0, 0)
        assert freq == pytest.approx(1 / lane.RING_PERIOD) and delay == pytest.approx(crossing)

        # As ngspice evaluates it: the common level up to the delay, the peak a quarter period later
        def value(t):
            return common + (peak * np.sin(2 * np.pi * freq * (t - delay)) if t > delay else 0.0)
        assert value(0.0) == lane.RING_COMMON
        assert value(crossing + lane.RING_PERIOD / 4) - common == pytest.approx(sign * lane.RING_PEAK)


def test_ring_phase_rejects_bad_input():
    print("ring phases: node 8, a negative start or a zero period raise")
    for args in ((8,), (-1,), (0, -1e-12), (0, 0.0, 0.0)):
        with pytest.raises(ValueError):
            lane.ring_phase(*args)


def test_clocked_samplers_as_in_the_lane():
    print("clocked samplers: 8 buffers on opposite ring nodes, data on even and edge on odd phases")
    text = lane.clocked_samplers("c0 c1 c2 c3 c4 c5", "vddc", "vssc")
    lines = text.splitlines()
    for k in range(8):
        assert f"xck{k} p{k} p{(k + 4) % 8} clk{k} vddc vssc clock_buffer" in lines
        assert lane.ring_phase_source(k) in lines
    data = [line for line in lines if line.startswith("xsd")]
    edge = [line for line in lines if line.startswith("xse") and not line.startswith("xserr")]
    assert [line.split()[3] for line in data] == ["clk0", "clk2", "clk4", "clk6"]
    assert [line.split()[3] for line in edge] == ["clk1", "clk3", "clk5", "clk7"]
    assert "xdac c0 c1 c2 c3 c4 c5 thrp thrn vddc vssc threshold_dac" in lines
    assert "xserr y0p y0n thrp thrn clk0 sq8 sqb8 vddc vssc error_sampler" in lines


def _model_case():
    return json.loads((Path(__file__).parent / "cases" / "model_tt.json").read_text())


def test_model_eye_centre_follows_a_delayed_x0_pulse():
    print("model eye centre: 250 ps more delay in x0's pulse, a whole number of model samples, "
          "puts the centre 250 ps later")
    params = _model_case()
    codes = dict(main=24, post=14)
    bits = lane.sent_bits()
    centre, height = lane.model_eye_centre(params, codes, bits)
    assert 6e-9 < centre < 9e-9
    assert 0.05 < height < 0.3
    pulse = params["x0_pulse"]
    shift = int(round(250e-12 / pulse["dt_s"]))
    pulse["volts"] = [0.0] * shift + list(pulse["volts"])
    later, same = lane.model_eye_centre(params, codes, bits)
    assert later - centre == pytest.approx(250e-12, abs=1e-12)
    assert same == pytest.approx(height, rel=1e-3)


def test_model_eye_centre_rejects_missing_codes_and_short_patterns():
    params = _model_case()
    with pytest.raises((KeyError, ValueError)):
        lane.model_eye_centre(params, dict(main=24), lane.sent_bits())
    with pytest.raises(ValueError):
        lane.model_eye_centre(params, dict(main=24, post=14), lane.sent_bits()[:lane.WARMUP + 10])


# The channel's own run and the line's Thevenin equivalent at the pads

def pad_table(text):
    """(times, volts) of the bpad line's pwl(), as ngspice reads it"""
    body = text.split("bpad ", 1)[1].split("pwl(time,", 1)[1].split(")", 1)[0].replace("\n+", " ")
    numbers = [float(x) for x in body.split(",")]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_pad_source_drives_twice_the_incident_wave_behind_50_ohm():
    print("pad source: the incident wave in the table, each side twice its half behind 50 ohm, pads of 200 fF")
    t = np.linspace(0, 20e-9, 2001)
    v = 0.3 * np.sin(2 * np.pi * 1e9 * t) + 0.01
    text = lane.pad_source(t, v)
    times, volts = pad_table(text)
    assert times == pytest.approx(t, abs=1e-18) and volts == pytest.approx(v, abs=1e-6)
    lines = text.splitlines()
    # line_p - pad_k and pad_k - line_n each carry the whole wave, so the open-circuit difference is twice it
    assert "epad_p line_p pad_k pad_d 0 1" in lines and "epad_n pad_k line_n pad_d 0 1" in lines
    assert "rline_p line_p pad_p 50" in lines and "rline_n line_n pad_n 50" in lines
    # The sides return to ground through both coupling capacitors alone
    assert "cpad_k pad_k 0 2e-07" in lines
    assert [line.split()[0] for line in lines if "pad_k" in line.split()] == ["epad_p", "epad_n", "cpad_k"]
    assert "cpad_p p 0 2e-13" in lines and "cpad_n n 0 2e-13" in lines and "xpads pad_p pad_n pads" in lines
    assert not any(line.startswith("v") and "pwl" in line for line in lines)


def run_pads(tmp_path, drive, load, tstop):
    """The drive's lines into a load, run in ngspice: time, differential and common mode at the pads"""
    deck = "\n".join(["* pads on a bench load", drive, load, ".control", "save v(pad_p) v(pad_n)",
                      f"tran 1p {tstop:g} 0 10p", "write pads.raw", ".endc", ".end", ""])
    spice.run(deck, tmp_path, "pads")
    plot = spice.read_raw(tmp_path / "pads.raw")
    p, n = spice.wave(plot, "v(pad_p)"), spice.wave(plot, "v(pad_n)")
    return spice.wave(plot, "time"), p - n, (p + n) / 2


def test_pad_source_known_answers_in_ngspice(tmp_path):
    print("pad source in ngspice: a matched load gets the incident wave, an open end twice it, the common mode "
          "stays on the termination's vcm")
    t = np.linspace(0, 200e-9, 401)
    wave = 0.2 * np.sin(2 * np.pi * 10e6 * t)
    drive = lane.pad_source(t, wave)
    for ohms, gain in ((50, 1.0), (1e9, 2.0)):
        load = f"vcm vcm 0 1.3\nrtp pad_p vcm {ohms:g}\nrtn pad_n vcm {ohms:g}"
        time, differential, common = run_pads(tmp_path / f"load{ohms:g}", drive, load, 200e-9)
        # The 200 fF pads behind 25 ohm lag a 10 MHz wave by 5 ps, 0.03% of its peak
        assert differential == pytest.approx(gain * np.interp(time, t, wave), abs=2e-3 * gain * 0.2)
        assert common == pytest.approx(1.3, abs=1e-6)


@pytest.mark.parametrize("change", ["late_start", "falling", "nan", "short", "sizes"])
def test_pad_source_rejects_a_garbled_wave(change):
    t = np.linspace(0, 1e-9, 11)
    v = np.zeros(11)
    if change == "late_start":
        t = t + 1e-12
    elif change == "falling":
        t = t[::-1].copy()
    elif change == "nan":
        v[3] = np.nan
    elif change == "short":
        t, v = t[:1], v[:1]
    else:
        v = v[:5]
    with pytest.raises(ValueError):
        lane.pad_source(t, v)


def test_pad_deck_ends_the_line_in_a_matched_load():
    print("pad deck: driver and stripline into 50 ohm a side to ground, no pads and no kit device")
    deck = lane.pad_deck(prbs.prbs7(20, lane.SEED), 1e-9, 12e-9)
    lines = deck.splitlines()
    assert "xline ch_p ch_n line_p line_n stripline" in lines
    assert "rmatch_p line_p 0 50" in lines and "rmatch_n line_n 0 50" in lines
    assert not any(line.startswith(("xpads", "xterm", "xbuf", ".include", ".lib")) for line in lines)
    assert any(line.startswith("vdrv_p ") for line in lines) and "save v(line_p) v(line_n)" in lines
    assert f"tran 1p {12e-9 + lane.PAD_BEYOND:.9g} 0 {lane.MAX_STEP:g}" in lines


def test_pad_drive_refuses_a_garbled_channel_run(monkeypatch, tmp_path):
    print("pad drive: a channel run with a non-finite point or without the line's ends fails")
    time = np.linspace(0, 10e-9 + lane.PAD_BEYOND, 101)
    monkeypatch.setattr(lane.spice, "run", lambda deck, folder, name: None)
    broken = 0.1 * np.sin(1e9 * time)
    broken[40] = np.nan
    for plot, error in (({"time": time, "v(line_p)": broken, "v(line_n)": -broken}, ValueError),
                        ({"time": time, "v(pad_p)": broken, "v(pad_n)": -broken}, KeyError)):
        monkeypatch.setattr(lane.spice, "read_raw", lambda path, found=plot: found)
        with pytest.raises(error):
            lane.pad_drive(tmp_path, [0, 1], 1e-9, 10e-9)


def test_lane_deck_takes_the_node_tolerance_after_the_header(monkeypatch):
    print("lane deck: vntol of 0.1 mV after the corner header, the 10 ps largest step, codes tied without logic")
    monkeypatch.setattr(lane.kit, "header", lambda name=None: "* header\n")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    codes = dict(main=24, post=14, band=5, fine=106, thr=23)
    lines = lane.lane_deck(codes, "* pads\n", 20e-9).splitlines()
    assert lines.index(".option vntol=1e-4") == lines.index("* header") + 1
    assert f"tran 1p {20e-9:.6g} 0 {lane.MAX_STEP:g}" in lines
    assert not any("d_cosim" in line for line in lines)


def test_pad_drive_needs_the_channel_run_to_cover_the_deck(monkeypatch, tmp_path):
    print("pad drive: a channel run that stops short of the deck's end fails; one that covers it drives the pads")
    decks = []
    for stop, fails in ((10e-9 - 1e-15, True), (10e-9 + lane.PAD_BEYOND, False)):
        time = np.linspace(0, stop, 101)
        monkeypatch.setattr(lane.spice, "run", lambda deck, folder, name: decks.append(deck))
        monkeypatch.setattr(lane.spice, "read_raw", lambda path, t=time: {
            "time": t, "v(line_p)": 0.1 * np.sin(1e9 * t), "v(line_n)": -0.1 * np.sin(1e9 * t)})
        monkeypatch.setattr(lane, "pad_deck", lambda bits, delay, tstop, idle=True: f"tran {tstop}")
        if fails:
            with pytest.raises(lane.spice.SimulationError):
                lane.pad_drive(tmp_path, [0, 1], 1e-9, 10e-9)
        else:
            times, volts = pad_table(lane.pad_drive(tmp_path, [0, 1], 1e-9, 10e-9))
            # The difference of the line's two ends, not either end alone
            assert volts == pytest.approx(0.2 * np.sin(1e9 * time), abs=1e-6)


def test_pad_drive_starts_the_deck_into_the_channel_run(monkeypatch, tmp_path):
    print("pad drive: with skip the table starts skip into the channel's run; a bit in the skipped time fails")
    stops = []
    monkeypatch.setattr(lane, "pad_deck", lambda bits, delay, tstop, idle=True: stops.append(tstop) or "")
    monkeypatch.setattr(lane.spice, "run", lambda deck, folder, name: None)
    skip = 5e-9
    for arrival, fails in ((6.3e-9, False), (4.0e-9, True)):
        time = np.linspace(0, 20e-9 + skip, 2501)
        volts = np.where(time > arrival, 0.3 * np.sin(2e9 * (time - arrival)), 0.0)
        monkeypatch.setattr(lane.spice, "read_raw", lambda path, v=volts, t=time: {
            "time": t, "v(line_p)": v / 2, "v(line_n)": -v / 2})
        if fails:
            with pytest.raises(ValueError):
                lane.pad_drive(tmp_path, [0, 1], 1e-9, 20e-9, skip=skip)
            continue
        text = lane.pad_drive(tmp_path, [0, 1], 1e-9, 20e-9, skip=skip)
        times, table = pad_table(text)
        assert stops[-1] == pytest.approx(20e-9 + skip)
        assert times[0] == 0 and table[0] == 0
        # Deck time t is channel time t + skip: the bit arrives at 1.3 ns, not at 6.3 ns or 11.3 ns
        first = times[np.argmax(np.abs(table) > 1e-3)]
        assert first == pytest.approx(arrival - skip, abs=2 * (time[1] - time[0]))
    with pytest.raises(ValueError):
        lane.pad_drive(tmp_path, [0, 1], -1e-9, 20e-9, skip=skip)





def test_subckt_nodes_lists_internal_nodes():
    print("subckt nodes: ports apart, internal nodes of devices, resistors and capacitors, comments, params and continuations left out")
    text = (".subckt blk a b vdd vss\n"
            "xm1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ a comment naming q9\n"
            "xr1 n1 n2 vss sky130_fd_pr__res_high_po\n+ w=1 l=2\n"
            "c1 n2 vss 2f\n"
            "* a comment line with x9 q9\n"
            ".ends blk\n")
    ports, nodes = lane.subckt_nodes(text, "blk")
    assert ports == ["a", "b", "vdd", "vss"]
    assert nodes == ["n1", "n2"]
    with pytest.raises(ValueError):
        lane.subckt_nodes(text, "other")


def test_snapshot_carries_both_bias_blocks():
    print("snapshot nodes: the ring bias's and the FFE bias's nodes and the nets between them")
    nodes = lane.snapshot_nodes()
    assert "xlane.xbias.gp0" in nodes and "xlane.xffe.xbias.out" in nodes and "xlane.vbp" in nodes
    assert len(nodes) == len(set(nodes))
