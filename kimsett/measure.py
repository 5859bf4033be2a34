"""Figures from simulated waveforms.

Every function takes plain numpy arrays in SI units (seconds, volts,
amperes, hertz) and raises ValueError on input it cannot judge.
"""

import math
import re
import sys

import numpy as np

BAND_COUNT = 32
VL, MID, VH = 0, 1, 2

_FIGURE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


# input checks

def _samples(name, values, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} samples, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _scalar(name, value):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, not {value}")
    return number


def _waveform(t, v, name="v"):
    t = _samples("t", t)
    v = _samples(name, v)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and {name} has {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    return t, v


def _interval(t, t_start, t_stop):
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if not t_start < t_stop:
        raise ValueError(f"t_start {t_start:g} must come before t_stop {t_stop:g}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"interval {t_start:g} to {t_stop:g} s lies outside the "
                         f"simulated {t[0]:g} to {t[-1]:g} s")
    return t_start, t_stop


def _window(t, y, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    ends = np.array([t_start, t_stop])
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return times, values


# edges and frequency

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the given edge, linearly interpolated.

    A sample exactly at level counts as above it, so rises and falls alternate.
    """
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f'edge must be "rise" or "fall", not {edge!r}')
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, t_start, t_stop):
    """Mean frequency in Hz from the rising crossings between t_start and t_stop."""
    t, v = _waveform(t, v)
    t_start, t_stop = _interval(t, t_start, t_stop)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings of {level:g} between "
                         f"{t_start:g} and {t_stop:g} s, at least 2 are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def first_rise(t, v, level):
    """Time of the first rising crossing of level, or None when there is none."""
    edges = crossings(t, v, level, "rise")
    return float(edges[0]) if edges.size else None


def held_high(t, v, level, t_from):
    """True when v stays above level from t_from to the end of the record."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    t_from = _scalar("t_from", t_from)
    if not t[0] <= t_from <= t[-1]:
        raise ValueError(f"t_from {t_from:g} s lies outside the simulated "
                         f"{t[0]:g} to {t[-1]:g} s")
    _, values = _window(t, v, t_from, t[-1])
    return bool(np.all(values > level))


# phase

def edge_offsets(t, ref, fb, level, t_start, t_stop=None):
    """fb rising edge minus ref rising edge, in seconds, for each ref edge.

    Each ref rising edge from t_start on (to t_stop when given) is paired
    with the nearest fb rising edge, so the offset is positive when fb lags.
    A ref edge without an fb edge on both sides is skipped, because at the
    ends of the record the nearest fb edge cannot be told.
    """
    t, ref = _waveform(t, ref, "ref")
    t, fb = _waveform(t, fb, "fb")
    t_stop = t[-1] if t_stop is None else t_stop
    t_start, t_stop = _interval(t, t_start, t_stop)

    ref_edges = crossings(t, ref, level, "rise")
    ref_edges = ref_edges[(ref_edges >= t_start) & (ref_edges <= t_stop)]
    fb_edges = crossings(t, fb, level, "rise")
    if ref_edges.size == 0 or fb_edges.size < 2:
        raise ValueError(f"{ref_edges.size} ref edges in the interval and {fb_edges.size} "
                         "fb edges in the record, too few to pair")

    after = np.searchsorted(fb_edges, ref_edges, side="right")
    bracketed = (after > 0) & (after < fb_edges.size)
    if not np.any(bracketed):
        raise ValueError("no ref edge in the interval has fb edges on both sides")
    ref_edges = ref_edges[bracketed]
    after = after[bracketed]
    before_offset = fb_edges[after - 1] - ref_edges
    after_offset = fb_edges[after] - ref_edges
    return np.where(after_offset < -before_offset, after_offset, before_offset)


def static_phase_error(t, ref, fb, level, t_start, t_stop=None):
    """Mean fb-minus-ref edge offset in seconds, positive when fb lags."""
    return float(np.mean(edge_offsets(t, ref, fb, level, t_start, t_stop)))


# supply

def average_power(t, i_supply, vdd, t_start, t_stop):
    """Time-weighted mean power in watts drawn from a supply source.

    ngspice reports a voltage source's current as flowing into its positive
    terminal, so a source that delivers power reads negative and the power
    is -i*vdd.
    """
    t, current = _waveform(t, i_supply, "i_supply")
    vdd = _scalar("vdd", vdd)
    t_start, t_stop = _interval(t, t_start, t_stop)
    times, values = _window(t, current, t_start, t_stop)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return -charge * vdd / (t_stop - t_start)


def ref_spur_dbc(t, vctrl, f_ref, kvco_hz_per_v, t_start, t_stop):
    """Reference spur in dBc, estimated from the vctrl ripple at f_ref.

    vctrl is resampled uniformly over the largest whole number of reference
    periods from t_start, the straight line through the two end samples is
    removed so that a slow drift does not leak into the bin, and a single-bin
    DFT gives the ripple amplitude A. Narrowband FM then gives each sideband
    as kvco*A/(2*f_ref) of the carrier.

    This is an estimate from a noiseless transient. It holds only the ripple
    that vctrl carries into the oscillator, and it ignores supply and
    substrate coupling and the ring's own nonlinearity.
    """
    t, vctrl = _waveform(t, vctrl, "vctrl")
    f_ref = _scalar("f_ref", f_ref)
    kvco = _scalar("kvco_hz_per_v", kvco_hz_per_v)
    if f_ref <= 0 or kvco <= 0:
        raise ValueError("f_ref and kvco_hz_per_v must be positive")
    t_start, t_stop = _interval(t, t_start, t_stop)
    periods = math.floor((t_stop - t_start) * f_ref * (1 + 1e-9))
    if periods < 2:
        raise ValueError(f"the interval holds {periods} reference periods, at least 2 are needed")

    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    count = max(64 * periods, inside)
    span = periods / f_ref
    times = t_start + span * np.arange(count + 1) / count
    samples = np.interp(times, t, vctrl)
    samples = samples - np.linspace(samples[0], samples[-1], count + 1)
    samples = samples[:-1]

    phase = 2 * np.pi * periods * np.arange(count) / count
    amplitude = 2 * abs(np.sum(samples * np.exp(-1j * phase))) / count
    if amplitude == 0:
        raise ValueError("vctrl has no component at f_ref, so the spur cannot be estimated")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


# band control

def hop_ramp(t, current, t_hop, t_end, bin_width=100e-9, linear_ramp=4e-6):
    """10-90 % time and peak slope of a current step that starts at t_hop.

    The current is averaged in bins of bin_width, so the ring's switching
    ripple drops out. The start level is the mean of the two bins before
    t_hop and the end level the mean of the last three bins. The peak slope
    is taken over two bins and returned as a ratio to the slope of a linear
    ramp of the same step lasting linear_ramp. Returns (rise_s, slope_ratio,
    step) with the step signed.
    """
    t, current = _waveform(t, current, "current")
    t_hop = _scalar("t_hop", t_hop)
    t_end = _scalar("t_end", t_end)
    bin_width = _scalar("bin_width", bin_width)
    _interval(t, t_hop - 2 * bin_width, t_end)
    count = int(round((t_end - t_hop) / bin_width))
    if count < 6:
        raise ValueError(f"{count} bins between t_hop and t_end, at least 6 are needed")

    def mean(start, stop):
        times, values = _window(t, current, start, stop)
        return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start)

    before = mean(t_hop - 2 * bin_width, t_hop)
    centres = t_hop + (np.arange(count) + 0.5) * bin_width
    bins = np.array([mean(t_hop + k * bin_width, t_hop + (k + 1) * bin_width) for k in range(count)])
    after = bins[-3:].mean()
    step = after - before
    if abs(step) <= 1e-6 * max(abs(before), abs(after), 1e-12):
        raise ValueError("the current does not step")
    share = (bins - before) / step
    times = np.concatenate(([t_hop], centres))
    share = np.concatenate(([0.0], share))

    def reach(level):
        above = np.nonzero(share >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise ValueError(f"the step never crosses {level:.0%} of its size")
        k = above[0]
        return times[k - 1] + (level - share[k - 1]) / (share[k] - share[k - 1]) * (times[k] - times[k - 1])

    rise = reach(0.9) - reach(0.1)
    slope = np.max(np.abs(bins[2:] - bins[:-2])) / (2 * bin_width)
    return rise, slope / (abs(step) / linear_ramp), step


def count_changes(codes):
    """Number of times a sequence of band codes changes value."""
    codes = _samples("codes", codes, minimum=1)
    if np.any(codes != np.round(codes)):
        raise ValueError("band codes must be whole numbers")
    return int(np.count_nonzero(np.diff(codes)))


def thermometer_code(bits, threshold):
    """Band code from thermometer bit voltages, th[0] first.

    The bits above threshold must form an unbroken run from th[0].
    """
    bits = _samples("bits", bits, minimum=1)
    threshold = _scalar("threshold", threshold)
    high = bits > threshold
    code = int(np.count_nonzero(high))
    if not np.all(high[:code]):
        raise ValueError(f"bits {np.flatnonzero(high).tolist()} are high, "
                         "which is not a thermometer code")
    return code


def ring_figures(table):
    """Band figures from f[band][point], in Hz, points (VL, mid, VH), bands 0 to 31.

    Returns f_low_ghz, f_high_ghz, step_max_pct and overlap_min_pct. A band
    whose frequency does not rise from VL through mid to VH is an error. Steps
    keep their sign, so a band slower than the one below gives a negative step
    and a negative overlap.
    """
    f = np.asarray(table, dtype=float)
    if f.shape != (BAND_COUNT, 3):
        raise ValueError(f"table must be {BAND_COUNT} bands by (VL, mid, VH), not {f.shape}")
    if not np.all(np.isfinite(f)):
        raise ValueError("table holds non-finite frequencies")
    # reject a table in GHz or MHz, whose figures would be off by 1e9 or 1e6
    if np.any(f < 1e6):
        raise ValueError("table frequencies must be in Hz, and some are under 1 MHz")
    falling = np.flatnonzero((f[:, MID] <= f[:, VL]) | (f[:, VH] <= f[:, MID]))
    if falling.size:
        raise ValueError(f"bands {falling.tolist()} do not rise from VL through mid to VH")

    step = f[1:, MID] - f[:-1, MID]
    if np.any(step == 0):
        raise ValueError(f"bands {np.flatnonzero(step == 0).tolist()} and the next "
                         "have the same mid frequency")
    return {
        "f_low_ghz": f[0, VL] / 1e9,
        "f_high_ghz": f[-1, VH] / 1e9,
        "step_max_pct": float(np.max(step / f[:-1, MID] * 100)),
        "overlap_min_pct": float(np.min((f[:-1, VH] - f[1:, VL]) / step * 100)),
    }


# output

def print_figure(name, value, unit=None):
    """Print one figure as "name = value" for signoff.

    When unit is given, the name must end in it (static_phase_error_ps with
    "ps", step_max_pct with "%"), because signoff judges the number in the
    unit that the name states.
    """
    if not _FIGURE_NAME.match(name):
        raise ValueError(f"figure name {name!r} is not an identifier")
    if isinstance(value, (bool, np.bool_)):
        value = int(value)
    number = _scalar(name, value)
    if unit is not None:
        suffix = unit.lower().replace("%", "pct")
        if not name.lower().endswith("_" + suffix):
            raise ValueError(f"figure {name} is given in {unit} but its name does not say so")
    print(f"{name} = {number:.6g}")
    sys.stdout.flush()
