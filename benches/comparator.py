"""Comparator bench: kickback onto the window edges and decision time at the trip points, on
transistors, under the loop's transistor-run settings and under its settling-run settings."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import SETTLING_OPTIONS, SETTLING_STEP, TRANSISTOR_OPTIONS, TRANSISTOR_STEP, settling_aids
from benches.model import checked_temperature, clock_source
from kimsett import decks, kickback, measure, spice

PERIOD = 2.5e-9
SIDES = {"high": {"tap": 18, "reference": "upper", "output": "comp_hi", "sign": 1},
         "low": {"tap": 10, "reference": "lower", "output": "comp_lo", "sign": -1}}
SETTINGS = {"transistor": (decks.OPTIONS + " " + TRANSISTOR_OPTIONS, TRANSISTOR_STEP, ""),
            "settling": (decks.OPTIONS + " " + SETTLING_OPTIONS, SETTLING_STEP, settling_aids("xwindow"))}
# Each side's reservoir reaches its steady sawtooth within WARM_EDGES evaluations (five of its
# time constants at ss), and every decision run starts from that state with vint APPROACH short
# of the tap. vint steps to its level STEP_DELAY after the first edge, which therefore decides
# against it, and is within a few microvolts of that level at the second, the one judged.
WARM_EDGES = 28
WARM_LEAD = 0.5e-9
APPROACH = 3e-3
STEP_DELAY = 0.5e-9
REACH = 3e-3
HALVINGS = {"transistor": 12, "settling": 18}
OVERDRIVES = (0.0, 0.1e-3, 1e-3)
OFFSET_SPAN = PERIOD / 4
# nets that the decks drive from sources, which a held start must leave alone
DRIVEN = {"vdd", "ref_source", "vint_source", "inner_source", "win0", "win1", "precharge"}
# window change: inner falls from the search's window to the full one
INNER_EDGES = 4
WINDOW_EDGES = 24
SETTLE_TOLERANCE = 0.5e-3


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def edge_times(first, count):
    return [first + k * PERIOD for k in range(count)]


def window_deck(run, title, edges, vint, inner, settings, stop, start=None, record=None):
    """Reference buffer, window comparator and loop filter, with vint and inner from pwl points.

    start holds an .ic line of a held state, and the deck then starts from it; without it the
    deck starts from its operating point. record names a raw file that takes every node from
    the last 20 ps, for a held state.
    """
    vdd = run["vdd"]
    options, step, aids = settings
    parents = ["window_comparator"] + decks.leaf_cells(run, ["strongarm", "ref_buffer", "loop_filter"])
    lines = decks.preamble(title, run, parents, options)
    lines += [clock_source("vref", "ref_source", [edge - 10e-12 for edge in edges], vdd),
              "rref ref_source ref_in 100", "xref_buffer ref_in refclk vdd 0 ref_buffer",
              f"vint vint_source 0 pwl({' '.join(vint)})", "rint vint_source vint 20",
              f"vinner inner_source 0 pwl({' '.join(inner)})", "rinner inner_source inner 100",
              "vwin0 win0 0 0", "vwin1 win1 0 0", "vprecharge precharge 0 0",
              "xwindow vint refclk inner win0 win1 vmid comp_hi comp_lo vdd 0 window_comparator",
              "xfilter vctrl vint vmid precharge vdd 0 loop_filter"]

    # logic input gates
    for net in ("refclk", "comp_hi", "comp_lo"):
        lines += [f"ngate_{net}_p gate_{net} {net} vdd vdd pmos_rvt l=21n nfin=2",
                  f"ngate_{net}_n gate_{net} {net} 0 0 nmos_rvt l=21n nfin=2"]
    lines += decks.wires(["ref_in", "refclk", "inner", "vint", "vctrl", "vmid", "comp_hi", "comp_lo",
                          "gate_refclk", "gate_comp_hi", "gate_comp_lo"])
    if aids:
        lines += ["* simulation aid of the settling run, not part of the design", aids]

    # Both comparators are held in their reset state for the operating point, which otherwise
    # lands the hold latches on their balance point or fails (tt at 105 C).
    if start is None:
        reset = {"hold": 0, "holdb": vdd, "set": 0, "clear": 0, "latn": vdd, "latp": vdd, "footn": vdd, "footp": vdd}
        lines += [".ic " + " ".join(f"v(xwindow.{name}.{node})={value}" for name in ("xhigh", "xlow")
                                    for node, value in reset.items())]
    else:
        lines += [start]

    if record:
        lines += [f".tran 1p {stop:.4e} {stop - 20e-12:.4e} {step}", ".control", "set filetype=ascii",
                  "save all", "run", f"write {record}", "quit", ".endc", ".end"]
    else:
        saved = ("v(refclk) v(comp_hi) v(comp_lo) v(xwindow.upper) v(xwindow.lower) v(xwindow.tap18) "
                 "v(xwindow.tap10)")
        lines += [f".tran 1p {stop:.4e} 0 {step}", ".control", "set wr_singlescale", "set wr_vecnames",
                  f"save {saved}", "run", f"wrdata comparator.dat {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def approach_level(run, side):
    setting = SIDES[side]
    return setting["tap"] * run["vdd"] / 28 - setting["sign"] * APPROACH


def held_state(run, side):
    """An .ic line for every node WARM_LEAD before an edge, after WARM_EDGES evaluations with vint
    APPROACH inside the side's tap."""
    vdd = run["vdd"]
    folder = run["folder"] / side / "warm"
    level = approach_level(run, side)
    edges = edge_times(PERIOD / 2, WARM_EDGES)
    stop = edges[-1] + PERIOD - WARM_LEAD
    deck = window_deck(run, f"kimsett window comparator, {side} edge warming", edges, [f"0 {level:.7f}"],
                       ["0 0"], SETTINGS["settling"], stop, record="warm.raw")
    log, _ = spice.run(deck, folder, "warm")
    checked_temperature(log, run["temp"])
    raw = folder / "warm.raw"
    wave = spice.read_raw(raw, ["time", "v(xwindow.upper)"])
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise SystemExit(f"the warming run of the {side} edge ended at {wave['time'][-1]:.4e} s")
    raw.unlink()
    held = {name[2:-1]: values[-1] for name, values in wave.items()
            if name.startswith("v(") and name[2:-1] not in DRIVEN and not decks.internal(name[2:-1])}
    output = SIDES[side]["output"]
    if abs(held["vint"] - level) > 1e-4 or held[output] > vdd / 2:
        raise SystemExit(f"the warming run of the {side} edge ended with vint at {held['vint']:.5f} V "
                         f"and {output} at {held[output]:.3f} V")
    return decks.initial_conditions(held)


def decision_run(run, side, beyond, settings, start, folder):
    """Figures of the second edge after a held start, with vint beyond past the side's tap."""
    vdd = run["vdd"]
    setting = SIDES[side]
    level = setting["tap"] * vdd / 28 + setting["sign"] * beyond
    edges = edge_times(WARM_LEAD, 2)
    stop = edges[-1] + PERIOD / 2 + 50e-12
    step = edges[0] + STEP_DELAY
    vint = [f"0 {approach_level(run, side):.7f}", f"{step:.4e} {approach_level(run, side):.7f}",
            f"{step + 20e-12:.4e} {level:.7f}"]
    deck = window_deck(run, f"kimsett window comparator kickback, {side} edge, vint {level:.7f} V", edges,
                       vint, ["0 0"], settings, stop, start=start)
    log, cpu = spice.run(deck, folder, "comparator")
    checked_temperature(log, run["temp"])
    reference = f"v(xwindow.{setting['reference']})"
    tap = f"v(xwindow.tap{setting['tap']})"
    output = f"v({setting['output']})"
    wave = spice.read_wrdata(folder / "comparator.dat", ["v(refclk)", reference, tap, output])
    t = wave["time"]
    if t[-1] < stop * (1 - 1e-9):
        raise SystemExit(f"the run in {folder} ended at {t[-1]:.4e} s, before {stop:.4e} s")
    rises = measure.crossings(t, wave["v(refclk)"], vdd / 2, "rise")
    if rises.size != len(edges):
        raise SystemExit(f"the run in {folder} has {rises.size} reference edges, not {len(edges)}")
    first, edge = rises
    half = vdd / 2
    if np.interp(first + PERIOD / 2 - 20e-12, t, wave[output]) > half:
        raise SystemExit(f"the {side} comparator in {folder} decided before the edge judged")
    return {"decided": bool(np.interp(edge + PERIOD / 2 - 20e-12, t, wave[output]) > half),
            "dip": kickback.reference_dip(t, wave[reference], edge, PERIOD / 2),
            "offset": kickback.tap_offset(t, wave[reference], wave[tap], edge, OFFSET_SPAN),
            "decision": kickback.decision_time(t, wave[output], half, edge, PERIOD / 2),
            "cpu": cpu}


def side_chain(run, side):
    """Trip point of one comparator by bisection under each setting, then its runs past it."""
    start = held_state(run, side)
    chains = {}
    for name, settings in SETTINGS.items():
        folder = run["folder"] / side / name
        count = iter(range(HALVINGS[name]))

        def decide(beyond):
            return decision_run(run, side, beyond, settings, start, folder / f"trip{next(count):02d}")["decided"]

        below, above = kickback.bisect(decide, -REACH, REACH, HALVINGS[name])
        runs = {overdrive: decision_run(run, side, above + overdrive, settings, start,
                                        folder / f"beyond_{overdrive * 1e3:.1f}mV")
                for overdrive in OVERDRIVES}
        chains[name] = {"trip": 0.5 * (below + above), "bracket": above - below, "runs": runs}
    return chains


def window_change(run):
    """Time from inner falling, with vint mid-window, until the upper edge's value at each reference
    edge stays within SETTLE_TOLERANCE of tap 18."""
    vdd = run["vdd"]
    edges = edge_times(PERIOD / 2, WINDOW_EDGES)
    change = edges[INNER_EDGES - 1] + PERIOD / 2
    inner = [f"0 {vdd}", f"{change:.6e} {vdd}", f"{change + 20e-12:.6e} 0"]
    stop = edges[-1] + 50e-12
    deck = window_deck(run, "kimsett window comparator, upper edge after a window change", edges,
                       [f"0 {0.5 * vdd:.5f}"], inner, SETTINGS["settling"], stop)
    folder = run["folder"] / "window_change"
    log, cpu = spice.run(deck, folder, "comparator")
    checked_temperature(log, run["temp"])
    wave = spice.read_wrdata(folder / "comparator.dat", ["v(refclk)", "v(xwindow.upper)", "v(xwindow.tap18)"])
    t = wave["time"]
    if t[-1] < stop * (1 - 1e-9):
        raise SystemExit(f"the window change run ended at {t[-1]:.4e} s, before {stop:.4e} s")
    rises = measure.crossings(t, wave["v(refclk)"], vdd / 2, "rise")
    rises = rises[rises > change]
    error = np.interp(rises, t, wave["v(xwindow.upper)"] - wave["v(xwindow.tap18)"])
    outside = np.flatnonzero(np.abs(error) > SETTLE_TOLERANCE)
    if outside.size and outside[-1] == rises.size - 1:
        raise SystemExit(f"the upper edge is still {error[-1] * 1e3:.2f} mV off tap 18 at the last edge")
    settled = rises[outside[-1] + 1] if outside.size else rises[0]
    return {"settle": settled - change, "cpu": cpu}


def main():
    run = decks.corner()
    started = children_cpu()
    with ThreadPoolExecutor(3) as pool:
        jobs = {side: pool.submit(side_chain, run, side) for side in SIDES}
        change = pool.submit(window_change, run)
        sides = {side: job.result() for side, job in jobs.items()}
        window = change.result()

    dips, offsets, decisions = {}, {}, {}
    for side, chains in sides.items():
        for name, chain in chains.items():
            print(f"{side} comparator, {name} settings: trip {chain['trip'] * 1e3:+.4f} mV past tap "
                  f"{SIDES[side]['tap']}, bracket {chain['bracket'] * 1e6:.3f} uV")
            for overdrive, figures in chain["runs"].items():
                decision = figures["decision"]
                shown = f"{decision * 1e12:.1f} ps" if decision is not None else "no change"
                print(f"  {overdrive * 1e3:.1f} mV beyond: dip {figures['dip'] * 1e3:.3f} mV, offset above tap "
                      f"{figures['offset'] * 1e3:+.3f} mV, decision {shown}")
                key = f"{side} {name} {overdrive * 1e3:.1f} mV"
                dips[key] = figures["dip"]
                offsets[key] = abs(figures["offset"])
                decisions[key] = decision
    print(f"upper edge within {SETTLE_TOLERANCE * 1e3:.1f} mV of tap 18 {window['settle'] * 1e9:.1f} ns after "
          f"the full window is selected")

    missing = [key for key, value in decisions.items() if value is None]
    if missing:
        raise SystemExit(f"no output change at the edge judged in the runs {', '.join(missing)}")
    worst_dip = kickback.largest(dips)
    worst_offset = kickback.largest(offsets)
    worst_decision = kickback.largest({side: decisions[f"{side} transistor 0.0 mV"] for side in SIDES})
    print(f"worst dip in the {worst_dip[0]} run, worst offset in the {worst_offset[0]} run, slowest decision "
          f"at the trip point by the {worst_decision[0]} comparator")
    measure.print_figure("comparator_kickback_mv", worst_dip[1] * 1e3, "mV")
    measure.print_figure("comparator_tap_offset_mv", worst_offset[1] * 1e3, "mV")
    measure.print_figure("comparator_decision_ps", worst_decision[1] * 1e12, "ps")
    measure.print_figure("comparator_window_settle_ns", window["settle"] * 1e9, "ns")
    measure.print_figure("cpu_minutes", (children_cpu() - started) / 60)


if __name__ == "__main__":
    main()
