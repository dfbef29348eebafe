"""Reader of ngspice raw files."""
import math
import struct


class RawError(Exception):
    pass


def read(path):
    """Return (names, columns) of the first plot: names in file order (lower case), columns a
    dict name -> list of floats. The first variable is the sweep (time)."""
    # refuse an unreadable or empty file
    try:
        data = open(path, "rb").read()
    except OSError as e:
        raise RawError(f"cannot read {path}: {e}") from None
    if not data.strip():
        raise RawError(f"{path}: empty raw file")
    # read the header up to its data section
    head = {}
    names = []
    pos = 0
    mode = None
    while pos < len(data):
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends without Binary: or Values:")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "variables":
            n = int(head.get("no. variables", "0"))
            if n < 2:
                raise RawError(f"{path}: fewer than two variables")
            for _ in range(n):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                f = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(f) < 3:
                    raise RawError(f"{path}: bad variable line {f}")
                names.append(f[1].lower())
            continue
        if key in ("binary", "values"):
            mode = key
            break
        if ":" in line:
            head[key] = line.split(":", 1)[1].strip()
    if mode is None or not names:
        raise RawError(f"{path}: no variables or no data section")
    # accept real plots with a point count
    if "real" not in head.get("flags", "real").lower():
        raise RawError(f"{path}: only real plots are read (flags {head.get('flags')})")
    try:
        npts = int(head["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count") from None
    # read every value, refusing a short or unparsed body
    # Nothing is guessed or padded, so a truncated file fails rather than reading short.
    nv = len(names)
    cols = {n: [] for n in names}
    if mode == "binary":
        need = npts * nv * 8
        body = data[pos:pos + need]
        if len(body) < need:
            raise RawError(f"{path}: truncated: {len(body)} of {need} data bytes")
        vals = struct.unpack(f"<{npts * nv}d", body)
        for i, n in enumerate(names):
            cols[n] = list(vals[i::nv])
    else:
        toks = data[pos:].decode("latin-1").split()
        # each point: index, then nv values
        if len(toks) < npts * (nv + 1):
            raise RawError(f"{path}: truncated: {len(toks)} of {npts * (nv + 1)} values")
        k = 0
        for p in range(npts):
            if toks[k] != str(p):
                raise RawError(f"{path}: point {p} index reads {toks[k]!r}")
            k += 1
            for n in names:
                try:
                    cols[n].append(float(toks[k].split(",")[0]))
                except ValueError:
                    raise RawError(f"{path}: unparsed value {toks[k]!r}") from None
                k += 1
    # refuse NaN and single points
    for n in names:
        if any(math.isnan(v) for v in cols[n]):
            raise RawError(f"{path}: NaN in {n}")
    if npts < 2:
        raise RawError(f"{path}: {npts} points")
    return names, cols


def find(cols, name):
    """A vector by node name, accepting 'x', 'v(x)' and any case."""
    n = name.lower()
    for k in (n, f"v({n})"):
        if k in cols:
            return cols[k]
    if n.startswith("v(") and n[2:-1] in cols:
        return cols[n[2:-1]]
    raise RawError(f"no vector {name!r} in the raw file")
