"""Band hop bench: one slewed tracking hop up and one down on the ring's measured load, and a hop in bypass."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure, spice

CODE = 14
LOAD_BANDS = (CODE - 1, CODE, CODE + 1)
LOAD_MISS = 0.02

# slewed run: settle, hop up, hop back down
HOP_UP = 3e-6
HOP_DOWN = 27e-6
SLEWED_STOP = 51e-6
SLEWED_STEP = "20n"

# bypass run
BYPASS_HOP = 150e-9
BYPASS_STOP = 300e-9
BYPASS_STEP = "0.2n"
BYPASS_LIMIT = 20e-9


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def edges(vdd, changes, start_high=False):
    """A PWL source with 20 ps edges at the given times, starting low or high."""
    level = vdd if start_high else 0.0
    points = [f"0 {level}"]
    for change in changes:
        points.append(f"{change:.6e} {level}")
        level = vdd - level
        points.append(f"{change + 20e-12:.6e} {level}")
    return "pwl(" + " ".join(points) + ")"


def ring_load(run, vctrl):
    """Line of the ring's average current against vring, from held oscillator runs around the hop."""
    points = [decks.oscillator_point(run, code, vctrl, bypass=False) for code in LOAD_BANDS]
    conductance, knee, miss = measure.load_line([p["vring"] for p in points], [p["current"] for p in points])
    capacitance = sum(p["current"] / (p["vring"] * p["frequency"]) for p in points) / len(points)
    for code, point in zip(LOAD_BANDS, points):
        print(f"ring at band {code}: {point['current'] * 1e3:.4f} mA at vring {point['vring']:.4f} V, "
              f"{point['frequency'] / 1e9:.4f} GHz")
    print(f"ring load line: {conductance * 1e3:.4f} mS, knee {knee:.4f} V, worst miss {miss * 100:.3f} %, "
          f"cring {capacitance * 1e15:.1f} fF")
    if miss > LOAD_MISS:
        raise SystemExit(f"the ring's current misses its straight line by {miss * 100:.2f} %")
    return conductance, knee, capacitance


def hop_run(run, name, load, vctrl, bypass, changes, stop, step):
    vdd = run["vdd"]
    folder = run["folder"] / name
    log = decks.bias_operating_point(run, CODE, vctrl, folder / "bias", bypass=bypass)
    conductance, knee, capacitance = load
    deck = decks.fill("band_hop.sp", {
        "HEADER": run["header"], "NETLIST": run["netlist"], "ROOT": decks.ROOT, "WIRE_CAP": decks.wire_cap(),
        "BYPASS": vdd if bypass else 0, "HOP": edges(vdd, changes), "UNIT": CODE, "VCTRL": f"{vctrl:.4f}",
        "THERMOMETER": "\n".join(f"vth{k} th{k} 0 {vdd * level}" for k, level in enumerate(decks.thermometer(CODE))
                                 if k != CODE),
        "RING_CONDUCTANCE": f"{conductance:.6g}", "RING_KNEE": f"{knee:.6g}", "RING_CAPACITANCE": f"{capacitance:.6g}",
        "BIAS_START": decks.bias_start(log, "xbias", {"vring": "vring_bias", "icp": "icp"}),
        "STEP": step, "STOP": f"{stop:.4e}", "MAX_STEP": step})
    _, cpu = spice.run(deck, folder, "hop")
    wave = spice.read_wrdata(folder / "hop.dat", [f"v(th{CODE})", "v(vring)", "i(vsense)"])
    (folder / "hop.dat").unlink()
    if wave["time"][-1] < stop * 0.999:
        raise SystemExit(f"the {name} run ended at {wave['time'][-1]:.4e} s, before {stop:.4e} s")
    # the code changes where the driven th input crosses half the supply
    rises = measure.crossings(wave["time"], wave[f"v(th{CODE})"], vdd / 2, "rise")
    falls = measure.crossings(wave["time"], wave[f"v(th{CODE})"], vdd / 2, "fall")
    crossings = sorted(list(rises) + list(falls))
    if len(crossings) != len(changes):
        raise SystemExit(f"th{CODE} changed {len(crossings)} times in the {name} run, not {len(changes)}")
    vring = measure.average(wave["time"], wave["v(vring)"], changes[0] - 0.1 * changes[0], changes[0])
    print(f"{name} run: {cpu / 60:.2f} CPU minutes, vring {vring:.4f} V before the first hop")
    return wave["time"], wave["i(vsense)"], crossings


def main():
    run = decks.corner()
    vctrl = decks.window(run["vdd"])["mid"]
    started = children_cpu()
    load = ring_load(run, vctrl)

    # slewed hops; the code change is where th crosses half the supply
    t, current, (up, down) = hop_run(run, "slewed", load, vctrl, False, [HOP_UP, HOP_DOWN], SLEWED_STOP, SLEWED_STEP)
    rise = measure.hop_figures(t, current, up, down)
    fall = measure.hop_figures(t, current, down, SLEWED_STOP)
    if rise["step"] <= 0 or fall["step"] >= 0:
        raise SystemExit(f"the hops stepped the ring current by {rise['step'] * 1e6:.2f} and "
                         f"{fall['step'] * 1e6:.2f} uA, not up and then down")
    print(f"up hop: {rise['step'] * 1e6:.2f} uA, 90 % at {rise['full'] * 1e6:.3f} us; "
          f"down hop: {fall['step'] * 1e6:.2f} uA, 90 % at {fall['full'] * 1e6:.3f} us")
    # the delay is from the code change until the unit current has moved by 2 % of its step
    measure.print_figure("hop_delay_us", rise["delay"] * 1e6, "us")
    measure.print_figure("hop_rise_us", rise["rise"] * 1e6, "us")
    measure.print_figure("hop_slope_ratio", rise["slope_ratio"])
    measure.print_figure("hop_fall_delay_us", fall["delay"] * 1e6, "us")
    measure.print_figure("hop_fall_us", fall["rise"] * 1e6, "us")
    measure.print_figure("hop_fall_slope_ratio", fall["slope_ratio"])

    # a hop in bypass, timed to 90 % of its step
    t, current, (change,) = hop_run(run, "bypass", load, vctrl, True, [BYPASS_HOP], BYPASS_STOP, BYPASS_STEP)
    switch = measure.hop_figures(t, current, change, BYPASS_STOP, bin_width=1e-9, linear_ramp=BYPASS_LIMIT)
    measure.print_figure("bypass_switch_ns", switch["full"] * 1e9, "ns")

    print(f"band hop bench CPU time: {(children_cpu() - started) / 60:.1f} min")


if __name__ == "__main__":
    main()
