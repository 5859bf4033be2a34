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


def _rising_edges(t, v, level, t_start, t_stop, least):
    """The rising crossings of level between t_start and t_stop, at least least of them."""
    t, v = _waveform(t, v)
    t_start, t_stop = _interval(t, t_start, t_stop)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < least:
        raise ValueError(f"{edges.size} rising crossings of {level:g} between "
                         f"{t_start:g} and {t_stop:g} s, at least {least} are needed")
    return edges


def frequency(t, v, level, t_start, t_stop):
    """Mean frequency in Hz from the rising crossings between t_start and t_stop."""
    edges = _rising_edges(t, v, level, t_start, t_stop, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def fitted_frequency(t, v, level, t_start, t_stop):
    """Frequency in Hz from the least-squares line of the rising crossings between t_start and
    t_stop against their count.

    A ring run on fixed steps shows a slow beat in its period, and the line reads through it
    where the first and last crossings alone take its phase at both ends.
    """
    edges = _rising_edges(t, v, level, t_start, t_stop, 3)
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1 / period


def cycles_per_period(t, fast, slow, level, t_start):
    """Rising edges of fast strictly between each pair of consecutive rising
    edges of slow at or after t_start, as an integer array.
    """
    t, fast = _waveform(t, fast, "fast")
    t, slow = _waveform(t, slow, "slow")
    t_start, _ = _interval(t, t_start, t[-1])
    slow_edges = crossings(t, slow, level, "rise")
    slow_edges = slow_edges[slow_edges >= t_start]
    if slow_edges.size < 2:
        raise ValueError(f"slow has {slow_edges.size} rising crossings of {level:g} "
                         f"after {t_start:g} s, at least 2 are needed")
    fast_edges = crossings(t, fast, level, "rise")
    after_start = np.searchsorted(fast_edges, slow_edges[:-1], side="right")
    before_stop = np.searchsorted(fast_edges, slow_edges[1:], side="left")
    return (before_stop - after_start).astype(int)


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


def reference_placement(t, fb, ref, level, probe_edge, lead, earliest_fb, longest_delay, clearance=0.0,
                        single=False):
    """(first fb edge, reference buffer delay, source time) from a probe run.

    The probe's reference source starts one edge so that it crosses level at probe_edge; the
    buffered reference's first rise after that gives the buffer's delay. The source time puts
    the buffered reference edge lead before the first fb rise after earliest_fb, which must come
    clearance or more before probe_edge. With single, the buffered reference must rise exactly
    once after probe_edge - clearance.
    """
    for name, value in (("lead", lead), ("longest_delay", longest_delay)):
        if _scalar(name, value) <= 0:
            raise ValueError(f"{name} must be positive, not {value:g}")
    probe_edge = _scalar("probe_edge", probe_edge)
    clearance = _scalar("clearance", clearance)
    if clearance < 0:
        raise ValueError(f"clearance must not be negative, not {clearance:g}")
    latest_fb = probe_edge - clearance
    fb_edges = crossings(t, fb, level, "rise")
    fb_edges = fb_edges[fb_edges > earliest_fb]
    if fb_edges.size == 0 or fb_edges[0] >= latest_fb:
        raise ValueError(f"no fb rise between {earliest_fb:g} and {latest_fb:g} s")
    ref_edges = crossings(t, ref, level, "rise")
    ref_edges = ref_edges[ref_edges > latest_fb]
    if ref_edges.size == 0:
        raise ValueError(f"no reference rise after {probe_edge:g} s")
    if single and ref_edges.size != 1:
        raise ValueError(f"{ref_edges.size} reference rises after {latest_fb:g} s, not one")
    delay = float(ref_edges[0] - probe_edge)
    if delay <= 0:
        raise ValueError(f"the reference rises {-delay:g} s before its source, at {ref_edges[0]:g} s")
    if delay >= longest_delay:
        raise ValueError(f"the reference buffer's delay reads {delay:g} s, at least {longest_delay:g} s")
    first_fb = float(fb_edges[0])
    return first_fb, delay, first_fb - lead - delay


def snapshot_edge(t, fb, level, earliest):
    """(first fb rise after earliest, last fb rise before it or None).

    A start run's state is taken ahead of the first fb rise after the ring has settled. An
    earlier rise, wherever the divider's start state puts it, has set the phase detector, so
    the caller must clear it before that state can be used.
    """
    earliest = _scalar("earliest", earliest)
    rises = crossings(t, fb, level, "rise")
    later = rises[rises > earliest]
    if later.size == 0:
        raise ValueError(f"no fb rise after {earliest:g} s")
    before = rises[rises < later[0]]
    return float(later[0]), (float(before[-1]) if before.size else None)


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


def cycle_charges(t, ref, vint, vctrl, level, c_int, c_ctrl, t_start, t_stop=None):
    """Net charge in coulombs into the loop filter in each reference cycle.

    T is the mean period of the ref rising edges from t_start on (to t_stop
    when given). The charge of the cycle at edge e is read from vint and
    vctrl at e - T/2 and e + T/2, where the pump is idle, so an edge whose
    quiet points fall outside the record is skipped. Returns (edges, charges).
    """
    t, ref = _waveform(t, ref, "ref")
    t, vint = _waveform(t, vint, "vint")
    t, vctrl = _waveform(t, vctrl, "vctrl")
    c_int = _scalar("c_int", c_int)
    c_ctrl = _scalar("c_ctrl", c_ctrl)
    if c_int <= 0 or c_ctrl <= 0:
        raise ValueError("c_int and c_ctrl must be positive")
    t_stop = t[-1] if t_stop is None else t_stop
    t_start, t_stop = _interval(t, t_start, t_stop)

    edges = crossings(t, ref, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} ref edges between {t_start:g} and {t_stop:g} s, "
                         "at least 2 are needed")
    half = (edges[-1] - edges[0]) / (edges.size - 1) / 2
    edges = edges[(edges - half >= t[0]) & (edges + half <= t[-1])]
    if edges.size < 2:
        raise ValueError(f"{edges.size} ref edges have both quiet points inside the record, "
                         "at least 2 are needed")

    def change(v):
        return np.interp(edges + half, t, v) - np.interp(edges - half, t, v)

    return edges, c_int * change(vint) + c_ctrl * change(vctrl)


def offset_at_zero_charge(offsets, charges):
    """Static phase offset in seconds at which the pump delivers no net charge.

    A least-squares line charge = slope*offset + intercept is drawn through
    the pairs, offsets positive when fb lags and charges positive into the
    filter. Returns (offset0, slope). The zero must lie within the offsets
    given, because an extrapolated zero is not a measurement.
    """
    offsets = _samples("offsets", offsets, minimum=4)
    charges = _samples("charges", charges, minimum=4)
    if offsets.size != charges.size:
        raise ValueError(f"{offsets.size} offsets and {charges.size} charges")
    if not offsets.min() < 0 < offsets.max():
        raise ValueError("offsets must include both leads and lags")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise ValueError(f"charge falls as the lag grows (slope {slope:g} C/s), "
                         "so the pump corrects the wrong way")
    offset0 = -intercept / slope
    if not offsets.min() <= offset0 <= offsets.max():
        raise ValueError(f"zero charge at {offset0:g} s lies outside the offsets measured, "
                         f"{offsets.min():g} to {offsets.max():g} s")
    return float(offset0), float(slope)


def interval_charges(t, current, starts, length):
    """Charge in coulombs of current over each interval from a start for length seconds, trapezoidal."""
    t, current = _waveform(t, current, "current")
    starts = _samples("starts", starts, minimum=1)
    length = _scalar("length", length)
    if length <= 0:
        raise ValueError(f"length must be positive, not {length:g}")
    return np.array([average(t, current, start, start + length) * length for start in starts])


def paired_offsets(t, ref, fb, level, near, within):
    """fb rising edge minus ref rising edge, for the ref rise nearest each time in near.

    That ref rise must lie within within of its time, and the fb rise nearest it within within
    of it, or the pair cannot be told.
    """
    near = _samples("near", near, minimum=1)
    within = _scalar("within", within)
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError(f"{ref_edges.size} ref and {fb_edges.size} fb rises, too few to pair")
    offsets = []
    for time in near:
        ref_edge = ref_edges[np.argmin(np.abs(ref_edges - time))]
        fb_edge = fb_edges[np.argmin(np.abs(fb_edges - ref_edge))]
        if abs(ref_edge - time) > within or abs(fb_edge - ref_edge) > within:
            raise ValueError(f"no ref and fb rises within {within:g} s of {time:g} s")
        offsets.append(fb_edge - ref_edge)
    return np.array(offsets)


def zero_charge_crossing(offsets, charges):
    """Offset in seconds at which the charge per cycle crosses zero, between the two offsets
    that bracket it.

    The charge is linear in the offset on either side of zero, with the up and down currents
    as its slopes, so the offsets should hold zero among them and the crossing is read by
    straight lines between neighbours. Offsets are positive when fb lags and must increase,
    and the charge must rise with them.
    """
    offsets = _samples("offsets", offsets, minimum=2)
    charges = _samples("charges", charges, minimum=2)
    if offsets.size != charges.size:
        raise ValueError(f"{offsets.size} offsets and {charges.size} charges")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must increase")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("the charge does not rise with the lag, so the pump corrects the wrong way")
    if not charges[0] <= 0 <= charges[-1]:
        raise ValueError(f"the charge runs from {charges[0]:g} to {charges[-1]:g} C and does not cross "
                         f"zero between {offsets[0]:g} and {offsets[-1]:g} s")
    return float(np.interp(0.0, charges, offsets))


def mean_plus_three_sigma(values):
    """Magnitude of the mean plus three sample standard deviations."""
    values = _samples("values", values, minimum=3)
    return float(abs(np.mean(values)) + 3 * np.std(values, ddof=1))


def largest_magnitude(values):
    """(key, value) of the value of largest magnitude in {key: value}, the first key on a tie."""
    if not values:
        raise ValueError("no values to pick the largest from")
    checked = {key: _scalar(f"value of {key}", value) for key, value in values.items()}
    key = max(checked, key=lambda name: abs(checked[name]))
    return key, checked[key]


# supply and averages

def average(t, y, t_start, t_stop):
    """Time-weighted mean of y between t_start and t_stop, trapezoidal."""
    t, y = _waveform(t, y, "y")
    t_start, t_stop = _interval(t, t_start, t_stop)
    times, values = _window(t, y, t_start, t_stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t_stop - t_start))


def average_power(t, i_supply, vdd, t_start, t_stop):
    """Time-weighted mean power in watts drawn from a supply source.

    ngspice reports a voltage source's current as flowing into its positive
    terminal, so a source that delivers power reads negative and the power
    is -i*vdd.
    """
    vdd = _scalar("vdd", vdd)
    return -average(t, i_supply, t_start, t_stop) * vdd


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


# behavioural ring

def fit_ring(currents, frequencies, vrings):
    """Behavioural oscillator parameters from transistor ring runs, one entry a run.

    Each run gives the ring's average supply current, its frequency and its
    average virtual supply vring. The current follows the line
    conductance*(vring - knee), and ln(f/GHz) = c0 + c1*x + c2*x*x with
    x = ln(I/mA). capacitance is the mean of I/(vring*f), the charge drawn
    from vring per cycle and volt. The fit is refused when it misses any
    run's frequency by more than 0.3 % or does not rise with current.
    """
    current = _samples("currents", currents, minimum=4)
    frequency = _samples("frequencies", frequencies, minimum=4)
    vring = _samples("vrings", vrings, minimum=4)
    if not current.size == frequency.size == vring.size:
        raise ValueError(f"{current.size} currents, {frequency.size} frequencies "
                         f"and {vring.size} vrings")
    for name, values in (("currents", current), ("frequencies", frequency), ("vrings", vring)):
        if np.any(values <= 0):
            raise ValueError(f"{name} must be positive")
    # reject frequencies in GHz or MHz, whose fit would be off by 1e9 or 1e6
    if np.any(frequency < 1e6):
        raise ValueError("frequencies must be in Hz, and some are under 1 MHz")
    if current.max() - current.min() < 0.03 * current.max():
        raise ValueError("the currents span less than 3 % of the largest, too little to fit")
    if np.ptp(vring) == 0:
        raise ValueError("vring is the same in every run, so the current line cannot be fitted")

    conductance, intercept = np.polyfit(vring, current, 1)
    if not conductance > 0:
        raise ValueError(f"current falls as vring rises (conductance {conductance:g} S)")

    x = np.log(current / 1e-3)
    c2, c1, c0 = np.polyfit(x, np.log(frequency / 1e9), 2)
    # two runs of nearly equal current may swap order by their measurement error,
    # so the fitted law, not the raw runs, must rise with current
    if np.any(c1 + 2 * c2 * np.array([x.min(), x.max()]) <= 0):
        raise ValueError("the fitted frequency does not rise with current over the runs")
    fitted = 1e9 * np.exp(c0 + c1 * x + c2 * x * x)
    residual_pct = float(np.max(np.abs(fitted / frequency - 1)) * 100)
    if residual_pct > 0.3:
        raise ValueError(f"the frequency fit misses a run by {residual_pct:.3g} %, "
                         "more than the 0.3 % allowed")

    return {
        "conductance": float(conductance),
        "knee": float(-intercept / conductance),
        "freq_c0": float(c0),
        "freq_c1": float(c1),
        "freq_c2": float(c2),
        "capacitance": float(np.mean(current / (vring * frequency))),
        "residual_pct": residual_pct,
        "current_min": float(current.min()),
        "current_max": float(current.max()),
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


# window linearity and supported range

def kvco_ratio(table):
    """Largest ratio, over the bands, of the frequency change across one half of the window
    to that across the other half, so that 1.5 either way reads 1.5.

    table is f[band][point] in Hz, points (VL, mid, VH), the halves equal in vctrl. A half in
    which the frequency does not rise is an error.
    """
    f = np.asarray(table, dtype=float)
    if f.ndim != 2 or f.shape[0] < 1 or f.shape[1] != 3:
        raise ValueError(f"table must be bands by (VL, mid, VH), not of shape {f.shape}")
    if not np.all(np.isfinite(f)):
        raise ValueError("table holds non-finite frequencies")
    if np.any(f < 1e6):
        raise ValueError("table frequencies must be in Hz, and some are under 1 MHz")
    lower = f[:, MID] - f[:, VL]
    upper = f[:, VH] - f[:, MID]
    flat = np.flatnonzero((lower <= 0) | (upper <= 0))
    if flat.size:
        raise ValueError(f"rows {flat.tolist()} do not rise over both halves of the window")
    return float(np.max(np.maximum(lower / upper, upper / lower)))


def bypass_shift_pct(normal, bypassed):
    """Largest relative frequency shift with slew_bypass high, in percent of the frequency
    with it low, as an absolute value. The two sequences pair band by band."""
    normal = _samples("normal", normal, minimum=1)
    bypassed = _samples("bypassed", bypassed, minimum=1)
    if normal.size != bypassed.size:
        raise ValueError(f"{normal.size} frequencies with bypass low and {bypassed.size} with it high")
    if np.any(normal < 1e6) or np.any(bypassed < 1e6):
        raise ValueError("frequencies must be in Hz, and some are under 1 MHz")
    return float(np.max(np.abs(bypassed / normal - 1)) * 100)


def frequency_error_pct(frequency, reference):
    """Size of the difference of frequency from reference, in per cent of reference. Both in Hz."""
    if frequency is None or reference is None:
        raise ValueError("a frequency is missing")
    frequency = _scalar("frequency", frequency)
    reference = _scalar("reference", reference)
    if frequency < 1e6 or reference < 1e6:
        raise ValueError("frequencies must be in Hz, and one is under 1 MHz")
    return abs(frequency / reference - 1) * 100


def supported_range(x, passing, centre):
    """Lowest and highest x of the unbroken run of passing points around centre.

    x must rise strictly, and the points on both sides of centre must pass. The range ends
    at the last passing point, so it is short by up to one step of x.
    """
    x = _samples("x", x)
    passing = np.asarray(passing, dtype=bool)
    centre = _scalar("centre", centre)
    if passing.shape != x.shape:
        raise ValueError(f"{passing.size} pass flags for {x.size} points")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must rise strictly")
    if not x[0] <= centre <= x[-1]:
        raise ValueError(f"centre {centre:g} lies outside the points, {x[0]:g} to {x[-1]:g}")
    below = int(np.searchsorted(x, centre, side="right")) - 1
    above = int(np.searchsorted(x, centre, side="left"))
    if not (passing[below] and passing[above]):
        raise ValueError(f"the points next to centre {centre:g} do not pass")
    low, high = below, above
    while low > 0 and passing[low - 1]:
        low -= 1
    while high < x.size - 1 and passing[high + 1]:
        high += 1
    return float(x[low]), float(x[high])


def tolerance_range(x, y, centre, tolerance):
    """Range of x around centre over which y stays within tolerance, a fraction, of its
    value at centre (interpolated)."""
    x = _samples("x", x)
    y = _samples("y", y)
    tolerance = _scalar("tolerance", tolerance)
    if x.size != y.size:
        raise ValueError(f"{x.size} points of x and {y.size} of y")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance {tolerance:g} must be a fraction between 0 and 1")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must rise strictly")
    reference = float(np.interp(_scalar("centre", centre), x, y))
    if reference == 0:
        raise ValueError("y is zero at centre, so a relative tolerance means nothing")
    return supported_range(x, np.abs(y / reference - 1) <= tolerance, centre)


def window_margin(windows, floor, ceiling):
    """Smallest distance of any window's edges inside floor..ceiling, negative when an edge
    lies outside. windows holds (low, high) pairs in volts."""
    edges = np.asarray(windows, dtype=float)
    if edges.ndim != 2 or edges.shape[0] < 1 or edges.shape[1] != 2:
        raise ValueError(f"windows must be (low, high) pairs, not of shape {edges.shape}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("windows hold non-finite edges")
    if np.any(edges[:, 1] <= edges[:, 0]):
        raise ValueError("a window's upper edge does not lie above its lower edge")
    floor = _scalar("floor", floor)
    ceiling = _scalar("ceiling", ceiling)
    if not floor < ceiling:
        raise ValueError(f"floor {floor:g} must lie below ceiling {ceiling:g}")
    return float(min(np.min(edges[:, 0] - floor), np.min(ceiling - edges[:, 1])))


def resolved(clock_edges, t, outp, outn, expected, level, within):
    """True where a comparator's outputs hold the expected decision (True for outp high)
    at each clock edge plus within, with outp and outn on opposite sides of level."""
    t, outp = _waveform(t, outp, "outp")
    t, outn = _waveform(t, outn, "outn")
    clock_edges = _samples("clock_edges", clock_edges, minimum=1)
    expected = np.asarray(expected, dtype=bool)
    if expected.shape != clock_edges.shape:
        raise ValueError(f"{expected.size} expected decisions for {clock_edges.size} clock edges")
    within = _scalar("within", within)
    level = _scalar("level", level)
    samples = clock_edges + within
    if samples[0] < t[0] or samples[-1] > t[-1]:
        raise ValueError("a sample time lies outside the record")
    high = np.interp(samples, t, outp) > level
    low = np.interp(samples, t, outn) < level
    return (high == low) & (high == expected)


# tracking hop

def hop_figures(t, current, t_change, t_end, bin_width=100e-9, linear_ramp=4e-6, quiet_bins=10):
    """Delay, 10-90 % time and peak slope of the current step that follows a code change.

    The current is averaged in bins of bin_width, from two bins before t_change to t_end,
    so ring ripple and solver noise drop out. The start level is the mean of the two bins
    before t_change and the end level the mean of the last two bins. The delay runs from
    t_change until the current has moved by 2 % of its step, and full from t_change to 90 %.
    The peak slope is the largest change over two bins, the two bins before t_change
    included, so a jump at the change counts, and it is returned as a ratio to the slope
    of a linear ramp of the same step lasting linear_ramp. Before t_change and at the end,
    the level must hold within 2 % of the step over quiet_bins bins, or the step is not
    the ramp's own. Returns a dict of delay, rise, full and slope_ratio in seconds, and
    step in amperes with its sign.
    """
    t, current = _waveform(t, current, "current")
    t_change = _scalar("t_change", t_change)
    t_end = _scalar("t_end", t_end)
    bin_width = _scalar("bin_width", bin_width)
    linear_ramp = _scalar("linear_ramp", linear_ramp)
    if bin_width <= 0 or linear_ramp <= 0:
        raise ValueError("bin_width and linear_ramp must be positive")
    if quiet_bins < 2:
        raise ValueError("quiet_bins must be at least 2")
    lead = quiet_bins + 2
    _interval(t, t_change - lead * bin_width, t_end)
    count = int(round((t_end - t_change) / bin_width))
    if count < quiet_bins + 2:
        raise ValueError(f"{count} bins between t_change and t_end, at least {quiet_bins + 2} are needed")

    def mean(start, stop):
        times, values = _window(t, current, start, stop)
        return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start)

    edges = t_change + bin_width * np.arange(-lead, count + 1)
    bins = np.array([mean(edges[k], edges[k + 1]) for k in range(edges.size - 1)])
    centres = 0.5 * (edges[:-1] + edges[1:])
    before = bins[lead - 2:lead].mean()
    after = bins[-2:].mean()
    step = after - before
    if abs(step) <= 1e-6 * max(abs(before), abs(after), 1e-12):
        raise ValueError("the current does not step")
    if abs(bins[:2].mean() - before) > 0.02 * abs(step):
        raise ValueError("the current was still moving before the change")
    if abs(bins[-quiet_bins - 2:-quiet_bins].mean() - after) > 0.02 * abs(step):
        raise ValueError("the current has not settled by the end of the record")

    # the share of the step, from the change on
    share = np.concatenate(([0.0], (bins[lead:] - before) / step))
    times = np.concatenate(([t_change], centres[lead:]))

    def reach(level):
        above = np.flatnonzero(share >= level)
        if above.size == 0:
            raise ValueError(f"the step never reaches {level:.0%} of its size")
        k = above[0]
        return times[k - 1] + (level - share[k - 1]) / (share[k] - share[k - 1]) * (times[k] - times[k - 1])

    slope = np.max(np.abs(bins[lead:] - bins[lead - 2:-2])) / (2 * bin_width)
    return {"delay": reach(0.02) - t_change, "rise": reach(0.9) - reach(0.1), "full": reach(0.9) - t_change,
            "slope_ratio": slope / (abs(step) / linear_ramp), "step": step}


def load_line(vrings, currents):
    """Straight line through a ring's average current against its average vring, one entry a run.

    Returns (conductance, knee) for current = conductance*(vring - knee), and the largest
    miss of a run as a fraction of its current.
    """
    vring = _samples("vrings", vrings)
    current = _samples("currents", currents)
    if vring.size != current.size:
        raise ValueError(f"{vring.size} vrings and {current.size} currents")
    if np.any(current <= 0) or np.any(vring <= 0):
        raise ValueError("vrings and currents must be positive")
    if np.ptp(vring) < 1e-4:
        raise ValueError("vring is the same in every run, so no line can be fitted")
    conductance, intercept = np.polyfit(vring, current, 1)
    if not conductance > 0:
        raise ValueError(f"current falls as vring rises (conductance {conductance:g} S)")
    miss = float(np.max(np.abs(conductance * vring + intercept - current) / current))
    return float(conductance), float(-intercept / conductance), miss


# start-up and divider

def full_swing_start(t, v, supply, t_from, fraction=0.1, cycles=3, ratio=2.0):
    """Start of the first steady full-swing cycle of v after t_from, or None.

    A cycle runs from one rising crossing of supply/2 to the next. It is full swing
    when v falls below fraction*supply and rises above (1 - fraction)*supply within
    it, both read against the supply at the same sample, so a ring phase is judged
    while its supply still rises. The cycle returned starts a run of cycles full-swing
    cycles in a row, each within ratio of the length of the one before, so a lone
    pulse followed by a long wait is not taken for the start of an oscillation.
    """
    t, v = _waveform(t, v)
    t, supply = _waveform(t, supply, "supply")
    t_from = _scalar("t_from", t_from)
    fraction = _scalar("fraction", fraction)
    ratio = _scalar("ratio", ratio)
    if not 0 < fraction < 0.5:
        raise ValueError(f"fraction must lie between 0 and 0.5, not {fraction:g}")
    if cycles < 1 or cycles != int(cycles) or not ratio > 1:
        raise ValueError(f"cycles {cycles} must be a positive whole number and ratio {ratio:g} above 1")
    if not t[0] <= t_from < t[-1]:
        raise ValueError(f"t_from {t_from:g} s lies outside the simulated {t[0]:g} to {t[-1]:g} s")
    if np.any(supply <= 0):
        raise ValueError("supply must stay positive")

    rises = crossings(t, v - supply / 2, 0.0, "rise")
    rises = rises[rises >= t_from]
    low = v < fraction * supply
    high = v > (1 - fraction) * supply
    full = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (t > start) & (t < stop)
        full.append(bool(np.any(low & inside) and np.any(high & inside)))
    lengths = np.diff(rises)
    for first in range(len(full) - int(cycles) + 1):
        run = slice(first, first + int(cycles))
        steps = lengths[run][1:] / lengths[run][:-1]
        if all(full[run]) and np.all((steps <= ratio) & (steps >= 1 / ratio)):
            return float(rises[first])
    return None


def counts_hold(counts, ratio, minimum):
    """True when there are at least minimum counts and every one equals ratio."""
    counts = _samples("counts", counts, minimum=1)
    if np.any(counts != np.round(counts)) or np.any(counts < 0):
        raise ValueError("counts must be whole numbers")
    if ratio != int(ratio) or ratio < 1 or minimum < 1:
        raise ValueError(f"ratio {ratio} and minimum {minimum} must be positive whole numbers")
    return bool(counts.size >= minimum and np.all(counts == ratio))


def highest_passing(passes, low, high, steps):
    """Highest value between low and high for which passes(value) is true, by bisection.

    passes(low) must be true. When passes(high) is true too, high is returned after one
    trial. Otherwise steps more trials halve the interval between the last pass and
    the first fail, and the last pass is returned, so the answer lies within
    (high - low)/2**steps below the true edge when there is a single edge.
    """
    low = _scalar("low", low)
    high = _scalar("high", high)
    if not low < high:
        raise ValueError(f"low {low:g} must be below high {high:g}")
    if steps < 1 or steps != int(steps):
        raise ValueError(f"steps must be a positive whole number, not {steps}")
    if not passes(low):
        raise ValueError(f"the trial fails at the low end, {low:g}")
    if passes(high):
        return high
    for _ in range(int(steps)):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def worst_entry(values):
    """(key, value) of the smallest value in {key: value}, the first key on a tie."""
    if not values:
        raise ValueError("no values to pick the worst from")
    checked = {key: _scalar(f"value of {key}", value) for key, value in values.items()}
    key = min(checked, key=checked.get)
    return key, checked[key]


# step responses in lock

def step_offsets(ref_edges, fb_edges, step_index):
    """Offsets of a step response, fb minus ref, at each ref edge from step_index on.

    Each ref edge is paired with the nearest fb edge, which must lie within a quarter of the
    mean reference period. The offsets are less the mean offset of the edges before step_index.
    Returns (times, offsets, fb_times), times and fb_times from the step edge, one entry an edge.
    """
    ref_edges = _samples("ref_edges", ref_edges, minimum=3)
    fb_edges = _samples("fb_edges", fb_edges, minimum=3)
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("edge times must increase strictly")
    if step_index != int(step_index) or not 1 <= step_index <= ref_edges.size - 2:
        raise ValueError(f"step index {step_index} must leave edges before it and two after it "
                         f"among {ref_edges.size}")
    step_index = int(step_index)
    quarter = np.mean(np.diff(ref_edges)) / 4
    nearest = np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)
    paired = fb_edges[nearest]
    offsets = paired - ref_edges
    far = np.flatnonzero(np.abs(offsets) > quarter)
    if far.size:
        raise ValueError(f"ref edge {far[0]} at {ref_edges[far[0]]:.4e} s has no fb edge within "
                         f"{quarter * 1e12:.0f} ps")
    if np.unique(nearest).size != nearest.size:
        raise ValueError("two ref edges pair with the same fb edge")
    offsets = offsets - np.mean(offsets[:step_index])
    start = ref_edges[step_index]
    return ref_edges[step_index:] - start, offsets[step_index:], paired[step_index:] - start


def settling_time(times, values, target, tolerance):
    """Time from which values stay within tolerance of target, and whether they got there.

    The time is interpolated linearly between the last sample outside the band and the first
    inside it, on the edge of the band that the outside sample lies beyond. When the last sample
    is outside, the record ends unsettled and its last time is returned as a lower bound.
    Returns (time, settled).
    """
    times = _samples("times", times, minimum=2)
    values = _samples("values", values, minimum=2)
    target = _scalar("target", target)
    tolerance = _scalar("tolerance", tolerance)
    if times.size != values.size:
        raise ValueError(f"times has {times.size} samples and values has {values.size}")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase strictly")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    if outside.size == 0:
        return float(times[0]), True
    last = outside[-1]
    if last == values.size - 1:
        return float(times[-1]), False
    edge = target + np.sign(values[last] - target) * tolerance
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last])), True


def phase_step_figures(ref_edges, fb_edges, step_index, step):
    """Overshoot and settling time of a reference phase step, every ref edge from step_index on
    coming step seconds earlier (a negative step comes later).

    The overshoot is the largest offset of the sign opposite to the step's first offset, as a
    magnitude, and the settling time runs from the step edge until the offset stays within 10 %
    of the step. Returns {"peak", "settling", "settled", "cycles"}.
    """
    step = _scalar("step", step)
    if step == 0:
        raise ValueError("the phase step must not be zero")
    times, offsets, _ = step_offsets(ref_edges, fb_edges, step_index)
    overshoot = max(0.0, float(np.max(-np.sign(step) * offsets)))
    settling, settled = settling_time(times, offsets, 0.0, 0.1 * abs(step))
    return {"peak": overshoot, "settling": settling, "settled": settled, "cycles": int(times.size),
            "record": float(times[-1])}


def frequency_step_figures(ref_edges, fb_edges, step_index, frequency_before, frequency_after, periods=4):
    """Peak offset and settling time of a reference frequency step from the step edge on.

    The peak is the largest offset in the direction in which fb falls behind (fb lags a faster
    reference), as a magnitude. The settling time runs from the step edge until the fb frequency,
    taken over each run of periods fb periods, stays within 10 % of the step from frequency_after.
    Each such frequency is timed at the ref edge that ends its last period. The runs of several
    periods keep the cycle-to-cycle jitter of an fb edge out of the settling time. Returns
    {"peak", "settling", "settled", "cycles", "record"}.
    """
    before = _scalar("frequency_before", frequency_before)
    after = _scalar("frequency_after", frequency_after)
    if before <= 0 or after <= 0 or before == after:
        raise ValueError("the frequencies before and after the step must be positive and differ")
    if periods != int(periods) or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, not {periods}")
    periods = int(periods)
    times, offsets, fb_times = step_offsets(ref_edges, fb_edges, step_index)
    if times.size < periods + 2:
        raise ValueError(f"{times.size} edges from the step on give no run of {periods} periods to settle in")
    peak = max(0.0, float(np.max(np.sign(after - before) * offsets)))
    spans = fb_times[periods:] - fb_times[:-periods]
    settling, settled = settling_time(times[periods:], periods / spans, after, 0.1 * abs(after - before))
    return {"peak": peak, "settling": settling, "settled": settled, "cycles": int(times.size),
            "record": float(times[-1])}


def settled_in_record(figures, tail):
    """Whether a step's settling time is measured, with at least tail seconds of its record inside
    the band after it, from the figures of phase_step_figures or frequency_step_figures."""
    for name in ("settling", "settled", "record"):
        if name not in figures:
            raise ValueError(f"the step figures hold no {name}")
    tail = _scalar("tail", tail)
    if tail < 0:
        raise ValueError("the tail must not be negative")
    settling = _scalar("settling", figures["settling"])
    record = _scalar("record", figures["record"])
    if settling > record:
        raise ValueError(f"the settling time {settling:.4e} s lies past the record's end {record:.4e} s")
    return bool(figures["settled"]) and record - settling >= tail


def agreement_pct(model, transistors):
    """Larger of the relative differences of the peak and of the settling time, in per cent.

    Each argument holds "peak" and "settling", and the differences are taken against the
    transistors' values, which must be positive.
    """
    worst = 0.0
    for name in ("peak", "settling"):
        if name not in model or name not in transistors:
            raise ValueError(f"both step results must hold {name}")
        reference = _scalar(f"transistor {name}", transistors[name])
        value = _scalar(f"model {name}", model[name])
        if reference <= 0:
            raise ValueError(f"the transistors' {name} is {reference:g}, so no relative difference can be taken")
        worst = max(worst, abs(value - reference) / reference)
    return 100 * worst


# lock that holds

def _paired_offsets(ref_edges, fb_edges):
    """fb minus ref at each ref edge, each paired with the nearest fb edge within a quarter period."""
    ref_edges = _samples("ref_edges", ref_edges, minimum=2)
    fb_edges = _samples("fb_edges", fb_edges, minimum=1)
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("edge times must increase strictly")
    quarter = np.mean(np.diff(ref_edges)) / 4
    nearest = np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)
    offsets = fb_edges[nearest] - ref_edges
    far = np.flatnonzero(np.abs(offsets) > quarter)
    if far.size:
        raise ValueError(f"ref edge at {ref_edges[far[0]]:.4e} s has no fb edge within {quarter * 1e12:.0f} ps")
    return offsets


def window_count_errors(ref_edges, fb_edges, t_start, cycles, windows):
    """fb rises counted in each of windows windows of cycles reference cycles, less cycles.

    The first window starts at the first ref edge at or after t_start. Each window's bounds lie
    half a reference period before its first and after its last ref edge, so an fb edge that
    lands next to a ref edge is counted in the window of that edge. Returns a list of integers.
    """
    ref_edges = _samples("ref_edges", ref_edges, minimum=2)
    fb_edges = _samples("fb_edges", fb_edges, minimum=1)
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("edge times must increase strictly")
    if cycles != int(cycles) or cycles < 1 or windows != int(windows) or windows < 1:
        raise ValueError(f"cycles {cycles} and windows {windows} must be positive whole numbers")
    cycles, windows = int(cycles), int(windows)
    first = int(np.searchsorted(ref_edges, _scalar("t_start", t_start), side="left"))
    if first + cycles * windows >= ref_edges.size:
        raise ValueError(f"{ref_edges.size - first} ref edges from {t_start:g} s, "
                         f"{cycles * windows + 1} are needed for {windows} windows")
    half = np.mean(np.diff(ref_edges)) / 2
    bounds = ref_edges[first + cycles * np.arange(windows + 1)] - half
    if fb_edges[-1] < bounds[-1]:
        raise ValueError(f"the fb edges end at {fb_edges[-1]:g} s, before the last window closes")
    counted = np.diff(np.searchsorted(fb_edges, bounds, side="left"))
    return [int(count) - cycles for count in counted]


def offset_spread(ref_edges, fb_edges, t_start, t_stop):
    """Largest minus smallest fb-minus-ref offset over the ref edges from t_start to t_stop."""
    ref_edges = _samples("ref_edges", ref_edges, minimum=2)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    inside = (ref_edges >= t_start) & (ref_edges <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"{np.count_nonzero(inside)} ref edges between {t_start:g} and {t_stop:g} s, "
                         "at least 2 are needed")
    offsets = _paired_offsets(ref_edges[inside], fb_edges)
    return float(offsets.max() - offsets.min())


def offset_drift(ref_edges, fb_edges, cycles):
    """Drift of the fb-minus-ref offset in seconds a cycle over the first cycles ref edges.

    The drift is the slope of the least-squares line through the offsets against the cycle
    number, positive when fb falls further behind.
    """
    if cycles != int(cycles) or cycles < 3:
        raise ValueError(f"cycles must be a whole number of at least 3, not {cycles}")
    ref_edges = _samples("ref_edges", ref_edges, minimum=int(cycles))
    offsets = _paired_offsets(ref_edges[:int(cycles)], fb_edges)
    return float(np.polyfit(np.arange(int(cycles)), offsets, 1)[0])


# phase spacing

PHASES = 8


def spacing_errors(edges, span, t_start, t_stop):
    """Error of the spacing from each phase to the phase span places later, against span eighths
    of the cycle.

    edges holds eight arrays of one kind of crossing, phase 0 first, each phase lagging the one
    before it by an eighth of a cycle. For every edge of phase k whose next edge of phase k also
    lies in t_start to t_stop, the spacing runs to the edge of phase k + span (modulo 8) nearest
    to span eighths of that local period later. Returns {k: array of spacing minus ideal}, in
    seconds, positive when the later phase comes late.
    """
    if len(edges) != PHASES:
        raise ValueError(f"{len(edges)} phases given, {PHASES} are needed")
    if span != int(span) or not 1 <= span < PHASES:
        raise ValueError(f"span must be a whole number from 1 to {PHASES - 1}, not {span}")
    span = int(span)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if not t_start < t_stop:
        raise ValueError(f"t_start {t_start:g} must come before t_stop {t_stop:g}")
    phases = []
    for k, times in enumerate(edges):
        times = _samples(f"edges of phase {k}", times)
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"edges of phase {k} must increase strictly")
        phases.append(times)
    errors = {}
    for k, times in enumerate(phases):
        later = phases[(k + span) % PHASES]
        inside = np.flatnonzero((times[:-1] >= t_start) & (times[1:] <= t_stop))
        if inside.size < 2:
            raise ValueError(f"{inside.size} whole cycles of phase {k} between {t_start:g} and {t_stop:g} s, "
                             "at least 2 are needed")
        period = times[inside + 1] - times[inside]
        uneven = np.flatnonzero(np.abs(period / np.median(period) - 1) > 0.1)
        if uneven.size:
            raise ValueError(f"phase {k} has a cycle of {period[uneven[0]] * 1e12:.1f} ps against a median of "
                             f"{np.median(period) * 1e12:.1f} ps, so an edge is missing")
        ideal = span * period / PHASES
        wanted = times[inside] + ideal
        nearest = np.argmin(np.abs(later[None, :] - wanted[:, None]), axis=1)
        error = later[nearest] - wanted
        far = np.flatnonzero(np.abs(error) >= period / 2)
        if far.size:
            raise ValueError(f"phase {(k + span) % PHASES} has no edge within half a cycle of "
                             f"{wanted[far[0]]:.4e} s")
        errors[k] = error
    return errors


def largest_spacing_error(errors):
    """(phase, error) of the error of largest magnitude in {phase: array}, the first on a tie."""
    extremes = {}
    for key, values in errors.items():
        values = _samples(f"errors of {key}", values, minimum=1)
        extremes[key] = values[np.argmax(np.abs(values))]
    return largest_magnitude(extremes)


def startup_frequency_ghz(measures, vdd, edges=5):
    """The ring's frequency in GHz from the first and last of edges rising crossings of its output
    (measures first_rise and fifth_rise), or 0 when the output stays on one side of half the supply
    over the whole window (out_max and out_min), as a latched ring does. An output that crosses but
    gives fewer edges raises, because its frequency is not measured."""
    low, high = measures["out_min"], measures["out_max"]
    if "first_rise" in measures and "fifth_rise" in measures:
        span = measures["fifth_rise"] - measures["first_rise"]
        if span <= 0:
            raise ValueError(f"the fifth rising edge at {measures['fifth_rise']:.4e} s is not after the first")
        return (edges - 1) / span / 1e9
    if high < vdd / 2 or low > vdd / 2:
        return 0.0
    raise ValueError(f"the output swings from {low:.3f} to {high:.3f} V but gives fewer than {edges} rising edges")

