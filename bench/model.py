#!/usr/bin/env python3
"""Cirlock bench model"""
import argparse
import fcntl
import functools
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "lib"))
import measure  # noqa: E402
import spicerun  # noqa: E402

MODEL = ROOT / "build" / "model" / "cirlock_model"
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|inf|nan))\s*$")

LOCK_BITS = 1e7
WIDE_PPM = 1000           # the offset runs beyond the specification's +/-300 ppm
JTOL_BITS = 1e6
JTOL_HZ = 1e6
JTOL_LOW, JTOL_HIGH, JTOL_STEPS = 0.0, 2.0, 6     # UIpp bracket and halvings
# the tolerance curve (make jtol): its frequencies, six a decade from 0.1 to 20 MHz so that the
# dip near 300 kHz is resolved, and the top of its bracket, which doubles from JTOL_HIGH while a
# point has no errors
JTOL_CURVE_HZ = (0.1e6, 0.15e6, 0.2e6, 0.25e6, 0.3e6, 0.4e6, 0.5e6, 0.7e6, 1e6, 1.5e6, 2e6, 3e6,
                 5e6, 7e6, 10e6, 15e6, 20e6)
JTOL_CEILING = 64.0
BRING_UP = ["trained_us", "t_offset_cal_us", "t_freq_acq_us", "t_phase_lock_us", "restarts",
            "cal_residual_mv", "cal_fail_bits"]


SIMULATED = {"bits": 0.0}       # bits simulated by every model run of this bench
CASE_CPU = {}                   # model CPU s of each of the bench's cases
SIMULATED_LOCK = threading.Lock()


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"# {text}", flush=True)


def parse(text, need, where):
    """The `name = number` lines of a model run; every name in `need` must be there."""
    values = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        m = VALUE.match(line)
        if not m:
            raise BenchError(f"{where}: unparsed line '{line}'")
        values[m.group(1)] = float(m.group(2))
    missing = [name for name in need if name not in values]
    if missing:
        raise BenchError(f"{where}: printed no {', '.join(missing)}")
    return values


def run_model(params, case, need, tally=None, **options):
    """One model case; returns its figures. Raises on a crash or a missing figure. Its CPU is
    added to CASE_CPU[tally]."""
    args = [str(MODEL), str(params), case]
    for name, value in options.items():
        args += [f"--{name.replace('_', '-')}", str(value)]
    label = " ".join(args[2:])
    say(f"model {label}")
    proc = subprocess.run(args, capture_output=True, text=True)
    for line in proc.stdout.splitlines():
        if line.startswith("#") and not line.startswith("# t ="):
            print(f"#   {label}: {line[2:]}", flush=True)
    if proc.returncode != 0:
        raise BenchError(f"model {label} exited {proc.returncode}: {proc.stderr.strip()}")
    values = parse(proc.stdout, need + ["sim_bits", "cpu_s"], f"model {label}")
    with SIMULATED_LOCK:
        SIMULATED["bits"] += values["sim_bits"]
        if tally:
            CASE_CPU[tally] = CASE_CPU.get(tally, 0.0) + values["cpu_s"]
    return values


def jitter_tolerance(point, low=JTOL_LOW, high=JTOL_HIGH, steps=JTOL_STEPS, ceiling=None):
    """Largest sinusoidal jitter (UIpp) with no errors, by bisection on point(uipp) -> errors.

    Errors with no jitter at all give a tolerance of `low`. With a ceiling, the bracket moves
    up an octave (low, high) -> (high, 2 high) while `high` gives no errors, up to the ceiling.
    No errors at the bracket's top is undecided and raises."""
    errors = {}

    def failed(uipp):
        if uipp not in errors:
            errors[uipp] = point(uipp)
        return errors[uipp] > 0

    if failed(low):
        say(f"errors with {low} UIpp of sinusoidal jitter: tolerance {low}")
        return low
    while ceiling is not None and high < ceiling and not failed(high):
        low, high = high, min(2 * high, ceiling)
    return measure.bisect(failed, low, high, steps)


def build_model():
    """make -s model, one process at a time: signoff runs the corners side by side."""
    say("make -s model")
    lock_path = ROOT / "build" / "model.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        build = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
        fcntl.flock(lock, fcntl.LOCK_UN)
    if build.returncode != 0 or not MODEL.exists():
        raise BenchError(f"make model failed:\n{build.stdout}\n{build.stderr}")


def block_params(args, folder):
    """Parameter file from block runs at the corner (bench/lib/blockruns.py), with the ring's
    random-walk constant dco_rw_c_s (bench/lib/ringnoise.py), which the lane bench goes without."""
    if args.params:
        say(f"parameters from {args.params}, not from block runs (development run)")
        corner = os.environ.get("SIGNOFF_CORNER") or args.corner
        given = [line.split()[1:] for line in Path(args.params).read_text().splitlines()
                 if line.split()[:1] == ["corner"]]
        if given != [[corner]]:
            raise BenchError(f"{args.params} is not a parameter file for {corner} (corner {given})")
        return Path(args.params)
    try:
        import blockruns  # noqa: E402
    except ImportError as error:
        raise BenchError(f"the block runs cannot be loaded: {error}")
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    header = Path(os.environ.get("SIGNOFF_HEADER") or ROOT / "build" / "hand" / f"{corner}.spice")
    if not header.exists():
        raise BenchError(f"no corner header {header}")
    try:
        cells = blockruns.leaf_cells(folder, os.environ.get("SIGNOFF_NETLIST"))
    except blockruns.BlockRunError as error:
        raise BenchError(str(error))
    say(f"block runs at {corner}, the ring's noise with them")
    try:
        return Path(blockruns.measure(folder, header, cells, corner,
                                      functools.partial(blockruns.measure_all, ring_noise=True)))
    except (blockruns.BlockRunError, RuntimeError) as error:
        raise BenchError(f"block runs: {error}")


def summary(result, sim_bits, model_cpu, blocks_cpu):
    """The bench's figures from the cases' results: the worse of the two offset runs where both
    give one."""
    p, m = result["p300"], result["m300"]
    worse = {name: max(p[name], m[name]) for name in
             ("trained_us", "t_offset_cal_us", "t_freq_acq_us", "t_phase_lock_us", "restarts",
              "cal_residual_mv")}
    p_wide, m_wide = result["p1000"], result["m1000"]
    return [
        ("errors_p300ppm", p["errors_p300ppm"]),
        ("errors_m300ppm", m["errors_m300ppm"]),
        ("slips_p300ppm", p["slips_p300ppm"]),
        ("slips_m300ppm", m["slips_m300ppm"]),
        ("bits_per_run", min(p["bits_per_run"], m["bits_per_run"])),
        (f"errors_p{WIDE_PPM}ppm", p_wide[f"errors_p{WIDE_PPM}ppm"]),
        (f"errors_m{WIDE_PPM}ppm", m_wide[f"errors_m{WIDE_PPM}ppm"]),
        (f"slips_p{WIDE_PPM}ppm", p_wide[f"slips_p{WIDE_PPM}ppm"]),
        (f"slips_m{WIDE_PPM}ppm", m_wide[f"slips_m{WIDE_PPM}ppm"]),
        ("bits_per_wide_run", min(p_wide["bits_per_run"], m_wide["bits_per_run"])),
        (f"trained_us_p{WIDE_PPM}ppm", p_wide["trained_us"]),
        (f"trained_us_m{WIDE_PPM}ppm", m_wide["trained_us"]),
        ("ring_jitter_ps_word", p["ring_jitter_ps_word"]),
        *worse.items(),
        ("cal_fail_bits", int(p["cal_fail_bits"]) | int(m["cal_fail_bits"])),
        ("errors_drift", result["drift"]["errors_drift"]),
        ("drift_band_steps", result["drift"]["drift_band_steps"]),
        ("jtol_1mhz_uipp", result["jtol"]),
        ("phase_step_slips", result["step"]["phase_step_slips"]),
        ("phase_step_errors", result["step"]["phase_step_errors"]),
        ("watchdog_trips", result["watchdog"]["watchdog_trips"]),
        ("errors_0ppm", result["watchdog"]["errors_0ppm"]),
        ("vddo_step_errors", result["vddo"]["vddo_step_errors"]),
        ("vddo_step_slips", result["vddo"]["vddo_step_slips"]),
        ("sim_bits", sim_bits),
        ("bits_per_s", sim_bits / model_cpu if model_cpu > 0 else 0.0),
        ("model_cpu_s", model_cpu),
        ("blocks_cpu_s", blocks_cpu),
    ]


def lock_case(params, ppm):
    """The lock case at ppm over LOCK_BITS: bring-up figures, errors and slips."""
    label = f"{'p' if ppm > 0 else 'm'}{abs(ppm)}ppm"
    return run_model(params, "lock", BRING_UP + [f"errors_{label}", f"slips_{label}", "bits_per_run",
                                                 "ring_jitter_ps_word"],
                     tally=label, ppm=ppm, bits=LOCK_BITS, label=label)


def tolerance_search(params, hz, ceiling=None):
    """The jitter tolerance at hz (UIpp), and the ring's random walk a word that the runs printed."""
    ring = []

    def point(uipp):
        values = run_model(params, "jtol-point", ["sj_errors", "ring_jitter_ps_word"], tally=jtol_tally(hz),
                           sj_uipp=f"{uipp:.6f}", sj_hz=hz, bits=JTOL_BITS)
        ring.append(values["ring_jitter_ps_word"])
        return values["sj_errors"]

    tolerance = jitter_tolerance(point, ceiling=ceiling)
    if len(set(ring)) != 1:
        raise BenchError(f"the jitter tolerance runs at {hz:g} Hz printed different ring walks {sorted(set(ring))}")
    return tolerance, ring[0], len(ring)


def jtol_tally(hz):
    return f"jtol_{hz / 1e6:g}mhz"


def figure_name(hz):
    """jtol_0p3mhz_uipp for 0.3 MHz"""
    return f"jtol_{hz / 1e6:g}mhz_uipp".replace(".", "p")


def tolerance_curve(params, corner, csv, jobs):
    """make jtol: the jitter tolerance search at each of JTOL_CURVE_HZ, into a CSV."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip(JTOL_CURVE_HZ, pool.map(lambda hz: tolerance_search(params, hz, JTOL_CEILING),
                                                 JTOL_CURVE_HZ)))
    csv = Path(csv)
    csv.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# Cirlock jitter tolerance, written by bench/model.py --jtol-curve on commit {describe_commit()}",
             f"# model at {corner} on {params}, {JTOL_BITS:.0e} bits a point, no errors or slips allowed",
             "corner,sj_hz,tolerance_uipp,ring_jitter_ps_word,points,cpu_s"]
    for hz, (uipp, ring, points) in found.items():
        cpu = CASE_CPU[jtol_tally(hz)]
        lines.append(f"{corner},{hz:.6g},{uipp:.6g},{ring:.6g},{points},{cpu:.2f}")
        print(f"{figure_name(hz)} = {uipp:.6g}")
        say(f"jitter tolerance at {hz / 1e6:g} MHz: {uipp:.3f} UIpp, {points} points, {cpu:.1f} CPU s")
    csv.write_text("\n".join(lines) + "\n")
    say(f"wrote {csv}")
    print(f"ring_jitter_ps_word = {next(iter(found.values()))[1]:.6g}")


def describe_commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown commit"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--params", help="parameter file (skips the block runs)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--jtol-curve", metavar="CSV",
                        help="only the jitter tolerance search at each frequency of the curve, into CSV")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "model" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()

    build_model()

    params = block_params(args, folder)
    blocks_cpu = cpu_children()
    say(f"parameters {params}, block runs {blocks_cpu:.1f} CPU s")

    if args.jtol_curve:
        tolerance_curve(params, corner, args.jtol_curve, args.jobs)
        model_cpu = cpu_children() - blocks_cpu
        print(f"sim_bits = {SIMULATED['bits']:.6g}")
        print(f"model_cpu_s = {model_cpu:.6g}")
        print(f"blocks_cpu_s = {blocks_cpu:.6g}")
        say(f"bench model --jtol-curve done in {time.time() - start:.0f} s wall")
        return

    cases = {
        "p300": lambda: lock_case(params, 300),
        "m300": lambda: lock_case(params, -300),
        "p1000": lambda: lock_case(params, WIDE_PPM),
        "m1000": lambda: lock_case(params, -WIDE_PPM),
        "drift": lambda: run_model(params, "drift", ["errors_drift", "drift_band_steps", "drift_bits"],
                                   tally="drift", bits=LOCK_BITS),
        "watchdog": lambda: run_model(params, "watchdog", ["watchdog_trips", "errors_0ppm", "bits_0ppm"],
                                      tally="watchdog", bits=LOCK_BITS),
        "step": lambda: run_model(params, "phase-step", ["phase_step_slips", "phase_step_errors"],
                                  tally="step", step_ps=100, bits=1e6),
        "vddo": lambda: run_model(params, "vddo-step", ["vddo_step_errors", "vddo_step_slips", "vddo_step_mv"],
                                  tally="vddo", mv=1.0, bits=1e6),
        "jtol": lambda: tolerance_search(params, JTOL_HZ)[0],
        "trace": lambda: run_model(params, "trace", ["trace_points"], tally="trace", ppm=300,
                                   csv=folder / "training_trace.csv"),
    }
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {name: pool.submit(job) for name, job in cases.items()}
        result = {name: future.result() for name, future in futures.items()}
    model_cpu = cpu_children() - blocks_cpu
    for name, cpu in CASE_CPU.items():
        say(f"case {name}: {cpu:.1f} CPU s")

    figures = summary(result, SIMULATED["bits"], model_cpu, blocks_cpu)
    say(f"rates are model estimates with 2 ps rms random jitter on each instant, the ring's random walk of "
        f"{result['p300']['ring_jitter_ps_word']:.3g} ps rms a word and the corner's slicer noise "
        "(see each run's 'estimates' line)")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    say(f"bench model done in {time.time() - start:.0f} s wall")
    spicerun.print_cpu()


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        sys.exit(1)
