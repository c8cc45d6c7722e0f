"""FFE bench helpers"""
import numpy as np
import pytest

from support import ffe

TAP_TEXT = """* FFE tap
.subckt ffe_tap inp inn outp outn vbn c0 c1 c2 c3 c4 vdd vss
xt0 t0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xm1 outn inp ss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
xm2 outp inn ss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
xpi0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xc0p k0 inp k0 vss sky130_fd_pr__nfet_01v8 w=0.473 l=1 nf=1
xcfn vss inn vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=4 nf=1
.ends ffe_tap
.subckt other inp inn out vdd vss
xq out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
"""


def test_bits_are_lsb_first():
    assert ffe.bits(24, 5) == [0, 0, 0, 1, 1]
    assert ffe.bits(1, 5) == [1, 0, 0, 0, 0]


def test_bits_reject_a_code_that_does_not_fit():
    with pytest.raises(ValueError):
        ffe.bits(32, 5)
    with pytest.raises(ValueError):
        ffe.bits(-1, 5)


def test_code_sources_drive_each_bit_to_a_rail():
    text = ffe.code_sources("m", 6, 3, 1.8)
    assert text.splitlines() == ["vm0 m0 0 0", "vm1 m1 0 1.8", "vm2 m2 0 1.8"]
    assert ffe.code_alters("q", 1, 2, 1.71).splitlines() == ["alter vq0 dc = 1.71", "alter vq1 dc = 0"]


def test_smallest_margin_picks_the_worst_device_in_either_order():
    assert ffe.smallest_margin([0.5, 0.3], [0.1, 0.2]) == pytest.approx(0.1)
    assert ffe.smallest_margin([0.3, 0.5], [0.2, 0.1]) == pytest.approx(0.1)
    assert ffe.smallest_margin([0.1], [0.25]) == pytest.approx(-0.15)


def test_smallest_margin_rejects_missing_or_garbled_input():
    with pytest.raises(ValueError):
        ffe.smallest_margin([], [])
    with pytest.raises(ValueError):
        ffe.smallest_margin([0.5, 0.3], [0.1])
    with pytest.raises(ValueError):
        ffe.smallest_margin([0.5, np.nan], [0.1, 0.1])


def test_spread_mv_is_the_range_in_either_order():
    assert ffe.spread_mv([1.142, 1.293, 1.2, 1.25]) == pytest.approx(151.0)
    assert ffe.spread_mv([1.293, 1.25, 1.2, 1.142]) == pytest.approx(151.0)
    assert ffe.spread_mv([1.3, 1.3]) == 0.0


def test_spread_mv_rejects_missing_or_garbled_input():
    with pytest.raises(ValueError):
        ffe.spread_mv([1.2])
    with pytest.raises(ValueError):
        ffe.spread_mv([])
    with pytest.raises(ValueError):
        ffe.spread_mv([1.2, np.nan])
    with pytest.raises(ValueError):
        ffe.spread_mv([[1.2, 1.3]])


def test_value_at_interpolates_on_rising_and_falling_axes():
    assert ffe.value_at(0.175, [-1, 0, 1], [0, 1, 3]) == pytest.approx(1.35)
    assert ffe.value_at(-0.175, [1, 0, -1], [3, 1, 0]) == pytest.approx(0.825)


def test_value_at_refuses_points_outside_or_unsorted_axes():
    with pytest.raises(ValueError):
        ffe.value_at(2.0, [-1, 0, 1], [0, 1, 2])
    with pytest.raises(ValueError):
        ffe.value_at(0.0, [0, 1, 0.5], [0, 1, 2])
    with pytest.raises(ValueError):
        ffe.value_at(0.0, [0], [1])


def test_gain_at_finds_the_named_frequency():
    freq = np.array([1e6, 1e7, 1e8, 1e9], dtype=complex)
    h = np.array([2, 1.9, 1.5, 0.5j])
    assert ffe.gain_at(freq, h, 1e9) == 0.5j
    assert ffe.gain_at(freq, h, 1e6) == 2
    with pytest.raises(ValueError):
        ffe.gain_at(freq, h, 2e9)


def test_peak_to_peak_at_reads_a_compressing_transfer():
    drive = np.linspace(-1, 1, 201)
    response = 0.7 * np.tanh(drive)
    assert ffe.peak_to_peak_at(drive, response, 0.4) == pytest.approx(1.4 * np.tanh(0.4), rel=1e-3)
    assert ffe.peak_to_peak_at(drive, -response, 0.4) == pytest.approx(-1.4 * np.tanh(0.4), rel=1e-3)


def test_peak_to_peak_at_refuses_a_drive_out_of_range():
    drive = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(ValueError):
        ffe.peak_to_peak_at(drive, drive, 0.4)
    with pytest.raises(ValueError):
        ffe.peak_to_peak_at(drive, drive, 0.0)


def test_bandwidth_of_a_single_pole():
    freq = np.logspace(6, 11, 2001)
    gain = 0.7 / np.abs(1 + 1j * freq / 3e9)
    assert ffe.bandwidth(freq, gain) == pytest.approx(3e9, rel=0.01)
    assert ffe.bandwidth(freq, 0.7 / np.abs(1 + 1j * freq / 1.5e9)) == pytest.approx(1.5e9, rel=0.01)


def test_bandwidth_rejects_a_flat_or_garbled_sweep():
    freq = np.logspace(6, 9, 10)
    with pytest.raises(ValueError):
        ffe.bandwidth(freq, np.ones(10))
    with pytest.raises(ValueError):
        ffe.bandwidth(freq[::-1], np.ones(10))
    with pytest.raises(ValueError):
        ffe.bandwidth(freq, np.ones(9))


def test_pair_devices_finds_the_input_gates_of_one_subcircuit():
    # The bank and node gate capacitors on inp and inn are not pair devices
    found = ffe.pair_devices(TAP_TEXT, "ffe_tap")
    assert found == [("xm1", "sky130_fd_pr__nfet_01v8"), ("xm2", "sky130_fd_pr__nfet_01v8")]
    assert ffe.pair_devices(TAP_TEXT, "other") == [("xq", "sky130_fd_pr__nfet_01v8")]


def test_pair_devices_rejects_a_missing_subcircuit_or_pair():
    with pytest.raises(ValueError):
        ffe.pair_devices(TAP_TEXT, "ffe_delay")
    with pytest.raises(ValueError):
        ffe.pair_devices(".subckt empty a b\nr1 a b 1k\n.ends\n", "empty")


def test_device_wave_reads_wrapped_and_bare_names():
    plot = {"v(@m.x1.msky130_fd_pr__nfet_01v8[vds])": np.array([0.4]), "@m.x2.m[vds]": np.array([0.3]),
            "i(@m.x1.msky130_fd_pr__nfet_01v8[id])": np.array([2e-4])}
    assert ffe.device_wave(plot, "@m.x1.msky130_fd_pr__nfet_01v8[vds]")[0] == 0.4
    assert ffe.device_wave(plot, "@m.x1.msky130_fd_pr__nfet_01v8[id]")[0] == 2e-4
    assert ffe.device_wave(plot, "@m.x2.m[vds]")[0] == 0.3
    with pytest.raises(KeyError):
        ffe.device_wave(plot, "@m.x3.m[vds]")


def test_on_grid_resamples_and_checks_its_range():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 2.0])
    assert ffe.on_grid(t, v, np.array([0.5, 1.5])) == pytest.approx([1.0, 2.0])
    with pytest.raises(ValueError):
        ffe.on_grid(t, v, np.array([0.5, 2.5]))
    with pytest.raises(ValueError):
        ffe.on_grid(np.array([0.0, 2.0, 1.0]), v, np.array([0.5]))
