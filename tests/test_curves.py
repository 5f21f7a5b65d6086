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
