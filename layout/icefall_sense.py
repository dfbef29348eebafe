"""icefall-sense layout: the top cell `icefall_sense` from the kit's PCells (run with KLayout's
Python: `make layout`). Writes build/layout/icefall_sense.gds (never committed) and
doc/layout.png.

Floorplan (um, origin at the bias region's lower left):
  - bias.py, at (0, 0): the unit-sink array of every block (icefall_sinks) over the bias's own
    devices (icefall_bias); 74 x 62;
  - pair.py, at (0, 65): the input pair, its latched loads and the header (icefall_pair) with the
    gain stage (icefall_gain), over the array so that TAIL and PBS are short; 53 x 38;
  - shift.py, at (58, 65.2): the level shifter and the output (icefall_shift, icefall_out),
    right of the pair (VG) and over the array's right end (the shift stack's drain PB); 21 x 39.
The regions keep to Metals 1 to 3; this cell joins their pins on Metal4 (across) and Metal5 (up
and down), and labels the six ports on its own metal. Gaps between regions: 3.4 um or more,
past the wells' and buried layers' spacing rules (NW.b1 1.8 um, NBL.c 3.2 um)."""
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from kit import LY, MET, TXT, box, via, g, db  # noqa: E402
from pair import draw_pair_region  # noqa: E402
from bias import draw_bias_region  # noqa: E402
from shift import draw_shift_region  # noqa: E402

ROOT = HERE.parent


def seg(cell, m, x0, y0, x1, y1, w):
    """A straight wire on metal m, ends extended by w/2 (kit.wire with its width first)."""
    h = w / 2
    box(cell, MET[m], min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def zroute(cell, a, b, mid, across, w=0.2):
    """a to b (region pins on Metal3) in three legs. across=False: Metal5 up or down from a to
    y = mid, Metal4 across, Metal5 on to b. across=True: Metal4 across from a to x = mid, Metal5
    up or down, Metal4 across to b. The pins are taken up to the first leg's metal."""
    (xa, ya), (xb, yb) = a, b
    ca, cb = ((mid, ya), (mid, yb)) if across else ((xa, mid), (xb, mid))
    end, mid_m = (4, 5) if across else (5, 4)
    via(cell, xa, ya, 3, end, pad=0.4)
    via(cell, xb, yb, 3, end, pad=0.4)
    seg(cell, end, xa, ya, *ca, w)
    via(cell, *ca, 4, 5, pad=0.4)
    seg(cell, mid_m, *ca, *cb, w)
    via(cell, *cb, 4, 5, pad=0.4)
    seg(cell, end, *cb, xb, yb, w)


def label(cell, m, p, name):
    """A port's text on metal m at p (the metal is the top cell's own pad or wire there)."""
    cell.shapes(TXT[m]).insert(db.DText(name, db.DTrans(g(p[0]), g(p[1]))))


def draw():
    """The top cell with its three regions, the wires between them and the port labels."""
    top = LY.create_cell("icefall_sense")
    b = draw_bias_region(top, 0.0, 0.0)
    p = draw_pair_region(top, 0.0, 65.0)
    s = draw_shift_region(top, 58.0, 65.2)
    # signals between regions; each Metal4 run at its own height or Metal5 run at its own x, so
    # that no two nets' runs of one metal meet (the runs cross only as Metal4 against Metal5)
    # the tail's two unit sinks to the pair; the gain's standing-current stack to PBS
    zroute(top, b["TAIL"][0], p["TAIL"][0], 63.0, False)
    zroute(top, b["PBS"][0], p["PBS"][0], 63.8, False)
    # the shift stack's drain PB and the gain's VG, down the gap left of the shift region
    zroute(top, b["SPB"][0], s["PB"][0], 56.5, True)
    zroute(top, p["VG"][0], s["VG"][0], 55.5, True)
    # VDDH: the bias's left pin straight up to the pair's header rail (Metal5 along the left edge)
    (xb, yb), (xp, yp) = b["VDDH"][0], p["VDDH"][0]
    xv = (xb + xp) / 2
    via(top, xv, yb, 3, 5, pad=0.4)
    via(top, xv, yp, 3, 5, pad=0.4)
    seg(top, 5, xv, yb, xv, yp, 0.2)
    # VSS: the array ring's top-right pin to the shift region, its top-left pin to the pair
    zroute(top, b["VSS"][1], s["VSS"][1], 64.0, False)
    zroute(top, p["VSS"][0], b["VSS"][0], 64.5, False)
    # ports, labelled on the top cell's own metal
    for net, pt in (("VIN", p["VIN"][0]), ("VTH", p["VTH"][0]), ("OUT", s["OUT"][0]), ("VDDL", s["VDDL"][0])):
        via(top, pt[0], pt[1], 3, 4, pad=0.4)
        label(top, 4, pt, net)
    label(top, 5, (xv, yb), "VDDH")
    label(top, 5, b["VSS"][1], "VSS")
    return top, b, p, s


def picture(gds, png):
    """doc/layout.png: every layer in the kit's colours, the PCells' own text hidden."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if node.source_layer == 63:          # TEXT: the PCells' device names
            node.visible = False
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 690, 900)


if __name__ == "__main__":
    top, b, p, s = draw()
    out = ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    LY.write(str(out / "icefall_sense.gds"))
    picture(out / "icefall_sense.gds", ROOT / "doc" / "layout.png")
    box_ = top.dbbox()
    print(f"layout: build/layout/icefall_sense.gds, {box_.width():.2f} x {box_.height():.2f} um; doc/layout.png")
