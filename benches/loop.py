"""Loop bench in the two-run form: a settling run with a fitted oscillator and divider, and beside it
the loop in lock on transistors, from a lock state that the bench finds, with the model's steps."""

import os
import re
import resource
import sys
import threading
import traceback
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model as model_bench
from kimsett import decks, measure, model_params, spice

REFERENCE_HZ = 400e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 8
TARGET_HZ = REFERENCE_HZ * DIVIDE
REFERENCE_LEAD = 100e-12
FIRST_FB = 1e-9
# the settling run's probe: one reference edge, crossing half the supply after the first fb edge
SETTLING_PROBE_REFERENCE = 2e-9
SETTLING_PROBE_STOP = 2.5e-9
LEAD_TOLERANCE = 20e-12
# Lock must be declared by SETTLING_STOP and then hold for LOCK_WINDOWS of the lock detector's
# windows. The cut-off is the slowest lock measured at the three corners with one closing step and
# CUTOFF_WINDOWS windows after it.
LOCK_WINDOW_CYCLES = 64
LOCK_WINDOW = LOCK_WINDOW_CYCLES * PERIOD
LOCK_WINDOWS = 3
HOLD = LOCK_WINDOWS * LOCK_WINDOW + PERIOD
SLOWEST_LOCK = 1.124e-6
CUTOFF_WINDOWS = 3
SETTLING_STOP = SLOWEST_LOCK + CUTOFF_WINDOWS * LOCK_WINDOW
SPREAD_LIMIT = 2e-12
# both margins of the preset: vint's run past the trip point in the preset band, and the next band's lock inside it
PRESET_MARGIN = 5e-3
CYCLES = 10
OFFSET = 30e-12
START_STOP = 5.5e-9
RING_SETTLE = 1e-9
SNAPSHOT_LEAD = 1.5e-9
# a reference pulse just after an early fb edge clears the phase detector in a repeated start run
CLEAR_DELAY = 100e-12
CLEAR_WIDTH = 200e-12
PROBE_STOP = 2.5e-9
PROBE_REFERENCE = 2e-9
FIT_MARGIN = 0.02
C_INT = 10.8e-12
C_CTRL = 0.23e-12
# the lock state of the step runs: vctrl within FREQUENCY_TOLERANCE of the target, and the offset steady
FREQUENCY_TOLERANCE = 1e-4
VCTRL_ITERATIONS = 6
DRIFT_LIMIT = 0.5e-12

# A step that lands inside a fast logic edge (fb, refclk and the flops and comparators they
# clock, 5 to 15 ps) can send a Newton iterate of the kit's models thousands of volts outside
# the supplies, and the run then stops with "timestep too small". The transistor decks cap the
# step at 2 ps, under every such edge, which also removes nearly all rejected steps. A 3 ps cap
# stopped at ff and 4 to 6 ps caps at tt, and the 2 ps run is already 0.01 % off a 1 ps run in
# ring frequency. The settling run's fitted divider drives fb from an ideal edge that its 10 ps
# steps can straddle, and it still needs 2 fF on every node (cshunt) to run through at ff. It
# also stopped at tt within 75 ns with the default charge tolerance or a 20 ps cap, and at ff
# after 58 ns with a 15 ps cap.
SETTLING_OPTIONS = "klu cshunt=2e-15 chgtol=1e-16"
SETTLING_STEP = "10p"
# A trapezoidal step of over twice a StrongARM latch's regeneration time constant leaves
# Newton no solution, and the settling run's 10 ps steps can be that long (the constant is
# 3.1 ps at ff with its 2 fF a node). The run therefore carries 5 fF across each comparator's
# latch nodes as a declared simulation aid, which holds the constant near 8 ps. The cell has none.
SETTLING_LATCH_AID = "5f"
TRANSISTOR_OPTIONS = "klu"
TRANSISTOR_STEP = "2p"
TRANSISTOR_SAVES = "v(refclk) v(fb) v(ph0) v(xpll.vctrl) v(xpll.vint) i(vsupply)"
# top-level nets that the deck's devices drive, and so take their start values from the start run
DRIVEN = ["refclk", "fb", "comp_hi", "comp_lo"] + [f"ph{k}" for k in range(8)] + [
    f"gate_{net}" for net in ("refclk", "fb", "comp_hi", "comp_lo")]


MEASURED = {}
MEASURING = {}
GUARD = threading.Lock()


def children_cpu():
    """CPU seconds of every ngspice run of this bench so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def settling_aids(window):
    """The settling run's simulation aid across both latches of the window comparator instance."""
    return "\n".join(f"caid_{side} {window}.{side}.latn {window}.{side}.latp {SETTLING_LATCH_AID}"
                     for side in ("xhigh", "xlow"))


def point(run, code, vctrl, bypass=True):
    """One oscillator point, measured once within this run, whichever thread asks first."""
    key = (code, f"{vctrl:.4f}", bypass)
    with GUARD:
        busy = MEASURING.setdefault(key, threading.Lock())
    with busy:
        if key not in MEASURED:
            value = decks.oscillator_point(run, code, vctrl, bypass)
            with GUARD:
                MEASURED[key] = value
    return MEASURED[key]


def first_band(reaches, guess):
    """Lowest band for which reaches(band) holds, walked from guess; UNITS + 1 where none does."""
    band = min(max(guess, 0), decks.UNITS)
    if reaches(band):
        while band > 0 and reaches(band - 1):
            band -= 1
        return band
    while band < decks.UNITS:
        band += 1
        if reaches(band):
            return band
    return decks.UNITS + 1


def lock_vctrl(frequency, band, grid):
    """vctrl at which band reaches the target, from its runs on grid, or None where it does not inside it."""
    values = [frequency(band, vctrl) for vctrl in grid]
    if np.any(np.diff(values) <= 0):
        raise SystemExit(f"band {band} does not rise with vctrl: {np.round(np.array(values) / 1e9, 4)} GHz")
    if not values[0] <= TARGET_HZ <= values[-1]:
        return None
    return float(np.interp(TARGET_HZ, values, grid))


def preset_side(frequency, grid, step, guess):
    """The preset from one side of the band that locks: step +1 presets the band below it, which
    misses the target at the high trip point, and step -1 the band above it, which passes the
    target at the low one.

    beyond is how far past that trip point vint heads in the preset band, and inside how far
    inside it the next band locks. None where no band lies on that side or the next band does not
    lock between the trip points.
    """
    bottom, middle, top = grid
    if step > 0:
        final = first_band(lambda band: frequency(band, top) >= TARGET_HZ, guess)
        if final == 0 or final > decks.UNITS:
            return None
        code = final - 1
        slope = (frequency(code, top) - frequency(code, middle)) / (top - middle)
        beyond = (TARGET_HZ - frequency(code, top)) / slope
    else:
        final = first_band(lambda band: frequency(band, bottom) > TARGET_HZ, guess) - 1
        if final < 0 or final >= decks.UNITS:
            return None
        code = final + 1
        slope = (frequency(code, middle) - frequency(code, bottom)) / (middle - bottom)
        beyond = (frequency(code, bottom) - TARGET_HZ) / slope
    lock = lock_vctrl(frequency, final, grid)
    if lock is None:
        return None
    inside = top - lock if step > 0 else lock - bottom
    return {"code": code, "step": step, "final": final, "beyond": beyond, "inside": inside, "lock": lock}


def preset_choice(frequency, grid, guess):
    """The preset from below where both of its margins reach PRESET_MARGIN, otherwise from above,
    so that the closing stage makes exactly one step."""
    sides = []
    for step in (1, -1):
        side = preset_side(frequency, grid, step, guess)
        if side is not None and min(side["beyond"], side["inside"]) >= PRESET_MARGIN:
            return side
        sides.append(side)
    sides = [side for side in sides if side is not None]
    if not sides:
        raise SystemExit("no band locks between the comparators' trip points with one step from either side")
    chosen = max(sides, key=lambda side: min(side["beyond"], side["inside"]))
    print(f"no preset has both margins of {PRESET_MARGIN * 1e3:g} mV; band {chosen['code']} leaves the most")
    return chosen


def preset_band(run, edges):
    """The preset band and its margins, from the corner's oscillator runs with slew_bypass high, as
    the closing stage holds it, and the comparators' measured trip points.

    A search on the ideal window edge runs while the comparator run goes on and gives the walk
    from the trip points its start.
    """
    def frequency(code, vctrl):
        return point(run, code, vctrl)["frequency"]

    with ThreadPoolExecutor(1) as helper:
        trips = helper.submit(model_bench.comparator_edges, run, edges, True)
        low, high = -1, decks.UNITS
        while high - low > 1:
            middle = (low + high) // 2
            if frequency(middle, edges["high"]) < TARGET_HZ:
                low = middle
            else:
                high = middle
        trips = trips.result()

    grid = (trips["window_low_v"], edges["mid"], trips["window_high_v"])
    choice = preset_choice(frequency, grid, high)
    code, final = choice["code"], choice["final"]
    edge = "high" if choice["step"] > 0 else "low"
    print(f"preset band {code}: trip points {grid[0]:.4f} and {grid[2]:.4f} V, vint heads "
          f"{choice['beyond'] * 1e3:.1f} mV past the {edge} one, and one step {'up' if choice['step'] > 0 else 'down'} "
          f"to band {final} locks at {choice['lock']:.4f} V, {choice['inside'] * 1e3:.1f} mV inside it")
    measure.print_figure("preset_band", code)
    measure.print_figure("preset_step", choice["step"])
    measure.print_figure("preset_beyond_mv", choice["beyond"] * 1e3)
    measure.print_figure("preset_inside_mv", choice["inside"] * 1e3)
    return choice


def binary_code(bits, threshold):
    """Band code at every sample from the logic's binary band outputs, bit 0 first."""
    code = 0
    for weight, bit in enumerate(bits):
        code = code + (bit > threshold).astype(int) * (1 << weight)
    return list(code)


def probe_placement(wave, vdd, probe_edge, earliest_fb, name, **options):
    """(first fb edge after earliest_fb, reference buffer delay, source time) of the reference, from a probe run."""
    try:
        return measure.reference_placement(wave["time"], wave["v(fb)"], wave["v(refclk)"], vdd / 2, probe_edge,
                                           REFERENCE_LEAD, earliest_fb, PERIOD / 4, **options)
    except ValueError as error:
        raise SystemExit(f"the {name} probe cannot place the reference: {error}")


def lock_hold(t, wave, vdd, locked_at, ref_edges, fb_edges, samples, band):
    """Whether lock holds for LOCK_WINDOWS windows after it is declared, with what the log shows of it."""
    if t[-1] < locked_at + HOLD * 0.999:
        print(f"settling run: ends {(t[-1] - locked_at) * 1e9:.1f} ns after lock, short of "
              f"{LOCK_WINDOWS} lock windows")
        return {"held": False, "errors": [], "spreads": [], "bands": []}
    # lock is declared on the reference edge that closes a window, and the next window opens there
    try:
        errors = measure.window_count_errors(ref_edges, fb_edges, locked_at - PERIOD / 2, LOCK_WINDOW_CYCLES,
                                             LOCK_WINDOWS)
        opening = ref_edges[np.searchsorted(ref_edges, locked_at - PERIOD / 2):]
        bounds = opening[LOCK_WINDOW_CYCLES * np.arange(LOCK_WINDOWS + 1)] - PERIOD / 2
    except ValueError as error:
        raise SystemExit(f"the settling run's hold cannot be judged: {error}")
    # a window in which fb slips has no spread, and fails the hold
    spreads = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        try:
            spreads.append(measure.offset_spread(ref_edges, fb_edges, start, stop))
        except ValueError as error:
            print(f"lock window from {start * 1e9:.1f} ns: {error}")
            spreads.append(float("inf"))
    held_band = [int(code) for at, code in zip(samples, band) if at > locked_at]
    ends = [band[np.searchsorted(samples, at) - 1] for at in bounds[1:]]
    high = measure.held_high(t, wave["v(locked)"], vdd / 2, locked_at + 1e-12)
    for k, (error, spread, code) in enumerate(zip(errors, spreads, ends)):
        print(f"lock window {k + 1} after lock: fb count error {error:+d}, offset spread {spread * 1e12:.2f} ps, "
              f"band {code} at its end")
    print(f"settling run hold: locked {'stays high' if high else 'drops'}, bands {sorted(set(held_band))} "
          f"across the hold")
    held = (high and all(error == 0 for error in errors) and measure.count_changes(held_band) == 0
            and spreads[-1] <= SPREAD_LIMIT)
    return {"held": held, "errors": errors, "spreads": spreads, "bands": sorted(set(held_band))}


def settling_run(run, code, fit, divider, edges):
    vdd = run["vdd"]
    folder = run["folder"] / "settling"
    log = decks.bias_operating_point(run, code, edges["mid"], folder / "bias", bypass=True)
    (folder / "band_logic.inc").write_text(decks.band_logic())

    # the phase at time zero puts the first fb rising edge at FIRST_FB
    frequency_ghz = point(run, code, edges["mid"])["frequency"] / 1e9
    phase = DIVIDE + frequency_ghz * divider["delay"] * 1e9 - frequency_ghz * FIRST_FB * 1e9

    stop = SETTLING_STOP + HOLD
    fields = {
        "HEADER": run["header"], "NETLIST": run["netlist"], "ROOT": decks.ROOT,
        "BAND_LOGIC": folder / "band_logic.inc", "WIRE_CAP": decks.wire_cap(),
        "RING_CONDUCTANCE": f"{fit['conductance']:.6g}", "RING_KNEE": f"{fit['knee']:.6g}",
        "RING_CAPACITANCE": f"{fit['capacitance']:.6g}",
        "FREQ_C0": f"{fit['freq_c0']:.8g}", "FREQ_C1": f"{fit['freq_c1']:.8g}", "FREQ_C2": f"{fit['freq_c2']:.8g}",
        "DIVIDE": DIVIDE, "DIVIDER_DELAY": f"{divider['delay'] * 1e9:.6g}",
        "FB_SHARPNESS": f"{1.386 / (2 * np.pi * REFERENCE_HZ * 15e-12):.4g}",
        "PRESET_SOURCES": "\n".join(f"vpreset{bit} preset{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)),
        "THERMOMETER_WIRES": "\n".join(f"cw_th{k} th{k} 0 {{wire_cap}}" for k in range(decks.UNITS)),
        "BIAS_START": decks.bias_start(log, "xbias", {"vdd": "vdd", "vring": "vring", "icp": "icp"}),
        "MID": f"{edges['mid']:.4f}", "PHASE_START": f"{phase:.6f}",
        "STOP": f"{stop:.4e}", "LOCK_BY": f"{SETTLING_STOP:.4e}", "LOCK_LEVEL": vdd / 2, "HOLD": f"{HOLD:.4e}",
        "EXTRA_OPTIONS": SETTLING_OPTIONS, "MAX_STEP": SETTLING_STEP, "SIMULATION_AIDS": settling_aids("xwindow")}

    # A probe of the same deck gives the first fb edge, which the model's phase places only
    # roughly, and the reference buffer's delay from one reference edge after it. The settling
    # run's reference is placed by them. The source's edge crosses half the supply 10 ps after
    # it starts.
    probe = dict(fields, STOP=f"{SETTLING_PROBE_STOP:.4e}", REFERENCE_DELAY=f"{SETTLING_PROBE_REFERENCE - 10e-12:.6e}")
    _, probe_cpu = spice.run(decks.fill("loop_settling.sp", probe), folder / "probe", "settling")
    wave = spice.read_wrdata(folder / "probe" / "settling.dat", ["v(fb)", "v(refclk)"])
    first_fb, buffer_delay, reference_at = probe_placement(wave, vdd, SETTLING_PROBE_REFERENCE, FIRST_FB / 2, "settling")
    print(f"settling probe: first fb edge {first_fb * 1e9:.4f} ns, reference buffer delay "
          f"{buffer_delay * 1e12:.1f} ps, reference source at {reference_at * 1e9:.4f} ns")

    deck = decks.fill("loop_settling.sp", dict(fields, REFERENCE_DELAY=f"{reference_at - 10e-12:.6e}"))
    _, run_cpu = spice.run(deck, folder, "settling")
    print(f"settling run settings: {SETTLING_OPTIONS}, step limit {SETTLING_STEP}")
    wave = spice.read_wrdata(folder / "settling.dat")
    t = wave["time"]
    locked_at = measure.first_rise(t, wave["v(locked)"], vdd / 2)
    if locked_at is None and t[-1] < stop * 0.999:
        raise SystemExit(f"the settling run ended at {t[-1]:.3e} s without lock, before {stop:.3e} s")

    # the fitted ring must stay inside the currents that its runs measured
    current = wave["v(iring)"] * 1e-3
    inside = (t > 20e-9)
    lowest, highest = current[inside].min(), current[inside].max()
    if lowest < fit["current_min"] * (1 - FIT_MARGIN) or highest > fit["current_max"] * (1 + FIT_MARGIN):
        raise SystemExit(f"the settling run drew {lowest * 1e3:.3f} to {highest * 1e3:.3f} mA from the fitted ring, "
                         f"outside the {fit['current_min'] * 1e3:.3f} to {fit['current_max'] * 1e3:.3f} mA measured")

    # the buffers settle from zero in the first picoseconds, which is no edge
    reference_start = reference_at - 50e-12
    ref_edges = measure.crossings(t, wave["v(refclk)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > reference_start]
    fb_edges = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > reference_start]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise SystemExit("the settling run has no reference or feedback edge")
    lead = fb_edges[0] - ref_edges[0]
    print(f"settling run: first reference edge {ref_edges[0] * 1e9:.4f} ns, first fb edge {fb_edges[0] * 1e9:.4f} ns, "
          f"lead {lead * 1e12:.1f} ps")
    if abs(lead - REFERENCE_LEAD) > LEAD_TOLERANCE:
        raise SystemExit(f"the settling run's reference leads fb by {lead * 1e12:.1f} ps, not "
                         f"{REFERENCE_LEAD * 1e12:.0f} ps within {LEAD_TOLERANCE * 1e12:.0f} ps")

    # the band is read half a reference period after the edges on which the logic moves it
    samples = measure.crossings(t, wave["v(refclk)"], vdd / 2, "fall")
    samples = samples[samples > reference_start]
    band = binary_code([np.interp(samples, t, wave[f"v(band{bit})"]) for bit in range(5)], vdd / 2)
    if band[0] != code:
        raise SystemExit(f"the logic came out of reset in band {band[0]}, not the preset {code}")

    hold = {"held": False, "errors": [], "spreads": [], "bands": []}
    if locked_at is not None:
        hold = lock_hold(t, wave, vdd, locked_at, ref_edges, fb_edges, samples, band)
    last = t[-1] - 2 * PERIOD
    return {"locked": hold["held"], "hold": hold, "lock_time": locked_at, "hops": measure.count_changes(band),
            "band": band[-1], "vctrl": measure.average(t, wave["v(vctrl)"], last, t[-1]),
            "vint": measure.average(t, wave["v(vint)"], last, t[-1]),
            "frequency": 1e9 * measure.average(t, wave["v(fring)"], last, t[-1]), "cpu": probe_cpu + run_cpu}


def settling_chain(run, preset, edges, divider_ready):
    """Oscillator and divider runs for the fit, then the settling run."""
    code, final, step = preset["code"], preset["final"], preset["step"]
    try:
        started = spice.cpu_spent()
        beyond = "high" if step > 0 else "low"
        for band, where in ((code, "low"), (code, "mid"), (code, "high"), (final, "low"), (final, "high"),
                            (final + step, beyond)):
            if 0 <= band <= decks.UNITS:
                point(run, band, edges[where])
        with GUARD:
            points = [value for key, value in MEASURED.items() if key[2]]
        fit = measure.fit_ring([p["current"] for p in points], [p["frequency"] for p in points],
                               [p["vring"] for p in points])
        divider = decks.oscillator_point(run, final, edges["mid"], divider=True)
        if np.any(divider["counts"] != DIVIDE):
            raise SystemExit(f"the transistor divider counted {divider['counts'].tolist()} ring cycles, not {DIVIDE}")
        divider_ready.set_result(divider)
    except BaseException as error:
        divider_ready.set_exception(error)
        raise
    fit_cpu = spice.cpu_spent() - started
    print(f"fit over {len(points)} oscillator runs: {fit['current_min'] * 1e3:.3f} to {fit['current_max'] * 1e3:.3f} "
          f"mA, worst frequency error {fit['residual_pct']:.3f} %, divider delay {divider['delay'] * 1e12:.1f} ps")
    settled = settling_run(run, code, fit, divider, edges)
    print(f"settling run: {settled['cpu'] / 60:.1f} CPU minutes, band {settled['band']}, vctrl "
          f"{settled['vctrl']:.4f} V, vint {settled['vint']:.4f} V, fitted ring at {settled['frequency'] / 1e9:.4f} GHz")
    settled["fit_cpu"] = fit_cpu
    return settled


def reference_edges(vdd, rises):
    """A PWL reference with 20 ps edges rising at the given times and high for 1.25 ns each."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + 20e-12:.6e} {vdd}", f"{rise + 1.25e-9:.6e} {vdd}",
                   f"{rise + 1.27e-9:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def reference_pulse(vdd, rise):
    """One short reference pulse with 20 ps edges, rising at rise."""
    fall = rise + 20e-12 + CLEAR_WIDTH
    return f"pwl(0 0 {rise:.6e} 0 {rise + 20e-12:.6e} {vdd} {fall:.6e} {vdd} {fall + 20e-12:.6e} 0)"


def transistor_deck(run, band, start, reference, stop, uic=False, saves=TRANSISTOR_SAVES,
                    write=f"wrdata transistor.dat {TRANSISTOR_SAVES}"):
    vdd = run["vdd"]
    select = DIVIDE - 6
    return decks.fill("loop_transistor.sp", {
        "HEADER": run["header"], "NETLIST": run["netlist"], "ROOT": decks.ROOT, "WIRE_CAP": decks.wire_cap(),
        "EXTRA_OPTIONS": TRANSISTOR_OPTIONS, "REFERENCE": reference,
        "DIVIDE_SELECT0": vdd * (select & 1), "DIVIDE_SELECT1": vdd * (select >> 1),
        "THERMOMETER_SOURCES": "\n".join(f"vth{k} th{k} 0 {vdd * level}"
                                         for k, level in enumerate(decks.thermometer(band))),
        "START": start, "STOP": f"{stop:.4e}", "MAX_STEP": TRANSISTOR_STEP,
        "UIC": "uic" if uic else "", "SAVES": saves, "WRITE": write})


def pump_operating_point(run, band, vctrl, folder):
    """The charge pump idle at vctrl, with the band bias at its operating point: the pump's nodes
    and the bias line icp between them."""
    vdd = run["vdd"]
    lines = decks.preamble(f"kimsett charge pump operating point, band {band}, vctrl {vctrl:.4f} V", run,
                           ["band_bias", "charge_pump"])
    lines += [f"vctrl vctrl 0 {vctrl}"] + decks.band_bias_lines(run, "vctrl", band, False)
    lines += ["vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
              "xcp up upb dn dnb icp vctrl vdd 0 charge_pump", decks.bias_nodeset("xbias", vdd),
              ".control", "op", "print all", "quit", ".endc", ".end"]
    log, _ = spice.run("\n".join(lines) + "\n", folder, "pump")
    values = decks.operating_point(log)
    pump = {node: value for node, value in values.items() if node.startswith("xcp.")}
    if len(pump) < 10 or "icp" not in values:
        raise SystemExit(f"the charge pump operating point in {folder} printed {len(pump)} pump nodes")
    return pump, values["icp"]


def bias_state(run, band, vctrl, folder):
    """A start state at band and vctrl: the band bias from its own operating point with slew_bypass low,
    the charge pump idle from its operating point with the band bias, and vint equal to vctrl."""
    log = decks.bias_operating_point(run, band, vctrl, folder, bypass=False)
    bias = {node: value for node, value in decks.operating_point(log).items()
            if node.startswith("xbias.") or node in ("vring", "icp")}
    # The pump's replica loop settles over several reference cycles, and a start run from rest
    # leaves it unsettled at the snapshot, which gave the step runs a phase jump of 2 to 3 ps in
    # their first cycles. The pump therefore starts from its own operating point, and icp from
    # the pump's bias diode rather than the band bias deck's stand-in.
    pump, icp = pump_operating_point(run, band, vctrl, folder / "pump")
    bias["icp"] = icp
    return {"band": band, "vctrl": vctrl, "vint": vctrl, "bias": bias, "pump": pump}


def state_nodes(state):
    nodes = {"xpll." + node: value for node, value in state["bias"].items()}
    nodes.update({"xpll." + node: value for node, value in state["pump"].items()})
    nodes.update({"xpll.vctrl": state["vctrl"], "xpll.vint": state["vint"]})
    return nodes


def start_snapshot(run, state, folder):
    """The running ring, divider and phase detector of a start run from rest, taken SNAPSHOT_LEAD before
    the first fb edge after RING_SETTLE + SNAPSHOT_LEAD, as {node: volts}."""
    vdd = run["vdd"]
    log = decks.bias_operating_point(run, state["band"], state["vctrl"], folder / "bias", bypass=False)
    nodes = state_nodes(state)
    rest = decks.bias_start(log, "xpll.xbias", {"vdd": "vdd", "vring": "xpll.vring", "icp": "xpll.icp"},
                            {node: value for node, value in nodes.items()
                             if node.startswith("xpll.xbias.") or node in ("xpll.vring", "xpll.icp")})
    rest += "\n" + decks.initial_conditions({node: value for node, value in nodes.items() if node.startswith("xpll.xcp.")})
    rest += (f"\n.ic v(xpll.vctrl)={state['vctrl']:.6f} v(xpll.vint)={state['vint']:.6f}"
             f" v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0\n.ic v(fb)=0 v(xpll.xdivider.fb_b)={vdd}"
             "\n" + decks.reservoir_start("xpll.xwindow", vdd))

    # The reference is held low, so an fb edge sets the phase detector's down output for good. The
    # divider's start state can put the first fb edge anywhere in the first feedback period. When
    # one comes before the snapshot, the run is repeated with one short reference pulse just after
    # it, which clears the phase detector before the snapshot.
    reference = "0"
    for attempt in ("start", "cleared"):
        deck = transistor_deck(run, state["band"], rest, reference, START_STOP, uic=True, saves="all",
                               write="write start.raw")
        spice.run(deck, folder / attempt, "transistor")
        raw = folder / attempt / "start.raw"
        wave = spice.read_raw(raw, ["v(fb)", "v(refclk)", "v(xpll.xpfd.qup)", "v(xpll.xpfd.qdn)"])
        # One point is used, and the raw file of every node holds about 100 megabytes.
        raw.unlink()
        t = wave["time"]
        try:
            edge, before = measure.snapshot_edge(t, wave["v(fb)"], vdd / 2, RING_SETTLE + SNAPSHOT_LEAD)
        except ValueError as error:
            raise SystemExit(f"the {attempt} run in {folder} cannot be held: {error}")
        if before is None or attempt == "cleared":
            break
        print(f"the start run in {folder} has an fb edge at {before * 1e9:.4f} ns, before the snapshot for the "
              f"edge at {edge * 1e9:.4f} ns, so it runs again with a reference pulse after it")
        reference = reference_pulse(vdd, before + CLEAR_DELAY - 10e-12)

    index = int(np.argmin(np.abs(t - (edge - SNAPSHOT_LEAD))))
    for node in ("xpll.xpfd.qup", "xpll.xpfd.qdn", "refclk"):
        if wave[f"v({node})"][index] > vdd / 4:
            raise SystemExit(f"{node} is not low at {t[index]:.4e} s in the {attempt} run in {folder}")
    held = {name[2:-1]: values[index] for name, values in wave.items()
            if name.startswith("v(") and (name.startswith("v(xpll.") or name[2:-1] in DRIVEN)
            and not decks.internal(name[2:-1])}
    missing = [node for node in nodes if node not in held]
    if missing:
        raise SystemExit(f"the start run in {folder} wrote no value for {', '.join(missing[:5])}")
    return held


def held_ic(state, snapshot):
    """The transistor deck's start: a start run's snapshot with the band bias, vctrl and vint of state."""
    held = dict(snapshot)
    held.update(state_nodes(state))
    return decks.initial_conditions(held)


def held_start(run, state, folder):
    """The transistor deck's start state: the running ring, divider and phase detector of a start
    run, with the band bias, vint and vctrl of state."""
    return held_ic(state, start_snapshot(run, state, folder))


def step_probe(run, band, start, folder):
    """First fb edge, ring frequency before it and reference buffer delay of a held probe run."""
    vdd = run["vdd"]
    reference = reference_edges(vdd, [PROBE_REFERENCE - 10e-12])
    _, cpu = spice.run(transistor_deck(run, band, start, reference, PROBE_STOP), folder, "transistor")
    wave = spice.read_wrdata(folder / "transistor.dat")
    first, delay, _ = probe_placement(wave, vdd, PROBE_REFERENCE, SNAPSHOT_LEAD / 2, "step",
                                      clearance=PERIOD / 8, single=True)
    ring_edges = measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2, "rise")
    ring_edges = ring_edges[(ring_edges > 0.1e-9) & (ring_edges < first)]
    if ring_edges.size < 2:
        raise SystemExit(f"the probe in {folder} has fewer than two ring edges before its first fb edge")
    frequency = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    return {"first": first, "frequency": frequency, "buffer_delay": delay, "cpu": cpu}


def step_band(run, code, edges):
    """Lowest band that reaches the target inside the window with slew_bypass low, as the settling run's
    closing stage finds it, searched from the preset band."""
    def reaches(band):
        return point(run, band, edges["high"], False)["frequency"] >= TARGET_HZ

    band = code
    while band > 0 and reaches(band - 1):
        band -= 1
    while not reaches(band):
        band += 1
        if band > decks.UNITS:
            raise SystemExit("no band reaches the target inside the window with slew_bypass low")
    if point(run, band, edges["low"], False)["frequency"] > TARGET_HZ:
        raise SystemExit(f"band {band} runs above the target at the bottom of the window with slew_bypass low")
    return band


def lock_state(run, code, edges):
    """The step runs' start: the band and vctrl that give the target with slew_bypass low, vctrl iterated
    on the held probe's ring frequency, and that probe's first fb edge and reference buffer delay."""
    folder = run["folder"] / "lock_state"
    started = spice.cpu_spent()
    band = step_band(run, code, edges)
    grid = [edges["low"], edges["mid"], edges["high"]]
    frequencies = [point(run, band, vctrl, False)["frequency"] for vctrl in grid]
    if np.any(np.diff(frequencies) <= 0):
        raise SystemExit(f"band {band} does not rise with vctrl: {np.round(np.array(frequencies) / 1e9, 4)} GHz")
    vctrl = float(np.interp(TARGET_HZ, frequencies, grid))
    above = min(max(int(np.searchsorted(frequencies, TARGET_HZ)), 1), len(grid) - 1)
    slope = (frequencies[above] - frequencies[above - 1]) / (grid[above] - grid[above - 1])
    print(f"lock state: band {band}, oscillator runs give {TARGET_HZ / 1e9:.1f} GHz at {vctrl:.4f} V with "
          f"slew_bypass low")

    # The ring, divider and phase detector come from one start run. Each trial holds them with
    # the band bias's own operating point at its vctrl.
    state = bias_state(run, band, vctrl, folder / "trial0" / "bias")
    snapshot = start_snapshot(run, state, folder)
    tried = []
    for trial in range(VCTRL_ITERATIONS):
        if trial:
            state = bias_state(run, band, vctrl, folder / f"trial{trial}" / "bias")
        start = held_ic(state, snapshot)
        probe = step_probe(run, band, start, folder / f"trial{trial}")
        error = probe["frequency"] / TARGET_HZ - 1
        print(f"lock state trial {trial}: vctrl {vctrl:.6f} V, probe ring at {probe['frequency'] / 1e9:.6f} GHz "
              f"({error * 100:+.4f} %), first fb edge {probe['first'] * 1e9:.4f} ns")
        tried.append((vctrl, probe["frequency"]))
        if abs(error) <= FREQUENCY_TOLERANCE:
            break
        if len(tried) > 1 and tried[-1][1] != tried[-2][1] and tried[-1][0] != tried[-2][0]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        vctrl = vctrl + (TARGET_HZ - probe["frequency"]) / slope
        if not edges["low"] < vctrl < edges["high"]:
            raise SystemExit(f"the lock state's vctrl left the window at {vctrl:.4f} V")
    else:
        raise SystemExit(f"the held probe did not come within {FREQUENCY_TOLERANCE * 100:g} % of "
                         f"{TARGET_HZ / 1e9:.1f} GHz in {VCTRL_ITERATIONS} trials")
    print(f"lock state: band {band}, vctrl {vctrl:.6f} V after {len(tried)} trials, reference buffer delay "
          f"{probe['buffer_delay'] * 1e12:.1f} ps")
    return dict(state, start=start, first=probe["first"], frequency=probe["frequency"],
                buffer_delay=probe["buffer_delay"], trials=len(tried), cpu=spice.cpu_spent() - started)


def transistor_run(run, state):
    """Ten reference cycles on transistors from the lock state, the reference early and then late."""
    vdd = run["vdd"]
    folder = run["folder"] / "transistor"
    first = state["first"]

    # refclk leads each expected fb edge by OFFSET, then lags it by OFFSET; the source's PWL edge
    # reaches half the supply 10 ps after it starts, and the reference buffer adds its delay
    half = CYCLES // 2
    edges = [first + k * PERIOD + (-OFFSET if k < half else OFFSET) - 10e-12 - state["buffer_delay"]
             for k in range(CYCLES)]
    stop = first + (CYCLES - 0.5) * PERIOD + 2 * OFFSET
    _, cpu = spice.run(transistor_deck(run, state["band"], state["start"], reference_edges(vdd, edges), stop),
                       folder, "transistor")
    wave = spice.read_wrdata(folder / "transistor.dat")
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise SystemExit(f"the transistor run ended at {t[-1]:.3e} s, before {stop:.3e} s")
    counts = measure.cycles_per_period(t, wave["v(ph0)"], wave["v(fb)"], vdd / 2, first - PERIOD / 4)

    # offset and filter charge of every cycle after the first
    # The cycle in which the reference steps is left out: the residue on vctrl at its quiet
    # points differs, and the charge there depends on the shunt capacitance estimate.
    ref_edges, charges = measure.cycle_charges(t, wave["v(refclk)"], wave["v(xpll.vint)"], wave["v(xpll.vctrl)"],
                                               vdd / 2, C_INT * run["cap_scale"], C_CTRL * run["cap_scale"],
                                               first + PERIOD / 2)
    fb_edges = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    offsets = fb_edges[np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)] - ref_edges
    print("transistor run, fb minus reference and filter charge in each cycle: " + ", ".join(
        f"{offset * 1e12:+.1f} ps {charge * 1e15:+.3f} fC" for offset, charge in zip(offsets, charges)))
    steady = np.abs(ref_edges - edges[half]) > PERIOD / 4
    offsets, charges = offsets[steady], charges[steady]
    # a run whose offsets stay on one side gives no zero crossing to report
    try:
        offset0, slope = measure.offset_at_zero_charge(offsets, charges)
    except ValueError as error:
        print(f"transistor run gives no static phase error: {error}")
        offset0, slope = None, None
    corrects = False
    if offset0 is not None:
        judged = np.abs(offsets - offset0) > 5e-12
        corrects = bool(np.any(judged)) and bool(np.all(np.sign(charges[judged]) == np.sign(offsets[judged] - offset0)))
    power = measure.average_power(t, wave["i(vsupply)"], vdd, t[-1] - 4 * PERIOD, t[-1])
    return {"counts": [int(count) for count in counts], "offset": offset0, "slope": slope, "corrects": corrects,
            "power": power, "wave": (t, wave["v(xpll.vctrl)"]), "cpu": cpu}


# steps in lock, model against transistors
STEP_EDGE = 8
PHASE_STEP = 50e-12
FREQUENCY_RATIO = 1.0025
STEPS = ("phase", "frequency")
MODEL_STEP_CYCLES = 400
# A transistor step run first lasts 1.1 times the model's settling time and STEP_TAIL_CYCLES.
# A run that has not settled with that tail left is run again, 1.3 times as long as the time it
# reached, at most STEP_EXTENSIONS times and never past STEP_MAX_CYCLES (500 ns, about 60
# CPU-minutes), so that the transistors' own settling is measured, not bounded. The transistors
# settled 1.03 to 1.04 times later than the model at the corners in the CI run on 58a0f40.
STEP_MARGIN = 1.1
STEP_TAIL_CYCLES = 8
STEP_EXTENSION = 1.3
STEP_EXTENSIONS = 2
STEP_MAX_CYCLES = 200
STEP_SAVES = "v(refclk) v(fb) v(xpll.vctrl) v(xpll.vint)"
# the model's start is moved until its drift before the step is the transistors' within DRIFT_MATCH
DRIFT_PROBE_SHIFT = 1e-4
DRIFT_MATCH = 0.01e-12
# the locked band is measured at the window edges and this far either side of the lock state's vctrl
LOCKED_BAND_SPREAD = 0.025
LOCKED_BAND_CLEARANCE = 0.01
LOCKED_BAND_SCALE_LIMIT = 0.01
EDGE_LINE = re.compile(r"^(?P<kind>reference_edge|fb_edge) (?P<time>\S+)$")


def locked_band_grid(edges, vctrl):
    grid = [edges["low"], edges["high"]]
    for value in (vctrl - LOCKED_BAND_SPREAD, vctrl + LOCKED_BAND_SPREAD):
        if edges["low"] + LOCKED_BAND_CLEARANCE < value < edges["high"] - LOCKED_BAND_CLEARANCE:
            grid.append(value)
    return sorted(round(value, 4) for value in grid)


def step_blocks(run, edges, band):
    """The pump in the locked band's trim state and its charge per cycle as the model bench measures
    them, and the model's build."""
    started = spice.cpu_spent()
    pump, _ = model_bench.pump_tables(run, edges, [band])
    del pump["pump_trim_band"]
    charge = model_bench.charge_per_cycle(run, edges)
    print(f"pump offset {charge['offset'] * 1e12:+.2f} ps, dead zone {charge['dead_zone'] * 1e12:.2f} ps")
    binary = model_bench.build_model(run["folder"])
    return {"pump": pump, "charge": charge, "binary": binary, "cpu": spice.cpu_spent() - started}


def step_parameters(run, edges, state, divider, blocks):
    """The model's step set from block runs at this corner, with the locked band against vctrl with
    slew_bypass low, scaled to the probe's ring frequency at the lock state's vctrl."""
    started = spice.cpu_spent()
    values = {"vdd_v": run["vdd"], "temp_cold_c": model_bench.TEMP_COLD, "temp_hot_c": model_bench.TEMP_HOT}
    charge = blocks["charge"]
    values.update(model_params.with_pump_gain(blocks["pump"], charge["gain"]))
    grid = locked_band_grid(edges, state["vctrl"])
    frequencies = np.array([point(run, state["band"], vctrl, False)["frequency"] for vctrl in grid])

    # The probe's ring runs from the band bias's operating point, which the oscillator runs share,
    # but on the whole deck. The band is scaled to the probe's frequency and keeps its slope.
    scale = state["frequency"] / np.interp(state["vctrl"], grid, frequencies)
    if abs(scale - 1) > LOCKED_BAND_SCALE_LIMIT:
        raise SystemExit(f"the probe's ring runs at {state['frequency'] / 1e9:.4f} GHz, {(scale - 1) * 100:+.2f} % "
                         f"from the held runs of band {state['band']} at the same vctrl")
    print("locked band held runs: " + ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for v, f in zip(grid, frequencies))
          + f", scaled by {(scale - 1) * 100:+.3f} % to the probe's {state['frequency'] / 1e9:.4f} GHz")
    frequencies = frequencies * scale
    res_scale = float(os.environ["SIGNOFF_RES_SCALE"])
    values.update(pump_offset_s=charge["offset"], dead_zone_s=charge["dead_zone"], divider_delay_s=divider["delay"],
                  loop_r_ohm=model_bench.R_NOMINAL * res_scale, loop_c1_f=model_bench.C1_NOMINAL * run["cap_scale"],
                  loop_c2_f=model_bench.C2_NOMINAL * run["cap_scale"],
                  vctrl_span_v=[values["pump_vctrl_v"][0], values["pump_vctrl_v"][-1]],
                  step_band=state["band"], step_temp_c=run["temp"], step_vctrl_v=grid, step_frequency_hz=frequencies)
    path = run["folder"] / "step_params.txt"
    model_params.write_step(path, values, f"generated by benches/loop.py from transistor block runs at corner "
                                          f"{run['name']} ({run['vdd']:g} V, {run['temp']:g} C, R x{res_scale:g}, "
                                          f"C x{run['cap_scale']:g}), band {state['band']} only, scaled by "
                                          f"{scale:.6f} to the ring at the start of the step runs, pump currents "
                                          f"scaled by {charge['gain']:.4f}, the pump's gain into the loop filter")
    model_params.read_step(path)
    return path, spice.cpu_spent() - started


def step_edge_times(first_fb, offset, kind, cycles):
    """Reference edges at the phase detector, fb lagging each by offset until the step edge."""
    k = np.arange(cycles)
    start = first_fb - offset
    if kind == "phase":
        return start + k * PERIOD - np.where(k >= STEP_EDGE, PHASE_STEP, 0.0)
    return np.where(k < STEP_EDGE, start + k * PERIOD,
                    start + (STEP_EDGE - 1) * PERIOD + (k - STEP_EDGE + 1) * PERIOD / FREQUENCY_RATIO)


def step_figures(kind, ref_edges, fb_edges):
    if kind == "phase":
        return measure.phase_step_figures(ref_edges, fb_edges, STEP_EDGE, PHASE_STEP)
    return measure.frequency_step_figures(ref_edges, fb_edges, STEP_EDGE, REFERENCE_HZ,
                                          REFERENCE_HZ * FREQUENCY_RATIO)


def model_step(binary, params, folder, state, offset, kind, name=None):
    """Reference and fb edges of the model with the logic, started in lock as the transistor runs are."""
    name = name or f"step_{kind}"
    model_bench.run_model(binary, params, "step", folder, [
        f"+step={kind}", f"+divide={DIVIDE}", f"+band={state['band']}", f"+vctrl={state['vctrl']:.6f}",
        f"+vint={state['vint']:.6f}", f"+offset_ps={offset * 1e12:.4f}", f"+edge={STEP_EDGE}",
        f"+cycles={STEP_EDGE + MODEL_STEP_CYCLES}", f"+phase_step_ps={PHASE_STEP * 1e12:g}",
        f"+frequency_ratio={FREQUENCY_RATIO:.6f}"], name=name)
    found = {"reference_edge": [], "fb_edge": []}
    for line in (folder / f"{name}.log").read_text().splitlines():
        match = EDGE_LINE.match(line.strip())
        if match:
            found[match.group("kind")].append(float(match.group("time")) * 1e-12)
    if len(found["reference_edge"]) != STEP_EDGE + MODEL_STEP_CYCLES:
        raise SystemExit(f"the model's {kind} step printed {len(found['reference_edge'])} reference edges, "
                         f"not {STEP_EDGE + MODEL_STEP_CYCLES}")
    return np.array(found["reference_edge"]), np.array(found["fb_edge"])


def drift_matched_step(binary, params, folder, state, offset, kind, model_edges, drift):
    """The model's step started from the vctrl at which its offset drifts before the step as the
    transistors' did, found from the drifts of the model's own run and one run DRIFT_PROBE_SHIFT higher."""
    def shifted(shift, name):
        start = dict(state, vctrl=state["vctrl"] + shift, vint=state["vint"] + shift)
        edges = model_step(binary, params, folder, start, offset, kind, name)
        return measure.offset_drift(*edges, STEP_EDGE), edges

    unmatched = measure.offset_drift(*model_edges, STEP_EDGE)
    probed, _ = shifted(DRIFT_PROBE_SHIFT, f"step_{kind}_drift_probe")
    if probed == unmatched:
        raise SystemExit(f"the model's {kind} step drifts the same with vctrl {DRIFT_PROBE_SHIFT * 1e3:g} mV higher")
    shift = DRIFT_PROBE_SHIFT * (drift - unmatched) / (probed - unmatched)
    matched, edges = shifted(shift, f"step_{kind}_drift_matched")
    if abs(matched - drift) > DRIFT_MATCH:
        raise SystemExit(f"the model's {kind} step drifts {matched * 1e12:+.3f} ps a cycle from vctrl "
                         f"{shift * 1e3:+.3f} mV off the lock state, not the transistors' {drift * 1e12:+.3f}")
    print(f"model {kind} step from vctrl {shift * 1e3:+.3f} mV off the lock state: drift {unmatched * 1e12:+.3f} "
          f"ps a cycle becomes {matched * 1e12:+.3f}, the transistors' {drift * 1e12:+.3f}")
    return edges


def transistor_steps(run, state, offset, cycles, extension=0):
    """The steps in cycles on the whole transistor deck from the lock state, in parallel."""
    vdd = run["vdd"]
    folder = run["folder"] / ("steps" if extension == 0 else f"steps_longer{extension}")
    first = state["first"]

    def one(kind):
        # the source's PWL edge reaches half the supply 10 ps after it starts
        at = step_edge_times(first, offset, kind, cycles[kind])
        stop = at[-1] + PERIOD / 2
        deck = transistor_deck(run, state["band"], state["start"],
                               reference_edges(vdd, at - 10e-12 - state["buffer_delay"]), stop,
                               saves=STEP_SAVES, write=f"wrdata step.dat {STEP_SAVES}")
        cpu = spice.run(deck, folder / kind, "step")[1]
        wave = spice.read_wrdata(folder / kind / "step.dat", ["v(refclk)", "v(fb)"])
        t = wave["time"]
        if t[-1] < stop * 0.999:
            raise SystemExit(f"the transistor {kind} step ended at {t[-1]:.3e} s, before {stop:.3e} s")
        ref_edges = measure.crossings(t, wave["v(refclk)"], vdd / 2, "rise")
        fb_edges = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
        ref_edges = ref_edges[ref_edges > first - PERIOD / 2]
        fb_edges = fb_edges[fb_edges > first - PERIOD / 2]
        if ref_edges.size != cycles[kind]:
            raise SystemExit(f"the transistor {kind} step has {ref_edges.size} reference edges, not {cycles[kind]}")
        return kind, (ref_edges, fb_edges, stop, cpu)

    with ThreadPoolExecutor(len(STEPS)) as pool:
        return dict(pool.map(one, cycles))


def step_chain(run, code, edges, divider_ready):
    """The lock state, the ten-cycle transistor run from it, and the steps on the model and on transistors.

    The block runs go beside the lock state's runs, and the transistor run beside the model's
    parameters and runs, so the chain holds at most two ngspice runs at a time.
    """
    with ThreadPoolExecutor(2) as helper:
        # the oscillator runs that find the band are kept, so lock_state finds it again at no cost
        blocks = helper.submit(step_blocks, run, edges, step_band(run, code, edges))
        state = lock_state(run, code, edges)
        inlock = helper.submit(transistor_run, run, state)
        blocks = blocks.result()
        params, grid_cpu = step_parameters(run, edges, state, divider_ready.result(), blocks)
        offset = blocks["charge"]["offset"]
        model, model_edges = {}, {}
        for kind in STEPS:
            ref_edges, fb_edges = model_step(blocks["binary"], params, run["folder"], state, offset, kind)
            model_edges[kind] = (ref_edges, fb_edges)
            model[kind] = step_figures(kind, ref_edges, fb_edges)
            _, offsets, _ = measure.step_offsets(ref_edges, fb_edges, STEP_EDGE)
            print(f"model {kind} step, offsets from the step edge: "
                  + ", ".join(f"{value * 1e12:+.1f}" for value in offsets[:STEP_MAX_CYCLES]) + " ps")
        cycles = {}
        for kind in STEPS:
            wanted = STEP_EDGE + int(np.ceil(STEP_MARGIN * model[kind]["settling"] / PERIOD)) + STEP_TAIL_CYCLES
            cycles[kind] = min(wanted, STEP_MAX_CYCLES)
            print(f"model {kind} step: peak {model[kind]['peak'] * 1e12:.2f} ps, settling "
                  f"{model[kind]['settling'] * 1e9:.2f} ns{'' if model[kind]['settled'] else ' (not settled, a lower bound)'}"
                  f", transistor run of {cycles[kind]} reference cycles{' (capped)' if wanted > cycles[kind] else ''}")
        inlock = inlock.result()

    runs, step_cpu, transistors = {}, dict.fromkeys(STEPS, 0.0), {}
    wanted = dict(cycles)
    for extension in range(STEP_EXTENSIONS + 1):
        for kind, result in transistor_steps(run, state, offset, wanted, extension).items():
            runs[kind] = result
            step_cpu[kind] += result[3]
            transistors[kind] = step_figures(kind, result[0], result[1])
        wanted = {}
        for kind in runs:
            figures = transistors[kind]
            if measure.settled_in_record(figures, STEP_TAIL_CYCLES * PERIOD):
                continue
            longer = STEP_EDGE + int(np.ceil(STEP_EXTENSION * figures["settling"] / PERIOD)) + STEP_TAIL_CYCLES
            longer = min(max(longer, figures["cycles"] + STEP_EDGE + STEP_TAIL_CYCLES), STEP_MAX_CYCLES)
            if longer <= figures["cycles"] + STEP_EDGE or extension == STEP_EXTENSIONS:
                continue
            print(f"transistor {kind} step: {'settled' if figures['settled'] else 'not settled'} at "
                  f"{figures['settling'] * 1e9:.1f} ns of a {figures['record'] * 1e9:.1f} ns record, run again for "
                  f"{longer} reference cycles")
            wanted[kind] = longer
        if not wanted:
            break

    drifts, matched = {}, {}
    for kind in STEPS:
        ref_edges, fb_edges, stop, cpu = runs[kind]
        drifts[kind] = measure.offset_drift(ref_edges, fb_edges, STEP_EDGE)
        # diagnostic only: a match that misses its tolerance is printed and ends nothing
        try:
            matched[kind] = step_figures(kind, *drift_matched_step(blocks["binary"], params, run["folder"], state,
                                                                   offset, kind, model_edges[kind], drifts[kind]))
        except SystemExit as miss:
            print(f"no drift-matched model {kind} step: {miss}")
            matched[kind] = None
        times, offsets, _ = measure.step_offsets(ref_edges, fb_edges, STEP_EDGE)
        before = ", ".join(f"{value * 1e12:+.2f}" for value in fb_edges[np.argmin(np.abs(
            fb_edges[None, :] - ref_edges[:STEP_EDGE, None]), axis=1)] - ref_edges[:STEP_EDGE])
        print(f"transistor {kind} step: fb minus reference before the step {before} ps, drift "
              f"{drifts[kind] * 1e12:+.3f} ps a cycle")
        print(f"transistor {kind} step: {stop * 1e9:.1f} ns from the held start, "
              f"{step_cpu[kind] / 60:.1f} CPU minutes ({cpu / (stop * 1e9):.1f} CPU-seconds a simulated ns in the last "
              "run); offsets from the "
              "step edge: " + ", ".join(f"{value * 1e12:+.1f}" for value in offsets) + " ps")
    return {"state": state, "inlock": inlock, "model": model, "matched": matched, "transistors": transistors,
            "drifts": drifts, "offset": offset, "block_cpu": blocks["cpu"], "grid_cpu": grid_cpu, "step_cpu": step_cpu}


def settling_figures(settled, preset_cpu):
    measure.print_figure("settling_locked", settled["locked"])
    if settled["lock_time"] is not None:
        spare = (SETTLING_STOP - settled["lock_time"]) / LOCK_WINDOW
        print(f"settling run: lock at {settled['lock_time'] * 1e6:.3f} us against the cut-off at "
              f"{SETTLING_STOP * 1e6:.3f} us, {spare:.2f} lock windows to spare, after {settled['hops']} closing "
              f"step{'' if settled['hops'] == 1 else 's'}")
        measure.print_figure("lock_time_ns", settled["lock_time"] * 1e9)
        measure.print_figure("lock_spare_windows", spare)
    measure.print_figure("band_hops", settled["hops"])
    measure.print_figure("final_band", settled["band"])
    hold = settled["hold"]
    if hold["errors"]:
        measure.print_figure("hold_windows", len(hold["errors"]))
        measure.print_figure("hold_count_error_max", max(abs(error) for error in hold["errors"]))
        if np.isfinite(hold["spreads"][-1]):
            measure.print_figure("hold_offset_spread_ps", hold["spreads"][-1] * 1e12)
    measure.print_figure("fit_cpu_minutes", settled["fit_cpu"] / 60)
    measure.print_figure("settling_cpu_minutes", settled["cpu"] / 60)
    measure.print_figure("settling_chain_cpu_minutes", (preset_cpu + settled["fit_cpu"] + settled["cpu"]) / 60)


def step_chain_figures(run, edges, stepped, preset_cpu):
    """Figures of the lock state, the transistor run and the steps, and the problems that fail the bench."""
    state, inlock = stepped["state"], stepped["inlock"]
    measure.print_figure("lock_state_band", state["band"])
    measure.print_figure("lock_state_vctrl_v", state["vctrl"])
    measure.print_figure("lock_state_error_pct", (state["frequency"] / TARGET_HZ - 1) * 100)
    measure.print_figure("lock_state_trials", state["trials"])
    measure.print_figure("pump_offset_ps", stepped["offset"] * 1e12)

    counted = bool(inlock["counts"]) and all(count == DIVIDE for count in inlock["counts"])
    print(f"transistor run: {inlock['cpu'] / 60:.1f} CPU minutes, ring cycles per fb period {inlock['counts']}")
    if inlock["slope"] is not None:
        print(f"charge per cycle against offset: {inlock['slope'] * 1e6:.1f} uA")
    measure.print_figure("transistor_counts_ok", counted)
    measure.print_figure("transistor_corrects", inlock["corrects"])
    if inlock["offset"] is not None:
        measure.print_figure("static_phase_offset_ps", inlock["offset"] * 1e12)
        measure.print_figure("static_phase_error_ps", abs(inlock["offset"]) * 1e12)
    measure.print_figure("power_mw", inlock["power"] * 1e3)
    band = state["band"]
    kvco = ((point(run, band, edges["high"], False)["frequency"] - point(run, band, edges["low"], False)["frequency"])
            / (edges["high"] - edges["low"]))
    t, vctrl = inlock["wave"]
    measure.print_figure("ref_spur_dbc", measure.ref_spur_dbc(t, vctrl, REFERENCE_HZ, kvco, t[-1] - 4 * PERIOD, t[-1]))
    measure.print_figure("kvco_ghz_per_v", kvco / 1e9)

    names = {"phase": ("phase_step", "overshoot"), "frequency": ("freq_step", "peak")}
    problems = []
    for kind in STEPS:
        prefix, peak = names[kind]
        for source, figures in (("model", stepped["model"][kind]), ("model_matched", stepped["matched"][kind]),
                                ("transistor", stepped["transistors"][kind])):
            if figures is None:
                continue
            measure.print_figure(f"{prefix}_{peak}_{source}_ps", figures["peak"] * 1e12)
            measure.print_figure(f"{prefix}_settling_{source}_ns", figures["settling"] * 1e9)
            if not figures["settled"]:
                print(f"the {source} {kind} step did not settle in its run, so its settling time is a lower bound")
        drift = stepped["drifts"][kind]
        measure.print_figure(f"{prefix}_start_drift_ps", drift * 1e12)
        if abs(drift) > DRIFT_LIMIT:
            problems.append(f"the transistor {kind} step's offset drifts {drift * 1e12:+.3f} ps a cycle before the "
                            f"step, more than {DRIFT_LIMIT * 1e12:g} ps")
        if not measure.settled_in_record(stepped["transistors"][kind], STEP_TAIL_CYCLES * PERIOD):
            problems.append(f"the transistor {kind} step did not settle with {STEP_TAIL_CYCLES} cycles to spare in "
                            f"{stepped['transistors'][kind]['cycles']} cycles after the step, so it has no "
                            "agreement figure")
            continue
        # the row compares the two from the same lock state, and the drift-matched model is a diagnostic
        try:
            measure.print_figure(f"{prefix}_error_pct", measure.agreement_pct(stepped["model"][kind],
                                                                             stepped["transistors"][kind]))
        except ValueError as problem:
            problems.append(f"the {kind} step gives no agreement figure: {problem}")
        if stepped["matched"][kind] is not None:
            try:
                measure.print_figure(f"{prefix}_error_matched_pct", measure.agreement_pct(
                    stepped["matched"][kind], stepped["transistors"][kind]))
            except ValueError as problem:
                print(f"the drift-matched {kind} step gives no agreement figure: {problem}")

    step_cpu = stepped["step_cpu"]
    measure.print_figure("lock_state_cpu_minutes", state["cpu"] / 60)
    measure.print_figure("step_block_cpu_minutes", stepped["block_cpu"] / 60)
    measure.print_figure("step_grid_cpu_minutes", stepped["grid_cpu"] / 60)
    measure.print_figure("transistor_cpu_minutes", inlock["cpu"] / 60)
    measure.print_figure("phase_step_cpu_minutes", step_cpu["phase"] / 60)
    measure.print_figure("freq_step_cpu_minutes", step_cpu["frequency"] / 60)
    measure.print_figure("step_cpu_minutes", sum(step_cpu.values()) / 60)
    # the runs that follow one another: the block runs go beside the lock state, the transistor
    # run beside the locked band's runs, and the two steps beside each other
    chain = (preset_cpu + max(state["cpu"], stepped["block_cpu"]) + max(inlock["cpu"], stepped["grid_cpu"])
             + max(step_cpu.values()))
    measure.print_figure("step_chain_cpu_minutes", chain / 60)
    return counted and inlock["corrects"], problems


def main():
    run = decks.corner()
    edges = decks.window(run["vdd"])

    preset = preset_band(run, edges)
    code = preset["code"]
    preset_cpu = spice.cpu_spent()
    measure.print_figure("preset_cpu_minutes", preset_cpu / 60)

    # the settling chain and the step chain run side by side, one thread each
    divider_ready = Future()
    with ThreadPoolExecutor(2) as chains:
        settling = chains.submit(settling_chain, run, preset, edges, divider_ready)
        steps = chains.submit(step_chain, run, code, edges, divider_ready)
        failures = [future.exception() for future in (settling, steps)]

    problems = []
    for failure in failures:
        if isinstance(failure, SystemExit):
            problems.append(str(failure))
        elif failure is not None:
            traceback.print_exception(failure)
            problems.append(f"{type(failure).__name__}: {failure}")
    if failures[0] is None:
        settled = settling.result()
        settling_figures(settled, preset_cpu)
    if failures[1] is None:
        locked_in_run, step_problems = step_chain_figures(run, edges, steps.result(), preset_cpu)
        problems += step_problems
    if not any(failures):
        state = steps.result()["state"]
        print(f"the settling run ended in band {settled['band']}, the lock state is in band {state['band']}"
              f"{'' if settled['band'] == state['band'] else ', not the same'}")
        measure.print_figure("locked", settled["locked"] and locked_in_run)
    measure.print_figure("cpu_minutes", children_cpu() / 60)
    if problems:
        raise SystemExit("\n".join(problems))


if __name__ == "__main__":
    main()
