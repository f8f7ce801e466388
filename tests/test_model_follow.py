#!/usr/bin/env python3
"""Tests of the model's follow case

The model on from the transistor lane's handover (model/main.cpp, case follow), on the first-cut
parameters at typical.
"""
import subprocess
import sys
import tempfile
from pathlib import Path

import checks

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "bench" / "lib"), str(ROOT / "bench" / "pages")]
import lane  # noqa: E402
import spicerun  # noqa: E402

MODEL = ROOT / "build" / "model" / "cirlock_model"
FIRSTCUT = ROOT / "tests" / "cases" / "params_firstcut_tt.txt"
SPAN_NS = 60


def model(folder, case, *options, params=None):
    """The model on the first cut with the ring's random walk off, as the lane bench runs it."""
    if not MODEL.exists():
        raise AssertionError(f"no model binary {MODEL} (make model)")
    params = params or lane.without_ring_walk(FIRSTCUT, folder)
    return subprocess.run([str(MODEL), str(params), case, "--spread-mv", "0", *map(str, options)],
                          capture_output=True, text=True, cwd=folder)


def handed_over(folder, params=None):
    """The train case's state file and figures."""
    done = model(folder, "train", "--state-file", "state.txt", params=params)
    assert done.returncode == 0, done.stderr
    return spicerun.values_of(done.stdout)


def follow(folder, first_bit, *more, params=None):
    return model(folder, "follow", "--state-file", "state.txt", "--first-bit", first_bit,
                 "--span-ns", SPAN_NS, "--trajectory", "trajectory.txt", *more, params=params)


def test_lane_params_without_ring_walk():
    with tempfile.TemporaryDirectory() as folder:
        path = lane.without_ring_walk(FIRSTCUT, folder)
        noise = ("dco_rw_c_s", "dco_flicker_rel")
        given = [line for line in FIRSTCUT.read_text().splitlines() if not line.startswith(noise)]
        kept = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        assert "dco_rw_c_s 2.6e-15" in FIRSTCUT.read_text().splitlines(), "the first cut's walk is 2.6e-15 s"
        walk = [line for line in kept if line.startswith(noise)]
        assert walk == ["dco_rw_c_s 0", "dco_flicker_rel 0 1 0"], walk
        assert [line for line in kept if line not in walk] == [x for x in given if not x.startswith("#")]
        done = model(folder, "train", "--state-file", "state.txt", params=path)
        assert done.returncode == 0, done.stderr
        checks.close(spicerun.values_of(done.stdout)["ring_jitter_ps_word"], 0.0, 0.0, "walk off")
        try:
            lane.without_ring_walk(Path(folder) / "none.txt", folder)
        except OSError:
            pass
        else:
            raise AssertionError("a missing parameter file gave a copy")


def test_continuation_without_ring_walk():
    # trained with the first cut's walk on (2.3 ps rms a period): the continuation has it off,
    # as it has random jitter and slicer noise off, so each D0 step is one of the few periods
    # that the codes give (three over 200 ns; about 50 distinct steps with the walk left on)
    with tempfile.TemporaryDirectory() as folder:
        figures = handed_over(folder, params=FIRSTCUT)
        checks.close(figures["ring_jitter_ps_word"], 6.45, 0.01, "the first cut's walk a word")
        done = model(folder, "follow", "--state-file", "state.txt", "--first-bit", int(figures["tx_bit"]) - 2,
                     "--span-ns", 200, "--trajectory", "trajectory.txt", params=FIRSTCUT)
        assert done.returncode == 0, done.stderr
        _, d0 = lane.read_trajectory(Path(folder) / "trajectory.txt")
        phases = [d0[bit] * 1e12 for bit in sorted(d0)]
        steps = sorted(b - a for a, b in zip(phases, phases[1:]))
        distinct = 1 + sum(1 for a, b in zip(steps, steps[1:]) if b - a > 0.05)
        assert len(steps) >= 90 and distinct <= 6, (len(steps), distinct)


def test_follow_from_the_handover():
    with tempfile.TemporaryDirectory() as folder:
        figures = handed_over(folder)
        j = int(figures["tx_bit"])
        done = follow(folder, j - 2)
        assert done.returncode == 0, done.stderr
        words, d0 = lane.read_trajectory(Path(folder) / "trajectory.txt")
        # one word every four clk250 rises, 16 ns apart: the logic steps once a rise
        assert [w["edges"] for w in words] == list(range(4, 4 * len(words) + 1, 4)), words
        gaps = [b["t"] - a["t"] for a, b in zip(words, words[1:])]
        assert len(words) >= 3 and all(abs(g - 16e-9) < 0.1e-9 for g in gaps), gaps
        # the load cleared the vote's count buffer: the vote read before the 8th edge is 0
        assert all(w["vote"] == 0 for w in words if w["edges"] < lane.WHOLE_EDGE)
        # one D0 decision a DCO cycle, two bits apart, the first at the handover's phase
        bits = sorted(d0)
        assert bits[0] == j + 2 and all(b - a == 2 for a, b in zip(bits, bits[1:])), bits[:4]
        step = (figures["period_ps"] - 2000.0) * 1e-12
        checks.close(d0[j + 2], figures["phase_tx_ps"] * 1e-12 + step, 0.5e-12,
                     "first D0 phase after the handover")


def test_follow_held_bits_give_no_vote():
    # every bit of the span held at one level (the source before its first bit): no transition,
    # so every whole word's vote is 0 and every word is one level
    with tempfile.TemporaryDirectory() as folder:
        figures = handed_over(folder)
        done = follow(folder, int(figures["tx_bit"]) + 1000)
        assert done.returncode == 0, done.stderr
        words, _ = lane.read_trajectory(Path(folder) / "trajectory.txt")
        whole = [w["vote"] for w in words if w["edges"] >= lane.WHOLE_EDGE]
        assert whole and all(v == 0 for v in whole), whole


def test_follow_refuses_another_state():
    with tempfile.TemporaryDirectory() as folder:
        figures = handed_over(folder)
        path = Path(folder) / "state.txt"
        text = path.read_text().strip()
        path.write_text(text[:-1] + ("0" if text[-1] != "0" else "1") + "\n")
        done = follow(folder, int(figures["tx_bit"]) - 2)
        assert done.returncode != 0 and "differs" in done.stderr, done.stderr
        path.unlink()
        done = follow(folder, int(figures["tx_bit"]) - 2)
        assert done.returncode != 0 and "cannot read" in done.stderr, done.stderr


def test_follow_needs_its_options():
    with tempfile.TemporaryDirectory() as folder:
        handed_over(folder)
        done = model(folder, "follow", "--state-file", "state.txt", "--span-ns", SPAN_NS,
                     "--trajectory", "trajectory.txt")
        assert done.returncode != 0 and "--first-bit" in done.stderr, done.stderr


if __name__ == "__main__":
    checks.run_tests(globals())
