"""Clock buffer phase bench tests"""
# bench/clkbuf_phase.sp run on a stand-in clkbuf whose outputs are ideal 500 MHz pulses with
# known shifts, so its figure is known. Needs ngspice only (no kit).
import re
import subprocess
import tempfile
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "bench" / "clkbuf_phase.sp"
PHASES = (0, 90, 180, 270)


def stand_in(rise_ps=None, fall_ps=None, dead=()):
    """A clkbuf whose ck<p> rises at 500 + p/360*2000 ps (+ rise_ps[p]) at vdd/2 and stays high
    1000 ps (+ fall_ps[p] - rise_ps[p]); a phase in `dead` stays at 0."""
    rise_ps, fall_ps = rise_ps or {}, fall_ps or {}
    lines = [".subckt clkbuf o0 o90 o180 o270 ck0 ck90 ck180 ck270 vddo vss"]
    for p in PHASES:
        if p in dead:
            lines.append(f"V{p} ck{p} vss 0")
            continue
        r = 500 + p / 360 * 2000 + rise_ps.get(p, 0.0)
        high = 1000 + fall_ps.get(p, 0.0) - rise_ps.get(p, 0.0)
        # 120 ps ramps: the crossing lies 60 ps into each ramp
        lines.append(f"V{p} ck{p} vss pulse(0 1.8 {r - 60:.3f}p 120p 120p {high - 120:.3f}p 2n)")
    lines.append(".ends clkbuf")
    return "\n".join(lines)


def run(**shifts):
    text = DECK.read_text().splitlines()
    deck = "\n".join([text[0], ".param vdd=1.8", stand_in(**shifts)] + text[1:]) + "\n"
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "deck.sp"
        path.write_text(deck)
        out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                             cwd=tmp, timeout=120).stdout
    found = re.findall(r"^phase_error_ps = (\S+)", out, re.M)
    assert len(found) == 1, out[-2000:]
    return float(found[0])


def test_ideal_is_zero():
    assert abs(run()) < 0.05


def test_quadrature_known():
    # ck90 whole pulse 7 ps late: quadrature +7, duty 0
    assert abs(run(rise_ps={90: 7}, fall_ps={90: 7}) - 7.0) < 0.05


def test_duty_known():
    # ck180 falls 4 ps late: duty +4 (a factor of 2 or a rise-for-fall swap reads 8 or 0)
    assert abs(run(fall_ps={180: 4}) - 4.0) < 0.05


def test_rising_edges_set_quadrature():
    # ck0 falls 2 ps late, ck90 whole 6 ps late: 6 (quadrature from falling edges would give 4)
    assert abs(run(rise_ps={90: 6}, fall_ps={0: 2, 90: 6}) - 6.0) < 0.05


def test_worst_either_order():
    # the larger of a quadrature and a duty error, each way round, signs kept apart
    assert abs(run(rise_ps={270: -5, 180: 0}, fall_ps={270: -5, 180: 3}) - 5.0) < 0.05
    assert abs(run(rise_ps={270: -3}, fall_ps={270: -3, 180: 5}) - 5.0) < 0.05


def test_missing_edge_fails():
    # ck270 never rises: the figure must fail any limit, never read as a small error
    assert run(dead=(270,)) > 1e6
