"""Cirlock slicer layout"""
# Run with KLayout's Python ($PYTHON_EXE layout/slicer.py). Writes build/layout/slicer.gds and
# doc/slicer_layout.png. The analog core (StrongARM, latch, trim varactors) is drawn device by
# device from the kit's layer rules; the trim decode is a row of the kit's sky130_fd_sc_hd cells.
#
# Plan, bottom to top (core mirror-symmetric about x = 0; xp side left, xn side right):
#   C0 ck | R0 tail switch | C1 vss tail inp inn | R1 input pair, lvt, ABBA with dummies |
#   C2 | R2 cross-coupled NMOS, buffer and latch NMOS | C3 | R3 PMOS in one nwell | C4 |
#   R4 trim varactors, common centroid | C5 control nets | R5 kit-cell decode row | C6 trim inputs
# Rows: diffusion bottoms aligned, source/drain contacts wired up on metal 1, gate contacts
# wired down. Channels: one metal-2 track a net (metal 3 for the decode row's channels, with
# metal-2 drops); metal-3 spines join a net's tracks in different channels.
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


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def snap(v):
    return round(v / 0.005) * 0.005


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, x, y, text):
    top.shapes(ly.layer(*LAYERS[layer + ".label"])).insert(db.DText(text, x, y))


# ---- contacts and vias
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


# ---- a transistor with its contacts
REGION = 0.29        # contacted source/drain length (licon 0.17 and 0.06 of diffusion a side)
PAD_DROP = (0.38, 1.08)   # gate contact centres below the diffusion, two levels


def mos(x, y, w, l, gates, nets, kind="n", join=(), sd_join=False):
    """A row of gates over one diffusion from (x, y) upwards, w tall.

    gates: the gate nets, left to right; nets: the len(gates)+1 source/drain nets (None: not
    contacted); join: groups of gate indices tied by a poly bar with one contact at their middle;
    sd_join: every source/drain joined on li1 above the diffusion (a varactor), one contact.
    Returns (contacts up [(x, y, net)], contacts down [(x, y, net)], right edge of the diffusion).
    """
    ls = l if isinstance(l, (list, tuple)) else [l] * len(gates)
    xs, xg, cx = [], [], x
    for i, net in enumerate(nets):
        xs.append(cx + REGION / 2)
        cx += REGION
        if i < len(gates):
            xg.append(cx + ls[i] / 2)
            cx += ls[i]
    box("diff", x, y, cx, y + w)
    n = max(1, int((w - 0.08 + 0.17) / 0.34))
    y0 = snap(y + (w - (2 * n - 1) * 0.17) / 2)
    up, down = [], []
    top_licon = y0 + (n - 1) * 0.34 + 0.085
    for xr, net in zip(xs, nets):
        if net is None:
            continue
        for k in range(n):
            square("licon", xr, y0 + k * 0.34 + 0.085, 0.085)
        box("li1", xr - 0.085, y0 - 0.08, xr + 0.085, y0 + (n - 1) * 0.34 + 0.25)
        if not sd_join:
            mcon(xr, top_licon)
            up.append((xr, top_licon, net))
    if sd_join:
        ytop = y + w + 0.3
        for xr in xs:
            box("li1", xr - 0.085, y0, xr + 0.085, ytop + 0.17)
        box("li1", xs[0] - 0.085, ytop, xs[-1] + 0.085, ytop + 0.17)
        mcon(xs[0], ytop + 0.085)
        up.append((xs[0], ytop + 0.085, nets[0]))
    # gates: poly over the diffusion, down to a contact
    joined = {i: grp for grp in join for i in grp}
    done = set()
    for i, (xc, net) in enumerate(zip(xg, gates)):
        half = ls[i] / 2
        if i in joined:
            grp = joined[i]
            yc = y - PAD_DROP[0]
            box("poly", xc - half, y + w + 0.13, xc + half, yc)
            if grp in done:
                continue
            done.add(grp)
            x1, x2 = xg[grp[0]] - ls[grp[0]] / 2, xg[grp[-1]] + ls[grp[-1]] / 2
            box("poly", x1, yc - 0.165, x2, yc + 0.165)
            xc = (xg[grp[0]] + xg[grp[-1]]) / 2
        else:
            yc = y - PAD_DROP[i % 2 if len(gates) > 1 and not join else 0]
            box("poly", xc - half, y + w + 0.13, xc + half, yc)
        box("poly", xc - 0.135, yc - 0.165, xc + 0.135, yc + 0.165)
        square("licon", xc, yc, 0.085)
        box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        box("li1", xc - 0.085, yc - 0.175, xc + 0.085, yc + 0.175)
        mcon(xc, yc)
        down.append((xc, yc, net))
    return up, down, cx


def tap(x, y, h, kind="p"):
    """A substrate (p) or nwell (n) tap, 0.41 wide, contacted on li1; its contact goes up."""
    box("tap", x, y, x + 0.41, y + h)
    box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + 0.535, y + h + 0.125)
    xc = x + 0.205
    n = max(1, int((h - 0.24 + 0.17) / 0.34))
    y0 = snap(y + (h - (2 * n - 1) * 0.17) / 2)
    for k in range(n):
        square("licon", xc, y0 + k * 0.34 + 0.085, 0.085)
    box("li1", xc - 0.085, y0 - 0.08, xc + 0.085, y0 + (n - 1) * 0.34 + 0.25)
    yt = y0 + (n - 1) * 0.34 + 0.085
    mcon(xc, yt)
    return (xc, yt)


# ---- channels: one track a net, contacts wired to it from below and from above
class Channel:
    """Tracks from y upwards at `pitch`, one a net, in an order that lets no drop from below
    meet one from above (at the same x the net from below lies lower); ties go by `nets`.
    Analog channels: metal-1 drops onto metal-2 tracks. Kit-cell channels (upper=True): metal-2
    drops onto metal-3 tracks, each contact lifted to metal 2 where it is."""

    def __init__(self, y, nets, upper=False):
        self.y, self.nets, self.upper = y, list(nets), upper
        self.pitch, self.gap = (0.7, 0.42) if upper else (0.5, 0.40)
        self.up, self.down, self.ends, self.order, self.vias = [], [], {}, None, []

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
                clash = [(a, round(xa, 2), b, round(xb, 2)) for xa, _, a in self.up
                         for xb, _, b in self.down if a in nets and b in nets and a != b
                         and abs(xa - xb) < self.gap]
                raise SystemExit(f"channel at y={self.y:.2f}: no track order for {nets}: {clash}")
            order.append(free[0])
            nets.remove(free[0])
        return order

    @property
    def top(self):
        return self.y + self.pitch * (len(self.nets) - 1)

    def reach(self, net, x):
        lo, hi = self.ends.get(net, (x, x))
        self.ends[net] = (min(lo, x), max(hi, x))

    def draw(self):
        stub, half, tr, tw = ("met2", 0.14, "met3", 0.17) if self.upper else ("met1", 0.13, "met2", 0.07)
        last = {}
        for x, y, net in sorted(self.up + self.down):
            yt = self.track(net)
            if self.upper:
                via1(x, y)
            box(stub, x - half, y, x + half, yt)
            self.reach(net, x)
            if net in last and x - last[net] < 0.6:    # close drops of one net share a via
                box(stub, last[net], yt - 0.185, x, yt + 0.185)
                continue
            last[net] = x
            via2(x, yt) if self.upper else via1(x, yt)
            for xv, nv in self.vias:                     # a spine's via close by: no notch
                if nv == net and abs(xv - x) < 0.7:
                    box("met2", x, yt - 0.16, xv, yt + 0.16)
        for net, (lo, hi) in self.ends.items():
            yt, grow = self.track(net), max(0.2, 0.45 - (hi - lo) / 2)   # metal-3 area 0.24
            box(tr, lo - grow, yt - tw, hi + grow, yt + tw)


def spine(net, x, channels):
    """Metal-3 column joining the tracks of `net` in `channels` (analog channels only)."""
    ys = [c.track(net) for c in channels]
    for c in channels:
        c.reach(net, x)
        c.vias.append((x, net))
        via2(x, c.track(net))
    box("met3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)


def mirror(net):
    pairs = {"xp": "xn", "om": "op", "sp": "sn", "qb": "q", "inp": "inn", "s1": "s2"}
    pairs.update({v: k for k, v in pairs.items()})
    return pairs.get(net, net)


def place(devices, y, centre=0.0, gap=0.4):
    """Devices of a row side by side, centred on `centre`; returns contacts up and down and the
    row's left and right ends.
    A device is (w, l, gates, nets, kind, join, sd_join), ("tap", h, kind) or ("space", w)."""
    sizes = []
    for d in devices:
        if d[0] == "tap":
            sizes.append(0.41)
        elif d[0] == "space":
            sizes.append(d[1] - gap)
        else:
            ls = d[1] if isinstance(d[1], (list, tuple)) else [d[1]] * len(d[2])
            sizes.append(REGION * len(d[3]) + sum(ls))
    x = snap(centre - (sum(sizes) + gap * (len(devices) - 1)) / 2)
    up, down, span = [], [], []
    for d, s in zip(devices, sizes):
        if d[0] == "tap":
            xc, yc = tap(x, y, d[1], d[2])
            up.append((xc, yc, "vss" if d[2] == "p" else "vdd"))
        elif d[0] != "space":
            u, dn, _ = mos(x, y, *d)
            up += u
            down += dn
            span.append((x, x + s, d[0], d[4]))
        x += s + gap
    # one implant (and lvt marker) over the row's devices, taps apart
    x1, x2, h, kind = span[0][0], span[-1][1], max(d[2] for d in span), span[0][3]
    box("nsdm" if kind in ("n", "nlvt") else "psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + h + 0.125)
    if kind == "nlvt":
        box("lvtn", x1 - 0.18, y - 0.18, x2 + 0.18, y + h + 0.18)
    return up, down, centre - (x - gap - centre), x - gap


def mirrored(devices):
    """The right half of a row: the left half's devices in reverse order, nets mirrored."""
    out = []
    for d in reversed(devices):
        if d[0] == "tap":
            out.append(d)
            continue
        w, l, gates, nets = d[:4]
        ls = list(reversed(l)) if isinstance(l, (list, tuple)) else l
        out.append((w, ls, [mirror(g) for g in reversed(gates)],
                    [None if n is None else mirror(n) for n in reversed(nets)]) + tuple(d[4:]))
    return out


# ================================================================== analog core
# R0: tail switch XM0, two fingers of 2 um, sources outside; substrate taps at the ends
# R1: input pair XM1 (A, inp) and XM2 (B, inn), lvt, four fingers of 1 um each in units of two
#     sharing a drain, A B B A along the row; dummy gates at both ends tied to tail
# R2: XM15/XM16 XM12 XM3 | XM4 XM14 XM20/XM19 (mirror)
# R3: XM17/XM18 XM11 XM9 XM7 XM5 | XM6 XM8 XM10 XM13 XM22/XM21, nwell taps at the ends
# R4: varactors, bits 3 and 4 common centroid, bits 0-2 interdigitated (xp and xn alternate)
ROW0 = [("tap", 2.0, "p"), (2.0, 0.15, ["ck", "ck"], ["vss", "tail", "vss"], "n", [(0, 1)]),
        ("tap", 2.0, "p")]
ROW1 = [(1.0, 0.15, ["tail", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "tail"],
         ["tail", "tail", "xp", "tail", "xn", "tail", "xn", "tail", "xp", "tail", "tail"], "nlvt",
         [(1, 2), (3, 4), (5, 6), (7, 8)])]
HALF2 = [("tap", 1.0, "p"), (1.0, 0.15, ["sp", "q"], ["vss", "qb", "vss"], "n"),
         (0.42, 0.15, ["om"], ["vss", "sp"], "n"), (1.0, 0.15, ["op"], ["xp", "om"], "n")]
HALF3 = [("tap", 2.0, "n"), (2.0, 0.15, ["sp", "q"], ["qb", None, "vdd"], "p"),
         (0.84, 0.15, ["om"], ["sp", "vdd"], "p"), (0.42, 0.15, ["ck"], ["xp", "vdd"], "p"),
         (0.84, 0.15, ["ck"], ["om", "vdd"], "p"), (1.0, 0.15, ["op"], ["vdd", "om"], "p")]
VARACTORS = [  # (bit and unit, control net, node, w, l)
    ("4A", "cp4", "xp", 0.84, 0.29), ("4C", "cn4", "xn", 0.84, 0.29),
    ("3A", "cp3", "xp", 0.42, 0.27), ("3C", "cn3", "xn", 0.42, 0.27),
    ("2A", "cp2", "xp", 0.42, 0.29), ("2C", "cn2", "xn", 0.42, 0.29),
    ("1A", "cp1", "xp", 0.91, 0.15), ("1C", "cn1", "xn", 0.91, 0.15),
    ("0A", "cp0", "xp", 0.665, 0.15), ("0C", "cn0", "xn", 0.665, 0.15),
    ("0D", "dn0", "xn", 0.42, 0.15), ("0B", "dp0", "xp", 0.42, 0.15),
    ("1D", "dn1", "xn", 0.42, 0.15), ("1B", "dp1", "xp", 0.42, 0.15),
    ("3D", "dp3", "xn", 0.42, 0.27), ("3B", "dn3", "xp", 0.42, 0.27),
    ("4D", "dp4", "xn", 0.84, 0.29), ("4B", "dn4", "xp", 0.84, 0.29)]
ROW4 = [("tap", 1.0, "p")] + [(w, l, [node], [c, c], "n", (), True)
                              for _, c, node, w, l in VARACTORS] + [("tap", 1.0, "p")]

y = 0.0
c0 = Channel(y, ["ck"])
r0y = c0.top + 1.6
up0, dn0, _, _ = place(ROW0, r0y)
c1 = Channel(r0y + 2.0 + 0.5, ["vss", "tail", "inp", "inn"])
r1y = c1.top + 1.2
up1, dn1, _, _ = place(ROW1, r1y)
c2 = Channel(r1y + 1.0 + 0.5, ["tail", "q", "sp", "xp", "xn", "sn", "qb", "om", "op"])
r2y = c2.top + 1.6
up2, dn2, _, _ = place(HALF2 + mirrored(HALF2), r2y, gap=0.6)
c3 = Channel(r2y + 1.0 + 0.5, ["q", "sp", "xn", "xp", "sn", "qb", "om", "op", "vss", "ck"])
r3y = c3.top + 1.6
up3, dn3, lo3, hi3 = place(HALF3 + [("space", 1.5)] + mirrored(HALF3), r3y, gap=0.6)
box("nwell", lo3 - 0.3, r3y - 0.3, hi3 + 0.3, r3y + 2.0 + 0.3)   # pdiff enclosure 0.18
c4 = Channel(r3y + 2.0 + 0.5, ["vdd", "q", "sp", "om", "op", "sn", "qb", "-", "xn", "-", "xp", "-"])
r4y = c4.top + 1.0
up4, dn4, _, _ = place(ROW4, r4y, gap=0.35)

for ch, ups, downs in ((c0, [], dn0), (c1, up0, dn1), (c2, up1, dn2), (c3, up2, dn3),
                       (c4, up3, dn4)):
    ch.up += ups
    ch.down += downs

print("slicer layout: core placed")

# ================================================================== trim decode: kit cells
# One row: per bit, and2 ap (tk.ts), inv cp, inv dp | inv dn, inv cn, and2 an (tk.tsb), the right
# three mirrored so that each cell's output faces its load; bit 2 has no dp, dn. Local nets on
# metal-1 jumpers inside the row; control nets drop to the varactors, trim inputs rise to C6.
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

CONTROLS = [c for _, c, _, _, _ in VARACTORS]
c5y = r4y + 0.91 + 0.385 + 0.7
r5y = c5y + 0.7 * len(CONTROLS) + 0.5        # one track a control net and vss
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


# control channel C5: each inverter output drops to its varactor
c5 = Channel(c5y, sorted(CONTROLS) + ["vss"], upper=True)
c5.up += up4
for k in (4, 3, 2, 1, 0):
    jumper(pin(f"ap{k}", "X"), pin(f"cp{k}", "A"))
    jumper(pin(f"cn{k}", "A"), pin(f"an{k}", "X"))
    if k != 2:
        jumper(pin(f"cp{k}", "Yj"), pin(f"dp{k}", "A"))
        jumper(pin(f"dn{k}", "A"), pin(f"cn{k}", "Yj"))
for net in CONTROLS:
    c5.down.append(contact(pin(net, "Yd"), net))

# trim inputs C6 above the row
c6 = Channel(r5y + 2.96 + 0.9, ["ts", "tsb", "t4", "t3", "t2", "t1", "t0"], upper=True)
c6.up += [contact(pin("ts", "A"), "ts"), contact(pin("ts", "Yu"), "tsb")]
for k in (4, 3, 2, 1, 0):
    c6.up += [contact(pin(f"ap{k}", "A"), f"t{k}"), contact(pin(f"ap{k}", "B"), "ts"),
              contact(pin(f"an{k}", "A"), f"t{k}"), contact(pin(f"an{k}", "B"), "tsb")]

# ================================================================== spines, supplies, ports
# every spine and strap mirrored about x = 0, and the tracks of xp, xn, om, op, inp and inn
# drawn to mirrored lengths, so that the two sides see the same wiring; spines 2 um apart
spine("tail", 0.0, [c1, c2])
for net, x in (("om", -1.5), ("xp", -3.5), ("sp", -5.5), ("qb", -7.5)):
    spine(net, x, [c2, c3, c4])
    spine(mirror(net), -x, [c2, c3, c4])
for side in (-1, 1):
    spine("ck", 12.0 * side, [c0, c3])
    spine("vss", 11.2 * side, [c1, c3])        # ground line between ck and the input pair
XS, XD = ROW_W / 2 + 1.0, ROW_W / 2 + 1.8     # vss (metal 2) and vdd (metal 3) straps at both ends
for ch in (c0, c1, c2, c3, c4):
    for net in list(ch.ends) + [n for _, _, n in ch.up + ch.down]:
        if net in ("xp", "xn", "om", "op", "inp", "inn"):
            for x in [p[0] for p in ch.up + ch.down if p[2] == net] + list(ch.ends.get(net, ())):
                ch.reach(mirror(net), -x)
for side in (-1, 1):
    for ch in (c1, c3, c5):
        ch.reach("vss", XS * side)
    c4.reach("vdd", (XS - 0.6) * side)
for ch in (c0, c1, c2, c3, c4, c5, c6):
    ch.draw()
for side in (-1, 1):
    xs, xd = XS * side, XD * side
    via1(xs, c1.track("vss"))
    via1(xs, c3.track("vss"))
    via2(xs, c5.track("vss"))
    xv = (XS - 0.6) * side                     # vdd lifted to metal 3 over the vss strap
    via2(xv, c4.track("vdd"))
    box("met3", xv, c4.track("vdd") - 0.2, xd, c4.track("vdd") + 0.2)
    box("met2", xs - 0.2, c1.track("vss") - 0.2, xs + 0.2, r5y + 0.2)
    box("met3", xd - 0.2, c4.track("vdd") - 0.2, xd + 0.2, r5y + 2.72 + 0.2)
    box("met1", xs, r5y - 0.24, side * (ROW_W / 2 - 0.2), r5y + 0.24)
    box("met1", xd, r5y + 2.48, side * (ROW_W / 2 - 0.2), r5y + 2.96)
    via1(xs, r5y)
    via1(xd, r5y + 2.72)
    via2(xd, r5y + 2.72)

label("met2", 0.0, c0.track("ck"), "ck")
for net in ("inp", "inn"):
    lo, hi = c1.ends[net]
    label("met2", lo, c1.track(net), net)
for net in ("q", "qb"):
    lo, hi = c3.ends[net]
    label("met2", (lo + hi) / 2, c3.track(net), net)
for net in ("ts", "t4", "t3", "t2", "t1", "t0"):
    lo, hi = c6.ends[net]
    label("met3", lo, c6.track(net), net)
label("met2", -XS, c1.track("vss"), "vss")
label("met3", XD, c4.track("vdd"), "vdd")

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
