"""Threshold search of the setup and hold figures.

    r = threshold(probe, guess, slope, step, tol, max_runs)

probe(x) runs one simulation at offset x and returns its margin: >= 0 when the run passes,
< 0 when it fails; the margin rises with x (a later clock fall leaves the evaluation more
time; a later data edge leaves the foot more time to turn off).  The answer is the least
passing x, to within tol.

guess is the predicted answer (from measurements already made), slope the predicted rise of
the margin per unit of x near it, step the predicted error of the guess.

1. Bracket: the first run is at the guess; the next is a Newton step with the slope guess,
   each later one a secant step through the last two runs (a flat or falling margin makes
   the step as long as allowed); a step is at most `step` long, and a step that reached
   that limit doubles it.  This ends when one run passes and one fails: the bracket holds
   the answer because it was tested, never because it was predicted.
2. Refine: Brent's method (inverse quadratic interpolation, secant, bisection) on the
   bracket; the bracket of a failing and a passing run shrinks until they are at most tol
   apart.  A step shorter than tol/2 is made tol/2 long, so that the last runs straddle
   the answer.

It returns the passing end (the conservative one), the failing end and the number of runs.
More than max_runs runs, or a margin that is not a finite number, is an error
(SearchError): a search never ends with a guess.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable


class SearchError(RuntimeError):
    pass


@dataclass
class Threshold:
    passing: float
    failing: float
    runs: int
    bracket_runs: int       # runs until a failing and a passing run were found


class _Counter:
    def __init__(self, probe, max_runs):
        self.probe = probe
        self.max_runs = max_runs
        self.runs = 0

    def __call__(self, x: float) -> float:
        if self.runs >= self.max_runs:
            raise SearchError(f"no failing/passing pair within tolerance after {self.max_runs} runs")
        self.runs += 1
        m = self.probe(x)
        if not isinstance(m, (int, float)) or not math.isfinite(m):
            raise SearchError(f"probe at {x!r} returned {m!r}, not a finite margin")
        return float(m)


def bracket(f, guess: float, slope: float, step: float, tol: float):
    """(lo, f(lo), hi, f(hi)): lo fails, hi passes (see the module text)."""
    if not (math.isfinite(guess) and slope > 0 and step > 0 and tol > 0):
        raise SearchError(f"bad search start: guess {guess}, slope {slope}, step {step}, tol {tol}")
    x, fx = guess, f(guess)
    k, limit = slope, step
    while True:
        d = -fx / k
        d = max(-limit, min(limit, d))
        d += 0.5 * tol if d >= 0 else -0.5 * tol      # land just past the predicted answer
        if fx >= 0 and d >= 0:
            d = -0.5 * tol                            # a pass: the answer lies lower
        if fx < 0 and d <= 0:
            d = 0.5 * tol
        xn = x + d
        fn = f(xn)
        if (fn >= 0) != (fx >= 0):
            return (x, fx, xn, fn) if fn >= 0 else (xn, fn, x, fx)
        # same side: go on with the slope of the last two runs (a flat one makes a long
        # step, held to the limit); a step that reached the limit doubles it
        ks = (fn - fx) / (xn - x)
        k = ks if ks > 0 else k * 1e-6
        if abs(xn - x) >= 0.999 * limit:
            limit *= 2
        x, fx = xn, fn


def refine(f, lo: float, flo: float, hi: float, fhi: float, tol: float):
    """Brent's zeroin on a tested bracket (flo < 0 <= fhi); returns (passing, failing)."""
    if not (flo < 0 <= fhi):
        raise SearchError(f"refine needs a failing and a passing end, got {flo} at {lo} and "
                          f"{fhi} at {hi}")
    a, fa, b, fb = lo, flo, hi, fhi
    c, fc = a, fa
    d = e = b - a
    while True:
        if (fb >= 0) == (fc >= 0):
            c, fc = a, fa
            d = e = b - a
        if abs(fc) < abs(fb):
            a, b, c = b, c, b
            fa, fb, fc = fb, fc, fb
        tol1 = 0.5 * tol
        m = 0.5 * (c - b)
        if abs(c - b) <= tol:
            return (b, c) if fb >= 0 else (c, b)
        if abs(e) >= tol1 and abs(fa) > abs(fb):
            s = fb / fa
            if a == c:
                p, q = 2 * m * s, 1 - s
            else:
                q, r = fa / fc, fb / fc
                p = s * (2 * m * q * (q - r) - (b - a) * (r - 1))
                q = (q - 1) * (r - 1) * (s - 1)
            if p > 0:
                q = -q
            else:
                p = -p
            if 2 * p < min(3 * m * q - abs(tol1 * q), abs(e * q)):
                e, d = d, p / q
            else:
                d = e = m
        else:
            d = e = m
        a, fa = b, fb
        b = b + (d if abs(d) > tol1 else math.copysign(tol1, m))
        fb = f(b)


def threshold(probe: Callable[[float], float], guess: float, slope: float, step: float,
              tol: float, max_runs: int = 40) -> Threshold:
    f = _Counter(probe, max_runs)
    lo, flo, hi, fhi = bracket(f, guess, slope, step, tol)
    nb = f.runs
    passing, failing = refine(f, lo, flo, hi, fhi, tol)
    if not (failing < passing and passing - failing <= tol * (1 + 1e-9)):
        raise SearchError(f"search ended with failing {failing} and passing {passing}, not a "
                          f"pair within {tol}")
    return Threshold(passing=passing, failing=failing, runs=f.runs, bracket_runs=nb)
