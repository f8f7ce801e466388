"""Assertions shared by the tests."""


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
