#!/usr/bin/env python3
"""Tests of the datasheet's readers (bench/pages/datasheet.py)."""
import sys
import tempfile
from pathlib import Path

import checks

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "bench" / "lib"), str(ROOT / "bench" / "pages")]
import datasheet  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


# ---- the worst of a row's records

def test_worst_by_limit_both_orders():
    recs = [("tt", 1.5, "mV", "x"), ("tt", 0.2, "mV", "x")]
    for order in (recs, recs[::-1]):
        assert datasheet.worst({"max": 12}, order) == 1.5
        assert datasheet.worst({"min": 0}, order) == 0.2
    # two-sided: farthest from the middle of 0.1..1
    two = [("tt", 0.6, "", ""), ("tt", 0.15, "", "")]
    for order in (two, two[::-1]):
        assert datasheet.worst({"min": 0.1, "max": 1}, order) == 0.15
    # printed only: the largest magnitude, sign kept
    signed = [("tt", 15.9, "", ""), ("tt", -23.1, "", "")]
    for order in (signed, signed[::-1]):
        assert datasheet.worst({}, order) == -23.1


def test_corner_figures_samples():
    recs = [("tt_027C_1v80 sample 1", 1.28, "mV", "c"), ("tt_027C_1v80 sample 2", 0.34, "mV", "c"),
            ("ss_105C_1v71", 2.5, "mV", "c")]
    out = datasheet.corner_figures({"max": 12}, recs)
    assert out["tt_027C_1v80"] == "1.28 (worst of 2 samples; 0.34 to 1.28)", out
    assert out["ss_105C_1v71"] == "2.5", out


# ---- readers

def test_values_known_answer():
    with tempfile.TemporaryDirectory() as d:
        path = write(d, "values.csv", HEAD + "eye_height,tt_027C_1v80,213.81,mV,schematic\n"
                     "eye_height,ss_105C_1v71,249.59,mV,schematic\n")
        rows = datasheet.read_values(path)
    assert rows["eye_height"] == [("tt_027C_1v80", 213.81, "mV", "schematic"),
                                  ("ss_105C_1v71", 249.59, "mV", "schematic")], rows


def test_values_missing_or_garbled_fails():
    with tempfile.TemporaryDirectory() as d:
        cases = [Path(d) / "none.csv",
                 write(d, "head.csv", "row,value\neye,1\n"),
                 write(d, "short.csv", HEAD + "eye_height,tt,213.81,mV\n"),
                 write(d, "word.csv", HEAD + "eye_height,tt,big,mV,schematic\n"),
                 write(d, "empty.csv", HEAD)]
        for path in cases:
            try:
                datasheet.read_values(path)
            except datasheet.DatasheetError:
                continue
            raise AssertionError(f"{path.name} was accepted")


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| eye height | at least 100 | 185 | mV | ff | 185 | 249 | met |
| eye width | at least 0.6 | 0.98 | UI | tt | 0.98 | 0.98 | missed |
"""
SPECS = [{"name": "eye_height", "about": "eye height"}, {"name": "eye_width", "about": "eye width"}]


def test_status_in_order():
    with tempfile.TemporaryDirectory() as d:
        status = datasheet.read_status(write(d, "table.md", TABLE), SPECS)
    assert status == {"eye_height": "met", "eye_width": "missed"}, status


def test_status_swapped_or_short_fails():
    with tempfile.TemporaryDirectory() as d:
        for specs in (SPECS[::-1], SPECS[:1]):
            try:
                datasheet.read_status(write(d, "table.md", TABLE), specs)
            except datasheet.DatasheetError:
                continue
            raise AssertionError(f"a table against {[s['name'] for s in specs]} was accepted")


def test_limit_text():
    assert datasheet.limit_text({"min": 0.1, "max": 1}) == "0.1 to 1"
    assert datasheet.limit_text({"max": 12}) == "≤ 12"
    assert datasheet.limit_text({"min": 100}) == "≥ 100"
    assert datasheet.limit_text({}) == "printed"


def test_budget_jitter_worst_and_garbled():
    row = datasheet.JITTER_ROW
    with tempfile.TemporaryDirectory() as d:
        for cells in ("10.8 | 6.8 | 11.2", "11.2 | 6.8 | 10.8"):
            path = write(d, "budget.md", f"# page\n{row} {cells} |\n")
            assert datasheet.budget_jitter(path) == 11.2
        assert datasheet.budget_jitter(Path(d) / "none.md") is None
        for text in (f"{row} 10.8 | six |\n", "# page with no jitter row\n"):
            try:
                datasheet.budget_jitter(write(d, "bad.md", text))
            except datasheet.DatasheetError:
                continue
            raise AssertionError(f"{text!r} was accepted")


def test_source_names_the_drawn_blocks():
    every = ["slicer", "dco_ring", "clkbuf"]
    assert datasheet.source_of("lane", every) == \
        "transistor lane, slicer, ring and clock buffer extracted, logic in d_cosim"
    assert datasheet.source_of("dco", every) == "DCO: ring and clock buffer extracted, array schematic"
    assert datasheet.source_of("dco", ["slicer"]) == "DCO: schematic"
    assert datasheet.source_of("lane", []) == "transistor lane, all schematic, logic in d_cosim"
    assert datasheet.source_of("offset", ["dco_ring"]) == "schematic slicer, mismatch samples"
    with tempfile.TemporaryDirectory() as d:
        config = write(d, "c.toml", '[[cell]]\nname = "clkbuf"\nlayout = "x.gds"\n'
                       '[[cell]]\nname = "slicer"\nlayout = "y.gds"\n[[cell]]\nname = "dco_ring"\n')
        assert datasheet.drawn_cells(config) == ["slicer", "clkbuf"]


if __name__ == "__main__":
    checks.run_tests(globals())
