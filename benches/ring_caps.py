#!/usr/bin/env python3
"""Range of the drawn ring extracted with one of the kit's capacitance styles, at one corner and supply."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import bench  # noqa: E402
import fingers  # noqa: E402

GDS = ROOT / "build" / "gds" / "badstep_ring.gds"
RECORDS = ROOT / "build" / "records"
PORTS = ("VIN", "VSS", *(f"TRIM{i}" for i in range(11)), "CLK")

# Magic's extraction styles of the kit: nominal, and the high- and low-capacitance ones, whose metal
# figures (metal3 16.3 and 10.2 aF/um2 against 12.37) the signoff extraction never uses
STYLES = {"nominal": "ngspice()", "high": "ngspice(hrhc)", "low": "ngspice(lrlc)"}

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read "{gds}"
load badstep_ring
select top cell
expand
extract style {style}
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o ring.spice
quit -noprompt
"""


def extract(folder, style):
    """Flat GDS of the ring through Magic in the given style; returns the netlist in the schematic's port order."""
    if not GDS.is_file():
        raise FileNotFoundError(f"no {GDS} (make layout-ring)")
    library = gdstk.read_gds(str(GDS))
    top = next(cell for cell in library.top_level() if cell.name == "badstep_ring")
    flat = gdstk.Library(unit=library.unit, precision=library.precision)
    flat.add(top.copy("badstep_ring").flatten())
    flat.write_gds(str(folder / "flat.gds"))
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=folder / "flat.gds", style=STYLES[style]))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=900)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    netlist = folder / "ring.spice"
    if run.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"Magic failed, see {folder / 'extract.log'}")
    return reorder(netlist.read_text())


def reorder(text):
    """The extracted subcircuit with the schematic's ports. Magic reads the GDS labels as net names, not
    ports, so every port must name a net of the body; a missing one fails."""
    text = text.replace("\n+", " ")
    match = re.search(r"^\.subckt\s+badstep_ring\b([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RuntimeError("no badstep_ring subcircuit in Magic's netlist")
    nets = set(text[match.end():].split())
    missing = [port for port in PORTS if port not in nets]
    if missing:
        raise RuntimeError(f"no net named {', '.join(missing)} in Magic's netlist")
    return text[:match.start()] + ".subckt badstep_ring " + " ".join(PORTS) + text[match.end():]


def capacitance(text):
    """Sum of the netlist's capacitors (F)."""
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and len(fields) >= 4:
            total += float(fields[3].lower().replace("f", "e-15").replace("p", "e-12"))
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=("tt_27", "ss_0", "ff_70"))
    parser.add_argument("--style", required=True, choices=tuple(STYLES))
    parser.add_argument("--vdd", type=float, default=0.40)
    parser.add_argument("--work", default="build/sim/records")
    parser.add_argument("--out", default=str(RECORDS))
    args = parser.parse_args()
    name = f"ring_caps_{args.corner}_{args.style}_{args.vdd:.2f}"
    folder = Path(args.work).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    wall = time.monotonic()
    lines = [f"run = ring alone, {args.corner}, {args.vdd:.2f} V, extracted with Magic style {STYLES[args.style]}"]
    try:
        text = extract(folder, args.style)
        merged = folder / "ring_fingers.spice"
        merged.write_text("\n".join(fingers.merge(text.splitlines())) + "\n")
        lines.append(f"capacitance_ff = {capacitance(text) * 1e15:.1f}")
        context = bench.context_standalone(args.corner, args.vdd, folder / "run", ring=merged, core=False)
        figures = bench.run_trim_range(context, "ring_range")
        for key in ("f_fastest_khz", "f_slowest_khz", "margin_pct"):
            lines.append(f"{key} = {figures[key]:.4g}")
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    lines.append(f"wall_s = {time.monotonic() - wall:.0f}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{name}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
