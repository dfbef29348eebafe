"""Bench runner without a simulator."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import runbench  # noqa: E402


def test_max_step_is_scaled():
    assert runbench.scale_tran("tran 1u 3.4m 0 2u", 0.5) == "tran 1u 3.4m 0 1u"
    assert runbench.scale_tran("tran 0.5u 400u 0 1u uic", 0.7) == "tran 0.5u 400u 0 0.7u uic"
    assert runbench.scale_tran("tran 1u 3.4m 0 2u", 1.0) == "tran 1u 3.4m 0 2u"


def test_deck_takes_the_top_wrapper_and_signoffs_files(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    text = runbench.deck_text(runbench.ROOT / "benches" / "trip.sp", "/h/header.spice", str(net), 0.5, "reltol=1e-4")
    lines = text.splitlines()
    assert lines[1] == ".include /h/header.spice" and lines[2] == f".include {net}"
    assert ".subckt icefall_sense VIN VTH OUT VDDH VDDL VSS" in text
    assert not any(l.startswith(".include cells/") for l in lines)
    assert "tran 1u 3.4m 0 1u" in lines
    assert ".option reltol=1e-4" in lines


def test_without_signoff_environment_it_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "runbench.py"), "benches/idd.sp"],
                       capture_output=True, text=True, env=env, cwd=ROOT)
    assert p.returncode != 0 and "not set" in p.stderr


def _deck(tmp_path, netlist_text, bench="startup.sp"):
    net = tmp_path / "cells.spice"
    net.write_text(netlist_text)
    return runbench.deck_text(runbench.ROOT / "benches" / bench, "/h/header.spice", str(net), 1.0, None)


def test_blocks_netlist_gets_the_top_wrapper(tmp_path):
    text = _deck(tmp_path, ".subckt icefall_shift VDDL VSS VG NB XO\n.ends\n")
    assert ".subckt icefall_sense VIN VTH OUT VDDH VDDL VSS" in text
    assert "v(xdut1.xs.x)" in text


def test_hierarchical_top_is_used_as_it_is(tmp_path):
    text = _deck(tmp_path, ".subckt icefall_sense VIN VTH OUT VDDH VDDL VSS\n"
                           "XS VDDL VSS VG NB XO icefall_shift\n.ends\n")
    assert text.count(".subckt icefall_sense") == 0 and "v(xdut1.xs.x)" in text


def test_extracted_top_takes_flat_inner_names(tmp_path):
    text = _deck(tmp_path, ".subckt icefall_sense VIN VTH OUT VDDH VDDL VSS\n"
                           "X0 VG VDDL XS_X VSS sg13_hv_nmos w=0.6u l=0.6u\n.ends\n")
    assert text.count(".subckt icefall_sense") == 0
    assert "v(xdut1.xs_x)" in text and "v(xdut8.xs_x)" in text and "xs.x" not in text


def test_extracted_top_without_the_inner_net_fails(tmp_path):
    with pytest.raises(SystemExit, match="no net xs_x"):
        _deck(tmp_path, ".subckt icefall_sense VIN VTH OUT VDDH VDDL VSS\n"
                        "X0 VG VDDL XS_Y VSS sg13_hv_nmos w=0.6u l=0.6u\n.ends\n")


def test_several_decks_add_and_take_the_largest():
    results = [("power", [("false_high_us", 1.5), ("valid_us", 12.0), ("off_low_us", 4.0)]),
               ("power_slow", [("false_high_us", 0.25), ("valid_us", 30.0)])]
    out = runbench.combine(results, ["false_high_us"], ["valid_us"])
    assert out == {"false_high_us": 1.75, "valid_us": 30.0, "off_low_us": 4.0}

    # the same in the other order, so that the largest is not the last
    out = runbench.combine(results[::-1], ["false_high_us"], ["valid_us"])
    assert out["valid_us"] == 30.0 and out["false_high_us"] == 1.75


def test_several_decks_refuse_a_figure_twice_or_none():
    twice = [("a", [("off_low_us", 4.0)]), ("b", [("off_low_us", 3.0)])]
    with pytest.raises(ValueError, match="two decks"):
        runbench.combine(twice, [], [])
    with pytest.raises(ValueError, match="no deck printed valid_us"):
        runbench.combine([("a", [("false_high_us", 0.0)])], ["false_high_us"], ["valid_us"])


def test_several_decks_refuse_a_sum_that_one_deck_leaves_out():
    # a deck that prints no false_high_us must not count as 0 in the sum
    results = [("power", [("false_high_us", 0.0), ("valid_us", 12.0)]),
               ("power_slow", [("valid_us", 30.0)])]
    with pytest.raises(ValueError, match="deck power_slow printed no false_high_us"):
        runbench.combine(results, ["false_high_us"], ["valid_us"])


def test_figures_of_a_log_skip_comments_and_garble():
    log = "* copy 1: x = 3\nfalse_high_us = 0\nvalid_us = 1.5e1\nvalid_us = n/a\n"
    assert runbench.figures(log) == [("false_high_us", 0.0), ("valid_us", 15.0)]
