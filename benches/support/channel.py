"""Stripline channel and bench driver"""
import numpy as np
import skrf

from support import prbs

# Reference impedance of one side; the differential reference is twice this
Z_SIDE = 50.0

# Lowest frequency used in place of DC, where the line's Zc is undefined
F_FLOOR = 1e3


def parameters():
    """Per-metre RLGC of one side of the differential stripline.

    The pair is a loosely coupled edge pair in FR-4 (Kim, Design of
    Silicon-based Equalization Techniques for Band-limited Giga-Hertz
    Channels, section 2-1.1 Backplane Channels), modelled in its odd mode:
    two uncoupled 50 ohm lines, which is exact for a balanced drive into a
    symmetric load. A 90 um wide, 17 um thick copper trace gives the DC
    resistance. At 1 GHz a surface resistance of 8.2 mohm, spread over about
    one trace width of trace and plane surface and raised by 1.3 for
    roughness, gives 120 ohm/m. The skin branches follow
    R(f) = sqrt(Rdc^2 + k^2 f) within 11% from 10 MHz to 10 GHz, and the
    dielectric branches hold a loss tangent of 0.022 within 9% from
    100 MHz to 20 GHz.
    """
    return {
        "length": 1.007,                     # m, sets 14.24 dB at 1 GHz
        "cells": 500,                        # 2 mm LC cells, cutoff near 23 GHz
        "cells_per_section": 4,              # loss lumped every 4 mm
        "permittivity": 4.0,                 # above the dielectric branches, 4.2 at 1 GHz
        "loss_tangent": 0.022,
        "r_dc": 11.2,                        # ohm/m
        "r_1ghz": 120.0,                     # ohm/m, skin target at 1 GHz
        "l": 333.6e-9,                       # H/m above the skin branches
        "c": 133.4e-12,                      # F/m above the dielectric branches
        "skin": [(18.7, 146.3e-9),           # (ohm/m, H/m) in parallel, in series
                 (69.6, 40.08e-9),
                 (268.7, 12.35e-9)],
        "dielectric": [(214.3, 5.093e-12),   # (ohm m, F/m) in series, across
                       (27.99, 4.025e-12),
                       (2.285, 5.093e-12)],
        "pad": 200e-15,                      # F per side at the receiver
    }


def per_metre(freqs, params=None):
    """Series impedance and shunt admittance per metre at freqs."""
    p = params or parameters()
    jw = 2j * np.pi * np.asarray(freqs, dtype=float)
    z = p["r_dc"] + jw * p["l"]
    for r, l in p["skin"]:
        z = z + jw * l * r / (r + jw * l)
    y = jw * p["c"]
    for r, c in p["dielectric"]:
        y = y + jw * c / (1 + jw * r * c)
    return z, y


def _abcd_line(freqs, params):
    z, y = per_metre(freqs, params)
    gamma_l = np.sqrt(z * y) * params["length"]
    zc = np.sqrt(z / y)
    a = np.cosh(gamma_l)
    b = zc * np.sinh(gamma_l)
    c = np.sinh(gamma_l) / zc
    return a, b, c, a


def _shunt(abcd, y):
    a, b, c, d = abcd
    return a, b, c + y * a, d + y * b


def _check_freqs(freqs):
    f = np.atleast_1d(np.asarray(freqs, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be finite and not negative")
    return np.maximum(f, F_FLOOR)


def network(freqs, params=None):
    """Differential 2-port (mixed-mode dd, 100 ohm reference) of line plus pads.

    The distributed line is built from its per-metre Z and Y (so the SPICE
    ladder's section error shows up against it), the pads are shunt
    capacitors at the far end, and the 4-port single-ended network (ports:
    near p, near n, far p, far n; 50 ohm) is converted with se2gmm.
    """
    p = params or parameters()
    f = _check_freqs(freqs)
    return _mixed_mode(f, _shunt(_abcd_line(f, p), 2j * np.pi * f * p["pad"]))


def _mixed_mode(f, abcd):
    """Two uncoupled sides of one ABCD, as the dd block of the mixed-mode network."""
    a, b, c, d = abcd
    matrix = np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)
    with np.errstate(all="ignore"):
        side = skrf.network.a2s(matrix, Z_SIDE)

    # Treat an overflowed ABCD (ladder far into its stop band) as a full reflection
    lost = ~np.all(np.isfinite(side), axis=(1, 2))
    lost[~lost] = np.abs(side[~lost]).max(axis=(1, 2)) > 1 + 1e-6
    side[lost] = np.eye(2)

    # Place two uncoupled sides into the single-ended 4-port
    s4 = np.zeros((f.size, 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s4[:, near, near] = side[:, 0, 0]
        s4[:, near, far] = side[:, 0, 1]
        s4[:, far, near] = side[:, 1, 0]
        s4[:, far, far] = side[:, 1, 1]
    single = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s4, z0=Z_SIDE)
    mixed = single.copy()
    mixed.se2gmm(p=2)
    return skrf.Network(frequency=mixed.frequency, s=mixed.s[:, :2, :2], z0=mixed.z0[:, :2])


def loss_db(freq, params=None):
    """Differential insertion loss in dB (positive) of line plus pads."""
    s21 = network(freq, params).s[:, 1, 0]
    loss = -20 * np.log10(np.abs(s21))
    return float(loss[0]) if np.ndim(freq) == 0 else loss


def trapezoid_spectrum(freqs, ui, rise, amplitude=1.0, delay=0.0):
    """Spectrum of a one-UI pulse whose linear edges are centred on delay and delay + ui."""
    f = np.asarray(freqs, dtype=float)
    return (amplitude * ui * np.sinc(f * ui) * np.sinc(f * rise)
            * np.exp(-2j * np.pi * f * (delay + ui / 2)))


def pulse_fft(ui, rise, amplitude=1.0, delay=0.0, step=1e-12, span=64e-9, params=None):
    """Differential pulse response at the termination from the inverse FFT of S21.

    amplitude is the pulse height that the driver would deliver into a
    matched 100 ohm load, so the result is a share of the launch amplitude
    when amplitude is 1. The board's coupling capacitors are left out (their
    16 kHz corner would only spread a tiny negative tail across the span).
    Returns (times, volts) on a grid of step from 0 to span.
    """
    if not (ui > 0 and 0 < rise <= ui and step > 0 and span > 20 * ui and delay >= 0):
        raise ValueError("pulse_fft needs ui > 0, 0 < rise <= ui, step > 0, span > 20 ui")
    count = int(round(span / step))
    freqs = np.fft.rfftfreq(count, step)

    # Drop the band where the line has nothing left, to avoid overflow in cosh
    keep = freqs <= 40e9
    s21 = np.zeros(freqs.size, dtype=complex)
    s21[keep] = network(freqs[keep], params).s[:, 1, 0]
    spectrum = trapezoid_spectrum(freqs, ui, rise, amplitude, delay) * s21
    volts = np.fft.irfft(spectrum, count) / step
    return np.arange(count) * step, volts


def pulse_error_pct(times, volts, ref_times, ref_volts, shift=0.0):
    """Largest deviation of a response from a reference, in % of the reference's peak.

    The response is compared at its own time points, moved by shift (a known
    delay, never a fitted one), over the span that both cover.
    """
    t = np.asarray(times, dtype=float) - shift
    v = np.asarray(volts, dtype=float)
    rt = np.asarray(ref_times, dtype=float)
    rv = np.asarray(ref_volts, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or rt.ndim != 1 or rt.shape != rv.shape:
        raise ValueError("times and volts must be equal 1-D arrays")
    if t.size < 2 or rt.size < 2:
        raise ValueError("a response needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))
            and np.all(np.isfinite(rt)) and np.all(np.isfinite(rv))):
        raise ValueError("responses must be finite")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(rt) <= 0):
        raise ValueError("times must increase")
    peak = np.max(np.abs(rv))
    if peak == 0:
        raise ValueError("reference is zero")
    inside = (t >= rt[0]) & (t <= rt[-1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("responses do not overlap")
    deviation = v[inside] - np.interp(t[inside], rt, rv)
    return 100 * float(np.max(np.abs(deviation))) / peak


def cursors(times, volts, ui):
    """Main cursor at the peak and the cursors one UI either side."""
    t = np.asarray(times, dtype=float)
    v = np.asarray(volts, dtype=float)
    peak = int(np.argmax(v))
    at = t[peak]
    if at - ui < t[0] or at + ui > t[-1]:
        raise ValueError("the pulse peak is too close to the end of the record")
    return {"time": at, "main": v[peak], "post1": float(np.interp(at + ui, t, v)),
            "pre1": float(np.interp(at - ui, t, v))}


def stripline_subckt(name="stripline", params=None):
    """SPICE ladder of one line per side, ground-referenced, no pads.

    Each side is a chain of LC cells. Every group of cells_per_section cells
    is one loss section: its Rdc and skin branches sit in the series arm of
    its middle cell, and its dielectric branches are split between the two
    nodes at its ends. The phase error of the ladder needs short cells, but
    the loss does not, so lumping it this way saves more than half of the
    equations.
    """
    p = params or parameters()
    count = p["cells"]
    group = p["cells_per_section"]
    if count % group:
        raise ValueError("cells must be a whole number of sections")
    dx = p["length"] / count
    span = dx * group
    lines = [f"* Stripline ladder, {count} cells of {dx * 1e3:.3f} mm per side,"
             f" {count // group} loss sections",
             f".subckt {name} inp inn outp outn"]
    for side in ("p", "n"):
        lines.append(f"* side {side}")
        ends = {0: f"in{side}", count: f"out{side}"}
        node = [ends.get(k, f"{side}{k}") for k in range(count + 1)]
        for k in range(count):
            a, b = node[k], node[k + 1]
            if k % group != group // 2:
                lines.append(f"l{side}{k} {a} {b} {p['l'] * dx:.6g}")
                continue

            # Series arm with the section's Rdc and skin branches
            chain = [a, f"{side}{k}r"] + [f"{side}{k}s{i}" for i in range(len(p["skin"]))] + [b]
            lines.append(f"r{side}{k} {chain[0]} {chain[1]} {p['r_dc'] * span:.6g}")
            for i, (r, l) in enumerate(p["skin"]):
                lines.append(f"rs{side}{k}_{i} {chain[1 + i]} {chain[2 + i]} {r * span:.6g}")
                lines.append(f"ls{side}{k}_{i} {chain[1 + i]} {chain[2 + i]} {l * span:.6g}")
            lines.append(f"l{side}{k} {chain[-2]} {b} {p['l'] * dx:.6g}")

        # Shunt arms, halved at both ends of the ladder
        for k in range(count + 1):
            share = 0.5 if k in (0, count) else 1.0
            lines.append(f"c{side}{k} {node[k]} 0 {p['c'] * dx * share:.6g}")
            if k % group:
                continue
            width = span * share
            for i, (r, c) in enumerate(p["dielectric"]):
                lines.append(f"rd{side}{k}_{i} {node[k]} {side}{k}d{i} {r / width:.6g}")
                lines.append(f"cd{side}{k}_{i} {side}{k}d{i} 0 {c * width:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def ladder_network(freqs, params=None):
    """Differential 2-port of the SPICE ladder plus pads, from the ABCD of its cells."""
    p = params or parameters()
    f = _check_freqs(freqs)
    jw = 2j * np.pi * f
    count = p["cells"]
    group = p["cells_per_section"]
    dx = p["length"] / count
    span = dx * group
    z, y = per_metre(f, p)
    z_loss = (z - jw * p["l"]) * span
    y_loss = (y - jw * p["c"]) * span
    one = np.ones_like(z)
    zero = np.zeros_like(z)

    def series(value):
        return [one, value, zero, one]

    def shunt(value):
        return [one, zero, value, one]

    # Build one section, then raise it to the count of sections
    with np.errstate(all="ignore"):
        cell = _product(series(jw * p["l"] * dx), shunt(jw * p["c"] * dx))
        section = shunt(y_loss / 2)
        section = _product(section, _power(cell, group // 2))
        section = _product(section, series(z_loss))
        section = _product(section, _power(cell, group - group // 2))
        section = _product(section, shunt(y_loss / 2))
        total = _product(shunt(jw * p["c"] * dx / 2), _power(section, count // group))
        total = _product(total, shunt(-jw * p["c"] * dx / 2 + jw * p["pad"]))
    return _mixed_mode(f, total)


def _product(m, n):
    return [m[0] * n[0] + m[1] * n[2], m[0] * n[1] + m[1] * n[3],
            m[2] * n[0] + m[3] * n[2], m[2] * n[1] + m[3] * n[3]]


def _power(m, count):
    one = np.ones_like(m[0])
    result = [one, 0 * one, 0 * one, one]
    while count:
        if count & 1:
            result = _product(result, m)
        m = _product(m, m)
        count >>= 1
    return result


def pads_subckt(name="pads", params=None):
    """Pad and ESD capacitance per side at the receiver."""
    p = params or parameters()
    return (f"* Receiver pads and ESD\n.subckt {name} p n\n"
            f"cpad_p p 0 {p['pad']:.6g}\ncpad_n n 0 {p['pad']:.6g}\n.ends {name}\n")


def driver_lines(bits, ui, delay, rise=80e-12, name="drv", idle=True, coupling=100e-9, ac=False):
    """Bench driver: 1.0 Vppd into 100 ohm from 50 ohm per side, AC-coupled onto ch_p, ch_n.

    Each side swings 1.0 Vpp open-circuit around 0 V. With idle set, both
    sides rest at 0 V until the first bit's edge, centred on delay, so the
    coupling capacitors begin at the charge that balanced data holds; with
    idle cleared the first bit's level is held from t = 0 (use that for a
    lone pulse). The pad common mode comes from the receiver's termination.
    With ac set, the sides also carry ac 0.5 V and 0.5 V at 180 degrees, so
    S21dd is twice the differential voltage at a matched far end.
    """
    high, low = 0.5, -0.5
    bits = np.asarray(bits)
    if idle and delay <= rise / 2:
        raise ValueError("an idle start needs delay of more than half a rise time")
    side_p = prbs.pwl_points(bits, ui, rise, high, low, delay)
    side_n = prbs.pwl_points(bits, ui, rise, low, high, delay)
    text = [f"* {name}: bench driver, 50 ohm per side, {coupling * 1e9:g} nF coupling"]
    for label, (times, values), phase in (("p", side_p, ""), ("n", side_n, " 180")):
        if idle:
            # Rest at mid level, then take the first bit on an edge centred on delay
            later = times > delay + rise / 2 + 1e-9 * ui
            times = np.concatenate(([0.0, delay - rise / 2, delay + rise / 2], times[later]))
            values = np.concatenate(([0.0, 0.0, values[0]], values[later]))
        small = f"dc {values[0]:g} ac 0.5{phase} " if ac else ""
        text.append(f"v{name}_{label} {name}_s{label} 0 {small}{prbs.pwl_text(times, values)}")
        text.append(f"r{name}_{label} {name}_s{label} {name}_c{label} {Z_SIDE:g}")
        text.append(f"c{name}_{label} {name}_c{label} ch_{label} {coupling:.6g}")
    return "\n".join(text) + "\n"
