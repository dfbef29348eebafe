#!/usr/bin/env python3
"""Model bench: fit at the corner, then trips against the extracted comparator."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import ROOT, STDCELL, spiceinit  # noqa: E402
import runbench  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

DECK = ROOT / "benches" / "trip.sp"
DELAY = ROOT / "benches" / "delay.sp"
IDD = ROOT / "benches" / "idd.sp"
PARAMS = ROOT / "model" / "params.inc"
DUT = re.compile(r"^\s*xdut\s", re.I)
TRIP = re.compile(r"^(trip_rise_v|trip_fall_v) = ([-+0-9.eE]+)\s*$", re.M)
TPD = re.compile(r"^(tpd_rise_us|tpd_fall_us) = ([-+0-9.eE]+)\s*$", re.M)
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


def log(msg):
    print(f"modelbench: {msg}", file=sys.stderr, flush=True)


def tag(v):
    return f"{v:.2f}".replace(".", "v")


def with_vthr(text, vthr):
    """The deck with `.param vthr` after its includes (the bench sweeps it)."""
    lines = text.splitlines()
    k = max(i for i, l in enumerate(lines) if l.lower().startswith(".include")) + 1
    return "\n".join(lines[:k] + [f".param vthr={vthr}"] + lines[k:]) + "\n"


def model_deck(deck, header, card, f, extra, params=PARAMS):
    """A bench deck with the model in place of the comparator (same sources, load, steps)."""
    src = deck.read_text().splitlines()
    body, n = [], 0
    for l in src[1:]:
        if l.lower().strip().startswith(".include") and "icefall_sense.sp" in l.lower():
            continue
        if DUT.match(l):
            tok = l.split()
            if tok[-1].lower() != "icefall_sense" or len(tok) != 8:
                raise SystemExit(f"modelbench: unexpected DUT line in {deck.name}: {l}")
            l = "NDUT " + " ".join(tok[1:7]) + f" {card}"
            n += 1
        body.append(l)
    if n != 1:
        raise SystemExit(f"modelbench: {deck.name} has {n} DUT lines, expected 1")
    head = [src[0], f".include {header}", f".include {STDCELL}", f".include {params}"]
    return "\n".join(head + runbench.attempt_lines(body, f, extra)) + "\n"


def block_deck(deck, header, params, f, extra):
    """A block deck on the corner's header, its parameters after it."""
    src = deck.read_text().splitlines()
    head = [src[0], f".include {header}", f".include {STDCELL}"]
    head += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(head + runbench.attempt_lines(src[1:], f, extra)) + "\n"


def tstop(deck):
    """Stop time of the deck's first transient (s)."""
    for l in deck.read_text().splitlines():
        tok = l.split()
        if tok and tok[0].lower() == "tran" and len(tok) >= 3:
            m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(m|u|n)?s?", tok[2].lower())
            if m:
                return float(m.group(1)) * {None: 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}[m.group(2)]
    raise SystemExit(f"modelbench: no tran line with a stop time in {deck.name}")


def trips(d, vddl, vthr):
    q = subprocess.run([sys.executable, str(ROOT / "tools" / "trip.py"), str(d / "trip.raw"),
                        "--vddl", str(vddl), "--vthr", str(vthr), "--tstop", str(tstop(DECK))],
                       capture_output=True, text=True)
    if q.returncode:
        raise runbench.RunFailed(f"trip.py failed on {d}: {q.stdout.strip()} {q.stderr.strip()}")
    got = dict((k, float(v)) for k, v in TRIP.findall(q.stdout))
    if set(got) != {"trip_rise_v", "trip_fall_v"}:
        raise runbench.RunFailed(f"trip.py printed no trips for {d}: {q.stdout.strip()}")
    return got["trip_rise_v"], got["trip_fall_v"]


def main():
    ap = argparse.ArgumentParser(description="The model bench, a command bench of signoff.")
    ap.add_argument("--config", default="signoff/icefall_sense.toml")
    ap.add_argument("--vthr", default="1.0,1.75,2.5")
    ap.add_argument("--delay", action="store_true",
                    help="compare the delays at VTH 1.75 V in place of the trips (for the datasheet)")
    a = ap.parse_args()
    vthrs = [] if a.delay else [float(v) for v in a.vthr.split(",") if v.strip()]
    if not vthrs and not a.delay:
        log("no threshold to run")
        return 2
    env = os.environ
    try:
        d, header, netlist = runbench.signoff_env()
        corner, vdd, vddl = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDL"])
    except KeyError as e:
        log(f"{e.args[0]} is not set (run through signoff)")
        return 2
    osdi = tomllib.loads((ROOT / a.config).read_text()).get("spice", {}).get("osdi", [])
    if not osdi:
        log(f"{a.config} names no spice.osdi")
        return 1
    for o in osdi:
        if not (ROOT / o).is_file():
            log(f"{o} is missing (make model)")
            return 1
    name = f"icefall_sense_{corner}"

    def run(kind, text_for, folder, what):
        """Run one deck in SIGNOFF_DIR/folder; its finished attempt's log."""
        r = d / folder
        r.mkdir(parents=True, exist_ok=True)
        init = spiceinit(ROOT)
        if kind == "model":
            init += "".join(f"osdi {ROOT / o}\n" for o in osdi)
        (r / ".spiceinit").write_text(init)
        k, how, text = runbench.simulate(r, text_for)
        print(f"* modelbench: {what} in {folder}, attempt {k} ({how})")
        log(f"{what} done (attempt {k})")
        return r, text

    def block(deck, params, label):
        _, text = run("block", lambda f, x: block_deck(ROOT / deck, header, params, f, x),
                      f"blocks/{label}", pathlib.Path(deck).name)
        return {k: float(v) for k, v in FIG.findall(text)}

    def idd():
        _, text = run("ext", lambda f, x: runbench.deck_text(IDD, header, netlist, f, x), "idd",
                      "idd.sp on the extracted comparator")
        figs = {k: float(v) for k, v in FIG.findall(text)}
        return fit.need(figs, ["vddh_ua_lo", "vddh_ua_hi", "vddl_ua_lo", "vddl_ua_hi"], "idd")

    def ext_text(deck, vthr):
        return lambda f, x: with_vthr(runbench.deck_text(deck, header, netlist, f, x), vthr)

    def model_text(deck, vthr, card):
        return lambda f, x: with_vthr(model_deck(deck, header, name, f, x, card), vthr)

    errs, jobs = [], {}
    with ThreadPoolExecutor(2) as pool:
        try:
            # start the extracted runs, which need no card
            if a.delay:
                jobs[("ext", "delay")] = pool.submit(run, "ext", ext_text(DELAY, 1.75), "delay_ext",
                                                     "ext delay.sp at VTH 1.75 V")
            for vthr in vthrs:
                jobs[("ext", vthr)] = pool.submit(run, "ext", ext_text(DECK, vthr), f"ext_{tag(vthr)}",
                                                  f"ext trip.sp at VTH {vthr} V")

            # fit the card from block runs at this corner
            log(f"fitting {name} from block runs")
            g = fit.measure(block, idd, vdd)
            card = d / fit.CARD
            card.write_text(fit.card(corner, g))
            for k, v in fit.figures(g):
                print(f"{k} = {v:.4f}")

            # run the model through the same decks
            if a.delay:
                jobs[("model", "delay")] = pool.submit(run, "model", model_text(DELAY, 1.75, card),
                                                       "delay_model", "model delay.sp at VTH 1.75 V")
            for vthr in vthrs:
                jobs[("model", vthr)] = pool.submit(run, "model", model_text(DECK, vthr, card),
                                                    f"model_{tag(vthr)}", f"model trip.sp at VTH {vthr} V")

            # compare trips
            for vthr in vthrs:
                res = {kind: trips(jobs[(kind, vthr)].result()[0], vddl, vthr) for kind in ("ext", "model")}
                t = tag(vthr)
                for i, edge in enumerate(("rise", "fall")):
                    e, m = res["ext"][i], res["model"][i]
                    errs.append(1e3 * (m - e))
                    print(f"ext_{edge}_{t}_mv = {1e3 * (e - vthr):.4f}")
                    print(f"model_{edge}_{t}_mv = {1e3 * (m - vthr):.4f}")
                    print(f"err_{edge}_{t}_mv = {errs[-1]:.4f}")

            # print both delays at VTH 1.75 V
            for kind in ("ext", "model") if a.delay else ():
                r, text = jobs[(kind, "delay")].result()
                got = dict(TPD.findall(text))
                if set(got) != {"tpd_rise_us", "tpd_fall_us"}:
                    raise runbench.RunFailed(f"the delay deck printed no delays in {r}")
                for k, v in sorted(got.items()):
                    print(f"{kind}_{k} = {float(v):.4f}")
        except (runbench.RunFailed, RuntimeError) as e:
            for j in jobs.values():
                j.cancel()
            log(str(e))
            return 1
    if errs:
        print(f"trip_error_mv = {max(abs(e) for e in errs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
