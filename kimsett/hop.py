"""The band bias's slewed tracking hops on the ring's measured load, run from benches/band_hop.sp."""

from kimsett import decks, measure, spice

CODE = 14
LOAD_BANDS = (CODE - 1, CODE, CODE + 1)
LOAD_MISS = 0.02

# slewed run: settle, hop up, hop back down
HOP_UP = 3e-6
HOP_DOWN = 27e-6
SLEWED_STOP = 51e-6
SLEWED_STEP = "20n"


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
    """Ring current against time and the code changes, each where the driven th input crosses half the supply."""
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
    rises = measure.crossings(wave["time"], wave[f"v(th{CODE})"], vdd / 2, "rise")
    falls = measure.crossings(wave["time"], wave[f"v(th{CODE})"], vdd / 2, "fall")
    crossings = sorted(list(rises) + list(falls))
    if len(crossings) != len(changes):
        raise SystemExit(f"th{CODE} changed {len(crossings)} times in the {name} run, not {len(changes)}")
    vring = measure.average(wave["time"], wave["v(vring)"], changes[0] - 0.1 * changes[0], changes[0])
    print(f"{name} run: {cpu / 60:.2f} CPU minutes, vring {vring:.4f} V before the first hop")
    return wave["time"], wave["i(vsense)"], crossings


def slewed(run, vctrl, load):
    """One slewed hop up and one down: time, ring current, and the two code changes."""
    t, current, (up, down) = hop_run(run, "slewed", load, vctrl, False, [HOP_UP, HOP_DOWN], SLEWED_STOP,
                                     SLEWED_STEP)
    return t, current, up, down
