#!/usr/bin/env python3
"""Parameters of the Verilog-A model (model/icefall_sense.va) from block corner runs.

    python3 model/fit.py            (make fit; writes model/params.inc)

For each corner of the specification (tt, ss_cold, ff_hot; the corner's process, VDDH, VDDL,
temperature and res/cap corners, read by tools/spicerun.py from the locked limits file):
1. bias: benches/blocks/bias_startup.sp gives the reference current I0 at the corner's VDDH;
2. offset and hysteresis: benches/blocks/pair_hyst.sp (pair and gain blocks, ideal I0, the
   shift stand-in) at VTH 1.0, 1.75 and 2.5 V gives the rising and falling trips:
   offset = their midpoint minus VTH, hysteresis = their difference;
3. delay at 50 mV overdrive past each trip (VTH 1.75 V): benches/blocks/pair_delay.sp gives VIN
   to X at VDDL/2; benches/blocks/shift_tshift.sp gives X at VDDL/2 to OUT at VDDL/2 of the shift
   and out blocks (its t_out minus t_shift, per edge); their sum is the delay, and the model's
   pole per edge is tau = delay/ln 2 (its step response crosses one half at tau*ln 2);
4. supply current: the idd bench on the whole comparator as signoff simulates it (the extracted
   layout), `signoff sim signoff/icefall_sense.toml idd --corner C --samples 0`, per rail and
   per output state.
The model's decision is a tanh of width vsm inside a positive feedback of gain hys/(2*vsm), so
its trips fold over about 0.4 mV inside the band: the card's hysteresis is the one whose folded
trips equal the block's (solved below), not the block's figure itself.
Nothing here reads the model bench's trip runs. Mean models, no mismatch.
"""
import datetime
import math
import pathlib
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "model" / "params.inc"
RUNS = ROOT / "build" / "fit"
sys.path.insert(0, str(ROOT / "tools"))
from spicerun import corner as locked_corner  # noqa: E402  (a corner of the locked limits)

CORNERS = ("tt", "ss_cold", "ff_hot")
VTHS = (1.0, 1.75, 2.5)
VSM = 0.1e-3          # the decision's width (V), written into each card
ROUT = 10e3           # the output resistance (ohm), written into each card
SIGNOFF = threading.Lock()   # signoff empties its run folder at each run: one at a time
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


def run(corner, deck, params, tag):
    """One block run through tools/spicerun.py; its figures as a dict. Fails on any error."""
    d = RUNS / corner / tag
    cmd = [sys.executable, str(ROOT / "tools" / "spicerun.py"), corner, str(ROOT / deck), "--dir", str(d)]
    for k, v in params.items():
        cmd += ["--param", f"{k}={v}"]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    if p.returncode:
        raise SystemExit(f"fit: {deck} at {corner} ({tag}) failed; see {d}/run.log")
    figs = {k: float(v) for k, v in FIG.findall(p.stdout)}
    return figs


def need(figs, names, what):
    miss = [n for n in names if n not in figs]
    if miss:
        raise SystemExit(f"fit: {what} printed no {', '.join(miss)}")
    return [figs[n] for n in names]


def fold(h, vsm=VSM):
    """How far each of the model's trips lies inside the band of its hysteresis parameter h:
    the fold of s = (1 + tanh(d/vsm))/2 with d fed back by h*(s - 1/2)."""
    r = math.sqrt(1.0 - 2.0 * vsm / h)
    return h * (1.0 - r) / 2.0 + vsm * math.atanh(r)


def card_hys(h_block):
    """The hysteresis parameter whose folded trips are h_block apart."""
    h = h_block
    for _ in range(50):
        h = h_block + 2.0 * fold(h)
    return h


def idd(corner):
    """Per-rail, per-state idle current of the whole (extracted) comparator at the corner."""
    with SIGNOFF:
        return _idd(corner)


def _idd(corner):
    p = subprocess.run(["signoff", "sim", "signoff/icefall_sense.toml", "idd", "--corner", corner,
                        "--samples", "0"], capture_output=True, text=True, cwd=ROOT)
    log = ROOT / "build" / "signoff" / "icefall_sense.sim.idd" / "spec" / "idd" / corner / "command.log"
    if p.returncode or not log.is_file():
        raise SystemExit(f"fit: signoff sim idd at {corner} failed:\n{p.stdout}{p.stderr}")
    figs = {k: float(v) for k, v in FIG.findall(log.read_text())}
    return need(figs, ["vddh_ua_lo", "vddh_ua_hi", "vddl_ua_lo", "vddl_ua_hi"], f"idd at {corner}")


def fit(corner):
    vdd = locked_corner(corner)["vdd"]       # the corner's VDDH
    b = run(corner, "benches/blocks/bias_startup.sp", {}, "bias")
    i0 = need(b, [f"i0_{round(vdd * 10)}_na"], "bias_startup")[0] * 1e-9
    rows = {}
    for vthr in VTHS:
        h = run(corner, "benches/blocks/pair_hyst.sp", {"vthr": vthr, "i0": f"{i0:.6e}"}, f"hyst_{vthr}")
        rows[vthr] = need(h, ["trip_rise_v", "trip_fall_v"], f"pair_hyst at VTH {vthr}")
    vr, vf = rows[1.75]
    pd = run(corner, "benches/blocks/pair_delay.sp",
             {"vthr": 1.75, "i0": f"{i0:.6e}", "vr": vr, "vf": vf}, "pair_delay")
    pr, pf = need(pd, ["tpd_rise_us", "tpd_fall_us"], "pair_delay")
    sh = run(corner, "benches/blocks/shift_tshift.sp", {"i0": f"{i0:.6e}"}, "shift")
    sw, sxr, sor, sxf, sof = need(sh, ["switches", "t_shift_rise_us", "t_out_rise_us",
                                       "t_shift_fall_us", "t_out_fall_us"], "shift_tshift")
    if sw != 1:
        raise SystemExit(f"fit: shift_tshift at {corner} did not switch")
    dr = (pr + sor - sxr) * 1e-6     # VIN up: sink off, X up, OUT up
    df = (pf + sof - sxf) * 1e-6     # VIN down: sink on, X down, OUT down
    ih0, ih1, il0, il1 = idd(corner)
    return dict(i0=i0, rows=rows, pr=pr, pf=pf, xr=sor - sxr, xf=sof - sxf, dr=dr, df=df,
                ih0=ih0, ih1=ih1, il0=il0, il1=il1)


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    # one block chain a corner, three at once; the idd runs go through signoff one at a time
    with ThreadPoolExecutor(3) as ex:
        got = dict(zip(CORNERS, ex.map(fit, CORNERS)))
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                         cwd=ROOT).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches/blocks", "benches/idd.sp",
                            "layout"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    lines = [
        f"* Generated by `python3 model/fit.py` (make fit) on {datetime.date.today()} at commit {rev}"
        + (" (with uncommitted cells, benches or layout)" if dirty else "") + "; do not edit.",
        "* The model's parameters per corner (model/icefall_sense.va), from block corner runs:",
        "* pair_hyst (offset, hysteresis), pair_delay + shift_tshift (delay), the idd bench on the",
        "* extracted comparator (supply currents); the block figures are kept beside each card.",
    ]
    for c, g in got.items():
        lines.append(f"* {c}: I0 {g['i0'] * 1e9:.2f} nA (bias_startup)")
        vos, hys = [], []
        for vthr in VTHS:
            r, f = g["rows"][vthr]
            vos.append((r + f) / 2 - vthr)
            hys.append(r - f)
            lines.append(f"*   VTH {vthr}: trips {r:.6f} / {f:.6f} V, offset {1e3 * vos[-1]:.3f} mV,"
                         f" hysteresis {1e3 * hys[-1]:.3f} mV (card {1e3 * card_hys(hys[-1]):.3f} mV)")
        lines.append(f"*   delay rise {g['dr'] * 1e6:.3f} us = {g['pr']:.3f} (pair) + {g['xr']:.3f} (shift, out),"
                     f" fall {g['df'] * 1e6:.3f} us = {g['pf']:.3f} + {g['xf']:.3f}")
        lines.append(f"*   idd VDDH {g['ih0']:.4f} / {g['ih1']:.4f} uA, VDDL {g['il0']:.4f} / {g['il1']:.4f} uA"
                     " (OUT low / high)")
        p = [f"vos{i + 1}={v:.6e}" for i, v in enumerate(vos)]
        p += [f"hys{i + 1}={card_hys(h):.6e}" for i, h in enumerate(hys)]
        p += [f"tau_r={g['dr'] / math.log(2):.6e}", f"tau_f={g['df'] / math.log(2):.6e}"]
        p += [f"ih0={g['ih0'] * 1e-6:.6e}", f"ih1={g['ih1'] * 1e-6:.6e}",
              f"il0={g['il0'] * 1e-6:.6e}", f"il1={g['il1'] * 1e-6:.6e}",
              f"rout={ROUT:.6e}", f"vsm={VSM:.6e}"]
        lines.append(f".model icefall_sense_{c} icefall_sense_va")
        lines += [f"+ {' '.join(p[i:i + 4])}" for i in range(0, len(p), 4)]
    OUT.write_text("\n".join(lines) + "\n")
    print(f"fit: wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
