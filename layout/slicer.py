"""Cirlock slicer layout"""
# Run with KLayout's Python ($PYTHON_EXE layout/slicer.py). Writes build/layout/slicer.gds and
# doc/slicer_layout.png. The analog core (StrongARM, buffers, SR latch, trim varactors) is drawn
# device by device from the kit's layer rules; the trim decode is a row of sky130_fd_sc_hd cells.
#
# Core, mirror-symmetric about x = 0 (xp side left, xn side right), bottom to top:
#   vss bus | tail switch | vss shield line | inp, inn lines | input pair, lvt, A B A B with
#   dummies | xp, xn lines | NMOS row | gap: cross-coupling and ck lines | PMOS row | vdd rail |
#   q, qb lines
# Beside the core on each side a column of trim varactors on one poly gate (xp or xn), its
# control lanes on metal 2 outside it, bit 4's current nfet below it. Above: the control channel
# (metal 3), the decode row and the trim inputs. Wiring in the core is local: li1 up and down,
# metal 1 across, metal 2 and 3 only for ck, the latch outputs and the supplies.
import os
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
GDS = os.path.join(ROOT, "build/layout/slicer.gds")
PNG = os.path.join(ROOT, "doc/slicer_layout.png")

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
          "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
          "lvtn": (125, 44), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("slicer")
ly.read(KIT)
top = ly.cell("slicer")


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


def via2(x, y):                       # met2 to met3; met2 0.28 x 0.37, met3 0.4 square
    square("via2", x, y, 0.1)
    box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    square("met3", x, y, 0.2)


def wire(layer, x1, y1, x2, y2, half=0.085):
    """A straight wire between two points on one line, `half` wide on each side."""
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def head(x, y, met=True):
    """Poly contact at (x, y) on li1 (and metal 1)."""
    box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square("licon", x, y, 0.085)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li1", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    if met:
        mcon(x, y)


# ---- devices
REGION = 0.29        # contacted source/drain length (licon 0.17 and 0.06 of diffusion a side)


def island(x0, y, w, nets, gates, kind="n", l=0.15, low=()):
    """One diffusion from x0 rightwards, w tall: source/drain regions `nets` (None: not
    contacted; in `low`: contacted below the top row only) with a gate between each two,
    contacts on li1 over the diffusion, gate poly 0.13 past it. Returns the region centres and
    the gate centres."""
    ls = list(l) if isinstance(l, (list, tuple)) else [l] * len(gates)
    xs, xg, cx = [], [], x0
    for i in range(len(nets)):
        xs.append(cx + REGION / 2)
        cx += REGION
        if i < len(gates):
            xg.append(cx + ls[i] / 2)
            cx += ls[i]
    box("diff", x0, y, cx, y + w)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, cx + 0.125, y + w + 0.125)
    if kind == "nlvt":
        box("lvtn", x0 - 0.18, y - 0.18, cx + 0.18, y + w + 0.18)
    n = max(1, int((w - 0.08 + 0.17) / 0.34))
    y0 = snap(y + (w - (2 * n - 1) * 0.17) / 2)
    for xr, net in zip(xs, nets):
        if net is None:
            continue
        m = n - 1 if net in low and n > 1 else n
        for k in range(m):
            square("licon", xr, y0 + k * 0.34 + 0.085, 0.085)
        box("li1", xr - 0.085, y0 - 0.08, xr + 0.085, y0 + (m - 1) * 0.34 + 0.25)
    for xc, lc in zip(xg, ls):
        box("poly", xc - lc / 2, y - 0.13, xc + lc / 2, y + w + 0.13)
    return xs, xg


def tap(x, y, h, kind="p"):
    """A substrate (p) or nwell (n) tap, 0.41 wide, contacted on li1; returns its centre x."""
    box("tap", x, y, x + 0.41, y + h)
    box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + 0.535, y + h + 0.125)
    xc = x + 0.205
    n = max(1, int((h - 0.24 + 0.17) / 0.34))
    y0 = snap(y + (h - (2 * n - 1) * 0.17) / 2)
    for k in range(n):
        square("licon", xc, y0 + k * 0.34 + 0.085, 0.085)
    box("li1", xc - 0.085, y0 - 0.08, xc + 0.085, y0 + (n - 1) * 0.34 + 0.25)
    return xc


MIRROR = {"xp": "xn", "om": "op", "sp": "sn", "qb": "q", "inp": "inn", "s1": "s2"}
MIRROR.update({v: k for k, v in MIRROR.items()})


def mirror(net):
    return MIRROR.get(net, net)


def halves(xin, y, w, nets, gates, kind="n", low=()):
    """A device drawn on both sides: `nets` and `gates` listed from the centre outwards for the
    left side, starting xin from x = 0; the right side is its mirror image with nets mirrored.
    Returns {side: (region centres, gate centres)} in the same inner-to-outer order."""
    width = REGION * len(nets) + 0.15 * len(gates)
    out = {}
    xs, xg = island(-xin - width, y, w, nets[::-1], gates[::-1], kind, low=low)
    out[-1] = (xs[::-1], xg[::-1])
    out[1] = island(xin, y, w, [None if n is None else mirror(n) for n in nets],
                    [mirror(g) for g in gates], kind, low=low)
    return out


# ================================================================== analog core
Y_BUS, Y_T = -0.3, 0.8                  # vss bus; tail switch (2 um)
Y_VSS, Y_INN, Y_INP = 3.15, 3.65, 4.15  # shield line; gate lines of the pair
Y_GC, Y_I = 4.6, 4.98                   # pair gate contacts; input pair (1 um fingers)
Y_XP, Y_XN = 6.33, 6.83                 # xp and xn lines (metal 1)
Y_N = 7.53                              # NMOS row, 0.55 clear of the xn line where it crosses
Y1 = Y_N + 1.38                         # gap: op's crossing and the sp, sn lines
Y_CKB = Y1 + 0.45                       # ck to the precharge gates, midway between om and op
Y2 = Y_CKB + 0.45                       # om, the buffers' and latch inputs
Y_P = Y2 + 0.37                         # PMOS row (nwell)
Y_VDD = Y_P + 2.35                      # vdd rail
Y_Q, Y_QB = Y_VDD + 0.5, Y_VDD + 1.0    # q and qb lines (metal 2)
Y_CK = Y_VDD + 1.6                      # ck across the top of the core (metal 3)
X_COL = 5.7                             # varactor columns at -X_COL (xp) and +X_COL (xn)

# tail switch XM0: two fingers of 2 um, tail in the middle; substrate taps beside
xs, xg = island(-0.585, Y_T, 2.0, ["vss", "tail", "vss"], ["ck", "ck"])
box("poly", -0.295, Y_T - 0.545, 0.295, Y_T - 0.13)
head(0.0, Y_T - 0.38)
via1(0.0, Y_T - 0.38)
via2(0.0, Y_T - 0.38)
for s in (-1, 1):
    xt = tap(s * 1.195 - 0.205, Y_T, 2.0)
    wire("li1", xt, Y_BUS, xt, Y_VSS)
    mcon(xt, Y_BUS)
    mcon(xt, Y_VSS)
    wire("li1", s * 0.44, Y_T + 1.0, s * 0.44, Y_VSS)
    mcon(s * 0.44, Y_VSS)
wire("li1", 0.0, Y_T + 1.0, 0.0, Y_I + 0.5)            # tail up to the pair's middle source
box("met1", -3.95, Y_VSS - 0.15, 3.95, Y_VSS + 0.15)     # shield between ck and inp, inn

# input pair XM1 (A, inp, drain xp) and XM2 (B, inn, drain xn): 1 um fingers in units of two
# sharing a drain, A B A B, a dummy gate tied to tail at each end
PAIR_NETS = ["tail", "tail", "xp", "tail", "xn", "tail", "xp", "tail", "xn", "tail", "tail"]
PAIR_GATES = ["tail", "inp", "inp", "inn", "inn", "inp", "inp", "inn", "inn", "tail"]
xs, xg = island(-2.345, Y_I, 1.0, PAIR_NETS, PAIR_GATES, "nlvt")
for k, net in ((0, "inp"), (1, "inn"), (2, "inp"), (3, "inn")):     # units, left to right
    x1, x2 = xg[1 + 2 * k] - 0.075, xg[2 + 2 * k] + 0.075
    box("poly", x1, Y_GC - 0.165, x2, Y_GC + 0.165)
    box("poly", x1, Y_GC, x2, Y_I - 0.13)
    xc = xs[2 + 2 * k]
    head(xc, Y_GC, met=False)
    yl = Y_INP if net == "inp" else Y_INN
    wire("li1", xc, Y_GC, xc, yl)
    mcon(xc, yl)
for s, i, g in ((-1, 0, 0), (1, 10, 9)):                 # dummies: gate to the end source
    box("poly", xg[g] - 0.075, Y_GC, xg[g] + 0.075, Y_I)
    head(xg[g], Y_GC, met=False)
    box("li1", min(xs[i], xg[g]) - 0.085, Y_GC - 0.175, max(xs[i], xg[g]) + 0.085, Y_GC + 0.175)
    wire("li1", xs[i], Y_GC, xs[i], Y_I + 0.2)
wire("met1", xs[2], Y_INP, xs[6], Y_INP)
wire("met1", xs[4], Y_INN, xs[8], Y_INN)
for i in (0, 1, 3, 5, 7, 9, 10):                         # tail strap over the sources
    mcon(xs[i], Y_I + 0.16)
box("met1", xs[0] - 0.13, Y_I + 0.015, xs[10] + 0.13, Y_I + 0.305)
for i in (2, 4, 6, 8):                                   # drains up to their lines
    wire("li1", xs[i], Y_I + 0.5, xs[i], Y_XN if i in (4, 6) else Y_XP)
    mcon(xs[i], Y_XN if i == 4 else Y_XP)
for s, x in ((-1, xs[2]), (1, xs[8])):                   # inputs down to the bottom edge
    y = Y_INP if s < 0 else Y_INN
    via1(x, y)
    box("met2", x - 0.07, Y_BUS - 0.4, x + 0.07, y)
    label("met2", x, Y_BUS - 0.3, "inp" if s < 0 else "inn")
box("met2", -0.15, Y_VSS - 0.15, 0.15, Y_GC - 0.1)      # vss under ck where it crosses inp, inn
via1(0.0, Y_VSS)

# NMOS row, left side from the centre out (right side mirrored): XM3 cross-coupled, XM12
# buffer, XM15/XM16 latch, substrate tap; PMOS row: XM5, XM7 | XM8, XM6 in one diffusion,
# XM11 buffer, XM17/XM18 latch, XM9 precharge of xp. Gates shared by the NMOS and PMOS rows
# run through the gap between them.
n3 = halves(0.375, Y_N, 1.0, ["om", "xp"], ["op"], low=("xp", "xn"))   # sources kept low,
# away from the crossing lines, as the PMOS sources above are kept high
n12 = halves(1.495, Y_N, 0.42, ["sp", "vss"], ["om"])
n15 = halves(2.495, Y_N, 1.0, ["vss", "qb", "vss"], ["sp", "q"])
box("nsdm", -3.79, Y_N - 0.125, 3.79, Y_N + 1.125)
# PMOS: centre diffusion vdd | op | om | ck | vdd | ck | op | om | vdd, the precharge part 0.84
# tall, the cross-coupled part 1 um, the step 0.075 clear of the precharge gate
box("diff", -1.105, Y_P, 1.105, Y_P + 0.84)
box("diff", -1.105, Y_P, -0.37, Y_P + 1.0)
box("diff", 0.37, Y_P, 1.105, Y_P + 1.0)
box("psdm", -4.79, Y_P - 0.125, 4.79, Y_P + 1.125)
for x, ys in ((-0.96, (0.5, 0.84)), (-0.5, (0.16, 0.5, 0.84)), (0.0, (0.25, 0.59)),
              (0.5, (0.16, 0.5, 0.84)), (0.96, (0.5, 0.84))):
    for y in ys:
        square("licon", x, Y_P + y, 0.085)
    box("li1", x - 0.085, Y_P + ys[0] - 0.165, x + 0.085, Y_P + ys[-1] + 0.165)
for x in (-0.74, 0.74):
    box("poly", x - 0.075, Y_P - 0.13, x + 0.075, Y_P + 1.13)
for x in (-0.22, 0.22):
    box("poly", x - 0.075, Y_CKB, x + 0.075, Y_P + 0.97)
p11 = halves(1.495, Y_P, 1.68, ["sp", "vdd"], ["om"], "p")   # XM11: sp rises fast
p17 = halves(2.495, Y_P, 2.0, ["qb", None, "vdd"], ["sp", "q"], "p")
for s in (-1, 1):                                       # one implant over XM11 and XM17
    box("psdm", s * 1.37, Y_P, s * 2.62, Y_P + 1.805)
p9 = halves(3.935, Y_P, 0.84, ["vdd", "xp"], ["ck"], "p")     # XM9: no memory on xp
xnt = tap(-0.205, Y_P + 1.35, 0.5, "n")                 # nwell tap over the precharge devices
box("nwell", -4.845, Y_P - 0.18, 4.845, Y_P + 2.18)
box("poly", -0.295, Y_CKB - 0.165, 0.295, Y_CKB + 0.165)  # precharge gates XM7, XM8 to ck
head(0.0, Y_CKB)
via1(0.0, Y_CKB)
via2(0.0, Y_CKB)
box("met3", -0.15, Y_BUS - 0.4, 0.15, Y_CK + 0.15)      # ck from the bottom edge, over the shield
box("met3", -4.45, Y_CK - 0.15, 4.45, Y_CK + 0.15)       # and over the PMOS row to XM9, XM10
label("met3", 0.0, Y_BUS - 0.3, "ck")

for s in (-1, 1):
    sd = lambda d, i: d[s][0][i]                         # noqa: E731
    gt = lambda d, i: d[s][1][i]                         # noqa: E731
    # gates shared by both rows
    for d, i in ((n3, 0), (n12, 0), (n15, 0), (n15, 1)):
        box("poly", gt(d, i) - 0.075, Y_N + 0.5, gt(d, i) + 0.075, Y_P + 0.5)
    box("poly", gt(p9, 0) - 0.075, Y2, gt(p9, 0) + 0.075, Y_P)
    head(gt(p9, 0), Y2)
    via1(gt(p9, 0), Y2)
    via2(gt(p9, 0), Y2)
    box("met3", gt(p9, 0) - 0.15, Y2, gt(p9, 0) + 0.15, Y_CK)
    # sources down to the vss rail (metal 1, to the shield line on metal 2) or up to vdd
    yr = Y_XN + 0.25
    xt = tap(s * 4.275 - 0.205, Y_N, 1.0)
    for x in (sd(n12, 1), sd(n15, 0), sd(n15, 2), xt):
        wire("li1", x, yr, x, Y_N + 0.5)
        mcon(x, yr)
    box("met1", s * 1.95, yr - 0.145, s * 4.405, yr + 0.145)
    via1(s * 3.8, yr)
    via1(s * 3.8, Y_VSS)
    box("met2", s * 3.8 - 0.07, Y_VSS, s * 3.8 + 0.07, yr)
    for x in (s * 0.96, s * 0.0, sd(p11, 1), sd(p17, 2), sd(p9, 0)):
        wire("li1", x, Y_P + 0.2, x, Y_VDD)
        mcon(x, Y_VDD)
    # xp (xn) of XM3 (XM4) down to its line
    wire("li1", sd(n3, 1), Y_XP, sd(n3, 1), Y_N + 0.5)
    mcon(sd(n3, 1), Y_XP)
    # om (op): XM3 drain up to XM5, XM7 drain; sp (sn): buffer outputs joined
    box("li1", s * 0.415, Y_N + 0.5, s * 0.605, Y_P + 0.5)
    wire("li1", sd(n12, 0), Y_N + 0.2, sd(n12, 0), Y_P + 0.4)
    # latch: qb (q) from the PMOS inner drain down to the NMOS middle drain at level Y2
    xa, xb = sd(p17, 0), sd(n15, 1)
    wire("li1", xa, Y2, xa, Y_P + 1.0)
    wire("li1", xa, Y2, xb, Y2)
    wire("li1", xb, Y2, xb, Y_N + 0.5)
    # latch gates: sp (sn) at level Y1, the other side's output at level Y2
    head(s * 2.72, Y1)
    mcon(sd(n12, 0), Y1)
    wire("met1", sd(n12, 0), Y1, s * 2.72, Y1)
    head(s * 3.44, Y2)
    via1(s * 3.44, Y2)
    # latch outputs to the other side on metal 2 above the PMOS row
    yo, yi = (Y_QB, Y_Q) if s < 0 else (Y_Q, Y_QB)      # own output line, input line
    wire("li1", xa, Y_P + 1.0, xa, yo)
    mcon(xa, yo)
    via1(xa, yo)
    box("met2", s * 3.44 - 0.07, Y2, s * 3.44 + 0.07, yi)
    wire("met2", xa, yo, -s * 3.44, yo, 0.07)
    label("met2", 0.0, yo, "qb" if s < 0 else "q")
    # xp (xn) precharge XM9 (XM10) drain to the varactor column
    wire("li1", sd(p9, 1), Y_P + 0.21, s * X_COL, Y_P + 0.21)
    head(s * X_COL, Y_P + 0.21, met=False)

# cross-coupling: om to XM4/XM6 (gate +0.74, contact +0.88) and the sp buffer (contact -2.0),
# both at level Y2; op to XM3/XM5 (contact -0.88) at level Y1 and the sn buffer (contact +2.0)
# at level Y2, through a jog at x = 1.24
for x, y in ((-0.88, Y1), (0.88, Y2), (-2.0, Y2), (2.0, Y2)):
    head(x, y)
mcon(-0.5, Y2)
wire("met1", -2.0, Y2, 0.88, Y2)
mcon(0.5, Y1)
wire("met1", -0.88, Y1, 1.24, Y1)
wire("met1", 1.24, Y1, 1.24, Y2)
wire("met1", 1.24, Y2, 2.0, Y2)

# xp and xn lines from the pair's drains to the varactor columns, both at level Y_XP but where
# they cross over the pair
wire("met1", -X_COL, Y_XP, 0.44, Y_XP)
wire("met1", -0.44, Y_XN, 0.96, Y_XN)                  # xn over xp where they cross
wire("met1", 0.96, Y_XN, 0.96, Y_XP)
wire("met1", 0.96, Y_XP, X_COL, Y_XP)
for s in (-1, 1):                                      # no notch between close contacts
    box("met1", s * 0.96, Y_XP - 0.145, s * 1.32, Y_XP + 0.145)
head(-X_COL, Y_XP)
head(X_COL, Y_XP)

# ---- trim varactors: one column a side, every gate on one poly line (xp left, xn right),
# source and drain joined across the gate on li1; each control leaves outwards on metal 1 to a
# metal-2 lane of its own. The two columns hold the same units in the same order (the xn
# column is the mirror image of the xp column); a shorted dummy at each end.
VARACTORS = [  # (bit and unit, control net, node, w, l), bottom up, packed between the contacts
    ("4A", "cp4", "xp", 0.59, 0.29), ("4C", "cn4", "xn", 0.59, 0.29),
    ("1A", "cp1", "xp", 1.785, 0.15), ("1C", "cn1", "xn", 1.785, 0.15),
    ("3A", "cp3", "xp", 0.825, 0.27), ("3C", "cn3", "xn", 0.825, 0.27),
    ("4D", "dp4", "xn", 0.59, 0.29), ("4B", "dn4", "xp", 0.59, 0.29),
    ("2A", "cp2", "xp", 0.825, 0.29), ("2C", "cn2", "xn", 0.825, 0.29),
    ("0D", "dn0", "xn", 0.825, 0.15), ("0B", "dp0", "xp", 0.825, 0.15),
    ("0A", "cp0", "xp", 1.3, 0.15), ("0C", "cn0", "xn", 1.3, 0.15),
    ("1D", "dn1", "xn", 0.825, 0.15), ("1B", "dp1", "xp", 0.825, 0.15),
    ("3D", "dp3", "xn", 0.825, 0.27), ("3B", "dn3", "xp", 0.825, 0.27)]
ZONES = [(Y_XP - 0.51, Y_XP + 0.51), (Y_P + 0.21 - 0.51, Y_P + 0.21 + 0.51),
         (Y_VDD - 0.45, Y_VDD + 0.45)]   # kept free of diffusion: the gate contacts, the vdd rail


def dummy(xc, y, below):
    """A shorted dummy varactor at the end of a column, its gate contacted below or above."""
    xs, _ = island(xc - 0.075 - REGION, y, 0.42, ["d", "d"], ["d"])
    yh = y - 0.375 if below else y + 0.795
    box("poly", xc - 0.075, min(yh, y), xc + 0.075, max(yh, y + 0.42))
    head(xc, yh, met=False)
    wire("li1", xs[0], y + 0.21, xs[1], y + 0.21)
    box("li1", min(xs[0], xc) - 0.085, yh - 0.175, max(xs[0], xc) + 0.085, yh + 0.175)
    wire("li1", xs[0], yh, xs[0], y + 0.21)


def column(s, node):
    """The varactors of `node` at x = s * X_COL, bottom up; returns the control lanes' feet."""
    xc, y, feet, gates = s * X_COL, 0.9, [], []
    dummy(xc, y, True)
    y += 0.42 + 0.55
    for k, (_, ctl, _, w, l) in enumerate(v for v in VARACTORS if v[2] == node):
        for lo, hi in ZONES:
            if y < hi and y + w > lo:
                y = hi
        xs, _ = island(xc - l / 2 - REGION, y, w, [ctl, ctl], [node], "n", l)
        n = max(1, int((w - 0.08 + 0.17) / 0.34))
        yl = snap(y + (w - (2 * n - 1) * 0.17) / 2) + (n - 1) // 2 * 0.34 + 0.085
        wire("li1", xs[0], yl, xs[1], yl)
        outer = xs[0] if s < 0 else xs[1]
        mcon(outer, yl)
        lane = s * (X_COL + 1.0 + 0.6 * k)
        wire("met1", outer, yl, lane, yl)
        feet.append((lane, yl, ctl))
        gates.append((y, y + w, l))
        last = y + w
        y += w + 0.3
    for (_, top_a, la), (bottom_b, _, lb) in zip(gates, gates[1:]):   # gate line, as wide
        lc = min(la, lb) / 2                                          # as the narrower gate
        box("poly", xc - lc, top_a, xc + lc, bottom_b)
    dummy(xc, last + 0.55, False)
    box("nsdm", xc - 0.6, 0.775, xc + 0.6, last + 1.095)
    return feet, last + 0.55 + 0.42 + 0.8


feet_p, top_p = column(-1, "xp")
feet_n, top_n = column(1, "xn")

# ---- current trim: for each bit listed an nfet_01v8 from xp (xn) to tail, gate on dnK (dpK), in
# the corner between the tail switch and the column's foot: drain up to the xp (xn) line on
# li1, source to a metal-1 tail bar, gate out on metal 1 under the column to the lane of the
# same control, which runs down to it
CURRENT = [("4", 1.9, 0.42, 1.4)]      # (bit, diffusion bottom, w, l)
X_END = 4.59                           # outer end of the diffusions, nsdm 0.38 from the column's
Y_TAIL = 2.6                           # tail bar
x_tail = 0.0
for s, feet in ((-1, feet_p), (1, feet_n)):
    lanes = {net: x for x, _, net in feet}
    for bit, y, w, l in CURRENT:
        ctl = f"{'dn' if s < 0 else 'dp'}{bit}"
        x0 = s * X_END - (0.58 + l if s > 0 else 0)
        xs, xg = island(x0, y, w, ["tail", "xn"] if s > 0 else ["xp", "tail"], [ctl], "n", l)
        xd, xsrc = (xs[1], xs[0]) if s > 0 else (xs[0], xs[1])
        yh = y - 0.375
        box("poly", xg[0] - l / 2, yh - 0.165, xg[0] + l / 2, y)
        head(xg[0], yh)
        wire("met1", xg[0], yh, lanes[ctl], yh)
        feet.append((lanes[ctl], yh, ctl))
        wire("li1", xd, y + 0.21, xd, Y_XP)
        wire("li1", xsrc, y + 0.21, xsrc, Y_TAIL)
        mcon(xsrc, Y_TAIL)
        x_tail = max(x_tail, abs(xsrc))
    mcon(s * (X_END - 0.145), Y_XP)
box("met1", -x_tail - 0.13, Y_TAIL - 0.085, x_tail + 0.13, Y_TAIL + 0.085)
mcon(0.0, Y_TAIL)
print("slicer layout: core placed")

# ================================================================== trim decode: kit cells
# One row: per bit, and2 ap (tk.ts), inv cp, inv dp | inv dn, inv cn, and2 an (tk.tsb), the right
# three mirrored so that each cell's output faces its load; bit 2 has no dp, dn. Local nets on
# metal-1 jumpers inside the row; control nets drop to the varactor lanes, trim inputs rise to C6.
INV, AND2, TAP = ("sky130_fd_sc_hd__" + n for n in ("inv_1", "and2_1", "tapvpwrvgnd_1"))
WIDTH = {INV: 1.38, AND2: 2.3, TAP: 0.46}
PIN = {(INV, "A"): (0.485, 1.195), (INV, "Yd"): (0.885, 0.57), (INV, "Yj"): (0.935, 1.19),
       (INV, "Yu"): (0.935, 1.9), (AND2, "A"): (0.6, 1.2), (AND2, "B"): (1.165, 1.2),
       (AND2, "X"): (2.09, 1.2)}
row = [(TAP, 0, ""), (INV, 0, "ts")]
for k in (4, 3, 2, 1, 0):
    row += [(AND2, 0, f"ap{k}"), (INV, 0, f"cp{k}")] + ([(INV, 0, f"dp{k}"), (INV, 1, f"dn{k}")]
                                                       if k != 2 else []) \
        + [(INV, 1, f"cn{k}"), (AND2, 1, f"an{k}"), (TAP, 0, "")]
ROW_W = sum(WIDTH[c] for c, _, _ in row)


class Channel:
    """Metal-3 tracks from y upwards, one a net, in an order that lets no drop from below meet
    one from above (at the same x the net from below lies lower); ties go by `nets`. Every
    contact is lifted to metal 2 where it is and runs straight to its track."""

    def __init__(self, y, nets):
        self.y, self.nets = y, list(nets)
        self.pitch, self.gap = 0.7, 0.42
        self.up, self.down, self.ends, self.order = [], [], {}, None

    def track(self, net):
        if self.order is None:
            self.order = self.arrange()
        return self.y + self.pitch * self.order.index(net)

    def arrange(self):
        nets = self.nets + sorted({n for _, _, n in self.up + self.down} - set(self.nets))
        below = {n: set() for n in nets}
        for xa, _, a in self.up:
            for xb, _, b in self.down:
                if a != b and abs(xa - xb) < self.gap:
                    below[b].add(a)
        order = []
        while nets:
            free = [n for n in nets if not below[n] - set(order)]
            if not free:
                raise SystemExit(f"channel at y={self.y:.2f}: no track order for {nets}")
            order.append(free[0])
            nets.remove(free[0])
        return order

    @property
    def top(self):
        return self.y + self.pitch * (len(self.nets) - 1)

    def draw(self):
        last = {}
        for x, y, net in sorted(self.up + self.down):
            yt = self.track(net)
            via1(x, y)
            box("met2", x - 0.14, y, x + 0.14, yt)
            lo, hi = self.ends.get(net, (x, x))
            self.ends[net] = (min(lo, x), max(hi, x))
            if net in last and x - last[net] < 0.6:    # close drops of one net share a via
                box("met2", last[net], yt - 0.185, x, yt + 0.185)
                continue
            last[net] = x
            via2(x, yt)
        for net, (lo, hi) in self.ends.items():
            yt, grow = self.track(net), max(0.2, 0.45 - (hi - lo) / 2)   # metal-3 area 0.24
            box("met3", lo - grow, yt - 0.2, hi + grow, yt + 0.2)


CONTROLS = sorted(c for _, c, _, _, _ in VARACTORS)
c5y = max(top_p, top_n, Y_QB + 0.8)
r5y = c5y + 0.7 * len(CONTROLS) + 0.5         # one track a control net
cells, x = {}, -ROW_W / 2
for cell, flip, name in row:
    t = db.DTrans(db.DTrans.M90, x + WIDTH[cell], r5y) if flip else db.DTrans(x, r5y)
    top.insert(db.DCellInstArray(ly.cell(cell).cell_index(), t))
    cells[name] = (cell, flip, x)
    x += WIDTH[cell]


def pin(name, p):
    cell, flip, x = cells[name]
    px, py = PIN[(cell, p)]
    return (x + (WIDTH[cell] - px if flip else px), r5y + py)


def jumper(a, b):
    (xa, ya), (xb, yb) = a, b
    mcon(xa, ya)
    mcon(xb, yb)
    box("met1", xa - 0.13, ya - 0.145, xb + 0.13, yb + 0.145)


def contact(p, net):
    mcon(*p)
    return (p[0], p[1], net)


# control channel C5: each inverter output drops to its varactor's lane
c5 = Channel(c5y, CONTROLS)
c5.up += feet_p + feet_n
for k in (4, 3, 2, 1, 0):
    jumper(pin(f"ap{k}", "X"), pin(f"cp{k}", "A"))
    jumper(pin(f"cn{k}", "A"), pin(f"an{k}", "X"))
    if k != 2:
        jumper(pin(f"cp{k}", "Yj"), pin(f"dp{k}", "A"))
        jumper(pin(f"dn{k}", "A"), pin(f"cn{k}", "Yj"))
for net in CONTROLS:
    c5.down.append(contact(pin(net, "Yd"), net))

# trim inputs C6 above the row
c6 = Channel(r5y + 2.96 + 0.9, ["ts", "tsb", "t4", "t3", "t2", "t1", "t0"])
c6.up += [contact(pin("ts", "A"), "ts"), contact(pin("ts", "Yu"), "tsb")]
for k in (4, 3, 2, 1, 0):
    c6.up += [contact(pin(f"ap{k}", "A"), f"t{k}"), contact(pin(f"ap{k}", "B"), "ts"),
              contact(pin(f"an{k}", "A"), f"t{k}"), contact(pin(f"an{k}", "B"), "tsb")]
c5.draw()
c6.draw()

# ================================================================== supplies and ports
# vss bus under the core to a metal-2 strap at each end of the decode row, vdd rail over the
# PMOS row to a metal-3 strap beside it
XS, XD = ROW_W / 2 + 1.0, ROW_W / 2 + 1.8
box("met1", -XS - 0.2, Y_BUS - 0.15, XS + 0.2, Y_BUS + 0.15)
box("met1", -XD - 0.2, Y_VDD - 0.15, XD + 0.2, Y_VDD + 0.15)
for side in (-1, 1):
    xs, xd = XS * side, XD * side
    via1(xs, Y_BUS)
    via1(xd, Y_VDD)
    via2(xd, Y_VDD)
    box("met2", xs - 0.2, Y_BUS - 0.2, xs + 0.2, r5y + 0.2)
    box("met3", xd - 0.2, Y_VDD - 0.2, xd + 0.2, r5y + 2.72 + 0.2)
    box("met1", xs, r5y - 0.24, side * (ROW_W / 2 - 0.2), r5y + 0.24)
    box("met1", xd, r5y + 2.48, side * (ROW_W / 2 - 0.2), r5y + 2.96)
    via1(xs, r5y)
    via1(xd, r5y + 2.72)
    via2(xd, r5y + 2.72)
for net in ("ts", "t4", "t3", "t2", "t1", "t0"):
    lo, hi = c6.ends[net]
    label("met3", lo, c6.track(net), net)
label("met1", -XS, Y_BUS, "vss")
label("met1", XD, Y_VDD, "vdd")

os.makedirs(os.path.dirname(GDS), exist_ok=True)
opt = db.SaveLayoutOptions()
opt.select_cell(top.cell_index())
ly.write(GDS, opt)
bb = top.dbbox()
print(f"slicer layout: {bb.width():.2f} x {bb.height():.2f} um, {GDS}")

# a small picture of the layout
import klayout.lay as lay  # noqa: E402
view = lay.LayoutView()
view.load_layout(GDS)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 900, 880)
print(f"slicer layout: picture {PNG}")
