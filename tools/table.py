#!/usr/bin/env python3
"""Results table of the last signoff sim runs."""
import csv
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runbench import FIG, ROOT  # noqa: E402  (the figure line that signoff reads)


def main(benches):
    # header
    bad = 0
    print("| bench | where | figure | value | row |")
    print("|---|---|---|---|---|")
    for b in benches:
        # report a bench that was not run
        spec = os.path.join(ROOT, "build", "signoff", f"icefall_sense.sim.{b}", "spec")
        vals = os.path.join(spec, "values.csv")
        if not os.path.exists(vals):
            print(f"| {b} | | | not run | |")
            bad = 1
            continue
        # collect the judged rows
        rows = {}
        for r in csv.DictReader(open(vals)):
            rows.setdefault((r["where"], r["value"]), []).append(r["row"])
        # print every figure of every run's logs
        print(f"table: {b}: {vals}", file=sys.stderr)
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
        # print the judged rows
        for (where, value), names in sorted(rows.items()):
            print(f"| {b} | {where} | (row) | {float(value):.4g} | {', '.join(sorted(set(names)))} |")
    return bad


if __name__ == "__main__":
    if sys.argv[1:2] in (["-h"], ["--help"]):
        print("usage: python3 tools/table.py BENCH ...\n\nOne Markdown table of the row values "
              "(build/signoff/icefall_sense.sim.BENCH/spec/values.csv) and every figure in the "
              "run logs beside them; a bench without values prints 'not run' and the exit status "
              "is non-zero.")
        sys.exit(0)
    sys.exit(main(sys.argv[1:]))
