"""Corners and model headers for the project's own block runs outside signoff."""

import os
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# Same corners as the locked limits; the block runs must see what signoff sees.
CORNERS = {
    "tt_27": {"process": "tt", "temp": 27, "res": "nom", "cap": "nom"},
    "ss_0": {"process": "ss", "temp": 0, "res": "high", "cap": "high"},
    "ff_70": {"process": "ff", "temp": 70, "res": "low", "cap": "low"},
    # crossings of the specification's ranges, for the block runs only
    "ss_70": {"process": "ss", "temp": 70, "res": "high", "cap": "high"},
    "ff_0": {"process": "ff", "temp": 0, "res": "low", "cap": "low"},
    # passives against transistors
    "ss_0_rclow": {"process": "ss", "temp": 0, "res": "low", "cap": "low"},
    "ff_70_rchigh": {"process": "ff", "temp": 70, "res": "high", "cap": "high"},
}

# Simulator floors: DLS drive at ss_0 is tens of fA, so gmin and abstol sit well below it.
FLOORS = {"gmin": 1e-15, "abstol": 1e-15, "chgtol": 1e-17}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def rescap(res, cap):
    name = {"nom": "typical", "high": "high", "low": "low"}
    return f"res_{name[res]}__cap_{name[cap]}"


def header(corner, vdd=0.40, mismatch=False, seed=1, floors=None, temp=None):
    """Model section for one corner, written out as signoff writes it (the .lib call costs 12 s).

    temp replaces the corner's temperature (C) for runs outside the fixed corners.
    """
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}")
    spec = CORNERS[corner]
    process = spec["process"]
    floors = dict(FLOORS if floors is None else floors)
    option = " ".join(f"{key}={value:g}" for key, value in floors.items())
    temp = spec["temp"] if temp is None else temp
    lines = [
        f"* {corner}" if temp == spec["temp"] else f"* {corner} at {temp:g} C",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = COMBINED / "continuous"
    lines += [
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{spec['res']}.spice",
        f".include {continuous}/parameters_cap_{spec['cap']}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    rc = rescap(spec["res"], spec["cap"])
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rc}.spice",
        f".include {COMBINED}/rescap/{rc}__lin.spice",
        f".option seed={seed} {option}",
        f".temp {temp:g}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def prepare(folder):
    """Make a run folder with the project's .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: kit.py CORNER [VDD]")
    sys.stdout.write(header(sys.argv[1], float(sys.argv[2]) if len(sys.argv) > 2 else 0.40))
