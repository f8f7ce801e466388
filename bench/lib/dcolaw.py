"""Code-to-frequency law of the Cirlock DCO"""
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
from dcorun import clock_loads, rowcol  # noqa: E402

BANDS, CODES = 8, 64
_CPU_LOCK = threading.Lock()
TARGET_HZ = 500e6
SLOPE_DV = 0.02          # V above the hold voltage for the array's output conductance
SLOPE_CODES = (0, 32, 63)
SUPPLY_DV = 0.005        # V either side of vddo for the supply sensitivity
RING_POINTS = 20         # ring currents, log-spaced across the array's range
RING_MARGIN = 1.04       # range widened by this ratio at each end
RING_RELEASE = 0.5e-9    # dco_rst falls here
RING_SETTLE = 7e-9       # after the release, before measuring (more than 10 vring time constants)
RING_WINDOW = 18e-9      # measuring window: 4.6 periods at 260 MHz, 17 at 960 MHz
RING_MIN_PERIODS = 3
RING_STEP = 5e-12        # the ring transients' largest time step
# the block runs' ring transients: 14 currents, a 10 ps step, 4 ns of settle; the lowest current
# first with an 18 ns window, then each of the others over 4.5 of its periods estimated from the
# first's as 1/sqrt(I) (f rises as I^0.55 to I^0.64); f within 7e-5 (0.05 fine steps) of the full
# transients at typical, at a fifth of the CPU
QUICK_RING = {"points": 14, "step": 10e-12, "settle": 4e-9, "window": 18e-9, "periods": 4.5}
EXTRA_CODES = 3          # prop and supply points at the 500 MHz code and this many either side


# ---------------------------------------------------------------------------------------------
# figures of a law table (measurement code: tests/test_dcolaw.py)

def _check_table(f_hz):
    f = np.asarray(f_hz, dtype=float)
    if f.shape != (BANDS, CODES):
        raise ValueError("dcolaw: a law table is %d bands of %d codes, not %r"
                         % (BANDS, CODES, f.shape))
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("dcolaw: a law table holds only positive finite frequencies")
    return f


def nonmonotonic_steps(f_hz):
    """Steps where f does not rise: every fine step n -> n+1 in every band, and band b -> b+1
    at every fine code n."""
    f = _check_table(f_hz)
    fine = int(np.sum(f[:, 1:] <= f[:, :-1]))
    band = int(np.sum(f[1:, :] <= f[:-1, :]))
    return fine + band


def fine_steps(f_hz):
    """Relative fine steps f(b, n+1) / f(b, n) - 1, an 8 x 63 array."""
    f = _check_table(f_hz)
    return f[:, 1:] / f[:, :-1] - 1.0


def step_ratio(f_hz):
    """Largest fine step over its own band's median step, the worst band."""
    s = fine_steps(f_hz)
    med = np.median(s, axis=1)
    if np.any(med <= 0):
        raise ValueError("dcolaw: a band with a median fine step <= 0 has no step ratio")
    return float(np.max(np.max(s, axis=1) / med))


def band_margin(f_hz, target_hz=TARGET_HZ):
    """(margin in % of target, best band, real fine code): the band whose fine range holds
    target_hz farthest from its ends. The margin is negative when no band holds it (the
    distance to the nearest end outside). The code interpolates log f between integer codes."""
    return _band_margin_rows(_check_table(f_hz), target_hz)


def _band_margin_rows(f, target_hz):
    """band_margin over any rows of whole bands (64 codes each)."""
    if not target_hz > 0:
        raise ValueError("dcolaw: target frequency must be positive")
    margins = np.minimum(target_hz - f[:, 0], f[:, -1] - target_hz) / target_hz * 100.0
    best = int(np.argmax(margins))
    row = f[best]
    n_real = float("nan")
    if margins[best] >= 0:
        # the first code at or above the target, from the bottom of the band
        k = int(np.argmax(row >= target_hz))
        if k == 0:
            n_real = 0.0
        else:
            n_real = (k - 1) + math.log(target_hz / row[k - 1]) / math.log(row[k] / row[k - 1])
    return float(margins[best]), best, n_real


def least_overlap_steps(f_hz):
    """Least overlap of neighbouring bands, in median fine steps of the lower band:
    log(f(b, 63) / f(b+1, 0)) / log(1 + median step)."""
    f = _check_table(f_hz)
    s = fine_steps(f)
    out = []
    for b in range(BANDS - 1):
        med = float(np.median(s[b]))
        if med <= 0:
            raise ValueError("dcolaw: band %d has a median fine step <= 0" % b)
        out.append(math.log(f[b, -1] / f[b + 1, 0]) / math.log1p(med))
    return float(min(out))


def figures(f_hz, prop_f=None, target_hz=TARGET_HZ):
    """The dco bench's figures from a law table. prop_f: (f at the 500 MHz code with no
    proportional cell, f there with all eight) for prop_to_fine."""
    f = _check_table(f_hz)
    s = fine_steps(f)
    margin, band, n_real = band_margin(f, target_hz)
    med = np.median(s, axis=1)
    out = {
        "nonmonotonic_steps": nonmonotonic_steps(f),
        "max_fine_step_pct": float(np.max(s) * 100.0),
        "min_fine_step_pct": float(np.min(s) * 100.0),
        "median_fine_step_pct": float(np.median(s) * 100.0),
        "fine_step_ratio": step_ratio(f),
        "band_margin_pct": margin,
        "band_500": band,
        "code_500": n_real,
        "band_span": float(f[-1, -1] / f[0, 0]),
        "least_overlap_steps": least_overlap_steps(f),
        "min_fine_range_pct": float(np.min(f[:, -1] / f[:, 0] - 1.0) * 100.0),
        "band_step_min_pct": float(np.min(f[1:, 32] / f[:-1, 32] - 1.0) * 100.0),
        "band_step_max_pct": float(np.max(f[1:, 32] / f[:-1, 32] - 1.0) * 100.0),
        "f_min_hz": float(f[0, 0]),
        "f_max_hz": float(f[-1, -1]),
    }
    if prop_f is not None:
        f0, f8 = prop_f
        if not (f0 > 0 and f8 > 0):
            raise ValueError("dcolaw: proportional step needs two positive frequencies")
        out["prop_to_fine"] = float((f8 / f0 - 1.0) / med[band])
    return out


# ---------------------------------------------------------------------------------------------
# spline (natural cubic) for the ring's curves, in log I

class Spline:
    """Natural cubic spline through (x, y), x strictly rising; no extrapolation."""

    def __init__(self, x, y):
        x, y = np.asarray(x, float), np.asarray(y, float)
        if x.size < 4 or np.any(np.diff(x) <= 0) or x.shape != y.shape:
            raise ValueError("dcolaw: a spline needs four or more points, x strictly rising")
        n = x.size
        h = np.diff(x)
        a = np.zeros((n, n))
        r = np.zeros(n)
        a[0, 0] = a[-1, -1] = 1.0
        for i in range(1, n - 1):
            a[i, i - 1], a[i, i], a[i, i + 1] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
            r[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
        self.x, self.y, self.m = x, y, np.linalg.solve(a, r)

    def __call__(self, xq):
        xq = float(xq)
        if not self.x[0] <= xq <= self.x[-1]:
            raise ValueError("dcolaw: %.6g outside the measured range %.6g..%.6g"
                             % (xq, self.x[0], self.x[-1]))
        i = int(min(np.searchsorted(self.x, xq, side="right") - 1, self.x.size - 2))
        x0, x1, h = self.x[i], self.x[i + 1], self.x[i + 1] - self.x[i]
        m0, m1, y0, y1 = self.m[i], self.m[i + 1], self.y[i], self.y[i + 1]
        a, b = (x1 - xq) / h, (xq - x0) / h
        return float(a * y0 + b * y1 + ((a ** 3 - a) * m0 + (b ** 3 - b) * m1) * h * h / 6.0)


# ---------------------------------------------------------------------------------------------
# decks

def header_vdd(header):
    """The corner's supply, from the header's `.param vdd=` line."""
    for line in open(header):
        m = re.match(r"^\s*\.param\s+vdd\s*=\s*([0-9.]+)", line, re.I)
        if m:
            return float(m.group(1))
    raise ValueError("dcolaw: %s sets no .param vdd" % header)


def levels(band, n, prop):
    """Source name -> 0/1 for the DCO's codes (b0..b2, r0..r7, c0..c7, p0..p7)."""
    r, c = rowcol(n)
    out = {"b%d" % k: (band >> k) & 1 for k in range(3)}
    out.update({"r%d" % k: r[k] for k in range(8)})
    out.update({"c%d" % k: c[k] for k in range(8)})
    out.update({"p%d" % k: 1 if k < prop else 0 for k in range(8)})
    return out


def array_deck(header, cells, vdd, points):
    """One process of DC operating points of dco_array with vring held by a bench source.
    points: list of (band, n, prop, vring, dvddo); prints law_K = current into vring (A)."""
    b0, n0, p0, v0, d0 = points[0]
    lv = levels(b0, n0, p0)
    L = ["* dcolaw: dco_array operating points, vring held",
         ".include %s" % header, ".include %s" % cells,
         "Vdd vddo 0 %.6g" % (vdd + d0), "Vhold vring 0 %.6g" % v0]
    L += ["V%s %s 0 %g" % (k, k, vdd * x) for k, x in sorted(lv.items())]
    L += ["xarr vddo vring b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0",
          "+ p7 p6 p5 p4 p3 p2 p1 p0 0 dco_array",
          ".options klu reltol=1e-6 abstol=1e-14 vntol=1e-9",
          ".control", "set numdgt=12"]
    state = dict(lv, vhold=v0, vdd=d0)
    for k, (b, n, p, v, d) in enumerate(points):
        want = dict(levels(b, n, p), vhold=v, vdd=d)
        for name, x in sorted(want.items()):
            if state[name] != x:
                if name == "vhold":
                    L.append("alter vhold dc=%.6g" % v)
                elif name == "vdd":
                    L.append("alter vdd dc=%.6g" % (vdd + d))
                else:
                    L.append("alter v%s dc=%g" % (name, vdd * x))
        state = want
        # the current into the hold source's + node is the array's output current
        # each op leaves a plot behind; dropping them keeps every op as quick as the first
        L += ["op", "let law_%d = i(vhold)" % k, "print law_%d" % k, "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def run_array(folder, header, cells, vdd, points, tag):
    """Currents (A) into vring at each point, in order; (currents, cpu_s)."""
    deck = os.path.join(folder, "array_%s.sp" % tag)
    with open(deck, "w") as f:
        f.write(array_deck(header, cells, vdd, points))
    try:
        res = spicerun.run(deck, folder, need=["law_%d" % k for k in range(len(points))])
    except spicerun.SpiceError as error:
        raise RuntimeError("dcolaw: %s" % error) from error
    cur = np.array([res.values["law_%d" % k] for k in range(len(points))])
    if not np.all(np.isfinite(cur)) or np.any(cur <= 0):
        raise RuntimeError("dcolaw: the array gave no current into vring at a point (%s)" % deck)
    return cur, res.cpu_s


def ring_deck(header, cells, currents, tag, step=RING_STEP, settle=RING_SETTLE,
              window=RING_WINDOW):
    """Transients of dco_ring and clkbuf fed by a bench current source into vring, one a current;
    each writes ring_TAG_K.raw. Loads as in the DCO: the array's vring decap (0.2 pF MIM) and
    the wire between the array and the ring (vring 50 fF; the ring's own wiring is in its
    extraction), each rail clock as the lane loads it (dcorun.CLOCK_LOAD_F). window: one
    for every current, or a list, one a current."""
    windows = list(window) if np.ndim(window) else [window] * len(currents)
    L = ["* dcolaw: dco_ring and clkbuf fed by a current",
         ".include %s" % header, ".include %s" % cells,
         "Vdd vddo 0 {vdd}",
         "Iring 0 vring dc %.6g" % currents[0],
         "XCD vring 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
         "Cwr vring 0 50f",
         "Vrst rst 0 pwl(0 {vdd} %.4gn {vdd} %.4gn 0)" % (RING_RELEASE * 1e9,
                                                        RING_RELEASE * 1e9 + 0.05),
         "xring vring rst o0 o90 o180 o270 0 dco_ring",
         "xbuf o0 o90 o180 o270 ck0 ck90 ck180 ck270 vddo 0 clkbuf"]
    L += clock_loads("Cl")
    L += [".options reltol=1e-4 abstol=1e-12 vntol=1e-7", ".control", "set filetype=binary"]
    for k, i in enumerate(currents):
        if k:
            L.append("alter iring dc=%.6g" % i)
        tstop = RING_RELEASE + settle + windows[k]
        L += ["tran %.4gp %.6gn" % (step * 1e12, tstop * 1e9),
              "write ring_%s_%d.raw v(vring) v(vddo) v(ck0)" % (tag, k)]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def ring_measure(raw, settle=RING_SETTLE):
    """(f_hz, vring_v) of one ring transient: ck0's rising crossings of vddo/2 after the settle,
    vring averaged over the whole periods measured."""
    d = rawfile.read(raw)
    t = d["time"]
    vdd = float(np.median(d["v(vddo)"]))
    up = measure.crossings(t, d["v(ck0)"], vdd / 2, True)
    up = up[up > RING_RELEASE + settle]
    if len(up) < RING_MIN_PERIODS + 1:
        raise RuntimeError("dcolaw: %s: %d ck0 edges after the settle, %d periods needed"
                           % (raw, len(up), RING_MIN_PERIODS))
    per = (up[-1] - up[0]) / (len(up) - 1)
    m = (t >= up[0]) & (t <= up[-1])
    vr = float(np.trapezoid(d["v(vring)"][m], t[m]) / (t[m][-1] - t[m][0]))
    return 1.0 / per, vr


def run_ring(folder, header, cells, currents, tag, step=RING_STEP, settle=RING_SETTLE,
             window=RING_WINDOW):
    deck = os.path.join(folder, "ring_%s.sp" % tag)
    with open(deck, "w") as f:
        f.write(ring_deck(header, cells, currents, tag, step, settle, window))
    last = "ring_%s_%d.raw" % (tag, len(currents) - 1)
    try:
        res = spicerun.run(deck, folder, raw=last)
    except spicerun.SpiceError as error:
        raise RuntimeError("dcolaw: %s" % error) from error
    out = [ring_measure(os.path.join(folder, "ring_%s_%d.raw" % (tag, k)), settle)
           for k in range(len(currents))]
    return out, res.cpu_s


# ---------------------------------------------------------------------------------------------
# composition

class Ring:
    """The ring's f(I) and vring(I), splines in log I."""

    def __init__(self, currents, f_hz, vring):
        order = np.argsort(currents)
        x = np.log(np.asarray(currents, float)[order])
        f = np.asarray(f_hz, float)[order]
        if np.any(np.diff(f) <= 0):
            raise RuntimeError("dcolaw: the ring's f(I) does not rise with I: %s" % f)
        self.logf = Spline(x, np.log(f))
        self.v = Spline(x, np.asarray(vring, float)[order])
        self.i_lo, self.i_hi = math.exp(x[0]), math.exp(x[-1])

    def f(self, i):
        return math.exp(self.logf(math.log(i)))

    def vring(self, i):
        return self.v(math.log(i))

    def solve(self, i_hold, v_hold, g):
        """The ring current where the array's line I = i_hold + g (V - v_hold) meets the ring's
        vring(I); g is the array's output conductance (dI/dV, negative)."""
        i = i_hold
        for _ in range(50):
            h = i - i_hold - g * (self.vring(i) - v_hold)
            di = i * 1e-4
            dh = 1.0 - g * (self.vring(i + di) - self.vring(i - di)) / (2 * di)
            step = h / dh
            i -= step
            if abs(step) < 1e-12 * i:
                return i
        raise RuntimeError("dcolaw: the operating point at %.6g A did not converge" % i_hold)


def conductance(res, band, n):
    """The array's output conductance dI/dV (S, negative) at a band and fine code, from a law's
    slopes_s."""
    return float(np.interp(n, SLOPE_CODES, res["slopes_s"][band]))


def _ring_group(folder, header, cells, currents, group, tag, ring_set, windows, cpu):
    """Ring transients at currents[k] for k in group, in one process; [(f, vring)]."""
    meas, c = run_ring(folder, header, cells, [currents[k] for k in group], tag, ring_set["step"],
                       ring_set["settle"], windows)
    with _CPU_LOCK:
        cpu["ring"] += c
    return meas


def _conductance(slopes, band, n):
    """dI/dV of the array at fine code n, interpolated between the slope codes of the band."""
    xs = list(SLOPE_CODES)
    return float(np.interp(n, xs, [slopes[(band, c)] for c in xs]))


def _groups(items, workers):
    workers = max(1, min(int(workers), len(items)))
    return [items[k::workers] for k in range(workers)]


def law(folder, header, cells, workers=3, target_hz=TARGET_HZ, log=print, near_lock=False,
        codes_every=1, ring=None, reach=None):
    """The DCO's code-to-frequency law at the corner of `header` (SIGNOFF_HEADER or a hand
    header), with `cells` holding dco_array, dco_ring and clkbuf (Cirlock architecture, DCO,
    Characterisation). The array is static: its output current into vring comes from DC
    operating points at every code, vring held at the ring's own operating voltage for the band
    and the array's output conductance applied; the ring's f(I) and vring(I) come from
    transients of dco_ring and clkbuf fed by a bench current source; the two are composed.
    Returns a dict: f_hz (8 lists
    of 64, p = 0), vring_v (likewise), ring (currents, f, vring of the ring's transients),
    band_500, code_500, prop_rel (relative f change a proportional cell at the 500 MHz code,
    signed), prop_f (f there with 0 and 8 cells), kv_per_mv and kv_ppm_per_mv (relative f change
    a mV of vddo there: the array's DC current at vddo +/- 5 mV through the ring's f(I); the ring
    and clkbuf's own share is in bench dco_time's vddo step), figures (see figures()) and cpu_s.
    near_lock: every code only in the band estimated to hold target_hz and its neighbours, codes
    0, 32 and 63 elsewhere (nan at the codes not run); no proportional or supply points and no
    figures. Falls back to the whole law when the estimate misses.
    codes_every: the array's operating points at every codes_every-th code and code 63 of each
    band, the codes between them log-linear in f (vring linear); figures() then reads the sampled
    steps as well. reach: the sampled codes only in the bands within reach of the band estimated
    to hold target_hz, codes 0, 32 and 63 elsewhere with the codes between log-linear (the whole
    law instead when the band found lies beyond reach). ring: the ring transients' settings
    (points, step, settle, window; default the full ones, QUICK_RING for the block runs). The
    result also holds lock_i_a and
    lock_vring_v, the ring's current and vring at the integer 500 MHz code, and slopes_s, the
    array's output conductance at codes 0, 32 and 63 of each band."""
    ring_set = {"points": RING_POINTS, "step": RING_STEP, "settle": RING_SETTLE,
                "window": RING_WINDOW, **(ring or {})}
    sampled = sorted(set(range(0, CODES, max(1, int(codes_every)))) | {CODES - 1})
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    header, cells = os.path.abspath(header), os.path.abspath(cells)
    vdd = header_vdd(header)
    cpu = {"array": 0.0, "ring": 0.0}

    def pool(fn, jobs):
        with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as ex:
            return list(ex.map(lambda a: fn(*a), jobs))

    # 1. the array's current range at a first guess of vring, and its conductance
    v_guess = 1.0
    # a sampled law takes every band's first conductance at code 32 alone
    first = SLOPE_CODES if len(sampled) == CODES else (32,)
    pts1 = [(b, n, 0, v, 0.0) for b in range(BANDS) for n in SLOPE_CODES
            for v in ((v_guess, v_guess + SLOPE_DV) if n in first else (v_guess,))]
    cur1, c = run_array(folder, header, cells, vdd, pts1, "range")
    cpu["array"] += c
    i1 = {(b, n, v): cur1[k] for k, (b, n, _, v, _) in enumerate(pts1)}
    g1 = {(b, n): (i1[(b, m, v_guess + SLOPE_DV)] - i1[(b, m, v_guess)]) / SLOPE_DV
          for b in range(BANDS) for n in SLOPE_CODES for m in [n if n in first else 32]}
    i_lo = min(i1[(b, 0, v_guess)] for b in range(BANDS))
    i_hi = max(i1[(b, 63, v_guess)] for b in range(BANDS))
    log("dcolaw: array %.2f..%.2f uA at vring %.2f V (%.1f CPU s)"
        % (i_lo * 1e6, i_hi * 1e6, v_guess, cpu["array"]))

    # 2. the ring's f(I) and vring(I)
    points = int(ring_set["points"])
    currents = np.exp(np.linspace(math.log(i_lo / RING_MARGIN ** 2),
                                  math.log(i_hi * RING_MARGIN), points))
    fr, vr = np.zeros(points), np.zeros(points)
    rest, tag0 = list(range(points)), 0
    if ring_set.get("periods"):
        # the lowest current first, alone; the others over periods estimated from its period
        (fr[0], vr[0]), = _ring_group(folder, header, cells, currents, [0], "w0", ring_set,
                                      [ring_set["window"]], cpu)
        windows = [ring_set["periods"] / fr[0] * math.sqrt(currents[0] / i) for i in currents]
        rest, tag0 = rest[1:], 1
    else:
        windows = [ring_set["window"]] * points
    groups = _groups(rest, workers)
    jobs = [(folder, header, cells, currents, grp, "w%d" % (tag0 + w), ring_set,
             [windows[k] for k in grp], cpu) for w, grp in enumerate(groups)]
    for grp, meas in zip(groups, pool(_ring_group, jobs)):
        for k, (f, v) in zip(grp, meas):
            fr[k], vr[k] = f, v
    ring_law = Ring(currents, fr, vr)
    log("dcolaw: ring %.1f..%.1f MHz at %.1f..%.1f uA, vring %.3f..%.3f V (%.1f CPU s)"
        % (fr[0] / 1e6, fr[-1] / 1e6, currents[0] * 1e6, currents[-1] * 1e6, vr[0], vr[-1],
           cpu["ring"]))

    # hold voltage of each band: the ring's vring at the band's code-32 current
    hold = {}
    for b in range(BANDS):
        i = ring_law.solve(i1[(b, 32, v_guess)], v_guess, g1[(b, 32)])
        hold[b] = round(ring_law.vring(i), 4)

    # a first law at three codes a band, for the 500 MHz code's extra points
    def first_f(b, n):
        return ring_law.f(ring_law.solve(i1[(b, n, v_guess)], v_guess, g1[(b, n)]))
    est = np.array([[first_f(b, n) for n in SLOPE_CODES] for b in range(BANDS)])
    est_band, est_code = _estimate_500(est, target_hz)

    # 3. every code of every band at its hold voltage; conductance at three codes; the extras
    if near_lock:
        swept = [b for b in range(BANDS) if abs(b - est_band) <= 1]
    else:
        swept = [b for b in range(BANDS) if reach is None or abs(b - est_band) <= reach]
    pts = []
    for b in range(BANDS):
        pts += [(b, n, 0, hold[b], 0.0) for n in (sampled if b in swept else SLOPE_CODES)]
        pts += [(b, n, 0, hold[b] + SLOPE_DV, 0.0) for n in SLOPE_CODES]
    if not near_lock:
        # a law at every code: the extras either side of the estimate; a sampled law: at the
        # estimate alone, and one more process when the code found is another
        pts += _extras(est_band, est_code, hold, EXTRA_CODES if len(sampled) == CODES else 0)
    pts = list(dict.fromkeys(pts))          # each point once
    cur, c = _run_points(folder, header, cells, vdd, pts, workers, "law", pool)
    cpu["array"] += c
    table = dict(zip(pts, cur))

    def compose(table, band):
        slopes = {(band, n): (table[(band, n, 0, hold[band] + SLOPE_DV, 0.0)]
                              - table[(band, n, 0, hold[band], 0.0)]) / SLOPE_DV
                  for n in SLOPE_CODES}
        return slopes

    slopes = {}
    for b in range(BANDS):
        slopes.update(compose(table, b))

    def f_at(b, n, p=0, d=0.0):
        i_hold = table[(b, n, p, hold[b], d)]
        i = ring_law.solve(i_hold, hold[b], _conductance(slopes, b, n))
        return ring_law.f(i), ring_law.vring(i)

    f_hz = [[float("nan")] * CODES for _ in range(BANDS)]
    v_hz = [[float("nan")] * CODES for _ in range(BANDS)]
    for b in range(BANDS):
        for n in (sampled if b in swept else SLOPE_CODES):
            f_hz[b][n], v_hz[b][n] = f_at(b, n)
        if b in swept and len(sampled) < CODES:
            f_hz[b], v_hz[b] = _between(f_hz[b], v_hz[b], sampled)
        elif b not in swept and not near_lock:
            f_hz[b], v_hz[b] = _between(f_hz[b], v_hz[b], SLOPE_CODES)
    if near_lock:
        sub = np.array([f_hz[b] for b in swept])
        margin, k, n_real = _band_margin_rows(sub, target_hz)
        inner = 0 < k < len(swept) - 1 or swept[k] in (0, BANDS - 1)
        if margin < 0 or not inner:
            log("dcolaw: %.4g Hz not in the bands run near the estimate; the whole law instead"
                % target_hz)
            return law(folder, header, cells, workers, target_hz, log, near_lock=False,
                       codes_every=codes_every, ring=ring)
        med = float(np.median(sub[k, 1:] / sub[k, :-1] - 1.0))
        res = {"f_hz": f_hz, "vring_v": v_hz, "hold_v": [hold[b] for b in range(BANDS)],
               "band_500": swept[k], "code_500": n_real,
               "code_500_int": min(max(int(round(n_real)), 0), CODES - 1),
               "band_margin_pct": margin, "median_step": med, "swept": swept,
               "cpu_s": cpu["array"] + cpu["ring"], "cpu_detail_s": cpu, "vdd": vdd}
        log("dcolaw: law near lock (bands %s) done, %.1f CPU s" % (swept, res["cpu_s"]))
        return res
    fig = figures(f_hz, target_hz=target_hz)
    band, n_real = fig["band_500"], fig["code_500"]
    if band not in swept:
        log("dcolaw: %.4g Hz in band %d, beyond the bands run at every sampled code; the whole"
            " law instead" % (target_hz, band))
        return law(folder, header, cells, workers, target_hz, log, near_lock=False,
                   codes_every=codes_every, ring=ring)
    n_int = int(round(n_real)) if math.isfinite(n_real) else (0 if fig["band_margin_pct"] < 0
                                                               and f_hz[band][0] > target_hz
                                                               else 63)
    n_int = min(max(n_int, 0), CODES - 1)
    if (band, n_int, 8, hold[band], 0.0) not in table:
        # the first estimate missed: one more process at the code found
        more = [x for x in _extras(band, n_int, hold, 0) if x not in table]
        cur2, c = run_array(folder, header, cells, vdd, more, "extra")
        cpu["array"] += c
        table.update(zip(more, cur2))
    lock_i = ring_law.solve(table[(band, n_int, 0, hold[band], 0.0)], hold[band],
                            _conductance(slopes, band, n_int))
    f0 = f_at(band, n_int)[0]
    f8 = f_at(band, n_int, p=8)[0]
    fp = f_at(band, n_int, d=SUPPLY_DV)[0]
    fm = f_at(band, n_int, d=-SUPPLY_DV)[0]
    fig = figures(f_hz, prop_f=(f0, f8), target_hz=target_hz)
    res = {
        "f_hz": f_hz, "vring_v": v_hz, "hold_v": [hold[b] for b in range(BANDS)],
        "ring": {"i_a": list(map(float, currents)), "f_hz": list(map(float, fr)),
                 "vring_v": list(map(float, vr))},
        "band_500": band, "code_500": n_real, "code_500_int": n_int,
        "prop_f": [f0, f8], "prop_rel": (f8 / f0 - 1.0) / 8.0,
        "kv_ppm_per_mv": (fp - fm) / f0 / (2 * SUPPLY_DV * 1e3) * 1e6,
        "kv_per_mv": (fp - fm) / f0 / (2 * SUPPLY_DV * 1e3),
        "figures": fig, "cpu_s": cpu["array"] + cpu["ring"], "cpu_detail_s": cpu,
        "vdd": vdd, "codes_run": sampled, "bands_run": swept,
        "lock_i_a": lock_i, "lock_vring_v": ring_law.vring(lock_i),
        "slopes_s": [[slopes[(b, n)] for n in SLOPE_CODES] for b in range(BANDS)],
    }
    log("dcolaw: law done, %.1f CPU s (array %.1f, ring %.1f)"
        % (res["cpu_s"], cpu["array"], cpu["ring"]))
    return res


def _between(f_row, v_row, sampled):
    """A band's row of f and vring with the codes between the sampled ones filled in: log f and
    vring linear in the code."""
    if not all(math.isfinite(f_row[n]) and f_row[n] > 0 and math.isfinite(v_row[n])
               for n in sampled):
        raise ValueError("dcolaw: a sampled code has no frequency or vring")
    codes = np.arange(CODES)
    logf = np.interp(codes, sampled, np.log([f_row[n] for n in sampled]))
    vr = np.interp(codes, sampled, [v_row[n] for n in sampled])
    return [float(x) for x in np.exp(logf)], [float(x) for x in vr]


def _estimate_500(est, target_hz):
    """Band and code nearest target_hz from f at codes 0, 32, 63 of each band (log f linear
    between them)."""
    best = None
    xs = np.array(SLOPE_CODES, float)
    for b in range(BANDS):
        lf = np.log(est[b])
        if not lf[0] < lf[-1]:
            continue
        lt = math.log(target_hz)
        n = float(np.interp(lt, lf, xs)) if lf[0] <= lt <= lf[-1] else (0.0 if lt < lf[0] else 63.0)
        margin = min(lt - lf[0], lf[-1] - lt)
        if best is None or margin > best[0]:
            best = (margin, b, n)
    if best is None:
        return 3, 32
    return best[1], int(round(best[2]))


def _extras(band, code, hold, either_side=EXTRA_CODES):
    """The code itself, proportional (all eight) and supply points around one code."""
    pts = []
    for n in range(max(0, code - either_side), min(CODES, code + either_side + 1)):
        pts += [(band, n, 0, hold[band], 0.0), (band, n, 8, hold[band], 0.0),
                (band, n, 0, hold[band], SUPPLY_DV), (band, n, 0, hold[band], -SUPPLY_DV)]
    return pts


def _run_points(folder, header, cells, vdd, pts, workers, tag, pool):
    """Points split among the workers, each worker a run of neighbouring points (bands whole)."""
    groups = [[] for _ in range(max(1, int(workers)))]
    per = math.ceil(len(pts) / len(groups))
    for k, p in enumerate(pts):
        groups[min(k // per, len(groups) - 1)].append(p)
    groups = [g for g in groups if g]
    jobs = [(folder, header, cells, vdd, g, "%s%d" % (tag, w)) for w, g in enumerate(groups)]
    got = pool(run_array, jobs)
    cur = np.concatenate([g[0] for g in got])
    return cur, sum(g[1] for g in got)
