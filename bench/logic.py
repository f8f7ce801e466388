#!/usr/bin/env python3
"""Logic bench: the Icarus bench of rx_logic and the reset test (Cirlock architecture, Benches)."""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import logic_reset  # noqa: E402

SUMMARY = re.compile(r"^tb_rx_logic: (\d+) passed, (\d+) failed$", re.M)


class BenchError(Exception):
    pass


def run_tb(root):
    """Compile and run rtl/tb/tb_rx_logic.sv; returns (passed, failed, failing lines)."""
    rtl = root / "rtl"
    files = [str(root / f) for f in (rtl / "files.txt").read_text().split()]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    with tempfile.TemporaryDirectory() as tmp:
        vvp = Path(tmp) / "tb_rx_logic.vvp"
        print("logic: compiling tb_rx_logic", flush=True)
        done = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(rtl / "tb"),
                               "-o", str(vvp), "-s", "tb_rx_logic", *files,
                               str(rtl / "tb" / "tb_rx_logic.sv")], capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError("iverilog failed:\n" + done.stdout + done.stderr)
        print("logic: running tb_rx_logic (about 2 CPU minutes)", flush=True)
        done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=tmp)
    if done.returncode != 0:
        raise BenchError("tb_rx_logic did not finish:\n" + done.stdout[-2000:] + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith(("system:", "latency:", "offset_cal")):
            print(f"logic: {line}")
    return parse_tb(done.stdout)


def parse_tb(text):
    """(passed, failed, FAIL lines) from the bench's output; the summary must be there once."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines in the bench's output, not 1")
    fails = [line for line in text.splitlines() if line.startswith("FAIL")]
    passed, failed = int(found[0][0]), int(found[0][1])
    if failed != len(fails):
        raise BenchError(f"summary says {failed} failed, {len(fails)} FAIL lines")
    if passed + failed == 0:
        raise BenchError("no case ran")
    return passed, failed, fails


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=ROOT, help="repository root holding rtl/")
    args = parser.parse_args()
    root = args.root.resolve()
    try:
        passed, failed, fails = run_tb(root)
        for line in fails:
            print(f"logic: {line}")
        print(f"logic: tb_rx_logic {passed} passed, {failed} failed", flush=True)
        unknown = logic_reset.run(root)
    except (BenchError, logic_reset.ResetTestError, OSError, ValueError) as err:
        print(f"logic: ERROR: {err}", file=sys.stderr)
        return 1
    print(f"failures = {failed}")
    print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
