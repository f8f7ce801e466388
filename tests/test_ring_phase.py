"""Ring phase error measurement tests

The measurement of bench/dco_ring_phase.sp (its .param lines and its .control block) on ideal
phases with known edges: trapezoids between 0 and a fixed vring, crossing vring/2 where each case
puts them. ngspice must be installed: a missing ngspice fails here.
"""
import re
import shutil
import tempfile
from pathlib import Path

import spicerun
from checks import close, raises

DECK = Path(__file__).resolve().parent.parent / "bench" / "dco_ring_phase.sp"
VRING = 1.0
RAMP = 100e-12
TSTOP = 13e-9


def measurement():
    """The bench's .param lines and its .control block, as text."""
    text = DECK.read_text()
    params = [line for line in text.splitlines() if line.lower().startswith(".param")]
    m = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    if not params or not m:
        raise ValueError(f"{DECK}: no .param lines or no .control block")
    return "\n".join(params), m.group(0)


def square(period, rise_at, fall_late=0.0):
    """PWL points of a square wave from 0 to VRING whose rising edges cross VRING/2 at
    rise_at + n * period and falling edges half a period (plus fall_late) later."""
    pts, n = [(0.0, 0.0)], 0
    while True:
        tr = rise_at + n * period
        tf = tr + period / 2 + fall_late
        if tr - RAMP / 2 > TSTOP:
            break
        for t, v in ((tr - RAMP / 2, 0.0), (tr + RAMP / 2, VRING),
                     (tf - RAMP / 2, VRING), (tf + RAMP / 2, 0.0)):
            if t > pts[-1][0]:
                pts.append((t, v))
        n += 1
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def run(vdd, period, e90, e180, o90_flat=False):
    """Values printed by the bench's measurement on ideal phases: o90 e90 and o180 e180 late
    against T/4 and T/2 after o0; o90 and o180 fall 20 ps late, which a measurement on falling
    edges would see."""
    params, control = measurement()
    t0 = 0.3e-9
    o90 = "0" if o90_flat else square(period, t0 + period / 4 + e90, 20e-12)
    lines = ["* ring phase measurement on ideal phases", f".param vdd = {vdd}", params,
             f"Vvr vring 0 {VRING}", "Iring 0 vring {iring}",
             f"V0 o0 0 {square(period, t0)}",
             f"V90 o90 0 {o90}",
             f"V180 o180 0 {square(period, t0 + period / 2 + e180, 20e-12)}",
             f"V270 o270 0 {square(period, t0 + 3 * period / 4)}",
             control, ".end"]
    folder = Path(tempfile.mkdtemp(prefix="ringphase_"))
    try:
        deck = folder / "ring.sp"
        deck.write_text("\n".join(lines) + "\n")
        return spicerun.run(deck, need=("phase_error_ps",)).values
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def test_known_answer():
    # a 2.2 ns period: the quarter and half are of the measured period, not of 2 ns
    v = run(1.8, 2.2e-9, 3e-12, -7e-12)
    close(v["e90_ps"], 3.0, 0.05, "o90 3 ps late")
    close(v["e180_ps"], 7.0, 0.05, "o180 7 ps early")
    close(v["phase_error_ps"], 7.0, 0.05, "worst of the two")
    close(v["freq_mhz"], 1e3 / 2.2, 0.05, "frequency")
    close(v["vring_v"], VRING, 1e-6, "vring")


def test_worst_in_both_orders():
    v = run(1.8, 2.0e-9, -7e-12, 3e-12)
    close(v["e90_ps"], 7.0, 0.05, "o90 7 ps early")
    close(v["e180_ps"], 3.0, 0.05, "o180 3 ps late")
    close(v["phase_error_ps"], 7.0, 0.05, "worst of the two, other order")
    v = run(1.8, 2.0e-9, 0.0, 0.0)
    close(v["phase_error_ps"], 0.0, 0.05, "exact quadrature")


def test_current_by_corner():
    for vdd, ua in ((1.8, 190.8), (1.71, 233.2), (1.89, 160.3)):
        close(run(vdd, 2.0e-9, 0.0, 0.0)["iring_ua"], ua, 1e-6, f"ring current at {vdd} V")


def test_missing_phase_fails():
    raises(spicerun.SpiceError, run, 1.8, 2.0e-9, 0.0, 0.0, o90_flat=True)
