"""Verilog-A model against its own equations."""
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import modelbench  # noqa: E402

VA = ROOT / "model" / "icefall_sense.va"
VOS, HYS, TAU_R, TAU_F = 2e-3, 30e-3, 2e-6, 1e-6
IH0, IH1, IL0, IL1 = 0.20e-6, 0.18e-6, 0.04e-6, 0.01e-6
VRB, VRH = 1.6, 0.4


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    d = tmp_path_factory.mktemp("osdi")
    p = subprocess.run(["openvaf", str(VA), "-o", str(d / "m.osdi")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return d / "m.osdi"


def card(vos=VOS, hys=HYS):
    h = fit.card_hys(hys)
    return (f".model dut icefall_sense_va vos1={vos} vos2={vos} vos3={vos} hys1={h} hys2={h} hys3={h}"
            f" tau_r={TAU_R} tau_f={TAU_F} ih0={IH0} ih1={IH1} il0={IL0} il1={IL1} vrb={VRB} vrh={VRH}")


def ngspice(d, osdi, body):
    (d / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (d / "run.sp").write_text(body)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"^error", log, re.M | re.I), log
    return log


def figs(log):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}


@pytest.mark.parametrize("vthr", [1.0, 1.75, 2.5])
def test_trips_are_threshold_offset_and_half_the_hysteresis(tmp_path, osdi, vthr):
    ngspice(tmp_path, osdi, f"""model ramp
{card()}
VH vddh 0 PWL(0 0 10u 3.3)
VL vddl 0 PWL(0 0 10u 1.2)
VS vs 0 PWL(0 {vthr - 0.08} 200u {vthr - 0.08} 1.8m {vthr + 0.08} 3.4m {vthr - 0.08})
VT vt 0 {vthr}
RS vs vin 100k
RT vt vth 100k
N1 vin vth out vddh vddl 0 dut
.control
tran 1u 3.4m 0 2u
write trip.raw v(vs) v(out)
.endc
.end
""")
    p = subprocess.run([sys.executable, str(ROOT / "tools" / "trip.py"), str(tmp_path / "trip.raw"),
                        "--vddl", "1.2", "--vthr", str(vthr), "--tstop", "3.4e-3"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    f = figs(p.stdout)
    # Allow 0.3 mV, because the record's points are 0.2 mV apart (2 us at 100 V/s) and OUT lags
    # the decision by tau*ln 2 (0.14 mV of ramp at tau 2 us). The card's hysteresis is
    # fit.card_hys(HYS), whose folded trips are HYS apart.
    assert abs(f["trip_rise_v"] - (vthr + VOS + HYS / 2)) < 0.3e-3, f
    assert abs(f["trip_fall_v"] - (vthr + VOS - HYS / 2)) < 0.3e-3, f


def test_step_delay_is_tau_ln2_per_edge_and_currents_follow_the_state(tmp_path, osdi):
    vthr = 1.75
    lo, hi = vthr + VOS - HYS / 2 - 0.05, vthr + VOS + HYS / 2 + 0.05
    log = ngspice(tmp_path, osdi, f"""model step
{card()}
VH vddh 0 PWL(0 0 10u 3.3)
VL vddl 0 PWL(0 0 10u 1.2)
VS vin 0 PWL(0 {lo} 100u {lo} 100.1u {hi} 200u {hi} 200.1u {lo})
VT vth 0 {vthr}
N1 vin vth out vddh vddl 0 dut
.control
tran 10n 300u 0 20n
meas tran tr when v(out)=0.6 rise=1
meas tran tf when v(out)=0.6 fall=1
meas tran ihl find i(VH) at=90u
meas tran ihh find i(VH) at=190u
meas tran ill find i(VL) at=90u
meas tran ilh find i(VL) at=190u
meas tran voh find v(out) at=190u
let dr = tr - 100.05u
let df = tf - 200.05u
print dr df ihl ihh ill ilh voh
.endc
.end
""")
    f = figs(log)
    # time from the input's mid-edge, within 50 ns, to OUT at VDDL/2
    assert abs(f["dr"] - TAU_R * math.log(2)) < 0.06e-6
    assert abs(f["df"] - TAU_F * math.log(2)) < 0.06e-6
    # Negate each source's current, because ngspice reports the current into its + terminal.
    assert abs(-f["ihl"] - IH0) < 1e-9 and abs(-f["ihh"] - IH1) < 1e-9
    assert abs(-f["ill"] - IL0) < 1e-9 and abs(-f["ilh"] - IL1) < 1e-9
    assert abs(f["voh"] - 1.2) < 1e-3


def test_out_stays_low_until_vddh_reaches_the_release_level(tmp_path, osdi):
    log = ngspice(tmp_path, osdi, f"""model supplies
{card()}
VL vddl 0 PWL(0 0 10u 1.2)
VH0 vh0 0 0
VH1 vh1 0 1.5
VH3 vh3 0 PWL(0 0 10u 3.3)
VS vin 0 PWL(0 0.9 100u 0.9 100.1u 1.1 200u 1.1 200.1u 0.9)
VT vth 0 1.0
N0 vin vth out0 vh0 vddl 0 dut
N1 vin vth out1 vh1 vddl 0 dut
N3 vin vth out3 vh3 vddl 0 dut
.control
tran 100n 300u 0 200n
meas tran peak0 max v(out0)
meas tran peak1 max v(out1)
meas tran hi3 find v(out3) at=190u
meas tran lo3 find v(out3) at=290u
print peak0 peak1 hi3 lo3
.endc
.end
""")
    f = figs(log)
    # VDDH at 0 V and at 1.5 V, below the release at 1.6 V: OUT low though VIN is above VTH
    assert f["peak0"] < 1e-3 and f["peak1"] < 1e-3, f
    # VDDH at 3.3 V: OUT follows VIN
    assert abs(f["hi3"] - 1.2) < 1e-3 and abs(f["lo3"]) < 1e-3, f


@pytest.mark.parametrize("vthr", [1.0, 1.75, 2.5])
def test_release_level_follows_vth_above_the_bias_floor(tmp_path, osdi, vthr):
    vrel = fit.smooth_max(VRB, vthr + VRH)
    v0, v1 = vrel - 0.2, vrel + 0.2
    log = ngspice(tmp_path, osdi, f"""model release
{card()}
VL vddl 0 PWL(0 0 10u 1.2)
VH vddh 0 PWL(0 0 10u {v0} 20u {v0} 3.353m {v1})
VS vin 0 {vthr + 0.1}
VT vth 0 {vthr}
N1 vin vth out vddh vddl 0 dut
.control
tran 1u 3.353m 0 2u
meas tran vup find v(vddh) when v(out)=0.6 rise=1
print vup
.endc
.end
""")
    f = figs(log)
    # VDDH rises 0.12 V/ms, so OUT's lag of about tau_r adds 0.24 mV
    assert -0.1e-3 < f["vup"] - vrel < 0.5e-3, (f, vrel)


def test_fold_solution_is_consistent():
    for h in (20e-3, 30e-3, 45e-3):
        c = fit.card_hys(h)
        assert abs(c - 2 * fit.fold(c) - h) < 1e-9


def test_model_is_continuous_time_only():
    text = re.sub(r"//.*", "", VA.read_text())
    for fn in ("cross", "timer", "transition", "idtmod", "absdelay", "above", "last_crossing"):
        assert not re.search(rf"\b{fn}\s*\(", text), fn


def test_model_deck_replaces_the_dut_once(tmp_path):
    text = modelbench.model_deck(modelbench.DECK, "/h/header.spice", "icefall_sense_tt", 1.0, None)
    assert "NDUT vin vth out vddh vddl 0 icefall_sense_tt" in text
    assert not re.search(r"^\s*xdut", text, re.M | re.I)
    assert "cells/icefall_sense.sp" not in text
    assert modelbench.with_vthr(text, 1.75).count(".param vthr=1.75") == 1


def test_model_deck_without_a_dut_fails(tmp_path):
    deck = tmp_path / "nodut.sp"
    deck.write_text("title\nV1 a 0 1\n.end\n")
    with pytest.raises(SystemExit):
        modelbench.model_deck(deck, "/h/header.spice", "icefall_sense_tt", 1.0, None)


def test_bench_without_signoff_environment_fails():
    env = {"PATH": os.environ.get("PATH", "")}
    p = subprocess.run([sys.executable, str(ROOT / "tools" / "modelbench.py")], capture_output=True,
                       text=True, env=env, cwd=ROOT)
    assert p.returncode != 0


def test_card_parameters_follow_the_block_figures():
    g = dict(i0=50e-9, rows={1.0: (1.016, 0.986), 1.75: (1.764, 1.736), 2.5: (2.513, 2.487)},
             pr=1.5, pf=0.9, xr=0.1, xf=0.05, dr=1.6e-6, df=0.95e-6,
             vrel={1.0: 1.62, 2.5: 2.89}, ih0=0.23, ih1=0.21, il0=0.036, il1=0.011)
    p = fit.params(g)
    assert abs(p["vos1"] - 1e-3) < 1e-12 and abs(p["vos2"]) < 1e-12 and abs(p["vos3"]) < 1e-12
    assert abs(p["hys1"] - 2 * fit.fold(p["hys1"]) - 30e-3) < 1e-9
    assert p["hys2"] > 28e-3 and p["hys3"] > 26e-3
    assert abs(p["tau_r"] - 1.6e-6 / math.log(2)) < 1e-15
    assert abs(p["tau_f"] - 0.95e-6 / math.log(2)) < 1e-15
    assert abs(p["ih0"] - 0.23e-6) < 1e-15 and abs(p["il1"] - 0.011e-6) < 1e-15
    figs = dict(fit.figures(g))
    assert abs(figs["hyst_mv"] - 28.0) < 1e-9 and abs(figs["i0_na"] - 50.0) < 1e-9
    assert abs(figs["tau_rise_us"] - 1.6 / math.log(2)) < 1e-9


def test_card_hysteresis_needs_a_latch():
    with pytest.raises(RuntimeError):
        fit.card_hys(0.2e-3)
    with pytest.raises(RuntimeError):
        fit.card_hys(-2e-3)


def test_fit_fails_on_a_missing_block_figure():
    with pytest.raises(RuntimeError):
        fit.measure(lambda deck, params, tag: {}, lambda: (0.2, 0.2, 0.03, 0.01), 3.3)


def block_figures(deck, params, tag):
    """Figures of every block deck that fit.measure runs."""
    name = pathlib.Path(deck).stem
    if name == "bias_startup":
        return {"i0_33_na": 50.0}
    if name == "pair_hyst":
        v = params["vthr"]
        return {"trip_rise_v": v + 0.015, "trip_fall_v": v - 0.015}
    if name == "pair_delay":
        return {"tpd_rise_us": 1.5, "tpd_fall_us": 0.9}
    if name == "shift_tshift":
        return {"switches": 1, "t_shift_rise_us": 0.2, "t_out_rise_us": 0.3,
                "t_shift_fall_us": 0.2, "t_out_fall_us": 0.25}
    if name == "ready_level":
        return {"vrel_1v0_v": 1.62, "vrel_2v5_v": 2.89}
    raise AssertionError(f"unexpected deck {deck}")


def test_fit_takes_the_release_levels_from_the_ready_block():
    g = fit.measure(block_figures, lambda: (0.2, 0.2, 0.03, 0.01), 3.3)
    p = fit.params(g)

    # the model's release level meets both block figures
    assert abs(fit.smooth_max(p["vrb"], 1.0 + p["vrh"]) - 1.62) < 1e-9
    assert abs(fit.smooth_max(p["vrb"], 2.5 + p["vrh"]) - 2.89) < 1e-9

    # each level sits within half the knee of its block figure
    assert 0 < 1.62 - p["vrb"] < fit.VRK / 2 and 0 < 0.39 - p["vrh"] < fit.VRK / 2
    assert p["vrw"] == fit.VRW and p["vrk"] == fit.VRK
    figs = dict(fit.figures(g))
    assert figs["vrel_1v0_v"] == 1.62 and figs["vrel_2v5_v"] == 2.89
    assert figs["card_vrb_v"] == p["vrb"] and figs["card_vrh_v"] == p["vrh"]
    assert "vrb=" in fit.card("tt", g) and "ready at VDDH 1.6200 V" in fit.card("tt", g)


def test_fit_fails_without_a_release_figure():
    def run(deck, params, tag):
        figs = block_figures(deck, params, tag)
        figs.pop("vrel_1v0_v", None)
        return figs

    with pytest.raises(RuntimeError, match="vrel_1v0_v"):
        fit.measure(run, lambda: (0.2, 0.2, 0.03, 0.01), 3.3)


def test_fit_fails_on_releases_without_a_bias_floor():
    # VTH 1.0 V released at the headroom line: no floor to fit
    with pytest.raises(RuntimeError):
        fit.release({1.0: 1.39, 2.5: 2.89})
    with pytest.raises(RuntimeError):
        fit.release({1.0: 1.62, 2.5: 1.60})


def test_block_deck_sets_its_parameters_after_the_header(tmp_path):
    deck = tmp_path / "blk.sp"
    deck.write_text("blk title\n.include cells/icefall_pair.sp\n.control\ntran 1u 1m 0 2u\n.endc\n.end\n")
    text = modelbench.block_deck(deck, "/h/header.spice", {"vthr": 1.75, "i0": "5e-08"}, 0.9, None)
    lines = text.splitlines()
    assert lines[0] == "blk title" and lines[1] == ".include /h/header.spice"
    assert lines.index(".param vthr=1.75") > 1 and ".param i0=5e-08" in lines
    assert "tran 1u 1m 0 1.8u" in lines
