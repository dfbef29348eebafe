"""Shift region of icefall-sense: the level shifter (icefall_shift) and the output inverter
(icefall_out).

Arrangement. Bottom left: the hv group (XMC, the PB gate capacitor, with the shield XMSH over its
gate bar) in one ptap ring under one ThickGateOx shape. Above it the lv PMOS ring (ntap, VDDL):
a row with the keeper switch XMKS and the inverter PMOS XMIP, then the mirror column of fifteen
0.5u/8u units at one pitch: dummy, XMK1, XMU1..5, XMD1, XMD2, XMU6..10, dummy (the diode pair at
the centroid of the ten pull-up units). Right of the lv ring, bottom up: the inverter NMOS XMIN
in its own ptap ring on the row's level, then icefall_out (XMON in a ptap ring, XMOP in an ntap
ring). X is one straight Metal2 line from XMSH's source over XMIP's gate and up the mirror
drains, with one branch to XMIN's gate. VG and PB leave on the left edge, OUT on the right;
VSS and VDDL have pins at both ends.
"""
from kit import (LY, MET, POLY, CONT, box, wire, via, Dev, ring, tgo, nwell,  # noqa: E402
                 pin, place)

# XMK1's gate net, chosen here and nowhere else (the planted fault keeper_unlimited sets "VSS").
KEEPER_GATE = "PB"

PSD = LY.layer(14, 0)
P = 1.3          # mirror unit pitch: 0.5 um active + gate tab, contact and poly space (0.8 um)
UNIT = ("0.5u", "8u")
# the mirror column, bottom to top: ten pull-up units symmetric about the diode pair, the
# keeper's limiter at the end next to its switch, a dummy at each end
ORDER = ["DUM", "MK1"] + ["MU"] * 5 + ["MD", "MD"] + ["MU"] * 5 + ["DUM"]


def _tab(cell, x, y):
    """Gate tab of a mirror unit: poly out of the active's top edge at x, one contact whose edge
    sits 0.16 um off the active, and its 0.3 um Metal1 pad. y is the active's top edge;
    returns the contact's y."""
    yc = y + 0.24
    box(cell, POLY, x - 0.15, y, x + 0.15, yc + 0.15)
    box(cell, CONT, x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
    box(cell, MET[1], x - 0.15, yc - 0.15, x + 0.15, yc + 0.15)
    return yc


def _shift(cs):
    """Fill icefall_shift, drawn in the region's own coordinates (origin: lower left). Returns
    the points that the region's pins and the links to icefall_out need."""
    pt = {}
    # ---- hv group: XMC (PB gate capacitor) and XMSH (shield) in a ptap ring, one TGO ----
    mc = Dev(cs, "nmosHV", 1.63, 1.88, "16u", "8u", 2)  # ring bar 0.78 + TGO gap 0.5 + margin
    ygc = mc.gate("top")                            # XMC's PB bar over both fingers
    col_x = 1.7                                     # mirror column's active left edge (above)
    x_x = col_x + 8.53                              # the X line: the mirror units' right strips
    # XMSH over XMC's gate bar, its source strip on the X line
    sh = Dev(cs, "nmosHV", x_x - 1.13, mc.act[3] + 1.1, "0.6u", "0.6u", 1)
    ygs = sh.gate("top")
    hx1 = mc.act[2] + 0.35 + 0.5 + 0.78
    hy1 = ygs + 0.15 + 0.3 + 0.5 + 0.78
    ring(cs, "p", 0, 0, hx1, hy1)                   # VSS guard ring of the hv group
    tgo(cs, 1.28, 1.28, hx1 - 1.28, hy1 - 1.28)     # one TGO, 0.5 um inside the ring's Activ
    for i in range(3):                              # XMC's drain/source strips (VSS) down to the band
        box(cs, MET[1], mc.sd[i][0], 0.5, mc.sd[i][2], mc.act[1] + 0.5)

    # ---- lv PMOS ring (ntap, VDDL): the XMKS/XMIP row, then the mirror column ----
    ly0 = hy1 + 1.2
    yr = ly0 + 1.0 + 0.9                            # the row: ntap bar + room for XMKS's gate bar
    col_y = yr + 1.3                                # over the row's gate bars (poly space)
    tx = col_x + 4.34                               # gate tabs at the middle of the 8 um gates
    # one pSD over the row and the column (the stacked units' own pSD would be 0.2 um apart)
    box(cs, PSD, col_x - 0.18, yr - 0.3, col_x + 8.86, col_y + 14 * P + 0.8)
    units = []
    for i, kind in enumerate(ORDER):
        d = Dev(cs, "pmos", col_x, col_y + i * P, *UNIT, 1)
        units.append((kind, d, _tab(cs, tx, d.act[3])))
    lx1 = col_x + 9.9 + 1.0                         # XMIP's active edge + 0.78 um + ntap bar
    ly1 = units[-1][2] + 0.15 + 0.6 + 1.0
    ring(cs, "n", 0, ly0, lx1, ly1)
    nwell(cs, 0, ly0, lx1, ly1)
    xl_band, xr_band = 0.5, lx1 - 0.5               # the ring's side bands (x of their centres)
    for kind, d, yt in units:
        ym = d.act[1] + 0.25
        if kind != "MK1":                           # sources (and dummy drains) to the left band
            box(cs, MET[1], xl_band, ym - 0.15, d.sd[0][2], ym + 0.15)
        if kind == "DUM":                           # dummy: gate to its source, drain to the right band
            box(cs, MET[1], xl_band, ym - 0.15, d.sd[0][2], yt + 0.15)
            box(cs, MET[1], xl_band, yt - 0.15, tx + 0.15, yt + 0.15)
            box(cs, MET[1], d.sd[1][0], ym - 0.15, xr_band, ym + 0.15)
        if kind in ("MU", "MK1"):                   # pull-up and keeper drains onto the X line
            d.sd_via(1, ym, 2)
    # PB: one Metal1 spine over the gate tabs of XMU1..10 and XMD1,2
    y_pb0, y_pb1 = units[2][2], units[13][2]
    wire(cs, 1, tx, y_pb0, tx, y_pb1, w=0.3)
    # diode: XMD1/XMD2 drains joined across their gap and tied to XMD1's gate tab
    d1, d2, yd = units[7][1], units[8][1], units[7][2]
    box(cs, MET[1], d1.sd[1][0], d1.act[1], d1.sd[1][2], d2.act[3])
    box(cs, MET[1], tx, yd - 0.15, d1.sd[1][2], yd + 0.15)
    # XMK1: gate tab at (tx, yk), under the VSS rail; source K down to XMKS on Metal2
    k1, yk = units[1][1], units[1][2]
    y_vss = yk
    # XMK1's gate, net KEEPER_GATE: PB by a Metal1 link up to the spine's first tab, or VSS by a
    # via stack onto the VSS rail that crosses over it on Metal3
    wire(cs, 1, tx, yk, tx, y_pb0, w=0.3) if KEEPER_GATE == "PB" else via(cs, tx, yk, 1, 3)
    k1.sd_via(0, k1.act[1] + 0.25, 2)
    # the row: keeper switch XMKS under the column's left end (drain K left, source VDDL
    # right); its gate bar (XO) below it, out of the way of K rising to XMK1
    ks = Dev(cs, "pmos", col_x, yr, "0.15u", "0.13u", 1)
    ks.sd_via(0, yr + 0.15, 2)
    wire(cs, 2, ks.sx(0), yr + 0.15, ks.sx(0), k1.act[1] + 0.25)          # K
    ygk = ks.gate("bottom")                                               # XO
    box(cs, MET[1], ks.sd[1][0], yr + 0.02, ks.sd[1][2] + 0.5, yr + 0.28)  # source right, then
    box(cs, MET[1], ks.sd[1][2] + 0.2, ly0 + 0.5, ks.sd[1][2] + 0.5, yr + 0.28)  # down to the band
    # inverter PMOS XMIP, gate on the X line; source down to the band, drain XO out right
    ip = Dev(cs, "pmos", x_x - 0.59, yr, "0.3u", "0.5u", 1)
    ygi = ip.gate("top")
    box(cs, MET[1], ip.sd[0][0], ly0 + 0.5, ip.sd[0][2], yr + 0.3)
    x_xo = ip.sd[1][2] + 0.4                        # XO's stack clear of the X line's Metal2
    box(cs, MET[1], ip.sd[1][0], yr, x_xo + 0.155, yr + 0.3)
    via(cs, x_xo, yr + 0.15, 1, 3)
    via(cs, ks.gx(0), ygk, 1, 3)
    wire(cs, 3, ks.gx(0), yr + 0.15, x_xo, yr + 0.15)        # XO along the row, on Metal3
    wire(cs, 3, ks.gx(0), yr + 0.15, ks.gx(0), ygk)
    # X: one Metal2 line from XMSH's source over XMIP's gate up to XMU10's drain
    sh.sd_via(1, sh.act[1] + 0.3, 2)
    via(cs, x_x, ygi, 1, 2)
    wire(cs, 2, x_x, sh.act[1] + 0.3, x_x, units[13][1].act[1] + 0.25)
    # XMSH: gate to VDDL, taken 1 um left along its bar before rising on Metal2 to the lv
    # ring's bottom band (off the X line); drain VG out to the left edge on Metal3
    xg = sh.gx(0) - 1.0
    box(cs, MET[1], xg - 0.15, ygs - 0.15, sh.gx(0), ygs + 0.15)
    via(cs, xg, ygs, 1, 2)
    via(cs, xg, ly0 + 0.5, 1, 2)
    wire(cs, 2, xg, ygs, xg, ly0 + 0.5)
    via(cs, sh.sx(0), sh.act[1] + 0.3, 1, 3)
    pt["VG"] = (0.5, sh.act[1] + 0.3)
    wire(cs, 3, 0.5, pt["VG"][1], sh.sx(0), pt["VG"][1])
    # PB: from the spine's first tab, 1 um right (clear of XMK1's tab), down on Metal2 to XMC's
    # gate bar, and along it to the left edge
    x_pb = tx + 1.0
    via(cs, tx, y_pb0, 1, 2)
    wire(cs, 2, tx, y_pb0, x_pb, y_pb0)
    via(cs, x_pb, ygc, 1, 2)
    wire(cs, 2, x_pb, ygc, x_pb, y_pb0)
    pt["PB"] = (0.5, ygc)
    wire(cs, 2, 0.5, ygc, x_pb, ygc)
    via(cs, 0.5, ygc, 2, 3)

    # ---- XMIN in its own ptap ring right of the lv ring, on the row's level ----
    rx0 = lx1 + 1.2
    mn = Dev(cs, "nmos", rx0 + 0.78 + 0.6, yr, "0.3u", "0.13u", 1)
    ygn = mn.gate("top")
    rx1, ry0, ry1 = mn.act[2] + 0.6 + 0.78, yr - 0.6 - 0.78, ygn + 0.15 + 0.5 + 0.78
    ring(cs, "p", rx0, ry0, rx1, ry1)
    box(cs, MET[1], rx0 + 0.5, yr, mn.sd[0][2], yr + 0.3)     # source to the VSS band
    via(cs, mn.gx(0), ygn, 1, 2)
    wire(cs, 2, x_x, ygi, mn.gx(0), ygn)                      # X's branch to XMIN's gate
    via(cs, mn.sx(1), yr + 0.15, 1, 3)
    wire(cs, 3, x_xo, yr + 0.15, mn.sx(1), yr + 0.15)         # XO on to XMIN's drain
    # VSS: XMIN's ring tied on Metal1 straight down to the hv ring's top bar
    box(cs, MET[1], rx1 - 0.64, hy1 - 0.5, rx1 - 0.14, ry0 + 0.5)
    # VSS rail on Metal3 over XMK1's gate tab (the fault variant lands there), from the left
    # edge to XMIN's ring, down onto its top band over the ring's left bar
    wire(cs, 3, 0.5, y_vss, rx0 + 0.39, y_vss)
    wire(cs, 3, rx0 + 0.39, y_vss, rx0 + 0.39, ry1 - 0.39)
    via(cs, rx0 + 0.39, ry1 - 0.39, 1, 3)
    pt.update(XO=(mn.sx(1), yr + 0.15), lv=(0, ly0, lx1, ly1), hv=(0, 0, hx1, hy1),
              xmin=(rx0, ry0, rx1, ry1), y_vss=y_vss)
    return pt


def _out(co):
    """Fill icefall_out (own origin): XMON in a ptap ring under XMOP in an ntap ring, both gates
    on one Metal3 XO line. Returns its points in its own coordinates."""
    pt = {}
    # XMON (ptap ring, bottom)
    mo = Dev(co, "nmos", 1.38, 1.38, "0.3u", "0.13u", 1)
    ygo = mo.gate("top")
    gx = mo.gx(0)
    ox1, oy1 = mo.act[2] + 0.6 + 0.78, ygo + 0.15 + 0.5 + 0.78
    ring(co, "p", 0, 0, ox1, oy1)
    box(co, MET[1], 0.5, mo.act[1], mo.sd[0][2], mo.act[3])        # source to VSS
    # XMOP (ntap ring, top), gate on XMON's gate line
    ny0 = oy1 + 1.5
    mp = Dev(co, "pmos", gx - 0.59, ny0 + 1.7, "0.6u", "0.5u", 1)
    ygp = mp.gate("top")
    nx0, nx1, ny1 = mp.act[0] - 1.7, mp.act[2] + 1.7, ygp + 0.15 + 0.6 + 1.0
    ring(co, "n", nx0, ny0, nx1, ny1)
    nwell(co, nx0, ny0, nx1, ny1)
    box(co, MET[1], nx0 + 0.5, mp.act[1] + 0.15, mp.sd[0][2], mp.act[1] + 0.45)  # source to VDDL
    via(co, gx, ygo, 1, 3)
    via(co, gx, ygp, 1, 3)
    wire(co, 3, gx, -0.5, gx, ygp)                                 # XO, in from below
    # OUT: both drains on Metal2, joined right of the rings
    xo = nx1 + 0.5
    yo, yp = mo.act[1] + 0.15, mp.act[1] + 0.3
    mo.sd_via(1, yo, 2)
    mp.sd_via(1, yp, 2)
    wire(co, 2, mo.sx(1), yo, xo, yo)
    wire(co, 2, mp.sx(1), yp, xo, yp)
    wire(co, 2, xo, yo, xo, yp)
    via(co, xo, yp, 2, 3)
    pt.update(XO=(gx, -0.5), OUT=(xo, yp), pp=(0, 0, ox1, oy1), np=(nx0, ny0, nx1, ny1))
    return pt


def draw_shift_region(top, x0, y0):
    """Draw the shift region with its lower left corner at (x0, y0) in `top`: icefall_shift and
    icefall_out, the wires between them, and the region's pins. Returns pins:
    {net: [(x, y), ...]} in top's coordinates."""
    # icefall_shift's origin sits 0.24 um right (the ntap bars' NWell and nBuLay overhang) and
    # 0.03 um up (the ptap bars' pSD) of the region's corner, so the region's box starts at (x0, y0)
    x0, y0 = x0 + 0.24, y0 + 0.03
    cs = LY.create_cell("icefall_shift")
    co = LY.create_cell("icefall_out")
    s = _shift(cs)
    o = _out(co)
    hv, lv, xm = s["hv"], s["lv"], s["xmin"]
    # icefall_out over XMIN's ring; its ntap ring 2 um off the lv ring's (NBL.b: the two nBuLay
    # 1.5 um apart), its ptap ring 1.2 um over XMIN's
    ox = lv[2] + 2.0 - o["np"][0]
    oy = xm[3] + 1.2
    place(top, cs, x0, y0)
    place(top, co, x0 + ox, y0 + oy)
    X, Y = x0 + ox, y0 + oy                         # icefall_out's origin in top
    # XO: from XMIN's drain up, jogging right onto the out cell's gate line
    xs, ys = x0 + s["XO"][0], y0 + s["XO"][1]
    xe, ye = X + o["XO"][0], Y + o["XO"][1]
    wire(top, 3, xs, ys, xs, ye)
    wire(top, 3, xs, ye, xe, ye)
    # VSS: XMON's ring tied on Metal1 down to XMIN's (the overlap of their right bars)
    xb0 = max(x0 + xm[2], X + o["pp"][2]) - 0.64
    xb1 = min(x0 + xm[2], X + o["pp"][2]) - 0.14
    box(top, MET[1], xb0, y0 + xm[3] - 0.5, xb1, Y + 0.5)
    # VDDL: the lv ring's right bar tied on Metal1 to XMOP's ntap ring (one well potential)
    yb = Y + (o["np"][1] + o["np"][3]) / 2
    box(top, MET[1], x0 + lv[2] - 0.5, yb - 0.5, X + o["np"][0] + 0.5, yb + 0.5)
    pins = {}
    pin(top, pins, "VG", x0 + s["VG"][0], y0 + s["VG"][1])
    pin(top, pins, "PB", x0 + s["PB"][0], y0 + s["PB"][1])
    pin(top, pins, "OUT", X + o["OUT"][0], Y + o["OUT"][1])
    # power pins at both ends: stacks from the rings' Metal1 bands up to the Metal3 pads
    for net, x, y in (("VSS", x0 + hv[0] + 0.39, y0 + 5.0), ("VSS", x0 + hv[2] - 0.39, y0 + 5.0),
                      ("VDDL", x0 + lv[0] + 0.5, y0 + lv[3] - 3.0),
                      ("VDDL", X + o["np"][2] - 0.5, Y + o["np"][3] - 0.5)):  # over OUT's Metal2
        via(top, x, y, 1, 3)
        pin(top, pins, net, x, y)
    pin(top, pins, "VSS", x0 + 0.5, y0 + s["y_vss"])   # the VSS rail's left end
    return pins
