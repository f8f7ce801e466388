#!/usr/bin/env python3
"""Tests of the lane bench's measurement code"""
import sys
from pathlib import Path

import checks

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import lane  # noqa: E402

UI = 1e-9


def params_with(pulse, dt=5e-12, t0=0.0):
    return {"victim": np.asarray(pulse, float), "pulse_dt_s": np.array([dt]),
            "victim_t0_s": np.array([t0])}


def test_pulse_centre_known_answer():
    t = np.arange(0, 6e-9, 5e-12)
    # a triangle: half-peak crossings at 0.6 and 1.0 ns, centre 0.8 ns
    pulse = np.clip(1 - np.abs(t - 0.8e-9) / 0.4e-9, 0, None) * 0.1
    assert abs(lane.pulse_centre(params_with(pulse)) - 0.8e-9) < 1e-13
    assert abs(lane.pulse_centre(params_with(pulse, t0=0.1e-9)) - 0.9e-9) < 1e-13
    # a skewed pulse: the centre of its half-peak span, not its peak
    skew = np.interp(t, [0, 0.5e-9, 0.7e-9, 1.9e-9, 6e-9], [0, 0, 0.1, 0, 0])
    centre = lane.pulse_centre(params_with(skew))
    assert abs(centre - (0.6e-9 + 1.3e-9) / 2) < 1e-13, centre


def test_placement_known_answer_and_shift():
    figures = {"tx_bit": 300, "ring_edge_after_tx_ps": 1600.0}
    start = {"period_s": 2e-9}
    place = lane.placement(figures, start, 0.0)
    # first ring edge after the 3 ns fill: 4 ns; bit 300 launched 1.6 ns before it
    assert abs(place["t_edge"] - 4e-9) < 1e-15
    t_300 = place["t0"] + (300 - place["j0"]) * UI
    assert abs(t_300 - 2.4e-9) < 1e-15, t_300
    assert 0 <= place["t0"] < UI
    assert abs(place["launch0"] - (t_300 - 300 * UI)) < 1e-15
    late = lane.placement(figures, start, 100e-12)
    t_late = late["t0"] + (300 - late["j0"]) * UI
    assert abs(t_late - t_300 - 100e-12) < 1e-15
    assert late["t_edge"] == place["t_edge"]


def test_state_decode_known_answer():
    fields = lane.state_layout()
    lo = {name: fields[name][0] for name in fields}
    # band 3, integrator 53 + 0x06a/4096, accumulator 0, p = cells 0 and 1, trims +5, -3, 0, -31
    trims = [0x20 | 5, 3, 0, 31]
    value = (3 << lo["BAND"]) | (0x3506A << lo["INTEG"]) | (0b11 << lo["P"]) | (3 << lo["SEQ"])
    for k, code in enumerate(trims):
        value |= code << (lo["TRIM"] + 6 * k)
    state = lane.decode_state(f"{value:044x}", fields)
    assert state["band"] == 3 and state["seq"] == 3
    assert state["fine"] == 54, state          # accumulator 0 below the fraction: one up
    assert state["p_bits"] == [1, 1, 0, 0, 0, 0, 0, 0]
    assert state["trims"] == [5, -3, 0, -31], state["trims"]
    # the accumulator above the fraction: no carry
    value |= 0x800 << lo["ACC"]
    assert lane.decode_state(f"{value:044x}", fields)["fine"] == 53


def test_state_layout_garbled_fails():
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "rx_pkg.sv"
        path.write_text("localparam int BAND_L = 40;\n")
        try:
            lane.state_layout(path)
        except lane.LaneError:
            return
    raise AssertionError("a package without the state fields was accepted")


def test_handover_phase_known_answer():
    place = {"bit": UI, "t0": 0.3e-9, "t_edge": 4e-9}
    centre = 0.7e-9
    # data sampling every UI from 4.5 ns, each 12 ps after its bit's pulse centre
    samples = np.arange(0.5e-9, 12e-9, UI) + 0.3e-9 + centre + 12e-12 - 0.5e-9
    samples = samples[samples > 0]
    phase = lane.handover_phase(samples, place, centre)
    assert abs(phase - (centre + 12e-12 - 0.5e-9)) < 1e-15, phase
    try:
        lane.handover_phase(samples[samples < 5e-9], place, centre)
    except lane.LaneError:
        return
    raise AssertionError("a run ending at the handover was accepted")


def test_votes_twos_complement():
    t = np.arange(0, 40e-9, 10e-12)
    word_clk = np.where(np.mod(t, 16e-9) < 8e-9, 0.0, 1.8)     # rises at 8 and 24 ns
    values = {0: 7, 1: -3, 2: 5}                       # the register loads on each rise
    raw = {"time": t, "v(word_clk)": word_clk}
    for k in range(6):
        bit = np.zeros_like(t)
        for n, value in values.items():
            code = value & 63
            m = (t >= n * 16e-9 - 7.98e-9) & (t < (n + 1) * 16e-9 - 7.98e-9)
            bit[m] = 1.8 * ((code >> k) & 1)
        raw[f"v(vote{k})"] = bit
    votes = lane.votes_of(raw, 1.8, 0.0, 40e-9)
    assert votes == [-3, 5], votes


def test_votes_missing_vector_fails():
    t = np.arange(0, 40e-9, 10e-12)
    try:
        lane.votes_of({"time": t, "v(word_clk)": np.zeros_like(t)}, 1.8, 0.0, 40e-9)
    except lane.LaneError:
        return
    raise AssertionError("a raw file without the vote bits was accepted")


def test_sign_convention():
    # data late (transmitter shifted later) means the clock samples early: the vote must slow
    # the DCO (negative in bbpd_vote's convention), and the opposite for data early
    assert lane.SIGN_RUNS == (("late_data", lane.SIGN_SHIFT, -1),
                              ("early_data", -lane.SIGN_SHIFT, +1))
    assert lane.SIGN_SHIFT > 0


if __name__ == "__main__":
    checks.run_tests(globals())
