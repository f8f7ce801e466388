"""Channel post-processing tests

bench/channel_post.py's analyse on the synthetic channel case (tests/cases/channel).
"""
import sys
import tempfile
from pathlib import Path

import numpy as np

import channel_post
from checks import close, raises

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_channel_case as case  # noqa: E402

FOLDER = CASES / "channel"


def expected_centre():
    """Midpoint of the closed-form pulse's two half-peak crossings."""
    t = np.arange(0.0, 4e-9, 0.01e-12)
    y = case.pulse_out(t)
    above = np.nonzero(y >= 0.5 * np.max(y))[0]
    return 0.5 * (t[above[0]] + t[above[-1]]), t, y


def altered(scale_tran=1.0, scale_ac=1.0, conjugate=False, log_sweep=False):
    """Analyse a copy of the case with one column changed; returns the figures."""
    ac = np.loadtxt(FOLDER / "channel_ac.txt", skiprows=1, ndmin=2)
    tran = np.loadtxt(FOLDER / "channel_tran.txt", skiprows=1, ndmin=2)
    ac[:, 1:3] *= scale_ac
    tran[:, 2] *= scale_tran
    if conjugate:
        ac[:, 2] *= -1
    if log_sweep:
        ac[:, 0] = np.logspace(0, 10.3, len(ac))
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        np.savetxt(folder / "channel_ac.txt", ac, header="frequency v(arp,arn) v(brp,brn)")
        np.savetxt(folder / "channel_tran.txt", tran,
                   header="time v(da) v(arp,arn) v(bg) v(brp,brn)")
        return channel_post.analyse(folder)


def test_case_files_present():
    for name in ("channel_ac.txt", "channel_tran.txt"):
        assert (FOLDER / name).exists(), f"{FOLDER / name} missing: run tests/cases/make_channel_case.py"


def test_known_pulse():
    result = channel_post.analyse(FOLDER)
    assert result["pulse_error_pct"] < 0.5, result["pulse_error_pct"]
    centre, t, y = expected_centre()
    close(result["pulse_peak_mv"], 1e3 * case.peak(), 0.05, "pulse_peak_mv")
    close(result["delay_ps"], 1e12 * (centre - 1.5e-9), 1.0, "delay_ps")
    close(result["pulse_post1_mv"], 1e3 * np.interp(centre + 1e-9, t, y), 0.05, "pulse_post1_mv")
    close(result["pulse_pre_mv"], 0.0, 0.01, "pulse_pre_mv")
    close(result["xtalk_mv"], 1e3 * case.XTALK_PEAK, 0.01, "xtalk_mv")


def test_factor_of_two_in_the_ladder():
    # transient twice the ac's transfer: the difference is half the (doubled) peak
    doubled_tran = altered(scale_tran=2.0)
    close(doubled_tran["pulse_error_pct"], 50.0, 1.0, "pulse_error_pct, transient x 2")
    doubled_ac = altered(scale_ac=2.0)
    close(doubled_ac["pulse_error_pct"], 100.0, 2.0, "pulse_error_pct, ac x 2")


def test_conjugate_transfer_shows():
    # a sign slip in the imaginary part turns the causal low-pass into an anti-causal one
    assert altered(conjugate=True)["pulse_error_pct"] > 5.0


def test_missing_or_garbled_input_fails():
    with tempfile.TemporaryDirectory() as folder:
        raises(SystemExit, channel_post.analyse, Path(folder))
    raises(SystemExit, altered, log_sweep=True)
