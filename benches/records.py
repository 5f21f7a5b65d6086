#!/usr/bin/env python3
"""Badstep records for the datasheet curves: one trim sweep, start-up case, temperature or drop-out per process."""

import argparse
import csv
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import kit  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import trim  # noqa: E402

RECORDS = ROOT / "build" / "records"
CROSS_V = 0.60
WAVE_POINTS = 400
SEARCH_RAMP_S = 10e-6

# START-UP CASES
# stimulus and run length; the slow ramp runs 30 ms past the end of its 50 ms rise
STARTUP = {
    "capacitor": (bench.Stimulus(ramp_s=SEARCH_RAMP_S, preset=False), 40e-3),
    "resistor": (bench.Stimulus(ramp_s=SEARCH_RAMP_S, load="resistor", preset=False), 40e-3),
    "ramp": (bench.Stimulus(ramp_s=50e-3, load="resistor", preset=False), 80e-3),
}

TEMPERATURE_COLUMNS = ("temp_c", "code", "f_trim_khz", "f_khz", "vout_v", "ripple_mv", "drift_mv", "t_cross_ms",
                       "periods_run")

# INPUT DROP-OUT
# The output settles unloaded from its preset for a count of periods of the clock at the corner's own
# temperature, then the TEG falls and the run goes on. The reverse current out of VOUT is read from
# the load capacitor alone, since nothing else loads VOUT.
DROPOUT_SETTLE_PERIODS = 100
DROPOUT_DRIFT_PERIODS = 10
DROPOUT_AFTER_S = 20e-3
# ngspice may end a run a rounding error short of its stop, so the run goes a little past the last read
DROPOUT_MARGIN_S = 10e-6
DROPOUT_READS_S = (1e-3, 5e-3, 20e-3)
DROPOUT_WINDOWS_S = ((0.0, 0.5e-3), (4.5e-3, 5.5e-3))
# every 10 us over the first ms, where the output falls fastest, then every 100 us
DROPOUT_GRID_S = np.unique(np.concatenate((np.linspace(0, 1e-3, 101), np.linspace(1e-3, DROPOUT_AFTER_S, 191))))

# every load unit where the first units bend the curve, then every fourth, to hold a corner near 15 CPU minutes
LOAD_TOP = (1 << len(bench.FIELDS[0].pins)) - 1
SWEEP_LOADS = (0, 1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, LOAD_TOP)

# steps of the word that the search can land on: those whose span reaches into the clock limits
NEAR_HZ = (3.75e3, 6.25e3)

# settling from rest at ss process and 27 C, where the ring once read fast and settled slow: the
# code the search picks there and the next slower one
SETTLE_CASE = {"corner": "ss_0", "temp": 27, "stop_s": 4e-3}


# CODES AND FIELDS

def field_values(code, fields=bench.FIELDS):
    """Pin levels of each field as a binary number, most significant pin first."""
    values = []
    for field in fields:
        value = 0
        for pin in field.pins:
            value = value << 1 | (code >> pin & 1)
        values.append(value)
    return values


def code_from_pins(load, drive):
    return trim.code_of(bench.FIELDS, (load, bench.FIELDS[1].pin_value(drive)))


def sweep_codes(searched):
    """Loads at the fastest and slowest drive, every drive at the searched load, and the codes on
    either side of that load that the search's next slower step reaches."""
    searched_load = field_values(searched)[0]
    drives = 1 << len(bench.FIELDS[1].pins)
    codes = [code_from_pins(load, drive) for drive in (drives - 1, 0) for load in SWEEP_LOADS]
    codes += [code_from_pins(searched_load, drive) for drive in range(drives)]
    if searched_load > 0:
        codes.append(code_from_pins(searched_load - 1, 0))
    if searched_load < LOAD_TOP:
        codes.append(code_from_pins(searched_load + 1, drives - 1))
    return list(dict.fromkeys(codes))


def largest_step(rows, near=NEAR_HZ):
    """Largest frequency ratio between a code and the next slower one in the search's order.

    rows are (load, drive, f_hz, bounded) with the fields' pin levels. Only pairs of measured codes
    whose span reaches into near count. Inside the drive field a pair that runs the wrong way counts
    by its own ratio. Where the drive field wraps into the next load, a pair that runs the wrong way
    is the two fields overlapping, which the search never lands between, so it is skipped.
    Returns the ratio with the faster and slower code's (load, drive), or None when no pair counts.
    """
    drive_field = bench.FIELDS[1]
    order = {}
    for load, drive, f_hz, bounded in rows:
        if not (np.isfinite(f_hz) and f_hz > 0):
            raise ValueError(f"load {load} drive {drive} has no frequency ({f_hz})")
        order[(load, drive_field.pin_value(drive))] = (f_hz, bool(bounded), (load, drive))
    drives = 1 << len(drive_field.pins)
    best = None
    for (load, value), (f_a, bounded_a, pins_a) in order.items():
        wraps = value + 1 == drives
        following = (load + 1, 0) if wraps else (load, value + 1)
        if following not in order or bounded_a or order[following][1]:
            continue
        f_b, _, pins_b = order[following]
        if wraps and f_b > f_a:
            continue
        low, high = min(f_a, f_b), max(f_a, f_b)
        if high < near[0] or low > near[1]:
            continue
        ratio = high / low
        if best is None or ratio > best[0]:
            best = (ratio, pins_a, pins_b)
    return best


# WAVEFORMS

def downsample(time, signals, points=WAVE_POINTS):
    """Signals interpolated onto an even grid over the whole run."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time axis is not finite and strictly increasing")
    if points < 2:
        raise measure.MeasureError("at least two points are needed")
    grid = np.linspace(time[0], time[-1], points)
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise measure.MeasureError("signal does not match the time axis")
        out.append(np.interp(grid, time, signal))
    return grid, out


# FILES

def write_csv(path, header, rows):
    """Written under a temporary name first, so a failed run leaves no record for make to trust."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    os.replace(partial, path)


class Figures:
    """name = value lines, printed and kept beside the record."""

    def __init__(self, path):
        self.path = Path(path)
        self.lines = []

    def emit(self, name, value):
        line = f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
        print(line, flush=True)
        self.lines.append(line)

    def write(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text("\n".join(self.lines) + "\n")


# RUNS

def searched(b, figures, probe=None):
    result = trim.search(bench.FIELDS, probe or b.probe, bench.TARGET_HZ)
    figures.emit("code", result.code)
    figures.emit("search_f_khz", result.f_hz / 1e3)
    if result.flag:
        figures.emit("search_flag", result.flag)
    return result


def emit_step(figures, rows):
    step = largest_step(rows)
    if step is None:
        figures.emit("largest_step", "none near the target")
    else:
        figures.emit("largest_step", step[0])
        figures.emit("largest_step_codes", f"{code_from_pins(*step[1])} to {code_from_pins(*step[2])}")


def read_trim(path):
    """(load, drive, f_hz, bounded) rows of a trim record."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"load", "drive", "f_khz", "bounded"} <= set(rows[0]):
        raise ValueError(f"{path}: not a trim record")
    try:
        return [(int(row["load"]), int(row["drive"]), float(row["f_khz"]) * 1e3, int(row["bounded"])) for row in rows]
    except (TypeError, ValueError):
        raise ValueError(f"{path}: unreadable row") from None


def run_trim(context, out, figures):
    b = bench.Bench(context, "clock", bench.STIMULI["clock"])
    probes = {}
    periods = {}

    # the whole periods behind each figure are read back from the probe's last window
    def probe(code):
        probes[code] = b.probe(code)
        periods[code] = b.clock().periods
        return probes[code]

    result = searched(b, figures, probe)
    for code in sweep_codes(result.code):
        if code not in probes:
            probe(code)

    rows = []
    for code in sorted(probes):
        load, drive = field_values(code)
        rows.append([code, load, drive, f"{probes[code].f_hz / 1e3:.6g}", int(probes[code].bounded), periods[code],
                     int(code == result.code)])
    write_csv(out / f"trim_{context.corner}.csv", ["code", "load", "drive", "f_khz", "bounded", "periods", "searched"],
              rows)
    figures.emit("codes", len(rows))
    emit_step(figures, [(row[1], row[2], probes[row[0]].f_hz, probes[row[0]].bounded) for row in rows])
    fastest = probes[trim.fastest_code(bench.FIELDS)]
    slowest = probes[trim.slowest_code(bench.FIELDS)]
    figures.emit("f_fastest_khz", fastest.f_hz / 1e3)
    figures.emit("f_slowest_khz", slowest.f_hz / 1e3)
    figures.emit("f_slowest_bounded", int(slowest.bounded))
    return b.cpu


def set_teg(b, ramp_s):
    b.session.command(f"alter @vteg[pwl] = [ 0 0 {ramp_s:g} {b.context.vdd:g} ]")


def run_startup(context, case, out, figures):
    stimulus, stop = STARTUP[case]
    b = bench.Bench(context, f"startup_{case}", stimulus)

    # the search needs VIN up within its short probes, so the slow ramp waits until the main run
    if stimulus.ramp_s != SEARCH_RAMP_S:
        set_teg(b, SEARCH_RAMP_S)
    result = searched(b, figures)
    if stimulus.ramp_s != SEARCH_RAMP_S:
        set_teg(b, stimulus.ramp_s)

    b.set_code(result.code)
    b.tran(stop, 2e-6)
    t = b.session.vector("time")
    vin = b.session.vector("vin")
    vout = b.session.vector("vout")
    if vin[np.searchsorted(t, min(stimulus.ramp_s, stop) / 2)] > 0.75 * context.vdd:
        raise RuntimeError("TEG source did not follow the case's ramp")
    cross = measure.first_crossing(t, vout, CROSS_V)

    # clock of the settled end only, since it runs slower while VIN is still rising
    late = t >= stop - 2 * bench.DRIFT_S
    final = measure.clock(t[late], b.session.vector("xdut.clk")[late], context.vdd / 2)
    settled = measure.output(t, vout, 1 / final.f_hz, bench.DRIFT_S)
    figures.emit("stop_ms", stop * 1e3)
    figures.emit("t_cross_ms", cross * 1e3 if cross is not None else "none")
    figures.emit("vout_final", settled.least)
    figures.emit("drift_mv", settled.drift * 1e3)
    figures.emit("f_khz", final.f_hz / 1e3)

    grid, (vin_wave, vout_wave) = downsample(t, (vin, vout))
    rows = [[f"{a * 1e3:.6g}", f"{v:.6g}", f"{w:.6g}"] for a, v, w in zip(grid, vin_wave, vout_wave)]
    write_csv(out / f"startup_{context.corner}_{case}.csv", ["t_ms", "vin_v", "vout_v"], rows)
    return b.cpu


def temperature_row(temp, figures):
    """Record row of one die trimmed at 27 C and run at temp."""
    values = [figures[name] for name in ("f_trim_khz", "f_khz", "vout", "ripple_mv", "drift_mv", "t_cross_ms")]
    return [f"{temp:g}", int(figures["code"]), *(f"{value:.6g}" for value in values), int(figures["periods_run"])]


def run_temperature(context, out, figures):
    result = bench.run_one_trim(context)
    for name, value in result.items():
        figures.emit(name, value)
    write_csv(out / f"temperature_{context.corner}_{context.temp:g}.csv", TEMPERATURE_COLUMNS,
              [temperature_row(context.temp, result)])
    return []


def decay_rows(t, vout, fall):
    """Output and reverse current on the drop-out grid, each current over the grid step about its point."""
    grid = fall + DROPOUT_GRID_S
    rows = []
    for index, moment in enumerate(grid):
        start = grid[max(index - 1, 0)]
        stop = grid[min(index + 1, grid.size - 1)]
        current = measure.discharge_current(t, vout, bench.LOAD_F, start, stop)
        rows.append([f"{(moment - fall) * 1e3:.6g}", f"{measure.value_at(t, vout, moment):.6g}",
                     f"{current * 1e9:.6g}"])
    return rows


def run_dropout(context, out, figures):
    """Output settled unloaded on the word searched at 27 C, then the TEG falls to 0 V."""
    search = bench.Bench(context, "dropout_search", bench.STIMULI["one_trim"])
    result, word, period = bench.one_trim_word(search, context.temp)
    for name, value in word.items():
        figures.emit(name, value)

    # the fall is placed once the clock at this temperature is known, so the run is a second circuit
    fall = DROPOUT_SETTLE_PERIODS * period
    b = bench.Bench(context, "dropout", bench.Stimulus(preset=True, fall_s=fall), session=search.session)
    b.set_temperature(context.temp)
    b.set_code(result.code)
    b.tran(fall + DROPOUT_AFTER_S + DROPOUT_MARGIN_S, 2e-6, limit=bench.period_limit(period))
    t = b.session.vector("time")
    vout = b.session.vector("vout")
    vin = b.session.vector("vin")
    # ngspice's branch current enters the source at its positive node, so it is the current back into the TEG
    back = b.session.vector("vteg#branch")

    # settled before the fall
    before = t <= fall
    clock = measure.clock(t[before], b.session.vector("xdut.clk")[before], context.vdd / 2)
    if clock.bounded:
        raise measure.MeasureError(f"fewer than {measure.SETTLE_PERIODS} settled periods before the fall")
    settled = measure.output(t[before], vout[before], 1 / clock.f_hz, DROPOUT_DRIFT_PERIODS / clock.f_hz)
    figures.emit("f_khz", clock.f_hz / 1e3)
    figures.emit("fall_ms", fall * 1e3)
    figures.emit("drift_before_mv", settled.drift * 1e3)
    figures.emit("vout_fall", measure.value_at(t, vout, fall))

    # after the fall
    if measure.value_at(t, vin, fall + DROPOUT_READS_S[0]) > 0.05 * context.vdd:
        raise RuntimeError("VIN did not follow the TEG down")
    for moment in DROPOUT_READS_S:
        figures.emit(f"vout_{moment * 1e3:g}ms", measure.value_at(t, vout, fall + moment))
    for start, stop in DROPOUT_WINDOWS_S:
        window = f"{start * 1e3:g}_{stop * 1e3:g}ms"
        reverse = measure.discharge_current(t, vout, bench.LOAD_F, fall + start, fall + stop)
        figures.emit(f"i_reverse_{window}_na", reverse * 1e9)
        figures.emit(f"i_teg_back_{window}_na", measure.window_mean(t, back, fall + start, fall + stop) * 1e9)

    write_csv(out / f"dropout_{context.corner}.csv", ["t_ms", "vout_v", "i_reverse_na"], decay_rows(t, vout, fall))
    return search.cpu + b.cpu


def run_mismatch(context, seed, out, figures):
    """One mismatch sample through the clock bench; a sample that fails is recorded as a miss."""
    b = bench.Bench(context, "clock", bench.STIMULI["clock"])
    header = ["seed", "status", "code", "f_khz", "f_probe_khz", "settled_periods", "overlap_us", "dead_pct"]
    path = out / f"mismatch_{context.corner}_{seed}.csv"
    try:
        result, _ = bench.die_word(b)
        clock = bench.run_clock(b, result)
    except (ngspice.SimulationError, measure.MeasureError, RuntimeError) as error:
        figures.emit("status", f"miss: {error}")
        write_csv(path, header, [[seed, f"miss: {error}", "", "", "", "", "", ""]])
        return b.cpu
    low, high = bench.CLOCK_LIMITS_HZ
    status = "met" if low <= clock["f_khz"] * 1e3 <= high and clock["overlap_us"] == 0 else "miss"
    figures.emit("code", result.code)
    for name in ("f_khz", "settled_periods", "overlap_us", "dead_pct"):
        figures.emit(name, clock[name])
    figures.emit("status", status)
    write_csv(path, header,
              [[seed, status, result.code, f"{clock['f_khz']:.6g}", f"{result.f_hz / 1e3:.6g}", clock["settled_periods"],
                f"{clock['overlap_us']:.6g}", f"{clock['dead_pct']:.4g}"]])
    return b.cpu


def run_settle(context, out, figures):
    """Every period from rest of the searched code and the next slower one, and the settled clock."""
    b = bench.Bench(context, "settle", bench.STIMULI["clock"])
    result = searched(b, figures)
    values = field_values(result.code)
    values[1] = bench.FIELDS[1].pin_value(values[1])
    slower = trim.code_of(bench.FIELDS, trim.next_slower(bench.FIELDS, values))
    rows = []
    for code in (result.code, slower):
        b.set_code(code)
        b.tran(SETTLE_CASE["stop_s"], 1e-6)
        t = b.session.vector("time")
        rises = measure.crossings(t, b.session.vector("xdut.clk"), context.vdd / 2, True)
        periods = np.diff(rises) * 1e6
        try:
            clock = b.clock()
            reading = "bound" if clock.bounded else f"{clock.f_hz / 1e3:.4g}"
        except measure.Unsettled:
            reading = "unsettled"
        figures.emit(f"code_{code}_periods_us", " ".join(f"{value:.0f}" for value in periods))
        figures.emit(f"code_{code}_settled_khz", reading)
        rows.append([code, reading, " ".join(f"{value:.1f}" for value in periods)])
    write_csv(out / "settle_ss_27.csv", ["code", "settled_khz", "periods_us"], rows)
    return b.cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=("trim", "startup", "temperature", "dropout", "mismatch", "settle", "steps"))
    parser.add_argument("--corner", default="tt_27", choices=("tt_27", "ss_0", "ff_70"))
    parser.add_argument("--case", choices=tuple(STARTUP), help="start-up case")
    parser.add_argument("--temp", type=float, help="temperature of a die trimmed at 27 C (C)")
    parser.add_argument("--seed", type=int, help="mismatch sample")
    parser.add_argument("--vdd", type=float, default=0.40)
    parser.add_argument("--work", default="build/sim/records")
    parser.add_argument("--out", default=str(RECORDS))
    parser.add_argument("--core", default=str(bench.CORE))
    args = parser.parse_args()

    if args.run == "startup" and not args.case:
        parser.error("startup needs --case")
    if args.run == "temperature" and args.temp is None:
        parser.error("temperature needs --temp")
    if args.run == "mismatch" and args.seed is None:
        parser.error("mismatch needs --seed")
    out = Path(args.out)
    if args.run == "steps":
        figures = Figures(out / f"steps_{args.corner}.txt")
        figures.emit("run", f"steps of trim_{args.corner}.csv")
        try:
            emit_step(figures, read_trim(out / f"trim_{args.corner}.csv"))
        except (ValueError, OSError) as error:
            print(f"steps_{args.corner}: {error}", file=sys.stderr)
            sys.exit(1)
        figures.write()
        return
    wall = time.monotonic()
    if args.run == "trim":
        name = f"trim_{args.corner}"
    elif args.run == "startup":
        name = f"startup_{args.corner}_{args.case}"
    elif args.run == "mismatch":
        name = f"mismatch_{args.corner}_{args.seed}"
    elif args.run == "settle":
        name = "settle_ss_27"
    elif args.run == "dropout":
        name = f"dropout_{args.corner}"
    else:
        name = f"temperature_{args.corner}_{args.temp:g}"
    corner = SETTLE_CASE["corner"] if args.run == "settle" else args.corner
    context = bench.context_standalone(corner, args.vdd, Path(args.work).resolve() / name, core=args.core,
                                       seed=args.seed if args.run == "mismatch" else None,
                                       temp=args.temp if args.run == "temperature" else None)
    if args.run == "settle":
        context.header.write_text(kit.header(corner, args.vdd, temp=SETTLE_CASE["temp"]))
        context = replace(context, corner=f"ss at {SETTLE_CASE['temp']} C")

    figures = Figures(out / f"{name}.txt")
    figures.emit("run", f"{args.run} {corner} {args.vdd:g} V" + (f" {args.case}" if args.case else "")
                 + (f" {args.temp:g} C, trimmed at {bench.TRIM_TEMP} C" if args.run == "temperature" else "")
                 + (f" at {SETTLE_CASE['temp']} C" if args.run == "settle" else "")
                 + (f" seed {args.seed}" if args.run == "mismatch" else ""))
    try:
        if args.run == "trim":
            cpu = run_trim(context, out, figures)
        elif args.run == "startup":
            cpu = run_startup(context, args.case, out, figures)
        elif args.run == "mismatch":
            cpu = run_mismatch(context, args.seed, out, figures)
        elif args.run == "settle":
            cpu = run_settle(context, out, figures)
        elif args.run == "dropout":
            cpu = run_dropout(context, out, figures)
        else:
            cpu = run_temperature(context, out, figures)
    except (ngspice.SimulationError, measure.MeasureError, RuntimeError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    # the temperature run has only its longest transient, from bench.run_one_trim
    if cpu:
        figures.emit("cpu_s", max(cpu))
        figures.emit("cpu_total_s", sum(cpu))
    figures.emit("cpu_process_s", time.process_time())
    figures.emit("wall_s", time.monotonic() - wall)
    figures.write()


if __name__ == "__main__":
    main()
