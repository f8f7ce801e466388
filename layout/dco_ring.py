"""Cirlock DCO ring layout"""
# Run with KLayout's Python ($PYTHON_EXE layout/dco_ring.py). Writes build/layout/dco_ring.gds
# and doc/dco_ring_layout.png. Every device is drawn from the kit's layer rules.
#
# Four equal slices side by side, one for each phase k (o0, o90, o180, o270, left to right).
# Slice k drives phase k: its main inverter's gate is phase k+1, its keeper's gate phase k+2
# (mod 4), and its hold device (XR0, XR270) or dummy (XD90, XD180) hangs on phase k. Bottom to
# top:
#   vss rail | dco_rst line | hold and dummy row | NMOS row | gate contacts | phase bundle (four
#   lines on metal 2) | PMOS row (nwell) | vring rail
# The bundle is transposed after every slice (four times): the lowest line rises to the top on
# metal 1 and the other three step down one place. In slice k the lines lie k, k+1, k+2, k+3
# from the bottom, so every slice sees its own phases in the same places, and every phase spends
# the same length in each place and beside each neighbour; the fourth transposition brings the
# bundle back to its first order at the right edge. Each slice's output line and two gate lines
# (metal 1) cross the whole bundle. Each device is one finger of the schematic's width: the rows
# grow in height with the devices, and the slices and the bundle keep their widths.
import os
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/dco_ring.gds")
PNG = os.path.join(ROOT, "doc/dco_ring_layout.png")

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
          "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
          "met1.label": (68, 5), "met2.label": (69, 5)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("dco_ring")


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, x, y, text):
    top.shapes(ly.layer(*LAYERS[layer + ".label"])).insert(db.DText(text, x, y))


# ---- contacts, vias and wires
def mcon(x, y):                       # li1 to met1; met1 pad 0.26 x 0.29
    square("mcon", x, y, 0.085)
    box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def via1(x, y):                       # met1 to met2; pads 0.26 x 0.32 (long side along y)
    square("via", x, y, 0.075)
    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def head(x, y):
    """Poly contact at (x, y) on li1 and metal 1."""
    box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square("licon", x, y, 0.085)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li1", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    mcon(x, y)


# ---- devices
REGION = 0.29        # contacted source/drain length (licon 0.17 and 0.06 of diffusion a side)


def device(x0, y, w, l):
    """One transistor from x0 rightwards, w tall: left region, gate, right region, contacts on
    li1 over both regions, gate poly 0.13 past the diffusion. Returns (left, gate, right) x."""
    xl, xg, xr = x0 + REGION / 2, x0 + REGION + l / 2, x0 + 1.5 * REGION + l
    box("diff", x0, y, x0 + 2 * REGION + l, y + w)
    n = max(1, int((w - 0.08 + 0.17) / 0.34))
    y0 = snap(y + (w - (2 * n - 1) * 0.17) / 2)
    for xc in (xl, xr):
        for k in range(n):
            square("licon", xc, y0 + k * 0.34 + 0.085, 0.085)
        box("li1", xc - 0.085, y0 - 0.08, xc + 0.085, y0 + (n - 1) * 0.34 + 0.25)
    box("poly", xg - l / 2, y - 0.13, xg + l / 2, y + w + 0.13)
    return xl, xg, xr


def tap_strip(x1, x2, yc, kind):
    """A tap along a rail (kind "p": substrate, "n": nwell), 0.5 tall, contacted on li1 and
    metal 1 every 0.5 um."""
    box("tap", x1, yc - 0.25, x2, yc + 0.25)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, yc - 0.375, x2 + 0.125, yc + 0.375)
    box("li1", x1 + 0.1, yc - 0.17, x2 - 0.1, yc + 0.17)
    n = int((x2 - x1 - 0.4) / 0.5) + 1
    xa = (x1 + x2) / 2 - (n - 1) * 0.25
    for k in range(n):
        square("licon", xa + 0.5 * k, yc, 0.085)
        square("mcon", xa + 0.5 * k, yc, 0.085)


# ================================================================== floor plan
PITCH = 4.6                        # slice pitch: a slice 2.43, a transposition 2.17
Y_VSS = 0.0                        # vss rail (1 um, metal 1 and 2), substrate tap under it
Y_RST = 1.15                       # dco_rst line (metal 2), hold and dummy gate contacts
W_R = 4.0                          # hold and dummy
W_NM, W_NK = 4.8, 3.6              # NMOS main and keeper
W_PM, W_PK = 9.6, 7.2              # PMOS main and keeper
Y_R = 1.65                         # hold and dummy row
Y_N = Y_R + W_R + 0.6              # NMOS row
Y_GH = Y_N + W_NM + 0.55           # gate contacts of the NMOS and PMOS rows
Y_B = Y_GH + 0.7                   # lowest phase line of the bundle
T_PITCH = 0.6                      # phase lines 0.2 wide
Y_BT = Y_B + 3 * T_PITCH + 0.2     # top of the bundle's vertical lines
Y_P = Y_BT + 0.6                   # PMOS row
Y_VR = Y_P + W_PM + 0.7            # vring rail (1 um, metal 1 and 2), nwell tap under it
X_A = -0.9                         # cell edges
X_B = 3 * PITCH + 2.6 + 1.8 + 1.0
# the phase lines end short of the edges, so that their first place (left and right together)
# is as long as each of the others
XT_A, XT_B = -0.1, 3 * PITCH + 2.6 + 1.8 + 0.1
PHASES = ["o0", "o90", "o180", "o270"]
# hold (dco_rst) or dummy (vss) gate in each slice
HOLD = {"o0": "dco_rst", "o90": "vss", "o180": "vss", "o270": "dco_rst"}


def line_y(net, s):
    """The height of a phase line in slice s: the bundle turns one place a slice, so that in
    every slice its own phase is lowest, then the next two, then the one it does not use."""
    return Y_B + T_PITCH * ((PHASES.index(net) - s) % 4)


def slice_(k):
    """The devices and lines of the slice that drives phase k."""
    x = k * PITCH
    out, g_main, g_keep = PHASES[k], PHASES[(k + 1) % 4], PHASES[(k + 2) % 4]
    # NMOS row: main (vss | gate | out), keeper (out | gate | vss), drains 0.27 apart
    sm, gm, dm = device(x, Y_N, W_NM, 0.5)
    dk, gk, sk = device(x + 1.35, Y_N, W_NK, 0.5)
    # PMOS row, on the same gate lines
    device(x, Y_P, W_PM, 0.5)
    device(x + 1.35, Y_P, W_PK, 0.5)
    xo = (dm + dk) / 2
    # gates through the gap at minimum width, contacted below the bundle
    box("poly", gm - 0.075, Y_N + W_NM, gm + 0.075, Y_P)
    box("poly", gk - 0.075, Y_N + W_NK, gk + 0.075, Y_P)
    for xg, net in ((gm, g_main), (gk, g_keep)):
        head(xg, Y_GH)
        box("met1", xg - 0.07, Y_GH, xg + 0.07, Y_BT)
        via1(xg, line_y(net, k))
    # drains: joined on li1 in each row, output line on metal 1 from the top of the NMOS strap
    box("li1", dm - 0.085, Y_N, dk + 0.085, Y_N + W_NK - 0.1)
    box("li1", dm - 0.085, Y_P + 0.1, dk + 0.085, Y_P + W_PK - 0.1)
    for y in (Y_N + W_NK - 0.3, Y_P + 0.3, Y_P + 0.7):
        mcon(xo, y)
    box("met1", xo - 0.07, Y_N + W_NK - 0.445, xo + 0.07, Y_P + 0.845)
    box("met1", xo - 0.13, Y_P + 0.155, xo + 0.13, Y_P + 0.845)
    via1(xo, line_y(out, k))
    # sources: li1 down to the vss tap, up to the vring tap
    for xs in (sm, sk):
        box("li1", xs - 0.085, Y_VSS, xs + 0.085, Y_N + 0.3)
        box("li1", xs - 0.085, Y_P + 1.0, xs + 0.085, Y_VR)
    # hold or dummy device (vss | gate | out), drain under the output line
    if out in HOLD:
        hs, hg, hd = device(xo - 1.5 * REGION - 0.15, Y_R, W_R, 0.15)
        box("li1", hd - 0.085, Y_R + 1.0, hd + 0.085, Y_N + 0.5)
        box("li1", sm - 0.085, Y_R + 0.8, hs + 0.085, Y_R + 1.2)
        box("poly", hg - 0.075, Y_RST, hg + 0.075, Y_R)
        head(hg, Y_RST)
        if HOLD[out] == "dco_rst":
            box("met1", hg - 0.13, Y_RST - 0.2, hg + 0.13, Y_RST + 0.2)
            via1(hg, Y_RST)
        else:
            box("met1", hg - 0.13, Y_VSS, hg + 0.13, Y_RST + 0.145)


def transpose(s):
    """After slice s: the lowest line (phase s) rises on metal 1 to the top place, the other
    three step down one place each on metal 2. Returns, for each phase, the metal-2 segments
    (x from, x to) that end and start here."""
    xb = s * PITCH + 2.6
    y = [Y_B + T_PITCH * p for p in range(4)]
    ends = {}
    for p in range(4):
        net = PHASES[(s + p) % 4]
        if p == 0:
            via1(xb, y[0])
            box("met1", xb - 0.07, y[0], xb + 0.07, y[3] + 0.07)
            box("met1", xb - 0.07, y[3] - 0.07, xb + 1.8, y[3] + 0.07)
            via1(xb + 1.8, y[3])
            ends[net] = (xb + 0.13, xb + 1.8 - 0.13)
        else:
            xj = xb + 0.45 * p
            box("met2", xj - 0.1, y[p - 1] - 0.1, xj + 0.1, y[p] + 0.1)
            ends[net] = (xj + 0.1, xj - 0.1)
    return ends


for k in range(4):
    slice_(k)
print("dco_ring layout: four slices placed")

# ---- phase bundle: each line from the left edge through four transpositions, back in its
# first place at the right edge
x_from = {net: XT_A for net in PHASES}
for s in range(4):
    for net, (x_end_seg, x_next) in transpose(s).items():
        y0 = line_y(net, s)
        box("met2", x_from[net], y0 - 0.1, x_end_seg, y0 + 0.1)
        x_from[net] = x_next
for net in PHASES:
    y0 = line_y(net, 4)
    box("met2", x_from[net], y0 - 0.1, XT_B, y0 + 0.1)
print("dco_ring layout: bundle drawn")

# ---- implants, low Vt, nwell
x_end = 3 * PITCH + 2.43
box("nsdm", -0.125, Y_R - 0.125, x_end + 0.125, Y_N + W_NM + 0.125)
box("lvtn", -0.18, Y_N - 0.18, x_end + 0.18, Y_N + W_NM + 0.18)
box("psdm", -0.125, Y_P - 0.125, x_end + 0.125, Y_P + W_PM + 0.125)
box("lvtn", -0.18, Y_P - 0.18, x_end + 0.18, Y_P + W_PM + 0.18)
box("nwell", X_A, Y_P - 0.4, X_B, Y_VR + 0.5)

# ---- rails
for yr, kind in ((Y_VSS, "p"), (Y_VR, "n")):
    tap_strip(X_A + 0.3, X_B - 0.3, yr, kind)
    box("met1", X_A, yr - 0.5, X_B, yr + 0.5)
    box("met2", X_A, yr - 0.5, X_B, yr + 0.5)
    n = int((X_B - X_A - 0.6) / 0.6) + 1
    for i in range(n):
        for dy in (-0.25, 0.25):
            square("via", X_A + 0.3 + 0.6 * i, yr + dy, 0.075)
box("met2", X_A, Y_RST - 0.15, X_B, Y_RST + 0.15)

# ---- ports
label("met1", X_A + 0.3, Y_VSS, "vss")
label("met1", X_A + 0.3, Y_VR, "vring")
label("met2", X_A + 0.2, Y_RST, "dco_rst")
for net in PHASES:
    label("met2", XT_A + 0.1, line_y(net, 0), net)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
bb = top.dbbox()
print(f"dco_ring layout: {bb.width():.2f} x {bb.height():.2f} um, {GDS}")

# a small picture of the layout
import klayout.lay as lay  # noqa: E402
view = lay.LayoutView()
view.load_layout(GDS)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 700, 880)
print(f"dco_ring layout: picture {PNG}")
