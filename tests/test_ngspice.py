import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# ngspice keeps global state, so each case gets a process of its own
SCRIPT = """
import sys
sys.path.insert(0, {benches!r})
import ngspice
session = ngspice.Session()
try:
    {body}
except ngspice.SimulationError as error:
    print("SimulationError:", error)
    sys.exit(3)
"""


def run(body):
    code = SCRIPT.format(benches=str(ROOT / "benches"), body=body)
    return subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=120, cwd=CASES)


def test_divider_has_its_known_answer():
    done = run("session.load('divider.sp'); session.tran(1e-8, 5e-6); print('mid', session.vector('mid')[-1])")
    assert done.returncode == 0, done.stdout + done.stderr
    value = float(done.stdout.split("mid")[-1])
    assert value == pytest.approx(0.3, rel=1e-3)


def test_altered_source_changes_the_answer():
    done = run("session.load('divider.sp'); session.command('alter v1 pwl=[ 0 0 1u 0.8 ]'); "
               "session.tran(1e-8, 5e-6); print('mid', session.vector('mid')[-1])")
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(done.stdout.split("mid")[-1]) == pytest.approx(0.6, rel=1e-3)


def test_broken_deck_fails():
    done = run("session.load('broken.sp'); session.tran(1e-8, 5e-6)")
    assert done.returncode == 3, done.stdout + done.stderr


def test_missing_deck_fails():
    done = run("session.load('absent.sp')")
    assert done.returncode == 3, done.stdout + done.stderr


def test_missing_vector_fails():
    done = run("session.load('divider.sp'); session.tran(1e-8, 5e-6); session.vector('nowhere')")
    assert done.returncode == 3, done.stdout + done.stderr


def test_transient_runs_to_a_stop_that_needs_every_digit():
    # rounded to six digits this stop lies 1.2e-6 below itself, which the length check would refuse
    done = run("session.load('divider.sp'); t = session.tran(1e-8, 4.0139449e-6); print('end', t[-1])")
    assert done.returncode == 0, done.stdout + done.stderr
    end = float(done.stdout.split("end")[-1])
    assert end == pytest.approx(4.0139449e-6, rel=1e-9)


def test_halted_and_resumed_transient_follows_the_rc_charge():
    done = run("session.load('charging.sp'); t = session.tran_until(1e-6, 10e-3, 1e-3, limit=1e-5); "
               "print('first', t[-1]); t = session.resume_until(3e-3); "
               "print('second', t[-1]); print('out', session.vector('out')[-1])")
    assert done.returncode == 0, done.stdout + done.stderr
    first = float(done.stdout.split("first")[1].split()[0])
    second = float(done.stdout.split("second")[1].split()[0])
    out = float(done.stdout.split("out")[1].split()[0])
    assert 1e-3 <= first < 1.02e-3
    assert 3e-3 <= second < 3.02e-3
    # the resumed run carries the charge on, so its last point is 1 - exp(-t / tau), not a restart
    assert out == pytest.approx(1 - math.exp(-(second - 0.5e-6) / 1e-3), abs=2e-3)


def test_a_transient_that_never_reaches_its_pause_fails():
    done = run("session.load('charging.sp'); session.tran_until(1e-6, 1e-3, 2e-3, limit=1e-5)")
    assert done.returncode == 3, done.stdout + done.stderr
