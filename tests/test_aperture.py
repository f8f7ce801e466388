#!/usr/bin/env python3
"""Tests of the slicer's sampling instants"""
import sys
import tempfile
from pathlib import Path

import checks

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "bench" / "lib")]
import blockruns  # noqa: E402
import slicerrun  # noqa: E402
import spicerun  # noqa: E402

SAMPLER = ROOT / "tests" / "cases" / "sampling_slicer.sp"
EDGE = 40e-12
WINDOW = (-100e-12, 412e-12)
STEPS = 12                         # 0.125 ps at the end of the bisection
SLOPE = 0.5e9                      # 0.5 mV/ps: the +/-130 mV ramp lasts 520 ps, over all of w
TOL = 0.5e-12


def triangle(sa, sb):
    """Mean and median of the synthetic sampler's triangular w (zero at 0, peak at sa, zero at
    sb), relative to the clock crossing."""
    mean = (sa + sb) / 3
    median = sb - np.sqrt(sb * (sb - sa) / 2) if sa < sb / 2 else np.sqrt(sb * sa / 2)
    return mean, median


def instant(sa, sb, slope=None, centre=0.0, tck=None, cells=SAMPLER, wave=None):
    """The aperture deck on the synthetic sampler: its instant in seconds."""
    tck = slicerrun.TD + slicerrun.PERIOD + EDGE / 2 if tck is None else tck
    with tempfile.TemporaryDirectory() as tmp:
        header = Path(tmp) / "header.spice"
        header.write_text(f".param vdd=1.8\n.param stck={tck:.9e}\n.param sa={sa:.6e}\n"
                          f".param sb={sb:.6e}\n")
        r = slicerrun.aperture(tmp, header, cells, steps=STEPS, window=WINDOW, edge=EDGE,
                               slope=slope, centre=centre, wave=wave)
    assert r["runs"] == STEPS + 2 and r["clk_to_q_s"] > 0, r
    return r["aperture_s"]


def test_step_gives_median_ramp_gives_mean():
    # a long tail after the peak (a StrongARM's), then the mirror: a long lead before it
    for sa, sb in ((20e-12, 220e-12), (200e-12, 220e-12)):
        mean, median = triangle(sa, sb)
        assert abs(mean - median) > 8e-12, (mean, median)
        step = instant(sa, sb)
        ramp = instant(sa, sb, slope=SLOPE)
        checks.close(step, median, TOL, f"step on w({sa:g}, {sb:g}) at its median")
        checks.close(ramp, mean, TOL, f"ramp on w({sa:g}, {sb:g}) at its mean")
        # the ramp is later than the step with a tail after the peak, earlier with one before
        assert np.sign(ramp - step) == np.sign(mean - median), (ramp, step)


def test_instant_follows_the_clock():
    mean, median = triangle(20e-12, 220e-12)
    tck = slicerrun.TD + slicerrun.PERIOD + EDGE / 2 + 30e-12
    checks.close(instant(20e-12, 220e-12, slope=SLOPE, tck=tck), mean + 30e-12, TOL,
                 "a sampler 30 ps later")


def test_ramp_centre_is_the_offset():
    # the synthetic sampler flips at zero: a ramp centred 10 mV below it crosses zero 20 ps
    # after its midpoint at 0.5 mV/ps, so the midpoint found is 20 ps before the mean, and the
    # mirror; centred on the flip, the ramp finds the mean itself
    mean, _ = triangle(20e-12, 220e-12)
    for centre, shift in ((-10e-3, -20e-12), (10e-3, 20e-12)):
        checks.close(instant(20e-12, 220e-12, slope=SLOPE, centre=centre), mean + shift, TOL,
                     f"a ramp centred {centre * 1e3:+g} mV from the flip")


def test_bad_slope_or_window_fails():
    for slope in (0.0, -1e9, float("nan"), float("inf")):
        checks.raises(ValueError, instant, 20e-12, 220e-12, slope=slope)
    checks.raises(ValueError, instant, 20e-12, 220e-12, slope=SLOPE, centre=0.2)
    # a ramp so slow that it reaches back to the first decision
    checks.raises(ValueError, instant, 20e-12, 220e-12, slope=0.1e9)


def test_sampler_that_never_flips_fails():
    # w placed 10 ns after the window: the decision never changes and q never rises
    checks.raises(RuntimeError, instant, 20e-12, 220e-12, slope=SLOPE, tck=10e-9)


def test_missing_or_garbled_cells_fail():
    with tempfile.TemporaryDirectory() as tmp:
        cells = Path(tmp) / "cells.sp"
        cells.write_text("* no slicer here\n")
        checks.raises(RuntimeError, instant, 20e-12, 220e-12, cells=cells)
        checks.raises(RuntimeError, instant, 20e-12, 220e-12, cells=Path(tmp) / "missing.sp")


def test_printed_values_checked():
    good = {"aperture": 8e-11, "clk_to_q": 1e-10, "bracket_bad": 0, "runs": 14}
    r = slicerrun.instant_from(dict(good), WINDOW)
    assert r == {"aperture_s": 8e-11, "clk_to_q_s": 1e-10, "runs": 14}, r
    for name in good:
        values = dict(good)
        del values[name]
        checks.raises(RuntimeError, slicerrun.instant_from, values, WINDOW)
    for bad in (dict(good, bracket_bad=1), dict(good, clk_to_q=0.0)):
        checks.raises(RuntimeError, slicerrun.instant_from, bad, WINDOW)
    # a garbled line is not read as a value, so the value is missing
    log = "aperture = 8e-11 s\nclk_to_q = 1e-10\nbracket_bad = 0\nruns = 14\n"
    checks.raises(RuntimeError, slicerrun.instant_from, spicerun.values_of(log), WINDOW)


# the data's crossing slope

def trapezoid(h, tr, dt=5e-12, ui=1e-9, span=3e-9):
    """A lone 1 of NRZ with linear edges of tr between levels -h and +h: h (r(t) - r(t - ui))."""
    t = np.arange(0, span, dt)
    r = np.clip((t - 200e-12) / tr, 0, 1)
    r_late = np.clip((t - 200e-12 - ui) / tr, 0, 1)
    return h * (r - r_late)


def test_crossing_wave_known_answer():
    quiet = np.zeros(4)
    for h, tr in ((0.1, 100e-12), (0.2, 100e-12), (0.1, 50e-12)):
        s = blockruns.crossing_wave(trapezoid(h, tr), quiet, 5e-12)
        checks.close(s["slope_v_per_s"], 2 * h / tr, 0.01 * 2 * h / tr, f"slope of h {h}, tr {tr}")
        assert s["spread_v_per_s"] < 0.01 * 2 * h / tr and s["crossings"] > 40, s
        # the mean rising crossing: the linear edge, then the levels
        want = np.clip(s["tau_s"] * 2 * h / tr, -h, h)
        assert np.max(np.abs(s["wave_v"] - want)) < 0.01 * h, np.max(np.abs(s["wave_v"] - want))
        checks.close(s["tau_s"][-1], 450e-12, 1e-15, "the wave's span")
    # a mid level inside the swing moves the crossings, not the slope of a linear edge
    s = blockruns.crossing_wave(trapezoid(0.1, 100e-12), quiet, 5e-12, mid=0.03)
    checks.close(s["slope_v_per_s"], 2e9, 0.02e9, "slope with a mid level")
    checks.close(float(np.interp(0.0, s["tau_s"], s["wave_v"])), 0.0, 1e-3, "zero at tau 0")


def test_crossing_wave_garbled_fails():
    quiet = np.zeros(4)
    p = trapezoid(0.1, 100e-12)
    checks.raises(ValueError, blockruns.crossing_wave, np.where(np.arange(p.size) == 9, np.nan, p),
                  quiet, 5e-12)
    checks.raises(ValueError, blockruns.crossing_wave, p[:1], quiet, 5e-12)
    checks.raises(ValueError, blockruns.crossing_wave, p, quiet, 0.0)
    # no eye: a mid level beyond the swing, or no pulse at all
    checks.raises(ValueError, blockruns.crossing_wave, p, quiet, 5e-12, mid=0.2)
    checks.raises(ValueError, blockruns.crossing_wave, np.zeros(600), quiet, 5e-12)


def weighted_root(sa, sb, tau, wave):
    """Where the triangular w's weighting of the wave, placed at x, is zero (numerically)."""
    t = np.linspace(0, sb, 4001)
    mean, _ = triangle(sa, sb)
    w = np.where(t < sa, 2 * t / (sa * sb), 2 * (sb - t) / (sb * (sb - sa)))

    def weighted(x):
        return np.trapezoid(w * np.interp(t - x, tau, wave), t)

    lo, hi = -100e-12, 400e-12
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if weighted(mid) > 0 else (lo, mid)
    return (lo + hi) / 2


def test_data_crossing_lies_between_median_and_mean():
    # the data's own crossing: a 100 ps linear edge between +/-100 mV, shorter than w's tail,
    # decides between the step's median and the ramp's mean, where the weighting says
    s = blockruns.crossing_wave(trapezoid(0.1, 100e-12), np.zeros(4), 5e-12)
    sa, sb = 20e-12, 220e-12
    mean, median = triangle(sa, sb)
    want = weighted_root(sa, sb, s["tau_s"], s["wave_v"])
    assert median + 1e-12 < want < mean - 1e-12, (median, want, mean)
    got = instant(sa, sb, wave=(s["tau_s"], s["wave_v"]))
    checks.close(got, want, TOL, "the data's crossing on w")


def test_garbled_wave_fails():
    tau = np.array([-1e-10, 0.0, 1e-10])
    for wave in ((tau, np.array([0.1, 0.0, -0.1])),          # falls
                 (tau[::-1], np.array([-0.1, 0.0, 0.1])),    # times fall
                 (tau, np.array([-0.1, np.nan, 0.1])),
                 (tau, np.array([-0.1, 0.1])),
                 (tau + 2e-10, np.array([-0.1, 0.0, 0.1]))):  # its zero is not at tau = 0
        checks.raises(ValueError, instant, 20e-12, 220e-12, wave=wave)
