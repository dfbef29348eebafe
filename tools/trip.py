#!/usr/bin/env python3
"""Trip points of a ramp record."""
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
    # keep the points that move the part's way
    kx, ky = monotonic(x, y, sign)
    if len(kx) < 3:
        raise TripError(f"{label}: fewer than three points move {'up' if sign > 0 else 'down'}")

    # require a step
    if max(ky) - min(ky) < swing_min:
        raise TripError(f"{label}: no step (OUT swings {max(ky) - min(ky):.3g} V, needs {swing_min:.3g} V)")

    # require one crossing of vmid, the expected way
    cross = []
    for i in range(1, len(ky)):
        a, b = ky[i - 1] - vmid, ky[i] - vmid
        if (a < 0) != (b < 0):
            cross.append(+1 if b > a else -1)
    if len(cross) != 1:
        raise TripError(f"{label}: OUT crosses {vmid:.3g} V {len(cross)} times, not once")
    if cross[0] != sign:
        raise TripError(f"{label}: OUT steps the wrong way")

    # take the trip at the steepest step, midway
    best, at = -1.0, None
    for i in range(1, len(kx)):
        s = abs((ky[i] - ky[i - 1]) / (kx[i] - kx[i - 1]))
        if s > best:
            best, at = s, i
    return 0.5 * (kx[at] + kx[at - 1])


def trips(t, x, y, vddl, tstop=None):
    # check length and end time
    n = len(x)
    if n < 5:
        raise TripError(f"record too short ({n} points)")
    if tstop is not None and t[-1] < tstop * (1 - 1e-6):
        raise TripError(f"record ends at {t[-1]:.6g} s, before the deck's stop time {tstop:.6g} s")

    # split at the turning point inside the record, maximum or minimum
    imax = max(range(n), key=lambda i: x[i])
    imin = min(range(n), key=lambda i: x[i])
    inner = lambda i: min(i, n - 1 - i)  # noqa: E731
    k = imax if inner(imax) >= inner(imin) else imin
    if inner(k) < 2:
        raise TripError("x has no turning point inside the record")
    first = 1 if k == imax else -1
    parts = [(x[: k + 1], y[: k + 1], first), (x[k:], y[k:], -first)]

    # find each part's trip
    out = {}
    for px, py, sign in parts:
        label = "rising part" if sign > 0 else "falling part"
        out["rise" if sign > 0 else "fall"] = one_trip(px, py, sign, vddl / 2, vddl / 2, label)
    return out["rise"], out["fall"]


def main(argv=None):
    env = os.environ
    ap = argparse.ArgumentParser(
        description=__doc__.split("\n")[0],
        epilog="Prints trip_rise_v, trip_fall_v, hyst_mv and, with a threshold, offset_mv. Exits "
               "non-zero, printing no figure, on an empty, truncated, short, step-less, wrong-way "
               "or multiply-crossing record.")
    ap.add_argument("raw", nargs="?", default=os.path.join(env.get("SIGNOFF_DIR", "."), "trip.raw"),
                    help="ngspice raw file (default $SIGNOFF_DIR/trip.raw)")
    ap.add_argument("--x", default="vs", help="the ideal source's node, before the 100 kOhm")
    ap.add_argument("--y", default="out", help="the output node")
    ap.add_argument("--vddl", type=float, default=float(env["SIGNOFF_VDDL"]) if "SIGNOFF_VDDL" in env else None,
                    help="VDDL in V (default $SIGNOFF_VDDL)")
    ap.add_argument("--vthr", type=float, default=float(env["SIGNOFF_VTHR"]) if "SIGNOFF_VTHR" in env else None,
                    help="the threshold in V, for offset_mv (default $SIGNOFF_VTHR)")
    ap.add_argument("--tstop", type=float, help="the deck's stop time in s; a shorter record fails")
    a = ap.parse_args(argv)
    if a.vddl is None:
        print("trip.py: no --vddl and no SIGNOFF_VDDL", file=sys.stderr)
        return 2

    # read the record and find both trips
    try:
        names, cols = rawfile.read(a.raw)
        rise, fall = trips(cols[names[0]], rawfile.find(cols, a.x), rawfile.find(cols, a.y), a.vddl, a.tstop)
    except (rawfile.RawError, TripError) as e:
        print(f"trip.py: {e}", file=sys.stderr)
        return 1
    print(f"trip.py: {len(names)} vectors read from {a.raw}", file=sys.stderr)

    # print figures
    print(f"trip_rise_v = {rise:.6f}")
    print(f"trip_fall_v = {fall:.6f}")
    print(f"hyst_mv = {(rise - fall) * 1e3:.4f}")
    if a.vthr is not None:
        print(f"offset_mv = {((rise + fall) / 2 - a.vthr) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
