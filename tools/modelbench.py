#!/usr/bin/env python3
"""The model bench: the Verilog-A model's trip points against the extracted comparator.

    python3 tools/modelbench.py [--config signoff/icefall_sense.toml] [--vthr 1.0,1.75,2.5]

A command bench (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and
SIGNOFF_VDDL). At each threshold it runs the trip bench's deck (benches/trip.sp, the 100 V/s
ramp up and down through 100 kOhm) twice in folders of its own:
- ext_VTHR: on the comparator that signoff gives (the extracted layout), through the header and
  the netlist, exactly as tools/runbench.py runs the trip bench (the same retries);
- model_VTHR: on the model, the deck's DUT line replaced by the model instance
  `NDUT vin vth out vddh vddl 0 icefall_sense_CORNER` (model/params.inc holds one .model card a
  corner) and the model's OSDI loaded from the configuration's spice.osdi (signoff puts it in
  the .spiceinit of its decks, not in a command bench's header, so this bench reads the key).
Both records are read by tools/trip.py. Prints, for each threshold, each trip minus VTH of both
(mV) and their difference; then, for the datasheet and no row, the delay bench's rising and
falling delays (benches/delay.sp, 50 mV overdrive, VTH 1.75 V) of both; then trip_error_mv, the
largest rising or falling trip difference.
Exits non-zero when any simulation or trip extraction fails, or the corner has no model card.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import ROOT, STDCELL, spiceinit  # noqa: E402
import runbench  # noqa: E402

DECK = ROOT / "benches" / "trip.sp"
DELAY = ROOT / "benches" / "delay.sp"
TPD = re.compile(r"^(tpd_rise_us|tpd_fall_us) = ([-+0-9.eE]+)\s*$", re.M)
PARAMS = ROOT / "model" / "params.inc"
DUT = re.compile(r"^\s*xdut\s", re.I)
TRIP = re.compile(r"^(trip_rise_v|trip_fall_v) = ([-+0-9.eE]+)\s*$", re.M)


def tag(v):
    return f"{v:.2f}".replace(".", "v")


def with_vthr(text, vthr):
    """The deck with `.param vthr` placed after its title and includes (signoff's header gives
    no vthr to this bench: the bench sweeps it)."""
    lines = text.splitlines()
    k = max(i for i, l in enumerate(lines) if l.lower().startswith(".include")) + 1
    return "\n".join(lines[:k] + [f".param vthr={vthr}"] + lines[k:]) + "\n"


def model_deck(deck, header, card, f, extra):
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
    head = [src[0], f".include {header}", f".include {STDCELL}", f".include {PARAMS}"]
    return "\n".join(head + runbench.attempt_lines(body, f, extra)) + "\n"


def tstop(deck):
    """The stop time of the deck's (first) transient, in seconds, for tools/trip.py."""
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
    ap = argparse.ArgumentParser()
    ap.add_argument("--config", default="signoff/icefall_sense.toml")
    ap.add_argument("--vthr", default="1.0,1.75,2.5")
    a = ap.parse_args()
    vthrs = [float(v) for v in a.vthr.split(",") if v.strip()]
    if not vthrs:
        print("modelbench: no threshold to run", file=sys.stderr)
        return 2
    env = os.environ
    try:
        d = pathlib.Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        corner, vddl = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDDL"])
    except KeyError as e:
        print(f"modelbench: {e.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2
    osdi = tomllib.loads((ROOT / a.config).read_text()).get("spice", {}).get("osdi", [])
    if not osdi:
        print(f"modelbench: {a.config} names no spice.osdi", file=sys.stderr)
        return 1
    for o in osdi:
        if not (ROOT / o).is_file():
            print(f"modelbench: {o} is missing (make model)", file=sys.stderr)
            return 1
    card = f"icefall_sense_{corner}"
    if not re.search(rf"^\.model\s+{card}\s", PARAMS.read_text(), re.M | re.I):
        print(f"modelbench: {PARAMS.name} has no card {card}", file=sys.stderr)
        return 1
    def run(kind, deck, folder, vthr):
        """The deck at VTH vthr on the extracted comparator (kind ext) or on the model, in
        SIGNOFF_DIR/folder; returns the finished attempt's log."""
        r = d / folder
        r.mkdir(exist_ok=True)
        if kind == "ext":
            (r / ".spiceinit").write_text(spiceinit())
            text_for = lambda f, x: with_vthr(runbench.deck_text(deck, header, netlist, f, x), vthr)
        else:
            (r / ".spiceinit").write_text(spiceinit() + "".join(f"osdi {ROOT / o}\n" for o in osdi))
            text_for = lambda f, x: with_vthr(model_deck(deck, header, card, f, x), vthr)
        k, how, log = runbench.simulate(r, text_for)
        print(f"* modelbench: {kind} {deck.name} at VTH {vthr} V, attempt {k} ({how})")
        return r, log

    errs = []
    try:
        for vthr in vthrs:
            res = {}
            for kind in ("ext", "model"):
                r, _ = run(kind, DECK, f"{kind}_{tag(vthr)}", vthr)
                res[kind] = trips(r, vddl, vthr)
            t = tag(vthr)
            for i, edge in enumerate(("rise", "fall")):
                e, m = res["ext"][i], res["model"][i]
                errs.append(1e3 * (m - e))
                print(f"ext_{edge}_{t}_mv = {1e3 * (e - vthr):.4f}")
                print(f"model_{edge}_{t}_mv = {1e3 * (m - vthr):.4f}")
                print(f"err_{edge}_{t}_mv = {errs[-1]:.4f}")
        # for the datasheet (no row): the delay bench at VTH 1.75 V on both
        for kind in ("ext", "model"):
            r, log = run(kind, DELAY, f"delay_{kind}", 1.75)
            got = dict(TPD.findall(log))
            if set(got) != {"tpd_rise_us", "tpd_fall_us"}:
                raise runbench.RunFailed(f"the delay deck printed no delays in {r}")
            for name, v in sorted(got.items()):
                print(f"{kind}_{name} = {float(v):.4f}")
    except runbench.RunFailed as e:
        print(f"modelbench: {e}", file=sys.stderr)
        return 1
    print(f"trip_error_mv = {max(abs(e) for e in errs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
