#!/usr/bin/env python3
"""Lane eye plot

The lane's eye at the sampler input, from a lane run folder (eye.npz, bench/lane.py):

    build/venv/bin/python bench/pages/plot_eye.py RUN_FOLDER OUT.png

Each checked bit's waveform is drawn from half a UI before to half a UI after its own data
sampling instant (the ck0/ck180 crossing at the slicer plus the aperture delay), so the eye is
centred on where the lane samples; the band between the lowest 1 and the highest 0 is shaded.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 1e-9


LABELS = {"slicer": "slicer", "dco_ring": "DCO ring", "clkbuf": "clock buffer"}


def source(folder):
    """The blocks that signoff's netlist of the run says were extracted, and the rest schematic."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise SystemExit(f"plot_eye: {cells} is missing, so the run's netlist is unknown")
    text = cells.read_text()
    drawn = [label for cell, label in LABELS.items() if f"* {cell}, extracted" in text]
    if not drawn:
        return "schematic"
    names = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return f"{names} extracted, other blocks schematic"


def main():
    # FOLDER PNG [RUN]: a lane run's folder, the picture, and a name for the run
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    data = np.load(folder / "eye.npz")
    t, vd, own, labels = data["t"], data["vd"], data["own"], data["labels"]
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=80)
    phase = np.linspace(-1.0, 1.0, 201)
    for centre, bit in zip(own[1:-1], labels[1:-1]):
        ax.plot(phase, 1e3 * np.interp(centre + phase * UI, t, vd), lw=0.5,
                color="tab:blue" if bit else "tab:red", alpha=0.35)
    ax.plot(data["theta"], 1e3 * data["low1"], "k", lw=1.2)
    ax.plot(data["theta"], 1e3 * data["high0"], "k", lw=1.2)
    ax.axvline(0.0, color="gray", lw=0.8, ls="--")
    ax.axhline(0.0, color="gray", lw=0.8)
    ax.set_xlabel("time from the data sampling instant (UI)")
    ax.set_ylabel("v(inp) - v(inn) (mV)")
    corner = folder.name
    run = sys.argv[3] if len(sys.argv) > 3 else folder.parent.parent.parent.parent.name
    ax.set_title(f"Lane eye at the sampler input, {len(own)} checked bits\n"
                 f"run: bench lane at {corner}, {run}\n{source(folder)}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
