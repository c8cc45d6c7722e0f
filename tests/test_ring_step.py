"""Fine step measurement tests"""
import json

import numpy as np
import pytest

from support import kit, ring

F0 = 500e6
CHANGE = 200e-6
DT = 5e-12


def phases(response, at, stop, change=CHANGE, f0=F0, dt=DT, start=0.0):
    """Eight ring phases whose frequency is f0 (1 + change response(t - at)), response 0 before at"""
    time = np.arange(start, stop, dt)
    freq = f0 * (1 + change * np.where(time >= at, response(np.clip(time - at, 0, None)), 0.0))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum((freq[1:] + freq[:-1]) / 2 * np.diff(time))])
    return time, [np.cos(phase - k * np.pi / 4) for k in range(8)]


def first_order(tau, dead=0.0):
    return lambda s: np.where(s >= dead, 1 - np.exp(-np.clip(s - dead, 0, None) / tau), 0.0)


def measured(response, at=30e-9, stop=70e-9, change=CHANGE):
    time, waves = phases(response, at, stop, change)
    edges = ring.phase_edges(time, waves, start=at / 2)
    before, after, freqs = ring.step_frequency(edges, at, stop)
    return before, after, ring.step_fraction(freqs, before, change)


def test_phase_edges_take_turns_an_eighth_apart():
    print("phase edges: 8 crossings a period, an eighth of 2 ns apart")
    time, waves = phases(lambda s: 0 * s, 10e-9, 30e-9)
    edges = ring.phase_edges(time, waves, start=5e-9)
    assert np.diff(edges) == pytest.approx(0.25e-9, rel=1e-4)
    assert edges[0] >= 5e-9


def test_held_code_reads_the_frequency_flat():
    print("held code: one-period windows every eighth of a period read the frequency within 0.1 ppm")
    before, after, freqs = ring.step_frequency(ring.phase_edges(*phases(lambda s: 0 * s, 30e-9, 70e-9)), 30e-9, 70e-9)
    assert before == pytest.approx(F0, rel=1e-7)
    assert np.all(np.abs(freqs / F0 - 1) < 1e-7)
    assert np.diff(after) == pytest.approx(0.25e-9, rel=1e-3)
    assert 1e-9 < after[0] < 1.25e-9 and 38e-9 < after[-1] <= 39e-9


def test_first_order_step_known_fractions():
    print("first-order step of 8 ns: 0.632 at 8 ns, 0.865 at 16 ns, no wrong way, 10% after 0.84 ns")
    before, times, fraction = measured(first_order(8e-9))
    assert before == pytest.approx(F0, rel=1e-7)
    figures = ring.step_figures(times, fraction)
    assert figures["fraction_8ns"] == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert figures["fraction_16ns"] == pytest.approx(1 - np.exp(-2), abs=0.01)
    assert figures["wrong_way_pct"] == 0
    assert figures["dead_reached"] == 1
    assert figures["dead_ns"] == pytest.approx(-8 * np.log(0.9), abs=0.3)


def test_down_step_is_sign_corrected():
    print("down step of 8 ns: the same fractions with the change negative")
    _, times, fraction = measured(first_order(8e-9), change=-CHANGE)
    figures = ring.step_figures(times, fraction)
    assert figures["fraction_8ns"] == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert figures["wrong_way_pct"] == 0


def test_dead_time_of_a_delayed_step():
    print("dead time: 6 ns, then 2 ns of lag, reaches 10% at 6.2 ns")
    _, times, fraction = measured(first_order(2e-9, dead=6e-9))
    figures = ring.step_figures(times, fraction)
    assert figures["dead_ns"] == pytest.approx(6 + 2 * -np.log(0.9), abs=0.5)
    assert figures["fraction_16ns"] == pytest.approx(1 - np.exp(-5), abs=0.01)
    assert figures["fraction_8ns"] == pytest.approx(1 - np.exp(-1), abs=0.05)


@pytest.mark.parametrize("change", [CHANGE, -CHANGE])
def test_wrong_way_dip_of_known_size(change):
    print(f"wrong way: a dip of 20% at 6 ns before the step lands at 20 ns, change {change * 1e6:+g} ppm")

    def response(s):
        dip = -0.2 * (s / 6e-9) * np.exp(1 - s / 6e-9)
        return dip + first_order(2e-9, dead=20e-9)(s)

    _, times, fraction = measured(response, change=change)
    figures = ring.step_figures(times, fraction)
    assert figures["wrong_way_pct"] == pytest.approx(20, abs=0.5)
    assert fraction[np.argmin(fraction)] < 0 and 4e-9 < times[np.argmin(fraction)] < 8e-9
    assert figures["dead_ns"] > 20


def test_slow_step_takes_the_record_as_dead_time():
    print("slow step: never at 10% within the record, so the dead time is the record's last window")
    _, times, fraction = measured(first_order(2e-6))
    figures = ring.step_figures(times, fraction)
    assert figures["dead_reached"] == 0
    assert figures["dead_ns"] == pytest.approx(times[-1] * 1e9)


def test_worst_step_in_both_orders():
    print("worst step: smallest fractions, largest wrong way and dead time, whichever order")
    fast = {"fraction_8ns": 0.9, "fraction_16ns": 0.97, "wrong_way_pct": 3.0, "dead_ns": 1.0, "dead_reached": 1}
    slow = {"fraction_8ns": 0.4, "fraction_16ns": 0.99, "wrong_way_pct": 0.0, "dead_ns": 6.0, "dead_reached": 1}
    for steps in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        worst = ring.worst_step(steps)
        assert worst["fraction_8ns"] == 0.4 and worst["fraction_8ns_step"] == "slow"
        assert worst["fraction_16ns"] == 0.97 and worst["fraction_16ns_step"] == "fast"
        assert worst["wrong_way_pct"] == 3.0 and worst["wrong_way_pct_step"] == "fast"
        assert worst["dead_ns"] == 6.0 and worst["dead_ns_step"] == "slow"
    with pytest.raises(ValueError):
        ring.worst_step({})
    with pytest.raises(ValueError):
        ring.worst_step({"fast": fast, "bad": dict(slow, fraction_8ns=np.nan)})
    with pytest.raises(ValueError):
        ring.worst_step({"fast": fast, "short": {"fraction_8ns": 0.5}})


def test_mean_response_of_up_and_down():
    print("mean response: the down step's fraction at the up step's times, averaged")
    up = (np.array([1.0, 3.0, 5.0]) * 1e-9, np.array([0.2, 0.6, 0.8]))
    down = (np.array([2.0, 4.0, 6.0]) * 1e-9, np.array([0.0, 0.4, 1.0]))
    times, fraction = ring.mean_response(up, down)
    assert times == pytest.approx([3e-9, 5e-9])
    assert fraction == pytest.approx([(0.6 + 0.2) / 2, (0.8 + 0.7) / 2])
    with pytest.raises(ValueError):
        ring.mean_response(up, (np.array([7.0, 8.0]) * 1e-9, np.array([0.5, 0.6])))


def test_remainder_time_constant_of_a_known_tail():
    print("remainder: 1 - 0.4 exp(-t / 60 ns) after 40 ns gives 60 ns and a final of 1")
    times = np.arange(1, 400) * 1e-9
    fraction = 1 - 0.4 * np.exp(-times / 60e-9)
    tau, final = ring.remainder_time_constant(times, fraction)
    assert tau == pytest.approx(60e-9, rel=0.02)
    assert final == pytest.approx(1, abs=1e-3)
    tau, _ = ring.remainder_time_constant(times, 1 - 0.4 * np.exp(-times / 20e-9))
    assert tau == pytest.approx(20e-9, rel=0.02)
    with pytest.raises(ValueError):
        ring.remainder_time_constant(times[:30], fraction[:30])


def test_garbled_records_raise():
    print("garbled records: too few crossings, NaN, a change outside the record, a stalled phase")
    time, waves = phases(first_order(8e-9), 30e-9, 70e-9)
    with pytest.raises(ring.FewEdges):
        ring.phase_edges(time[:800], [w[:800] for w in waves])
    bad = [w.copy() for w in waves]
    bad[3][5000] = np.nan
    with pytest.raises(ValueError):
        ring.phase_edges(time, bad)
    with pytest.raises(ValueError):
        ring.phase_edges(time, waves[:7])
    stalled = [w.copy() for w in waves]
    stalled[2] = stalled[6] = np.zeros_like(time)
    with pytest.raises(ValueError):
        ring.phase_edges(time, stalled)
    edges = ring.phase_edges(time, waves, start=15e-9)
    for at, stop in ((90e-9, 100e-9), (5e-9, 40e-9), (30e-9, 30e-9)):
        with pytest.raises(ValueError):
            ring.step_frequency(edges, at, stop)
    with pytest.raises(ring.FewEdges):
        ring.step_frequency(edges, 30e-9, 31e-9)
    with pytest.raises(ring.FewEdges):
        ring.step_frequency(edges, 16e-9, 40e-9)
    with pytest.raises(ValueError):
        ring.step_fraction([F0], F0, 0.0)
    with pytest.raises(ValueError):
        ring.step_fraction([np.nan], F0, CHANGE)


def test_step_figures_reject_garbled_responses():
    print("step figures: short, NaN, falling times and marks beyond the record raise")
    times = np.arange(1, 20) * 2e-9
    fraction = 1 - np.exp(-times / 8e-9)
    ring.step_figures(times, fraction)
    for bad in ((times[:1], fraction[:1]), (times, np.where(times > 9e-9, np.nan, fraction)),
                (times[::-1], fraction), (times[:5], fraction[:5]), (times - 5e-9, fraction)):
        with pytest.raises(ValueError):
            ring.step_figures(*bad)


def test_step_sources_switch_only_the_changing_bits():
    print("step sources: 176 to 177 and back on f0 alone, 127 to 128 on every bit, 100 ps edges")
    lines = ring.step_sources(7, [176, 177, 176], [80e-9, 120e-9], 1.8).splitlines()
    assert "vb3 b3 0 0" in lines and "vb0 b0 0 1.8" in lines
    assert "vf0 f0 0 pwl(0 0 7.995e-08 0 8.005e-08 1.8 1.1995e-07 1.8 1.2005e-07 0)" in lines
    assert "vf4 f4 0 1.8" in lines and "vf1 f1 0 0" in lines
    lines = ring.step_sources(7, [127, 128], [80e-9], 1.8).splitlines()
    assert sum("pwl(" in line for line in lines) == 8
    assert "vf7 f7 0 pwl(0 0 7.995e-08 0 8.005e-08 1.8)" in lines
    assert "vf0 f0 0 pwl(0 1.8 7.995e-08 1.8 8.005e-08 0)" in lines
    for fines, times in (([1, 2], []), ([1, 2, 3], [10e-9]), ([1, 2], [50e-12]), ([1, 2, 3], [10e-9, 10e-9]),
                         ([1, 256], [10e-9])):
        with pytest.raises(ValueError):
            ring.step_sources(7, fines, times, 1.8)


@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setattr(kit, "header", lambda name=None: "* header\n")
    monkeypatch.setattr(kit, "vdd", lambda name=None: 1.8)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def test_step_deck_keeps_the_ring_netlist(no_kit):
    print("step deck: the ring netlist's instances as they are, the fine code from PWL sources, eight phases")
    deck = ring.step_deck(7, [176, 177, 176], [80e-9, 120e-9], 160e-9)
    body = ring.ring_netlist(7, 176, True, 1.8)
    for line in body.splitlines():
        if line.startswith("x"):
            assert line in deck.splitlines()
    assert "vf0 f0 0 1.8" not in deck and "vf0 f0 0 pwl(" in deck
    assert "write ring.raw " + " ".join(f"v(p{k})" for k in range(8)) in deck
    assert "tran 1e-11 1.6e-07 0 1e-11" in deck and ".ic v(p0)=1.8 v(p4)=1.4" in deck
    with pytest.raises(ValueError):
        ring.step_deck(7, [176, 177], [80e-9], 80e-9)


def test_step_plan_runs():
    print("step plan: one LSB up and back at the codes, 127 to 128, in one band")
    plan = ring.step_plan(176, settle=80e-9, record=40e-9)
    assert plan["lsb"][0] == [176, 177, 176] and plan["lsb"][3] == ("up", "down")
    assert plan["lsb"][1] == pytest.approx([80e-9, 120e-9]) and plan["lsb"][2] == pytest.approx(160e-9)
    assert plan["mid"][0] == [127, 128] and plan["mid"][3] == ("mid",)
    assert plan["mid"][1] == pytest.approx([80e-9]) and plan["mid"][2] == pytest.approx(120e-9)
    with pytest.raises(ValueError):
        ring.step_plan(255)


def test_step_responses_read_each_run(monkeypatch, tmp_path):
    print("step responses: up, down and mid from two records, against the table's ratio")
    at, record = 30e-9, 40e-9
    plan = ring.step_plan(176, settle=at, record=record)
    table = {176: F0, 177: F0 * (1 + CHANGE), 127: 490e6, 128: 490e6 * (1 + 2 * CHANGE)}

    def up_and_down(s):
        return first_order(4e-9)(s) - np.where(s >= record, first_order(4e-9)(s - record), 0.0)

    records = {"lsb": phases(up_and_down, at, at + 2 * record),
               "mid": phases(first_order(8e-9), at, at + record, change=2 * CHANGE, f0=490e6)}

    def read_raw(path):
        time, waves = records[path.parent.name]
        return {"time": time, **{f"v(p{k})": w for k, w in enumerate(waves)}}

    monkeypatch.setattr(ring.spice, "read_raw", read_raw)
    steps = ring.step_responses(tmp_path, 7, plan, lambda band, fine: table[fine])
    assert set(steps) == {"up", "down", "mid"}
    assert steps["up"]["before_hz"] == pytest.approx(F0, rel=1e-7)
    assert steps["down"]["before_hz"] == pytest.approx(F0 * (1 + CHANGE * (1 - np.exp(-10))), rel=1e-7)
    assert steps["down"]["change"] == pytest.approx(-CHANGE / (1 + CHANGE))
    for name, tau in (("up", 4e-9), ("down", 4e-9), ("mid", 8e-9)):
        assert ring.fraction_at(steps[name]["time_s"], steps[name]["fraction"], 8e-9) == \
            pytest.approx(1 - np.exp(-8e-9 / tau), abs=0.01)
    assert abs(steps["up"]["drift_pct"]) < 0.01 and steps["down"]["drift_pct"] is None
    assert steps["up"]["time_s"][-1] <= record


def _record(path, corners):
    path.write_text(json.dumps({"generated": "test", "corners": corners}))
    return path


def test_slow_time_constant_from_the_record(tmp_path):
    print("slow time constant: 75 ns without a record, the largest code's with one, a missing corner fails")
    assert ring.slow_time_constant("tt", tmp_path / "none.json") == ring.SLOW_TAU == 75e-9
    fines = {str(f): {"tau_s": tau} for f, tau in zip(ring.LONG_FINES, (40e-9, 90e-9, 60e-9))}
    path = _record(tmp_path / "record.json", {"tt": {"fines": fines}})
    assert ring.slow_time_constant("tt", path) == 90e-9
    with pytest.raises(ValueError):
        ring.slow_time_constant("ss", path)
    short = {key: value for key, value in fines.items() if key != "255"}
    with pytest.raises(ValueError):
        ring.slow_time_constant("tt", _record(tmp_path / "short.json", {"tt": {"fines": short}}))
    negative = dict(fines, **{"0": {"tau_s": -1}})
    with pytest.raises(ValueError):
        ring.slow_time_constant("tt", _record(tmp_path / "bad.json", {"tt": {"fines": negative}}))
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(ValueError):
        ring.slow_time_constant("tt", tmp_path / "garbled.json")


def test_fine_step_figures_and_the_model_response(monkeypatch, tmp_path):
    print("fine step: worst of three steps, table error of the settled ring, mean of up and down for the model")
    from model import ring as model_ring
    from support import params

    times = np.arange(1, 160) * 0.25e-9
    dip = -0.08 * (times / 3e-9) * np.exp(1 - times / 3e-9)
    steps = {"up": dict(before_hz=500.1e6, change=2e-4, time_s=times, fraction=1 - np.exp(-times / 4e-9),
                        drift_pct=0.3),
             "down": dict(before_hz=500.2e6, change=-2e-4, time_s=times, fraction=1 - np.exp(-times / 6e-9),
                          drift_pct=None),
             "mid": dict(before_hz=490e6, change=2e-4, time_s=times, drift_pct=-0.5,
                         fraction=dip + 1 - np.exp(-np.clip(times - 10e-9, 0, None) / 2e-9))}
    seen = []

    def responses(folder, band, plan, table_hz):
        seen.append((folder, band, plan["lsb"][0], table_hz(band, 176)))
        return steps

    monkeypatch.setattr(params.ring, "step_responses", responses)
    monkeypatch.setattr(params.ring, "slow_time_constant", lambda corner: 90e-9)
    monkeypatch.setattr(model_ring, "tail_current", lambda table, band, fine: 1e-4 * (1 + 1e-3 * fine))
    monkeypatch.setattr(model_ring, "ideal_hz", lambda table, band, current: 500e6 if current < 1.1765e-4 else 501e6)
    response, figures = params.fine_step(tmp_path, 7, 176, None, "tt")
    assert seen == [(tmp_path, 7, [176, 177, 176], 500e6)]
    assert figures["ring_step_fraction_8ns"] == pytest.approx(-0.08 * 8 / 3 * np.exp(1 - 8 / 3), abs=1e-3)
    assert figures["ring_step_fraction_16ns"] == pytest.approx(1 - np.exp(-16 / 6))
    assert figures["ring_step_wrong_way_pct"] == pytest.approx(8, abs=0.01)
    assert figures["ring_step_dead_ns"] == pytest.approx(ring.dead_time(times, steps["mid"]["fraction"]) * 1e9)
    assert figures["ring_step_dead_ns"] > ring.dead_time(times, steps["down"]["fraction"]) * 1e9
    assert figures["ring_table_error_ppm"] == pytest.approx(200, rel=1e-6)
    assert figures["ring_step_drift_pct"] == -0.5
    assert set(figures) == set(params.STEP_FIGURES)
    assert response["slow_tau_s"] == 90e-9
    assert response["time_s"] == pytest.approx(times.tolist())
    assert response["fraction"] == pytest.approx((1 - (np.exp(-times / 4e-9) + np.exp(-times / 6e-9)) / 2).tolist())
    steps["up"]["before_hz"] = 499.9e6
    assert params.fine_step(tmp_path, 7, 176, None, "tt")[1]["ring_table_error_ppm"] == pytest.approx(-200, rel=1e-6)


def test_long_step_of_a_known_lag(monkeypatch, tmp_path):
    print("long step: a 60 ns lag gives 0.234 at 16 ns, 0.487 at 40 ns and a 60 ns remainder; 255 steps from 254")
    at, stop = 30e-9, 400e-9
    monkeypatch.setattr(ring, "STEP_SETTLE", at)
    runs = []
    monkeypatch.setattr(ring, "step_run", lambda folder, band, fines, times, end, corner: runs.append(fines) or 7.0)
    monkeypatch.setattr(ring, "measure_frequency", lambda folder, band, fine, corner: F0 * (1 + CHANGE * (fine - 254)))
    time, waves = phases(first_order(60e-9), at, at + stop)
    monkeypatch.setattr(ring.spice, "read_raw",
                        lambda path: {"time": time, **{f"v(p{k})": w for k, w in enumerate(waves)}})
    found = ring.long_step(tmp_path, 3, 255, stop, "tt")
    assert runs == [[254, 255]] and found["step"] == [254, 255]
    assert found["fraction_16ns"] == pytest.approx(1 - np.exp(-16 / 60), abs=0.01)
    assert found["fraction_40ns"] == pytest.approx(1 - np.exp(-40 / 60), abs=0.01)
    assert found["residual_40ns"] == pytest.approx(np.exp(-40 / 60), abs=0.01)
    assert found["tau_s"] == pytest.approx(60e-9, rel=0.03) and found["tau_at_limit"] == 0
    assert found["final_fit"] == pytest.approx(1, abs=0.01)
    assert found["cpu_s"] == 7.0


def test_long_step_record_keeps_every_corner(monkeypatch, tmp_path):
    print("long step record: each corner written beside the others, and read back for the largest code's tau")
    monkeypatch.setattr(ring, "find_codes", lambda folder, corner: {"band": 5, "fine": 90})
    taus = {0: 50e-9, 128: 70e-9, 255: 65e-9}
    monkeypatch.setattr(ring, "long_step", lambda folder, band, fine, stop, corner: {
        "fraction_16ns": 0.2, "fraction_40ns": 0.4, "tau_s": taus[fine] * (2 if corner == "ff" else 1),
        "final_fit": 1.0, "cpu_s": 1.0})
    path = tmp_path / "records" / "ring_step_long.json"
    ring.long_step_record(path, "tt", folder=tmp_path / "runs")
    ring.long_step_record(path, "ff", folder=tmp_path / "runs")
    record = json.loads(path.read_text())
    assert sorted(record["corners"]) == ["ff", "tt"] and "generated" in record["generated"]
    assert record["corners"]["tt"]["band"] == 5 and sorted(record["corners"]["tt"]["fines"]) == ["0", "128", "255"]
    assert ring.slow_time_constant("tt", path) == 70e-9
    assert ring.slow_time_constant("ff", path) == 140e-9
    with pytest.raises(ValueError):
        ring.slow_time_constant("sc", path)
