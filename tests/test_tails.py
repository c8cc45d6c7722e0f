"""Tail margin tests"""
import numpy as np
import pytest

from support import ring

FREQ = 500e6


def run(stop=10e-9, step=2e-12):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * FREQ * time)


def test_margin_of_a_known_ripple():
    print("tail margin: a ripple of 30 mV at twice the ring's frequency, 110 mV above V_DSAT")
    time, wave = run()
    vds = 0.20 + 0.03 * np.cos(4 * np.pi * FREQ * time)
    vdsat = np.full(time.size, 0.09)
    assert ring.last_period_margin(time, wave, vds, vdsat) == pytest.approx(0.08, abs=2e-4)


def test_margin_reads_the_last_period_only():
    print("tail margin: a start-up dip in triode before the last period is left out")
    time, wave = run()
    vds = 0.20 + 0.03 * np.cos(4 * np.pi * FREQ * time) - 0.25 * (time < 3e-9)
    vdsat = np.full(time.size, 0.09)
    assert ring.last_period_margin(time, wave, vds, vdsat) == pytest.approx(0.08, abs=2e-4)


def test_margin_below_saturation_is_negative():
    print("tail margin: a tail in triode reads a negative margin")
    time, wave = run()
    vds = np.full(time.size, 0.05)
    vdsat = 0.09 + 0.01 * np.sin(2 * np.pi * FREQ * time)
    assert ring.last_period_margin(time, wave, vds, vdsat) == pytest.approx(-0.05, abs=2e-4)


@pytest.mark.parametrize("garble", ["short", "nan", "flat"])
def test_margin_rejects_garbled_input(garble):
    print(f"tail margin: {garble} input fails")
    time, wave = run()
    vds = np.full(time.size, 0.2)
    vdsat = np.full(time.size, 0.1)
    if garble == "short":
        vds = vds[:-1]
    elif garble == "nan":
        vdsat[100] = np.nan
    else:
        wave = np.ones(time.size)
    with pytest.raises(ValueError):
        ring.last_period_margin(time, wave, vds, vdsat)


@pytest.mark.parametrize("margins", [{"stage": 0.112, "copy": 0.094}, {"copy": 0.094, "stage": 0.112}])
def test_worst_margin_in_either_order(margins):
    print("worst margin: the smallest wins whichever comes first")
    assert ring.worst_margin(margins) == ("copy", pytest.approx(0.094))


@pytest.mark.parametrize("margins", [{}, {"stage": 0.1, "copy": float("nan")}])
def test_worst_margin_rejects_garbled_input(margins):
    print("worst margin: nothing or a non-finite margin fails")
    with pytest.raises(ValueError):
        ring.worst_margin(margins)


def test_tail_deck_saves_every_tail():
    print("tail deck: V_DS and V_DSAT of every tail on vbn, saved before the run")
    deck = ring.tail_margin_deck(ring.BANDS - 1, ring.FINES - 1, "tt")
    control = deck[deck.index(".control"):]
    assert control.index("save ") < control.index("tran ")
    for paths in {**ring.RING_TAILS, **ring.FFE_TAIL}.values():
        for path in paths:
            for quantity in ("vds", "vdsat"):
                assert ring.device_probe(path, quantity) in control
    assert f"tran {ring.STEP:g} {ring.TAIL_STOP:g}" in control
