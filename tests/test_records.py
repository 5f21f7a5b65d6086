import importlib.util
from pathlib import Path

import numpy as np
import pytest

import measure

ROOT = Path(__file__).resolve().parents[1]

# model/records.py comes first on the test path, so this one is loaded from its file
SPEC = importlib.util.spec_from_file_location("bench_records", Path(__file__).resolve().parents[1] / "benches" / "records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)


def test_fields_read_pin_levels():
    assert records.field_values(0x01f) == [0, 31]
    assert records.field_values(0x7e0) == [63, 0]
    assert records.field_values(0x1bd) == [13, 29]
    for load, drive in ((0, 31), (63, 0), (13, 2), (1, 7)):
        assert records.field_values(records.code_from_pins(load, drive)) == [load, drive]


def test_sweep_holds_both_drive_ends_and_the_searched_load():
    codes = records.sweep_codes(0x1bd)
    assert len(codes) == len(set(codes))
    assert {0x01f, 0x000, 0x7ff, 0x7e0} <= set(codes)
    at_load = [code for code in codes if records.field_values(code)[0] == 13]
    assert sorted(records.field_values(code)[1] for code in at_load) == list(range(32))
    # the next slower code of load 12 at the slowest drive, and of load 13 at drive 0
    assert records.code_from_pins(12, 0) in codes and records.code_from_pins(14, 31) in codes


def test_downsample_keeps_a_ramp_and_both_ends():
    t = np.concatenate(([0.0], np.sort(np.random.default_rng(1).uniform(0, 80e-3, 5000)), [80e-3]))
    grid, (ramp,) = records.downsample(t, (0.4 * t / 80e-3,), points=401)
    assert grid.size == 401
    assert grid[0] == 0.0 and grid[-1] == pytest.approx(80e-3)
    assert ramp == pytest.approx(0.4 * grid / 80e-3, abs=1e-12)


def test_downsample_rejects_garbled_waveforms():
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(measure.MeasureError):
        records.downsample(t[::-1], (t,))
    with pytest.raises(measure.MeasureError):
        records.downsample(t, (t[:-1],))
    with pytest.raises(measure.MeasureError):
        records.downsample(t, (np.full_like(t, np.nan),))


def test_temperature_row_keeps_the_die_word_and_its_figures():
    figures = {"code": 11, "f_trim_khz": 5.04, "f_khz": 1.34612, "vout": 0.750512, "ripple_mv": 0.41, "drift_mv": -0.2,
               "t_cross_ms": 15.63, "periods_run": 80, "cpu_s": 40.0}
    row = records.temperature_row(0.0, figures)
    assert len(row) == len(records.TEMPERATURE_COLUMNS)
    assert row == ["0", 11, "5.04", "1.34612", "0.750512", "0.41", "-0.2", "15.63", 80]
    del figures["t_cross_ms"]
    with pytest.raises(KeyError):
        records.temperature_row(0.0, figures)


def test_decay_rows_start_at_the_fall_and_carry_the_reverse_current():
    fall, tau = 6e-3, 3e-3
    t = np.linspace(0, fall + records.DROPOUT_AFTER_S, 260001)
    vout = np.where(t < fall, 0.79, 0.79 * np.exp(-(t - fall) / tau))
    rows = records.decay_rows(t, vout, fall)
    t_ms = [float(row[0]) for row in rows]
    assert t_ms[0] == 0 and t_ms[-1] == pytest.approx(records.DROPOUT_AFTER_S * 1e3)
    assert np.all(np.diff(t_ms) > 0)
    by_time = {round(float(row[0]), 3): (float(row[1]), float(row[2])) for row in rows}
    for moment in (0.5, 5.0, 12.0):
        vout_v, current_na = by_time[moment]
        assert vout_v == pytest.approx(0.79 * np.exp(-moment / 3), rel=1e-4)
        assert current_na == pytest.approx(470e-12 * 0.79 / tau * np.exp(-moment / 3) * 1e9, rel=1e-2)


def test_dropout_deck_drops_the_teg_after_the_preset(tmp_path):
    context = records.bench.context_standalone("tt_27", 0.40, tmp_path, ring=ROOT / "circuits" / "ring.spice",
                                                core=ROOT / "circuits" / "core.spice")
    deck, _ = records.bench.write_deck(context, "dropout", records.bench.Stimulus(fall_s=8e-3))
    text = deck.read_text()
    assert "Vteg teg 0 pwl(0 0.4 0.008 0.4 0.00801 0)" in text
    assert ".ic v(vin)=0.4 v(vout)=0.7900" in text and "Iload" not in text
    deck, _ = records.bench.write_deck(context, "rise", records.bench.Stimulus(ramp_s=10e-6, fall_s=8e-3))
    assert "Vteg teg 0 pwl(0 0 1e-05 0.4 0.008 0.4 0.00801 0)" in deck.read_text()
    with pytest.raises(ValueError):
        records.bench.write_deck(context, "late", records.bench.Stimulus(ramp_s=10e-3, fall_s=8e-3))


# drive pin levels: TOP is the fastest setting, so TOP - 1 is the next slower code
TOP = (1 << len(records.bench.FIELDS[1].pins)) - 1


def test_largest_step_near_the_target_in_both_orders():
    rows = [(8, TOP, 6.0e3, 0), (8, TOP - 1, 5.0e3, 0), (8, TOP - 2, 4.5e3, 0), (8, TOP - 3, 3.0e3, 0)]
    ratio, faster, slower = records.largest_step(rows)
    assert ratio == pytest.approx(1.5)
    assert (faster, slower) == ((8, TOP - 2), (8, TOP - 3))
    rows = [(8, TOP, 7.5e3, 0), (8, TOP - 1, 5.0e3, 0), (8, TOP - 2, 4.5e3, 0), (8, TOP - 3, 4.2e3, 0)]
    ratio, faster, slower = records.largest_step(rows)
    assert ratio == pytest.approx(1.5)
    assert (faster, slower) == ((8, TOP), (8, TOP - 1))


def test_largest_step_wraps_into_the_next_load_and_skips_overlaps():
    rows = [(3, 0, 6.3e3, 0), (4, TOP, 4.0e3, 0), (4, TOP - 1, 40e3, 0), (4, TOP - 2, 20e3, 0)]
    ratio, faster, slower = records.largest_step(rows)
    # 4 to 40 kHz runs the wrong way inside the drive field and counts; 20 to 40 kHz lies above the limits
    assert ratio == pytest.approx(10.0)
    assert (faster, slower) == ((4, TOP), (4, TOP - 1))
    rows = [(3, 0, 6.3e3, 0), (4, TOP, 4.0e3, 0), (4, TOP - 1, 3.8e3, 0)]
    ratio, faster, slower = records.largest_step(rows)
    assert ratio == pytest.approx(6.3 / 4.0)
    assert (faster, slower) == ((3, 0), (4, TOP))
    # where the next load at full drive is faster than the slowest drive, the fields overlap
    assert records.largest_step([(3, 0, 1.2e3, 0), (4, TOP, 5.0e3, 0)]) is None
    assert records.largest_step([(8, TOP, 20e3, 0), (8, TOP - 1, 10e3, 0)]) is None
    assert records.largest_step([(8, TOP, 6e3, 0), (8, TOP - 1, 1e3, 1)]) is None


def test_largest_step_rejects_a_missing_frequency():
    with pytest.raises(ValueError):
        records.largest_step([(8, TOP, float("nan"), 0), (8, TOP - 1, 5e3, 0)])
    with pytest.raises(ValueError):
        records.largest_step([(8, TOP, 0.0, 0), (8, TOP - 1, 5e3, 0)])


def test_trim_record_is_read_back(tmp_path):
    good = tmp_path / "trim_tt_27.csv"
    records.write_csv(good, ["code", "load", "drive", "f_khz", "bounded", "periods", "searched"],
                      [[639, 19, 31, "5.006", 0, 6, 1], [638, 19, 30, "4.93", 0, 6, 0]])
    assert records.read_trim(good) == [(19, 31, 5006.0, 0), (19, 30, 4930.0, 0)]
    bad = tmp_path / "bad.csv"
    bad.write_text("code,load,drive,f_khz,bounded\n639,19,31,fast,0\n")
    with pytest.raises(ValueError):
        records.read_trim(bad)
    bad.write_text("code,load\n639,19\n")
    with pytest.raises(ValueError):
        records.read_trim(bad)
