import math

import numpy as np
import pytest

import badstep
import measure
import vout2


def closed_form(r_first, r_second, c_middle, c_load):
    """Slow rate of the two-node ladder from the trace and determinant of its 2 x 2 matrix."""
    g1, g2 = 1 / r_first, 1 / r_second
    trace = (g1 + g2) / c_middle + g2 / c_load
    determinant = g1 * g2 / (c_middle * c_load)
    return 1 / (trace / 2 - math.sqrt(trace ** 2 / 4 - determinant))


def test_equal_sections_are_the_golden_ratio_ladder():
    tau = vout2.slow_time_constant(1e6, 1e6, 1e-9, 1e-9)
    assert tau == pytest.approx(2 / (3 - math.sqrt(5)) * 1e-3, rel=1e-9)


def test_a_small_middle_node_leaves_the_series_resistance():
    assert vout2.slow_time_constant(2e6, 3e6, 1e-15, 470e-12) == pytest.approx(5e6 * 470e-12, rel=1e-3)


@pytest.mark.parametrize("r_first, r_second", [(1e6, 4e6), (4e6, 1e6)])
def test_unequal_sections_in_both_orders(r_first, r_second):
    tau = vout2.slow_time_constant(r_first, r_second, 20e-12, 470e-12)
    assert tau == pytest.approx(closed_form(r_first, r_second, 20e-12, 470e-12), rel=1e-9)


def test_the_order_of_the_sections_matters():
    assert vout2.slow_time_constant(1e6, 4e6, 200e-12, 470e-12) != pytest.approx(
        vout2.slow_time_constant(4e6, 1e6, 200e-12, 470e-12), rel=1e-3)


@pytest.mark.parametrize("values", [(-1e6, 1e6, 1e-9, 1e-9), (1e6, 0.0, 1e-9, 1e-9), (1e6, 1e6, math.nan, 1e-9),
                                    (1e6, 1e6, 1e-9, "470p")])
def test_a_garbled_ladder_fails(values):
    with pytest.raises(measure.MeasureError):
        vout2.slow_time_constant(*values)


def plates(dead, period=200e-6, swing=0.4, points=20001):
    """Two antiphase plates, each high for half a period less the dead time, with 100 ns edges."""
    t = np.linspace(0, 4 * period, points)
    phase = np.mod(t, period)
    high = period / 2 - dead
    first = np.clip(np.minimum(phase, high - phase) / 100e-9, 0, 1) * swing
    second = np.clip(np.minimum(phase - period / 2, period - dead - phase) / 100e-9, 0, 1) * swing
    return t, first, second


def test_settled_plates_read_swing_and_dead_time():
    t, first, second = plates(dead=3e-6)
    swing, phases = vout2.settled_plates(t, first, second, 0.2)
    assert swing == pytest.approx(0.4, rel=1e-3)
    assert phases.dead_mean_s == pytest.approx(3e-6, rel=0.05)
    assert phases.overlap_s == 0


def test_plates_with_no_both_low_time_fail():
    t = np.linspace(0, 1e-3, 10001)
    high = np.full_like(t, 0.4)
    with pytest.raises(measure.MeasureError):
        vout2.settled_plates(t, high, high, 0.2)


@pytest.mark.parametrize("stem, expected", [("ss_0_0.30_10n", ("ss_0", 0.30, 10e-9)),
                                             ("tt_27_0.40_0", ("tt_27", 0.40, 0.0)),
                                             ("ff_70_0.40_40n", ("ff_70", 0.40, 40e-9))])
def test_record_names(stem, expected):
    corner, vdd, load = vout2.parse_record(stem)
    assert (corner, vdd) == expected[:2]
    assert load == pytest.approx(expected[2], rel=1e-12)


@pytest.mark.parametrize("stem", ["ss_0", "ss_0_0.30_tenn", "0.30_10n", ""])
def test_garbled_record_names_fail(stem):
    with pytest.raises(ValueError):
        vout2.parse_record(stem)


def nodes(**changes):
    """Settled second stage at 0.40 V: VOUT 0.78, VOUT2 1.16, flying nodes swapping between the two."""
    values = dict(vout=[0.78, 0.78], vout2=[1.16, 1.16], fly2a=[0.77, 1.17], fly2b=[1.17, 0.77])
    values.update(changes)
    return values


def test_junction_biases_of_a_settled_stage():
    biases = vout2.junction_biases(nodes())
    assert biases["pwell_forward_mv"] == pytest.approx(10)
    # the on PMOS's well sits on the low node, under VOUT2 by 0.39 V
    assert biases["nwell_forward_mv"] == pytest.approx(400)
    assert biases["substrate_forward_mv"] == pytest.approx(-770)
    assert biases["device_v"] == pytest.approx(0.40)
    assert biases["vout2_peak"] == pytest.approx(1.16)


@pytest.mark.parametrize("low, high", [("fly2a", "fly2b"), ("fly2b", "fly2a")])
def test_a_flying_node_under_the_substrate_is_seen_on_either_side(low, high):
    biases = vout2.junction_biases(nodes(**{low: [-0.05, 0.3], high: [0.3, -0.02]}))
    assert biases["substrate_forward_mv"] == pytest.approx(50)
    assert biases["pwell_forward_mv"] == pytest.approx(830)


def test_junction_biases_refuse_a_missing_node():
    values = nodes()
    del values["fly2b"]
    with pytest.raises(KeyError):
        vout2.junction_biases(values)


def ideal_stage(c_fly):
    flat = badstep.Curve((0.01,), (1.0,))
    return badstep.Parameters(vin=0.40, swing=0.40, f_clk=5e3, c_fly=c_fly, c_par=0.0, c_out=1.0, t_dead=0.0,
                              drop_charge=flat, drop_deliver=flat, g_charge=badstep.Curve((0.4,), (math.inf,)),
                              g_deliver=badstep.Curve((0.4,), (math.inf,)), i_leak=badstep.Curve((0.4,), (0.0,)),
                              i_dead=badstep.Curve((0.4,), (0.0,)))


@pytest.mark.parametrize("c_fly", [40e-12, 80e-12])
def test_incremental_resistance_of_an_ideal_stage_is_the_slow_switching_limit(c_fly):
    for current in (0.0, 10e-9):
        assert vout2.incremental_resistance(ideal_stage(c_fly), current) == pytest.approx(1 / (2 * 5e3 * c_fly),
                                                                                           rel=1e-6)


def test_records_join_with_a_miss_keeping_its_reason(tmp_path):
    ran, miss = tmp_path / "vout2_tt_27_0.40_10n.csv", tmp_path / "vout2_ss_0_0.30_10n.csv"
    vout2.write_record(tmp_path, "tt_27_0.40_10n", "tt_27", 0.40, 10e-9, {"vout2": 1.157}, None)
    vout2.write_record(tmp_path, "ss_0_0.30_10n", "ss_0", 0.30, 10e-9, {}, None, "miss: no clock")
    out = tmp_path / "vout2.csv"
    vout2.join(out, [miss, ran])
    rows = out.read_text().splitlines()
    assert rows[0] == "corner,vin_v,load_na,status,vout2"
    assert rows[1].startswith("ss_0,0.3,10.0,miss: no clock,") and rows[2] == "tt_27,0.4,10.0,ran,1.157"


def test_joining_no_records_fails(tmp_path):
    with pytest.raises(SystemExit):
        vout2.join(tmp_path / "vout2.csv", [])
