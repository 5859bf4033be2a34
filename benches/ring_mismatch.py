"""Ring mismatch bench: the spacing of the eight buffered ring phases at 3.2 GHz over fixed
mismatch seeds, untrimmed."""

import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure, mismatch, spice

SIGMA_ONE_FIN = 10e-3
SEEDS = range(20)
# seed index k draws its offsets from numpy's default generator seeded with SEED_BASE + k
SEED_BASE = 5000
MISMATCHED = ("ring", "output_buffer")
PHASES = 8
TARGET_HZ = 3.2e9
FREQUENCY_TOLERANCE = 2e-3
SEARCH_TRIALS = 6
FIRST_BAND = 16
# typical band step and tuning, for the first guesses only
BAND_STEP = 0.032
TUNING_PER_VOLT = 0.255
# Held from the nominal start, a seed's spacings are steady from the first cycle. At tt, seed 1,
# every cycle from 0.3 to 5 ns agrees with the mean within 0.01 ps, and a 0.5 ps step limit
# agrees with the 2 ps limit within 0.01 ps.
SETTLE = 0.5e-9
STOP = 1.6e-9
MAX_STEP = "2p"
PARALLEL = 4
EDGES = ("rise", "fall")
SPANS = {"90": 2, "45": 1}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# cells of each case

def cell_texts(run):
    """The ring and output buffer from the bench's netlist, or from circuits/ if it lacks them."""
    cells = mismatch.subcircuits(Path(run["netlist"]).read_text())
    for name in MISMATCHED:
        if name not in cells:
            cells.update(mismatch.subcircuits((decks.ROOT / "circuits" / f"{name}.sp").read_text()))
    return {name: cells[name] for name in MISMATCHED}


def case_names():
    return {"ring_case": "ring"} | {f"output_buffer_case{k}": "output_buffer" for k in range(PHASES)}


def renamed(lines, name):
    header = lines[0].split()
    body = [line if line.split()[:1] != [".ends"] else f".ends {name}" for line in lines[1:]]
    return "\n".join([" ".join([header[0], name] + header[2:])] + body)


def case_cells(cells, seed):
    """The cells file's text for one case, seed None for the circuit without mismatch."""
    copies = {name: cells[source] for name, source in case_names().items()}
    if seed is None:
        return "\n\n".join(renamed(lines, name) for name, lines in copies.items()) + "\n", {}
    rng = np.random.default_rng(SEED_BASE + seed)
    return mismatch.mismatched(copies, list(copies), rng, SIGMA_ONE_FIN)


# held runs

def phase_run(run, band, vctrl, start, cells_path, folder):
    """The eight buffered phases of one case, held from start, as {"time": ..., "v(phk)": ...}."""
    vdd = run["vdd"]
    deck = decks.fill("ring_mismatch.sp", {
        "CASE": folder.name, "BAND": band, "VCTRL": f"{vctrl:.5f}", "HEADER": run["header"],
        "NETLIST": run["netlist"], "ROOT": decks.ROOT, "CELLS": cells_path, "WIRE_CAP": decks.wire_cap(),
        "OPTIONS": decks.RUN_OPTIONS, "VDD": vdd,
        "THERMOMETER_SOURCES": "\n".join(f"vth{k} th{k} 0 {vdd * level}"
                                         for k, level in enumerate(decks.thermometer(band))),
        "BITS": " ".join(f"th{k}" for k in range(decks.UNITS)), "START": start,
        "STOP": f"{STOP:.4e}", "STEP": MAX_STEP})
    spice.run(deck, folder, "phases")
    path = folder / "phases.dat"
    wave = read_phases(path)
    path.unlink()
    if wave["time"][-1] < STOP * 0.999:
        raise SystemExit(f"the run in {folder} ended at {wave['time'][-1]:.4e} s, before {STOP:.4e} s")
    return wave


def read_phases(path):
    return spice.read_wrdata(path, [f"v(ph{k})" for k in range(PHASES)])


def spacings(wave, vdd, t_start=SETTLE, t_stop=STOP):
    """Spacing errors {(edge, span name): {phase: array}} from the half-supply crossings."""
    found = {}
    for edge in EDGES:
        crossings = [measure.crossings(wave["time"], wave[f"v(ph{k})"], vdd / 2, edge) for k in range(PHASES)]
        for name, span in SPANS.items():
            found[(edge, name)] = measure.spacing_errors(crossings, span, t_start, t_stop)
    return found


# band and vctrl for the target

def locate(run, edges, cells_path):
    """Band and vctrl at which the nominal case runs within FREQUENCY_TOLERANCE of the target.

    The band comes first, from its mid-window frequency, then vctrl by the secant. Each trial is
    a start run and the nominal case held from it, so the last trial is the nominal case itself.
    Returns (band, vctrl, start, wave, frequency).
    """
    vdd = run["vdd"]
    band, vctrl = FIRST_BAND, edges["mid"]
    tried = []
    for trial in range(SEARCH_TRIALS):
        folder = run["folder"] / f"search{trial}"
        start = decks.held_start(run, band, vctrl, folder)
        wave = phase_run(run, band, vctrl, start, cells_path, folder / "nominal")
        frequency = measure.frequency(wave["time"], wave["v(ph0)"], vdd / 2, SETTLE, STOP)
        print(f"search trial {trial}: band {band}, vctrl {vctrl:.5f} V, {frequency / 1e9:.5f} GHz")
        if abs(frequency / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE:
            return band, vctrl, start, wave, frequency
        miss = math.log(TARGET_HZ / frequency)
        same = [(volts, value) for code, volts, value in tried if code == band]
        tried.append((band, vctrl, frequency))
        if vctrl == edges["mid"] and abs(miss) > math.log(1 + BAND_STEP) / 2:
            band = min(max(band + round(miss / math.log(1 + BAND_STEP)), 0), decks.UNITS)
            if any(code == band for code, _, _ in tried):
                raise SystemExit(f"the search returned to band {band}")
            continue
        if same and same[-1][0] != vctrl and same[-1][1] != frequency:
            slope = math.log(frequency / same[-1][1]) / (vctrl - same[-1][0])
        else:
            slope = TUNING_PER_VOLT / (vdd / 0.7)
        vctrl = vctrl + miss / slope
        if not edges["low"] <= vctrl <= edges["high"]:
            raise SystemExit(f"band {band} needs vctrl {vctrl:.4f} V for {TARGET_HZ / 1e9:.1f} GHz, "
                             "outside the window")
    raise SystemExit(f"no trial came within {FREQUENCY_TOLERANCE * 100:g} % of {TARGET_HZ / 1e9:.1f} GHz "
                     f"in {SEARCH_TRIALS} trials")


def main():
    run = decks.corner()
    vdd = run["vdd"]
    edges = decks.window(vdd)

    cells = cell_texts(run)
    cases = {"nominal": None} | {f"seed{seed:02d}": seed for seed in SEEDS}
    paths = mismatch.write_cases(cases, lambda seed: case_cells(cells, seed), run["folder"] / "cells")

    band, vctrl, start, nominal, frequency = locate(run, edges, paths["nominal"])
    print(f"band {band}, vctrl {vctrl:.5f} V, nominal case at {frequency / 1e9:.5f} GHz")
    measure.print_figure("band", band)
    measure.print_figure("vctrl_v", vctrl)
    measure.print_figure("frequency_ghz", frequency / 1e9)

    def one(name):
        return name, phase_run(run, band, vctrl, start, paths[name], run["folder"] / name)

    with ThreadPoolExecutor(PARALLEL) as pool:
        waves = dict(pool.map(one, [name for name in cases if name != "nominal"]))
    waves["nominal"] = nominal

    found = {name: spacings(wave, vdd) for name, wave in waves.items()}
    for name in cases:
        parts = []
        for span in SPANS:
            for edge in EDGES:
                phase, error = measure.largest_spacing_error(found[name][(edge, span)])
                parts.append(f"{span} degrees {edge} {error * 1e12:+.2f} ps (from ph{phase})")
        print(f"{name}: " + ", ".join(parts))

    worst = {}
    for span in SPANS:
        per_case = {(name, edge, phase): values for name in cases if name != "nominal" for edge in EDGES
                    for phase, values in found[name][(edge, span)].items()}
        worst[span] = measure.largest_spacing_error(per_case)
        means = np.array([np.mean(values) for values in per_case.values()])
        print(f"{span} degree spacing: sigma over seeds, phases and edges of the cycle mean "
              f"{np.std(means, ddof=1) * 1e12:.3f} ps")
    (name, edge, phase), error = worst["90"]
    print(f"worst 90 degree spacing: {name}, {edge} edges, ph{phase} to ph{(phase + 2) % PHASES}, "
          f"{error * 1e12:+.3f} ps")
    (name45, edge45, phase45), error45 = worst["45"]
    print(f"worst 45 degree spacing: {name45}, {edge45} edges, ph{phase45} to ph{(phase45 + 1) % PHASES}, "
          f"{error45 * 1e12:+.3f} ps")
    _, systematic = measure.largest_magnitude({edge: measure.largest_spacing_error(found["nominal"][(edge, "90")])[1]
                                              for edge in EDGES})
    measure.print_figure("spacing_error_ps", abs(error) * 1e12)
    measure.print_figure("spacing45_error_ps", abs(error45) * 1e12)
    measure.print_figure("spacing_systematic_ps", abs(systematic) * 1e12)
    measure.print_figure("worst_seed", int(name[len("seed"):]))
    measure.print_figure("cpu_minutes", children_cpu() / 60)


if __name__ == "__main__":
    main()
