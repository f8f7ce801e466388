#!/usr/bin/env python3
"""Crossed corners of the lane's blocks"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

HEADER = "build/hand/tt_027C_1v80.spice"
CORNERS = ["ss_n40C_1v71", "ff_105C_1v71", "ss_027C_1v80", "ff_027C_1v80"]

# hand decks and the figures each must print
BENCHES = {
    "term": ("bench/blocks/term_tb.sp",
             ["term_r_diff_ohm", "term_ron_0v9_ohm", "term_tau_slicer_load_ps", "term_leak_mv",
              "term_residual_mv", "term_vcm_v"]),
    "slicer": ("bench/blocks/slicer_tb.sp",
               ["dec_p1mv", "dec_m1mv", "dec_p10mv", "dec_m10mv", "dec_m1mv_after_p250mv",
                "dec_p1mv_after_m250mv", "clk_to_q_rise_1mv", "clk_to_q_fall_1mv"]),
    "slicer_trim": ("bench/blocks/slicer_trim.sp",
                    ["trim_lsb_mv", "trim_range_pos_mv", "trim_range_neg_mv"]),
    "slicer_memory": ("bench/blocks/slicer_memory.sp", ["against_1mv", "against_0p5mv"]),
    "deser": ("bench/blocks/deser_tb.sp",
              ["deser_errors", "deser_frames", "deser_q_change_after_rise_ns",
               "deser_q_change_before_rise_ns", "deser_frame_setup_data_ns",
               "deser_frame_hold_data_ns", "deser_frame_setup_edge_ns", "deser_frame_hold_edge_ns",
               "clkdiv2_delay_ps", "clkdiv2_skew_ps"]),
}


def late_edges(raw_path):
    """The deserialiser deck's edge slicer decisions from 10 ns on that settle after the flop
    that retimes them closes (E90 by the edge deser4's ckbi, E270 by its ckai), both together."""
    raw = rawfile.read(raw_path)
    t = raw["time"]
    vdd = float(np.max(raw["v(ck90)"]))
    found = [measure.late_decisions(t, raw[f"v({q})"], raw[f"v({ck})"], raw[f"v({retime})"], vdd,
                                    t_from=10e-9)
             for q, ck, retime in (("ae", "ck90", "xe.ckbr"), ("be", "ck270", "xe.ckar"))]
    return {"late_edge_decisions": sum(r["late"] for r in found),
            "edge_decisions_moved": sum(r["moved"] for r in found),
            "edge_slack_ps": min(r["least_slack_s"] for r in found) * 1e12}


# a deck's raw file and the figures the project's measurement code takes from it
RAWS = {"deser": ("deser_edge.raw", late_edges)}
POST_NAMES = {"deser": ["late_edge_decisions", "edge_decisions_moved", "edge_slack_ps"]}


def deck_at(bench, corner, slicer=None):
    """A copy of the bench's deck under build/crossed/CORNER with the corner's header, and the
    slicer's netlist in place of spice/slicer.sp where one is given (an extraction)."""
    source, _ = BENCHES[bench]
    text = (ROOT / source).read_text()
    if text.count(HEADER) != 1:
        raise SystemExit(f"crossed: {source} does not include {HEADER} exactly once")
    header = ROOT / "build" / "hand" / f"{corner}.spice"
    if not header.exists():
        raise SystemExit(f"crossed: {header} is missing (run bench/hand/setup.sh)")
    # includes absolute, so the copy runs in its own folder
    text = text.replace(HEADER, str(header))
    if slicer is not None:
        if text.count(".include spice/slicer.sp") != 1:
            raise SystemExit(f"crossed: {source} does not include spice/slicer.sp exactly once")
        text = text.replace(".include spice/slicer.sp", f".include {Path(slicer).resolve()}")
    text = text.replace(".include spice/", f".include {ROOT}/spice/")
    folder = ROOT / "build" / "crossed" / ("extracted" if slicer else "schematic") / corner
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text(text)
    return deck


def run_one(bench, corner, slicer=None):
    deck = deck_at(bench, corner, slicer)
    print(f"# start {bench} at {corner}", flush=True)
    try:
        raw, post = RAWS.get(bench, (None, None))
        result = spicerun.run(deck, raw=raw, need=BENCHES[bench][1])
        if post:
            result.values.update(post(deck.parent / raw))
    except (spicerun.SpiceError, ValueError, KeyError) as error:
        print(f"# FAILED {bench} at {corner}: {error}", flush=True)
        return bench, corner, None
    print(f"# done {bench} at {corner}: {result.cpu_s:.0f} CPU s", flush=True)
    return bench, corner, result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--slicer", help="the slicer's netlist in place of spice/slicer.sp "
                        "(build/extracted/slicer.spice from signoff extract)")
    args = parser.parse_args()
    if args.slicer and not Path(args.slicer).exists():
        raise SystemExit(f"crossed: {args.slicer} is missing")
    jobs = [(bench, corner) for bench in (args.bench or list(BENCHES))
            for corner in (args.corner or CORNERS)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, args.slicer), jobs))
    failed = 0
    for bench, corner, result in results:
        if result is None:
            failed += 1
            print(f"{bench} {corner} run_failed = 1")
            continue
        for name in BENCHES[bench][1] + POST_NAMES.get(bench, []):
            print(f"{bench} {corner} {name} = {result.values[name]:.6g}")
        print(f"{bench} {corner} cpu_s = {result.cpu_s:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
