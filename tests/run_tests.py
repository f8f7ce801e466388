#!/usr/bin/env python3
"""Measurement code tests"""
import importlib
import sys
import traceback
from pathlib import Path

HERE = Path(__file__).resolve().parent
MODULES = ["test_measure", "test_rawfile", "test_spicerun", "test_channel_post", "test_blockruns",
           "test_lane", "test_lane_table", "test_clock_loads", "test_offset", "test_datasheet",
           "test_budget", "test_flow", "test_jtol", "test_ring_phase", "test_clkbuf_phase",
           "test_aperture"]


def main():
    sys.path.insert(0, str(HERE))
    bench = HERE.parent / "bench"
    sys.path[:0] = [str(bench), str(bench / "lib"), str(bench / "pages")]
    passed, failed = 0, []
    for name in MODULES:
        print(f"-- {name}", flush=True)
        try:
            module = importlib.import_module(name)
        except Exception:
            failed.append(f"{name} (import)")
            print(f"FAIL {name}: import\n{traceback.format_exc()}", flush=True)
            continue
        tests = [(key, value) for key, value in vars(module).items()
                 if key.startswith("test_") and callable(value)]
        if not tests:
            failed.append(f"{name} (no tests)")
            print(f"FAIL {name}: no tests found", flush=True)
        for key, test in tests:
            try:
                test()
            except Exception:
                failed.append(f"{name}.{key}")
                print(f"FAIL {name}.{key}\n{traceback.format_exc()}", flush=True)
            else:
                passed += 1
                print(f"ok   {name}.{key}", flush=True)
    for name in failed:
        print(f"failed: {name}")
    print(f"{passed} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
