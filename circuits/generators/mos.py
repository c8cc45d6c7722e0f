"""Netlist line helpers for generated leaf cells"""


def junctions(w, nf):
    finger = w / nf
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    ad = drains * finger * 0.29
    asrc = sources * finger * 0.29
    pd = 2 * drains * (finger + 0.29)
    ps = 2 * sources * (finger + 0.29)
    return f"ad={ad:.4g} as={asrc:.4g} pd={pd:.4g} ps={ps:.4g}"


def fmt(x):
    return f"{x:.4g}"


def mos(name, d, g, s, b, kind, w, l, nf=1, note=""):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    line = f"{name} {d} {g} {s} {b} {model} w={fmt(w)} l={fmt(l)} nf={nf} {junctions(w, nf)}"
    return line + (f" $ {note}" if note else "")


def wire(net, vss, cap, note="wire"):
    return f"cw_{net} {net} {vss} {cap}f $ {note}"
