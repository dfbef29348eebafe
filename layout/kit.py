#!/usr/bin/env python3
"""Drawing helpers of the icefall-sense layout."""

import os
import shutil
import sys
import tempfile

P = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [P, P + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402

# Load the kit's PCell library from a temporary folder of this run's own. The library writes
# each module to a fixed name there and deletes it after loading, so two layouts drawn at once
# (signoff builds its faults in parallel) would remove each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="icefall_layout_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

# layout and layers, in um
LY = db.Layout()
LY.technology_name = "sg13g2"
LY.dbu = 0.001
def _l(a, b=0):
    return LY.layer(a, b)
MET = {1: _l(8), 2: _l(10), 3: _l(30), 4: _l(50), 5: _l(67)}
VIA = {1: _l(19), 2: _l(29), 3: _l(49), 4: _l(66)}
TXT = {1: _l(8, 25), 2: _l(10, 25), 3: _l(30, 25), 4: _l(50, 25), 5: _l(67, 25)}
POLY, CONT, ACTIV, NWELL, TGO = _l(5), _l(6), _l(1), _l(31), _l(44)


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.DBox(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1))))


def wire(cell, m, x0, y0, x1, y1, w=0.2):
    """Straight wire on metal m, ends extended by w/2."""
    h = w / 2
    if abs(y0 - y1) < 1e-9:
        box(cell, MET[m], min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    elif abs(x0 - x1) < 1e-9:
        box(cell, MET[m], x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
    else:
        raise ValueError("wires are straight")


def via(cell, x, y, lo, hi, pad=0.29):
    """Via stack from metal lo to metal hi at (x, y)."""
    # Metal1's pad is 0.31 um, so that a pad on a short strip has M1.d's area. A pad that the
    # stack passes through is stretched to 0.5 x 0.29 um, so that alone it has Mn.d's 0.144 um2.
    for m in range(lo, hi + 1):
        p = max(pad, 0.31) if m == 1 else pad
        box(cell, MET[m], x - p / 2, y - p / 2, x + p / 2, y + p / 2)
        if lo < m < hi:
            box(cell, MET[m], x - 0.25, y - 0.145, x + 0.25, y + 0.145)

    # cuts of 0.19 um
    for v in range(lo, hi):
        box(cell, VIA[v], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, m, x, y, text):
    cell.shapes(TXT[m]).insert(db.DText(text, db.DTrans(g(x), g(y))))


def rects(pc, layer):
    r = db.Region(pc.begin_shapes_rec(layer)).merged()
    return sorted((b.left * LY.dbu, b.bottom * LY.dbu, b.right * LY.dbu, b.top * LY.dbu)
                  for b in (p.bbox() for p in r.each()))


class Dev:
    """One kit PCell placed at (x, y), with its Metal1 strips (sd) and gate fingers."""

    def __init__(self, cell, kind, x, y, w, l, ng=1, turn=False):
        # make the PCell
        # A turned device is rotated a quarter turn, so that its gate runs along x and its strips
        # lie across its ends; (x, y) is then its active's lower left corner.
        pc = LY.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
        turns = 1 if turn else 0
        ab = db.DBox()
        for a in rects(pc, ACTIV):
            ab += db.DTrans(turns, False, 0, 0) * db.DBox(*a)
        dx, dy = (g(x) - ab.left, g(y) - ab.bottom) if turn else (g(x), g(y))
        tr = db.DTrans(turns, False, dx, dy)

        # place it
        self.cell, self.x, self.y = cell, g(x), g(y)
        cell.insert(db.DCellInstArray(pc.cell_index(), tr))

        # read its geometry
        def put(r):
            b = tr * db.DBox(*r)
            return (b.left, b.bottom, b.right, b.top)
        a = (ab.left + dx, ab.bottom + dy, ab.right + dx, ab.top + dy)
        self.act = a
        def inside(r):
            e = 1e-6
            return a[0] - e <= r[0] and r[2] <= a[2] + e and a[1] - e <= r[1] and r[3] <= a[3] + e
        self.sd = sorted(r for r in (put(m) for m in rects(pc, MET[1])) if inside(r))
        self.gates = sorted(put(r) for r in rects(pc, POLY))
        b = pc.dbbox()
        self.bbox = put((b.left, b.bottom, b.right, b.top))

    def sy(self, i):
        s = self.sd[i]
        return (s[1] + s[3]) / 2

    def sx(self, i):
        s = self.sd[i]
        return (s[0] + s[2]) / 2

    def gx(self, i):
        s = self.gates[i]
        return (s[0] + s[2]) / 2

    def sd_via(self, i, y, hi=2):
        """Via from strip i up to metal hi at height y."""
        via(self.cell, self.sx(i), y, 1, hi)

    def gate(self, side="top", vias=None):
        """Tie the gate fingers by a contacted poly bar; return the y of its Metal1."""
        a = self.act
        if side == "top":
            y0, yc, ym = a[3] + 0.10, a[3] + 0.40, a[3] + 0.40
        else:
            y0, yc, ym = a[1] - 0.10, a[1] - 0.40, a[1] - 0.40
        y1 = yc + (0.15 if side == "top" else -0.15)
        xs = [self.gx(i) for i in range(len(self.gates))]
        gl, gr = self.gates[0][0], self.gates[-1][2]

        # draw bar and contacts
        box(self.cell, POLY, min(gl, xs[0] - 0.15), y0, max(gr, xs[-1] + 0.15), y1)
        for x in xs:
            box(self.cell, CONT, x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
        box(self.cell, MET[1], xs[0] - 0.15, ym - 0.15, xs[-1] + 0.15, ym + 0.15)
        return ym


def ring(cell, kind, x0, y0, x1, y1):
    """Guard ring, ptap (kind 'p') or ntap ('n'), outer edge given; returns its inner edge."""
    # bar widths
    # ptap1 bars are 0.78 um wide, ntap1 bars 1 um for NBL.a.
    t, ins, gap, name = (0.78, 0.14, 0.0, "ptap1") if kind == "p" else (1.0, 0.08, 0.25, "ntap1")
    def bar(x, y, w, l):
        pc = LY.create_cell(name, "SG13_dev", {"w": f"{g(w):.3f}u", "l": f"{g(l):.3f}u"})
        cell.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(g(x), g(y))))

    # place the four bars
    # The top and bottom ntap1 bars stop 0.25 um short of the sides, since the PCells' corner
    # contacts would break Cnt.b. The nBuLay and NWell still merge.
    bar(x0, y0, t, y1 - y0)
    bar(x1 - t, y0, t, y1 - y0)
    bar(x0 + t + gap, y0, x1 - x0 - 2 * (t + gap), t)
    bar(x0 + t + gap, y1 - t, x1 - x0 - 2 * (t + gap), t)

    # tie them in Metal1
    for (a, b, c, d) in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)):
        box(cell, MET[1], a + ins, b + ins, c - ins, d - ins)
    return (x0 + t, y0 + t, x1 - t, y1 - t)


def tgo(cell, x0, y0, x1, y1):
    """ThickGateOx over an hv group, one shape so that the devices' own merge (TGO.e)."""
    box(cell, TGO, x0, y0, x1, y1)


def nwell(cell, x0, y0, x1, y1):
    box(cell, NWELL, x0, y0, x1, y1)


def pin(cell, pins, net, x, y):
    """A region's pin, a 0.4 um Metal3 pad, recorded in pins[net]."""
    box(cell, MET[3], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    pins.setdefault(net, []).append((g(x), g(y)))


def place(top, cell, x, y):
    """Place cell in top at (x, y), unrotated."""
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(g(x), g(y))))
