"""Word-level link tests"""
import numpy as np
import pytest

from model import link, ring
from test_model_parameters import UI, linear_parameters, rect_pulse, triangle_pulse

# Band 5 at fine 0 runs at exactly 500 MHz in the synthetic ring
BAND = 5
FINE = 0
THR = 16


def run(model, words, main=24, post=0, thr=THR, band=BAND, fine=FINE):
    return [model.word(main, post, band, fine, thr) for _ in range(words)]


def quiet(params, **options):
    options.setdefault("data_ppm", 0.0)
    options.setdefault("rj_ui_rms", 0.0)
    return link.Link(params, post=0, **options)


def test_prbs7_period():
    bits = link.prbs7()
    assert bits.size == 127
    assert np.count_nonzero(bits) == 64
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_ring_at_500_mhz():
    model = quiet(linear_parameters())
    assert model.ring_hz(BAND, FINE) == pytest.approx(500e6, rel=1e-12)
    assert model.period_s(BAND, FINE) == pytest.approx(2e-9, rel=1e-12)
    assert model.word(24, 0, BAND, FINE, THR)["ring_hz"] == pytest.approx(500e6, rel=1e-12)


def test_data_offset_advances_the_phase_16_ui_times_ppm_a_word():
    words = run(quiet(linear_parameters(), data_ppm=300.0, start_phase_ui=0.1), 10)
    phases = np.array([w["phase_ui"] for w in words])
    assert phases[0] == pytest.approx(0.1, abs=1e-12)
    assert np.allclose(np.diff(phases), 16 * 300e-6, atol=1e-9)


def test_fast_ring_pulls_the_phase_early():
    params = linear_parameters()
    params["ring"]["supply_offsets"] = [dict(band=5, fine=0, ppm=1000.0)]
    words = run(quiet(params), 10)
    phases = np.array([w["phase_ui"] for w in words])
    assert np.allclose(np.diff(phases), 16 * (1 / 1.001 - 1), atol=1e-9)


def test_code_change_keeps_the_time_reference():
    model = quiet(linear_parameters(rect_pulse([1.0, 0.4])), data_ppm=300.0)
    centre = model.centre_ui
    words = run(model, 3) + run(model, 3, main=20, post=16)
    phases = np.array([w["phase_ui"] for w in words])
    assert model.centre_ui == centre
    assert np.allclose(np.diff(phases), 16 * 300e-6, atol=1e-9)


def test_decisions_follow_the_sent_bits_through_a_slip():
    model = quiet(linear_parameters(triangle_pulse()), data_ppm=300.0)
    words = run(model, 300)
    for w in words:
        assert np.array_equal(w["data"], w["sent"])

    # 299 words of 0.0048 UI: one whole bit skipped
    assert words[-1]["phase_ui"] == pytest.approx(299 * 16 * 300e-6 - 1, abs=1e-9)
    assert words[-1]["slips"] == 1
    index = np.concatenate([w["index"] for w in words])
    steps = np.diff(index)
    assert np.count_nonzero(steps == 2) == 1 and np.count_nonzero(steps == 1) == steps.size - 1
    assert np.array_equal(np.concatenate([w["sent"] for w in words]), link.prbs7()[index % 127])


@pytest.mark.parametrize("sampler", range(8))
@pytest.mark.parametrize("offset, forced", [(-0.51, 0), (0.51, 1), (-0.49, None), (0.49, None)])
def test_sampler_offset_flips_decisions_past_the_level(sampler, offset, forced):
    params = linear_parameters(rect_pulse([1.0]))
    params["sampler"]["offset_v"][sampler] = offset
    words = run(quiet(params), 8)

    # Levels sit at +-0.5; an edge instant still lies in its data bit's slot
    kind = "data" if sampler < 4 else "edge"
    mine = np.arange(16) % 4 == sampler % 4
    for w in words:
        decisions = w[kind]
        assert np.array_equal(decisions[~mine], w["sent"][~mine])
        expected = w["sent"][mine] if forced is None else np.full(4, forced)
        assert np.array_equal(decisions[mine], expected)
        other = w["edge" if kind == "data" else "data"]
        assert np.array_equal(other, w["sent"])


@pytest.mark.parametrize("thr, follows", [(45, True), (55, False)])
def test_error_sampler_compares_y0_with_the_threshold(thr, follows):
    params = linear_parameters(rect_pulse([1.0]))
    params["sampler"]["offset_v"][0] = 0.3
    for w in run(quiet(params), 8, thr=thr):
        expected = w["sent"][[0, 4, 8, 12]] if follows else np.zeros(4)
        assert np.array_equal(w["err"], expected)


@pytest.mark.parametrize("start, late", [(0.2, True), (-0.2, False)])
def test_edge_samples_tell_late_from_early(start, late):
    words = run(quiet(linear_parameters(triangle_pulse()), start_phase_ui=start), 20)
    changes = 0
    for w in words:
        data, edge = w["data"], w["edge"]
        for i in np.flatnonzero(data[:-1] != data[1:]):
            changes += 1
            assert edge[i] == (data[i + 1] if late else data[i])
    assert changes > 100


def test_aperture_centre_moves_the_clock_edge_not_the_decision():
    params = linear_parameters(triangle_pulse())
    params["sampler"]["aperture_centre_s"] = 100e-12
    model = quiet(params, start_phase_ui=0.2)
    first = model.word(24, 0, BAND, FINE, THR)
    assert first["time_s"] == pytest.approx(1.7 * UI - 100e-12, abs=1e-18)
    assert first["phase_ui"] == pytest.approx(0.2, abs=1e-12)
    assert np.array_equal(first["data"], first["sent"])


def test_ring_drift_raises_the_frequency_with_time():
    model = quiet(linear_parameters(), drift_ppm_per_us=10.0)
    words = run(model, 1000)
    last = words[-1]
    assert last["time_s"] > 7.9e-6
    assert last["ring_hz"] == pytest.approx(500e6 * (1 + 10e-6 * last["time_s"] * 1e6), rel=1e-12)
    # Four periods of the previous word at its own frequency
    step = words[-1]["phase_ui"] - words[-2]["phase_ui"]
    assert step == pytest.approx(16 * (500e6 / words[-2]["ring_hz"] - 1), rel=1e-6)
    assert step == pytest.approx(-16 * 10e-6 * last["time_s"] * 1e6, rel=2e-3)


@pytest.mark.parametrize("moment, late", [(0.25e-6, False), (0.75e-6, True)])
def test_sinusoidal_jitter_moves_the_data_against_the_clock(moment, late):
    words = run(quiet(linear_parameters(triangle_pulse()), sj_ui_pp=0.6, sj_hz=1e6), 100)
    w = min(words, key=lambda w: abs(w["time_s"] - moment))
    changes = np.flatnonzero(w["data"][:-1] != w["data"][1:])
    assert changes.size > 0
    for i in changes:
        assert w["edge"][i] == (w["data"][i + 1] if late else w["data"][i])
    assert w["phase_ui"] == pytest.approx(0.0, abs=1e-9)


def test_random_jitter_is_seeded():
    params = linear_parameters(triangle_pulse())

    def decisions(seed):
        model = link.Link(params, data_ppm=0.0, rj_ui_rms=0.3, seed=seed, post=0)
        return np.concatenate([np.concatenate([w["data"], w["edge"]]) for w in run(model, 50)])

    assert np.array_equal(decisions(5), decisions(5))
    assert not np.array_equal(decisions(5), decisions(6))
    errors = sum(np.count_nonzero(w["data"] != w["sent"])
                 for w in run(link.Link(params, data_ppm=0.0, rj_ui_rms=0.3, post=0), 50))
    assert errors > 0


@pytest.mark.parametrize("codes", [(32, 0, 5, 0, 16), (24, -1, 5, 0, 16), (24, 0, 16, 0, 16),
                                   (24, 0, 5, 256, 16), (24, 0, 5, 0, 64), (24, 0, 5, 1.0, 16)])
def test_word_rejects_codes_out_of_range(codes):
    with pytest.raises(ValueError):
        quiet(linear_parameters()).word(*codes)


@pytest.mark.parametrize("option", [dict(rj_ui_rms=-0.01), dict(sj_hz=0.0), dict(data_ppm=float("nan"))])
def test_link_rejects_bad_options(option):
    with pytest.raises(ValueError):
        link.Link(linear_parameters(), **option)


# Ring's response to its codes

WORD_S = 16 * UI


def stepped(dead_s, lag_s):
    params = linear_parameters()
    params["ring"]["step"] = ring.lag_step(dead_s, lag_s)
    return params


def test_response_at_once_matches_the_settled_ring_exactly():
    model = quiet(linear_parameters(triangle_pulse()), data_ppm=300.0, rj_ui_rms=0.02)
    codes = np.random.default_rng(3).integers(0, 256, 200)
    clock = model.time_s
    for fine in codes:
        word = model.word(24, 0, BAND, int(fine), THR)
        settled = ring.frequency_hz(model.params.ring, BAND, int(fine))
        assert word["ring_hz"] == settled and word["settled_hz"] == settled
        assert word["time_s"] == clock
        quarter = 0.25 / settled
        clock = float(clock + 15 * quarter) + quarter


def test_lag_of_two_words_sets_each_word_after_a_step():
    model = quiet(stepped(0.0, 2 * WORD_S))
    low, high = model.ring_hz(BAND, 0), model.ring_hz(BAND, 255)
    words = run(model, 2) + run(model, 6, fine=255)
    deficit = 2 * (1 - np.exp(-0.5)) * np.exp(-np.arange(6) / 2)
    hz = np.array([w["ring_hz"] for w in words])
    assert hz[:2] == pytest.approx([low, low], rel=1e-12)
    assert hz[2:] == pytest.approx(high - (high - low) * deficit, rel=1e-9)
    assert words[3]["settled_hz"] == pytest.approx(high, rel=1e-12)

    # Each word's four periods run at its mean frequency
    steps = np.diff([w["phase_ui"] + w["slips"] for w in words])
    assert steps == pytest.approx(4 / hz[:-1] / UI - 16, rel=1e-6)


def test_dead_time_of_one_word_delays_the_change_by_a_word():
    model = quiet(stepped(WORD_S, 0.0))
    low, high = model.ring_hz(BAND, 0), model.ring_hz(BAND, 255)
    hz = [w["ring_hz"] for w in run(model, 1) + run(model, 3, fine=255)]
    assert hz == pytest.approx([low, low, high, high], rel=1e-9)


def test_link_takes_the_ring_history_of_another():
    params = stepped(WORD_S, 2 * WORD_S)
    first, second = quiet(params), quiet(params)
    run(first, 1)
    run(first, 1, fine=255)
    second.take_ring(first)
    assert second.word(24, 0, BAND, 255, THR)["ring_hz"] == first.word(24, 0, BAND, 255, THR)["ring_hz"]
