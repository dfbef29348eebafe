#!/usr/bin/env python3
"""Long VIN sweep by plain ngspice."""
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runbench  # noqa: E402
from spicerun import ROOT, spiceinit  # noqa: E402

DECK = ROOT / "benches" / "sweep.sp"
NEED = ("judged", "missing", "wrong")


def main():
    # take the comparator that signoff gives
    try:
        folder, header, netlist = runbench.signoff_env()
    except KeyError as e:
        print(f"sweep: {e.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2

    # run the deck through the attempts that the datasheet states
    (folder / ".spiceinit").write_text(spiceinit())
    start = time.monotonic()
    try:
        k, how, log = runbench.simulate(
            folder, lambda f, extra: runbench.deck_text(DECK, header, netlist, f, extra))
    except runbench.RunFailed as e:
        print(f"sweep: {e}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start

    # check that the deck judged its samples
    figures = [l for l in log.splitlines() if runbench.FIG.match(l)]
    names = {runbench.FIG.match(l).group(1) for l in figures}
    if missing := [n for n in NEED if n not in names]:
        print(f"sweep: the deck printed no {', '.join(missing)}", file=sys.stderr)
        return 1

    # print the attempt, the time and the deck's figures
    print(f"* runbench: attempt {k} of {len(runbench.ATTEMPTS)} finished ({how})")
    print(f"attempt = {k}")
    print(f"run_s = {seconds:.1f}")
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
