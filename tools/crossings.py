#!/usr/bin/env python3
"""Block benches at the crossings of the operating range."""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from soa import HV_GATE  # noqa: E402
from spicerun import LIMITS, ROOT  # noqa: E402

RUNS = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "icefall_sense.toml"
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.M)
BOLTZMANN_OVER_Q = 8.617333e-5


def spec_row(name, path=LIMITS):
    for row in tomllib.loads(path.read_text())["spec"]:
        if row["name"] == name:
            return row
    raise SystemExit(f"crossings: no row {name!r} in {path.name}")


# limits of the locked rows and the project's own
HYST_MV = (spec_row("hysteresis")["min"], spec_row("hysteresis")["max"])
DELAY_US = spec_row("delay")["max"]
DELAY_STRETCH_US = spec_row("delay_stretch")["max"]
VIN0_MARGIN_V = spec_row("vin0_margin", CONFIG)["min"]

# start-up current budget once running
STARTUP_NA = 5.0

# thresholds of the hysteresis, delay and vin0 rows
VTHS = (1.0, 1.75, 2.5)
DELAY_VTHS = (1.0, 2.5)
STRESS_VTHS = (1.0, 2.5)


@dataclass(frozen=True)
class Crossing:
    name: str
    base: str
    process: str
    passives: str
    vdd: float
    vddl: float
    temp: float

    @property
    def label(self):
        return (f"{self.name.split('_')[0]} ({self.process}, {self.passives},"
                f" {self.vdd:.1f} / {self.vddl:g} V, {self.temp:g} C)")

    def options(self):
        """spicerun's options that turn the base corner into this crossing."""
        return ["--process", self.process, "--res", self.passives, "--cap", self.passives,
                "--hbt", self.passives, "--vdd", f"{self.vdd:g}", "--vddl", f"{self.vddl:g}",
                "--temp", f"{self.temp:g}"]


# X1 and X2 name no VDDL, so each runs at both ends of its range
CROSSINGS = (
    Crossing("X1_1v08", "ss_cold", "ss", "bcs", 3.0, 1.08, 0),
    Crossing("X1_1v32", "ss_cold", "ss", "bcs", 3.0, 1.32, 0),
    Crossing("X2_1v08", "ff_hot", "ff", "wcs", 3.0, 1.08, 0),
    Crossing("X2_1v32", "ff_hot", "ff", "wcs", 3.0, 1.32, 0),
    Crossing("X3", "ff_hot", "ff", "bcs", 3.0, 1.08, 70),
    Crossing("X4", "ss_cold", "ss", "wcs", 3.6, 1.32, 70),
)


@dataclass
class Case:
    blocks: str
    bench: str
    crossing: str
    figures: str
    failures: list

    @property
    def verdict(self):
        return "pass" if not self.failures else "fail: " + "; ".join(self.failures)


@dataclass
class Run:
    ok: bool
    figs: dict
    why: str = ""


def figures(log):
    """Every `name = number` line of a log; a value that does not parse as a finite number is
    kept as NaN, so that a check of it fails."""
    out = {}
    for name, text in FIG.findall(log):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        out[name] = value if math.isfinite(value) else math.nan
    return out


def outcome(returncode, log):
    """A Run from spicerun's status and standard output."""
    figs = figures(log)
    if returncode:
        return Run(False, figs, f"the run failed (exit {returncode})")
    if not figs:
        return Run(False, figs, "the run printed no figure")
    return Run(True, figs)


def need(run, names):
    """The named figures of a run, or the reasons they are missing."""
    if not run.ok:
        return None, [run.why]
    miss = [n for n in names if n not in run.figs]
    bad = [n for n in names if n in run.figs and math.isnan(run.figs[n])]
    if miss or bad:
        return None, [f"no figure {n}" for n in miss] + [f"{n} does not read as a number" for n in bad]
    return [run.figs[n] for n in names], []


def within(name, value, low=None, high=None, unit=""):
    """An empty list when low <= value <= high, else the reason."""
    if low is not None and not value >= low:
        return [f"{name} {value:.4g}{unit} below {low:g}{unit}"]
    if high is not None and not value <= high:
        return [f"{name} {value:.4g}{unit} above {high:g}{unit}"]
    return []


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def bias_i0(run, vdd):
    """I0 (A) at the supply vdd, as model/fit.py reads it, or None."""
    got, _ = need(run, [f"i0_{round(vdd * 10)}_na"])
    return None if got is None else got[0] * 1e-9


def judge_bias(run, vdd):
    names = [f"i0_{round(vdd * 10)}_na", "vddh_i90_v", "isu_30_na", "isu_36_na"]
    got, fails = need(run, names)
    if got is None:
        return "", fails
    i0, v90, isu30, isu36 = got
    shown = (f"I0 {i0:.2f} nA at {vdd:.1f} V, 90 % at VDDH {v90:.3f} V,"
             f" start-up {isu30:.3f} / {isu36:.3f} nA at 3.0 / 3.6 V")

    # loop up below the range, start-up off once running
    fails = within("VDDH at 90 % of I0", v90, high=3.0, unit=" V")
    fails += within("start-up current at 3.0 V", isu30, high=STARTUP_NA, unit=" nA")
    fails += within("start-up current at 3.6 V", isu36, high=STARTUP_NA, unit=" nA")
    fails += within("I0", i0, low=0.0, unit=" nA")
    return shown, fails


def judge_hyst(run, temp):
    names = ["trip_rise_v", "trip_fall_v", "hyst_mv", "mid_mv", "tail_vds_v", "pair_vds_min_v"]
    got, fails = need(run, names)
    if got is None:
        return "", fails
    rise, fall, hyst, mid, tail, pair = got
    shown = (f"trips {rise:.4f} / {fall:.4f} V, hysteresis {hyst:.2f} mV, offset {mid:.3f} mV,"
             f" tail VDS {tail:.3f} V, pair VDS {pair:.3f} V")

    # hysteresis row, then headroom
    ut = thermal_voltage(temp)
    fails = within("hysteresis", hyst, *HYST_MV, unit=" mV")
    fails += within("tail VDS", tail, low=4 * ut + 0.06, unit=" V")
    fails += within("pair VDS", pair, low=4 * ut, unit=" V")
    return shown, fails


def delays(pair_run, shift_run):
    """Rising and falling delay (us) to the standard-cell input: the pair bench's VIN to X,
    plus the shift bench's X to OUT, per edge, as model/fit.py adds them."""
    p, fails = need(pair_run, ["tpd_rise_us", "tpd_fall_us"])
    s, more = need(shift_run, ["t_shift_rise_us", "t_out_rise_us", "t_shift_fall_us", "t_out_fall_us"])
    if p is None or s is None:
        return None, fails + more
    rise = p[0] + s[1] - s[0]
    fall = p[1] + s[3] - s[2]
    return (rise, fall), []


def judge_delay(pair_run, shift_run):
    got, fails = delays(pair_run, shift_run)
    if got is None:
        return "", fails

    # judge the worse edge, and show the stretch
    rise, fall = got
    worst = max(rise, fall)
    stretch = "met" if worst <= DELAY_STRETCH_US else "missed"
    shown = f"rise {rise:.3f} us, fall {fall:.3f} us (stretch {DELAY_STRETCH_US:g} us {stretch})"
    return shown, within("delay", worst, high=DELAY_US, unit=" us")


def judge_shift(run):
    names = ["switches", "t_shift_rise_us", "t_shift_fall_us", "ipu_na", "win_on", "win_off"]
    got, fails = need(run, names)
    if got is None:
        return "", fails
    switches, rise, fall, ipu, win_on, win_off = got
    shown = (f"switches {switches:g}, t_shift {rise:.3f} / {fall:.3f} us, I_pu {ipu:.1f} nA,"
             f" sink on / (I_pu + keeper) {win_on:.2f}, I_pu / sink off {win_off:.2f}")

    # switching both ways, each current winning
    fails = [] if switches == 1 else ["X and OUT do not switch both ways"]
    fails += within("sink on over I_pu and keeper", win_on, low=1.0)
    fails += within("I_pu over the sink's off current", win_off, low=1.0)
    return shown, fails


def judge_stress(run):
    got, fails = need(run, ["offside_below_vddh_v", "offside_b_below_vddh_v", "hv_gate_peak_v"])
    if got is None:
        return "", fails
    below_a, below_b, peak = got
    shown = f"off-side drain below VDDH {below_a:.3f} V (DB {below_b:.3f} V), hv gate peak {peak:.3f} V"

    # vin0 row and the hv gate rating
    fails = within("off-side drain below VDDH", below_a, low=VIN0_MARGIN_V, unit=" V")
    fails += within("hv gate peak", peak, high=HV_GATE, unit=" V")
    return shown, fails


def spicerun(crossing, deck, params, tag):
    """One block run at the crossing, in its own folder; its outcome."""
    # run spicerun with the crossing's overrides
    d = RUNS / crossing.name / tag
    cmd = [sys.executable, str(ROOT / "tools" / "spicerun.py"), crossing.base,
           str(ROOT / "benches" / "blocks" / f"{deck}.sp"), "--dir", str(d), *crossing.options()]
    for k, v in params.items():
        cmd += ["--param", f"{k}={v}"]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)

    # judge the run itself and report
    run = outcome(p.returncode, p.stdout)
    state = "done" if run.ok else run.why
    print(f"crossings: {crossing.name} {tag}: {state}", file=sys.stderr)
    return run


def crossing_cases(c):
    """Every case of one crossing, its runs one after another."""
    cases = []

    def add(blocks, bench, verdict):
        shown, fails = verdict
        cases.append(Case(blocks, bench, c.label, shown, fails))

    # run the bias first, since the other benches take its I0
    bias = spicerun(c, "bias_startup", {}, "bias_startup")
    add("bias", "bias_startup", judge_bias(bias, c.vdd))
    i0 = bias_i0(bias, c.vdd)

    def on_bias(deck, params, tag):
        if i0 is None or i0 <= 0:
            return Run(False, {}, "no I0 from this crossing's bias_startup")
        return spicerun(c, deck, {**params, "i0": f"{i0:.6e}"}, tag)

    # run pair and gain at each threshold of the hysteresis row
    trips = {}
    for vthr in VTHS:
        run = on_bias("pair_hyst", {"vthr": vthr}, f"pair_hyst_{vthr:g}")
        add("pair, gain", f"pair_hyst VTH {vthr:g} V", judge_hyst(run, c.temp))
        trips[vthr] = need(run, ["trip_rise_v", "trip_fall_v"])[0]

    # run shift and out
    shift = on_bias("shift_tshift", {}, "shift_tshift")
    add("shift, out", "shift_tshift", judge_shift(shift))

    # time the delay at each threshold of the delay row, from this crossing's trips
    for vthr in DELAY_VTHS:
        if trips[vthr] is None:
            run = Run(False, {}, f"no trips from pair_hyst at VTH {vthr:g} V")
        else:
            vr, vf = trips[vthr]
            run = on_bias("pair_delay", {"vthr": vthr, "vr": vr, "vf": vf}, f"pair_delay_{vthr:g}")
        add("pair, gain, shift, out", f"pair_delay VTH {vthr:g} V + shift_tshift", judge_delay(run, shift))

    # hold VIN at 0 V where VDDH is at its top
    if c.vdd >= 3.6:
        for vthr in STRESS_VTHS:
            run = on_bias("pair_stress", {"vthr": vthr}, f"pair_stress_{vthr:g}")
            add("pair, gain", f"pair_stress VTH {vthr:g} V", judge_stress(run))
    return cases


def table(cases):
    lines = ["| block | bench | crossing | figures | verdict |", "|---|---|---|---|---|"]
    lines += [f"| {c.blocks} | {c.bench} | {c.crossing} | {c.figures} | {c.verdict} |" for c in cases]
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser(
        description=__doc__,
        epilog="Runs bias_startup, pair_hyst, pair_delay, shift_tshift (and pair_stress at VDDH 3.6 V) "
               "through tools/spicerun.py at X1 (ss, passives bcs, 3.0 V, 0 C), X2 (ff, passives wcs, "
               "3.0 V, 0 C), each at VDDL 1.08 and 1.32 V, X3 (ff, bcs, 3.0 V, 1.08 V, 70 C) and X4 "
               "(ss, wcs, 3.6 V, 1.32 V, 70 C), two runs at a time, into build/crossings/. Prints one "
               "table and exits non-zero when any case fails.")
    ap.add_argument("--only", help="comma-separated crossing names (default: all)")
    a = ap.parse_args()
    chosen = [c for c in CROSSINGS if not a.only or c.name in a.only.split(",")]
    if not chosen:
        print(f"crossings: no crossing named {a.only}", file=sys.stderr)
        return 2

    # one crossing's chain a worker, two workers
    with ThreadPoolExecutor(2) as pool:
        cases = [case for group in pool.map(crossing_cases, chosen) for case in group]

    # print the table, count the failures
    print(table(cases))
    failed = [c for c in cases if c.failures]
    print(f"crossings: {len(cases)} cases, {len(failed)} failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
