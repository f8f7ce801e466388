#!/usr/bin/env python3
"""Bench dco_time: full DCO transients against the composed law"""
import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "lib"))
import dcolaw  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
from dco import setup  # noqa: E402
from dcorun import clock_loads  # noqa: E402

T_RELEASE = 0.5e-9       # dco_rst falls here, after an operating point with the ring held
SETTLE_START = 6e-9      # from the release to the first measured period, and at least
SETTLE_PERIODS = 3       # this many periods: a start settles with a tail of about 0.9 ns at ss
                         # (0.1 % left at 4 ns) and over about 3 periods at the slowest code
SETTLE_CODE = 8e-9       # from a row change or a vddo step: the mirror's pole (1.0-1.3 ns)
                         # settles to 99 %
SETTLE_HANDOFF = 24e-9   # from a hand-off: the band's diode segment and 47 fine steps move pg
                         # together; a segment turning off lets its source down with a slow tail
CYCLES = 2               # periods measured in each window
DCO_RING_POINTS = 14     # the law's ring currents: within 0.005 fine steps of bench dco's 20
EDGE = 50e-12            # 0-100 % edge of the bench's register outputs, before the CMOS drivers
SUPPLY_STEP = 0.010      # V on vddo for the supply sensitivity
PHASE_LIMIT_DEG = 10.0   # o0 to o180 at 180 +/- 10 degrees
TMAX = 10e-12            # 0.02 fine steps from a run at 5 ps, for 0.6 of its CPU


def bits(band, n, prop):
    return dcolaw.levels(band, n, prop)


def deck(header, cells, segments, t_stop, vdd, supply=None, save_gates=False, batch=None):
    """One DCO transient. segments: [(t, band, n, prop)], codes from one register edge at each t
    (the first at t = 0); every code bit and dco_rst come from a bench edge through two CMOS
    inverters on the logic's own supply. supply: (t, dv) for a step on vddo.
    batch: [(tag, (band, n, prop), t_stop)] for several static-code runs in one process (their
    bench sources altered between transients, each written to TAG.raw); segments unused."""
    L = ["* dco_time: the DCO from one register edge per code change",
         ".include %s" % header, ".include %s" % cells, ".include %s" % (ROOT / "spice" / "dco.sp")]
    if supply:
        t_s, dv = supply
        L.append("Vdd vddo 0 pwl(0 %.6g %.6gn %.6g %.6gn %.6g)"
                 % (vdd, t_s * 1e9, vdd, (t_s + 2 * EDGE) * 1e9, vdd + dv))
    else:
        L.append("Vdd vddo 0 %.6g" % vdd)
    L.append("Vlog vlog 0 %.6g" % vdd)
    names = sorted(bits(0, 0, 0))
    if batch:
        first = bits(*batch[0][1])
        for name in names:
            L.append("Vs_%s s_%s 0 dc %.6g" % (name, name, vdd * first[name]))
            L.append("xd_%s s_%s %s vlog 0 dco_time_buffer" % (name, name, name))
    else:
        seq = [(t, bits(b, n, p)) for (t, b, n, p) in segments]
        for name in names:
            pts = [(0.0, seq[0][1][name])]
            for t, lv in seq[1:]:
                if lv[name] != pts[-1][1]:
                    pts += [(t, pts[-1][1]), (t + EDGE, lv[name])]
            L.append(_source("s_" + name, pts, vdd))
            L.append("xd_%s s_%s %s vlog 0 dco_time_buffer" % (name, name, name))
    L.append(_source("s_rst", [(0.0, 1), (T_RELEASE, 1), (T_RELEASE + EDGE, 0)], vdd))
    L.append("xd_rst s_rst rst vlog 0 dco_time_buffer")
    L += ["xdco vddo b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0",
          "+ p7 p6 p5 p4 p3 p2 p1 p0 rst ck0 ck90 ck180 ck270 0 dco"]
    # each rail clock as the lane loads it
    L += clock_loads("Cl")
    save = ["v(vddo)", "v(ck0)", "v(xdco.o0)", "v(xdco.o180)", "v(xdco.vring)"]
    if save_gates:
        save += ["v(xdco.xarr.xc%d%d.g)" % (i, j) for i in range(8) for j in range(8)]
        save += ["v(xdco.xarr.edn%d)" % k for k in range(1, 8)]
        save += ["v(xdco.xarr.pn%d)" % k for k in range(8)]
    L += [".save " + " ".join(save),
          "* a register output: a small inverter into a sky130hd-sized output stage",
          ".subckt dco_time_buffer a y vlog vss",
          "XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
          "XP1 m a vlog vlog sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26",
          "XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
          "XP2 y m vlog vlog sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
          ".ends dco_time_buffer",
          # KLU: a hand-off's kick the same to 1 fs as with the default solver, for 0.9 of its CPU
          ".options reltol=1e-4 abstol=1e-12 vntol=1e-7 klu"]
    if not batch:
        L += [".tran %.4gp %.6gn" % (TMAX * 1e12, t_stop * 1e9), ".end"]
        return "\n".join(L) + "\n"
    # static codes: one transient a code, the kit's set-up paid once
    L += [".control", "set filetype=binary"]
    state = dict(first)
    for tag, code, stop in batch:
        lv = bits(*code)
        for name in names:
            if lv[name] != state[name]:
                L.append("alter vs_%s dc=%.6g" % (name, vdd * lv[name]))
        state = lv
        L += ["tran %.4gp %.6gn" % (TMAX * 1e12, stop * 1e9),
              "write %s.raw %s" % (tag, " ".join(save)), "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def _source(name, pts, vdd):
    """A bench PWL at 0 or vdd; the CMOS buffer after it keeps its polarity."""
    body = " ".join("%.6gn %.6g" % (t * 1e9, vdd * v) for t, v in pts)
    return "V%s %s 0 pwl(%s)" % (name, name, body)


def simulate(folder, tag, text, raws=None):
    """Runs one deck; returns ({raw tag: data}, cpu_s). raws: the raw files a batch writes
    (default: TAG.raw, written by ngspice -r)."""
    path = Path(folder) / (tag + ".sp")
    path.write_text(text)
    try:
        if raws:
            res = spicerun.run(path, folder, raw=raws[-1] + ".raw")
        else:
            res = spicerun.run(path, folder, raw=tag + ".raw", write_raw=True)
    except spicerun.SpiceError as error:
        raise RuntimeError("dco_time: %s" % error) from error
    out = {}
    for r in raws or [tag]:
        f = Path(folder) / (r + ".raw")
        if not f.exists():
            raise RuntimeError("dco_time: %s left no %s.raw" % (path, r))
        out[r] = rawfile.read(f)
    return out, res.cpu_s


def window(t, ck0, vdd, t_from, cycles=CYCLES):
    """Frequency over `cycles` periods of ck0 from its first rising edge after t_from;
    0.0 when fewer edges came (a stopped clock has no frequency)."""
    up = measure.crossings(t, ck0, vdd / 2, True)
    up = up[up > t_from][:cycles + 1]
    if len(up) < cycles + 1:
        return 0.0, up
    return (len(up) - 1) / (up[-1] - up[0]), up


def ring_phase(d, t_from, t_to):
    """o180's rising crossing after o0's, in degrees of the period, averaged over the window."""
    t, vr = d["time"], d["v(xdco.vring)"]
    r0 = measure.crossings(t, d["v(xdco.o0)"] - vr / 2, 0.0, True)
    r180 = measure.crossings(t, d["v(xdco.o180)"] - vr / 2, 0.0, True)
    r0 = r0[(r0 >= t_from) & (r0 <= t_to)]
    ph = []
    for a, b in zip(r0[:-1], r0[1:]):
        u = r180[(r180 > a) & (r180 <= b)]
        if len(u):
            ph.append((u[0] - a) / (b - a) * 360.0)
    return float(np.mean(ph)) if ph else float("nan")


def glitches(d, t_sw, t_end, vdd):
    """Cells, diode segments and proportional switches that are off before and after a code
    change but whose gate crossed its switching level in between (each is on when the gate
    saved here is low: a cell's AOI output, a segment's switch gate, a proportional cell's
    inverted code)."""
    t = d["time"]
    before = t < t_sw - 1e-12
    after = t > t_end
    during = (t >= t_sw) & (t <= t_end)
    out = []
    for name, v in d.items():
        if not (".g)" in name or ".edn" in name or ".pn" in name):
            continue
        off_before = np.all(v[before][-5:] > vdd / 2)
        off_after = np.all(v[after][:5] > vdd / 2)
        if off_before and off_after and np.min(v[during]) < vdd / 2:
            out.append(name)
    return out


def phase_kick(up, t_sw, f1, f2, settle):
    """Time kick (s) of a code change against an instantaneous change from f1 to f2 at t_sw:
    mean of (actual - ideal) over the settled edges `up` (positive: edges late)."""
    before = up[up < t_sw]
    if len(before) == 0:
        raise RuntimeError("dco_time: no edge before the hand-off")
    t_a = before[-1]
    late = up[up > t_sw + settle][:CYCLES + 1]
    if len(late) < 2:
        raise RuntimeError("dco_time: too few edges after the hand-off")
    k = np.array([np.count_nonzero((up > t_a) & (up <= x)) for x in late], float)
    ideal = t_sw + (k - f1 * (t_sw - t_a)) / f2
    return float(np.mean(late - ideal))


def worse(a, b):
    """The larger in magnitude of two kicks, with its sign; nan when either is missing."""
    if not (math.isfinite(a) and math.isfinite(b)):
        return float("nan")
    return a if abs(a) >= abs(b) else b


def main():
    parser = argparse.ArgumentParser(description="bench dco_time")
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    wall = time.time()
    try:
        header, cells, folder = setup("dco_time", corner)
        vdd = dcolaw.header_vdd(header)
        out = run(folder, header, cells, vdd, args.workers)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"dco_time.py: error: {error}", file=sys.stderr)
        sys.exit(1)
    (Path(folder) / "dco_time.json").write_text(json.dumps(out, indent=1, default=float))
    for line in out["notes"]:
        print("# " + line)
    for name in ("law_error_steps", "start_failures", "supply_ppm_per_mv", "handoff_kick_ps",
                 "handoff_kick_up_ps", "handoff_kick_down_ps", "handoff_glitches",
                 "row_change_glitches", "law_codes_checked", "cpu_s"):
        if math.isfinite(out[name]):
            print(f"{name} = {out[name]:.6g}")
        else:
            print(f"# {name}: not measured (see the failed runs)")
    print(f"# wall {time.time() - wall:.0f} s")
    if out["failed_runs"]:
        sys.exit(1)


def run(folder, header, cells, vdd, workers):
    """Cirlock architecture, DCO (Characterisation); design review R8, D3 and D11."""
    # the law near lock: every code of the band holding 500 MHz and of its neighbours; two
    # processes, as the kit's set-up costs about 10 s a process
    law = dcolaw.law(folder, header, cells, workers=min(workers, 2), near_lock=True,
                     ring={"points": DCO_RING_POINTS})
    f = np.array(law["f_hz"])
    # every law error in median fine steps of the band holding 500 MHz
    step = law["median_step"]
    band = law["band_500"]
    n500 = law["code_500_int"]
    notes = ["law: 500 MHz at band %d code %.2f (%.1f CPU s)"
             % (band, law["code_500"], law["cpu_s"])]
    period = lambda b, n: 1.0 / f[b][n]
    t_first = lambda b, n: T_RELEASE + max(SETTLE_START, SETTLE_PERIODS * period(b, n))
    # a code change comes after the first window: CYCLES periods from the first edge after it
    t_change = lambda b, n: t_first(b, n) + (CYCLES + 1.3) * period(b, n)
    t_stop = lambda t_from, b, n: t_from + (CYCLES + 1.25) * period(b, n)

    # starts from rest and law checks: the start code, the ends of the band holding 500 MHz and
    # of its neighbours; static codes, batched a few to a process
    ends = {(0, 0)}
    for b in (band - 1, band, band + 1):
        if 0 <= b <= 7:
            ends |= {(b, 0), (b, 63)}
    starts = [("start_b%d_n%02d" % (b, n), (b, n, 0), t_stop(t_first(b, n), b, n))
              for b, n in sorted(ends)]
    jobs = []
    # two processes: the kit's set-up (about 19 s) paid twice
    groups = min(2, max(1, workers))
    for w in range(groups):
        batch = starts[w::groups]
        if batch:
            jobs.append({"kind": "start", "tag": "starts_%d" % w, "batch": batch,
                         "t_stop": sum(x[2] for x in batch)})
    # the two row boundaries nearest lock, one upwards and one downwards, from one register edge;
    # after the one whose new code lies nearer the 500 MHz code, a step on vddo at that code
    rows = sorted(range(8, 64, 8), key=lambda k: (abs(k - law["code_500"]), k))[:2]
    ends = [(r - 1, r) if k == 0 else (r, r - 1) for k, r in enumerate(rows)]
    stepped = min(range(len(ends)), key=lambda k: (abs(ends[k][1] - n500), k))
    for k, (a, z) in enumerate(ends):
        t_sw = t_change(band, a)
        t2 = t_sw + SETTLE_CODE
        job = {"kind": "row", "tag": "row_b%d_%02d_%02d" % (band, a, z),
               "segments": [(0.0, band, a, 0), (t_sw, band, z, 0)], "t_sw": t_sw,
               "t_stop": t_stop(t2, band, z),
               "checks": [(band, a, t_first(band, a)), (band, z, t2)]}
        if k == stepped:
            t_s = t2 + (CYCLES + 1.3) / f[band][z]
            job.update(tag=job["tag"] + "_supply", supply=(t_s, SUPPLY_STEP), t_supply=t_s,
                       t_stop=t_stop(t_s + SETTLE_CODE, band, z))
        jobs.append(job)
    # the band hand-offs with the logic's timing: band and fine code from one register edge, up
    # from code 59 and down from code 4 (the logic's ends of the fine range) to the neighbour's
    # code nearest in frequency; from the band holding 500 MHz, or from its neighbour at the
    # ends of the band range
    for direction, b1, n1, way in (("up", band if band < 7 else band - 1, 59, 1),
                                   ("down", band if band > 0 else 1, 4, -1)):
        b2 = b1 + way
        n2 = int(np.argmin(np.abs(np.log(f[b2] / f[b1][n1]))))
        t_sw = t_change(b1, n1)
        t2 = t_sw + SETTLE_HANDOFF
        jobs.append({"kind": "handoff", "direction": direction,
                     "tag": "handoff_%s_b%d_%02d_b%d_%02d" % (direction, b1, n1, b2, n2),
                     "segments": [(0.0, b1, n1, 0), (t_sw, b2, n2, 0)], "t_sw": t_sw,
                     "t_stop": t_stop(t2, b2, n2),
                     "checks": [(b1, n1, t_first(b1, n1)), (b2, n2, t2)]})
    def one(job):
        if job["kind"] == "start":
            text = deck(header, cells, None, None, vdd, batch=job["batch"])
            return job, simulate(folder, job["tag"], text, raws=[x[0] for x in job["batch"]])
        text = deck(header, cells, job["segments"], job["t_stop"], vdd, job.get("supply"),
                    save_gates=job["kind"] in ("row", "handoff"))
        return job, simulate(folder, job["tag"], text)

    # the longest runs first
    jobs.sort(key=lambda j: -j["t_stop"])
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        done = list(ex.map(one, jobs))

    cpu = law["cpu_s"]
    errors, starts_failed, failed = [], 0, []
    res = {"supply_ppm_per_mv": float("nan"), "handoff_kick_up_ps": float("nan"),
           "handoff_kick_down_ps": float("nan"), "handoff_glitches": 0, "row_change_glitches": 0}

    def check(tag, d, b, n, t_from):
        fm, _ = window(d["time"], d["v(ck0)"], float(d["v(vddo)"][0]), t_from)
        if fm == 0.0:
            failed.append("%s: no edges at band %d code %d" % (tag, b, n))
            return 0.0
        e = abs(math.log(fm / f[b][n])) / math.log1p(step)
        errors.append(e)
        notes.append("%s: band %d code %2d transient %.4f MHz, law %.4f MHz, %.3f fine steps"
                     % (tag, b, n, fm / 1e6, f[b][n] / 1e6, e))
        return fm

    for job, (data, c) in done:
        cpu += c
        notes.append("%s: %.1f CPU s" % (job["tag"], c))
        if job["kind"] == "start":
            for tag, (b, n, _), _ in job["batch"]:
                d = data[tag]
                fm = check(tag, d, b, n, t_first(b, n))
                ph = ring_phase(d, t_first(b, n), d["time"][-1])
                ok = fm > 0 and math.isfinite(ph) and abs(ph - 180.0) <= PHASE_LIMIT_DEG
                starts_failed += 0 if ok else 1
                notes.append("%s: o0 to o180 %.1f degrees%s" % (tag, ph, "" if ok else " FAILED"))
            continue
        d = data[job["tag"]]
        t, ck0, vdd_run = d["time"], d["v(ck0)"], float(d["v(vddo)"][0])
        fs = [check(job["tag"], d, b, n, tf) for b, n, tf in job["checks"]]
        if job["kind"] in ("row", "handoff"):
            settle = SETTLE_CODE if job["kind"] == "row" else SETTLE_HANDOFF
            g = glitches(d, job["t_sw"], job["t_sw"] + settle, vdd_run)
            key = "row_change_glitches" if job["kind"] == "row" else "handoff_glitches"
            res[key] += len(g)
            notes.append("%s: %d switches on briefly %s" % (job["tag"], len(g), " ".join(g)))
        if job["kind"] == "handoff" and min(fs) > 0:
            up = measure.crossings(t, ck0, vdd_run / 2, True)
            key = "handoff_kick_%s_ps" % job["direction"]
            res[key] = phase_kick(up, job["t_sw"], fs[0], fs[1], SETTLE_HANDOFF) * 1e12
            notes.append("%s: %.4f -> %.4f MHz, kick %.1f ps"
                         % (job["tag"], fs[0] / 1e6, fs[1] / 1e6, res[key]))
        if "supply" in job:
            f2, _ = window(t, ck0, vdd_run, job["t_supply"] + SETTLE_CODE)
            if fs[-1] > 0 and f2 > 0:
                res["supply_ppm_per_mv"] = (f2 / fs[-1] - 1.0) * 1e6 / (SUPPLY_STEP * 1e3)
                notes.append("%s: %.4f MHz, %.4f MHz after +%.0f mV on vddo"
                             % (job["tag"], fs[-1] / 1e6, f2 / 1e6, SUPPLY_STEP * 1e3))
            else:
                failed.append("%s: no edges around the vddo step" % job["tag"])
    for direction in ("up", "down"):
        if not math.isfinite(res["handoff_kick_%s_ps" % direction]):
            failed.append("the %s hand-off run gave no kick" % direction)
    res["handoff_kick_ps"] = worse(res["handoff_kick_up_ps"], res["handoff_kick_down_ps"])
    for line in failed:
        notes.append("FAILED " + line)
    res.update({"law_error_steps": float(max(errors)) if errors else float("nan"),
                "start_failures": starts_failed, "law_codes_checked": len(errors), "cpu_s": cpu,
                "notes": notes, "failed_runs": failed, "band_500": band,
                "code_500": law["code_500"]})
    return res


if __name__ == "__main__":
    main()
