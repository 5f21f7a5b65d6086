#!/usr/bin/env python3
"""Model bench: the model's parameters from block runs at one corner, the model solved, and the loaded transient."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import badstep  # noqa: E402
import bench  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import trim  # noqa: E402

HOLD_DROP = 0.04              # V under 2 VIN where the clock block run holds the output
# the ring runs near 1 kHz at ss_0 and 0.30 V, an input of the model records, so a last window is longer
CLOCK_WINDOWS_S = (*bench.MAIN_WINDOWS_S, 16e-3)
LEADS = (0.75, 0.875, 1.0)    # output lead over VIN at which the core is frozen, as shares of VIN
STEP = 0.01                   # V, reference drop across a switch for its conductance
DROPS = (0.005, 0.01, 0.02, 0.04, 0.08)
# the capacitances are read where the plate drivers' on-resistance is negligible: at 10 kHz it took
# 14% off the flying capacitance at ss_0
NODE_HZ = 100
# the plate-to-node gain is read where the switches' conductance is negligible against the node's
# capacitance; at 0.60 V and 1 MHz it still took a fifth off the gain
GAIN_HZ = 1e8


def block_deck(context, vin, name, title, body):
    """A deck of one block with the netlist that is simulated and the given sources and instance."""
    lines = [
        f"* Badstep model bench: {title}, {context.corner}, VIN {vin} V",
        f".include {context.header}",
        *(f".include {path}" for path in context.netlist),
        "",
        *body,
        ".end",
    ]
    deck = context.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def core_deck(context, vin, name, title, sources):
    """The core alone with a static clock high and the given sources on its pins and inner nets."""
    return block_deck(context, vin, name, title, [
        f"Vin vin 0 {vin}",
        f"Vclk clk 0 {vin}",
        *sources,
        "Xcore vin vout 0 clk ph1 ph2 badstep_core",
    ])


def frozen_deck(context, vin):
    return core_deck(context, vin, "model_core", "core frozen with forced flying nodes", [
        f"Vout vout 0 {2 * vin:.4f}",
        f"Vfa xcore.flya 0 dc {2 * vin:.4f} ac 0",
        f"Vfb xcore.flyb 0 dc {vin} ac 0",
    ])


def plate_deck(context, vin):
    return core_deck(context, vin, "model_plates", "plates driven in antiphase, flying nodes free", [
        f"Vout vout 0 {2 * vin - HOLD_DROP:.4f}",
        f"Vph1 ph1 0 dc {vin} ac 1",
        "Vph2 ph2 0 dc 0 ac 1 180",
    ])


def operating_point(session, levels):
    for name, value in levels.items():
        session.command(f"alter {name} dc={value:.6g}")
    session.command("op")
    return {name: float(session.vector(f"{name}#branch")[0]) for name in ("vin", "vout", "vfa", "vfb")}


def admittance(session, source, hertz, part):
    session.command(f"alter {source} acmag=1")
    session.command(f"ac lin 1 {hertz:g} {hertz:g}")
    session.command(f"let reading = {part}")
    session.command(f"alter {source} acmag=0")
    return float(session.vector("reading")[0])


def stage2_deck(context, vin, level, name, title, sources):
    """The second stage alone, enabled, with PH1 high and PH2 low, its input held at level."""
    return block_deck(context, vin, name, title, [
        f"Vsupply supply 0 {vin}",
        f"Ven2 en2 0 {vin}",
        f"Vph1 ph1 0 {vin}",
        "Vph2 ph2 0 0",
        f"Vin input 0 {level:.4f}",
        *sources,
        "Xstage2 supply input output 0 ph1 ph2 en2 badstep_stage2",
    ])


def core_parameters(session, context, vin):
    """Switch conductances, losses and capacitances of the core, frozen at each output lead."""
    return doubler_parameters(session, frozen_deck(context, vin), plate_deck(context, vin), vin, vin,
                              ("ph1", "ph2"), ("xcore.flya", "xcore.flyb"))


def stage2_parameters(session, context, vin, level):
    """The same of the second stage, its doubler's input held at level (an estimate of VOUT) and its
    plates driven from VIN."""
    # the plates are held by sources too: through the header and the final PMOS, the high plate is
    # not an AC ground at ss_0, and the flying node's capacitance read 15% low
    frozen = stage2_deck(context, vin, level, "model_stage2", "second stage frozen with forced flying nodes", [
        f"Vpa xstage2.p2a 0 {vin}",
        "Vpb xstage2.p2b 0 0",
        f"Vout output 0 {level + vin:.4f}",
        f"Vfa xstage2.fly2a 0 dc {level + vin:.4f} ac 0",
        f"Vfb xstage2.fly2b 0 dc {level:.4f} ac 0",
    ])
    plates = stage2_deck(context, vin, level, "model_stage2_plates", "second plates driven in antiphase", [
        f"Vout output 0 {level + vin - HOLD_DROP:.4f}",
        f"Vpa xstage2.p2a 0 dc {vin} ac 1",
        "Vpb xstage2.p2b 0 dc 0 ac 1 180",
    ])
    return doubler_parameters(session, frozen, plates, level, vin, ("xstage2.p2a", "xstage2.p2b"),
                              ("xstage2.fly2a", "xstage2.fly2b"))


def doubler_parameters(session, frozen, plates, level, vin, plate_nodes, flying_nodes):
    """Switch conductances, losses and capacitances of a doubler frozen at each output lead.

    The frozen deck holds the doubler's input (source vin) at level, its output (vout) and its
    flying nodes (vfa, vfb) by sources, with its plates static; the plate deck drives the plates in
    antiphase. Leads and drops scale with the plate swing, VIN. Beside the model's parameters it
    returns c_core_out and c_input, the block's own capacitance on its output and its input, and
    i_input, the current its input gives away at the middle lead.
    """
    session.load(frozen)

    # one plate is high; its flying node is the one delivering to the output
    session.command(f"alter vfa dc={level}")
    session.command("op")
    high_plate = float(session.vector(plate_nodes[0])[0])
    low_plate = float(session.vector(plate_nodes[1])[0])
    if abs(high_plate - low_plate) < 0.9 * vin:
        raise RuntimeError(f"plates not at opposite rails with a static clock ({high_plate:.3f} V, {low_plate:.3f} V)")
    high, low = ("vfa", "vfb") if high_plate > low_plate else ("vfb", "vfa")

    leads = tuple(round(share * vin, 6) for share in LEADS)
    curves = {"g_charge": [], "g_deliver": [], "i_leak": [], "i_dead": []}
    for lead in leads:
        vout = level + lead
        base = operating_point(session, {"vout": vout, high: vout, low: level})
        # loss: everything the output and the delivering node give away
        curves["i_leak"].append(-(base["vout"] + base[high]))
        # a switch stepped by STEP has its gate drive raised by STEP too
        raised = operating_point(session, {high: vout + STEP})
        curves["g_deliver"].append((raised["vout"] - base["vout"]) / STEP)
        lowered = operating_point(session, {high: vout, low: level - STEP})
        curves["g_charge"].append((base["vin"] - lowered["vin"]) / STEP)
        # both plates low: both flying nodes near the input and both PMOS devices on
        dead = operating_point(session, {low: level, high: level})
        curves["i_dead"].append(-dead["vout"])

    # drop laws at the middle lead: gate drive held at lead + STEP while the drop moves
    drive = leads[1] + STEP
    vout = level + leads[1]
    charge, deliver = [], []
    for drop in DROPS:
        gate = level - drop + drive
        before = operating_point(session, {"vout": vout, high: gate, low: level})
        after = operating_point(session, {low: level - drop})
        charge.append((before["vin"] - after["vin"]) / drop)
        gate = vout + drop - drive
        before = operating_point(session, {high: vout, low: gate})
        after = operating_point(session, {high: vout + drop})
        deliver.append((after["vout"] - before["vout"]) / drop)
    reference = DROPS.index(STEP)
    drops = {"drop_charge": [value / charge[reference] for value in charge],
             "drop_deliver": [value / deliver[reference] for value in deliver]}

    middle = level + leads[1]
    held = operating_point(session, {"vout": middle, high: middle, low: level})
    c_node = admittance(session, high, NODE_HZ, f"-imag({high}#branch)/(2*pi*{NODE_HZ:g})")
    c_core_out = admittance(session, "vout", NODE_HZ, f"-imag(vout#branch)/(2*pi*{NODE_HZ:g})")
    c_input = admittance(session, "vin", NODE_HZ, f"-imag(vin#branch)/(2*pi*{NODE_HZ:g})")

    session.load(plates)
    session.command(f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}")
    # 1/v is Ctotal/Cfly less j G/(w Cfly), so its real part drops what conductance remains
    first, second = flying_nodes
    session.command(f"let reading = (real(1 / v({first})) - real(1 / v({second}))) / 2")
    gain = 1 / float(session.vector("reading")[0])
    if not 0 < gain < 1:
        raise RuntimeError(f"plate-to-node gain {gain:.4f} is not a capacitive divider")

    for name, values in curves.items():
        if not all(value > 0 for value in values):
            raise RuntimeError(f"{name} is not positive at every lead: {values}")
    for name, values in drops.items():
        if not all(value > 0 for value in values):
            raise RuntimeError(f"{name} is not positive at every drop: {values}")
    drives = tuple(round(lead + STEP, 6) for lead in leads)
    return dict(c_fly=gain * c_node, c_par=(1 - gain) * c_node, c_out=bench.LOAD_F + c_core_out,
                c_core_out=c_core_out, c_input=c_input, i_input=-held["vin"],
                **{name: badstep.Curve(drives if name.startswith("g_") else leads, tuple(values))
                   for name, values in curves.items()},
                **{name: badstep.Curve(DROPS, tuple(values)) for name, values in drops.items()})


def clock_parameters(b, vin, code):
    """Trimmed clock, plate swing and mean dead time of the ring and clock generator, output held."""
    b.set_code(code)
    clock = b.settled_run(CLOCK_WINDOWS_S, step=1e-6)
    if clock.bounded:
        raise RuntimeError(f"fewer than {measure.SETTLE_PERIODS} settled clock periods at code {code}")
    t, _, ph1, ph2, settled = b.plate_run(clock, b.plate_step(clock))
    plates = measure.phases(t[settled], ph1[settled], ph2[settled], vin / 2)
    return dict(f_clk=clock.f_hz, t_dead=plates.dead_mean_s, swing=plateau_swing(ph1[settled]))


def plateau_swing(wave):
    """Swing between a plate's plateau levels, not its edges' overshoot: the median above mid-swing
    less the median below it, since the plate's duty reaches 0.67 at ff_70 and 0.60 V."""
    middle = (wave.max() + wave.min()) / 2
    return float(np.median(wave[wave > middle]) - np.median(wave[wave < middle]))


def model_fields(measured):
    """The model's own parameters among those a block run returns."""
    return {name: value for name, value in measured.items() if name in badstep.SCALARS + badstep.CURVES}


def hold(b, vin):
    """Move the clock block run to another input, output still held under 2 VIN."""
    b.session.command(f"alter vteg dc={vin}")
    b.session.command(f"alter vhold dc={2 * vin - HOLD_DROP:.4f}")
    b.context = dataclasses.replace(b.context, vdd=vin)
    b.probed.clear()


def emit(name, value):
    print(f"{name} = {value:.6g}")


def run(context, sweep=(), records=None, transient=True):
    vin = context.vdd
    block = bench.Bench(context, "model_clock", bench.Stimulus(hold_vout=2 * vin - HOLD_DROP))
    # a target out of range leaves the end code, as on a die; the clock rows judge that
    result = trim.search(bench.FIELDS, block.probe, bench.TARGET_HZ)

    parameters = {}
    for level in sorted({vin, *sweep}, key=lambda value: (value != vin, value)):
        if parameters:
            # the core runs left other circuits current
            block.session.load(block.deck)
        hold(block, level)
        clock = clock_parameters(block, level, result.code)
        core = core_parameters(block.session, context, level)
        parameters[level] = badstep.Parameters(vin=level, **clock, **model_fields(core))
    if records:
        records.mkdir(parents=True, exist_ok=True)
        for level, p in parameters.items():
            badstep.save(p, records / f"model_params_{context.corner}_{level:.2f}.json")

    p = parameters[vin]
    badstep.save(p, context.folder / "model_parameters.json")
    model = badstep.solve(p, bench.LOAD_A)
    emit("code", result.code)
    emit("trim_above_range", int(result.flag == "above_range"))
    emit("trim_below_range", int(result.flag == "below_range"))
    emit("f_khz", p.f_clk / 1e3)
    emit("dead_ns", p.t_dead * 1e9)
    emit("swing_v", p.swing)
    emit("c_fly_pf", p.c_fly * 1e12)
    emit("c_par_pf", p.c_par * 1e12)
    emit("r_out_mohm", model.r_out / 1e6)
    emit("settling", model.settling)
    emit("i_leak_na", model.i_leak * 1e9)
    emit("i_dead_na", model.i_dead * 1e9)
    emit("vout_model", model.vout_least)
    emit("ripple_model_mv", model.ripple * 1e3)
    if not transient:
        return

    # loaded transient of the whole circuit at the same code
    loaded = bench.Bench(context, "model_loaded", bench.STIMULI["loaded"], session=block.session)
    loaded.set_code(result.code)
    loaded.tran(bench.STEADY_S, 2e-6, limit=bench.period_limit(1 / p.f_clk))
    _, settled = loaded.settled()
    emit("vout_transistors", settled.least)
    emit("ripple_transistors_mv", settled.ripple * 1e3)
    emit("error_mv", abs(model.vout_least - settled.least) * 1e3)
    emit("cpu_s", max(block.cpu + loaded.cpu))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--vdd", type=float, default=0.40)
    parser.add_argument("--work", default="build/sim")
    parser.add_argument("--core", help="netlist of badstep_core (default: the extracted core)")
    parser.add_argument("--sweep", default="", help="more inputs for model records, comma-separated (outside signoff)")
    parser.add_argument("--records", help="folder for the parameter files of every input")
    parser.add_argument("--no-transient", action="store_true", help="parameters and model only")
    args = parser.parse_args()
    if args.corner:
        context = bench.context_standalone(args.corner, args.vdd, Path(args.work) / f"model_{args.corner}",
                                           core=args.core)
    else:
        context = bench.context_from_signoff()
    sweep = tuple(float(value) for value in args.sweep.split(",") if value.strip())
    try:
        run(context, sweep, Path(args.records) if args.records else None, not args.no_transient)
    except (ngspice.SimulationError, measure.MeasureError, badstep.ModelError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
