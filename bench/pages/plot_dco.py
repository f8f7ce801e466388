#!/usr/bin/env python3
"""DCO law plot

Frequency and fine step against code, every band.
"""
import argparse
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("law", help="law.json written by bench/dco.py")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--run", default="bench dco", help="the run that wrote the law, for the title")
    parser.add_argument("--source", default="schematic",
                        help="what the run simulated, for the title (schematic, or the blocks it extracted)")
    args = parser.parse_args()
    law = json.load(open(args.law))
    f = np.array(law["f_hz"], float)
    if f.shape != (8, 64) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        sys.exit("plot_dco.py: %s holds no 8 x 64 law of positive frequencies" % args.law)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 7), sharex=True)
    n = np.arange(64)
    for b in range(8):
        top.plot(n, f[b] / 1e6, label="band %d" % b)
        bottom.plot(n[1:] + 0.5, (f[b, 1:] / f[b, :-1] - 1) * 100, label="band %d" % b)
    top.axhline(500, color="k", lw=0.8, ls="--")
    fg = law.get("figures", {})
    top.set_title("Cirlock DCO law at %s (%s)\n%s" % (law.get("corner", "?"), args.source, args.run), fontsize=10)
    top.set_ylabel("frequency (MHz)")
    if "band_500" in fg and fg.get("code_500") == fg.get("code_500"):
        top.plot([fg["code_500"]], [500], "ko")
        top.annotate(" 500 MHz: band %d, code %.1f, margin %.2f %%"
                     % (fg["band_500"], fg["code_500"], fg["band_margin_pct"]),
                     (fg["code_500"], 500), fontsize=8, va="bottom")
    bottom.axhline(0.2, color="r", lw=0.8, ls="--")
    bottom.set_ylabel("fine step (%)")
    bottom.set_xlabel("fine code n = 8 row + column")
    bottom.set_ylim(0, 0.22)
    top.legend(fontsize=7, ncol=4)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.out, dpi=110)
    print("plot_dco.py: wrote %s" % args.out)


if __name__ == "__main__":
    main()
