"""Closed-loop response of the charge-pump loop, from the same equations as the real-number model.

The open loop is Icp*Kvco/N * Z(s)/s * exp(-s*delay). Z is R in series with C1, both shunted
by C2, and the delay is the sampling delay of the phase detector (half a reference period).
"""

import math

import numpy as np

FREQUENCIES = np.logspace(4, 10, 6001)


def _positive(name, value):
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be a positive number, not {value}")
    return number


def open_loop(frequency, icp, kvco, divide, r, c1, c2, delay=0.0):
    """Open-loop gain at the given frequencies in Hz. icp in A, kvco in Hz/V."""
    for name, value in (("icp", icp), ("kvco", kvco), ("divide", divide), ("r", r), ("c1", c1), ("c2", c2)):
        _positive(name, value)
    if not math.isfinite(delay) or delay < 0:
        raise ValueError(f"delay must be zero or positive, not {delay}")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * kvco / divide * impedance(frequency, r, c1, c2) / s * np.exp(-s * delay)


def impedance(frequency, r, c1, c2):
    """Impedance of the loop filter at vctrl: R in series with C1, both shunted by C2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))


def figures(icp, kvco, divide, r, c1, c2, delay=0.0):
    """Crossover and -3 dB bandwidth in Hz and phase margin in degrees.

    The bandwidth is the highest frequency at which the closed-loop jitter transfer
    G/(1+G) is still at or above 1/sqrt(2) of its unit value at low frequency.
    """
    gain = open_loop(FREQUENCIES, icp, kvco, divide, r, c1, c2, delay)
    magnitude = np.abs(gain)
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the loop gain does not cross unity inside 10 kHz to 10 GHz")
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp(math.log(FREQUENCIES[k - 1]) + share * (math.log(FREQUENCIES[k]) - math.log(FREQUENCIES[k - 1])))
    # The phase is unwrapped from the type-2 loop's -180 deg at low frequency, so that a delay
    # that takes it past -180 deg at crossover gives a negative margin rather than a wrapped one.
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    near = float(np.interp(math.log(crossover), np.log(FREQUENCIES), phase))
    exact = float(np.angle(open_loop(crossover, icp, kvco, divide, r, c1, c2, delay)))
    exact += 2 * math.pi * round((near - exact) / (2 * math.pi))
    margin = 180.0 + math.degrees(exact)

    closed = np.abs(gain / (1 + gain))
    level = 1 / math.sqrt(2)
    above = np.flatnonzero(closed >= level)
    if above.size == 0 or above[-1] == FREQUENCIES.size - 1:
        raise ValueError("the closed-loop response has no -3 dB point inside 10 kHz to 10 GHz")
    k = above[-1]
    share = (closed[k] - level) / (closed[k] - closed[k + 1])
    bandwidth = math.exp(math.log(FREQUENCIES[k]) + share * (math.log(FREQUENCIES[k + 1]) - math.log(FREQUENCIES[k])))
    return {"crossover": crossover, "bandwidth": bandwidth, "margin": margin}


def worst(cases):
    """Lowest and highest bandwidth and lowest phase margin over cases, a list of
    (label, figures) pairs, with the label of each."""
    if not cases:
        raise ValueError("no loop cases to judge")
    low = min(cases, key=lambda case: case[1]["bandwidth"])
    high = max(cases, key=lambda case: case[1]["bandwidth"])
    margin = min(cases, key=lambda case: case[1]["margin"])
    return {"bw_min": low, "bw_max": high, "pm_min": margin}
