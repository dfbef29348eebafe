#!/usr/bin/env python3
"""Layout of the icefall-sense comparator."""

import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from kit import LY, MET, TXT, box, via, g, db  # noqa: E402
from pair import draw_pair_region  # noqa: E402
from bias import draw_bias_region  # noqa: E402
from shift import draw_shift_region  # noqa: E402
from ready import draw_ready_region  # noqa: E402

ROOT = HERE.parent


def progress(message):
    print(f"layout: {message}", file=sys.stderr, flush=True)


def seg(cell, m, x0, y0, x1, y1, w):
    """Straight wire on metal m, ends extended by w/2."""
    h = w / 2
    box(cell, MET[m], min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def zroute(cell, a, b, mid, across, w=0.2):
    """Route region pin a to pin b in three legs on Metal4 and Metal5, jogging at mid."""
    (xa, ya), (xb, yb) = a, b

    # pick the legs' metals
    # Metal5, Metal4 at y = mid, Metal5; or with across, Metal4, Metal5 at x = mid, Metal4.
    ca, cb = ((mid, ya), (mid, yb)) if across else ((xa, mid), (xb, mid))
    end, mid_m = (4, 5) if across else (5, 4)

    # draw the three legs
    via(cell, xa, ya, 3, end, pad=0.4)
    via(cell, xb, yb, 3, end, pad=0.4)
    seg(cell, end, xa, ya, *ca, w)
    via(cell, *ca, 4, 5, pad=0.4)
    seg(cell, mid_m, *ca, *cb, w)
    via(cell, *cb, 4, 5, pad=0.4)
    seg(cell, end, *cb, xb, yb, w)


def label(cell, m, p, name):
    """Port text on metal m at p."""
    cell.shapes(TXT[m]).insert(db.DText(name, db.DTrans(g(p[0]), g(p[1]))))


def draw():
    top = LY.create_cell("icefall_sense")

    # place the four regions
    b = draw_bias_region(top, 0.0, 0.0)
    progress("bias region drawn")
    p = draw_pair_region(top, 0.0, 65.0)
    progress("pair region drawn")
    s = draw_shift_region(top, 58.0, 65.2)
    progress("shift region drawn")
    r = draw_ready_region(top, 73.9, -0.59)     # right of the bias region, under the shift's end
    progress("ready region drawn")

    # route TAIL and PBS
    # Each Metal4 run has a height of its own and each Metal5 run an x of its own, so that two
    # nets meet only where Metal4 crosses Metal5.
    zroute(top, b["TAIL"][0], p["TAIL"][0], 63.0, False)
    zroute(top, b["PBS"][0], p["PBS"][0], 63.8, False)

    # route PB and VG
    zroute(top, b["SPB"][0], s["PB"][0], 56.5, True)
    zroute(top, p["VG"][0], s["VG"][0], 55.5, True)

    # run VDDH up
    (xb, yb), (xp, yp) = b["VDDH"][0], p["VDDH"][0]
    xv = (xb + xp) / 2
    via(top, xv, yb, 3, 5, pad=0.4)
    via(top, xv, yp, 3, 5, pad=0.4)
    seg(top, 5, xv, yb, xv, yp, 0.2)

    # route VSS
    zroute(top, b["VSS"][1], s["VSS"][1], 64.0, False)
    zroute(top, p["VSS"][0], b["VSS"][0], 64.5, False)

    # run NB to the ready block
    # NB leaves the sinks on Metal2 and runs down the 0.9 um gap to the ready block under a
    # 0.5 um Metal3 cover, tied to VSS at the sinks' shield and at the ready block's ptap ring.
    (xn, yn), (xt, yt) = b["NB"][0], r["NB"][0]
    xl = xn + 0.45                                  # middle of the gap
    for m, w in ((2, 0.2), (3, 0.5)):
        seg(top, m, xn, yn, xl, yn, w)
        seg(top, m, xl, yn, xl, yt, w)
    seg(top, 2, xl, yt, xt, yt, 0.2)
    seg(top, 3, xl, yt, xt + 0.2, yt, 0.5)
    via(top, xt, yt, 1, 2)
    (xs, ys), (xr, yr) = r["VSS"]
    seg(top, 3, xs, yt, xs, ys, 0.5)
    via(top, xs, ys, 1, 3)

    # join the ready block's logic ring to the sinks' ring
    box(top, MET[1], xn - 0.5, yr - 0.25, xr + 0.15, yr + 0.25)

    # route LT, VTH and PB to the ready block
    zroute(top, p["LT"][0], r["LT"][0], 57.05, True)
    zroute(top, p["VTH"][0], r["VTH"][0], 57.65, True)
    zroute(top, b["SPB"][0], r["PB"][0], 76.0, True)

    # route RDYB and VDDL up to the shift region
    # RDYB goes to XMSW's gate and to XMH's. The fault hold_unwired leaves the shift without
    # RDYB pins, and so unrouted.
    for end, mid in zip(s.get("RDYB", []), (81.0, 82.0)):
        zroute(top, r["RDYB"][0], end, mid, True)
    zroute(top, r["VDDL"][0], s["VDDL"][2], 83.1, True)

    # label the ports
    for net, pt in (("VIN", p["VIN"][0]), ("VTH", p["VTH"][0]), ("OUT", s["OUT"][0]), ("VDDL", s["VDDL"][0])):
        via(top, pt[0], pt[1], 3, 4, pad=0.4)
        label(top, 4, pt, net)
    label(top, 5, (xv, yb), "VDDH")
    label(top, 5, b["VSS"][1], "VSS")
    progress("routes and ports drawn")
    return top, b, p, s, r


def picture(gds, png):
    """Save doc/layout.png in the kit's colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # hide device names
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if node.source_layer == 63:
            node.visible = False
        it.next()

    # render on white
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 690, 900)


if __name__ == "__main__":
    top, b, p, s, r = draw()

    # write GDS and picture
    out = ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    LY.write(str(out / "icefall_sense.gds"))
    progress("GDS written")
    picture(out / "icefall_sense.gds", ROOT / "doc" / "layout.png")
    box_ = top.dbbox()
    print(f"layout: build/layout/icefall_sense.gds, {box_.width():.2f} x {box_.height():.2f} um; doc/layout.png")
