"""Channel measurement tests"""
import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

from support import channel

C0 = 2.998e8


def lossless(length=0.5, pad=0.0):
    """A matched 50 ohm line with no loss, so every answer is known."""
    p = channel.parameters()
    v = C0 / 2
    p.update(length=length, r_dc=0.0, skin=[], dielectric=[], pad=pad, l=50 / v, c=1 / (50 * v))
    return p


# Insertion loss

def test_lossless_line_has_no_loss():
    assert channel.loss_db(1e9, lossless()) == pytest.approx(0, abs=1e-9)


def test_pad_pole_gives_3db_at_its_corner():
    # 10 pF across 50 ohm source and 50 ohm load per side: |S21| = 1/sqrt(2) at 1/(pi C 50)
    p = lossless(length=1e-9, pad=10e-12)
    corner = 1 / (np.pi * 10e-12 * 50)
    assert channel.loss_db(corner, p) == pytest.approx(10 * np.log10(2), abs=1e-3)
    assert channel.loss_db(corner / 10, p) == pytest.approx(10 * np.log10(1.01), abs=1e-3)


def test_series_resistance_loss_per_metre():
    # Low-loss line: alpha = R / (2 Z0) neper per metre
    p = lossless(length=1.0)
    p["r_dc"] = 10.0
    assert channel.loss_db(1e9, p) == pytest.approx(8.686 * 10 / 100, rel=1e-3)
    p["length"] = 2.0
    assert channel.loss_db(1e9, p) == pytest.approx(2 * 8.686 * 10 / 100, rel=1e-3)


def test_network_is_differential_with_100_ohm_reference():
    net = channel.network([1e9, 2e9])
    assert net.nports == 2
    assert np.allclose(net.z0, 100)
    assert np.abs(net.s[0, 1, 0]) > np.abs(net.s[1, 1, 0])


def test_network_matches_a_media_line_of_one_side():
    p = channel.parameters()
    freqs = np.array([1e8, 1e9, 3e9])
    z, y = channel.per_metre(freqs)
    frequency = skrf.Frequency.from_f(freqs, unit="hz")
    media = DefinedGammaZ0(frequency, z0_port=50, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    side = media.line(p["length"], unit="m") ** media.shunt_capacitor(p["pad"])
    assert np.allclose(channel.network(freqs).s[:, 1, 0], side.s[:, 1, 0], rtol=1e-9)


def test_stripline_loss_sits_in_its_window():
    loss = channel.loss_db(np.array([0.5e9, 1e9, 2e9]))
    assert 14.0 <= loss[1] <= 14.5
    assert loss[0] < loss[1] < loss[2]


@pytest.mark.parametrize("freq", [-1e9, np.nan, np.inf, []])
def test_loss_rejects_bad_frequency(freq):
    with pytest.raises(ValueError):
        channel.loss_db(freq)


# Pulse from the FFT

def test_trapezoid_spectrum_edges_centred_on_delay():
    step, count = 1e-12, 20000
    freqs = np.fft.rfftfreq(count, step)
    wave = np.fft.irfft(channel.trapezoid_spectrum(freqs, 500e-12, 80e-12, 2.0, 1e-9), count) / step
    times = np.arange(count) * step
    assert wave.max() == pytest.approx(2.0, rel=1e-3)
    assert np.interp(1e-9, times, wave) == pytest.approx(1.0, abs=0.01)
    assert np.interp(1.5e-9, times, wave) == pytest.approx(1.0, abs=0.01)
    assert np.interp(1e-9 - 40e-12, times, wave) == pytest.approx(0.0, abs=0.01)
    assert np.interp(1e-9 + 40e-12, times, wave) == pytest.approx(2.0, abs=0.01)


def test_pulse_through_lossless_line_is_the_launch_delayed():
    p = lossless(length=0.3)
    times, volts = channel.pulse_fft(500e-12, 80e-12, amplitude=1.0, delay=1e-9, params=p)
    bulk = 0.3 / (C0 / 2)

    # Allow 1% of ripple from the 40 GHz band edge, which a lossless line reaches
    assert volts.max() == pytest.approx(1.0, rel=1e-2)
    assert np.interp(1e-9 + bulk + 250e-12, times, volts) == pytest.approx(1.0, rel=1e-2)
    assert np.interp(1e-9 + bulk, times, volts) == pytest.approx(0.5, abs=0.01)
    assert np.interp(1e-9 + bulk + 500e-12, times, volts) == pytest.approx(0.5, abs=0.01)
    assert abs(np.interp(1e-9 + bulk - 100e-12, times, volts)) < 0.01
    _, double = channel.pulse_fft(500e-12, 80e-12, amplitude=2.0, delay=1e-9, params=p)
    assert double.max() == pytest.approx(2 * volts.max(), rel=1e-9)


def test_pulse_fft_rejects_bad_edges():
    with pytest.raises(ValueError):
        channel.pulse_fft(500e-12, 600e-12)
    with pytest.raises(ValueError):
        channel.pulse_fft(500e-12, 0.0)


# Pulse error

def bump(times, centre, width, height):
    return height * np.exp(-0.5 * ((times - centre) / width) ** 2)


def test_pulse_error_known_deviation_either_order():
    times = np.linspace(0, 10e-9, 2001)
    ref = bump(times, 5e-9, 0.3e-9, 2.0)
    high = bump(times, 3e-9, 0.1e-9, 0.10)
    low = bump(times, 7e-9, 0.1e-9, -0.06)
    assert channel.pulse_error_pct(times, ref + high + low, times, ref) == pytest.approx(5.0, rel=1e-3)
    assert channel.pulse_error_pct(times, ref - high - low, times, ref) == pytest.approx(5.0, rel=1e-3)
    swapped = bump(times, 3e-9, 0.1e-9, -0.06) + bump(times, 7e-9, 0.1e-9, 0.10)
    assert channel.pulse_error_pct(times, ref + swapped, times, ref) == pytest.approx(5.0, rel=1e-3)


def test_pulse_error_normalises_by_the_reference():
    times = np.linspace(0, 10e-9, 2001)
    small = bump(times, 5e-9, 0.3e-9, 1.0)
    large = bump(times, 5e-9, 0.3e-9, 2.0)
    assert channel.pulse_error_pct(times, large, times, small) == pytest.approx(100.0, rel=1e-6)
    assert channel.pulse_error_pct(times, small, times, large) == pytest.approx(50.0, rel=1e-6)


def test_pulse_error_uses_the_known_shift_only():
    times = np.linspace(0, 10e-9, 4001)
    ref = bump(times, 5e-9, 0.3e-9, 1.0)
    late = bump(times, 5.1e-9, 0.3e-9, 1.0)
    assert channel.pulse_error_pct(times, late, times, ref, shift=0.1e-9) == pytest.approx(0, abs=1e-3)
    assert channel.pulse_error_pct(times, late, times, ref) > 15
    assert channel.pulse_error_pct(times, late, times, ref, shift=-0.1e-9) > 30


def test_pulse_error_interpolates_onto_uneven_steps():
    fine = np.linspace(0, 10e-9, 10001)
    coarse = np.sort(np.r_[np.linspace(0, 10e-9, 300), 5e-9])
    ref = bump(fine, 5e-9, 0.5e-9, 1.0)
    sim = bump(coarse, 5e-9, 0.5e-9, 1.0) + 0.02
    assert channel.pulse_error_pct(coarse, sim, fine, ref) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("case", ["empty", "length", "nan", "order", "apart", "zero"])
def test_pulse_error_rejects_bad_input(case):
    times = np.linspace(0, 10e-9, 101)
    volts = bump(times, 5e-9, 1e-9, 1.0)
    args = [times, volts, times, volts]
    if case == "empty":
        args[0], args[1] = np.array([]), np.array([])
    elif case == "length":
        args[1] = volts[:-1]
    elif case == "nan":
        args[1] = volts.copy()
        args[1][5] = np.nan
    elif case == "order":
        args[2] = times[::-1]
    elif case == "apart":
        args[0] = times + 20e-9
    elif case == "zero":
        args[3] = np.zeros_like(volts)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(*args)


# Cursors

def test_cursors_read_the_peak_and_both_neighbours():
    times = np.linspace(0, 10e-9, 10001)
    volts = np.interp(times, [0, 4e-9, 5e-9, 6e-9, 8e-9, 10e-9], [0, 0.1, 0.6, 0.3, 0.0, 0.0])
    found = channel.cursors(times, volts, 1e-9)
    assert found["time"] == pytest.approx(5e-9, abs=2e-12)
    assert found["main"] == pytest.approx(0.6, abs=1e-6)
    assert found["post1"] == pytest.approx(0.3, abs=1e-3)
    assert found["pre1"] == pytest.approx(0.1, abs=1e-3)


def test_cursors_reject_a_peak_at_the_edge():
    times = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        channel.cursors(times, bump(times, 0.2e-9, 0.1e-9, 1.0), 0.5e-9)
