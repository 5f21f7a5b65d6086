import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    return {fields[0]: fields for fields in (line.split() for line in lines) if fields and fields[0][0] == "X"}


def params(fields):
    return dict((key, float(value)) for key, _, value in (word.partition("=") for word in fields if "=" in word))


def test_fingers_merge_with_widths_and_junctions_added():
    merged = devices(fingers.merge(CASE.read_text().splitlines()))
    assert set(merged) == {"X0", "X3", "X4"}
    first = params(merged["X0"])
    assert first["w"] == pytest.approx(4.0)
    assert first["nf"] == 3
    # X0 has its drain on net S; X1 is turned round, so its source side adds to X0's drain side
    assert merged["X0"][1:5] == ["S", "G", "D", "B"]
    assert first["ad"] == pytest.approx(0.29 + 0.3 + 0.145)
    assert first["as"] == pytest.approx(0.145 + 0.145 + 0.29)
    assert first["pd"] == pytest.approx(2.58 + 2.0 + 1.29)
    assert first["ps"] == pytest.approx(1.29 + 1.29 + 2.58)


def test_other_gate_and_other_devices_stay_apart():
    lines = fingers.merge(CASE.read_text().splitlines())
    merged = devices(lines)
    assert params(merged["X3"])["w"] == pytest.approx(1.0)
    assert params(merged["X3"])["nf"] == 1
    assert merged["X4"][3] == "sky130_fd_pr__cap_mim_m3_1"
    assert "Cw0 D S 1e-15" in lines


def test_lengths_keep_fingers_apart():
    lines = ["X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5",
             "X1 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35"]
    assert len(devices(fingers.merge(lines))) == 2


def test_garbled_device_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(["X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=one l=0.5"])
    with pytest.raises(fingers.NetlistError):
        fingers.merge(["X0 D G S B sky130_fd_pr__nfet_01v8_lvt l=0.5"])
    with pytest.raises(fingers.NetlistError):
        fingers.merge(["X0 D G sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5"])


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
