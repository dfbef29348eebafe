#!/usr/bin/env python3
"""Pair region of the icefall-sense layout."""

from kit import LY, POLY, CONT, MET, Dev, db, box, wire, via, ring, tgo, nwell, pin, place, rects

# header PCell parameters
# They stay on one line, which the planted fault header_shorted patches.
HEADER = {"w": "0.5u", "l": "50u", "b": 19}

P = 3.0          # device pitch: 0.32 um Activ gap, via pads on facing strips 0.31 um apart (M1 0.18)
AX = 26.3        # axis of the header, load row and pair row
YP = 31.35       # pair row's Activ bottom
SPREAD = 0.45    # M1A, M1B and the dummies moved out, so DA's strips are 0.91 um from DB's
LY0 = 24.0       # load row's Activ bottom, gate tracks 1.3 um under the ring's top band
YPB = 19.95      # gain PMOS row's Activ bottom
LYB, LYT = 16.95, 28.65   # LT ntap ring; its NWell stops 0.3 um short of the ptap ring (NW.f)
YH = 15.15       # header anchor, its top edge 1 um below the LT NWell


def neck(cell, d, side="top"):
    """Contact a one-finger gate through a 0.3 um poly neck; returns the y of its pad."""
    # A neck at the gate's centre, not a bar across it, puts less poly past the Activ and less
    # capacitance on the gate's net.
    x = d.gx(0)
    if side == "top":
        y = d.act[3] + 0.33
        box(cell, POLY, x - 0.15, d.act[3] + 0.1, x + 0.15, y + 0.15)
    else:
        y = d.act[1] - 0.33
        box(cell, POLY, x - 0.15, y - 0.15, x + 0.15, d.act[1] - 0.1)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, MET[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    return y


def drop(cell, x, ya, yb):
    """Carry a strip on in Metal1 at its 0.16 um from ya to yb."""
    box(cell, MET[1], x - 0.08, min(ya, yb), x + 0.08, max(ya, yb))


def draw_pair_region(top, x0, y0):
    """Draw icefall_pair and icefall_gain at (x0, y0) in top; returns {net: [(x, y), ...]}."""
    pins = {}
    pc = LY.create_cell("icefall_pair")
    gc = LY.create_cell("icefall_gain")

    # top-cell helpers
    def tw(m, xa, ya, xb, yb, w=0.2):
        wire(top, m, x0 + xa, y0 + ya, x0 + xb, y0 + yb, w)

    def tv(x, y, lo, hi):
        via(top, x0 + x, y0 + y, lo, hi)

    def tdrop(x, ya, yb):
        drop(top, x0 + x, y0 + ya, y0 + yb)

    def tpin(net, x, y):
        pin(top, pins, net, x0 + x, y0 + y)

    # place the input pair
    # k = 0 and 5 are dummies, 1 M1A, 2 M2A, 3 M2B, 4 M1B. M1A and M1B sit SPREAD further out,
    # so that the DA and DB strips that face each other are 0.91 um apart, not 0.46.
    sh = [-SPREAD, -SPREAD, 0.0, 0.0, SPREAD, SPREAD]
    pr = [Dev(pc, "nmosHV", AX - 1.34 + P * (k - 2.5) + sh[k], YP, "4u", "2u", 1) for k in range(6)]
    yg = [d.gate("top") for d in pr]               # YP + 4.4
    yvin, yvth = YP + 5.1, YP + 5.6
    ytail = YP + 2.3                                # midway between DA's and DB's tracks

    # take the gates up
    for k, yt in ((1, yvin), (4, yvin), (2, yvth), (3, yvth)):
        wire(pc, 1, pr[k].gx(0), yg[k], pr[k].gx(0), yt)
        via(pc, pr[k].gx(0), yt, 1, 2)

    # join the TAIL strips
    # Strips run T DA | DB T | T DB | DA T, so the dummies face TAIL and DA and DB each face the
    # other once, which gives both drains the same neighbours.
    for k, i in ((1, 0), (2, 1), (3, 0), (4, 1)):
        pr[k].sd_via(i, ytail)
    wire(pc, 2, pr[1].sx(0), ytail, pr[4].sx(1), ytail, w=0.29)  # as wide as its pads, no notches

    # draw VIN and VTH
    # The tracks are equal, shifted so that each riser clears the other track.
    wire(pc, 2, AX - 6.6, yvin, AX + 6.0, yvin)
    wire(pc, 2, AX - 6.0, yvth, AX + 6.6, yvth)
    ypin_top = YP + 6.6
    via(pc, AX - 6.6, yvin, 2, 3)
    via(pc, AX + 6.6, yvth, 2, 3)
    wire(pc, 3, AX - 6.6, yvin, AX - 6.6, ypin_top)  # the two risers span the same height
    wire(pc, 3, AX + 6.6, yvin, AX + 6.6, ypin_top)

    # tie the dummies to VSS
    for k in (0, 5):
        for i in (0, 1):
            drop(pc, pr[k].sx(i), YP + 0.2, YP - 1.35)
        wire(pc, 1, pr[k].gx(0), yg[k], pr[k].gx(0), YP + 6.6)

    # join DA and DB strips
    xda_l, xdb_l, xdb_r, xda_r = pr[1].sx(1), pr[2].sx(0), pr[3].sx(1), pr[4].sx(0)
    yda, ydb = YP + 0.8, YP + 3.8
    for x in (xda_l, xda_r):
        via(pc, x, yda, 1, 2)
    for x in (xdb_l, xdb_r):
        via(pc, x, ydb, 1, 2)
    wire(pc, 2, xda_l, yda, xda_r, yda)
    wire(pc, 2, xdb_l, ydb, xdb_r, ydb)

    # take DA and DB down
    # The inner risers (DB at AX - 2.69, DA at AX + 3.31) run straight down to the loads that
    # carry their net on the far side of AX; the outer ones (DA at AX - XO, DB at AX + XO) land
    # on their own side's gate track. Only DB's right jog crosses a DA riser, so no two
    # latch-node wires run side by side.
    XO = 6.3
    yv, yj = YP + 0.2, YP - 0.8                     # jog 0.6 um under the poly
    via(pc, xda_l, yv, 1, 2)                        # DA left
    wire(pc, 2, xda_l, yv, xda_l, yj)
    wire(pc, 2, xda_l, yj, AX - XO, yj)
    via(pc, AX - XO, yj, 2, 3)
    via(pc, xdb_r, yv, 1, 2)                        # DB right, mirrored
    wire(pc, 2, xdb_r, yv, xdb_r, yj)
    wire(pc, 2, xdb_r, yj, AX + XO, yj)
    via(pc, AX + XO, yj, 2, 3)
    via(pc, xdb_l, yv, 1, 3)                        # DB left, straight down
    via(pc, xda_r, yv, 1, 3)                        # DA right, in to AX + 3.31
    wire(pc, 3, xda_r, yv, AX + 3.31, yv, w=0.29)

    # place the gain NMOS mirror
    # Gates share one N1 track over their contacts and drains one VG track under the row, so
    # that VG crosses no N1 gate.
    gn = [Dev(gc, "nmosHV", AX - 1.34 + P * (k - 2.5) + SPREAD, YP, "2u", "2u", 1) for k in range(6, 11)]
    yn1 = YP + 2.33
    for d in gn:
        neck(gc, d, "top")
        via(gc, d.gx(0), yn1, 1, 2)
    wire(gc, 2, gn[0].gx(0), yn1, gn[-1].gx(0), yn1)
    nd = gn[2]
    drop(gc, nd.sx(1), YP + 1.8, yn1)               # ND's drain up to N1
    via(gc, nd.sx(1), yn1, 1, 2)

    # wire VG to its pin
    yvg = YP - 0.7                                  # 0.5 um under the N1 gates' poly
    xvg = AX + 26.5
    for d in (gn[0], gn[1], gn[3], gn[4]):
        drop(gc, d.sx(1), YP + 0.2, yvg)
        via(gc, d.sx(1), yvg, 1, 2)
    wire(gc, 2, gn[0].sx(1), yvg, xvg, yvg)
    via(gc, xvg, yvg, 2, 3)
    wire(gc, 3, xvg, yvg, xvg, YP + 1.0)
    for d in gn:                                    # sources to the ring, in the top cell
        tdrop(d.sx(0), YP + 0.2, YP - 1.35)
    xn1 = nd.sx(1)                                  # N1 riser, down to MPG's drain
    via(gc, xn1, yv, 1, 3)

    # ring the NMOS group
    px0, px1 = AX - 10.62, AX + 25.62
    ring(pc, "p", px0, YP - 1.78, px1, YP + 6.98)
    tgo(pc, pr[0].act[0] - 0.27, YP - 0.6, gn[-1].act[2] + 0.27, YP + 4.9)   # 0.27 um past the Activ

    # place the load row
    xl = [AX - 20.84 + P * i for i in range(14)]   # i and 13 - i mirror about AX
    lr = {}
    for i in range(1, 13):                          # dummies 1, 12 and the ten loads
        lr[i] = Dev(pc, "pmosHV", xl[i], LY0, "2u", "2u", 1)
    mpd = Dev(gc, "pmosHV", xl[0], LY0, "1u", "2u", 1)   # MPG's dummy on DA, a real device
    mpg = Dev(gc, "pmosHV", xl[13], LY0, "1u", "2u", 1)  # drain N1 on its left

    # pick the drain strips
    # Left half: i = 2, 3 are XDA1, XDA2 (diodes on DA), i = 4 to 6 XCB1..3 (gates on DA,
    # drains on DB), so that all five gates are DA's. The right half mirrors it with DB (XCA1..3
    # at 7 to 9, XDB2, XDB1 at 10, 11). Strips 2|3 face (DA), 4 and 5|6 carry DB, and sources
    # face sources at AX and between 3 and 4.
    dside = {2: 1, 3: 0, 4: 1, 5: 1, 6: 0}          # which strip is the drain, left half
    for i in range(7, 12):
        dside[i] = 1 - dside[13 - i]
    yt = LY0 + 2.33                                 # gate tracks on the contacts
    ylt = LY0 - 1.5                                 # LT bar under the row
    yb = LY0 - 0.8                                  # cross-side drain links, 0.6 um under the poly

    # contact the load gates
    for i in range(2, 12):
        d = lr[i]
        neck(pc, d, "top")
        via(pc, d.gx(0), yt, 1, 2)
        drop(pc, d.sx(1 - dside[i]), LY0 + 0.2, ylt)
    wire(pc, 2, mpd.gx(0), yt, lr[6].gx(0), yt)     # DA: MPD, XDA1, XDA2, XCB1..3
    wire(pc, 2, lr[7].gx(0), yt, mpg.gx(0), yt)     # DB: XCA1..3, XDB1, XDB2, MPG

    # tie the diodes
    for a, b in ((2, 3), (10, 11)):
        xa, xb = lr[a].sx(dside[a]), lr[b].sx(dside[b])
        box(pc, MET[1], xa - 0.08, LY0 + 1.85, xb + 0.08, LY0 + 2.2)
        via(pc, (xa + xb) / 2, yt, 1, 2)

    # join the far-side drains
    for s, (ir, jog, far) in ((-1, (6, 5, 4)), (1, (7, 8, 9))):
        xr, xj, xf = lr[ir].sx(dside[ir]), lr[jog].sx(dside[jog]), lr[far].sx(dside[far])
        for x in (xr, xj, xf):
            drop(pc, x, LY0 + 0.2, yb)
        box(pc, MET[1], min(xr, xj) - 0.08, yb - 0.155, max(xr, xj) + 0.08, yb + 0.155)
        xin = xdb_l if s < 0 else AX + 3.31
        via(pc, xin, yb, 1, 3)
        wire(pc, 2, xin, yb, xf, yb)
        via(pc, xf, yb, 1, 2)
    wire(pc, 3, xdb_l, yv, xdb_l, yb)               # DB left inner riser
    wire(pc, 3, AX + 3.31, yv, AX + 3.31, yb)       # DA right inner riser

    # land the outer risers
    for x in (AX - XO, AX + XO):
        wire(pc, 3, x, yj, x, yt)
        via(pc, x, yt, 2, 3)

    # tie the end dummies
    for i in (1, 12):
        d = lr[i]
        yy = neck(pc, d, "bottom")
        wire(pc, 1, d.gx(0), yy, d.gx(0), ylt)
        for s in (0, 1):
            drop(pc, d.sx(s), LY0 + 0.2, ylt)

    # draw the LT bar
    # It is open under MPG's drain, where N1 goes down to MPS.
    xgap = mpg.sx(0)
    wire(pc, 1, AX - 22.34, ylt, xgap - 0.5, ylt, w=0.3)
    wire(pc, 1, xgap + 0.45, ylt, AX + 25.55, ylt, w=0.3)

    # wire MPD and MPG
    for d in (mpd, mpg):
        yy = neck(gc, d, "top")
        tw(1, d.gx(0), yy, d.gx(0), yt)
        tv(d.gx(0), yt, 1, 2)
    for s in (0, 1):
        tdrop(mpd.sx(s), LY0 + 0.2, ylt)
    tdrop(mpg.sx(1), LY0 + 0.2, ylt)

    # place the gain PMOS row
    # MPS sits among its diode's four fingers, so that the 1:8 copy sees their mean, with its
    # drain right under MPG's, so that one short Metal1 strip joins the two on N1.
    xm = mpg.sx(0) - 4.53
    pb = [Dev(gc, "pmosHV", x, YPB, "2u", "2u", 1) for x in (xm - 6.0, xm - 3.0)]
    mps = Dev(gc, "pmosHV", xm, YPB, "2u", "4u", 1)
    pb += [Dev(gc, "pmosHV", x, YPB, "2u", "2u", 1) for x in (xm + 5.0, xm + 8.0)]

    # wire PBS
    ypbs = YPB - 0.33
    for d in pb + [mps]:
        neck(gc, d, "bottom")
        via(gc, d.gx(0), ypbs, 1, 2)
    for left, right in ((pb[0], pb[1]), (pb[2], pb[3])):
        xa, xb = left.sx(1), right.sx(0)
        for x in (xa, xb):
            drop(gc, x, YPB + 0.2, ypbs)
        box(gc, MET[1], xa - 0.08, ypbs - 0.155, xb + 0.08, ypbs + 0.155)
        via(gc, (xa + xb) / 2, ypbs, 1, 2)
    wire(gc, 2, AX + 2.0, ypbs, pb[-1].gx(0), ypbs)

    # run sources and N1 up
    for d, s in ((pb[0], 0), (pb[1], 1), (mps, 0), (pb[2], 0), (pb[3], 1)):
        tdrop(d.sx(s), YPB + 1.8, ylt)
    drop(gc, xgap, YPB + 1.8, LY0 + 0.2)
    wire(gc, 3, xn1, yv, xn1, LY0 + 0.5)            # N1 riser from ND
    wire(gc, 3, xn1, LY0 + 0.5, xgap, LY0 + 0.5)
    via(gc, xgap, LY0 + 0.5, 1, 3)

    # ring the LT well
    # The ring reaches further right than left, to hold the PMOS row under MPG.
    lx0, lx1 = AX - 22.84, AX + 26.05
    ring(pc, "n", lx0, LYB, lx1, LYT)
    nwell(pc, lx0 - 0.62, LYB - 0.62, lx1 + 0.62, LYT + 0.62)
    tgo(pc, AX - 21.34, YPB - 0.6, pb[-1].act[2] + 0.27, LY0 + 2.6)

    # place the header
    hc = LY.create_cell("rhigh", "SG13_dev", HEADER)
    xh = 1.01
    tr = db.DCplxTrans(1, 270, False, xh, YH)
    pc.insert(db.DCellInstArray(hc.cell_index(), tr))
    hb = hc.dbbox().transformed(tr)
    m1pin = [li for li in LY.layer_indexes() if (LY.get_info(li).layer, LY.get_info(li).datatype) == (8, 2)]
    pins_h = [db.DBox(*r).transformed(tr) for li in m1pin for r in rects(hc, li)]

    # wire LT
    # LT is the terminal whose top is highest, then leftmost.
    pins_h.sort(key=lambda b: (-round(b.top, 3), b.left))
    blt, bvd = pins_h[0], pins_h[1]
    ylt_ring = LYB + 0.5
    xa, ya = blt.center().x, blt.top - 0.155
    via(pc, xa, ya, 1, 2)
    wire(pc, 2, xa, ya, xa, ylt_ring)
    wire(pc, 2, xa, ylt_ring, lx0 + 0.5, ylt_ring)
    via(pc, lx0 + 0.5, ylt_ring, 1, 2)

    # wire the VDDH rail
    yvd = hb.bottom - 0.6
    xb, yb2 = bvd.center().x, bvd.bottom + 0.155
    via(pc, xb, yb2, 1, 2)
    wire(pc, 2, xb, yb2, xb, yvd)
    xr0, xr1 = 0.4, AX + 26.3
    wire(pc, 2, xr0, yvd, xr1, yvd)
    via(pc, xr0, yvd, 2, 3)
    via(pc, xr1, yvd, 2, 3)

    # take TAIL and PBS down
    ypin_bot = yvd - 0.6
    via(pc, AX, ytail, 2, 3)
    wire(pc, 3, AX, ypin_bot, AX, ytail)
    via(gc, AX + 2.0, ypbs, 2, 3)
    wire(gc, 3, AX + 2.0, ypbs, AX + 2.0, ypin_bot)

    # stack VSS pads
    ys = YP + 2.5
    for x in (px0 + 0.39, px1 - 0.39):
        tv(x, ys, 1, 3)
        tw(2, x, ys - 0.3, x, ys + 0.3)             # a lone pad is under M2.d

    # place cells, add pins
    place(top, pc, x0, y0)
    place(top, gc, x0, y0)
    tpin("VIN", AX - 6.6, ypin_top)
    tpin("VTH", AX + 6.6, ypin_top)
    tpin("TAIL", AX, ypin_bot)
    tpin("PBS", AX + 2.0, ypin_bot)
    tpin("VG", xvg, YP + 1.0)
    tpin("VDDH", xr0, yvd)
    tpin("VDDH", xr1, yvd)
    tpin("VSS", px0 + 0.39, ys)
    tpin("VSS", px1 - 0.39, ys)

    # add LT on the well's right band, for the ready block
    tv(lx1 - 0.5, LY0 - 1.5, 1, 3)
    tpin("LT", lx1 - 0.5, LY0 - 1.5)
    return pins
