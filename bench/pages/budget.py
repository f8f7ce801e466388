#!/usr/bin/env python3
"""Cirlock link budget"""
import argparse
import inspect
import filecmp
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "lib"))
import blockruns  # noqa: E402
import plot_offset  # noqa: E402
import prbs  # noqa: E402

CORNERS = ["tt_027C_1v80", "ss_105C_1v71", "ff_n40C_1v89"]
TT = "tt_027C_1v80"
WORK = ROOT / "build" / "work" / "model"
MODEL = ROOT / "build" / "model" / "cirlock_model"
LIMITS = ROOT / "signoff" / "cirlock.limits.toml"
# The runs: make test's sign-off run when it holds both benches, else this page's own
SIGNOFF_RUN = ROOT / "build" / "signoff" / "cirlock"
BUDGET_RUN = ROOT / "build" / "signoff" / "cirlock.budget"
SIM_COMMAND = ["signoff", "sim", "--out", "build/signoff/cirlock.budget", "signoff/cirlock.toml",
               "model", "offset"]
OFFSET_SAMPLES = 30
PPMS = {"p300": 300, "m300": -300}
MARGIN_BITS = 2e6
RJ_PS = 2.0               # the specification's random jitter, rms
SIGMAS = 7                # noise and random jitter counted at 7 sigma
SCAN_CORNER = "ss_105C_1v71"   # the specification names the slow corner for the eye

# The architecture's allocations (Cirlock architecture, Budgets), mV or ps
ALLOCATION = {"loss_isi": 90, "crosstalk": 15, "offset": 12, "noise": 7, "quad_duty": 20,
              "dither": 60, "wander": 35, "rj": 14, "ring_rms": 3}
WORD_UI = 16              # the ring's walk is budgeted over one word, 16 UI

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ASSIGNMENT = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s*=")


class BudgetError(RuntimeError):
    pass


def say(text):
    print(f"budget: {text}", flush=True)


# ---------------------------------------------------------------------------------------------
# measurement code (tests/test_budget.py)

def figures_of(text, need, where):
    """The `name = number` lines of a log; a garbled one, or a name of `need` missing, raises."""
    out = {}
    for line in text.splitlines():
        if line.startswith("#") or not ASSIGNMENT.match(line):
            continue
        m = VALUE.match(line)
        try:
            value = float(m.group(2)) if m else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise BudgetError(f"{where}: garbled line '{line.strip()}'")
        out[m.group(1)] = value
    missing = [name for name in need if name not in out]
    if missing:
        raise BudgetError(f"{where}: no {', '.join(missing)}")
    return out


def launch_mv():
    """Half the transmitter's differential swing at the line: the bench sources' open-circuit
    level (prbs.pwl) through the driver's 100 ohm into the line's 100 ohm."""
    vhi = inspect.signature(prbs.pwl).parameters["vhi"].default
    return vhi / 2 * 1e3


def pulse_centre(p):
    """Index (fractional) of the pulse's centre: the midpoint of its half-peak crossings, as
    the model takes it."""
    p = np.asarray(p, dtype=float)
    k = int(np.argmax(p))
    if p[k] <= 0:
        raise BudgetError("the victim pulse has no positive peak")
    half = p[k] / 2
    below = np.nonzero(p[:k] <= half)[0]
    after = np.nonzero(p[k:] <= half)[0]
    if len(below) == 0 or len(after) == 0:
        raise BudgetError("the victim pulse does not fall to half its peak on both sides")
    i = below[-1]
    rise = i + (half - p[i]) / (p[i + 1] - p[i])
    j = k + after[0]
    fall = j - 1 + (p[j - 1] - half) / (p[j - 1] - p[j])
    return (rise + fall) / 2


def cursors(p, dt, ui):
    """Main cursor and the sum of |other cursors| at the pulse centre, volts."""
    p = np.asarray(p, dtype=float)
    grid = np.arange(len(p)) * dt
    c = pulse_centre(p) * dt
    main = float(np.interp(c, grid, p))
    others = [c + k * ui for k in range(-int(c // ui), int((grid[-1] - c) // ui) + 1) if k != 0]
    isi = float(sum(abs(np.interp(t, grid, p)) for t in others))
    return main, isi


OPEN_V = 1e-9      # an eye open by less than 1 nV is closed (rounding at a pulse's foot)


def pulse_eye_width(p, dt, ui, step=1e-12):
    """Width (s) of the worst-case eye at 0 V from the pulse alone: the span around the centre
    where the main cursor exceeds the sum of |other cursors|."""
    p = np.asarray(p, dtype=float)
    grid = np.arange(len(p)) * dt
    c = pulse_centre(p) * dt

    def inner(t):
        ks = [k for k in range(-int(len(p) * dt / ui) - 1, int(len(p) * dt / ui) + 2) if k != 0]
        side = sum(abs(np.interp(t + k * ui, grid, p, left=0.0, right=0.0)) for k in ks)
        return np.interp(t, grid, p, left=0.0, right=0.0) - side

    if inner(c) <= OPEN_V:
        return 0.0
    edges = []
    for direction in (-1, 1):
        t = c
        while inner(t + direction * step) > OPEN_V and abs(t - c) < ui:
            t += direction * step
        edges.append(t)
    return edges[1] - edges[0]


def worst(values, key=abs):
    """The entry of `values` largest by key, and its index."""
    values = list(values)
    if not values:
        raise BudgetError("no values to pick the worst of")
    k = max(range(len(values)), key=lambda i: key(values[i]))
    return values[k], k


def vertical_left(main_mv, isi_mv, crosstalk_mv, offset_mv, noise_rms_mv, sigmas=SIGMAS):
    """Half eye left (mV) at the sampling instant: the main cursor less the worst-case ISI,
    crosstalk, residual offset and noise at `sigmas`."""
    for name, x in (("ISI", isi_mv), ("crosstalk", crosstalk_mv), ("offset", offset_mv),
                    ("noise", noise_rms_mv)):
        if x < 0:
            raise BudgetError(f"{name} {x} mV is negative: the budget takes magnitudes")
    return main_mv - isi_mv - crosstalk_mv - offset_mv - sigmas * noise_rms_mv


def timing_left(width_ps, quad_duty_ps, dither_ps, wander_ps, slow_ps, rj_rms_ps, ui_ps,
                sigmas=SIGMAS, mean_ps=0.0, ring_rms_ps=0.0):
    """Eye width left (UI): the pulse's own width less twice each one-sided timing entry, the
    random jitter and the ring's walk over a word at `sigmas`."""
    for name, x in (("quadrature and duty", quad_duty_ps), ("dither", dither_ps),
                    ("wander", wander_ps), ("slow", slow_ps), ("random jitter", rj_rms_ps),
                    ("mean offset", mean_ps), ("ring walk", ring_rms_ps)):
        if x < 0:
            raise BudgetError(f"{name} {x} ps is negative: the budget takes magnitudes")
    spent = quad_duty_ps + mean_ps + dither_ps + wander_ps + slow_ps + sigmas * (rj_rms_ps + ring_rms_ps)
    return (width_ps - 2 * spent) / ui_ps


def ring_word_ps(printed_ps, c_s, ui_s, where):
    """The ring's random walk over a word (ps rms) as bench model printed it, checked against
    the parameter file's constant: sqrt(c 16 UI)."""
    if not (np.isfinite(printed_ps) and printed_ps >= 0 and np.isfinite(c_s) and c_s >= 0):
        raise BudgetError(f"{where}: ring walk {printed_ps} ps, c {c_s} s")
    expected = float(np.sqrt(c_s * WORD_UI * ui_s)) * 1e12
    if abs(printed_ps - expected) > 1e-3 * max(expected, 1e-3):
        raise BudgetError(f"{where}: bench model printed a ring walk of {printed_ps:g} ps a word, the parameter"
                          f" file's c = {c_s:g} s gives {expected:g} ps (not the same run)")
    return printed_ps


def dco_walk_ps(white_ps, flicker_ps, walk_ps, where):
    """The DCO's whole walk over a word (ps rms) as bench model printed it, checked against its
    parts: sqrt(white^2 + flicker^2), the white part from c and the array's flicker."""
    parts = (white_ps, flicker_ps, walk_ps)
    if not all(np.isfinite(x) and x >= 0 for x in parts):
        raise BudgetError(f"{where}: walk {walk_ps} ps from {white_ps} ps white and {flicker_ps} ps flicker")
    expected = float(np.hypot(white_ps, flicker_ps))
    if abs(walk_ps - expected) > 1e-3 * max(expected, 1e-3):
        raise BudgetError(f"{where}: bench model printed a whole walk of {walk_ps:g} ps a word, its parts"
                          f" {white_ps:g} and {flicker_ps:g} ps give {expected:g} ps")
    return walk_ps


def quad_duty_ps(figures):
    """Largest |phase error| of the four clocks plus the largest |duty error|, both in full."""
    phase, _ = worst([figures[f"phase_err_{ph}_ps"] for ph in (0, 90, 180, 270)])
    duty, _ = worst([figures[f"duty_err_{ph}_ps"] for ph in (0, 90, 180, 270)])
    return abs(phase) + abs(duty)


def spec_limit(name, key="min", limits=LIMITS):
    for row in tomllib.loads(Path(limits).read_text()).get("spec", []):
        if row.get("name") == name:
            return float(row[key])
    raise BudgetError(f"{limits} has no row {name} with {key}")


# ---------------------------------------------------------------------------------------------
# the runs

BLOCK_FIGURES = ["pulse_peak_mv", "aggressor_peak_mv", "slicer_noise_uv", "aperture_ps",
                 "blockruns_cpu_s", "model_cpu_s", "trim_lsb_mv", "ring_jitter_ps_word",
                 "array_flicker_ps_word", "dco_walk_ps_word"] + \
    [f"phase_err_{ph}_ps" for ph in (0, 90, 180, 270)] + [f"duty_err_{ph}_ps" for ph in (0, 90, 180, 270)]
MARGIN_FIGURES = ["phase_mean_ps", "phase_rms_ps", "phase_pk_ps", "phase_rj_pk_ps", "dither_bb_rms_ps",
                  "dither_bb_pk_ps", "wander_ds_rms_ps", "wander_ds_pk_ps", "slow_rms_ps", "slow_pk_ps",
                  "split_error_ps", "ber_at_centre", "h_left_ps", "h_right_ps", "h_margin_ui",
                  "v_low_mv", "v_high_mv", "v_half_eye_mv", "scan_decisions", "phase_cycles", "cpu_s"]


def run_logged(args, log, env=None):
    """Runs args with stdout and stderr to log.part; renamed to log when it exits 0."""
    part = log.with_name(log.name + ".part")
    start = time.time()
    with open(part, "w") as out:
        done = subprocess.run(args, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise BudgetError(f"{' '.join(map(str, args))} exited {done.returncode}; see {part}")
    part.rename(log)
    return time.time() - start


def complete(run):
    """Whether the run holds bench model at the three corners and the offset row's samples."""
    model = all((run / "spec" / "model" / c / name).exists() for c in CORNERS
                for name in ("params.txt", "command.log"))
    offset = all((run / "spec" / "offset" / f"{TT}_sample_{k}" / "command.log").exists()
                 for k in range(1, OFFSET_SAMPLES + 1))
    return model and offset


def sign_off_run(cores):
    """make test's sign-off run, or this page's own through signoff sim (both benches, every
    corner of their rows: the model at three, the offset's 30 samples at typical)."""
    for run in (SIGNOFF_RUN, BUDGET_RUN):
        if complete(run):
            say(f"bench model and the offset samples from {run}")
            return run
    say(f"{' '.join(SIM_COMMAND)} on {cores} cores")
    log = ROOT / "build" / "work" / "budget" / "signoff_sim.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        run_logged(SIM_COMMAND[:2] + ["-j", str(cores)] + SIM_COMMAND[2:], log)
    except BudgetError as error:
        # a failed row still leaves its figures: the page lists a failed sample as a miss
        say(f"signoff sim: {error}")
    if not complete(BUDGET_RUN):
        raise BudgetError(f"{BUDGET_RUN.relative_to(ROOT)} lacks a model corner or an offset sample")
    return BUDGET_RUN


def model_bench(run, corner):
    """The corner's parameter file and bench model's log from the run, into the budget's folder."""
    source, folder = run / "spec" / "model" / corner, WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    for name, to in (("params.txt", "params.txt"), ("command.log", "model.log")):
        if not (folder / to).exists() or not filecmp.cmp(source / name, folder / to, shallow=False):
            shutil.copy2(source / name, folder / to)


def margin_case(corner, label):
    """The model's margin case at the corner and offset, run every time: no earlier output is
    read."""
    folder = WORK / corner
    log, csv = folder / f"margin_{label}.txt", folder / f"margin_{label}.csv"
    params = folder / "params.txt"
    say(f"{corner}: model margin case at {PPMS[label]:+d} ppm, {MARGIN_BITS:.0e} bits")
    run_logged([str(MODEL), str(params), "margin", "--ppm", str(PPMS[label]), "--bits", f"{MARGIN_BITS:.0f}",
                "--rj-ps", str(RJ_PS), "--csv", str(csv)], log)


def read_offset(run):
    """Worst residual of the 30 samples (mV), its sample, and the slicer netlist's kind; a
    sample without figures fails the entry."""
    samples = plot_offset.read_run(run, TT, OFFSET_SAMPLES)
    failed = [s for s in samples if not s["figures"]]
    if failed:
        raise BudgetError(f"offset: {len(failed)} of {OFFSET_SAMPLES} samples gave no figures "
                          f"(first: sample {failed[0]['sample']}: {failed[0]['why']})")
    source, netlist = plot_offset.netlist_source(run)
    residual, k = worst([s["figures"]["residual_mv"] for s in samples])
    kind = "extracted slicer" if source.startswith("extracted") else "schematic"
    return {"run": Path(run), "residual_mv": abs(residual), "sample": samples[k]["sample"], "source": source, "kind": kind,
            "netlist": netlist, "raw_sigma_mv": float(np.std([s["figures"]["raw_mv"] for s in samples], ddof=1))}


def read_corner(corner):
    folder = WORK / corner
    params_path, log = folder / "params.txt", folder / "model.log"
    for path in (params_path, log):
        if not path.exists():
            raise BudgetError(f"{corner}: {path} is missing")
    try:
        params = blockruns.read_params(params_path)
    except ValueError as error:
        raise BudgetError(f"{corner}: {params_path}: {error}")
    for name in ("victim", "aggressor", "pulse_dt_s", "ui_s", "slicer_noise_v", "dco_rw_c_s", "corner"):
        if name not in params:
            raise BudgetError(f"{corner}: {params_path} has no {name}")
    if params["corner"] != corner:
        raise BudgetError(f"{corner}: {params_path} is for {params['corner']}")
    blocks = figures_of(log.read_text(errors="replace"), BLOCK_FIGURES, str(log))
    margins = {label: figures_of((folder / f"margin_{label}.txt").read_text(errors="replace"),
                                 MARGIN_FIGURES, str(folder / f"margin_{label}.txt")) for label in PPMS}
    return params, blocks, margins


def corner_budget(corner, params, blocks, margins, offset, eye_mv, width_ui):
    """Every entry at the corner: (key, label, value, unit, allocation or limit, fails)."""
    dt, ui = float(params["pulse_dt_s"][0]), float(params["ui_s"][0])
    main, isi = cursors(params["victim"], dt, ui)
    main_mv, isi_mv = main * 1e3, isi * 1e3
    launch = launch_mv()
    xtalk_mv = float(np.max(np.abs(params["aggressor"]))) * 1e3
    noise_mv = float(params["slicer_noise_v"][0]) * 1e3
    qd = quad_duty_ps(blocks)
    pick = {}
    for name in ("dither_bb_pk_ps", "wander_ds_pk_ps", "slow_pk_ps"):
        value, k = worst([margins[label][name] for label in PPMS])
        pick[name] = (value, list(PPMS)[k])
    mean_ps, _ = worst([margins[label]["phase_mean_ps"] for label in PPMS])
    white = ring_word_ps(blocks["ring_jitter_ps_word"], float(params["dco_rw_c_s"][0]), ui, corner)
    ring = dco_walk_ps(white, blocks["array_flicker_ps_word"], blocks["dco_walk_ps_word"], corner)
    width_ps = pulse_eye_width(params["victim"], dt, ui) * 1e12
    v_left = vertical_left(main_mv, isi_mv, xtalk_mv, offset["residual_mv"], noise_mv)
    t_left = timing_left(width_ps, qd, pick["dither_bb_pk_ps"][0], pick["wander_ds_pk_ps"][0],
                         pick["slow_pk_ps"][0], RJ_PS, ui * 1e12, mean_ps=abs(mean_ps), ring_rms_ps=ring)
    h_scan, _ = worst([margins[label]["h_margin_ui"] for label in PPMS], key=lambda x: -x)
    v_scan, _ = worst([margins[label]["v_half_eye_mv"] for label in PPMS], key=lambda x: -x)
    loss_isi = launch - main_mv + isi_mv
    rows = [
        ("launch", "launch, half swing", launch, "mV", None),
        ("main", "main cursor at the sampler (launch less loss)", main_mv, "mV", None),
        ("isi", "ISI, sum of the other cursors", -isi_mv, "mV", None),
        ("loss_isi", "loss and ISI (launch less main cursor, plus ISI)", -loss_isi, "mV",
         -ALLOCATION["loss_isi"]),
        ("crosstalk", "crosstalk, aggressor's peak", -xtalk_mv, "mV", -ALLOCATION["crosstalk"]),
        ("offset", "residual offset after trim, worst of 30", -offset["residual_mv"], "mV",
         -ALLOCATION["offset"]),
        ("noise_rms", "sampler noise, rms", noise_mv, "mV", None),
        ("noise", f"sampler noise, {SIGMAS} sigma", -SIGMAS * noise_mv, "mV", -ALLOCATION["noise"]),
        ("v_left", "half eye left", v_left, "mV", eye_mv / 2),
        ("width", "pulse eye width at 0 V (ISI alone)", width_ps / (ui * 1e12), "UI", None),
        ("quad_duty", "quadrature and duty error", qd, "ps", ALLOCATION["quad_duty"]),
        ("mean", "data instant's mean offset from the pulse centre",
         abs(mean_ps), "ps", None),
        ("dither", "bang-bang dither",
         pick["dither_bb_pk_ps"][0], "ps", ALLOCATION["dither"]),
        ("wander", "delta-sigma wander",
         pick["wander_ds_pk_ps"][0], "ps", ALLOCATION["wander"]),
        ("slow", "slow rest of the loop's phase (not split)", pick["slow_pk_ps"][0], "ps", None),
        ("rj", f"random jitter, {SIGMAS} sigma of {RJ_PS:g} ps rms", SIGMAS * RJ_PS, "ps", ALLOCATION["rj"]),
        ("ring_rms", "DCO's whole walk over a word (white and the array's flicker), rms", ring, "ps",
         ALLOCATION["ring_rms"]),
        ("ring", f"DCO's whole walk over a word, {SIGMAS} sigma", SIGMAS * ring, "ps", None),
        ("t_left", "eye width left", t_left, "UI", width_ui),
        ("scan_v", "model scan: half eye at 1e-7", v_scan, "mV",
         eye_mv / 2),
        ("scan_h", "model scan: eye width at 1e-7", h_scan, "UI",
         width_ui),
    ]
    out = []
    for key, label, value, unit, bound in rows:
        if bound is None:
            fails = False
        elif key in ("v_left", "t_left", "scan_v", "scan_h"):
            fails = value < bound
        elif bound < 0:
            fails = value < bound
        else:
            fails = value > bound
        out.append((key, label, value, unit, bound, fails))
    return out


# ---------------------------------------------------------------------------------------------
# the page

SOURCES = {
    "launch": ("bench source", "the block runs' transmitters (prbs.pwl, driver 100 ohm into 100 ohm)"),
    "main": ("schematic", "block runs' pulse run (front run) in bench `model`"),
    "isi": ("schematic", "block runs' pulse run: |cursors| one UI apart from the pulse centre, the main one apart"),
    "loss_isi": ("schematic", "block runs' pulse run"),
    "noise_rms": ("schematic", "block runs' noise run"),
    "crosstalk": ("schematic", "block runs' pulse run, the aggressor's isolated bit"),
    "offset": ("extracted slicer", "bench `offset`, 30 samples, at tt_027C_1v80 only"),
    "noise": ("schematic", "block runs' noise run"),
    "v_left": ("sum", "main cursor less ISI, crosstalk, offset and noise at 7 sigma"),
    "width": ("schematic", "block runs' pulse run, peak distortion at 0 V"),
    "quad_duty": ("schematic", "block runs' clock run: largest phase error plus largest duty error"),
    "mean": ("model", "margin case, D0's instant less the pulse centre, mean over the run; worse of +/-300 ppm"),
    "dither": ("model", "margin case, proportional path's phase less its 64-word moving mean, peak; worse of +/-300 ppm"),
    "wander": ("model", "margin case, fine code's phase less its 64-word moving mean, peak; worse of +/-300 ppm"),
    "slow": ("model", "margin case, the paths' and the ring walk's moving means together, peak; worse of +/-300 ppm"),
    "rj": ("specification", "2 ps rms on every sampling instant"),
    "ring_rms": ("schematic", "block runs' ring noise run, as bench `model` prints it (dco_walk_ps_word): sqrt(c 16 ns + array_flicker_ps_word^2), c = dco_rw_c_s"),
    "ring": ("schematic", "the same at 7 sigma: the walk within a word, before the loop's next update"),
    "t_left": ("sum", "pulse eye width less twice each timing entry"),
    "scan_v": ("model", "margin case, estimated error rate against an extra slicer offset; worse of +/-300 ppm"),
    "scan_h": ("model", "margin case, estimated error rate against an extra data phase; worse of +/-300 ppm"),
}


def fmt(value, unit):
    if unit == "UI":
        return f"{value:.3f} UI"
    digits = 2 if abs(value) < 10 else 1
    return f"{value:+.{digits}f} {unit}" if unit == "mV" and value < 0 else f"{value:.{digits}f} {unit}"


def bound_text(key, bound, unit):
    if bound is None:
        return ""
    if key in ("v_left", "scan_v", "t_left", "scan_h"):
        return f"min {bound:g} {unit}"
    return f"{bound:+g} {unit}" if bound < 0 else f"max {bound:g} {unit}"


def scan_centre(figures):
    """Midpoint of the bathtub's edges at the level (ps): the eye's centre as the scan sees it."""
    return (figures["h_left_ps"] + figures["h_right_ps"]) / 2


DRAWN_LABELS = {"slicer": "slicer", "dco_ring": "DCO ring", "clkbuf": "clock buffer"}


def blocks_kind(offset):
    """The block runs' source: the blocks' schematics, with the blocks that the model run's own
    netlist (cells.spice of bench model at typical) says were extracted."""
    cells = Path(offset["run"]) / "spec" / "model" / TT / "cells.spice"
    if not cells.exists():
        raise BudgetError(f"{cells} is missing, so the block runs' netlist is unknown")
    text = cells.read_text(errors="replace")
    drawn = [label for cell, label in DRAWN_LABELS.items() if f"* {cell}, extracted" in text]
    if not drawn:
        return "schematic"
    names = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return f"schematic, {names} extracted"


def run_name(offset):
    path = Path(offset["run"])
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def page(tables, offset, commit, runs, cpu, scan_png, eye_mv, width_ui):
    corners = list(tables)
    lines = [
        "# Cirlock link budget",
        "",
        f"Generated by `make budget` (`bench/pages/budget.py`) on commit {commit}; do not edit it by hand.",
        "",
        "The budget takes the eye at the sampler input apart into what closes it, from the runs",
        "named under each entry, at the three corners. Vertical entries are in mV of the half eye,",
        "timing entries in ps on one side of the sampling instant. Each entry stands against the",
        "allocation of Cirlock architecture, Budgets; what is left of the eye stands against the",
        f"specification's eye of {eye_mv:g} mV ({eye_mv / 2:g} mV half eye) and {width_ui:g} UI. An entry",
        "over its allocation or a margin under its limit reads FAIL. The vertical entries add",
        "linearly, as do the timing entries, so the budget is a worst case.",
        "",
        "| entry | " + " | ".join(corners) + " | allocation or limit | source |",
        "|---|" + "---|" * len(corners) + "---|---|",
    ]
    first = tables[corners[0]]
    for i, (key, label, _, unit, bound, _) in enumerate(first):
        cells = []
        for c in corners:
            _, _, value, _, _, fails = tables[c][i]
            cells.append(fmt(value, unit) + (" FAIL" if fails else ""))
        source = blocks_kind(offset) if SOURCES[key][0] == "schematic" else SOURCES[key][0]
        if key == "offset":
            source = f"{offset['kind']}, the tt figure at every corner"
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {bound_text(key, bound, unit)} | {source} |")
    fails = [(c, row[1]) for c in corners for row in tables[c] if row[5]]
    lines += [
        "",
        ("Failing entries: " + "; ".join(f"{label} at {c}" for c, label in fails) + ".") if fails
        else "No entry fails.",
        "",
        "## Where each entry comes from",
        "",
        "| entry | source | run |",
        "|---|---|---|",
    ]
    for key, label, *_ in first:
        kind = offset["kind"] if key == "offset" else \
            blocks_kind(offset) if SOURCES[key][0] == "schematic" else SOURCES[key][0]
        lines.append(f"| {label} | {kind} | {SOURCES[key][1]} |")
    lines += [
        "",
        f"The block runs are bench `model`'s in the sign-off run `{run_name(offset)}`, on the",
        f"blocks' SPICE with the slicer's {offset['source']} ({offset['netlist']}); the offset is",
        "the same run's bench `offset`, the row's 30 mismatch samples at tt_027C_1v80",
        f"alone: its worst residual, {offset['residual_mv']:.2f} mV (sample {offset['sample']}; raw",
        f"sigma {offset['raw_sigma_mv']:.2f} mV), stands for the other corners, where no offset run",
        "was made. The model's entries come from its `margin` case on each corner's parameter file:",
        "after training at +300 and -300 ppm it records 2x10^6 bits, and the worse of the two runs",
        "is entered. The data sampling instant's phase is split by the DCO's period, cycle by cycle:",
        "the proportional cells' share of each period is the bang-bang path, the ring's random walk",
        "its own, and the rest against two transmitted bits is the fine code's (the delta-sigma's",
        "dither and the integral path). Each path's phase less its moving mean over 64 words is its",
        "dither; the moving means together are the slow rest, which the model cannot split. A bounded",
        "dither's peak over the run stands for its spread at 10^-7. The margin case runs with the",
        "ring's random walk in, so the loop's answer to it is in these entries; the ring's own",
        "entry adds the walk within one word at 7 sigma on top, which makes the sum a worst case.",
        "",
        "## Sampling phase (model)",
        "",
        "| figure | " + " | ".join(f"{c} {lab}" for c in corners for lab in ("+300", "-300")) + " |",
        "|---|" + "---|" * (2 * len(corners)),
    ]
    for name, what in (("phase_mean_ps", "mean against the pulse centre, ps"),
                       ("phase_rms_ps", "rms about the mean, ps"),
                       ("phase_pk_ps", "peak about the mean, ps"),
                       ("phase_rj_pk_ps", "peak with the random jitter, ps"),
                       ("dither_bb_rms_ps", "bang-bang dither rms, ps"),
                       ("dither_bb_pk_ps", "bang-bang dither peak, ps"),
                       ("wander_ds_rms_ps", "delta-sigma wander rms, ps"),
                       ("wander_ds_pk_ps", "delta-sigma wander peak, ps"),
                       ("slow_pk_ps", "slow rest peak, ps"),
                       ("scan_centre_ps", "centre of the bathtub at 1e-7, ps"),
                       ("h_left_ps", "phase at 1e-7, early side, ps"),
                       ("h_right_ps", "phase at 1e-7, late side, ps"),
                       ("v_low_mv", "extra offset at 1e-7, low side, mV"),
                       ("v_high_mv", "extra offset at 1e-7, high side, mV")):
        cells = [f"{scan_centre(runs[c][lab]) if name == 'scan_centre_ps' else runs[c][lab][name]:.1f}"
                 for c in corners for lab in PPMS]
        lines.append(f"| {what} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Margin scan (model)",
        "",
        f"![margin scan]({scan_png})",
        "",
        f"The scan is at {SCAN_CORNER}, the corner the specification names for the eye. It is a",
        "bathtub (estimated error rate against an extra phase of the two data slicers) beside the",
        "same rate against an extra offset of the data slicers, both estimated over the recorded",
        "decisions: each decision's error probability is a Gaussian tail in the slicer noise and",
        "in the random jitter through the slope of v(t) at its instant, with its slicer's offset",
        "left after trim. The edge slicers, and so the loop, are not moved by either scan. The",
        "margins are read where the rate crosses 10^-7, the level of the specification's lock row",
        "(no errors over 10^7 bits). Rates from the model are estimates at 2 ps rms random jitter,",
        "the ring's random walk of the parameter file and the corner's slicer noise from the block",
        "runs' noise run.",
        "",
        "## Runs",
        "",
        "| run | command | CPU |",
        "|---|---|---|",
    ]
    for c in corners:
        lines.append(f"| block runs and model, {c} | bench `model` in `{run_name(offset)}` | "
                     f"{cpu[c]['blocks']:.0f} s and {cpu[c]['model']:.0f} s |")
        lines.append(f"| margin case, {c} | `cirlock_model params.txt margin --ppm +/-300 --bits 2e6` | "
                     f"{cpu[c]['margin']:.0f} s (two runs) |")
    lines.append(f"| offset, tt_027C_1v80 | bench `offset` in `{run_name(offset)}` | {cpu['offset']:.0f} s (30 samples) |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="corners run side by side")
    parser.add_argument("--md", type=Path, default=ROOT / "doc" / "budget.md")
    parser.add_argument("--png", type=Path, default=ROOT / "doc" / "margin_scan.png")
    args = parser.parse_args()
    start = time.time()
    if not MODEL.exists():
        raise BudgetError(f"no model at {MODEL}: make model")

    run = sign_off_run(max(1, args.jobs))
    for c in CORNERS:
        model_bench(run, c)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = [pool.submit(margin_case, c, label) for c in CORNERS for label in PPMS]
        for future in jobs:
            future.result()

    offset = read_offset(run)
    eye_mv, width_ui = spec_limit("eye_height"), spec_limit("eye_width")
    tables, runs, cpu = {}, {}, {}
    for c in CORNERS:
        params, blocks, margins = read_corner(c)
        tables[c] = corner_budget(c, params, blocks, margins, offset, eye_mv, width_ui)
        runs[c] = margins
        cpu[c] = {"blocks": blocks["blockruns_cpu_s"], "model": blocks["model_cpu_s"],
                  "margin": sum(m["cpu_s"] for m in margins.values())}
        for key, label, value, unit, bound, fails in tables[c]:
            print(f"budget_{key}_{c.split('_')[0]} = {value:.6g}" + ("   # FAIL" if fails else ""),
                  flush=True)
    cpu["offset"] = sum(s["figures"]["cpu_s"] for s in plot_offset.read_run(run, TT, OFFSET_SAMPLES))

    import plot_margin  # noqa: E402
    csvs = {PPMS[label]: WORK / SCAN_CORNER / f"margin_{label}.csv" for label in PPMS}
    title = (f"model margin case at {SCAN_CORNER}, {MARGIN_BITS:.0e} bits after training, estimates at "
             f"{RJ_PS:g} ps rms jitter; block runs of {run_name(offset)} ({blocks_kind(offset)}); commit {plot_offset.describe_commit()}")
    plot_margin.plot(csvs, args.png, title)
    rel_png = args.png.name if args.png.parent == args.md.parent else str(args.png)
    args.md.write_text(page(tables, offset, plot_offset.describe_commit(), runs, cpu, rel_png, eye_mv, width_ui))
    say(f"wrote {args.md} and {args.png}")
    fails = [(c, row[1]) for c in CORNERS for row in tables[c] if row[5]]
    for c, label in fails:
        say(f"FAIL {label} at {c}")
    say(f"done in {time.time() - start:.0f} s wall")
    return 1 if fails else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, OSError, ValueError, KeyError) as error:
        print(f"budget.py: error: {error}", file=sys.stderr)
        sys.exit(1)
