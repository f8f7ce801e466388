#!/usr/bin/env python3
"""Tests of the link budget (bench/pages/budget.py) and its plot's reader (bench/pages/plot_margin.py)."""
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

import checks

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "bench" / "lib"), str(ROOT / "bench" / "pages")]
import budget  # noqa: E402
import plot_margin  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "params_firstcut_tt.txt"
DT, UI = 5e-12, 1e-9


def triangle(t, centre, half, height):
    return height * np.clip(1 - np.abs(t - centre) / half, 0, None)


def pulse():
    """A 100 mV triangle (400 ps a side) at 2 ns, +20 mV one UI after, -10 mV one UI before."""
    t = np.arange(1200) * DT
    return (triangle(t, 2e-9, 400e-12, 0.1) + triangle(t, 3e-9, 100e-12, 0.02)
            - triangle(t, 1e-9, 100e-12, 0.01))


# ---- arithmetic

def test_vertical_known_answer():
    # 150 - 10 - 3 - 2 - 7 x 1 = 128 mV
    checks.close(budget.vertical_left(150, 10, 3, 2, 1), 128.0, 1e-9, "half eye left")
    checks.close(budget.vertical_left(150, 10, 3, 2, 1, sigmas=5), 130.0, 1e-9, "half eye at 5 sigma")
    checks.raises(budget.BudgetError, budget.vertical_left, 150, -10, 3, 2, 1)


def test_timing_known_answer():
    # 980 ps less twice (10 + 15 + 16 + 3 + 7 x 2) ps = 864 ps of a 1000 ps UI
    checks.close(budget.timing_left(980, 10, 15, 16, 3, 2, 1000), 0.864, 1e-9, "eye width left")
    checks.close(budget.timing_left(980, 10, 15, 16, 3, 2, 1000, mean_ps=5), 0.854, 1e-9, "with a mean offset")
    checks.raises(budget.BudgetError, budget.timing_left, 980, 10, -15, 16, 3, 2, 1000)
    # the ring's walk at 7 sigma beside the random jitter: 980 less twice (44 + 7 x (2 + 1)) ps
    checks.close(budget.timing_left(980, 10, 15, 16, 3, 2, 1000, ring_rms_ps=1), 0.850, 1e-9, "with the ring")
    checks.raises(budget.BudgetError, budget.timing_left, 980, 10, 15, 16, 3, 2, 1000, ring_rms_ps=-1)


def test_ring_word_known_answer():
    # c = 2.6e-15 s over 16 ns: 6.450 ps rms
    checks.close(budget.ring_word_ps(6.44981, 2.6e-15, 1e-9, "tt"), 6.44981, 0, "as printed")
    checks.close(budget.ring_word_ps(0.0, 0.0, 1e-9, "tt"), 0.0, 0, "walk off")
    # a figure that is not the parameter file's c: half, or c four times, or garbled
    for printed, c in ((3.225, 2.6e-15), (6.44981, 10.4e-15), (6.44981, 0.0), (float("nan"), 2.6e-15),
                       (6.44981, -2.6e-15), (-6.44981, 2.6e-15)):
        checks.raises(budget.BudgetError, budget.ring_word_ps, printed, c, 1e-9, "tt")


def test_dco_walk_known_answer():
    # 2.4 ps white and 1.8 ps flicker make 3.0 ps; either part alone, or their sum, fails
    checks.close(budget.dco_walk_ps(2.4, 1.8, 3.0, "tt"), 3.0, 0, "white and flicker")
    checks.close(budget.dco_walk_ps(2.4, 0.0, 2.4, "tt"), 2.4, 0, "no flicker")
    for white, flicker, walk in ((2.4, 1.8, 2.4), (2.4, 1.8, 4.2), (2.4, 1.8, 1.8), (1.8, 2.4, 6.0),
                                 (2.4, float("nan"), 3.0), (2.4, -1.8, 3.0), (2.4, 1.8, -3.0)):
        checks.raises(budget.BudgetError, budget.dco_walk_ps, white, flicker, walk, "tt")


def test_walk_in_the_budget():
    # the budget's walk entry is the whole walk, not its white part
    params = budget.blockruns.read_params(PARAMS)
    blocks = {f"phase_err_{ph}_ps": 0.0 for ph in (0, 90, 180, 270)}
    blocks.update({f"duty_err_{ph}_ps": 0.0 for ph in (0, 90, 180, 270)})
    blocks.update(ring_jitter_ps_word=6.44981, array_flicker_ps_word=2.0,
                  dco_walk_ps_word=float(np.hypot(6.44981, 2.0)))
    m = {"p300": margins(10.0, 0.9), "m300": margins(10.0, 0.9)}
    rows = budget.corner_budget("tt_027C_1v80", params, blocks, m, {"residual_mv": 2.0}, 100, 0.6)
    checks.close(entry(rows, "ring_rms")[2], float(np.hypot(6.44981, 2.0)), 1e-12, "whole walk")


def test_blocks_kind_reads_the_netlist():
    with tempfile.TemporaryDirectory() as folder:
        run = Path(folder)
        cells = run / "spec" / "model" / "tt_027C_1v80" / "cells.spice"
        offset = {"run": run}
        checks.raises(budget.BudgetError, budget.blocks_kind, offset)
        cells.parent.mkdir(parents=True)
        cells.write_text("* The cells of bench model\n* slicer, extracted by Magic\n* dco_ring, extracted by Magic\n"
                         "* clkbuf\n* dco_array\n")
        assert budget.blocks_kind(offset) == "schematic, slicer and DCO ring extracted", budget.blocks_kind(offset)
        cells.write_text("* The cells of bench model\n* slicer\n* dco_ring\n")
        assert budget.blocks_kind(offset) == "schematic"


def test_cursors_known_answer():
    main, isi = budget.cursors(pulse(), DT, UI)
    checks.close(main, 0.1, 1e-9, "main cursor")
    checks.close(isi, 0.03, 1e-9, "ISI, |+20| + |-10| mV")
    checks.close(budget.pulse_centre(pulse()) * DT, 2e-9, 1e-15, "pulse centre")


def test_pulse_eye_width_known_answer():
    # the side bumps reach only 100 ps from the centre's neighbours: the width is the triangle's
    checks.close(budget.pulse_eye_width(pulse(), DT, UI), 800e-12, 3e-12, "eye width at 0 V (1 ps steps)")
    narrow = pulse() - triangle(np.arange(1200) * DT, 3e-9 + 350e-12, 100e-12, 0.05)
    w = budget.pulse_eye_width(narrow, DT, UI)
    assert 600e-12 < w < 780e-12, w


def test_launch():
    checks.close(budget.launch_mv(), 200.0, 1e-9, "launch, half of 400 mVppd")


def test_quad_duty_known_answer():
    figures = {"phase_err_0_ps": 1, "phase_err_90_ps": -4, "phase_err_180_ps": 2, "phase_err_270_ps": 0,
               "duty_err_0_ps": 0.5, "duty_err_90_ps": -3, "duty_err_180_ps": 1, "duty_err_270_ps": 2}
    checks.close(budget.quad_duty_ps(figures), 7.0, 1e-12, "largest phase plus largest duty error")


# ---- the worst, in both orders

def test_worst_both_orders():
    assert budget.worst([1.0, -5.0, 3.0]) == (-5.0, 1)
    assert budget.worst([3.0, -5.0, 1.0]) == (-5.0, 1)
    assert budget.worst([-5.0, 3.0, 1.0]) == (-5.0, 0)
    assert budget.worst([0.9, 0.7], key=lambda x: -x) == (0.7, 1)
    assert budget.worst([0.7, 0.9], key=lambda x: -x) == (0.7, 0)
    checks.raises(budget.BudgetError, budget.worst, [])


def margins(dither, h):
    base = {name: 1.0 for name in budget.MARGIN_FIGURES}
    base.update(dither_bb_pk_ps=dither, wander_ds_pk_ps=5.0, slow_pk_ps=1.0, h_margin_ui=h, v_half_eye_mv=80.0,
                phase_mean_ps=-dither / 10)
    return base


def entry(rows, key):
    return next(row for row in rows if row[0] == key)


def test_corner_budget_picks_the_worse_run():
    params = budget.blockruns.read_params(PARAMS)
    blocks = {f"phase_err_{ph}_ps": 0.0 for ph in (0, 90, 180, 270)}
    blocks.update({f"duty_err_{ph}_ps": 0.0 for ph in (0, 90, 180, 270)})
    blocks["ring_jitter_ps_word"] = 6.44981        # the first cut's c, 2.6e-15 s
    blocks["array_flicker_ps_word"] = 0.0
    blocks["dco_walk_ps_word"] = 6.44981
    offset = {"residual_mv": 2.0}
    for first, second in ((10.0, 20.0), (20.0, 10.0)):
        m = {"p300": margins(first, 0.9 if first < second else 0.7),
             "m300": margins(second, 0.7 if first < second else 0.9)}
        rows = budget.corner_budget("tt_027C_1v80", params, blocks, m, offset, 100, 0.6)
        checks.close(entry(rows, "dither")[2], 20.0, 1e-12, "dither, worse of the two runs")
        checks.close(entry(rows, "scan_h")[2], 0.7, 1e-12, "scan width, smaller of the two runs")
        checks.close(entry(rows, "mean")[2], 2.0, 1e-12, "mean offset, larger magnitude of the two runs")
        checks.close(entry(rows, "ring_rms")[2], 6.44981, 0, "ring walk a word")
        checks.close(entry(rows, "ring")[2], 7 * 6.44981, 1e-9, "ring walk at 7 sigma")
        assert entry(rows, "ring_rms")[5], "6.45 ps over the 3 ps allocation does not fail"
    # an entry over its allocation fails, and a margin under its limit
    m = {"p300": margins(70.0, 0.5), "m300": margins(1.0, 0.9)}
    rows = budget.corner_budget("tt_027C_1v80", params, blocks, m, offset, 100, 0.6)
    assert entry(rows, "dither")[5] and entry(rows, "scan_h")[5], rows
    assert not entry(rows, "offset")[5]
    rows = budget.corner_budget("tt_027C_1v80", params, blocks, m, {"residual_mv": 13.0}, 100, 0.6)
    assert entry(rows, "offset")[5]
    # the walk's 7 sigma comes off both sides of the eye; a log from another run than the
    # parameter file fails
    quiet = dict(params, dco_rw_c_s=np.array([0.0]))
    still = budget.corner_budget("tt_027C_1v80", quiet, dict(blocks, ring_jitter_ps_word=0.0, dco_walk_ps_word=0.0), m, offset, 100, 0.6)
    checks.close(entry(still, "t_left")[2] - entry(rows, "t_left")[2], 2 * 7 * 6.44981e-3, 1e-9,
                 "eye width spent on the ring's walk")
    checks.raises(budget.BudgetError, budget.corner_budget, "tt_027C_1v80", quiet, blocks, m, offset, 100, 0.6)


# ---- missing and garbled inputs

def test_figures_of_missing_and_garbled():
    values = budget.figures_of("# note\nblockruns: done\npulse_peak_mv = 111.2\n", ["pulse_peak_mv"], "log")
    checks.close(values["pulse_peak_mv"], 111.2, 1e-12, "parsed")
    checks.raises(budget.BudgetError, budget.figures_of, "pulse_peak_mv = 111.2\n", ["slicer_noise_uv"], "log")
    checks.raises(budget.BudgetError, budget.figures_of, "pulse_peak_mv = 11x\n", ["pulse_peak_mv"], "log")
    checks.raises(budget.BudgetError, budget.figures_of, "pulse_peak_mv = nan\n", ["pulse_peak_mv"], "log")


def test_read_corner_missing_and_garbled():
    saved = budget.WORK
    folder = Path(tempfile.mkdtemp())
    try:
        budget.WORK = folder
        corner = folder / "tt_027C_1v80"
        corner.mkdir()
        checks.raises(budget.BudgetError, budget.read_corner, "tt_027C_1v80")        # nothing there
        shutil.copy(PARAMS, corner / "params.txt")
        log = "\n".join(f"{name} = 1" for name in budget.BLOCK_FIGURES) + "\n"
        (corner / "model.log").write_text(log)
        figures = "\n".join(f"{name} = 1" for name in budget.MARGIN_FIGURES) + "\n"
        for label in budget.PPMS:
            (corner / f"margin_{label}.txt").write_text(figures)
        budget.read_corner("tt_027C_1v80")                                           # whole
        checks.raises(budget.BudgetError, budget.read_corner, "ss_105C_1v71")        # other corner
        (folder / "ss_105C_1v71").mkdir()
        for name in ("params.txt", "model.log", "margin_p300.txt", "margin_m300.txt"):
            shutil.copy(corner / name, folder / "ss_105C_1v71" / name)
        checks.raises(budget.BudgetError, budget.read_corner, "ss_105C_1v71")        # tt's file
        (corner / "margin_m300.txt").write_text(figures.replace("h_margin_ui = 1", "h_margin_ui = x"))
        checks.raises(budget.BudgetError, budget.read_corner, "tt_027C_1v80")        # garbled
        (corner / "margin_m300.txt").write_text(figures)
        (corner / "params.txt").write_text(PARAMS.read_text().replace("slicer_noise_v", "slicer_noise_v x"))
        checks.raises((budget.BudgetError, ValueError), budget.read_corner, "tt_027C_1v80")
        (corner / "model.log").unlink()
        shutil.copy(PARAMS, corner / "params.txt")
        checks.raises(budget.BudgetError, budget.read_corner, "tt_027C_1v80")        # no log
    finally:
        budget.WORK = saved
        shutil.rmtree(folder)


def test_read_offset_missing():
    folder = Path(tempfile.mkdtemp())
    try:
        checks.raises(budget.BudgetError, budget.read_offset, folder)
    finally:
        shutil.rmtree(folder)


def test_complete_run_needs_every_corner_and_sample():
    folder = Path(tempfile.mkdtemp())
    try:
        for c in budget.CORNERS:
            (folder / "spec" / "model" / c).mkdir(parents=True)
            for name in ("params.txt", "command.log"):
                (folder / "spec" / "model" / c / name).write_text("x\n")
        for k in range(1, budget.OFFSET_SAMPLES + 1):
            sample = folder / "spec" / "offset" / f"{budget.TT}_sample_{k}"
            sample.mkdir(parents=True)
            (sample / "command.log").write_text("x\n")
        assert budget.complete(folder)
        (folder / "spec" / "offset" / f"{budget.TT}_sample_30" / "command.log").unlink()
        assert not budget.complete(folder), "a run without sample 30 was complete"
        (folder / "spec" / "offset" / f"{budget.TT}_sample_30" / "command.log").write_text("x\n")
        (folder / "spec" / "model" / "ff_n40C_1v89" / "params.txt").unlink()
        assert not budget.complete(folder), "a run without ff's parameters was complete"
    finally:
        shutil.rmtree(folder)


def test_scan_reader():
    folder = Path(tempfile.mkdtemp())
    try:
        good = "# scan\naxis,offset,ber_estimate\n" + "".join(
            f"{axis},{x},{1e-9}\n" for axis in ("phase_ps", "offset_mv") for x in (-1, 0, 1))
        (folder / "good.csv").write_text(good)
        scan = plot_margin.read_scan(folder / "good.csv")
        assert len(scan["phase_ps"][0]) == 3 and len(scan["offset_mv"][0]) == 3
        (folder / "bad.csv").write_text(good.replace("1e-09", "2.0", 1))
        checks.raises(ValueError, plot_margin.read_scan, folder / "bad.csv")
        (folder / "short.csv").write_text(good.split("offset_mv")[0])
        checks.raises(ValueError, plot_margin.read_scan, folder / "short.csv")
        checks.raises(OSError, plot_margin.read_scan, folder / "none.csv")
    finally:
        shutil.rmtree(folder)


if __name__ == "__main__":
    tests = [(k, v) for k, v in list(globals().items()) if k.startswith("test_") and callable(v)]
    for name, test in tests:
        test()
        print(f"ok   {name}", flush=True)
