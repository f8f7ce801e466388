#!/usr/bin/env python3
"""Block runs for the Cirlock model's parameter file"""
import argparse
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
import dcolaw  # noqa: E402
import dcorun  # noqa: E402
import measure as measurement  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402
import ringnoise  # noqa: E402
import slicerrun  # noqa: E402
import spicerun  # noqa: E402

UI = 1e-9
LEAVES = ["term", "slicer", "clkdiv2", "deser4", "dco_array", "dco_ring", "clkbuf"]
CORNER_VDD = {"tt_027C_1v80": 1.8, "ss_105C_1v71": 1.71, "ff_n40C_1v89": 1.89}
PULSE_DT = 5e-12          # sample step of both pulse responses
PULSE_SPAN = 4e-9         # recorded length of each pulse response (4e-5 of the peak left at 4 ns)
QUIET = (1.5e-9, 5.5e-9)  # the front run's quiet start: the slicers' kickback, two clock periods
VICTIM_BIT = 6            # the isolated 1 of the victim, launched at 6 ns
AGGRESSOR_BIT = 10        # the aggressor's, launched at 10.5 ns, when the victim's has died out
TRAFFIC_BIT = 15          # PRBS7 from both from here on
TRAFFIC = (17e-9, 23e-9)  # the data's swing: the pulses' sum for the bits sent here
CAL_AT = 15.5e-9          # cal rises here, as the PRBS7 starts
# cal window: from here after cal rises, three clock periods (at ss the inputs ring for 8 ns
# after cal rises: from 3.5 ns the ringing read as a leak of 1 %, against 0.03 % after it)
CAL_SETTLE = 8e-9
FRONT_STOP = CAL_AT + CAL_SETTLE + 6.05e-9
TRIM_MAX = 31
CLOCK_EDGE = 125e-12      # 0-100 % ramp of the bench clocks: the clock buffers give 100 ps 10-90
# one decision of the offset runs: q read 0.9 ns after ck crosses vdd/2, just before ck falls
DECISION_STOP = 0.1e-9 + CLOCK_EDGE / 2 + 0.9e-9
DECISION_TRAN = f"tran 5p {DECISION_STOP:.4g}"
# the trim table's decisions: the same instant at a 10 ps step, half the CPU; code +31 within
# 0.11 mV of its offset at 5 ps at tt, ss and ff (extracted slicer; 20 ps gave 1.1 mV at ff)
TRIM_TRAN = f"tran 10p {DECISION_STOP:.4g}"
# the trim table's bisection resolution, 0.05 LSB at typical: a composed code sums up to 15
# measured offsets (at 160 uV, code +31 missed its composition by 0.5 mV)
TRIM_RES = 80e-6
TRIM_BITS = 5
PAIR_SPAN = 1.2e-3        # a pair's or a check's bracket either side of its composed offset
MIRROR_SPAN = 0.5e-3      # the negative codes' brackets either side of the positive ones' mirror
CHECK_CODES = (31, 21)
KT = 1.380649e-23


class BlockRunError(RuntimeError):
    pass


_print_lock = threading.Lock()
# at most three ngspice processes at a time, whichever thread starts them
SLOTS = threading.BoundedSemaphore(3)


def say(text):
    with _print_lock:
        print(text, flush=True)


def spice(deck_path, text, **kw):
    """Write and run one deck; return spicerun's Result. Any ngspice failure stops the runs."""
    deck_path = Path(deck_path)
    deck_path.parent.mkdir(parents=True, exist_ok=True)
    deck_path.write_text(text)
    try:
        with SLOTS:
            return spicerun.run(deck_path, deck_path.parent, **kw)
    except spicerun.SpiceError as error:
        raise BlockRunError(str(error)) from error


# ---------------------------------------------------------------------------------------------
# cells

def slotted(function, *args, **kw):
    """Run a block-run function (one ngspice at a time inside) in one of the slots."""
    with SLOTS:
        return function(*args, **kw)


def subckt_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.strip().lower().startswith(".subckt") and len(line.split()) > 1}


def leaf_cells(folder, netlist=None):
    """folder/cells.sp: the given netlist (signoff's) or spice/LEAF.sp; every leaf must be there."""
    text = Path(netlist).read_text() if netlist else "\n".join(
        (ROOT / "spice" / f"{leaf}.sp").read_text() for leaf in LEAVES)
    missing = [leaf for leaf in LEAVES if leaf not in subckt_names(text)]
    if missing:
        raise BlockRunError(f"the cells' netlist lacks {', '.join(missing)}")
    path = Path(folder) / "cells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* leaf cells of the block runs\n" + text + "\n")
    return path


# ---------------------------------------------------------------------------------------------
# measurement code (tests/test_blockruns.py)

def pulse_from_runs(base, pulse, t_launch, t0, dt, n):
    """Half the difference of two runs (time, value) on the grid t_launch + t0 + k dt."""
    grid = t_launch + t0 + dt * np.arange(n)
    for t, _ in (base, pulse):
        if len(t) < 2 or grid[0] < t[0] or grid[-1] > t[-1]:
            raise ValueError("pulse_from_runs: the grid runs outside a run's time")
    return (np.interp(grid, *pulse) - np.interp(grid, *base)) / 2


def periodic_base(t, vd, window, period, step=1e-12):
    """The quiet window's mean shape over one period, repeated over the whole run: (t, v)."""
    m = (t >= window[0]) & (t <= window[1])
    folds = int((window[1] - window[0]) / period + 1e-9)
    if folds < 1 or np.count_nonzero(m) < 10:
        raise ValueError("periodic_base: the quiet window holds no whole period")
    per = int(round(period / step))
    grid = window[0] + step * np.arange(folds * per)
    shape = np.interp(grid, t[m], vd[m]).reshape(folds, per).mean(axis=0)
    whole = np.arange(t[0], t[-1] + step, step)
    return whole, shape[np.mod(np.round((whole - window[0]) / step).astype(int), per)]


def mid_level(base_level, pulses, dt, ui=UI):
    """Mid level of v = mid + sum s_j p(t - jT): the all-zeros level plus each pulse's mean sum."""
    return float(base_level + sum(float(np.sum(p)) * dt / ui for p in pulses))


def cal_leak(t, vd, cal, period=2e-9, step=1e-12):
    """Data leak in cal: the slicers' kickback repeats every clock period, so vd is folded on the
    period, its mean shape taken away, and the peak of what is left (the far end's data through
    the open switches) is the leak."""
    m = (t >= cal[0]) & (t <= cal[1])
    if np.count_nonzero(m) < 10:
        raise ValueError("cal_leak: the cal window holds too few points")
    tc, vc = t[m], vd[m]
    per = int(round(period / step))
    folds = int((tc[-1] - tc[0]) / period)
    if folds < 3:
        raise ValueError("cal_leak: the cal window holds fewer than three clock periods")
    grid = tc[0] + step * np.arange(folds * per)
    table = np.interp(grid, tc, vc).reshape(folds, per)
    return float(np.max(np.abs(table - table.mean(axis=0))))


def superpose(t, bits, t0, pulse, dt, ui=UI):
    """v(t) - mid = sum_k s_k p(t - t0 - k ui), s_k = +1 for a 1 and -1 for a 0 (a lone 1 among
    0s is 2 p above the all-zeros level: pulse_from_runs)."""
    t = np.asarray(t, float)
    out = np.zeros_like(t)
    span = len(pulse) - 1
    if span < 1:
        raise ValueError("superpose: a pulse of fewer than two samples")
    for k, b in enumerate(bits):
        tau = (t - t0 - k * ui) / dt
        m = (tau >= 0) & (tau < span)
        out[m] += (1.0 if b else -1.0) * np.interp(tau[m], np.arange(len(pulse)), pulse)
    return out


def crossing_wave(victim, aggressor, dt, mid=0.0, ui=UI, nbits=127, step=1e-12, half=0.45,
                  wave_dt=5e-12):
    """The data's crossing at the sampler input, as the lane's edge slicers see it: the victim's
    PRBS7 from 0x7F and the aggressor's from 0x35, half a UI later, superposed from the pulse
    responses (the model's sum, the lane's patterns), read from one pulse length in, once every
    bit it holds has its whole past. At each crossing of the slicers' zero (v = mid + the sum):
    the magnitude of dv/dt, and v within +/-half a UI of it, falling crossings negated.
    Returns dict(slope_v_per_s: the mean slope, spread_v_per_s: the slopes' standard deviation,
    crossings: how many, tau_s, wave_v: the mean rising crossing on a wave_dt grid, zero at
    tau = 0)."""
    victim, aggressor = np.asarray(victim, float), np.asarray(aggressor, float)
    if victim.size < 2 or aggressor.size < 2 or not (np.all(np.isfinite(victim)) and
                                                     np.all(np.isfinite(aggressor))):
        raise ValueError("crossing_wave: a pulse response is too short or not finite")
    if not (dt > 0 and np.isfinite(mid)):
        raise ValueError("crossing_wave: no sample step, or a mid level that is not finite")
    span = (max(victim.size, aggressor.size) - 1) * dt
    lead = int(np.ceil(span / ui)) + 1
    bits_v = prbs.prbs7(lead + nbits, 0x7F)
    bits_a = prbs.prbs7(lead + nbits, 0x35)
    grid = np.arange(lead * ui, (lead + nbits) * ui, step)
    v = mid + superpose(grid, bits_v, 0.0, victim, dt, ui) + \
        superpose(grid, bits_a, ui / 2, aggressor, dt, ui)
    slope = np.gradient(v, step)
    rising = measurement.crossings(grid, v, 0.0)
    falling = measurement.crossings(grid, v, 0.0, rising=False)
    tau = np.arange(-round(half * ui / wave_dt), round(half * ui / wave_dt) + 1) * wave_dt
    rising, falling = (c[(c + tau[0] >= grid[0]) & (c + tau[-1] <= grid[-1])]
                       for c in (rising, falling))
    times = np.concatenate([rising, falling])
    if len(rising) < 4 or len(falling) < 4:
        raise ValueError(f"crossing_wave: the data crosses zero {len(times)} times in {nbits}"
                         " bits: no eye to cross")
    at = np.abs(np.interp(times, grid, slope))
    waves = [np.interp(c + tau, grid, v) for c in rising] + \
        [-np.interp(c + tau, grid, v) for c in falling]
    return {"slope_v_per_s": float(np.mean(at)), "spread_v_per_s": float(np.std(at)),
            "crossings": int(len(times)), "tau_s": tau, "wave_v": np.mean(waves, axis=0)}


def integrated_noise(freq, density, band, t_int):
    """rms input noise of one decision: sqrt(S / (2 T_int)), S the mean of density^2 over band.

    An integrating sampler that integrates white noise of one-sided density S for T_int has an
    equivalent noise bandwidth of 1 / (2 T_int)."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    m = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(m) < 2 or not np.all(np.isfinite(density[m])) or t_int <= 0:
        raise ValueError("integrated_noise: too few points in the band, or no integration time")
    white = float(np.mean(density[m] ** 2))
    return math.sqrt(white / (2 * t_int)), white


def clock_figures(t, o0, vring, ck, vdd, t_from, cycles):
    """From one DCO run: period, o0 (vring/2) to ck0 (vdd/2) delay, each phase's rising crossing
    against ck0's plus its share of the period, and each phase's duty error (high time - T/2).

    ck: {0: ck0, 90: ck90, 180: ck180, 270: ck270} arrays."""
    up0 = measurement.crossings(t, ck[0], vdd / 2)
    up0 = up0[up0 > t_from]
    if len(up0) < cycles + 1:
        raise ValueError(f"clock_figures: {len(up0)} ck0 edges after {t_from:.3g} s, "
                         f"{cycles + 1} needed")
    up0 = up0[:cycles + 1]
    period = float((up0[-1] - up0[0]) / cycles)
    ring = measurement.crossings(t, o0 - vring / 2, 0.0)
    delays = []
    for edge in up0[1:]:
        before = ring[(ring < edge) & (ring > edge - period)]
        if len(before) == 0:
            raise ValueError("clock_figures: no o0 edge within a period before ck0's")
        delays.append(edge - before[-1])
    phase, duty = {}, {}
    for name, frac in ((0, 0.0), (90, 0.25), (180, 0.5), (270, 0.75)):
        ups = measurement.crossings(t, ck[name], vdd / 2)
        downs = measurement.crossings(t, ck[name], vdd / 2, rising=False)
        errs, highs = [], []
        for edge in up0[:-1]:
            want = edge + frac * period
            near = ups[np.argmin(np.abs(ups - want))] if len(ups) else np.nan
            if not abs(near - want) < period / 4:
                raise ValueError(f"clock_figures: ck{name} has no edge near its place")
            errs.append(near - want)
            fall = downs[downs > near]
            if len(fall):
                highs.append(fall[0] - near - period / 2)
        phase[name] = float(np.mean(errs))
        duty[name] = float(np.mean(highs)) if highs else float("nan")
    return {"period_s": period, "o0_to_ck0_s": float(np.mean(delays)), "phase_s": phase,
            "duty_s": duty}


def write_params(path, record):
    """The parameter file: one record a line, name then values (model's parameter file format)."""
    lines = ["# Cirlock model parameters, written by bench/lib/blockruns.py from block runs"]
    for name, value in record.items():
        if name == "corner":
            lines.append(f"corner {value}")
            continue
        values = np.asarray(value, dtype=float).ravel()
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"write_params: {name} is empty or not finite")
        lines.append(name + " " + " ".join(f"{x:.9g}" for x in values))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """Reads a parameter file back: {name: numpy array, corner: str}."""
    out = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, *rest = line.split()
        if not rest:
            raise ValueError(f"read_params: {name} has no value")
        out[name] = rest[0] if name == "corner" else np.array(rest, dtype=float)
    return out


# ---------------------------------------------------------------------------------------------
# pulse responses and the calibration leak

def clock_sources(phases=(0, 90, 180, 270)):
    """500 MHz clocks for the four slicers, edges of the clock buffers, 30 fF of wire each."""
    lines = []
    for ph in phases:
        delay = 0.2e-9 + ph / 360 * 2e-9
        lines += [f"vck{ph} cks{ph} 0 pulse(0 {{vdd}} {delay:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g}"
                  f" {1e-9 - CLOCK_EDGE:.4g} 2n)",
                  f"rck{ph} cks{ph} ck{ph} 100",
                  f"cwck{ph} ck{ph} 0 30f"]
    return lines


def link(victim_pwl, aggressor_pwl):
    """Victim and aggressor transmitters, the coupled channel, both pads, the aggressor's end."""
    return [
        f"vtx dtx 0 PWL({victim_pwl})",
        "xtx dtx 0 tp tn txdrv",
        f"vag dag 0 PWL({aggressor_pwl})",
        "xtxa dag 0 ap an txdrv",
        "xch tp tn padp padn ap an apr anr chan25",
        "xrx padp padn rxpads",
        "xrxa apr anr rxpads",
        "rapt apr acm 50",
        "rant anr acm 50",
        "vacm acm 0 0.9",
    ]


def front_deck(title, header, cells, victim_pwl, aggressor_pwl, tstop, cal_pwl=None):
    """Transmitter, channel, pads, term, 40 fF wires and the four clocked slicers (trim 0)."""
    cal = ["vcal cal 0 0", "vcalb cal_b 0 {vdd}"] if cal_pwl is None else [
        f"vcals cals 0 PWL({cal_pwl[0]})", "rcal cals cal 200",
        f"vcalbs calbs 0 PWL({cal_pwl[1]})", "rcalb calbs cal_b 200"]
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/bench/lib/link.sp",
        "vdd vdd 0 {vdd}",
        *link(victim_pwl, aggressor_pwl),
        "xterm padp padn inp inn vcm cal cal_b vdd 0 term",
        *cal,
        "* pad-to-slicer wire",
        "cwinp inp 0 40f",
        "cwinn inn 0 40f",
        "* the four slicers at trim code zero, each q and qb with 15 fF (wire and deserialiser)",
        *[f"xs{ph} inp inn ck{ph} q{ph} qb{ph} 0 0 0 0 0 0 vdd 0 slicer\n"
          f"cq{ph} q{ph} 0 15f\ncqb{ph} qb{ph} 0 15f" for ph in (0, 90, 180, 270)],
        *clock_sources(),
        ".save v(inp) v(inn)",
        ".options klu",
        f".tran 5p {tstop:.4e} 0 10p",
        ".control",
        "set filetype=binary",
        "run",
        "write front.raw v(inp) v(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_front(folder, name, text):
    sub = Path(folder) / name
    done = spice(sub / f"{name}.sp", text, raw="front.raw")
    raw = rawfile.read(sub / "front.raw")
    return raw["time"], raw["v(inp)"] - raw["v(inn)"], done.cpu_s


def front_run(folder, header, cells):
    """One run of the transmitters, channel, term and the four clocked slicers: quiet (the
    slicers' kickback alone), an isolated 1 from the victim, one from the aggressor, then PRBS7
    from both with cal high. Pulse responses, their mid level, and the cal leak over the swing
    that the same bits give in traffic (the pulses' sum)."""
    nbits = int(FRONT_STOP / UI) + 2
    victim = [1 if k == VICTIM_BIT else 0 for k in range(TRAFFIC_BIT)] + \
        prbs.prbs7(nbits - TRAFFIC_BIT, 0x7F)
    aggressor = [1 if k == AGGRESSOR_BIT else 0 for k in range(TRAFFIC_BIT)] + \
        prbs.prbs7(nbits - TRAFFIC_BIT, 0x35)
    rise = f"0 0 {CAL_AT:.4g} 0 {CAL_AT + 100e-12:.4g} {{vdd}}"
    fall = f"0 {{vdd}} {CAL_AT:.4g} {{vdd}} {CAL_AT + 100e-12:.4g} 0"
    t, vd, cpu = run_front(folder, "front", front_deck(
        "Cirlock block run: quiet, one isolated 1 from the victim, one from the aggressor, PRBS7,"
        " then cal", header, cells, prbs.pwl(victim, ui=UI), prbs.pwl(aggressor, ui=UI, t0=UI / 2),
        FRONT_STOP, cal_pwl=(rise, fall)))
    base = periodic_base(t, vd, QUIET, 2e-9)
    n = int(round(PULSE_SPAN / PULSE_DT))
    p = pulse_from_runs(base, (t, vd), VICTIM_BIT * UI, 0.0, PULSE_DT, n)
    x = pulse_from_runs(base, (t, vd), AGGRESSOR_BIT * UI + UI / 2, 0.0, PULSE_DT, n)
    base_level = float(np.mean(base[1]))
    # the data's swing in traffic: the sum of both pulses over the bits sent (with the pulses
    # of the run, within 1 % of the swing that a run without cal shows over those bits)
    grid = np.arange(TRAFFIC[0], TRAFFIC[1], 1e-12)
    data = superpose(grid, victim, 0.0, p, PULSE_DT) + superpose(grid, aggressor, UI / 2, x, PULSE_DT)
    swing = float(np.max(np.abs(data - np.mean(data))))
    alpha = cal_leak(t, vd, (CAL_AT + CAL_SETTLE, FRONT_STOP)) / swing
    return {"victim": p, "aggressor": x, "victim_mid_v": mid_level(base_level, (p, x), PULSE_DT),
            "cal_leak": alpha, "cpu_s": cpu}


# ---------------------------------------------------------------------------------------------
# slicer: offset and trim table, aperture, noise

def offset_base(header, cells):
    """The offset decks' sources and start: the slicer alone, ideal clock, inputs at 0.9 V."""
    return [
        "* Cirlock block run: slicer offset at a run of trim codes, one process",
        f".include {header}",
        f".include {cells}",
        "vdd vdd 0 {vdd}",
        f"vck cks 0 pulse(0 {{vdd}} 0.1n {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} {1e-9 - CLOCK_EDGE:.4g} 2n)",
        "rck cks ck 100",
        "cck ck 0 30f",
        "vts ts 0 0", "vt4 t4 0 0", "vt3 t3 0 0", "vt2 t2 0 0", "vt1 t1 0 0", "vt0 t0 0 0",
        "vp inp 0 dc 0.9",
        "vn inn 0 dc 0.9",
        "xdut inp inn ck q qb ts t4 t3 t2 t1 t0 vdd 0 slicer",
        "cq q 0 15f",
        "cqb qb 0 15f",
        ".option noinit",
        ".control",
        "op",
        "let vddv = v(vdd)",
        "set vddl = \"$&vddv\"",
        "destroy all",
    ]


def _set_code(code):
    ts, bits = slicerrun.trim_levels(code)
    return [f"let lv = {ts} * $vddl\nalter vts dc = $&lv"] + \
        [f"let lv = {b} * $vddl\nalter vt{4 - k} dc = $&lv" for k, b in enumerate(bits)]


def _bisection(tran, name):
    """Bisection from lo, hi over nstep decisions; the flip in o_NAME, out_NAME = 1 when it ends
    within one and a half final brackets of an end (the flip may lie outside)."""
    return [
        "let lo0 = lo", "let hi0 = hi", "let k = 0",
        "while k < nstep",
        "  let mid = (lo + hi) / 2",
        "  let vpv = 0.9 + mid / 2",
        "  let vnv = 0.9 - mid / 2",
        "  alter vp dc = $&vpv",
        "  alter vn dc = $&vnv",
        f"  {tran}",
        "  let last = length(v(q)) - 1",
        "  let dq = v(q)[last] - v(qb)[last]",
        "  if dq > 0", "    let hi = mid", "  else", "    let lo = mid", "  end",
        "  destroy all",
        "  let k = k + 1",
        "end",
        f"let o_{name} = (lo + hi) / 2",
        "let edge = (hi - lo) * 1.5",
        f"let out_{name} = ((o_{name} - lo0) lt edge) + ((hi0 - o_{name}) lt edge)",
    ]


def trim_deck(header, cells, codes, first_span, bracket, steps, first_steps):
    """One ngspice for a run of codes: bisection each, the bracket taken from the code before.

    One decision a step: a one-period transient, q read 0.9 ns after ck crosses vdd/2, just
    before ck falls, as slicerrun reads it and about when a deserialiser flop takes q (a near
    threshold decision of the drawn slicer takes 0.8 ns; read earlier, it biased the offset by
    7 mV). The SR latch's state before the decision does not reach the StrongARM (each of om,
    op drives one inverter). Bench offset builds its deck on this one's sources and start."""
    lo_b, hi_b = bracket
    lines = offset_base(header, cells)
    for j, code in enumerate(codes):
        lines += _set_code(code)
        if j == 0:
            lines += [f"let lo = {-first_span}", f"let hi = {first_span}", f"let nstep = {first_steps}"]
        else:
            lines += [f"let lo = prev + {lo_b}", f"let hi = prev + {hi_b}", f"let nstep = {steps}"]
        key = trim_key(code)
        lines += _bisection(DECISION_TRAN, key) + [
            f"let prev = o_{key}",
            f"echo \"trim_{key} = $&prev\"",
            f"echo \"trim_out_{key} = $&out_{key}\"",
        ]
    lines += ["echo \"result_ok = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bracket_deck(header, cells, entries, tran=TRIM_TRAN):
    """One ngspice for a list of (code, lo, hi, steps): a bisection each between lo and hi (volts,
    or control-language expressions of the flips before, o_p4 for code +4, o_m0 for code 0)."""
    lines = offset_base(header, cells)
    for code, lo, hi, steps in entries:
        key = trim_key(code)
        lines += _set_code(code)
        lines += [f"let lo = {lo if isinstance(lo, str) else format(lo, '.9g')}",
                  f"let hi = {hi if isinstance(hi, str) else format(hi, '.9g')}",
                  f"let nstep = {int(steps)}"]
        lines += _bisection(tran, key) + [
            f"echo \"trim_{key} = $&o_{key}\"",
            f"echo \"trim_out_{key} = $&out_{key}\"",
        ]
    lines += ["echo \"result_ok = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_key(code):
    return f"{'p' if code > 0 else 'm'}{abs(code)}"


def steps_for(width, res=TRIM_RES):
    """Bisection steps that take a bracket `width` wide to `res` or finer."""
    return max(1, int(math.ceil(math.log2(width / res))))


def bit_entries(sign, o0, lsb=1.6e-3):
    """Each bit's code of one sign, o0 the offset at code 0: code 1 from -0.5 to +4.5 mV beyond
    code 0, towards the sign; each bit above from 1.6 w to 2.4 w beyond code 0, w the bit below's
    weight as the deck found it (the weights double to within 6 % at typical)."""
    lo1, hi1 = (-0.5e-3, 4.5e-3) if sign > 0 else (-4.5e-3, 0.5e-3)
    entries = [(sign, o0 + lo1, o0 + hi1, steps_for(hi1 - lo1))]
    for k in range(1, TRIM_BITS):
        w = f"(o_{trim_key(sign * (1 << (k - 1)))} - {o0:.9g})"
        ends = (f"{o0:.9g} + 1.6 * {w}", f"{o0:.9g} + 2.4 * {w}")
        lo, hi = ends if sign > 0 else ends[::-1]
        entries.append((sign * (1 << k), lo, hi, steps_for(0.8 * lsb * (1 << (k - 1)))))
    return entries


def compose(weights, pairs, magnitude):
    """Offset beyond code 0 of a magnitude from its bits' weights and each pair's interaction
    (the pair's offset less its two weights)."""
    on = [k for k in range(TRIM_BITS) if magnitude >> k & 1]
    return sum(weights[k] for k in on) + sum(pairs[(j, k)] for j in on for k in on if j < k)


def trim_from_parts(offsets):
    """The trim table (63 offsets less code 0's, code -31 first) from offsets measured at code 0,
    each bit's code and each pair's of both signs; the other codes composed. Returns (table,
    composition errors at the other measured codes {code: V})."""
    table, errors = {}, {}
    for sign in (1, -1):
        weights = [offsets[sign * (1 << k)] - offsets[0] for k in range(TRIM_BITS)]
        pairs = {(j, k): offsets[sign * ((1 << j) | (1 << k))] - offsets[0] - weights[j] - weights[k]
                 for j in range(TRIM_BITS) for k in range(j + 1, TRIM_BITS)}
        for m in range(1, TRIM_MAX + 1):
            composed = compose(weights, pairs, m)
            if sign * m in offsets:
                measured = offsets[sign * m] - offsets[0]
                if bin(m).count("1") > 2:
                    errors[sign * m] = measured - composed
                table[sign * m] = measured
            else:
                table[sign * m] = composed
    table[0] = 0.0
    return np.array([table[c] for c in range(-TRIM_MAX, TRIM_MAX + 1)]), errors


def compose_check(errors, lsb):
    """The largest composition error (signed) of the checked codes; over half an LSB fails."""
    if not errors:
        raise BlockRunError("the trim table has no checked code")
    worst = max(errors.values(), key=abs)
    if not abs(worst) <= abs(lsb) / 2:
        raise BlockRunError(f"the trim table's composition misses a measured code by "
                            f"{worst * 1e3:.3f} mV, over half an LSB ({abs(lsb) * 1e3:.3f} mV)")
    return worst


def run_offsets(folder, name, header, cells, entries):
    """One bracket deck; {code: offset}, codes whose flip lay outside their bracket, cpu_s."""
    done = spice(Path(folder) / name / f"{name}.sp", bracket_deck(header, cells, entries),
                 need=("result_ok",))
    offsets, outside = {}, []
    for code, *_ in entries:
        key = trim_key(code)
        if f"trim_{key}" not in done.values or f"trim_out_{key}" not in done.values:
            raise BlockRunError(f"the trim run {name} printed no offset for code {code}")
        offsets[code] = done.values[f"trim_{key}"]
        if done.values[f"trim_out_{key}"] != 0:
            outside.append(code)
    return offsets, outside, done.cpu_s


def trim_table(folder, header, cells):
    """Trim table from code 0, each bit's code and each pair of bits' code of both signs, the
    other codes composed from these: code 0, the positive codes in three rounds, then the
    negative ones. The check codes CHECK_CODES of both signs are measured too; their
    composition error is printed and must stay within half an LSB. A flip outside its bracket
    is found again over +/-128 mV."""
    cpu = [0.0]
    redone = []

    def measured(name, entries):
        offsets, outside, c = run_offsets(folder, name, header, cells, entries)
        cpu[0] += c
        for code in outside:
            if code == 0:
                raise BlockRunError("the offset at code 0 lies outside +/-128 mV")
            say(f"blockruns: trim code {code} outside its bracket; full bisection")
            again, still, c = run_offsets(folder, f"trim_redo_{trim_key(code)}", header, cells,
                                          [(code, -0.128, 0.128, 14)])
            cpu[0] += c
            if still:
                raise BlockRunError(f"the offset at trim code {code} lies outside +/-128 mV")
            offsets[code] = again[code]
            redone.append(code)
        return offsets

    o0 = measured("trim_zero", [(0, -0.128, 0.128, steps_for(0.256))])[0]

    def bracket(code, centre, half):
        return (code, centre - half, centre + half, steps_for(2 * half))

    # the positive codes in three rounds: the bits (each bracketed from the bit below, in the
    # deck), each pair, then the checks, bracketed about their composed offsets
    up = measured("trim_up_bits", bit_entries(1, o0))
    weights = [up[1 << k] - o0 for k in range(TRIM_BITS)]
    pair_codes = [((1 << j) | (1 << k), j, k) for j in range(TRIM_BITS)
                  for k in range(j + 1, TRIM_BITS)]
    up.update(measured("trim_up_pairs", [bracket(m, o0 + weights[j] + weights[k], PAIR_SPAN)
                                         for m, j, k in pair_codes]))
    pairs = {(j, k): up[m] - o0 - weights[j] - weights[k] for m, j, k in pair_codes}
    up.update(measured("trim_up_checks", [bracket(m, o0 + compose(weights, pairs, m), PAIR_SPAN)
                                          for m in CHECK_CODES]))
    # the negative codes in one round, each bracketed about the mirror of its positive code
    # (the two signs' weights and pairs agree within 0.25 mV at tt, ss and ff)
    down = measured("trim_down", [bracket(-m, 2 * o0 - up[m], MIRROR_SPAN)
                                  for m in sorted(up) if m > 0])
    offsets = {0: o0, **up, **down}
    table, errors = trim_from_parts(offsets)
    for code, error in sorted(errors.items()):
        say(f"blockruns: trim code {code:+d}: measured less composed {error * 1e3:+.3f} mV")
    worst = compose_check(errors, (table[TRIM_MAX + 1] - table[TRIM_MAX - 1]) / 2)
    return {"offset_v": offsets[0], "trim_v": table, "redone": len(redone), "cpu_s": cpu[0],
            "compose_err_v": worst, "codes_run": len(offsets)}


def trim_figures(trims):
    """The trim table's figures in mV: offset at code 0, LSB from codes +/-1, the ends at +/-31,
    the least and largest step, and the code that the largest step reaches."""
    table = np.asarray(trims["trim_v"]) * 1e3
    steps = np.diff(table)
    return [("trim_offset0_mv", trims["offset_v"] * 1e3),
            ("trim_lsb_mv", (table[TRIM_MAX + 1] - table[TRIM_MAX - 1]) / 2),
            ("trim_pos_mv", table[-1]), ("trim_neg_mv", table[0]),
            ("trim_min_step_mv", float(np.min(steps))), ("trim_max_step_mv", float(np.max(steps))),
            ("trim_max_step_code", int(np.argmax(steps)) + 1 - TRIM_MAX),
            ("trim_compose_err_mv", trims["compose_err_v"] * 1e3), ("trim_cpu_s", trims["cpu_s"])]


def noise_run(folder, header, cells):
    """Input-referred noise of one decision (method in the deck's comments)."""
    pair = slicer_pair_lines(cells)
    text = "\n".join([
        "* Cirlock block run: slicer noise. The StrongARM integrates its input pair's drain current",
        "* on the integrating nodes from the clock edge until they fall one threshold below vdd, when",
        "* the latch takes over. Step 1: .noise of the slicer's own tail and input devices (copied",
        "* from the cell) at their integration bias (clock high, gates at 0.9 V, drains at vdd less",
        "* half the cross-coupled NMOS threshold), output the drain-current difference, input the",
        "* differential gate voltage: its input-referred density S. Step 2: a one-period transient",
        "* of the whole slicer gives the integration time T_int (clock crossing vdd/2 to the",
        "* integrating nodes' mean one threshold below vdd). sigma = sqrt(S / (2 T_int)). The",
        "* threshold is a copy of the latch NMOS biased as when precharged (every node at vdd).",
        f".include {header}",
        f".include {cells}",
        "vdd vdd 0 {vdd}",
        "* noise replica of the integration phase",
        "vgp gp 0 dc 0.9 ac 1",
        "vgn gn 0 dc 0.9",
        "vckn ckn 0 {vdd}",
        "vdp dp 0 {vdd-0.38}",
        "vdn dn 0 {vdd-0.38}",
        *pair,
        "hdiff dout dmid vdp 1",
        "hdiffn dmid 0 vdn -1",
        "* the whole slicer for T_int",
        "vck cks 0 pulse(0 {vdd} 0.1n 40p 40p 960p 2n)",
        "rck cks ck 100",
        "cck ck 0 30f",
        "vip inp 0 0.9",
        "vin inn 0 0.9",
        "xdut inp inn ck q qb 0 0 0 0 0 0 vdd 0 slicer",
        "cq q 0 15f",
        "cqb qb 0 15f",
        ".control",
        "noise v(dout) vgp dec 10 1e7 1e10",
        "setplot noise1",
        "wrdata noise_density.txt inoise_spectrum",
        "op",
        "let vth = @m.xrlat0.msky130_fd_pr__nfet_01v8[vth]",
        "echo \"latch_vth = $&vth\"",
        "set vthv = \"$&vth\"",
        "tran 2p 0.6n",
        "let half = v(vdd)[0] / 2",
        "meas tran t_ck when v(ck)=$&half rise=1",
        "let trip = v(vdd)[0] - $vthv",
        "let xm = (v(xdut.xp) + v(xdut.xn)) / 2",
        "meas tran t_trip when xm=$&trip fall=1",
        "let tint = t_trip - t_ck",
        "echo \"t_int = $&tint\"",
        "echo \"result_ok = 1\"",
        ".endc",
        ".end",
    ]) + "\n"
    sub = Path(folder) / "noise"
    done = spice(sub / "noise.sp", text, need=("result_ok", "t_int", "latch_vth"))
    data = np.loadtxt(sub / "noise_density.txt")
    sigma, white = integrated_noise(data[:, 0], data[:, 1], (1e8, 1e9), done.values["t_int"])
    return {"slicer_noise_v": sigma, "density": math.sqrt(white), "t_int_s": done.values["t_int"],
            "cpu_s": done.cpu_s}


def slicer_pair_lines(cells):
    """The slicer's tail, input pair and latch NMOS, copied from its cell, for the noise replica.

    Found by their connections, not their names, so that a layout's extraction (devices
    renumbered, fingers as parallel devices) gives the same replica as the schematic: the tail
    has its gate on ck between tail and vss, the pair their gates on inp and inn with one side on
    tail and the other on xp and xn."""
    lines, inside, found = Path(cells).read_text().splitlines(), False, []
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        low = [w.lower() for w in words]
        if low[:1] == [".subckt"] and len(low) > 1:
            inside = low[1] == "slicer"
            continue
        if inside and low[:1] == [".ends"]:
            break
        if inside and len(low) > 5 and low[0][0] in "xm" and "nfet" in low[5]:
            found.append(words)
    replica = {"tail": [], "inp": [], "inn": [], "lat": []}
    for words in found:
        d, g, s = (w.lower() for w in words[1:4])
        ends = {d, s}
        if g == "ck" and ends == {"tail", "vss"}:
            replica["tail"].append(["rtail", "ckn", "0", "0"] + words[5:])
        elif g == "inp" and ends == {"tail", "xp"}:
            replica["inp"].append(["dp", "gp", "rtail", "0"] + words[5:])
        elif g == "inn" and ends == {"tail", "xn"}:
            replica["inn"].append(["dn", "gn", "rtail", "0"] + words[5:])
        elif g == "op" and ends == {"om", "xp"}:
            # the cross-coupled NMOS as it sits while precharged: every node at vdd
            replica["lat"].append(["vdd", "vdd", "vdd", "0"] + words[5:])
    if not all(replica.values()):
        raise BlockRunError("the slicer cell lacks a tail (gate ck, tail to vss), an input pair "
                            "(gates inp and inn, tail to xp and xn) or a cross-coupled NMOS "
                            "(gate op, om to xp) for the noise replica")
    if len(replica["inp"]) != len(replica["inn"]):
        raise BlockRunError("the slicer's input devices are not in pairs: "
                            f"{len(replica['inp'])} on inp, {len(replica['inn'])} on inn")
    return [" ".join([f"xr{name}{k}"] + words) for name in ("tail", "inp", "inn", "lat")
            for k, words in enumerate(replica[name])]


# ---------------------------------------------------------------------------------------------
# DCO: code table, clock path, phase errors, band hand-off

LAW_EVERY = 4   # the law's operating points at every fourth code and code 63 of a band
LAW_REACH = 2   # in the lock band and two either side (the drift case's two hand-offs)


def dco_law(folder, header, cells):
    """The DCO's code table, proportional step and supply sensitivity (the DCO law: array
    operating points composed with the ring's f(I)), in one slot. In the bands the model can
    reach (the lock band and two either side: acquisition steps up to the lock band at code 32,
    the drift case hands off twice) the array is run at every fourth code and code 63, the codes
    between log-linear in f (0.022 fine steps from the law at every code); in the others at codes
    0, 32 and 63. The ring transients are dcolaw.QUICK_RING's. Against the whole law at tt, ss
    and ff (the block runs of 11b641d) the table is within 0.06, 0.14 and 0.03 fine steps in the
    bands reached, 0.17 in the others."""
    with SLOTS:
        res = dcolaw.law(Path(folder) / "law", header, cells, workers=1,
                         log=lambda text: say(f"blockruns: {text}"), codes_every=LAW_EVERY,
                         ring=dcolaw.QUICK_RING, reach=LAW_REACH)
    f_hz = np.array(res["f_hz"], dtype=float)
    return {"f_hz": f_hz, "band": int(res["band_500"]), "n_int": int(res["code_500_int"]),
            "n_real": float(res["code_500"]), "prop_rel": float(res["prop_rel"]),
            "kv_per_mv": float(res["kv_ppm_per_mv"]) * 1e-6, "cpu_s": float(res["cpu_s"]),
            "vring_v": np.array(res["vring_v"], dtype=float), "lock_i_a": float(res["lock_i_a"]),
            "lock_vring_v": float(res["lock_vring_v"]), "codes_run": len(res["codes_run"]),
            "slopes_s": res["slopes_s"], "bands_run": res["bands_run"]}


# the law's anchor in transient: the whole DCO inside the lane, array included, at the lock code
# without and with the logic's proportional cells, from rest. Periods settle within 0.02 ps by
# SETTLE at tt; eight periods hold the ring's 8-period ripple of 0.05 ps whole.
ANCHOR_CYCLES = 8


def reset_prop_cells(path=ROOT / "rtl" / "rx_pkg.sv"):
    """The proportional cells the logic sets from reset (C_PROP_RST): the step that the anchor
    measures, as a cell's share is not the same at every count (the cells bypass RPQ in
    parallel: 4 % more a cell at 5 than at 8, tt)."""
    m = re.search(r"C_PROP_RST\s*=\s*\d*'d(\d+)\s*;", Path(path).read_text())
    if not m or not 0 < int(m.group(1)) <= 8:
        raise BlockRunError(f"{path} holds no C_PROP_RST of 1 to 8 cells")
    return int(m.group(1))


def anchored_law(f_hz, band, n, f0, f_prop, cells):
    """The law's table scaled so that its lock code holds the transient's f0, and the
    proportional step per cell from the transient pair (f0 without, f_prop with `cells` cells),
    negative where the cells lower the frequency: (table, prop_rel, scale). The DC composition misses part of the array's current in
    transient (doc/failures.md, Lane); the law's shape between codes stays."""
    f_hz = np.array(f_hz, dtype=float)
    law0 = (float(f_hz[band][n]) if f_hz.ndim == 2 and 0 <= band < f_hz.shape[0]
            and 0 <= n < f_hz.shape[1] else float("nan"))
    if not all(math.isfinite(x) and x > 0 for x in (law0, f0, f_prop)) or cells < 1:
        raise BlockRunError(f"the law's anchor has no frequency (law {law0}, transient {f0} and"
                            f" {f_prop} Hz)")
    # A step below zero is carried as measured: cells that lower the frequency are the
    # circuit's fault, and the model's lock rows are what show it.
    prop_rel = (f_prop / f0 - 1.0) / cells
    scale = f0 / law0
    return f_hz * scale, prop_rel, scale


def dco_anchor(folder, header, cells, law):
    """The DCO's frequency in transient at the law's lock code (band, n_int), without and with
    the logic's reset count of proportional cells: the whole DCO in the lane from rest
    (clock_run without the law's shortcut), two slots side by side."""
    band, n = law["band"], law["n_int"]
    cells_on = reset_prop_cells()

    def one(prop):
        return clock_run(folder, header, cells, band, n, prop=prop, cycles=ANCHOR_CYCLES,
                         name=f"anchor_p{prop}", options=" klu")

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(one, (0, cells_on)))
    f0, f_prop = runs[0]["freq_hz"], runs[1]["freq_hz"]
    table, prop_rel, scale = anchored_law(law["f_hz"], band, n, f0, f_prop, cells_on)
    return {"f_hz": table, "prop_rel": prop_rel, "scale": scale, "f0_hz": f0,
            "f_prop_hz": f_prop, "law_f0_hz": float(np.asarray(law["f_hz"])[band][n]),
            "law_prop_rel": law["prop_rel"], "cpu_s": sum(r["cpu_s"] for r in runs)}


def source_dco(current, norton=None):
    """spice/dco.sp with its array replaced by a current into vring and the array's 0.2 pF vring
    decap, as in the law's ring transients. current: amperes, or a source's value ("pwl(...)");
    norton: (g, v0), the array's output conductance g (S, negative) as a resistor from vring to
    v0, its operating point."""
    value = f"dc {current:.6e}" if not isinstance(current, str) else current
    array = [f"iarr vddo vring {value}", "xcd vring vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]
    if norton is not None:
        g, v0 = norton
        if not g < 0:
            raise BlockRunError(f"the array's output conductance {g} S is not negative")
        array += [f"rarr vring vnorton {-1 / g:.6g}", f"vnorton vnorton vss {v0:.6g}"]
    out, skip = [], False
    for line in (ROOT / "spice" / "dco.sp").read_text().splitlines():
        if line.lower().startswith("xarr"):
            out += array
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        out.append(line)
    if not any(line.startswith("iarr") for line in out):
        raise BlockRunError("spice/dco.sp holds no array instance xarr to replace")
    return "\n".join(out) + "\n"


def dco_ring_noise(folder, header, cells, law, runs=ringnoise.RUNS):
    """The ring's random-walk constant at the lock current (bench/lib/ringnoise.py): dco.sp's ring
    and clock buffers fed by the law's lock current, with the array's output conductance beside
    it, and the array's own noise taken at the lock code."""
    band, code = law["band"], law["n_int"]
    text = source_dco(law["lock_i_a"], norton=(dcolaw.conductance(law, band, code),
                                               law["lock_vring_v"]))
    lock = {"vring_v": law["lock_vring_v"], "band": band, "code": code,
            "levels": dcolaw.levels(band, code, 0), "i_a": law["lock_i_a"]}
    try:
        return ringnoise.ring_noise(Path(folder) / "ring_noise", header, cells, text, lock,
                                    slots=SLOTS, runs=runs)
    except (ringnoise.RingNoiseError, ValueError) as error:
        raise BlockRunError(f"ring noise: {error}") from error


def lane_dc_deck(header, cells, band, n, prop, tstop, save, vddo_mv=0.0, title="",
                 trims=(0, 0, 0, 0), tstart=0.0, dco=None, ic=None, tmax=10e-12, options="",
                 lane=None):
    """The lane (spice/lane.sp) with its codes held by DC levels: the DCO with its real loads.
    dco, lane: files that stand in for spice/dco.sp and spice/lane.sp; ic: {node: volts}
    initial conditions."""
    r, c = dcorun.rowcol(n)
    trim_level = {}
    for s, code in enumerate(trims):
        ts, bits = slicerrun.trim_levels(code)
        for b, level in zip(range(5, -1, -1), [ts] + bits):
            trim_level[f"trim{s}_{b}"] = level
    levels = {f"b{k}": (band >> k) & 1 for k in range(3)}
    levels.update({f"r{k}": r[k] for k in range(8)})
    levels.update({f"c{k}": c[k] for k in range(8)})
    # prop: a count of cells from p0 up, or the eight p bits themselves (p0 first)
    p_bits = [1 if k < prop else 0 for k in range(8)] if isinstance(prop, int) else list(prop)
    levels.update({f"p{k}": p_bits[k] for k in range(8)})
    codes = " ".join(LANE_CODES)
    lines = [
        f"* Cirlock block run: {title or 'the lane at DC codes'}, band {band} code {n} p {prop}",
        f".include {header}",
        f".include {cells}",
        f".include {dco or ROOT / 'spice' / 'dco.sp'}",
        f".include {lane or ROOT / 'spice' / 'lane.sp'}",
        f".include {ROOT}/bench/lib/link.sp",
        "vdd vdd 0 {vdd}",
        f"vddo vddo 0 {{vdd+{vddo_mv * 1e-3:.6g}}}",
        "xrx padp padn rxpads",
        f"xlane padp padn cal cal_b {codes} dco_rst {' '.join(TRIM_PORTS)}"
        " d0 d1 d2 d3 e0 e1 e2 e3 clk250 clk250_b vdd vddo 0 lane",
        "vcal cal 0 0",
        "vcalb cal_b 0 {vdd}",
        *[f"vt{k} {name} 0 {{vdd*{trim_level[name]}}}" for k, name in enumerate(TRIM_PORTS)],
        *[f"v{name} {name} 0 {{vdd*{levels[name]}}}" for name in LANE_CODES],
        f"vrst dco_rst 0 pwl(0 {{vdd}} {dcorun.T_RELEASE * 1e9:.4g}n {{vdd}}"
        f" {dcorun.T_RELEASE * 1e9 + 0.05:.4g}n 0)",
        *[f".ic v({node})={volts:.6g}" for node, volts in (ic or {}).items()],
        f".save {' '.join(save)}",
        f".options rshunt=1e10{options}",
        f".tran 5p {tstop:.4e} {tstart:.4e} {tmax * 1e12:.4g}p",
        ".control",
        "set filetype=binary",
        "run",
        f"write dcrun.raw {' '.join(save)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


LANE_CODES = ["b2", "b1", "b0"] + [f"r{i}" for i in range(7, -1, -1)] + \
             [f"c{i}" for i in range(7, -1, -1)] + [f"p{i}" for i in range(7, -1, -1)]
TRIM_PORTS = [f"trim{s}_{b}" for s in range(4) for b in range(5, -1, -1)]
CLOCK_SAVES = ["v(xlane.xdco.o0)", "v(xlane.xdco.vring)", "v(xlane.ck0)", "v(xlane.ck90)",
               "v(xlane.ck180)", "v(xlane.ck270)"]
SETTLE = dcorun.T_RELEASE + 6e-9


# the clock run's first measured edge after this: at ss the ring's phases settle for 4 ns after
# dco_rst falls (2 ns put ck90 0.5 ps off)
CLOCK_START = dcorun.T_RELEASE + 4e-9


def clock_run(folder, header, cells, band, n, prop=0, cycles=2, vddo_mv=0.0, name="clock",
              law=None, start=SETTLE, tmax=10e-12, options="", lane=None):
    """One DCO run at DC codes inside the lane (its real clock loads): clock figures and f.
    law: the DCO law's lock_i_a and lock_vring_v, for a run whose array is its DC current at the
    lock code and whose vring starts at its operating point (then `start` can be short).
    lane: a file that stands in for spice/lane.sp."""
    tstop = start + (cycles + 1.3) * 2.2e-9
    sub = Path(folder) / name
    sub.mkdir(parents=True, exist_ok=True)
    dco, ic = None, None
    if law is not None:
        dco = (sub / "source_dco.sp").resolve()
        dco.write_text(source_dco(law["lock_i_a"]))
        ic = {"xlane.xdco.vring": law["lock_vring_v"]}
    done = spice(sub / f"{name}.sp", lane_dc_deck(header, cells, band, n, prop, tstop, CLOCK_SAVES,
                                                  vddo_mv, "DCO with its loads in the lane",
                                                  dco=dco, ic=ic, tmax=tmax, options=options,
                                                  lane=lane),
                 raw="dcrun.raw")
    raw = rawfile.read(sub / "dcrun.raw")
    vdd = float(np.max(raw["v(xlane.ck0)"]))
    figs = clock_figures(raw["time"], raw["v(xlane.xdco.o0)"], raw["v(xlane.xdco.vring)"],
                         {ph: raw[f"v(xlane.ck{ph})"] for ph in (0, 90, 180, 270)}, vdd, start,
                         cycles)
    figs["freq_hz"] = 1 / figs["period_s"]
    t = raw["time"]
    low = measurement.crossings(t, raw["v(xlane.ck0)"], 0.1 * vdd)
    high = measurement.crossings(t, raw["v(xlane.ck0)"], 0.9 * vdd)
    low = low[low > start][:cycles]
    high = np.array([high[high > x][0] for x in low])
    figs["edge_10_90_s"] = float(np.mean(high - low))
    figs["cpu_s"] = done.cpu_s
    return figs


def kick_from_edges(edges, t_switch, settle, cycles, ratio=None):
    """Phase step at t_switch (s; > 0 = later edges): the line through the edges after the
    settle, against edge number, taken back to the switch, less the switch instant. Edges are
    numbered in order, so the list must hold every edge (a clock that skips one is refused).
    ratio: the new period over the old one, when known (the law's), fixes the slope after the
    switch, so that the mirror's last few ps of settling do not tilt the line."""
    edges = np.asarray(edges, float)
    index = np.arange(len(edges))
    before = index[edges < t_switch][-(cycles + 1):]
    after = index[edges > t_switch + settle][:cycles + 1]
    if len(before) < cycles + 1 or len(after) < cycles + 1:
        raise ValueError("kick_from_edges: too few edges on a side of the switch")
    gaps = np.diff(edges[before[0]:after[-1] + 1])
    if np.max(gaps) > 1.5 * np.min(gaps):
        raise ValueError("kick_from_edges: the clock skipped an edge")
    t1, a1 = np.polyfit(before, edges[before], 1)
    if ratio is None:
        t2, a2 = np.polyfit(after, edges[after], 1)
    else:
        t2 = t1 * ratio
        a2 = float(np.mean(edges[after] - t2 * after))
    at_switch = (t_switch - a1) / t1
    return float(a2 + t2 * at_switch - t_switch)


# the logic's hand-offs (rx_pkg's CODE_HIGH and CODE_LOW): up from fine code 59, down from 4
HAND_OFF = {"up": (59, 1), "down": (4, -1)}


def hand_off_from(band, direction):
    """(band, code) a hand-off run starts from: up from code 59 of the lock band (of the band
    below when the lock band is the top one), down from code 4 of the lock band (of the band
    above when the lock band is band 0)."""
    if direction not in HAND_OFF:
        raise ValueError(f"hand_off_from: direction {direction!r} is neither up nor down")
    code, way = HAND_OFF[direction]
    if way > 0:
        return (band if band < 7 else band - 1), code
    return (band if band > 0 else 1), code


def hand_off_to(f_hz, band, code, way):
    """(band, code) a hand-off loads: the code of band + way nearest in frequency to the code it
    leaves, as the logic's learned band step places it; f_hz[band][code] is the law's table."""
    to = band + way
    if not 0 <= to < len(f_hz):
        raise ValueError(f"hand_off_to: no band {to} beyond band {band}")
    return to, int(np.argmin(np.abs(np.log(np.asarray(f_hz[to], float) / f_hz[band][code]))))


# a register's output as bench dco_time drives the DCO's codes: a small inverter into a
# sky130hd-sized output stage, on the logic's supply, from 50 ps bench edges
REGISTER_EDGE = 50e-12
REGISTER_OUT = [
    ".subckt register_out a y vlog vss",
    "xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
    "xp1 m a vlog vlog sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26",
    "xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
    "xp2 y m vlog vlog sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ".ends register_out",
]


def hand_off_array_deck(header, cells, old, new, vring0, t_switch, tstop, tstep=20e-12):
    """The array alone with vring held at vring0, every code from its old to its new level
    through a register's output stage (REGISTER_OUT), one register edge at t_switch."""
    ts, te = f"{t_switch:.6e}", f"{t_switch + REGISTER_EDGE:.6e}"
    lines = [
        "* Cirlock block run: the DCO array's current through a band hand-off, vring held",
        f".include {header}", f".include {cells}",
        "vdd vddo 0 {vdd}",
        "vlog vlog 0 {vdd}",
        f"vhold vring 0 {vring0:.6g}",
        *REGISTER_OUT,
    ]
    for name in LANE_CODES:
        lines += [f"vs_{name} s_{name} 0 pwl(0 {{vdd*{old[name]}}} {ts} {{vdd*{old[name]}}} {te}"
                  f" {{vdd*{new[name]}}})",
                  f"xd_{name} s_{name} {name} vlog 0 register_out"]
    lines += [
        "xarr vddo vring " + " ".join(LANE_CODES) + " 0 dco_array",
        ".save i(vhold)",
        ".options reltol=1e-4 abstol=1e-12 vntol=1e-7 klu",
        f".tran {tstep * 1e12:.4g}p {tstop:.4e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hand_off_array(folder, header, cells, old, new, vring0, t_switch, tstop, tstep=20e-12,
                   name="dco_kick"):
    """The array's output current through a code change (hand_off_array_deck), in folder/name.
    Returns (t, i into vring, cpu_s)."""
    sub = Path(folder) / name
    done = spice(sub / "hand_off_array.sp",
                 hand_off_array_deck(header, cells, old, new, vring0, t_switch, tstop, tstep),
                 raw="array.raw", write_raw=True)
    d = rawfile.read(sub / "array.raw")
    # the current into the hold source's + node is the array's output current
    return d["time"], d["i(vhold)"], done.cpu_s


def shifted_current(t, i, t_from, t_to):
    """(time, current) points of a run's current i(t) whose change at t_from is moved to t_to:
    i's first value until t_to, then i after t_from, later by t_to - t_from."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    after = t > t_from
    if not np.any(after) or not t[0] <= t_from:
        raise ValueError("shifted_current: the run does not hold the switch instant")
    return [(0.0, float(i[0])), (t_to, float(i[0]))] + \
        [(float(x - t_from + t_to), float(y)) for x, y in zip(t[after], i[after])]


def dco_kick(folder, header, cells, law, band, direction, start=dcorun.T_RELEASE + 2.5e-9,
             settle=10e-9, cycles=2, tstep=10e-12):
    """Band hand-off up from fine code 59 or down from fine code 4 (hand_off_from) to the
    neighbour's nearest code in the law (hand_off_to), in two runs coupled at vring: the array's
    output current through the hand-off with vring held at its operating point and the codes
    from a register's output stage (hand_off_array), then dco.sp's ring and clock buffers (rail
    clocks loaded as in the lane, dcorun.CLOCK_LOAD_F) fed by that current, with the array's 0.2 pF decap and its output conductance
    from the law beside it, vring started at its operating point. The kick is the step of ck0's
    edges at the hand-off (kick_from_edges; > 0: later edges).

    The drive matters down: at ss, with ideal 20 ps edges straight on the array's codes, the
    kick down read -21.2 ps, and -21.3 ps from one run of the whole DCO so driven; through the
    register's output stage it reads -7.3 ps, and -7.5 ps from bench dco_time's deck of the
    whole DCO (its register outputs, the same codes and measure). Up at ss the two drives read
    +77.4 and +72.5 ps (bench dco_time +75.4 ps)."""
    b1, n1 = hand_off_from(band, direction)
    f = law["f_hz"]
    b2, n2 = hand_off_to(f, b1, n1, HAND_OFF[direction][1])
    period = 1 / f[b1, n1]
    t_switch = start + (cycles + 1.5) * period
    tstop = t_switch + settle + (cycles + 1.5) * period
    r0, c0 = dcorun.rowcol(n1)
    r1, c1 = dcorun.rowcol(n2)
    old = {f"b{k}": (b1 >> k) & 1 for k in range(3)}
    new = {f"b{k}": (b2 >> k) & 1 for k in range(3)}
    for k in range(8):
        old[f"r{k}"], old[f"c{k}"], new[f"r{k}"], new[f"c{k}"] = r0[k], c0[k], r1[k], c1[k]
        old[f"p{k}"] = new[f"p{k}"] = 0
    vring0 = float(law["vring_v"][b1, n1])
    run_name = "dco_kick" if direction == "up" else "dco_kick_down"
    # 1. the array: the hand-off 1 ns in, on until the ring run's end
    t_a = 1e-9
    t, i, cpu_a = hand_off_array(folder, header, cells, old, new, vring0, t_a,
                                 t_a + tstop - t_switch + 0.1e-9, name=run_name)
    pwl = shifted_current(t, i, t_a, t_switch)
    # 2. the ring and clock buffers fed by it
    sub = Path(folder) / run_name
    dco = (sub / "hand_off_dco.sp").resolve()
    dco.write_text(source_dco("pwl(" + " ".join(f"{x:.6e} {y:.6e}" for x, y in pwl) + ")",
                              norton=(dcolaw.conductance(law, b2, n2), vring0)))
    lines = [
        f"* Cirlock block run: DCO band hand-off {direction}, band {b1} code {n1} to band {b2}"
        f" code {n2}, the ring fed by the array's current",
        f".include {header}", f".include {cells}", f".include {dco}",
        "vdd vddo 0 {vdd}",
        *[f"v{name} {name} 0 0" for name in LANE_CODES],
        f"vrst rst 0 pwl(0 {{vdd}} {dcorun.T_RELEASE * 1e9:.4g}n {{vdd}}"
        f" {dcorun.T_RELEASE * 1e9 + 0.05:.4g}n 0)",
        "xdco vddo " + " ".join(LANE_CODES) + " rst ck0 ck90 ck180 ck270 0 dco",
        *dcorun.clock_loads("cl"),
        f".ic v(xdco.vring)={vring0:.6g}",
        ".save v(ck0) v(vddo)",
        ".options reltol=1e-4 abstol=1e-12 vntol=1e-7",
        f".tran {tstep * 1e12:.4g}p {tstop:.4e}",
        ".end",
    ]
    done = spice(sub / "dco_kick.sp", "\n".join(lines) + "\n", raw="kick.raw", write_raw=True)
    d = rawfile.read(sub / "kick.raw")
    edges = measurement.crossings(d["time"], d["v(ck0)"], float(np.median(d["v(vddo)"])) / 2)
    edges = edges[edges > start]
    kick = kick_from_edges(edges, t_switch, settle, cycles, ratio=f[b1, n1] / f[b2, n2])
    # the residual step of the codes is in the line after the switch, not in the kick
    return {"kick_s": kick, "from": (b1, n1), "to": (b2, n2), "cpu_s": cpu_a + done.cpu_s}


# ---------------------------------------------------------------------------------------------

# the aperture's bisection: 10 steps of a 10 ps step transient, 0.5 ps (tt 84 ps, ss 123 ps,
# ff 57 ps); at typical the same figure as at a 5 ps step
APERTURE_WINDOW = (-100e-12, 412e-12)


def measure_all(folder, header, cells, corner, ring_noise=False):
    """Every block run at the corner; returns the record for the parameter file and the notes.
    At most three ngspice at a time (SLOTS); the DCO law first, as the clock, aperture and
    hand-off runs wait for it. Each run's CPU is printed as it ends. ring_noise: the ring's
    random-walk constant and the array's flicker below the noisy runs' span as well (dco_rw_c_s
    and dco_flicker_rel; bench model's, the lane bench has no use for them). The model's code
    table and proportional step are the law's, anchored at the lock code by two transients of
    the whole DCO (dco_anchor)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = Path(header).resolve(), Path(cells).resolve()
    notes = {}

    def timed(label, function, *args, **kw):
        result = function(*args, **kw)
        say(f"blockruns: {label} done ({result['cpu_s']:.1f} CPU s)")
        return result

    def clock_job():
        law = law_f.result()
        return timed("clock run", clock_run, folder, header, cells, law["band"], law["n_int"],
                     law=law, start=CLOCK_START, cycles=1, options=" klu")

    def kick_job(direction):
        law = law_f.result()
        kick = timed(f"band hand-off {direction} run", dco_kick, folder, header, cells, law,
                     law["band"], direction)
        say(f"blockruns: hand-off {direction} from band {kick['from'][0]} code {kick['from'][1]}"
            f" to band {kick['to'][0]} code {kick['to'][1]}: kick {kick['kick_s'] * 1e12:+.2f} ps")
        return kick

    def ring_job():
        return timed("ring noise", dco_ring_noise, folder, header, cells, law_f.result())

    def anchor_job():
        anchor = timed("law's anchor in transient", dco_anchor, folder, header, cells,
                       law_f.result())
        say(f"blockruns: at the lock code the transient runs {(anchor['scale'] - 1) * 1e6:+.1f} ppm"
            f" from the law; proportional step {anchor['prop_rel'] * 1e6:.2f} ppm a cell against"
            f" {anchor['law_prop_rel'] * 1e6:.2f} ppm at DC")
        return anchor

    def aperture_job():
        clock = clock_f.result()
        # the aperture with the clock buffer's own edge (a 10-90 % time is 0.8 of a ramp)
        return timed("aperture", slotted, slicerrun.aperture, folder / "aperture", header, cells,
                     edge=clock["edge_10_90_s"] / 0.8, steps=10, window=APERTURE_WINDOW,
                     tstep=10e-12)

    def edge_aperture_job():
        # the edge slicers' instant: the data's own mean crossing through the slicer's offset,
        # with the same clock edge (design review F7)
        clock, pulses, trims = clock_f.result(), front_f.result(), trim_f.result()
        cross = crossing_wave(pulses["victim"], pulses["aggressor"], PULSE_DT,
                              pulses["victim_mid_v"])
        say(f"blockruns: data crossing slope {cross['slope_v_per_s'] * 1e-9:.3f} mV/ps over"
            f" {cross['crossings']} crossings")
        r = timed("edge aperture", slotted, slicerrun.aperture, folder / "edge_aperture", header,
                  cells, edge=clock["edge_10_90_s"] / 0.8, steps=10, window=APERTURE_WINDOW,
                  tstep=10e-12, wave=(cross["tau_s"], cross["wave_v"]), centre=trims["offset_v"],
                  name="slicer_edge_aperture")
        return dict(r, **cross)

    with ThreadPoolExecutor(max_workers=16) as pool:
        say("blockruns: DCO law, pulse responses and calibration leak, slicer trim table, noise")
        law_f = pool.submit(timed, "DCO law", dco_law, folder, header, cells)
        front_f = pool.submit(timed, "pulse and cal leak run", front_run, folder, header, cells)
        trim_f = pool.submit(timed, "trim table", trim_table, folder, header, cells)
        noise_f = pool.submit(timed, "noise", noise_run, folder, header, cells)
        clock_f = pool.submit(clock_job)
        anchor_f = pool.submit(anchor_job)
        kick_f = pool.submit(kick_job, "up")
        kick_down_f = pool.submit(kick_job, "down")
        aperture_f = pool.submit(aperture_job)
        edge_aperture_f = pool.submit(edge_aperture_job)
        ring_f = pool.submit(ring_job) if ring_noise else None
        law, pulses, trims, noise = (f.result() for f in (law_f, front_f, trim_f, noise_f))
        clock, kick, kick_down, aperture = (f.result() for f in (clock_f, kick_f, kick_down_f,
                                                                 aperture_f))
        edge_aperture = edge_aperture_f.result()
        anchor = anchor_f.result()
        ring = ring_f.result() if ring_f else None
    period = clock["period_s"]
    record = {
        "corner": corner,
        "ui_s": UI,
        "pulse_dt_s": PULSE_DT,
        "victim_t0_s": 0.0,
        "victim": pulses["victim"],
        "victim_mid_v": pulses["victim_mid_v"],
        "aggressor_t0_s": 0.0,
        "aggressor": pulses["aggressor"],
        "dco_f_hz": anchor["f_hz"],
        "dco_prop_rel": anchor["prop_rel"],
        "dco_kick_s": kick["kick_s"],
        "dco_kick_down_s": kick_down["kick_s"],
        "dco_kv_per_mv": law["kv_per_mv"],
        "clock_path_s": clock["o0_to_ck0_s"] + aperture["aperture_s"],
        "phase_err_s": [clock["phase_s"][ph] for ph in (0, 90, 180, 270)],
        "slicer_noise_v": noise["slicer_noise_v"],
        "slicer_offset_v": [trims["offset_v"]] * 4,
        "trim_v": trims["trim_v"],
        "cal_leak": pulses["cal_leak"],
        "aperture_s": aperture["aperture_s"],
        "edge_aperture_s": edge_aperture["aperture_s"],
    }
    runs = {"law": law, "front": pulses, "trim": trims, "noise": noise, "clock": clock,
            "kick": kick, "kick_down": kick_down, "aperture": aperture,
            "edge_aperture": edge_aperture, "anchor": anchor}
    if ring is not None:
        record["dco_rw_c_s"] = ring["c_s"]
        record["dco_flicker_rel"] = ringnoise.flicker_record(ring)
        runs["ring_noise"] = ring
        notes["ring"] = ring
    notes.update(period_s=period, duty_s=clock["duty_s"], edge_10_90_s=clock["edge_10_90_s"],
                 lock_band=law["band"], lock_code=law["n_real"], noise_density=noise["density"],
                 t_int_s=noise["t_int_s"], cpu_s=sum(x["cpu_s"] for x in runs.values()),
                 run_cpu_s={name: x["cpu_s"] for name, x in runs.items()},
                 compose_err_v=trims["compose_err_v"], trim_codes=trims["codes_run"],
                 law_codes=law["codes_run"], kick_from=kick["from"], kick_to=kick["to"],
                 kick_down_from=kick_down["from"], kick_down_to=kick_down["to"],
                 crossing_slope=edge_aperture["slope_v_per_s"],
                 crossing_spread=edge_aperture["spread_v_per_s"],
                 crossings=edge_aperture["crossings"], law_prop_rel=law["prop_rel"],
                 anchor_scale=anchor["scale"], anchor_f0=anchor["f0_hz"])
    return record, notes


def measure(folder, header, cells, corner, runs=None):
    """Runs every block run at the corner, writes folder/params.txt and prints the runs' figures;
    returns the file's path. Nothing is kept for another bench: each call simulates what it
    prints."""
    runs = runs or measure_all
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record, notes = runs(folder, header, cells, corner)
    path = write_params(folder / "params.txt", record)
    report(record, notes)
    return path


def report(record, notes):
    p, x = record["victim"], record["aggressor"]
    k = int(np.argmax(np.abs(p)))
    lines = [
        ("pulse_peak_mv", p[k] * 1e3), ("pulse_peak_ps", k * record["pulse_dt_s"] * 1e12),
        ("aggressor_peak_mv", float(np.max(np.abs(x))) * 1e3),
        ("victim_mid_mv", record["victim_mid_v"] * 1e3),
        ("dco_lock_band", notes["lock_band"]), ("dco_lock_code", notes["lock_code"]),
        ("dco_prop_rel_ppm", record["dco_prop_rel"] * 1e6),
        ("dco_prop_rel_dc_ppm", notes["law_prop_rel"] * 1e6),
        ("dco_anchor_freq_mhz", notes["anchor_f0"] * 1e-6),
        ("dco_anchor_less_law_ppm", (notes["anchor_scale"] - 1.0) * 1e6),
        ("dco_kv_ppm_per_mv", record["dco_kv_per_mv"] * 1e6),
        ("dco_kick_ps", record["dco_kick_s"] * 1e12),
        ("dco_kick_down_ps", record["dco_kick_down_s"] * 1e12),
        ("clock_period_ps", notes["period_s"] * 1e12),
        ("clock_path_ps", record["clock_path_s"] * 1e12),
        *[(f"phase_err_{ph}_ps", v * 1e12) for ph, v in zip((0, 90, 180, 270), record["phase_err_s"])],
        *[(f"duty_err_{ph}_ps", notes["duty_s"][ph] * 1e12) for ph in (0, 90, 180, 270)],
        ("clock_edge_10_90_ps", notes["edge_10_90_s"] * 1e12),
        ("aperture_ps", record["aperture_s"] * 1e12),
        ("edge_aperture_ps", record["edge_aperture_s"] * 1e12),
        ("edge_less_data_aperture_ps", (record["edge_aperture_s"] - record["aperture_s"]) * 1e12),
        ("crossing_slope_mv_per_ps", notes["crossing_slope"] * 1e-9),
        ("crossing_slope_spread_mv_per_ps", notes["crossing_spread"] * 1e-9),
        ("crossings", notes["crossings"]),
        ("slicer_noise_uv", record["slicer_noise_v"] * 1e6),
        ("slicer_noise_density_nv", notes["noise_density"] * 1e9),
        ("slicer_t_int_ps", notes["t_int_s"] * 1e12),
        ("slicer_offset_mv", record["slicer_offset_v"][0] * 1e3),
        ("trim_lsb_mv", (record["trim_v"][32] - record["trim_v"][30]) / 2 * 1e3),
        ("trim_pos_mv", record["trim_v"][-1] * 1e3), ("trim_neg_mv", record["trim_v"][0] * 1e3),
        ("trim_max_step_mv", float(np.max(np.diff(record["trim_v"]))) * 1e3),
        ("trim_min_step_mv", float(np.min(np.diff(record["trim_v"]))) * 1e3),
        ("trim_compose_err_mv", notes["compose_err_v"] * 1e3),
        ("trim_codes_run", notes["trim_codes"]),
        ("dco_law_codes_run", notes["law_codes"]),
        ("cal_leak", record["cal_leak"]),
        *(ringnoise.figures(notes["ring"]) if "ring" in notes else []),
        *[(f"blockruns_{name}_cpu_s", cpu) for name, cpu in notes["run_cpu_s"].items()],
        ("blockruns_cpu_s", notes["cpu_s"]),
    ]
    printed = [f"{name} = {value:.6g}" for name, value in lines]
    for line in printed:
        say(line)
    return printed


def main():
    parser = argparse.ArgumentParser(description="Block runs for the Cirlock model")
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--trim-table", metavar="NETLIST",
                        help="by hand: the trim table alone, of the slicer in NETLIST")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    header = Path(os.environ.get("SIGNOFF_HEADER") or ROOT / "build" / "hand" / f"{corner}.spice")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "blockruns" / corner)
    if args.trim_table:
        try:
            trims = trim_table(folder / "trim", header, Path(args.trim_table).resolve())
        except (BlockRunError, RuntimeError, ValueError) as error:
            print(f"blockruns.py: error: {error}", file=sys.stderr)
            sys.exit(1)
        for name, value in trim_figures(trims):
            say(f"{name} = {value:.6g}")
        return
    cells = leaf_cells(folder, os.environ.get("SIGNOFF_NETLIST"))
    try:
        path = measure(folder, header, cells, corner)
    except (BlockRunError, RuntimeError, ValueError) as error:
        print(f"blockruns.py: error: {error}", file=sys.stderr)
        sys.exit(1)
    say(f"blockruns: wrote {path}")


if __name__ == "__main__":
    main()
