import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import bench
import measure
import trim

ROOT = Path(__file__).resolve().parents[1]
FINAL_V = 0.75


def frequency(code, temp):
    """Clock of a stand-in die: each field slows it step by step, and it runs 3.7x slower from 27 to 0 C."""
    load = drive = 0
    for pin in bench.FIELDS[0].pins:
        load = load << 1 | (code >> pin & 1)
    for pin in bench.FIELDS[1].pins:
        drive = drive << 1 | (code >> pin & 1)
    drive = bench.FIELDS[1].pin_value(drive)
    return 31e3 * 3.7 ** ((temp - 27) / 27) / (1 + 0.25 * load) / 1.04 ** drive


class Die:
    """Stand-in for the ngspice session: a sine clock set by the trim pins and the temperature, and an
    output that rises from rest towards FINAL_V with a time constant counted in clock periods."""

    def __init__(self, tau_periods=6.0, clock=frequency):
        self.tau_periods = tau_periods
        self.clock = clock
        self.temp = None
        self.pins = {}
        self.runs = []
        self.commands = []
        self.vectors = {}

    def load(self, deck):
        pass

    def code(self):
        return sum(1 << pin for pin, high in self.pins.items() if high)

    def command(self, text):
        self.commands.append(text)
        match = re.fullmatch(r"option temp=(\S+)", text)
        if match:
            self.temp = float(match.group(1))
        match = re.fullmatch(r"alter vtrim(\d+) dc=(\S+)", text)
        if match:
            self.pins[int(match.group(1))] = float(match.group(2)) > 0
        if text.startswith("print "):
            return [f"{text[6:]} = 1.5e-03"]
        return []

    def tran(self, step, stop, start=0.0, uic=True, limit=None):
        f = self.clock(self.code(), self.temp)
        points = int(stop / min(step, limit or step)) + 1
        t = np.linspace(0.0, stop, points)
        self.runs.append({"temp": self.temp, "code": self.code(), "stop": stop, "limit": limit, "f": f})
        self.vectors = {
            "time": t,
            "xdut.clk": 0.2 + 0.2 * np.sin(2 * math.pi * f * t),
            "vout": FINAL_V * (1 - np.exp(-t * f / self.tau_periods)),
        }
        return t

    def vector(self, name):
        return self.vectors[name]


def context(tmp_path, temp=0.0):
    return bench.Context(corner="ss_0", vdd=0.40, folder=tmp_path, header=tmp_path / "header.spice",
                         netlist=[ROOT / "circuits" / "ring.spice", ROOT / "circuits" / "core.spice"], seed="",
                         temp=temp)


def run_one_trim(tmp_path, die, temp=0.0):
    original = bench.Bench.__init__

    def with_die(self, context, name, stimulus=None, session=None):
        original(self, context, name, stimulus, session=die)

    bench.Bench.__init__ = with_die
    try:
        return bench.run_one_trim(context(tmp_path, temp))
    finally:
        bench.Bench.__init__ = original


def test_one_trim_searches_at_27_c_and_runs_at_the_corner(tmp_path):
    die = Die()
    figures = run_one_trim(tmp_path, die)
    at_27 = trim.search(bench.FIELDS, lambda code: trim.Probe(frequency(code, 27)), bench.TARGET_HZ).code
    at_0 = trim.search(bench.FIELDS, lambda code: trim.Probe(frequency(code, 0)), bench.TARGET_HZ).code
    assert at_27 != at_0
    assert figures["code"] == at_27
    assert figures["f_trim_khz"] == pytest.approx(frequency(at_27, 27) / 1e3, rel=1e-3)
    assert figures["f_khz"] == pytest.approx(frequency(at_27, 0) / 1e3, rel=1e-3)
    assert 3.75 < figures["f_trim_khz"] < 6.25 and figures["f_khz"] < 2.0

    # the run from rest is made at the tighter tolerance, after the search
    assert f"option reltol={bench.ONE_TRIM_RELTOL:g}" in die.commands
    assert die.commands.index(f"option reltol={bench.ONE_TRIM_RELTOL:g}") > die.commands.index("option temp=0")

    # every probe at 27 C, every run after them at the corner's temperature with the searched code
    searched = [run for run in die.runs if run["temp"] == 27]
    after = die.runs[len(searched):]
    assert searched and after and all(run["temp"] == 0 for run in after)
    assert all(run["code"] == at_27 for run in after)


def test_one_trim_reads_output_drift_and_crossing_from_rest(tmp_path):
    die = Die(tau_periods=6.0)
    figures = run_one_trim(tmp_path, die)
    f = frequency(figures["code"], 0)
    assert figures["periods_run"] == bench.ONE_TRIM_PERIODS[0]
    assert figures["vout"] == pytest.approx(FINAL_V, abs=1e-4)
    # period means sit near mid-period values, ten periods apart
    count = bench.ONE_TRIM_PERIODS[0]
    drift = FINAL_V * (math.exp(-(count - 10.5) / die.tau_periods) - math.exp(-(count - 0.5) / die.tau_periods))
    assert figures["drift_mv"] == pytest.approx(drift * 1e3, rel=0.05)
    cross = -die.tau_periods / f * math.log(1 - bench.CROSS_V / FINAL_V)
    assert figures["t_cross_ms"] == pytest.approx(cross * 1e3, rel=2e-3)

    # the long run's step is bounded by the clock period, so a settled clock reads settled
    main = die.runs[-1]
    assert main["stop"] == pytest.approx(bench.ONE_TRIM_PERIODS[0] / f, rel=0.02)
    assert main["limit"] <= 1 / (f * bench.PERIOD_STEPS) * 1.02


def test_one_trim_repeats_a_run_whose_output_still_moves(tmp_path):
    die = Die(tau_periods=20.0)
    figures = run_one_trim(tmp_path, die)
    assert figures["periods_run"] == bench.ONE_TRIM_PERIODS[1]
    assert abs(figures["drift_mv"]) < 0.01

    # the first window left 9 mV of drift over ten periods, which a factor of 2 in the window would halve
    f = frequency(figures["code"], 0)
    count = bench.ONE_TRIM_PERIODS[0]
    late = FINAL_V * (math.exp(-(count - 11) / die.tau_periods) - math.exp(-(count - 1) / die.tau_periods))
    assert late > 2 * bench.SETTLED_V
    assert die.runs[-1]["stop"] == pytest.approx(bench.ONE_TRIM_PERIODS[1] / f, rel=0.02)


def test_one_trim_reports_a_missed_crossing_as_the_run_length(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "CROSS_V", FINAL_V + 0.01)
    die = Die()
    figures = run_one_trim(tmp_path, die)
    assert figures["t_cross_ms"] == pytest.approx(die.runs[-1]["stop"] * 1e3, rel=1e-6)


def test_period_from_rest_takes_the_last_period_and_a_longer_window_when_needed(tmp_path):
    die = Die(clock=lambda code, temp: 1.35e3)
    b = bench.Bench(context(tmp_path), "one_trim", session=die)
    assert b.period_from_rest() == pytest.approx(1 / 1.35e3, rel=1e-3)
    assert [run["stop"] for run in die.runs] == list(bench.PERIOD_WINDOWS_S[:2])

    # 300 Hz shows one period in 4 ms, so the 16 ms window gives it
    die = Die(clock=lambda code, temp: 300.0)
    b = bench.Bench(context(tmp_path), "one_trim", session=die)
    assert b.period_from_rest() == pytest.approx(1 / 300.0, rel=1e-3)
    assert [run["stop"] for run in die.runs] == list(bench.PERIOD_WINDOWS_S)

    # 20 kHz needs only the first window
    die = Die(clock=lambda code, temp: 20e3)
    b = bench.Bench(context(tmp_path), "one_trim", session=die)
    assert b.period_from_rest() == pytest.approx(50e-6, rel=1e-3)
    assert len(die.runs) == 1


def test_period_from_rest_fails_without_a_clock(tmp_path):
    die = Die(clock=lambda code, temp: 50.0)
    b = bench.Bench(context(tmp_path), "one_trim", session=die)
    with pytest.raises(measure.MeasureError):
        b.period_from_rest()


def test_settled_drift_counts_periods_not_the_fixed_window(tmp_path):
    die = Die(clock=lambda code, temp: 1e3)
    b = bench.Bench(context(tmp_path), "loaded", session=die)
    b.tran(60e-3, 2e-6, limit=5e-6)
    # a ramp of 1 V/s moves 10 mV in ten 1 ms periods and 2 mV in the 2 ms window
    die.vectors["vout"] = 0.5 + die.vectors["time"]
    _, ten = b.settled(10)
    _, fixed = b.settled()
    assert ten.drift == pytest.approx(10e-3, rel=1e-3)
    assert fixed.drift == pytest.approx(bench.DRIFT_S, rel=1e-3)
    die.vectors["vout"] = 0.5 - die.vectors["time"]
    assert b.settled(10)[1].drift == pytest.approx(-10e-3, rel=1e-3)

    die.vectors["vout"] = np.full_like(die.vectors["time"], np.nan)
    with pytest.raises(measure.MeasureError):
        b.settled(10)


def test_temperature_is_set_on_the_loaded_circuit(tmp_path):
    die = Die()
    b = bench.Bench(context(tmp_path), "one_trim", session=die)
    b.set_temperature(27)
    assert die.temp == 27
    b.set_temperature(0)
    assert die.temp == 0


# NETLIST READERS

def test_blocks_and_macro_netlists_are_told_apart():
    blocks = [ROOT / "circuits" / "ring.spice", ROOT / "circuits" / "core.spice"]
    macro = [ROOT / "tests" / "cases" / "macro_flat.spice"]
    assert not bench.is_macro(blocks) and bench.is_macro(macro)
    assert bench.trim_width(blocks) == 11
    assert bench.trim_width(macro) == 11
    assert bench.node_path("xcore.flya", False) == "xdut.xcore.flya"
    assert bench.node_path("xcore.flya", True) == "xdut.xcore_flya"


def test_witness_is_the_first_lvt_device_written_in_the_ring_or_macro():
    blocks = [ROOT / "circuits" / "ring.spice", ROOT / "circuits" / "core.spice"]
    # the schematic ring holds its stages as subcircuits, so the first lvt device of its own is a load-bit inverter
    assert bench.witness_path(blocks) == "@m.xdut.xring.xkp0.msky130_fd_pr__pfet_01v8_lvt[delvto]"
    macro = [ROOT / "tests" / "cases" / "macro_flat.spice"]
    assert bench.witness_path(macro) == "@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[delvto]"


def test_netlist_without_ring_or_macro_fails():
    core = [ROOT / "circuits" / "core.spice"]
    with pytest.raises(RuntimeError):
        bench.trim_width(core)
    with pytest.raises(RuntimeError):
        bench.witness_path(core)


def test_macro_deck_uses_flat_names_and_no_top_level(tmp_path):
    context = bench.Context(corner="tt_27", vdd=0.40, folder=tmp_path, header=tmp_path / "header.spice",
                            netlist=[ROOT / "tests" / "cases" / "macro_flat.spice"], seed="", temp=27.0)
    deck, width = bench.write_deck(context, "unloaded", bench.STIMULI["unloaded"])
    text = deck.read_text()
    assert width == 11
    assert "trim9 trim10 badstep\n" in text and str(bench.TOP) not in text
    assert "v(xdut.xcore_flya)=0.4" in text and bench.DEEP_WELL in text


def test_ring_deck_loads_clk_with_the_clock_generator(tmp_path):
    context = bench.Context(corner="tt_27", vdd=0.40, folder=tmp_path, header=tmp_path / "header.spice",
                            netlist=[ROOT / "circuits" / "ring.spice"], seed="", temp=27.0)
    deck, width = bench.write_ring_deck(context, "ring_range", bench.STIMULI["ring_range"])
    text = deck.read_text()
    assert width == 11
    assert "Xload VIN VSS CLK PH1 PH2 clockgen" in text
    assert f"Cwire_clk CLK VSS {bench.clock_wire()}" in text
    assert "Xdut vin 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 ring_alone" in text


def test_clock_wire_is_read_from_the_top_level(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    top.write_text(".subckt badstep_bench VIN VOUT VSS\nCwire_clk CLK VSS 17.5f\n.ends\n")
    monkeypatch.setattr(bench, "TOP", top)
    assert bench.clock_wire() == "17.5f"
    top.write_text(".subckt badstep_bench VIN VOUT VSS\nCwire CLK VSS 17.5f\n.ends\n")
    with pytest.raises(RuntimeError):
        bench.clock_wire()


# SECOND STAGE

def block_context(tmp_path):
    return bench.Context(corner="tt_27", vdd=0.40, folder=tmp_path, header=tmp_path / "header.spice",
                         netlist=[ROOT / "circuits" / "ring.spice", ROOT / "circuits" / "core.spice",
                                  ROOT / "circuits" / "stage2.spice"], seed="", temp=27.0)


def test_bench_nets_follow_the_port_order_of_the_circuit_under_test():
    name, nets = bench.dut_nets([ROOT / "circuits" / "ring.spice"])
    assert name == "badstep_bench"
    assert nets[:5] == ["vin", "vout", "vout2", "0", "en2"] and nets[5:] == [f"trim{i}" for i in range(11)]
    name, nets = bench.dut_nets([ROOT / "tests" / "cases" / "macro_flat.spice"])
    assert name == "badstep" and "en2" not in nets and nets[:3] == ["vin", "vout", "0"]


def test_a_port_with_no_bench_net_fails(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    top.write_text(".subckt badstep_bench VIN VOUT VSS VBIAS\n.ends\n")
    monkeypatch.setattr(bench, "TOP", top)
    with pytest.raises(RuntimeError):
        bench.dut_nets([ROOT / "circuits" / "ring.spice"])


def test_idle_second_stage_is_held_low_and_starts_at_vout(tmp_path):
    deck, _ = bench.write_deck(block_context(tmp_path), "loaded", bench.STIMULI["loaded"])
    text = deck.read_text()
    assert "Ven2 store_en2 0 0\n" in text
    assert "Cload vout 0 4.7e-10" in text and "Iload vout 0 1e-08" in text and "load vout2" not in text
    assert "v(vout2)=0.7400 v(xdut.xstage2.fly2a)=0.7400 v(xdut.xstage2.fly2b)=0.7400" in text


def test_enabled_second_stage_carries_the_load_from_rest(tmp_path):
    deck, _ = bench.write_deck(block_context(tmp_path), "vout2", bench.STIMULI["vout2"])
    text = deck.read_text()
    assert "Ven2 store_en2 0 0.4\n" in text
    assert "Cload vout2 0 4.7e-10" in text and "Iload vout2 0 1e-08" in text and "Cload vout 0" not in text
    assert ".ic" not in text


def test_enabling_a_macro_without_en2_fails(tmp_path):
    context = bench.Context(corner="tt_27", vdd=0.40, folder=tmp_path, header=tmp_path / "header.spice",
                            netlist=[ROOT / "tests" / "cases" / "macro_flat.spice"], seed="", temp=27.0)
    with pytest.raises(RuntimeError):
        bench.write_deck(context, "vout2", bench.STIMULI["vout2"])


# PLATE RUN STEP

def plate_session(dead, overlap=0.0, period=200e-6, points=40001):
    """Antiphase plates 0 to 0.4 V over four periods, both low for dead (or both high for overlap) at each change."""
    t = np.linspace(0, 4 * period, points)
    phase = np.mod(t, period)
    gap = dead - overlap
    ph1 = np.where(phase < period / 2 - gap / 2, 0.4, 0.0) * (phase >= gap / 2)
    ph2 = np.where((phase >= period / 2 + gap / 2) & (phase < period - gap / 2), 0.4, 0.0)
    vectors = {"time": t, "xdut.ph1": ph1, "xdut.ph2": ph2}
    fake = SimpleNamespace(session=SimpleNamespace(vector=vectors.__getitem__), context=SimpleNamespace(vdd=0.40),
                           node=lambda path: bench.node_path(path, False), plates=lambda: ("ph1", "ph2"))
    return fake, SimpleNamespace(start=period)


@pytest.mark.parametrize("dead, step", [(1e-6, 100e-9), (0.25e-6, 50e-9), (0.1e-6, 20e-9), (0.03e-6, 10e-9)])
def test_plate_step_is_a_fifth_of_the_dead_time_within_its_bounds(dead, step):
    fake, clock = plate_session(dead)
    assert bench.Bench.plate_step(fake, clock) == pytest.approx(step, rel=0.05)


def test_plate_step_is_the_least_where_the_plates_overlap():
    fake, clock = plate_session(0.0, overlap=2e-6)
    assert bench.Bench.plate_step(fake, clock) == bench.PLATE_STEP_S


# PROBES BOUNDED BY A FASTER CODE

def search_on(tmp_path, die, bounded):
    b = bench.Bench.__new__(bench.Bench)
    b.context, b.session, b.width, b.cpu, b.code, b.probed = context(tmp_path, 27.0), die, 11, [], None, {}
    if not bounded:
        b.faster_bound = lambda code: None
    return bench.trim.search(bench.FIELDS, b.probe, bench.TARGET_HZ)


def test_a_faster_code_skips_windows_and_leaves_the_word_alone(tmp_path):
    free, bounded = Die(), Die()
    free.temp = bounded.temp = 27.0
    plain = search_on(tmp_path, free, bounded=False)
    quick = search_on(tmp_path, bounded, bounded=True)
    assert quick.code == plain.code and quick.f_hz == pytest.approx(plain.f_hz, rel=0.01)
    assert len(bounded.runs) < len(free.runs)


def test_faster_bound_needs_every_load_bit_and_no_new_drive_bit():
    b = bench.Bench.__new__(bench.Bench)
    load, drive = 1 << 10, 1 << 4
    b.probed = {drive: 9e3, load | drive: 6e3}
    # more load, same drive: bounded by both, so by the slower
    assert b.faster_bound(load | drive | 1 << 5) == 6e3
    # a drive bit that neither has: no bound, in either order of the probes
    assert b.faster_bound(load | drive | 1) is None
    b.probed = {load | drive: 6e3, drive: 9e3}
    assert b.faster_bound(load | drive | 1) is None
    # fewer load bits than a probed code: only the code without load bounds it
    assert b.faster_bound(drive) == 9e3
