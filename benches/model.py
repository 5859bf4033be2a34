"""Model bench: block runs on transistors at the corner, the real-number model's parameters from
them, the loop's bandwidth and phase margin, and the model with the logic in Verilator."""

import functools
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, hop, loop_response, measure, model_params, spice

REFERENCE_HZ = 400e6
PERIOD = 1 / REFERENCE_HZ
RATIOS = (6, 7, 8, 9)
TEMP_COLD = -40.0
TEMP_HOT = 105.0
SHAPE_BAND = 16
# bands run at mid-window; the others come from a cubic in log frequency against log fins,
# checked at SHAPE_BAND and CHECK_BANDS, which the fit leaves out
FIT_BANDS = (0, 6, 12, 18, 24, 31)
INTERPOLATION_LIMIT = 0.1e-2
# vctrl span of the pump and oscillator tables, past both rails
RAIL_MARGIN = 0.03
SHAPE_FRACTIONS = (0.15, 0.28, 0.3571, 0.43, 0.5, 0.57, 0.6429, 0.75, 0.88)
# The other shape bands run from 0.28 to 0.75 of vdd only, and beyond that follow the log slope
# of SHAPE_BAND. The loop locks inside the window, and only transients leave that span.
SHAPE_BANDS = (0, SHAPE_BAND, 31)
INNER_FRACTIONS = (0.28, 0.3571, 0.43, 0.5, 0.57, 0.6429, 0.75)
# bands between the shape bands, run across the window to check the interpolation
CHECK_BANDS = (8, 24)
CHECK_FRACTIONS = (0.3571, 0.43, 0.57, 0.6429)
PUMP_STEP = 0.01
OFFSETS = (-30e-12, -10e-12, -3e-12, 0.0, 3e-12, 10e-12, 30e-12)
# the offsets that set the charge slopes, for the pump's gain at a loop case
SLOPE_OFFSETS = (-30e-12, -10e-12, 10e-12, 30e-12)
CYCLES_PER_OFFSET = 3
STAIR_STEP = 1e-3
STAIR_REACH = 8e-3
WINDOW_SETTLE = 60e-9
PASSIVE_SCALES = (0.8, 1.2)
TEMP_GRID = np.arange(TEMP_COLD, TEMP_HOT + 0.1, 5.0)
PARALLEL = 4
# Kvco at a confirmed case is the slope between held runs SLOPE_STEP either side of its lock. A
# 2 ns run reads the ring within about 100 ppm, while 10 mV moves it about 2200 ppm, so these
# runs last SLOPE_STOP and their edges are fitted by least squares. At tt in band 16 that reads
# within 10 ppm of a smooth curve. The grid's lock, which mixes the two temperature ends, missed
# the lock at the case's own temperature by up to 6.5 mV at tt, so a pair also holds a lock that
# lies up to SLOPE_REACH from its centre. Where Kvco moves 10 % over a half-window, its slope is
# then within 1 % of the lock's own, and within 0.5 % where the lock lies between its points.
SLOPE_STEP = 5e-3
SLOPE_REACH = 10e-3
SLOPE_STOP = 10e-9
# A row whose case is not measured has its near cases measured together: those within
# NEAR_BANDWIDTH of its bandwidth or NEAR_MARGIN of its margin, at most NEAR_CASES of them, the
# worst first. Measuring only the worst case chased the row along the temperatures of one band at
# ss (85, 100, then 90 C), because each measured case rose by about half a per cent above its
# estimate and handed the row to a neighbour estimated as close. A per cent of bandwidth is about
# 1.5 % of loop gain, and 0.25 deg of margin about the same, three times the estimates' error once
# the first charge runs are in.
NEAR_BANDWIDTH = 0.01
NEAR_MARGIN = 0.25
NEAR_CASES = 4
# The confirming pass may run, for each of the three rows in each of six passes, the grid points
# of one band (at most three at both temperature ends), and the pairs about the locks of its near
# cases and a charge run at each. Two passes move a row onto a measured band and then measure it.
# A pair can then show its case's lock outside the window and drop it, as band 21 at 85 C did at
# ss, and the first pass's group is chosen on the corner's pump gain alone. At ff the highest
# bandwidth went from band 5 (dropped) to bands 1, 20 and 0 and back to band 1 in four passes,
# with the bands' estimates within 1 % of one another: six passes.
CONFIRM_ROWS = 3
CONFIRM_PASSES = 6
CASE_GRID_POINTS = 6
# The confirming pass's runs are the bench's tail, because each pass waits for the one before
# it, so all the runs of a pass start at once and take what the machine's slots give them.
CONFIRM_PARALLEL = CONFIRM_ROWS * (CASE_GRID_POINTS + 2 * NEAR_CASES)
CONFIRM_POINTS = CONFIRM_PASSES * CONFIRM_PARALLEL
CONFIRM_CHARGES = CONFIRM_ROWS * CONFIRM_PASSES * NEAR_CASES
R_NOMINAL, C1_NOMINAL, C2_NOMINAL = 7e3, 10.8e-12, 0.23e-12

ROOT = decks.ROOT
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def settled(path, text):
    # runs on other threads may be reading a header already written, so it is never rewritten
    if not path.is_file():
        path.write_text(text)
    elif path.read_text() != text:
        raise SystemExit(f"{path} is asked for with other text")


def at_temperature(run, temperature, name):
    """A copy of the run whose header sets another temperature."""
    header = Path(run["header"]).read_text()
    if not re.search(r"^\.temp\s", header, re.M):
        raise SystemExit(f"{run['header']} sets no temperature")
    path = run["folder"] / f"header_{name}.spice"
    settled(path, re.sub(r"^\.temp\s.*$", f".temp {temperature:g}", header, flags=re.M))
    folder = run["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    return dict(run, header=str(path), folder=folder, temp=temperature)


def scaled(run, parameter, value, name):
    """A copy of the run whose header sets parameter (res_scale or cap_scale) to value."""
    header = Path(run["header"]).read_text()
    setting = re.compile(rf"^\.param {parameter}=\S+$", re.M)
    if len(setting.findall(header)) != 1:
        raise SystemExit(f"{run['header']} does not set {parameter} exactly once")
    path = run["folder"] / f"header_{name}.spice"
    settled(path, setting.sub(f".param {parameter}={value:g}", header))
    folder = run["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    return dict(run, header=str(path), folder=folder, **{parameter: value})


def at_resistance(run, res_scale, name):
    """A copy of the run whose header scales every resistor by res_scale."""
    return scaled(run, "res_scale", res_scale, name)


def at_capacitance(run, cap_scale, name):
    """A copy of the run whose header scales every capacitor by cap_scale."""
    return scaled(run, "cap_scale", cap_scale, name)


def checked_temperature(log, temperature):
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if found and found != {temperature}:
        raise SystemExit(f"a run meant for {temperature:g} C ran at {sorted(found)} C")


# oscillator

def in_parallel(tasks, workers=PARALLEL):
    """Results of {key: (function, *arguments)}, at most workers at a time, in the order given."""
    with ThreadPoolExecutor(workers) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, *arguments) in tasks.items()}
        return {key: future.result() for key, future in futures.items()}


def point_tasks(run, edges, bands, shapes):
    """Oscillator runs of the bands at mid-window and of the bands of shapes ({band: vctrl list})
    against vctrl, at both temperature ends, keyed (end, band, vctrl)."""
    # each point runs once, because two runs of one point would share a folder
    tasks = {}
    for name, temperature in (("cold", TEMP_COLD), ("hot", TEMP_HOT)):
        copy = at_temperature(run, temperature, name)
        for band in bands:
            tasks[(name, band, edges["mid"])] = (decks.oscillator_frequency, copy, band, edges["mid"])
        for band, shape_vctrl in shapes.items():
            for vctrl in shape_vctrl:
                tasks[(name, band, vctrl)] = (decks.oscillator_frequency, copy, band, vctrl)
    return tasks


def shape_tables(table, edges, shape_vctrl):
    """Shape of each band of SHAPE_BANDS against vctrl, relative to its mid-window frequency.

    SHAPE_BAND must be in the table at every point of shape_vctrl. Where another shape band was
    not run, its shape goes on from its nearest run point with the log slope of SHAPE_BAND.
    """
    if edges["mid"] not in shape_vctrl:
        raise SystemExit("the shape grid must hold the window centre")
    values = {"shape_band": list(SHAPE_BANDS), "shape_vctrl_v": list(shape_vctrl)}
    for name in ("cold", "hot"):
        reference = np.array([table[(name, SHAPE_BAND, vctrl)] for vctrl in shape_vctrl])
        rows = []
        for band in SHAPE_BANDS:
            run = [k for k, vctrl in enumerate(shape_vctrl) if (name, band, vctrl) in table]
            if len(run) < 2 or edges["mid"] not in [shape_vctrl[k] for k in run]:
                raise SystemExit(f"band {band} was run at {len(run)} points of the shape grid at the {name} end")
            if run != list(range(run[0], run[-1] + 1)):
                raise SystemExit(f"band {band} was not run on one stretch of the shape grid at the {name} end")
            frequency = np.empty(len(shape_vctrl))
            frequency[run] = [table[(name, band, shape_vctrl[k])] for k in run]
            for k in range(run[0]):
                frequency[k] = frequency[run[0]] * reference[k] / reference[run[0]]
            for k in range(run[-1] + 1, len(shape_vctrl)):
                frequency[k] = frequency[run[-1]] * reference[k] / reference[run[-1]]
            shape = frequency / table[(name, band, edges["mid"])]
            if np.any(np.diff(shape) <= 0):
                raise SystemExit(f"band {band} does not rise with vctrl at the {name} end: {np.round(shape, 4)}")
            rows.append(shape)
        values[f"shape_{name}"] = np.concatenate(rows)
    return values


def band_tables(table, edges, label):
    """Every band at mid-window at both temperature ends, from FIT_BANDS, checked at the other
    bands run at mid-window."""
    fins = model_params.band_fins((ROOT / "circuits" / "band_bias.sp").read_text())
    values = {}
    for name in ("cold", "hot"):
        found = {band: table[(name, band, edges["mid"])] for band in FIT_BANDS}
        checks = {band: frequency for (end, band, vctrl), frequency in table.items()
                  if end == name and vctrl == edges["mid"] and band not in FIT_BANDS}
        if SHAPE_BAND not in checks:
            raise SystemExit(f"{label}: band {SHAPE_BAND} was not run at mid-window at the {name} end")
        fitted = model_params.interpolated_bands(fins, found)
        errors = {band: fitted[band] / frequency - 1 for band, frequency in checks.items()}
        print(f"{label}, {name}: bands interpolated from {', '.join(map(str, FIT_BANDS))} against their runs: "
              + ", ".join(f"band {band} {error * 100:+.3f} %" for band, error in sorted(errors.items())))
        worst = max(errors, key=lambda band: abs(errors[band]))
        if abs(errors[worst]) > INTERPOLATION_LIMIT:
            raise SystemExit(f"{label}: the band interpolation misses band {worst} at the {name} end "
                             f"by {errors[worst] * 100:+.3f} %")
        values[f"band_{name}_hz"] = model_params.interpolated_bands(fins, {**found, **checks})
    return values


def shape_grid(vdd):
    return [-RAIL_MARGIN] + [fraction * vdd for fraction in SHAPE_FRACTIONS] + [vdd + RAIL_MARGIN]


def shape_check(table, values, edges, bands, check_vctrl):
    """Worst error of the interpolated shape against bands that were run across the window but
    not used for it: of the frequency, and of the tuning from mid-window, each as a fraction."""
    p = {name: np.atleast_1d(np.asarray(value, dtype=float)) for name, value in values.items()}
    p.update(temp_cold_c=np.array([TEMP_COLD]), temp_hot_c=np.array([TEMP_HOT]))
    frequency_error, tuning_error, worst = 0.0, 0.0, None
    for name, temperature in (("cold", TEMP_COLD), ("hot", TEMP_HOT)):
        for band in bands:
            centre = table[(name, band, edges["mid"])]
            for vctrl in check_vctrl:
                measured = table[(name, band, vctrl)] / centre
                model = float(model_params.band_shape(p, band, vctrl, temperature))
                frequency_error = max(frequency_error, abs(math.log(model / measured)))
                error = abs((model - measured) / (measured - 1))
                if error >= tuning_error:
                    tuning_error = error
                    worst = (f"band {band} at the {name} end, vctrl {vctrl:.4f} V: tuning from mid-window "
                             f"{(measured - 1) * 100:+.3f} % run, {(model - 1) * 100:+.3f} % interpolated")
    return frequency_error, tuning_error, worst


def own_shapes(vdd):
    """Shape grid of each band run at the corner's own resistance: SHAPE_BAND across the whole
    span, the other shape bands across INNER_FRACTIONS and the check bands across the window."""
    shapes = {band: [fraction * vdd for fraction in INNER_FRACTIONS] for band in SHAPE_BANDS}
    shapes[SHAPE_BAND] = shape_grid(vdd)
    shapes.update({band: [fraction * vdd for fraction in CHECK_FRACTIONS] for band in CHECK_BANDS})
    return shapes


def slope_point(run, band, vctrl):
    """Frequency of phase 0 at one band and vctrl from a held run of SLOPE_STOP, fitted to its
    rising edges."""
    folder = run["folder"] / f"slope{band:02d}_{vctrl:.4f}"
    start = decks.held_start(run, band, vctrl, folder)
    log, _ = spice.run(decks.oscillator(run, band, vctrl, start, stop=SLOPE_STOP, held=True), folder, "oscillator")
    checked_temperature(log, run["temp"])
    wave = spice.read_wrdata(folder / "oscillator.dat", ["v(ph0)"])
    if wave["time"][-1] < SLOPE_STOP * 0.999:
        raise SystemExit(f"the held run of band {band} at {vctrl:.4f} V ended at {wave['time'][-1]:.3e} s")
    return measure.fitted_frequency(wave["time"], wave["v(ph0)"], run["vdd"] / 2, decks.SETTLE, SLOPE_STOP)


def oscillator_tables(table, edges, shape_vctrl, label):
    """Every band at mid-window, and the shape against vctrl of the shape bands, at both
    temperature ends."""
    values = shape_tables(table, edges, shape_vctrl)
    values.update(band_tables(table, edges, label))
    return values


# charge pump

def pump_deck(run, state, edges, folder_name, band):
    """Band bias in band, charge pump and loop filter, with vctrl swept by a source; state is up,
    down or off."""
    vdd = run["vdd"]
    bits = " ".join(f"th{k}" for k in range(decks.UNITS))
    up, down = {"up": (1, 0), "down": (0, 1), "off": (0, 0)}[state]
    lines = decks.preamble(f"kimsett charge pump current, {state}", run, ["band_bias", "charge_pump", "loop_filter"])
    lines += [f"vctrl vctrl 0 {edges['mid']}", "vslew slew_bypass 0 0", f"venable enable 0 {vdd}",
              f"vring vring 0 {0.41 * vdd / 0.7:.4f}", f"vmid vmid 0 {edges['mid']}", "vprecharge precharge 0 0",
              f"vup up 0 {vdd * up}", f"vupb upb 0 {vdd * (1 - up)}",
              f"vdn dn 0 {vdd * down}", f"vdnb dnb 0 {vdd * (1 - down)}"]
    lines += [f"vth{k} th{k} 0 {vdd * level}" for k, level in enumerate(decks.thermometer(band))]
    lines += [f"xbias vctrl {bits} slew_bypass enable vring icp vdd 0 band_bias",
              "xcp up upb dn dnb icp vctrl vdd 0 charge_pump",
              "xfilter vctrl vint vmid precharge vdd 0 loop_filter"]
    lines += decks.wires(["icp", "vint"])
    low, high = -RAIL_MARGIN, vdd + RAIL_MARGIN
    sweep = [f".dc vctrl {low:.4f} {high + PUMP_STEP / 2:.4f} {PUMP_STEP}", ".control", "set wr_singlescale",
             "set wr_vecnames", "run", "wrdata pump.dat i(vctrl) v(vint)", "quit", ".endc", ".end"]
    folder = run["folder"] / folder_name
    # Either start can miss the first point's operating point on these models: with the
    # typical start values the beta reference failed at tt, -40 C, R x0.8, band 16, down.
    try:
        log, _ = spice.run("\n".join(lines + [decks.bias_nodeset("xbias", vdd)] + sweep) + "\n", folder, "pump")
    except spice.SpiceError:
        (folder / "pump.dat").unlink(missing_ok=True)
        log, _ = spice.run("\n".join(lines + sweep) + "\n", folder, "pump_plain")
    checked_temperature(log, run["temp"])
    wave = spice.read_wrdata(folder / "pump.dat", ["i(vctrl)"])
    # the sweep is the first column, and current into vctrl enters the source at its positive node
    return wave[next(iter(wave))], wave["i(vctrl)"]


def trim_bands():
    """First band of each trim state of the pump."""
    return model_params.pump_trim_bands((ROOT / "circuits" / "band_bias.sp").read_text())


def pump_sweeps(run, edges, bands, name=""):
    """Pump currents against vctrl in the trim state of each of bands, one row a state, and the
    idle sweep of the state that holds SHAPE_BAND, or of the first state if none does."""
    vctrl, rows, idle = None, {"up": [], "down": []}, None
    for band in bands:
        folder = f"pump{name}_b{band}"
        grid, off = pump_deck(run, "off", edges, f"{folder}_off", band)
        vint = spice.read_wrdata(run["folder"] / f"{folder}_off" / "pump.dat", ["v(vint)"])["v(vint)"]
        up_grid, up = pump_deck(run, "up", edges, f"{folder}_up", band)
        down_grid, down = pump_deck(run, "down", edges, f"{folder}_down", band)
        if vctrl is None:
            vctrl = grid
        if not (all(np.array_equal(other, vctrl) for other in (grid, up_grid, down_grid)) and vint.size == vctrl.size):
            raise SystemExit("the pump sweeps do not share one vctrl grid")
        rows["up"].append(up - off)
        rows["down"].append(-(down - off))
        if idle is None or band <= SHAPE_BAND:
            idle = (off, vint)
    return vctrl, {side: np.concatenate(row) for side, row in rows.items()}, idle


def pump_ends(run, edges, bands):
    """Up and down currents against vctrl in each trim state (bands holds the first band of each),
    and the leakage into the filter at VL, mid-window and VH, at both temperature ends.

    The leakage into vctrl is the held source's current with the pump idle, which takes the
    leakage onto vint too, through the filter's resistor. The share onto vint is read from the
    drop across that resistor.
    """
    values = {"pump_trim_band": np.array(bands, dtype=float)}
    resistance = R_NOMINAL * run["res_scale"]
    for name, temperature in (("cold", TEMP_COLD), ("hot", TEMP_HOT)):
        copy = at_temperature(run, temperature, name)
        vctrl, rows, (off, vint) = pump_sweeps(copy, edges, bands)
        shared = values.get("pump_vctrl_v", vctrl)
        if not np.array_equal(shared, vctrl):
            raise SystemExit("the pump sweeps do not share one vctrl grid")
        values.update({"pump_vctrl_v": vctrl, f"pump_up_{name}_a": rows["up"], f"pump_down_{name}_a": rows["down"],
                       f"vctrl_leakage_{name}_a": float(np.interp(edges["mid"], vctrl, off))})
        for point in ("low", "mid", "high"):
            values[f"vctrl_leakage_{name}_{point}_a"] = float(np.interp(edges[point], vctrl, off))
            values[f"vint_leakage_{name}_{point}_a"] = float(np.interp(edges[point], vctrl, vint - vctrl)) / resistance
    return values


def pump_tables(run, edges, bands):
    """The model's pump entries at the corner's temperature, one row for the trim state of each of
    bands, and the pump at both temperature ends."""
    vctrl, rows, _ = pump_sweeps(run, edges, bands)
    ends = pump_ends(run, edges, bands)
    values = {"pump_trim_band": np.array(bands, dtype=float), "pump_vctrl_v": vctrl, "pump_up_a": rows["up"],
              "pump_down_a": rows["down"], "vctrl_leakage_cold_a": ends["vctrl_leakage_cold_a"],
              "vctrl_leakage_hot_a": ends["vctrl_leakage_hot_a"]}
    return values, ends


def clock_source(name, node, rises, vdd):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + 20e-12:.6e} {vdd}", f"{rise + 1.25e-9:.6e} {vdd}",
                   f"{rise + 1.27e-9:.6e} 0"]
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def pump_charges(run, edges, held, band=SHAPE_BAND, vctrl=None, offsets=OFFSETS, name=None):
    """Pump charge in each reference cycle, the fb edge placed at each offset, into vctrl held at
    vctrl (mid-window unless given) or, with held false, into the loop filter with vctrl free from
    there, with the band bias in band."""
    vdd = run["vdd"]
    start_vctrl = edges["mid"] if vctrl is None else vctrl
    name = name or ("charge" if held else "charge_filter")
    folder = run["folder"] / name
    log = decks.bias_operating_point(run, band, start_vctrl, folder / "bias")
    bits = " ".join(f"th{k}" for k in range(decks.UNITS))
    first = 2e-9
    cycles = len(offsets) * CYCLES_PER_OFFSET
    ref_rises = [first + k * PERIOD for k in range(cycles)]
    fb_rises = [first + k * PERIOD + offsets[k // CYCLES_PER_OFFSET] for k in range(cycles)]
    stop = first + cycles * PERIOD
    lines = decks.preamble("kimsett phase detector and pump charge per cycle", run,
                           ["band_bias", "charge_pump", "pfd", "loop_filter"], decks.OPTIONS + " chgtol=1e-16")
    if held:
        lines += [f"vctrl vctrl_source 0 {start_vctrl}", "rctrl vctrl_source vctrl 1"]
        measured, start = "i(vctrl)", ""
    else:
        lines += ["vprobe pump_out vctrl 0"]
        measured, start = "i(vprobe)", f" v(vctrl)={start_vctrl} v(vint)={start_vctrl}"
    lines += ["vslew slew_bypass 0 0", f"venable enable 0 {vdd}",
              f"vring vring 0 {0.41 * vdd / 0.7:.4f}", f"vmid vmid 0 {edges['mid']}", "vprecharge precharge 0 0",
              clock_source("vref", "ref_source", [r - 10e-12 for r in ref_rises], vdd),
              clock_source("vfb", "fb_source", [r - 10e-12 for r in fb_rises], vdd),
              "rref ref_source ref_in 100", "rfb fb_source fb_in 100",
              "xref_buffer ref_in refclk vdd 0 ref_buffer", "xfb_buffer fb_in fb vdd 0 ref_buffer",
              "xpfd refclk fb up upb dn dnb vdd 0 pfd",
              f"xcp up upb dn dnb icp {'vctrl' if held else 'pump_out'} vdd 0 charge_pump",
              "xfilter vctrl vint vmid precharge vdd 0 loop_filter"]
    lines += [f"vth{k} th{k} 0 {vdd * level}" for k, level in enumerate(decks.thermometer(band))]
    lines += [f"xbias vctrl {bits} slew_bypass enable vring icp vdd 0 band_bias"]
    # icp is left to the operating point, because the pump's bias diode differs from the op deck's load
    lines += [decks.bias_start(log, "xbias", {"vdd": "vdd"}), ".ic v(xpfd.qup)=0 v(xpfd.qdn)=0" + start]
    lines += decks.wires(["ref_in", "fb_in", "refclk", "fb", "up", "upb", "dn", "dnb", "icp", "vint"])
    lines += [f".tran 1p {stop:.4e} 0 2p", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save v(refclk) {measured}", "run", f"wrdata charge.dat v(refclk) {measured}", "quit", ".endc", ".end"]
    log, _ = spice.run("\n".join(lines) + "\n", folder, "charge")
    checked_temperature(log, run["temp"])
    wave = spice.read_wrdata(folder / "charge.dat", ["v(refclk)", measured])
    t, current = wave["time"], wave[measured]
    if t[-1] < stop * 0.999:
        raise SystemExit(f"the {name} run ended at {t[-1]:.3e} s")
    charges = []
    for index, offset in enumerate(offsets):
        k = (index + 1) * CYCLES_PER_OFFSET - 1
        start = first + k * PERIOD - PERIOD / 2
        inside = (t >= start) & (t <= start + PERIOD)
        grid = np.concatenate(([start], t[inside], [start + PERIOD]))
        values = np.interp(grid, t, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    print(f"charge per cycle {'into a held vctrl' if held else 'into the loop filter'} ({name}): "
          + ", ".join(f"{o * 1e12:+.0f} ps {q * 1e15:+.3f} fC" for o, q in zip(offsets, charges)))
    return charges


def case_charge(run, edges, band, vctrl):
    """Mean of the up and down charge slopes of the pump into the loop filter, in A, with vctrl
    free from vctrl and the band bias in band."""
    charges = pump_charges(run, edges, False, band, vctrl, SLOPE_OFFSETS, f"charge_b{band:02d}_{vctrl:.4f}")
    slopes = model_params.charge_slopes(SLOPE_OFFSETS, charges)
    return (slopes["up_slope"] + slopes["down_slope"]) / 2


def charge_per_cycle(run, edges):
    """The pump's offset and dead zone as it drives the loop filter, and its gain there against a held
    vctrl, which the model's pump currents take.

    vctrl steps by the pulse's charge over the shunt capacitor in each pulse, and the steering
    node's capacitance follows it and hands that share to the idle branch when the pulse ends. The
    pump then delivers about 5 % less charge per ps of offset into the filter than into a held
    vctrl, at the pump's DC current.
    """
    with ThreadPoolExecutor(2) as pool:
        held, free = pool.map(lambda held: pump_charges(run, edges, held), (True, False))
    figures = model_params.charge_figures(OFFSETS, free)
    stiff = model_params.charge_figures(OFFSETS, held)
    gain = model_params.pump_gain(figures, stiff)
    print(f"pump into the loop filter: charge slopes of {figures['up_slope'] * 1e6:.2f} and {figures['down_slope'] * 1e6:.2f} uA "
          f"against {stiff['up_slope'] * 1e6:.2f} and {stiff['down_slope'] * 1e6:.2f} uA into a held "
          f"vctrl, a gain of {gain:.4f}")
    return dict(figures, gain=gain)


# comparators

def comparator_edges(run, edges, full_only=False):
    """Trip points of both comparators on the full and inner windows, or on the full one alone,
    from staircases of vint."""
    vdd = run["vdd"]
    folder = run["folder"] / "comparators"
    ideal = {("high", 0): 18 / 28 * vdd, ("low", 0): 10 / 28 * vdd, ("high", 1): 17 / 28 * vdd,
             ("low", 1): 11 / 28 * vdd}
    if full_only:
        ideal = {key: level for key, level in ideal.items() if key[1] == 0}
    steps = np.arange(-STAIR_REACH, STAIR_REACH + STAIR_STEP / 2, STAIR_STEP)
    settle = 20e-9
    points, inner_points, stairs = ["0 0"], ["0 0"], []
    t = settle
    window = 0
    for (side, inner), level in ideal.items():
        # the edge reservoirs take about 45 ns at ss to follow the window's one-tap move
        if inner != window:
            points += [f"{t:.6e} {level + steps[0]:.6f}", f"{t + WINDOW_SETTLE - 20e-12:.6e} {level + steps[0]:.6f}"]
            inner_points += [f"{t:.6e} {vdd * inner}", f"{t + WINDOW_SETTLE - 20e-12:.6e} {vdd * inner}"]
            t += WINDOW_SETTLE
            window = inner
        for step in steps:
            # the level changes at the falling reference edge, half a period before the decision
            stairs.append((side, inner, level + step, t + PERIOD))
            points += [f"{t:.6e} {level + step:.6f}", f"{t + PERIOD - 20e-12:.6e} {level + step:.6f}"]
            inner_points += [f"{t:.6e} {vdd * inner}", f"{t + PERIOD - 20e-12:.6e} {vdd * inner}"]
            t += PERIOD
    stop = t + PERIOD
    first = PERIOD / 2
    rises = [first + k * PERIOD for k in range(int(stop / PERIOD))]
    lines = decks.preamble("kimsett window comparator trip points", run, ["window_comparator", "loop_filter"],
                           decks.OPTIONS + " chgtol=1e-16")
    lines[-1] = f"vsupply vdd 0 pwl(0 0 1n {vdd})"
    lines += [clock_source("vref", "ref_source", [r - 10e-12 for r in rises], vdd), "rref ref_source ref_in 100",
              "xref_buffer ref_in refclk vdd 0 ref_buffer",
              f"vint vint_source 0 pwl({' '.join(points)})", "rint vint_source vint 1",
              f"vinner inner_source 0 pwl({' '.join(inner_points)})", "rinner inner_source inner 100",
              "vwin0 win0 0 0", "vwin1 win1 0 0", "vprecharge precharge 0 0",
              f"vctrl vctrl 0 {edges['mid']}",
              "xwindow vint refclk inner win0 win1 vmid comp_hi comp_lo vdd 0 window_comparator",
              "xfilter vctrl vint vmid precharge vdd 0 loop_filter"]
    for net in ("comp_hi", "comp_lo"):
        lines += [f"n{net}_p {net}_load {net} vdd vdd pmos_rvt l=21n nfin=2",
                  f"n{net}_n {net}_load {net} 0 0 nmos_rvt l=21n nfin=2"]
    lines += decks.wires(["ref_in", "refclk", "inner", "comp_hi", "comp_lo", "comp_hi_load", "comp_lo_load"])
    lines += [decks.reservoir_start("xwindow", vdd)]
    lines += [f".tran 1p {stop:.4e} 0 3p uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(refclk) v(comp_hi) v(comp_lo) v(vmid)", "run",
              "wrdata comparators.dat v(refclk) v(comp_hi) v(comp_lo) v(vmid)", "quit", ".endc", ".end"]
    log, _ = spice.run("\n".join(lines) + "\n", folder, "comparators")
    checked_temperature(log, run["temp"])
    wave = spice.read_wrdata(folder / "comparators.dat", ["v(refclk)", "v(comp_hi)", "v(comp_lo)", "v(vmid)"])
    time = wave["time"]
    if time[-1] < stop * 0.999:
        raise SystemExit(f"the comparator run ended at {time[-1]:.3e} s")
    # decisions are read half a period after the deciding edge
    trips = {}
    for side, inner in ideal:
        chosen = [(level, at) for s, i, level, at in stairs if s == side and i == inner]
        levels = np.array([level for level, _ in chosen])
        output = wave["v(comp_hi)"] if side == "high" else wave["v(comp_lo)"]
        decided = np.interp([at + PERIOD / 2 for _, at in chosen], time, output) > vdd / 2
        decisions = decided.astype(int) if side == "high" else (~decided).astype(int)
        trips[(side, inner)] = model_params.trip_point(levels, decisions)
    clock = measure.crossings(time, wave["v(refclk)"], vdd / 2, "rise")
    changes = np.concatenate([measure.crossings(time, wave["v(comp_hi)"], vdd / 2, edge) for edge in ("rise", "fall")])
    delays = [change - clock[np.searchsorted(clock, change) - 1] for change in changes if change > clock[0]]
    if not delays:
        raise SystemExit("comp_hi never changed in the comparator run")
    precharge = measure.average(time, wave["v(vmid)"], settle, time[-1])
    found = {"window_high_v": trips[("high", 0)], "window_low_v": trips[("low", 0)],
             "comparator_delay_s": float(np.max(delays)), "precharge_v": precharge,
             "offsets": {key: trips[key] - ideal[key] for key in ideal}}
    if not full_only:
        found.update(inner_high_v=trips[("high", 1)], inner_low_v=trips[("low", 1)])
    return found


# band bias hop

def hop_ramp(run, edges):
    """Ring current of one slewed hop up and one down, run on the band_hop bench's deck with the ring's
    measured load."""
    copy = dict(run, folder=run["folder"] / "hop")
    load = hop.ring_load(copy, edges["mid"])
    t, current, up, down = hop.slewed(copy, edges["mid"], load)
    return model_params.hop_tables(t, current, up, down)


# loop figures from the parameters

def extreme_table(values, ends):
    """The loop cases' tables at one resistor extreme: bands, shape and pump at both temperature ends."""
    table = {name: np.atleast_1d(np.asarray(value, dtype=float)) for name, value in values.items()}
    table.update({name: np.asarray(value, dtype=float) for name, value in ends.items() if name.startswith("pump_")})
    table.update(temp_cold_c=np.array([TEMP_COLD]), temp_hot_c=np.array([TEMP_HOT]),
                 vctrl_span_v=np.array([values["shape_vctrl_v"][0], values["shape_vctrl_v"][-1]]))
    return table


def extreme_tasks(run, edges, res_scale, window, bands):
    """Runs at a resistor extreme other than the corner's own, from the corner's transistors:
    the pump at both temperature ends, and the shape grid around the window with the bands that
    the interpolation needs."""
    copy = at_resistance(run, res_scale, f"res_{res_scale:g}")
    full = shape_grid(run["vdd"])
    low, high = window
    below = max(k for k, vctrl in enumerate(full) if vctrl < low - 5e-3)
    above = min(k for k, vctrl in enumerate(full) if vctrl > high + 5e-3)
    shape_vctrl = full[below:above + 1]
    tasks = {(res_scale, "pump"): (pump_ends, copy, edges, bands)}
    tasks.update({(res_scale, key): task for key, task in point_tasks(copy, edges, FIT_BANDS,
                                                                   {band: shape_vctrl for band in SHAPE_BANDS}).items()})
    return tasks, shape_vctrl


def extreme_result(results, edges, res_scale, shape_vctrl):
    table = {key: value for (scale, key), value in results.items() if scale == res_scale and key != "pump"}
    values = oscillator_tables(table, edges, shape_vctrl, f"R x{res_scale:g}")
    return extreme_table(values, results[(res_scale, "pump")])


def measured_lock(points, share, target, low, high, step=5e-3):
    """Lock vctrl and Kvco of a band from its measured frequencies {(end, vctrl): hz}, or None
    where those points do not hold target inside low to high.

    Each end is linear in vctrl between its points and the two ends mix in log frequency by the
    temperature share, as the model's own shape does.
    """
    for value in points.values():
        if not (math.isfinite(value) and value > 0):
            raise SystemExit(f"a measured oscillator point reads {value} Hz")
    grid = sorted({vctrl for end, vctrl in points if (("cold", vctrl) in points and ("hot", vctrl) in points)})
    if len(grid) < 2:
        return None
    grid = np.array(grid)

    def frequency(vctrl):
        cold = np.interp(vctrl, grid, [points[("cold", v)] for v in grid])
        hot = np.interp(vctrl, grid, [points[("hot", v)] for v in grid])
        return np.exp((1 - share) * np.log(cold) + share * np.log(hot))

    start, stop = max(grid[0], low), min(grid[-1], high)
    if stop <= start:
        return None
    span = np.linspace(start, stop, 201)
    curve = frequency(span)
    if np.any(np.diff(curve) <= 0):
        raise SystemExit(f"a measured band does not rise with vctrl: {np.round(curve[::50] / 1e9, 4)} GHz")
    if not curve[0] <= target <= curve[-1]:
        return None
    vctrl = float(np.interp(target, curve, span))
    below, above = max(vctrl - step, grid[0]), min(vctrl + step, grid[-1])
    return vctrl, float((frequency(above) - frequency(below)) / (above - below))


def slope_lock(pairs, target):
    """Lock vctrl and Kvco of a case from pairs of held runs at its own temperature, each
    (vctrl below, hz, vctrl above, hz), and whether a pair holds the target: its straight line
    meets the target within SLOPE_REACH of its centre.

    Where none does, the pair whose line meets the target nearest its own centre gives the lock
    on that line, for the next pair to be placed about.
    """
    best = None
    for below, low, above, high in pairs:
        for value in (low, high):
            if not (math.isfinite(value) and value > 0):
                raise SystemExit(f"a held run about a lock reads {value} Hz")
        if not above > below or not high > low:
            raise SystemExit(f"a band does not rise with vctrl from {below:.4f} to {above:.4f} V: "
                             f"{low / 1e9:.5f} and {high / 1e9:.5f} GHz")
        kvco = (high - low) / (above - below)
        vctrl = below + (target - low) / kvco
        distance = abs(vctrl - (below + above) / 2)
        held = distance <= SLOPE_REACH + 1e-9
        if best is None or (held, -distance) > (best[2], -best[3]):
            best = (vctrl, kvco, held, distance)
    return best[0], best[1], best[2]


def gain_estimate(points):
    """The pump's gain into the filter for cases without their own charge run, from the runs so
    far ([(temperature, r_scale, c_scale, gain)]): interpolated in temperature between those at
    the same R and C, or else at the same C, or else between all, and 1 with none."""
    def estimate(temperature, r_scale, c_scale):
        same_c = [(t, r, gain) for t, r, c, gain in points if abs(c - c_scale) < 1e-9]
        chosen = ([(t, gain) for t, r, gain in same_c if abs(r - r_scale) < 1e-9]
                  or [(t, gain) for t, _, gain in same_c] or [(t, gain) for t, _, _, gain in points])
        if not chosen:
            return 1.0
        found = {}
        for t, gain in chosen:
            found.setdefault(round(float(t), 3), []).append(gain)
        grid = sorted(found)
        return float(np.interp(temperature, grid, [np.mean(found[t]) for t in grid]))
    return estimate


def case_key(r_scale, temperature, band):
    return (round(float(r_scale), 6), round(float(temperature), 3), int(band))


def interpolated_locks(tables, window):
    """(r_scale, ratio, band, temperature, vctrl, Kvco) of every case that the interpolated
    tables lock inside the window."""
    low, high = window
    locks = []
    for r_scale, p in tables.items():
        for ratio in RATIOS:
            for band in range(model_params.BANDS):
                for temperature in TEMP_GRID:
                    vctrl = model_params.lock_vctrl(p, band, ratio * REFERENCE_HZ, temperature, low, high)
                    if vctrl is not None:
                        locks.append((r_scale, ratio, band, temperature, vctrl,
                                      model_params.ring_gain(p, band, vctrl, temperature)))
    return locks


@functools.lru_cache(maxsize=65536)
def case_figures(icp, kvco, ratio, r_scale, c_scale):
    return loop_response.figures(icp, kvco, ratio, R_NOMINAL * r_scale, C1_NOMINAL * c_scale, C2_NOMINAL * c_scale,
                                 PERIOD / 2)


def loop_cases(tables, window, measured=None, slopes=None, charges=None, corner=None, locks=None):
    """Bandwidth and phase margin for every ratio, band used, temperature and passive extreme.

    tables holds the block tables at each resistor extreme, which sets the filter's R there too,
    with the pump's DC currents. No block table depends on cap_scale in steady state (the pump
    tables are dc sweeps, the ring has no scaled capacitor, and the capacitors of the band bias
    and the pump's replica loop only filter or compensate), so C takes both extremes here alone.

    measured holds oscillator points of some bands at both temperature ends, {(r_scale, band):
    {(end, vctrl): hz}}. A case whose lock those points hold takes its vctrl and Kvco from them,
    and the others take the interpolated shape. A case whose band is measured on both sides of
    its interpolated lock, but does not reach the target inside the window there, is dropped,
    because that band does not lock at that ratio and temperature.

    slopes holds pairs of held runs about a case's lock at its own temperature, {case_key:
    [(vctrl, hz, vctrl, hz)]}, and a pair that holds the target gives the case its vctrl and
    Kvco. charges holds the pump's charge slope into the filter at a case, {(case_key, c_scale):
    [(vctrl, A)]}, and one within SLOPE_REACH of the lock gives the case its pump gain, the slope
    over the DC current there. A case is measured where both hold it. locks, from
    interpolated_locks, saves finding the interpolated locks again.

    The other cases are estimates that only rank the cases. Their Kvco is scaled as the pair
    scaled the case of their band and resistor extreme nearest in vctrl, and their pump gain is
    interpolated in temperature between the charge runs and corner ((temperature, r_scale,
    c_scale, gain) or None). Without that, a measured case that moves by its correction hands its row to
    a neighbour that has not had it, and the passes chase one another along the temperatures.
    """
    measured, slopes, charges = measured or {}, slopes or {}, charges or {}
    low, high = window
    runs = [] if corner is None else [corner]
    for (key, c_scale), found in charges.items():
        r_scale, temperature, band = key
        for vctrl, slope in found:
            current = model_params.pump_current_at(tables[r_scale], vctrl, temperature, band)
            runs.append((temperature, r_scale, c_scale, slope / current))
    estimate = gain_estimate(runs)

    # lock and Kvco of every case, and the pairs' corrections of the Kvco before them
    found_locks, used, dropped, corrections = [], {}, 0, {}
    for r_scale, ratio, band, temperature, vctrl, kvco in locks or interpolated_locks(tables, window):
        p = tables[r_scale]
        target = ratio * REFERENCE_HZ
        source = "interpolated"
        if (r_scale, band) in measured:
            share = model_params.temperature_share(p, temperature)
            found = measured_lock(measured[(r_scale, band)], share, target, low, high)
            if found is None and spans(measured[(r_scale, band)], vctrl):
                dropped += 1
                continue
            if found is not None:
                vctrl, kvco = found
                source = "grid"
        key = case_key(r_scale, temperature, band)
        if key in slopes:
            vctrl, paired, held = slope_lock(slopes[key], target)
            if not low <= vctrl <= high:
                dropped += 1
                continue
            if held:
                corrections.setdefault((r_scale, band, source), []).append((vctrl, paired / kvco))
            kvco = paired
            source = "measured" if held else "slope pair off its lock"
        used.setdefault(ratio, set()).add(band)
        found_locks.append([r_scale, ratio, band, temperature, key, vctrl, kvco, source, 1.0])
    locks = found_locks
    missing = [ratio for ratio in RATIOS if ratio not in used]
    if missing:
        raise SystemExit(f"no band reaches N x 400 MHz inside the window for N = {missing}")
    for lock in locks:
        r_scale, band, vctrl, source = lock[0], lock[2], lock[5], lock[7]
        if (r_scale, band, source) in corrections:
            lock[8] = min(corrections[(r_scale, band, source)], key=lambda item: abs(item[0] - vctrl))[1]
            lock[6] *= lock[8]

    cases = []
    for r_scale, ratio, band, temperature, key, vctrl, kvco, source, scale in locks:
        p = tables[r_scale]
        current = model_params.pump_current_at(p, vctrl, temperature, band)
        for c_scale in PASSIVE_SCALES:
            near = [(abs(at - vctrl), at, slope) for at, slope in charges.get((key, c_scale), [])
                    if abs(at - vctrl) <= SLOPE_REACH + 1e-9]
            if near:
                _, at, slope = min(near)
                gain = slope / model_params.pump_current_at(p, at, temperature, band)
            else:
                gain = estimate(temperature, r_scale, c_scale)
            icp = current * gain
            figures = dict(case_figures(icp, kvco, ratio, r_scale, c_scale))
            figures.update(gain=icp * kvco / ratio, band=band, ratio=ratio, temperature=temperature,
                           r_scale=r_scale, c_scale=c_scale, vctrl=vctrl, kvco=kvco, source=source,
                           pump_gain=gain, own_charge=bool(near), measured=source == "measured" and bool(near))
            kind = source if scale == 1.0 else f"{source}, scaled by {scale:.4f} from a pair"
            label = (f"N={ratio} band {band} {temperature:g} C vctrl {vctrl:.3f} V R x{r_scale:g} "
                     f"C x{c_scale:g}, Icp {icp * 1e6:.1f} uA (DC x{gain:.4f}, "
                     f"{'own charge run' if near else 'estimated'}), Kvco {kvco / 1e9:.3f} GHz/V, {kind}")
            cases.append((label, figures))
    for ratio in RATIOS:
        print(f"bands used for N={ratio}: {sorted(used[ratio])}")
    if dropped:
        print(f"{dropped} cases left out, whose measured band does not reach the target inside the window")
    return cases


def spans(points, vctrl, step=5e-3):
    """Whether measured points {(end, vctrl): hz} hold both temperature ends at least step below
    and above vctrl."""
    both = [v for end, v in points if end == "cold" and ("hot", v) in points]
    return bool(both) and min(both) <= vctrl - step and max(both) >= vctrl + step


def point_key(r_scale, end, band, vctrl):
    return (round(float(r_scale), 6), end, int(band), round(float(vctrl), 6))


def wanted_points(grid, figures, measured, step=SLOPE_REACH):
    """Grid points to measure for a worst case that its band's measured points do not hold: those
    that span its lock vctrl and step around it, so that they also hold the locks of the band's
    neighbours in temperature, or where those are measured already, one more on each side of the
    band's measured span."""
    vctrl = figures["vctrl"]
    first = int(np.searchsorted(grid, vctrl - step, side="right")) - 1
    last = int(np.searchsorted(grid, vctrl + step, side="left"))
    if first < 0 or last >= len(grid):
        raise SystemExit(f"vctrl {vctrl:.4f} V lies outside the shape grid")
    chosen = grid[first:last + 1]
    have = sorted({point for _, point in measured.get((figures["r_scale"], figures["band"]), {})})
    if have and have[0] <= chosen[0] and chosen[-1] <= have[-1]:
        first, last = grid.index(have[0]), grid.index(have[-1])
        chosen = [grid[max(first - 1, 0)], grid[min(last + 1, len(grid) - 1)]]
    return [point_key(figures["r_scale"], end, figures["band"], point) for point in chosen for end in ("cold", "hot")]


def unconfirmed(cases):
    """The cases that set bw_min, bw_max and pm_min and are not measured, each once."""
    found = {}
    for label, figures in loop_response.worst(cases).values():
        if not figures["measured"]:
            found[label] = figures
    return found


def near_cases(cases, near_bandwidth=NEAR_BANDWIDTH, near_margin=NEAR_MARGIN, most=NEAR_CASES):
    """For each row whose case is not measured, the cases not measured within near_bandwidth (a
    share) of its bandwidth or near_margin (deg) of its margin, at most most of them, the worst
    first, each once."""
    rows = {"bw_min": ("bandwidth", 1), "bw_max": ("bandwidth", -1), "pm_min": ("margin", 1)}
    found = {}
    for name, (label, worst) in loop_response.worst(cases).items():
        if worst["measured"]:
            continue
        figure, sign = rows[name]
        reach = near_margin if figure == "margin" else near_bandwidth * worst[figure]
        near = sorted(((sign * figures[figure], label, figures) for label, figures in cases
                       if not figures["measured"] and sign * (figures[figure] - worst[figure]) <= reach),
                      key=lambda item: item[0])
        for _, label, figures in near[:most]:
            found[label] = figures
    return found


def checked_runs(found, asked, what):
    if sorted(found) != sorted(asked):
        raise SystemExit(f"the confirming pass did not get every {what} that it ran")
    for key, value in found.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise SystemExit(f"the confirming pass's {what} {key} reads {value}")
    return found


def confirmed_cases(tables, window, grid, known, run_points, run_locks, corner=None,
                    budget=CONFIRM_POINTS, charge_budget=CONFIRM_CHARGES, passes=CONFIRM_PASSES):
    """Loop cases before and after the cases that set the bandwidth and margin rows are measured.

    Each pass takes the rows among bw_min, bw_max and pm_min whose case is not measured. It
    first runs each such case's band at its resistor extreme and at both temperature ends on grid
    around its lock vctrl, where those points do not hold it yet (point_key; points in known cost
    no run). It then runs each such row's near cases (near_cases) that the bands' points hold:
    the band at the case's own temperature SLOPE_STEP either side of its lock ((r_scale,
    temperature, band, vctrl)), and the pump's charge into the filter there at the case's C
    ((r_scale, c_scale, temperature, band, vctrl)). run_points takes a list of grid keys and gives
    {key: hz}, and run_locks takes the lists of pair and charge keys and gives ({key: hz}, {key: A}). The pass stops after
    passes, or where its next step would run more than budget oscillator points or charge_budget
    charge runs in all.

    Gives {"interpolated", "cases", "points", "charges", "unconfirmed"}: the cases before and
    after, the oscillator points and charge runs run, and the row-setting cases still not
    measured at the end.
    """
    grid = [round(float(vctrl), 6) for vctrl in grid]
    locks = interpolated_locks(tables, window)
    interpolated = loop_cases(tables, window, corner=corner, locks=locks)
    cases, measured, slopes, charges = interpolated, {}, {}, {}
    points, runs, note = 0, 0, None

    def evaluate():
        return loop_cases(tables, window, measured, slopes, charges, corner, locks)

    for number in range(1, passes + 1):
        # grid points of the bands that do not hold their cases' locks
        open_cases = unconfirmed(cases)
        if not open_cases:
            break
        wanted = []
        for figures in open_cases.values():
            if figures["source"] == "interpolated":
                wanted += [key for key in wanted_points(grid, figures, measured) if key not in wanted]
        new = [key for key in wanted if key not in known]
        if points + len(new) > budget:
            note = (f"the confirming pass stopped in pass {number}, whose grid points need {len(new)} runs "
                    f"with {budget - points} of its {budget} left")
            break
        if wanted:
            known = {**known, **checked_runs(run_points(new) if new else {}, new, "grid point")}
            points += len(new)
            for r_scale, end, band, vctrl in wanted:
                measured.setdefault((r_scale, band), {})[(end, vctrl)] = known[(r_scale, end, band, vctrl)]
            print(f"confirming pass {number}, grid: "
                  + ", ".join(f"band {band} at R x{r_scale:g}" for r_scale, band in sorted({(k[0], k[2]) for k in wanted}))
                  + f", {len(wanted)} points, {len(new)} of them run")
            cases = evaluate()

        # the pair about each lock and the pump's charge there
        pairs, asked = {}, []
        for figures in near_cases(cases).values():
            if figures["source"] == "interpolated":
                continue
            key = case_key(figures["r_scale"], figures["temperature"], figures["band"])
            centre = round(figures["vctrl"], 4)
            if figures["source"] != "measured" and key not in pairs:
                pairs[key] = centre
            charge = (key[0], figures["c_scale"], key[1], key[2], centre)
            if not figures["own_charge"] and charge not in asked:
                asked.append(charge)
        wanted = [(key[0], key[1], key[2], round(centre + side * SLOPE_STEP, 6))
                  for key, centre in pairs.items() for side in (-1, 1)]
        if points + len(wanted) > budget or runs + len(asked) > charge_budget:
            note = (f"the confirming pass stopped in pass {number}, whose pairs about the locks need {len(wanted)} "
                    f"points with {budget - points} left and {len(asked)} charge runs with {charge_budget - runs} left")
            break
        if wanted or asked:
            found, slope = run_locks(wanted, asked)
            found = checked_runs(found, wanted, "point about a lock")
            slope = checked_runs(slope, asked, "charge slope")
            points += len(wanted)
            runs += len(asked)
            for (r_scale, temperature, band), centre in pairs.items():
                below = (r_scale, temperature, band, round(centre - SLOPE_STEP, 6))
                above = (r_scale, temperature, band, round(centre + SLOPE_STEP, 6))
                slopes.setdefault((r_scale, temperature, band), []).append((below[3], found[below], above[3], found[above]))
            for key, value in slope.items():
                r_scale, c_scale, temperature, band, vctrl = key
                charges.setdefault(((r_scale, temperature, band), c_scale), []).append((vctrl, value))
            print(f"confirming pass {number}, locks: "
                  + ", ".join(f"band {band} at {temperature:g} C, R x{r_scale:g}, {centre:.4f} V"
                              for (r_scale, temperature, band), centre in pairs.items())
                  + f", {len(wanted)} points and {len(asked)} charge runs")
            cases = evaluate()
    left = unconfirmed(cases)
    if note:
        print(note)
    for label in left:
        print(f"still not measured: {label}")
    return {"interpolated": interpolated, "cases": cases, "points": points, "charges": runs,
            "unconfirmed": len(left), "charge_runs": charges, "slope_runs": slopes}


# the model with the logic

def build_model(folder):
    build = folder / "verilator"
    result = subprocess.run(["make", "-s", "model", f"MODEL_BUILD={build}"], cwd=ROOT, capture_output=True, text=True)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    built = build / "top" / "kimsett_model"
    if result.returncode != 0 or not built.is_file():
        raise SystemExit(f"the model did not build (log in {folder / 'verilator.log'}):\n{result.stderr[-2000:]}")
    # the object files take about 190 MB, and signoff copies the build into each fault's project,
    # so only the binary is kept
    binary = folder / "kimsett_model"
    built.replace(binary)
    shutil.rmtree(build)
    return binary


def run_model(binary, params, scenario, folder, extra=(), name=None):
    name = name or scenario
    trace = folder / f"{name}.trace"
    command = [str(binary), f"+params={params}", f"+scenario={scenario}", f"+trace={trace}", *extra]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group("name")] = float(match.group("value"))
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise SystemExit(f"the model's {name} run failed (log in {folder / (name + '.log')}):\n"
                         f"{(result.stdout + result.stderr)[-1500:]}")
    return figures


LOCK_FIGURES = ("lock_time_us", "lock_band", "settled_mean_error_ps", "settled_peak_error_ps")
RAMP_FIGURES = ("ramp_peak_error_ps", "ramp_lol_count", "ramp_band_changes", "ramp_end_band", "ramp_locked_at_end")


def worst_case(runs, figure, magnitude=False):
    """(case, value) of the run in {case: figures} whose figure is largest, in magnitude if asked."""
    if not runs:
        raise SystemExit(f"no model run gave {figure}")
    missing = [str(case) for case, figures in runs.items() if figure not in figures]
    if missing:
        raise SystemExit(f"the model printed no {figure} in {', '.join(missing)}")
    case = max(runs, key=lambda key: abs(runs[key][figure]) if magnitude else runs[key][figure])
    return case, runs[case][figure]


def main():
    run = decks.corner()
    run["temp"] = float(os.environ["SIGNOFF_TEMP"])
    vdd = run["vdd"]
    edges = decks.window(vdd)

    # block runs, the longest first
    values = {"vdd_v": vdd, "temp_cold_c": TEMP_COLD, "temp_hot_c": TEMP_HOT}
    started = children_cpu()
    shapes = own_shapes(vdd)
    shape_vctrl = shapes[SHAPE_BAND]
    trims = trim_bands()
    tasks = {"charge": (charge_per_cycle, run, edges), "comparators": (comparator_edges, run, edges),
             "divider": (decks.oscillator_point, run, SHAPE_BAND, edges["mid"], False, True),
             "hop": (hop_ramp, run, edges), "pump": (pump_tables, run, edges, trims)}
    tasks.update(point_tasks(run, edges, FIT_BANDS + CHECK_BANDS, shapes))
    results = in_parallel(tasks)
    table = {key: value for key, value in results.items() if key not in ("charge", "comparators", "divider", "hop",
                                                                           "pump")}
    own_points = {point_key(run["res_scale"], *key): value for key, value in table.items()}
    values.update(oscillator_tables(table, edges, shape_vctrl, f"R x{run['res_scale']:g}"))
    for name in ("cold", "hot"):
        tuning = []
        for band in SHAPE_BANDS + CHECK_BANDS:
            centre = table[(name, band, edges["mid"])]
            tuning.append(f"band {band} {(table[(name, band, edges['low'])] / centre - 1) * 100:+.2f}/"
                          f"{(table[(name, band, edges['high'])] / centre - 1) * 100:+.2f} %")
        print(f"tuning from mid-window to VL/VH at the {name} end: " + ", ".join(tuning))
    frequency_error, tuning_error, worst = shape_check(table, values, edges, CHECK_BANDS, shapes[CHECK_BANDS[0]])
    print(f"shape interpolation, worst tuning error: {worst}")
    measure.print_figure("shape_error_pct", frequency_error * 100)
    measure.print_figure("shape_tuning_error_pct", tuning_error * 100)
    charge = results["charge"]
    pump, own_ends = (model_params.with_pump_gain(table, charge["gain"]) for table in results["pump"])
    values.update(pump)

    # the loop cases without their own charge run start from the corner's, against the DC current
    corner_current = model_params.pump_current({name: np.asarray(value, dtype=float)
                                                for name, value in results["pump"][0].items()},
                                               edges["mid"], SHAPE_BAND)
    corner_gain = model_params.filter_gain(charge, corner_current)
    print(f"pump into the loop filter at the corner, band {SHAPE_BAND}, mid-window: {charge['gain']:.4f} of its charge "
          f"into a held vctrl, {corner_gain:.4f} of its DC current ({corner_current * 1e6:.2f} uA)")
    measure.print_figure("pump_gain_corner", corner_gain)
    values.update(pump_offset_s=charge["offset"], dead_zone_s=charge["dead_zone"])
    divider = results["divider"]
    if np.any(divider["counts"] != 8):
        raise SystemExit(f"the transistor divider counted {divider['counts'].tolist()} ring cycles, not 8")
    values["divider_delay_s"] = divider["delay"]
    comparators = results["comparators"]
    values.update({name: value for name, value in comparators.items() if name != "offsets"})
    values["window_step_v"] = vdd / 28
    values.update(results["hop"])
    values.update(loop_r_ohm=R_NOMINAL * run["res_scale"], loop_c1_f=C1_NOMINAL * run["cap_scale"],
                  loop_c2_f=C2_NOMINAL * run["cap_scale"], vctrl_span_v=[-RAIL_MARGIN, vdd + RAIL_MARGIN])
    measured_cpu = children_cpu() - started

    params = run["folder"] / "model_params.txt"
    title = (f"generated by benches/model.py from transistor block runs at corner {run['name']} "
             f"({vdd:g} V, {run['temp']:g} C, R x{run['res_scale']:g}, C x{run['cap_scale']:g}), pump currents "
             f"scaled by {charge['gain']:.4f}, the pump's gain into the loop filter")
    model_params.write(params, values, title)
    p = model_params.read(params)

    for band in trims:
        print(f"pump at mid-window from band {band} on: up "
              f"{np.interp(edges['mid'], p['pump_vctrl_v'], model_params.pump_row(p, 'pump_up_a', band)) * 1e6:.2f} uA, "
              f"down {np.interp(edges['mid'], p['pump_vctrl_v'], model_params.pump_row(p, 'pump_down_a', band)) * 1e6:.2f} uA")
    print(f"zero-charge offset {charge['offset'] * 1e12:+.2f} ps, dead zone {charge['dead_zone'] * 1e12:.2f} ps "
          f"in band {SHAPE_BAND}")
    print("comparator offsets: " + ", ".join(f"{side} {'inner' if inner else 'full'} {offset * 1e3:+.2f} mV"
                                            for (side, inner), offset in comparators["offsets"].items()))
    print(f"divider delay {values['divider_delay_s'] * 1e12:.1f} ps")
    for direction in ("up", "down"):
        print(f"hop {direction}: 10 % at {values[f'hop_{direction}_delay_s'] * 1e6:.2f} us, "
              f"10-90 % {values[f'hop_{direction}_rise_s'] * 1e6:.2f} us")
    for end in ("cold", "hot"):
        print(f"leakage into vctrl, {end}: " + ", ".join(
            f"{label} {own_ends[f'vctrl_leakage_{end}_{point}_a'] * 1e9:+.2f} nA, "
            f"{own_ends[f'vint_leakage_{end}_{point}_a'] * 1e9:+.2f} nA of it onto vint"
            for point, label in (("low", "VL"), ("mid", "mid"), ("high", "VH"))))
    measure.print_figure("measure_cpu_minutes", measured_cpu / 60)

    # block tables at both resistor extremes
    started = children_cpu()
    window = (p["window_low_v"][0], p["window_high_v"][0])
    tables, tasks, grids = {}, {}, {}
    for r_scale in PASSIVE_SCALES:
        if abs(r_scale - run["res_scale"]) < 1e-9:
            own = {name: values[name] for name in ("shape_band", "shape_vctrl_v", "shape_cold", "shape_hot",
                                                   "band_cold_hz", "band_hot_hz")}
            tables[r_scale] = extreme_table(own, results["pump"][1])
        else:
            extra, grids[r_scale] = extreme_tasks(run, edges, r_scale, window, trims)
            tasks.update(extra)
    results = in_parallel(tasks)
    for r_scale, grid in grids.items():
        tables[r_scale] = extreme_result(results, edges, r_scale, grid)
    extremes_cpu = children_cpu() - started
    # the tables stay in the run folder as the record behind the bandwidth and margin figures;
    # no bench reads them back
    record = {f"{r_scale:g}": {name: np.asarray(value).tolist() for name, value in table.items()}
              for r_scale, table in tables.items()}
    (run["folder"] / "loop_tables.json").write_text(json.dumps({"window_v": window, "extremes": record}))
    for r_scale, table in tables.items():
        for band in trims:
            icp = [model_params.pump_current_at(table, edges["mid"], temperature, band)
                   for temperature in (TEMP_COLD, TEMP_HOT)]
            print(f"R x{r_scale:g}: pump DC current at mid-window from band {band} on {icp[0] * 1e6:.2f} uA cold, "
                  f"{icp[1] * 1e6:.2f} uA hot")
        print(f"R x{r_scale:g}: band {SHAPE_BAND} {table['band_cold_hz'][SHAPE_BAND] / 1e9:.4f} GHz cold, "
              f"{table['band_hot_hz'][SHAPE_BAND] / 1e9:.4f} GHz hot")
    measure.print_figure("extremes_cpu_minutes", extremes_cpu / 60)

    # bandwidth and phase margin, confirmed on the measured bands that set them
    started = children_cpu()
    known = dict(own_points)
    known.update({point_key(scale, *key): value for (scale, key), value in results.items()
                  if isinstance(key, tuple) and len(key) == 3})

    def at_case(r_scale, temperature, c_scale=None):
        copy = run if abs(r_scale - run["res_scale"]) < 1e-9 else at_resistance(run, r_scale, f"res_{r_scale:g}")
        copy = at_temperature(copy, temperature, f"temp_{temperature:g}")
        return copy if c_scale is None else at_capacitance(copy, c_scale, f"cap_{c_scale:g}")

    def run_points(keys):
        tasks = {}
        for key in keys:
            r_scale, end, band, vctrl = key
            copy = run if abs(r_scale - run["res_scale"]) < 1e-9 else at_resistance(run, r_scale, f"res_{r_scale:g}")
            copy = at_temperature(copy, TEMP_COLD if end == "cold" else TEMP_HOT, end)
            tasks[key] = (decks.oscillator_frequency, copy, band, vctrl)
        return in_parallel(tasks, CONFIRM_PARALLEL)

    def run_locks(slope_keys, charge_keys):
        # the charge runs take longest, so they go first
        tasks = {("charge", key): (case_charge, at_case(key[0], key[2], key[1]), edges, key[3], key[4])
                 for key in charge_keys}
        tasks.update({("slope", key): (slope_point, at_case(key[0], key[1]), key[2], key[3]) for key in slope_keys})
        found = in_parallel(tasks, CONFIRM_PARALLEL)
        return ({key: value for (kind, key), value in found.items() if kind == "slope"},
                {key: value for (kind, key), value in found.items() if kind == "charge"})

    confirmed = confirmed_cases(tables, window, shape_grid(vdd), known, run_points, run_locks,
                                (run["temp"], run["res_scale"], run["cap_scale"], corner_gain))
    interpolated, cases = confirmed["interpolated"], confirmed["cases"]
    before, worst = loop_response.worst(interpolated), loop_response.worst(cases)
    for name, (label, figures) in worst.items():
        print(f"{name}: {label}: bandwidth {figures['bandwidth'] / 1e6:.2f} MHz, crossover "
              f"{figures['crossover'] / 1e6:.2f} MHz, phase margin {figures['margin']:.1f} deg")
    for name, key, unit in (("bw_min", "bandwidth", 1e6), ("bw_max", "bandwidth", 1e6), ("pm_min", "margin", 1)):
        print(f"{name}: {before[name][1][key] / unit:.2f} interpolated ({before[name][0]}), "
              f"{worst[name][1][key] / unit:.2f} measured ({worst[name][0]})")
    measure.print_figure("bw_min_interpolated_mhz", before["bw_min"][1]["bandwidth"] / 1e6)
    measure.print_figure("bw_max_interpolated_mhz", before["bw_max"][1]["bandwidth"] / 1e6)
    measure.print_figure("pm_min_interpolated_deg", before["pm_min"][1]["margin"])
    measure.print_figure("interpolated_cases", confirmed["unconfirmed"])
    measure.print_figure("confirm_points", confirmed["points"])
    measure.print_figure("confirm_charge_runs", confirmed["charges"])
    measure.print_figure("confirm_cpu_minutes", (children_cpu() - started) / 60)
    (run["folder"] / "confirming_runs.json").write_text(json.dumps({
        "charges": [[*key, c_scale, runs] for (key, c_scale), runs in confirmed["charge_runs"].items()],
        "pairs": [[*key, pairs] for key, pairs in confirmed["slope_runs"].items()]}))

    # the pump's gain into the filter at each row's case
    pump_gains = {}
    for name, (label, figures) in worst.items():
        if figures["own_charge"]:
            pump_gains[name] = figures["pump_gain"]
            measure.print_figure(f"{name}_pump_gain", figures["pump_gain"])
        else:
            print(f"{name}: the case has no charge run of its own")
    if pump_gains:
        lowest, highest = min(pump_gains.values()), max(pump_gains.values())
        measure.print_figure("pump_gain_min", lowest)
        measure.print_figure("pump_gain_max", highest)
        print(f"pump gain into the filter over the rows' cases: {lowest:.4f} to {highest:.4f}, "
              f"{corner_gain:.4f} at the corner")

    lowest = min(cases, key=lambda case: case[1]["gain"])
    highest = max(cases, key=lambda case: case[1]["gain"])
    print(f"lowest Icp*Kvco/N {lowest[1]['gain'] / 1e3:.2f} kA*Hz/V: {lowest[0]}")
    print(f"highest Icp*Kvco/N {highest[1]['gain'] / 1e3:.2f} kA*Hz/V: {highest[0]}")
    print(f"Icp*Kvco/N spread over band, ratio, temperature, R and C: {highest[1]['gain'] / lowest[1]['gain']:.3f}")
    for r_scale in PASSIVE_SCALES:
        gains = [figures["gain"] for label, figures in cases if f"R x{r_scale:g} " in label]
        print(f"Icp*Kvco/N spread at R x{r_scale:g}: {max(gains) / min(gains):.3f} "
              f"({min(gains) / 1e3:.2f} to {max(gains) / 1e3:.2f} kA*Hz/V)")
    measure.print_figure("bw_min_mhz", worst["bw_min"][1]["bandwidth"] / 1e6)
    measure.print_figure("bw_max_mhz", worst["bw_max"][1]["bandwidth"] / 1e6)
    measure.print_figure("pm_min_deg", worst["pm_min"][1]["margin"])

    # lock from reset at every ratio and both temperature ends, the slowest taken
    binary = build_model(run["folder"])
    locks, traces = {}, {}
    for ratio in RATIOS:
        for end, temperature in (("cold", TEMP_COLD), ("hot", TEMP_HOT)):
            case = f"N={ratio} at {temperature:g} C"
            traces[case] = f"lock_{end}_{ratio}"
            figures = run_model(binary, params, "lock", run["folder"], [f"+temp={temperature:g}", f"+divide={ratio}"],
                                name=traces[case])
            missing = [name for name in LOCK_FIGURES if name not in figures]
            if missing:
                raise SystemExit(f"the model's lock at {case} printed no {', '.join(missing)}")
            locks[case] = figures
            print(f"lock at {case}: {figures['lock_time_us']:.3f} us in band {figures['lock_band']:g}, settled error "
                  f"mean {figures['settled_mean_error_ps']:+.2f} ps, peak {figures['settled_peak_error_ps']:.2f} ps")
    slowest, lock_time = worst_case(locks, "lock_time_us")
    # the search moves in whole steps, so several cases can tie
    tied = [case for case, figures in locks.items() if figures["lock_time_us"] == lock_time]
    print(f"slowest lock: {lock_time:.3f} us at {', '.join(tied)}")
    # the model plot shows the slowest lock
    shutil.copyfile(run["folder"] / f"{traces[slowest]}.trace", run["folder"] / "lock.trace")
    measure.print_figure("lock_band", locks[slowest]["lock_band"])
    measure.print_figure("settled_mean_error_ps", worst_case(locks, "settled_mean_error_ps", magnitude=True)[1])
    measure.print_figure("settled_peak_error_ps", worst_case(locks, "settled_peak_error_ps")[1])

    # the warming and the cooling ramp at every ratio, the worst taken
    for label, start, end in (("ramp", TEMP_COLD, TEMP_HOT), ("cooling", TEMP_HOT, TEMP_COLD)):
        ramps = {}
        for ratio in RATIOS:
            figures = run_model(binary, params, "ramp", run["folder"],
                                ["+every=40", f"+divide={ratio}", f"+ramp_from={start:g}", f"+ramp_to={end:g}"],
                                name=f"{label}_{ratio}")
            missing = [name for name in RAMP_FIGURES if name not in figures]
            if missing:
                raise SystemExit(f"the model's {label} ramp at N={ratio} printed no {', '.join(missing)}")
            ramps[ratio] = figures
            print(f"{label} at N={ratio}, {start:g} to {end:g} C: peak error {figures['ramp_peak_error_ps']:.2f} ps, "
                  f"{figures['ramp_band_changes']:g} band changes, end band {figures['ramp_end_band']:g}, "
                  f"loss of lock {figures['ramp_lol_count']:g}, locked at the end {figures['ramp_locked_at_end']:g}")
        measure.print_figure(f"{label}_band_changes", sum(ramps[ratio]["ramp_band_changes"] for ratio in RATIOS))
        measure.print_figure(f"{label}_unlocked_at_end", sum(1 - ramps[ratio]["ramp_locked_at_end"] for ratio in RATIOS))
        measure.print_figure(f"{label}_peak_error_ps", worst_case(ramps, "ramp_peak_error_ps")[1])
        measure.print_figure(f"{label}_lol_count", sum(ramps[ratio]["ramp_lol_count"] for ratio in RATIOS))
    measure.print_figure("lock_time_us", lock_time)
    measure.print_figure("cpu_minutes", children_cpu() / 60)


if __name__ == "__main__":
    main()
