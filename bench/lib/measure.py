"""Shared bench measurements"""
import numpy as np

UI = 1e-9


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation), rising or falling."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("crossings: t and v must be arrays of the same length, two points or more")
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(t, v, level, cycles=None):
    """Mean period of v from its rising crossings of level (the last `cycles` of them).

    Returns 0.0 when there are fewer than two crossings: a stopped clock has no frequency."""
    up = crossings(t, v, level)
    if cycles is not None:
        up = up[-(cycles + 1):]
    if len(up) < 2:
        return 0.0
    return float((up[-1] - up[0]) / (len(up) - 1))


def frequency(t, v, level, cycles=None):
    """1 / period, or 0.0 for a clock with no two rising crossings."""
    p = period(t, v, level, cycles)
    return 1.0 / p if p > 0 else 0.0


def longest_open_span(open_, circular=False):
    """(start, length) of the longest run of True in open_; (0, 0) when none is open.

    circular: the axis wraps (a phase axis), so a run may continue from the end to the start."""
    open_ = np.asarray(open_, dtype=bool)
    n = len(open_)
    if n == 0 or not open_.any():
        return 0, 0
    if open_.all():
        return 0, n
    # runs on the axis unrolled twice when it wraps, so that a run across the end is whole
    seq = np.concatenate([open_, open_]) if circular else open_
    best_len, best_start, run = 0, 0, 0
    for k, is_open in enumerate(seq):
        run = run + 1 if is_open else 0
        if run > best_len:
            best_len, best_start = run, k - run + 1
    return best_start % n, min(best_len, n)


def fold_eye(t, vd, centres, labels, bins=100, ui=UI):
    """Eye of vd around each bit centre (time), labelled with the transmitted bit.

    Returns (theta, low1, high0): for each phase theta in UI the lowest 1 and the highest 0."""
    if len(centres) != len(labels) or len(centres) == 0:
        raise ValueError("fold_eye: one label for each centre, at least one")
    theta = (np.arange(bins) + 0.5) / bins - 0.5
    low1 = np.full(bins, np.inf)
    high0 = np.full(bins, -np.inf)
    for centre, bit in zip(centres, labels):
        v = np.interp(centre + theta * ui, t, vd)
        if bit:
            low1 = np.minimum(low1, v)
        else:
            high0 = np.maximum(high0, v)
    if not np.isfinite(low1).all() or not np.isfinite(high0).all():
        raise ValueError("fold_eye: both ones and zeros are needed for an eye")
    return theta, low1, high0


def eye_figures(theta, low1, high0):
    """Width at 0 V (UI), its centre (UI) and the height there (V), from a folded eye."""
    open_ = (low1 > 0) & (high0 < 0)
    if not open_.any():
        return 0.0, 0.0, float(np.max(low1 - high0))
    n = len(open_)
    start, length = longest_open_span(open_, circular=True)
    mid = (start + (length - 1) / 2.0) % n
    centre = theta[0] + mid * (theta[1] - theta[0])
    k = int(round(mid)) % n
    return length / n, float(centre), float(low1[k] - high0[k])


def check_bits(received, sent):
    """Best alignment of the received bits against the periodic sequence `sent`.

    Returns (errors, offset): received[i] is compared with sent[(i + offset) % len(sent)]."""
    rec = np.array(received, dtype=int)
    ref = np.array(sent, dtype=int)
    if rec.size == 0 or ref.size == 0:
        raise ValueError("check_bits: no bits to compare")
    if not np.isin(rec, (0, 1)).all() or not np.isin(ref, (0, 1)).all():
        raise ValueError("check_bits: bits must be 0 or 1")
    best = (len(rec) + 1, 0)
    for offset in range(len(ref)):
        expect = ref[(np.arange(len(rec)) + offset) % len(ref)]
        errors = int(np.sum(expect != rec))
        if errors < best[0]:
            best = (errors, offset)
    return best


def eye_centre(t, vd, bits, skip, ui=UI, step=2e-12, phases_ui=4):
    """Phase (s after each bit's launch) of the widest open span of the signed worst margin.

    For each candidate phase the worst margin over bits j >= skip / ui is
    min_j (2 b_j - 1) * vd(j ui + phase). Returns (centre, width in UI, best margin in V)."""
    phases = np.arange(0.0, phases_ui * ui, step)
    first = int(np.ceil(skip / ui))
    js = np.arange(first, len(bits) - 5)
    if len(js) == 0:
        raise ValueError("eye_centre: too few bits after the skip")
    sign = 2 * np.array(bits)[js] - 1
    worst = np.array([np.min(sign * np.interp(js * ui + ph, t, vd)) for ph in phases])
    start, length = longest_open_span(worst > 0)
    if length == 0:
        raise ValueError("eye_centre: the eye is closed")
    centre = phases[start] + (length - 1) * step / 2
    return centre, length * step / ui, float(np.max(worst))


def bisect(decide, lo, hi, steps):
    """Threshold of a monotonic decision: decide(x) is False at lo and True at hi.

    Returns the midpoint of the last bracket after `steps` halvings."""
    if steps < 1:
        raise ValueError("bisect: at least one step")
    if decide(lo) or not decide(hi):
        raise ValueError("bisect: the decision does not change sign across the bracket")
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if decide(mid):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def late_decisions(t, q, ck, retime, vdd, t_from=0.0, t_to=None, settle=0.1):
    """Slicer decisions that settle after the flop that retimes them has closed.

    ck: the slicer's clock; retime: the retiming flop's clock, which must rise once between two
    rising edges of ck. Each decision is q between two rising crossings of ck at vdd/2 (the first
    in [t_from, t_to]); it settles when q last comes within settle * vdd of the rail it ends at,
    and a q that stays there has nothing to settle. Its slack is the retiming clock's rising
    crossing of vdd/2 less that instant. Returns {"late": decisions with a negative slack,
    "moved": decisions that settled, "decisions": all, "least_slack_s": the least slack (nan when
    none moved)}."""
    t, q, ck, retime = (np.asarray(x, dtype=float) for x in (t, q, ck, retime))
    if not (t.shape == q.shape == ck.shape == retime.shape) or t.size < 2:
        raise ValueError("late_decisions: t, q, ck and retime must be arrays of the same length")
    t_to = t[-1] if t_to is None else t_to
    edges = crossings(t, ck, vdd / 2)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) < 2:
        raise ValueError("late_decisions: fewer than two slicer clock edges in the span")
    closes = crossings(t, retime, vdd / 2)
    late, moved, slacks = 0, 0, []
    for start, end in zip(edges[:-1], edges[1:]):
        close = closes[(closes > start) & (closes < end)]
        if len(close) != 1:
            raise ValueError(f"late_decisions: {len(close)} retiming edges between the slicer's"
                             f" edges at {start:.4g} and {end:.4g} s")
        rail = vdd if np.interp(end, t, q) > vdd / 2 else 0.0
        inside = (t > start) & (t < end)
        tw = np.concatenate([[start], t[inside], [end]])
        away = np.abs(np.interp(tw, t, q) - rail) - settle * vdd
        out = np.nonzero(away > 0)[0]
        if len(out) == 0:
            continue
        j = out[-1]
        if j == len(tw) - 1:
            settled = end
        else:
            settled = tw[j] + away[j] * (tw[j + 1] - tw[j]) / (away[j] - away[j + 1])
        moved += 1
        slacks.append(float(close[0] - settled))
        late += slacks[-1] < 0
    return {"late": int(late), "moved": moved, "decisions": len(edges) - 1,
            "least_slack_s": min(slacks) if slacks else float("nan")}


def decision_instant(t, v, q, ck, vdd, t_from=0.0, t_to=None, read=0.9e-9,
                     span=(40e-12, 160e-12), step=0.1e-12, near=0.02):
    """Where a slicer samples its own input, as a point sample: the delays a after its clock's
    rising crossings of vdd/2 (in [t_from, t_to], each with `read` to spare before t_to) for
    which sign(v(ck + a)) misses the fewest of its decisions (q read `read` after each
    crossing; q high means v above zero). Only decisions near a crossing of v tell; `near`
    counts those within that many volts of zero at the interval's middle.
    Returns {"lo_s", "hi_s": the interval of fewest misses (the span's ends when none tells),
    "misses", "decisions", "near"}."""
    t, v, q, ck = (np.asarray(x, dtype=float) for x in (t, v, q, ck))
    if not (t.shape == v.shape == q.shape == ck.shape) or t.size < 2:
        raise ValueError("decision_instant: t, v, q and ck must be arrays of the same length")
    t_to = t[-1] if t_to is None else t_to
    edges = crossings(t, ck, vdd / 2)
    edges = edges[(edges >= t_from) & (edges + read <= t_to)]
    if len(edges) < 2:
        raise ValueError("decision_instant: fewer than two clock edges in the span")
    decided = np.interp(edges + read, t, q) > vdd / 2
    grid = np.arange(span[0], span[1] + step / 2, step)
    misses = np.array([np.count_nonzero((np.interp(edges + a, t, v) > 0) != decided)
                       for a in grid])
    best = grid[misses == misses.min()]
    mid = (best[0] + best[-1]) / 2
    return {"lo_s": float(best[0]), "hi_s": float(best[-1]), "misses": int(misses.min()),
            "decisions": int(len(edges)),
            "near": int(np.count_nonzero(np.abs(np.interp(edges + mid, t, v)) < near))}
