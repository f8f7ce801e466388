#!/usr/bin/env python3
"""Model measurement tests"""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "bench" / "lib"), str(ROOT / "bench" / "pages")]
import model as bench_model  # noqa: E402
import prbs  # noqa: E402

MODEL = ROOT / "build" / "model" / "cirlock_model"
FIRSTCUT = ROOT / "tests" / "cases" / "params_firstcut_tt.txt"


def run(*args):
    return subprocess.run([str(MODEL), *map(str, args)], capture_output=True, text=True)


def figures(text):
    out = {}
    for line in text.splitlines():
        if line.startswith("#") or "=" not in line:
            continue
        name, value = line.split("=")
        out[name.strip()] = float(value)
    return out


def small_params(folder, victim, aggressor, dt=0.25e-9, victim_t0=0.1e-9, aggressor_t0=0.0, mid=0.01):
    """A parameter file with short pulses and the first cut's other records."""
    lines = []
    for line in FIRSTCUT.read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in ("victim", "aggressor", "pulse_dt_s", "victim_t0_s", "aggressor_t0_s", "victim_mid_v"):
            continue
        lines.append(line)
    lines += [f"pulse_dt_s {dt}", f"victim_t0_s {victim_t0}", f"aggressor_t0_s {aggressor_t0}",
              f"victim_mid_v {mid}", "victim " + " ".join(map(str, victim)),
              "aggressor " + " ".join(map(str, aggressor))]
    path = Path(folder) / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def pulse_at(pulse, t0, dt, tau):
    """Linear interpolation of a sampled pulse, zero outside its record."""
    x = (tau - t0) / dt
    if x < 0 or x >= len(pulse) - 1:
        return 0.0
    i = int(x)
    return pulse[i] + (pulse[i + 1] - pulse[i]) * (x - i)


class Reader(unittest.TestCase):
    def edited(self, folder, drop=None, replace=None, add=None):
        lines = []
        for line in FIRSTCUT.read_text().splitlines():
            name = line.split()[0] if line.strip() else ""
            if name == drop:
                continue
            if replace and name == replace[0]:
                line = replace[1]
            lines.append(line)
        if add:
            lines.append(add)
        path = Path(folder) / "edited.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_first_cut_reads(self):
        result = run(FIRSTCUT, "decode", "--r", 0, "--c", 0)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(self.edited(folder, drop="cal_leak"), "decode", "--r", 0, "--c", 0)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("cal_leak is missing", result.stderr)

    def test_garbled_number_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(self.edited(folder, replace=("dco_prop_rel", "dco_prop_rel 1.0e-4x")),
                         "decode", "--r", 0, "--c", 0)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("not a number", result.stderr)

    def test_short_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(self.edited(folder, replace=("phase_err_s", "phase_err_s 0 1e-12 2e-12")),
                         "decode", "--r", 0, "--c", 0)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("phase_err_s has 3 values", result.stderr)

    def test_unknown_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(self.edited(folder, add="slicer_gain 2"), "decode", "--r", 0, "--c", 0)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("unknown record", result.stderr)

    def test_missing_file_fails(self):
        result = run("/nonexistent/params.txt", "decode", "--r", 0, "--c", 0)
        self.assertNotEqual(result.returncode, 0)


# The model's DCO (model/dco.hpp) on a parameter file: Dco::kick for each band pair given.
KICK_PROBE = r"""// Cirlock model kick probe
#include <cstdio>
#include <cstdlib>
#include <exception>

#include "dco.hpp"

int main(int argc, char **argv) {
    try {
        Params p = read_params(argv[1]);
        Dco dco(p);
        for (int k = 2; k + 1 < argc; k += 2) {
            int before = std::atoi(argv[k]), after = std::atoi(argv[k + 1]);
            std::printf("kick_%d_%d = %.9g\n", before, after, dco.kick(before, after));
        }
    } catch (const std::exception &error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 1;
    }
    return 0;
}
"""


def kick_params(folder, records):
    """The first cut's records without its kicks, then the given kick lines in their order."""
    lines = [line for line in FIRSTCUT.read_text().splitlines()
             if (line.split()[0] if line.strip() else "") not in ("dco_kick_s", "dco_kick_down_s")]
    path = Path(folder) / "kick.txt"
    path.write_text("\n".join(lines + list(records)) + "\n")
    return path


class Kick(unittest.TestCase):
    """Band hand-off kick: the up record for each band up, the down record for each band down."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        source = Path(cls.folder.name) / "kick_probe.cpp"
        source.write_text(KICK_PROBE)
        cls.probe = Path(cls.folder.name) / "kick_probe"
        build = subprocess.run(["g++", "-O1", "-std=c++17", f"-I{ROOT / 'model'}", str(source),
                                str(ROOT / "model" / "params.cpp"), "-o", str(cls.probe)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise RuntimeError("the kick probe does not build:\n" + build.stderr)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def kicks(self, params, *pairs):
        args = [str(x) for pair in pairs for x in pair]
        result = subprocess.run([str(self.probe), str(params), *args], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_each_direction_unequal_both_orders(self):
        for up, down in ((7e-12, -3e-12), (-3e-12, 7e-12)):
            for records in ((f"dco_kick_s {up}", f"dco_kick_down_s {down}"),
                            (f"dco_kick_down_s {down}", f"dco_kick_s {up}")):
                with tempfile.TemporaryDirectory() as folder:
                    got = self.kicks(kick_params(folder, records),
                                     (3, 4), (4, 3), (0, 2), (5, 2), (3, 3))
                # one band up or down, a step of several bands as the sum of its single steps
                self.assertAlmostEqual(got["kick_3_4"], up, delta=1e-18, msg=records)
                self.assertAlmostEqual(got["kick_4_3"], down, delta=1e-18, msg=records)
                self.assertAlmostEqual(got["kick_0_2"], 2 * up, delta=1e-18, msg=records)
                self.assertAlmostEqual(got["kick_5_2"], 3 * down, delta=1e-18, msg=records)
                self.assertEqual(got["kick_3_3"], 0.0)

    def test_measured_signs(self):
        # at ss the kick up is late and the kick down early: a step down is not minus a step up
        with tempfile.TemporaryDirectory() as folder:
            got = self.kicks(kick_params(folder, ("dco_kick_s 75.4e-12", "dco_kick_down_s -5.2e-12")),
                             (4, 5), (5, 4))
        self.assertAlmostEqual(got["kick_4_5"], 75.4e-12, delta=1e-18)
        self.assertAlmostEqual(got["kick_5_4"], -5.2e-12, delta=1e-18)

    def test_missing_kick_down_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            params = kick_params(folder, ("dco_kick_s 8e-12",))
            for result in (run(params, "decode", "--r", 0, "--c", 0),
                           subprocess.run([str(self.probe), str(params), "3", "2"], capture_output=True,
                                          text=True)):
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("record dco_kick_down_s is missing", result.stderr)
                self.assertNotIn("kick_3_2", result.stdout)

    def test_missing_kick_up_and_garbled_kick_down_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(kick_params(folder, ("dco_kick_down_s -6e-12",)), "decode", "--r", 0, "--c", 0)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("record dco_kick_s is missing", result.stderr)
            result = run(kick_params(folder, ("dco_kick_s 8e-12", "dco_kick_down_s -6e-12ps")),
                         "decode", "--r", 0, "--c", 0)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("not a number", result.stderr)
            result = run(kick_params(folder, ("dco_kick_s 8e-12", "dco_kick_down_s")),
                         "decode", "--r", 0, "--c", 0)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("dco_kick_down_s has 0 values", result.stderr)


def walk_params(folder, record):
    """The first cut with its ring walk record replaced (None: left out)."""
    lines = [line for line in FIRSTCUT.read_text().splitlines() if not line.startswith("dco_rw_c_s")]
    path = Path(folder) / "walk.txt"
    path.write_text("\n".join(lines + ([record] if record else [])) + "\n")
    return path


class RingWalk(unittest.TestCase):
    """The ring's random walk: each DCO period gets a term of variance c T."""

    def margin(self, record):
        with tempfile.TemporaryDirectory() as folder:
            result = run(walk_params(folder, record), "margin", "--bits", "1e5", "--scan-samples", "1000")
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_known_answer(self):
        # the first cut's 2.6e-15 s at a 2 ns period: 2.280 ps a period and 6.450 ps over a
        # 16 ns word (eight periods, not one: a walk of the edges, not jitter on each); four
        # times c doubles both
        for c, scale in ((2.6e-15, 1.0), (10.4e-15, 2.0)):
            got = self.margin(f"dco_rw_c_s {c}")
            self.assertAlmostEqual(got["ring_jitter_ps_word"], 6.450 * scale, delta=0.001 * scale)
            self.assertAlmostEqual(got["ring_walk_period_rms_ps"], 2.280 * scale, delta=0.05 * scale)
            self.assertAlmostEqual(got["ring_walk_word_rms_ps"], 6.450 * scale, delta=0.2 * scale)
            self.assertLess(got["split_error_ps"], 1e-3)

    def test_zero_turns_it_off(self):
        got = self.margin("dco_rw_c_s 0")
        for name in ("ring_jitter_ps_word", "ring_walk_period_rms_ps", "ring_walk_word_rms_ps", "ring_walk_rms_ps"):
            self.assertEqual(got[name], 0.0, name)

    def test_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for record, why in ((None, "record dco_rw_c_s is missing"), ("dco_rw_c_s 2.6e-15s", "not a number"),
                                ("dco_rw_c_s", "dco_rw_c_s has 0 values"), ("dco_rw_c_s -1e-15", "negative"),
                                ("dco_rw_c_s 2.6e-3", "above 1e-12 s")):
                result = run(walk_params(folder, record), "decode", "--r", 0, "--c", 0)
                self.assertNotEqual(result.returncode, 0, record)
                self.assertIn(why, result.stderr, record)


def flicker_params(folder, record):
    """The first cut with its flicker record replaced (None: left out)."""
    lines = [line for line in FIRSTCUT.read_text().splitlines() if not line.startswith("dco_flicker_rel")]
    path = Path(folder) / "flicker.txt"
    path.write_text("\n".join(lines + ([record] if record else [])) + "\n")
    return path


def flicker_var(f1, alpha, tau, f_lo, f_hi, points=20000):
    """Timing variance over tau of relative frequency noise f1 (1 MHz / f)^alpha from f_lo to f_hi."""
    import numpy as np
    f = np.exp(np.linspace(np.log(f_lo), np.log(f_hi), points))
    g = f1 * (1e6 / f) ** alpha * (np.sin(np.pi * f * tau) / (np.pi * f)) ** 2
    return float(np.trapezoid(g * f, np.log(f)))


class ArrayFlicker(unittest.TestCase):
    """The array's flicker: relative frequency noise of density F (1 MHz / f)^alpha from 1 kHz to
    the record's top."""

    def noise(self, record, bits=4e6, seed=1):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "y.txt"
            result = run(flicker_params(folder, record), "dco-noise", "--bits", bits, "--seed", seed, "--out", out)
            self.assertEqual(result.returncode, 0, result.stderr)
            import numpy as np
            return figures(result.stdout), np.loadtxt(out)

    def test_spectrum_known_answer(self):
        """Word means of y, 2^20 words (16.8 ms) in 64 records: the averaged periodogram reads
        F (1 MHz / f)^alpha within 15 % at 10 kHz, 100 kHz and 1 MHz; the timing variance over
        800 periods (1.6 us) is 1.0 to 1.4 times the hard band's (the terms' soft edges)."""
        import numpy as np
        f1, alpha, top = 4e-14, 0.9, 7.35e6
        got, y = self.noise(f"dco_flicker_rel {f1} {alpha} {top}", bits=2 * 8 * 2 ** 20)
        word = 16e-9
        seg = 2 ** 14
        w = np.hanning(seg)
        spectra = [np.abs(np.fft.rfft(y[k:k + seg] * w)) ** 2 * 2 * word / np.sum(w * w)
                   for k in range(0, len(y) - seg + 1, seg)]
        f = np.fft.rfftfreq(seg, word)
        s = np.mean(spectra, axis=0)
        for at in (1e4, 1e5, 1e6):
            m = (f > at / 1.25) & (f < at * 1.25)
            ratio = np.mean(s[m]) / np.mean(f1 * (1e6 / f[m]) ** alpha)
            # a word's mean is sinc-shaped: 0.96 at 1 MHz
            ratio /= np.mean(np.sinc(f[m] * word) ** 2)
            self.assertAlmostEqual(ratio, 1.0, delta=0.15, msg=f"{at:g} Hz")
        want = flicker_var(f1, alpha, 1.6e-6, 1e3, top)
        self.assertGreater(got["flicker_var_800_s2"] / want, 1.0)
        self.assertLess(got["flicker_var_800_s2"] / want, 1.4)

    def test_factor_of_two(self):
        """Twice the density gives twice the variance, same seed."""
        one, _ = self.noise("dco_flicker_rel 4e-14 1.0 7e6", bits=1e6)
        two, _ = self.noise("dco_flicker_rel 8e-14 1.0 7e6", bits=1e6)
        for name in ("flicker_var_8_s2", "flicker_var_800_s2"):
            self.assertAlmostEqual(two[name] / one[name], 2.0, delta=1e-4, msg=name)

    def test_zero_turns_it_off(self):
        got, y = self.noise("dco_flicker_rel 0 1 0", bits=1e5)
        self.assertEqual(got["flicker_var_8_s2"], 0.0)
        self.assertFalse(y.any())
        with tempfile.TemporaryDirectory() as folder:
            result = run(flicker_params(folder, "dco_flicker_rel 0 1 0"), "margin", "--bits", "1e5",
                         "--scan-samples", "1000")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout)["array_flicker_word_rms_ps"], 0.0)

    def test_in_the_margin_case(self):
        """The margin case's edges carry it: its word rms as dco-noise gives it."""
        record = "dco_flicker_rel 1.2e-14 0.83 7.35e6"
        with tempfile.TemporaryDirectory() as folder:
            result = run(flicker_params(folder, record), "margin", "--bits", "4e5", "--scan-samples", "1000")
        self.assertEqual(result.returncode, 0, result.stderr)
        got = figures(result.stdout)
        alone, _ = self.noise(record, bits=4e6)
        self.assertAlmostEqual(got["array_flicker_word_rms_ps"] / alone["flicker_word_ps"], 1.0, delta=0.2)

    def test_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for record, why in ((None, "record dco_flicker_rel is missing"),
                                ("dco_flicker_rel 4e-14 1.0", "dco_flicker_rel has 2 values"),
                                ("dco_flicker_rel 4e-14 x 7e6", "not a number"),
                                ("dco_flicker_rel -4e-14 1.0 7e6", "must be 0 to 1e-9"),
                                ("dco_flicker_rel 4e-4 1.0 7e6", "must be 0 to 1e-9"),
                                ("dco_flicker_rel 4e-14 3.0 7e6", "slope"),
                                ("dco_flicker_rel 4e-14 1.0 10", "top of the band")):
                result = run(flicker_params(folder, record), "decode", "--r", 0, "--c", 0)
                self.assertNotEqual(result.returncode, 0, record)
                self.assertIn(why, result.stderr, record)


def edge_params(folder, record):
    """The first cut with its edge instant record replaced (None: left out)."""
    lines = [line for line in FIRSTCUT.read_text().splitlines()
             if not line.startswith("edge_aperture_s")]
    path = Path(folder) / "edge.txt"
    path.write_text("\n".join(lines + ([record] if record else [])) + "\n")
    return path


class EdgeInstant(unittest.TestCase):
    """The edge slicers sample at edge_aperture_s, the data slicers at aperture_s (in
    clock_path_s): the loop puts the edge instants on the data's crossings, so an edge instant
    later by d puts D0 earlier by d."""

    def phase(self, edge_s):
        with tempfile.TemporaryDirectory() as folder:
            result = run(edge_params(folder, f"edge_aperture_s {edge_s:.6e}"), "margin",
                         "--bits", "1e5", "--scan-samples", "1000")
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)["phase_mean_ps"]

    def test_known_answer(self):
        # the first cut's aperture_s is 47 ps: edge instants 10 ps later and 10 ps earlier
        same = self.phase(47e-12)
        self.assertAlmostEqual(self.phase(57e-12) - same, -10.0, delta=2.0)
        self.assertAlmostEqual(self.phase(37e-12) - same, +10.0, delta=2.0)

    def test_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for record, why in ((None, "record edge_aperture_s is missing"),
                                ("edge_aperture_s 50e-12s", "not a number"),
                                ("edge_aperture_s", "edge_aperture_s has 0 values"),
                                ("edge_aperture_s 50e-9", "over 50 ps from aperture_s"),
                                ("edge_aperture_s -10e-12", "over 50 ps from aperture_s")):
                result = run(edge_params(folder, record), "decode", "--r", 0, "--c", 0)
                self.assertNotEqual(result.returncode, 0, record)
                self.assertIn(why, result.stderr, record)


class Superposition(unittest.TestCase):
    def test_against_hand_sum(self):
        victim = [0.0, 0.02, 0.10, 0.06, 0.01, 0.0]
        aggressor = [0.0, 0.003, -0.002, 0.0]
        dt, vt0, at0, mid = 0.25e-9, 0.1e-9, 0.05e-9, 0.01
        v_bits = [2 * b - 1 for b in prbs.prbs7(200, 0x7F)]
        a_bits = [2 * b - 1 for b in prbs.prbs7(200, 0x35)]
        instants = [3.37e-9, 10.61e-9, 25.02e-9, 40.9e-9, 0.2e-9]
        with tempfile.TemporaryDirectory() as folder:
            params = small_params(folder, victim, aggressor, dt, vt0, at0, mid)
            pairs = Path(folder) / "pairs.txt"
            pairs.write_text("# instant index\n" + "".join(f"{t} {int(t / 1e-9)}\n" for t in instants))
            out = Path(folder) / "v.txt"
            result = run(params, "superpose", "--pairs", pairs, "--out", out)
            self.assertEqual(result.returncode, 0, result.stderr)
            rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
        self.assertEqual(len(rows), len(instants))
        least = least_abs = None
        for t, row in zip(instants, rows):
            hand = mid
            for j in range(-10, 60):
                s = v_bits[max(j, 0)]
                a = a_bits[max(j, 0)]
                hand += s * pulse_at(victim, vt0, dt, t - j * 1e-9)
                hand += a * pulse_at(aggressor, at0, dt, t - j * 1e-9 - 0.5e-9)
            self.assertAlmostEqual(float(row[2]), hand, delta=1e-9)
            margin = v_bits[int(row[1])] * hand
            self.assertAlmostEqual(float(row[3]), margin, delta=1e-9)
            least = margin if least is None else min(least, margin)
            least_abs = abs(hand) if least_abs is None else min(least_abs, abs(hand))
        self.assertAlmostEqual(figures(result.stdout)["min_margin_mv"], least * 1e3, delta=1e-5)
        self.assertAlmostEqual(figures(result.stdout)["min_abs_v_mv"], least_abs * 1e3, delta=1e-5)

    def test_garbled_pairs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            pairs = Path(folder) / "pairs.txt"
            pairs.write_text("1e-9 x\n")
            self.assertNotEqual(run(FIRSTCUT, "superpose", "--pairs", pairs).returncode, 0)
            pairs.write_text("")
            self.assertNotEqual(run(FIRSTCUT, "superpose", "--pairs", pairs).returncode, 0)


class Decode(unittest.TestCase):
    @staticmethod
    def rowcol(n):
        """The logic's row/column law: rows below row full, the column count inverted in odd rows."""
        row, col = n >> 3, n & 7
        ones = 8 - col if row & 1 else col
        r = sum(1 << i for i in range(8) if i < row)
        c = sum(1 << i for i in range(8) if i < ones)
        return r, c

    def test_every_code(self):
        for n in range(64):
            r, c = self.rowcol(n)
            result = run(FIRSTCUT, "decode", "--r", r, "--c", c)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(figures(result.stdout)["fine"], n, f"code {n} (r {r:#x}, c {c:#x})")

    def test_odd_row_uses_inverse(self):
        # row 1 with c all ones has no cell of row 1 on: 8, not 16
        self.assertEqual(figures(run(FIRSTCUT, "decode", "--r", 1, "--c", 255).stdout)["fine"], 8)
        # row 2 (even) counts c directly: 16 + 3
        self.assertEqual(figures(run(FIRSTCUT, "decode", "--r", 3, "--c", 7).stdout)["fine"], 19)


class Counter(unittest.TestCase):
    def count(self, bits):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "stream.txt"
            path.write_text("".join(map(str, bits)))
            result = run(FIRSTCUT, "count-stream", "--stream", path)
            self.assertEqual(result.returncode, 0, result.stderr)
            return figures(result.stdout)

    def test_clean_stream(self):
        got = self.count(prbs.prbs7(1000, 0x2A))
        self.assertEqual((got["stream_bits"], got["stream_errors"]), (1000, 0))

    def test_one_flipped_bit(self):
        bits = prbs.prbs7(1000, 0x7F)
        bits[500] ^= 1
        self.assertEqual(self.count(bits)["stream_errors"], 1)

    def test_stuck_and_inverted_streams_fail(self):
        self.assertGreater(self.count([0] * 500)["stream_errors"], 100)
        self.assertGreater(self.count([1] * 500)["stream_errors"], 100)
        self.assertGreater(self.count([1 - b for b in prbs.prbs7(500, 0x7F)])["stream_errors"], 100)

    def test_dropped_bit_resyncs(self):
        bits = prbs.prbs7(2000, 0x7F)
        del bits[700]
        got = self.count(bits)
        self.assertGreaterEqual(got["stream_resyncs"], 1)
        self.assertGreater(got["stream_errors"], 0)


class Summary(unittest.TestCase):
    @staticmethod
    def result(p300, m300, p1000=None, m1000=None):
        common = {"t_offset_cal_us": 2, "t_freq_acq_us": 90, "t_phase_lock_us": 5, "restarts": 0,
                  "cal_fail_bits": 0, "bits_per_run": 1e7, "ring_jitter_ps_word": 6.45}
        p = dict(common, errors_p300ppm=0, slips_p300ppm=0, **p300)
        m = dict(common, errors_m300ppm=0, slips_m300ppm=0, **m300)
        p_wide = {**common, "trained_us": 100, "cal_residual_mv": 1, "errors_p1000ppm": 0, "slips_p1000ppm": 0,
                  **(p1000 or {})}
        m_wide = {**common, "trained_us": 100, "cal_residual_mv": 1, "errors_m1000ppm": 0, "slips_m1000ppm": 0,
                  **(m1000 or {})}
        return {"p300": p, "m300": m, "p1000": p_wide, "m1000": m_wide,
                "drift": {"errors_drift": 0, "drift_band_steps": 2},
                "jtol": 0.5, "step": {"phase_step_slips": 0, "phase_step_errors": 0},
                "watchdog": {"watchdog_trips": 0, "errors_0ppm": 0},
                "vddo": {"vddo_step_errors": 0, "vddo_step_slips": 0}}

    def test_worse_run_in_both_orders(self):
        for first, second in ((120.0, 180.0), (180.0, 120.0)):
            got = dict(bench_model.summary(self.result(
                {"trained_us": first, "cal_residual_mv": second / 20, "cal_fail_bits": 1},
                {"trained_us": second, "cal_residual_mv": first / 20, "cal_fail_bits": 4}), 1e7, 10.0, 1.0))
            self.assertEqual(got["trained_us"], 180.0)
            self.assertEqual(got["cal_residual_mv"], 9.0)
            self.assertEqual(got["cal_fail_bits"], 5)
            self.assertEqual(got["bits_per_s"], 1e6)

    def test_wide_offsets_from_their_own_runs(self):
        # +/-1000 ppm: each count from its run, unequal in both orders; the bring-up rows stay
        # the +/-300 ppm runs' alone
        for plus, minus in ((3, 5), (5, 3)):
            got = dict(bench_model.summary(self.result(
                {"trained_us": 120.0, "cal_residual_mv": 1.0}, {"trained_us": 110.0, "cal_residual_mv": 1.0},
                {"errors_p1000ppm": plus, "slips_p1000ppm": plus + 10, "trained_us": 190.0, "bits_per_run": 9e6},
                {"errors_m1000ppm": minus, "slips_m1000ppm": minus + 10}), 1e7, 10.0, 1.0))
            self.assertEqual((got["errors_p1000ppm"], got["errors_m1000ppm"]), (plus, minus))
            self.assertEqual((got["slips_p1000ppm"], got["slips_m1000ppm"]), (plus + 10, minus + 10))
            self.assertEqual(got["bits_per_wide_run"], 9e6)
            self.assertEqual(got["trained_us"], 120.0)
            self.assertEqual((got["trained_us_p1000ppm"], got["trained_us_m1000ppm"]), (190.0, 100))
            self.assertEqual(got["ring_jitter_ps_word"], 6.45)


class Bisection(unittest.TestCase):
    def test_known_threshold(self):
        threshold = 0.437
        found = bench_model.jitter_tolerance(lambda uipp: 5 if uipp > threshold else 0, 0.0, 2.0, 10)
        self.assertAlmostEqual(found, threshold, delta=2.0 / 2 ** 10)

    def test_no_failure_at_the_top_is_an_error(self):
        with self.assertRaises(ValueError):
            bench_model.jitter_tolerance(lambda uipp: 0, 0.0, 2.0, 6)

    def test_failure_at_zero_is_zero(self):
        self.assertEqual(bench_model.jitter_tolerance(lambda uipp: 1, 0.0, 2.0, 6), 0.0)

    def test_bracket_grows_to_the_ceiling(self):
        runs = []

        def point(uipp):
            runs.append(uipp)
            return 3 if uipp > 9.3 else 0

        found = bench_model.jitter_tolerance(point, 0.0, 2.0, 6, ceiling=64.0)
        # the bracket 8 to 16 UIpp, halved six times; each amplitude run once
        self.assertAlmostEqual(found, 9.3, delta=8.0 / 2 ** 7)
        self.assertEqual(runs[:5], [0.0, 2.0, 4.0, 8.0, 16.0])
        self.assertEqual(len(runs), len(set(runs)))
        # below the first top it is the plain search
        self.assertAlmostEqual(bench_model.jitter_tolerance(lambda uipp: uipp > 0.437, 0.0, 2.0, 10, ceiling=64.0),
                               0.437, delta=2.0 / 2 ** 10)

    def test_no_failure_at_the_ceiling_is_an_error(self):
        with self.assertRaises(ValueError):
            bench_model.jitter_tolerance(lambda uipp: 0, 0.0, 2.0, 6, ceiling=64.0)


def main():
    build = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr)
        print("0 passed, 1 failed (make model)")
        return 1
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
