#!/usr/bin/env python3
"""The datasheet's curves."""
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOCS = pathlib.Path(__file__).resolve().parent
DATA = DOCS / "data"
OUTDIR = DOCS
SIZE = (6.4, 4.2)  # 640 x 420 pixels
DPI = 100
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOUR = {"tt": "#1f6fb4", "ss_cold": "#2e9a4a", "ff_hot": "#c8442d"}
plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8,
                     "axes.grid": True, "grid.alpha": 0.3})


def fail(msg):
    print(f"plots: {msg}", file=sys.stderr)
    sys.exit(1)


def load(name, need):
    """First line and rows of a data file, the needed columns as numbers."""
    p = DATA / name
    if not p.is_file():
        fail(f"{p} is missing (make curves, make signoff-data)")
    lines = p.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        fail(f"{p}: its first line does not say where it came from")
    rows = list(csv.DictReader(lines[1:]))
    if not rows:
        fail(f"{p}: no data")

    # refuse a partial file
    for i, r in enumerate(rows, 3):
        for k in need:
            try:
                r[k] = float(r[k])
            except (KeyError, TypeError, ValueError):
                fail(f"{p}, line {i}: no number in column {k!r}")
    return lines[0].lstrip("# ").strip(), rows


def save(fig, name, sources):
    out = OUTDIR / name
    fig.savefig(out, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"{out}:")
    for s in sources:
        print(f"  {s}")


def corner_label(corner, r):
    """Legend text of a corner."""
    proc = corner.split("_")[0]
    return f"{corner} ({proc}, {r['temp']:g} °C, VDDH {r['vdd']:.1f} V)"


def trip():
    # read the tt sweep
    src, rows = load("trip_vs_vth.csv", ["vthr", "trip_rise_v", "trip_fall_v", "offset_mv", "temp", "vdd"])
    rows.sort(key=lambda r: r["vthr"])
    if {r["corner"] for r in rows} != {"tt"}:
        fail("trip_vs_vth.csv: runs other than tt")
    x = [r["vthr"] for r in rows]
    up = [(r["trip_rise_v"] - r["vthr"]) * 1e3 for r in rows]
    dn = [(r["trip_fall_v"] - r["vthr"]) * 1e3 for r in rows]
    mid = [r["offset_mv"] for r in rows]

    # draw both trips, the band between them and the offset
    fig, ax = plt.subplots(figsize=SIZE, layout="constrained")
    ax.fill_between(x, dn, up, color=COLOUR["tt"], alpha=0.12, lw=0,
                    label="hysteresis band (its width in mV above)")
    ax.plot(x, up, "^-", color=COLOUR["tt"], label="rising trip − VTH (OUT goes high)")
    ax.plot(x, dn, "v-", color="#6a3d9a", label="falling trip − VTH (OUT goes low)")
    ax.plot(x, mid, "o--", color="0.35", ms=4, label="offset: midpoint − VTH")

    # label each threshold with its hysteresis
    for xi, u, d in zip(x, up, dn):
        ax.annotate(f"{u - d:.1f}", (xi, u), xytext=(0, 6), textcoords="offset points",
                    ha="center", fontsize=7, color="0.3")
    ax.set_xlabel("threshold VTH (V)")
    ax.set_ylabel("trip point − VTH (mV)")
    ax.set_ylim(-25, 25)
    ax.set_xticks(x)
    r0 = rows[0]
    ax.set_title(f"Trip points against VTH: tt, {r0['temp']:g} °C, VDDH {r0['vdd']:g} V, "
                 f"100 V/s ramps, extracted", loc="left")
    ax.legend(loc="lower left", ncols=2)
    save(fig, "plot_trip.png", [f"data/trip_vs_vth.csv: {src}"])


WHERE = re.compile(r"^(\S+)((?:\s+\w+=[-+0-9.e]+)*)(?:\s+sample\s+(\d+))?$")


def parse_where(w):
    m = WHERE.match(w.strip())
    if not m:
        fail(f"signoff_values.csv: cannot read the place {w!r}")
    cond = dict(kv.split("=") for kv in m.group(2).split())
    return m.group(1), {k: float(v) for k, v in cond.items()}, m.group(3)


def hysteresis():
    # sort the three hysteresis rows by kind
    src, rows = load("signoff_values.csv", ["value"])
    nominal, ranged, samples = {}, [], []
    for r in rows:
        if r["row"] not in ("hysteresis", "hysteresis_range", "hysteresis_mismatch"):
            continue
        if r["unit"] != "mV":
            fail(f"signoff_values.csv: row {r['row']} in {r['unit']!r}, not mV")
        corner, cond, sample = parse_where(r["where"])
        if corner not in CORNERS or "vthr" not in cond:
            fail(f"signoff_values.csv: unexpected place {r['where']!r}")
        if r["row"] == "hysteresis":
            nominal[(corner, cond["vthr"])] = r["value"]
        elif r["row"] == "hysteresis_range":
            ranged.append((corner, cond, r["value"]))
        else:
            if sample is None:
                fail(f"signoff_values.csv: a mismatch value without its sample: {r['where']!r}")
            samples.append((corner, cond["vthr"], r["value"]))
    if not nominal or not ranged or not samples:
        fail("signoff_values.csv: hysteresis, hysteresis_range or hysteresis_mismatch is missing")

    # draw the limits, then each corner shifted a little along VTH
    dx = {"tt": -0.07, "ss_cold": 0.0, "ff_hot": 0.07}
    fig, ax = plt.subplots(figsize=SIZE, layout="constrained")
    ax.axhspan(15, 45, color="0.5", alpha=0.06, lw=0)
    for lim in (15, 45):
        ax.axhline(lim, color="0.4", lw=0.8, ls=":")
    ax.text(0.86, 45.6, "limits 15 and 45 mV", fontsize=7, color="0.3")
    for c in CORNERS:
        pts = sorted((v, h) for (cc, v), h in nominal.items() if cc == c)
        ax.plot([v + dx[c] for v, _ in pts], [h for _, h in pts], "o-", color=COLOUR[c], ms=5, label=c)
        s = [(v, h) for cc, v, h in samples if cc == c]
        ax.plot([v + dx[c] for v, _ in s], [h for _, h in s], "_", color=COLOUR[c], ms=7, alpha=0.55)
        g = [(cond["vthr"], h) for cc, cond, h in ranged if cc == c]
        ax.plot([v + dx[c] + 0.03 for v, _ in g], [h for _, h in g], "D", mfc="none", color=COLOUR[c], ms=4)

    # add a grey key entry for each kind of point
    n = {len([1 for cc, v, _ in samples if cc == c and v == vv]) for c, vv, _ in samples}
    if len(n) != 1:
        fail(f"signoff_values.csv: mismatch sample counts differ between places: {sorted(n)}")
    ax.plot([], [], "o-", color="0.4", ms=5, label="each corner as locked")
    ax.plot([], [], "_", color="0.4", ms=7, label=f"{n.pop()} mismatch samples each")
    ax.plot([], [], "D", mfc="none", color="0.4", ms=4, label="ss/ff process at VDDH 3.0/3.6 V, 0/70 °C")

    # give the title the whole spread
    lo = min([*nominal.values(), *(h for *_, h in samples), *(h for *_, h in ranged)])
    hi = max([*nominal.values(), *(h for *_, h in samples), *(h for *_, h in ranged)])
    ax.set_xlabel("threshold VTH (V)")
    ax.set_ylabel("hysteresis: rising − falling trip (mV)")
    ax.set_xticks(sorted({v for _, v in nominal}))
    ax.set_xlim(0.8, 2.95)
    ax.set_ylim(10, 50)
    ax.set_title(f"Hysteresis over corners, range and mismatch (extracted): {lo:.1f} to {hi:.1f} mV",
                 loc="left")
    fig.legend(loc="outside lower center", ncols=3, fontsize=7)
    save(fig, "plot_hysteresis.png", [f"data/signoff_values.csv: {src}"])


def delay():
    # draw both edges of each corner
    src, rows = load("delay_vs_od.csv", ["od", "tpd_rise_us", "tpd_fall_us", "temp", "vdd", "vthr"])
    fig, ax = plt.subplots(figsize=SIZE, layout="constrained")
    seen = sorted({r["corner"] for r in rows}, key=lambda c: CORNERS.index(c) if c in CORNERS else 9)
    for c in seen:
        rs = sorted((r for r in rows if r["corner"] == c), key=lambda r: r["od"])
        od = [r["od"] * 1e3 for r in rs]
        col = COLOUR.get(c, "k")
        ax.plot(od, [r["tpd_rise_us"] for r in rs], "^-", color=col,
                label=f"{corner_label(c, rs[0])}, rising")
        ax.plot(od, [r["tpd_fall_us"] for r in rs], "v--", color=col, label=f"{c}, falling")

    # check that one threshold was run
    vth = {r["vthr"] for r in rows}
    if len(vth) != 1:
        fail("delay_vs_od.csv: more than one threshold")

    # label the axes
    ax.set_xlabel("overdrive beyond the trip point (mV)")
    ax.set_ylabel("delay, VIN pin to OUT at VDDL/2 (µs)")
    ax.set_xlim(0, 105)
    ax.set_ylim(0, None)
    ax.set_title(f"Delay against overdrive: VTH {vth.pop():g} V, 100 kΩ source, 100 ns steps, extracted",
                 loc="left")
    ax.legend(loc="upper right", fontsize=7)
    save(fig, "plot_delay.png", [f"data/delay_vs_od.csv: {src}"])


def idd():
    need = ["temp", "vdd", "vddl", "vddh_ua_hi", "vddl_ua_hi", "vddh_ua_lo", "vddl_ua_lo"]
    src, rows = load("idd_vs_temp.csv", need)

    # draw each rail on its own axes, both output states
    fig, (a1, a2) = plt.subplots(1, 2, figsize=SIZE, layout="constrained")
    seen = sorted({r["corner"] for r in rows}, key=lambda c: CORNERS.index(c) if c in CORNERS else 9)
    for c in seen:
        rs = sorted((r for r in rows if r["corner"] == c), key=lambda r: r["temp"])
        t = [r["temp"] for r in rs]
        col = COLOUR.get(c, "k")
        lab = f"{c.split('_')[0]}: VDDH {rs[0]['vdd']:.1f} V, VDDL {rs[0]['vddl']:.2f} V"
        a1.plot(t, [r["vddh_ua_hi"] for r in rs], "o-", color=col, label=lab)
        a1.plot(t, [r["vddh_ua_lo"] for r in rs], "s--", color=col, mfc="none")
        a2.plot(t, [r["vddl_ua_hi"] * 1e3 for r in rs], "o-", color=col)
        a2.plot(t, [r["vddl_ua_lo"] * 1e3 for r in rs], "s--", color=col, mfc="none")
    a1.set_title("from VDDH", fontsize=9)
    a2.set_title("from VDDL (load inverter not counted)", fontsize=9)
    a1.set_ylabel("idle current (µA)")
    a2.set_ylabel("idle current (nA)")
    for a in (a1, a2):
        a.set_xlabel("temperature (°C)")
        a.set_xticks(sorted({r["temp"] for r in rows}))
        a.set_ylim(0, None)

    # add the titles and a key for the two states
    fig.suptitle("Supply current against temperature, VTH 1.75 V, VIN ±100 mV, extracted", fontsize=10,
                 x=0.01, ha="left")
    a1.plot([], [], "o-", color="0.4", label="OUT high (VIN 100 mV above)")
    a1.plot([], [], "s--", color="0.4", mfc="none", label="OUT low (VIN 100 mV below)")
    fig.legend(loc="outside lower center", ncols=3, fontsize=7)
    save(fig, "plot_idd.png", [f"data/idd_vs_temp.csv: {src}"])


def crossings(time, v, level):
    """(time, +1 or -1) where v crosses level going up or down, interpolated."""
    out = []
    for i in range(1, len(v)):
        if (v[i - 1] < level) != (v[i] < level):
            f = (level - v[i - 1]) / (v[i] - v[i - 1])
            out.append((time[i - 1] + f * (time[i] - time[i - 1]), 1 if v[i] > v[i - 1] else -1))
    return out


def power():
    outs = ["out1_v", "out2_v", "out3_v", "out4_v"]
    src, rows = load("power_seq.csv", ["temp", "time_us", "vddh_v", "vddl_v", *outs])
    runs = {(r["corner"], r["temp"], r["netlist"]) for r in rows}
    if len(runs) != 1:
        fail(f"power_seq.csv: more than one run: {sorted(runs)}")
    corner, temp, netlist = runs.pop()
    t = [r["time_us"] for r in rows]
    vddh = [r["vddh_v"] for r in rows]
    vdd, vddl = max(vddh), max(r["vddl_v"] for r in rows)

    # find the VDDH events at half its value, which must be up, down and up again
    ev = crossings(t, vddh, vdd / 2)
    if [d for _, d in ev] != [1, -1, 1]:
        fail(f"power_seq.csv: VDDH crosses {vdd / 2:g} V as {[d for _, d in ev]}, not up, down, up")
    up, down, back = (x for x, _ in ev)

    # draw the rails, then OUT of the four copies
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=SIZE, layout="constrained")
    a1.plot(t, vddh, color="#1f6fb4", label="VDDH")
    a1.plot(t, [r["vddl_v"] for r in rows], color="#6a3d9a", label="VDDL")
    style = {"out1_v": ("#2e9a4a", "-", "VTH 1.0 V, VIN 60 mV above"),
             "out3_v": ("#1f6fb4", "--", "VTH 2.5 V, VIN 60 mV above"),
             "out2_v": ("#c8442d", "-", "VTH 1.0 V, VIN 60 mV below"),
             "out4_v": ("#e08a2c", ":", "VTH 2.5 V, VIN 60 mV below")}
    for k, (col, ls, lab) in style.items():
        a2.plot(t, [r[k] for r in rows], color=col, ls=ls, lw=1.3, label=lab)

    # mark the events in words
    for a in (a1, a2):
        a.axvspan(down, back, color="0.5", alpha=0.08, lw=0)
        for x in (up, down, back):
            a.axvline(x, color="0.4", lw=0.7, ls=":")
    for x, words, ha in ((up, "VDDH up", "left"), ((down + back) / 2, "VDDH absent", "center"),
                         (back, "VDDH back", "left")):
        a1.text(x + (4 if ha == "left" else 0), vdd * 1.12, words, ha=ha, fontsize=8, color="0.25")

    # label the axes
    a1.set_ylim(-0.2, vdd * 1.3)
    a2.set_ylim(-0.1, vddl * 1.45)
    a1.set_ylabel("rail (V)")
    a2.set_ylabel("OUT (V)")
    a2.set_xlabel("time (µs)")
    a2.set_xlim(t[0], t[-1])
    a1.legend(loc="center right", ncols=1)
    a2.legend(loc="upper right", ncols=2, fontsize=7)
    fig.suptitle(f"Power sequence, VDDL first: {corner}, {temp:g} °C, VDDH {vdd:.1f} V, VDDL {vddl:.2f} V, "
                 f"{netlist}", fontsize=10, x=0.01, ha="left")
    save(fig, "plot_power.png", [f"data/power_seq.csv: {src}"])


def main():
    global OUTDIR

    # draw into doc/ or the folder given
    if len(sys.argv) > 2:
        fail("usage: plots.py [OUTDIR]")
    if len(sys.argv) == 2:
        OUTDIR = pathlib.Path(sys.argv[1]).resolve()
        OUTDIR.mkdir(parents=True, exist_ok=True)
    trip()
    hysteresis()
    delay()
    idd()
    power()


if __name__ == "__main__":
    main()
