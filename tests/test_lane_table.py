#!/usr/bin/env python3
"""Tests of the crossed-corner lane's table, cells and slots"""
import fcntl
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import checks

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "bench" / "lib"), str(ROOT / "bench" / "pages")]
import crossed_lane  # noqa: E402
import lane_table  # noqa: E402

# one lane's figures as bench/lane.py prints them
GOOD = {"errors": 0, "bits_checked": 128, "word_errors": 0, "word_bits_checked": 128,
        "eye_height_mv": 226.7, "eye_width_ui": 0.96, "margin_mv": 108.1,
        "model_margin_mv": 110.983, "margin_error_pct": 2.66, "phase_error_ps": 11.8,
        "phase_error_bits": 64, "energy_pj": 1.515, "model_band": 5, "model_fine": 46,
        "dco_lock_band": 5, "dco_lock_code": 55.2, "block_runs_cpu_s": 333.1,
        "lane_cpu_s": 755.0, "cpu_s": 1512.4}


def log_text(figures, tail=True):
    lines = ["lane: block runs", "blockruns: DCO law done (41.0 CPU s)"]
    lines += [f"{name} = {value}" for name, value in figures.items() if name != "cpu_s"]
    lines += ["# 8* |    1.000  +3 40 4 1    -2.00 | 1.000 +3 40 4 1 -2.10",
              "# votes_lane (whole words): +3 -1"]
    if tail:
        lines.append(f"cpu_s = {figures['cpu_s']}")
    return "\n".join(lines) + "\n"


def corner_folder(root, corners):
    """corners: {corner: log text or None for no log}."""
    for corner, text in corners.items():
        folder = Path(root) / corner
        folder.mkdir(parents=True)
        if text is not None:
            (folder / lane_table.LOG).write_text(text)
    return root


def test_output_is_no_deck_log():
    # spicerun writes DECK.log beside each deck that bench/lane.py runs in the corner's folder
    decks = {"lane", "sign_late_data", "sign_early_data"}
    assert Path(lane_table.LOG).stem not in decks, lane_table.LOG


def test_read_known_answer():
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / lane_table.LOG
        path.write_text(log_text(GOOD))
        got = lane_table.read_corner(path)
    for name, value in GOOD.items():
        checks.close(got[name], value, 1e-12, name)
    assert lane_table.misses(got) == []


def test_table_row_known_answer():
    figures = dict(GOOD, word_errors=3, word_bits_checked=128, errors=1, bits_checked=128)
    text = lane_table.markdown({"ss_n40C_1v71": figures})
    row = text.splitlines()[2]
    # errors of bits, word errors / word bits (neither swapped), band / code of the model
    assert "| **1 of 128** |" in row, row
    assert "| **3** / 128 |" in row, row
    assert ("| 226.7 | 0.96 | 108.1, 111.0 | 2.66 | 11.8 | 1.515 | 5 / 46 | 5 / 55.2 | 1512 |"
            in row), row


def test_missing_or_garbled_corner_fails():
    cases = {
        "no log": None,
        "stopped with an error": log_text(GOOD) + "lane.py: error: the DCO start run gave too few"
                                 " ring edges\n",
        "garbled figure": log_text(GOOD).replace("eye_height_mv = 226.7", "eye_height_mv = 22#6.7"),
        "not finite": log_text(GOOD).replace("phase_error_ps = 11.8", "phase_error_ps = nan"),
        "missing figure": log_text({k: v for k, v in GOOD.items() if k != "word_errors"}),
        "printed twice": log_text(GOOD) .replace("energy_pj = 1.515",
                                                 "energy_pj = 1.515\nenergy_pj = 1.6"),
        "no last line": log_text(GOOD, tail=False) + f"cpu_s = 5\nlane: more\n",
    }
    for why, text in cases.items():
        with tempfile.TemporaryDirectory() as tmp:
            corner_folder(tmp, {"ss_n40C_1v71": log_text(GOOD), "ff_027C_1v80": text})
            checks.raises(lane_table.TableError, lane_table.read_all, tmp,
                          ["ss_n40C_1v71", "ff_027C_1v80"])
            if why == "no log":
                # a corner asked for with no folder at all
                checks.raises(lane_table.TableError, lane_table.read_all, tmp,
                              ["ss_n40C_1v71", "ff_105C_1v89"])
    # the command fails too, and writes no summary
    with tempfile.TemporaryDirectory() as tmp:
        corner_folder(tmp, {"ss_n40C_1v71": log_text(GOOD)})
        out = Path(tmp) / "summary.md"
        done = subprocess.run([sys.executable, str(ROOT / "bench" / "pages" / "lane_table.py"),
                               "ss_n40C_1v71", "ff_105C_1v89", "--folder", tmp, "--out", str(out)],
                              capture_output=True, text=True)
        assert done.returncode != 0 and "ff_105C_1v89" in done.stderr, done.stderr
        assert not out.exists()


def test_misses_at_the_bounds():
    assert lane_table.misses(dict(GOOD, eye_height_mv=100.0, eye_width_ui=0.6,
                                  margin_error_pct=20.0, phase_error_ps=25.0,
                                  word_bits_checked=127)) == []
    rows = [m[0] for m in lane_table.misses(dict(GOOD, eye_height_mv=99.9, eye_width_ui=0.59,
                                                 margin_error_pct=20.1, phase_error_ps=25.1,
                                                 word_errors=1, word_bits_checked=0, errors=2,
                                                 bits_checked=126))]
    assert rows == ["lane_errors", "lane_bits", "lane_word_errors", "lane_word_bits",
                    "eye_height", "eye_width", "model_margin", "model_phase"], rows


def test_worst_both_orders():
    a = dict(GOOD, eye_height_mv=195.2, eye_width_ui=0.99, phase_error_ps=31.0, errors=0)
    b = dict(GOOD, eye_height_mv=226.7, eye_width_ui=0.96, phase_error_ps=12.5, errors=2)
    for order in (("a", "b"), ("b", "a")):
        rows = {name: {"a": a, "b": b}[name] for name in order}
        w = lane_table.worst(rows)
        assert w["eye_height_mv"] == ("a", 195.2), w
        assert w["eye_width_ui"] == ("b", 0.96), w
        assert w["phase_error_ps"] == ("a", 31.0), w
        assert w["errors"] == ("b", 2), w
        text, total = lane_table.summary(rows)
        assert total == 2 and "MISS a: model_phase" in text and "MISS b: lane_errors" in text, text


def test_summary_command_writes_table_and_fails_on_a_miss():
    with tempfile.TemporaryDirectory() as tmp:
        corner_folder(tmp, {"ss_n40C_1v71": log_text(GOOD),
                            "ff_027C_1v80": log_text(dict(GOOD, phase_error_ps=40.2))})
        out = Path(tmp) / "summary.md"
        done = subprocess.run([sys.executable, str(ROOT / "bench" / "pages" / "lane_table.py"),
                               "ss_n40C_1v71", "ff_027C_1v80", "--folder", tmp, "--out", str(out)],
                              capture_output=True, text=True)
        assert done.returncode == 1, done.stdout + done.stderr
        text = out.read_text()
        assert "| ss_n40C_1v71 |" in text and "| **40.2** |" in text, text
        assert "misses = 1" in text and "cpu_s_all = 3025" in text, text


def test_cells_netlist_order():
    with tempfile.TemporaryDirectory() as tmp:
        drawn = {}
        for cell in ("slicer", "dco_ring", "clkbuf"):
            drawn[cell] = Path(tmp) / f"{cell}.spice"
            drawn[cell].write_text(f"* {cell}, extracted by signoff\n.subckt {cell} a b\n.ends\n")
        text = crossed_lane.cells_netlist({c: str(f) for c, f in drawn.items()})
        assert text.startswith("* The cells of bench lane\n* slicer, extracted by signoff\n")
        # each drawn cell once, from its extraction, first; every other leaf from its schematic
        subckts = [line.split()[1].lower() for line in text.splitlines()
                   if line.lower().startswith(".subckt")]
        leaves = ["slicer", "dco_ring", "clkbuf", "term", "clkdiv2", "deser4", "dco_array"]
        assert [s for s in subckts if s in leaves] == leaves, subckts
        assert (ROOT / "spice" / "term.sp").read_text() in text
        assert (ROOT / "spice" / "clkbuf.sp").read_text() not in text
        # a file that is not signoff's extraction, or a drawn cell left without one, fails
        other = Path(tmp) / "mine.spice"
        other.write_text(".subckt slicer inp inn\n.ends\n")
        checks.raises(crossed_lane.CrossedError, crossed_lane.cells_netlist,
                      {"slicer": str(other), "dco_ring": str(drawn["dco_ring"]),
                       "clkbuf": str(drawn["clkbuf"])})
        checks.raises(crossed_lane.CrossedError, crossed_lane.cells_netlist, {"slicer": str(drawn["slicer"])})
        checks.raises(crossed_lane.CrossedError, crossed_lane.cells_netlist, {})


def test_slot_waits_for_a_free_slot():
    with tempfile.TemporaryDirectory() as tmp:
        slots, mark = Path(tmp) / "slots", Path(tmp) / "ran"
        slots.mkdir()
        held = os.open(slots / "slot0", os.O_CREAT | os.O_RDWR)
        fcntl.flock(held, fcntl.LOCK_EX)
        proc = subprocess.Popen([sys.executable, str(ROOT / "bench" / "lib" / "slot_exec.py"), str(slots),
                                 "1", "touch", str(mark)])
        time.sleep(1.5)
        assert proc.poll() is None and not mark.exists(), "ran while the only slot was held"
        os.close(held)
        assert proc.wait(timeout=10) == 0 and mark.exists()
