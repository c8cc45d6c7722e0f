"""Ring measurement tests"""
import numpy as np
import pytest

from support import ring


def sine(freq, stop=60e-9, step=5e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * freq * time + phase)


def test_bits_lsb_first():
    print("bits: LSB first, range checked")
    assert ring.bits(6, 4) == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        ring.bits(16, 4)
    with pytest.raises(ValueError):
        ring.bits(-1, 8)


def test_current_factor_follows_the_band_bank():
    print("current factor: fine span at band 15, shrunk by the bank's units in the fine diode below")
    assert ring.current_factor(15, 0) == 1.0
    assert ring.current_factor(0, 0) == 1.0
    assert ring.current_factor(15, 255) == pytest.approx(1 + 255 * ring.FINE_SPAN)
    assert ring.fine_units(15) == ring.FINE_UNITS
    assert ring.fine_units(0) == ring.FINE_UNITS + sum(ring.BANK_FINE_UNITS)
    assert ring.fine_units(14) == ring.FINE_UNITS + ring.BANK_FINE_UNITS[0]
    span0 = ring.current_factor(0, 255) - 1
    assert span0 == pytest.approx(255 * ring.FINE_SPAN * ring.FINE_UNITS / ring.fine_units(0))
    assert all(ring.current_factor(b + 1, 255) > ring.current_factor(b, 255) for b in range(15))
    with pytest.raises(ValueError):
        ring.current_factor(0, 256)
    with pytest.raises(ValueError):
        ring.current_factor(16, 0)


def test_bank_units_fall_with_the_band_code():
    print("bank units: band 0 holds the whole bank, band 15 none")
    assert ring.bank_units(0) == sum(ring.BANK_WEIGHTS)
    assert ring.bank_units(15) == 0
    assert ring.bank_units(1) == sum(ring.BANK_WEIGHTS) - ring.BANK_WEIGHTS[0]
    assert ring.bank_units(8) == sum(ring.BANK_WEIGHTS[:3])
    assert all(ring.bank_units(b + 1) < ring.bank_units(b) for b in range(15))
    with pytest.raises(ValueError):
        ring.bank_units(16)


def test_nominal_factor_of_bank_and_current():
    print("nominal factor: current to the power alpha over the bank's load")
    assert ring.nominal_factor(15, 0) == 1.0
    assert ring.nominal_factor(0, 0) == pytest.approx(1 / (1 + ring.BANK_UNIT * sum(ring.BANK_WEIGHTS)))
    assert ring.nominal_factor(15, 255, alpha=0.5) == pytest.approx((1 + 255 * ring.FINE_SPAN) ** 0.5)
    assert ring.nominal_factor(3, 0, unit=0.1) == pytest.approx(1 / (1 + 0.1 * ring.bank_units(3)))


def test_crossings_interpolate_both_edges():
    print("crossings: rising and falling edges on a ramp")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([-1.0, 3.0, -1.0, -2.0])
    assert ring.crossings(time, wave) == pytest.approx([0.25])
    assert ring.crossings(time, wave, rising=False) == pytest.approx([1.75])


def test_crossings_reject_garbled_input():
    print("crossings: bad input raises")
    with pytest.raises(ValueError):
        ring.crossings([0, 1, 2], [0, 1])
    with pytest.raises(ValueError):
        ring.crossings([0, 2, 1], [-1, 1, -1])
    with pytest.raises(ValueError):
        ring.crossings([0, 1, 2], [-1, np.nan, 1])


def test_frequency_known_sine():
    print("frequency: 500 MHz and 250 MHz sines")
    time, wave = sine(500e6, phase=0.3)
    assert ring.frequency_from_wave(time, wave, settle=10e-9, cycles=8) == pytest.approx(500e6, rel=2e-5)
    time, wave = sine(250e6, stop=80e-9, phase=0.3)
    assert ring.frequency_from_wave(time, wave, settle=10e-9, cycles=8) == pytest.approx(250e6, rel=2e-5)


def test_frequency_ignores_start_up():
    print("frequency: periods before the settle time are skipped")
    time = np.arange(0, 60e-9, 5e-12)
    freq = np.where(time < 16e-9, 400e6, 500e6)
    phase = 2 * np.pi * np.cumsum(freq) * 5e-12
    wave = np.sin(phase)
    assert ring.frequency_from_wave(time, wave, settle=17e-9, cycles=6) == pytest.approx(500e6, rel=1e-4)


def test_frequency_needs_enough_cycles():
    print("frequency: too few periods raises")
    time, wave = sine(500e6, stop=20e-9)
    with pytest.raises(ValueError):
        ring.frequency_from_wave(time, wave, settle=16e-9, cycles=6)
    with pytest.raises(ValueError):
        ring.frequency_from_wave(time, np.zeros_like(time) + 1.0, settle=0, cycles=2)


def settling_wave(final, first, ratio, stop=None, step=1e-12):
    """A sine whose k-th period after FIT_START is 1/final + (1/first - 1/final) * ratio ** k"""
    stop = ring.FIT_START + 17e-9 if stop is None else stop
    time = np.arange(0, stop, step)
    edges = [0.0]
    while edges[-1] < stop:
        k = max(0, int(round((edges[-1] - ring.FIT_START) * final)))
        edges.append(edges[-1] + 1 / final + (1 / first - 1 / final) * ratio ** k)
    edges = np.array(edges)
    index = np.searchsorted(edges, time, side="right") - 1
    phase = index + (time - edges[index]) / (edges[index + 1] - edges[index])
    return time, np.sin(2 * np.pi * phase)


def test_settled_period_of_a_known_geometric_approach():
    print("settled period: p + a r^k recovered either side, within 1e-9 of p")
    for a in (+30e-12, -30e-12):
        periods = 2e-9 + a * 0.33 ** np.arange(5)
        period, ratio = ring.settled_period(periods)
        assert period == pytest.approx(2e-9, rel=1e-9)
        assert ratio == pytest.approx(0.33, abs=1e-3)


def test_fitted_frequency_reads_the_settled_ring():
    print("fitted frequency: a ring settling 3x a period from 1% slow reads 500 MHz within 2 ppm")
    time, wave = settling_wave(500e6, 495e6, 0.33)
    freq = ring.fitted_frequency(time, wave)
    assert freq == pytest.approx(500e6, rel=2e-6)
    # The last period alone is still 40 ppm slow: the fit does the work, and reads it neither twice nor not at all
    last = np.diff(ring.crossings(time, wave)[ring.crossings(time, wave) >= ring.FIT_START][:6])[-1]
    assert abs(1 / last / 500e6 - 1) > 20e-6


def test_fitted_frequency_takes_the_mean_of_settled_periods():
    print("fitted frequency: periods already within 4 ppm read their mean; 10 ppm apart they are not averaged")
    time, wave = settling_wave(500e6, 500e6 * (1 - 1e-6), 0.9)
    assert ring.fitted_frequency(time, wave) == pytest.approx(500e6, rel=1.5e-6)
    time, wave = settling_wave(500e6, 500e6 * (1 - 30e-6), 0.9)
    edges = ring.crossings(time, wave)
    periods = np.diff(edges[edges >= ring.FIT_START][:ring.FIT_PERIODS + 1])
    assert np.ptp(periods) > ring.FLAT_SPREAD * np.mean(periods)
    assert ring.fitted_frequency(time, wave) != pytest.approx(1 / np.mean(periods), rel=1e-7)


def test_fitted_frequency_reads_a_nearly_settled_slow_approach():
    print("fitted frequency: a slow approach 15 ppm off reads its last two periods; 40 ppm off it gives no reading")
    time, wave = settling_wave(500e6, 500e6 * (1 - 15e-6), 0.8)
    edges = ring.crossings(time, wave)
    periods = np.diff(edges[edges >= ring.FIT_START][:ring.FIT_PERIODS + 1])
    assert ring.FLAT_SPREAD < np.ptp(periods) / np.mean(periods) < ring.SETTLED_SPREAD
    freq = ring.fitted_frequency(time, wave)
    assert freq == pytest.approx(1 / np.mean(periods[-2:]), rel=1e-9)
    assert freq != pytest.approx(1 / np.mean(periods), rel=1e-7)
    assert freq == pytest.approx(500e6, rel=10e-6)
    time, wave = settling_wave(500e6, 500e6 * (1 - 40e-6), 0.8)
    assert ring.fitted_frequency(time, wave) is None


def test_fitted_frequency_refuses_a_slow_approach():
    print("fitted frequency: a ring settling only 1.25x a period gives no reading")
    time, wave = settling_wave(500e6, 495e6, 0.8)
    assert ring.fitted_frequency(time, wave) is None


def test_settled_period_rejects_garbled_input():
    print("settled period: too few, non-finite or negative periods raise; a short record raises")
    for bad in ([2e-9] * 3, [2e-9, np.nan, 2e-9, 2e-9], [2e-9, -2e-9, 2e-9, 2e-9]):
        with pytest.raises(ValueError):
            ring.settled_period(bad)
    time, wave = sine(500e6, stop=10e-9)
    with pytest.raises(ValueError):
        ring.fitted_frequency(time, wave)


def test_pick_band_centres_target():
    print("band choice: centred band wins in either order")
    first = {3: (490e6, 510e6), 4: (497e6, 517e6)}
    second = {4: (497e6, 517e6), 3: (490e6, 510e6)}
    assert ring.pick_band(first, 500e6) == 3
    assert ring.pick_band(second, 500e6) == 3
    assert ring.pick_band({0: (400e6, 410e6), 1: (420e6, 430e6)}, 500e6) == 1
    assert ring.pick_band({0: (600e6, 610e6), 1: (620e6, 630e6)}, 500e6) == 0


def test_pick_band_rejects_bad_spans():
    print("band choice: empty or inverted spans raise")
    with pytest.raises(ValueError):
        ring.pick_band({}, 500e6)
    with pytest.raises(ValueError):
        ring.pick_band({2: (510e6, 490e6)}, 500e6)


def test_slope_at_zero():
    print("slope: known gain and sign")
    x = np.linspace(-0.05, 0.05, 101)
    assert ring.slope_at_zero(x, 2.0 * x + 0.3 * x ** 3 + 0.1) == pytest.approx(2.0, rel=1e-3)
    assert ring.slope_at_zero(x, -0.5 * x) == pytest.approx(-0.5, rel=1e-6)
    with pytest.raises(ValueError):
        ring.slope_at_zero(x[60:], x[60:])
    with pytest.raises(ValueError):
        ring.slope_at_zero(x, x[:-1])


def test_compression_tanh():
    print("compression: tanh reference and the worse side")
    x = np.linspace(-0.6, 0.6, 241)
    scale = 0.3
    y = 1.5 * scale * np.tanh(x / scale)
    # tanh(u)/u is 1 dB down at u = 0.6125
    assert ring.compression_point(x, y, 1.5) == pytest.approx(2 * 0.6125 * scale, rel=0.01)
    narrow = np.where(x < 0, 1.5 * 0.15 * np.tanh(x / 0.15), y)
    assert ring.compression_point(x, narrow, 1.5) == pytest.approx(2 * 0.6125 * 0.15, rel=0.02)
    swapped = np.where(x > 0, 1.5 * 0.15 * np.tanh(x / 0.15), y)
    assert ring.compression_point(x, swapped, 1.5) == pytest.approx(2 * 0.6125 * 0.15, rel=0.02)


def test_compression_linear_and_bad_input():
    print("compression: a linear transfer gives None, bad input raises")
    x = np.linspace(-0.6, 0.6, 241)
    assert ring.compression_point(x, 0.9 * x, 0.9) is None
    with pytest.raises(ValueError):
        ring.compression_point(x, x[:-1], 1.0)
    with pytest.raises(ValueError):
        ring.compression_point(x, x, 0.0)


def test_group_delay_single_pole():
    print("group delay: single pole of 83 ps")
    tau = 83e-12
    freq = np.array([1e6, 2e6, 3e6])
    response = 1 / (1 + 2j * np.pi * freq * tau)
    assert ring.group_delay(freq, response) == pytest.approx(tau, rel=1e-3)
    assert ring.group_delay(freq, response ** 2) == pytest.approx(2 * tau, rel=1e-3)
    with pytest.raises(ValueError):
        ring.group_delay(freq[::-1], response)
    with pytest.raises(ValueError):
        ring.group_delay(freq, response[:2])


def fake_ring(monkeypatch, scale, alpha, unit=ring.BANK_UNIT):
    calls = []

    def measure(folder, band, fine, corner=None):
        calls.append((band, fine))
        return scale * ring.current_factor(band, fine) ** alpha / (1 + unit * ring.bank_units(band))

    monkeypatch.setattr(ring, "measure_frequency", measure)
    return calls


@pytest.mark.parametrize("scale, alpha, unit", [(600e6, 0.27, ring.BANK_UNIT), (560e6, 0.22, 0.034),
                                               (700e6, 0.31, 0.042), (680e6, 0.25, ring.BANK_UNIT)])
def test_find_codes_on_model_ring(monkeypatch, tmp_path, scale, alpha, unit):
    print(f"code search: model ring {scale / 1e6:g} MHz * I^{alpha} over a bank unit of {unit}")
    calls = fake_ring(monkeypatch, scale, alpha, unit)
    codes = ring.find_codes(tmp_path, target=500e6)
    assert codes["runs"] == len(calls) <= 5
    assert abs(codes["freq"] / 500e6 - 1) < ring.FINE_SPAN * alpha
    assert 16 <= codes["fine"] <= 239


def test_band_edges_margins(monkeypatch, tmp_path):
    print("band edges: margins keep their sign")
    fake_ring(monkeypatch, 460e6 * (1 + ring.BANK_UNIT * sum(ring.BANK_WEIGHTS)), 0.27)
    edges = ring.band_edges(tmp_path)
    assert edges["f_low"] == pytest.approx(460e6)
    assert edges["margin_low_pct"] == pytest.approx(8.0)
    assert edges["margin_high_pct"] == pytest.approx(100 * (edges["f_high"] / 500e6 - 1))
    assert edges["margin_high_pct"] > 10


def test_measure_frequency_falls_back_to_the_long_run(monkeypatch, tmp_path):
    print("measure frequency: a refused fit runs the long deck and reads it the long way")
    runs = []
    monkeypatch.setattr(ring.spice, "run", lambda deck, folder, name: runs.append((name, deck)))
    monkeypatch.setattr(ring, "frequency_from_raw", lambda path, short=True: None if short else 501e6)
    assert ring.measure_frequency(tmp_path, 4, 100, "tt") == 501e6
    assert [name for name, _ in runs] == ["ring", "ring_long"]
    stops = [float(deck.split("tran ")[1].split()[1]) for _, deck in runs]
    assert stops[0] == pytest.approx(ring.FIT_START + 6 * ring.LONGEST_PERIOD)
    assert stops[1] == pytest.approx(ring.SETTLE + 7 * ring.LONGEST_PERIOD)


# Load conductance at each stage's own drop

def test_load_conductance_known_answer():
    print("load conductance: 2 / vdiff less the pair's gds")
    # 1 mS of load and 50 uS of pair: each side 1 / 1.05 mS, the difference twice that
    vdiff = 2 / 1.05e-3
    assert ring.load_conductance(vdiff, 50e-6) == pytest.approx(1e-3)
    assert ring.load_conductance(complex(0, vdiff), 50e-6) == pytest.approx(1e-3)
    assert ring.load_conductance(vdiff / 2, 0.0) == pytest.approx(2.1e-3)


@pytest.mark.parametrize("vdiff, gds", [(0.0, 1e-5), (float("nan"), 1e-5), (1000.0, -1e-6), (1000.0, 3e-3)])
def test_load_conductance_rejects_garbled_input(vdiff, gds):
    with pytest.raises(ValueError):
        ring.load_conductance(vdiff, gds)


def test_load_ratio_error_in_both_directions():
    print("load ratio: the ring's load against the cell's over the drawn ratio, signed")
    assert ring.load_ratio_error_pct(0.7e-3, 1.5e-3, 7 / 15) == pytest.approx(0.0)
    assert ring.load_ratio_error_pct(0.707e-3, 1.5e-3, 7 / 15) == pytest.approx(1.0)
    assert ring.load_ratio_error_pct(0.7e-3, 1.515e-3, 7 / 15) == pytest.approx(100 * (1 / 1.01 - 1))
    assert ring.load_ratio_error_pct(1.0e-3, 1.0e-3, 0.5) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        ring.load_ratio_error_pct(0.0, 1e-3)
    with pytest.raises(ValueError):
        ring.load_ratio_error_pct(1e-3, float("inf"))
