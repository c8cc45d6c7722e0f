"""Link model parameter tests"""
import copy
import re
from pathlib import Path

import numpy as np
import pytest

from model import parameters

UI = 500e-12
NAN = float("nan")
IDENTITY = [-1.0, -0.5, 0.0, 0.5, 1.0]


def rect_pulse(cursors, dt=1e-11):
    """Cursor m held over [(m + 1) UI, (m + 2) UI) from the bit's start"""
    times = np.arange(int(round((len(cursors) + 3) * UI / dt))) * dt
    slot = np.floor(times / UI + 1e-9).astype(int) - 1
    inside = (slot >= 0) & (slot < len(cursors))
    volts = np.where(inside, np.asarray(cursors, dtype=float)[np.clip(slot, 0, len(cursors) - 1)], 0.0)
    return dict(dt_s=dt, volts=volts.tolist())


def triangle_pulse(dt=1e-11):
    """Unit peak at 1.5 UI from the bit's start, falling to zero one UI either side"""
    times = np.arange(int(round(4 * UI / dt))) * dt
    return dict(dt_s=dt, volts=np.maximum(0.0, 1 - np.abs(times / UI - 1.5)).tolist())


def ring_table(base=150e-6, supply_offset_ppm=0.0):
    """Bands 3.4% apart, a 4% fine span, 500 MHz exactly at 150 uA, and a step that lands at once"""
    low = [base * 1.034 ** (band - 5) for band in range(16)]
    return dict(tail_fine0_a=low, tail_fine255_a=[a * 1.04 for a in low],
                freq_current_a=[100e-6, 150e-6, 200e-6], freq_hz=[[450e6, 500e6, 550e6]] * 16,
                supply_offsets=[dict(band=5, fine=0, ppm=supply_offset_ppm)],
                step=dict(time_s=[1e-15, 2e-15], fraction=[0.0, 1.0], slow_tau_s=1e-9))


def linear_parameters(pulse=None):
    """Linear taps and lines, an instant main path and a post path of exactly one UI

    The main weight is code / 24 and the post weight -0.0125 a code, so main
    code 24 gives 1.0 and post code 16 gives -0.2.
    """
    return copy.deepcopy({
        "corner": "tt",
        "source": "synthetic linear case of the model tests",
        "ui_s": UI,
        "x0_pulse": pulse or rect_pulse([1.0]),
        "line": dict(in_v=IDENTITY, out_v=IDENTITY),
        "main_tap": dict(in_v=IDENTITY, out_v=IDENTITY),
        "post_tap": dict(in_v=IDENTITY, out_v=[-v for v in IDENTITY]),
        "main_step": dict(dt_s=1e-12, volts=[0.0] + [1.0] * 20),
        "post_step": dict(dt_s=1e-12, volts=[0.0] * 501 + [-1.0] * 20),
        "main_weight": [code / 24 for code in range(32)],
        "post_weight": [-0.0125 * code for code in range(32)],
        "sampler": dict(aperture_centre_s=0.0, aperture_width_s=0.0, offset_v=[0.0] * 8),
        "threshold": dict(codes=list(range(64)), volts=[0.01 * code for code in range(64)]),
        "ring": ring_table(),
    })


def test_linear_parameters_load():
    loaded = parameters.load(linear_parameters())
    assert loaded.corner == "tt"
    assert loaded.main_weight[24] == pytest.approx(1.0)
    assert loaded.post_weight[16] == pytest.approx(-0.2)
    assert loaded.sampler.data_offset_v.size == 4 and loaded.sampler.edge_offset_v.size == 4
    assert loaded.threshold_volts(45) == pytest.approx(0.45)
    with pytest.raises(ValueError):
        loaded.main_weight[0] = 1.0


def test_load_leaves_the_dict_alone():
    table = linear_parameters()
    before = copy.deepcopy(table)
    parameters.load(table)
    assert table == before


def test_small_wrong_signed_weight_at_code_zero_is_accepted():
    table = linear_parameters()
    table["post_weight"][0] = 1e-6
    assert parameters.load(table).post_weight[0] == pytest.approx(1e-6)


def _delete(path):
    def change(table):
        *parents, last = path
        for key in parents:
            table = table[key]
        del table[last]
    return change


def _set(path, value):
    def change(table):
        *parents, last = path
        for key in parents:
            table = table[key]
        table[last] = value
    return change


def _set_entry(path, index, value):
    def change(table):
        for key in path:
            table = table[key]
        table[index] = value
    return change


BROKEN = [
    ("missing top-level key", _delete(["ring"]), "ring"),
    ("missing nested key", _delete(["ring", "freq_hz"]), "ring.freq_hz"),
    ("missing source", _delete(["source"]), "source"),
    ("NaN weight", _set_entry(["main_weight"], 3, NAN), "main_weight"),
    ("NaN in the pulse", _set_entry(["x0_pulse", "volts"], 40, NAN), "x0_pulse.volts"),
    ("NaN ui", _set(["ui_s"], NAN), "ui_s"),
    ("inverted pulse", _set(["x0_pulse", "volts"], [0.0, -1.0, -0.2, 0.0]), "x0_pulse.volts"),
    ("short weight table", _set(["post_weight"], [-0.01] * 31), "post_weight"),
    ("seven offsets", _set(["sampler", "offset_v"], [0.0] * 7), "sampler.offset_v"),
    ("fifteen bands", _set(["ring", "tail_fine0_a"], [1e-4] * 15), "ring.tail_fine0_a"),
    ("non-monotonic line", _set(["line", "out_v"], [-1.0, -0.5, 0.1, 0.0, 1.0]), "line.out_v"),
    ("unequal table lengths", _set(["main_tap", "out_v"], IDENTITY[:4]), "main_tap.out_v"),
    ("unsorted input", _set(["main_tap", "in_v"], [-1.0, 0.0, -0.5, 0.5, 1.0]), "main_tap.in_v"),
    ("input not spanning zero", _set(["line", "in_v"], [0.1, 0.2, 0.3, 0.4, 0.5]), "line.in_v"),
    ("rising post tap", _set(["post_tap", "out_v"], IDENTITY), "post_tap.out_v"),
    ("positive post weights", _set(["post_weight"], [0.0125 * c for c in range(32)]), "post_weight"),
    ("negative main weights", _set(["main_weight"], [-c / 24 for c in range(32)]), "main_weight"),
    ("one wrong-signed weight", _set_entry(["post_weight"], 20, 0.1), "post_weight"),
    ("falling main step", _set(["main_step", "volts"], [1.0] + [0.0] * 20), "main_step.volts"),
    ("rising post step", _set(["post_step", "volts"], [0.0] + [1.0] * 20), "post_step.volts"),
    ("shuffled threshold codes", _set(["threshold", "codes"], [1, 0] + list(range(2, 64))),
     "threshold.codes"),
    ("falling threshold", _set_entry(["threshold", "volts"], 10, 0.0), "threshold.volts"),
    ("tail not positive", _set_entry(["ring", "tail_fine0_a"], 7, 0.0), "ring.tail_fine0_a"),
    ("fine span reversed", _set_entry(["ring", "tail_fine255_a"], 3, 1e-5), "ring.tail_fine255_a"),
    ("frequency falling", _set(["ring", "freq_hz"], [[550e6, 500e6, 450e6]] * 16), "ring.freq_hz"),
    ("frequency falling with band", _set_entry(["ring", "freq_hz"], 7, [460e6, 510e6, 560e6]), "ring.freq_hz"),
    ("fifteen frequency rows", _set(["ring", "freq_hz"], [[450e6, 500e6, 550e6]] * 15), "ring.freq_hz"),
    ("frequency row too short", _set_entry(["ring", "freq_hz"], 3, [450e6, 500e6]), "ring.freq_hz"),
    ("frequency as one row", _set(["ring", "freq_hz"], [450e6, 500e6, 550e6]), "ring.freq_hz"),
    ("band out of range", _set(["ring", "supply_offsets"], [dict(band=16, fine=0, ppm=0.0)]),
     "ring.supply_offsets[0].band"),
    ("offset as a number", _set(["ring", "supply_offsets"], -743.0), "ring.supply_offsets"),
    ("no offset", _set(["ring", "supply_offsets"], []), "ring.supply_offsets"),
    ("three offsets", _set(["ring", "supply_offsets"], [dict(band=b, fine=0, ppm=0.0) for b in (4, 5, 6)]),
     "ring.supply_offsets"),
    ("two offsets at one current", _set(["ring", "supply_offsets"], [dict(band=5, fine=0, ppm=0.0)] * 2),
     "ring.supply_offsets"),
    ("offset without ppm", _set(["ring", "supply_offsets"], [dict(band=5, fine=0)]), "ring.supply_offsets[0].ppm"),
    ("text in a table", _set_entry(["line", "in_v"], 2, "0"), "line.in_v"),
    ("table as a number", _set(["main_weight"], 1.0), "main_weight"),
    ("zero time step", _set(["main_step", "dt_s"], 0.0), "main_step.dt_s"),
    ("negative aperture width", _set(["sampler", "aperture_width_s"], -1e-12),
     "sampler.aperture_width_s"),
    ("no step response", _delete(["ring", "step"]), "ring.step"),
    ("step as a list", _set(["ring", "step"], [1e-9, 1.0]), "ring.step"),
    ("step without times", _delete(["ring", "step", "time_s"]), "ring.step.time_s"),
    ("step without its tail", _delete(["ring", "step", "slow_tau_s"]), "ring.step.slow_tau_s"),
    ("step from time zero", _set(["ring", "step", "time_s"], [0.0, 2e-15]), "ring.step.time_s"),
    ("step times falling", _set(["ring", "step", "time_s"], [2e-9, 1e-9]), "ring.step.time_s"),
    ("step times in ns", _set(["ring", "step", "time_s"], [8.0, 16.0]), "ring.step"),
    ("step fractions short", _set(["ring", "step", "fraction"], [1.0]), "ring.step.fraction"),
    ("step fractions in percent", _set(["ring", "step", "fraction"], [0.0, 100.0]), "ring.step.fraction"),
    ("step fraction NaN", _set_entry(["ring", "step", "fraction"], 1, NAN), "ring.step.fraction"),
    ("step tail not positive", _set(["ring", "step", "slow_tau_s"], 0.0), "ring.step.slow_tau_s"),
    ("step tail in ns", _set(["ring", "step", "slow_tau_s"], 70.0), "ring.step"),
    ("step tail as text", _set(["ring", "step", "slow_tau_s"], "70e-9"), "ring.step.slow_tau_s"),
]


@pytest.mark.parametrize("label, change, key", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_parameters_raise_naming_the_key(label, change, key):
    table = linear_parameters()
    change(table)
    with pytest.raises(ValueError, match=re.escape(key)):
        parameters.load(table)


def test_missing_file_raises():
    with pytest.raises(OSError):
        parameters.load(Path(__file__).parent / "cases" / "no_such_parameters.json")


@pytest.mark.parametrize("code", [64, -1, 2.0, True])
def test_threshold_code_out_of_range_raises(code):
    with pytest.raises(ValueError):
        parameters.load(linear_parameters()).threshold_volts(code)


def test_step_overshoot_of_a_few_times_loads():
    print("ring step: an overshoot to 3.4 times the change loads; 6 times is taken for a wrong unit")
    table = linear_parameters()
    table["ring"]["step"] = dict(time_s=[1e-9, 4e-9, 16e-9], fraction=[0.5, 3.4, 1.0], slow_tau_s=1e-7)
    assert parameters.load(table).ring.step.fraction[1] == pytest.approx(3.4)
    table["ring"]["step"]["fraction"] = [0.5, 6.0, 1.0]
    with pytest.raises(ValueError, match="ring.step.fraction"):
        parameters.load(table)
