#!/usr/bin/env python3
"""Run one ngspice deck at one corner of the specification, outside signoff.

For block benches while designing (benches/blocks/). The corner is read from the locked
limits file, so the process, supplies, temperature and res/cap/hbt corners are the same ones
that `signoff sim` uses. The deck's own `.include cells/...` lines are resolved from the
project's root through ngspice's sourcepath.

    python3 tools/spicerun.py CORNER DECK [--param NAME=VALUE ...] [--dir RUNDIR] [--seed N] [--temp C]

--seed N selects the kit's mismatch libraries with that seed (one sample); without it the
corner's mean models are used. Prints what ngspice prints; exits with ngspice's status, and
non-zero when the log holds an error.
"""
import argparse
import re
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "icefall_sense.limits.toml"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def spiceinit(sourcepath=None):
    """The .spiceinit of a run folder: one thread, the kit's OSDI models, and optionally the
    project's root on ngspice's sourcepath. Shared with runbench.py."""
    text = ("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
            + "".join(f"osdi {OSDI}/{m}.osdi\n" for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    if sourcepath:
        text += f"setcs sourcepath = ( $sourcepath '{sourcepath}' )\n"
    return text


def corner(name):
    for c in tomllib.loads(LIMITS.read_text())["corner"]:
        if c["name"] == name:
            return c
    raise SystemExit(f"spicerun: no corner {name!r} in {LIMITS.name}")


def header(c, params, seed, temp=None):
    mm = "_mismatch" if seed is not None else ""
    res = c.get("res", "typ")
    cap = c.get("cap", "typ")
    hbt = c.get("hbt", "typ")
    p = c["process"]
    lines = [
        f"* spicerun: corner {c['name']} ({p}, {c['vdd']} V, {c['temp']} C, res {res})",
        f".lib {MODELS}/cornerMOSlv.lib mos_{p}{mm}",
        f".lib {MODELS}/cornerMOShv.lib mos_{p}{mm}",
        f".lib {MODELS}/cornerRES.lib res_{res}{mm}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{mm}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{mm}",
        f".lib {MODELS}/cornerDIO.lib dio_{p}",
        f".include {STDCELL}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd']}",
    ]
    allp = dict(c.get("params", {}))
    allp.update(params)
    lines += [f".param {k}={v}" for k, v in allp.items()]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("deck")
    ap.add_argument("--param", action="append", default=[])
    ap.add_argument("--dir")
    ap.add_argument("--seed", type=int)
    ap.add_argument("--temp", type=float, help="override the corner's temperature (C)")
    a = ap.parse_args()
    params = dict(kv.split("=", 1) for kv in a.param)
    deck = pathlib.Path(a.deck).resolve()
    tag = "_".join([a.corner] + [f"{k}{v}" for k, v in params.items()] + ([f"t{a.temp:g}"] if a.temp is not None else []))
    run = pathlib.Path(a.dir) if a.dir else ROOT / "build" / "blocks" / deck.stem / tag
    run.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().splitlines(keepends=True)
    # title line first, then the corner header, then the rest of the deck
    (run / "run.sp").write_text(text[0] + header(corner(a.corner), params, a.seed, a.temp) + "".join(text[1:]))
    (run / ".spiceinit").write_text(spiceinit(ROOT))
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run / "run.log").write_text(log)
    sys.stdout.write(log)
    bad = [l for l in log.splitlines() if re.match(r"^error\b", l, re.I) or "simulation interrupted" in l.lower() or "aborted" in l.lower()]
    if p.returncode or bad:
        sys.stderr.write(f"spicerun: failed ({p.returncode}): {bad[:3]}\n")
        return p.returncode or 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
