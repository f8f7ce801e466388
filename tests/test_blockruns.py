#!/usr/bin/env python3
"""Tests of the block runs' measurement code"""
import sys
import tempfile
from pathlib import Path

import checks

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "bench" / "lib"), str(ROOT / "bench" / "pages")]
import blockruns  # noqa: E402

UI = 1e-9


def bump(t, centre, width, height):
    return height * np.exp(-((t - centre) / width) ** 2)


# pulse extraction

def test_pulse_known_answer():
    t = np.linspace(0, 20e-9, 4001)
    base = -0.1 + 0.002 * np.sin(2 * np.pi * 5e8 * t)          # kickback ripple in both runs
    pulse = base + 2 * bump(t, 3.8e-9, 0.3e-9, 0.05)             # the one bit launched at 3 ns
    p = blockruns.pulse_from_runs((t, base), (t, pulse), 3e-9, 0.0, 5e-12, 1200)
    k = int(np.argmax(p))
    assert abs(p[k] - 0.05) < 1e-4, p[k]
    assert abs(k * 5e-12 - 0.8e-9) < 6e-12, k


def test_pulse_swapped_runs_change_sign():
    t = np.linspace(0, 20e-9, 4001)
    base = np.zeros_like(t)
    pulse = 2 * bump(t, 3.8e-9, 0.3e-9, 0.05)
    p = blockruns.pulse_from_runs((t, pulse), (t, base), 3e-9, 0.0, 5e-12, 1200)
    assert np.max(p) < 1e-9 and np.min(p) < -0.049


def test_pulse_outside_run_fails():
    t = np.linspace(0, 5e-9, 1001)
    v = np.zeros_like(t)
    try:
        blockruns.pulse_from_runs((t, v), (t, v), 3e-9, 0.0, 5e-12, 1200)
    except ValueError:
        return
    raise AssertionError("a grid beyond the run was accepted")


def test_periodic_base_and_pulse_in_one_run():
    t = np.linspace(0, 20e-9, 20001)
    kick = 0.003 * np.sin(2 * np.pi * 5e8 * t + 0.4) ** 5               # repeats every 2 ns
    vd = -0.2 + kick + 2 * bump(t, 6.8e-9, 0.3e-9, 0.05)
    base = blockruns.periodic_base(t, vd, (1.5e-9, 5.5e-9), 2e-9)
    p = blockruns.pulse_from_runs(base, (t, vd), 6e-9, 0.0, 5e-12, 1200)
    k = int(np.argmax(p))
    assert abs(p[k] - 0.05) < 2e-4, p[k]
    assert abs(k * 5e-12 - 0.8e-9) < 6e-12, k
    assert np.max(np.abs(p[k + 400:])) < 1e-4         # the kickback is gone after the pulse


def test_periodic_base_short_window_fails():
    t = np.linspace(0, 20e-9, 2001)
    try:
        blockruns.periodic_base(t, np.zeros_like(t), (1e-9, 2e-9), 2e-9)
    except ValueError:
        return
    raise AssertionError("a window shorter than a period was accepted")


def test_mid_level():
    dt = 5e-12
    p = np.full(200, 0.1)            # area 0.1 V x 1 ns = one UI at 0.1 V
    x = np.zeros(200)
    assert abs(blockruns.mid_level(-0.1, (p, x), dt) - 0.0) < 1e-12
    assert abs(blockruns.mid_level(-0.1, (p, p), dt) - 0.1) < 1e-12


# calibration leak

def test_cal_leak_known_answer():
    t = np.linspace(0, 80e-9, 80001)
    kick = 0.001 * np.sin(2 * np.pi * 5e8 * t) ** 7                  # repeats every 2 ns
    data = 0.2 * np.sin(2 * np.pi * 0.13e9 * t)                      # not periodic in 2 ns
    vd = np.where(t < 40e-9, data, 0.01 * data) + kick
    leak = blockruns.cal_leak(t, vd, (45e-9, 80e-9))
    assert abs(leak - 2e-3) < 2e-4, leak
    # the traffic window folds to a swing fifty times larger
    assert blockruns.cal_leak(t, vd, (5e-9, 39e-9)) > 50 * leak


def test_cal_leak_kickback_alone_is_no_leak():
    t = np.linspace(0, 80e-9, 80001)
    vd = 0.001 * np.cos(2 * np.pi * 5e8 * t) ** 3
    assert blockruns.cal_leak(t, vd, (45e-9, 80e-9)) < 1e-8


def test_cal_leak_short_or_empty_window_fails():
    t = np.linspace(0, 10e-9, 10001)
    checks.raises(ValueError, blockruns.cal_leak, t, np.sin(t * 1e9), (20e-9, 30e-9))
    checks.raises(ValueError, blockruns.cal_leak, t, np.sin(t * 1e9), (2e-9, 7.9e-9))


def test_superpose_known_answer():
    dt = 5e-12
    pulse = np.concatenate([np.linspace(0, 0.1, 101), np.linspace(0.1, 0, 101)])   # 1 ns long
    t = np.arange(0, 6e-9, 1e-12)
    # a lone 1 at bit 2 among 0s: the pulse at 2 ns up, every other bit's pulse down
    v = blockruns.superpose(t, [0, 0, 1, 0, 0], 0.0, pulse, dt)
    checks.close(float(np.interp(2.5e-9, t, v)), 0.1, 1e-9, "the 1's peak")
    checks.close(float(np.interp(0.5e-9, t, v)), -0.1, 1e-9, "a 0's peak")
    assert abs(float(np.interp(5.5e-9, t, v))) < 1e-12          # past the last bit's pulse
    # the launch offset moves it all
    w = blockruns.superpose(t, [0, 0, 1, 0, 0], 0.5e-9, pulse, dt)
    checks.close(float(np.interp(3.0e-9, t, w)), 0.1, 1e-9, "the 1's peak, half a UI later")
    checks.raises(ValueError, blockruns.superpose, t, [1], 0.0, np.array([0.1]), dt)


# noise integration

def test_noise_known_answer():
    f = np.logspace(7, 10, 31)
    density = np.full_like(f, 4e-9)                 # 4 nV/rtHz, white
    density[f < 5e7] = 40e-9                        # flicker outside the band is ignored
    sigma, white = blockruns.integrated_noise(f, density, (1e8, 1e9), 50e-12)
    # 16e-18 V^2/Hz over 1 / (2 x 50 ps) = 10 GHz: 1.6e-7 V^2, 0.4 mV
    assert abs(sigma - 4e-4) < 1e-9, sigma
    assert abs(white - 16e-18) < 1e-24
    sigma2, _ = blockruns.integrated_noise(f, density, (1e8, 1e9), 100e-12)
    assert abs(sigma2 - 4e-4 / np.sqrt(2)) < 1e-9


def test_noise_garbled_fails():
    f = np.logspace(7, 10, 31)
    for density, t_int in ((np.full_like(f, np.nan), 50e-12), (np.full_like(f, 4e-9), 0.0)):
        try:
            blockruns.integrated_noise(f, density, (1e8, 1e9), t_int)
        except ValueError:
            continue
        raise AssertionError("a garbled noise input was accepted")


# clock figures

def square(t, period, delay, high):
    phase = np.mod(t - delay, period)
    return np.where(phase < high, 1.8, 0.0) * 1.0


def ramp_clock(t, period, delay, high, edge=20e-12):
    """A trapezoid clock: rising crossing of 0.9 V at delay + k period."""
    phase = np.mod(t - delay + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - edge - high + edge) / edge, 0, 1)
    return 1.8 * (up - down)


def test_clock_figures_known_answer():
    t = np.arange(0, 20e-9, 1e-12)
    T = 2e-9
    o0 = ramp_clock(t, T, 1.0e-9, T / 2) / 1.8      # ring: 0..1 V
    vring = np.ones_like(t)
    ck = {0: ramp_clock(t, T, 1.1e-9, T / 2),
          90: ramp_clock(t, T, 1.1e-9 + T / 4 + 3e-12, T / 2),
          180: ramp_clock(t, T, 1.1e-9 + T / 2 - 2e-12, T / 2 + 10e-12),
          270: ramp_clock(t, T, 1.1e-9 + 3 * T / 4, T / 2)}
    figs = blockruns.clock_figures(t, o0, vring, ck, 1.8, 4e-9, 4)
    assert abs(figs["period_s"] - T) < 1e-14
    assert abs(figs["o0_to_ck0_s"] - 0.1e-9) < 0.5e-12, figs["o0_to_ck0_s"]
    assert abs(figs["phase_s"][90] - 3e-12) < 0.5e-12, figs["phase_s"]
    assert abs(figs["phase_s"][180] + 2e-12) < 0.5e-12, figs["phase_s"]
    assert abs(figs["phase_s"][0]) < 1e-15
    assert abs(figs["duty_s"][180] - 10e-12) < 0.5e-12, figs["duty_s"]


def test_clock_figures_missing_phase_fails():
    t = np.arange(0, 20e-9, 1e-12)
    T = 2e-9
    ck = {0: ramp_clock(t, T, 1.1e-9, T / 2), 90: np.zeros_like(t),
          180: ramp_clock(t, T, 2.1e-9, T / 2), 270: ramp_clock(t, T, 2.6e-9, T / 2)}
    try:
        blockruns.clock_figures(t, ramp_clock(t, T, 1e-9, T / 2) / 1.8, np.ones_like(t), ck,
                                1.8, 4e-9, 4)
    except ValueError:
        return
    raise AssertionError("a stopped phase was accepted")


# band hand-off kick

def test_kick_known_answer_and_sign():
    t_switch = 20e-9
    before = np.arange(0, t_switch, 2e-9) + 0.3e-9
    k = np.arange(len(before), len(before) + 12)
    # after the switch: period 1.98 ns, edges 90 ps later than the old line carried on
    after = 0.3e-9 + 2e-9 * (t_switch - 0.3e-9) / 2e-9 + 1.98e-9 * (k - (t_switch - 0.3e-9) / 2e-9) \
        + 90e-12
    kick = blockruns.kick_from_edges(np.concatenate([before, after]), t_switch, 4e-9, 4)
    assert abs(kick - 90e-12) < 1e-13, kick
    early = blockruns.kick_from_edges(np.concatenate([before, after - 180e-12]), t_switch, 4e-9, 4)
    assert abs(early + 90e-12) < 1e-13, early
    fixed = blockruns.kick_from_edges(np.concatenate([before, after]), t_switch, 4e-9, 4,
                                      ratio=0.99)
    assert abs(fixed - 90e-12) < 1e-13, fixed


def test_kick_missing_edge_fails():
    edges = np.arange(0, 40e-9, 2e-9)
    edges = np.delete(edges, 11)
    try:
        blockruns.kick_from_edges(edges, 20e-9, 4e-9, 4)
    except ValueError:
        return
    raise AssertionError("a skipped edge was accepted")


# parameter file

def test_params_round_trip_and_bad_values():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "params.txt"
        table = np.arange(16.0).reshape(2, 8) * 1e6
        blockruns.write_params(path, {"corner": "tt_027C_1v80", "ui_s": 1e-9,
                                      "trim_v": [-1e-3, 0.0, 2.5e-3], "dco_f_hz": table})
        back = blockruns.read_params(path)
        # a table of bands by codes goes out row by row: index 8 b + n here
        assert back["dco_f_hz"][8 * 1 + 3] == table[1, 3]
        assert back["corner"] == "tt_027C_1v80"
        assert back["ui_s"][0] == 1e-9
        assert list(back["trim_v"]) == [-1e-3, 0.0, 2.5e-3]
        for bad in (float("nan"), []):
            try:
                blockruns.write_params(path, {"ui_s": bad})
            except ValueError:
                continue
            raise AssertionError(f"{bad!r} was written")


def test_leaf_cells_missing_block_fails():
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "net.sp"
        netlist.write_text(".subckt term a b\n.ends\n")
        try:
            blockruns.leaf_cells(folder, netlist)
        except blockruns.BlockRunError:
            return
        raise AssertionError("a netlist without the slicer was accepted")


# the noise replica's devices

def test_pair_lines_schematic():
    lines = blockruns.slicer_pair_lines(ROOT / "spice" / "slicer.sp")
    assert len(lines) == 4, lines
    assert lines[0].startswith("xrtail0 rtail ckn 0 0 sky130_fd_pr__nfet_01v8 w=4"), lines[0]
    assert lines[1].startswith("xrinp0 dp gp rtail 0 sky130_fd_pr__nfet_01v8_lvt w=4"), lines[1]
    assert lines[2].startswith("xrinn0 dn gn rtail 0 sky130_fd_pr__nfet_01v8_lvt w=4"), lines[2]
    assert lines[3].startswith("xrlat0 vdd vdd vdd 0 sky130_fd_pr__nfet_01v8 w=1 "), lines[3]


EXTRACTED = """* extracted
.subckt slicer inp inn ck q qb ts t4 t3 t2 t1 t0 vdd vss
X0 tail ck vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
X1 vss ck tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
X2 tail inp xp vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6
+ w=1 l=0.15
X3 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X4 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X5 tail inn xn vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X6 om op xp vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
C0 xp vss 1.5f
.ends
"""


def test_pair_lines_extracted_fingers_either_side():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cells.sp"
        path.write_text(EXTRACTED)
        lines = blockruns.slicer_pair_lines(path)
    assert [line.split()[0] for line in lines] == \
        ["xrtail0", "xrtail1", "xrinp0", "xrinp1", "xrinn0", "xrinn1", "xrlat0"], lines
    # drain on the integrating node whichever side the extraction wrote first
    assert all(line.split()[1:5] == ["dp", "gp", "rtail", "0"] for line in lines[2:4]), lines
    assert all(line.split()[1:5] == ["dn", "gn", "rtail", "0"] for line in lines[4:6]), lines
    assert lines[2].endswith("w=1 l=0.15"), lines[2]


def test_pair_lines_missing_or_unpaired_fails():
    for cut in ("X5 ", "X4 ", "X0 ", "X6 "):
        text = EXTRACTED
        if cut != "X0 ":
            text = "\n".join(l for l in text.splitlines() if not l.startswith(cut))
        else:
            text = "\n".join(l for l in text.splitlines() if not l.startswith(("X0 ", "X1 ")))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.sp"
            path.write_text(text)
            try:
                lines = blockruns.slicer_pair_lines(path)
            except blockruns.BlockRunError:
                continue
        if cut == "X5 ":
            raise AssertionError(f"unpaired input devices were accepted: {lines}")
        raise AssertionError(f"a slicer without {cut.strip()} was accepted")


# trim table from its bits and pairs

def test_steps_for():
    assert blockruns.steps_for(5e-3, 80e-6) == 6          # 78 uV
    assert blockruns.steps_for(0.256, 80e-6) == 12        # 62.5 uV
    assert blockruns.steps_for(2.4e-3, 160e-6) == 4       # 150 uV
    assert blockruns.steps_for(1e-6, 80e-6) == 1


def test_bit_entries_brackets_both_signs():
    weights = {1: 1.6e-3, 2: 3.3e-3, 4: 6.5e-3, 8: 12.1e-3, 16: 24.7e-3}
    o0 = 0.2e-3
    for sign in (1, -1):
        entries = blockruns.bit_entries(sign, o0)
        assert [e[0] for e in entries] == [sign * m for m in (1, 2, 4, 8, 16)], entries
        values = {f"o_{blockruns.trim_key(sign * m)}": o0 + sign * w for m, w in weights.items()}
        for code, lo, hi, steps in entries:
            lo_v, hi_v = (x if not isinstance(x, str) else eval(x, {}, dict(values))
                          for x in (lo, hi))
            assert lo_v < hi_v, (code, lo, hi)
            # the bit's own offset lies inside its bracket, which ends TRIM_RES wide or finer
            inside = values[f"o_{blockruns.trim_key(code)}"]
            assert lo_v < inside < hi_v, (code, lo_v, inside, hi_v)
            assert (hi_v - lo_v) / 2 ** steps <= 1.1 * blockruns.TRIM_RES, (code, hi_v - lo_v, steps)


def test_bracket_deck_text():
    text = blockruns.bracket_deck("h.spice", "c.sp", [(0, -0.128, 0.128, 12),
                                                      (-3, "o_m0 - 2e-3", "o_m0 + 1e-3", 5)])
    lines = [line.strip() for line in text.splitlines()]
    assert lines.count(blockruns.TRIM_TRAN) == 2, text
    assert "let lo = -0.128" in lines and "let hi = o_m0 + 1e-3" in lines
    assert 'echo "trim_m3 = $&o_m3"' in lines and 'echo "trim_out_m3 = $&out_m3"' in lines
    # code -3: sign bit low, magnitude 00011 on t4..t0
    block = text[text.index("let hi = 0.128"):]
    sets = [line for line in block.splitlines() if line.startswith("let lv =")][:6]
    assert sets == ["let lv = 0 * $vddl", "let lv = 0 * $vddl", "let lv = 0 * $vddl",
                    "let lv = 0 * $vddl", "let lv = 1 * $vddl", "let lv = 1 * $vddl"], sets


def synthetic_offsets(sign_scale=1.0, triple=0.0):
    """Offsets (V) of a slicer whose bits add with pair interactions and, optionally, a term on
    codes with three or more bits set."""
    weights = [1.6e-3, 3.2e-3, 6.4e-3, 12.2e-3, 24.6e-3]
    out = {0: 0.3e-3}
    for sign in (1, -1):
        for m in range(1, 32):
            on = [k for k in range(5) if m >> k & 1]
            v = sum(weights[k] for k in on) - sum(0.02e-3 * (j + 1) * (k + 1) for j in on for k in on
                                                  if j < k)
            if len(on) >= 3:
                v += triple
            out[sign * m] = 0.3e-3 + sign * sign_scale * v
    return out


def test_trim_from_parts_known_answer():
    full = synthetic_offsets()
    parts = {c: v for c, v in full.items()
             if bin(abs(c)).count("1") <= 2 or abs(c) in (31, 21)}
    table, errors = blockruns.trim_from_parts(parts)
    assert len(table) == 63 and table[31] == 0.0
    expect = np.array([full[c] - full[0] for c in range(-31, 32)])
    assert np.max(np.abs(table - expect)) < 1e-12, np.max(np.abs(table - expect))
    assert sorted(errors) == [-31, -21, 21, 31] and max(abs(e) for e in errors.values()) < 1e-12
    # a term the pairs do not hold shows at the checks, with its sign, and the table keeps the
    # measured codes
    full = synthetic_offsets(triple=0.4e-3)
    parts = {c: v for c, v in full.items()
             if bin(abs(c)).count("1") <= 2 or abs(c) in (31, 21)}
    table, errors = blockruns.trim_from_parts(parts)
    checks.close(errors[31], 0.4e-3, 1e-12, "code +31's composition error")
    checks.close(errors[-31], -0.4e-3, 1e-12, "code -31's composition error")
    checks.close(table[31 + 31], full[31] - full[0], 1e-12, "measured code +31")
    checks.close(table[31 + 7], full[7] - full[0] - 0.4e-3, 1e-12, "composed code +7")


def test_trim_figures_known_answer():
    table = np.linspace(-0.062, 0.062, 63)                 # 2 mV steps, code -31 first
    table[31 + 8] += 5e-3                                  # codes 8 and up 5 mV higher
    table[31 + 9:] += 5e-3
    table[31 - 20] -= 1e-3                                 # code -20 1 mV lower
    got = dict(blockruns.trim_figures({"offset_v": 3e-4, "trim_v": table, "compose_err_v": -1e-4,
                                       "cpu_s": 60.0}))
    assert abs(got["trim_lsb_mv"] - 2.0) < 1e-9 and abs(got["trim_pos_mv"] - 67.0) < 1e-9
    assert abs(got["trim_neg_mv"] + 62.0) < 1e-9 and abs(got["trim_offset0_mv"] - 0.3) < 1e-9
    assert abs(got["trim_max_step_mv"] - 7.0) < 1e-9 and got["trim_max_step_code"] == 8
    assert abs(got["trim_min_step_mv"] - 1.0) < 1e-9


def test_trim_figures_garbled_table_fails():
    checks.raises(IndexError, blockruns.trim_figures, {"offset_v": 0.0, "trim_v": [0.0, 1e-3],
                                                       "compose_err_v": 0.0, "cpu_s": 1.0})


def test_trim_from_parts_missing_pair_fails():
    parts = {c: v for c, v in synthetic_offsets().items() if bin(abs(c)).count("1") <= 2}
    del parts[-24]
    checks.raises(KeyError, blockruns.trim_from_parts, parts)


def test_compose_check_worst_both_orders():
    for errors, worst in (({7: 0.3e-3, -7: -0.5e-3}, -0.5e-3), ({7: -0.3e-3, -7: 0.5e-3}, 0.5e-3),
                          ({7: 0.5e-3, -7: -0.3e-3}, 0.5e-3)):
        assert blockruns.compose_check(errors, 1.6e-3) == worst, errors
    checks.raises(blockruns.BlockRunError, blockruns.compose_check, {31: 0.81e-3, 21: 0.1e-3},
                  1.6e-3)
    checks.raises(blockruns.BlockRunError, blockruns.compose_check, {31: -0.81e-3}, -1.6e-3)
    checks.raises(blockruns.BlockRunError, blockruns.compose_check, {}, 1.6e-3)
    checks.raises(blockruns.BlockRunError, blockruns.compose_check, {31: float("nan")}, 1.6e-3)


def fake_spice(values):
    def run(deck_path, text, **kw):
        return blockruns.spicerun.Result("", dict(values), 1.5)
    return run


def test_run_offsets_reads_flips_and_fails_on_a_missing_one():
    entries = [(0, -0.128, 0.128, 12), (1, "o_m0 - 0.5e-3", "o_m0 + 4.5e-3", 6)]
    real = blockruns.spice
    try:
        blockruns.spice = fake_spice({"trim_m0": 2e-4, "trim_out_m0": 0, "trim_p1": 1.8e-3,
                                      "trim_out_p1": 1, "result_ok": 1})
        offsets, outside, cpu = blockruns.run_offsets("f", "up", "h", "c", entries)
        assert offsets == {0: 2e-4, 1: 1.8e-3} and outside == [1] and cpu == 1.5
        blockruns.spice = fake_spice({"trim_m0": 2e-4, "trim_out_m0": 0, "result_ok": 1})
        checks.raises(blockruns.BlockRunError, blockruns.run_offsets, "f", "up", "h", "c",
                      entries)
    finally:
        blockruns.spice = real


# DCO runs without its array

def test_source_dco_replaces_the_array():
    text = blockruns.source_dco(1.25e-4)
    assert "iarr vddo vring dc 1.250000e-04" in text
    devices = [line for line in text.splitlines() if not line.startswith("*")]
    assert not any("dco_array" in line for line in devices), text
    assert "xring vring dco_rst" in text and "xbuf o0" in text and "cwr   vring vss 50f" in text
    # the subcircuit's own continuation line stays
    assert sum(line.startswith("+ ") for line in devices) == 1, text
    text = blockruns.source_dco("pwl(0 1e-4 1e-9 2e-4)", norton=(-2e-5, 0.99))
    assert "iarr vddo vring pwl(0 1e-4 1e-9 2e-4)" in text
    assert "rarr vring vnorton 50000" in text and "vnorton vnorton vss 0.99" in text
    checks.raises(blockruns.BlockRunError, blockruns.source_dco, 1e-4, norton=(2e-5, 0.99))


def test_source_dco_without_an_array_fails():
    real = blockruns.ROOT
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "spice").mkdir()
        (Path(folder) / "spice" / "dco.sp").write_text(".subckt dco a b\nxring a b dco_ring\n.ends\n")
        try:
            blockruns.ROOT = Path(folder)
            checks.raises(blockruns.BlockRunError, blockruns.source_dco, 1e-4)
        finally:
            blockruns.ROOT = real


def test_shifted_current():
    t = np.array([0.0, 0.5e-9, 1e-9, 1.2e-9, 3e-9])
    i = np.array([1e-4, 1e-4, 1e-4, 1.1e-4, 1.05e-4])
    pts = blockruns.shifted_current(t, i, 1e-9, 10e-9)
    assert pts[:2] == [(0.0, 1e-4), (10e-9, 1e-4)], pts
    checks.close(pts[2][0], 10.2e-9, 1e-18, "the first point after the switch")
    checks.close(pts[-1][0], 12e-9, 1e-18, "the last point")
    assert [x[1] for x in pts[2:]] == [1.1e-4, 1.05e-4], pts
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:])), pts
    # a switch after the run's end has no current to give
    checks.raises(ValueError, blockruns.shifted_current, t, i, 5e-9, 10e-9)


def test_hand_off_from():
    assert blockruns.hand_off_from(3, "up") == (3, 59)
    assert blockruns.hand_off_from(0, "up") == (0, 59)
    assert blockruns.hand_off_from(7, "up") == (6, 59)
    assert blockruns.hand_off_from(3, "down") == (3, 4)
    assert blockruns.hand_off_from(7, "down") == (7, 4)
    assert blockruns.hand_off_from(0, "down") == (1, 4)
    checks.raises(ValueError, blockruns.hand_off_from, 3, "sideways")


def law_table(step=0.08, fine=0.0016):
    """f(band, code) = 400 MHz (1 + step)^band (1 + fine)^code."""
    b, n = np.meshgrid(np.arange(8), np.arange(64), indexing="ij")
    return 400e6 * (1 + step) ** b * (1 + fine) ** n


def test_hand_off_to_each_direction():
    f = law_table()
    # a band is 0.08 / 0.0016 = about 48.3 fine steps: up from 59 to 11, down from 4 to 52
    ahead = np.log(1.08) / np.log(1.0016)
    assert blockruns.hand_off_to(f, 3, 59, 1) == (4, int(round(59 - ahead))) == (4, 11)
    assert blockruns.hand_off_to(f, 3, 4, -1) == (2, int(round(4 + ahead))) == (2, 52)
    checks.raises(ValueError, blockruns.hand_off_to, f, 7, 59, 1)
    checks.raises(ValueError, blockruns.hand_off_to, f, 0, 4, -1)


def test_hand_off_array_deck_codes_through_registers():
    old = {name: 0 for name in blockruns.LANE_CODES}
    new = dict(old)
    old.update(b2=1, b1=1, b0=1, c0=1)          # band 7, code 4's c0 ...
    new.update(b2=1, b1=1, r0=1, r1=1)          # ... to band 6 with rows 0 and 1 full
    text = blockruns.hand_off_array_deck("h.spice", "c.sp", old, new, 1.06, 2e-9, 9e-9)
    lines = text.splitlines()
    assert "vhold vring 0 1.06" in lines and ".subckt register_out a y vlog vss" in lines
    for name in blockruns.LANE_CODES:
        source = next(line for line in lines if line.startswith(f"vs_{name} "))
        levels = source[source.index("pwl(") + 4:-1].split()
        # the old level until the register edge at 2 ns, the new one 50 ps later
        assert levels == ["0", f"{{vdd*{old[name]}}}", "2.000000e-09", f"{{vdd*{old[name]}}}",
                          "2.050000e-09", f"{{vdd*{new[name]}}}"], source
        assert f"xd_{name} s_{name} {name} vlog 0 register_out" in lines, name
    assert not any(line.startswith(f"v{name} {name} ") for name in blockruns.LANE_CODES
                   for line in lines), "a code driven straight by a source"
    assert any(line.startswith("xarr vddo vring b2 b1 b0 r7") for line in lines), text
    assert ".tran 20p 9.0000e-09" in lines, text


# both hand-off runs reach the parameter file, each under its own record

def fake_runs(kicks, made):
    """Stand-ins for the block runs with known figures; kicks: {direction: kick_s}."""
    f = law_table()
    law = {"f_hz": f, "band": 3, "n_int": 33, "n_real": 33.2, "prop_rel": 1e-4, "kv_per_mv": 5e-4,
           "cpu_s": 100.0, "vring_v": np.full((8, 64), 1.0), "lock_i_a": 1e-4,
           "lock_vring_v": 1.0, "codes_run": 60, "slopes_s": [[-1e-5] * 3] * 8,
           "bands_run": [1, 2, 3, 4, 5]}

    def dco_kick(folder, header, cells, law_, band, direction):
        made.append((band, direction))
        b1, n1 = blockruns.hand_off_from(band, direction)
        return {"kick_s": kicks[direction], "from": (b1, n1),
                "to": blockruns.hand_off_to(law_["f_hz"], b1, n1, blockruns.HAND_OFF[direction][1]),
                "cpu_s": {"up": 17.0, "down": 19.0}[direction]}

    return {
        "dco_law": lambda folder, header, cells: law,
        "front_run": lambda folder, header, cells: {
            "victim": np.array([0.0, 0.1, 0.05]), "aggressor": np.array([0.0, 0.003]),
            "victim_mid_v": 0.0, "cal_leak": 0.001, "cpu_s": 30.0},
        "trim_table": lambda folder, header, cells: {
            "offset_v": 1e-3, "trim_v": np.linspace(-0.05, 0.05, 63), "compose_err_v": 1e-5,
            "codes_run": 40, "cpu_s": 60.0},
        "noise_run": lambda folder, header, cells: {
            "slicer_noise_v": 1e-3, "density": 1e-8, "t_int_s": 1e-10, "cpu_s": 10.0},
        "clock_run": lambda folder, header, cells, band, n, **kw: {
            "period_s": 2e-9, "o0_to_ck0_s": 1e-10, "phase_s": {0: 0.0, 90: 1e-12, 180: 0.0, 270: 0.0},
            "duty_s": {0: 0.0, 90: 0.0, 180: 0.0, 270: 0.0}, "edge_10_90_s": 1e-10, "cpu_s": 20.0},
        "dco_kick": dco_kick,
        # the transient 200 ppm above the law at the lock code, 1.1e-4 a cell
        "dco_anchor": lambda folder, header, cells, law_: dict(
            zip(("f_hz", "prop_rel", "scale"), blockruns.anchored_law(
                law_["f_hz"], law_["band"], law_["n_int"],
                law_["f_hz"][3][33] * 1.0002, law_["f_hz"][3][33] * 1.0002 * (1 + 5 * 1.1e-4),
                5)),
            f0_hz=law_["f_hz"][3][33] * 1.0002, law_prop_rel=law_["prop_rel"], cpu_s=11.0),
    }


def test_anchored_law_known_answer():
    f = law_table()
    f0 = f[3][40] * (1 + 120e-6)
    table, prop_rel, scale = blockruns.anchored_law(f, 3, 40, f0, f0 * (1 + 8 * 108e-6), 8)
    checks.close(scale, 1 + 120e-6, 1e-12, "scale")
    checks.close(prop_rel, 108e-6, 1e-12, "proportional step a cell")
    checks.close(table[3][40], f0, 1e-3, "the lock code holds the transient")
    assert np.allclose(table / f, 1 + 120e-6, rtol=1e-12), "every code scaled alike"
    # a slower transient scales down; five cells read as five
    table, prop_rel, scale = blockruns.anchored_law(f, 2, 10, f[2][10] * 0.9997,
                                                    f[2][10] * 0.9997 * (1 + 5 * 90e-6), cells=5)
    checks.close(scale, 0.9997, 1e-12, "scale below the law")
    checks.close(prop_rel, 90e-6, 1e-12, "five cells")


def test_anchored_law_reversed_or_missing():
    f = law_table()
    f0 = f[3][40]
    # cells that lower the frequency give a step below zero, carried as measured
    _, prop_rel, _ = blockruns.anchored_law(f, 3, 40, f0 * 1.001, f0, 5)
    checks.close(prop_rel, (1 / 1.001 - 1) / 5, 1e-15, "a reversed step keeps its sign")
    for bad in (float("nan"), 0.0, -1.0):
        checks.raises(blockruns.BlockRunError, blockruns.anchored_law, f, 3, 40, bad, f0, 5)
        checks.raises(blockruns.BlockRunError, blockruns.anchored_law, f, 3, 40, f0, bad, 5)
    garbled = f.copy()
    garbled[3][40] = float("nan")
    checks.raises(blockruns.BlockRunError, blockruns.anchored_law, garbled, 3, 40, f0, f0 * 1.001, 5)
    checks.raises(blockruns.BlockRunError, blockruns.anchored_law, f, 9, 40, f0, f0 * 1.001, 5)
    checks.raises(blockruns.BlockRunError, blockruns.anchored_law, f, 3, 40, f0, f0 * 1.001, 0)


def test_reset_prop_cells_read_from_the_logic():
    assert 1 <= blockruns.reset_prop_cells() <= 8
    with tempfile.TemporaryDirectory() as folder:
        pkg = Path(folder) / "rx_pkg.sv"
        pkg.write_text("localparam logic [3:0]  C_PROP_RST = 4'd3;   // gains\n")
        assert blockruns.reset_prop_cells(pkg) == 3
        for text in ("localparam logic [3:0] C_INT_RST = 4'd11;\n",
                     "localparam logic [3:0] C_PROP_RST = 4'd0;\n",
                     "localparam logic [3:0] C_PROP_RST = 4'd12;\n"):
            pkg.write_text(text)
            checks.raises(blockruns.BlockRunError, blockruns.reset_prop_cells, pkg)


def test_measure_writes_both_kicks_in_both_orders():
    import contextlib
    import io
    names = ("dco_law", "front_run", "trim_table", "noise_run", "clock_run", "dco_kick",
             "dco_anchor")
    real = {name: getattr(blockruns, name) for name in names}
    real_aperture = blockruns.slicerrun.aperture
    try:
        asked = []

        def aperture(folder, header, cells, **kw):
            asked.append((kw.get("wave"), kw.get("centre")))
            return {"aperture_s": 5e-11 if kw.get("wave") is None else 5.4e-11, "cpu_s": 15.0}

        blockruns.slicerrun.aperture = aperture
        for up, down in ((7e-12, -3e-12), (-3e-12, 7e-12)):
            made = []
            for name, run in fake_runs({"up": up, "down": down}, made).items():
                setattr(blockruns, name, run)
            with tempfile.TemporaryDirectory() as folder:
                printed = io.StringIO()
                with contextlib.redirect_stdout(printed):
                    path = blockruns.measure(Path(folder) / "a", "h.spice", "c.sp", "tt_027C_1v80")
                back = blockruns.read_params(path)
            assert sorted(made) == [(3, "down"), (3, "up")], made
            checks.close(back["dco_kick_s"][0], up, 1e-21, "dco_kick_s is the kick up")
            checks.close(back["dco_kick_down_s"][0], down, 1e-21, "dco_kick_down_s is the kick down")
            figures = {line.split(" = ")[0]: float(line.split(" = ")[1])
                       for line in printed.getvalue().splitlines() if " = " in line}
            checks.close(figures["dco_kick_ps"], up * 1e12, 1e-9, "dco_kick_ps")
            checks.close(figures["dco_kick_down_ps"], down * 1e12, 1e-9, "dco_kick_down_ps")
            assert figures["blockruns_kick_cpu_s"] == 17.0, figures
            assert figures["blockruns_kick_down_cpu_s"] == 19.0, figures
            checks.close(figures["blockruns_cpu_s"], 100 + 30 + 60 + 10 + 20 + 17 + 19 + 15 + 15 + 11,
                         1e-9, "every run's CPU summed")
            # the data instant from the step, the edge instant from the pulses' own mean
            # crossing through the slicer's offset (the fake trim table's 1 mV)
            checks.close(back["aperture_s"][0], 5e-11, 1e-21, "aperture_s from the step")
            checks.close(back["edge_aperture_s"][0], 5.4e-11, 1e-21, "edge_aperture_s, the data's")
            checks.close(figures["edge_less_data_aperture_ps"], 4.0, 1e-9, "edge less data")
            waves = [a for a in asked[-2:] if a[0] is not None]
            assert len(waves) == 1 and waves[0][1] == 1e-3, asked
            want = blockruns.crossing_wave(np.array([0.0, 0.1, 0.05]), np.array([0.0, 0.003]),
                                           blockruns.PULSE_DT)
            assert np.array_equal(waves[0][0][1], want["wave_v"]), "the wave is the pulses' own"
            checks.close(want["slope_v_per_s"] * 1e-9, figures["crossing_slope_mv_per_ps"], 1e-5,
                         "the printed crossing slope")
            checks.close(back["clock_path_s"][0], 1e-10 + 5e-11, 1e-21,
                         "the clock path holds the data instant")
            # the model takes the law anchored in transient, not the law's DC composition
            f = law_table()
            assert np.allclose(np.reshape(back["dco_f_hz"], (8, 64)), f * 1.0002, rtol=1e-8)
            checks.close(back["dco_prop_rel"][0], 1.1e-4, 1e-12, "dco_prop_rel from the anchor")
            checks.close(figures["dco_anchor_less_law_ppm"], 200.0, 1e-6, "anchor less law")
            checks.close(figures["dco_prop_rel_dc_ppm"], 100.0, 1e-9, "the DC step printed")
    finally:
        for name, run in real.items():
            setattr(blockruns, name, run)
        blockruns.slicerrun.aperture = real_aperture


# the ring's random-walk constant: bench model's block runs only

def fake_ring(folder, header, cells, law):
    return {"c_s": 3e-15, "word_jitter_s": (3e-15 * 16e-9) ** 0.5, "period_jitter_s": 2e-12,
            "fom_db": -145.0, "l_df_dbc": -88.0, "power_w": 9e-4, "c_se_s": 5e-16,
            "c_isf_s": 2.8e-15, "c_cyclo_s": 2.6e-15, "c_isf_array_s": 2.3e-15,
            "flicker_ring_s2": 0.0, "flicker_array_s2": 1.3e-23, "periods": 400, "cpu_s": 190.0,
            "core_fom_db": -160.0, "core_power_w": 2.3e-4, "f_array": 5e-22, "a_array": 0.9,
            "h_vring_mean": -4e3, "floor_hz": 7.35e6, "s_array_word": 5e-22, "s_array": 4e-22,
            "walk_s": (3e-15 * 16e-9 + 1.3e-23) ** 0.5, "walk_8_s": 7e-12}


def test_measure_ring_noise_only_when_asked():
    import contextlib
    import functools
    import io
    names = ("dco_law", "front_run", "trim_table", "noise_run", "clock_run", "dco_kick",
             "dco_ring_noise", "dco_anchor")
    real = {name: getattr(blockruns, name) for name in names}
    real_aperture = blockruns.slicerrun.aperture
    try:
        blockruns.slicerrun.aperture = lambda folder, header, cells, **kw: {"aperture_s": 5e-11,
                                                                            "cpu_s": 15.0}
        made = []
        for name, run in fake_runs({"up": 7e-12, "down": -3e-12}, made).items():
            setattr(blockruns, name, run)
        asked = []
        blockruns.dco_ring_noise = lambda *a: asked.append(a[3]["lock_i_a"]) or fake_ring(*a)
        with tempfile.TemporaryDirectory() as folder:
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                lane = blockruns.read_params(blockruns.measure(
                    Path(folder) / "lane", "h.spice", "c.sp", "tt_027C_1v80"))
                model = blockruns.read_params(blockruns.measure(
                    Path(folder) / "model", "h.spice", "c.sp", "tt_027C_1v80",
                    functools.partial(blockruns.measure_all, ring_noise=True)))
        assert asked == [1e-4], asked
        assert "dco_rw_c_s" not in lane and "dco_flicker_rel" not in lane
        checks.close(model["dco_rw_c_s"][0], 3e-15, 1e-27, "dco_rw_c_s in the record")
        assert np.allclose(model["dco_flicker_rel"], [5e-22 * 16e6, 0.9, 7.35e6]), model["dco_flicker_rel"]
        figures = {line.split(" = ")[0]: float(line.split(" = ")[1])
                   for line in printed.getvalue().splitlines() if " = " in line}
        checks.close(figures["ring_jitter_ps_word"], (3e-15 * 16e-9) ** 0.5 * 1e12, 1e-4,
                     "ring_jitter_ps_word printed")
        checks.close(figures["dco_walk_ps_word"], (3e-15 * 16e-9 + 1.3e-23) ** 0.5 * 1e12, 1e-4,
                     "dco_walk_ps_word printed")
        checks.close(figures["ring_fom_db"], -145.0, 1e-9, "ring_fom_db printed")
        assert figures["blockruns_ring_noise_cpu_s"] == 190.0, figures
        checks.close(figures["blockruns_cpu_s"], 100 + 30 + 60 + 10 + 20 + 17 + 19 + 15 + 15 + 190 + 11,
                     1e-9, "the ring's CPU summed")
    finally:
        for name, run in real.items():
            setattr(blockruns, name, run)
        blockruns.slicerrun.aperture = real_aperture


def test_ring_noise_failure_stops_the_block_runs():
    def failing(*args, **kw):
        raise blockruns.ringnoise.RingNoiseError("noisy_3: its raw file cannot be read")

    real = blockruns.ringnoise.ring_noise
    blockruns.ringnoise.ring_noise = failing
    try:
        law = {"band": 3, "n_int": 33, "lock_i_a": 1e-4, "lock_vring_v": 1.0,
               "slopes_s": [[-1e-5] * 3] * 8}
        checks.raises(blockruns.BlockRunError, blockruns.dco_ring_noise, "f", "h.spice", "c.sp",
                      law)
    finally:
        blockruns.ringnoise.ring_noise = real


# every call runs its own block runs

def test_measure_runs_every_time():
    made = []

    def runs(folder, header, cells, corner):
        made.append(Path(folder))
        return {"corner": corner, "ui_s": 1e-9, "trim_v": [-2e-3, 3e-3]}, {}

    real_report = blockruns.report
    blockruns.report = lambda record, notes: ["trim_pos_mv = 3"]
    try:
        with tempfile.TemporaryDirectory() as folder:
            first = blockruns.measure(Path(folder) / "a", "h.spice", "c.sp", "tt_027C_1v80", runs)
            second = blockruns.measure(Path(folder) / "b", "h.spice", "c.sp", "tt_027C_1v80", runs)
            assert made == [Path(folder) / "a", Path(folder) / "b"], made
            assert first.parent.name == "a" and second.parent.name == "b"
            assert list(blockruns.read_params(second)["trim_v"]) == [-2e-3, 3e-3]
            # nothing but the two run folders is left behind
            assert sorted(x.name for x in Path(folder).iterdir()) == ["a", "b"]
    finally:
        blockruns.report = real_report


def test_measure_garbled_record_fails():
    def runs(folder, header, cells, corner):
        return {"corner": corner, "ui_s": float("nan")}, {}

    with tempfile.TemporaryDirectory() as folder:
        checks.raises(ValueError, blockruns.measure, Path(folder) / "a", "h.spice", "c.sp",
                      "tt_027C_1v80", runs)
        assert not (Path(folder) / "a" / "params.txt").exists()


def test_no_shared_results_in_the_benches():
    for path in (ROOT / "bench").rglob("*.py"):
        text = path.read_text()
        for phrase in ("build/blockruns", '"build" / "blockruns"', "already run by", "inputs_key"):
            assert phrase not in text, f"{path.name} mentions {phrase}"
    assert not hasattr(blockruns, "CACHE") and not hasattr(blockruns, "inputs_key")


if __name__ == "__main__":
    checks.run_tests(globals())
