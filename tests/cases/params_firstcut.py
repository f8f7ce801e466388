#!/usr/bin/env python3
"""First-cut model parameters"""
import math

UI = 1e-9
DT = 5e-12
LENGTH = 8e-9            # pulse record length
TAU_SLOW = 200e-12       # channel and termination, two real poles
TAU_FAST = 80e-12
EDGE = 100e-12           # transmitter ramp, 0-100 % (80 ps 10-90 %)
FLIGHT = 170e-12         # 25 mm of trace
HALF_EYE = 0.1067        # first-cut lane at typical: 213 mV eye
XTALK_PEAK = 3.4e-3      # far-end crosstalk peak at the pads
FINE_STEP = 0.00162
BAND_STEP = 0.08


def step_response(t):
    """Two-pole response to a linear ramp of length EDGE starting at 0."""
    def pole_pair(t):
        if t <= 0:
            return 0.0
        a, b = TAU_SLOW, TAU_FAST
        return 1 - (a * math.exp(-t / a) - b * math.exp(-t / b)) / (a - b)

    def integral(t, steps=40):
        # average of pole_pair over the ramp: the ramp's response
        if t <= 0:
            return 0.0
        total = 0.0
        for k in range(steps):
            s = (k + 0.5) / steps * EDGE
            total += pole_pair(t - s)
        return total / steps

    return integral(t - FLIGHT)


def main():
    n = int(round(LENGTH / DT)) + 1
    times = [k * DT for k in range(n)]
    raw = [step_response(t) - step_response(t - UI) for t in times]

    # scale so that the worst-case half eye at the best sampling point is HALF_EYE
    best, best_k = -1.0, 0
    for k in range(n):
        isi = sum(abs(raw[k + m * 200]) for m in range(-8, 9) if m != 0 and 0 <= k + m * 200 < n)
        if raw[k] - isi > best:
            best, best_k = raw[k] - isi, k
    scale = HALF_EYE / best
    victim = [scale * x for x in raw]

    # far-end crosstalk: the derivative of the victim's pulse, scaled to its peak
    slope = [(victim[min(k + 1, n - 1)] - victim[max(k - 1, 0)]) / (2 * DT) for k in range(n)]
    peak = max(abs(x) for x in slope)
    aggressor = [XTALK_PEAK * x / peak for x in slope]

    # code table: 500 MHz at band 3, code 33
    table = [500e6 * (1 + BAND_STEP) ** (b - 3) * (1 + FINE_STEP) ** (f - 33)
             for b in range(8) for f in range(64)]

    trim_lsb = 0.0525 / 31
    trim = [c * trim_lsb for c in range(-31, 32)]

    out = [
        "# Cirlock model parameters: first cut at typical, for the model's development and the logic bench.",
        "# Written by tests/cases/params_firstcut.py from the first-cut lane figures, not from",
        "# block runs: a two-pole pulse (200 and 80 ps, 100 ps ramp, 170 ps flight) scaled to a",
        "# 213 mV eye, crosstalk as the pulse's slope at a 3.4 mV peak, a DCO table of 8 % a band",
        "# and 0.162 % a fine step with 500 MHz at band 3 code 33, eight proportional cells of half",
        "# a fine step in all, a band kick of +90 ps a band up and -90 ps a band down, 500 ppm/mV",
        "# of vddo, 1 mV rms slicer noise, a linear trim of 1.69 mV a code (+/-52.5 mV), a cal",
        "# leak of 0.5 % and the ring's random walk at the upper end of its estimate from the",
        "# ring's power and a figure of merit of -155 dBc/Hz: 6.5 ps rms over a 16 ns word",
        "# (c = 2.6e-15 s; the lower end, 3.7 ps at -160 dBc/Hz, is 0.86e-15 s). The edge slicers",
        "# sample 0.5 ps before the data slicers, as the data's own crossing against the step",
        "# showed on the extracted slicer at typical (bench lane's block runs on commit 22f728e).",
        "# The array's flicker is off (dco_flicker_rel 0): the first cut has no array noise run.",
        "corner tt_027C_1v80",
        f"ui_s {UI:.6e}",
        f"pulse_dt_s {DT:.6e}",
        "victim_t0_s 0",
        "victim " + " ".join(f"{x:.6e}" for x in victim),
        "victim_mid_v 0",
        "aggressor_t0_s 0",
        "aggressor " + " ".join(f"{x:.6e}" for x in aggressor),
        "dco_f_hz " + " ".join(f"{f:.9e}" for f in table),
        f"dco_prop_rel {0.5 * FINE_STEP / 8:.6e}",
        "dco_kick_s 90e-12",
        "dco_kick_down_s -90e-12",
        "dco_kv_per_mv 5.0e-4",
        "dco_rw_c_s 2.6e-15",
        "dco_flicker_rel 0 1 0",
        "clock_path_s 250e-12",
        "phase_err_s 0 4e-12 -3e-12 6e-12",
        "slicer_noise_v 1.0e-3",
        "slicer_offset_v 0 0 0 0",
        "trim_v " + " ".join(f"{x:.6e}" for x in trim),
        "cal_leak 0.005",
        "aperture_s 47e-12",
        "edge_aperture_s 46.5e-12",
    ]
    print("\n".join(out))


if __name__ == "__main__":
    main()
