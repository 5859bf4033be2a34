"""Phase noise of the loop, estimated from the ring's impulse sensitivity and the devices' noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's
sensitivity comes from charge kicks in a transient and each source's noise from .noise at its
operating point. Spectra here are one-sided: A^2/Hz for currents and rad^2/Hz for phase.
"""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from kimsett import loop_response, spice

# the parts of a device's noise that ngspice lists under the device's own total
COMPONENTS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal")


class NoiseError(ValueError):
    """Noise output or kick data that is missing, garbled or cannot be judged."""


# reading .noise output

def read_noise(path):
    """Device noise of one ngspice noise run, written by "write" with filetype=ascii from its noise1 plot.

    The run must give the number of points per summary, so that ngspice keeps each device's
    spectrum. Returns {frequency, total, gain, devices}: total is the output spectrum, gain the
    magnitude of the output over the input source, and devices maps each device to (its whole
    spectrum, its flicker spectrum). Spectra are power densities, the squares of ngspice's.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise output {path} does not exist")
    try:
        names, numbers = spice.read_raw_table(path, least_points=2, least_fields=2)
    except spice.SpiceError as error:
        raise NoiseError(str(error))

    columns = {}
    for column, name in enumerate(names):
        columns.setdefault(name, []).append(column)

    def unique(name):
        if len(columns.get(name, [])) != 1:
            raise NoiseError(f"{path} holds {len(columns.get(name, []))} vectors named {name}, not one")
        return numbers[:, columns[name][0]]

    frequencies = unique("frequency")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"{path}: the frequencies do not rise from above zero")
    total = unique("onoise_spectrum") ** 2
    referred = unique("inoise_spectrum") ** 2
    devices = {}
    for name in columns:
        if name.startswith("onoise_") and name + "_1overf" in columns:
            devices[name[len("onoise_"):]] = (unique(name) ** 2, unique(name + "_1overf") ** 2)
    if not devices:
        raise NoiseError(f"{path} lists no device's noise; give the noise run its points per summary")
    if np.any(total <= 0) or np.any(referred <= 0):
        raise NoiseError(f"{path}: the output or input-referred noise is zero")
    return {"frequency": frequencies, "total": total, "gain": np.sqrt(total / referred), "devices": devices}


def white_and_flicker(frequencies, whole, flicker, at):
    """White density (A^2/Hz) and flicker coefficient (A^2, density times frequency) of one device
    at frequency at, which must be one of its points. The flicker part must fall as 1/f to within
    5 % between the first two points."""
    frequencies = np.asarray(frequencies, dtype=float)
    index = np.flatnonzero(np.isclose(frequencies, at, rtol=1e-6))
    if index.size != 1:
        raise NoiseError(f"the noise run has no point at {at:g} Hz")
    k = index[0]
    if flicker[0] > 0 and flicker[1] > 0:
        slope = math.log(flicker[1] / flicker[0]) / math.log(frequencies[1] / frequencies[0])
        if abs(slope + 1) > 0.05:
            raise NoiseError(f"a flicker spectrum falls with slope {slope:.3f}, not -1")
    white = whole[k] - flicker[k]
    if white < -1e-6 * whole[k]:
        raise NoiseError("a device's flicker noise exceeds its whole noise")
    return max(white, 0.0), flicker[k] * frequencies[k]


def grouped(devices, groups):
    """Summed spectra of the devices of each group, groups being {group: predicate on the name}.

    Every device must fall in exactly one group."""
    sums = {}
    for name, (whole, _) in devices.items():
        owners = [group for group, member in groups.items() if member(name)]
        if len(owners) != 1:
            raise NoiseError(f"device {name} falls in {len(owners)} noise groups, not one")
        sums[owners[0]] = sums.get(owners[0], 0.0) + whole
    missing = [group for group in groups if group not in sums]
    if missing:
        raise NoiseError(f"no device falls in the noise groups {', '.join(missing)}")
    return sums


# impulse sensitivity from charge kicks

def kick_shifts(series, kicks, period, settle, span, minimum=4):
    """Time shift of a ring's crossings at each kick, and the kick's phase.

    series holds the crossing times of one node and edge each, series[0] being the reference
    whose crossings are phase 0. kicks are the kick times, rising, and period the ring's nominal
    period. A kick's crossings are those from settle after it to the next kick, and its baseline
    those from settle after the kick before it up to the kick, each window at most span long, so
    that the first kick's baseline leaves out the run's start. One least-squares fit over both
    windows gives every series its own offset, all of them one period, and the step: positive for
    later crossings. The phase is the kick's time after the fitted unkicked crossing of series[0],
    as a fraction of the period. Returns (shifts, phases, periods) as arrays, one entry a kick.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("the kicks must be one or more rising times")
    if not period > 0 or not 0 < settle or not span > 0:
        raise NoiseError("the period, the settling time and the span must be positive")
    series = [np.asarray(times, dtype=float) for times in series]
    if not series or any(times.ndim != 1 or np.any(np.diff(times) <= 0) for times in series):
        raise NoiseError("every series must hold rising crossing times")
    shifts, phases, periods = [], [], []
    for index, kick in enumerate(kicks):
        low = max(kicks[index - 1] + settle if index else -np.inf, kick - span)
        high = min(kicks[index + 1] if index + 1 < kicks.size else np.inf, kick + settle + span)
        rows, times, used = [], [], []
        for number, crossing in enumerate(series):
            before = crossing[(crossing > low) & (crossing < kick)]
            after = crossing[(crossing > kick + settle) & (crossing < high)]
            if before.size == 0 or after.size == 0:
                continue
            anchor = before[-1]
            for time, late in [(time, 0.0) for time in before] + [(time, 1.0) for time in after]:
                rows.append((len(used), round((time - anchor) / period), late))
                times.append(time)
            used.append((number, anchor))
        count_before = sum(1 for row in rows if row[2] == 0.0)
        count_after = len(rows) - count_before
        if not used or used[0][0] != 0 or count_before < minimum or count_after < minimum:
            raise NoiseError(f"the kick at {kick:.4e} s has {count_before} crossings before it and {count_after} "
                             f"after it, or none of the reference series, with {minimum} needed on each side")
        matrix = np.zeros((len(rows), len(used) + 2))
        for row, (series_index, cycles, late) in enumerate(rows):
            matrix[row, series_index] = 1.0
            matrix[row, -2] = cycles
            matrix[row, -1] = late
        solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(times) - kick, rcond=None)
        if rank < matrix.shape[1]:
            raise NoiseError(f"the crossings around the kick at {kick:.4e} s do not fix its shift")
        fitted_period = solution[-2]
        if not 0.5 * period < fitted_period < 1.5 * period:
            raise NoiseError(f"the crossings around the kick at {kick:.4e} s give a period of {fitted_period:.4e} s")
        shifts.append(solution[-1])
        phases.append((-solution[0] / fitted_period) % 1.0)
        periods.append(fitted_period)
    return np.array(shifts), np.array(phases), np.array(periods)


def sensitivity(shifts, periods, charge):
    """Phase advance per coulomb injected (rad/C) for each kick of the given charge."""
    if charge == 0 or not math.isfinite(charge):
        raise NoiseError("the kick charge must be finite and not zero")
    return -2 * np.pi * np.asarray(shifts) / np.asarray(periods) / charge


def periodic(x, phases, values):
    """Values at phases x (fractions of a cycle) by linear interpolation around the cycle."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.size != values.size:
        raise NoiseError("a periodic function needs three or more phases, each with a value")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two kicks fall at the same phase")
    wrapped = np.concatenate((phases - 1, phases, phases + 1))
    return np.interp(np.asarray(x, dtype=float) % 1.0, wrapped, np.tile(values, 3))


# ring devices over the cycle

def ring_devices(netlist):
    """The ring's devices between two of its phases, from the netlist text of the ring subcircuit:
    a list of {name, drain, gate, source, kind}, kind being (model, length, fins)."""
    inside = False
    devices = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "ring":
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "Nn" and len(words) >= 6:
            drain, gate, source = words[1:4]
            if not (drain.startswith("ph") and gate.startswith("ph")):
                continue
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "l" not in sizes or "nfin" not in sizes or source not in ("vss", "vring"):
                raise NoiseError(f"ring device {words[0]} has no plain length, fins and source: {line.strip()}")
            devices.append({"name": words[0], "drain": drain, "gate": gate, "source": source,
                            "kind": (words[5], sizes["l"], int(sizes["nfin"]))})
    if not devices:
        raise NoiseError("the netlist has no ring subcircuit with devices between its phases")
    return devices


class DeviceTable:
    """White density and flicker coefficient of one device kind on a grid of gate and drain
    voltages, its source held at source_v."""

    def __init__(self, gate_v, drain_v, white, flicker, source_v):
        self.source_v = source_v
        self.low = (gate_v[0], drain_v[0])
        self.high = (gate_v[-1], drain_v[-1])
        self.white = RegularGridInterpolator((gate_v, drain_v), white)
        self.flicker = RegularGridInterpolator((gate_v, drain_v), flicker)

    def at(self, gate, drain, source):
        """(white, flicker) along a cycle, from the device's terminal voltages."""
        points = np.column_stack((gate - source + self.source_v, drain - source + self.source_v))
        if np.any(points < np.array(self.low) - 1e-9) or np.any(points > np.array(self.high) + 1e-9):
            raise NoiseError("a ring device leaves its noise table's grid over the cycle")
        return self.white(points), np.maximum(self.flicker(points), 0.0)


def ring_phase_noise(devices, tables, voltages, node_sensitivity, source_sensitivity):
    """Free-running phase noise coefficients of the ring, (white, flicker, per device).

    voltages maps each ring net to its waveform over one cycle on a uniform phase grid,
    node_sensitivity maps each phase net to its sensitivity (rad/C) on the same grid, and
    source_sensitivity is that of vring. A device's noise current runs from drain to source, so
    its weight is the source's sensitivity less the drain's. The phase noise is then
    white / (2 pi f)^2 + flicker / (f (2 pi f)^2), in rad^2/Hz.
    """
    white = flicker = 0.0
    shares = {}
    for device in devices:
        table = tables[device["kind"]]
        source = voltages[device["source"]] if device["source"] != "vss" else np.zeros_like(voltages["vring"])
        density, coefficient = table.at(voltages[device["gate"]], voltages[device["drain"]], source)
        weight = (source_sensitivity if device["source"] == "vring" else 0.0) - node_sensitivity[device["drain"]]
        device_white = float(np.mean(weight ** 2 * density))
        device_flicker = float(np.mean(weight * np.sqrt(coefficient)) ** 2)
        white += device_white
        flicker += device_flicker
        shares[device["name"]] = (device_white, device_flicker)
    return white, flicker, shares


def ring_spectrum(frequencies, white, flicker):
    f = np.asarray(frequencies, dtype=float)
    return white / (2 * np.pi * f) ** 2 + flicker / (f * (2 * np.pi * f) ** 2)


# through the loop

def error_transfer(frequencies, icp, kvco, divide, r, c1, c2, delay=0.0):
    """1 / (1 + G): the share of the oscillator's own phase that stays at the output."""
    gain = loop_response.open_loop(frequencies, icp, kvco, divide, r, c1, c2, delay)
    return 1 / (1 + gain)


def current_to_phase(frequencies, gain_hz_per_a):
    """|phase / current|^2 of a current noise that moves the oscillator by gain_hz_per_a, free-running."""
    return (gain_hz_per_a / np.asarray(frequencies, dtype=float)) ** 2


def on_grid(frequencies, spectrum, grid):
    """A noise spectrum on a new frequency grid, by log-log interpolation inside its own span."""
    frequencies = np.asarray(frequencies, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if grid[0] < frequencies[0] * (1 - 1e-9) or grid[-1] > frequencies[-1] * (1 + 1e-9):
        raise NoiseError(f"the spectrum spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, short of "
                         f"{grid[0]:g} to {grid[-1]:g} Hz")
    if np.any(spectrum <= 0):
        raise NoiseError("a noise spectrum is zero or negative")
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(spectrum)))


def integrated_jitter(frequencies, phase_noise, carrier, low=10e3, high=200e6):
    """RMS time jitter in seconds of a phase noise spectrum (rad^2/Hz, one-sided) at carrier, from
    low to high, by the trapezoid rule in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequencies.size != phase_noise.size or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("the phase noise needs rising frequencies, one value each")
    if not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise NoiseError("the phase noise holds negative or non-finite values")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the phase noise spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, short of "
                         f"{low:g} to {high:g} Hz")
    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate(([low], frequencies[inside], [high]))
    values = on_grid(frequencies, np.maximum(phase_noise, 1e-300), grid)
    power = np.trapezoid(values * grid, np.log(grid))
    return math.sqrt(power) / (2 * np.pi * carrier)


def ripple_amplitude(edges, frequency, period):
    """Amplitude in seconds of the sinusoidal time error at frequency in a train of rising edges
    of nominal period, fitted with a steady period and a slow quadratic drift."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise NoiseError("the ripple fit needs eight or more rising edges")
    cycles = np.round((edges - edges[0]) / period)
    if np.any(np.diff(cycles) != 1):
        raise NoiseError("the edges skip or repeat a cycle")
    span = edges[-1] - edges[0]
    if span * frequency < 1.5:
        raise NoiseError(f"the edges span {span * frequency:.2f} ripple periods, at least 1.5 are needed")
    omega = 2 * np.pi * frequency
    matrix = np.column_stack((np.ones_like(cycles), cycles, cycles ** 2, np.cos(omega * edges), np.sin(omega * edges)))
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges, rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the ripple fit is singular")
    return float(math.hypot(solution[3], solution[4]))


def sine_amplitude(t, y, frequency):
    """Amplitude of the sinusoid at frequency in a waveform, fitted beside a straight line."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size != y.size or t.size < 8 or np.any(np.diff(t) <= 0):
        raise NoiseError("the sine fit needs eight or more rising times, one value each")
    if (t[-1] - t[0]) * frequency < 1.5:
        raise NoiseError("the waveform spans less than 1.5 periods of the sine")
    omega = 2 * np.pi * frequency
    matrix = np.column_stack((np.ones_like(t), t - t[0], np.cos(omega * t), np.sin(omega * t)))
    solution, _, _, _ = np.linalg.lstsq(matrix, y, rcond=None)
    return float(math.hypot(solution[2], solution[3]))
