#!/usr/bin/env python3
"""Terminal voltages against the kit's ratings."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402

# ratings (V) and least lengths
HV_GATE, HV_OTHER, LV = 3.3, 3.7, 1.6
RATED = {
    "sg13_hv_nmos": ("hv", 0.6e-6),
    "sg13_hv_pmos": ("hv", 0.5e-6),
    "sg13_lv_nmos": ("lv", 0.0),
    "sg13_lv_pmos": ("lv", 0.0),
}
MOSLIKE = re.compile(r"(nmos|pmos|nfet|pfet|mos)", re.I)
PAIRS = [("g", "d"), ("g", "s"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b")]
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SoaError(Exception):
    pass


def number(tok, params):
    t = tok.strip().strip("{}'\"").lower()
    if t in params:
        return params[t]
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", t)
    if not m:
        raise SoaError(f"size {tok!r} does not parse")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def lines_of(path, seen, title=False):
    """Logical lines of a SPICE file and the files it includes (.lib sections are model files
    and are not read). A deck's first line is its title."""
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        raw = open(path, encoding="latin-1").read().splitlines()
    except OSError as e:
        raise SoaError(f"cannot read netlist {path}: {e}") from None
    # join continuations, drop comments, follow includes
    out = []
    for ln in raw[1:] if title else raw:
        s = ln.split(";")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:]
            continue
        if s.lower().lstrip().startswith(".include"):
            inc = s.split(None, 1)[1].strip().strip("'\"")
            if inc.lower().endswith(".lib"):
                continue  # a model library: no instances of the bench
            for base in (os.path.dirname(path), os.getcwd()):
                p = os.path.join(base, inc)
                if os.path.exists(p):
                    out += lines_of(p, seen)
                    break
            else:
                raise SoaError(f"included file {inc} not found")
            continue
        out.append(s.strip())
    return out


def parse(paths):
    subckts, top, params, control = {}, [], {}, False
    cur = None
    seen = set()
    lines = []
    for i, p in enumerate(paths):
        lines += lines_of(p, seen, title=(i == 0))

    # sort subcircuits, top-level instances and parameters, skipping the control section
    for s in lines:
        low = s.lower()
        if low.startswith(".control"):
            control = True
            continue
        if low.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        f = low.split()
        if f[0] == ".subckt":
            ports = [t for t in f[2:] if "=" not in t]
            cur = subckts[f[1]] = {"ports": ports, "body": []}
            continue
        if f[0] == ".ends":
            cur = None
            continue
        if f[0] == ".param" and cur is None:
            for k, v in re.findall(r"(\w+)\s*=\s*([^\s=]+)", low[6:]):
                try:
                    params[k] = number(v, params)
                except SoaError:
                    pass
            continue
        if f[0].startswith("."):
            continue
        (cur["body"] if cur is not None else top).append(f)
    return subckts, top, params


def flatten(subckts, body, prefix, nodemap, params, out):
    for f in body:
        name = f[0]
        kind = name[0]
        # rate a kit MOS, descend into a subcircuit
        if kind == "x":
            args = [t for t in f[1:] if "=" not in t]
            kv = dict(t.split("=", 1) for t in f[1:] if "=" in t)
            sub = args[-1]
            nodes = [nodemap.get(n, n if n == "0" else prefix + n) for n in args[:-1]]
            if sub in RATED:
                if len(nodes) != 4:
                    raise SoaError(f"{prefix}{name}: {sub} with {len(nodes)} nodes")
                kind_, lmin = RATED[sub]
                if "l" not in kv:
                    raise SoaError(f"{prefix}{name}: {sub} without a length")
                length = number(kv["l"], params)
                if length < lmin * (1 - 1e-9):
                    raise SoaError(f"{prefix}{name}: {sub} l={length:.3g} is shorter than its least {lmin:.3g}")
                out.append((prefix + name, sub, kind_, dict(zip("dgsb", nodes))))
            elif sub in subckts:
                sc = subckts[sub]
                if len(sc["ports"]) != len(nodes):
                    raise SoaError(f"{prefix}{name}: {sub} has {len(sc['ports'])} ports, {len(nodes)} given")
                flatten(subckts, sc["body"], prefix + name + ".", dict(zip(sc["ports"], nodes)), params, out)
            elif MOSLIKE.search(sub):
                raise SoaError(f"{prefix}{name}: MOS {sub} has no rating")
            # other kit subcircuits (rhigh, capacitors) carry no MOS rating
        elif kind in "mn":
            raise SoaError(f"{prefix}{name}: a primitive MOS device has no rating")
    return out


def check(devices, cols, t, tstop):
    # refuse an empty netlist or a short record
    if not devices:
        raise SoaError("no MOS device in the netlist")
    if tstop is not None and t[-1] < tstop * (1 - 1e-6):
        raise SoaError(f"record ends at {t[-1]:.6g} s, before the stop time {tstop:.6g} s")
    zero = [0.0] * len(t)

    # look a node up, ground as zero
    def v(node):
        if node in ("0", "gnd"):
            return zero
        try:
            return rawfile.find(cols, node)
        except rawfile.RawError:
            raise SoaError(f"node {node} is not in the record") from None

    # scan every terminal pair of every device
    worst = (0.0, None)
    peaks = {"lv": 0.0, "hvg": 0.0, "hv": 0.0}
    for name, sub, kind, nd in devices:
        vv = {k: v(n) for k, n in nd.items()}
        for a, b in PAIRS:
            pk = max(abs(p - q) for p, q in zip(vv[a], vv[b]))
            if kind == "lv":
                rating, slot = LV, "lv"
            elif a == "g":
                rating, slot = HV_GATE, "hvg"
            else:
                rating, slot = HV_OTHER, "hv"
            peaks[slot] = max(peaks[slot], pk)
            if pk / rating > worst[0]:
                worst = (pk / rating, f"{name} ({sub}) {a}-{b} {pk:.4f} V of {rating} V")
    return worst, peaks


def main(argv=None):
    d = os.environ.get("SIGNOFF_DIR", ".")
    ap = argparse.ArgumentParser(
        description=__doc__.split("\n")[0],
        epilog="Every instance of a kit MOS subcircuit, standard cells included, is held to its "
               "rating: sg13_hv gate to drain, source and body 3.3 V, drain, source and body among "
               "themselves 3.7 V, least length 0.6 um (NMOS) and 0.5 um (PMOS); sg13_lv every pair "
               "1.6 V. Prints peak_ratio, lv_peak_v, hv_gate_peak_v and hv_peak_v, and the worst "
               "device as a comment. Exits non-zero, printing no figure, on a netlist without a "
               "device, a MOS without a rating, an hv device below its least length, a size that "
               "does not parse, a node missing from the record, a record that ends before the stop "
               "time, or an unreadable raw file.")
    ap.add_argument("--netlist", action="append",
                    help="deck and the files it includes (default $SIGNOFF_DIR/run.sp; repeatable)")
    ap.add_argument("--raw", default=os.path.join(d, "soa.raw"),
                    help="raw file with every node voltage (default $SIGNOFF_DIR/soa.raw)")
    ap.add_argument("--tstop", type=float, help="the deck's stop time in s; a shorter record fails")
    a = ap.parse_args(argv)
    nets = a.netlist or [os.path.join(d, "run.sp")]

    # flatten the netlist, read the record, scan the devices
    try:
        subckts, top, params = parse(nets)
        devices = flatten(subckts, top, "", {}, params, [])
        names, cols = rawfile.read(a.raw)
        worst, peaks = check(devices, cols, cols[names[0]], a.tstop)
    except (SoaError, rawfile.RawError) as e:
        print(f"soa.py: {e}", file=sys.stderr)
        return 1
    print(f"soa.py: {len(devices)} MOS devices checked against {a.raw}", file=sys.stderr)

    # print figures
    print(f"* soa: {len(devices)} MOS devices; worst: {worst[1]}")
    print(f"peak_ratio = {worst[0]:.4f}")
    print(f"lv_peak_v = {peaks['lv']:.4f}")
    print(f"hv_gate_peak_v = {peaks['hvg']:.4f}")
    print(f"hv_peak_v = {peaks['hv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
