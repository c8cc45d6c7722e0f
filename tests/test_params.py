"""Model parameter measurement tests"""
import copy
import math
from pathlib import Path

import numpy as np
import pytest

from support import clocking, kit, params, ring, sampler

UI = params.UI


# Two-point gain and monotonicity

def test_two_point_gain_known_slope():
    print("two-point gain: slope, either order, factor of 2")
    assert params.two_point_gain([-0.02, 0.02], [-0.024, 0.024]) == pytest.approx(1.2)
    assert params.two_point_gain([0.02, -0.02], [0.024, -0.024]) == pytest.approx(1.2)
    assert params.two_point_gain([-0.02, 0.02], [0.03, -0.03]) == pytest.approx(-1.5)
    assert params.two_point_gain([-0.01, 0.01], [-0.024, 0.024]) == pytest.approx(2.4)


def test_two_point_gain_rejects_garbled_input():
    print("two-point gain: wrong length, equal inputs, NaN")
    with pytest.raises(ValueError):
        params.two_point_gain([-0.02, 0.0, 0.02], [0, 0, 0])
    with pytest.raises(ValueError):
        params.two_point_gain([0.02, 0.02], [0.1, 0.2])
    with pytest.raises(ValueError):
        params.two_point_gain([-0.02, 0.02], [np.nan, 0.1])


def test_monotonic_both_directions():
    print("monotonic: rising, falling, one dip, a flat step")
    assert params.monotonic([0.0, 0.06, 0.11, 0.17])
    assert not params.monotonic([0.0, 0.11, 0.16, 0.27, 0.21])
    assert params.monotonic([0.0, -0.06, -0.12], rising=False)
    assert not params.monotonic([0.0, -0.06, -0.12], rising=True)
    assert not params.monotonic([0.0, 0.1, 0.1, 0.2])
    with pytest.raises(ValueError):
        params.monotonic([1.0])
    with pytest.raises(ValueError):
        params.monotonic([0.0, np.inf])


# Responses on a grid

def first_order(t, start, amplitude, tau, base):
    return base + np.where(t > start, amplitude * (1 - np.exp(-(t - start) / tau)), 0.0)


def test_response_of_a_known_step():
    print("response: baseline removed, per volt of step, on the grid from the step")
    t = np.linspace(0, 3e-9, 3001)
    v = first_order(t, 0.5e-9, 0.024, 100e-12, 0.3)
    step = params.response(t, v, 0.5e-9, 1e-12, 2000, scale=0.02)
    assert step[0] == pytest.approx(0.0, abs=1e-9)
    assert step[100] == pytest.approx(1.2 * (1 - math.exp(-1)), rel=1e-3)
    assert step[-1] == pytest.approx(1.2, rel=1e-3)
    halved = params.response(t, v, 0.5e-9, 1e-12, 2000, scale=0.04)
    assert halved[-1] == pytest.approx(0.6, rel=1e-3)


def test_response_keeps_the_sign():
    print("response: a falling step stays negative")
    t = np.linspace(0, 3e-9, 3001)
    v = first_order(t, 0.5e-9, -0.034, 300e-12, 1.38)
    step = params.response(t, v, 0.5e-9, 1e-12, 2000, scale=0.02)
    assert step[-1] == pytest.approx(-1.7, rel=2e-3)
    assert np.all(step <= 1e-12)


def test_response_rejects_bad_records():
    print("response: no baseline, short record, unsorted time, NaN")
    t = np.linspace(0, 3e-9, 3001)
    v = first_order(t, 0.5e-9, 0.02, 100e-12, 0.0)
    with pytest.raises(ValueError):
        params.response(t, v, 0.0, 1e-12, 100)
    with pytest.raises(ValueError):
        params.response(t, v, 0.5e-9, 1e-12, 3000)
    with pytest.raises(ValueError):
        params.response(t[::-1], v, 0.5e-9, 1e-12, 100)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        params.response(t, bad, 0.5e-9, 1e-12, 100)


# Ring tables

def test_offset_ppm_sign_and_size():
    print("offset: ppm with its sign")
    assert params.offset_ppm(497.7e6, 500e6) == pytest.approx(-4600.0)
    assert params.offset_ppm(500.25e6, 500e6) == pytest.approx(500.0)
    with pytest.raises(ValueError):
        params.offset_ppm(0.0, 500e6)
    with pytest.raises(ValueError):
        params.offset_ppm(500e6, np.nan)


def test_frequency_table_sorts_by_current():
    print("frequency table: sorted by current, in either order")
    pairs = [(4.2e-4, 458e6), (5.0e-4, 500e6), (7.1e-4, 588e6), (5.2e-4, 518e6)]
    for points in (pairs, pairs[::-1]):
        current, freq = params.frequency_table(points)
        assert list(current) == sorted(current)
        assert list(freq) == [458e6, 500e6, 518e6, 588e6]


def test_frequency_table_rejects_bad_points():
    print("frequency table: a slower ring at more current, too few points, NaN")
    with pytest.raises(ValueError):
        params.frequency_table([(4.2e-4, 458e6), (5.0e-4, 520e6), (5.2e-4, 518e6), (7.1e-4, 588e6)])
    with pytest.raises(ValueError):
        params.frequency_table([(4.2e-4, 458e6), (5.0e-4, 500e6), (7.1e-4, 588e6)])
    with pytest.raises(ValueError):
        params.frequency_table([(4.2e-4, 458e6), (5.0e-4, np.nan), (5.2e-4, 518e6), (7.1e-4, 588e6)])


def tail_table():
    return np.array([[4.45e-4, 4.45e-4 * ring.current_factor(band, 255)] for band in range(16)])


def test_tail_at_interpolates_the_fine_code():
    print("tail at: the line between fine 0 and 255")
    table = tail_table()
    table[3] = [4.0e-4, 4.6e-4]
    assert params.tail_at(table, 0, 0) == pytest.approx(4.45e-4)
    assert params.tail_at(table, 15, 255) == pytest.approx(4.45e-4 * (1 + 255 * ring.FINE_SPAN))
    assert params.tail_at(table, 3, 51) == pytest.approx(4.0e-4 + 0.6e-4 * 51 / 255)
    with pytest.raises(ValueError):
        params.tail_at(table, 16, 0)
    with pytest.raises(ValueError):
        params.tail_at(table, 0, 256)
    with pytest.raises(ValueError):
        params.tail_at(table[:15], 0, 0)


def banked(current, bare, unit=0.038):
    """Rows of a ring whose bank unit is the same at every current"""
    return np.array([[f / (1 + unit * ring.bank_units(band)) for f in bare] for band in range(16)])


def test_lane_codes_aim_at_the_trained_frequency():
    print("lane codes: 500 MHz plus the data offset, through the supply offset, in the central band")
    table = tail_table()
    centre = params.tail_at(table, 5, 100)

    # Band 5 leaves 6 units of bank; f = 500 MHz at fine 100 of band 5, linear in current
    current = centre * np.array([0.7, 0.9, 1.1, 1.4])
    freq = banked(current, 500e6 * (1 + 0.038 * 6) * current / centre)
    band, fine = params.lane_codes(table, current, freq, 0.0, data_ppm=0.0)
    found = np.interp(params.tail_at(table, band, fine), current, freq[band])
    assert found == pytest.approx(500e6, rel=3e-4)

    # The lane runs 5000 ppm slow, so the ring must run 0.53% faster on ideal supplies
    band, fine = params.lane_codes(table, current, freq, -5000.0, data_ppm=300.0)
    found = np.interp(params.tail_at(table, band, fine), current, freq[band])
    assert found == pytest.approx(500e6 * 1.0003 / 0.995, rel=3e-4)
    with pytest.raises(ValueError):
        params.lane_codes(table, current * 3, freq, 0.0)


def test_neighbour_codes_take_the_band_on_the_target_side():
    print("neighbour codes: the band beside the lane's band, on the side where the target lies in its range")
    table = tail_table()

    def ladder(band, fine):
        # f ~ I ** 0.3 with 500 MHz at (band, fine): bands about 3.8% apart, a fine span of about 5%
        centre = params.tail_at(table, band, fine)
        current = centre * np.array([0.7, 0.9, 1.1, 1.4])
        return current, banked(current, 500e6 * (1 + 0.038 * ring.bank_units(band)) * (current / centre) ** 0.3)

    def reached(current, freq, band, fine):
        return np.exp(np.interp(np.log(params.tail_at(table, band, fine)), np.log(current), np.log(freq[band])))

    # 500 MHz below band 5's mid code, so band 4 is the other candidate, near its top
    current, freq = ladder(5, 100)
    assert params.lane_codes(table, current, freq, 0.0, data_ppm=0.0) == (5, 100)
    band, fine = params.neighbour_codes(table, current, freq, 0.0, 5, data_ppm=0.0)
    assert band == 4 and fine > 200
    assert reached(current, freq, band, fine) == pytest.approx(500e6, rel=3e-4)

    # Above mid code band 6 is, near its bottom
    current, freq = ladder(5, 200)
    band, fine = params.neighbour_codes(table, current, freq, 0.0, 5, data_ppm=0.0)
    assert band == 6 and fine < 100
    assert reached(current, freq, band, fine) == pytest.approx(500e6, rel=3e-4)

    # The ladder's bottom has one neighbour only
    current, freq = ladder(0, 60)
    assert params.neighbour_codes(table, current, freq, 0.0, 0, data_ppm=0.0) is None


def vddr_runs(monkeypatch):
    """Ring runs of 5 CPU seconds each: band 7 fine 143 moves +10 ppm/mV, band 15 fine 255 -40 ppm/mV"""
    runs = {(7, 143, 0.0): 500e6, (7, 143, 0.01): 500e6 * (1 + 100e-6),
            (15, 255, 0.01): 560e6 * (1 - 400e-6)}
    monkeypatch.setattr(params, "ring_frequency",
                        lambda folder, band, fine, shift=0.0: (runs[(band, fine, shift)], 5.0))
    return runs


def test_vddr_worst_reads_both_codes(monkeypatch, tmp_path):
    print("vddr worst: the trained codes against their own run, band 15 fine 255 against the band-edge run")
    runs = vddr_runs(monkeypatch)
    slopes, cpu = params.vddr_worst(tmp_path, dict(band=7, fine=143), 560e6)
    assert slopes["trained"] == pytest.approx(10.0)
    assert slopes["top"] == pytest.approx(40.0)
    assert cpu == 15.0
    runs[(15, 255, 0.0)] = 560e6
    slopes, cpu = params.vddr_worst(tmp_path, dict(band=15, fine=255), 560e6)
    assert slopes == {"trained": pytest.approx(40.0), "top": pytest.approx(40.0)} and cpu == 10.0
    with pytest.raises(KeyError):
        params.vddr_worst(tmp_path, dict(band=7), 560e6)


def test_vddr_worst_takes_the_model_slope_at_its_own_codes(monkeypatch, tmp_path):
    print("vddr worst: the model's slope stands in at exactly its codes, never at a neighbour")
    vddr_runs(monkeypatch)
    slopes, cpu = params.vddr_worst(tmp_path, dict(band=7, fine=143), 560e6, known=(7, 143, 60.0))
    assert slopes == {"trained": pytest.approx(60.0), "top": pytest.approx(40.0)} and cpu == 5.0
    slopes, cpu = params.vddr_worst(tmp_path, dict(band=7, fine=143), 560e6, known=(7, 144, 60.0))
    assert slopes["trained"] == pytest.approx(10.0) and cpu == 15.0
    slopes, cpu = params.vddr_worst(tmp_path, dict(band=7, fine=143), 560e6, known=(8, 143, 60.0))
    assert slopes["trained"] == pytest.approx(10.0) and cpu == 15.0


def test_gap_codes_split_the_widest_gap():
    print("gap codes: band 15 codes split the widest gap in current, in either order")
    measured = [(0, 0), (5, 74), (5, 76), (15, 255)]
    for codes in (measured, measured[::-1]):
        (band, fine), = params.gap_codes(codes, 1)
        assert band == 15
        level = math.log(ring.current_factor(band, fine))
        assert math.log(ring.current_factor(5, 76)) < level < math.log(ring.current_factor(15, 255))
        middle = (math.log(ring.current_factor(5, 76)) + math.log(ring.current_factor(15, 255))) / 2
        assert abs(level - middle) < 0.002
    two = params.gap_codes(measured, 2)
    assert len(set(two)) == 2
    assert params.gap_codes(measured, 0) == []
    with pytest.raises(ValueError):
        params.gap_codes([(5, 74)], 1)


def test_matched_fine_gives_the_same_current_in_another_band():
    fine = params.matched_fine(0, 255, 15)
    assert abs(ring.current_factor(15, fine) / ring.current_factor(0, 255) - 1) < 0.5 * ring.FINE_SPAN
    assert params.matched_fine(7, 0, 15) == 0
    assert params.matched_fine(15, 100, 15) == 100


def test_bank_unit_from_two_bands_at_one_current():
    print("bank unit: the frequency ratio of two bands at one current, in either order")
    bare = 600e6
    for unit in (0.03, 0.045):
        f0 = bare / (1 + unit * ring.bank_units(0))
        f15 = bare
        f6 = bare / (1 + unit * ring.bank_units(6))
        assert params.bank_unit(0, f0, 15, f15) == pytest.approx(unit)
        assert params.bank_unit(15, f15, 0, f0) == pytest.approx(unit)
        assert params.bank_unit(6, f6, 0, f0) == pytest.approx(unit)
    with pytest.raises(ValueError):
        params.bank_unit(0, 500e6, 0, 510e6)
    with pytest.raises(ValueError):
        params.bank_unit(0, 520e6, 15, 500e6)
    with pytest.raises(ValueError):
        params.bank_unit(0, float("nan"), 15, 500e6)


def test_band_table_with_a_band_dependent_tail_at_fine_0():
    print("band table: band 15's tail 0.3% above band 0's at fine 0 still gives the bank unit, within 0.1%")
    table = tail_table()
    table[ring.BANDS - 1] *= 1.003
    low = table[0][0]

    def freq(band, fine):
        current = params.tail_at(table, band, fine)
        return 600e6 * (current / low) ** 0.27 / (1 + 0.036 * ring.bank_units(band))

    codes = [(0, 0), (15, 0), (0, 255), (15, params.matched_fine(0, 255, 15)), (15, 255), (15, 60)]
    current, rows, units = params.band_table({code: freq(*code) for code in codes}, table)
    assert units == pytest.approx([0.036, 0.036], rel=1e-3)
    assert np.all(np.diff(current) > 0)


def test_band_table_recovers_a_banked_ring():
    print("band table: rows of a ring whose bank unit moves with current")
    table = tail_table()
    low, high = table[0]

    # F(I) = 600 MHz (I / low)^0.27, bank unit 0.036 at fine 0 and 0.040 at fine 255
    def unit(current):
        return 0.036 + 0.004 * math.log(current / low) / math.log(high / low)

    def freq(band, fine):
        current = params.tail_at(table, band, fine)
        return 600e6 * (current / low) ** 0.27 / (1 + unit(current) * ring.bank_units(band))

    codes = [(0, 0), (15, 0), (0, 255), (15, params.matched_fine(0, 255, 15)), (15, 255), (15, 60), (7, 128),
             (6, 140)]
    measured = {code: freq(*code) for code in codes}
    current, rows, units = params.band_table(measured, table)
    assert units == pytest.approx([0.036, 0.040], rel=1e-3)
    assert rows.shape == (16, len(current)) == (16, 5)

    # Every row passes through its own band's runs, and a band with no run sits on the model ring
    for band, fine in codes + [(3, 0), (12, 255)]:
        at = params.tail_at(table, band, fine)
        found = np.exp(np.interp(np.log(at), np.log(current), np.log(rows[band])))
        assert found == pytest.approx(freq(band, fine), rel=2e-3)
    for band, fine in codes:
        at = params.tail_at(table, band, fine)
        found = np.exp(np.interp(np.log(at), np.log(current), np.log(rows[band])))
        assert found == pytest.approx(freq(band, fine), rel=1e-4)

    # A band whose runs read 0.5% fast takes its own factor, its neighbours part of it
    shifted = dict(measured)
    shifted[(7, 128)] *= 1.005
    _, moved, _ = params.band_table(shifted, table)
    assert moved[7] / rows[7] == pytest.approx(1.005, rel=1e-6)
    assert moved[15] / rows[15] == pytest.approx(1.0, abs=1e-12)
    assert np.all(np.diff(rows, axis=0) > 0)
    with pytest.raises(ValueError):
        params.band_table({k: v for k, v in measured.items() if k != (15, 0)}, table)
    swapped = dict(measured)
    swapped[(0, 0)], swapped[(15, 0)] = measured[(15, 0)], measured[(0, 0)]
    with pytest.raises(ValueError):
        params.band_table(swapped, table)


def test_mean_frequency_of_a_sine():
    print("mean frequency: whole periods after settling, start-up ignored")
    t = np.arange(0, 20e-9, 2e-12)
    wave = np.sin(2 * np.pi * 497.7e6 * t)
    wave[t < 4e-9] = np.sin(2 * np.pi * 460e6 * t[t < 4e-9])
    assert ring.mean_frequency(t, wave, 5e-9) == pytest.approx(497.7e6, rel=2e-6)
    assert ring.mean_frequency(t, np.sin(2 * np.pi * 250e6 * t), 5e-9) == pytest.approx(250e6, rel=2e-6)
    with pytest.raises(ValueError):
        ring.mean_frequency(t, wave, 18e-9)


def test_tail_table_from_a_raw_plot():
    print("tail table: four stages averaged, band by fine 0 and 255")
    currents = np.repeat(np.full(16, 4.45e-4), 2) * np.tile([1.0, 1.2], 16) * np.repeat(1 + 0.001 * np.arange(16), 2)
    plot = {f"i({ring.TAIL.format(k=k).lower()})": currents.copy() for k in range(4)}
    table = ring.tail_table(plot)
    assert table.shape == (16, 2)
    assert table[0, 0] == pytest.approx(4.45e-4)
    assert table[15, 1] == pytest.approx(4.45e-4 * 1.2 * 1.015)
    plot[f"i({ring.TAIL.format(k=2).lower()})"] = currents * 1.01
    with pytest.raises(ValueError):
        ring.tail_table(plot)
    with pytest.raises(ValueError):
        ring.tail_table({k: v[:30] for k, v in plot.items()})
    with pytest.raises(KeyError):
        ring.tail_table({})


def test_swept_code_bits():
    print("swept code: each bit of the whole number of volts, LSB first")
    lines = ring.swept_code("m", 5, "maincode", 1.8).splitlines()
    assert [line.split()[1] for line in lines] == [f"m{k}" for k in range(5)]
    for code in (0, 5, 19.9999, 31):
        bits = [eval(line.split("v = ", 1)[1].replace("v(maincode)", repr(code)), {"floor": math.floor})
                for line in lines]
        expected = [1.8 * ((round(code) >> k) & 1) for k in range(5)]
        assert bits == pytest.approx(expected)


# Sampler and threshold

def test_aperture_offset_known_answer():
    print("aperture offset: split ratio times the step, with its sign")
    assert sampler.aperture_offset(0.005, 0.05, 2e-3) == pytest.approx(0.2e-3)
    assert sampler.aperture_offset(-0.005, 0.05, 2e-3) == pytest.approx(-0.2e-3)
    assert sampler.aperture_offset(0.005, -0.05, 2e-3) == pytest.approx(-0.2e-3)
    assert sampler.aperture_offset(0.01, 0.05, 2e-3) == pytest.approx(0.4e-3)
    with pytest.raises(ValueError):
        sampler.aperture_offset(0.06, 0.05, 2e-3)
    with pytest.raises(ValueError):
        sampler.aperture_offset(0.0, 0.0, 2e-3)
    with pytest.raises(ValueError):
        sampler.aperture_offset(np.nan, 0.05, 2e-3)


def write_dac(folder, rows):
    text = "Index   diff   mid   supply\n" + "-" * 40 + "\n"
    text += "".join(f"{k}\t{d:.6e}\t1.2\t2e-05\n" for k, d in rows)
    (folder / "dac.txt").write_text(text)


def test_dac_table_reads_every_code(tmp_path):
    print("DAC table: 64 codes in order")
    write_dac(tmp_path, [(k, 5.25e-3 * k) for k in range(64)])
    diff, mid, supply = sampler.dac_table(tmp_path)
    assert diff.size == 64 and diff[63] == pytest.approx(0.33075)
    assert mid[0] == pytest.approx(1.2) and supply[0] == pytest.approx(2e-5)


def test_dac_table_rejects_missing_or_garbled_files(tmp_path):
    print("DAC table: missing file, a missing code, codes out of order")
    with pytest.raises(FileNotFoundError):
        sampler.dac_table(tmp_path)
    write_dac(tmp_path, [(k, 5e-3 * k) for k in range(63)])
    with pytest.raises(ValueError):
        sampler.dac_table(tmp_path)
    write_dac(tmp_path, [(k, 5e-3 * k) for k in [1, 0] + list(range(2, 64))])
    with pytest.raises(ValueError):
        sampler.dac_table(tmp_path)


# Decks

@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setattr(kit, "header", lambda name=None: "* header\n")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def test_front_current_takes_off_the_bias():
    print("front current: 11.2 mA in all less 1.4 mA of FFE bias is 9.8 mA; none left, or a bias of 0, raises")
    assert params.front_current(11.2e-3, 1.4e-3) == pytest.approx(9.8e-3)
    for total, bias in ((1.4e-3, 11.2e-3), (1e-3, 1e-3), (5e-3, 0.0), (float("nan"), 1e-3)):
        with pytest.raises(ValueError):
            params.front_current(total, bias)


def test_half_lane_deck_connects_the_clocking_half(no_kit):
    print("half-lane deck: bond wires, 8 buffers, 9 samplers, data at y0 about its common mode")
    bits = np.array([0, 1, 1, 0, 1], dtype=np.uint8)
    deck = clocking.half_lane_deck(dict(band=5, fine=74, thr=16), 1.385, bits, UI, 3e-9, front_a=9.5e-3)
    lines = deck.splitlines()
    assert any(line.startswith("ifront vdda vssa dc 0.0095 ") for line in lines)
    with pytest.raises(ValueError):
        clocking.half_lane_deck(dict(band=5, fine=74, thr=16), 1.385, bits, UI, 3e-9, front_a=-1e-3)
    assert "bondwires" in deck and "xfilter vddc vddr vssc supply_filter" in lines
    assert sum(line.endswith("clock_buffer") for line in lines) == 8
    assert sum(line.endswith("vddc vssc sampler") for line in lines) == 8
    assert any(line.endswith("error_sampler") for line in lines)
    band = "vddc vssc vddc vssc"
    fine = "vssc vddc vssc vddc vssc vssc vddc vssc"
    assert f"xbias iref {band} {fine} vbn vbp iffe ibuf iload iff iffn vddr vssc ring_bias" in lines
    assert f"xring vbn vbp {band} p0 p1 p2 p3 p4 p5 p6 p7 vddr vssc ring" in lines
    assert "xffebias iffe fvbn fvbp iload iff iffn vdda vssa ffe_bias" in lines
    data = [line for line in lines if line.startswith("vyp ")][0]
    assert "1.4225" in data and "1.3475" in data
    assert ".ic v(p0)=1.7 v(p4)=1.3" in lines


def test_frequency_deck_moves_vddr_alone(no_kit, monkeypatch):
    print("frequency deck: vddr shifted by 5 mV, vdda and vddc at the corner's supply")
    monkeypatch.setattr(kit, "vdd", lambda name=None: 1.8)
    lines = ring.frequency_deck(3, 40, vddr_shift=0.005).splitlines()
    assert "vddr vddr 0 1.805" in lines and "vddc vddc 0 1.8" in lines and "vdda vdda 0 1.8" in lines
    lines = ring.frequency_deck(3, 40, vddr_shift=-0.005).splitlines()
    assert "vddr vddr 0 1.795" in lines
    assert "vddr vddr 0 1.8" in ring.frequency_deck(3, 40).splitlines()


def test_slow_ring_takes_the_longer_run(no_kit, monkeypatch):
    print("slow ring: 330 MHz is too slow for the short run's window and gets a run long enough for it")
    monkeypatch.setattr(kit, "vdd", lambda name=None: 1.8)
    stop = ring.FIT_START + (ring.FIT_PERIODS + 1) * ring.LONGEST_PERIOD
    time, wave = _sine(330e6, stop=stop)
    with pytest.raises(ring.FewEdges):
        ring.fitted_frequency(time, wave)
    slow = [line for line in ring.frequency_deck(0, 0, short=False, slow=True).splitlines() if line.startswith("tran")]
    longest = float(slow[0].split()[2])
    assert longest == pytest.approx(ring.SETTLE + (ring.CYCLES + 1) * ring.SLOWEST_PERIOD)
    time, wave = _sine(330e6, stop=longest)
    assert ring.frequency_from_wave(time, wave) == pytest.approx(330e6, rel=1e-4)
    plain = [line for line in ring.frequency_deck(0, 0, short=False).splitlines() if line.startswith("tran")]
    assert float(plain[0].split()[2]) < longest


def test_tail_deck_sweeps_bands_and_fine_ends(no_kit):
    print("tail deck: one DC sweep of fine 0 and 255 inside the 16 bands")
    deck = ring.tail_deck()
    assert "dc vfine 0 255 255 vband 0 15 1" in deck
    assert "vb0 b0 0" not in deck and "bb3 b3 0 v =" in deck and "bf7 f7 0 v =" in deck


# Whole parameter set

def valid_parameters():
    table = tail_table()
    volts = np.linspace(-0.6, 0.6, 61)
    return {
        "source": "test", "corner": "tt", "ui_s": UI,
        "x0_pulse": {"dt_s": 1e-11, "volts": [0.0, 0.2, 0.05]},
        "line": {"in_v": volts.tolist(), "out_v": np.tanh(volts).tolist()},
        "main_tap": {"in_v": volts.tolist(), "out_v": (1.2 * np.tanh(volts)).tolist()},
        "post_tap": {"in_v": volts.tolist(), "out_v": (-1.7 * np.tanh(volts)).tolist()},
        "main_step": {"dt_s": 1e-12, "volts": [0.0, 0.5, 1.18]},
        "post_step": {"dt_s": 1e-12, "volts": [0.0, -0.5, -1.7]},
        "main_weight": np.linspace(0, 1.6, 32).tolist(),
        "post_weight": np.linspace(0, -1.7, 32).tolist(),
        "sampler": {"aperture_centre_s": 1e-10, "aperture_width_s": 4.5e-11, "offset_v": [1e-5] * 8},
        "threshold": {"codes": list(range(64)), "volts": (5.2e-3 * np.arange(64)).tolist()},
        "ring": {"tail_fine0_a": table[:, 0].tolist(), "tail_fine255_a": table[:, 1].tolist(),
                 "freq_current_a": [table[0, 0], 4.5e-4, 4.7e-4, table[15, 1]],
                 "freq_hz": banked(None, [458e6, 500e6, 518e6, 588e6]).tolist(),
                 "supply_offsets": [{"band": 5, "fine": 74, "ppm": -4612.0}, {"band": 4, "fine": 232, "ppm": -4200.0}],
                 "step": {"time_s": [1e-9, 3e-9, 5e-9], "fraction": [-0.05, 0.6, 0.9], "slow_tau_s": 75e-9}},
    }


def test_check_parameters_takes_an_idle_tap_as_zero():
    print("check parameters: a post weight of 2e-9 at code 0 is an idle tap's leakage and passes; 1e-3 fails")
    found = valid_parameters()
    found["post_weight"][0] = 2e-9
    params.check_parameters(found)
    found["post_weight"][0] = 1e-3
    with pytest.raises(ValueError):
        params.check_parameters(found)


def test_check_parameters_accepts_a_whole_set():
    print("check parameters: a whole set passes")
    params.check_parameters(valid_parameters())


@pytest.mark.parametrize("change", [
    lambda p: p.pop("line"),
    lambda p: p["ring"].pop("supply_offsets"),
    lambda p: p["ring"]["supply_offsets"][1].pop("ppm"),
    lambda p: p["ring"].update(supply_offsets=[]),
    lambda p: p["ring"]["supply_offsets"][0].update(ppm=float("nan")),
    lambda p: p["sampler"].update(offset_v=[0.0] * 4),
    lambda p: p["post_weight"].__setitem__(0, 1e-3),
    lambda p: p["main_weight"].pop(),
    lambda p: p["threshold"]["volts"].__setitem__(10, 0.0),
    lambda p: p["post_tap"].update(out_v=p["main_tap"]["out_v"]),
    lambda p: p["ring"]["freq_hz"][4].reverse(),
    lambda p: p["ring"]["freq_hz"].reverse(),
    lambda p: p["ring"]["freq_hz"].pop(),
    lambda p: p["ring"].update(freq_current_a=[4.3e-4, 4.5e-4, 4.7e-4, 5.0e-4]),
    lambda p: p["ring"]["supply_offsets"][0].update(band=16),
    lambda p: p.update(corner="nokit"),
    lambda p: p["x0_pulse"].update(volts="garbled"),
    lambda p: p["ring"].pop("step"),
    lambda p: p["ring"]["step"].pop("slow_tau_s"),
    lambda p: p["ring"]["step"].update(slow_tau_s=0.0),
    lambda p: p["ring"]["step"].update(slow_tau_s=float("nan")),
    lambda p: p["ring"]["step"].update(slow_tau_s="75 ns"),
    lambda p: p["ring"]["step"].update(time_s=[1e-9, 5e-9, 3e-9]),
    lambda p: p["ring"]["step"].update(time_s=[-1e-9, 3e-9, 5e-9]),
    lambda p: p["ring"]["step"].update(fraction=[0.1, float("nan"), 0.9]),
    lambda p: p["ring"]["step"].update(fraction=[0.1, 0.9]),
])
def test_check_parameters_rejects_a_bad_entry(change):
    print("check parameters: a missing, short, garbled or non-monotonic entry fails")
    bad = copy.deepcopy(valid_parameters())
    change(bad)
    with pytest.raises(ValueError):
        params.check_parameters(bad)


# Step runs with clocked samplers

def _step_records(at, gain, kick=0.02, start=0.0, stop=5e-9, dt=1e-12):
    t = np.arange(start, stop, dt)
    clocked = kick * np.abs(np.sin(2 * np.pi * t / 250e-12)) ** 8
    rise = gain * params.STEP * (1 - np.exp(-np.clip(t - at, 0, None) / 80e-12))
    return (t, clocked + gain * params.STEP / 2 + rise), (t, clocked + gain * params.STEP / 2)


def test_step_difference_removes_what_both_runs_share():
    print("step difference: clocked kickback cancels, 80 ps rise and gain 1.2 remain")
    at = params.STEP_TIMES[0]
    run, reference = _step_records(at, 1.2)
    volts = params.step_difference(run, reference, at)
    assert volts.size == int(round(params.STEP_LENGTH / params.STEP_DT))
    assert volts[0] == pytest.approx(0.0, abs=1e-9)
    assert volts[80] == pytest.approx(1.2 * (1 - math.exp(-1)), rel=1e-3)
    assert volts[-1] == pytest.approx(1.2, rel=1e-6)


def test_step_difference_keeps_sign_and_order():
    print("step difference: a negative path stays negative, swapped runs flip the sign")
    at = params.STEP_TIMES[1]
    run, reference = _step_records(at, -1.7)
    assert params.step_difference(run, reference, at)[-1] == pytest.approx(-1.7, rel=1e-6)
    assert params.step_difference(reference, run, at)[-1] == pytest.approx(1.7, rel=1e-6)


def test_step_difference_rejects_short_or_garbled_records():
    print("step difference: a record ending early, a NaN or mismatched lengths raise")
    at = params.STEP_TIMES[0]
    run, reference = _step_records(at, 1.2)
    short = (run[0][:2000], run[1][:2000])
    with pytest.raises(ValueError):
        params.step_difference(short, reference, at)
    late = _step_records(at, 1.2, start=at - 0.1e-9)[0]
    with pytest.raises(ValueError):
        params.step_difference(late, reference, at)
    bad = (run[0], np.where(run[0] > at, np.nan, run[1]))
    with pytest.raises(ValueError):
        params.step_difference(bad, reference, at)
    with pytest.raises(ValueError):
        params.step_difference((run[0], run[1][:-1]), reference, at)


def test_step_drive_steps_at_each_time():
    print("step drive: x0 rests on vbase, each time has its own edge on its own gain")
    lines = params.step_drive((1.5e-9, 1.625e-9)).splitlines()
    assert lines[0] == "vbase s0 0 0"
    assert lines[1].startswith("vs1 e1 0 pwl(0 0 1.4975e-09 0 1.5025e-09 ")
    assert lines[2] == "es1 s1 s0 e1 0 1"
    assert lines[3].startswith("vs2 e2 0 pwl(0 0 1.6225e-09 0 1.6275e-09 ")
    assert lines[4] == "es2 d s1 e2 0 1"


def test_ffe_transfers_pairs_each_code_with_its_own_two_points(no_kit, monkeypatch, tmp_path):
    print("FFE transfers: the code steps inside the two x0 points, and each code's weight is its own slope")
    decks = {}
    monkeypatch.setattr(params.spice, "run", lambda deck, folder, name, timeout=1800: decks.setdefault(name, deck))
    monkeypatch.setattr(params.spice, "run_cpu", lambda path: 1.0)
    x = np.array([-params.WEIGHT_POINT, params.WEIGHT_POINT])
    gains = {"main_weight": np.arange(params.TAPS) / 20, "post_weight": -np.arange(params.TAPS) / 40}
    sweep = np.arange(-params.SWEEP, params.SWEEP + 1e-9, params.SWEEP_STEP)

    def fake_read(path):
        name = Path(path).stem
        if name == "start":
            return {"v(x0p)": np.array([1.4]), "v(y0p)": np.array([1.3])}
        if name in gains:
            # Inner sweep over the codes, outer over x0's two points
            x0 = np.repeat(x, params.TAPS)
            y0 = np.concatenate([gains[name] * point + 0.001 * np.arange(params.TAPS) for point in x])
        else:
            x0, y0 = sweep, np.tanh(2 * sweep) * (1 if name == "main_tap" else -1)
        return {"v(x0p)": 1.4 + x0 / 2, "v(x0n)": 1.4 - x0 / 2, "v(y0p)": 1.3 + y0 / 2, "v(y0n)": 1.3 - y0 / 2}

    monkeypatch.setattr(params.spice, "read_raw", fake_read)
    result, cpu = params.ffe_transfers(tmp_path, dict(band=5, fine=106), 1.4)
    assert np.allclose(result["main_weight"], gains["main_weight"])
    assert np.allclose(result["post_weight"], gains["post_weight"])
    assert result["post_tap"]["out_v"][0] > 0 > result["main_tap"]["out_v"][0]
    assert cpu == pytest.approx(2.0)
    assert f"dc vmain 0 {params.TAPS - 1} 1 vd" in decks["dc"]
    assert ".nodeset v(x0p)=1.4" in decks["dc"]


def _sine(freq, stop, step=5e-12):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * freq * time)


def test_run_parts_gathers_prefixed_figures_in_order():
    print("run parts: each run's figures under its prefix, a later pair overriding an earlier one")
    parts = [("a_", lambda: {"x": 1, "y": 2}), ("", lambda: {"a_x": 5}), ("b_", lambda: {"x": 3})]
    assert params.run_parts(parts, 2) == {"a_x": 5, "a_y": 2, "b_x": 3}
    assert params.run_parts([], 2) == {}
    with pytest.raises(ZeroDivisionError):
        params.run_parts([("a_", lambda: {"x": 1 / 0})], 1)


def test_model_block_parts_run_where_measure_reads(monkeypatch, tmp_path):
    print("model block parts: ring ends, cell at the codes and sampler, in the folders measure reads")
    calls = []
    monkeypatch.setattr(ring, "band_edges", lambda folder: calls.append(("edges", folder)) or {})
    monkeypatch.setattr(ring, "cell_figures", lambda folder, b, f: calls.append(("cell", folder, b, f)) or {})
    monkeypatch.setattr(sampler, "sampler_figures", lambda folder, demux: calls.append(("sampler", folder, demux)) or {})
    monkeypatch.setattr(ring, "step_run", lambda folder, band, fines, times, stop:
                        calls.append(("step", folder, band, fines[:2])) or 12.0)
    parts = params.model_block_parts(tmp_path, 5, 74)
    assert [prefix for prefix, _ in parts] == ["ring_step_lsb_", "ring_step_mid_", "ring_", "cell_", "sampler_"]
    assert params.run_parts(parts, 1) == {"ring_step_lsb_cpu_s": 12.0, "ring_step_mid_cpu_s": 12.0}
    assert calls == [("step", tmp_path / params.STEP_RUN / "lsb", 5, [74, 75]),
                     ("step", tmp_path / params.STEP_RUN / "mid", 5, [127, 128]),
                     ("edges", tmp_path / "ring_edges"), ("cell", tmp_path / params.CELL_RUN, 5, 74),
                     ("sampler", tmp_path / "sampler", False)]
    assert (tmp_path / params.APERTURE_RUN).parent == tmp_path / "sampler"


def test_model_block_parts_leave_out_the_carry(monkeypatch, tmp_path):
    print("model block parts: without the carry the lane keeps the one-LSB step run alone")
    monkeypatch.setattr(ring, "step_run", lambda folder, band, fines, times, stop: 12.0)
    parts = params.model_block_parts(tmp_path, 5, 74, carry=False)
    assert [prefix for prefix, _ in parts] == ["ring_step_lsb_", "ring_", "cell_", "sampler_"]
