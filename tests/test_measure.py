"""Measurement tests

bench/lib/measure.py against signals with known answers.
"""
import numpy as np

import measure
import prbs
from checks import close, raises

UI = 1e-9
F_CLOCK = 500e6


# ---- synthetic NRZ
def nrz(bits, amplitude, delay=0.0, jitter=0.0, ramp=0.05 * UI, amplitudes=None):
    """Waveform of `bits` (bit k launched at k UI + delay), with straight ramps of `ramp`
    centred on each boundary; boundary k moves by -jitter for even k and +jitter for odd k
    where the bit changes. amplitudes: a level for each bit (default `amplitude`)."""
    levels = [(a if a is not None else amplitude) * (2 * b - 1)
              for a, b in zip(amplitudes or [None] * len(bits), bits)]
    points = [(0.0, levels[0])]
    for k in range(1, len(bits)):
        edge = k * UI + delay
        if bits[k] != bits[k - 1]:
            edge += jitter if k % 2 else -jitter
        points += [(edge - ramp / 2, levels[k - 1]), (edge + ramp / 2, levels[k])]
    points.append(((len(bits) + 1) * UI + delay, levels[-1]))
    t = np.arange(0.0, points[-1][0], 1e-12)
    times, values = zip(*points)
    return t, np.interp(t, times, values)


def weak_pattern():
    """PRBS7 with one weak 1 inside a run of ones (0.12 V) and one weak 0 inside a run of
    zeros (0.08 V); the strong level is 0.2 V. Returns bits and per-bit amplitudes."""
    bits = prbs.prbs7(127)
    amplitudes = [0.2] * len(bits)
    ones = next(k for k in range(10, 120) if bits[k - 1:k + 2] == [1, 1, 1])
    zeros = next(k for k in range(10, 120) if bits[k - 1:k + 2] == [0, 0, 0])
    amplitudes[ones] = 0.12
    amplitudes[zeros] = 0.08
    return bits, amplitudes


# ---- crossings, period, frequency
def test_crossings_rising_and_falling():
    t = np.arange(0.0, 10e-9, 0.1e-12)
    v = np.sin(2 * np.pi * F_CLOCK * t)
    level = 0.3
    phase = np.arcsin(level) / (2 * np.pi * F_CLOCK)
    up = measure.crossings(t, v, level, rising=True)
    down = measure.crossings(t, v, level, rising=False)
    assert len(up) == 5 and len(down) == 5, (len(up), len(down))
    for k in range(5):
        close(up[k], phase + k / F_CLOCK, 1e-15, f"rising crossing {k}")
        close(down[k], 0.5 / F_CLOCK - phase + k / F_CLOCK, 1e-15, f"falling crossing {k}")
    # swapped edges must not agree
    assert np.min(np.abs(up - down)) > 0.3e-9


def test_crossings_garbled_input():
    raises(ValueError, measure.crossings, [0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    raises(ValueError, measure.crossings, [0.0], [0.0], 0.5)


def test_period_and_frequency_500mhz():
    t = np.arange(0.0, 20e-9, 1e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * F_CLOCK * t)
    close(measure.frequency(t, v, 0.9) / F_CLOCK, 1.0, 1e-6, "frequency / 500 MHz")
    close(measure.period(t, v, 0.9) * F_CLOCK, 1.0, 1e-6, "period x 500 MHz")


def test_period_takes_the_last_cycles():
    # 10 ns at 400 MHz, then 500 MHz: the last cycles are the 500 MHz ones
    t = np.arange(0.0, 30e-9, 1e-12)
    phase = np.where(t < 10e-9, 400e6 * t, 4.0 + F_CLOCK * (t - 10e-9))
    v = np.sin(2 * np.pi * phase + 0.1)
    close(measure.frequency(t, v, 0.0, cycles=5) / F_CLOCK, 1.0, 1e-6, "last 5 cycles")
    first_then_last = measure.frequency(t, v, 0.0)
    assert first_then_last < 0.99 * F_CLOCK, first_then_last


def test_stopped_clock_gives_zero():
    t = np.arange(0.0, 10e-9, 1e-12)
    assert measure.period(t, np.full_like(t, 1.8), 0.9) == 0.0
    assert measure.frequency(t, np.zeros_like(t), 0.9) == 0.0
    one_edge = np.where(t > 5e-9, 1.8, 0.0)
    assert measure.frequency(t, one_edge, 0.9) == 0.0


# ---- longest open span
def test_longest_open_span():
    span = measure.longest_open_span
    assert span([False, True, True, False, True, True, True, False]) == (4, 3)
    # both orders: the longer run first, then last
    assert span([True, True, True, False, True, False]) == (0, 3)
    assert span([False, True, False, True, True, True]) == (3, 3)
    assert span([False] * 5) == (0, 0)
    assert span([True] * 5) == (0, 5)
    assert span([]) == (0, 0)


def test_longest_open_span_wraps():
    open_ = [True, True, False, False, True]
    assert measure.longest_open_span(open_) == (0, 2)
    assert measure.longest_open_span(open_, circular=True) == (4, 3)
    open_ = [True, False, True, True, False, True, True]
    assert measure.longest_open_span(open_, circular=True) == (5, 3)


# ---- eye
def fold(bits, amplitudes, shift_ui=0.0, invert=False):
    t, v = nrz(bits, 0.2, jitter=0.15 * UI, amplitudes=amplitudes)
    ks = range(1, len(bits) - 1)
    centres = [(k + 0.5 + shift_ui) * UI for k in ks]
    labels = [bits[k] ^ int(invert) for k in ks]
    return measure.eye_figures(*measure.fold_eye(t, v, centres, labels))


def test_eye_known_height_and_width():
    bits, amplitudes = weak_pattern()
    width, centre, height = fold(bits, amplitudes)
    close(width, 0.70, 0.011, "eye width (UI)")
    close(centre, 0.0, 0.011, "eye centre (UI)")
    # the weak 1 (0.12 V) and the weak 0 (0.08 V), not the strong 0.4 V
    close(height, 0.20, 0.002, "eye height (V)")


def test_eye_both_bit_orders():
    bits, amplitudes = weak_pattern()
    forward = fold(bits, amplitudes)
    backward = fold(bits[::-1], amplitudes[::-1])
    close(backward[2], forward[2], 0.002, "height, pattern reversed")
    close(backward[0], forward[0], 0.011, "width, pattern reversed")


def test_eye_centre_sign():
    bits, amplitudes = weak_pattern()
    width, centre, _ = fold(bits, amplitudes, shift_ui=0.1)
    close(centre, -0.1, 0.011, "eye centre with the bit centres 0.1 UI late")
    close(width, 0.70, 0.011, "eye width, shifted")


def test_eye_inverted_labels_close():
    bits, amplitudes = weak_pattern()
    width, _, height = fold(bits, amplitudes, invert=True)
    assert width == 0.0, width
    assert height < 0.0, height


def test_eye_figures_wrap():
    theta = (np.arange(100) + 0.5) / 100 - 0.5
    low1 = np.full(100, -0.1)
    high0 = np.full(100, 0.1)
    open_ = (np.arange(100) < 10) | (np.arange(100) >= 90)
    low1[open_] = 0.05
    high0[open_] = -0.03
    width, centre, height = measure.eye_figures(theta, low1, high0)
    close(width, 0.20, 1e-12, "wrapped width")
    close(abs(centre), 0.5, 1e-9, "wrapped centre")
    close(height, 0.08, 1e-12, "wrapped height")


def test_fold_eye_garbled_input():
    t, v = nrz([0, 1, 0, 1], 0.2)
    raises(ValueError, measure.fold_eye, t, v, [1.5e-9, 2.5e-9], [1])
    raises(ValueError, measure.fold_eye, t, v, [1.5e-9, 2.5e-9], [1, 1])
    raises(ValueError, measure.fold_eye, t, v, [], [])


# ---- bit check
def test_check_bits_offset_and_errors():
    sent = prbs.prbs7(127)
    for offset in (37, 90):
        received = [sent[(i + offset) % 127] for i in range(150)]
        for i in (3, 60, 140):
            received[i] ^= 1
        assert measure.check_bits(received, sent) == (3, offset)
    inverted = [1 - sent[(i + 5) % 127] for i in range(127)]
    errors, _ = measure.check_bits(inverted, sent)
    assert errors > 50, errors


def test_check_bits_garbled_input():
    raises(ValueError, measure.check_bits, [], [0, 1])
    raises(ValueError, measure.check_bits, [0, 1, 2], [0, 1])
    raises(ValueError, measure.check_bits, [0, 1], [])


# ---- eye centre
def test_eye_centre_known_phase():
    forward = weak_pattern()
    backward = (forward[0][::-1], forward[1][::-1])
    cases = ((forward, 0.3e-9, 0.8e-9), (forward, 0.6e-9, 1.1e-9), (backward, 0.3e-9, 0.8e-9))
    for (bits, amplitudes), delay, expect in cases:
        t, v = nrz(bits, 0.2, delay=delay, jitter=0.15 * UI, amplitudes=amplitudes)
        centre, width, margin = measure.eye_centre(t, v, bits, skip=2e-9)
        close(centre, expect, 4e-12, f"eye centre, delay {delay * 1e9:.1f} ns")
        close(width, 0.70, 0.005, "eye width")
        close(margin, 0.08, 1e-3, "best margin: the weak 0")


def test_eye_centre_closed_or_short():
    bits = prbs.prbs7(40)
    t, v = nrz(bits, 0.2)
    raises(ValueError, measure.eye_centre, t, -np.abs(v), bits, skip=2e-9)
    raises(ValueError, measure.eye_centre, t, v, bits, skip=38e-9)


# ---- bisection
def test_bisect_known_threshold():
    calls = []

    def decide(x):
        calls.append(x)
        return x > 0.3141

    close(measure.bisect(decide, 0.0, 1.0, 30), 0.3141, 1e-8, "threshold")
    assert len(calls) == 32, len(calls)
    close(measure.bisect(lambda x: x > -2.5, -4.0, 4.0, 20), -2.5, 1e-5, "negative threshold")


def test_bisect_without_sign_change_raises():
    raises(ValueError, measure.bisect, lambda x: True, 0.0, 1.0, 10)
    raises(ValueError, measure.bisect, lambda x: False, 0.0, 1.0, 10)
    # a bracket given the wrong way round
    raises(ValueError, measure.bisect, lambda x: x > 0.5, 1.0, 0.0, 10)
    raises(ValueError, measure.bisect, lambda x: x > 0.5, 0.0, 1.0, 0)


# ---- late slicer decisions
VDD = 1.8


def clocked(t, first, period=2 * UI, high=UI, ramp=40e-12):
    """A 0/VDD clock whose rising edges cross VDD/2 at first + k period, high for `high`."""
    phase = np.mod(t - first + ramp / 2, period)
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((phase - high) / ramp, 0, 1)
    return VDD * (rise - fall)


def decisions(t, changes, ramp=40e-12, start=0.0):
    """q from `start` (0 or VDD), each change (time its ramp starts, new level) a linear ramp."""
    q = np.full_like(t, start)
    level = start
    for at, new in changes:
        q = np.where(t >= at, level + (new - level) * np.clip((t - at) / ramp, 0, 1), q)
        level = new
    return q


def test_late_decisions_known_answer():
    t = np.arange(0.0, 12e-9, 1e-12)
    ck = clocked(t, 1e-9)                   # the slicer's clock rises at 1, 3, 5, ... ns
    retime = clocked(t, 2.05e-9)            # the retiming flop's at 2.05, 4.05, ... ns
    # q rises 300 ps after the edge at 1 ns (settles 90 % of 40 ps later), falls 1.2 ns after the
    # one at 3 ns (late: 186 ps past the retiming edge), rises 400 ps after the one at 7 ns
    q = decisions(t, [(1.3e-9, VDD), (4.2e-9, 0.0), (7.4e-9, VDD)])
    r = measure.late_decisions(t, q, ck, retime, VDD)
    assert r["late"] == 1 and r["moved"] == 3 and r["decisions"] == 5, r
    close(r["least_slack_s"], 4.05e-9 - 4.236e-9, 0.5e-12, "least slack")
    # the same decisions in the other order: the worst is still the late fall
    q = decisions(t, [(1.5e-9, VDD), (3.2e-9, 0.0), (6.2e-9, VDD)])
    r = measure.late_decisions(t, q, ck, retime, VDD)
    assert r["late"] == 1 and r["moved"] == 3, r
    close(r["least_slack_s"], 6.05e-9 - 6.236e-9, 0.5e-12, "least slack, late decision last")
    # a span that leaves the late decision out
    r = measure.late_decisions(t, q, ck, retime, VDD, t_from=0.0, t_to=5.5e-9)
    assert r["late"] == 0 and r["moved"] == 2 and r["decisions"] == 2, r
    close(r["least_slack_s"], 2.05e-9 - 1.536e-9, 0.5e-12, "least slack without the late one")


def test_late_decisions_edge_on_either_side():
    t = np.arange(0.0, 8e-9, 1e-12)
    ck = clocked(t, 1e-9)
    retime = clocked(t, 2.05e-9)
    # settling (ramp start + 36 ps) 10 ps before the retiming edge, then 10 ps after it
    for settle, late in ((2.04e-9, 0), (2.06e-9, 1)):
        for start, new in ((0.0, VDD), (VDD, 0.0)):
            q = decisions(t, [(settle - 36e-12, new)], start=start)
            r = measure.late_decisions(t, q, ck, retime, VDD)
            assert r["late"] == late and r["moved"] == 1, (settle, start, r)
            close(r["least_slack_s"], 2.05e-9 - settle, 0.5e-12, "slack")
    # a q that never moves has nothing late
    r = measure.late_decisions(t, np.full_like(t, VDD), ck, retime, VDD)
    assert r["late"] == 0 and r["moved"] == 0 and np.isnan(r["least_slack_s"]), r


def test_late_decisions_missing_input_fails():
    t = np.arange(0.0, 8e-9, 1e-12)
    ck = clocked(t, 1e-9)
    retime = clocked(t, 2.05e-9)
    q = decisions(t, [(1.3e-9, VDD)])
    raises(ValueError, measure.late_decisions, t, q[:-5], ck, retime, VDD)
    raises(ValueError, measure.late_decisions, t, np.array([]), ck, retime, VDD)
    # a retiming clock that never rises, and a slicer clock that never rises
    raises(ValueError, measure.late_decisions, t, q, ck, np.zeros_like(t), VDD)
    raises(ValueError, measure.late_decisions, t, q, np.zeros_like(t), retime, VDD)
    # a retiming clock at the slicer's own rate but twice as fast: two edges in a decision
    raises(ValueError, measure.late_decisions, t, q, ck, clocked(t, 1.5e-9, period=UI,
                                                                 high=UI / 2), VDD)


# ---- a slicer's own sampling instant from its decisions
def sampled(a0, period=2 * UI + 0.5e-12, nbits=127):
    """NRZ of PRBS7 (100 ps ramps), a slicer clock whose edges drift by 0.5 ps a period against
    the bit boundaries, and q from a point sample a0 after each edge: its samples start 15 ps
    before boundary 2 and end about 16 ps after boundary 126."""
    t, v = nrz(prbs.prbs7(nbits), 0.1, ramp=0.1 * UI)
    first = 2 * UI - 15e-12 - a0
    ck = clocked(t, first, period=period)
    edges = first + period * np.arange(int((t[-1] - first - 1e-9) / period))
    q = decisions(t, [(e + 0.3e-9, VDD if np.interp(e + a0, t, v) > 0 else 0.0) for e in edges])
    return t, v, q, ck


def test_decision_instant_known_answer():
    for a0 in (91e-12, 62e-12):
        t, v, q, ck = sampled(a0)
        r = measure.decision_instant(t, v, q, ck, VDD)
        assert r["misses"] == 0 and r["decisions"] > 50 and r["near"] > 10, r
        close((r["lo_s"] + r["hi_s"]) / 2, a0, 1e-12, f"instant at {a0 * 1e12:g} ps")
        assert r["hi_s"] - r["lo_s"] < 2e-12, r
    # q of the other polarity: every transition missed at the true instant, no instant found
    t, v, q, ck = sampled(91e-12)
    r = measure.decision_instant(t, v, VDD - q, ck, VDD)
    assert r["misses"] > 20, r


def test_decision_instant_missing_input_fails():
    t, v, q, ck = sampled(91e-12)
    raises(ValueError, measure.decision_instant, t, v[:-3], q, ck, VDD)
    raises(ValueError, measure.decision_instant, t, v, q, np.zeros_like(t), VDD)
    raises(ValueError, measure.decision_instant, t[:1], v[:1], q[:1], ck[:1], VDD)
