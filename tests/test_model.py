import dataclasses
import json
import math

import pytest

import badstep
from badstep import Curve, ModelError, Parameters

VIN = 0.40
F_CLK = 5e3
C_FLY = 40e-12
I_LOAD = 10e-9


def ideal(**changes):
    """A doubler with no parasitic, no leakage, no dead time, switches that settle at once and a 1 F output."""
    values = dict(vin=VIN, swing=VIN, f_clk=F_CLK, c_fly=C_FLY, c_par=0.0, c_out=1.0, t_dead=0.0,
                  drop_charge=Curve((0.01,), (1.0,)), drop_deliver=Curve((0.01,), (1.0,)),
                  g_charge=Curve((0.4,), (math.inf,)), g_deliver=Curve((0.4,), (math.inf,)),
                  i_leak=Curve((0.4,), (0.0,)), i_dead=Curve((0.4,), (0.0,)))
    values.update(changes)
    return Parameters(**values)


def weak_inversion(v_thermal):
    """Drop law of a switch in weak inversion, relative to its 10 mV conductance."""
    drops = (0.005, 0.01, 0.02, 0.04, 0.08)
    law = [v_thermal * -math.expm1(-drop / v_thermal) / drop for drop in drops]
    return Curve(drops, tuple(value / law[1] for value in law))


def measured(**changes):
    """Parameters of the form that the model bench writes: three biases, losses e-fold every 38 mV,
    switches in weak inversion that settle to about 90% in a half period."""
    bias = (0.30, 0.35, 0.40)
    values = dict(vin=VIN, swing=0.399, f_clk=F_CLK, c_fly=C_FLY, c_par=1.5e-12, c_out=472e-12, t_dead=50e-9,
                  drop_charge=weak_inversion(0.0236), drop_deliver=weak_inversion(0.0236),
                  g_charge=Curve(bias, (5e-7, 2.3e-6, 1e-5)), g_deliver=Curve(bias, (3e-7, 1.2e-6, 4e-6)),
                  i_leak=Curve(bias, tuple(1e-9 * math.exp((b - 0.36) / 0.038) for b in bias)),
                  i_dead=Curve(bias, (0.2e-6, 0.5e-6, 1.2e-6)))
    values.update(changes)
    return Parameters(**values)


def scaled(curve, factor):
    return Curve(curve.bias, tuple(value * factor for value in curve.value))


def test_ideal_doubler_is_the_slow_switching_limit():
    p = ideal()
    result = badstep.solve(p, I_LOAD)
    assert result.vout_mean == pytest.approx(2 * VIN - I_LOAD / (2 * F_CLK * C_FLY), abs=1e-9)
    assert result.settling == 1.0


def test_doubling_load_current_and_flying_cap_in_the_ideal_doubler():
    base = badstep.solve(ideal(), I_LOAD).vout_mean
    drop = I_LOAD / (2 * F_CLK * C_FLY)
    assert badstep.solve(ideal(), 2 * I_LOAD).vout_mean - base == pytest.approx(-drop, abs=1e-9)
    wider = dataclasses.replace(ideal(), c_fly=2 * C_FLY)
    assert badstep.solve(wider, I_LOAD).vout_mean - base == pytest.approx(drop / 2, abs=1e-9)
    faster = dataclasses.replace(ideal(), f_clk=2 * F_CLK)
    assert badstep.solve(faster, I_LOAD).vout_mean - base == pytest.approx(drop / 2, abs=1e-9)


def test_a_constant_leakage_adds_to_the_load_exactly():
    leaky = dataclasses.replace(ideal(), i_leak=Curve((0.4,), (2e-9,)))
    twice = dataclasses.replace(leaky, i_leak=Curve((0.4,), (4e-9,)))
    r_out = 1 / (2 * F_CLK * C_FLY)
    one = badstep.solve(leaky, I_LOAD).vout_mean
    assert one == pytest.approx(2 * VIN - (I_LOAD + 2e-9) * r_out, abs=1e-9)
    assert badstep.solve(twice, I_LOAD).vout_mean - one == pytest.approx(-2e-9 * r_out, abs=1e-9)


def test_dead_time_loss_is_current_times_dead_share():
    dead = dataclasses.replace(ideal(), t_dead=100e-9, i_dead=Curve((0.4,), (1e-6,)))
    r_out = 1 / (2 * F_CLK * C_FLY)
    expected = 2 * VIN - (I_LOAD + 1e-6 * 100e-9 * F_CLK) * r_out
    assert badstep.solve(dead, I_LOAD).vout_mean == pytest.approx(expected, abs=1e-9)


def test_parasitic_cap_lowers_the_open_output():
    p = dataclasses.replace(ideal(), c_par=C_FLY / 4)
    assert badstep.solve(p, 0.0).vout_mean == pytest.approx(VIN * (1 + 0.8), abs=1e-9)


def closed_form_share(a, b):
    return (1 - math.exp(-a)) * (1 - math.exp(-b)) / (1 - math.exp(-(a + b)))


@pytest.mark.parametrize("charge, deliver", [(0.6e-6, 0.3e-6), (0.3e-6, 0.6e-6), (2e-6, 2e-6)])
def test_linear_switches_settle_as_two_exponentials(charge, deliver):
    # constant conductances and drop laws make both switches plain resistors
    p = ideal(g_charge=Curve((0.4,), (charge,)), g_deliver=Curve((0.4,), (deliver,)))
    half = 0.5 / F_CLK
    expected = closed_form_share(half * charge / C_FLY, half * deliver / C_FLY)
    result = badstep.solve(p, I_LOAD)
    assert result.settling == pytest.approx(expected, rel=1e-9)
    assert result.vout_mean == pytest.approx(2 * VIN - I_LOAD / (2 * F_CLK * C_FLY * expected), abs=1e-9)


def test_gate_drive_from_the_other_node_speeds_settling():
    # the drive at the start of a half period exceeds VOUT - VIN, so weak-inversion switches
    # settle better than their conductance at VOUT - VIN alone would allow
    p = measured()
    result = badstep.solve(p, I_LOAD)
    lead = result.vout_mean - VIN
    half = 0.5 / F_CLK
    c_node = p.c_fly + p.c_par
    fixed = closed_form_share(half * p.g_charge(lead) / c_node, half * p.g_deliver(lead) / c_node)
    assert fixed < result.settling < 1


@pytest.mark.parametrize("name, sign", [("i_leak", -1), ("i_dead", -1), ("g_deliver", +1)])
def test_doubling_a_measured_curve_moves_the_output_its_way(name, sign):
    p = measured()
    base = badstep.solve(p, I_LOAD)
    moved = badstep.solve(dataclasses.replace(p, **{name: scaled(getattr(p, name), 2)}), I_LOAD)
    assert sign * (moved.vout_mean - base.vout_mean) > 1e-6


def test_doubling_both_switches_raises_the_output():
    # the NMOS alone can go either way: recharging sooner also takes gate drive from the PMOS
    p = measured()
    base = badstep.solve(p, I_LOAD)
    both = dataclasses.replace(p, g_charge=scaled(p.g_charge, 2), g_deliver=scaled(p.g_deliver, 2))
    moved = badstep.solve(both, I_LOAD)
    assert moved.vout_mean > base.vout_mean and moved.settling > base.settling


def test_doubling_measured_leakage_costs_as_much_as_that_much_more_load():
    p = measured()
    base = badstep.solve(p, I_LOAD)
    moved = badstep.solve(dataclasses.replace(p, i_leak=scaled(p.i_leak, 2)), I_LOAD)
    loaded = badstep.solve(p, I_LOAD + base.i_leak)
    # the doubled leakage sits a little lower on its curve, so it costs a little less
    drop = base.vout_mean - moved.vout_mean
    assert 0.8 * (base.vout_mean - loaded.vout_mean) < drop < 1.0 * (base.vout_mean - loaded.vout_mean)


def test_doubling_measured_load_and_flying_cap():
    p = measured()
    base = badstep.solve(p, I_LOAD)
    heavier = badstep.solve(p, 2 * I_LOAD)
    # output resistance rises as the output falls, because the switches lose gate drive
    drop = base.vout_mean - heavier.vout_mean
    assert I_LOAD * base.r_out < drop < (2 * heavier.r_out - base.r_out) * I_LOAD * 1.05
    assert heavier.r_out > base.r_out
    wider = badstep.solve(dataclasses.replace(p, c_fly=2 * C_FLY), I_LOAD)
    assert wider.vout_mean > base.vout_mean


def test_ripple_of_instant_switches_is_the_load_over_half_a_period():
    p = ideal(c_out=470e-12)
    result = badstep.solve(p, I_LOAD)
    assert result.ripple == pytest.approx(I_LOAD / (2 * F_CLK * 470e-12), rel=1e-9)
    assert result.vout_mean - result.vout_least == pytest.approx(result.ripple / 2)
    assert badstep.solve(p, 2 * I_LOAD).ripple == pytest.approx(2 * result.ripple, rel=1e-9)


def test_slow_delivery_spreads_the_ripple():
    p = measured()
    result = badstep.solve(p, I_LOAD)
    impulse = (I_LOAD + result.i_leak) / (2 * F_CLK * p.c_out)
    assert 0.3 * impulse < result.ripple < impulse
    slower = badstep.solve(dataclasses.replace(p, g_deliver=scaled(p.g_deliver, 0.5)), I_LOAD)
    assert slower.ripple < result.ripple


def test_curve_interpolates_in_log_and_extrapolates_its_end_slopes():
    curve = Curve((0.30, 0.35, 0.40), (1e-9, 4e-9, 8e-9))
    assert curve(0.35) == pytest.approx(4e-9)
    assert curve(0.325) == pytest.approx(2e-9)
    assert curve(0.25) == pytest.approx(0.25e-9)
    assert curve(0.45) == pytest.approx(16e-9)


def test_a_collapsed_output_fails():
    with pytest.raises(ModelError):
        badstep.solve(ideal(), 1e-6)


@pytest.mark.parametrize("change", [
    {"c_fly": 0.0}, {"f_clk": -5e3}, {"vin": float("nan")}, {"swing": "0.4"}, {"c_par": -1e-12},
    {"t_dead": True}, {"drop_charge": 1.0},
])
def test_garbled_scalars_fail(change):
    with pytest.raises(ModelError):
        ideal(**change)


@pytest.mark.parametrize("bias, value", [
    ((0.3, 0.35), (1e-9,)), ((), ()), ((0.35, 0.30), (1e-9, 2e-9)), ((0.3, 0.35), (1e-9, 0.0)),
    ((0.3, 0.35), (1e-9, math.inf)), ((0.3,), (-1e-9,)), ((0.3, 0.35), ("1e-9", 2e-9)),
])
def test_garbled_curves_fail(bias, value):
    with pytest.raises(ModelError):
        Curve(bias, value)


def test_parameter_file_round_trip(tmp_path):
    p = measured()
    path = tmp_path / "parameters.json"
    badstep.save(p, path)
    assert badstep.load(path) == p


@pytest.mark.parametrize("edit", [
    lambda data: data.pop("c_fly"),
    lambda data: data.pop("i_leak"),
    lambda data: data.update(extra=1.0),
    lambda data: data.update(f_clk="5 kHz"),
    lambda data: data.update(i_dead={"bias": [0.3], "value": [1e-9], "unit": "A"}),
    lambda data: data.update(g_charge={"bias": 0.3, "value": 1e-6}),
])
def test_missing_or_garbled_parameter_file_fails(tmp_path, edit):
    data = badstep.to_dict(measured())
    edit(data)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        badstep.load(path)


def test_truncated_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(badstep.to_dict(measured()))[:-20])
    with pytest.raises(ModelError):
        badstep.load(path)
    with pytest.raises(FileNotFoundError):
        badstep.load(tmp_path / "absent.json")


def test_largest_load_of_the_ideal_doubler():
    import sweeps
    # 0.80 V open, falls to 0.66 V at 0.14 V x 2 f Cf = 56 nA
    assert sweeps.largest_load(ideal()) * 1e9 == pytest.approx(56.0, abs=0.01)
    assert sweeps.largest_load(ideal(c_fly=2 * C_FLY)) * 1e9 == pytest.approx(112.0, abs=0.01)
    assert sweeps.largest_load(ideal(), floor=0.9) == 0.0


def test_records_refuse_a_missing_or_misnamed_parameter_file(tmp_path):
    import sweeps
    with pytest.raises(ModelError):
        sweeps.parameter_files(tmp_path)
    badstep.save(measured(), tmp_path / "model_params_tt_27.json")
    with pytest.raises(ModelError):
        sweeps.parameter_files(tmp_path)


def test_switch_current_follows_the_drop_law_and_holds_past_it():
    law = weak_inversion(0.0236)
    gate = Curve((0.36,), (1e-6,))
    current = [badstep.switch_conductance(gate, law, 0.36, drop) * drop for drop in (0.01, 0.02, 0.08, 0.16, 0.32)]
    assert current[0] == pytest.approx(1e-6 * 0.01)
    assert current[0] < current[1] < current[2]
    assert current[2] == pytest.approx(current[3]) == pytest.approx(current[4])
    # a constant law is a plain resistor at every drop
    assert badstep.switch_conductance(gate, Curve((0.01,), (1.0,)), 0.36, 0.32) == pytest.approx(1e-6)


# SECOND STAGE

C_FLY2 = 25e-12


def test_ideal_chain_adds_both_slow_switching_drops():
    first, second = ideal(), ideal(c_fly=C_FLY2)
    drop1 = I_LOAD / (2 * F_CLK * C_FLY)
    drop2 = I_LOAD / (2 * F_CLK * C_FLY2)
    chain = badstep.solve_chain(first, second, I_LOAD)
    assert chain.vout == pytest.approx(2 * VIN - drop1, abs=1e-9)
    assert chain.vout2_mean == pytest.approx(3 * VIN - drop1 - drop2, abs=1e-9)
    assert chain.first.vout_mean == chain.vout and chain.i_in2 == I_LOAD

    heavier = badstep.solve_chain(first, second, 2 * I_LOAD)
    assert 2 * VIN - heavier.vout == pytest.approx(2 * drop1, abs=1e-9)
    assert VIN - (heavier.vout2_mean - heavier.vout) == pytest.approx(2 * drop2, abs=1e-9)


def test_second_stage_leakage_and_input_current_load_the_first_stage():
    first, second = ideal(), ideal(c_fly=C_FLY2)
    leak = 2e-9
    r_first = 1 / (2 * F_CLK * C_FLY)
    r_second = 1 / (2 * F_CLK * C_FLY2)
    base = badstep.solve_chain(first, second, I_LOAD)

    leaky = badstep.solve_chain(first, dataclasses.replace(second, i_leak=Curve((0.4,), (leak,))), I_LOAD)
    assert leaky.i_in2 == pytest.approx(I_LOAD + leak, rel=1e-12)
    assert leaky.vout - base.vout == pytest.approx(-leak * r_first, abs=1e-9)
    assert leaky.vout2_mean - base.vout2_mean == pytest.approx(-leak * (r_first + r_second), abs=1e-9)

    drawn = badstep.solve_chain(first, second, I_LOAD, i_input=leak)
    assert drawn.i_in2 == pytest.approx(I_LOAD + leak, rel=1e-12)
    assert drawn.vout - base.vout == pytest.approx(-leak * r_first, abs=1e-9)
    assert drawn.vout2_mean - base.vout2_mean == pytest.approx(-leak * r_first, abs=1e-9)


@pytest.mark.parametrize("change", [{"swing": 0.35}, {"c_fly": C_FLY / 2}, {"i_leak": Curve((0.4,), (3e-9,))}])
def test_second_stage_rides_on_the_first(change):
    second = ideal(c_fly=C_FLY2)
    base = badstep.solve_chain(ideal(), second, I_LOAD)
    lower = badstep.solve_chain(ideal(**change), second, I_LOAD)
    assert lower.vout < base.vout - 1e-3
    assert lower.vout2_mean - base.vout2_mean == pytest.approx(lower.vout - base.vout, abs=1e-9)


def test_chain_accepts_an_input_current_that_the_leakage_outweighs():
    second = ideal(c_fly=C_FLY2, i_leak=Curve((0.4,), (2e-9,)))
    chain = badstep.solve_chain(ideal(), second, 0.0, i_input=-1e-9)
    assert chain.i_in2 == pytest.approx(1e-9, rel=1e-9)
    assert chain.vout == pytest.approx(2 * VIN - 1e-9 / (2 * F_CLK * C_FLY), abs=1e-9)


@pytest.mark.parametrize("arguments", [
    dict(i_load=-1e-9), dict(i_load=math.nan), dict(i_load=math.inf),
    dict(i_input=-2 * I_LOAD), dict(i_input=math.nan), dict(i_input=math.inf), dict(i_input="1e-9"),
    dict(first=None), dict(second=badstep.to_dict(ideal())),
])
def test_chain_refuses_garbled_arguments(arguments):
    values = dict(first=ideal(), second=ideal(c_fly=C_FLY2), i_load=I_LOAD, i_input=0.0)
    values.update(arguments)
    with pytest.raises(ModelError):
        badstep.solve_chain(**values)


def test_measured_chain_settles_between_vout_and_one_swing_above():
    second = measured()
    chain = badstep.solve_chain(measured(), second, I_LOAD, i_input=0.5e-9)
    assert chain.vout < chain.vout2_least < chain.vout2_mean < chain.vout + second.swing
    assert chain.vout == chain.first.vout_mean
    assert chain.second == badstep.solve(dataclasses.replace(second, vin=chain.vout), I_LOAD)
    # dead-time charge of the second stage returns to VOUT2, so only its leakage loads VOUT
    assert chain.i_in2 == pytest.approx(I_LOAD + chain.second.i_leak + 0.5e-9, rel=1e-9)
    assert chain.first == badstep.solve(measured(), chain.i_in2)
