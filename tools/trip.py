#!/usr/bin/env python3
"""Trip points of the comparator from a ramp record (the trip target's extraction).

    python3 tools/trip.py [RAW] [--x vs] [--y out] [--vddl V] [--vthr V] [--tstop S]

The record holds the ideal source's node x (VIN before its 100 kOhm; the pin lags it by about
0.5 uV at 100 V/s) and OUT (y). Defaults come from signoff's run environment: RAW is
$SIGNOFF_DIR/trip.raw, vddl is $SIGNOFF_VDDL, vthr is $SIGNOFF_VTHR.

Method (architecture.md, Benches; design-review R4):
1. Split the record at x's turning point (its maximum or minimum, whichever lies inside the
   record), so rising-then-falling and falling-then-rising records both read.
2. In each part keep only points that move in the part's direction. Where x stands still (the
   power-up, a repeated turnaround point) the last point at that x is kept; where x runs back
   (kickback at an edge) the point is dropped.
3. The trip is where |dy/dx| between neighbouring kept points peaks, at the midpoint of those
   two points.
4. A trip is accepted only where y crosses vddl/2 exactly once in that part, the expected way
   (up on the rising part, down on the falling part), and only if y swings over at least
   vddl/2 in that part.
Prints trip_rise_v, trip_fall_v, offset_mv (midpoint minus vthr) and hyst_mv (rise minus fall).
Exits non-zero, printing no figure, on an empty, truncated, short, step-less, wrong-way or
multiply-crossing record.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402


class TripError(Exception):
    pass


def monotonic(x, y, sign):
    """Points of (x, y) that move in direction sign (+1 or -1); a standing x keeps its last y."""
    kx, ky = [x[0]], [y[0]]
    for xi, yi in zip(x[1:], y[1:]):
        d = (xi - kx[-1]) * sign
        if d > 0:
            kx.append(xi)
            ky.append(yi)
        elif d == 0:
            ky[-1] = yi
    return kx, ky


def one_trip(x, y, sign, vmid, swing_min, label):
    kx, ky = monotonic(x, y, sign)
    if len(kx) < 3:
        raise TripError(f"{label}: fewer than three points move {'up' if sign > 0 else 'down'}")
    if max(ky) - min(ky) < swing_min:
        raise TripError(f"{label}: no step (OUT swings {max(ky) - min(ky):.3g} V, needs {swing_min:.3g} V)")
    cross = []
    for i in range(1, len(ky)):
        a, b = ky[i - 1] - vmid, ky[i] - vmid
        if (a < 0) != (b < 0):
            cross.append(+1 if b > a else -1)
    if len(cross) != 1:
        raise TripError(f"{label}: OUT crosses {vmid:.3g} V {len(cross)} times, not once")
    if cross[0] != sign:
        raise TripError(f"{label}: OUT steps the wrong way")
    best, at = -1.0, None
    for i in range(1, len(kx)):
        s = abs((ky[i] - ky[i - 1]) / (kx[i] - kx[i - 1]))
        if s > best:
            best, at = s, i
    return 0.5 * (kx[at] + kx[at - 1])


def trips(t, x, y, vddl, tstop=None):
    n = len(x)
    if n < 5:
        raise TripError(f"record too short ({n} points)")
    if tstop is not None and t[-1] < tstop * (1 - 1e-6):
        raise TripError(f"record ends at {t[-1]:.6g} s, before the deck's stop time {tstop:.6g} s")
    imax = max(range(n), key=lambda i: x[i])
    imin = min(range(n), key=lambda i: x[i])
    inner = lambda i: min(i, n - 1 - i)  # noqa: E731
    k = imax if inner(imax) >= inner(imin) else imin
    if inner(k) < 2:
        raise TripError("x has no turning point inside the record")
    first = 1 if k == imax else -1  # first part rises when the turning point is the maximum
    parts = [(x[: k + 1], y[: k + 1], first), (x[k:], y[k:], -first)]
    out = {}
    for px, py, sign in parts:
        label = "rising part" if sign > 0 else "falling part"
        out["rise" if sign > 0 else "fall"] = one_trip(px, py, sign, vddl / 2, vddl / 2, label)
    return out["rise"], out["fall"]


def main(argv=None):
    env = os.environ
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("raw", nargs="?", default=os.path.join(env.get("SIGNOFF_DIR", "."), "trip.raw"))
    ap.add_argument("--x", default="vs")
    ap.add_argument("--y", default="out")
    ap.add_argument("--vddl", type=float, default=float(env["SIGNOFF_VDDL"]) if "SIGNOFF_VDDL" in env else None)
    ap.add_argument("--vthr", type=float, default=float(env["SIGNOFF_VTHR"]) if "SIGNOFF_VTHR" in env else None)
    ap.add_argument("--tstop", type=float)
    a = ap.parse_args(argv)
    if a.vddl is None:
        print("trip.py: no --vddl and no SIGNOFF_VDDL", file=sys.stderr)
        return 2
    try:
        names, cols = rawfile.read(a.raw)
        rise, fall = trips(cols[names[0]], rawfile.find(cols, a.x), rawfile.find(cols, a.y), a.vddl, a.tstop)
    except (rawfile.RawError, TripError) as e:
        print(f"trip.py: {e}", file=sys.stderr)
        return 1
    print(f"trip_rise_v = {rise:.6f}")
    print(f"trip_fall_v = {fall:.6f}")
    print(f"hyst_mv = {(rise - fall) * 1e3:.4f}")
    if a.vthr is not None:
        print(f"offset_mv = {((rise + fall) / 2 - a.vthr) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
