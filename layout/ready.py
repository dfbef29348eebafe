#!/usr/bin/env python3
"""Ready region of the icefall-sense layout."""

from kit import LY, MET, POLY, CONT, box, wire, via, Dev, ring, tgo, nwell, pin, place, db

PSD = LY.layer(14, 0)
TM1, TV1 = LY.layer(126, 0), LY.layer(125, 0)
W = 13.0         # column width: XRN and XRW turned side by side, with room for the risers
GAP = 0.8        # ptap ring to ntap ring: NWell 0.24 (NW.f) and nBuLay 0.5 (NBL.f) past it
WELL_GAP = 3.68  # LT well to VDDL well: nBuLay 3.2 apart (NBL.c), 0.24 past each ring

# riser x positions, in the cell
X_RS = 2.6       # RS from XRT's drain up to XRN's sources, Metal2
X_D = 4.43       # D from XDS's drain up to the inverters, Metal3
X_LT = 9.2       # LT from XRW's drain up to the LT ring, Metal2
X_RC = 10.6      # RC from XRB's drain up to XRC's drain, Metal2
X_RN4 = 9.9     # RN from XI1N up to XDP's gate, Metal4, 1.7 um off HOLD
X_RN = 10.5      # RN from XDP's gate up to XU2S's gate, Metal2
X_HOLD = 11.6    # HOLD from XI1N and XRSH up to the VDDL ring's drains, Metal2
X_VDDL = 12.5    # VDDL from the VDDL ring down to XRSH's gate, Metal3, over the ring bars


def tab(cell, x_edge, y, side):
    """Contact a turned gate at height y off its active edge x_edge; returns the contact's x."""
    # the contact sits 0.25 um off the active (Cnt.e)
    s = -1 if side == "left" else 1
    xc = x_edge + s * 0.33
    box(cell, POLY, x_edge - s * 0.1, y - 0.15, xc + s * 0.15, y + 0.15)
    box(cell, CONT, xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)
    box(cell, MET[1], xc - 0.15, y - 0.15, xc + 0.15, y + 0.15)
    return xc


def mim(cell, x, y, size, island, lo=1):
    """cmim of size um at (x, y), its TopMetal1 plate taken to a Metal5 island stacked to metal lo."""
    # place the capacitor
    # Its bottom plate is the PCell's Metal5, 0.6 um past the MIM (MIM.c).
    pc = LY.create_cell("cmim", "SG13_dev", {"w": f"{size}u", "l": f"{size}u"})
    cell.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(x, y)))

    # run TopMetal1 from the plate's middle to the island
    # TopMetal1 is 1.64 um wide (TM1.a) and covers TopVia1 by 0.42 um (TV1.d).
    xi, yi = island
    xm, ym = x + size / 2, y + size / 2
    box(cell, TM1, min(xi, xm) - 0.82, min(yi, ym) - 0.82, max(xi, xm) + 0.82, max(yi, ym) + 0.82)

    # drop the island to metal lo
    via(cell, xi, yi, lo, 5)
    box(cell, MET[5], xi - 0.5, yi - 0.5, xi + 0.5, yi + 0.5)
    box(cell, TV1, xi - 0.21, yi - 0.21, xi + 0.21, yi + 0.21)


def _sinks(cr, pt):
    """Sink ring: XRT, XDS and XRB on NB, the RC stack, XRSH, then XRN and XRW; returns its top."""
    # place XRT, XDS and XRB, turned, on one NB gate
    # Their active gaps (0.3 um) are under the poly end caps, so the gate is one shape.
    rt = Dev(cr, "nmosHV", 1.63, 1.63, "2u", "8u", 1, turn=True)
    ds = Dev(cr, "nmosHV", rt.act[2] + 0.3, 1.63, "1u", "8u", 1, turn=True)
    rb = Dev(cr, "nmosHV", ds.act[2] + 0.3, 1.63, "0.5u", "8u", 1, turn=True)
    pt["NB"] = (tab(cr, rt.act[0], 5.8, "left"), 5.8)

    # place the sink stack
    # XRS1 to XRS3, then XRD, one RC gate up the stack.
    stack = [Dev(cr, "nmosHV", rb.act[2] + 0.3, 1.63 + 1.3 * i, "1u", "2u", 1) for i in range(4)]
    rd = stack[3]
    yrc = rd.gate("top")
    box(cr, MET[1], rd.gx(0) - 0.15, yrc - 0.15, rd.sd[1][2], yrc + 0.15)
    box(cr, MET[1], *rd.sd[1][:2], rd.sd[1][2], yrc + 0.15)             # XRD's drain to its gate

    # tie the sources to VSS
    left = stack[0].sd[0]
    box(cr, MET[1], left[0], left[1], left[2], rd.sd[0][3])
    box(cr, MET[1], rt.act[0], rt.sd[0][1], left[2], rt.sd[0][3])
    box(cr, MET[1], 1.8, 0.4, 2.1, rt.sd[0][3])

    # join RH on the stack's right strips
    right = stack[0].sd[1]
    box(cr, MET[1], right[0], right[1], right[2], stack[2].sd[1][3])

    # place XRSH right of the stack
    # RH comes on Metal3 to its left strip, HOLD leaves its right one, its gate is VDDL.
    sh = Dev(cr, "nmosHV", right[2] + 0.66, 8.0, "0.5u", "0.6u", 1)
    ygs = sh.gate("top")
    via(cr, stack[0].sx(1), 2.4, 1, 3)
    wire(cr, 3, stack[0].sx(1), 2.4, sh.sx(0), 2.4)
    wire(cr, 3, sh.sx(0), 2.4, sh.sx(0), sh.sy(0))
    via(cr, sh.sx(0), sh.sy(0), 1, 3)
    via(cr, sh.sx(1), sh.sy(1), 1, 2)
    wire(cr, 2, sh.sx(1), sh.sy(1), X_HOLD, sh.sy(1))
    via(cr, sh.gx(0), ygs, 1, 3)
    wire(cr, 3, sh.gx(0), ygs, X_VDDL, ygs)
    pt.update(yvddl=ygs)

    # place XI1N below XRSH, in a corner that the ThickGateOx leaves open
    # Its right strip goes down to VSS, its gate to HOLD, and RN leaves its left strip on Metal4.
    mn = Dev(cr, "nmos", 10.4, 4.0, "0.6u", "0.13u", 1)
    ygn = mn.gate("top")
    box(cr, MET[1], mn.sd[1][0], 0.5, mn.sd[1][2], mn.sd[1][3])
    via(cr, mn.gx(0), ygn, 1, 2)
    wire(cr, 2, mn.gx(0), ygn, X_HOLD, ygn)
    via(cr, mn.sx(0), mn.sy(0), 1, 4)
    wire(cr, 4, mn.sx(0), mn.sy(0), X_RN4, mn.sy(0))
    pt.update(yhold=ygn, yrn4=mn.sy(0))

    # take RC from XRB's drain to the stack's gate and right
    yc = rb.sy(1)
    via(cr, rb.sx(1), yc, 1, 2)
    wire(cr, 2, rb.sx(1), yc, X_RC, yc)
    via(cr, 7.9, yrc, 1, 2)
    wire(cr, 2, 7.9, yrc, 7.9, yc)

    # take D up from XDS's drain
    via(cr, X_D, ds.sy(1), 1, 3)
    pt["yd"] = ds.sy(1)

    # place XRN and XRW, turned, side by side on two VTH fingers
    # Their outer strips are RD; the middle ones are RS (XRN) and LT (XRW).
    rn = Dev(cr, "nmosHV", 1.63, rt.act[3] + 0.8, "8u", "2u", 2, turn=True)
    rw = Dev(cr, "nmosHV", rn.act[2] + 0.3, rn.act[1], "8u", "2u", 2, turn=True)
    ys = [(gt[1] + gt[3]) / 2 for gt in rn.gates]
    xv = tab(cr, rn.act[0], ys[0], "left")
    tab(cr, rn.act[0], ys[1], "left")
    box(cr, MET[1], xv - 0.15, ys[0], xv + 0.15, ys[1])
    pt["VTH"] = (xv, ys[0])
    via(cr, *pt["VTH"], 1, 3)

    # join RD across both and take it up
    xd = (rn.act[2] + rw.act[0]) / 2
    for i in (0, 2):
        box(cr, MET[1], rn.act[0], rn.sd[i][1], rw.act[2], rn.sd[i][3])
        via(cr, xd, rn.sy(i), 1, 2)

    # join RS
    via(cr, X_RS, rt.sy(1), 1, 2)
    via(cr, X_RS, rn.sy(1), 1, 2)
    wire(cr, 2, X_RS, rt.sy(1), X_RS, rn.sy(1))

    # take LT up from XRW
    via(cr, X_LT, rw.sy(1), 1, 2)

    # ring them
    top = rn.act[3] + 1.63
    ring(cr, "p", 0, 0, W, top)
    # ThickGateOx over all but the corner of XI1N: TGO.b and TGO.d keep it 0.34 um off
    tgo(cr, 1.05, 1.05, 9.1, top - 1.05)
    tgo(cr, 1.05, 7.6, W - 1.05, top - 1.05)
    pt.update(xd=xd, yrd=rn.sy(0), ylt=rw.sy(1), yrc=yc)
    return top


def _lt(cr, pt, y0):
    """LT ring: XRP and XRC, turned, on one RD gate, under XCF; returns its top."""
    # place XRP and XRC
    # XRP sits on the RD riser, XRC beside it.
    rp = Dev(cr, "pmosHV", pt["xd"] - 0.25, y0 + 1.96, "0.5u", "4u", 1, turn=True)
    rc = Dev(cr, "pmosHV", rp.act[2] + 0.3, y0 + 1.96, "0.5u", "4u", 1, turn=True)
    top = rp.act[3] + 1.96

    # tie XRP's gate to its drain
    yt = rp.sd[0][3] + 0.35
    xt = tab(cr, rp.act[0], yt, "left")
    box(cr, MET[1], xt - 0.15, rp.sd[0][1], xt + 0.15, yt)
    box(cr, MET[1], xt - 0.15, rp.sd[0][1], rp.sd[0][2], rp.sd[0][3])

    # land RD and RC
    yb = rp.sy(0)
    via(cr, rp.sx(0), yb, 1, 2)
    wire(cr, 2, pt["xd"], pt["yrd"], pt["xd"], yb)
    via(cr, rc.sx(0), yb, 1, 2)
    wire(cr, 2, rc.sx(0), yb, X_RC, yb)
    wire(cr, 2, X_RC, pt["yrc"], X_RC, yb)

    # tie the sources to the ring's top band
    box(cr, MET[1], rp.act[0], rp.sd[1][1], rc.act[2], top - 0.9)

    # land LT from XRW
    via(cr, X_LT, y0 + 0.5, 1, 2)
    wire(cr, 2, X_LT, pt["ylt"], X_LT, y0 + 0.5)

    # ring the well
    ring(cr, "n", 0, y0, W, top)
    nwell(cr, 0, y0, W, top)
    tgo(cr, 1.27, y0 + 1.27, W - 1.27, top - 1.27)
    via(cr, 0.5, (y0 + top) / 2, 1, 3)
    pt["LT"] = (0.5, (y0 + top) / 2)

    # place XCF over the ring
    # Its Metal5 bottom plate is RC, stacked up from the riser; its top plate, the schematic's
    # first terminal, goes to LT on the top band.
    via(cr, X_RC, yb, 2, 5)
    mim(cr, X_RC - 1.5, yb - 0.4, 3.0, (X_RC, top - 0.5))
    return top


def _vddl(cr, pt, y0):
    """VDDL ring: XU2 and XU1 on PB, XDP, XI1P and XLK, then XI2P, XI3P and XU2S; returns its top."""
    # place XU2 and XU1, turned, on one PB gate
    u2 = Dev(cr, "pmos", 1.7, y0 + 1.7, "0.5u", "24u", 1, turn=True)
    u1 = Dev(cr, "pmos", u2.act[2] + 0.3, y0 + 1.7, "0.75u", "8u", 1, turn=True)
    top = u2.act[3] + 1.7
    ypb = (u1.act[1] + u1.act[3]) / 2
    xpb = tab(cr, u1.act[2], ypb, "right")
    via(cr, xpb, ypb, 1, 3)
    pt["PB"] = (xpb, ypb)

    # place XI1P, turned, right of XU1, its gate strapped to PB
    # Its bottom strip is RN, its top one VDDL.
    ld = Dev(cr, "pmos", 5.5, y0 + 1.7, "0.5u", "8u", 1, turn=True)
    xl = tab(cr, ld.act[0], ypb, "left")
    box(cr, MET[1], xpb - 0.15, ypb - 0.15, xl + 0.15, ypb + 0.15)

    # join the drains on HOLD, under XI1P's strip, to the riser
    yh = y0 + 1.4
    box(cr, MET[1], u2.act[0], yh - 0.1, u1.act[2], u1.sd[0][3])
    box(cr, MET[1], u2.act[0], yh - 0.1, X_HOLD + 0.155, yh + 0.1)
    via(cr, X_HOLD, yh, 1, 2)
    wire(cr, 2, X_HOLD, pt["yhold"], X_HOLD, yh)

    # place XLK over the HOLD rail, its drain down to it, its gate and source right to the band
    lk = Dev(cr, "pmos", 10.0, y0 + 2.6, "0.15u", "0.5u", 1)
    ygl = lk.gate("top")
    box(cr, MET[1], lk.sd[1][0], yh - 0.1, lk.sd[1][2], lk.sd[1][3])
    box(cr, MET[1], lk.sd[0][0], lk.sd[0][1], lk.sd[0][2], ygl + 0.15)
    box(cr, MET[1], lk.sd[0][0], ygl - 0.15, W - 0.5, ygl + 0.15)

    # tie the sources of XU1 and XI1P to the left band
    box(cr, MET[1], 0.5, u1.sd[1][1], ld.act[2], u1.sd[1][3])

    # land D under XCD's plate, then on XDP's drain
    # XDP's gate and XI1P's drain are RN, from the riser at X_RN.
    wire(cr, 3, X_D, pt["yd"], X_D, top - 0.6)
    dp = Dev(cr, "pmosHV", 5.0, y0 + 13.0, "0.5u", "0.5u", 1)
    ygd = dp.gate("top")
    via(cr, dp.sx(0), dp.sy(0), 1, 3)
    wire(cr, 3, X_D, dp.sy(0), dp.sx(0), dp.sy(0))
    box(cr, MET[1], dp.sd[1][0], dp.sd[1][1], W - 0.5, dp.sd[1][3])
    via(cr, dp.gx(0), ygd, 1, 2)
    wire(cr, 2, dp.gx(0), ygd, X_RN, ygd)

    # take RN up from XI1P's drain to XDP's gate, and down to XI1N on Metal4
    via(cr, ld.sx(0), ld.sy(0), 1, 2)
    wire(cr, 2, ld.sx(0), ld.sy(0), ld.sx(0), ygd)
    via(cr, X_RN4, ygd, 2, 4)
    wire(cr, 4, X_RN4, pt["yrn4"], X_RN4, ygd)

    # place XI2P, XI3P and XU2S at the top
    ya = top - 1.96 - 0.6
    i2 = Dev(cr, "pmosHV", 4.6, ya, "0.6u", "0.5u", 1)
    i3 = Dev(cr, "pmosHV", i2.act[2] + 1.0, ya, "0.6u", "0.5u", 1)
    us = Dev(cr, "pmosHV", i3.act[2] + 1.0, ya, "0.6u", "0.5u", 1)
    box(cr, PSD, i2.act[0] - 0.18, ya - 0.4, us.act[2] + 0.18, i2.act[3] + 0.4)   # one pSD
    tgo(cr, i2.act[0] - 0.69, ya - 0.69, us.act[2] + 0.69, top - 1.27)
    yg = i2.gate("top")
    i3.gate("top")
    us.gate("top")

    # tie their sources to a rail under them
    yr = ya - 0.45
    box(cr, MET[1], i2.act[0], yr - 0.15, W - 0.5, yr + 0.15)
    for d in (i2, i3, us):
        box(cr, MET[1], d.sd[0][0], yr, d.sd[0][2], d.sd[0][3])

    # take U2 from XU2's top strip to XU2S's drain
    # It runs on Metal2 under the row, clear of the drains' vias.
    yu = yr - 0.55
    via(cr, u2.sx(1), u2.sy(1), 1, 2)
    wire(cr, 2, u2.sx(1), u2.sy(1), u2.sx(1), yu)
    wire(cr, 2, u2.sx(1), yu, us.sx(1), yu)
    wire(cr, 2, us.sx(1), yu, us.sx(1), us.sy(1))
    via(cr, us.sx(1), us.sy(1), 1, 2)

    # take XU2S's gate to RN
    via(cr, us.gx(0), yg, 1, 2)
    wire(cr, 2, us.gx(0), yg, X_RN, yg)
    wire(cr, 2, X_RN, ygd, X_RN, yg)

    # take D onto XI2P's gate, RDY and RDYB up from the drains
    # The drains' risers sit 0.05 um right of the strips, to keep Metal3 clear of the gates' vias.
    via(cr, i2.gx(0), yg, 1, 2)
    for d in (i2, i3):
        via(cr, d.sx(1) + 0.05, d.sy(1), 1, 3)
    via(cr, i3.gx(0), yg, 1, 2)
    xrdyb = pt["xrdyb"] = i3.sx(1) + 0.05

    # ring them on VDDL
    ring(cr, "n", 0, y0, W, top)
    nwell(cr, 0, y0, W, top)
    pt["VDDL"] = (0.5, y0 + 9.1)
    via(cr, *pt["VDDL"], 1, 3)
    wire(cr, 3, X_VDDL, pt["yvddl"], X_VDDL, y0 + 0.5)
    via(cr, X_VDDL, y0 + 0.5, 1, 3)

    # place XCD over the ring's bottom
    # Its Metal5 bottom plate is D, stacked up from the riser; its top plate, the schematic's
    # first terminal, goes to VDDL on the left band.
    via(cr, X_D, y0 + 0.6, 3, 5)
    mim(cr, 2.0, y0 - 1.9, 4.5, (0.5, y0 + 0.35))

    # place XCB over the ring's middle
    # Its Metal5 bottom plate is VDDL, stacked down to XDP's source rail; its top plate, the
    # schematic's first terminal, goes to an island on RDYB's Metal3 riser under the top band.
    via(cr, 8.0, dp.sy(1), 1, 5)
    mim(cr, 4.6, y0 + 13.6, 3.5, (pt["xrdyb"], top - 0.66), lo=3)
    pt.update(yg=yg, ysd=i2.sy(1), xg=(i2.gx(0), i3.gx(0)), xs=(i2.sx(1) + 0.05, xrdyb), ytop=top)
    return top


def _logic(cr, pt, y0):
    """Logic ring: XI2N and XI3N under their PMOS; returns its top."""
    # place XI2N and XI3N, their gates down
    ya = y0 + 1.63
    (x2, x3), (xr, xb) = pt["xg"], pt["xs"]
    i2 = Dev(cr, "nmosHV", x2 - 0.64, ya, "0.6u", "0.6u", 1)
    i3 = Dev(cr, "nmosHV", x3 - 0.64, ya, "0.6u", "0.6u", 1)
    yg = i2.gate("bottom")
    i3.gate("bottom")
    top = i2.act[3] + 1.63

    # tie the sources to the bands
    for d in (i2, i3):
        box(cr, MET[1], d.sd[0][0], d.sd[0][1], d.sd[0][2], top - 0.5)

    # join the gates to their PMOS: D to XI2P, RDY to XI3P
    for x in (x2, x3):
        via(cr, x, yg, 1, 2)
        wire(cr, 2, x, pt["yg"], x, yg)

    # land D
    yj = pt["ytop"] - 0.6
    wire(cr, 3, X_D, yj, x2, yj)
    via(cr, x2, yj, 2, 3)

    # join RDY: the drains, and the second pair's gates
    via(cr, xr, i2.sy(1), 1, 3)
    wire(cr, 3, xr, pt["ysd"], xr, i2.sy(1))
    yk = y0 - 0.3
    wire(cr, 3, xr, yk, x3, yk)
    via(cr, x3, yk, 2, 3)

    # join RDYB and pin it
    via(cr, xb, i3.sy(1), 1, 3)
    wire(cr, 3, xb, pt["ysd"], xb, i3.sy(1))
    pt["RDYB"] = (xb, y0 + 1.0)

    # ring them
    ring(cr, "p", 0, y0, W, top)
    tgo(cr, 1.05, y0 + 1.05, W - 1.05, top - 1.05)
    pt["VSS"] = (0.39, y0 + 1.5)
    return top


def draw_ready_region(top, x0, y0):
    """Draw icefall_ready at (x0, y0) in top; returns {net: [(x, y), ...]}."""
    cr = LY.create_cell("icefall_ready")
    pt = {}

    # stack the rings
    y = _sinks(cr, pt) + GAP
    y = _lt(cr, pt, y) + WELL_GAP
    y = _vddl(cr, pt, y) + GAP
    _logic(cr, pt, y)
    place(top, cr, x0, y0)

    # add the pins
    pins = {}
    for net in ("VTH", "LT", "PB", "VDDL", "RDYB"):
        pin(top, pins, net, x0 + pt[net][0], y0 + pt[net][1])
    # record NB's gate contact and two points on VSS bands, with no pads
    # NB arrives on Metal2 under a VSS cover, and the VSS bands are met on Metal1 and Metal3.
    pins["NB"] = [(x0 + pt["NB"][0], y0 + pt["NB"][1])]
    pins["VSS"] = [(x0 + 0.39, y0 + pt["NB"][1] + 1.0), (x0 + pt["VSS"][0], y0 + pt["VSS"][1])]
    return pins
