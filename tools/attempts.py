#!/usr/bin/env python3
"""Finishing attempts of a sign-off run's simulations."""
import argparse
import os
import pathlib
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runbench import ATTEMPTS  # noqa: E402

BENCH = re.compile(r"^\* runbench: (?:([\w.-]+): )?attempt (\d+) of (\d+) finished", re.M)
MODEL = re.compile(r"^\* modelbench: .*, attempt (\d+) \(", re.M)
RUNNERS = {"tools/runbench.py": "bench", "tools/sweep.py": "bench", "tools/modelbench.py": "model"}


class Unreadable(Exception):
    pass


def describe(k):
    """What attempt k changes against the first."""
    factor, extra = ATTEMPTS[k - 1]
    parts = [] if factor == 1.0 else [f"maximum step x{factor:g}"]
    parts += [f".option {extra}"] if extra else []
    return ", ".join(parts) or "as written"


def runner(log):
    """'bench' or 'model' for a log of the project's runners, else None."""
    cmd = log.with_name(log.name + ".cmd")
    if not cmd.is_file():
        raise Unreadable(f"{log}: no {cmd.name} beside it")
    text = cmd.read_text()
    for script, kind in RUNNERS.items():
        if script in text:
            return kind
    return None


def attempts(log, kind):
    """The finishing attempts that one log records."""
    text = log.read_text(errors="replace")

    # take runbench's one line, or one line a deck where it ran several, each written for the
    # runner's own attempts
    if kind == "bench":
        found = BENCH.findall(text)
        tags = [t for t, _, _ in found]
        one = len(found) == 1 and not tags[0]
        several = len(found) > 1 and all(tags) and len(set(tags)) == len(tags)
        if not (one or several):
            raise Unreadable(f"{log}: {len(found)} finished-attempt lines of runbench, 1 or one a deck expected")
        got = []
        for _, k, n in found:
            if int(n) != len(ATTEMPTS):
                raise Unreadable(f"{log}: written for {n} attempts, the runner has {len(ATTEMPTS)}")
            got.append(int(k))

    # take each of modelbench's lines, one a simulation
    else:
        got = [int(k) for k in MODEL.findall(text)]
        if not got:
            raise Unreadable(f"{log}: no finished-attempt line of modelbench")

    # refuse an attempt that the runner does not have
    if bad := [k for k in got if not 1 <= k <= len(ATTEMPTS)]:
        raise Unreadable(f"{log}: attempt {bad[0]} is not one of 1 to {len(ATTEMPTS)}")
    return got


def count(out):
    """{'bench': {attempt: runs}, 'model': {attempt: runs}} over OUT/spec/BENCH/RUN/command.log."""
    logs = sorted(pathlib.Path(out).glob("spec/*/*/command.log"))
    if not logs:
        raise Unreadable(f"{out}: no spec/*/*/command.log")

    # add up the runs of the project's runners, skipping other commands
    counts = {"bench": {}, "model": {}}
    for log in logs:
        kind = runner(log)
        if kind is None:
            continue
        for k in attempts(log, kind):
            counts[kind][k] = counts[kind].get(k, 0) + 1
    if not any(counts.values()):
        raise Unreadable(f"{out}: no log of the project's runners")
    return counts


def table(counts):
    """Markdown rows: attempt, change, runs and share of each kind."""
    total = {kind: sum(c.values()) for kind, c in counts.items()}
    rows = ["| attempt | change | bench runs | share | model-bench runs | share |",
            "|---|---|---|---|---|---|"]
    for k in range(1, len(ATTEMPTS) + 1):
        cells = []
        for kind in ("bench", "model"):
            n = counts[kind].get(k, 0)
            cells += [str(n), f"{100 * n / total[kind]:.1f} %" if total[kind] else "–"]
        rows.append(f"| {k} | {describe(k)} | " + " | ".join(cells) + " |")

    # close with the totals
    rows.append(f"| all | | {total['bench']} | | {total['model']} | |")
    return "\n".join(rows)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out", nargs="?", default="build/signoff/icefall_sense")
    a = ap.parse_args()

    # count, then print the table
    try:
        counts = count(a.out)
    except Unreadable as e:
        print(f"attempts: {e}", file=sys.stderr)
        return 1
    print(f"attempts: {sum(map(sum, (c.values() for c in counts.values())))} runs read under {a.out}",
          file=sys.stderr)
    print(table(counts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
