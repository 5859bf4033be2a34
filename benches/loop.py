"""Loop bench in the two-run form: a settling run with a fitted oscillator and divider, then the loop in lock on transistors."""

import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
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
SETTLING_STOP = 1.6e-6
HELD = 100e-9
CYCLES = 10
OFFSET = 30e-12
START_STOP = 5.5e-9
RING_SETTLE = 1e-9
SNAPSHOT_LEAD = 1.5e-9
PROBE_STOP = 2.5e-9
FIT_MARGIN = 0.02
C_INT = 9e-12
C_CTRL = 0.23e-12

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
TRANSISTOR_OPTIONS = "klu"
TRANSISTOR_STEP = "2p"
TRANSISTOR_SAVES = "v(refclk) v(fb) v(ph0) v(xpll.vctrl) v(xpll.vint) i(vsupply)"
# top-level nets that the deck's devices drive, and so take their start values from the start run
DRIVEN = ["refclk", "fb", "comp_hi", "comp_lo"] + [f"ph{k}" for k in range(8)] + [
    f"gate_{net}" for net in ("refclk", "fb", "comp_hi", "comp_lo")]


MEASURED = {}
FINAL_VALUE = re.compile(r"^v\((?P<node>[^)]+)\)\[last\] = (?P<value>\S+)$")


def children_cpu():
    """CPU seconds of every ngspice run of this bench so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def point(run, code, vctrl, bypass=True):
    """One oscillator point, measured once within this run."""
    if (code, vctrl, bypass) not in MEASURED:
        MEASURED[(code, vctrl, bypass)] = decks.oscillator_point(run, code, vctrl, bypass)
    return MEASURED[(code, vctrl, bypass)]


def preset_band(run, edges):
    """Highest band that misses the target at the top of the window by at least a quarter step.

    The closing stage holds slew_bypass high, so the bands are measured that way.
    """
    def frequency(code, where):
        return point(run, code, edges[where])["frequency"]

    low, high = 0, decks.UNITS
    if frequency(low, "high") >= TARGET_HZ:
        raise SystemExit("the lowest band already reaches the target inside the window")
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle, "high") < TARGET_HZ:
            low = middle
        else:
            high = middle
    code = low
    while code > 0:
        step = frequency(code + 1, "mid") / frequency(code, "mid") - 1
        if frequency(code, "high") * (1 + step / 4) <= TARGET_HZ:
            return code
        code -= 1
    raise SystemExit("no band misses the target by a quarter step")


def binary_code(bits, threshold):
    """Band code at every sample from the logic's binary band outputs, bit 0 first."""
    code = 0
    for weight, bit in enumerate(bits):
        code = code + (bit > threshold).astype(int) * (1 << weight)
    return list(code)


def probe_placement(wave, vdd, probe_edge, earliest_fb, name):
    """(first fb edge after earliest_fb, reference buffer delay, source time) of the reference, from a probe run."""
    try:
        return measure.reference_placement(wave["time"], wave["v(fb)"], wave["v(refclk)"], vdd / 2, probe_edge,
                                           REFERENCE_LEAD, earliest_fb, PERIOD / 4)
    except ValueError as error:
        raise SystemExit(f"the {name} probe cannot place the reference: {error}")


def settling_run(run, code, fit, divider, edges):
    vdd = run["vdd"]
    folder = run["folder"] / "settling"
    log = decks.bias_operating_point(run, code, edges["mid"], folder / "bias", bypass=True)
    (folder / "band_logic.inc").write_text(decks.band_logic())

    # the phase at time zero puts the first fb rising edge at FIRST_FB
    frequency_ghz = point(run, code, edges["mid"])["frequency"] / 1e9
    phase = DIVIDE + frequency_ghz * divider["delay"] * 1e9 - frequency_ghz * FIRST_FB * 1e9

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
        "STOP": f"{SETTLING_STOP:.4e}", "LOCK_LEVEL": vdd / 2, "HOLD": f"{HELD + PERIOD:.4e}"}
    bias_nodes = [node for node in decks.operating_point(log) if node.startswith("xbias.") or node in ("vring", "icp")]
    fields["BIAS_SAVES"] = " ".join(f"v({node})" for node in bias_nodes)
    fields["BIAS_PRINTS"] = "\n".join(f"print v({node})[last]" for node in bias_nodes)
    fields.update(EXTRA_OPTIONS=SETTLING_OPTIONS, MAX_STEP=SETTLING_STEP)
    started = children_cpu()

    # A probe of the same deck gives the first fb edge, which the model's phase places only
    # roughly, and the reference buffer's delay from one reference edge after it. The settling
    # run's reference is placed by them. The source's edge crosses half the supply 10 ps after
    # it starts.
    probe = dict(fields, STOP=f"{SETTLING_PROBE_STOP:.4e}", REFERENCE_DELAY=f"{SETTLING_PROBE_REFERENCE - 10e-12:.6e}")
    spice.run(decks.fill("loop_settling.sp", probe), folder / "probe", "settling")
    wave = spice.read_wrdata(folder / "probe" / "settling.dat", ["v(fb)", "v(refclk)"])
    first_fb, buffer_delay, reference_at = probe_placement(wave, vdd, SETTLING_PROBE_REFERENCE, FIRST_FB / 2, "settling")
    print(f"settling probe: first fb edge {first_fb * 1e9:.4f} ns, reference buffer delay "
          f"{buffer_delay * 1e12:.1f} ps, reference source at {reference_at * 1e9:.4f} ns")

    deck = decks.fill("loop_settling.sp", dict(fields, REFERENCE_DELAY=f"{reference_at - 10e-12:.6e}"))
    settling_log, _ = spice.run(deck, folder, "settling")
    cpu = children_cpu() - started
    print(f"settling run settings: {SETTLING_OPTIONS}, step limit {SETTLING_STEP}")
    wave = spice.read_wrdata(folder / "settling.dat")
    t = wave["time"]
    locked_at = measure.first_rise(t, wave["v(locked)"], vdd / 2)
    if locked_at is None and t[-1] < SETTLING_STOP * 0.999:
        raise SystemExit(f"the settling run ended at {t[-1]:.3e} s without lock, before {SETTLING_STOP:.3e} s")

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

    # locked crosses the level exactly at locked_at, so holding is judged from a picosecond later
    held = (locked_at is not None and t[-1] - locked_at >= HELD
            and measure.held_high(t, wave["v(locked)"], vdd / 2, locked_at + 1e-12))
    final = {}
    for line in settling_log.splitlines():
        match = FINAL_VALUE.match(line)
        if match:
            final[match.group("node")] = float(match.group("value"))
    missing = [node for node in bias_nodes if node not in final]
    if missing:
        raise SystemExit(f"the settling run printed no final value for {', '.join(missing[:5])}")
    last = t[-1] - 2 * PERIOD
    return {"locked": held, "lock_time": locked_at, "hops": measure.count_changes(band), "band": band[-1],
            "vctrl": measure.average(t, wave["v(vctrl)"], last, t[-1]),
            "vint": measure.average(t, wave["v(vint)"], last, t[-1]),
            "frequency": 1e9 * measure.average(t, wave["v(fring)"], last, t[-1]), "buffer_delay": buffer_delay,
            "bias": final, "cpu": cpu}


def reference_edges(vdd, rises):
    """A PWL reference with 20 ps edges rising at the given times and high for 1.25 ns each."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + 20e-12:.6e} {vdd}", f"{rise + 1.25e-9:.6e} {vdd}",
                   f"{rise + 1.27e-9:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def transistor_deck(run, settled, start, reference, stop, uic=False, saves=TRANSISTOR_SAVES,
                    write=f"wrdata transistor.dat {TRANSISTOR_SAVES}"):
    vdd = run["vdd"]
    select = DIVIDE - 6
    return decks.fill("loop_transistor.sp", {
        "HEADER": run["header"], "NETLIST": run["netlist"], "ROOT": decks.ROOT, "WIRE_CAP": decks.wire_cap(),
        "EXTRA_OPTIONS": TRANSISTOR_OPTIONS, "REFERENCE": reference,
        "DIVIDE_SELECT0": vdd * (select & 1), "DIVIDE_SELECT1": vdd * (select >> 1),
        "THERMOMETER_SOURCES": "\n".join(f"vth{k} th{k} 0 {vdd * level}"
                                         for k, level in enumerate(decks.thermometer(settled["band"]))),
        "START": start, "STOP": f"{stop:.4e}", "MAX_STEP": TRANSISTOR_STEP,
        "UIC": "uic" if uic else "", "SAVES": saves, "WRITE": write})


def held_start(run, settled, folder):
    """The transistor deck's start state: the running ring, divider and phase detector of a start
    run, with the band bias, vint and vctrl as the settling run left them."""
    vdd = run["vdd"]
    log = decks.bias_operating_point(run, settled["band"], settled["vctrl"], folder / "bias", bypass=False)
    # The band bias starts as the settling run left it. Its own operating point is not the state
    # that it settles to in a transient, and its filters take microseconds with slew_bypass low.
    settled_nodes = {"xpll." + node: value for node, value in settled["bias"].items()}
    settled_nodes.update({"xpll.vctrl": settled["vctrl"], "xpll.vint": settled["vint"]})
    rest = decks.bias_start(log, "xpll.xbias", {"vdd": "vdd", "vring": "xpll.vring", "icp": "xpll.icp"},
                            {node: value for node, value in settled_nodes.items() if node.startswith("xpll.xbias.")
                             or node in ("xpll.vring", "xpll.icp")})
    rest += (f"\n.ic v(xpll.vctrl)={settled['vctrl']:.6f} v(xpll.vint)={settled['vint']:.6f}"
             f" v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0\n.ic v(fb)=0 v(xpll.xdivider.fb_b)={vdd}")
    deck = transistor_deck(run, settled, rest, "0", START_STOP, uic=True, saves="all", write="write start.raw")
    spice.run(deck, folder / "start", "transistor")
    raw = folder / "start" / "start.raw"
    wave = spice.read_raw(raw, ["v(fb)", "v(xpll.xpfd.qup)", "v(xpll.xpfd.qdn)"])
    # One point is used, and the raw file of every node holds about 100 megabytes.
    raw.unlink()
    t = wave["time"]
    # The reference is held low, so the first fb edge sets the phase detector's down output.
    # The state is taken before it, once the ring has run from rest for RING_SETTLE.
    rises = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    if rises.size == 0 or rises[0] < RING_SETTLE + SNAPSHOT_LEAD:
        raise SystemExit(f"the start run's first fb edge is at {rises[0] if rises.size else None} s, "
                         f"not after {RING_SETTLE + SNAPSHOT_LEAD:g} s")
    index = int(np.argmin(np.abs(t - (rises[0] - SNAPSHOT_LEAD))))
    for flop in ("qup", "qdn"):
        if wave[f"v(xpll.xpfd.{flop})"][index] > vdd / 4:
            raise SystemExit(f"the phase detector's {flop} is not low at {t[index]:.4e} s in the start run")
    held = {name[2:-1]: values[index] for name, values in wave.items()
            if name.startswith("v(") and (name.startswith("v(xpll.") or name[2:-1] in DRIVEN)
            and not decks.internal(name[2:-1])}
    missing = [node for node in settled_nodes if node not in held]
    if missing:
        raise SystemExit(f"the start run wrote no value for {', '.join(missing[:5])}")
    held.update(settled_nodes)
    return decks.initial_conditions(held)


def transistor_run(run, settled):
    """Ten reference cycles on transistors from the settled state, the reference early and then late."""
    vdd = run["vdd"]
    folder = run["folder"] / "transistor"
    started = children_cpu()
    start = held_start(run, settled, folder)

    # first fb edge, with no reference edge before it
    spice.run(transistor_deck(run, settled, start, "0", PROBE_STOP), folder / "probe", "transistor")
    wave = spice.read_wrdata(folder / "probe" / "transistor.dat")
    rises = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    if rises.size == 0 or rises[0] < SNAPSHOT_LEAD / 2:
        raise SystemExit(f"the probe run's first fb edge is at {rises[0] if rises.size else None} s, "
                         f"not after {SNAPSHOT_LEAD / 2:g} s")
    first = rises[0]
    # The handover: the ring on transistors against the fitted ring at the end of the settling run,
    # before the first fb edge, after which the pump pulls vctrl down until a reference edge.
    ring_edges = measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2, "rise")
    ring_edges = ring_edges[(ring_edges > 0.1e-9) & (ring_edges < first)]
    if ring_edges.size < 2:
        raise SystemExit("the probe run has fewer than two ring edges before its first fb edge")
    frequency = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    print(f"transistor probe run: ring at {frequency / 1e9:.4f} GHz before the first fb edge, "
          f"fitted ring at {settled['frequency'] / 1e9:.4f} GHz at the end of the settling run "
          f"({(frequency / settled['frequency'] - 1) * 100:+.2f} %)")

    # refclk leads each expected fb edge by OFFSET, then lags it by OFFSET; the source's PWL edge
    # reaches half the supply 10 ps after it starts, and the reference buffer adds its delay
    half = CYCLES // 2
    edges = [first + k * PERIOD + (-OFFSET if k < half else OFFSET) - 10e-12 - settled["buffer_delay"]
             for k in range(CYCLES)]
    stop = first + (CYCLES - 0.5) * PERIOD + 2 * OFFSET
    spice.run(transistor_deck(run, settled, start, reference_edges(vdd, edges), stop), folder / "lock", "transistor")
    cpu = children_cpu() - started
    wave = spice.read_wrdata(folder / "lock" / "transistor.dat")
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
STEP_EDGE = 4
PHASE_STEP = 50e-12
FREQUENCY_RATIO = 1.0025
STEPS = ("phase", "frequency")
MODEL_STEP_CYCLES = 400
# the transistor runs last 1.3 times the model's settling time and a few cycles, and never
# longer than STEP_MAX_CYCLES, which costs about 40 CPU-minutes a run
STEP_MARGIN = 1.3
STEP_EXTRA_CYCLES = 4
STEP_MAX_CYCLES = 100
STEP_SAVES = "v(refclk) v(fb) v(xpll.vctrl) v(xpll.vint)"
# the locked band is measured at the window edges and this far either side of the settled vctrl
LOCKED_BAND_SPREAD = 0.025
LOCKED_BAND_CLEARANCE = 0.01
LOCKED_BAND_SCALE_LIMIT = 0.01
# the step probe's one reference edge, after its first fb edge, times the reference buffer in this deck
STEP_PROBE_REFERENCE = 2e-9
EDGE_LINE = re.compile(r"^(?P<kind>reference_edge|fb_edge) (?P<time>\S+)$")


def locked_band_grid(edges, vctrl):
    grid = [edges["low"], edges["high"]]
    for value in (vctrl - LOCKED_BAND_SPREAD, vctrl + LOCKED_BAND_SPREAD):
        if edges["low"] + LOCKED_BAND_CLEARANCE < value < edges["high"] - LOCKED_BAND_CLEARANCE:
            grid.append(value)
    return sorted(round(value, 4) for value in grid)


def step_parameters(run, edges, settled, divider, start_frequency):
    """The model's step set from block runs at this corner: the pump and its charge per cycle as
    the model bench measures them, and the locked band against vctrl with slew_bypass low, scaled
    to start_frequency at the settled vctrl."""
    started = children_cpu()
    values = {"vdd_v": run["vdd"], "temp_cold_c": model_bench.TEMP_COLD, "temp_hot_c": model_bench.TEMP_HOT}
    # the pump in the locked band's trim state, as the step runs have it
    pump, _ = model_bench.pump_tables(run, edges, [settled["band"]])
    del pump["pump_trim_band"]
    values.update(pump)
    charge = model_bench.charge_per_cycle(run, edges)
    grid = locked_band_grid(edges, settled["vctrl"])
    frequencies = np.array([point(run, settled["band"], vctrl, False)["frequency"] for vctrl in grid])

    # The held runs settle the band bias with slew_bypass low, but in the loop it keeps part of the
    # faster bypassed state for microseconds after the search. The band is scaled to the ring's own
    # frequency at the start of the step runs, taken before any reference edge, and keeps its slope.
    scale = start_frequency / np.interp(settled["vctrl"], grid, frequencies)
    if abs(scale - 1) > LOCKED_BAND_SCALE_LIMIT:
        raise SystemExit(f"the ring starts the step runs at {start_frequency / 1e9:.4f} GHz, {(scale - 1) * 100:+.2f} % "
                         f"from the held runs of band {settled['band']} at the same vctrl")
    print("locked band held runs: " + ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for v, f in zip(grid, frequencies))
          + f", scaled by {(scale - 1) * 100:+.3f} % to the ring's {start_frequency / 1e9:.4f} GHz at the start")
    frequencies = frequencies * scale
    res_scale = run["res_scale"]
    values.update(pump_offset_s=charge["offset"], dead_zone_s=charge["dead_zone"], divider_delay_s=divider["delay"],
                  loop_r_ohm=model_bench.R_NOMINAL * res_scale, loop_c1_f=model_bench.C1_NOMINAL * run["cap_scale"],
                  loop_c2_f=model_bench.C2_NOMINAL * run["cap_scale"],
                  vctrl_span_v=[values["pump_vctrl_v"][0], values["pump_vctrl_v"][-1]],
                  step_band=settled["band"], step_temp_c=run["temp"], step_vctrl_v=grid, step_frequency_hz=frequencies)
    path = run["folder"] / "step_params.txt"
    model_params.write_step(path, values, f"generated by benches/loop.py from transistor block runs at corner "
                                          f"{run['name']} ({run['vdd']:g} V, {run['temp']:g} C, R x{res_scale:g}, "
                                          f"C x{run['cap_scale']:g}), band {settled['band']} only, scaled by "
                                          f"{scale:.6f} to the ring at the start of the step runs")
    model_params.read_step(path)
    print(f"pump offset {charge['offset'] * 1e12:+.2f} ps, dead zone {charge['dead_zone'] * 1e12:.2f} ps")
    return path, children_cpu() - started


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


def model_step(binary, params, folder, settled, offset, kind):
    """Reference and fb edges of the model with the logic, started in lock as the transistor runs are."""
    name = f"step_{kind}"
    model_bench.run_model(binary, params, "step", folder, [
        f"+step={kind}", f"+divide={DIVIDE}", f"+band={settled['band']}", f"+vctrl={settled['vctrl']:.6f}",
        f"+vint={settled['vint']:.6f}", f"+offset_ps={offset * 1e12:.4f}", f"+edge={STEP_EDGE}",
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


def step_start(run, settled):
    """The transistor run's held start, its first fb edge, the ring's frequency before that edge
    and the reference buffer's delay."""
    vdd = run["vdd"]
    folder = run["folder"] / "steps"
    start = held_start(run, settled, folder)
    probe = reference_edges(vdd, [STEP_PROBE_REFERENCE - 10e-12])
    spice.run(transistor_deck(run, settled, start, probe, PROBE_STOP), folder / "probe", "transistor")
    wave = spice.read_wrdata(folder / "probe" / "transistor.dat")
    t = wave["time"]
    rises = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    if rises.size == 0 or not SNAPSHOT_LEAD / 2 < rises[0] < STEP_PROBE_REFERENCE - PERIOD / 8:
        raise SystemExit(f"the step probe's first fb edge is at {rises[0] if rises.size else None} s, "
                         f"not between {SNAPSHOT_LEAD / 2:g} s and its reference edge")
    references = measure.crossings(t, wave["v(refclk)"], vdd / 2, "rise")
    references = references[references > STEP_PROBE_REFERENCE - PERIOD / 8]
    if references.size != 1 or not 0 < references[0] - STEP_PROBE_REFERENCE < PERIOD / 4:
        raise SystemExit(f"the step probe's reference edge is at {references} s, not just after "
                         f"{STEP_PROBE_REFERENCE:g} s")
    ring_edges = measure.crossings(t, wave["v(ph0)"], vdd / 2, "rise")
    ring_edges = ring_edges[(ring_edges > 0.1e-9) & (ring_edges < rises[0])]
    if ring_edges.size < 2:
        raise SystemExit("the step probe has fewer than two ring edges before its first fb edge")
    frequency = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    delay = references[0] - STEP_PROBE_REFERENCE
    print(f"step probe: first fb edge {rises[0] * 1e9:.4f} ns, ring at {frequency / 1e9:.4f} GHz before it, "
          f"reference buffer delay {delay * 1e12:.1f} ps ({settled['buffer_delay'] * 1e12:.1f} ps in the settling probe)")
    return {"start": start, "first": rises[0], "frequency": frequency, "buffer_delay": delay}


def transistor_steps(run, settled, begin, offset, cycles):
    """Both steps on the whole transistor deck from the transistor run's held start, in parallel."""
    vdd = run["vdd"]
    folder = run["folder"] / "steps"
    first = begin["first"]

    def one(kind):
        # the source's PWL edge reaches half the supply 10 ps after it starts
        at = step_edge_times(first, offset, kind, cycles[kind])
        stop = at[-1] + PERIOD / 2
        deck = transistor_deck(run, settled, begin["start"],
                               reference_edges(vdd, at - 10e-12 - begin["buffer_delay"]), stop,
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
        return dict(pool.map(one, STEPS))


def step_comparison(run, edges, settled, inlock, divider):
    """The agreement of the model with the transistors on a reference phase step and frequency step."""
    if inlock["offset"] is None:
        raise SystemExit("the transistor run found no static phase offset, so the steps have no start")
    offset = inlock["offset"]
    started = children_cpu()
    begin = step_start(run, settled)
    start_cpu = children_cpu() - started
    params, block_cpu = step_parameters(run, edges, settled, divider, begin["frequency"])
    measure.print_figure("step_block_cpu_minutes", block_cpu / 60)

    binary = model_bench.build_model(run["folder"])
    model = {}
    for kind in STEPS:
        ref_edges, fb_edges = model_step(binary, params, run["folder"], settled, offset, kind)
        model[kind] = step_figures(kind, ref_edges, fb_edges)
        _, offsets, _ = measure.step_offsets(ref_edges, fb_edges, STEP_EDGE)
        print(f"model {kind} step, offsets from the step edge: "
              + ", ".join(f"{value * 1e12:+.1f}" for value in offsets[:STEP_MAX_CYCLES]) + " ps")
    cycles = {}
    for kind in STEPS:
        wanted = STEP_EDGE + int(np.ceil(STEP_MARGIN * model[kind]["settling"] / PERIOD)) + STEP_EXTRA_CYCLES
        cycles[kind] = min(wanted, STEP_MAX_CYCLES)
        print(f"model {kind} step: peak {model[kind]['peak'] * 1e12:.2f} ps, settling "
              f"{model[kind]['settling'] * 1e9:.2f} ns{'' if model[kind]['settled'] else ' (not settled, a lower bound)'}"
              f", transistor run of {cycles[kind]} reference cycles{' (capped)' if wanted > cycles[kind] else ''}")

    started = children_cpu()
    runs = transistor_steps(run, settled, begin, offset, cycles)
    step_cpu = children_cpu() - started + start_cpu
    transistors = {}
    for kind in STEPS:
        ref_edges, fb_edges, stop, cpu = runs[kind]
        transistors[kind] = step_figures(kind, ref_edges, fb_edges)
        times, offsets, _ = measure.step_offsets(ref_edges, fb_edges, STEP_EDGE)
        print(f"transistor {kind} step: {stop * 1e9:.1f} ns from the held start, "
              f"{cpu / 60:.1f} CPU minutes ({cpu / (stop * 1e9):.1f} CPU-seconds a simulated ns); offsets from the "
              "step edge: " + ", ".join(f"{value * 1e12:+.1f}" for value in offsets) + " ps")

    names = {"phase": ("phase_step", "overshoot"), "frequency": ("freq_step", "peak")}
    problems = []
    for kind in STEPS:
        prefix, peak = names[kind]
        for source, figures in (("model", model[kind]), ("transistor", transistors[kind])):
            measure.print_figure(f"{prefix}_{peak}_{source}_ps", figures["peak"] * 1e12)
            measure.print_figure(f"{prefix}_settling_{source}_ns", figures["settling"] * 1e9)
            if not figures["settled"]:
                print(f"the {source} {kind} step did not settle in its run, so its settling time is a lower bound")
        try:
            measure.print_figure(f"{prefix}_error_pct", measure.agreement_pct(model[kind], transistors[kind]))
        except ValueError as problem:
            problems.append(f"the {kind} step gives no agreement figure: {problem}")
    measure.print_figure("step_cpu_minutes", step_cpu / 60)
    if problems:
        raise SystemExit("\n".join(problems))


def main():
    run = decks.corner()
    edges = decks.window(run["vdd"])

    # oscillator and divider runs for the fit
    code = preset_band(run, edges)
    measure.print_figure("preset_band", code)
    for band, where in ((code, "low"), (code, "mid"), (code, "high"), (code + 1, "low"), (code + 1, "high"),
                        (code + 2, "high")):
        point(run, band, edges[where])
    points = [value for key, value in MEASURED.items() if key[2]]
    fit = measure.fit_ring([p["current"] for p in points], [p["frequency"] for p in points],
                           [p["vring"] for p in points])
    divider = decks.oscillator_point(run, code + 1, edges["mid"], divider=True)
    if np.any(divider["counts"] != DIVIDE):
        raise SystemExit(f"the transistor divider counted {divider['counts'].tolist()} ring cycles, not {DIVIDE}")
    print(f"fit over {len(points)} oscillator runs: {fit['current_min'] * 1e3:.3f} to {fit['current_max'] * 1e3:.3f} mA, "
          f"worst frequency error {fit['residual_pct']:.3f} %, divider delay {divider['delay'] * 1e12:.1f} ps")

    settled = settling_run(run, code, fit, divider, edges)
    print(f"settling run: {settled['cpu'] / 60:.1f} CPU minutes, band {settled['band']}, vctrl {settled['vctrl']:.4f} V, "
          f"vint {settled['vint']:.4f} V")
    measure.print_figure("settling_locked", settled["locked"])
    if settled["lock_time"] is not None:
        measure.print_figure("lock_time_ns", settled["lock_time"] * 1e9)
    measure.print_figure("band_hops", settled["hops"])
    measure.print_figure("final_band", settled["band"])
    measure.print_figure("settling_cpu_minutes", settled["cpu"] / 60)

    inlock = transistor_run(run, settled)
    counted = bool(inlock["counts"]) and all(count == DIVIDE for count in inlock["counts"])
    print(f"transistor run: {inlock['cpu'] / 60:.1f} CPU minutes, ring cycles per fb period {inlock['counts']}")
    if inlock["slope"] is not None:
        print(f"charge per cycle against offset: {inlock['slope'] * 1e6:.1f} uA")
    measure.print_figure("transistor_counts_ok", counted)
    measure.print_figure("transistor_corrects", inlock["corrects"])
    measure.print_figure("locked", settled["locked"] and counted and inlock["corrects"])
    if inlock["offset"] is not None:
        measure.print_figure("static_phase_offset_ps", inlock["offset"] * 1e12)
        measure.print_figure("static_phase_error_ps", abs(inlock["offset"]) * 1e12)
    measure.print_figure("power_mw", inlock["power"] * 1e3)

    final = settled["band"]
    kvco = ((point(run, final, edges["high"], False)["frequency"] - point(run, final, edges["low"], False)["frequency"])
            / (edges["high"] - edges["low"]))
    t, vctrl = inlock["wave"]
    measure.print_figure("ref_spur_dbc", measure.ref_spur_dbc(t, vctrl, REFERENCE_HZ, kvco, t[-1] - 4 * PERIOD, t[-1]))
    measure.print_figure("kvco_ghz_per_v", kvco / 1e9)
    measure.print_figure("transistor_cpu_minutes", inlock["cpu"] / 60)

    step_comparison(run, edges, settled, inlock, divider)
    measure.print_figure("cpu_minutes", children_cpu() / 60)


if __name__ == "__main__":
    main()
