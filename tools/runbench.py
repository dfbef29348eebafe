#!/usr/bin/env python3
"""Bench runner for signoff."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import ROOT, STDCELL, spiceinit  # noqa: E402

# Rerun a run that stops on 'timestep too small' with these, in order: (maximum-step factor,
# extra .option line). The kit's PSP models stop so at random at a switching event, and no
# tolerance is loosened to avoid it. The last six came with the power decks, whose many rail
# events stop more often.
ATTEMPTS = [
    (1.0, None), (0.9, None), (0.8, None),
    (1.0, "reltol=1e-4"), (0.7, "reltol=1e-4"),
    (1.0, "method=trap"),
    (1.0, "rshunt=1e12"), (0.5, "rshunt=1e12 gmin=1e-11"),
    (0.95, None), (0.85, None), (0.75, None), (0.6, None),
    (0.9, "reltol=1e-4"), (0.6, "reltol=1e-4"),
]
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
ERR = re.compile(r"^(error\b|.*\berror:)|simulation interrupted|aborted", re.I)
STALL = re.compile(r"timestep too small", re.I)


def top_wrapper():
    """cells/icefall_sense.sp without its includes."""
    text = (ROOT / "cells" / "icefall_sense.sp").read_text().splitlines()
    return [l for l in text if not l.lower().lstrip().startswith(".include")]


def scale_tran(line, f):
    """A tran line with its maximum step times f."""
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
    """Lines of .subckt icefall_sense, or None."""
    m = re.search(r"^\s*\.subckt\s+icefall_sense\b(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    return m.group(1) if m else None


def netlist_kind(text):
    """blocks (no top), hier (top of block instances) or flat (extracted)."""
    body = top_body(text)
    if body is None:
        return "blocks"
    return "hier" if re.search(r"^\s*x\S*\s.*\bicefall_(bias|pair|gain|shift|out)\b", body, re.I | re.M) else "flat"


def flat_nets(text):
    """Node names of the extracted top, in lower case."""
    nets = set()
    for line in top_body(text).splitlines():
        nets.update(t.lower() for t in line.split() if "=" not in t)
    return nets


def deck_text(deck, header, netlist, f, extra):
    lines = deck.read_text().splitlines()
    ntext = pathlib.Path(netlist).read_text()
    kind = netlist_kind(ntext)

    # fail on an inner net that the extraction lacks, since a .ic or probe on it would do nothing
    if kind == "flat":
        nets = flat_nets(ntext)
        missing = sorted({f"{b}_{c}".lower() for _, b, c in BLOCK_NET.findall("\n".join(lines))}
                         - nets)
        if missing:
            raise SystemExit(f"runbench: the extracted netlist has no net {', '.join(missing)}")

    # include signoff's header and netlist, and the kit's load cell where the netlist lacks it
    out = [lines[0], f".include {header}", f".include {netlist}"]
    if "sg13g2_inv_1" not in ntext:
        out.append(f".include {STDCELL}")

    # replace the deck's include by the top wrapper where signoff gives only the blocks, and
    # write an inner net xs.x as xs_x where the extraction is flat, since it names them so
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
    """A deck's lines as one attempt runs them."""
    out, ctl = [], False
    for l in body:
        low = l.lower().strip()
        if low.startswith(".control"):
            ctl = True
        elif low.startswith(".endc"):
            ctl = False

        # scale the control section's tran, add the extra option after each .option
        out.append(scale_tran(l, f) if ctl and low.startswith("tran ") else l)
        if extra and low.startswith(".option"):
            out.append(f".option {extra}")
    return out


class RunFailed(Exception):
    pass


def simulate(d, text_for, deck="run.sp", tag=""):
    """Run text_for(f, extra) in folder d until an attempt finishes: (attempt, change, log)."""
    for k, (f, extra) in enumerate(ATTEMPTS, 1):
        how = f"max step x{f}" + (f", .option {extra}" if extra else "")
        (d / deck).write_text(text_for(f, extra))
        p = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
        log = p.stdout + p.stderr
        (d / f"ngspice_{k}.log").write_text(log)

        # go on to the next attempt on a stall, fail on any other error
        if STALL.search(log):
            print(f"* runbench: {tag}attempt {k} stopped on 'timestep too small' ({how})", file=sys.stderr)
            continue
        bad = [l for l in log.splitlines() if ERR.search(l) and not FIG.match(l)]
        if p.returncode or bad:
            raise RunFailed(f"ngspice failed ({p.returncode}) in {d}: {bad[:3]}")
        return k, how, log
    raise RunFailed(f"all {len(ATTEMPTS)} attempts stopped on 'timestep too small' in {d}")


def signoff_env():
    """Run folder, header and netlist that signoff gives a command bench; KeyError names a
    missing one."""
    env = os.environ
    return pathlib.Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]


def combine(results, sums, maxes):
    """Figures of several decks: each name in sums added over every deck, each of which must
    print it, and each in maxes the largest over the decks that print it; every other name from
    one deck only."""
    out, seen = {}, {}
    for deck, figs in results:
        names = {name for name, _ in figs}
        for name in sums:
            if name not in names:
                raise ValueError(f"deck {deck} printed no {name}, which the sum needs")
        for name, value in figs:
            if name in sums or name in maxes:
                seen.setdefault(name, []).append(value)
            elif name in out:
                raise ValueError(f"{name} is printed by two decks")
            else:
                out[name] = value
    for name in list(sums) + list(maxes):
        if name not in seen:
            raise ValueError(f"no deck printed {name}")
        out[name] = sum(seen[name]) if name in sums else max(seen[name])
    return out


def figures(log):
    """(name, value) of a log's figure lines, in order."""
    return [(m.group(1), float(m.group(2))) for m in map(FIG.match, log.splitlines()) if m]


def run_one(d, deck, header, netlist, tag=""):
    """Run one deck through the attempts in d; returns (attempt line, log)."""
    (d / ".spiceinit").write_text(spiceinit())
    k, how, log = simulate(d, lambda f, extra: deck_text(deck, header, netlist, f, extra), tag=tag)
    return f"* runbench: {tag}attempt {k} of {len(ATTEMPTS)} finished ({how})", log


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck", nargs="+", help="plain ngspice decks, such as benches/idd.sp; several run at once")
    ap.add_argument("--post", help="a command run after the deck, whose figures follow the deck's")
    ap.add_argument("--sum", default="", help="figures that every deck prints, to add, with commas between")
    ap.add_argument("--max", default="", help="figures of several decks of which to take the largest")
    a = ap.parse_args()

    # take the corner and the comparator that signoff gives
    try:
        d, header, netlist = signoff_env()
    except KeyError as e:
        print(f"runbench: {e.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2
    decks = [ROOT / x for x in a.deck]

    # run one deck in the run folder
    if len(decks) == 1:
        try:
            line, log = run_one(d, decks[0], header, netlist)
        except RunFailed as e:
            print(f"runbench: {e}", file=sys.stderr)
            return 1
        figs = [l for l in log.splitlines() if FIG.match(l)]
        if not figs and not a.post:
            print("runbench: the deck printed no figure", file=sys.stderr)
            return 1
        print(line)
        if figs:
            print("\n".join(figs))
        sys.stdout.flush()

        # run the post command, whose exit status is the bench's
        if a.post:
            q = subprocess.run(a.post, shell=True, cwd=ROOT)
            return q.returncode
        return 0

    # run several decks at once, each in a folder of its own, and combine their figures
    if a.post:
        print("runbench: --post takes one deck", file=sys.stderr)
        return 2
    sums = [x for x in a.sum.split(",") if x]
    maxes = [x for x in a.max.split(",") if x]
    for deck in decks:
        (d / deck.stem).mkdir(exist_ok=True)
    print(f"runbench: {len(decks)} decks at once", file=sys.stderr, flush=True)
    with ThreadPoolExecutor(len(decks)) as ex:
        jobs = [ex.submit(run_one, d / deck.stem, deck, header, netlist, f"{deck.stem}: ") for deck in decks]
        try:
            done = [j.result() for j in jobs]
        except RunFailed as e:
            print(f"runbench: {e}", file=sys.stderr)
            return 1
    results = []
    for deck, (line, log) in zip(decks, done):
        figs = figures(log)
        if not figs:
            print(f"runbench: {deck.name} printed no figure", file=sys.stderr)
            return 1
        print(line)
        print("\n".join(f"* {deck.stem}: {n} = {v:g}" for n, v in figs))
        results.append((deck.stem, figs))
    try:
        out = combine(results, sums, maxes)
    except ValueError as e:
        print(f"runbench: {e}", file=sys.stderr)
        return 1
    print("\n".join(f"{n} = {v:.6g}" for n, v in out.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
