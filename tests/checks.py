"""Assertions shared by the tests"""
import sys
import traceback


def close(value, expected, tol, what):
    if not abs(value - expected) <= tol:
        raise AssertionError(f"{what}: {value!r}, expected {expected!r} within {tol!r}")


def raises(kind, call, *args, **kwargs):
    try:
        call(*args, **kwargs)
    except kind:
        return
    names = kind if isinstance(kind, tuple) else (kind,)
    raise AssertionError(f"{getattr(call, '__name__', call)} did not raise "
                         f"{' or '.join(k.__name__ for k in names)}")


class Tally:
    """Checks counted and printed one a line; finish() prints 'N passed, M failed' and exits."""

    def __init__(self):
        self.passed = 0
        self.failed = 0

    def check(self, ok, what):
        if ok:
            self.passed += 1
            print(f"ok   {what}", flush=True)
        else:
            self.failed += 1
            print(f"FAIL {what}", flush=True)

    def finish(self):
        print(f"{self.passed} passed, {self.failed} failed")
        sys.exit(1 if self.failed else 0)


def run_tests(namespace):
    """Run every test_ function of a module's namespace, print each, and exit as Tally does."""
    tally = Tally()
    for name, test in sorted(namespace.items()):
        if not (name.startswith("test_") and callable(test)):
            continue
        try:
            test()
        except Exception:
            traceback.print_exc()
            tally.check(False, name)
        else:
            tally.check(True, name)
    tally.finish()
