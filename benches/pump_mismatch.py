"""Pump mismatch bench: the static offset of the phase detector, pump and loop filter over fixed
mismatch seeds, at VL, mid-window and VH."""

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
SEED_BASE = 4000
MISMATCHED = ("pfd", "charge_pump", "loop_filter")
# the clock buffers come before the phase detector's inputs, where the offset is read, so they stay matched
UNCHANGED = ("ref_buffer",)
REFERENCE_HZ = 400e6
PERIOD = 1 / REFERENCE_HZ
OFFSETS = (-30e-12, -15e-12, 0.0, 15e-12, 30e-12)
# Each cycle runs at the next offset. Held for three cycles, an offset's charge moves by at most
# 0.002 fC (0.05 ps) after its first cycle (ss, VL, seed 4), so one cycle an offset is enough.
FIRST_EDGE = 1.5e-9
EDGE = 20e-12
MAX_STEP = "2p"
OPTIONS = decks.OPTIONS + " chgtol=1e-16"
PARALLEL = 2
POINTS = ("low", "mid", "high")
LABELS = {"low": "vl", "mid": "mid", "high": "vh"}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# pump bias

def bias_deck(run, edges, nodeset=False):
    """Band bias, pump and filter with vctrl at VL, mid-window and VH, for the pump's bias."""
    vdd = run["vdd"]
    bits = " ".join(f"th{k}" for k in range(decks.UNITS))
    lines = decks.preamble("kimsett pump bias at the window edges and centre", run,
                           ["band_bias", "charge_pump", "loop_filter"] + decks.leaf_cells(run, ["cp_buffer"]))
    lines += [f"vctrl vctrl 0 {edges['mid']:.5f}", f"vmid vmid 0 {edges['mid']:.5f}", "vprecharge precharge 0 0",
              "vslew slew_bypass 0 0", f"venable enable 0 {vdd}", f"vring vring 0 {0.41 * vdd / 0.7:.4f}",
              "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    lines += [f"vth{k} th{k} 0 {vdd * level}" for k, level in enumerate(decks.thermometer(16))]
    lines += [f"xbias vctrl {bits} slew_bypass enable vring icp_bias vdd 0 band_bias",
              "vicp_probe icp_bias icp 0",
              "xcp up upb dn dnb icp vctrl vdd 0 charge_pump",
              "xfilter vctrl vint vmid precharge vdd 0 loop_filter"]
    lines += decks.wires(["icp", "vint"])
    if nodeset:
        lines += [decks.bias_nodeset("xbias", vdd)]
    saved = "v(xbias.gref) v(xbias.gfine) v(xbias.vi_foot) i(vicp_probe)"
    step = (edges["high"] - edges["low"]) / 2
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"dc vctrl {edges['low']:.5f} {edges['high'] + step / 4:.5f} {step:.5f}", f"wrdata bias.dat {saved}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_bias(run, edges):
    """Gate voltages of the band bias's pump output and the pump current, at each point."""
    folder = run["folder"] / "bias"
    decks.dc_run(lambda nodeset: bias_deck(run, edges, nodeset), folder, "bias")
    wave = spice.read_wrdata(folder / "bias.dat", ["v-sweep", "v(xbias.gref)", "v(xbias.gfine)",
                                                   "v(xbias.vi_foot)", "i(vicp_probe)"])
    wanted = [edges[point] for point in POINTS]
    if wave["v-sweep"].size != len(wanted) or not np.allclose(wave["v-sweep"], wanted, atol=1e-4):
        raise SystemExit(f"the bias sweep ran at {wave['v-sweep'].tolist()} V, not at {wanted}")
    bias = {}
    for k, point in enumerate(POINTS):
        bias[point] = {"gref": wave["v(xbias.gref)"][k], "gfine": wave["v(xbias.gfine)"][k],
                       "vi_foot": wave["v(xbias.vi_foot)"][k], "icp": wave["i(vicp_probe)"][k]}
        if not 2e-6 < bias[point]["icp"] < 100e-6:
            raise SystemExit(f"the band bias gives the pump {bias[point]['icp'] * 1e6:.2f} uA at {point}")
    return bias


# cells of each case

def cell_texts(run):
    """Definitions of the cells that the decks use: the bench's netlist first, then circuits/."""
    cells = mismatch.subcircuits(Path(run["netlist"]).read_text())
    for name in MISMATCHED + UNCHANGED + ("tspc_dff", "cp_buffer"):
        if name not in cells:
            cells.update(mismatch.subcircuits((decks.ROOT / "circuits" / f"{name}.sp").read_text()))
    return cells


def case_cells(cells, seed):
    """The cells file's text for one case, seed None for the circuit without mismatch."""
    unchanged = "\n\n".join("\n".join(cells[name]) for name in UNCHANGED)
    if seed is None:
        wanted = set(MISMATCHED)
        for name in MISMATCHED:
            wanted |= {line.split()[-1].lower() for line in cells[name] if line[:1].lower() == "x"}
        copies = "\n\n".join("\n".join(cells[name]) for name in sorted(wanted))
        return unchanged + "\n\n" + copies + "\n", {}
    rng = np.random.default_rng(SEED_BASE + seed)
    copies, offsets = mismatch.mismatched(cells, MISMATCHED, rng, SIGMA_ONE_FIN)
    return unchanged + "\n\n" + copies, offsets


# offset runs

def clock_points(rises, vdd):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{rise + PERIOD / 2:.6e} {vdd}",
                   f"{rise + PERIOD / 2 + EDGE:.6e} 0"]
    return " ".join(points)


def offset_run(run, edges, bias, cells_path, name, point):
    """Zero-charge offset at the phase detector's inputs for one case at one point, in seconds."""
    vdd = run["vdd"]
    ref_rises = [FIRST_EDGE + k * PERIOD for k in range(len(OFFSETS))]
    fb_rises = [rise + offset for rise, offset in zip(ref_rises, OFFSETS)]
    stop = ref_rises[-1] + PERIOD * 0.75
    folder = run["folder"] / name / point
    deck = decks.fill("pump_mismatch.sp", {
        "CASE": name, "HEADER": run["header"], "CELLS": cells_path, "WIRE_CAP": decks.wire_cap(),
        "OPTIONS": OPTIONS, "VDD": vdd, "VCTRL": f"{edges[point]:.5f}", "VMID": f"{edges['mid']:.5f}",
        "GREF": f"{bias['gref']:.6f}", "GFINE": f"{bias['gfine']:.6f}", "VI_FOOT": f"{bias['vi_foot']:.6f}",
        "REF_POINTS": clock_points(ref_rises, vdd), "FB_POINTS": clock_points(fb_rises, vdd),
        "STOP": f"{stop:.6e}", "STEP": MAX_STEP})
    spice.run(deck, folder, "offset")
    path = folder / "offset.dat"
    wave = spice.read_wrdata(path, ["v(refclk)", "v(fb)", "i(vctrl)"])
    path.unlink()
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise SystemExit(f"the {name} run at {point} ended at {t[-1]:.4e} s, before {stop:.4e} s")
    starts = [rise - PERIOD / 2 for rise in ref_rises]
    charges = measure.interval_charges(t, wave["i(vctrl)"], starts, PERIOD)
    offsets = measure.paired_offsets(t, wave["v(refclk)"], wave["v(fb)"], vdd / 2, ref_rises, PERIOD / 4)
    return measure.zero_charge_crossing(offsets, charges)


def main():
    run = decks.corner()
    vdd = run["vdd"]
    edges = decks.window(vdd)
    started = children_cpu()

    bias = pump_bias(run, edges)
    for point in POINTS:
        print(f"pump bias at {point} ({edges[point]:.4f} V): {bias[point]['icp'] * 1e6:.3f} uA")

    cells = cell_texts(run)
    cases = {"systematic": None} | {f"seed{seed:02d}": seed for seed in SEEDS}
    paths = mismatch.write_cases(cases, lambda seed: case_cells(cells, seed), run["folder"])

    jobs = [(name, point) for name in cases for point in POINTS]

    def one(job):
        name, point = job
        return job, offset_run(run, edges, bias[point], paths[name], name, point)

    with ThreadPoolExecutor(PARALLEL) as pool:
        found = dict(pool.map(one, jobs))

    for name in cases:
        print(f"{name}: " + ", ".join(f"{LABELS[point]} {found[(name, point)] * 1e12:+.2f} ps" for point in POINTS))

    three_sigma, systematic = {}, {}
    for point in POINTS:
        seeds = np.array([found[(f"seed{seed:02d}", point)] for seed in SEEDS])
        three_sigma[point] = measure.mean_plus_three_sigma(seeds)
        systematic[point] = found[("systematic", point)]
        print(f"{LABELS[point]}: mean {np.mean(seeds) * 1e12:+.2f} ps, sigma {np.std(seeds, ddof=1) * 1e12:.2f} ps")
        measure.print_figure(f"pump_offset_3sigma_{LABELS[point]}_ps", three_sigma[point] * 1e12)
        measure.print_figure(f"pump_offset_systematic_{LABELS[point]}_ps", systematic[point] * 1e12)

    point, worst_three = measure.largest_magnitude(three_sigma)
    print(f"mean plus 3 sigma is largest at {LABELS[point]}")
    (seed_name, seed_point), worst_seed = measure.largest_magnitude(
        {job: value for job, value in found.items() if job[0] != "systematic"})
    print(f"worst seed: {seed_name} at {LABELS[seed_point]}, {worst_seed * 1e12:+.2f} ps")
    _, worst_systematic = measure.largest_magnitude(systematic)
    measure.print_figure("pump_offset_3sigma_ps", abs(worst_three) * 1e12)
    measure.print_figure("pump_offset_worst_ps", abs(worst_seed) * 1e12)
    measure.print_figure("pump_offset_systematic_ps", abs(worst_systematic) * 1e12)
    measure.print_figure("cpu_minutes", (children_cpu() - started) / 60)


if __name__ == "__main__":
    main()
