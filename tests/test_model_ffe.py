"""FFE response tests"""
import numpy as np
import pytest

from model import eye, ffe, link, parameters
from test_model_parameters import linear_parameters, rect_pulse

SPU = ffe.SAMPLES_PER_UI
CENTRE = 47 / SPU


def curve(scale, width, count=401, span=1.0):
    """DC transfer table of scale * width * tanh(x / width)"""
    x = np.linspace(-span, span, count)
    return dict(in_v=x.tolist(), out_v=(scale * width * np.tanh(x / width)).tolist())


def test_x0_superposes_half_bits():
    cursors = [1.0, 0.3, -0.1]
    params = linear_parameters(rect_pulse(cursors))
    bits = link.prbs7()
    wave = ffe.y0_wave(params, bits, 24, 0)

    # Each cursor carries b - 1/2 of its bit
    signed = bits - 0.5
    expected = sum(c * np.roll(signed, m) for m, c in enumerate(cursors))
    assert np.allclose(wave.at(np.arange(bits.size) + CENTRE), expected, atol=1e-12)


def test_pulse_holds_its_cursors():
    pulse = ffe.pulse(linear_parameters(rect_pulse([1.0, 0.3, -0.1])), 24, 0)
    assert np.allclose(pulse[:SPU], 0.0, atol=1e-12)
    assert np.allclose(pulse[SPU:2 * SPU], 1.0)
    assert np.allclose(pulse[2 * SPU:3 * SPU], 0.3)
    assert np.allclose(pulse[3 * SPU:4 * SPU], -0.1)
    assert np.allclose(pulse[4 * SPU:], 0.0, atol=1e-12)


def test_main_weight_scales_y0():
    params = linear_parameters(rect_pulse([1.0, 0.3]))
    response = ffe.Response(params, link.prbs7())
    assert np.allclose(response.wave(12, 0).values, 0.5 * response.wave(24, 0).values)
    assert response.wave(24, 5) is response.wave(24, 5)


def test_step_is_normalised_to_unit_gain():
    params = linear_parameters(rect_pulse([1.0, 0.3]))
    reference = ffe.y0_wave(params, link.prbs7(), 24, 0).values
    params["main_step"]["volts"] = [0.2] + [2.2] * 20
    assert np.allclose(ffe.y0_wave(params, link.prbs7(), 24, 0).values, reference)


def test_main_step_delay_moves_y0():
    params = linear_parameters(rect_pulse([1.0, 0.3]))
    reference = ffe.y0_wave(params, link.prbs7(), 24, 0).values
    params["main_step"]["volts"] = [0.0] * 251 + [1.0] * 20
    delayed = ffe.y0_wave(params, link.prbs7(), 24, 0).values
    assert np.allclose(delayed, np.roll(reference, SPU // 2))


def test_post_tap_cancels_the_first_post_cursor():
    params = linear_parameters(rect_pulse([1.0, 0.4]))

    # Post weight -0.2 one UI late: cursors 1, 0.4 - 0.2 and -0.2 * 0.4
    pulse = ffe.pulse(params, 24, 16)
    assert pulse[SPU + 10] == pytest.approx(1.0)
    assert pulse[2 * SPU + 10] == pytest.approx(0.2)
    assert pulse[3 * SPU + 10] == pytest.approx(-0.08)

    # The eye opens from 1 - 0.4 to 1 - 0.2 - 0.08
    assert eye.peak_distortion_eye(ffe.pulse(params, 24, 0), SPU)["height"] == pytest.approx(0.6)
    assert eye.peak_distortion_eye(pulse, SPU)["height"] == pytest.approx(0.72)


def test_large_signal_transfers():
    params = linear_parameters(rect_pulse([1.0]))
    params["main_tap"] = curve(2.0, 0.4)
    params["line"] = curve(1.02, 0.6)
    params["post_tap"] = curve(-1.3, 0.5)
    bits = link.prbs7()
    wave = ffe.y0_wave(params, bits, 24, 31)

    # Main tap on x0, the post path's whole transfer on x0 one UI later, the line not again
    x0 = bits - 0.5
    expected = 0.4 * np.tanh(x0 / 0.4) - 0.3875 * 0.5 * np.tanh(np.roll(x0, 1) / 0.5)
    assert np.allclose(wave.at(np.arange(bits.size) + CENTRE), expected, atol=1e-4)


def test_static_transfer_extrapolates_along_the_end_slopes():
    table = parameters.Transfer(np.array([-1.0, -0.5, 0.0, 0.5, 1.0]),
                                np.array([-0.8, -0.5, 0.0, 0.5, 0.8]))
    transfer = ffe.StaticTransfer(table)
    assert transfer.slope == pytest.approx(1.0)
    assert np.allclose(transfer([0.25, 2.0, -1.5]), [0.25, 1.4, -1.1])


def test_single_pass_holds_the_line_at_the_end_bits():
    params = linear_parameters(rect_pulse([1.0, 0.3]))
    wave = ffe.y0_wave(params, [1, 0, 1, 1, 0], 24, 0, periodic=False)
    assert wave.at(CENTRE) == pytest.approx(0.65)
    assert wave.at(1 + CENTRE) == pytest.approx(-0.35)
    assert wave.at(6 + CENTRE) == pytest.approx(-0.65)
    with pytest.raises(ValueError):
        wave.at(-0.1)
    with pytest.raises(ValueError):
        wave.at(wave.span_ui + 0.1)


@pytest.mark.parametrize("main, post", [(32, 0), (-1, 0), (24, 32), (24, 1.0)])
def test_codes_out_of_range_raise(main, post):
    response = ffe.Response(linear_parameters(), [0, 1, 1, 0])
    with pytest.raises(ValueError):
        response.wave(main, post)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1]]])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        ffe.Response(linear_parameters(), bits)
