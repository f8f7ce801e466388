#!/usr/bin/env python3
"""Tests of the ring noise block run's measurement code"""
import math
import sys
import tempfile
import threading
from pathlib import Path

import checks

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "bench" / "lib"), str(ROOT / "bench" / "pages")]
import ringnoise  # noqa: E402
import spicerun  # noqa: E402

T = 2e-9


def walk_runs(c, runs, periods, seed, drift=0.0, white=0.0, tau_c=0.0):
    """Synthetic edge times: reference k T; each run's error a random walk of c (s) sampled at
    the edges, plus a drift (s a period), white edge noise (s rms), and, with tau_c, the walk's
    rate low-passed with that time constant (vring's memory)."""
    rng = np.random.default_rng(seed)
    reference = T * np.arange(periods + 1)
    out = []
    for _ in range(runs):
        if tau_c:
            fine = 20
            dt = T / fine
            rate = rng.normal(0.0, math.sqrt(c / dt), periods * fine)
            a = math.exp(-dt / tau_c)
            y = np.zeros_like(rate)
            for k in range(1, len(rate)):
                y[k] = a * y[k - 1] + (1 - a) * rate[k]
            x = np.concatenate([[0.0], np.cumsum(y * dt)])[::fine]
        else:
            x = np.concatenate([[0.0], np.cumsum(rng.normal(0.0, math.sqrt(c * T), periods))])
        x = x + drift * np.arange(periods + 1) + rng.normal(0.0, white, periods + 1)
        out.append(reference + x)
    return out, reference


# the noise sources' variance against their density

def test_white_samples_variance_is_s_over_2dt():
    rng = np.random.default_rng(5)
    s, dt = 4e-23, 20e-12
    x = ringnoise.white_samples(rng, 200000, dt, s)
    checks.close(np.var(x) / (s / (2 * dt)), 1.0, 0.01, "sample variance over S/(2 dt)")


def test_white_samples_low_frequency_density():
    """The PWL's mean over windows of T has the variance S / (2 T) of white noise of density S,
    and its periodogram at low frequency reads S; a source sized S / dt would read 2 S."""
    rng = np.random.default_rng(6)
    s, dt, n = 1e-22, 20e-12, 400000
    x = ringnoise.white_samples(rng, n, dt, s)
    window = 200
    # the PWL's integral over a window of `window` steps is the trapezoid of its samples
    means = np.array([np.trapezoid(x[k:k + window + 1], dx=dt) / (window * dt)
                      for k in range(0, n - window, window)])
    checks.close(np.var(means) / (s / (2 * window * dt)), 1.0, 0.06,
                 "window means' variance over S/(2T)")
    seg = 4000
    spectra = [np.abs(np.fft.rfft(x[k:k + seg])) ** 2 * 2 * dt / seg
               for k in range(0, n - seg + 1, seg)]
    low = float(np.mean(np.mean(spectra, axis=0)[1:40]))
    checks.close(low / s, 1.0, 0.05, "one-sided density at low frequency over S")
    wrong = rng.normal(0.0, math.sqrt(s / dt), n)
    spectra = [np.abs(np.fft.rfft(wrong[k:k + seg])) ** 2 * 2 * dt / seg
               for k in range(0, n - seg + 1, seg)]
    assert float(np.mean(np.mean(spectra, axis=0)[1:40])) / s > 1.8


def test_white_samples_refuse_nonsense():
    rng = np.random.default_rng(1)
    checks.raises(ValueError, ringnoise.white_samples, rng, 100, 0.0, 1e-22)
    checks.raises(ValueError, ringnoise.white_samples, rng, 100, 2e-11, float("nan"))
    checks.raises(ValueError, ringnoise.white_samples, rng, 1, 2e-11, 1e-22)


# the array's source synthesised from its measured density

def mirror_like(f):
    """A density like the array's (A/rtHz): a white floor, flicker of slope 0.9 and a pole at
    150 MHz."""
    s = (4e-22 + 1.6e-21 * (1e6 / f) ** 0.9) / (1 + (f / 1.5e8) ** 2)
    return np.sqrt(s)


def measured_back(samples, dt, seg):
    """Averaged periodogram (A^2/Hz, one-sided) of records of seg samples, Hann window."""
    w = np.hanning(seg)
    spectra = [np.abs(np.fft.rfft(x[:seg] * w)) ** 2 * 2 * dt / np.sum(w * w) for x in samples]
    return np.fft.rfftfreq(seg, dt), np.mean(spectra, axis=0)


def test_coloured_samples_read_back_their_density():
    """Records of the block run's size (3600 samples of 40 ps): the periodogram of 400 seeded
    records reads the coloured density within 12 % in each band from the floor up to 2 GHz, and
    the white floor below it; a density doubled reads twice."""
    freq = np.logspace(5, 10, 26)
    dens = mirror_like(freq)
    dt, n, floor = 40e-12, 3600, 1 / 136e-9
    rng = np.random.default_rng(41)
    runs = [ringnoise.coloured_samples(rng, n, dt, freq, dens, floor, 9e-22) for _ in range(400)]
    f, got = measured_back(runs, dt, n)
    want = ringnoise.shaped_density(f, freq, dens, floor, 9e-22)
    for lo, hi in ((1.4e7, 4e7), (4e7, 1.2e8), (1.2e8, 4e8), (4e8, 2e9)):
        m = (f >= lo) & (f < hi)
        checks.close(np.mean(got[m]) / np.mean(want[m]), 1.0, 0.12, f"{lo / 1e6:g}-{hi / 1e6:g} MHz")
    # the flicker's rise: 14-40 MHz over 0.4-2 GHz, as the table says
    a = (f >= 1.4e7) & (f < 4e7)
    b = (f >= 4e8) & (f < 2e9)
    checks.close((np.mean(got[a]) / np.mean(got[b])) / (np.mean(want[a]) / np.mean(want[b])), 1.0,
                 0.15, "the shape")
    doubled = [ringnoise.coloured_samples(rng, n, dt, freq, dens * math.sqrt(2), floor, 9e-22)
               for _ in range(400)]
    _, got2 = measured_back(doubled, dt, n)
    m = (f >= 1.4e7) & (f < 2e9)
    assert np.mean(got2[m]) / np.mean(want[m]) > 1.7, np.mean(got2[m]) / np.mean(want[m])


def test_coloured_samples_flat_is_white():
    """A flat density gives samples of variance S / (2 dt), as white_samples."""
    freq = np.logspace(5, 10, 11)
    rng = np.random.default_rng(42)
    x = np.concatenate([ringnoise.coloured_samples(rng, 3600, 40e-12, freq,
                                                   np.full_like(freq, 3e-11), 1e6, 9e-22)
                        for _ in range(200)])
    checks.close(np.var(x) / (9e-22 / 80e-12), 1.0, 0.03, "variance over S/(2 dt)")


def test_coloured_samples_garbled_density_fails():
    rng = np.random.default_rng(1)
    freq = np.logspace(5, 10, 11)
    good = mirror_like(freq)
    bad = good.copy()
    bad[3] = np.nan
    for f, d in ((freq, bad), (freq, -good), (freq[::-1], good), (freq[:3], good[:3]),
                 (freq, good[:-1]), (np.zeros_like(freq), good)):
        checks.raises(ValueError, ringnoise.coloured_samples, rng, 100, 40e-12, f, d, 1e6, 1e-22)
    checks.raises(ValueError, ringnoise.coloured_samples, rng, 100, 0.0, freq, good, 1e6, 1e-22)
    checks.raises(ValueError, ringnoise.coloured_samples, rng, 100, 40e-12, freq, good, 1e6,
                  float("nan"))


def test_word_density():
    """A flat density is its own word density; flicker above the floor raises it, a pole lowers
    it, and doubling the table doubles it."""
    freq = np.logspace(5, 10, 26)
    flat = np.full_like(freq, 2e-11)
    checks.close(ringnoise.word_density(freq, flat, 7e6, 4e-22) / 4e-22, 1.0, 0.01, "flat")
    dens = mirror_like(freq)
    s = ringnoise.word_density(freq, dens, 7.35e6, 4e-22)
    s2 = ringnoise.word_density(freq, dens * math.sqrt(2), 7.35e6, 8e-22)
    checks.close(s2 / s, 2.0, 1e-6, "doubled")
    # white 4e-22 below 150 MHz, flicker 1.6e-21 (1 MHz / f)^0.9 on it: between the two
    assert 4e-22 < s < 4e-22 + 1.6e-21 * (1 / 7.35) ** 0.9, s


def test_pwl_text():
    text = ringnoise.pwl_text([1e-6, -2e-6], 2e-11)
    assert text == "0.00000e+00 1.00000e-06 2.00000e-11 -2.00000e-06", text


# the fit

def test_fit_known_c():
    c = 3e-15
    edges, reference = walk_runs(c, 100, 40, seed=11, drift=0.4e-12, white=0.1e-12)
    var, periods = ringnoise.accumulated(edges, reference, 32)
    assert periods == 4000
    fit, _ = ringnoise.fit_random_walk(var, T, periods, 40)
    checks.close(fit / c, 1.0, 0.1, "c fitted over c")


def test_fit_factor_of_two_fails():
    """Edges of 2c fit as 2c: a check at c within 10 % fails them, as it would a factor of 2
    anywhere in the fit."""
    c = 3e-15
    edges, reference = walk_runs(2 * c, 100, 40, seed=12)
    var, periods = ringnoise.accumulated(edges, reference, 32)
    fit, _ = ringnoise.fit_random_walk(var, T, periods, 40)
    assert not abs(fit / c - 1.0) <= 0.1, fit / c
    checks.close(fit / (2 * c), 1.0, 0.1, "2c fitted")


def test_fit_drift_taken_out():
    """A drift of 0.5 ps a period (the noise's mean frequency shift) is not jitter; without
    the pooled drift it would read 1.7 times c at 32 periods."""
    c = 2e-15
    edges, reference = walk_runs(c, 100, 40, seed=13, drift=0.5e-12)
    var, periods = ringnoise.accumulated(edges, reference, 32)
    checks.close(ringnoise.fit_random_walk(var, T, periods, 40)[0] / c, 1.0, 0.1, "c with a drift")
    # without taking the drift out, the lags read the drift's square as well
    x = [e - reference for e in edges]
    raw = np.mean([np.mean((xx[32:] - xx[:-32]) ** 2) for xx in x])
    assert raw > 1.5 * var[31], raw / var[31]


def test_fit_vring_memory_gives_negative_s0():
    """A walk whose rate is low-passed (vring, 0.6 ns) lags the line c tau by c tau_c: s0 < 0,
    c as without the memory."""
    c = 2e-15
    edges, reference = walk_runs(c, 100, 40, seed=14, tau_c=0.6e-9)
    var, periods = ringnoise.accumulated(edges, reference, 32)
    fit, s0 = ringnoise.fit_random_walk(var, T, periods, 40)
    checks.close(fit / c, 1.0, 0.1, "c through vring's memory")
    checks.close(s0 / (-c * 0.6e-9), 1.0, 0.5, "s0 about -c tau_c")


def test_jackknife_standard_error():
    """Over synthetic sets of 4 runs of 68 periods (the block run's), c's spread is about 18 %;
    the jackknife's mean reads it within a third."""
    c = 3e-15
    fits, ses = [], []
    for seed in range(40):
        edges, reference = walk_runs(c, 4, 68, seed=400 + seed, tau_c=0.6e-9)
        var, periods = ringnoise.accumulated(edges, reference, 64)
        fits.append(ringnoise.fit_random_walk(var, T, periods, 68)[0])
        ses.append(ringnoise.jackknife(edges, reference, 64, T))
    print(f"     spread {np.std(fits) / c:.3f}, jackknife {np.mean(ses) / c:.3f}")
    checks.close(np.mean(ses) / np.std(fits), 1.0, 0.33, "jackknife over the spread")
    assert 0.1 < np.std(fits) / c < 0.25, np.std(fits) / c


def test_accumulated_short_or_missing_runs_fail():
    edges, reference = walk_runs(1e-15, 4, 40, seed=16)
    checks.raises(ValueError, ringnoise.accumulated, [e[:20] for e in edges], reference, 32)
    checks.raises(ValueError, ringnoise.accumulated, [], reference, 32)
    checks.raises(ValueError, ringnoise.accumulated, [np.concatenate([e, [1.0]]) for e in edges],
                  reference, 32)


def test_fit_garbled_variance_fails():
    checks.raises(ValueError, ringnoise.fit_random_walk, [1e-24, float("nan"), 3e-24], T, 100, 20)
    checks.raises(ValueError, ringnoise.fit_random_walk, [1e-24, 2e-24], T, 100, 20)
    checks.raises(ValueError, ringnoise.fit_random_walk, [3e-24, 2e-24, 1e-24], T, 100, 20)
    checks.raises(ValueError, ringnoise.fit_random_walk, [1e-24, 2e-24, 3e-24], T, 5, 5)
    checks.raises(ValueError, ringnoise.fit_random_walk, [1e-24, 2e-24, 3e-24], T, 100, 3)


def test_edge_match():
    reference = T * np.arange(10)
    noisy = reference + 3e-12
    assert np.allclose(ringnoise.edge_match(noisy, reference, T), noisy)
    # a run that stops early gives its edges up to there
    assert len(ringnoise.edge_match(noisy[:6], reference, T)) == 6
    # a skipped edge in the middle fails
    checks.raises(ValueError, ringnoise.edge_match, np.delete(noisy, 4), reference, T)
    # an edge added between two fails
    extra = np.sort(np.concatenate([noisy, [reference[5] + 0.2 * T]]))
    checks.raises(ValueError, ringnoise.edge_match, extra, reference, T)


# the impulse-sensitivity check

def test_isf_steps_known_answer():
    reference = T * np.arange(40)
    q = 1e-15
    t_inject = [3.3e-9, 9.7e-9, 20.1e-9]
    h = [2e3, -5e3, 1e3]
    x = np.zeros_like(reference)
    for t, hk in zip(t_inject, h):
        x[reference > t + 2.1e-9] += hk * q       # settled from the second edge on
    got = ringnoise.isf_steps(reference + x, reference, t_inject, q, T)
    assert np.allclose(got, h), got
    # the sign of the charge, one charge each
    assert np.allclose(ringnoise.isf_steps(reference - x, reference, t_inject, -q, T), h)
    x2 = x.copy()
    x2[reference > 9.7e-9 + 2.1e-9] -= 2 * h[1] * q
    assert np.allclose(ringnoise.isf_steps(reference + x2, reference, t_inject, [q, -q, q], T), h)
    checks.raises(ValueError, ringnoise.isf_steps, (reference + x)[:-1], reference, t_inject, q, T)
    checks.raises(ValueError, ringnoise.isf_steps, reference, reference, [1e-9, 1.5e-9], q, T)
    # read too soon after an injection: 3.9 ns is read at the edge of 4 ns
    checks.raises(ValueError, ringnoise.isf_steps, reference, reference, [3.9e-9, 5.1e-9], q, T)


def test_c_from_isf_matches_a_walk_through_the_sensitivity():
    """White PWL samples through a periodic h: the timing error's variance grows as c_from_isf
    says, for N sources on the node, P sources between vring and the node, the array on vring."""
    rng = np.random.default_rng(21)
    dt, per = 20e-12, 100
    phase = np.arange(per) / per
    h = 3e3 * np.sin(2 * np.pi * phase) + 1e3
    hv = np.full(per, -4e3)
    s_n, s_p, s_a = 6e-24, 3e-24, 2e-22
    steps = per * 200
    runs = 200
    ends = []
    for _ in range(runs):
        i_n = ringnoise.white_samples(rng, steps, dt, s_n)
        i_p = ringnoise.white_samples(rng, steps, dt, s_p)
        i_a = ringnoise.white_samples(rng, steps, dt, s_a)
        hh, hvv = np.tile(h, 200), np.tile(hv, 200)
        ends.append(float(np.sum((hh * i_n + (hh - hvv) * i_p + hvv * i_a) * dt)))
    want = ringnoise.c_from_isf(np.interp(np.arange(16) / 16, phase, h), np.full(16, -4e3),
                                s_n, s_p, s_a, nodes=1) * steps * dt
    checks.close(np.var(ends) / want, 1.0, 0.2, "walk's variance over c_from_isf's")


def test_c_from_isf_known_answer():
    h = np.full(16, 2e3)
    hv = np.zeros(16)
    checks.close(ringnoise.c_from_isf(h, hv, 1e-23, 0.0, 0.0, nodes=4), 4 * 1e-23 * 4e6 / 2,
                 1e-20, "four nodes of S h^2 / 2")
    checks.close(ringnoise.c_from_isf(h, np.full(16, 1e3), 0.0, 1e-23, 1e-22, nodes=1),
                 1e-23 * 1e6 / 2 + 1e-22 * 1e6 / 2, 1e-20, "P through h - hv, the array through hv")


def test_flicker_sigma2_white_limit():
    """A flat density through the same transfer gives S h^2 tau / 2, as c_from_isf."""
    s, h, tau = 1e-22, 4e3, 16e-9
    got = ringnoise.flicker_sigma2(s, 0.0, h, tau, 1e3, 1e13, points=40000)
    checks.close(got / (s * h * h * tau / 2), 1.0, 0.01, "white limit")
    # flicker (alpha 1) from 1 MHz: grows about as tau^2
    a = ringnoise.flicker_sigma2(1e-22, 1.0, h, 8e-9, 1e6, 2.5e8)
    b = ringnoise.flicker_sigma2(1e-22, 1.0, h, 16e-9, 1e6, 2.5e8)
    assert 3.0 < b / a < 4.2, b / a


def test_white_flicker_fit():
    f = np.logspace(5, 9.5, 23)
    w, f1, alpha = 2e-22, 6e-22, 0.9
    s = w + f1 * (1e6 / f) ** alpha
    got = ringnoise.white_flicker(f, np.sqrt(s), (1e5, 3e9))
    checks.close(got[0] / w, 1.0, 0.02, "white")
    checks.close(got[1] / f1, 1.0, 0.05, "flicker at 1 MHz")
    checks.close(got[2], alpha, 0.02, "flicker slope")
    flat = ringnoise.white_flicker(f, np.full_like(f, 3e-12), (1e5, 3e9))
    checks.close(flat[0] / 9e-24, 1.0, 1e-9, "a flat density")
    assert flat[1] < 1e-9 * flat[0], flat
    checks.raises(ValueError, ringnoise.white_flicker, f, np.full_like(f, np.nan), (1e5, 3e9))
    checks.raises(ValueError, ringnoise.white_flicker, f, np.sqrt(s), (1e11, 1e12))


def test_figure_of_merit_known_answer():
    fom, l_df = ringnoise.figure_of_merit(1e-15, 5e8, 1e-3)
    checks.close(l_df, 10 * math.log10(25e16 * 1e-15 / 1e12), 1e-9, "L(1 MHz)")
    checks.close(fom, -150.0, 1e-9, "FoM of c = 1e-15 s at 1 mW")
    checks.close(ringnoise.figure_of_merit(1e-15, 5e8, 2e-3)[0], -150 + 10 * math.log10(2), 1e-9,
                 "twice the power")
    checks.raises(ValueError, ringnoise.figure_of_merit, 0.0, 5e8, 1e-3)


# the summary: the transient against the impulse-sensitivity estimate

def summary_inputs(c_isf):
    """Sensitivities and densities whose estimate is c_isf: the array alone through a flat h."""
    phases = ringnoise.PHASES
    hv = np.full(phases, -4e3)
    s_array = 2 * c_isf / 16e6
    dens = {kind: (np.zeros(phases), np.zeros(phases), np.ones(phases)) for kind in "np"}
    freq = np.logspace(5, 10, 26)
    shape = (freq, np.full_like(freq, math.sqrt(s_array)), 1 / 136e-9)
    return (np.zeros(phases), hv), dens, (s_array, 5e-22, 0.9), shape


def test_summary_agrees_and_prints_its_figures():
    c = 3e-15
    edges, reference = walk_runs(c, 4, 68, seed=31, drift=0.4e-12, tau_c=0.6e-9)
    sens, dens, array, shape = summary_inputs(c)
    out = ringnoise.summary(edges, reference, 64, T, 9e-4, sens, dens, array, shape)
    checks.close(out["c_s"] / c, 1.0, 0.5, "c of the synthetic runs")
    # a flat table's word density is its density to 0.05 % (the integral stops at the PWL's
    # 12.5 GHz)
    checks.close(out["c_isf_s"] / c, 1.0, 1e-3, "the estimate")
    checks.close(out["c_isf_array_s"], out["c_isf_s"], 1e-27, "all of it the array's")
    checks.close(out["word_jitter_s"], math.sqrt(out["c_s"] * 16e-9), 1e-20, "word jitter")
    assert out["flicker_array_s2"] > 0 and out["flicker_ring_s2"] == 0.0
    # the flicker below the runs' span alone: 5e-22 A^2/Hz at 1 MHz, slope 0.9, h = -4e3 s/C,
    # from 1 MHz to 1 / 136 ns
    want = ringnoise.flicker_sigma2(5e-22, 0.9, -4e3, 16e-9, 1e6, 1 / 136e-9)
    checks.close(out["flicker_array_s2"] / want, 1.0, 1e-9, "the array's flicker below the span")
    checks.close(out["walk_s"], math.sqrt(out["c_s"] * 16e-9 + want), 1e-20, "the combined walk")
    var, _ = ringnoise.accumulated(edges, reference, 64)
    checks.close(out["walk_8_s"], math.sqrt(var[7]), 1e-20, "the walk over 8 periods as the runs read it")
    f_rel, alpha, top = ringnoise.flicker_record(out)
    checks.close(f_rel, 5e-22 * 16e6, 1e-30, "flicker as relative frequency, F h^2")
    assert alpha == 0.9 and top == 1 / 136e-9


def test_summary_fails_when_the_estimate_disagrees():
    """Runs of c against an estimate of c / 3 (a density, h or PWL variance wrong by 3 times)."""
    c = 3e-15
    edges, reference = walk_runs(c, 4, 68, seed=32)
    for wrong in (c / 3, 3 * c):
        sens, dens, array, shape = summary_inputs(wrong)
        checks.raises(ringnoise.RingNoiseError, ringnoise.summary, edges, reference, 64, T, 9e-4,
                      sens, dens, array, shape)


# the devices and decks

def test_ring_devices_of_the_schematic():
    with tempfile.TemporaryDirectory() as folder:
        cells = Path(folder) / "cells.sp"
        cells.write_text((ROOT / "spice" / "dco_ring.sp").read_text())
        devices = ringnoise.ring_devices(cells)
        names = sorted(d[0] for d in devices)
        assert names == ["xkn2", "xkp2", "xn3", "xp3", "xr0"], names
        kinds = {d[0]: d[1] for d in devices}
        assert kinds["xn3"] == "n" and kinds["xp3"] == "p" and kinds["xkp2"] == "p"
        lines = ringnoise.replica_lines(devices, 7)
        xn3 = [line for line in lines if line.startswith("xxn3_7 ")][0].split()
        assert xn3[1:5] == ["an7", "b_o90_7", "0", "0"], xn3
        xp3 = [line for line in lines if line.startswith("xxp3_7 ")][0].split()
        assert xp3[1:5] == ["ap7", "b_o90_7", "b_vring_7", "b_vring_7"], xp3


def test_ring_devices_missing_or_unbiased_fail():
    with tempfile.TemporaryDirectory() as folder:
        cells = Path(folder) / "cells.sp"
        cells.write_text((ROOT / "spice" / "clkbuf.sp").read_text())
        checks.raises(ringnoise.RingNoiseError, ringnoise.ring_devices, cells)
        text = (ROOT / "spice" / "dco_ring.sp").read_text().replace(
            "XN3 o0   o90  vss", "XN3 o0   o90  nx")
        cells.write_text(text)
        checks.raises(ringnoise.RingNoiseError, ringnoise.ring_devices, cells)
        cells.write_text((ROOT / "spice" / "dco_ring.sp").read_text())
        bias = {"o0": 0.5, "o90": 0.5, "o180": 0.5, "vring": 1.0}     # no dco_rst
        checks.raises(ringnoise.RingNoiseError, ringnoise.density_deck, "h.spice", cells, [bias])


def test_with_sources_inside_the_dco():
    text = "* dco\n.subckt dco a vss\nr1 a vss 1k\n.ends dco\n"
    out = ringnoise.with_sources(text, ["in1 vss a pwl(0 0 1n 1u)"]).splitlines()
    assert out.index("in1 vss a pwl(0 0 1n 1u)") < out.index(".ends dco")
    checks.raises(ringnoise.RingNoiseError, ringnoise.with_sources, "r1 a b 1k\n", [])


def test_injection_schedule():
    edges = T * np.arange(120)
    times, charges, on_o0, node, vring = ringnoise.injection_schedule(edges, T, 1e-15)
    phases = ringnoise.PHASES
    assert len(times) == 2 * phases + 2 * phases // 4 == len(charges) == len(on_o0)
    assert list(charges[:4]) == [1e-15, -1e-15, 1e-15, -1e-15]
    assert on_o0[:2 * phases].all() and not on_o0[2 * phases:].any()
    # o0's point 5 (+q) two periods a slot from edge 1, in the middle of its sixteenth
    checks.close(times[10] - edges[1 + ringnoise.INJECT_GAP * 10], 5.5 * T / 16, 1e-18, "phase 5")
    # every injection is read a period or more after it: the next one comes after the edge
    # a period after it
    for t, nxt in zip(times[:-1], times[1:]):
        assert edges[edges < nxt][-1] - t >= T, (t, nxt)
    # vring's slots one period longer
    gaps = np.diff(np.floor(times / T + 1e-9))
    assert set(gaps[2 * phases:]) == {ringnoise.INJECT_GAP + 1}, gaps
    # the triangles on o0 hold +q and -q in turn
    pts = np.array(node[4:-1].split(), float).reshape(-1, 2)
    areas = [np.trapezoid(pts[k:k + 3, 1], pts[k:k + 3, 0]) for k in range(1, len(pts), 3)]
    checks.close(areas[0] / 1e-15, 1.0, 1e-6, "+q")
    checks.close(areas[1] / 1e-15, -1.0, 1e-6, "-q")
    assert len(areas) == 2 * phases
    assert ringnoise.injection_span(T) > times[-1] - ringnoise.START + 2 * T
    checks.raises(ringnoise.RingNoiseError, ringnoise.injection_schedule, edges[:50], T, 1e-15)


def test_sensitivities_from_both_signs():
    phases = ringnoise.PHASES
    h = 1e3 * np.arange(phases)
    hv = np.array([-4e3, -4.2e3, -4e3, -3.8e3])
    quad = 200.0                                  # the second order, of opposite sign in -q's
    steps = np.concatenate([[x + quad, x - quad] for x in h] + [[x, x] for x in hv])
    on_o0 = np.array([True] * 2 * phases + [False] * 8)
    node, vring, asym = ringnoise.sensitivities(steps, on_o0)
    assert np.allclose(node, h)
    assert np.allclose(vring[::4], hv) and abs(vring[2] - (-4.1e3)) < 1e-9
    checks.close(vring[14], -3.8e3 + (-4e3 + 3.8e3) * 2 / 4, 1e-9, "periodic interpolation")
    checks.close(asym, quad, 1e-9, "half difference of the signs")


# a missing or garbled run fails

def test_failed_ngspice_run_fails():
    real = spicerun.run

    def failing(deck, folder=None, **kw):
        raise spicerun.SpiceError(f"ngspice failed on {deck}: error (log x.log)")

    spicerun.run = failing
    try:
        with tempfile.TemporaryDirectory() as folder:
            run = ringnoise.Runner(folder, threading.BoundedSemaphore(1))
            checks.raises(ringnoise.RingNoiseError, run, "reference", "* deck\n.end\n", raw="r.raw")
    finally:
        spicerun.run = real


def test_missing_or_garbled_raw_fails():
    real = spicerun.run
    garbled = [False]

    def no_raw(deck, folder=None, **kw):
        if garbled[0]:
            (Path(folder) / kw["raw"]).write_bytes(b"Title: x\nNo. Variables: 2\n")
        return spicerun.Result("", {}, 1.0)

    spicerun.run = no_raw
    try:
        with tempfile.TemporaryDirectory() as folder:
            run = ringnoise.Runner(folder, threading.BoundedSemaphore(1))
            checks.raises(ringnoise.RingNoiseError, run, "reference", "* deck\n.end\n", raw="r.raw")
            garbled[0] = True
            checks.raises(ringnoise.RingNoiseError, run, "noisy_0", "* deck\n.end\n", raw="r.raw")
    finally:
        spicerun.run = real


def test_run_without_edges_fails():
    """A noisy run whose clock stopped gives too few edges for the lags."""
    t = np.linspace(0, 100e-9, 10001)
    d = {"time": t, "v(ck0)": np.zeros_like(t), "v(vddo)": np.full_like(t, 1.8)}
    edges = ringnoise.rising_edges(d, ringnoise.START)
    assert len(edges) == 0
    reference = T * np.arange(41)
    checks.raises(ValueError, ringnoise.accumulated,
                  [ringnoise.edge_match(edges, reference, T)] * 4, reference, 32)


def test_figures_printed():
    ring = {"c_s": 2.5e-15, "word_jitter_s": math.sqrt(2.5e-15 * 16e-9), "period_jitter_s": 2e-12,
            "fom_db": -150.0, "l_df_dbc": -90.0, "power_w": 1e-3, "c_se_s": 2.5e-16,
            "c_isf_s": 2.4e-15, "c_cyclo_s": 2.2e-15, "c_isf_array_s": 1.8e-15,
            "flicker_ring_s2": 0.0, "flicker_array_s2": 1e-23, "periods": 160,
            "core_fom_db": -160.0, "core_power_w": 2.3e-4, "s_array_word": 5e-22,
            "s_array": 4e-22, "walk_s": math.sqrt(2.5e-15 * 16e-9 + 1e-23), "walk_8_s": 6.1e-12}
    got = dict(ringnoise.figures(ring))
    checks.close(got["ring_jitter_ps_word"], 6.3246, 1e-3, "ring_jitter_ps_word")
    checks.close(got["ring_c_over_isf"], 2.5 / 2.4, 1e-12, "c over the ISF estimate")
    checks.close(got["ring_array_share_pct"], 75.0, 1e-9, "the array's share")
    checks.close(got["array_flicker_ps_word"], math.sqrt(10.0), 1e-9, "the array's flicker")
    checks.close(got["dco_walk_ps_word"], math.sqrt(40.0 + 10.0), 1e-9, "the combined walk")
    checks.close(got["ring_walk_8_periods_ps"], 6.1, 1e-9, "the walk over 8 periods")
    assert got["ring_flicker_ps_word"] == 0.0


if __name__ == "__main__":
    checks.run_tests(globals())
