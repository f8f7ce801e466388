#!/usr/bin/env python3
"""Cirlock datasheet from a sign-off run"""
import argparse
import csv
import hashlib
import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ["tt_027C_1v80", "ss_105C_1v71", "ff_n40C_1v89"]

# what each bench simulates
SOURCE = {
    "lane": "transistor lane{lane}, logic in d_cosim",
    "offset": "{slicer_alone}, mismatch samples",
    "dco": "DCO{dco}",
    "dco_time": "DCO{dco}",
    "model": "model, on block runs{lane}",
    "channel": "bench model of the channel",
    "logic": "RTL (Icarus) and model",
    "flow": "routed logic (OpenROAD, sky130hd)",
    "decision": "{slicer_alone}",
    "ring": "extracted ring",
    "clkbuf": "extracted clock buffer",
}
# the drawn blocks, each with its own configuration: (cell, title, its bench's name)
BLOCKS = [("slicer", "Slicer", "decision"), ("dco_ring", "DCO ring", "ring"),
          ("clkbuf", "DCO clock buffer", "clkbuf")]
LABEL = {"slicer": "slicer", "dco_ring": "ring", "clkbuf": "clock buffer"}

# the reference paper's figures (A 2.8Gb/s All-Digital CDR with a 10b Monotonic DCO, ISSCC 12.1)
REFERENCE = [
    ("DCO fine step", "0.2 % (10b)", "dco_fine_step", "%"),
    ("energy per bit", "5.28 pJ/bit (13.2 mW at 2.5 Gb/s, 1.2 V, 0.13 um)", "energy_per_bit", "pJ/bit"),
]
JITTER_PAPER = "7.2 ps rms, 47.2 ps pp at 2.5 Gb/s (recovered clock)"
JITTER_ROW = "| rms about the mean, ps |"


class DatasheetError(RuntimeError):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


def read_values(path):
    """values.csv of a sign-off run: {row: [(where, value, unit, netlist)]}."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run the sign-off first (make test)")
    rows = {}
    with path.open(newline="") as f:
        reader = csv.reader(f)
        head = next(reader, None)
        if head != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {head}")
        for n, rec in enumerate(reader, start=2):
            if len(rec) != 5:
                raise DatasheetError(f"{path}:{n}: {len(rec)} fields, not 5")
            try:
                value = float(rec[2])
            except ValueError as error:
                raise DatasheetError(f"{path}:{n}: value {rec[2]!r} is not a number") from error
            rows.setdefault(rec[0], []).append((rec[1], value, rec[3], rec[4]))
    if not rows:
        raise DatasheetError(f"{path} holds no figure")
    return rows


def read_status(path, specs):
    """The status column of table.md, in the order of the specification's rows."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run the sign-off first (make test)")
    lines = [l for l in path.read_text().splitlines() if l.startswith("| ")][1:]
    if len(lines) != len(specs):
        raise DatasheetError(f"{path}: {len(lines)} rows against {len(specs)} in the limits")
    status = {}
    for line, spec in zip(lines, specs):
        cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
        if cells[0] != spec.get("about", "").replace("|", "\\|"):
            raise DatasheetError(f"{path}: row '{cells[0][:40]}' is not {spec['name']}")
        status[spec["name"]] = cells[-1]
    return status


def worst(spec, records):
    """The row's figure at one corner: the worst over its records (samples) by its limit."""
    values = [r[1] for r in records]
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" not in spec:
        return min(values)
    if "min" in spec and "max" in spec:
        mid = (spec["min"] + spec["max"]) / 2
        return max(values, key=lambda v: abs(v - mid))
    return max(values, key=abs)


def corner_figures(spec, records):
    """{corner: text} for a row: one figure a corner, samples as the worst with their count."""
    by_corner = {}
    for where, value, unit, netlist in records:
        corner = where.split()[0]
        by_corner.setdefault(corner, []).append((where, value, unit, netlist))
    out = {}
    for corner, recs in by_corner.items():
        text = f"{worst(spec, recs):.4g}"
        if len(recs) > 1:
            low, high = min(r[1] for r in recs), max(r[1] for r in recs)
            text += f" (worst of {len(recs)} samples; {low:.4g} to {high:.4g})"
        out[corner] = text
    return out


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"≥ {spec['min']:g}"
    if "max" in spec:
        return f"≤ {spec['max']:g}"
    return "printed"


def drawn_cells(config):
    """The cells that the lane's configuration gives a layout, in BLOCKS' order."""
    data = tomllib.loads(Path(config).read_text())
    drawn = {c.get("name") for c in data.get("cell", []) if c.get("layout")}
    return [cell for cell, _, _ in BLOCKS if cell in drawn]


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def source_of(bench, extracted):
    """What a bench simulates, given the drawn cells (extracted) of the lane's configuration."""
    lane = [LABEL[c] for c in extracted]
    dco = [LABEL[c] for c in extracted if c in ("dco_ring", "clkbuf")]
    return SOURCE.get(bench, bench).format(
        lane=f", {listed(lane)} extracted" if lane else ", all schematic",
        dco=f": {listed(dco)} extracted, array schematic" if dco else ": schematic",
        slicer_alone="extracted slicer" if "slicer" in extracted else "schematic slicer")


def stale_inputs(report):
    """Inputs of the run whose files now differ (or are gone): the run is not of this tree."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = ROOT / name
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown commit"


def spec_table(specs, values, status, extracted):
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | source | bench | status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        figures = corner_figures(spec, values.get(spec["name"], []))
        cells = [figures.get(c, "") for c in CORNERS]
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| `{name}` | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cells)
                     + f" | {source_of(bench, extracted)} | `{bench}` | {status[spec['name']]} |")
    return lines


def budget_jitter(path):
    """The model's sampling-phase rms about its mean, worst over the budget's runs (ps)."""
    path = Path(path)
    if not path.exists():
        return None
    for line in path.read_text().splitlines():
        if line.startswith(JITTER_ROW):
            cells = [c.strip() for c in line[len(JITTER_ROW):].strip().strip("|").split("|")]
            try:
                return max(float(c) for c in cells if c)
            except ValueError as error:
                raise DatasheetError(f"{path}: unreadable jitter row {line!r}") from error
    raise DatasheetError(f"{path} has no row '{JITTER_ROW}'")


def reference_table(specs, values, jitter_ps):
    lines = ["| figure | reference paper | Cirlock, worst corner |", "|---|---|---|"]
    by_name = {s["name"]: s for s in specs}
    for label, theirs, row, unit in REFERENCE:
        recs = values.get(row)
        ours = f"{worst(by_name[row], recs):.4g} {unit}" if recs else "not measured"
        lines.append(f"| {label} | {theirs} | {ours} (row `{row}`) |")
    ours = (f"{jitter_ps:.3g} ps rms at 1.0 Gb/s: the spread of the data sampling instant "
            "about its mean, worst over the budget's runs (model, `doc/budget.md`)" if jitter_ps is not None
            else "not measured: `make budget` has not been run")
    lines.append(f"| jitter | {JITTER_PAPER} | {ours} |")
    return lines


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run", default="build/signoff/cirlock", help="the lane's sign-off run folder")
    ap.add_argument("--blocks-run", default="build/signoff",
                    help="the folder of the drawn blocks' sign-off runs (one folder a block)")
    ap.add_argument("--out", default="doc/datasheet.md")
    ap.add_argument("--name", help="how the page names the run (default: the commit)")
    args = ap.parse_args()
    run = ROOT / args.run
    limits = tomllib.loads((ROOT / "signoff/cirlock.limits.toml").read_text())
    specs = limits["spec"]
    block_specs = {cell: tomllib.loads((ROOT / f"signoff/{cell}.limits.toml").read_text())["spec"]
                   for cell, _, _ in BLOCKS}
    reports = {}
    for name, folder in (("cirlock", run), *((cell, ROOT / args.blocks_run / cell)
                                              for cell, _, _ in BLOCKS)):
        path = folder / "report.json"
        if not path.exists():
            raise DatasheetError(f"{path} is missing: run the sign-off first (make test)")
        reports[name] = json.loads(path.read_text())
        stale = stale_inputs(reports[name])
        if stale:
            raise DatasheetError(f"the {name} run is not of this tree: {', '.join(stale[:5])} changed")
    say(f"reading {run / 'spec'} and the drawn blocks' runs in {ROOT / args.blocks_run}")
    values = read_values(run / "spec/values.csv")
    status = read_status(run / "spec/table.md", specs)
    blocks = {}
    for cell, _, _ in BLOCKS:
        folder = ROOT / args.blocks_run / cell
        blocks[cell] = (read_values(folder / "spec/values.csv"),
                        read_status(folder / "spec/table.md", block_specs[cell]))
    extracted = drawn_cells(ROOT / "signoff/cirlock.toml")
    name = args.name or f"the sign-off run on commit {commit()}"
    verdicts = ", ".join(f"{k}: SIGNOFF {r['verdict']}" for k, r in reports.items())
    block_text = []
    for cell, title, _ in BLOCKS:
        figures = reports[cell].get("figures", {})
        block_text += [
            f"## {title} on its own (`signoff/{cell}.toml`)",
            "",
            *spec_table(block_specs[cell], *blocks[cell], extracted),
            "",
            f"Layout (`layout/{cell}.py`): {figures.get(f'{cell}.area_um2', float('nan')):.1f} µm²; "
            f"wiring {figures.get(f'{cell}.wiring_fF', float('nan')):.1f} fF (extraction). "
            "DRC (the kit's KLayout deck and Magic), LVS (Magic and netgen) and the planted layout "
            "fault are judged by that run.",
            "",
        ]
    drawn_text = listed([LABEL[c] for c in extracted]) if extracted else "no block"

    text = [
        "# Cirlock datasheet",
        "",
        "<!-- Generated by bench/pages/datasheet.py (make datasheet) from the sign-off runs named "
        "below; do not edit. -->",
        "",
        "Cirlock is a 1.0 Gb/s NRZ receiver slice for chiplet links on SKY130 at 1.8 V ±5 %, "
        "−40 to 105 °C. It consists of a 100 Ω termination with isolation switches, four "
        "half-rate StrongARM slicers with sign and 5-bit capacitive offset trim, two 1:4 "
        "deserialisers, and an all-digital bang-bang CDR around a ring DCO (3-bit bands, a "
        "6-bit segmented-thermometer fine array, eight proportional cells). It delivers a "
        "16-bit word at 62.5 MHz. The logic trains the lane by itself: offset calibration, "
        "frequency acquisition against a 15.625 MHz reference, then phase lock.",
        "",
        f"Every figure on this page comes from {name} ({verdicts}). The source column says "
        "what each bench simulates:",
        "",
        "- **model:** the bit-level model (C++ around the Verilated logic), on parameters "
        "measured by block runs of the transistors;",
        "- **schematic:** hand-written SPICE;",
        "- **extracted:** a block's layout, extracted (capacitance only).",
        "",
        f"Drawn and extracted in every bench of the lane: {drawn_text}; the other blocks are "
        "schematics. "
        "Each row holds at every corner unless its bench names one. The status column is "
        "signoff's; it says \"on the schematic\" wherever any block of the bench has no layout.",
        "",
        "## Specification",
        "",
        *spec_table(specs, values, status, extracted),
        "",
        *block_text,
        "## Stated deviations",
        "",
        "The segmented thermometer, odd-row inversion, one-cell switching and the exponential "
        "law from graded series resistance are the reference paper's technique and stay. Two "
        "departures from its structure are kept:",
        "",
        "| item | the specification's structure | Cirlock | why |",
        "|---|---|---|---|",
        "| DCO row-to-row elements | PMOS resistors between rows (reference paper) | "
        "res_generic_po poly resistors | PMOS row resistors move the fine step about ±30 % with "
        "the PMOS/poly ratio, which breaks 0.2 % at ss or leaves gaps at ff (design review R1, D9) |",
        "| DCO ring feed | the ring supplied through the switch array | the array sets a "
        "reference current; two mirrors copy it into seven switched legs and a base leg (the "
        "3-bit bands) that feed the ring | the same reason: a band is a current ratio and a "
        "fine step the same percentage in every band (design review R1) |",
        "",
        "## Plots",
        "",
        "| plot | what | source |",
        "|---|---|---|",
        "| ![](channel_loss.png) | channel loss | bench `channel` (bench model) |",
        f"| ![](eye_tt.png) | eye at tt_027C_1v80 | bench `lane` ({drawn_text} extracted) |",
        f"| ![](eye_ss.png) | eye at ss_105C_1v71 | bench `lane` ({drawn_text} extracted) |",
        f"| ![](eye_ff.png) | eye at ff_n40C_1v89 | bench `lane` ({drawn_text} extracted) |",
        "| ![](margin_scan.png) | margin scan | the model (`make budget`) |",
        "| ![](training_trace.png) | training trace | the model |",
        f"| ![](dco_law.png) | DCO law | bench `dco` ({source_of('dco', extracted)[5:]}) |",
        "| ![](slicer_layout.png) | slicer layout | `layout/slicer.py` |",
        "| ![](dco_ring_layout.png) | DCO ring layout | `layout/dco_ring.py` |",
        "| ![](clkbuf_layout.png) | DCO clock buffer layout | `layout/clkbuf.py` |",
        "| ![](offset_histogram.png) | offset before and after trim | `make offset` (extracted slicer) |",
        "",
        "Each plot's title names its run; plots are redrawn by their own commands, not by this "
        "page.",
        "",
        "## Against the reference paper",
        "",
        "\"A 2.8Gb/s All-Digital CDR with a 10b Monotonic DCO\" (ISSCC, session 12.1) is the "
        "architecture Cirlock follows. Its figures are measured silicon in 0.13 µm CMOS at "
        "1.2 V and 2.5 Gb/s; Cirlock's are simulated at 1.0 Gb/s, with the logic's energy "
        "apart. The paper measures its recovered clock's jitter; the nearest figure here is the "
        "spread of the model's data sampling instant, from the budget's margin case.",
        "",
        *reference_table(specs, values, budget_jitter(ROOT / "doc/budget.md")),
        "",
        "## Not met, or not built",
        "",
        "The rows that `signoff/pending` lists as open, with their reasons:",
        "",
    ]
    pending = [l for l in (ROOT / "signoff/pending").read_text().splitlines()
               if l.strip() and not l.startswith("#")]
    text += [f"- `{l.split()[0]}`: {' '.join(l.split()[1:])}" for l in pending]
    out = ROOT / args.out
    out.write_text("\n".join(text) + "\n")
    say(f"wrote {out} ({len(specs)} rows, "
        f"{sum(len(v) for v in block_specs.values())} rows of the drawn blocks)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
