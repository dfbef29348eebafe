"""Pair region of icefall-sense: the input pair and its latched loads (icefall_pair) with the gain
stage's devices (icefall_gain), three bands from top to bottom on one vertical axis AX:
  - a ptap ring holding the input pair row D M1A M2A M2B M1B D (ABBA, dummies at the ends) centred
    on AX, and to its right the gain's NMOS mirror row NS1 NS2 ND NS3 NS4;
  - the LT well in its LT ntap ring: the load row MPD D DA DA CB CB CB | CA CA CA DB DB D MPG,
    mirrored about AX, and under its right half the gain's PMOS row PB1 PB2 MPS PB3 PB4, MPS's
    drain straight under MPG's;
  - the rhigh header, its serpentine turned on its side (R270) under the LT well, with the VDDH
    rail (Metal2) below it.
The latch nodes are kept short and apart: every load gated by DA sits left of AX and every load
gated by DB right of it, so each gate track (Metal2, just over the gate contacts) stays on its own
side; each latch node leaves the pair row by two Metal3 risers, one per side, the DA risers
mirroring the DB ones, so that DA and DB never run beside each other. TAIL rises on AX. Both
sub-cells share the region's origin; the wires that join a gain device to a pair net (LT bar,
rings, the load gate tracks) are drawn in the top cell."""
from kit import LY, POLY, CONT, MET, Dev, db, box, wire, via, ring, tgo, nwell, pin, place, rects

# header PCell parameters, one line (the planted fault patches it)
HEADER = {"w": "0.5u", "l": "50u", "b": 19}

P = 3.0          # device pitch: 0.32 um Activ gap, via pads on facing strips 0.31 um apart (M1 0.18)
AX = 26.3        # the pair's axis: centre of the header, load row and pair row
YP = 31.35       # bottom of the pair row's Activ
SPREAD = 0.45    # M1A, M1B (and the dummies) moved out by this: DA's strips 0.91 um from DB's
LY0 = 24.0       # bottom of the load row's Activ: its gate tracks 1.3 um under the ring's top band
YPB = 19.95      # bottom of the gain's PMOS row's Activ
LYB, LYT = 16.95, 28.65   # LT ntap ring, bottom and top outer edges (NWell 0.3 um short of the ptap ring, NW.f)
YH = 15.15       # header anchor (R270): its top edge 1 um below the LT NWell


def neck(cell, d, side="top"):
    """Contact a one-finger gate through a 0.3 um poly neck at its centre, not a bar across its
    whole length: less poly past the Activ, less capacitance on the gate's net. Returns the y
    of the 0.3 um Metal1 pad over the contact (0.33 um past the Activ edge)."""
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
    """A source/drain strip carried on in Metal1 (0.16 um, the strip's width) from ya to yb."""
    box(cell, MET[1], x - 0.08, min(ya, yb), x + 0.08, max(ya, yb))


def draw_pair_region(top, x0, y0):
    """Draw icefall_pair and icefall_gain at (x0, y0) in top.
    Returns pins: {net: [(x, y), ...]} in top's coordinates."""
    pins = {}
    pc = LY.create_cell("icefall_pair")
    gc = LY.create_cell("icefall_gain")

    # ---------------------------------------------------------------- top-cell helpers
    def tw(m, xa, ya, xb, yb, w=0.2):
        wire(top, m, x0 + xa, y0 + ya, x0 + xb, y0 + yb, w)

    def tv(x, y, lo, hi):
        via(top, x0 + x, y0 + y, lo, hi)

    def tdrop(x, ya, yb):
        drop(top, x0 + x, y0 + ya, y0 + yb)

    def tpin(net, x, y):
        pin(top, pins, net, x0 + x, y0 + y)

    # ================================================================ ptap band (pair + gain NMOS)
    # input pair row, ABBA about AX: k=0 and 5 are dummies, k=1 M1A, 2 M2A, 3 M2B, 4 M1B; M1A and
    # M1B (with their dummies) sit SPREAD further out, so that the DA and DB strips that face each
    # other are 0.91 um apart, not 0.46 (the row stays symmetric about AX)
    sh = [-SPREAD, -SPREAD, 0.0, 0.0, SPREAD, SPREAD]
    pr = [Dev(pc, "nmosHV", AX - 1.34 + P * (k - 2.5) + sh[k], YP, "4u", "2u", 1) for k in range(6)]
    yg = [d.gate("top") for d in pr]               # gate bars on top: YP + 4.4
    yvin, yvth = YP + 5.1, YP + 5.6                 # VIN and VTH tracks (Metal2), neighbours
    ytail = YP + 2.3                                # TAIL track over the row, midway between DA's and DB's
    for k, yt in ((1, yvin), (4, yvin), (2, yvth), (3, yvth)):
        wire(pc, 1, pr[k].gx(0), yg[k], pr[k].gx(0), yt)
        via(pc, pr[k].gx(0), yt, 1, 2)
    # strips T DA | DB T | T DB | DA T: the dummies face TAIL, and DA and DB each face the other
    # once, so both drains see the same neighbours
    for k, i in ((1, 0), (2, 1), (3, 0), (4, 1)):
        pr[k].sd_via(i, ytail)
    wire(pc, 2, pr[1].sx(0), ytail, pr[4].sx(1), ytail, w=0.29)  # as wide as its pads: no notches
    # VIN and VTH: equal tracks, shifted so that each riser stands clear of the other track
    wire(pc, 2, AX - 6.6, yvin, AX + 6.0, yvin)
    wire(pc, 2, AX - 6.0, yvth, AX + 6.6, yvth)
    ypin_top = YP + 6.6
    via(pc, AX - 6.6, yvin, 2, 3)
    via(pc, AX + 6.6, yvth, 2, 3)
    wire(pc, 3, AX - 6.6, yvin, AX - 6.6, ypin_top)  # the two risers span the same height
    wire(pc, 3, AX + 6.6, yvin, AX + 6.6, ypin_top)
    # dummies: drain, source to the ring's bottom band, gate to its top band (all VSS)
    for k in (0, 5):
        for i in (0, 1):
            drop(pc, pr[k].sx(i), YP + 0.2, YP - 1.35)
        wire(pc, 1, pr[k].gx(0), yg[k], pr[k].gx(0), YP + 6.6)

    # DA and DB join their two strips on tracks over the row, 1.5 um either side of TAIL's
    xda_l, xdb_l, xdb_r, xda_r = pr[1].sx(1), pr[2].sx(0), pr[3].sx(1), pr[4].sx(0)
    yda, ydb = YP + 0.8, YP + 3.8
    for x in (xda_l, xda_r):
        via(pc, x, yda, 1, 2)
    for x in (xdb_l, xdb_r):
        via(pc, x, ydb, 1, 2)
    wire(pc, 2, xda_l, yda, xda_r, yda)
    wire(pc, 2, xdb_l, ydb, xdb_r, ydb)
    # they leave the pair row from under it, each by one riser per side, DA's two the mirror
    # image of DB's two: the inner risers (DB at AX - 2.69, DA at AX + 3.31) run straight down to
    # the drains of the loads that carry their net on the far side of AX; the outer ones (DA at
    # AX - XO, DB at AX + XO) land on the gate track of their own side. Only DB's right jog
    # crosses a DA riser; no two latch-node wires run side by side.
    XO = 6.3
    yv, yj = YP + 0.2, YP - 0.8                     # strip vias; jog level, 0.6 um under the poly
    via(pc, xda_l, yv, 1, 2)                        # DA left: under M1A, out to AX - XO
    wire(pc, 2, xda_l, yv, xda_l, yj)
    wire(pc, 2, xda_l, yj, AX - XO, yj)
    via(pc, AX - XO, yj, 2, 3)
    via(pc, xdb_r, yv, 1, 2)                        # DB right: the same path, mirrored
    wire(pc, 2, xdb_r, yv, xdb_r, yj)
    wire(pc, 2, xdb_r, yj, AX + XO, yj)
    via(pc, AX + XO, yj, 2, 3)
    via(pc, xdb_l, yv, 1, 3)                        # DB left: straight down
    via(pc, xda_r, yv, 1, 3)                        # DA right: in to AX + 3.31, then down
    wire(pc, 3, xda_r, yv, AX + 3.31, yv, w=0.29)

    # gain NMOS mirror, same row to the right of the pair: NS1 NS2 ND NS3 NS4 (ND central);
    # gates on one N1 track just over their contacts, drains (VG) on a track under the row, so
    # that VG crosses no N1 gate
    gn = [Dev(gc, "nmosHV", AX - 1.34 + P * (k - 2.5) + SPREAD, YP, "2u", "2u", 1) for k in range(6, 11)]
    yn1 = YP + 2.33                                 # N1 track on the gate contacts
    for d in gn:
        neck(gc, d, "top")
        via(gc, d.gx(0), yn1, 1, 2)
    wire(gc, 2, gn[0].gx(0), yn1, gn[-1].gx(0), yn1)
    nd = gn[2]
    drop(gc, nd.sx(1), YP + 1.8, yn1)               # ND: diode, drain up to the N1 track
    via(gc, nd.sx(1), yn1, 1, 2)
    yvg = YP - 0.7                                  # 0.5 um under the N1 gates' poly
    xvg = AX + 26.5                                 # VG pin just right of the ptap ring
    for d in (gn[0], gn[1], gn[3], gn[4]):
        drop(gc, d.sx(1), YP + 0.2, yvg)            # sinks' drains down to the VG track
        via(gc, d.sx(1), yvg, 1, 2)
    wire(gc, 2, gn[0].sx(1), yvg, xvg, yvg)
    via(gc, xvg, yvg, 2, 3)
    wire(gc, 3, xvg, yvg, xvg, YP + 1.0)
    for d in gn:                                    # sources to the ptap ring (between blocks)
        tdrop(d.sx(0), YP + 0.2, YP - 1.35)
    xn1 = nd.sx(1)                                  # N1 riser: from ND's drain straight down
    via(gc, xn1, yv, 1, 3)                          # to MPG's drain

    # ptap ring around pair and gain NMOS, one ThickGateOx over the group (0.27 um past the
    # outer devices' Activ, 0.28 um short of the ring's)
    px0, px1 = AX - 10.62, AX + 25.62
    ring(pc, "p", px0, YP - 1.78, px1, YP + 6.98)
    tgo(pc, pr[0].act[0] - 0.27, YP - 0.6, gn[-1].act[2] + 0.27, YP + 4.9)

    # ================================================================ LT band (loads + gain PMOS)
    xl = [AX - 20.84 + P * i for i in range(14)]   # load row: mirror i <-> 13 - i about AX
    lr = {}
    for i in range(1, 13):                          # dummies 1, 12 and the ten loads
        lr[i] = Dev(pc, "pmosHV", xl[i], LY0, "2u", "2u", 1)
    mpd = Dev(gc, "pmosHV", xl[0], LY0, "1u", "2u", 1)   # dummy of MPG on DA (a real device)
    mpg = Dev(gc, "pmosHV", xl[13], LY0, "1u", "2u", 1)  # MPG, DB side; drain (N1) on its left
    # left half, i = 2, 3: XDA1 XDA2 (diodes on DA), i = 4..6: XCB1..3 (gates on DA, drains on
    # DB), so that all five gates are DA's; the right half mirrors it with DB (XCA1..3 at 7..9,
    # XDB2 XDB1 at 10, 11). Drain strips: 2|3 face (DA), 4 and 5|6 carry DB; sources face
    # sources at AX and between 3 and 4.
    dside = {2: 1, 3: 0, 4: 1, 5: 1, 6: 0}          # which strip is the drain (left half)
    for i in range(7, 12):
        dside[i] = 1 - dside[13 - i]
    yt = LY0 + 2.33                                 # gate tracks (Metal2) on the gate contacts
    ylt = LY0 - 1.5                                 # LT bar (Metal1) under the load row
    yb = LY0 - 0.8                                  # cross-side drain links, 0.6 um under the poly
    for i in range(2, 12):
        d = lr[i]
        neck(pc, d, "top")
        via(pc, d.gx(0), yt, 1, 2)
        drop(pc, d.sx(1 - dside[i]), LY0 + 0.2, ylt)  # source to the LT bar
    wire(pc, 2, mpd.gx(0), yt, lr[6].gx(0), yt)     # DA: MPD, XDA1, XDA2, XCB1..3
    wire(pc, 2, lr[7].gx(0), yt, mpg.gx(0), yt)     # DB: XCA1..3, XDB1, XDB2, MPG
    for a, b in ((2, 3), (10, 11)):                 # diodes: the facing drains up to the track
        xa, xb = lr[a].sx(dside[a]), lr[b].sx(dside[b])
        box(pc, MET[1], xa - 0.08, LY0 + 1.85, xb + 0.08, LY0 + 2.2)
        via(pc, (xa + xb) / 2, yt, 1, 2)
    # drains on the far side's net: DB's of XCB1..3 (left) and DA's of XCA1..3 (right), joined
    # under the row and reached by the inner riser, which comes down over one of those drains
    for s, (ir, jog, far) in ((-1, (6, 5, 4)), (1, (7, 8, 9))):
        xr, xj, xf = lr[ir].sx(dside[ir]), lr[jog].sx(dside[jog]), lr[far].sx(dside[far])
        for x in (xr, xj, xf):
            drop(pc, x, LY0 + 0.2, yb)
        box(pc, MET[1], min(xr, xj) - 0.08, yb - 0.155, max(xr, xj) + 0.08, yb + 0.155)
        xin = xdb_l if s < 0 else AX + 3.31          # the inner riser's x
        via(pc, xin, yb, 1, 3)
        wire(pc, 2, xin, yb, xf, yb)
        via(pc, xf, yb, 1, 2)
    wire(pc, 3, xdb_l, yv, xdb_l, yb)               # DB left inner riser
    wire(pc, 3, AX + 3.31, yv, AX + 3.31, yb)       # DA right inner riser
    for x in (AX - XO, AX + XO):                    # outer risers onto the gate tracks
        wire(pc, 3, x, yj, x, yt)
        via(pc, x, yt, 2, 3)
    for i in (1, 12):                               # end dummies: all on LT, gate at the bottom
        d = lr[i]
        yy = neck(pc, d, "bottom")
        wire(pc, 1, d.gx(0), yy, d.gx(0), ylt)
        for s in (0, 1):
            drop(pc, d.sx(s), LY0 + 0.2, ylt)
    # LT bar, open under MPG's drain where N1 goes down to MPS
    xgap = mpg.sx(0)
    wire(pc, 1, AX - 22.34, ylt, xgap - 0.5, ylt, w=0.3)
    wire(pc, 1, xgap + 0.45, ylt, AX + 25.55, ylt, w=0.3)

    # MPD and MPG: gates to the load tracks, strips (between blocks)
    for d in (mpd, mpg):
        yy = neck(gc, d, "top")
        tw(1, d.gx(0), yy, d.gx(0), yt)
        tv(d.gx(0), yt, 1, 2)
    for s in (0, 1):
        tdrop(mpd.sx(s), LY0 + 0.2, ylt)
    tdrop(mpg.sx(1), LY0 + 0.2, ylt)

    # gain PMOS row under the right half of the loads: PB1 PB2 MPS PB3 PB4, MPS central among its
    # diode's four fingers (the 1:8 copy sees their mean) and its drain right under MPG's, so
    # that N1 joins the two by one short Metal1 strip; gates at the bottom on PBS, sources up
    # to the LT bar
    xm = mpg.sx(0) - 4.53                           # MPS's right strip under MPG's left strip
    pb = [Dev(gc, "pmosHV", x, YPB, "2u", "2u", 1) for x in (xm - 6.0, xm - 3.0)]
    mps = Dev(gc, "pmosHV", xm, YPB, "2u", "4u", 1)
    pb += [Dev(gc, "pmosHV", x, YPB, "2u", "2u", 1) for x in (xm + 5.0, xm + 8.0)]
    ypbs = YPB - 0.33
    for d in pb + [mps]:
        neck(gc, d, "bottom")
        via(gc, d.gx(0), ypbs, 1, 2)
    for left, right in ((pb[0], pb[1]), (pb[2], pb[3])):    # diodes: facing drains down to PBS
        xa, xb = left.sx(1), right.sx(0)
        for x in (xa, xb):
            drop(gc, x, YPB + 0.2, ypbs)
        box(gc, MET[1], xa - 0.08, ypbs - 0.155, xb + 0.08, ypbs + 0.155)
        via(gc, (xa + xb) / 2, ypbs, 1, 2)
    wire(gc, 2, AX + 2.0, ypbs, pb[-1].gx(0), ypbs)
    for d, s in ((pb[0], 0), (pb[1], 1), (mps, 0), (pb[2], 0), (pb[3], 1)):
        tdrop(d.sx(s), YPB + 1.8, ylt)              # sources up to the LT bar
    drop(gc, xgap, YPB + 1.8, LY0 + 0.2)            # N1: MPS's drain up to MPG's
    wire(gc, 3, xn1, yv, xn1, LY0 + 0.5)            # the N1 riser from ND
    wire(gc, 3, xn1, LY0 + 0.5, xgap, LY0 + 0.5)
    via(gc, xgap, LY0 + 0.5, 1, 3)

    # LT ntap ring, its NWell and one ThickGateOx over both PMOS rows; the ring reaches further
    # right than left, to hold the PMOS row under MPG
    lx0, lx1 = AX - 22.84, AX + 26.05
    ring(pc, "n", lx0, LYB, lx1, LYT)
    nwell(pc, lx0 - 0.62, LYB - 0.62, lx1 + 0.62, LYT + 0.62)
    tgo(pc, AX - 21.34, YPB - 0.6, pb[-1].act[2] + 0.27, LY0 + 2.6)

    # ================================================================ header
    hc = LY.create_cell("rhigh", "SG13_dev", HEADER)
    xh = 1.01
    tr = db.DCplxTrans(1, 270, False, xh, YH)      # turned on its side: terminals at its left end
    pc.insert(db.DCellInstArray(hc.cell_index(), tr))
    hb = hc.dbbox().transformed(tr)
    m1pin = [li for li in LY.layer_indexes() if (LY.get_info(li).layer, LY.get_info(li).datatype) == (8, 2)]
    pins_h = [db.DBox(*r).transformed(tr) for li in m1pin for r in rects(hc, li)]
    # LT: the terminal whose top is highest (then leftmost); VDDH: the other
    pins_h.sort(key=lambda b: (-round(b.top, 3), b.left))
    blt, bvd = pins_h[0], pins_h[1]
    ylt_ring = LYB + 0.5
    xa, ya = blt.center().x, blt.top - 0.155
    via(pc, xa, ya, 1, 2)
    wire(pc, 2, xa, ya, xa, ylt_ring)
    wire(pc, 2, xa, ylt_ring, lx0 + 0.5, ylt_ring)
    via(pc, lx0 + 0.5, ylt_ring, 1, 2)
    yvd = hb.bottom - 0.6                           # VDDH rail under the header
    xb, yb2 = bvd.center().x, bvd.bottom + 0.155
    via(pc, xb, yb2, 1, 2)
    wire(pc, 2, xb, yb2, xb, yvd)
    xr0, xr1 = 0.4, AX + 26.3
    wire(pc, 2, xr0, yvd, xr1, yvd)
    via(pc, xr0, yvd, 2, 3)
    via(pc, xr1, yvd, 2, 3)

    # TAIL on AX down to the bottom edge; PBS beside it
    ypin_bot = yvd - 0.6
    via(pc, AX, ytail, 2, 3)
    wire(pc, 3, AX, ypin_bot, AX, ytail)
    via(gc, AX + 2.0, ypbs, 2, 3)
    wire(gc, 3, AX + 2.0, ypbs, AX + 2.0, ypin_bot)

    # VSS: via stacks on the ptap ring's side bars
    ys = YP + 2.5
    for x in (px0 + 0.39, px1 - 0.39):
        tv(x, ys, 1, 3)
        tw(2, x, ys - 0.3, x, ys + 0.3)             # Metal2 stub: a lone pad is under M2.d

    # ================================================================ placement and pins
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
    return pins
