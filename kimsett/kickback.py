"""Kickback onto the window edges and decision time of the window comparators.

Every function takes plain numpy arrays in SI units and raises ValueError on input it cannot judge.
"""

import math

import numpy as np


def _waveform(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"t and {name} must be one-dimensional")
    if t.size < 2 or t.size != v.size:
        raise ValueError(f"t has {t.size} samples and {name} has {v.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"t or {name} holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    return t, v


def _span(t, start, stop):
    start, stop = float(start), float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)) or not start < stop:
        raise ValueError(f"{start:g} to {stop:g} s is no interval")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"{start:g} to {stop:g} s lies outside the record, {t[0]:g} to {t[-1]:g} s")
    return start, stop


def _inside(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, v)


def reference_dip(t, reference, edge, length):
    """Drop of a reference node from its value at a clock edge to its lowest value within length
    after it, zero when it never falls below that value."""
    t, reference = _waveform(t, reference, "reference")
    edge, stop = _span(t, edge, edge + length)
    _, values = _inside(t, reference, edge, stop)
    return float(values[0] - values.min())


def tap_offset(t, reference, tap, edge, length):
    """Mean of the reference node less its ladder tap over length before a clock edge."""
    t, reference = _waveform(t, reference, "reference")
    t, tap = _waveform(t, tap, "tap")
    start, edge = _span(t, edge - length, edge)
    times, difference = _inside(t, reference - tap, start, edge)
    return float(np.sum(0.5 * (difference[1:] + difference[:-1]) * np.diff(times)) / (edge - start))


def decision_time(t, output, level, edge, length, rising=True):
    """Time from a clock edge to the output's first crossing of level in the given direction
    within length after it, or None when it does not cross."""
    t, output = _waveform(t, output, "output")
    edge, stop = _span(t, edge, edge + length)
    times, values = _inside(t, output, edge, stop)
    above = values >= level
    before, after = (~above[:-1], above[1:]) if rising else (above[:-1], ~above[1:])
    index = np.flatnonzero(before & after)
    if index.size == 0:
        return None
    k = index[0]
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - edge)


def bisect(decide, low, high, count):
    """(below, above): the bracket of a trip point after count halvings of low to high.

    decide(x) is True beyond the trip point, which must lie between low and high, and the
    decision must rise with x. The last x decided False and True bound the bracket.
    """
    low, high = float(low), float(high)
    if not (math.isfinite(low) and math.isfinite(high)) or not low < high:
        raise ValueError(f"{low:g} to {high:g} is no bracket")
    if int(count) != count or count < 1:
        raise ValueError(f"a bisection needs a whole count of at least one, not {count}")
    below, above = low, high
    for _ in range(int(count)):
        middle = 0.5 * (below + above)
        verdict = decide(middle)
        if verdict not in (True, False):
            raise ValueError(f"decision at {middle:g} is {verdict!r}, not True or False")
        if verdict:
            above = middle
        else:
            below = middle
    if below == low:
        raise ValueError(f"every decision was True, so the trip point may lie below {low:g}")
    if above == high:
        raise ValueError(f"every decision was False, so the trip point may lie above {high:g}")
    return below, above


def largest(values):
    """(key, value) of the largest value in {key: value}, the first key on a tie."""
    if not values:
        raise ValueError("no values to pick the largest from")
    checked = {}
    for key, value in values.items():
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"value of {key} is {value}, not finite")
        checked[key] = number
    key = max(checked, key=checked.get)
    return key, checked[key]
