#!/usr/bin/env python3
"""Model card fit from block runs."""
import datetime
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "model" / "params.inc"
CONFIG = "signoff/icefall_sense.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
VTHS = (1.0, 1.75, 2.5)
VSM = 0.1e-3          # width of the decision's tanh (V)
ROUT = 10e3           # output resistance (ohm)
VRW = 2e-3            # width of the release's tanh (V)
VRK = 0.05            # knee width of the release level's smooth maximum (V)
RELEASES = {1.0: "vrel_1v0_v", 2.5: "vrel_2v5_v"}   # ready_level's figures by VTH (V)
CARD = "card.inc"     # the card a model bench run writes in its folder


def need(figs, names, what):
    miss = [n for n in names if n not in figs]
    if miss:
        raise RuntimeError(f"{what} printed no {', '.join(miss)}")
    return [figs[n] for n in names]


def fold(h, vsm=VSM):
    """Distance of each model trip inside the band of hysteresis parameter h."""
    r = math.sqrt(1.0 - 2.0 * vsm / h)
    return h * (1.0 - r) / 2.0 + vsm * math.atanh(r)


def card_hys(h_block):
    """Hysteresis parameter whose folded trips lie h_block apart."""
    if h_block <= 4.0 * VSM:
        raise RuntimeError(f"block hysteresis {1e3 * h_block:.3f} mV leaves the model no latch")
    h = h_block
    for _ in range(50):
        h = h_block + 2.0 * fold(h)
    return h


def smooth_max(a, b, k=VRK):
    """The model's release level: the larger of a and b, k wide at the knee."""
    return 0.5 * (a + b + math.sqrt((a - b) ** 2 + k * k))


def smooth_max_inverse(m, b, k=VRK):
    """The a for which smooth_max(a, b) = m, with m above b."""
    return m - k * k / (4.0 * (m - b))


def release(vrel):
    """vrb and vrh from the ready block's releases at VTH 1.0 and 2.5 V.

    The pair's headroom sets the release at VTH 2.5 V, so vrh comes from it; the bias's start
    sets it at VTH 1.0 V, so vrb comes from that one. Each is taken back through the smooth
    maximum, which would otherwise lift the model's release by up to VRK/2, so that the model
    releases at both block figures."""
    lo, hi = vrel[1.0], vrel[2.5]

    # check for a floor under the headroom line
    if hi - lo < VRK / 2 or (lo - 1.0) - (hi - 2.5) < VRK / 2:
        raise RuntimeError(f"ready releases {lo:.4f} V (VTH 1.0 V) and {hi:.4f} V (VTH 2.5 V)"
                           " show no bias floor under the headroom line")

    # solve both levels together
    vrb, vrh = lo, hi - 2.5
    for _ in range(50):
        vrh = smooth_max_inverse(hi, vrb) - 2.5
        vrb = smooth_max_inverse(lo, 1.0 + vrh)
    return vrb, vrh


def measure(run, idd, vdd):
    """Block figures at one corner.

    run(deck, params, tag) runs a block deck and returns its figures; idd() returns the
    whole comparator's rail currents (uA): VDDH and VDDL, each with OUT low and high."""
    # bias current at the corner's VDDH
    b = run("benches/blocks/bias_startup.sp", {}, "bias")
    i0 = need(b, [f"i0_{round(vdd * 10)}_na"], "bias_startup")[0] * 1e-9

    # trips of pair and gain at three thresholds
    rows = {}
    for vthr in VTHS:
        h = run("benches/blocks/pair_hyst.sp", {"vthr": vthr, "i0": f"{i0:.6e}"}, f"hyst_{vthr}")
        rows[vthr] = need(h, ["trip_rise_v", "trip_fall_v"], f"pair_hyst at VTH {vthr}")

    # delay: pair to X, then X to OUT through shift and out
    vr, vf = rows[1.75]
    pd = run("benches/blocks/pair_delay.sp", {"vthr": 1.75, "i0": f"{i0:.6e}", "vr": vr, "vf": vf},
             "pair_delay")
    pr, pf = need(pd, ["tpd_rise_us", "tpd_fall_us"], "pair_delay")
    sh = run("benches/blocks/shift_tshift.sp", {"i0": f"{i0:.6e}"}, "shift")
    sw, sxr, sor, sxf, sof = need(sh, ["switches", "t_shift_rise_us", "t_out_rise_us",
                                       "t_shift_fall_us", "t_out_fall_us"], "shift_tshift")
    if sw != 1:
        raise RuntimeError("shift_tshift did not switch")

    # VDDH at which the ready block releases, on the whole comparator
    ready = run("benches/blocks/ready_level.sp", {}, "ready")
    vrel = dict(zip(RELEASES, need(ready, list(RELEASES.values()), "ready_level")))

    ih0, ih1, il0, il1 = idd()
    return dict(i0=i0, rows=rows, pr=pr, pf=pf, xr=sor - sxr, xf=sof - sxf,
                dr=(pr + sor - sxr) * 1e-6, df=(pf + sof - sxf) * 1e-6,
                vrel=vrel, ih0=ih0, ih1=ih1, il0=il0, il1=il1)


def params(g):
    """The card's parameters from the block figures."""
    vos = [(r + f) / 2 - v for v, (r, f) in zip(VTHS, (g["rows"][v] for v in VTHS))]
    hys = [r - f for r, f in (g["rows"][v] for v in VTHS)]
    p = {f"vos{i + 1}": v for i, v in enumerate(vos)}
    p.update({f"hys{i + 1}": card_hys(h) for i, h in enumerate(hys)})
    # one pole per edge: a step response crosses one half at tau*ln 2
    p.update(tau_r=g["dr"] / math.log(2), tau_f=g["df"] / math.log(2))
    p.update(ih0=g["ih0"] * 1e-6, ih1=g["ih1"] * 1e-6, il0=g["il0"] * 1e-6, il1=g["il1"] * 1e-6,
             rout=ROUT, vsm=VSM)
    vrb, vrh = release(g["vrel"])
    p.update(vrb=vrb, vrh=vrh, vrw=VRW, vrk=VRK)
    return p


def figures(g):
    """Fitted figures that the model bench prints (name, value)."""
    r, f = g["rows"][1.75]
    p = params(g)
    out = [("i0_na", g["i0"] * 1e9), ("hyst_mv", 1e3 * (r - f)), ("vos_mv", 1e3 * ((r + f) / 2 - 1.75))]
    for i, v in enumerate(VTHS):
        r, f = g["rows"][v]
        tag = f"{v:.2f}".replace(".", "v")
        out += [(f"hyst_{tag}_mv", 1e3 * (r - f)), (f"card_hys_{tag}_mv", 1e3 * p[f"hys{i + 1}"])]
    out += [("tau_rise_us", 1e6 * p["tau_r"]), ("tau_fall_us", 1e6 * p["tau_f"]),
            ("delay_rise_us", 1e6 * g["dr"]), ("delay_fall_us", 1e6 * g["df"]),
            ("idd_vddh_lo_ua", g["ih0"]), ("idd_vddh_hi_ua", g["ih1"]),
            ("idd_vddl_lo_ua", g["il0"]), ("idd_vddl_hi_ua", g["il1"])]
    out += [(name, g["vrel"][v]) for v, name in RELEASES.items()]
    out += [("card_vrb_v", p["vrb"]), ("card_vrh_v", p["vrh"])]
    return out


def card(corner, g):
    """One corner's .model card, its block figures as comments above it."""
    lines = [f"* {corner}: I0 {g['i0'] * 1e9:.2f} nA (bias_startup)"]
    for v in VTHS:
        r, f = g["rows"][v]
        h = r - f
        lines.append(f"*   VTH {v}: trips {r:.6f} / {f:.6f} V, offset {1e3 * ((r + f) / 2 - v):.3f} mV,"
                     f" hysteresis {1e3 * h:.3f} mV (card {1e3 * card_hys(h):.3f} mV)")
    lines.append(f"*   delay rise {g['dr'] * 1e6:.3f} us = {g['pr']:.3f} (pair) + {g['xr']:.3f} (shift, out),"
                 f" fall {g['df'] * 1e6:.3f} us = {g['pf']:.3f} + {g['xf']:.3f}")
    lines.append(f"*   idd VDDH {g['ih0']:.4f} / {g['ih1']:.4f} uA, VDDL {g['il0']:.4f} / {g['il1']:.4f} uA"
                 " (OUT low / high)")
    lines.append(f"*   ready at VDDH {g['vrel'][1.0]:.4f} V (VTH 1.0 V), {g['vrel'][2.5]:.4f} V (VTH 2.5 V)"
                 " (ready_level)")
    p = [f"{k}={v:.6e}" for k, v in params(g).items()]
    lines.append(f".model icefall_sense_{corner} icefall_sense_va")
    lines += [f"+ {' '.join(p[i:i + 4])}" for i in range(0, len(p), 4)]
    return "\n".join(lines) + "\n"


def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True, cwd=ROOT).stdout.strip()


def main():
    # run the model bench at every corner; each run fits its own card
    cmd = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "--samples", "0", "-j", "3"]
    print("fit: " + " ".join(cmd), file=sys.stderr)
    p = subprocess.run(cmd, cwd=ROOT)
    if p.returncode:
        raise SystemExit("fit: the model bench failed")

    # gather the cards
    runs = ROOT / "build" / "signoff" / "icefall_sense.sim.model" / "spec" / "model"
    cards = []
    for c in CORNERS:
        f = runs / c / CARD
        if not f.is_file():
            raise SystemExit(f"fit: no card at {f}")
        cards.append(f.read_text())
    dirty = git("status", "--porcelain", "--", "cells", "benches", "layout", "model", "tools")
    head = (f"* Generated by `make fit` (python3 model/fit.py: the model bench at {', '.join(CORNERS)})"
            f" on {datetime.date.today()} at commit {git('rev-parse', '--short', 'HEAD') or 'unknown'}"
            + (" with uncommitted changes" if dirty else "") + "; do not edit.\n")
    OUT.write_text(head + "".join(cards))
    print(f"fit: wrote {OUT.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
