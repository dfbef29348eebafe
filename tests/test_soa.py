"""Terminal ratings check on synthetic records."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(case, *extra):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "soa.py"),
                        "--netlist", os.path.join(CASES, case + ".sp"),
                        "--raw", os.path.join(CASES, case + ".rec"), *extra],
                       capture_output=True, text=True, env={"PATH": os.environ.get("PATH", "")})
    figs = {}
    for ln in p.stdout.splitlines():
        if " = " in ln and not ln.startswith("*"):
            k, v = ln.split(" = ")
            figs[k.strip()] = float(v)
    return p.returncode, figs, p.stderr


def test_thin_oxide_gate_at_33_is_flagged():
    rc, f, err = run("soa_lv_gate_33")
    assert rc == 0, err
    assert f["peak_ratio"] == pytest.approx(3.3 / 1.6, rel=1e-3)
    assert f["lv_peak_v"] == pytest.approx(3.3, abs=1e-6)


def test_hv_gate_drain_34_is_flagged():
    rc, f, err = run("soa_hv_gd_34")
    assert rc == 0, err
    assert f["peak_ratio"] > 1.0
    assert f["hv_gate_peak_v"] == pytest.approx(3.4, abs=1e-6)


def test_hv_pmos_drain_body_36_passes():
    rc, f, err = run("soa_hv_db_36")
    assert rc == 0, err
    assert f["peak_ratio"] == pytest.approx(3.6 / 3.7, rel=1e-3)
    assert f["peak_ratio"] <= 1.0
    assert f["hv_peak_v"] == pytest.approx(3.6, abs=1e-6)


def test_subcircuit_nodes_are_flattened():
    rc, f, err = run("soa_hier")
    assert rc == 0, err
    # x1.xm2 at exactly its rating, 3.3 V gate to drain
    assert f["peak_ratio"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("case,why,extra", [
    ("soa_no_device", "no MOS device", ()),
    ("soa_unrated", "no rating", ()),
    ("soa_short_hv", "shorter than its least", ()),
    ("soa_early_end", "before the stop time", ("--tstop", "2e-6")),
    ("soa_missing_node", "not in the record", ()),
])
def test_bad_inputs_fail(case, why, extra):
    rc, f, err = run(case, *extra)
    assert rc != 0
    assert f == {}
    assert why in err
