#!/usr/bin/env python3
"""Run a deck at one corner."""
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

# corner keys that the command line may replace, in the order of the run folder's name
CROSSABLE = ("process", "res", "cap", "hbt", "vdd", "vddl")


def spiceinit(sourcepath=None):
    """The .spiceinit of a run folder."""
    # one thread, the kit's OSDI models
    text = ("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
            + "".join(f"osdi {OSDI}/{m}.osdi\n" for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))

    # resolve a deck's `.include cells/...` from the project's root
    if sourcepath:
        text += f"setcs sourcepath = ( $sourcepath '{sourcepath}' )\n"
    return text


def corner(name):
    for c in tomllib.loads(LIMITS.read_text())["corner"]:
        if c["name"] == name:
            return c
    raise SystemExit(f"spicerun: no corner {name!r} in {LIMITS.name}")


def crossed(c, **changes):
    """A copy of corner c with the given keys of CROSSABLE replaced (None keeps the corner's)."""
    out = dict(c)
    out["params"] = dict(c.get("params", {}))
    for key, value in changes.items():
        if key not in CROSSABLE:
            raise SystemExit(f"spicerun: {key!r} is not a corner key that can be replaced")
        if value is None:
            continue
        if key == "vddl":
            out["params"]["vddl"] = value
        else:
            out[key] = value
    return out


def change_tag(key, value):
    if key == "process":
        return value
    return f"{key}{value:g}" if isinstance(value, float) else f"{key}{value}"


def header(c, params, seed, temp=None):
    mm = "_mismatch" if seed is not None else ""
    res = c.get("res", "typ")
    cap = c.get("cap", "typ")
    hbt = c.get("hbt", "typ")
    p = c["process"]

    # models, standard cells, seed, temperature and supplies
    lines = [
        f"* spicerun: corner {c['name']} ({p}, {c['vdd']} V, {c['temp'] if temp is None else temp} C, res {res})",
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

    # corner parameters, then the command line's
    allp = dict(c.get("params", {}))
    allp.update(params)
    lines += [f".param {k}={v}" for k, v in allp.items()]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(
        description=__doc__,
        epilog="The corner comes from the locked limits file, as signoff sim uses it, and the options "
               "above replace parts of it. Prints what ngspice prints and exits non-zero when "
               "ngspice fails or its log holds an error.")
    ap.add_argument("corner", help="corner name of the locked limits file (tt, ss_cold, ff_hot)")
    ap.add_argument("deck", help="ngspice deck, for example benches/blocks/pair_hyst.sp")
    ap.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                    help="a .param after the corner's (repeatable)")
    ap.add_argument("--dir", help="run folder (default build/blocks/DECK/TAG)")
    ap.add_argument("--seed", type=int,
                    help="the kit's mismatch libraries with this seed, one sample (default: mean models)")
    ap.add_argument("--temp", type=float, help="override the corner's temperature (C)")
    ap.add_argument("--process", choices=("tt", "ss", "ff"),
                    help="override the corner's MOS and diode process")
    for key in ("res", "cap", "hbt"):
        ap.add_argument(f"--{key}", choices=("typ", "bcs", "wcs"),
                        help=f"override the corner's {key} corner")
    ap.add_argument("--vdd", type=float, help="override the corner's VDDH (V)")
    ap.add_argument("--vddl", type=float, help="override the corner's VDDL (V)")
    a = ap.parse_args()
    params = dict(kv.split("=", 1) for kv in a.param)
    changes = {key: getattr(a, key) for key in CROSSABLE}
    c = crossed(corner(a.corner), **changes)

    # name the run folder after the corner and what replaces it
    deck = pathlib.Path(a.deck).resolve()
    tag = "_".join([a.corner] + [change_tag(k, v) for k, v in changes.items() if v is not None]
                   + [f"{k}{v}" for k, v in params.items()]
                   + ([f"t{a.temp:g}"] if a.temp is not None else []))
    run = pathlib.Path(a.dir) if a.dir else ROOT / "build" / "blocks" / deck.stem / tag
    run.mkdir(parents=True, exist_ok=True)

    # write the title line, the corner header, then the rest of the deck
    text = deck.read_text().splitlines(keepends=True)
    (run / "run.sp").write_text(text[0] + header(c, params, a.seed, a.temp) + "".join(text[1:]))
    (run / ".spiceinit").write_text(spiceinit(ROOT))

    # run ngspice and keep its log
    sys.stderr.write(f"spicerun: {deck.name} at {tag} in {run}\n")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run / "run.log").write_text(log)
    sys.stdout.write(log)

    # fail on ngspice's status or any error line
    bad = [l for l in log.splitlines() if re.match(r"^error\b", l, re.I) or "simulation interrupted" in l.lower() or "aborted" in l.lower()]
    if p.returncode or bad:
        sys.stderr.write(f"spicerun: failed ({p.returncode}): {bad[:3]}\n")
        return p.returncode or 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
