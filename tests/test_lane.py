#!/usr/bin/env python3
"""Tests of the lane bench's measurement code"""
import sys
import tempfile
from pathlib import Path

import checks

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "bench" / "lib"), str(ROOT / "bench" / "pages")]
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
    # the edge run's shift of ring edge K moves K and the transmitter with it, both ways
    for shift in (-5e-12, 3e-12):
        moved = lane.placement(figures, dict(start, edge_shift_s=shift), 0.0)
        assert abs(moved["t_edge"] - 4e-9 - shift) < 1e-15, moved
        t_moved = moved["t0"] + (300 - moved["j0"]) * UI
        assert abs(t_moved - 2.4e-9 - shift) < 1e-15, t_moved
        assert abs(moved["t_release"] - moved["t_edge"] + 0.3e-9) < 1e-15


def test_ring_edge_shift():
    edges = np.array([1997.5, 3995.4, 5994.9]) * 1e-12
    checks.close(lane.ring_edge_shift(edges, 4000.4e-12, 2e-9), -5.0e-12, 1e-16, "edge K early")
    checks.close(lane.ring_edge_shift(edges + 9e-12, 4000.4e-12, 2e-9), 4.0e-12, 1e-16, "late")
    checks.raises(lane.LaneError, lane.ring_edge_shift, [], 4e-9, 2e-9)
    checks.raises(lane.LaneError, lane.ring_edge_shift, edges + 0.7e-9, 4000.4e-12, 2e-9)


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


VDD = 1.8


def rowcol(n):
    """Row and column words of fine code n (Cirlock architecture, DCO)."""
    row, col = divmod(n, 8)
    r = sum(1 << i for i in range(8) if i < row)
    cnt = 8 - col if row % 2 else col
    c = sum(1 << j for j in range(8) if j < cnt)
    return r, c


def bus_wave(t, values, starts, width):
    """Bit vectors name0.. of a bus holding values[k] from starts[k] on."""
    out = []
    for k in range(width):
        bit = np.zeros_like(t)
        for value, start in zip(values, starts):
            bit[t >= start] = VDD * ((int(value) >> k) & 1)
        out.append(bit)
    return out


def word_raw(release=0.5e-9, first_rise=1e-9, word_edges=(3, 7, 11, 15, 19), words=None,
             votes=None, fines=None, props=None, tstop=90e-9):
    """A lane raw file in small: clk250 rising at first_rise + 4 ns k, word_clk rising 20 ps
    after the clk250 edges numbered word_edges (from 1 after the release), and the word, vote
    and code buses changing where the logic changes them."""
    t = np.arange(0, tstop, 10e-12)
    rises = first_rise + 4e-9 * np.arange(int(tstop / 4e-9) + 1)
    clk = np.where(np.mod(t - first_rise, 4e-9) < 2e-9, VDD, 0.0)
    clk[t < first_rise] = 0.0
    word_clk = np.zeros_like(t)
    after = rises[rises > release]
    for n in word_edges:
        tw = after[n - 1] + 20e-12
        word_clk[(t >= tw) & (t < tw + 8e-9)] = VDD
    n_words = len(word_edges)
    words = words if words is not None else [0x1111 * (k + 1) for k in range(n_words)]
    votes = votes if votes is not None else [k - 2 for k in range(n_words)]
    fines = fines if fines is not None else [30 + k for k in range(n_words)]
    props = props if props is not None else [k % 4 for k in range(n_words)]
    starts = [after[n - 1] + 40e-12 for n in word_edges]
    raw = {"time": t, "v(clk250)": clk, "v(word_clk)": word_clk}
    # the word read at a word clock edge was loaded 4 ns after the edge before (12 ns earlier);
    # the vote and codes change just after the edge
    for name, values, width, at in (("word", words, 16, [x - 12e-9 for x in starts]),
                                    ("vote", [v & 63 for v in votes], 6, starts),
                                    ("r", [rowcol(f)[0] for f in fines], 8, starts),
                                    ("c", [rowcol(f)[1] for f in fines], 8, starts),
                                    ("p", [(1 << q) - 1 for q in props], 8, starts)):
        for k, wave in enumerate(bus_wave(t, values, at, width)):
            raw[f"v({name}{k})"] = wave
    return raw


def test_bridge_one_threshold():
    for vdd in (1.8, 1.71, 1.89):
        line = lane.bridge_model(vdd)
        low = float(line.split("in_low=")[1].split()[0])
        high = float(line.split("in_high=")[1].split()[0])
        assert low == high and abs(low - vdd / 2) < 1e-6, line
    lines = lane.logic_lines(1.8)
    assert lane.bridge_model(1.8) in lines
    assert any(line.startswith("aadc [ refclk ld rst_n clk250") for line in lines)


def test_fine_cells_on_every_code():
    for n in range(64):
        r, c = rowcol(n)
        assert lane.fine_cells_on(r, c) == n, n
    # an odd row reads the column word inverted: a wrong polarity gives another count
    r, c = rowcol(11)
    assert lane.fine_cells_on(r, c ^ 0xFF) != 11


def test_word_reads_known_answer():
    raw = word_raw(words=[0x1234, 0xBEEF, 0x0001, 0x8000, 0xFFFF], votes=[0, 7, -9, 16, -16],
                   fines=[33, 32, 63, 0, 9], props=[3, 0, 8, 1, 2])
    reads = lane.word_reads(raw, VDD, 0.5e-9, 90e-9)
    assert [r["edges"] for r in reads] == [3, 7, 11, 15, 19], reads
    assert [r["word"] for r in reads] == [0x1234, 0xBEEF, 0x0001, 0x8000, 0xFFFF]
    assert [r["vote"] for r in reads] == [0, 7, -9, 16, -16]
    assert [r["fine"] for r in reads] == [33, 32, 63, 0, 9]
    assert [r["prop"] for r in reads] == [3, 0, 8, 1, 2]
    # a read that would fall after the run's end is left out
    late = lane.word_reads(raw, VDD, 0.5e-9, 73.5e-9)
    assert [r["edges"] for r in late] == [3, 7, 11, 15], late


def test_word_reads_no_word_clock_fails():
    raw = word_raw()
    raw["v(word_clk)"] = np.zeros_like(raw["time"])
    checks.raises(lane.LaneError, lane.word_reads, raw, VDD, 0.5e-9, 90e-9)
    del raw["v(word_clk)"]
    checks.raises(lane.LaneError, lane.word_reads, raw, VDD, 0.5e-9, 90e-9)


def test_whole_words_skip_the_cleared_buffer_and_the_settle():
    captures = 2.55e-9 + 4e-9 * np.arange(60)
    reads = [{"edges": n} for n in (4, 8, 12, 16, 20)]
    # edge 8's word holds the groups of edges 1-4; it is whole
    assert [r["edges"] for r in lane.whole_words(reads, captures, 0.0)] == [8, 12, 16, 20]
    # groups captured from 12 ns on: edge 12's word starts at edge 5 (18.55 ns), edge 8's at 2.55
    assert [r["edges"] for r in lane.whole_words(reads, captures, 12e-9)] == [12, 16, 20]


def prbs_words(n, start=5):
    bits = lane.prbs.prbs7(127 * 3, lane.TX_SEED)[start:start + 16 * n]
    return [sum(b << k for k, b in enumerate(bits[16 * w:16 * w + 16])) for w in range(n)]


def test_word_check_planted_error():
    words = prbs_words(8)
    assert lane.check_words(words) == (0, 128)
    words[3] ^= 1 << 9
    assert lane.check_words(words) == (1, 128)
    # a word read twice (the logic stepping twice) misaligns every word after it
    doubled = prbs_words(8)
    doubled[4] = doubled[3]
    assert lane.check_words(doubled)[0] > 8


def test_word_check_swapped_bit_order_fails():
    words = prbs_words(8)
    swapped = [int(f"{w:016b}"[::-1], 2) for w in words]      # word[15] taken as the earliest
    errors, bits = lane.check_words(swapped)
    assert bits == 128 and errors > 20, errors


def test_word_check_no_word_fails():
    checks.raises(lane.LaneError, lane.check_words, [])


def test_lane_span_holds_eight_whole_words():
    # both clk250 polarities at the release and every word phase: at least eight whole words
    # after the settle are read within the lane's span, and a sign run reads one whole vote
    assert abs(lane.LANE_SPAN - 170e-9) < 1e-15
    release = 0.0
    for first in (0.55e-9, 2.55e-9):
        captures = release + first + 4e-9 * np.arange(80)
        for phase in range(4):
            rises = [n for n in range(1, 80) if n % 4 == phase]
            reads = [{"edges": n} for n in rises
                     if captures[n - 1] + lane.WORD_READ <= release + lane.LANE_SPAN]
            whole = lane.whole_words(reads, captures, release + lane.CHECK_AFTER)
            assert len(whole) >= lane.WORDS_CHECKED, (first, phase, len(whole))
            votes = [n for n in rises if n >= lane.WHOLE_EDGE
                     and captures[n - 1] + lane.WORD_READ <= release + lane.SIGN_AFTER]
            assert len(votes) >= 1, (first, phase)


def test_d0_trajectory_known_answer():
    place = {"bit": UI, "launch0": 0.3e-9 - 500 * UI}
    centre, aperture = 0.7e-9, 40e-12
    # ck0 rising every 2 ns from 4 ns; each instant 12 ps after its bit's centre
    t = np.arange(0, 40e-9, 5e-12)
    crossings = 4e-9 + 2e-9 * np.arange(17)
    ck0 = np.zeros_like(t)
    for x in crossings:
        ck0[(t >= x) & (t < x + 1e-9)] = VDD
    raw = {"time": t, "v(xlane.ck0)": ck0}
    bits, phases, instants = lane.d0_trajectory(raw, aperture, VDD, place, centre, 0.0, 40e-9)
    assert len(bits) == 17
    # instant 4.04 ns: bit centre 0.3 + 0.7 + k ns nearest: k = 3 (4.0 ns), model bit 503
    assert bits[0] == 503 and all(np.diff(bits) == 2), bits
    expect = (4e-9 + aperture) - (0.3e-9 + 3 * UI) - UI / 2
    assert all(abs(ph - expect) < 6e-12 for ph in phases), phases


def test_phase_rms_known_answer_and_parity():
    bits = np.array([10, 12, 14, 16])
    phases = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-12
    model = {10: 1e-12, 12: 0.0, 14: 3e-12, 16: 8e-12, 18: 0.0, 11: 5e-12}
    rms, n = lane.phase_rms(bits, phases, model)
    assert n == 4 and abs(rms - np.sqrt((0 + 4 + 0 + 16) / 4) * 1e-12) < 1e-18, rms
    # the model decided the other parity: its D0 bits are not the lane's
    odd = {b + 1: 0.0 for b in range(0, 40, 2)}
    checks.raises(lane.LaneError, lane.phase_rms, bits, phases, odd)
    checks.raises(lane.LaneError, lane.phase_rms, np.array([], dtype=int), np.array([]), model)


def test_d0_offset_known_answer_and_sign():
    bits = np.array([10, 12, 14, 16])
    model = {10: 1e-12, 12: 0.0, 14: 3e-12, 16: 8e-12, 18: 0.0}
    # the lane 2 ps earlier than the model on average: lane less model, negative
    phases = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-12
    checks.close(lane.phase_offset(bits, phases, model), (0 + 2 + 0 - 4) / 4 * 1e-12, 1e-18,
                 "lane less model")
    # the other way round: the lane 3 ps later
    later = np.array([model[b] for b in bits]) + 3e-12
    checks.close(lane.phase_offset(bits, later, model), 3e-12, 1e-18, "the lane 3 ps later")
    checks.raises(lane.LaneError, lane.phase_offset, bits, phases, {b + 1: 0.0 for b in range(0, 40, 2)})
    checks.raises(lane.LaneError, lane.phase_offset, np.array([], dtype=int), np.array([]), model)


def test_votes_agreeing():
    assert lane.votes_agreeing([(-4, 2), (-10, -3), (3, 5), (0, 0), (0, 2), (-1, 0)]) == 3
    assert lane.votes_agreeing([]) == 0


def test_read_trajectory_known_and_garbled():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "trajectory.txt"
        path.write_text("# header\n# word t_ns edges vote fine prop_cells d0_bit d0_phase_ps\n"
                        "word 14.2457 4 0 33 3 116177 441.257\n"
                        "word 30.2409 8 -7 32 0 116193 436.399\n"
                        "d0 116163 445.509 0.2500\nd0 116165 444.901 2.2494\n")
        words, d0 = lane.read_trajectory(path)
        assert [w["vote"] for w in words] == [0, -7] and words[1]["edges"] == 8
        assert words[1]["fine"] == 32 and words[1]["prop"] == 0
        assert abs(words[0]["t"] - 14.2457e-9) < 1e-15
        assert abs(d0[116165] - 444.901e-12) < 1e-18 and len(d0) == 2
        path.write_text("word 14.2457 4 0 33 3 116177\nd0 116163 445.509 0.2500\n")
        checks.raises(lane.LaneError, lane.read_trajectory, path)
        path.write_text("word 14.2457 4 0 33 3 116177 441.257\nd0 116163 x 0.25\n")
        checks.raises(lane.LaneError, lane.read_trajectory, path)
        path.write_text("word 14.2457 4 0 33 3 116177 441.257\n")
        checks.raises(lane.LaneError, lane.read_trajectory, path)
        checks.raises(lane.LaneError, lane.read_trajectory, Path(folder) / "none.txt")


def test_handover_edge_clk250_high():
    t = np.arange(0, 10e-9, 10e-12)
    clk = np.where((t > 2.3e-9) & (t < 6.3e-9), VDD, 0.0)     # high from 2.3 to 6.3 ns
    assert lane.handover_edge(t, [2.0e-9, 4.0e-9], clk, VDD) == 4.0e-9
    assert lane.handover_edge(t, [4.0e-9, 6.0e-9], clk, VDD) == 4.0e-9
    checks.raises(lane.LaneError, lane.handover_edge, t, [1.0e-9, 8.0e-9], clk, VDD)


def test_sign_verdict():
    assert not lane.sign_wrong(-3.0, -1) and not lane.sign_wrong(+2.0, +1)
    assert lane.sign_wrong(+3.0, -1) and lane.sign_wrong(-3.0, +1)
    # the right sign but weaker than 2 counts as wrong, in both directions
    assert lane.sign_wrong(-1.5, -1) and lane.sign_wrong(+1.5, +1) and lane.sign_wrong(0.0, +1)


def test_sign_convention():
    # data late (transmitter shifted later) means the clock samples early: the vote must slow
    # the DCO (negative in bbpd_vote's convention), and the opposite for data early
    assert lane.SIGN_RUNS == (("late_data", lane.SIGN_SHIFT, -1),
                              ("early_data", -lane.SIGN_SHIFT, +1))
    assert lane.SIGN_SHIFT > 0


if __name__ == "__main__":
    checks.run_tests(globals())


def test_corner_vdd_crossed_from_header():
    with tempfile.TemporaryDirectory() as tmp:
        header = Path(tmp) / "h.spice"
        header.write_text("* ff_105C_1v89 (hand-run header)\n.temp 105\n.param vdd=1.89\n")
        checks.close(lane.corner_vdd("ff_105C_1v89", header), 1.89, 1e-12, "crossed, header")
        header.write_text(".temp -40\n.param vdd=1.71\n")
        checks.close(lane.corner_vdd("ss_n40C_1v71", header), 1.71, 1e-12, "crossed, header")
        # signoff's own value first, then the signed-off corners' table
        checks.close(lane.corner_vdd("ss_n40C_1v71", header, "1.8"), 1.8, 1e-12, "given")
        checks.close(lane.corner_vdd("ff_n40C_1v89", header), 1.89, 1e-12, "table")
        header.write_text(".temp 27\n")
        checks.raises(ValueError, lane.corner_vdd, "ff_027C_1v80", header)
        checks.raises(OSError, lane.corner_vdd, "ff_027C_1v80", Path(tmp) / "none.spice")


def edge_raw(q90_at, q270_at, vdd=1.8):
    """A raw file's vectors for the two edge paths: ck90 rising at 1.5 + 2k ns, ck270 at
    2.5 + 2k ns, each retiming clock rising 1.04 ns after its slicer's clock; each q rises
    (40 ps ramp) at the times given."""
    t = np.arange(0.0, 12e-9, 1e-12)

    def clock(first):
        phase = np.mod(t - first + 20e-12, 2e-9)
        return vdd * (np.clip(phase / 40e-12, 0, 1) - np.clip((phase - 1e-9) / 40e-12, 0, 1))

    def q(at):
        return vdd * np.clip((t - at) / 40e-12, 0, 1)

    return {"time": t, "v(xlane.ck90)": clock(1.5e-9), "v(xlane.xdse.ckbr)": clock(2.54e-9),
            "v(xlane.ck270)": clock(2.5e-9), "v(xlane.xdse.ckar)": clock(3.54e-9),
            "v(xlane.qe90)": q(q90_at), "v(xlane.qe270)": q(q270_at)}


def test_late_edges_both_slicers():
    # E90 settles 36 ps after 3.8 ns (before its flop closes at 4.54 ns); E270 after 3.6 ns,
    # 64 ps past its flop's edge at 3.54 ns: one late, the least slack that one
    r = lane.late_edges(edge_raw(3.8e-9, 3.6e-9), 1.8, 1e-9)
    assert r["late"] == 1 and r["moved"] == 2, r
    assert abs(r["least_slack_s"] - (3.54e-9 - 3.636e-9)) < 0.5e-12, r
    # the other way round: E90 late, E270 in time
    r = lane.late_edges(edge_raw(4.6e-9, 5.0e-9), 1.8, 1e-9)
    assert r["late"] == 1 and r["moved"] == 2, r
    assert abs(r["least_slack_s"] - (4.54e-9 - 4.636e-9)) < 0.5e-12, r


def test_late_edges_missing_vector_fails():
    raw = edge_raw(3.8e-9, 3.6e-9)
    del raw["v(xlane.xdse.ckar)"]
    try:
        lane.late_edges(raw, 1.8, 1e-9)
    except lane.LaneError:
        return
    raise AssertionError("a raw file without the retiming clock was accepted")
