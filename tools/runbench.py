#!/usr/bin/env python3
"""Run one bench deck for signoff (a command bench), with the netlist that signoff gives.

    python3 tools/runbench.py benches/BENCH.sp [--post "COMMAND"]

signoff sets SIGNOFF_DIR, SIGNOFF_HEADER (the corner's models, temperature, seed and
parameters) and SIGNOFF_NETLIST (the cells it simulates: schematic, or extracted layout).
The deck stays a plain ngspice deck (tools/spicerun.py runs the same file by hand). Its
`.include cells/icefall_sense.sp` is replaced by what SIGNOFF_NETLIST lacks: where signoff
simulates the five blocks (schematic), the top wrapper of cells/icefall_sense.sp; where it
simulates the drawn comparator, nothing, since the netlist holds `icefall_sense` itself. That
netlist is flat, each inner net named as in the schematic with '_' for the hierarchy's '.'
(xs.x becomes xs_x), so the deck's references to inner nets of a block, such as
v(xdut1.xs.x), are written v(xdut1.xs_x) there.

Why a runner: the kit's PSP models in ngspice 45 stop at random with "Timestep too small"
(the step falls to 1e-18 s) at a switching event in one run in four to ten, whatever the
tolerances (doc/failures.md). A run that stops so is run again, in the fixed order of
ATTEMPTS below: a smaller maximum step, a tighter reltol, the trapezoidal method, then more
shunt conductance (1 pS a node) and gmin; the attempt that finished is printed. Tolerances are
never loosened. Any other ngspice error, a run that ends with no figure where no post command
prints one, or every attempt stopping, fails (exit 1).

Prints the deck's figures (`name = number` lines of its log) and then the post command's.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import ROOT, STDCELL, spiceinit  # noqa: E402

# attempts: (max-step factor, extra .option line or None); tolerances are never loosened
ATTEMPTS = [
    (1.0, None), (0.9, None), (0.8, None),
    (1.0, "reltol=1e-4"), (0.7, "reltol=1e-4"),
    (1.0, "method=trap"),
    (1.0, "rshunt=1e12"), (0.5, "rshunt=1e12 gmin=1e-11"),
]
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
ERR = re.compile(r"^(error\b|.*\berror:)|simulation interrupted|aborted", re.I)
STALL = re.compile(r"timestep too small", re.I)


def top_wrapper():
    """cells/icefall_sense.sp without its .include lines (the blocks come from the netlist)."""
    text = (ROOT / "cells" / "icefall_sense.sp").read_text().splitlines()
    return [l for l in text if not l.lower().lstrip().startswith(".include")]


def scale_tran(line, f):
    """`tran tstep tstop [tstart [tmax]] [uic]`: scale tmax by f."""
    tok = line.split()
    nums = [i for i, t in enumerate(tok[1:], 1) if t.lower() != "uic"]
    if len(nums) >= 4 and f != 1.0:
        i = nums[3]
        m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([a-z]*)", tok[i].lower())
        if not m:
            raise SystemExit(f"runbench: cannot read the max step of: {line}")
        tok[i] = f"{float(m.group(1)) * f:.6g}{m.group(2)}"
    return " ".join(tok)


BLOCK_NET = re.compile(r"\b(xdut\d*)\.(x[a-z0-9]+)\.([a-z0-9_]+)", re.I)


def top_body(text):
    """The lines of `.subckt icefall_sense` in a netlist, or None where it has none."""
    m = re.search(r"^\s*\.subckt\s+icefall_sense\b(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    return m.group(1) if m else None


def netlist_kind(text):
    """'blocks' (the five leaf blocks, no top), 'hier' (icefall_sense made of block instances)
    or 'flat' (icefall_sense extracted from the layout, devices only)."""
    body = top_body(text)
    if body is None:
        return "blocks"
    return "hier" if re.search(r"^\s*x\S*\s.*\bicefall_(bias|pair|gain|shift|out)\b", body, re.I | re.M) else "flat"


def flat_nets(text):
    """Lower-case node names of the extracted icefall_sense (its ports and every device or
    capacitor terminal), to check the deck's inner-net references against."""
    nets = set()
    for line in top_body(text).splitlines():
        nets.update(t.lower() for t in line.split() if "=" not in t)
    return nets


def deck_text(deck, header, netlist, f, extra):
    lines = deck.read_text().splitlines()
    ntext = pathlib.Path(netlist).read_text()
    kind = netlist_kind(ntext)
    if kind == "flat":
        # an inner net that the extraction does not hold would leave a .ic or a probe without
        # effect or figure: fail instead
        nets = flat_nets(ntext)
        missing = sorted({f"{b}_{c}".lower() for _, b, c in BLOCK_NET.findall("\n".join(lines))}
                         - nets)
        if missing:
            raise SystemExit(f"runbench: the extracted netlist has no net {', '.join(missing)}")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    if "sg13g2_inv_1" not in ntext:
        out.append(f".include {STDCELL}")
    body = []
    for l in lines[1:]:
        low = l.lower().strip()
        if low.startswith(".include") and "icefall_sense.sp" in low:
            if kind == "blocks":
                body += top_wrapper()
            continue
        body.append(BLOCK_NET.sub(r"\1.\2_\3", l) if kind == "flat" else l)
    return "\n".join(out + attempt_lines(body, f, extra)) + "\n"


def attempt_lines(body, f, extra):
    """A deck's lines as one attempt of ATTEMPTS runs them: the control section's `tran` with
    its maximum step scaled by f, and the attempt's extra .option line after each .option."""
    out, ctl = [], False
    for l in body:
        low = l.lower().strip()
        if low.startswith(".control"):
            ctl = True
        elif low.startswith(".endc"):
            ctl = False
        out.append(scale_tran(l, f) if ctl and low.startswith("tran ") else l)
        if extra and low.startswith(".option"):
            out.append(f".option {extra}")
    return out


class RunFailed(Exception):
    pass


def simulate(d, text_for, deck="run.sp"):
    """Write the deck text_for(f, extra) into folder d and run it through ATTEMPTS until one
    finishes. Returns (attempt number, description, log); raises RunFailed on any other
    ngspice error or when every attempt stops."""
    for k, (f, extra) in enumerate(ATTEMPTS, 1):
        how = f"max step x{f}" + (f", .option {extra}" if extra else "")
        (d / deck).write_text(text_for(f, extra))
        p = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
        log = p.stdout + p.stderr
        (d / f"ngspice_{k}.log").write_text(log)
        if STALL.search(log):
            print(f"* runbench: attempt {k} stopped on 'timestep too small' ({how})")
            continue
        bad = [l for l in log.splitlines() if ERR.search(l) and not FIG.match(l)]
        if p.returncode or bad:
            raise RunFailed(f"ngspice failed ({p.returncode}) in {d}: {bad[:3]}")
        return k, how, log
    raise RunFailed(f"all {len(ATTEMPTS)} attempts stopped on 'timestep too small' in {d}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--post")
    a = ap.parse_args()
    try:
        d = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        print(f"runbench: {e.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2
    deck = ROOT / a.deck
    (d / ".spiceinit").write_text(spiceinit())
    try:
        k, how, log = simulate(d, lambda f, extra: deck_text(deck, header, netlist, f, extra))
    except RunFailed as e:
        print(f"runbench: {e}", file=sys.stderr)
        return 1
    figs = [l for l in log.splitlines() if FIG.match(l)]
    if not figs and not a.post:
        print("runbench: the deck printed no figure", file=sys.stderr)
        return 1
    print(f"* runbench: attempt {k} of {len(ATTEMPTS)} finished ({how})")
    if figs:
        print("\n".join(figs))
    sys.stdout.flush()
    if a.post:
        q = subprocess.run(a.post, shell=True, cwd=ROOT)
        return q.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
