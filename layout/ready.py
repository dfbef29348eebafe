#!/usr/bin/env python3
"""Ready region of the icefall-sense layout."""

from kit import LY, MET, POLY, CONT, box, wire, via, Dev, ring, tgo, nwell, pin, place

PSD = LY.layer(14, 0)
W = 9.7          # column width: XRT, XRB and the sink stack side by side in the sink ring
GAP = 0.8        # ptap ring to ntap ring: NWell 0.24 (NW.f) and nBuLay 0.5 (NBL.f) past it
WELL_GAP = 3.68  # LT well to VDDL well: nBuLay 3.2 apart (NBL.c), 0.24 past each ring
TIE_GAP = 0.4    # VDDL ring to VDDL ring: their nBuLay and NWell overlap, their contacts stay apart

# column x positions, in the cell
X_RH = 8.9       # RH up the right side, Metal3
X_RC = 8.3       # RC from the sink ring to the LT ring, Metal2
X_HOLD = 8.3     # HOLD up the upper rings, Metal2, above RC's end
X_U2 = 2.99      # U2 from XU2S's drain down to XU2's source, Metal2


def tab(cell, x_edge, y, side):
    """Contact a turned gate at height y off its active edge x_edge; returns the contact's x."""
    # the contact sits 0.25 um off the active (Cnt.e)
    s = -1 if side == "left" else 1
    xc = x_edge + s * 0.33
    box(cell, POLY, x_edge - s * 0.1, y - 0.15, xc + s * 0.15, y + 0.15)
    box(cell, CONT, xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)
    box(cell, MET[1], xc - 0.15, y - 0.15, xc + 0.15, y + 0.15)
    return xc


def bar(cell, x0, x1, y):
    """Contacted poly bar over gates from x0 to x1, its Metal1 centred at y."""
    box(cell, POLY, x0, y - 0.3, x1, y + 0.15)
    for x in (x0 + 0.25, x1 - 0.25):
        box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, MET[1], x0 + 0.1, y - 0.15, x1 - 0.1, y + 0.15)


def _sinks(cr, pt):
    """Sink ring: XRT, XRB, XRS1-4, XRD, XRN and XRW; returns its height."""
    # place XRT and XRB, turned, on one NB gate
    # Their active gap (0.3 um) is under the two poly end caps, so the gate is one shape.
    rt = Dev(cr, "nmosHV", 1.63, 1.63, "2u", "8u", 1, turn=True)
    rb = Dev(cr, "nmosHV", rt.act[2] + 0.3, 1.63, "1u", "8u", 1, turn=True)
    pt["NB"] = (tab(cr, rt.act[0], 5.8, "left"), 5.8)

    # place the sink stack
    # XRS1 to XRS4, then XRD, one RC gate down the stack.
    stack = [Dev(cr, "nmosHV", rb.act[2] + 0.3, 1.63 + 0.8 * i, "0.5u", "2u", 1) for i in range(5)]
    rd = stack[4]
    yrc = rd.gate("top")
    box(cr, MET[1], rd.gx(0) - 0.15, yrc - 0.15, rd.sd[1][2], yrc + 0.15)
    box(cr, MET[1], *rd.sd[1][:2], rd.sd[1][2], yrc + 0.15)             # XRD's drain to its gate

    # tie the sources to VSS
    left = stack[0].sd[0]
    box(cr, MET[1], left[0], left[1], left[2], rd.sd[0][3])
    box(cr, MET[1], rt.act[0], rt.sd[0][1], left[2], rt.sd[0][3])
    box(cr, MET[1], 1.8, 0.4, 2.1, rt.sd[0][3])

    # take RH up the right side
    right = stack[0].sd[1]
    box(cr, MET[1], right[0], right[1], right[2], stack[3].sd[1][3])
    via(cr, stack[0].sx(1), 2.4, 1, 3)
    wire(cr, 3, stack[0].sx(1), 2.4, X_RH, 2.4)

    # place XRN and XRW side by side on one VTH bar
    # RD is XRN's right strip and XRW's left, which face each other.
    rn = Dev(cr, "nmosHV", 1.63, rt.act[3] + 0.8, "4u", "2u", 1)
    rw = Dev(cr, "nmosHV", rn.act[2] + 0.6, rn.act[1], "4u", "2u", 1)
    yvth = rn.gate("top")
    rw.gate("top")
    box(cr, POLY, rn.gx(0), yvth - 0.3, rw.gx(0), yvth + 0.15)
    box(cr, MET[1], rn.gx(0), yvth - 0.15, rw.gx(0), yvth + 0.15)
    via(cr, rn.gx(0), yvth, 1, 3)
    pt["VTH"] = (rn.gx(0), yvth)

    # join RS
    box(cr, MET[1], rn.sd[0][0], rt.sd[1][1], rn.sd[0][2], rn.act[1] + 0.1)

    # join RD and take it up
    xd, yd = (rn.sx(1) + rw.sx(0)) / 2, (rn.act[1] + rn.act[3]) / 2
    via(cr, rn.sx(1), yd, 1, 2)
    via(cr, rw.sx(0), yd, 1, 2)
    wire(cr, 2, rn.sx(1), yd, rw.sx(0), yd, w=0.29)

    # take LT up from XRW
    xlt, ylt = rw.sx(1), rw.act[3] - 0.4
    via(cr, xlt, ylt, 1, 2)

    # take RC to the stack's gate and up
    yc = rt.sd[1][1] + 0.08
    xc = (rb.act[0] + rb.act[2]) / 2
    via(cr, xc, yc, 1, 2)
    wire(cr, 2, xc, yc, X_RC, yc)
    via(cr, rd.sd[1][0] - 0.4, yrc, 1, 2)
    wire(cr, 2, rd.sd[1][0] - 0.4, yrc, X_RC, yrc)

    # ring them
    height = rw.act[3] + 1.63
    ring(cr, "p", 0, 0, W, height)
    tgo(cr, 1.05, 1.05, W - 1.05, height - 1.05)
    pt.update(xd=xd, yd=yd, xlt=xlt, ylt=ylt, yrc=yrc)
    return height


def _lt(cr, pt, y0):
    """LT ring: XRP and XRC, turned, on one RD gate; returns its top."""
    # place XRP and XRC
    # XRP sits on the RD riser, XRC beside it.
    rp = Dev(cr, "pmosHV", pt["xd"] - 0.5, y0 + 1.96, "1u", "4u", 1, turn=True)
    rc = Dev(cr, "pmosHV", rp.act[2] + 0.3, y0 + 1.96, "1u", "4u", 1, turn=True)
    top = rp.act[3] + 1.96

    # tie XRP's gate to its drain
    yt = rp.sd[0][3] + 0.35
    xt = tab(cr, rp.act[0], yt, "left")
    box(cr, MET[1], xt - 0.15, rp.sd[0][1], xt + 0.15, yt)
    box(cr, MET[1], xt - 0.15, rp.sd[0][1], rp.sd[0][2], rp.sd[0][3])

    # land RD and RC
    yb = rp.sy(0)
    via(cr, rp.sx(0), yb, 1, 2)
    wire(cr, 2, pt["xd"], pt["yd"], pt["xd"], yb)
    xc = (rc.act[0] + rc.act[2]) / 2
    via(cr, xc, yb, 1, 2)
    wire(cr, 2, xc, yb, X_RC, yb)
    wire(cr, 2, X_RC, pt["yrc"], X_RC, yb)

    # tie the sources to the ring's top band
    box(cr, MET[1], rp.act[0], rp.sd[1][1], rc.act[2], top - 0.9)

    # land LT from XRW
    via(cr, pt["xlt"], y0 + 0.5, 1, 2)
    wire(cr, 2, pt["xlt"], pt["ylt"], pt["xlt"], y0 + 0.5)

    # ring the well
    ring(cr, "n", 0, y0, W, top)
    nwell(cr, 0, y0, W, top)
    tgo(cr, 1.27, y0 + 1.27, W - 1.27, top - 1.27)
    via(cr, 0.5, (y0 + top) / 2, 1, 3)
    pt["LT"] = (0.5, (y0 + top) / 2)
    return top


def _pull_ups(cr, pt, y0):
    """lv VDDL ring: XU1, XU2 and XU2B turned on one PB gate, XLK and XI1P; returns its top."""
    # place XU1, XU2 and XU2B
    u1 = Dev(cr, "pmos", 1.7, y0 + 1.7, "0.75u", "8u", 1, turn=True)
    u2 = Dev(cr, "pmos", u1.act[2] + 0.3, y0 + 1.7, "0.5u", "8u", 1, turn=True)
    u2b = Dev(cr, "pmos", u2.act[2] + 0.3, y0 + 1.7, "0.5u", "8u", 1, turn=True)
    top = u1.act[3] + 1.7
    ypb = (u1.act[1] + u1.act[3]) / 2
    xpb = tab(cr, u2b.act[2], ypb, "right")
    via(cr, xpb, ypb, 1, 3)
    pt["PB"] = (xpb, ypb)

    # join the drains on HOLD
    yh = u1.sy(0) + 0.07
    box(cr, MET[1], u1.act[0], u1.sd[0][1], X_HOLD + 0.155, yh + 0.15)
    via(cr, X_HOLD, yh, 1, 2)

    # tie XU1's source to the band, XU2's and XU2B's to U2
    box(cr, MET[1], u1.act[0], u1.sd[1][1], u1.act[2], top - 0.9)
    box(cr, MET[1], u2.act[0], u2.sd[1][1], u2b.act[2], u2.sd[1][3])
    pt["U2"] = (X_U2, u2.sy(1))
    via(cr, *pt["U2"], 1, 2)

    # place XI1P
    # Its drain is RN, its source goes right to the band, its gate bar to HOLD.
    ip = Dev(cr, "pmos", 6.0, y0 + 3.44, "0.15u", "0.5u", 1)
    ygi = ip.gate("top")
    box(cr, MET[1], ip.sd[1][0], ip.sd[1][1], W - 0.5, ip.sd[1][3])
    via(cr, ip.gx(0), ygi, 1, 2)
    wire(cr, 2, ip.gx(0), ygi, X_HOLD, ygi)
    via(cr, ip.sx(0), ip.sy(0), 1, 3)
    pt["RN"] = (ip.sx(0), ip.sy(0))

    # place XLK
    # Gate and source go up to the band, the drain right to HOLD.
    lk = Dev(cr, "pmos", 6.0, y0 + 5.74, "0.5u", "0.13u", 1)
    ygl = lk.gate("top")
    box(cr, MET[1], lk.sd[0][0], lk.sd[0][1], lk.sd[0][2], top - 0.9)
    box(cr, MET[1], lk.sd[0][0], ygl - 0.15, lk.gx(0) + 0.15, ygl + 0.15)
    box(cr, MET[1], lk.sd[1][0], lk.sy(1) - 0.15, X_HOLD + 0.155, lk.sy(1) + 0.15)
    via(cr, X_HOLD, lk.sy(1), 1, 2)

    # ring them on VDDL
    ring(cr, "n", 0, y0, W, top)
    nwell(cr, 0, y0, W, top)
    via(cr, 0.5, y0 + 8.4, 1, 3)
    pt["VDDL"] = (0.5, y0 + 8.4)
    pt["yhold"] = yh
    return top


def _inverters(cr, pt, y0):
    """hv VDDL ring: XU2S, XI2P and XI3P; returns its top."""
    # place the three
    ya = y0 + 1.96
    us = Dev(cr, "pmosHV", X_U2 - 1.03, ya, "0.6u", "0.5u", 1)
    i2 = Dev(cr, "pmosHV", us.act[2] + 0.6, ya, "0.6u", "0.5u", 1)
    i3 = Dev(cr, "pmosHV", i2.act[2] + 0.6, ya, "0.6u", "0.5u", 1)
    top = us.act[3] + 1.96
    box(cr, PSD, us.act[0] - 0.18, ya - 0.4, i3.act[2] + 0.18, us.act[3] + 0.4)  # one pSD, theirs 0.24 apart

    # tie the sources to the bottom band
    for d in (us, i2, i3):
        box(cr, MET[1], d.sd[0][0], y0 + 0.8, d.sd[0][2], d.sd[0][3])

    # draw the RN bar over XU2S and XI2P
    yg = us.act[3] + 0.4
    bar(cr, us.gates[0][0], i2.gates[0][2], yg)
    pt["xrn"] = (us.gx(0) + i2.gx(0)) / 2
    via(cr, pt["xrn"], yg, 1, 3)
    wire(cr, 3, *pt["RN"], pt["RN"][0], y0 + 0.5)
    wire(cr, 3, pt["RN"][0], y0 + 0.5, pt["xrn"], y0 + 0.5)
    wire(cr, 3, pt["xrn"], y0 + 0.5, pt["xrn"], yg)

    # land U2
    wire(cr, 2, *pt["U2"], X_U2, us.sy(1))
    via(cr, us.sx(1), us.sy(1), 1, 2)

    # join RDYB: XI2P's drain and XI3P's gate
    bar(cr, i3.gates[0][0], i3.gates[0][2], yg)
    box(cr, MET[1], i2.sd[1][0], i2.sd[1][1], i2.sd[1][2], yg + 0.15)
    box(cr, MET[1], i2.sd[1][0], yg - 0.15, i3.gates[0][2] + 0.05, yg + 0.15)
    pt["xrdyb"] = i3.sd[0][0] - 0.05
    via(cr, pt["xrdyb"], yg, 1, 2)

    # take RDY up from XI3P's drain
    pt["RDY"] = (i3.sx(1), i3.sy(1))
    via(cr, *pt["RDY"], 1, 3)

    # ring them on VDDL
    ring(cr, "n", 0, y0, W, top)
    nwell(cr, 0, y0, W, top)
    tgo(cr, 1.27, y0 + 1.27, W - 1.27, top - 1.27)
    pt["yg"] = yg
    return top


def _logic(cr, pt, y0):
    """hv ptap ring of XI2N, XI3N and XRSH, then XI1N's lv ring over it; returns its top."""
    # place XI2N, XI3N and XRSH
    ya = y0 + 1.63
    i2 = Dev(cr, "nmosHV", 1.48, ya, "0.6u", "0.6u", 1)
    i3 = Dev(cr, "nmosHV", 3.7, ya, "0.6u", "0.6u", 1)
    sh = Dev(cr, "nmosHV", 6.94, ya, "0.5u", "0.6u", 1)
    g2, g3, gs = i2.gate("top"), i3.gate("top"), sh.gate("top")
    top = i2.act[3] + 1.63

    # tie the sources to the bottom band
    for d in (i2, i3):
        box(cr, MET[1], d.sd[0][0], y0 + 0.5, d.sd[0][2], d.sd[0][3])

    # join RDYB: XI2N's drain and XI3N's gate
    box(cr, MET[1], i2.sd[1][0], i2.sd[1][1], i2.sd[1][2], g3 + 0.15)
    box(cr, MET[1], i2.sd[1][0], g3 - 0.15, i3.gx(0) + 0.15, g3 + 0.15)
    xr = (i2.sd[1][2] + i3.sd[0][0]) / 2 + 0.1
    via(cr, xr, g3, 1, 2)
    yr = y0 + 0.95
    wire(cr, 2, pt["xrdyb"], pt["yg"], pt["xrdyb"], yr)
    wire(cr, 2, pt["xrdyb"], yr, xr, yr)
    wire(cr, 2, xr, yr, xr, g3)
    pt["RDYB"] = (i3.act[0] + 0.3, yr)
    via(cr, *pt["RDYB"], 2, 3)

    # land RN on XI2N's gate
    yn = y0 + 0.45
    via(cr, i2.gx(0), g2, 1, 3)
    wire(cr, 3, pt["xrn"], pt["yg"], pt["xrn"], yn)
    wire(cr, 3, pt["xrn"], yn, i2.gx(0), yn)
    wire(cr, 3, i2.gx(0), yn, i2.gx(0), g2)

    # land RDY on XI3N's drain
    yd = y0 + 1.15
    via(cr, i3.sx(1), i3.sy(1), 1, 3)
    wire(cr, 3, *pt["RDY"], pt["RDY"][0], yd)
    wire(cr, 3, pt["RDY"][0], yd, i3.sx(1), yd)
    wire(cr, 3, i3.sx(1), yd, i3.sx(1), i3.sy(1))

    # wire XRSH: RH on the left strip, HOLD on the right, gate on VDDL
    via(cr, sh.sx(0), sh.sy(0), 1, 3)
    wire(cr, 3, sh.sx(0), sh.sy(0), X_RH, sh.sy(0))
    wire(cr, 3, X_RH, 2.4, X_RH, sh.sy(0))
    via(cr, sh.sx(1), sh.sy(1), 1, 2)
    wire(cr, 2, sh.sx(1), sh.sy(1), X_HOLD, sh.sy(1))
    xv = sh.act[0] - 0.44
    box(cr, MET[1], xv - 0.15, gs - 0.15, sh.gx(0) + 0.15, gs + 0.15)
    via(cr, xv, gs, 1, 2)
    via(cr, xv, y0 - 1.3, 1, 2)
    wire(cr, 2, xv, y0 - 1.3, xv, gs)

    # ring them
    ring(cr, "p", 0, y0, W, top)
    tgo(cr, 1.05, y0 + 1.05, W - 1.05, top - 1.05)

    # place XI1N in its own ring over them
    # Its drain is RN, its gate HOLD.
    mn = Dev(cr, "nmos", 1.46, top + 1.38, "0.3u", "0.13u", 1)
    ygn = mn.gate("top")
    c1 = ygn + 0.15 + 0.5 + 0.78
    ring(cr, "p", 0, top, mn.act[2] + 0.6 + 0.78, c1)
    box(cr, MET[1], 0.5, mn.sd[0][1], mn.sd[0][2], mn.sd[0][3])
    via(cr, mn.sx(1), mn.sy(1), 1, 3)
    wire(cr, 3, i2.gx(0), g2, mn.sx(1), mn.sy(1))
    via(cr, mn.gx(0), ygn, 1, 2)
    wire(cr, 2, mn.gx(0), ygn, X_HOLD, ygn)

    # run HOLD up the right side
    wire(cr, 2, X_HOLD, pt["yhold"], X_HOLD, ygn)
    via(cr, X_HOLD, ygn, 2, 3)
    pt["HOLD"] = (X_HOLD, ygn)
    return c1


def draw_ready_region(top, x0, y0):
    """Draw icefall_ready at (x0, y0) in top; returns {net: [(x, y), ...]}."""
    cr = LY.create_cell("icefall_ready")
    pt = {}

    # stack the rings
    y = _sinks(cr, pt) + GAP
    y = _lt(cr, pt, y) + WELL_GAP
    y = _pull_ups(cr, pt, y) + TIE_GAP
    box(cr, MET[1], 0.08, y - 1.0, 0.92, y + 0.9)      # the two VDDL rings' left bands
    y = _inverters(cr, pt, y) + GAP
    _logic(cr, pt, y)
    place(top, cr, x0, y0)
    pt["VSS"] = (0.39, y + 1.9)                         # the logic ring's left band

    # add the pins
    pins = {}
    for net in ("VTH", "LT", "PB", "VDDL", "HOLD", "RDYB"):
        pin(top, pins, net, x0 + pt[net][0], y0 + pt[net][1])
    # record NB's gate contact and two points on VSS bands, with no pads
    # NB arrives on Metal2 under a VSS cover, and the VSS bands are met on Metal1 and Metal3.
    pins["NB"] = [(x0 + pt["NB"][0], y0 + pt["NB"][1])]
    pins["VSS"] = [(x0 + 0.39, y0 + pt["NB"][1] + 1.0), (x0 + pt["VSS"][0], y0 + pt["VSS"][1])]
    return pins
