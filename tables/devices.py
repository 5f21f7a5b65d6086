#!/usr/bin/env python3
"""Writes doc/tables.md: switch and DLS device tables at tt_27, ss_0 and ff_70."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402

CORNERS = ("ss_0", "tt_27", "ff_70")
DRIVE = 0.40

# SWITCH CANDIDATES
# name, model, l, body: where the body sits ("source", "gate", "ground" for grounded substrate)
SWITCHES = [
    ("pfet_01v8_lvt L=0.35, well at source", "pfet_01v8_lvt", 0.35, "source"),
    ("pfet_01v8_lvt L=1, well at gate (DT)", "pfet_01v8_lvt", 1.0, "gate"),
    ("pfet_01v8 L=1, well at gate (DT)", "pfet_01v8", 1.0, "gate"),
    ("nfet_01v8_lvt L=0.5, body grounded", "nfet_01v8_lvt", 0.5, "ground"),
    ("nfet_01v8_lvt L=0.5, isolated well at source", "nfet_01v8_lvt", 0.5, "source"),
    ("nfet_01v8_lvt L=0.5, isolated well at gate", "nfet_01v8_lvt", 0.5, "gate"),
]

# DLS LEAKAGE CANDIDATES
LEAKERS = [
    ("nfet_05v0_nvt", 0.9),
    ("nfet_03v3_nvt", 0.5),
    ("nfet_01v8_lvt", 0.15),
    ("pfet_01v8", 0.15),
    ("pfet_01v8_lvt", 0.35),
    ("pfet_01v8_hvt", 0.15),
]

WIDTH = 1.0


def geometry(width):
    return f"w={width} l={{L}} ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def mos(name, model, length, d, g, s, b):
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} " + geometry(WIDTH).replace("{L}", f"{length}")


def switch_deck(corner):
    """Each switch sits in the doubler's bias: the rail side at VIN (NMOS) or at 2 VIN (PMOS)."""
    lines = [f"* switch table {corner}", ".include header.spice"]
    probes = []
    for index, (_, model, length, body) in enumerate(SWITCHES):
        n = model.startswith("n")
        for state in ("on", "off", "sat", "satp"):
            tag = f"{state}{index}"
            if n:
                # NMOS from VIN (source, 0.4 V) to the flying node
                source = DRIVE
                gate = {"on": 2 * DRIVE, "off": DRIVE, "sat": 2 * DRIVE, "satp": 2 * DRIVE + 0.005}[state]
                drain = {"on": DRIVE + 0.05, "off": 2 * DRIVE, "sat": 2 * DRIVE, "satp": 2 * DRIVE}[state]
            else:
                # PMOS from the flying node (source, 2 VIN) to VOUT
                source = 2 * DRIVE
                gate = {"on": DRIVE, "off": 2 * DRIVE, "sat": DRIVE, "satp": DRIVE - 0.005}[state]
                drain = {"on": 2 * DRIVE - 0.05, "off": DRIVE, "sat": DRIVE, "satp": DRIVE}[state]
            bulk = {"source": f"s{tag}", "gate": f"g{tag}", "ground": "0"}[body]
            lines += [
                f"Vs{tag} s{tag} 0 {source}",
                f"Vg{tag} g{tag} 0 {gate}",
                f"Vd{tag} d{tag} 0 {drain}",
                mos(tag, model, length, f"d{tag}", f"g{tag}", f"s{tag}", bulk),
            ]
            probes.append(tag)
    lines += [".control", "op"]
    lines += [f"print abs(i(vd{tag})) abs(i(vs{tag})) abs(i(vg{tag}))" for tag in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_deck(corner):
    lines = [f"* DLS leakage table {corner}", ".include header.spice"]
    for index, (model, length) in enumerate(LEAKERS):
        n = model.startswith("n")
        rail = 0.0 if n else DRIVE
        far = DRIVE if n else 0.0
        for tag, vgs in ((f"z{index}", 0.0), (f"r{index}", -DRIVE)):
            gate = rail + vgs if n else rail - vgs
            lines += [
                f"Vs{tag} s{tag} 0 {rail}",
                f"Vg{tag} g{tag} 0 {gate}",
                f"Vd{tag} d{tag} 0 {far}",
                mos(tag, model, length, f"d{tag}", f"g{tag}", f"s{tag}", f"s{tag}"),
            ]
        # body junction of the same drawn diffusion, reverse and forward at 0.4 V
        for tag, bias in ((f"jr{index}", -DRIVE), (f"jf{index}", DRIVE)):
            # bias is the forward voltage on the source and drain junctions
            body = bias if n else -bias
            lines += [
                f"Vb{tag} b{tag} 0 {body}",
                f"Vg{tag} g{tag} 0 {'0' if n else '0'}",
                mos(tag, model, length, "0", f"g{tag}", "0", f"b{tag}"),
            ]
    lines += [".control", "op"]
    for index, (model, _) in enumerate(LEAKERS):
        device = f"m.xz{index}.msky130_fd_pr__{model}"
        lines += [
            f"print abs(i(vdz{index})) abs(i(vdr{index}))",
            f"print @{device}[cgg]",
            f"print abs(i(vbjr{index})) abs(i(vbjf{index}))",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


NUMBER = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def run(deck, folder):
    kit.prepare(folder)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "deck.log").write_text(text)
    if done.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed in {folder}")
    values = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, key):
    if key not in values:
        raise RuntimeError(f"ngspice printed no {key}")
    return values[key]


def measure(corner, folder):
    kit.prepare(folder)
    (folder / "header.spice").write_text(kit.header(corner))
    switch = run(switch_deck(corner), folder)
    leak = run(leak_deck(corner), folder)
    rows = {"switch": [], "leak": []}
    for index, (label, model, _, _) in enumerate(SWITCHES):
        on = need(switch, f"abs(i(vdon{index}))")
        off = need(switch, f"abs(i(vdoff{index}))")
        source_off = need(switch, f"abs(i(vsoff{index}))")
        sat = need(switch, f"abs(i(vdsat{index}))")
        satp = need(switch, f"abs(i(vdsatp{index}))")
        gm_id = (satp - sat) / 0.005 / sat
        body_on = need(switch, f"abs(i(vgon{index}))")
        rows["switch"].append((label, 0.05 / on, on, gm_id, off, source_off, body_on))
    for index, (model, length) in enumerate(LEAKERS):
        zero = need(leak, f"abs(i(vdz{index}))")
        reverse = need(leak, f"abs(i(vdr{index}))")
        cgg = abs(need(leak, f"@m.xz{index}.msky130_fd_pr__{model}[cgg]"))
        junction_reverse = need(leak, f"abs(i(vbjr{index}))")
        junction_forward = need(leak, f"abs(i(vbjf{index}))")
        rows["leak"].append((f"{model} L={length}", zero, cgg, zero / cgg, reverse, junction_reverse, junction_forward))
    return rows


def si(value, unit):
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M"), (1e9, "G")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def write(results, path):
    out = [
        "# Device tables",
        "",
        "These tables are written by `make tables` (tables/devices.py) from operating points at each corner,",
        f"with the project's simulator floors ({', '.join(f'{k}={v:g}' for k, v in kit.FLOORS.items())}).",
        "Every device is 1 um wide with drawn junctions (ad = as = 0.29 um2, pd = ps = 2.58 um), so each",
        "current is per um of width.",
        "",
        "## Switches at 0.40 V drive",
        "",
        "Each switch is biased as in the doubler. The NMOS runs from VIN (0.40 V) to a flying node with its gate",
        "at 0.80 V when on. The PMOS runs from a flying node at 0.80 V to VOUT with its gate at 0.40 V when on.",
        "R_on is taken with 50 mV across the switch and gm/ID in saturation at the same drive. The leakage is",
        "the drain current with 0.40 V across and zero drive. Where the well is tied to the gate, the gate",
        "current when on is the forward current of the source and drain junctions into the well.",
        "",
    ]
    for corner in CORNERS:
        out += [f"### {corner}", "", "| Device | R_on (per um) | I_on at 50 mV | gm/ID (1/V) | I_off drain | I_off source | gate and well current on |",
                "|---|---|---|---|---|---|---|"]
        for label, ron, on, gm_id, off, source_off, body_on in results[corner]["switch"]:
            out.append(f"| {label} | {si(ron, 'ohm')} | {si(on, 'A')} | {gm_id:.1f} | {si(off, 'A')} | {si(source_off, 'A')} | {si(body_on, 'A')} |")
        out.append("")
    out += [
        "## DLS leakage devices at zero gate bias",
        "",
        "I0 is the drain current at zero gate-source bias with 0.40 V across, and Cgg the gate capacitance at",
        "that bias, so I0/Cgg is the slew a device can give its own gate load. I(-0.4 V) is the current with",
        "the gate driven 0.40 V past off, the state of an idle DLS network. The junction columns are the body",
        "current of the drawn source and drain at 0.40 V reverse and forward.",
        "",
    ]
    for corner in CORNERS:
        out += [f"### {corner}", "", "| Device | I0 | Cgg | I0/Cgg (V/s) | I(-0.4 V) | junction reverse | junction forward |",
                "|---|---|---|---|---|---|---|"]
        for label, zero, cgg, slew, reverse, jr, jf in results[corner]["leak"]:
            out.append(f"| {label} | {si(zero, 'A')} | {si(cgg, 'F')} | {slew:.3g} | {si(reverse, 'A')} | {si(jr, 'A')} | {si(jf, 'A')} |")
        out.append("")
    spread = {}
    for index, (label, *_rest) in enumerate(results["ss_0"]["leak"]):
        spread[label] = results["ff_70"]["leak"][index][1] / results["ss_0"]["leak"][index][1]
    out += ["## Zero-bias spread, ss_0 to ff_70", "", "| Device | I0 ff_70 / I0 ss_0 |", "|---|---|"]
    out += [f"| {label} | {ratio:.3g}x |" for label, ratio in spread.items()]
    out.append("")
    path.write_text("\n".join(out))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "tables.md"))
    parser.add_argument("--work", default=None, help="run folder (default: a temporary one)")
    args = parser.parse_args()
    work = Path(args.work or tempfile.mkdtemp(prefix="badstep-tables-"))
    results = {corner: measure(corner, work / corner) for corner in CORNERS}
    write(results, Path(args.out))
    print(f"wrote {args.out} (runs in {work})")


if __name__ == "__main__":
    main()
