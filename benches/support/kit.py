"""Kit corner headers"""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Corners as the sign-off limits give them
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="res_typical__cap_typical", res="nom", cap="nom"),
    "ss": dict(process="ss", vdd=1.71, temp=105, rescap="res_high__cap_high", res="high", cap="high"),
    "sc": dict(process="ss", vdd=1.71, temp=-40, rescap="res_high__cap_high", res="high", cap="high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, rescap="res_low__cap_low", res="low", cap="low"),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Control lines that drop SPICEINIT's HSPICE compatibility once the netlist is read. Under ngbehavior=hsa ngspice
# solves every point of a DC sweep afresh from its junction guess, where Newton fails on the on-switches at ff and
# on the input buffer at tt and falls back on gmin stepping. Sourcing a script makes ngspice read the flag again,
# and the reltol of 1e-6 lets a point continued from the last one settle as far as a fresh one did.
CONTINUED_SWEEP = 'unset ngbehavior\necho "*ng_script" > continued.scr\nsource continued.scr\noption reltol=1e-6\n'


def pdk_combined():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise FileNotFoundError(f"kit models not found under {path}")
    return path


def corner():
    """Corner of this run: the sign-off environment's, else tt."""
    return os.environ.get("SIGNOFF_CORNER", "tt")


def vdd(name=None):
    if name is None and "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[name or corner()]["vdd"]


def temp(name=None):
    if name is None and "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return CORNERS[name or corner()]["temp"]


def header(name=None):
    """Model lines for a deck: the sign-off header when there is one."""
    if name is None and os.environ.get("SIGNOFF_HEADER"):
        return f".include {os.environ['SIGNOFF_HEADER']}\n"
    name = name or corner()
    if name not in CORNERS:
        raise KeyError(f"unknown corner {name}")
    c = CORNERS[name]
    lib = pdk_combined()
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    cont = lib / "continuous"
    for part in (f"parameters_fet_{c['process']}", f"parameters_res_{c['res']}",
                 f"parameters_cap_{c['cap']}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {cont / (part + '.spice')}")
    lines += [
        f".include {lib / 'corners' / (c['process'] + '.spice')}",
        f".include {lib / 'corners' / c['process'] / 'specialized_cells.spice'}",
        f".include {lib / 'rescap' / (c['rescap'] + '.spice')}",
        f".include {lib / 'rescap' / (c['rescap'] + '__lin.spice')}",
        ".option klu",  # as the [spice] options of signoff/tautap.toml
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def cells(names):
    """Leaf netlists: the sign-off cell file when there is one, else circuits/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f".include {os.environ['SIGNOFF_NETLIST']}\n"
    return "".join(f".include {ROOT / 'circuits' / (n + '.spice')}\n" for n in names)


def parents(names):
    return "".join(f".include {ROOT / 'circuits' / (n + '.spice')}\n" for n in names)
