"""Kaneko's decoding law, y = D(L)(V + P), exact and in units of I_u."""

from fractions import Fraction

N = 16
B = Fraction(1, 2)
UNIT_CURRENT = Fraction(1, 10_000_000)   # I_u, A
CODES = range(128)


def _checked(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"code {code!r} is not an integer in 0..127")
    return code


def eta(L):
    return 0 if L == 0 else 1


def segment(code):
    return _checked(code) // N


def step(code):
    """Segment step D(L) of the code, in I_u."""
    L = segment(code)
    return Fraction(2) ** (L - eta(L))


def y(code):
    L = segment(code)
    return step(code) * (code % N + N * eta(L) + B)


def table():
    return [y(code) for code in CODES]
