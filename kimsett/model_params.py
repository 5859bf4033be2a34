"""The real-number model's parameter file, the lookups that the model makes in it, and the fits
that turn block runs into its entries.

A file holds one "name value..." line for each parameter, and "#" starts a comment line. Each
table carries its own grid, whose first and last points are the span that its bench measured.
"""

import math
import re
from pathlib import Path

import numpy as np

BANDS = 32
MAX_POINTS = 256

# name: number of values, or None for a table
NAMES = {
    "vdd_v": 1, "temp_cold_c": 1, "temp_hot_c": 1,
    "pump_trim_band": None, "pump_vctrl_v": None, "pump_up_a": None, "pump_down_a": None, "pump_offset_s": 1,
    "dead_zone_s": 1, "vctrl_leakage_cold_a": 1, "vctrl_leakage_hot_a": 1,
    "shape_band": None, "shape_vctrl_v": None, "shape_cold": None, "shape_hot": None,
    "band_cold_hz": BANDS, "band_hot_hz": BANDS,
    "divider_delay_s": 1,
    "window_high_v": 1, "window_low_v": 1, "inner_high_v": 1, "inner_low_v": 1, "window_step_v": 1,
    "comparator_delay_s": 1, "precharge_v": 1,
    "loop_r_ohm": 1, "loop_c1_f": 1, "loop_c2_f": 1,
    "hop_up_delay_s": 1, "hop_up_rise_s": 1, "hop_up_time_s": None, "hop_up_share": None,
    "hop_down_delay_s": 1, "hop_down_rise_s": 1, "hop_down_time_s": None, "hop_down_share": None,
    "vctrl_span_v": 2,
}
GRIDS = {"hop_up_time_s": ("hop_up_share",), "hop_down_time_s": ("hop_down_share",)}
# the shape tables hold one row on shape_vctrl_v for each band of shape_band, band after band
SHAPES = ("shape_cold", "shape_hot")
# the pump tables hold one row on pump_vctrl_v for each trim state, whose first band is in
# pump_trim_band, state after state
PUMP_TABLES = ("pump_up_a", "pump_down_a")
# lists that may hold a single value
LISTS = ("pump_trim_band",)


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {text!r} is not a finite number")
    return value


def _read_set(path, names, grids, unknown):
    """{name: numpy array} from a parameter file, every name of names present once and every table on its grid."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        name, where = words[0], f"{path} line {number}"
        if name not in names:
            raise ParameterError(f"{where}: {unknown.format(name=name)}")
        if name in values:
            raise ParameterError(f"{where}: parameter {name} is given twice")
        if len(words) < 2:
            raise ParameterError(f"{where}: parameter {name} has no value")
        entries = np.array([_number(word, where) for word in words[1:]])
        count = names[name]
        least = 1 if name in LISTS else 2
        if count is None and not least <= entries.size <= MAX_POINTS:
            raise ParameterError(f"{where}: {name} has {entries.size} values, {least} to {MAX_POINTS} expected")
        if count is not None and entries.size != count:
            raise ParameterError(f"{where}: {name} has {entries.size} values, {count} expected")
        values[name] = entries
    missing = [name for name in names if name not in values]
    if missing:
        raise ParameterError(f"{path}: parameters missing: {', '.join(missing)}")
    for grid, tables in grids.items():
        if values[grid].size < 2 or np.any(np.diff(values[grid]) <= 0):
            raise ParameterError(f"{path}: the grid {grid} must hold two or more rising points")
        for table in tables:
            if values[table].size != values[grid].size:
                raise ParameterError(f"{path}: {table} has {values[table].size} values on a grid of "
                                     f"{values[grid].size}")
    return values


def read(path):
    """{name: numpy array} from a parameter file, every name present once and every table on its grid.

    shape_band must run from band 0 to the last band, and each shape table holds one row on
    shape_vctrl_v for each of its bands.
    """
    values = _read_set(path, NAMES, GRIDS, "unknown parameter {name}")
    check_shapes(values, path)
    check_pump(values, path)
    return values


def check_trim_bands(bands, path):
    if (np.any(bands != np.round(bands)) or bands[0] != 0 or bands[-1] > BANDS - 1
            or np.any(np.diff(bands) <= 0)):
        raise ParameterError(f"{path}: pump_trim_band must rise in whole band codes from 0, up to {BANDS - 1}")


def check_pump(values, path, tables=PUMP_TABLES):
    """Every pump table holds one row on pump_vctrl_v for each trim state."""
    check_trim_bands(values["pump_trim_band"], path)
    grid = values["pump_vctrl_v"]
    if grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise ParameterError(f"{path}: the grid pump_vctrl_v must hold two or more rising points")
    states = values["pump_trim_band"].size
    for name in tables:
        if values[name].size != states * grid.size:
            raise ParameterError(f"{path}: {name} has {values[name].size} values, {states} trim states of "
                                 f"{grid.size} expected")


def check_shapes(values, path):
    bands, grid = values["shape_band"], values["shape_vctrl_v"]
    if np.any(bands != np.round(bands)) or bands[0] != 0 or bands[-1] != BANDS - 1 or np.any(np.diff(bands) <= 0):
        raise ParameterError(f"{path}: shape_band must rise in whole band codes from 0 to {BANDS - 1}")
    if np.any(np.diff(grid) <= 0):
        raise ParameterError(f"{path}: the grid shape_vctrl_v must hold two or more rising points")
    for name in SHAPES:
        if values[name].size != bands.size * grid.size:
            raise ParameterError(f"{path}: {name} has {values[name].size} values, {bands.size} bands of "
                                 f"{grid.size} expected")
        if np.any(values[name] <= 0):
            raise ParameterError(f"{path}: {name} holds a shape that is not positive")


def _write_set(path, values, title, names):
    """Write every parameter of names, after a comment line that gives title."""
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise ParameterError(f"cannot write {path}: missing {missing}, unknown {unknown}")
    lines = [f"# {title}"]
    for name in names:
        entries = np.atleast_1d(np.asarray(values[name], dtype=float))
        if not np.all(np.isfinite(entries)):
            raise ParameterError(f"cannot write {path}: {name} is not finite")
        lines.append(name + " " + " ".join(f"{value:.9g}" for value in entries))
    Path(path).write_text("\n".join(lines) + "\n")


def write(path, values, title):
    """Write every parameter, after a comment line that gives title."""
    _write_set(path, values, title, NAMES)


# lookups, as the model makes them

def lookup(what, x, grid, table):
    if not grid[0] <= x <= grid[-1]:
        raise ValueError(f"{what} asked at {x:g}, outside the measured {grid[0]:g} to {grid[-1]:g}")
    return float(np.interp(x, grid, table))


def temperature_share(p, temperature):
    cold, hot = p["temp_cold_c"][0], p["temp_hot_c"][0]
    if not cold <= temperature <= hot:
        raise ValueError(f"oscillator asked at {temperature:g} C, outside the measured {cold:g} to {hot:g} C")
    return (temperature - cold) / (hot - cold)


def band_shape(p, band, vctrl, temperature):
    """Frequency of a band against vctrl relative to mid-window, at one or more vctrl.

    log S is linear in temperature between the two ends and linear in band code between the
    measured shape bands on either side.
    """
    share = temperature_share(p, temperature)
    if not 0 <= band <= BANDS - 1:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    grid, bands = p["shape_vctrl_v"], p["shape_band"]
    vctrl = np.asarray(vctrl, dtype=float)
    if np.any(vctrl < grid[0]) or np.any(vctrl > grid[-1]):
        raise ValueError(f"oscillator vctrl shape asked at {np.min(vctrl):g} to {np.max(vctrl):g}, outside the "
                         f"measured {grid[0]:g} to {grid[-1]:g}")
    k = min(int(np.searchsorted(bands, band, side="right")) - 1, bands.size - 2)
    weight = (band - bands[k]) / (bands[k + 1] - bands[k])
    logs = 0.0
    for end, end_weight in (("cold", 1 - share), ("hot", share)):
        rows = p[f"shape_{end}"].reshape(bands.size, grid.size)
        for row, row_weight in ((k, 1 - weight), (k + 1, weight)):
            logs = logs + end_weight * row_weight * np.log(np.interp(vctrl, grid, rows[row]))
    return np.exp(logs)


def ring_frequency(p, band, vctrl, temperature):
    share = temperature_share(p, temperature)
    if not 0 <= band < BANDS or band != int(band):
        raise ValueError(f"band {band} is not a band code from 0 to {BANDS - 1}")
    band = int(band)
    centre = math.exp((1 - share) * math.log(p["band_cold_hz"][band]) + share * math.log(p["band_hot_hz"][band]))
    return centre * band_shape(p, band, vctrl, temperature)


def ring_gain(p, band, vctrl, temperature, step=5e-3):
    low, high = p["vctrl_span_v"]
    below, above = max(vctrl - step, low), min(vctrl + step, high)
    return float((ring_frequency(p, band, above, temperature) - ring_frequency(p, band, below, temperature))
                 / (above - below))


def trim_state(p, band):
    """Trim state of the pump in a band: the last state whose first band is at or below it."""
    if not 0 <= band < BANDS or band != int(band):
        raise ValueError(f"band {band} is not a band code from 0 to {BANDS - 1}")
    return int(np.searchsorted(p["pump_trim_band"], band, side="right")) - 1


def pump_row(p, name, band):
    grid = p["pump_vctrl_v"]
    state = trim_state(p, band)
    return p[name][state * grid.size:(state + 1) * grid.size]


def pump_current(p, vctrl, band):
    """Mean of the up and down currents at vctrl, in the band's trim state."""
    up = lookup("pump up current", vctrl, p["pump_vctrl_v"], pump_row(p, "pump_up_a", band))
    down = lookup("pump down current", vctrl, p["pump_vctrl_v"], pump_row(p, "pump_down_a", band))
    return 0.5 * (up + down)


def lock_vctrl(p, band, target, temperature, low, high):
    """vctrl inside low to high at which the band runs at target, or None."""
    grid = np.linspace(low, high, 201)
    frequency = ring_frequency(p, band, grid, temperature)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"band {band} does not rise with vctrl across the window at {temperature:g} C")
    if not frequency[0] <= target <= frequency[-1]:
        return None
    return float(np.interp(target, frequency, grid))


# fits from block runs

def charge_figures(offsets, charges):
    """Zero-charge offset, dead zone and the slope on each side, from the pump's charge per cycle
    at a set of reference-to-feedback offsets (fb minus reference, seconds) that includes the
    three smallest magnitudes on both sides of zero.

    The slopes are taken from the two outermost offsets on each side. The dead zone is the
    largest shortfall, in seconds of offset, of an inner point against those slopes.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size != charges.size or offsets.size < 6:
        raise ValueError("the charge fit needs at least six offsets, each with a charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets and charges must be finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if not (offsets[0] < 0 < offsets[-1]):
        raise ValueError("the offsets must include leads and lags")
    rising = np.flatnonzero(np.diff(np.sign(charges)) > 0)
    if rising.size != 1 or np.any(np.diff(charges) < 0):
        raise ValueError("the charge does not rise through zero exactly once as fb lags more")
    k = rising[0]
    zero = offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k])
    up, down = _outer_slopes(offsets, charges)
    shortfall = 0.0
    for offset, charge in zip(offsets[1:-1], charges[1:-1]):
        slope = up if offset > zero else down
        shortfall = max(shortfall, abs(offset - zero) - abs(charge) / slope)
    return {"offset": float(zero), "dead_zone": float(max(shortfall, 0.0)), "up_slope": float(up),
            "down_slope": float(down)}


def _outer_slopes(offsets, charges):
    up = (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
    down = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    if up <= 0 or down <= 0:
        raise ValueError("the charge slope is not positive on both sides")
    return up, down


def charge_slopes(offsets, charges):
    """Up and down slopes of the pump's charge per cycle against the reference-to-feedback offset
    (fb minus reference, seconds), each from the two outermost offsets on its side, as
    charge_figures takes them. Every lead must give a negative charge and every lag a positive
    one."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.size != charges.size:
        raise ValueError("the charge slopes need one charge for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets and charges must be finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.sum(offsets < 0) < 2 or np.sum(offsets > 0) < 2:
        raise ValueError("the charge slopes need two leads and two lags")
    if np.any(charges[offsets < 0] >= 0) or np.any(charges[offsets > 0] <= 0):
        raise ValueError(f"the charges {charges.tolist()} do not follow the sign of the offsets")
    up, down = _outer_slopes(offsets, charges)
    return {"up_slope": float(up), "down_slope": float(down)}


def filter_gain(slopes, current):
    """The pump's charge into the loop filter per unit of its DC current: the mean of the up and
    down charge slopes of charge_slopes over the DC current, the mean of up and down."""
    try:
        pair = [float(slopes[name]) for name in ("up_slope", "down_slope")]
    except (KeyError, TypeError, ValueError):
        raise ValueError("the charge figures hold no up and down slopes") from None
    current = float(current)
    if not all(math.isfinite(value) and value > 0 for value in pair + [current]):
        raise ValueError(f"the charge slopes {pair} and the DC current {current} are not all positive")
    gain = sum(pair) / 2 / current
    if not 0.5 < gain < 1.5:
        raise ValueError(f"a pump gain of {gain:.3f} into the filter is not a loading effect")
    return gain


def pump_gain(into_filter, into_held):
    """The pump's charge slope into the loop filter over its slope into a held vctrl, each the mean
    of the up and down slopes of charge_figures."""
    slopes = []
    for figures in (into_filter, into_held):
        try:
            pair = [float(figures[name]) for name in ("up_slope", "down_slope")]
        except (KeyError, TypeError, ValueError):
            raise ValueError("the charge figures hold no up and down slopes") from None
        if not all(math.isfinite(value) and value > 0 for value in pair):
            raise ValueError(f"the charge slopes {pair} are not positive")
        slopes.append(sum(pair) / 2)
    gain = slopes[0] / slopes[1]
    if not 0.5 < gain < 1.5:
        raise ValueError(f"a pump gain of {gain:.3f} into the filter is not a loading effect")
    return gain


def with_pump_gain(table, gain):
    """A copy of table with every pump current table (pump_up*_a, pump_down*_a) scaled by gain."""
    gain = float(gain)
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"the pump gain {gain} is not positive")
    scaled = dict(table)
    for name, value in table.items():
        if name.startswith(("pump_up", "pump_down")) and name.endswith("_a"):
            scaled[name] = np.asarray(value, dtype=float) * gain
    return scaled


def trip_point(levels, decisions):
    """Input level at which a comparator's decision changes, from a rising staircase of levels
    and the decision (0 or 1) taken at each, midway between the last 0 and the first 1."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.size != decisions.size or levels.size < 2:
        raise ValueError("one decision is needed for each level, at least two")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the staircase must rise")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise ValueError("decisions must be 0 or 1")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size != 1 or decisions[0] != 0:
        raise ValueError(f"the decisions {decisions.tolist()} do not change once from 0 to 1")
    k = changes[0]
    return float(0.5 * (levels[k] + levels[k + 1]))


def hop_table(t, current, t_hop, rising, bin_width=100e-9):
    """Share of a current step reached against time after t_hop, in bins of bin_width.

    Returns (times, shares, delay, rise): the table starts at 0 and ends at 1, delay is the
    time to 10 % of the step and rise the 10-90 % time. The step must rise if rising is true
    and fall otherwise. The last three bins must agree within 1 % of the step and the last
    ten within 2 %, or the step has not settled inside the record.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size != current.size or t.size < 10 or np.any(np.diff(t) <= 0):
        raise ValueError("the hop record needs rising times and one current each")
    count = int((t[-1] - t_hop) / bin_width)
    if count < 12 or t_hop - 2 * bin_width < t[0]:
        raise ValueError("the record does not cover two bins before the hop and twelve after it")
    if count + 2 > MAX_POINTS:
        raise ValueError(f"the record after the hop holds {count} bins, more than a table of {MAX_POINTS} points")

    def mean(start, stop):
        inside = (t >= start) & (t <= stop)
        grid = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(grid, t, current)
        return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start)

    before = mean(t_hop - 2 * bin_width, t_hop)
    bins = np.array([mean(t_hop + k * bin_width, t_hop + (k + 1) * bin_width) for k in range(count)])
    after = bins[-3:].mean()
    step = after - before
    if abs(step) <= 1e-6 * max(abs(before), abs(after)):
        raise ValueError("the current does not step")
    if (step > 0) != bool(rising):
        raise ValueError(f"the current steps {'down' if step < 0 else 'up'} in a hop {'up' if rising else 'down'}")
    share = (bins - before) / step
    if np.ptp(share[-3:]) > 0.01 or np.ptp(share[-10:]) > 0.02:
        raise ValueError("the current has not settled by the end of the record")
    times = np.concatenate(([0.0], (np.arange(count) + 0.5) * bin_width, [count * bin_width]))
    share = np.concatenate(([0.0], np.clip(share, 0.0, 1.0), [1.0]))
    # keep the table monotonic in time and ending exactly at the settled level
    share = np.maximum.accumulate(share)

    def reach(level):
        k = int(np.flatnonzero(share >= level)[0])
        return times[k - 1] + (level - share[k - 1]) / (share[k] - share[k - 1]) * (times[k] - times[k - 1])

    delay = reach(0.1)
    return times, share, float(delay), float(reach(0.9) - delay)


def hop_tables(t, current, up, down, lead=1e-6):
    """The hop_up_* and hop_down_* entries from one record that hops up at up and back down at down.

    The up hop is read until the down hop's code change, and the down hop from lead before its change.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not t[0] < up < down < t[-1]:
        raise ValueError(f"the hops at {up:g} and {down:g} s do not lie in order inside the record")
    values = {}
    for name, rising, inside in (("up", True, t < down), ("down", False, t >= down - lead)):
        times, shares, delay, rise = hop_table(t[inside], current[inside], up if rising else down, rising)
        values.update({f"hop_{name}_time_s": times, f"hop_{name}_share": shares, f"hop_{name}_delay_s": delay,
                       f"hop_{name}_rise_s": rise})
    return values


# the step set: what a step response in lock uses, the locked band measured on its own

STEP_NAMES = {
    "vdd_v": 1, "temp_cold_c": 1, "temp_hot_c": 1,
    "pump_vctrl_v": None, "pump_up_a": None, "pump_down_a": None, "pump_offset_s": 1, "dead_zone_s": 1,
    "vctrl_leakage_cold_a": 1, "vctrl_leakage_hot_a": 1, "divider_delay_s": 1,
    "loop_r_ohm": 1, "loop_c1_f": 1, "loop_c2_f": 1, "vctrl_span_v": 2,
    "step_band": 1, "step_temp_c": 1, "step_vctrl_v": None, "step_frequency_hz": None,
}
STEP_GRIDS = {"pump_vctrl_v": ("pump_up_a", "pump_down_a"), "step_vctrl_v": ("step_frequency_hz",)}


def read_step(path):
    """{name: numpy array} from a step parameter file, checked as read() checks a full one.

    The locked band's frequency must rise with vctrl, and vctrl_span_v must lie inside the pump table.
    """
    path = Path(path)
    values = _read_set(path, STEP_NAMES, STEP_GRIDS, "{name} is not a parameter of the step set")
    band = values["step_band"][0]
    if band != int(band) or not 0 <= band < BANDS:
        raise ParameterError(f"{path}: step_band {band:g} is not a band code")
    if np.any(values["step_frequency_hz"] <= 0) or np.any(np.diff(values["step_frequency_hz"]) <= 0):
        raise ParameterError(f"{path}: step_frequency_hz must be positive and rise with vctrl")
    low, high = values["vctrl_span_v"]
    if low < values["pump_vctrl_v"][0] or high > values["pump_vctrl_v"][-1]:
        raise ParameterError(f"{path}: vctrl_span_v reaches past the pump table")
    return values


def write_step(path, values, title):
    """Write every parameter of the step set, after a comment line that gives title."""
    _write_set(path, values, title, STEP_NAMES)


# loop cases at one resistor extreme

def pump_current_at(p, vctrl, temperature, band):
    """Mean of the up and down currents at vctrl in the band's trim state, linear in temperature
    between the tables pump_up_cold_a, pump_down_cold_a, pump_up_hot_a and pump_down_hot_a on
    pump_vctrl_v, each with one row for each state of pump_trim_band."""
    cold, hot = p["temp_cold_c"][0], p["temp_hot_c"][0]
    if not cold <= temperature <= hot:
        raise ValueError(f"pump asked at {temperature:g} C, outside the measured {cold:g} to {hot:g} C")
    share = (temperature - cold) / (hot - cold)
    ends = []
    for end in ("cold", "hot"):
        up = lookup(f"pump up current ({end})", vctrl, p["pump_vctrl_v"], pump_row(p, f"pump_up_{end}_a", band))
        down = lookup(f"pump down current ({end})", vctrl, p["pump_vctrl_v"],
                      pump_row(p, f"pump_down_{end}_a", band))
        ends.append(0.5 * (up + down))
    return (1 - share) * ends[0] + share * ends[1]


def band_fins(netlist):
    """Reference fins that feed the ring at each band, from the band bias's netlist text: the
    base, and every unit that the thermometer code turns on, at the subcircuit's own scale."""
    header = re.search(r"^\.subckt band_bias\b.*?params:(?P<params>[^\n]*)", netlist, re.M | re.S)
    scale = re.search(r"\bscale=(?P<value>[0-9.]+)", header.group("params")) if header else None
    if scale is None:
        raise ValueError("the band bias netlist gives no scale")
    scale = float(scale.group("value"))
    sized = r"nfin=\{floor\((?P<fins>[0-9.]+)\*scale\+0\.5\)\}"
    base = re.findall(r"^Nbase_ref\s.*?" + sized, netlist, re.M)
    units = {int(index): float(fins) for index, fins in
             re.findall(r"^Xunit(\d+)\s.*?\bnref=\{floor\(([0-9.]+)\*scale\+0\.5\)\}", netlist, re.M)}
    if len(base) != 1 or sorted(units) != list(range(BANDS - 1)):
        raise ValueError(f"the band bias netlist has {len(base)} base mirrors and units {sorted(units)}")
    steps = [math.floor(units[index] * scale + 0.5) for index in range(BANDS - 1)]
    return math.floor(float(base[0]) * scale + 0.5) + np.concatenate(([0.0], np.cumsum(steps)))


def pump_trim_bands(netlist):
    """First band of each trim state of the pump, from the band bias's netlist text: band 0, and
    the band at which each trim switch's thermometer bit turns on."""
    switches = re.findall(r"^Ntrim(\d+)_switch\s+icp\s+trim(\d+)_b\s+trim(\d+)_mid\s", netlist, re.M)
    bands = [0]
    for band, gate, source in switches:
        inverter = re.findall(rf"^Ntrim{band}_inv_[np]\s+trim{band}_b\s+th(\d+)\s", netlist, re.M)
        if gate != band or source != band or len(inverter) != 2 or {int(bit) for bit in inverter} != {int(band) - 1}:
            raise ValueError(f"the pump trim of band {band} is not switched by th{int(band) - 1}")
        bands.append(int(band))
    if sorted(set(bands)) != bands or bands[-1] > BANDS - 1:
        raise ValueError(f"the pump trim bands {bands} do not rise inside the band codes")
    return bands


def interpolated_bands(fins, measured, degree=3):
    """Every band's frequency from the measured bands ({band: hertz}), by a polynomial in the
    logarithms of frequency and fins; measured bands keep their own values."""
    fins = np.asarray(fins, dtype=float)
    known = sorted(measured)
    if len(known) <= degree or known[0] < 0 or known[-1] >= fins.size:
        raise ValueError(f"bands {known} cannot set a degree {degree} fit over {fins.size} bands")
    coefficients = np.polyfit(np.log(fins[known]), np.log([measured[band] for band in known]), degree)
    table = np.exp(np.polyval(coefficients, np.log(fins)))
    for band in known:
        table[band] = measured[band]
    return table
