#!/usr/bin/env python3
"""Second-stage bench: VOUT2 into 470 pF and 10 nA from rest on the word a die keeps, with the chained model."""

import argparse
import csv
import dataclasses
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import badstep  # noqa: E402
import bench  # noqa: E402
import kit  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import ngspice  # noqa: E402

# VOUT and the 470 pF form a two-node ladder. A run from rest first halts after this many of its
# slow time constants, then every half of one, and ends once its last DRIFT_S moves by SETTLED_V or
# less, or at MOST_TIME_CONSTANTS. The start from rest is slower than the ladder, because the
# switches start far from where they settle.
TIME_CONSTANTS = 5
CHECK_TIME_CONSTANTS = 0.5
MOST_TIME_CONSTANTS = 25
LEAST_PERIODS = 20
SETTLED_V = 0.5e-3
CROSS2_V = 0.66
WAVE_POINTS = 400
# the second stage's block run holds its input where VOUT sits loaded, about this far under 2 VIN
LEVEL_DROP = 0.05


def slow_time_constant(r_first, r_second, c_middle, c_load):
    """Slower time constant of the ladder: r_first into c_middle, then r_second into c_load."""
    for value in (r_first, r_second, c_middle, c_load):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"ladder element {value!r} is not a positive number")
    conductance = np.array([[1 / r_first + 1 / r_second, -1 / r_second], [-1 / r_second, 1 / r_second]])
    capacitance = np.diag([c_middle, c_load])
    rates = np.linalg.eigvals(np.linalg.solve(capacitance, conductance)).real
    if not np.all(rates > 0):
        raise measure.MeasureError(f"ladder has no positive rates: {rates}")
    return float(1 / rates.min())


def incremental_resistance(p, current):
    """Slope of a stage's mean output against its load, about the given load."""
    delta = max(0.2 * current, 1e-9)
    low, high = max(current - delta, 0.0), current + delta
    return (badstep.solve(p, low).vout_mean - badstep.solve(p, high).vout_mean) / (high - low)


def chain(first, second, clock, i_load):
    """Chained model on the block runs' parameters and the given clock figures."""
    p1 = badstep.Parameters(vin=clock["vin"], f_clk=clock["f_clk"], swing=clock["swing"], t_dead=clock["t_dead"],
                            **model_bench.model_fields(first))
    p2 = badstep.Parameters(vin=second["level"], f_clk=clock["f_clk"], swing=clock["swing2"],
                            t_dead=clock["t_dead2"], **model_bench.model_fields(second))
    return p1, p2, badstep.solve_chain(p1, p2, i_load, second["i_input"])


def settled_plates(t, first, second, level):
    """Plateau swing and mean both-low time of a pair of plates."""
    plates = measure.phases(t, first, second, level)
    if plates.events == 0:
        raise measure.MeasureError("the plates show no both-low interval")
    return model_bench.plateau_swing(first), plates


def junction_biases(waves):
    """Worst bias of each junction and device of the second doubler over the given waveforms (V, mV out).

    The input pair's n+ sits in a p-well at VOUT, the output pair's p+ in n-wells tied to the other
    flying node, and those n-wells and the deep n-well (on VOUT) on the substrate.
    """
    vout, vout2, fly_a, fly_b = (np.asarray(waves[name], dtype=float) for name in ("vout", "vout2", "fly2a", "fly2b"))
    lowest = np.minimum(fly_a, fly_b)
    forward_p = np.maximum(np.maximum(vout2, fly_a) - fly_b, np.maximum(vout2, fly_b) - fly_a)
    across = np.max(np.abs(np.stack([fly_a - fly_b, fly_a - vout, fly_b - vout, vout2 - fly_a, vout2 - fly_b])), axis=0)
    return {
        "pwell_forward_mv": 1e3 * float(np.max(vout - lowest)),
        "nwell_forward_mv": 1e3 * float(np.max(forward_p)),
        "substrate_forward_mv": 1e3 * float(np.max(-lowest)),
        "device_v": float(np.max(across)),
        "vout2_peak": float(np.max(vout2)),
    }


def run(context, load=bench.LOAD_A):
    vin = context.vdd
    session = ngspice.Session(context.folder / "vout2.ngspice.log",
                              [line for line in kit.SPICEINIT.splitlines() if line.strip()])

    # BLOCK RUNS
    first = model_bench.core_parameters(session, context, vin)
    second = model_bench.stage2_parameters(session, context, vin, 2 * vin - LEVEL_DROP)
    second["level"] = 2 * vin - LEVEL_DROP

    # WORD AND PERIOD
    b = bench.Bench(context, "vout2", dataclasses.replace(bench.STIMULI["vout2"], current=load), session=session)
    held = b.witness()
    result, figures, period = bench.one_trim_word(b, context.temp)

    # RUN LENGTH
    # the ladder's slow time constant from the model's slopes at the estimated clock
    estimate = {"vin": vin, "f_clk": 1 / period, "swing": vin, "t_dead": 0.0, "swing2": vin, "t_dead2": 0.0}
    try:
        p1, p2, guess = chain(first, second, estimate, load)
        resistances = (incremental_resistance(p1, guess.i_in2),
                       incremental_resistance(dataclasses.replace(p2, vin=guess.vout), load))
    except badstep.ModelError:
        resistances = (0.0, 0.0)
    if min(resistances) <= 0:
        # past the load where the model folds, twice the slow-switching limit of each stage
        resistances = (period / first["c_fly"], period / second["c_fly"])
    tau = slow_time_constant(*resistances, first["c_core_out"] + second["c_input"], second["c_out"])
    pause = max(LEAST_PERIODS * period, TIME_CONSTANTS * tau, bench.DRIFT_S + 2 * period)
    stop = max(pause, MOST_TIME_CONSTANTS * tau)
    figures.update({"tau_ms": tau * 1e3, "f_khz_from_rest": 1 / period / 1e3})

    # FROM REST
    b.session.command(f"option reltol={bench.ONE_TRIM_RELTOL:g}")
    started = time.process_time()
    b.session.tran_until(2e-6, stop, pause, limit=bench.period_limit(period))
    while True:
        t = b.session.vector("time")
        clock = b.clock()
        if clock.bounded:
            raise measure.MeasureError(f"fewer than {measure.SETTLE_PERIODS} settled periods at code {result.code}")
        vout, vout2 = b.session.vector("vout"), b.session.vector("vout2")
        settled = measure.output(t, vout2, 1 / clock.f_hz, bench.DRIFT_S)
        # a second stage that has not lifted VOUT2 over VOUT after five time constants is not pumping,
        # so the run ends there with the figures it has
        last = (t[-1] - 1 / clock.f_hz, t[-1])
        lifted = measure.window_mean(t, vout2, *last) > measure.window_mean(t, vout, *last)
        if abs(settled.drift) <= SETTLED_V or pause >= stop or not lifted:
            break
        pause = min(stop, pause + CHECK_TIME_CONSTANTS * tau)
        b.session.resume_until(pause)
    b.cpu.append(time.process_time() - started)
    first_output = measure.output(t, vout, 1 / clock.f_hz, bench.DRIFT_S)
    cross = measure.first_crossing(t, vout2, CROSS2_V)
    figures.update({
        "f_khz": clock.f_hz / 1e3,
        "vout2": settled.least,
        "ripple2_mv": settled.ripple * 1e3,
        "drift2_mv": settled.drift * 1e3,
        "vout": first_output.least,
        # a crossing that never happens is reported as the run length
        "t_cross_ms": (cross if cross is not None else t[-1]) * 1e3,
        "run_ms": t[-1] * 1e3,
        "lifted": int(lifted),
    })

    # JUNCTIONS OF THE SECOND DOUBLER
    # over the whole run from rest, and over its last period
    waves = {"vout": vout, "vout2": vout2,
             **{name: b.session.vector(b.node(f"xstage2.{name}")) for name in ("fly2a", "fly2b")}}
    figures.update(junction_biases(waves))
    last = t >= t[-1] - 1 / clock.f_hz
    figures.update({f"{name}_settled": value
                    for name, value in junction_biases({name: wave[last] for name, wave in waves.items()}).items()})

    # MODEL
    late = t >= t[-1] - bench.DRIFT_S
    swing, plates = settled_plates(t[late], *(b.session.vector(b.node(path))[late] for path in b.plates()), vin / 2)
    swing2, plates2 = settled_plates(t[late], *(b.session.vector(b.node(path))[late] for path in b.plates(second=True)),
                                     vin / 2)
    measured = {"vin": vin, "f_clk": clock.f_hz, "swing": swing, "t_dead": plates.dead_mean_s,
                "swing2": swing2, "t_dead2": plates2.dead_mean_s}
    figures["overlap2_run_us"] = plates2.overlap_s * 1e6
    # a model with no output above VOUT prints no model figures, so the model row fails while the
    # transistors' figures stand
    try:
        p1, p2, model = chain(first, second, measured, load)
    except badstep.ModelError as error:
        print(f"vout2: model: {error}", file=sys.stderr)
        figures["model_solved"] = 0
    else:
        badstep.save(p1, context.folder / "model_parameters.json")
        badstep.save(p2, context.folder / "model_parameters_stage2.json")
        figures.update({
            "model_solved": 1,
            "vout_model": model.vout,
            "vout2_model": model.vout2_least,
            "i_in2_na": model.i_in2 * 1e9,
            "r_out_mohm": model.first.r_out / 1e6,
            "r_out2_mohm": model.second.r_out / 1e6,
            "error_mv": abs(model.vout2_least - settled.least) * 1e3,
        })
    if b.witness() != held:
        raise RuntimeError("mismatch draw changed between the search and the main run")
    figures["cpu_s"] = max(b.cpu)
    grid = np.linspace(0, t[-1], WAVE_POINTS)
    wave = np.column_stack([grid, np.interp(grid, t, vout), np.interp(grid, t, vout2)])
    return figures, wave


def parse_record(stem):
    """Corner, input and load of a record named like ss_0_0.30_10n."""
    try:
        corner, vdd, load = stem.rsplit("_", 2)
        scale = {"n": 1e-9, "u": 1e-6}.get(load[-1], 1.0)
        current = float(load[:-1] if scale != 1.0 else load) * scale
        return corner, float(vdd), current
    except ValueError:
        raise ValueError(f"record {stem!r} is not CORNER_VIN_LOAD, like ss_0_0.30_10n") from None


def write_record(folder, stem, corner, vdd, load, figures, wave, miss=""):
    """One row of figures, a miss with its reason kept as a row too, and the run's VOUT and VOUT2."""
    folder.mkdir(parents=True, exist_ok=True)
    row = {"corner": corner, "vin_v": vdd, "load_na": round(load * 1e9, 6), "status": miss or "ran", **figures}
    with open(folder / f"vout2_{stem}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(row))
        writer.writeheader()
        writer.writerow(row)
    if wave is not None:
        np.savetxt(folder / f"vout2_{stem}_wave.csv", wave, delimiter=",", header="time_s,vout_v,vout2_v",
                   comments="", fmt="%.6g")


def join(out, records):
    """One table of records whose columns differ, a miss having only its reason."""
    if not records:
        raise SystemExit("no records to join")
    rows = []
    for path in records:
        with open(path, newline="") as handle:
            rows += list(csv.DictReader(handle))
    names = list(dict.fromkeys(name for row in rows for name in row))
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--vdd", type=float, default=0.40)
    parser.add_argument("--load", type=float, default=bench.LOAD_A, help="A on VOUT2 (outside signoff)")
    parser.add_argument("--work", default="build/sim")
    parser.add_argument("--record", metavar="CORNER_VIN_LOAD", help="record for the datasheet, like ss_0_0.30_10n")
    parser.add_argument("--out", default="build/records", help="folder of the records")
    parser.add_argument("--join", nargs="+", metavar=("OUT", "RECORD"), help="join records into one table")
    args = parser.parse_args()
    if args.join:
        join(Path(args.join[0]), [Path(path) for path in args.join[1:]])
        return
    if args.record:
        corner, vdd, load = parse_record(args.record)
        context = bench.context_standalone(corner, vdd, Path(args.work) / f"vout2_{args.record}")
        try:
            figures, wave = run(context, load)
            write_record(Path(args.out), args.record, corner, vdd, load, figures, wave)
        except (ngspice.SimulationError, measure.MeasureError, badstep.ModelError, RuntimeError) as error:
            # a record keeps its misses
            write_record(Path(args.out), args.record, corner, vdd, load, {}, None, f"miss: {error}")
            print(f"vout2 {args.record}: {error}", file=sys.stderr)
        return
    if args.corner:
        context = bench.context_standalone(args.corner, args.vdd,
                                           Path(args.work) / f"vout2_{args.corner}_{args.vdd:.2f}_{args.load:g}")
    else:
        context = bench.context_from_signoff()
    try:
        figures, _ = run(context, args.load)
    except (ngspice.SimulationError, measure.MeasureError, badstep.ModelError, RuntimeError, ValueError) as error:
        print(f"vout2: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        bench.emit(name, value)


if __name__ == "__main__":
    main()
