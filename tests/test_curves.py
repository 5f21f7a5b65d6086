import numpy as np
import pytest

import curves


def write(path, header, rows):
    path.write_text(",".join(header) + "\n" + "".join(",".join(str(v) for v in row) + "\n" for row in rows))


def test_record_columns_are_read_as_numbers(tmp_path):
    path = tmp_path / "model_input_tt_27.csv"
    write(path, ("vin_v", "vout_v", "note"), [(0.30, 0.55, "a"), (0.40, 0.76, "b")])
    data = curves.read_record(path, ("vin_v", "vout_v"))
    assert data == {"vin_v": [0.30, 0.40], "vout_v": [0.55, 0.76]}


@pytest.mark.parametrize("text", [
    "vin_v,vout\n0.4,0.76\n",               # missing column
    "vin_v,vout_v\n0.4,high\n",             # not a number
    "vin_v,vout_v\n0.4,\n",                 # empty cell
    "vin_v,vout_v\n0.4,nan\n",              # not finite
    "vin_v,vout_v\n0.4\n",                  # short row
    "vin_v,vout_v\n",                       # no rows
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "model_input_tt_27.csv"
    path.write_text(text)
    with pytest.raises(curves.RecordError):
        curves.read_record(path, ("vin_v", "vout_v"))


def model_records(folder, corners):
    for shift, corner in enumerate(corners):
        iload = np.linspace(0, 50, 11)
        write(folder / f"model_load_{corner}.csv", ("iload_na", "vout_v", "ripple_mv"),
              [(i, 0.79 - 0.0045 * i - 0.002 * shift, 0.2 * i) for i in iload])
        vin = np.linspace(0.30, 0.60, 7)
        write(folder / f"model_input_{corner}.csv", ("vin_v", "vout_v"), [(v, 1.95 * v - 0.03) for v in vin])


def test_output_figure_skips_missing_corners(tmp_path, capsys):
    model_records(tmp_path, ("tt_27", "ff_70"))
    curves.plot_output(tmp_path, tmp_path)
    printed = capsys.readouterr().out
    assert "no model load record at ss_0" in printed and "no model input record at ss_0" in printed
    size = (tmp_path / "output.png").stat().st_size
    assert 0 < size < curves.MAX_BYTES


def test_garbled_record_stops_the_run(tmp_path, monkeypatch):
    model_records(tmp_path, ("tt_27",))
    (tmp_path / "model_load_ss_0.csv").write_text("iload_na,vout_v\n10,0.75\n")
    monkeypatch.setattr("sys.argv", ["curves.py", str(tmp_path), str(tmp_path / "out")])
    with pytest.raises(SystemExit) as stop:
        curves.main()
    assert stop.value.code != 0


TEMPERATURE_HEADER = ("temp_c", "code", "f_trim_khz", "f_khz", "vout_v", "ripple_mv", "drift_mv", "t_cross_ms",
                      "periods_run")
TEMPERATURE_CODES = {"ss_0": 11, "tt_27": 639, "ff_70": 2018}


def temperature_records(folder, corners=tuple(TEMPERATURE_CODES)):
    for corner in corners:
        for temp in (0, 27, 50, 70):
            f_khz = 5.0 * 3.7 ** ((temp - 27) / 27)
            write(folder / f"temperature_{corner}_{temp}.csv", TEMPERATURE_HEADER,
                  [(temp, TEMPERATURE_CODES[corner], 5.0, f_khz, 0.72 + 0.001 * temp, 0.4, 0.1, 12.0, 80)])


def test_temperature_records_are_read_per_corner(tmp_path):
    temperature_records(tmp_path)
    rows = curves.temperature_rows(tmp_path)
    assert set(rows) == set(TEMPERATURE_CODES)
    assert [row[0] for row in rows["ss_0"]] == [0, 27, 50, 70]
    assert {row[1] for row in rows["ff_70"]} == {2018}
    assert rows["tt_27"][1][2] == pytest.approx(5.0)
    assert rows["tt_27"][3][3] == pytest.approx(0.79)


def test_temperature_figure_skips_missing_corners(tmp_path, capsys):
    temperature_records(tmp_path, ("ss_0", "tt_27"))
    curves.plot_temperature(tmp_path, tmp_path)
    assert "no temperature record at ff_70" in capsys.readouterr().out
    size = (tmp_path / "temperature.png").stat().st_size
    assert 0 < size < curves.MAX_BYTES


@pytest.mark.parametrize("name, text", [
    ("temperature_tt_27_50.csv", "temp_c,code,f_khz,vout_v\n50,640,12.5,0.78\n"),    # second code at tt
    ("temperature_tt_27_50.csv", "temp_c,code,f_khz,vout_v\n70,639,12.5,0.78\n"),    # name and row disagree
    ("temperature_tt_27_50.csv", "temp_c,code,f_khz,vout_v\n50,639,fast,0.78\n"),    # not a number
    ("temperature_tt_27_50.csv", "temp_c,code,f_khz\n50,639,12.5\n"),                # missing column
    ("temperature_tt_27_hot.csv", "temp_c,code,f_khz,vout_v\n50,639,12.5,0.78\n"),   # no temperature in the name
])
def test_garbled_temperature_record_stops_the_run(tmp_path, monkeypatch, name, text):
    temperature_records(tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises(curves.RecordError):
        curves.temperature_rows(tmp_path)
    monkeypatch.setattr("sys.argv", ["curves.py", str(tmp_path), str(tmp_path / "out")])
    with pytest.raises(SystemExit) as stop:
        curves.main()
    assert stop.value.code != 0
