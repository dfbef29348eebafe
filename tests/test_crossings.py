"""Crossings' judging and spicerun's corner overrides."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossings  # noqa: E402
import spicerun  # noqa: E402

HYST_LOG = """Doing analysis at TEMP = 0.000000
t_rise              =  1.2e-03 targ=  1.2e-03
trip_rise_v = 1.7639640000e+00
trip_fall_v = 1.7362070000e+00
hyst_mv = 2.7757000000e+01
mid_mv = 8.5500000000e-02
tail_vds_v = 9.8610270000e-01
pair_vds_min_v = 1.2894440000e+00
"""
SHIFT = {"t_shift_rise_us": 0.25, "t_out_rise_us": 0.30, "t_shift_fall_us": 0.20, "t_out_fall_us": 0.21}


def test_figures_are_read_and_measure_lines_are_not():
    figs = crossings.figures(HYST_LOG)
    assert figs["hyst_mv"] == pytest.approx(27.757)
    assert "t_rise" not in figs and "TEMP" not in figs


def test_hysteresis_inside_the_row_passes():
    shown, fails = crossings.judge_hyst(crossings.outcome(0, HYST_LOG), 0.0)
    assert fails == [] and "27.76 mV" in shown


@pytest.mark.parametrize("hyst,word", [(14.9, "below 15"), (45.1, "above 45")])
def test_hysteresis_outside_the_row_fails(hyst, word):
    log = HYST_LOG.replace("hyst_mv = 2.7757000000e+01", f"hyst_mv = {hyst}")
    _, fails = crossings.judge_hyst(crossings.outcome(0, log), 0.0)
    assert len(fails) == 1 and word in fails[0]


def test_headroom_follows_the_temperature():
    log = HYST_LOG.replace("tail_vds_v = 9.8610270000e-01", "tail_vds_v = 0.17")
    # tail limit 154 mV at 0 C, 178 mV at 70 C
    assert crossings.judge_hyst(crossings.outcome(0, log), 0.0)[1] == []
    assert "tail VDS" in crossings.judge_hyst(crossings.outcome(0, log), 70.0)[1][0]


@pytest.mark.parametrize("returncode,log,why", [
    (1, HYST_LOG, "the run failed"),
    (0, "", "printed no figure"),
    (0, HYST_LOG.replace("hyst_mv = 2.7757000000e+01\n", ""), "no figure hyst_mv"),
    (0, HYST_LOG.replace("2.7757000000e+01", "nan"), "does not read as a number"),
    (0, HYST_LOG.replace("2.7757000000e+01", "2.77.5"), "does not read as a number"),
])
def test_a_failed_or_garbled_run_never_passes(returncode, log, why):
    shown, fails = crossings.judge_hyst(crossings.outcome(returncode, log), 27.0)
    assert shown == "" and fails and why in fails[0]


def test_delay_adds_the_shift_per_edge():
    pair = crossings.Run(True, {"tpd_rise_us": 1.5, "tpd_fall_us": 0.9})
    (rise, fall), _ = crossings.delays(pair, crossings.Run(True, SHIFT))
    assert rise == pytest.approx(1.55) and fall == pytest.approx(0.91)


@pytest.mark.parametrize("tpd_rise,tpd_fall", [(4.0, 5.2), (5.2, 4.0)])
def test_delay_takes_the_worse_edge(tpd_rise, tpd_fall):
    pair = crossings.Run(True, {"tpd_rise_us": tpd_rise, "tpd_fall_us": tpd_fall})
    _, fails = crossings.judge_delay(pair, crossings.Run(True, SHIFT))
    assert len(fails) == 1 and "above 5" in fails[0]


def test_delay_without_the_shift_run_fails():
    pair = crossings.Run(True, {"tpd_rise_us": 1.5, "tpd_fall_us": 0.9})
    _, fails = crossings.judge_delay(pair, crossings.Run(False, {}, "the run failed (exit 1)"))
    assert fails == ["the run failed (exit 1)"]


def test_bias_reads_i0_at_the_crossings_supply():
    run = crossings.Run(True, {"i0_30_na": 33.0, "i0_36_na": 36.0, "vddh_i90_v": 1.2,
                               "isu_30_na": 0.1, "isu_36_na": 0.5})
    assert crossings.bias_i0(run, 3.0) == pytest.approx(33e-9)
    assert crossings.bias_i0(run, 3.6) == pytest.approx(36e-9)
    assert crossings.judge_bias(run, 3.0)[1] == []
    run.figs["isu_36_na"] = 5.5
    assert "start-up current at 3.6 V" in crossings.judge_bias(run, 3.6)[1][0]
    del run.figs["i0_36_na"]
    assert crossings.bias_i0(run, 3.6) is None


def test_shift_must_switch_both_ways():
    figs = {"switches": 0.0, "t_shift_rise_us": 0.2, "t_shift_fall_us": 0.2, "ipu_na": 30.0,
            "win_on": 1.5, "win_off": 3.0}
    assert crossings.judge_shift(crossings.Run(True, figs))[1] == ["X and OUT do not switch both ways"]
    figs["switches"] = 1.0
    assert crossings.judge_shift(crossings.Run(True, figs))[1] == []


def test_crossing_options_replace_the_whole_corner():
    x4 = crossings.CROSSINGS[-1]
    assert x4.options() == ["--process", "ss", "--res", "wcs", "--cap", "wcs", "--hbt", "wcs",
                            "--vdd", "3.6", "--vddl", "1.32", "--temp", "70"]


def test_spicerun_header_takes_the_overrides():
    c = spicerun.crossed(spicerun.corner("ss_cold"), process="ff", res="bcs", cap="bcs", hbt="bcs",
                         vdd=3.6, vddl=1.32)
    text = spicerun.header(c, {}, None, 70.0)
    for line in ("cornerMOShv.lib mos_ff", "cornerRES.lib res_bcs", "cornerCAP.lib cap_bcs",
                 "cornerHBT.lib hbt_bcs", "cornerDIO.lib dio_ff", ".temp 70.0", ".param vdd=3.6",
                 ".param vddl=1.32"):
        assert line in text
    assert "wcs" not in text and "mos_ss" not in text


def test_spicerun_header_without_overrides_is_the_corners():
    c = spicerun.corner("tt")
    assert spicerun.crossed(c, process=None, vdd=None, vddl=None) == {**c, "params": c["params"]}
    assert spicerun.header(spicerun.crossed(c), {}, None) == spicerun.header(c, {}, None)


def test_spicerun_refuses_an_unknown_key():
    with pytest.raises(SystemExit):
        spicerun.crossed(spicerun.corner("tt"), seed=3)


def test_within_rejects_nan():
    assert crossings.within("x", math.nan, low=0.0)
