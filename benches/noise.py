"""Noise bench: random jitter estimated from the ring's impulse sensitivity and the device noise of each
simulated source, combined through the loop of the model's parameters, and the jitter from supply ripple."""

import csv
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, loop_response, measure, model_params, noise, spice

REFERENCE_HZ = 400e6
DIVIDE = 8
TARGET_HZ = REFERENCE_HZ * DIVIDE
PERIOD = 1 / TARGET_HZ
PHASES = 8

# charge kicks
# 0.5 mA for 3 ps is 1.5 fC, about 2 % of the charge that a ring node swings in a cycle at tt
KICK_CURRENT = 0.5e-3
KICK_EDGE = 1e-12
KICK_FLAT = 2e-12
KICK_CHARGE = KICK_CURRENT * (KICK_FLAT + KICK_EDGE)
FIRST_KICK = 1.0e-9
CYCLE_START = 0.5e-9
NODE_KICKS = 32
CHECK_NODE = 3
CHECK_KICKS = 8
SUPPLY_KICKS = 4
KICK_SPACING = 3
SUPPLY_KICK_SPACING = 6
# a kick's phase shift has settled within one cycle in the kick runs at tt
SETTLE_CYCLES = 1.5
SPAN_CYCLES = 3
STEPS_PER_CYCLE = 200
CYCLE_POINTS = 256

# supply ripple
RIPPLE_V = 10e-3
RIPPLE_HZ = 100e6
RIPPLE_STOP = 22e-9
RIPPLE_FROM = 2e-9
RIPPLE_STEPS_PER_CYCLE = 50

# device noise
GRID_POINTS = 21
GRID_MARGIN = 0.03
TABLE_HZ = 1e6
# the shot noise of 1 uA, far under the thermal noise of a ring device turned on
MEANINGFUL_WHITE = 2 * 1.602e-19 * 1e-6
SPECTRUM = "dec 10 1e3 1e9 1"
# The phase detector's reset pulse, during which the pump's up and down sources both reach vctrl,
# is held within 30 to 60 ps at every corner, so the pump's noise takes the longest.
RESET_WIDTH = 60e-12

# output
LOW_HZ = 10e3
HIGH_HZ = 200e6
GRID = np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), 2001)
# the divider, phase detector and buffers are not simulated here; their budget is added in quadrature
ALLOWANCE_S = 0.5e-12


def simulate(deck, folder, name):
    log, cpu = spice.run(deck, folder, name)
    print(f"{Path(folder).name}/{name}: {cpu:.1f} CPU-seconds")
    return log


def lock_point(p, vdd, temperature):
    """Lowest band whose model reaches the target inside the window, and its vctrl there."""
    window = decks.window(vdd)
    for band in range(model_params.BANDS):
        vctrl = model_params.lock_vctrl(p, band, TARGET_HZ, temperature, window["low"], window["high"])
        if vctrl is not None:
            return band, vctrl
    raise SystemExit(f"no band of the model reaches {TARGET_HZ / 1e9:.1f} GHz inside the window")


def pulse(times):
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {KICK_CURRENT:g}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {KICK_CURRENT:g}",
                   f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return f"pwl({' '.join(points)})"


def kick_plan(groups):
    """Kick times of one run, from [(net, count, spacing in cycles)], each group's phases spread
    over the cycle and the groups one after another. Returns [(net, start time)] and the stop.

    Each group steps on by a little more than a cycle over its kicks, so that a ring a few tenths
    of a per cent off the target still leaves no gap in the phases.
    """
    plan = []
    time = FIRST_KICK
    for net, count, spacing in groups:
        for index in range(count):
            plan.append((net, time))
            time += spacing * PERIOD + PERIOD / max(count - 2, 1)
    return plan, time + KICK_SPACING * PERIOD


def ring_saves():
    return [f"v(p{k})" for k in range(PHASES)]


def kick_run(run, band, vctrl, start, folder, groups):
    plan, stop = kick_plan(groups)
    extra = []
    for net in sorted({net for net, _ in plan}):
        extra.append(f"ikick_{net} 0 {net} {pulse([time for name, time in plan if name == net])}")
    deck = decks.oscillator(run, band, vctrl, start, step_ps=PERIOD / STEPS_PER_CYCLE * 1e12, probe=True,
                            stop=stop, held=True, extra=extra, saves=ring_saves())
    simulate(deck, folder, "kicks")
    wave = spice.read_wrdata(folder / "oscillator.dat", ["v(vring)", "i(vring_probe)"] + ring_saves())
    if wave["time"][-1] < stop * 0.999:
        raise spice.SpiceError(f"the kick run in {folder} ended at {wave['time'][-1]:.4e} s, not {stop:.4e} s")
    return wave, plan


def rises(wave, level):
    return [measure.crossings(wave["time"], wave[f"v(p{k})"], level, "rise") for k in range(PHASES)]


def shifts_of(wave, plan, level):
    """Shift, phase and period of every kick of a run, with p0's rises as phase 0."""
    kicks = np.array([time + KICK_EDGE + KICK_FLAT / 2 for _, time in plan])
    shifts, phases, periods = noise.kick_shifts(rises(wave, level), kicks, PERIOD, SETTLE_CYCLES * PERIOD,
                                                SPAN_CYCLES * PERIOD)
    sensitivities = noise.sensitivity(shifts, periods, KICK_CHARGE)
    return [(net, phase, value) for (net, _), phase, value in zip(plan, phases, sensitivities)]


def cycle(wave, level):
    """One unkicked cycle from p0's rise, every ring net on a uniform phase grid, p0's rise time and
    the period."""
    t = wave["time"]
    edges = measure.crossings(t, wave["v(p0)"], level, "rise")
    edges = edges[(edges >= CYCLE_START) & (edges < FIRST_KICK)]
    if edges.size < 2:
        raise SystemExit("the kick run has no whole cycle before its first kick")
    start, period = edges[-2], edges[-1] - edges[-2]
    phase = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    nets = {f"ph{k}": np.interp(start + phase * period, t, wave[f"v(p{k})"]) for k in range(PHASES)}
    nets["vring"] = np.interp(start + phase * period, t, wave["v(vring)"])
    return phase, nets, start, period


def delays(wave, level, start, period):
    """Each phase's rise after p0's, as a fraction of the period."""
    result = {}
    for k, edges in enumerate(rises(wave, level)):
        after = edges[edges >= start - 1e-15]
        if after.size == 0:
            raise SystemExit(f"p{k} has no rise after {start:.4e} s")
        result[f"ph{k}"] = ((after[0] - start) / period) % 1.0
    return result


def ripple_run(run, band, vctrl, start, folder):
    vdd = run["vdd"]
    deck = decks.oscillator(run, band, vctrl, start, step_ps=PERIOD / RIPPLE_STEPS_PER_CYCLE * 1e12, probe=True,
                            stop=RIPPLE_STOP, held=True)
    steady = f"vsupply vdd 0 {vdd}\n"
    if deck.count(steady) != 1:
        raise SystemExit("the oscillator deck has no single steady supply line to ripple")
    deck = deck.replace(steady, f"vsupply vdd 0 sin({vdd} {RIPPLE_V} {RIPPLE_HZ:g} 0 0 0)\n")
    simulate(deck, folder, "ripple")
    wave = spice.read_wrdata(folder / "oscillator.dat", ["v(ph0)", "i(vring_probe)"])
    t = wave["time"]
    if t[-1] < RIPPLE_STOP * 0.999:
        raise spice.SpiceError(f"the ripple run ended at {t[-1]:.4e} s")
    edges = measure.crossings(t, wave["v(ph0)"], vdd / 2, "rise")
    edges = edges[edges >= RIPPLE_FROM]
    # the ring current over each whole cycle, so that its draw within the cycle does not leak into the fit
    means = [measure.average(t, wave["i(vring_probe)"], start, stop) for start, stop in zip(edges[:-1], edges[1:])]
    return (noise.ripple_amplitude(edges, RIPPLE_HZ, PERIOD),
            noise.sine_amplitude(0.5 * (edges[:-1] + edges[1:]), means, RIPPLE_HZ))


def noise_lines(output, input_source, spectrum, record):
    """The .noise control block, output being a node whose voltage is the current measured, 1 V an ampere."""
    return [".control", "set filetype=ascii", f"noise v({output}) {input_source} {spectrum}", "setplot noise1",
            f"write {record}", "quit", ".endc", ".end"]


def device_tables(run, devices, nets, folder):
    """Noise tables of each ring device kind, from one .noise run of every kind at every grid point."""
    vdd = run["vdd"]
    source_v = float(np.mean(nets["vring"]))
    lows, highs = [], []
    for device in devices:
        shift = nets[device["source"]] - source_v if device["source"] != "vss" else 0.0
        for terminal in ("gate", "drain"):
            values = nets[device[terminal]] - shift if device["source"] != "vss" else nets[device[terminal]]
            lows.append(values.min())
            highs.append(values.max())
    grid = np.linspace(min(lows) - GRID_MARGIN, max(highs) + GRID_MARGIN, GRID_POINTS)
    kinds = sorted({device["kind"] for device in devices})
    lines = decks.preamble("kimsett ring device noise on a bias grid", run, [], decks.OPTIONS)
    lines += [f"vsource_p source_p 0 dc {source_v:.6f} ac 1"]
    lines += [f"vgate{i} gate{i} 0 {value:.6f}" for i, value in enumerate(grid)]
    lines += [f"vdrain{j} drain{j} 0 {value:.6f}" for j, value in enumerate(grid)]
    output = "0"
    names = {}
    for index, (model, length, fins) in enumerate(kinds):
        pmos = model.lower().startswith("pmos")
        source, bulk = ("source_p", "vdd") if pmos else ("0", "0")
        for i in range(grid.size):
            for j in range(grid.size):
                name = f"k{index}_{i}_{j}"
                names[(index, i, j)] = f"n{name}"
                lines += [f"vm{name} drain{j} d{name} 0",
                          f"n{name} d{name} gate{i} {source} {bulk} {model} l={length} nfin={fins}",
                          f"h{name} o{name} {output} vm{name} 1"]
                output = f"o{name}"
    lines += noise_lines(output, "vsource_p", f"dec 1 {TABLE_HZ:g} {10 * TABLE_HZ:g} 1", "devices.raw")
    simulate("\n".join(lines) + "\n", folder, "devices")
    result = noise.read_noise(folder / "devices.raw")
    tables = {}
    for index, kind in enumerate(kinds):
        white = np.zeros((grid.size, grid.size))
        flicker = np.zeros_like(white)
        for i in range(grid.size):
            for j in range(grid.size):
                name = names[(index, i, j)]
                if name not in result["devices"]:
                    raise SystemExit(f"the device noise run gives no noise for {name}")
                whole, one_over_f = result["devices"][name]
                white[i, j], flicker[i, j] = noise.white_and_flicker(result["frequency"], whole, one_over_f, TABLE_HZ)
        # A deck whose ammeter chain misses the output reads near zero rather than failing.
        if white.max() < MEANINGFUL_WHITE:
            raise SystemExit(f"the ring devices {kind} show at most {white.max():.3g} A^2/Hz of white noise")
        is_pmos = kind[0].lower().startswith("pmos")
        tables[kind] = noise.DeviceTable(grid, grid, white, flicker, source_v if is_pmos else 0.0)
    return tables


def bias_noise(run, band, vctrl, vring, folder):
    """The ring current's noise from the band bias, with vring held at the ring's mean."""
    lines = decks.preamble(f"kimsett band bias noise, band {band}, vctrl {vctrl:.4f} V", run, ["band_bias"])
    lines += [f"vctrl vctrl 0 dc {vctrl:.6f} ac 1"]
    held = [line for line in decks.band_bias_lines(run, "vctrl", band) if not line.startswith("vring ")]
    if len(held) != len(decks.band_bias_lines(run, "vctrl", band)) - 1:
        raise SystemExit("the band bias lines hold vring by no single source")
    lines += held + [f"vring vring 0 {vring:.6f}"]
    lines += ["nicp icp icp 0 0 nmos_rvt l=42n nfin=8", "hnoise noise_out 0 vring 1"]
    control = noise_lines("noise_out", "vctrl", SPECTRUM, "bias.raw")
    try:
        simulate("\n".join(lines + control) + "\n", folder, "bias")
    except spice.SpiceError:
        nodeset = [decks.bias_nodeset("xbias", run["vdd"])]
        simulate("\n".join(lines + nodeset + control) + "\n", folder, "bias_nodeset")
    return noise.read_noise(folder / "bias.raw")


def fine_device(name):
    local = name.split(".")[-1]
    return local.startswith("nvi_") or local in ("rvi", "nfine", "nbase_fine")


def pump_noise(run, band, vctrl, folder, state):
    """Noise current into vctrl, held at its lock value, from the charge pump, its idle buffer and
    bias, and the loop filter, with the pump idle or with both sources on."""
    vdd = run["vdd"]
    on = state == "both"
    parents = ["band_bias", "charge_pump"] + decks.leaf_cells(run, ["cp_buffer", "loop_filter"])
    lines = decks.preamble(f"kimsett pump and filter noise, {state}", run, parents)
    lines += [f"vhold vctrl 0 dc {vctrl:.6f} ac 1"] + decks.band_bias_lines(run, "vctrl", band)
    lines += [f"vup up 0 {vdd if on else 0}", f"vupb upb 0 {0 if on else vdd}",
              f"vdn dn 0 {vdd if on else 0}", f"vdnb dnb 0 {0 if on else vdd}",
              "xcp up upb dn dnb icp vctrl vdd 0 charge_pump",
              f"vmid vmid 0 {0.5 * vdd:.4f}", "vprecharge precharge 0 0",
              "xfilter vctrl vint vmid precharge vdd 0 loop_filter", decks.bias_nodeset("xbias", vdd)]
    lines += decks.wires(["icp", "up", "upb", "dn", "dnb"])
    lines += ["hnoise noise_out 0 vhold 1"] + noise_lines("noise_out", "vhold", SPECTRUM, f"pump_{state}.raw")
    simulate("\n".join(lines) + "\n", folder, f"pump_{state}")
    return noise.read_noise(folder / f"pump_{state}.raw")


def main():
    run = decks.corner()
    vdd, temperature = run["vdd"], run["temp"]
    folder = run["folder"]
    p = model_params.read(decks.ROOT / "model" / "params" / f"{run['name']}.txt")
    band, vctrl = lock_point(p, vdd, temperature)
    icp = model_params.pump_current(p, vctrl, band)
    kvco = model_params.ring_gain(p, band, vctrl, temperature)
    loop = dict(icp=icp, kvco=kvco, divide=DIVIDE, r=p["loop_r_ohm"][0], c1=p["loop_c1_f"][0], c2=p["loop_c2_f"][0],
                delay=1 / REFERENCE_HZ / 2)
    print(f"lock point from the model: band {band}, vctrl {vctrl:.4f} V, Icp {icp * 1e6:.1f} uA, "
          f"Kvco {kvco / 1e9:.3f} GHz/V, R {loop['r']:.0f} ohm, C1 {loop['c1'] * 1e12:.2f} pF, C2 {loop['c2'] * 1e12:.3f} pF")

    start = decks.held_start(run, band, vctrl, folder / "start", probe=True)
    started = spice.cpu_spent()
    devices = noise.ring_devices(Path(run["netlist"]).read_text())

    def node_chain():
        wave, plan = kick_run(run, band, vctrl, start, folder / "node_kicks", [("p0", NODE_KICKS, KICK_SPACING)])
        level = float(np.mean(wave["v(vring)"])) / 2
        phase, nets, edge, period = cycle(wave, level)
        tables = device_tables(run, devices, nets, folder / "devices")
        current = float(np.mean(wave["i(vring_probe)"][wave["time"] >= CYCLE_START]))
        return dict(kicks=shifts_of(wave, plan, level), phase=phase, nets=nets, delays=delays(wave, level, edge, period),
                    period=period, tables=tables, current=current, cpu=spice.cpu_spent())

    def source_chain():
        groups = [(f"p{CHECK_NODE}", CHECK_KICKS, KICK_SPACING), ("vring", SUPPLY_KICKS, SUPPLY_KICK_SPACING)]
        wave, plan = kick_run(run, band, vctrl, start, folder / "check_kicks", groups)
        level = float(np.mean(wave["v(vring)"])) / 2
        kicks = shifts_of(wave, plan, level)
        vring = float(np.mean(wave["v(vring)"][wave["time"] >= CYCLE_START]))
        ripple = ripple_run(run, band, vctrl, start, folder / "ripple")
        bias = bias_noise(run, band, vctrl, vring, folder / "bias")
        pump = {state: pump_noise(run, band, vctrl, folder / "pump", state) for state in ("idle", "both")}
        return dict(kicks=kicks, ripple=ripple, bias=bias, pump=pump, cpu=spice.cpu_spent())

    with ThreadPoolExecutor(max_workers=2) as pool:
        node_job = pool.submit(node_chain)
        source_job = pool.submit(source_chain)
        nodes, sources = node_job.result(), source_job.result()
    frequency = 1 / nodes["period"]
    print(f"kick runs: ring at {frequency / 1e9:.4f} GHz, {nodes['current'] * 1e3:.3f} mA, "
          f"vring {np.mean(nodes['nets']['vring']):.4f} V")

    # impulse sensitivity
    node_phases = np.array([phase for _, phase, _ in nodes["kicks"]])
    node_values = np.array([value for _, _, value in nodes["kicks"]])
    gap = np.max(np.diff(np.concatenate((np.sort(node_phases), [np.min(node_phases) + 1]))))
    print(f"p0 kicks at {node_phases.size} phases, largest gap {gap:.3f} of a cycle")
    charge_swing = nodes["current"] / (PHASES * frequency)
    gamma = node_values * charge_swing
    print(f"p0 kicks: Gamma from {gamma.min():.3f} to {gamma.max():.3f}, rms {np.sqrt(np.mean(gamma ** 2)):.3f}, "
          f"mean {gamma.mean():.3f}, with q_max = I_ring / (8 f) = {charge_swing * 1e15:.2f} fC")
    check = [(phase, value) for net, phase, value in sources["kicks"] if net == f"p{CHECK_NODE}"]
    supply = np.array([value for net, _, value in sources["kicks"] if net == "vring"])
    shift = nodes["delays"][f"ph{CHECK_NODE}"]
    expected = noise.periodic(np.array([phase for phase, _ in check]) - shift, node_phases, node_values)
    measured = np.array([value for _, value in check])
    symmetry = np.sqrt(np.mean((measured - expected) ** 2)) / np.sqrt(np.mean(node_values ** 2)) * 100
    print(f"p{CHECK_NODE} kicks against p0's sensitivity shifted by {shift:.4f} of a cycle: "
          + ", ".join(f"{m * 1e-12:.3f}/{e * 1e-12:.3f}" for m, e in zip(measured, expected)) + " rad/pC")
    supply_sensitivity = float(np.mean(supply))
    gain_hz_per_a = supply_sensitivity / (2 * np.pi)
    print("vring kicks: " + ", ".join(f"{value * 1e-12:.4f}" for value in supply) + " rad/pC, so dF/dI "
          f"{gain_hz_per_a / 1e12:.4f} GHz/mA")

    # ring devices over the cycle
    sensitivity = {net: noise.periodic(nodes["phase"] - delay, node_phases, node_values)
                   for net, delay in nodes["delays"].items()}
    ring_white, ring_flicker, _ = noise.ring_phase_noise(devices, nodes["tables"], nodes["nets"], sensitivity,
                                                        supply_sensitivity)
    ring_free = noise.ring_spectrum(GRID, ring_white, ring_flicker)
    corner_hz = ring_flicker / ring_white
    print(f"ring free-running: {10 * math.log10(ring_free[np.searchsorted(GRID, 1e6)] / 2):.1f} dBc/Hz at 1 MHz, "
          f"1/f^3 corner {corner_hz / 1e3:.1f} kHz, {len(devices)} devices")

    # band bias, pump and filter
    bias = sources["bias"]
    fine_gain = float(bias["gain"][0])
    print(f"band bias: ring current against vctrl {fine_gain * 1e3:.3f} mA/V at {bias['frequency'][0]:g} Hz, "
          f"so Kvco / that gives dF/dI {kvco / fine_gain / 1e12:.4f} GHz/mA")
    parts = noise.grouped(bias["devices"], {"reference": lambda name: not fine_device(name), "fine": fine_device})
    error = np.abs(noise.error_transfer(GRID, **loop)) ** 2
    free = noise.current_to_phase(GRID, gain_hz_per_a)
    duty = RESET_WIDTH * REFERENCE_HZ
    pump_parts = {}
    for state, weight in (("idle", 1 - duty), ("both", duty)):
        split = noise.grouped(sources["pump"][state]["devices"],
                              {"filter": lambda name: ".xfilter." in name, "pump": lambda name: ".xfilter." not in name})
        for name, value in split.items():
            pump_parts[name] = pump_parts.get(name, 0.0) + weight * value
    filter_gain = np.abs(loop_response.impedance(GRID, loop["r"], loop["c1"], loop["c2"])) ** 2 * (kvco / GRID) ** 2

    output = {"ring": ring_free * error}
    output["reference"] = noise.on_grid(bias["frequency"], parts["reference"], GRID) * free * error
    output["fine"] = noise.on_grid(bias["frequency"], parts["fine"], GRID) * free * error
    for name in ("pump", "filter"):
        output[name] = noise.on_grid(sources["pump"]["idle"]["frequency"], pump_parts[name], GRID) * filter_gain * error
    total = sum(output.values())
    squares = {name: noise.integrated_jitter(GRID, value, TARGET_HZ, LOW_HZ, HIGH_HZ) ** 2
               for name, value in output.items()}
    squares["allowance"] = ALLOWANCE_S ** 2
    print("each source's jitter: " + ", ".join(f"{name} {math.sqrt(value) * 1e12:.3f} ps" for name, value in squares.items()))
    jitter = math.sqrt(sum(squares.values()))
    simulated = noise.integrated_jitter(GRID, total, TARGET_HZ, LOW_HZ, HIGH_HZ)

    with open(folder / "phase_noise.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", "total"] + list(output))
        for k, f in enumerate(GRID):
            writer.writerow([f"{f:.6e}", f"{total[k]:.6e}"] + [f"{value[k]:.6e}" for value in output.values()])

    # supply ripple
    ripple_error = abs(noise.error_transfer(np.array([RIPPLE_HZ]), **loop)[0])
    ripple_time, ripple_current = sources["ripple"]
    supply_jitter = ripple_time * ripple_error
    print(f"supply ripple: {RIPPLE_V * 1e3:g} mV at {RIPPLE_HZ / 1e6:g} MHz moves ph0 by {ripple_time * 1e12:.3f} ps "
          f"free-running, times {ripple_error:.3f} through the loop; the ring current ripples by "
          f"{ripple_current * 1e6:.2f} uA, which by dF/dI accounts for "
          f"{gain_hz_per_a * ripple_current / (2 * np.pi * RIPPLE_HZ * frequency) * 1e12:.3f} ps")

    print("every jitter figure is an estimate from simulated sensitivities and device noise, not a transient "
          "noise simulation; the reference is taken as noiseless, and the divider, phase detector and buffers "
          f"stand in at their budget of {ALLOWANCE_S * 1e12:g} ps")
    chain = max(nodes["cpu"], sources["cpu"]) + started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    measure.print_figure("jitter_rms_ps", jitter * 1e12, "ps")
    measure.print_figure("jitter_simulated_ps", simulated * 1e12, "ps")
    for name, value in squares.items():
        measure.print_figure(f"noise_share_{name}_pct", value / jitter ** 2 * 100, "%")
    measure.print_figure("supply_jitter_ps", supply_jitter * 1e12, "ps")
    measure.print_figure("ring_phase_noise_1mhz_dbc", 10 * math.log10(ring_free[np.searchsorted(GRID, 1e6)] / 2))
    measure.print_figure("isf_gamma_rms", float(np.sqrt(np.mean(gamma ** 2))))
    measure.print_figure("isf_symmetry_error_pct", symmetry, "%")
    measure.print_figure("ring_frequency_ghz", frequency / 1e9, "GHz")
    measure.print_figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    measure.print_figure("chain_cpu_minutes", chain / 60)


if __name__ == "__main__":
    main()
