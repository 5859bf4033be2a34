"""The whole loop on transistors from the preset band to declared lock, in one run."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop
from kimsett import decks, measure, spice

STOP = 3e-6
OPTIONS = loop.TRANSISTOR_OPTIONS
STEP = loop.TRANSISTOR_STEP
PROBE_STOP = 2.5e-9
PROBE_REFERENCE = 2e-9
# held 100 ns after lock, short of a lock-detector window
HELD = 100e-9


def deck(run, code, start, reference_delay, stop):
    vdd = run["vdd"]
    select = loop.DIVIDE - 6
    return decks.fill("loop_full.sp", {
        "HEADER": run["header"], "NETLIST": run["netlist"], "ROOT": decks.ROOT,
        "BAND_LOGIC": run["folder"] / "band_logic.inc", "WIRE_CAP": decks.wire_cap(),
        "EXTRA_OPTIONS": OPTIONS, "REFERENCE_DELAY": f"{reference_delay:.6e}",
        "DIVIDE_SELECT0": vdd * (select & 1), "DIVIDE_SELECT1": vdd * (select >> 1),
        "PRESET_SOURCES": "\n".join(f"vpreset{bit} preset{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)),
        "THERMOMETER_WIRES": "\n".join(f"cw_th{k} th{k} 0 {{wire_cap}}" for k in range(decks.UNITS)),
        "START": start, "STOP": f"{stop:.4e}", "MAX_STEP": STEP,
        "LOCK_LEVEL": vdd / 2, "HOLD": f"{HELD + loop.PERIOD:.4e}"})


def start_state(run, code, edges):
    """The transistor run's held start at the preset band, with the logic's pins as its reset leaves them."""
    vdd = run["vdd"]
    folder = run["folder"] / "start"
    log = decks.bias_operating_point(run, code, edges["mid"], folder / "bias_bypass", bypass=True)
    bias = {node: value for node, value in decks.operating_point(log).items()
            if node.startswith("xbias.") or node in ("vring", "icp")}
    pump, _ = loop.pump_operating_point(run, code, edges["mid"], folder / "pump")
    preset = {"band": code, "vctrl": edges["mid"], "vint": edges["mid"], "bias": bias, "pump": pump}
    start = loop.held_start(run, preset, folder)
    pins = {f"th{k}": vdd * level for k, level in enumerate(decks.thermometer(code))}
    pins.update({"slew_bypass": vdd, "precharge": 0.0, "inner": 0.0})
    return start + "\n" + decks.initial_conditions(pins)


def setup(run, edges):
    """The loop bench's own preset, and the held start of the whole transistor run at it."""
    code = loop.preset_band(run, edges)["code"]
    return code, start_state(run, code, edges)


def held_figures(t, wave, vdd, locked_at):
    """Mean vctrl and vint and the mean fb-minus-reference offset over the hold after lock."""
    end = t[-1]
    return {"final_vctrl_v": measure.average(t, wave["v(xpll.vctrl)"], locked_at, end),
            "final_vint_v": measure.average(t, wave["v(xpll.vint)"], locked_at, end),
            "static_phase_offset_ps": measure.static_phase_error(t, wave["v(refclk)"], wave["v(fb)"], vdd / 2,
                                                                 locked_at, end) * 1e12}


def main():
    run = decks.corner()
    edges = decks.window(run["vdd"])
    vdd = run["vdd"]
    (run["folder"] / "band_logic.inc").write_text(decks.band_logic())

    code, start = setup(run, edges)

    # first fb edge and the reference buffer's delay, from one reference edge after it
    started = loop.children_cpu()
    spice.run(deck(run, code, start, PROBE_REFERENCE - 10e-12, PROBE_STOP), run["folder"] / "probe", "loop_full")
    wave = spice.read_wrdata(run["folder"] / "probe" / "loop_full.dat", ["v(fb)", "v(refclk)"])
    first_fb, buffer_delay, reference_at = loop.probe_placement(wave, vdd, PROBE_REFERENCE, 0.0, "loop_full")
    print(f"probe: first fb edge {first_fb * 1e9:.4f} ns, reference buffer delay {buffer_delay * 1e12:.1f} ps, "
          f"reference source at {reference_at * 1e9:.4f} ns")

    # the run to lock; an abort is reported with the time it reached
    folder = run["folder"] / "run"
    try:
        spice.run(deck(run, code, start, reference_at - 10e-12, STOP), folder, "loop_full")
    except spice.SpiceError as error:
        cpu = loop.children_cpu() - started
        measure.print_figure("cpu_minutes", cpu / 60)
        raise SystemExit(f"the whole transistor run failed after {cpu / 60:.1f} CPU minutes: {error}")
    cpu = loop.children_cpu() - started
    wave = spice.read_wrdata(folder / "loop_full.dat")
    t = wave["time"]
    locked_at = measure.first_rise(t, wave["v(locked)"], vdd / 2)
    held = (locked_at is not None and t[-1] - locked_at >= HELD
            and measure.held_high(t, wave["v(locked)"], vdd / 2, locked_at + 1e-12))
    samples = measure.crossings(t, wave["v(refclk)"], vdd / 2, "fall")
    band = loop.binary_code([np.interp(samples, t, wave[f"v(band{bit})"]) for bit in range(5)], vdd / 2)

    measure.print_figure("locked", held)
    if locked_at is not None:
        measure.print_figure("lock_time_us", locked_at * 1e6)
        if t[-1] > locked_at:
            for name, value in held_figures(t, wave, vdd, locked_at).items():
                measure.print_figure(name, value)
    measure.print_figure("band_hops", measure.count_changes(band))
    measure.print_figure("final_band", band[-1])
    measure.print_figure("simulated_ns", t[-1] * 1e9)
    measure.print_figure("cpu_minutes", cpu / 60)
    measure.print_figure("cpu_seconds_per_ns", cpu / (t[-1] * 1e9 + PROBE_STOP * 1e9))


if __name__ == "__main__":
    main()
