"""Loop bench: the whole Kimsett loop on transistors, logic through d_cosim, from a preset band to lock."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure, spice

REFERENCE_HZ = 400e6
DIVIDE = 8
TARGET_HZ = REFERENCE_HZ * DIVIDE
REFERENCE_LEAD = 100e-12
STOP = 1.5e-6
SETTLED = 150e-9
HELD = 100e-9

# Nodes inside the phase detector, comparators and divider carry so little charge that the
# default charge tolerance lets trapezoidal steps ring on them until the device model returns NaN.
LOOP_OPTIONS = "method=trap rshunt=1e10 chgtol=1e-16 xtrtol=7"


def frequency(run, code, vctrl, bypass=False, measured={}):
    """Oscillator frequency at one band and control voltage, measured once within this run."""
    if (code, vctrl, bypass) not in measured:
        measured[(code, vctrl, bypass)] = decks.oscillator_frequency(run, code, vctrl, bypass)
    return measured[(code, vctrl, bypass)]


def preset_band(run, edges):
    """Highest band that misses the target at the top of the window by at least a quarter step.

    The closing stage holds slew_bypass high, so the bands are measured that way.
    """
    low, high = 0, decks.UNITS
    if frequency(run, low, edges["high"], True) >= TARGET_HZ:
        raise SystemExit("the lowest band already reaches the target inside the window")
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(run, middle, edges["high"], True) < TARGET_HZ:
            low = middle
        else:
            high = middle
    code = low
    while code > 0:
        step = frequency(run, code + 1, edges["mid"], True) / frequency(run, code, edges["mid"], True) - 1
        if frequency(run, code, edges["high"], True) * (1 + step / 4) <= TARGET_HZ:
            return code, step
        code -= 1
    raise SystemExit("no band misses the target by a quarter step")


def binary_code(bits, threshold):
    """Band code at every time point from the logic's binary band outputs, bit 0 first."""
    code = 0
    for weight, bit in enumerate(bits):
        code = code + (bit > threshold).astype(int) * (1 << weight)
    return list(code)


def loop_deck(run, code, delay, stop, start):
    vdd = run["vdd"]
    bits = " ".join(f"th{k}" for k in range(decks.UNITS))
    phases = " ".join(f"ph{k}" for k in range(8))
    preset = [(code >> bit) & 1 for bit in range(5)]
    lines = decks.preamble(f"kimsett loop, {run['name']} at {run['temp']:g} C, preset band {code}", run,
                           ["pfd", "charge_pump", "band_bias", "window_comparator", "divider", "kimsett"],
                           LOOP_OPTIONS)
    lines += [decks.band_logic()]
    period = 1 / REFERENCE_HZ
    lines += [f"vreference refsource 0 pulse(0 {vdd} {delay:.4e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
              "rreference refsource ref 100",
              "creference ref 0 20f",
              f"venable enable 0 pwl(0 0 50p 0 70p {vdd})",
              f"vreset reset_n 0 pwl(0 0 150p 0 170p {vdd})",
              "vdivider0 div_sel0 0 0", f"vdivider1 div_sel1 0 {vdd}",
              "vwindow0 win0 0 0", "vwindow1 win1 0 0",
              f"vtrack track_enable 0 {vdd}", f"vclosing closing 0 {vdd}"]
    lines += [f"vpreset{bit} preset{bit} 0 {vdd * level}" for bit, level in enumerate(preset)]
    lines += [f"xpll ref refclk {phases} fb comp_hi comp_lo {bits} slew_bypass precharge inner "
              f"div_sel0 div_sel1 win0 win1 enable vdd 0 kimsett"]
    lines += [f"cload{k} ph{k} 0 10f" for k in range(8)]
    lines += [decks.logic_instance(bits)]
    for net in ("refclk", "fb", "comp_hi", "comp_lo"):
        lines += [f"ngate_{net}_p vdd {net} vdd vdd pmos_rvt l=21n nfin=2",
                  f"ngate_{net}_n 0 {net} 0 0 nmos_rvt l=21n nfin=2"]
    lines += decks.wires(["ref", "refclk", "fb", "comp_hi", "comp_lo", "slew_bypass", "precharge", "inner"]
                         + [f"th{k}" for k in range(decks.UNITS)])
    lines += [start,
              f".ic v(xpll.vctrl)={vdd / 2} v(xpll.vint)={vdd / 2} v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0",
              f".tran 1p {stop:.4e} 0 5p uic",
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              "save v(refclk) v(fb) v(xpll.vctrl) v(xpll.vint) v(locked) v(band0) v(band1) v(band2) v(band3) "
              "v(band4) i(vsupply)",
              "run",
              "wrdata loop.dat v(refclk) v(fb) v(xpll.vctrl) v(xpll.vint) v(locked) v(band0) v(band1) v(band2) "
              "v(band3) v(band4) i(vsupply)",
              "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    run = decks.corner()
    vdd = run["vdd"]
    edges = decks.window(vdd)
    code, step = preset_band(run, edges)
    measure.print_figure("preset_band", code)

    log = decks.bias_operating_point(run, code, edges["mid"], run["folder"] / "bias", bypass=True)
    start = decks.bias_start(log, "xpll.xbias", {"vdd": "vdd", "vring": "xpll.vring", "icp": "xpll.icp"})

    # first feedback edge of the free-running start, so the reference can lead it by 100 ps
    probe = run["folder"] / "start"
    spice.run(loop_deck(run, code, 10e-9, 4e-9, start), probe, "loop")
    wave = spice.read_wrdata(probe / "loop.dat")
    first = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    if len(first) < 2:
        raise SystemExit("the divider gave fewer than two feedback edges in the start-up probe")
    delay = (first[1] - REFERENCE_LEAD) % (1 / REFERENCE_HZ)

    folder = run["folder"] / "loop"
    started = time.process_time()
    log, cpu_seconds = spice.run(loop_deck(run, code, delay, STOP, start), folder, "loop")
    wave = spice.read_wrdata(folder / "loop.dat")
    t = wave["time"]
    stop = t[-1]
    if stop < STOP * 0.999:
        raise SystemExit(f"the loop run ended at {stop:.3e} s, before {STOP:.3e} s")

    locked_at = measure.first_rise(t, wave["v(locked)"], vdd / 2)
    locked = locked_at is not None and stop - locked_at >= HELD and measure.held_high(t, wave["v(locked)"], vdd / 2, locked_at)
    # the band is read half a reference period after the edges on which the logic moves it
    samples = measure.crossings(t, wave["v(refclk)"], vdd / 2, "fall")
    band = binary_code([np.interp(samples, t, wave[f"v(band{bit})"]) for bit in range(5)], vdd / 2)
    if code not in band:
        raise SystemExit(f"the logic never loaded the preset band {code}")
    # the logic holds band 0 in reset and loads the preset after it, which is no hop
    band = band[band.index(code):]
    offsets = measure.edge_offsets(t, wave["v(refclk)"], wave["v(fb)"], vdd / 2, stop - SETTLED)
    final_band = band[-1]
    kvco = (frequency(run, final_band, edges["high"]) - frequency(run, final_band, edges["low"])) / (edges["high"] - edges["low"])

    measure.print_figure("locked", 1 if locked else 0)
    if locked_at is not None:
        measure.print_figure("lock_time_ns", locked_at * 1e9)
    measure.print_figure("band_hops", measure.count_changes(band))
    measure.print_figure("final_band", final_band)
    offset = sum(offsets) / len(offsets)
    measure.print_figure("static_phase_offset_ps", offset * 1e12)
    measure.print_figure("static_phase_error_ps", abs(offset) * 1e12)
    measure.print_figure("power_mw", measure.average_power(t, wave["i(vsupply)"], vdd, stop - SETTLED, stop) * 1e3)
    measure.print_figure("ref_spur_dbc", measure.ref_spur_dbc(t, wave["v(xpll.vctrl)"], REFERENCE_HZ, kvco, stop - SETTLED, stop))
    measure.print_figure("kvco_ghz_per_v", kvco / 1e9)
    measure.print_figure("cpu_minutes", cpu_seconds / 60)
    print(f"loop run CPU time: {cpu_seconds / 60:.1f} min (ngspice), bench script {time.process_time() - started:.0f} s")


if __name__ == "__main__":
    main()
