#!/usr/bin/env python3
"""One results table from the benches that `signoff sim` ran last (make typ, trip, soa).

    python3 tools/table.py BENCH ...

Reads build/signoff/icefall_sense.sim.BENCH/spec/values.csv (the row figures that signoff
judged) and the run logs beside it (every other `name = number` the bench printed), and prints
a Markdown table. A bench with no values file is printed as 'not run' and makes the exit
status non-zero.
"""
import csv
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runbench import FIG, ROOT  # noqa: E402  (the figure line that signoff reads)


def main(benches):
    bad = 0
    print("| bench | where | figure | value | row |")
    print("|---|---|---|---|---|")
    for b in benches:
        spec = os.path.join(ROOT, "build", "signoff", f"icefall_sense.sim.{b}", "spec")
        vals = os.path.join(spec, "values.csv")
        if not os.path.exists(vals):
            print(f"| {b} | | | not run | |")
            bad = 1
            continue
        rows = {}
        for r in csv.DictReader(open(vals)):
            rows.setdefault((r["where"], r["value"]), []).append(r["row"])
        for run in sorted(glob.glob(os.path.join(spec, b, "*"))):
            where = os.path.basename(run).replace("_", " ", 1)
            figs = []
            for log in ("command.log", "run.log", "post.log"):
                p = os.path.join(run, log)
                if os.path.exists(p):
                    figs += [m.groups() for m in map(FIG.match, open(p, errors="replace").read().splitlines()) if m]
            if not figs:
                print(f"| {b} | {where} | | no figure printed | |")
                bad = 1
            for name, value in figs:
                print(f"| {b} | {where} | {name} | {float(value):.4g} | |")
        for (where, value), names in sorted(rows.items()):
            print(f"| {b} | {where} | (row) | {float(value):.4g} | {', '.join(sorted(set(names)))} |")
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
