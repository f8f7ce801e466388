#!/usr/bin/env python3
"""Cirlock jitter tolerance plot"""
import argparse
import csv
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FixedLocator, FuncFormatter, NullLocator  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
from model import JTOL_HZ  # noqa: E402

LIMITS = ROOT / "signoff" / "cirlock.limits.toml"
HEADER = "corner,sj_hz,tolerance_uipp,ring_jitter_ps_word,points,cpu_s"
FLOOR = 0.01      # UIpp: a tolerance of 0 drawn here on the log axis
TICKS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 1, 2, 5, 10, 20, 50]


def read_curve(path):
    """{corner: {'hz', 'uipp' (arrays, by frequency), 'ring_ps'}} from make jtol's CSV."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: not a jitter tolerance curve (header '{lines[0] if lines else ''}')")
    rows = {}
    for number, row in enumerate(csv.reader(lines[1:]), start=2):
        if len(row) != 6 or not row[0]:
            raise ValueError(f"{path}: line {number}: '{','.join(row)}'")
        try:
            hz, uipp, ring, points = float(row[1]), float(row[2]), float(row[3]), int(row[4])
        except ValueError:
            raise ValueError(f"{path}: line {number}: '{','.join(row)}'") from None
        if not (np.isfinite(hz) and hz > 0 and np.isfinite(uipp) and uipp >= 0 and np.isfinite(ring)
                and ring >= 0 and points >= 1):
            raise ValueError(f"{path}: line {number}: '{','.join(row)}'")
        rows.setdefault(row[0], []).append((hz, uipp, ring))
    curves = {}
    for corner, points in rows.items():
        hz = [p[0] for p in points]
        if len(points) < 2 or len(set(hz)) != len(hz):
            raise ValueError(f"{path}: {corner} needs two or more distinct frequencies")
        if len({p[2] for p in points}) != 1:
            raise ValueError(f"{path}: {corner} gives more than one ring walk")
        points.sort()
        curves[corner] = {"hz": np.array([p[0] for p in points]), "uipp": np.array([p[1] for p in points]),
                          "ring_ps": points[0][2]}
    if not curves:
        raise ValueError(f"{path}: no points")
    return curves


def spec_point(limits=LIMITS):
    """The specification's jitter tolerance: (Hz, UIpp), the row jitter_tolerance's minimum at
    bench model's frequency for it."""
    for row in tomllib.loads(Path(limits).read_text()).get("spec", []):
        if row.get("name") == "jitter_tolerance":
            return JTOL_HZ, float(row["min"])
    raise ValueError(f"{limits} has no row jitter_tolerance")


def check_title(title):
    """A title names its command, commit and source, and no machine's path."""
    if re.search(r"(^|[\s=(])(/|~/|\.\./|build/)", title):
        raise ValueError(f"the title names a path: '{title}'")
    for word in ("make jtol", "commit", "model"):
        if word not in title:
            raise ValueError(f"the title does not say '{word}': '{title}'")


def plot(paths, png, title):
    check_title(title)
    curves = {}
    for path in paths:
        for corner, curve in read_curve(path).items():
            if corner in curves:
                raise ValueError(f"{path}: {corner} given twice")
            curves[corner] = curve
    spec_hz, spec_uipp = spec_point()
    fig, ax = plt.subplots(figsize=(7, 4.6))
    for corner, curve in curves.items():
        ax.loglog(curve["hz"] / 1e6, np.maximum(curve["uipp"], FLOOR), "o-", ms=4,
                  label=f"{corner} (ring walk {curve['ring_ps']:.2f} ps rms a word)")
    ax.loglog([spec_hz / 1e6], [spec_uipp], "k*", ms=11, label=f"specification: {spec_uipp:g} UIpp at {spec_hz / 1e6:g} MHz")
    ax.set_xlabel("sinusoidal jitter frequency (MHz)")
    ax.set_ylabel("tolerated amplitude (UIpp)")
    low, high = ax.get_ylim()
    ax.yaxis.set_major_locator(FixedLocator([t for t in TICKS if low <= t <= high]))
    ax.yaxis.set_minor_locator(NullLocator())
    for axis in (ax.xaxis, ax.yaxis):
        axis.set_major_formatter(FuncFormatter(lambda x, _: f"{x:g}"))
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("\n".join(textwrap.wrap(title, 110)), fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("csv", nargs="+", type=Path)
    parser.add_argument("-o", "--png", required=True, type=Path)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    try:
        plot(args.csv, args.png, args.title)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_jtol.py: error: {error}", file=sys.stderr)
        return 1
    print(f"plot_jtol: wrote {args.png}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
