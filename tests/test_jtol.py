#!/usr/bin/env python3
"""Tests of the jitter tolerance curve: bench model's search and CSV, and its plot's reader"""
import shutil
import sys
import tempfile
from pathlib import Path

import checks

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "bench" / "lib"), str(ROOT / "bench" / "pages")]
import model as bench_model  # noqa: E402
import plot_jtol  # noqa: E402

GOOD = """# curve
corner,sj_hz,tolerance_uipp,ring_jitter_ps_word,points,cpu_s
tt_027C_1v80,1e+06,0.45,6.45,8,10.1
tt_027C_1v80,100000,3.1,6.45,10,12.0
ss_105C_1v71,1e+06,0.52,6.1,8,9.0
ss_105C_1v71,2e+07,0.7,6.1,8,9.5
"""


def written(folder, text, name="curve.csv"):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_reader_known_answer():
    folder = tempfile.mkdtemp()
    try:
        curves = plot_jtol.read_curve(written(folder, GOOD))
        assert sorted(curves) == ["ss_105C_1v71", "tt_027C_1v80"], curves
        tt = curves["tt_027C_1v80"]
        # rows sorted by frequency: 0.1 MHz first
        assert list(tt["hz"]) == [1e5, 1e6] and list(tt["uipp"]) == [3.1, 0.45], tt
        checks.close(tt["ring_ps"], 6.45, 0, "tt's ring walk")
        checks.close(curves["ss_105C_1v71"]["uipp"][1], 0.7, 0, "ss at 20 MHz")
    finally:
        shutil.rmtree(folder)


def test_reader_garbled_fails():
    folder = tempfile.mkdtemp()
    try:
        for bad in (GOOD.replace("0.45", "0.4x"), GOOD.replace("0.45", "-0.45"), GOOD.replace("0.45", "nan"),
                    GOOD.replace("1e+06,0.45", "0,0.45"), GOOD.replace(",8,10.1", ",10.1"),
                    GOOD.replace("100000,3.1,6.45", "100000,3.1,6.5"), GOOD.replace("100000", "1e+06"),
                    GOOD.replace("corner,", "corners,"), GOOD.split("ss_105C_1v71,2e")[0], "", "# only\n"):
            checks.raises(ValueError, plot_jtol.read_curve, written(folder, bad))
        checks.raises(OSError, plot_jtol.read_curve, Path(folder) / "none.csv")
    finally:
        shutil.rmtree(folder)


def test_spec_point():
    hz, uipp = plot_jtol.spec_point()
    checks.close(hz, 1e6, 0, "the row's frequency")
    checks.close(uipp, 0.3, 1e-12, "the row's minimum")


TITLE = "make jtol on commit abc1234; model, 1e6 bits a point; parameter files: a test"


def test_plot_writes_and_refuses_a_corner_twice():
    folder = tempfile.mkdtemp()
    try:
        png = Path(folder) / "jtol.png"
        plot_jtol.plot([written(folder, GOOD)], png, TITLE)
        assert png.stat().st_size > 1000
        twice = [written(folder, GOOD, "a.csv"), written(folder, GOOD, "b.csv")]
        checks.raises(ValueError, plot_jtol.plot, twice, png, TITLE)
    finally:
        shutil.rmtree(folder)


def test_title_names_command_commit_source_and_no_path():
    plot_jtol.check_title(TITLE)
    for bad in ("test", TITLE.replace("make jtol", "jtol"), TITLE.replace("commit", "rev"),
                TITLE.replace("model", "sim"), TITLE + " from /work/x/params",
                TITLE.replace("a test", "build/jtol/tt.txt"), "make jtol JTOL_PARAMS=/tmp/p on commit x; model",
                TITLE + " (~/params)"):
        checks.raises(ValueError, plot_jtol.check_title, bad)


def test_curve_from_the_bench():
    # a model whose point fails above a known amplitude at each frequency, one of them above
    # the first bracket's top: the CSV reads back with those amplitudes and the ring's walk
    threshold = {0.1e6: 9.3, 0.15e6: 6.1, 0.2e6: 4.4, 0.25e6: 3.9, 0.3e6: 3.7, 0.4e6: 0.29, 0.5e6: 0.33,
                 0.7e6: 0.5, 1e6: 0.81, 1.5e6: 0.7, 2e6: 0.66, 3e6: 0.62, 5e6: 0.6, 7e6: 0.57, 10e6: 0.55,
                 15e6: 0.52, 20e6: 0.5}
    calls = []

    def fake(params, case, need, tally=None, **options):
        uipp, hz = float(options["sj_uipp"]), float(options["sj_hz"])
        calls.append((hz, uipp))
        with bench_model.SIMULATED_LOCK:
            bench_model.CASE_CPU[tally] = bench_model.CASE_CPU.get(tally, 0.0) + 1.0
        return {"sj_errors": 7 if uipp > threshold[hz] else 0, "ring_jitter_ps_word": 6.45}

    saved = bench_model.run_model
    folder = tempfile.mkdtemp()
    try:
        bench_model.run_model = fake
        csv = Path(folder) / "tt.csv"
        bench_model.tolerance_curve("params.txt", "tt_027C_1v80", csv, 2)
        curve = plot_jtol.read_curve(csv)["tt_027C_1v80"]
        # at least four points a decade from 0.1 to 20 MHz
        assert len(curve["hz"]) >= 4 * 2.3 and curve["hz"][0] == 1e5 and curve["hz"][-1] == 2e7, curve["hz"]
        assert max(curve["hz"][1:] / curve["hz"][:-1]) <= 10 ** 0.25 * 1.01, curve["hz"]
        for hz, uipp in zip(curve["hz"], curve["uipp"]):
            # the last bracket is an octave below the threshold, or the first one (0 to 2 UIpp)
            step = max(bench_model.JTOL_HIGH, threshold[hz]) / 2 ** bench_model.JTOL_STEPS
            checks.close(uipp, threshold[hz], step, f"tolerance at {hz:g} Hz")
        checks.close(curve["ring_ps"], 6.45, 0, "ring walk")
        # each amplitude simulated once at each frequency
        assert len(calls) == len(set(calls)), "an amplitude was run twice"
    finally:
        bench_model.run_model = saved
        shutil.rmtree(folder)


if __name__ == "__main__":
    checks.run_tests(globals())
