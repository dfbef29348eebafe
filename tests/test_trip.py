"""Trip extraction on synthetic records."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(case, *extra):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "trip.py"), os.path.join(CASES, case),
                        "--vddl", "1.2", "--vthr", "1.727", *extra], capture_output=True, text=True, env={"PATH": os.environ.get("PATH", "")})
    figs = {}
    for ln in p.stdout.splitlines():
        if " = " in ln:
            k, v = ln.split(" = ")
            figs[k.strip()] = float(v)
    return p.returncode, figs, p.stderr


@pytest.mark.parametrize("case", ["trip_step_1737.rec", "trip_fall_first.rec", "trip_powerup.rec",
                                  "trip_repeated_turn.rec", "trip_kickback.rec"])
def test_step_recovered_within_1mv(case):
    rc, f, err = run(case)
    assert rc == 0, err
    assert abs(f["trip_rise_v"] - 1.737) <= 1e-3
    assert abs(f["trip_fall_v"] - 1.717) <= 1e-3
    assert abs(f["hyst_mv"] - 20.0) <= 2.0
    assert abs(f["offset_mv"] - 0.0) <= 1.0


def test_both_orders_agree():
    _, a, _ = run("trip_step_1737.rec")
    _, b, _ = run("trip_fall_first.rec")
    assert a["trip_rise_v"] == pytest.approx(b["trip_rise_v"], abs=1e-9)
    assert a["trip_fall_v"] == pytest.approx(b["trip_fall_v"], abs=1e-9)


@pytest.mark.parametrize("case,why", [
    ("trip_empty.rec", "empty"),
    ("trip_truncated.rec", "truncated"),
    ("trip_wrong_way.rec", "wrong way"),
    ("trip_stepless.rec", "no step"),
    ("trip_double_cross.rec", "times, not once"),
    ("no_such_file.rec", "cannot read"),
])
def test_bad_records_fail(case, why):
    rc, f, err = run(case)
    assert rc != 0
    assert f == {}
    assert why in err


def test_record_ending_before_stop_time_fails():
    rc, f, err = run("trip_step_1737.rec", "--tstop", "1.0")
    assert rc != 0 and f == {} and "before the deck's stop time" in err
