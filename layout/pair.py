"""Pair region of icefall-sense: the input pair and its latched loads (icefall_pair) with the gain
stage's devices (icefall_gain), three bands from top to bottom on one vertical axis AX:
  - a ptap ring holding the input pair row D M1A M2A M2B M1B D (ABBA, dummies at the ends) centred
    on AX, and to its right the gain's NMOS mirror row NS1 NS2 ND NS3 NS4;
  - the LT well in its LT ntap ring: the load row MPD D CA DA CA DA CA | CB DB CB DB CB D MPG,
    mirrored about AX, and below it the gain's PMOS row PB1 PB2 MPS PB3 PB4, centred on AX;
  - the rhigh header, its serpentine turned on its side (R270) under the LT well, with the VDDH
    rail (Metal2) below it.
DA and DB, VIN and VTH run on tracks of equal length with mirrored risers either side of AX; TAIL
rises on AX itself, between DA and DB. Both sub-cells share the region's origin; the wires that
join a gain device to a pair net (LT bar, rings, the load gate tracks) are drawn in the top cell."""
from kit import LY, Dev, db, box, wire, via, ring, tgo, nwell, pin, place, rects

# header PCell parameters, one line (the planted fault patches it)
HEADER = {"w": "0.5u", "l": "50u", "b": 19}

PSD = LY.layer(14, 0)
P = 3.0          # device pitch: 0.32 um Activ gap, via pads on facing strips 0.31 um apart (M1 0.18)
AX = 26.3        # the pair's axis: centre of the header, load row, pair row and PMOS row
LY0 = 22.35      # bottom of the load row's Activ
YP = LY0 + 9.0   # bottom of the pair row's Activ (LT NWell top + 1 um + ptap bar + 1 um)
YH = 15.15       # header anchor (R270): its top edge 1 um below the LT NWell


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

    def tpin(net, x, y):
        pin(top, pins, net, x0 + x, y0 + y)

    # ================================================================ ptap band (pair + gain NMOS)
    # input pair row, ABBA about AX: k=0 and 5 are dummies, k=1 M1A, 2 M2A, 3 M2B, 4 M1B
    pr = [Dev(pc, "nmosHV", AX - 1.34 + P * (k - 2.5), YP, "4u", "2u", 1) for k in range(6)]
    yg = [d.gate("top") for d in pr]               # gate bars on top: YP + 4.4
    yvin, yvth = YP + 5.1, YP + 5.6                 # VIN and VTH tracks (Metal2), neighbours
    yda, ytail, ydb = YP + 0.8, YP + 2.0, YP + 3.2  # DA, TAIL, DB tracks over the row: TAIL between
    for k, yt in ((1, yvin), (4, yvin), (2, yvth), (3, yvth)):
        wire(pc, 1, pr[k].gx(0), yg[k], pr[k].gx(0), yt)
        via(pc, pr[k].gx(0), yt, 1, 2)
    # strips T DA | DB T | T DB | DA T: the dummies face TAIL, and DA and DB each face the
    # other once, so both drains see the same neighbours (mirror images about AX)
    for k, i, y in ((1, 0, ytail), (1, 1, yda), (2, 0, ydb), (2, 1, ytail),
                    (3, 0, ytail), (3, 1, ydb), (4, 0, yda), (4, 1, ytail)):
        pr[k].sd_via(i, y)
    xo = pr[4].sx(0) - AX                           # DA's strips at AX -/+ xo
    wire(pc, 2, AX - xo, yda, AX + xo, yda)         # DA and DB tracks of one length (DB's
    wire(pc, 2, AX - xo, ydb, AX + xo, ydb)         # runs past its strips to match)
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
            wire(pc, 1, pr[k].sx(i), YP + 0.2, pr[k].sx(i), YP - 1.35)
        wire(pc, 1, pr[k].gx(0), yg[k], pr[k].gx(0), YP + 6.6)

    # gain NMOS mirror, same row to the right of the pair: NS1 NS2 ND NS3 NS4 (ND central)
    gn = [Dev(gc, "nmosHV", AX - 1.34 + P * (k - 2.5), YP, "2u", "2u", 1) for k in range(6, 11)]
    yn1 = YP + 3.0
    for d in gn:
        yy = d.gate("top")
        wire(gc, 1, d.gx(0), yy, d.gx(0), yn1)
        via(gc, d.gx(0), yn1, 1, 2)
    nd = gn[2]
    wire(gc, 1, nd.sx(1), YP + 1.8, nd.sx(1), yn1)  # ND: diode, drain to the N1 track
    via(gc, nd.sx(1), yn1, 1, 2)
    xn1 = AX + 21.3                                 # N1 riser (Metal3), right of the load row
    wire(gc, 2, gn[0].gx(0), yn1, gn[-1].gx(0), yn1)
    via(gc, xn1, yn1, 2, 3)
    yvg = YP + 1.0
    xvg = AX + 26.5                                 # VG pin just right of the ptap ring
    for d in (gn[0], gn[1], gn[3], gn[4]):
        d.sd_via(1, yvg)                            # sinks' drains on the VG track
    wire(gc, 2, gn[0].sx(1), yvg, xvg, yvg)
    via(gc, xvg, yvg, 2, 3)
    for d in gn:                                    # sources to the ptap ring (between blocks)
        tw(1, d.sx(0), YP + 0.2, d.sx(0), YP - 1.35)

    # ptap ring around pair and gain NMOS, one ThickGateOx over the group
    px0, px1 = AX - 10.62, AX + 25.62
    ring(pc, "p", px0, YP - 1.78, px1, YP + 6.98)
    tgo(pc, AX - 9.34, YP - 0.5, AX + 24.34, YP + 4.9)

    # ================================================================ LT band (loads + gain PMOS)
    xl = [AX - 20.84 + P * i for i in range(14)]   # load row: mirror i <-> 13 - i about AX
    lr = {}
    for i in range(1, 13):                          # dummies 1, 12 and the ten loads
        lr[i] = Dev(pc, "pmosHV", xl[i], LY0, "2u", "2u", 1)
    mpd = Dev(gc, "pmosHV", xl[0], LY0, "1u", "2u", 1)   # dummy of MPG on DA (a real device)
    mpg = Dev(gc, "pmosHV", xl[13], LY0, "1u", "2u", 1)  # mirror of the DB diode, DB side
    ygdb, ygda = LY0 + 3.1, LY0 + 3.6               # load gate tracks (Metal2), full row each
    ylt = LY0 - 0.45                                # LT bar (Metal1) between the two rows
    ydr = LY0 + 1.0                                 # drain tracks over the row
    role = {2: "C", 3: "D", 4: "C", 5: "D", 6: "C"}  # left half (DA's five); right half mirrored
    for i in range(2, 12):
        d = lr[i]
        left = i <= 6
        kind = role[i if left else 13 - i]
        dr, sr = (0, 1) if left else (1, 0)         # drains outward, LT sources towards AX
        gnet_da = (kind == "D") == left             # diode on DA, or cross on the DB side
        yt = ygda if gnet_da else ygdb
        yy = d.gate("top")
        wire(pc, 1, d.gx(0), yy, d.gx(0), yt)
        via(pc, d.gx(0), yt, 1, 2)
        d.sd_via(dr, ydr)
        wire(pc, 1, d.sx(sr), LY0 + 0.2, d.sx(sr), ylt)
        if kind == "D":                             # diode: drain strip up to its gate track
            wire(pc, 1, d.sx(dr), LY0 + 1.8, d.sx(dr), yt)
            via(pc, d.sx(dr), yt, 1, 2)
    wire(pc, 2, lr[2].sx(0), ydr, lr[6].sx(0), ydr)   # DA drains
    wire(pc, 2, lr[7].sx(1), ydr, lr[11].sx(1), ydr)  # DB drains
    for i in (1, 12):                               # end dummies: all on LT
        d = lr[i]
        yy = d.gate("top")
        wire(pc, 1, d.gx(0), yy, d.gx(0), LY0 + 5.1)
        for s in (0, 1):
            wire(pc, 1, d.sx(s), LY0 + 0.2, d.sx(s), ylt)
    wire(pc, 2, mpd.gx(0), ygda, mpg.gx(0), ygda)
    wire(pc, 2, mpd.gx(0), ygdb, mpg.gx(0), ygdb)
    wire(pc, 1, AX - 22.34, ylt, AX + 22.34, ylt, w=0.3)
    # DA, DB risers from the pair tracks, mirror images with the same span; TAIL on AX
    via(pc, AX - 0.75, yda, 2, 3)
    via(pc, AX + 0.75, ydb, 2, 3)
    via(pc, AX - 0.75, ygda, 2, 3)
    via(pc, AX + 0.75, ygdb, 2, 3)
    wire(pc, 3, AX - 0.75, ygdb, AX - 0.75, ydb)
    wire(pc, 3, AX + 0.75, ygdb, AX + 0.75, ydb)

    # MPD and MPG: gates to the load tracks, strips (between blocks)
    for d, yt in ((mpd, ygda), (mpg, ygdb)):
        yy = d.gate("top")
        tw(1, d.gx(0), yy, d.gx(0), yt)
        tv(d.gx(0), yt, 1, 2)
    for s in (0, 1):
        tw(1, mpd.sx(s), LY0 + 0.2, mpd.sx(s), ylt)
    tw(1, mpg.sx(0), LY0 + 0.2, mpg.sx(0), ylt)
    mpg.sd_via(1, LY0 + 0.5)                        # MPG drain: N1
    wire(gc, 2, mpg.sx(1), LY0 + 0.5, xn1, LY0 + 0.5)

    # gain PMOS row under the loads: PB1 PB2 MPS PB3 PB4, MPS central among its diode's four
    # fingers (the 1:8 copy sees their mean), gates at the bottom on PBS, sources up to the LT bar
    ypb = LY0 - 2.9
    xm = AX - 2.34
    pb = [Dev(gc, "pmosHV", x, ypb, "2u", "2u", 1) for x in (xm - 6.0, xm - 3.0)]
    mps = Dev(gc, "pmosHV", xm, ypb, "2u", "4u", 1)
    pb += [Dev(gc, "pmosHV", x, ypb, "2u", "2u", 1) for x in (xm + 5.0, xm + 8.0)]
    ypbs = LY0 - 3.9
    for d in pb + [mps]:
        yy = d.gate("bottom")
        wire(gc, 1, d.gx(0), yy, d.gx(0), ypbs)
        via(gc, d.gx(0), ypbs, 1, 2)
    for j, d in enumerate(pb):
        dr = 0 if j < 2 else 1                      # drains outward, mirrored about AX
        wire(gc, 1, d.sx(dr), ypb + 0.2, d.sx(dr), ypbs)
        via(gc, d.sx(dr), ypbs, 1, 2)
        tw(1, d.sx(1 - dr), ypb + 1.8, d.sx(1 - dr), ylt)
    wire(gc, 2, pb[0].sx(0), ypbs, pb[-1].sx(1), ypbs)
    tw(1, mps.sx(0), ypb + 1.8, mps.sx(0), ylt)
    # one pSD between the two PMOS rows (their own pSD would be 0.1 um apart, pSD.b)
    box(top, PSD, x0 + pb[0].act[0] - 0.18, y0 + ypb + 2.3, x0 + pb[-1].act[2] + 0.18, y0 + LY0 - 0.3)
    mps.sd_via(1, ypb + 1.0)                        # MPS drain: N1, right to the N1 riser
    wire(gc, 2, mps.sx(1), ypb + 1.0, xn1, ypb + 1.0)
    via(gc, xn1, ypb + 1.0, 2, 3)
    via(gc, xn1, LY0 + 0.5, 2, 3)
    wire(gc, 3, xn1, ypb + 1.0, xn1, yn1)

    # LT ntap ring, its NWell and one ThickGateOx over both PMOS rows
    # top bar 1 um above the DA gate track, so that DA sees no more of LT than DB does
    lx0, lx1, lyb, lyt = AX - 22.84, AX + 22.84, LY0 - 5.4, LY0 + 5.6
    ring(pc, "n", lx0, lyb, lx1, lyt)
    nwell(pc, lx0 - 0.62, lyb - 0.62, lx1 + 0.62, lyt + 0.62)
    tgo(pc, AX - 21.34, ypb - 0.9, AX + 21.34, LY0 + 2.9)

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
    ylt_ring = lyb + 0.5
    xa, ya = blt.center().x, blt.top - 0.155
    via(pc, xa, ya, 1, 2)
    wire(pc, 2, xa, ya, xa, ylt_ring)
    wire(pc, 2, xa, ylt_ring, lx0 + 0.5, ylt_ring)
    via(pc, lx0 + 0.5, ylt_ring, 1, 2)
    yv = hb.bottom - 0.6                            # VDDH rail under the header
    xb, yb = bvd.center().x, bvd.bottom + 0.155
    via(pc, xb, yb, 1, 2)
    wire(pc, 2, xb, yb, xb, yv)
    xr0, xr1 = 0.4, AX + 26.3
    wire(pc, 2, xr0, yv, xr1, yv)
    via(pc, xr0, yv, 2, 3)
    via(pc, xr1, yv, 2, 3)

    # TAIL on AX down to the bottom edge; PBS beside it
    ypin_bot = yv - 0.6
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
    tpin("VG", xvg, yvg)
    tpin("VDDH", xr0, yv)
    tpin("VDDH", xr1, yv)
    tpin("VSS", px0 + 0.39, ys)
    tpin("VSS", px1 - 0.39, ys)
    return pins
