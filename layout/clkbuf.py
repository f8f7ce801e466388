"""Cirlock DCO clock buffer layout"""
# Run with KLayout's Python ($PYTHON_EXE layout/clkbuf.py). Writes build/layout/clkbuf.gds and
# doc/clkbuf_layout.png. Every device of spice/clkbuf.sp is drawn as one finger from the kit's
# layer rules.
#
# Two pairs side by side, the o90/o270 pair the mirror image of the o0/o180 pair about x = 0;
# inside a pair the B side is the mirror image of the A side about the pair's axis. A side
# runs outwards from the axis: level shifter, first inverter, keeper, second and output
# inverter, so the outputs lie at the cell's ends (ck0, ck90) and beside its centre (ck180,
# ck270).
# Bottom to top: vss rail | NMOS row, tops aligned | channel | PMOS row, bottoms aligned |
# vddo rail. Gates run vertically; the channel holds five metal-1 tracks, reached on li1.
# Inputs leave on metal 2 at the bottom edge, outputs on metal 2 at the top edge.
# Currents at ff_n40C_1v89 (bench clkbuf_phase.sp, extracted): vddo 0.42 mA average, 0.59 mA
# rms, 1.48 mA peak for the cell; each output 0.29 mA rms, 1.0 mA peak. The rails are 1.2 um of
# metal 1 (3.4 mA average and 7.3 mA rms at the kit's 2.8 and 6.1 mA/um), each output a 0.3 um
# metal-1 strap over li1 and a 0.4 um metal-2 lead (1.8 and 2.4 mA rms), through two vias.
import os
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/clkbuf.gds")
PNG = os.path.join(ROOT, "doc/clkbuf_layout.png")

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
          "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
          "met1.label": (68, 5), "met2.label": (69, 5)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("clkbuf")


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(layer, x, y, text):
    top.shapes(ly.layer(*LAYERS[layer + ".label"])).insert(db.DText(text, snap(x), snap(y)))


# ---- contacts, vias and wires
def mcon(x, y):                       # li1 to met1; met1 pad 0.26 x 0.29
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def via1(x, y):                       # met1 to met2; pads 0.26 x 0.32
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def wire(layer, x1, y1, x2, y2, half=0.085):
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def head(x, y):
    """Poly contact at (x, y) on li1."""
    box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li1", x - 0.085, y - 0.175, x + 0.085, y + 0.175)


def contacts(x, y1, y2):
    """licons along a source/drain region from y1 to y2 (diffusion edges), li1 over them;
    returns the first and last licon centres."""
    n = max(1, int((y2 - y1 - 0.08 + 0.17) / 0.34))
    y0 = snap(y1 + (y2 - y1 - (2 * n - 1) * 0.17) / 2) + 0.085
    for k in range(n):
        box("licon", x - 0.085, y0 + k * 0.34 - 0.085, x + 0.085, y0 + k * 0.34 + 0.085)
    box("li1", x - 0.085, y0 - 0.165, x + 0.085, y0 + (n - 1) * 0.34 + 0.165)
    return y0, y0 + (n - 1) * 0.34


def strap(x, y1, y2, half=0.13):
    """A metal-1 strap over a li1 strip from y1 to y2 (mcon centres), mcons every 0.36."""
    n = max(1, int((y2 - y1) / 0.36) + 1)
    step = (y2 - y1) / (n - 1) if n > 1 else 0
    for k in range(n):
        y = snap(y1 + k * step)
        box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("li1", x - 0.085, y1 - 0.1, x + 0.085, y2 + 0.1)
    box("met1", x - half, y1 - 0.145, x + half, y2 + 0.145)


# ================================================================== floorplan
REGION, L = 0.29, 0.15                # contacted source/drain length, gate length
ISLAND = 2 * REGION + L               # one device: source | gate | drain
X_IN = 0.4                            # axis to the first column's diffusion
PITCH = 1.08                          # column pitch
GAP = 1.0                             # between the two pairs' inner outputs
TRIM_H = 2.3                          # poly plate on xa, xb over the second inverter's PMOS
Y_NT = 3.0                            # top of the NMOS row
T1, T2, T3, T4, T5 = (Y_NT + 0.45 + 0.44 * k for k in range(5))   # channel tracks
Y_PB = T5 + 0.45                      # bottom of the PMOS row
Y_IN = Y_NT - 2.0 - 0.45              # input gate contacts, under the level shifter's NMOS
Y_VSS = (-1.4, -0.2)                  # vss rail (metal 1), over the substrate tap
Y_PTAP = (-1.0, -0.6)
Y_PTOP = Y_PB + 6.0                   # top of the tallest PMOS
Y_NTAP = (Y_PTOP + 0.8, Y_PTOP + 1.2)
Y_VDD = (Y_PTOP + 0.4, Y_PTOP + 1.6)  # vddo rail (metal 1), over the nwell tap
Y_BOT, Y_TOP = Y_VSS[0] - 0.5, Y_VDD[1] + 0.5   # port ends of the inputs and outputs
SIDE = X_IN + 4 * PITCH + ISLAND      # axis to the outer edge of a side
X_PAIR = SIDE + GAP / 2               # pair axes at -X_PAIR and +X_PAIR
X_END = 2 * SIDE + GAP / 2 + 0.6      # cell's half width

# One side's columns, axis outwards: (NMOS w, nmos kind, PMOS w, gate roles (n, p), drain role).
# The first inverter sits next to the level shifter, so that a and b, whose wiring lengthens
# the duty cycle most (about 6 ps/fF at tt), stay short; xa and xb, which shorten it by as
# much, run past the keeper.
COLUMNS = [(2.0, "nlvt", 0.5, ("in", "b"), "a"),     # level shifter XNA, XPA
           (1.8, "n", 0.55, ("a", "a"), "xa"),       # first inverter
           (0.42, "n", 0.84, ("yb", "yb"), "ya"),    # keeper XNK, XPK
           (1.0, "n", 2.0, ("xa", "xa"), "ya"),      # second inverter
           (3.0, "n", 6.0, ("ya", "ya"), "ck")]      # output inverter
# Tracks, bottom up: ya | a | xa, xb | b | yb. Each side's nets lie as far below the middle
# track as the other side's above it, and every gate is contacted at the middle track's height
# with li1 to its own track, so the two sides' wiring is the same.

# pairs: (axis x, direction of its A side, nets of side A, nets of side B)
PAIRS = [(-X_PAIR, -1, "o0", "o180", "ck0", "ck180", "0"),
         (X_PAIR, 1, "o90", "o270", "ck90", "ck270", "90")]

track_pins = {}                       # (net, track y) -> x of every contact on it


def pin(net, y, x):
    track_pins.setdefault((net, y), []).append(x)


def side(axis, s, nets, track):
    """One side of a pair: x = axis + s * u for local u >= 0 (u outwards from the axis).
    `nets` maps roles to nets, `track` maps nets to their track's y."""
    X = lambda u: axis + s * u                                   # noqa: E731
    for k, (wn, kind, wp, (gn, gp), dr) in enumerate(COLUMNS):
        u0 = X_IN + k * PITCH
        us, ug, ud = u0 + REGION / 2, u0 + REGION + L / 2, u0 + REGION + L + REGION / 2
        xs, xg, xd = X(us), X(ug), X(ud)
        # diffusions: NMOS hanging from Y_NT, PMOS standing on Y_PB
        box("diff", X(u0), Y_NT - wn, X(u0 + ISLAND), Y_NT)
        box("diff", X(u0), Y_PB, X(u0 + ISLAND), Y_PB + wp)
        # sources to the rails on metal 1, drains joined on li1 through the channel
        n0, n1 = contacts(xs, Y_NT - wn, Y_NT)
        strap(xs, Y_VSS[1] - 0.15, n1)
        p0, p1 = contacts(xs, Y_PB, Y_PB + wp)
        strap(xs, p0, Y_VDD[0] + 0.15)
        d0, _ = contacts(xd, Y_NT - wn, Y_NT)
        _, d1 = contacts(xd, Y_PB, Y_PB + wp)
        box("li1", xd - 0.085, d0, xd + 0.085, d1)
        # gates, contacted on the source side at T3's height
        if gn == gp:
            box("poly", xg - L / 2, Y_NT - wn - 0.13, xg + L / 2, Y_PB + wp + 0.13)
        else:                                                    # level shifter: split gate
            box("poly", xg - L / 2, Y_IN, xg + L / 2, Y_NT + 0.13)
            box("poly", xg - L / 2, T3, xg + L / 2, Y_PB + wp + 0.13)
            head(xd, Y_IN)                                       # input from below
            box("poly", min(xd, xg) - 0.1, Y_IN - 0.165, max(xd, xg) + 0.1, Y_IN + 0.165)
            mcon(xd, Y_IN)
            via1(xd, Y_IN)
            box("met2", xd - 0.14, Y_BOT, xd + 0.14, Y_IN)
            label("met2", xd, Y_BOT + 0.2, nets["in"])
        if gn == "xa":                       # duty trim: xa's wiring as heavy as a's
            box("poly", X(u0 - 0.1), Y_PB + wp + 0.13, X(u0 + ISLAND + 0.1), Y_PB + wp + 0.13 + TRIM_H)
        head(xs, T3)
        box("poly", min(xs, xg) - 0.1, T3 - 0.165, max(xs, xg) + 0.1, T3 + 0.165)
        wire("li1", xs, T3, xs, track[nets[gp]])
        mcon(xs, track[nets[gp]])
        pin(nets[gp], track[nets[gp]], xs)
        # drain onto its track, or for the output a strap and the port
        if dr == "ck":
            strap(xd, d0, d1, half=0.15)
            for y in (d1 - 0.5, d1 - 0.1):
                via1(xd, y)
            box("met2", xd - 0.2, d1 - 0.7, xd + 0.2, Y_TOP)
            label("met2", xd, Y_TOP - 0.2, nets["ck"])
        else:
            mcon(xd, track[nets[dr]])
            pin(nets[dr], track[nets[dr]], xd)
        if kind == "nlvt":
            box("lvtn", X(u0 + ISLAND + 0.18), Y_NT - wn - 0.18, X(0), Y_NT + 0.18)


for axis, d, ia, ib, ca, cb, tag in PAIRS:
    a, b, xa, xb, ya, yb = (n + tag for n in ("a", "b", "xa", "xb", "ya", "yb"))
    track = {ya: T1, a: T2, xa: T3, xb: T3, b: T4, yb: T5}
    side(axis, d, {"in": ia, "a": a, "b": b, "xa": xa, "ya": ya, "yb": yb, "ck": ca}, track)
    side(axis, -d, {"in": ib, "a": b, "b": a, "xa": xb, "ya": yb, "yb": ya, "ck": cb}, track)
print("clkbuf layout: devices placed")

# channel tracks, each from its first contact to its last
for (net, y), xs in track_pins.items():
    box("met1", min(xs) - 0.13, y - 0.15, max(xs) + 0.13, y + 0.15)

# ================================================================== wells, implants, supplies
box("nsdm", -X_END + 0.3, Y_NT - 3.0 - 0.125, X_END - 0.3, Y_NT + 0.125)
box("psdm", -X_END + 0.3, Y_PB - 0.125, X_END - 0.3, Y_PTOP + 0.125)
box("nwell", -X_END, Y_PB - 0.4, X_END, Y_NTAP[1] + 0.4)
for (y1, y2), imp in ((Y_PTAP, "psdm"), (Y_NTAP, "nsdm")):
    box("tap", -X_END + 0.3, y1, X_END - 0.3, y2)
    box(imp, -X_END + 0.175, y1 - 0.125, X_END - 0.175, y2 + 0.125)
    x = -X_END + 0.6
    while x < X_END - 0.5:
        box("licon", x - 0.085, (y1 + y2) / 2 - 0.085, x + 0.085, (y1 + y2) / 2 + 0.085)
        box("mcon", x - 0.085, (y1 + y2) / 2 - 0.085, x + 0.085, (y1 + y2) / 2 + 0.085)
        x += 0.72
    box("li1", -X_END + 0.4, y1 + 0.035, X_END - 0.4, y2 - 0.035)
box("met1", -X_END, Y_VSS[0], X_END, Y_VSS[1])
box("met1", -X_END, Y_VDD[0], X_END, Y_VDD[1])
label("met1", -X_END + 0.4, sum(Y_VSS) / 2, "vss")
label("met1", -X_END + 0.4, sum(Y_VDD) / 2, "vddo")

os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
bb = top.dbbox()
print(f"clkbuf layout: {bb.width():.2f} x {bb.height():.2f} um, {GDS}")

# a small picture of the layout
import klayout.lay as lay  # noqa: E402
view = lay.LayoutView()
view.load_layout(GDS)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 900, 560)
print(f"clkbuf layout: picture {PNG}")
