#!/usr/bin/env python3
"""Badstep command benches: one deck of the whole circuit, the trim search and the main transient in one ngspice."""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import kit  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import trim  # noqa: E402

TARGET_HZ = 5e3
CLOCK_LIMITS_HZ = (3.75e3, 6.25e3)
LOAD_F = 470e-12
LOAD_A = 10e-9
SOURCE_OHM = 10
TRIM_OHM = 10e3
PROBE_S = 1.5e-3
# each window restarts the ring from rest; a code is read from the first window whose last periods
# have settled, and one that has too few periods even in the last window is below every target
PROBE_WINDOWS_S = (20e-6, 0.25e-3, PROBE_S, 4e-3)
MAIN_WINDOWS_S = (PROBE_S, 4e-3)
# a probe's clock may read up to the settling tolerance above its true value, so a bound from one is
# taken this much higher
SKIP_MARGIN = 1.1
# the time step is bounded to a fraction of the window, and of the period that the last window
# showed: with too few points a period the crossings jitter by 1% or more, which reads as unsettled
WINDOW_STEPS = 1000
PERIOD_STEPS = 200
# the trim word is searched at the bottom of the input range and at 27 C, and a die keeps it when its
# input or temperature moves
TRIM_VDD = 0.40
TRIM_TEMP = 27
PLATE_START_S = 60e-6
PLATE_PERIODS = 1.2      # one settled period holds each plate's rise and fall; its 10 ns steps cost most of a clock run
# The plate run's step is a fifth of the least both-low time that the main run showed, between these
# bounds: edges of tens of ns at ff_70 need the lower, while at ss_0 the dead time is 1.5 us and 10 ns
# steps made the plate run most of a clock bench's time.
PLATE_STEP_S = 10e-9
PLATE_STEP_MOST_S = 100e-9
PLATE_STEP_SHARE = 1 / 5
STEADY_S = 8e-3
STARTUP_S = 22e-3
DRIFT_S = 2e-3

# ONE TRIM
# The run from rest is a count of periods at the corner's own temperature, where a die trimmed at
# 27 C may run several times slower. The output settles in about 60 periods at ss and 0 C, and a run
# whose last ten periods still move is repeated three times longer.
PERIOD_WINDOWS_S = (0.25e-3, 4e-3, 16e-3)
ONE_TRIM_PERIODS = (80, 240)
ONE_TRIM_DRIFT_PERIODS = 10
SETTLED_V = 1e-3
CROSS_V = 0.60
# At the default reltol of 1e-3 the period mean of a settled 0.78 V output wanders by 1.5 mV over
# hundreds of periods (ff die at 70 C), as large as the drift the run must resolve, so the run from
# rest is made at 3e-4, where it holds to a few uV.
ONE_TRIM_RELTOL = 3e-4

# TRIM WORD
# coarse field first; in every field a set bit slows the ring
FIELDS = (
    trim.Field("load", (10, 9, 8, 7, 6, 5)),
    trim.Field("drive", (4, 3, 2, 1, 0), speeds=True),
)

# one mismatch-carrying device of the ring, read before the search and after the main run
WITNESS_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")

# drawn blocks extracted one by one are joined by the benches' own top level; the macro's extraction
# is one flat subcircuit whose inner nets are named like xcore_flya
TOP = ROOT / "benches" / "top.spice"
RING = ROOT / "build" / "extracted" / "badstep_ring_fingers.spice"
CORE = ROOT / "build" / "extracted" / "badstep_core_fingers.spice"
# the second stage is not drawn yet, so the benches simulate its schematic with its wire estimates
STAGE2 = ROOT / "circuits" / "stage2.spice"

# The core's deep n-well over the substrate (8.4 x 14.2 um, on VIN). Magic extracts its capacitance
# but no diode, so its leakage is added to every deck. The kit diode keeps its anode on VSS: with the
# anode at any other voltage ngspice resolves its series conductance only to microamps.
DEEP_WELL = "XDDN 0 vin sky130_fd_pr__model__parasitic__diode_ps2dn area=118 perim=45"


@dataclass
class Context:
    corner: str
    vdd: float
    folder: Path
    header: Path
    netlist: list
    seed: str
    temp: float      # C, the corner's own


def context_from_signoff():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    return Context(corner=env["SIGNOFF_CORNER"], vdd=float(env["SIGNOFF_VDD"]), folder=folder,
                   header=Path(env["SIGNOFF_HEADER"]), netlist=[Path(env["SIGNOFF_NETLIST"])],
                   seed=env.get("SIGNOFF_SEED", ""), temp=float(env["SIGNOFF_TEMP"]))


def context_standalone(corner, vdd, folder, seed=None, core=None, temp=None, ring=None):
    """Context for a run outside signoff on the extracted blocks (make extract); core=False leaves the
    ring alone, and temp moves the corner's models to another temperature (C)."""
    folder = kit.prepare(folder)
    header = folder / "header.spice"
    temp = kit.CORNERS[corner]["temp"] if temp is None else temp
    header.write_text(kit.header(corner, vdd, mismatch=seed is not None, seed=seed or 1, temp=temp))
    netlist = [Path(ring or RING).resolve()] + ([] if core is False else [Path(core or CORE).resolve(), STAGE2])
    for path in netlist:
        if not path.is_file():
            raise FileNotFoundError(f"no netlist {path} (make extract)")
    return Context(corner, vdd, folder, header, netlist, "" if seed is None else str(seed), temp)


def subcircuit(netlist_files, name):
    """Ports and body lines of a subcircuit in the netlist that is simulated, or None."""
    for path in netlist_files:
        text = Path(path).read_text().replace("\n+", " ")
        match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text,
                          re.MULTILINE | re.IGNORECASE | re.DOTALL)
        if match:
            return match.group(1).split(), match.group(2).splitlines()
    return None


def is_macro(netlist_files):
    """True where the whole macro is one extracted subcircuit rather than its blocks."""
    return subcircuit(netlist_files, "badstep") is not None


# nets of the benches' top level by the port of the circuit under test
PORT_NETS = {"VIN": "vin", "VOUT": "vout", "VOUT2": "vout2", "VSS": "0", "EN2": "en2"}


def dut_nets(netlist_files):
    """Subcircuit under test and the bench nets on its ports, in its port order: the extracted macro,
    or the benches' own top level over the blocks."""
    name, found = "badstep", subcircuit(netlist_files, "badstep")
    if found is None:
        name, found = "badstep_bench", subcircuit([TOP], "badstep_bench")
    if found is None:
        raise RuntimeError(f"neither badstep in the netlist nor badstep_bench in {TOP}")
    nets = []
    for port in found[0]:
        if re.fullmatch(r"TRIM\d+", port, re.IGNORECASE):
            nets.append(port.lower())
        elif port.upper() in PORT_NETS:
            nets.append(PORT_NETS[port.upper()])
        else:
            raise RuntimeError(f"{name} has a port {port} that no bench net is given for")
    return name, nets


def trim_width(netlist_files):
    """Number of trim pins on badstep_ring, or on the macro, read from the netlist that is simulated."""
    found = subcircuit(netlist_files, "badstep_ring") or subcircuit(netlist_files, "badstep")
    if found is None:
        raise RuntimeError("neither badstep_ring nor badstep is in the netlist")
    return sum(1 for port in found[0] if re.fullmatch(r"TRIM\d+", port, re.IGNORECASE))


def witness_path(netlist_files):
    """Instance path of the first lvt MOS written directly in the ring or in the extracted macro."""
    macro = is_macro(netlist_files)
    name, prefix = ("badstep", "xdut") if macro else ("badstep_ring", "xdut.xring")
    found = subcircuit(netlist_files, name)
    if found is None:
        raise RuntimeError(f"{name} not found in the netlist")
    for line in found[1]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "Xx" and words[-1] in WITNESS_MODELS:
            return f"@m.{prefix}.{words[0].lower()}.m{words[-1]}[delvto]"
    raise RuntimeError(f"no lvt MOS directly in {name}")


@dataclass(frozen=True)
class Stimulus:
    ramp_s: float = 0.0         # TEG rise from 0 V; 0 holds VIN from the start
    load: str = "none"          # none, current or resistor (the current at LOAD_RESISTOR_V)
    current: float = LOAD_A     # A
    hold_vout: float = 0.0      # output held by a source for block runs of the ring and clock generator; 0 leaves it free
    preset: bool = True         # flying caps and output start near where they settle
    fall_s: float = 0.0         # TEG falls to 0 V over 10 us from here; 0 never
    en2: bool = False           # second stage on, its load on VOUT2


STIMULI = {
    "clock": Stimulus(),
    "unloaded": Stimulus(),
    "noload": Stimulus(),
    "loaded": Stimulus(load="current"),
    "startup": Stimulus(ramp_s=10e-6, preset=False),
    "one_trim": Stimulus(ramp_s=10e-6, load="current", preset=False),
    "ring_range": Stimulus(preset=False),
    "vout2": Stimulus(ramp_s=10e-6, load="current", preset=False, en2=True),
}
LOAD_RESISTOR_V = 0.66


def write_deck(context, bench, stimulus):
    width = trim_width(context.netlist)
    pins = sorted(pin for field in FIELDS for pin in field.pins)
    if pins != list(range(width)):
        raise RuntimeError(f"trim fields name pins {pins}, badstep_ring has {width}")
    if stimulus.load not in ("none", "current", "resistor"):
        raise ValueError(f"unknown load {stimulus.load!r}")
    vdd = context.vdd
    macro = is_macro(context.netlist)
    dut, nets = dut_nets(context.netlist)
    if stimulus.en2 and "en2" not in nets:
        raise RuntimeError(f"{dut} has no EN2, so the second stage cannot be enabled")
    lines = [
        f"* Badstep {bench} bench, {context.corner}, VIN {vdd} V",
        f".include {context.header}",
        *(f".include {path}" for path in context.netlist),
        *([] if macro else [f".include {TOP}"]),
        "",
        "* TEG behind its source resistance",
    ]
    if stimulus.fall_s > 0:
        if stimulus.fall_s <= stimulus.ramp_s:
            raise ValueError(f"TEG falls at {stimulus.fall_s:g} s, before its rise ends")
        rise = f"0 0 {stimulus.ramp_s:g} {vdd}" if stimulus.ramp_s > 0 else f"0 {vdd}"
        lines.append(f"Vteg teg 0 pwl({rise} {stimulus.fall_s:.9g} {vdd} {stimulus.fall_s + 10e-6:.9g} 0)")
    elif stimulus.ramp_s > 0:
        lines.append(f"Vteg teg 0 pwl(0 0 {stimulus.ramp_s:g} {vdd})")
    else:
        lines.append(f"Vteg teg 0 {vdd}")
    lines += [f"Rteg teg vin {SOURCE_OHM}", "", "* trim store"]
    for i in range(width):
        lines += [f"Vtrim{i} store{i} 0 0", f"Rtrim{i} store{i} trim{i} {TRIM_OHM:g}"]
    if "en2" in nets:
        lines += ["", "* second stage enable, held like the trim word",
                  f"Ven2 store_en2 0 {vdd if stimulus.en2 else 0}", f"Rtrim_en2 store_en2 en2 {TRIM_OHM:g}"]
    lines += ["", "* load"]
    out = "vout2" if stimulus.en2 else "vout"
    if stimulus.hold_vout > 0:
        lines.append(f"Vhold vout 0 {stimulus.hold_vout:g}")
    else:
        lines.append(f"Cload {out} 0 {LOAD_F:g}")
        if stimulus.load == "current":
            lines.append(f"Iload {out} 0 {stimulus.current:g}")
        elif stimulus.load == "resistor":
            lines.append(f"Rload {out} 0 {LOAD_RESISTOR_V / stimulus.current:g}")
    lines += ["", f"Xdut {' '.join(nets)} {dut}", DEEP_WELL, ""]
    if stimulus.preset:
        # flying caps charged to VIN with both plates low, output near where it settles
        start = stimulus.hold_vout or 2 * vdd - (0.06 if stimulus.load != "none" else 0.01)
        flying = [node_path("xcore.fly" + side, macro) for side in "ab"]
        preset = f".ic v(vin)={vdd} v(vout)={start:.4f} v({flying[0]})={vdd} v({flying[1]})={vdd}"
        if "en2" in nets and not stimulus.en2:
            # an idle second stage follows VOUT through its input pair, so it starts there too
            second = [node_path("xstage2.fly2" + side, macro) for side in "ab"]
            preset += f" v(vout2)={start:.4f} v({second[0]})={start:.4f} v({second[1]})={start:.4f}"
        lines.append(preset)
    lines += [".end", ""]
    deck = context.folder / f"{bench}.sp"
    deck.write_text("\n".join(lines))
    return deck, width


def write_ring_deck(context, bench, stimulus):
    """The ring alone, its CLK loaded by the core's input stage over the CLK wire of the top level."""
    width = trim_width(context.netlist)
    pins = " ".join(f"TRIM{i}" for i in range(width))
    lines = [
        f"* Badstep {bench} bench, ring alone, {context.corner}, VIN {context.vdd} V",
        f".include {context.header}",
        *(f".include {path}" for path in context.netlist),
        f".include {ROOT / 'circuits' / 'clockgen.spice'}",
        f".include {TOP}",
        "",
        f".subckt ring_alone VIN VSS {pins}",
        f"Xring VIN VSS {pins} CLK badstep_ring",
        "Xload VIN VSS CLK PH1 PH2 clockgen",
        f"Cwire_clk CLK VSS {clock_wire()}",
        ".ends ring_alone",
        "",
        f"Vteg teg 0 {context.vdd}",
        f"Rteg teg vin {SOURCE_OHM}",
    ]
    for i in range(width):
        lines += [f"Vtrim{i} store{i} 0 0", f"Rtrim{i} store{i} trim{i} {TRIM_OHM:g}"]
    lines += [f"Xdut vin 0 {' '.join(f'trim{i}' for i in range(width))} ring_alone", ".end", ""]
    deck = context.folder / f"{bench}.sp"
    deck.write_text("\n".join(lines))
    return deck, width


def clock_wire():
    """Value of the CLK wire capacitor of the benches' top level, as written there."""
    match = re.search(r"^Cwire_clk\s+\S+\s+\S+\s+(\S+)", TOP.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RuntimeError(f"no Cwire_clk in {TOP}")
    return match.group(1)


def node_path(path, macro):
    """ngspice name of a net of the circuit under test, given as a path below the macro."""
    return "xdut." + (path.replace(".", "_") if macro else path)


class Bench:
    def __init__(self, context, bench, stimulus=None, session=None):
        """A deck of the whole circuit, loaded into a new session or as the next circuit of a given one."""
        self.context = context
        self.bench = bench
        self.stimulus = stimulus or STIMULI[bench]
        writer = write_ring_deck if bench == "ring_range" else write_deck
        self.deck, self.width = writer(context, bench, self.stimulus)
        self.macro = is_macro(context.netlist)
        self.enable = "en2" in dut_nets(context.netlist)[1]
        self.en2 = self.stimulus.en2
        self.witness_name = witness_path(context.netlist)
        if session is None:
            init = [line for line in kit.SPICEINIT.splitlines() if line.strip()]
            session = ngspice.Session(context.folder / f"{bench}.ngspice.log", init)
        self.session = session
        self.session.load(self.deck)
        self.cpu = []
        self.code = None
        self.probed = {}

    def set_code(self, code):
        for i in range(self.width):
            level = self.context.vdd if code >> i & 1 else 0.0
            self.session.command(f"alter vtrim{i} dc={level}")
        self.code = code

    def tran(self, stop, step, limit=None):
        start = time.process_time()
        self.session.tran(step, stop, limit=limit)
        self.cpu.append(time.process_time() - start)

    def clock(self):
        t = self.session.vector("time")
        return measure.clock(t, self.session.vector("xdut.clk"), self.context.vdd / 2)

    def set_input(self, vin):
        """Move the TEG source; the deck's presets stay where they were written."""
        if self.stimulus.ramp_s > 0:
            self.session.command(f"alter @vteg[pwl] = [ 0 0 {self.stimulus.ramp_s:g} {vin:g} ]")
        else:
            self.session.command(f"alter vteg dc={vin:g}")
        self.context = replace(self.context, vdd=vin)
        self.set_enable(self.en2)
        # clocks probed at another input bound nothing here
        self.probed.clear()

    def set_enable(self, on):
        """EN2 high at the input's level, or low; the load stays where the deck put it."""
        if on and not self.enable:
            raise RuntimeError("the circuit under test has no EN2")
        if self.enable:
            self.session.command(f"alter ven2 dc={self.context.vdd if on else 0:g}")
        self.en2 = on

    def settled_run(self, windows, step=2e-6, fastest_hz=None):
        """Runs from rest, each longer than the last, until the clock's last periods have settled.

        A clock that is still moving at the last window fails; one with too few periods there
        is returned bounded. Given the fastest clock the code can run, a window in which that clock
        could not show three rising edges is skipped: it could neither settle nor give the next
        window its period, so the result is the same.
        """
        period = None
        for index, length in enumerate(windows):
            if fastest_hz and index < len(windows) - 1 and SKIP_MARGIN * fastest_hz * length < 2:
                continue
            limit = min(step, length / WINDOW_STEPS)
            if period:
                limit = min(limit, period / PERIOD_STEPS)
            self.tran(length, step, limit=limit)
            rises = measure.crossings(self.session.vector("time"), self.session.vector("xdut.clk"),
                                      self.context.vdd / 2, True)
            if rises.size > 2:
                period = float(np.median(np.diff(rises)))
            try:
                result = self.clock()
            except measure.Unsettled as error:
                if index == len(windows) - 1:
                    raise measure.MeasureError(f"code {self.code} has not settled in {length * 1e3:g} ms: {error}")
                continue
            if not result.bounded:
                break
        return result

    def settled(self, drift_periods=None):
        """Clock and settled output of the run just made, the drift taken over DRIFT_S or a count of periods."""
        final = self.clock()
        if final.bounded:
            raise measure.MeasureError(f"fewer than {measure.SETTLE_PERIODS} settled periods at code {self.code}")
        t = self.session.vector("time")
        window = DRIFT_S if drift_periods is None else drift_periods / final.f_hz
        return final, measure.output(t, self.session.vector("vout"), 1 / final.f_hz, window)

    def set_temperature(self, temp):
        """Move the loaded circuit to another temperature; the mismatch draw stays."""
        self.session.command(f"option temp={temp:g}")
        self.probed.clear()

    def period_from_rest(self):
        """Last whole clock period of a run from rest, to size a run that counts periods."""
        for length in PERIOD_WINDOWS_S:
            self.tran(length, 2e-6, limit=length / WINDOW_STEPS)
            rises = measure.crossings(self.session.vector("time"), self.session.vector("xdut.clk"),
                                      self.context.vdd / 2, True)
            if rises.size >= 3:
                return float(rises[-1] - rises[-2])
        raise measure.MeasureError(f"code {self.code} shows fewer than two periods in {length * 1e3:g} ms")

    def faster_bound(self, code):
        """Least settled clock of the codes probed so far that this code cannot outrun: it holds every
        load bit of theirs and no drive bit that they lack. None where no such code was probed."""
        slowing = sum(1 << pin for field in FIELDS if not field.speeds for pin in field.pins)
        speeding = sum(1 << pin for field in FIELDS if field.speeds for pin in field.pins)
        bounds = [f_hz for known, f_hz in self.probed.items()
                  if not known & slowing & ~code and not code & speeding & ~known]
        return min(bounds) if bounds else None

    def probe(self, code):
        """Settled clock at one code: a brief window first, which settles a fast code by itself, unless
        a faster code already probed shows that the brief windows cannot hold enough periods."""
        self.set_code(code)
        result = self.settled_run(PROBE_WINDOWS_S, fastest_hz=self.faster_bound(code))
        if not result.bounded:
            self.probed[code] = result.f_hz
        print(f"probe code {code}: {result.f_hz / 1e3:.4g} kHz{' (bound)' if result.bounded else ''}, "
              f"{result.periods} settled periods, {self.cpu[-1]:.1f} s", file=sys.stderr)
        return trim.Probe(result.f_hz, result.bounded)

    def plate_step(self, clock):
        """Step bound of the plate run, from the both-low time of the run just made; the least bound
        where that run shows no both-low interval, or an overlap."""
        t = self.session.vector("time")
        late = t >= clock.start
        first, second = (self.session.vector(self.node(path))[late] for path in self.plates())
        try:
            plates = measure.phases(t[late], first, second, self.context.vdd / 2)
        except measure.MeasureError:
            return PLATE_STEP_S
        if plates.events == 0 or plates.overlap_s > 0:
            return PLATE_STEP_S
        return float(np.clip(PLATE_STEP_SHARE * plates.dead_min_s, PLATE_STEP_S, PLATE_STEP_MOST_S))

    def plate_run(self, clock, step=PLATE_STEP_S):
        """Clock and both plates over a few periods, with the points after the ring has settled marked,
        and the second stage's plates where it is enabled.

        The run restarts from rest, so the plates are read from where the settled periods of the
        given clock began.
        """
        start = max(PLATE_START_S, clock.start)
        # plate edges at ff_70 last tens of ns, so the phases come from a short run with a bounded step
        self.tran(start + PLATE_PERIODS / clock.f_hz, 1e-6, limit=step)
        t = self.session.vector("time")
        waves = [self.session.vector(self.node(name)) for name in ("clk", *self.plates())]
        second = [self.session.vector(self.node(name)) for name in self.plates(second=True)] if self.en2 else []
        return (t, *waves, t > start, *second)

    def plates(self, second=False):
        """Paths of the two plates below the circuit under test: the core's ports, or the second stage's."""
        if second:
            return ("xstage2.p2a", "xstage2.p2b")
        # the extracted macro keeps the core's plates as inner nets
        return ("xcore.ph1", "xcore.ph2") if self.macro else ("ph1", "ph2")

    def node(self, path):
        return node_path(path, self.macro)

    def witness(self):
        lines = self.session.command(f"print {self.witness_name}")
        for line in lines:
            match = re.search(r"=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                return float(match.group(1))
        raise RuntimeError(f"no value for {self.witness_name}")


def emit(name, value):
    print(f"{name} = {value:.6g}")


def period_limit(period):
    """Step bound for a run whose clock is read: the print step, or a PERIOD_STEPS-th of the period."""
    return min(2e-6, period / PERIOD_STEPS)


def die_word(b):
    """The word a die keeps: searched at TRIM_VDD, then the input moved back to the bench's own."""
    vdd = b.context.vdd
    if vdd != TRIM_VDD:
        b.set_input(TRIM_VDD)
    result = trim.search(FIELDS, b.probe, TARGET_HZ)
    if vdd != TRIM_VDD:
        b.set_input(vdd)
    return result, {"code": result.code, "trim_above_range": int(result.flag == "above_range"),
                    "trim_below_range": int(result.flag == "below_range")}


def run_trim_range(context, bench="trim_range"):
    """Settled clock at the two end codes of the word, the output held near where it settles, or
    of the ring alone."""
    if bench == "ring_range":
        b = Bench(context, bench)
    else:
        b = Bench(context, bench, Stimulus(hold_vout=2 * context.vdd - 0.06))
    figures = {}
    ends = {}
    for name, code in (("fastest", trim.fastest_code(FIELDS)), ("slowest", trim.slowest_code(FIELDS))):
        b.set_code(code)
        ends[name] = b.settled_run(PROBE_WINDOWS_S)
        figures[f"f_{name}_khz"] = ends[name].f_hz / 1e3
        figures[f"{name}_bounded"] = int(ends[name].bounded)
    figures["margin_pct"] = 100 * measure.range_margin(ends["fastest"], ends["slowest"], TARGET_HZ)
    figures["cpu_s"] = max(b.cpu)
    return figures


def one_trim_word(b, temp):
    """Word a die keeps, searched at TRIM_TEMP; the circuit then moves to temp at that word, and the
    clock period there is taken from rest."""
    b.set_temperature(TRIM_TEMP)
    result, figures = die_word(b)
    figures["f_trim_khz"] = result.f_hz / 1e3
    b.set_temperature(temp)
    b.set_code(result.code)
    return result, figures, b.period_from_rest()


def run_one_trim(context):
    """Word searched at TRIM_TEMP, then the loaded circuit from rest at the corner's own temperature."""
    b = Bench(context, "one_trim")
    held = b.witness()
    result, figures, period = one_trim_word(b, context.temp)
    b.session.command(f"option reltol={ONE_TRIM_RELTOL:g}")

    for count in ONE_TRIM_PERIODS:
        b.tran(count * period, 2e-6, limit=period_limit(period))
        final, settled = b.settled(ONE_TRIM_DRIFT_PERIODS)
        if abs(settled.drift) <= SETTLED_V:
            break
    t = b.session.vector("time")
    cross = measure.first_crossing(t, b.session.vector("vout"), CROSS_V)
    figures.update({
        "f_khz": final.f_hz / 1e3,
        "vout": settled.least,
        "ripple_mv": settled.ripple * 1e3,
        "drift_mv": settled.drift * 1e3,
        # a crossing that never happens is reported as the run length, which fails its row
        "t_cross_ms": (cross if cross is not None else t[-1]) * 1e3,
        "periods_run": count,
    })
    if b.witness() != held:
        raise RuntimeError("mismatch draw changed between the search and the main run")
    figures["cpu_s"] = max(b.cpu)
    return figures


def run_clock(b, result):
    b.set_code(result.code)
    final = b.settled_run(MAIN_WINDOWS_S, step=1e-6)
    if final.bounded:
        raise RuntimeError(f"fewer than {measure.SETTLE_PERIODS} settled periods at code {result.code}")
    t = b.session.vector("time")
    figures = {"f_word_khz": final.f_hz / 1e3, "duty": final.duty, "settled_periods": final.periods}

    # plate half periods from the settled main run; the plate run below restarts the ring
    late = t >= final.start
    for plate, path in zip(("ph1", "ph2"), b.plates()):
        wave = b.session.vector(b.node(path))
        figures[f"{plate}_high_pct"] = 100 * measure.high_time(t[late], wave[late], b.context.vdd / 2) * final.f_hz

    # the plate run enables the second stage, so both pairs of plates come from one fine run; the
    # first pair's timing does not depend on EN2, and the clock above was read with EN2 low
    step = b.plate_step(final)
    figures["plate_step_ns"] = step * 1e9
    if b.enable:
        b.set_enable(True)
    t, clk, ph1, ph2, settled, *second = b.plate_run(final, step)
    half = b.context.vdd / 2
    plates = measure.phases(t[settled], ph1[settled], ph2[settled], half)
    clk_edges = np.concatenate([measure.crossings(t[settled], clk[settled], half, rising) for rising in (True, False)])
    plate_rises = np.concatenate([measure.crossings(t, plate, half, True) for plate in (ph1, ph2)])
    lag = measure.nearest_lag(clk_edges, plate_rises)
    figures["overlap_us"] = plates.overlap_s * 1e6
    figures["dead_us"] = plates.dead_min_s * 1e6
    figures["dead_pct"] = 100 * plates.dead_s * final.f_hz
    figures["delay_pct"] = 100 * lag * 2 * final.f_hz
    if second:
        plates = measure.phases(t[settled], second[0][settled], second[1][settled], half)
        figures["overlap2_us"] = plates.overlap_s * 1e6
        figures["dead2_us"] = plates.dead_min_s * 1e6
        b.set_enable(False)

    # f_khz is the trimmed clock; away from TRIM_VDD it is what a search at this input reaches,
    # which no die runs but which shows the range covers the target there
    if b.context.vdd == TRIM_VDD:
        figures["f_khz"] = final.f_hz / 1e3
    else:
        reach = trim.search(FIELDS, b.probe, TARGET_HZ)
        figures["code_reach"] = reach.code
        figures["f_khz"] = 0.0 if reach.bounded else reach.f_hz / 1e3
    return figures


def input_current(b):
    """Current drawn from the TEG over the run just made, and the whole clock periods of its last
    DRIFT_S that its mean is taken over."""
    t = b.session.vector("time")
    edges = measure.crossings(t, b.session.vector("xdut.clk"), b.context.vdd / 2, True)
    first, last = measure.whole_periods(edges, t[-1] - DRIFT_S)
    return -b.session.vector("vteg#branch"), first, last


def enabled_current(b, result):
    """Input current with EN2 high and VOUT2 unloaded, from a second run at the same word and preset."""
    b.set_enable(True)
    b.tran(STEADY_S, 2e-6, limit=period_limit(1 / result.f_hz))
    current, first, last = input_current(b)
    b.set_enable(False)
    return measure.window_mean(b.session.vector("time"), current, first, last)


def run(context, bench):
    if bench in ("trim_range", "ring_range", "one_trim"):
        figures = run_one_trim(context) if bench == "one_trim" else run_trim_range(context, bench)
        for name, value in figures.items():
            emit(name, value)
        return
    b = Bench(context, bench)
    held = b.witness()
    result, figures = die_word(b)
    for name, value in figures.items():
        emit(name, value)

    if bench == "clock":
        for name, value in run_clock(b, result).items():
            emit(name, value)
    else:
        b.set_code(result.code)
        stop = STARTUP_S if bench == "startup" else STEADY_S
        # the step is bounded by the searched period too: at 2 us a 5 kHz clock read 1% unsettled
        b.tran(stop, 2e-6, limit=period_limit(1 / result.f_hz))
        t = b.session.vector("time")
        vout = b.session.vector("vout")
        if bench == "startup":
            cross = measure.first_crossing(t, vout, 0.60)
            start = measure.first_crossing(t, vout, 1.5 * context.vdd)
            # a crossing that never happens is reported as the run length, which fails its row
            emit("t_cross_ms", (cross if cross is not None else stop) * 1e3)
            emit("t_start_ms", (start if start is not None else stop) * 1e3)
        else:
            final, settled = b.settled()
            emit("f_khz", final.f_hz / 1e3)
            if bench == "loaded":
                emit("vout", settled.least)
                emit("ripple_mv", settled.ripple * 1e3)
            if bench == "unloaded":
                emit("ratio", settled.least / context.vdd)
            emit("drift_mv", settled.drift * 1e3)
            if bench in ("noload", "loaded"):
                current, first, last = input_current(b)
                emit("iin_na", measure.window_mean(t, current, first, last) * 1e9)
            if bench == "loaded":
                ratio = measure.efficiency(t, b.session.vector("vin"), current, vout, LOAD_A, first, last)
                emit("efficiency_pct", 100 * ratio)
            if bench == "noload" and b.enable:
                emit("iin2_na", enabled_current(b, result) * 1e9)

    if b.witness() != held:
        raise RuntimeError("mismatch draw changed between the search and the main run")
    emit("cpu_s", max(b.cpu))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("clock", "loaded", "unloaded", "startup", "noload", "trim_range", "ring_range",
                                          "one_trim"))
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--vdd", type=float, default=0.40)
    parser.add_argument("--seed", type=int, default=None, help="mismatch sample (outside signoff)")
    parser.add_argument("--work", default="build/sim")
    parser.add_argument("--core", help=f"netlist of badstep_core (default: {CORE.relative_to(ROOT)})")
    parser.add_argument("--ring", help=f"netlist of badstep_ring (default: {RING.relative_to(ROOT)})")
    args = parser.parse_args()
    if args.corner:
        core = False if args.bench == "ring_range" else args.core
        context = context_standalone(args.corner, args.vdd, Path(args.work) / f"{args.bench}_{args.corner}", args.seed,
                                     core, ring=args.ring)
    else:
        context = context_from_signoff()
    try:
        run(context, args.bench)
    except (ngspice.SimulationError, measure.MeasureError, RuntimeError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
