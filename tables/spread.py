#!/usr/bin/env python3
"""Ring frequency at its end codes over corners and supplies, and the trimmed clock."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402
from measure import crossings  # noqa: E402

# the drawn ring as extracted (make extract); the legs table edits the schematic, which has no
# plate or wire capacitances
RING = ROOT / "build" / "extracted" / "badstep_ring_fingers.spice"
SCHEMATIC = ROOT / "circuits" / "ring.spice"
STAGE = ROOT / "circuits" / "dls_inv.spice"
DOC = ROOT / "doc" / "ring.md"

DRIVE_BITS = 5  # TRIM0..TRIM4, set = more footer drive (faster)
LOAD_BITS = 6  # TRIM5..TRIM10, set = more load (slower)
WIDTH = DRIVE_BITS + LOAD_BITS
FASTEST = (2**DRIVE_BITS - 1, 0)
SLOWEST = (0, 2**LOAD_BITS - 1)
CORNERS = ("ss_0", "tt_27", "ff_70")
SUPPLIES = (0.40, 0.60)
CLK_LOAD = 5e-15  # first static gate of the clock generator
CLK_WIRE = 2e-15  # wire estimate
TARGET = 5.0e3
# ends the range must reach, the target with the 10% margin of the trim_range row
FASTEST_LEAST = 5.5e3
SLOWEST_MOST = 4.5e3
# supply current of the output interface, taken at its two PMOS devices: the one gated by N0 and the
# one gated by S1, found by their gates since the extraction renames them
INTERFACE_GATES = ("n0", "s1")


def interface_probes(ring):
    names = {}
    for line in Path(ring).read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 6 and words[0][0] in "Xx" and words[-1] == "sky130_fd_pr__pfet_01v8_lvt":
            gate = words[2].lower()
            if gate in INTERFACE_GATES:
                names.setdefault(gate, words[0].lower())
    if len(names) != len(INTERFACE_GATES):
        raise SystemExit(f"{ring}: no interface PMOS gated by {', '.join(INTERFACE_GATES)}")
    return " ".join(f"@m.x1.{names[gate]}.msky130_fd_pr__pfet_01v8_lvt[id]" for gate in INTERFACE_GATES)


def word(drive, load):
    return drive | (load << DRIVE_BITS)


def deck(corner, vdd, drive, load, tstop, name, seed=1, mismatch=False, floors=None, ring=RING):
    code = word(drive, load)
    lines = [f"* ring {corner} {vdd:.2f} V code {code:#05x}", f".include {name}.header.spice",
             f".include {ring}", "", "* SUPPLY", f"Vsrc src 0 {vdd}", "Rsrc src vin 10", "", "* TRIM"]
    for bit in range(WIDTH):
        level = vdd if (code >> bit) & 1 else 0
        lines += [f"Vt{bit} t{bit}s 0 {level}", f"Rt{bit} t{bit}s t{bit} 10k"]
    pins = " ".join(f"t{bit}" for bit in range(WIDTH))
    lines += ["", "* RING AND LOAD", f"X1 vin 0 {pins} clk badstep_ring",
              f"Cclk clk 0 {CLK_LOAD}", f"Cwire clk 0 {CLK_WIRE}", ""]
    # alternate start so the ring needs no noise to begin; the plates start at 0, as from rest
    start = " ".join(f"v(x1.n{k})={vdd if k % 2 else 0}" for k in range(5))
    probes = interface_probes(ring)
    lines += [f".ic {start} v(vin)={vdd} v(clk)=0 v(x1.s1)={vdd}",
              f".save v(clk) v(x1.n0) i(Vsrc) {probes}",
              f".tran {tstop / 4000:.4g} {tstop:.4g} uic",
              ".control", "run", f"wrdata {name}.txt v(clk) v(x1.n0) i(Vsrc) {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def period_of(t, v, level):
    up = crossings(t, v, level, True)
    if len(up) < 3:
        return None, len(up) - 1 if len(up) else 0
    return (up[-2], up[-1]), len(up) - 1


def measure(path, vdd):
    """Frequency, duty and currents over the last whole period.

    The period is taken on CLK. Where CLK does not toggle, the ring node N0 gives the frequency
    at the middle of its own swing, and clk_ok is False.
    """
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 10:
        raise ValueError(f"{path}: bad waveform file")
    t, clk, node, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    interface = data[:, 7] + data[:, 9]
    window, periods = period_of(t, clk, vdd / 2)
    clk_ok = window is not None
    if not clk_ok:
        late = t >= t[-1] / 2
        level = (node[late].max() + node[late].min()) / 2
        window, periods = period_of(t, node, level)
        if window is None or node[late].max() - node[late].min() < 0.05:
            return {"periods": 0, "clk_ok": False}
    start, stop = window
    period = stop - start
    down = crossings(t, clk, vdd / 2, False)
    high = [x for x in down if start < x < stop] if clk_ok else []
    span = (t >= start) & (t <= stop)
    iavg = -np.trapezoid(current[span], t[span]) / period
    icross = np.trapezoid(interface[span], t[span]) / period
    return {"periods": periods, "f": 1 / period, "duty": (high[0] - start) / period if high else None,
            "iin": iavg, "iinterface": icross, "clk_ok": clk_ok}


def simulate(folder, corner, vdd, drive, load, seed=1, mismatch=False, floors=None, guess=None, ring=RING):
    """One transient, lengthened up to twice when it holds fewer than two periods."""
    folder = Path(folder)
    kit.prepare(folder)
    tag = f"{corner}_{int(round(vdd * 100))}_{word(drive, load):03x}"
    if mismatch:
        tag += f"_mc{seed}"
    if floors:
        tag += "_floors"
    if ring != RING:
        tag += f"_{Path(ring).stem}"
    (folder / f"{tag}.header.spice").write_text(kit.header(corner, vdd, mismatch=mismatch, seed=seed, floors=floors))
    tstop = 2.0 / guess if guess else 2e-4
    result = {"periods": 0}
    cpu = 0.0
    for _ in range(6):
        (folder / f"{tag}.cir").write_text(deck(corner, vdd, drive, load, tstop, tag, seed, mismatch, floors, ring))
        wave = folder / f"{tag}.txt"
        wave.unlink(missing_ok=True)
        with open(folder / f"{tag}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{tag}.cir"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu += usage.ru_utime + usage.ru_stime
        if process.returncode != 0 or not wave.exists():
            raise RuntimeError(f"ngspice failed on {folder / tag}.cir")
        result = measure(wave, vdd)
        if result["periods"] >= 6:
            break
        tstop *= 5
    result["deck"] = str(folder / f"{tag}.cir")
    result["cpu"] = cpu
    return result


def trim(folder, corner, vdd=0.40, seed=1, mismatch=False, floors=None):
    """Least drive that reaches the target, then most load, then drive again one load step up."""
    probes = {}
    runs = {}

    def probe(drive, load):
        if (drive, load) not in probes:
            runs[(drive, load)] = simulate(folder, corner, vdd, drive, load, seed, mismatch, floors, guess=TARGET)
            probes[(drive, load)] = runs[(drive, load)].get("f", 0.0)
        return probes[(drive, load)]

    def least_drive(load):
        """Smallest drive code with f >= TARGET at this load, or the top code."""
        drive = 0
        for bit in reversed(range(DRIVE_BITS)):
            if probe(drive | ((1 << bit) - 1), load) < TARGET:
                drive |= 1 << bit
        return drive

    load = 0
    if probe(0, 0) >= TARGET:
        for bit in reversed(range(LOAD_BITS)):
            if probe(0, load | (1 << bit)) >= TARGET:
                load |= 1 << bit
        if load < 2**LOAD_BITS - 1:
            load += 1
    drive = least_drive(load)
    candidates = [(drive, load)]
    if drive > 0:
        candidates.append((drive - 1, load))
    if load > 0:
        candidates.append((0, load - 1))
    code = min(candidates, key=lambda item: abs(probe(*item) - TARGET))
    in_range = any(f >= TARGET for f in probes.values()) and any(0 < f < TARGET for f in probes.values())
    return {"drive": code[0], "load": code[1], "f": probe(*code), "probes": probes, "in_range": in_range,
            "run": runs[code]}


def spread_table(folder, jobs=2, corners=CORNERS):
    cases = [(c, v, code) for v in SUPPLIES for c in corners for code in (FASTEST, SLOWEST)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda case: simulate(folder, case[0], case[1], *case[2]), cases))
    return dict(zip(cases, runs))


def trim_table(folder, jobs=2, seeds=10, search=False):
    """Trimmed code at every corner and supply, mismatch samples, and the floor check.

    Mismatch samples run the nominal code of their corner unless search is set, in which case
    each sample gets its own search (about twelve probes a sample).
    """
    nominal = [(c, v) for v in SUPPLIES for c in CORNERS]
    samples = [(c, seed) for c in CORNERS for seed in range(1, seeds + 1)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        trims = list(pool.map(lambda case: trim(folder, case[0], case[1]), nominal))
        codes = {c: t for (c, v), t in zip(nominal, trims) if v == 0.40}

        def sample(case):
            corner, seed = case
            if search:
                return trim(folder, corner, 0.40, seed=seed, mismatch=True)
            code = codes[corner]
            run = simulate(folder, corner, 0.40, code["drive"], code["load"], seed, True, guess=TARGET)
            return {"f": run.get("f", 0.0), "in_range": True}

        spreads = list(pool.map(sample, samples))
    rows = ["| Supply | Corner | Code (drive, load) | f (kHz) | Ring current (nA) | Interface current (nA) | Duty | Deck |",
            "|---|---|---|---|---|---|---|---|"]
    for (corner, vdd), found in zip(nominal, trims):
        run = found["run"]
        rows.append(f"| {vdd:.2f} V | {corner} | {word(found['drive'], found['load']):#05x} ({found['drive']}, {found['load']}) "
                    f"| {khz(run)} | {run['iin'] * 1e9:.2f} | {run['iinterface'] * 1e9:.3f} "
                    f"| {run['duty'] if run['duty'] is None else round(run['duty'], 2)} | {Path(run['deck']).name} |")
    rows += ["", f"| Corner | Samples | Code | Least f (kHz) | Greatest f (kHz) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        found = [r for (c, _), r in zip(samples, spreads) if c == corner]
        freqs = [r["f"] for r in found]
        label = "own search" if search else f"{word(codes[corner]['drive'], codes[corner]['load']):#05x}"
        rows.append(f"| {corner} | {len(found)} | {label} | {min(freqs) / 1e3:.2f} | {max(freqs) / 1e3:.2f} |")
    ss = trims[CORNERS.index("ss_0")]
    return "\n".join(rows) + "\n\n" + floors_table(folder, word(ss["drive"], ss["load"]), jobs)


TIGHT = {"gmin": 1e-16, "abstol": 1e-16, "chgtol": 1e-18}


def floors_table(folder, code, jobs=2):
    """ss_0 frequency at the fastest code and at one trimmed code, with the project floors and one decade under."""
    drive, load = code & (2**DRIVE_BITS - 1), code >> DRIVE_BITS
    cases = [(floors, pair) for floors in (None, TIGHT) for pair in (FASTEST, (drive, load))]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda case: simulate(folder, "ss_0", 0.40, *case[1], floors=case[0], guess=TARGET), cases))
    freq = {(case[0] is None, case[1]): run["f"] for case, run in zip(cases, runs)}
    rows = [f"| Floors (gmin, abstol, chgtol) | ss_0 fastest code {word(*FASTEST):#05x} (kHz) "
            f"| ss_0 trimmed code {code:#05x} (kHz) |", "|---|---|---|"]
    for label, project in (("1e-15, 1e-15, 1e-17 (project)", True), ("1e-16, 1e-16, 1e-18", False)):
        rows.append(f"| {label} | {freq[(project, FASTEST)] / 1e3:.3f} | {freq[(project, (drive, load))] / 1e3:.3f} |")
    moves = [abs(freq[(False, pair)] / freq[(True, pair)] - 1) * 100 for pair in (FASTEST, (drive, load))]
    rows += ["", f"One decade tighter floors move the frequency by {moves[0]:.2f}% at the fastest code "
             f"and {moves[1]:.2f}% at the trimmed code."]
    return "\n".join(rows) + "\n"


def khz(result):
    if "f" not in result:
        return "no oscillation"
    return f"{result['f'] / 1e3:.2f}" + ("" if result["clk_ok"] else " (ring only, CLK stuck)")


def format_spread(table, corners=CORNERS):
    rows = ["| Supply | Corner | Fastest code (kHz) | Slowest code (kHz) | Range |", "|---|---|---|---|---|"]
    for vdd in SUPPLIES:
        for corner in corners:
            fast, slow = table[(corner, vdd, FASTEST)], table[(corner, vdd, SLOWEST)]
            ratio = f"{fast['f'] / slow['f']:.0f}x" if "f" in fast and "f" in slow else "n/a"
            rows.append(f"| {vdd:.2f} V | {corner} | {khz(fast)} | {khz(slow)} | {ratio} |")
    if tuple(corners) != CORNERS:
        return "\n".join(rows) + "\n\n" + cover_checks(table, corners) + "\n"
    checks = []
    for vdd in SUPPLIES:
        fast_ss = table[("ss_0", vdd, FASTEST)].get("f", 0)
        slow_ff = table[("ff_70", vdd, SLOWEST)].get("f", float("inf"))
        checks.append(f"At {vdd:.2f} V the fastest code at ss_0 runs at {fast_ss / 1e3:.2f} kHz (at least {FASTEST_LEAST / 1e3:g} needed) "
                      f"and the slowest code at ff_70 at {slow_ff / 1e3:.2f} kHz (at most {SLOWEST_MOST / 1e3:g} allowed).")
    return "\n".join(rows) + "\n\n" + "\n".join(checks) + "\n"


def cover_checks(table, corners):
    """Whether the range covers the target at every corner: slowest fastest code, fastest slowest code."""
    checks = []
    for vdd in SUPPLIES:
        fast = min(corners, key=lambda c: table[(c, vdd, FASTEST)].get("f", 0))
        slow = max(corners, key=lambda c: table[(c, vdd, SLOWEST)].get("f", float("inf")))
        f_fast = table[(fast, vdd, FASTEST)].get("f", 0)
        f_slow = table[(slow, vdd, SLOWEST)].get("f", float("inf"))
        verdict = "covered" if f_fast >= FASTEST_LEAST and f_slow <= SLOWEST_MOST else "NOT covered"
        checks.append(f"At {vdd:.2f} V the slowest fastest code is {f_fast / 1e3:.2f} kHz at {fast} (at least {FASTEST_LEAST / 1e3:g} needed) "
                      f"and the fastest slowest code {f_slow / 1e3:.2f} kHz at {slow} (at most {SLOWEST_MOST / 1e3:g} allowed): 5 kHz is {verdict}.")
    return "\n".join(checks)


# DISABLED DRIVE LEGS

def open_ring(folder, drive):
    """Ring whose disabled drive legs have their lvt enables removed, the bound of an ideal super cut-off."""
    stage = []
    for line in STAGE.read_text().splitlines():
        enable = re.match(r"XE(\d) ", line)
        if enable and not (drive >> int(enable.group(1))) & 1:
            continue
        stage.append(line)
    name = f"open{drive:x}"
    (folder / f"dls_inv_{name}.spice").write_text("\n".join(stage) + "\n")
    ring = SCHEMATIC.read_text().replace(".include dls_inv.spice", f".include dls_inv_{name}.spice")
    ring = ring.replace(".include load_field.spice", f".include {ROOT / 'circuits' / 'load_field.spice'}")
    if ring == SCHEMATIC.read_text():
        raise SystemExit(f"{SCHEMATIC}: stage include not found")
    path = folder / f"ring_{name}.spice"
    path.write_text(ring)
    return path


def legs_table(folder, corners, jobs=2, vdd=0.40):
    """Drive field at the top load code, with the legs as drawn and with every disabled enable open."""
    folder = Path(folder).resolve()
    load = 2**LOAD_BITS - 1
    kit.prepare(folder)
    rings = {drive: open_ring(folder, drive) for drive in range(2**DRIVE_BITS)}

    def sweep(case):
        corner, opened = case
        freqs, guess = [], TARGET
        for drive in range(2**DRIVE_BITS):
            run = simulate(folder, corner, vdd, drive, load, guess=guess, ring=rings[drive] if opened else RING)
            freqs.append(run.get("f", 0.0))
            guess = freqs[-1] or guess
        return freqs

    cases = [(corner, opened) for corner in corners for opened in (False, True)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sweeps = dict(zip(cases, pool.map(sweep, cases)))
    text = []
    for corner in corners:
        drawn, opened = sweeps[(corner, False)], sweeps[(corner, True)]
        rows = [f"| Drive code at {corner} | f as drawn (kHz) | Step | f, disabled enables open (kHz) | Step | Drawn / open |",
                "|---|---|---|---|---|---|"]
        for drive in range(2**DRIVE_BITS):
            step = lambda freqs: f"{freqs[drive] / freqs[drive - 1]:.3f}" if drive else ""
            rows.append(f"| {drive} | {drawn[drive] / 1e3:.4g} | {step(drawn)} | {opened[drive] / 1e3:.4g} | {step(opened)} "
                        f"| {drawn[drive] / opened[drive]:.4f} |")
        steps = [abs((drawn[d] / drawn[d - 1]) / (opened[d] / opened[d - 1]) - 1) * 100 for d in range(1, 2**DRIVE_BITS)]
        worst = 1 + steps.index(max(steps))
        span = (drawn[-1] / drawn[0]) / (opened[-1] / opened[0])
        rows += ["", f"At {corner}, {vdd:.2f} V and load {load} the drive field spans {drawn[-1] / drawn[0]:.3f}x as drawn "
                 f"and {opened[-1] / opened[0]:.3f}x with the disabled enables open ({(span - 1) * 100:+.2f}%). "
                 f"Drive 0 runs {(drawn[0] / opened[0] - 1) * 100:+.2f}% against the open bound, and the largest change "
                 f"of one step is {max(steps):.2f}% (code {worst - 1} to {worst})."]
        text.append("\n".join(rows) + "\n")
    return "\n".join(text)


def write_doc(text, marker):
    doc = DOC.read_text()
    begin, end = f"<!-- {marker} begin -->", f"<!-- {marker} end -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(doc):
        raise SystemExit(f"{DOC}: markers for {marker} missing")
    DOC.write_text(pattern.sub(lambda _: f"{begin}\n{text}{end}", doc))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="run folder (default: a new folder under /tmp)")
    parser.add_argument("--write", action="store_true", help="write the table into doc/ring.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--trim", action="store_true", help="trimmed code, mismatch and floors instead")
    parser.add_argument("--seeds", type=int, default=10, help="mismatch samples a corner with --trim")
    parser.add_argument("--floors", type=lambda text: int(text, 0), metavar="CODE",
                        help="only the floor check at ss_0, at the fastest code and at CODE")
    parser.add_argument("--search", action="store_true", help="search every mismatch sample on its own")
    parser.add_argument("--corners", nargs="+", choices=sorted(kit.CORNERS), default=list(CORNERS),
                        help="corners of the range table; any other set than ss_0 tt_27 ff_70 goes to the crossings markers")
    parser.add_argument("--legs", action="store_true",
                        help="drive field at load 63 at each of --corners, as drawn and with the disabled enables open")
    parser.add_argument("--supply", type=float, default=0.40, help="input voltage of the --legs sweep")
    args = parser.parse_args()
    folder = Path(args.folder) if args.folder else Path(tempfile.mkdtemp(prefix="ring_spread_"))
    corners = tuple(args.corners)
    if args.legs:
        text = legs_table(folder, corners, args.jobs, args.supply)
        marker = "legs" if args.supply == 0.40 else f"legs_{round(args.supply * 100):03d}"
    elif args.floors is not None:
        text, marker = floors_table(folder, args.floors, args.jobs), "floors"
    elif args.trim:
        text, marker = trim_table(folder, args.jobs, args.seeds, args.search), "trim"
    else:
        text = format_spread(spread_table(folder, args.jobs, corners), corners)
        marker = "spread" if corners == CORNERS else "crossings"
    print(f"run folder {folder}\n")
    print(text)
    if args.write:
        write_doc(text, marker)


if __name__ == "__main__":
    main()
