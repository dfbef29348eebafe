#!/usr/bin/env python3
"""Bias region of the icefall-sense layout."""

from kit import LY, MET, Dev, db, box, wire, via, ring, tgo, nwell, pin, place

# region width
W = 73.0                       # two 34.6 um PMOS rings, 3.8 um well gap

# unit array (icefall_sinks)
# The unit pitch leaves a 2.09 um gap for the NB verticals; the left dummy's active sits 1 um
# (x) and 1.2 um (y) inside the ring.
UP, UQ = 7.15, 5.3
UX0, UY0 = 1.78, 1.98
HS = UY0 + 2 * UQ + 4.55 + 0.9 + 0.78   # gate bars, 0.9 um, the ring bar

# bias block height
HB = 42.78


def ux(c):
    """x of unit column c's active; c = -1 and 8 are the dummies."""
    return UX0 + (c + 1) * UP


def uy(r):
    return UY0 + r * UQ


def tk(r, i):
    """y of Metal2 track i over row r, at 0.5 um pitch inside the strips."""
    return uy(r) + 0.3 + 0.5 * i


# array columns and verticals
XE = ux(0) + UP - (UP - 5.06) / 2   # NB exit, between columns 0 and 1 (15.035)
XG1 = ux(2) + 5.06 + (UP - 5.06) / 2  # NB verticals either side of M1 (column 3)
XG2 = ux(3) + 5.06 + (UP - 5.06) / 2
XNS = ux(3) + 1.34              # NS and PB on Metal3 over M1, between its strips
XPB = ux(3) + 3.72
XBS = ux(5) + 2.53              # MC's drain strip, where S goes down
XNX = ux(8) + 2.53              # NB's cover down to row 0's shield, over the dummy
YNX = uy(0) + 3.3               # NB's exit to the right, under row 0's shield


def path(cell, m, pts, w=0.2):
    """Manhattan wire through the points."""
    for (a, b), (c, d) in zip(pts, pts[1:]):
        wire(cell, m, a, b, c, d, w)


def strip_ext(cell, d, i, y0, y1):
    """Extend strip i of d on Metal1 from y0 to y1, at the strip's 0.16 um."""
    x = d.sx(i)
    box(cell, MET[1], x - 0.08, y0, x + 0.08, y1)


# unit assignment
# Keys are (row, column), rows bottom up; values are (name, middle strip net, outer strips net).
# A series stack alternates middle and outer strips, so that each joint is a shared strip pair
# in one row or a short Metal3 link to the next.
UNITS = {
    (2, 0): ("XG.XS1", "PBS", "G1"), (2, 1): ("XP.XT1", "TAIL", "VSS"),
    (2, 2): ("XB.XM2A", "PB", "NS"), (2, 3): ("XB.XM2B", "PB", "NS"), (2, 4): ("XB.XM2C", "PB", "NS"),
    (2, 5): ("XS.XMB3", "N2", "N3"), (2, 6): ("XS.XMB2", "N2", "N1"), (2, 7): ("XS.XMB1", "SPB", "N1"),
    (1, 0): ("XG.XS2", "G2", "G1"), (1, 1): ("XP.XT2", "TAIL", "VSS"),
    (1, 2): ("XB.XM2D", "PB", "NS"), (1, 3): ("XB.XM1", "NB", "VSS"), (1, 4): ("XB.XM2E", "PB", "NS"),
    (1, 5): ("XS.XMB4", "N4", "N3"), (1, 6): ("XS.XMB5", "N4", "N5"), (1, 7): ("XS.XMB6", "N6", "N5"),
    (0, 0): ("XG.XS3", "G2", "G3"), (0, 1): ("XG.XS4", "VSS", "G3"),
    (0, 2): ("XB.XM2F", "PB", "NS"), (0, 3): ("XB.XM2G", "PB", "NS"), (0, 4): ("XB.XM2H", "PB", "NS"),
    (0, 5): ("XB.XMC", "BS", "VSS"), (0, 6): ("XS.XMB8", "VSS", "N7"), (0, 7): ("XS.XMB7", "N6", "N7"),
}


def draw_sinks():
    cell = LY.create_cell("icefall_sinks")

    # draw the ring and ThickGateOx
    ring(cell, "p", 0, 0, W, HS)
    tgo(cell, 1.13, 1.13, W - 1.13, HS - 1.13)       # 0.35 um clear of the ring

    # place the units
    d = {}
    for r in range(3):
        for c in range(-1, 9):
            u = Dev(cell, "nmosHV", ux(c), uy(r), "8u", "2u", 2)
            u.gate("top")
            d[r, c] = u

        # tie the dummies to VSS
        for c, xr in ((-1, 0.39), (8, W - 0.39)):
            u = d[r, c]
            wire(cell, 1, xr, uy(r) + 2.0, u.sx(2 if c < 0 else 0), uy(r) + 2.0, 0.3)
            box(cell, MET[1], u.sx(0) - 0.08, uy(r) + 4.25, u.sx(2) + 0.08, uy(r) + 4.55)
            for i in range(3):
                strip_ext(cell, u, i, uy(r) + 3.9, uy(r) + 4.55)

        # draw NB and its shield
        wire(cell, 1, d[r, 0].gx(0), uy(r) + 4.4, d[r, 7].gx(1), uy(r) + 4.4, 0.3)
        box(cell, MET[2], 0.2, uy(r) + 4.0, W - 0.2, uy(r) + 4.8)
        via(cell, 0.39, uy(r) + 4.4, 1, 2)
        via(cell, W - 0.39, uy(r) + 4.4, 1, 2)

    # join M1's drain to NB
    strip_ext(cell, d[1, 3], 1, uy(1) + 3.9, uy(1) + 4.5)

    # draw the shielded NB verticals
    for xg in (XG1, XG2):
        wire(cell, 1, xg, uy(0) + 4.4, xg, uy(2) + 4.4, 0.3)
        wire(cell, 3, xg, uy(0) + 4.4, xg, uy(2) + 4.4, 0.5)
        for r in range(3):
            via(cell, xg, uy(r) + 4.4, 2, 3)

    # take NB out below
    wire(cell, 1, XE, uy(0) + 4.4, XE, uy(0) - 0.5, 0.3)
    via(cell, XE, uy(0) - 0.5, 1, 2)
    wire(cell, 2, XE, uy(0) - 0.5, XE, 0.0)
    wire(cell, 3, XE, uy(0) + 4.4, XE, 0.0, 0.5)
    via(cell, XE, uy(0) + 4.4, 2, 3)

    def v(r, c, i, hi=2, track=None):
        u = d[r, c]
        via(cell, u.sx(i), tk(r, track if track is not None else (1 if i == 1 else 0)), 1, hi)

    def tie(r, c0, c1, t=0, skip=()):
        """Metal2 track t from column c0 to c1, with vias on the outer strips."""
        y = tk(r, t)
        wire(cell, 2, d[r, c0].sx(0), y, d[r, c1].sx(2), y)
        for c in range(c0, c1 + 1):
            if c not in skip:
                v(r, c, 0, track=t)
                v(r, c, 2, track=t)

    # wire the K = 8 block
    for r in range(3):
        tie(r, 2, 4, skip=(3,) if r == 1 else ())
        wire(cell, 2, d[r, 2].sx(1), tk(r, 1), d[r, 4].sx(1), tk(r, 1))
        for c in (2, 3, 4):
            if (r, c) != (1, 3):
                v(r, c, 1)
        via(cell, XNS, tk(r, 0), 2, 3)
        via(cell, XPB, tk(r, 1), 2, 3)
    wire(cell, 3, XNS, tk(2, 0), XNS, 0.0)
    wire(cell, 3, XPB, tk(2, 1), XPB, 0.0)

    # tie M1's sources to VSS
    wire(cell, 2, XG1, tk(1, 2), XG2, tk(1, 2))
    v(1, 3, 0, track=2)
    v(1, 3, 2, track=2)
    via(cell, XG1, tk(1, 2), 2, 3)
    via(cell, XG2, tk(1, 2), 2, 3)

    # wire the gain stack
    tie(2, 0, 0)
    tie(1, 0, 0)
    for r in (1, 2):
        via(cell, d[r, 0].sx(0), tk(r, 0), 2, 3)
    wire(cell, 3, d[1, 0].sx(0), tk(1, 0), d[1, 0].sx(0), tk(2, 0))          # G1
    v(2, 0, 1, 3)
    wire(cell, 3, d[2, 0].sx(1), tk(2, 1), d[2, 0].sx(1), HS - 0.4)          # PBS to its pin
    v(1, 0, 1, 3)
    v(0, 0, 1, 3)
    wire(cell, 3, d[0, 0].sx(1), tk(0, 1), d[0, 0].sx(1), tk(1, 1))          # G2
    tie(0, 0, 1)                                     # G3
    strip_ext(cell, d[0, 1], 1, 0.5, uy(0) + 0.1)    # VSS to the ring

    # wire the tail
    for r in (1, 2):
        tie(r, 1, 1)
        via(cell, d[r, 1].sx(0), tk(r, 0), 2, 3)
        v(r, 1, 1, 3)
    x = d[1, 1].sx(0)
    wire(cell, 3, x, tk(1, 0), x, tk(2, 0))          # sources onto row 1's shield
    via(cell, x, uy(1) + 4.4, 2, 3)
    wire(cell, 3, d[1, 1].sx(1), tk(1, 1), d[1, 1].sx(1), HS - 0.4)         # TAIL to its pin

    # wire the shift stack
    tie(2, 6, 7)                                     # N1
    wire(cell, 2, d[2, 5].sx(1), tk(2, 1), d[2, 6].sx(1), tk(2, 1))          # N2
    v(2, 5, 1)
    v(2, 6, 1)
    tie(2, 5, 5)                                     # N3
    tie(1, 5, 5)
    for r in (1, 2):
        via(cell, d[r, 5].sx(0), tk(r, 0), 2, 3)
    wire(cell, 3, d[1, 5].sx(0), tk(1, 0), d[1, 5].sx(0), tk(2, 0))
    wire(cell, 2, d[1, 5].sx(1), tk(1, 1), d[1, 6].sx(1), tk(1, 1))          # N4
    v(1, 5, 1)
    v(1, 6, 1)
    tie(1, 6, 7)                                     # N5
    v(1, 7, 1, 3)
    v(0, 7, 1, 3)
    wire(cell, 3, d[0, 7].sx(1), tk(0, 1), d[0, 7].sx(1), tk(1, 1))          # N6
    tie(0, 6, 7)                                     # N7
    strip_ext(cell, d[0, 6], 1, 0.5, uy(0) + 0.1)    # VSS to the ring

    # wire MC
    for i in (0, 2):
        strip_ext(cell, d[0, 5], i, 0.5, uy(0) + 0.1)
    v(0, 5, 1, 3)
    wire(cell, 3, XBS, tk(0, 1), XBS, 0.0)

    # take SPB right
    v(2, 7, 1)
    wire(cell, 2, d[2, 7].sx(1), tk(2, 1), W - 0.4, tk(2, 1))
    via(cell, W - 0.4, tk(2, 1), 2, 3)

    # take NB out right, for the ready block
    # Row 0's NB line runs on into the gap before the dummy column and down, then out on Metal2
    # over the dummy, under a Metal3 cover tied to the row's shield.
    xg = ux(7) + 5.06 + (UP - 5.06) / 2
    wire(cell, 1, d[0, 7].gx(1), uy(0) + 4.4, xg, uy(0) + 4.4, 0.3)
    wire(cell, 1, xg, uy(0) + 4.4, xg, YNX, 0.3)
    via(cell, xg, YNX, 1, 2)
    wire(cell, 2, xg, YNX, W, YNX)
    wire(cell, 3, xg, YNX, W, YNX, 0.5)
    wire(cell, 3, XNX, YNX, XNX, uy(0) + 4.4, 0.5)
    via(cell, XNX, uy(0) + 4.4, 2, 3)

    # add the VSS pads
    for x in (1.0, W - 1.0):
        via(cell, x, HS - 0.39, 1, 3)
    return cell


# bias block geometry
XA, XB = 0.0, 38.4             # PMOS columns, rings 3.8 um apart (NBL.c)
RB, RM, RT = 0.0, 8.2, 16.4    # PMOS rows
YN = 27.72                     # NMOS ring, 1 um above the VDDH ring (NW.f, NBL.f)
TS1, TS3, TVR = 35.5, 36.5, 37.5   # Metal3 trunks in the well gap


def nring(cell, x0, y0, x1, y1):
    """ntap ring with its NWell 0.62 um beyond the ring."""
    ring(cell, "n", x0, y0, x1, y1)
    nwell(cell, x0 - 0.62, y0 - 0.62, x1 + 0.62, y1 + 0.62)


def long_pmos(cell, x0, y0, drain_right):
    """One 0.5u/30u hv PMOS diode in its own ntap ring, body on its source."""
    nring(cell, x0, y0, x0 + 34.6, y0 + 4.4)
    p = Dev(cell, "pmosHV", x0 + 1.96, y0 + 1.96, "0.5u", "30u", 1)
    yg = p.gate("top")
    yc = y0 + 2.21
    s, dn = (0, 1) if drain_right else (1, 0)
    xbar = x0 + 0.5 if drain_right else x0 + 34.1

    # tie source and drain
    wire(cell, 1, xbar, yc, p.sx(s), yc, 0.3)
    strip_ext(cell, p, dn, yc, yg + 0.15)
    wire(cell, 1, p.gx(0), yg, p.sx(dn), yg, 0.3)
    return p, p.sx(dn), yc, yg


def draw_bias():
    cell = LY.create_cell("icefall_bias")

    # place the start-up stack
    # It zig-zags across the gap, so that each joint is short.
    p5, x5, y5, g5 = long_pmos(cell, XA, RB, True)   # XS5, S4 to VR
    p4, x4, y4, g4 = long_pmos(cell, XB, RB, False)  # XS4, S3 to S4
    p3, x3, y3, g3 = long_pmos(cell, XA, RM, True)   # XS3, S2 to S3
    p2, x2, y2, g2 = long_pmos(cell, XB, RM, False)  # XS2, S1 to S2

    # join S4 and S2
    for xd, yg in ((x4, g4), (x2, g2)):
        via(cell, xd, yg, 1, 2)
        wire(cell, 2, xd, yg, XA + 34.1, yg)
        via(cell, XA + 34.1, yg, 1, 2)

    # take VR to its trunk
    via(cell, x5, y5, 1, 2)
    wire(cell, 2, x5, y5, TVR, y5)
    via(cell, TVR, y5, 2, 3)

    # take S3 to its trunk
    via(cell, x3, y3, 1, 2)
    wire(cell, 2, x3, y3, TS3, y3)
    via(cell, TS3, y3, 2, 3)
    via(cell, TS3, RB + 1.0, 2, 3)
    wire(cell, 2, TS3, RB + 1.0, XB + 0.5, RB + 1.0)
    via(cell, XB + 0.5, RB + 1.0, 1, 2)

    # place the VDDH well
    nring(cell, XA, RT, XA + 34.6, RT + 10.32)
    tgo(cell, XA + 1.3, RT + 1.3, XA + 33.3, RT + 8.97)
    s1 = Dev(cell, "pmosHV", XA + 1.96, RT + 1.96, "0.5u", "30u", 1)
    gs1 = s1.gate("top")
    ya = RT + 3.86                                  # upper row's active bottom
    m3 = Dev(cell, "pmosHV", 4.825, ya, "4u", "4u", 1)    # strips M3 [D S] | M4 [S D]
    m4 = Dev(cell, "pmosHV", 10.505, ya, "4u", "4u", 1)   # drain under the NB exit
    mq = Dev(cell, "pmosHV", 16.6, ya, "0.5u", "2u", 1)
    mp = Dev(cell, "pmosHV", 20.5, ya, "4u", "2u", 1)
    for dv in (m3, m4, mq, mp):
        yb = dv.gate("bottom")

    # wire S1
    wire(cell, 1, XA + 0.5, s1.y + 0.25, s1.sx(0), s1.y + 0.25, 0.3)
    strip_ext(cell, s1, 1, s1.y + 0.25, gs1 + 0.15)
    wire(cell, 1, s1.gx(0), gs1, s1.sx(1), gs1, 0.3)
    via(cell, s1.sx(1), s1.y + 0.25, 1, 2)
    wire(cell, 2, s1.sx(1), s1.y + 0.25, TS1, s1.y + 0.25)
    via(cell, TS1, s1.y + 0.25, 2, 3)
    wire(cell, 3, TS1, s1.y + 0.25, TS1, RM + 0.8)
    via(cell, TS1, RM + 0.8, 2, 3)
    wire(cell, 2, TS1, RM + 0.8, XB + 0.5, RM + 0.8)
    via(cell, XB + 0.5, RM + 0.8, 1, 2)

    # wire PB
    wire(cell, 1, m3.sx(0), yb, m4.gx(0), yb, 0.3)
    strip_ext(cell, m3, 0, yb, ya + 0.1)
    via(cell, m4.gx(0), yb, 1, 2)
    wire(cell, 2, m4.gx(0), yb, XPB, yb)
    via(cell, XPB, yb, 2, 3)

    # wire Q
    wire(cell, 1, mq.sx(0), yb, mp.gx(0), yb, 0.3)
    strip_ext(cell, mq, 0, yb, ya + 0.1)

    # run the sources up
    ytop = RT + 10.32 - 0.5
    for dv, i in ((m3, 1), (m4, 0), (mq, 1), (mp, 0)):
        strip_ext(cell, dv, i, ya + 0.2, ytop)

    # take U to MPC's well
    yu = ya + 2.0
    via(cell, mp.sx(1), yu, 1, 2)
    wire(cell, 2, mp.sx(1), yu, 45.6, yu)
    via(cell, 45.6, yu, 1, 2)

    # land NB and Q
    via(cell, m4.sx(1), ya + 3.5, 1, 2)
    via(cell, mq.sx(0), ya + 0.25, 1, 2)

    # place MPC
    nring(cell, 45.1, RT, 50.7, RT + 7.92)
    mpc = Dev(cell, "pmosHV", XBS - 0.15, RT + 1.96, "4u", "1u", 1)
    gpc = mpc.gate("top")
    wire(cell, 1, mpc.sx(1), mpc.y + 2.0, 50.2, mpc.y + 2.0, 0.3)   # source to its well
    via(cell, mpc.sx(0), mpc.y + 0.64, 1, 3)                          # S
    via(cell, mpc.gx(0), gpc, 1, 2)                                   # S3
    wire(cell, 2, TS3, gpc, mpc.gx(0), gpc)
    via(cell, TS3, gpc, 2, 3)
    wire(cell, 3, TS3, RB + 1.0, TS3, gpc)

    # strap VDDH to both ends
    via(cell, XA + 34.1, RT + 9.8, 1, 2)
    wire(cell, 2, XA + 34.1, RT + 9.8, W - 0.5, RT + 9.8)
    via(cell, W - 0.5, RT + 9.8, 2, 3)
    via(cell, XA + 0.5, RT + 5.0, 1, 3)

    # place the NMOS group
    ring(cell, "p", 0, YN, W, HB)
    yi = YN + 0.78
    md = Dev(cell, "nmosHV", 1.78, yi + 1.0, "0.5u", "60u", 1)
    yvr = md.gate("bottom")
    ymu = md.act[3] + 1.0
    mu = Dev(cell, "nmosHV", XE - 0.15, ymu, "10u", "0.6u", 1)   # source strip under NB
    gmu = mu.gate("bottom")
    mk1 = Dev(cell, "nmosHV", 57.4, ymu, "2u", "1u", 1)
    mk2 = Dev(cell, "nmosHV", 60.2, ymu, "2u", "1u", 1)
    mj = Dev(cell, "nmosHV", 63.2, ymu, "0.5u", "5u", 1)
    gk1, gk2, gj = mk1.gate("top"), mk2.gate("top"), mj.gate("top")
    tgo(cell, 1.13, yi + 0.35, W - 1.13, md.act[3] + 0.6)        # MD
    tgo(cell, 14.5, yi + 0.35, 16.5, HB - 0.78 - 0.35)           # MU
    tgo(cell, 57.0, yi + 0.35, W - 1.13, gk1 + 0.6)              # MK1, MK2, MJ

    # place R1 along x
    pr = LY.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": "37.5u", "b": 9, "ps": "0.18u"})
    tr = db.DTrans(db.DTrans.R270, db.DVector(17.66, yi + 9.5))
    cell.insert(db.DCellInstArray(pr.cell_index(), tr))
    pads = sorted(((tr * db.DBox(*r)).center() for r in _pins(pr)), key=lambda p: p.y)

    # wire VR
    strip_ext(cell, md, 0, yvr, md.act[1] + 0.1)
    wire(cell, 1, md.sx(0), yvr, TVR, yvr, 0.3)
    wire(cell, 1, mu.gx(0), gmu, mu.gx(0), yvr, 0.3)
    via(cell, TVR, yvr, 1, 3)
    wire(cell, 3, TVR, y5, TVR, yvr)
    wire(cell, 1, md.sx(1), md.y + 0.25, W - 0.4, md.y + 0.25, 0.3)   # MD source to the ring

    # wire MU
    via(cell, mu.sx(0), ymu + 5.0, 1, 2)
    via(cell, mu.sx(1), ymu + 5.0, 1, 2)
    wire(cell, 2, mu.sx(1), ymu + 5.0, mu.sx(1), ya + 0.25)
    wire(cell, 2, mu.sx(1), ya + 0.25, mq.sx(0), ya + 0.25)

    # wire R1
    (xl, yl), (xh, yh) = (pads[0].x, pads[0].y), (pads[1].x, pads[1].y)
    via(cell, xh, yh, 1, 2)
    wire(cell, 2, xh, yh, XNS, yh)
    via(cell, XNS, yh, 2, 3)
    via(cell, xl, yl, 1, 2)
    wire(cell, 2, xl, yl, xl, YN + 0.39)
    via(cell, xl, YN + 0.39, 1, 2)

    # wire MK1, MK2 and MJ
    for k, gk in ((mk1, gk1), (mk2, gk2)):
        strip_ext(cell, k, 0, k.y + 1.9, gk + 0.15)
        wire(cell, 1, k.sx(0), gk, k.gx(0), gk, 0.3)
    wire(cell, 1, mk1.sx(1), ymu + 1.0, mk2.sx(0), ymu + 1.0, 0.3)   # SK
    strip_ext(cell, mk2, 1, ymu + 1.9, HB - 0.6)                        # MK2 source to the ring
    wire(cell, 1, mj.sx(1), ymu + 0.25, W - 0.4, ymu + 0.25, 0.3)      # MJ source to the ring

    # land PB and S
    ypb, ybs = ymu + 0.25, ymu + 1.4
    via(cell, mj.sx(0), ypb, 1, 2)
    wire(cell, 2, XPB, ypb, mj.sx(0), ypb)
    via(cell, XPB, ypb, 2, 3)
    wire(cell, 3, XPB, yb, XPB, HB)                                    # PB from the array
    via(cell, mk1.sx(0), ybs, 1, 2)
    via(cell, mj.gx(0), gj, 1, 2)
    via(cell, XBS, ybs, 2, 3)
    path(cell, 2, [(XBS, ybs), (mj.gx(0), ybs), (mj.gx(0), gj)])
    wire(cell, 3, XBS, mpc.y + 0.64, XBS, HB)                          # S from MC
    wire(cell, 3, XNS, yh, XNS, HB)                                    # NS from the array

    # add the VSS pads
    for x in (0.39, W - 0.39):
        via(cell, x, YN + 7.0, 1, 3)
    return cell, dict(xnb_top=ya + 3.5)


def _pins(pc):
    """Metal1 pin rectangles (8/2) of a PCell."""
    li = LY.layer(8, 2)
    r = db.Region(pc.begin_shapes_rec(li)).merged()
    return [(b.left * LY.dbu, b.bottom * LY.dbu, b.right * LY.dbu, b.top * LY.dbu)
            for b in (p.bbox() for p in r.each())]


def draw_bias_region(top, x0, y0):
    """Draw the sinks over the bias block at (x0, y0) in top; returns {net: [(x, y), ...]}."""
    sinks = draw_sinks()
    bias, info = draw_bias()

    # stack the two cells
    place(top, bias, x0, y0)
    place(top, sinks, x0, y0 + HB)
    ys = y0 + HB

    # join the abutting ptap bars
    box(top, MET[1], x0 + 0.14, ys - 0.64, x0 + W - 0.14, ys + 0.64)

    # run NB down, shielded
    # Nothing else crosses x = XE on Metal2 or Metal3 in between.
    wire(top, 2, x0 + XE, ys + 0.1, x0 + XE, y0 + info["xnb_top"])
    wire(top, 3, x0 + XE, ys + 0.1, x0 + XE, y0 + info["xnb_top"] - 0.3, 0.5)

    # add the pins
    # NB's exit is Metal2 under its cover, so it gets no pad.
    pins = {"NB": [(x0 + W, ys + YNX)]}
    pin(top, pins, "TAIL", x0 + ux(1) + 2.53, ys + HS - 0.4)
    pin(top, pins, "PBS", x0 + ux(0) + 2.53, ys + HS - 0.4)
    pin(top, pins, "SPB", x0 + W - 0.4, ys + tk(2, 1))
    pin(top, pins, "VDDH", x0 + XA + 0.5, y0 + RT + 5.0)
    pin(top, pins, "VDDH", x0 + W - 0.5, y0 + RT + 9.8)
    pin(top, pins, "VSS", x0 + 1.0, ys + HS - 0.39)
    pin(top, pins, "VSS", x0 + W - 1.0, ys + HS - 0.39)
    pin(top, pins, "VSS", x0 + 0.39, y0 + YN + 7.0)
    pin(top, pins, "VSS", x0 + W - 0.39, y0 + YN + 7.0)
    return pins
