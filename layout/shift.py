#!/usr/bin/env python3
"""Shift region of the icefall-sense layout."""

from kit import (LY, MET, POLY, CONT, box, wire, via, Dev, ring, tgo, nwell,  # noqa: E402
                 pin, place)

# XMK1's gate net
# It is set here alone, and the planted fault keeper_unlimited makes it "VSS".
KEEPER_GATE = "PB"

PSD = LY.layer(14, 0)
P = 1.3          # mirror unit pitch: 0.5 um active and the gate tab's contact and poly space
UNIT = ("0.5u", "8u")

# gate net of XMH and XMSW
# It is set here alone, and the planted fault hold_unwired makes it "VSS".
CONTROL = "RDYB"
X_VU = 1.3       # VU down the mirror column, Metal2, between the band and the sources

# mirror column, bottom up
# The ten pull-up units sit about the diode pair, the keeper's limiter next to its switch.
ORDER = ["DUM", "MK1"] + ["MU"] * 5 + ["MD", "MD"] + ["MU"] * 5 + ["DUM"]


def _tab(cell, x, y):
    """Gate tab of a mirror unit at x over the active's top edge y; returns the contact's y."""
    # the contact's edge sits 0.16 um off the active
    yc = y + 0.24
    box(cell, POLY, x - 0.15, y, x + 0.15, yc + 0.15)
    box(cell, CONT, x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
    box(cell, MET[1], x - 0.15, yc - 0.15, x + 0.15, yc + 0.15)
    return yc


def _shift(cs):
    """Fill icefall_shift in its own coordinates; returns the points its pins and links need."""
    pt = {}

    # place XMC and XMSH
    mc = Dev(cs, "nmosHV", 1.63, 1.88, "16u", "8u", 2)  # ring bar 0.78 + TGO gap 0.5 + margin
    ygc = mc.gate("top")                            # PB
    col_x = 1.7                                     # mirror column's active left edge
    x_x = col_x + 8.53                              # X line on the units' right strips
    sh = Dev(cs, "nmosHV", x_x - 1.13, mc.act[3] + 1.1, "0.6u", "0.6u", 1)   # source on the X line
    ygs = sh.gate("top")

    # ring the hv group
    hx1 = mc.act[2] + 0.35 + 0.5 + 0.78
    hy1 = ygs + 0.15 + 0.3 + 0.5 + 0.78
    ring(cs, "p", 0, 0, hx1, hy1)
    tgo(cs, 1.28, 1.28, hx1 - 1.28, hy1 - 1.28)     # 0.5 um inside the ring's Activ
    for i in range(3):                              # XMC's strips, VSS, down to the band
        box(cs, MET[1], mc.sd[i][0], 0.5, mc.sd[i][2], mc.act[1] + 0.5)

    # place the mirror column
    ly0 = hy1 + 1.2
    yr = ly0 + 1.0 + 0.9                            # ntap bar and room for XMKS's gate bar
    col_y = yr + 1.3                                # poly space over the row's gate bars
    tx = col_x + 4.34                               # tabs at the middle of the 8 um gates
    # One pSD covers the row and the column, since the stacked units' own would be 0.2 um apart.
    box(cs, PSD, col_x - 0.18, yr - 0.3, col_x + 8.86, col_y + 14 * P + 0.8)
    units = []
    for i, kind in enumerate(ORDER):
        d = Dev(cs, "pmos", col_x, col_y + i * P, *UNIT, 1)
        units.append((kind, d, _tab(cs, tx, d.act[3])))

    # ring them on VDDL
    lx1 = col_x + 9.9 + 1.0                         # XMIP's active edge, 0.78 um, the ntap bar
    ly1 = units[-1][2] + 0.15 + 0.6 + 1.0
    ring(cs, "n", 0, ly0, lx1, ly1)
    nwell(cs, 0, ly0, lx1, ly1)
    xl_band, xr_band = 0.5, lx1 - 0.5               # centres of the side bands

    # wire the units' strips
    for kind, d, yt in units:
        ym = d.act[1] + 0.25
        if kind == "MU":                            # sources onto VU
            box(cs, MET[1], X_VU - 0.155, ym - 0.15, d.sd[0][2], ym + 0.15)
            via(cs, X_VU, ym, 1, 2)
        if kind == "MD":                            # sources onto DS, clear of VU
            box(cs, MET[1], d.sd[0][0], ym - 0.155, d.sx(0) + 0.505, ym + 0.155)
            via(cs, d.sx(0) + 0.35, ym, 1, 3)
        if kind == "DUM":                           # dummy gate to its source, drain to the right band
            box(cs, MET[1], xl_band, ym - 0.15, d.sd[0][2], ym + 0.15)
            box(cs, MET[1], xl_band, ym - 0.15, d.sd[0][2], yt + 0.15)
            box(cs, MET[1], xl_band, yt - 0.15, tx + 0.15, yt + 0.15)
            box(cs, MET[1], d.sd[1][0], ym - 0.15, xr_band, ym + 0.15)
        if kind in ("MU", "MK1"):                   # drains onto the X line
            d.sd_via(1, ym, 2)

    # draw the PB spine
    y_pb0, y_pb1 = units[2][2], units[13][2]
    wire(cs, 1, tx, y_pb0, tx, y_pb1, w=0.3)

    # wire the diode
    d1, d2, yd = units[7][1], units[8][1], units[7][2]
    box(cs, MET[1], d1.sd[1][0], d1.act[1], d1.sd[1][2], d2.act[3])
    box(cs, MET[1], tx, yd - 0.15, d1.sd[1][2], yd + 0.15)

    # wire XMK1
    # PB is a Metal1 link up to the spine's first tab; VSS is a via stack onto the VSS rail that
    # crosses over the tab on Metal3.
    k1, yk = units[1][1], units[1][2]
    y_vss = yk
    wire(cs, 1, tx, yk, tx, y_pb0, w=0.3) if KEEPER_GATE == "PB" else via(cs, tx, yk, 1, 3)
    k1.sd_via(0, k1.act[1] + 0.25, 2)

    # place the keeper switch
    # Its gate bar (XO) goes below it, out of the way of K rising to XMK1.
    ks = Dev(cs, "pmos", col_x, yr, "0.15u", "0.13u", 1)
    ks.sd_via(0, yr + 0.15, 2)
    wire(cs, 2, ks.sx(0), yr + 0.15, ks.sx(0), k1.act[1] + 0.25)          # K
    ygk = ks.gate("bottom")                                               # XO
    box(cs, MET[1], ks.sd[1][0], yr + 0.02, ks.sd[1][2] + 0.5, yr + 0.28)  # source right, then
    box(cs, MET[1], ks.sd[1][2] + 0.2, ly0 + 0.5, ks.sd[1][2] + 0.5, yr + 0.28)  # down to the band

    # place the inverter PMOS
    ip = Dev(cs, "pmos", x_x - 0.59, yr, "0.3u", "0.5u", 1)
    ygi = ip.gate("top")
    box(cs, MET[1], ip.sd[0][0], ly0 + 0.5, ip.sd[0][2], yr + 0.3)
    x_xo = ip.sd[1][2] + 0.4                        # XO's stack clear of the X line's Metal2
    box(cs, MET[1], ip.sd[1][0], yr, x_xo + 0.155, yr + 0.3)
    via(cs, x_xo, yr + 0.15, 1, 3)
    via(cs, ks.gx(0), ygk, 1, 3)
    wire(cs, 3, ks.gx(0), yr + 0.15, x_xo, yr + 0.15)        # XO along the row
    wire(cs, 3, ks.gx(0), yr + 0.15, ks.gx(0), ygk)

    # draw the X line
    sh.sd_via(1, sh.act[1] + 0.3, 2)
    via(cs, x_x, ygi, 1, 2)
    wire(cs, 2, x_x, sh.act[1] + 0.3, x_x, units[13][1].act[1] + 0.25)

    # tie XMSH's gate to VDDL
    xg = sh.gx(0) - 1.0
    box(cs, MET[1], xg - 0.15, ygs - 0.15, sh.gx(0), ygs + 0.15)
    via(cs, xg, ygs, 1, 2)
    via(cs, xg, ly0 + 0.5, 1, 2)
    wire(cs, 2, xg, ygs, xg, ly0 + 0.5)

    # take VG left
    via(cs, sh.sx(0), sh.act[1] + 0.3, 1, 3)
    pt["VG"] = (0.5, sh.act[1] + 0.3)
    wire(cs, 3, 0.5, pt["VG"][1], sh.sx(0), pt["VG"][1])

    # take PB to XMC
    x_pb = tx + 1.0                                 # clear of XMK1's tab
    via(cs, tx, y_pb0, 1, 2)
    wire(cs, 2, tx, y_pb0, x_pb, y_pb0)
    via(cs, x_pb, ygc, 1, 2)
    wire(cs, 2, x_pb, ygc, x_pb, y_pb0)
    pt["PB"] = (0.5, ygc)
    wire(cs, 2, 0.5, ygc, x_pb, ygc)
    via(cs, 0.5, ygc, 2, 3)

    # place XMIN and XMH in their ring
    # XMH sits right of XMIN, its drain on X and its source on the right band; the ring leaves
    # room for RDYB's via right of XMH's gate.
    rx0 = lx1 + 1.2
    mn = Dev(cs, "nmos", rx0 + 0.78 + 0.6, yr, "0.3u", "0.13u", 1)
    mh = Dev(cs, "nmos", mn.act[2] + 0.5, yr, "0.15u", "0.5u", 1)
    ygn = mn.gate("top")
    ygh = mh.gate("top")
    rx1, ry0, ry1 = mh.act[2] + 1.4, yr - 0.6 - 0.78, ygn + 0.15 + 0.5 + 0.78
    ring(cs, "p", rx0, ry0, rx1, ry1)
    box(cs, MET[1], rx0 + 0.5, yr, mn.sd[0][2], yr + 0.3)     # source to the VSS band
    box(cs, MET[1], mh.sd[1][0], mh.sd[1][1], rx1 - 0.5, mh.sd[1][3])
    via(cs, mn.gx(0), ygn, 1, 2)
    wire(cs, 2, x_x, ygi, mh.sx(0), ygn)                      # X to XMIN's gate and XMH's drain
    wire(cs, 2, mh.sx(0), ygn, mh.sx(0), mh.sy(0))
    via(cs, mh.sx(0), mh.sy(0), 1, 2)
    via(cs, mn.sx(1), yr + 0.15, 1, 3)
    wire(cs, 3, x_xo, yr + 0.15, mn.sx(1), yr + 0.15)         # XO on to XMIN's drain

    # take XMH's gate out right as RDYB, or to the band
    xh = mh.act[2] + 0.4
    if CONTROL == "VSS":
        box(cs, MET[1], mh.gx(0) - 0.15, ygh - 0.15, rx1 - 0.5, ygh + 0.15)
    else:
        box(cs, MET[1], mh.gx(0) - 0.15, ygh - 0.15, xh + 0.15, ygh + 0.15)
        via(cs, xh, ygh, 1, 2)
        wire(cs, 2, xh, ygh, rx1 + 0.85, ygh)
        via(cs, rx1 + 0.85, ygh, 2, 3)
        pt["RDYB"] = [(rx1 + 0.85, ygh)]

    # place XMSW and XMSD in a VDDL well of their own
    # It sits right of the column's top, 2 um off its ring (NBL.b). XMSD is top-aligned with
    # XMSW, so that their gate bars share one height.
    vx0, vy1 = lx1 + 2.0, ly1
    vy0 = vy1 - 6.42
    switch = Dev(cs, "pmosHV", vx0 + 1.96, vy0 + 1.96, "0.5u", "0.5u", 1)
    match = Dev(cs, "pmosHV", switch.act[2] + 0.6, switch.act[3] - 0.5, "0.5u", "2.5u", 1)
    vx1 = match.act[2] + 1.96
    ygw, ygd = switch.gate("top"), match.gate("top")
    ring(cs, "n", vx0, vy0, vx1, vy1)
    nwell(cs, vx0, vy0, vx1, vy1)
    tgo(cs, vx0 + 1.27, vy0 + 1.27, vx1 - 1.27, vy1 - 1.27)

    # cover both with one pSD
    box(cs, PSD, switch.act[0] - 0.18, switch.act[1] - 0.4, match.act[2] + 0.18, switch.act[3] + 0.4)

    # tie the sources and the ring
    box(cs, MET[1], vx0 + 0.5, switch.act[1] + 0.2, switch.sd[0][2], switch.act[1] + 0.5)
    box(cs, MET[1], match.sd[1][0], match.act[1], vx1 - 0.5, match.act[1] + 0.3)
    box(cs, MET[1], lx1 - 0.5, vy0 + 2.5, vx0 + 0.5, vy0 + 3.5)       # to the column's ring
    via(cs, vx0 + 3.0, vy0 + 0.5, 1, 3)
    pt["VDDL"] = (vx0 + 3.0, vy0 + 0.5)

    # run VU from the pull-up sources to XMSW's drain
    # VU climbs between the band and the sources, crosses the top band on Metal2 and comes
    # down left of XMSW, clear of its gate's via.
    y_vu, x_in = ly1 - 0.8, vx0 + 1.6
    wire(cs, 2, X_VU, units[2][1].act[1] + 0.25, X_VU, y_vu)
    wire(cs, 2, X_VU, y_vu, x_in, y_vu)
    wire(cs, 2, x_in, y_vu, x_in, switch.sy(1))
    wire(cs, 2, x_in, switch.sy(1), switch.sx(1), switch.sy(1))
    via(cs, switch.sx(1), switch.sy(1), 1, 2)

    # run DS from the diode's sources to XMSD's drain
    x_ds, y_ds = units[7][1].sx(0) + 0.35, ly1 - 0.3
    wire(cs, 3, x_ds, units[7][1].act[1] + 0.25, x_ds, y_ds)
    wire(cs, 3, x_ds, y_ds, match.sx(0), y_ds)
    wire(cs, 3, match.sx(0), y_ds, match.sx(0), match.sy(0))
    via(cs, match.sx(0), match.sy(0), 1, 3)

    # tie XMSD's gate to VSS
    # A Metal3 riser down the well's right band lands on the hv ring's top right corner.
    xv, x_riser = match.act[2] - 0.12, vx1 - 0.38
    box(cs, MET[1], match.gx(0) - 0.15, ygd - 0.15, xv + 0.15, ygd + 0.15)
    via(cs, xv, ygd, 1, 3)
    wire(cs, 3, xv, ygd, x_riser, ygd)
    wire(cs, 3, x_riser, ygd, x_riser, hy1 - 0.39)
    wire(cs, 3, x_riser, hy1 - 0.39, hx1 - 0.39, hy1 - 0.39)
    via(cs, hx1 - 0.39, hy1 - 0.39, 1, 3)

    # take XMSW's gate out as RDYB, or tie it to XMSD's
    if CONTROL == "VSS":
        box(cs, MET[1], switch.gx(0) - 0.15, ygw - 0.15, match.gx(0) + 0.15, ygw + 0.15)
    else:
        via(cs, switch.gx(0), ygw, 1, 3)
        pt["RDYB"].insert(0, (switch.gx(0), ygw))

    # tie XMIN's ring down, inside both rings' x
    xt = min(rx1, hx1)
    box(cs, MET[1], xt - 0.64, hy1 - 0.5, xt - 0.14, ry0 + 0.5)

    # run the VSS rail
    # It crosses XMK1's tab on Metal3, where the fault variant lands.
    wire(cs, 3, 0.5, y_vss, rx0 + 0.39, y_vss)
    wire(cs, 3, rx0 + 0.39, y_vss, rx0 + 0.39, ry1 - 0.39)
    via(cs, rx0 + 0.39, ry1 - 0.39, 1, 3)
    pt.update(XO=(mn.sx(1), yr + 0.15), lv=(0, ly0, lx1, ly1), hv=(0, 0, hx1, hy1),
              xmin=(rx0, ry0, rx1, ry1), y_vss=y_vss)
    return pt


def _out(co):
    """Fill icefall_out in its own coordinates; returns its points."""
    pt = {}

    # place XMON in a ptap ring
    mo = Dev(co, "nmos", 1.38, 1.38, "0.3u", "0.13u", 1)
    ygo = mo.gate("top")
    gx = mo.gx(0)
    ox1, oy1 = mo.act[2] + 0.6 + 0.78, ygo + 0.15 + 0.5 + 0.78
    ring(co, "p", 0, 0, ox1, oy1)
    box(co, MET[1], 0.5, mo.act[1], mo.sd[0][2], mo.act[3])        # source to VSS

    # place XMOP in its ring
    ny0 = oy1 + 1.5
    mp = Dev(co, "pmos", gx - 0.59, ny0 + 1.7, "0.6u", "0.5u", 1)
    ygp = mp.gate("top")
    nx0, nx1, ny1 = mp.act[0] - 1.7, mp.act[2] + 1.7, ygp + 0.15 + 0.6 + 1.0
    ring(co, "n", nx0, ny0, nx1, ny1)
    nwell(co, nx0, ny0, nx1, ny1)
    box(co, MET[1], nx0 + 0.5, mp.act[1] + 0.15, mp.sd[0][2], mp.act[1] + 0.45)  # source to VDDL

    # join the gates on XO
    via(co, gx, ygo, 1, 3)
    via(co, gx, ygp, 1, 3)
    wire(co, 3, gx, -0.5, gx, ygp)

    # join the drains on OUT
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
    """Draw icefall_shift and icefall_out at (x0, y0) in top; returns {net: [(x, y), ...]}."""
    # offset the origin
    # The cell sits 0.24 um right (the ntap bars' NWell and nBuLay overhang) and 0.03 um up (the
    # ptap bars' pSD), so that the region's box starts at (x0, y0).
    x0, y0 = x0 + 0.24, y0 + 0.03
    cs = LY.create_cell("icefall_shift")
    co = LY.create_cell("icefall_out")
    s = _shift(cs)
    o = _out(co)
    hv, lv, xm = s["hv"], s["lv"], s["xmin"]

    # place icefall_out over XMIN's ring
    # Its ntap ring sits 2 um off the lv ring's, which leaves the two nBuLay 1.5 um apart (NBL.b),
    # and its ptap ring 1.2 um over XMIN's.
    ox = lv[2] + 2.0 - o["np"][0]
    oy = xm[3] + 1.2
    place(top, cs, x0, y0)
    place(top, co, x0 + ox, y0 + oy)
    X, Y = x0 + ox, y0 + oy

    # route XO up
    xs, ys = x0 + s["XO"][0], y0 + s["XO"][1]
    xe, ye = X + o["XO"][0], Y + o["XO"][1]
    wire(top, 3, xs, ys, xs, ye)
    wire(top, 3, xs, ye, xe, ye)

    # tie XMON's ring down, from the top band of XMIN's ring to the bottom band of XMON's
    xb1 = min(x0 + xm[2], X + o["pp"][2]) - 0.14
    xb0 = xb1 - 0.5
    box(top, MET[1], xb0, y0 + xm[3] - 0.5, xb1, Y + 0.5)

    # tie the two VDDL rings
    yb = Y + (o["np"][1] + o["np"][3]) / 2
    box(top, MET[1], x0 + lv[2] - 0.5, yb - 0.5, X + o["np"][0] + 0.5, yb + 0.5)

    # add the pins
    pins = {}
    pin(top, pins, "VG", x0 + s["VG"][0], y0 + s["VG"][1])
    pin(top, pins, "PB", x0 + s["PB"][0], y0 + s["PB"][1])
    pin(top, pins, "OUT", X + o["OUT"][0], Y + o["OUT"][1])
    for net, x, y in (("VSS", x0 + hv[0] + 0.39, y0 + 5.0), ("VSS", x0 + hv[2] - 0.39, y0 + 5.0),
                      ("VDDL", x0 + lv[0] + 0.5, y0 + lv[3] - 3.0),
                      ("VDDL", X + o["np"][2] - 0.5, Y + o["np"][3] - 0.5)):  # over OUT's Metal2
        via(top, x, y, 1, 3)
        pin(top, pins, net, x, y)
    pin(top, pins, "VSS", x0 + 0.5, y0 + s["y_vss"])   # the VSS rail's left end
    pin(top, pins, "VDDL", x0 + s["VDDL"][0], y0 + s["VDDL"][1])   # XMSW's well, for the ready block
    for x, y in s.get("RDYB", []):                 # XMSW's gate, then XMH's
        pin(top, pins, "RDYB", x0 + x, y0 + y)
    return pins
