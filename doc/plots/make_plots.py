"""Plots for the README: tuning curves at tt, the loop's settling run at tt, the whole transistor loop
and the phase noise by source at tt.

Usage: make_plots.py tuning [RING_RUNS] | make_plots.py settling SETTLING_DATA | make_plots.py whole LOOP_FULL_DATA
| make_plots.py noise PHASE_NOISE_CSV
RING_RUNS is a folder holding the ring bench's tt_temp_* run folders, SETTLING_DATA the settling.dat
that the loop bench writes at tt, LOOP_FULL_DATA the loop_full.dat of make loop_full and
PHASE_NOISE_CSV the phase_noise.csv of the noise bench at tt.
"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kimsett import spice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def tuning(runs):
    folders = sorted(runs.glob("tt_temp_*"))
    if not folders:
        raise SystemExit(f"no tt ring runs under {runs}")
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for folder, colour in zip(folders, ("tab:blue", "tab:red")):
        with open(folder / "tuning.csv") as stream:
            rows = list(csv.DictReader(stream))
        temp = folder.name.split("_")[-1]
        for row in rows:
            band = int(row["band"])
            values = [float(row[key]) / 1e9 for key in ("f_low_hz", "f_mid_hz", "f_high_hz")]
            axis.plot([band - 0.3, band, band + 0.3], values, color=colour, lw=1,
                      label=f"tt, {temp} °C" if band == 0 else None)
    axis.axhline(2.4, color="grey", lw=0.8, ls="--")
    axis.axhline(3.6, color="grey", lw=0.8, ls="--")
    axis.set_xlabel("band code (each band drawn from VL to VH)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Tuning curves, schematic, ring bench")
    axis.legend()
    figure.tight_layout()
    figure.savefig(HERE / "tuning_tt.png")


def settling(data, vctrl="v(vctrl)", vint="v(vint)", title="Settling run at tt, ring and divider fitted",
             name="loop_tt.png"):
    wave = spice.read_wrdata(data)
    t = wave["time"] * 1e6
    code = sum((wave[f"v(band{bit})"] > 0.35).astype(int) << bit for bit in range(5))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(t, wave[vctrl], lw=0.4, label="vctrl")
    top.plot(t, wave[vint], lw=1.2, label="vint")
    top.set_ylabel("V")
    top.legend()
    bottom.step(t, code, where="post", label="band")
    bottom.plot(t, code.min() - 1 + 2 * wave["v(locked)"] / 0.7, lw=1, label="locked")
    bottom.plot(t, code.min() - 1 + 2 * wave["v(slew_bypass)"] / 0.7, lw=1, ls="--", label="slew_bypass")
    bottom.set_xlabel("time (µs)")
    bottom.set_ylabel("code")
    bottom.legend()
    top.set_title(title)
    figure.tight_layout()
    figure.savefig(HERE / name)


def phase_noise(data):
    with open(data) as stream:
        rows = list(csv.DictReader(stream))
    if not rows or "frequency_hz" not in rows[0] or "total" not in rows[0]:
        raise SystemExit(f"{data} holds no phase noise table")
    frequency = [float(row["frequency_hz"]) for row in rows]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name in rows[0]:
        if name == "frequency_hz":
            continue
        # single-sideband phase noise is half the one-sided phase spectrum
        level = [10 * math.log10(float(row[name]) / 2) for row in rows]
        axis.semilogx(frequency, level, lw=1.6 if name == "total" else 1, color="black" if name == "total" else None,
                      label=name)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise at the output (dBc/Hz)")
    axis.set_title("Phase noise by source at tt, 3.2 GHz (noise bench, schematic estimate)", fontsize=10)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "noise_tt.png")


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in ("tuning", "settling", "whole", "noise"):
        raise SystemExit(__doc__)
    if sys.argv[1] == "tuning":
        default = ROOT / "build" / "signoff" / "kimsett.sim.ring" / "spec" / "ring"
        tuning(Path(sys.argv[2]) if len(sys.argv) > 2 else default)
    elif len(sys.argv) < 3:
        raise SystemExit(f"{sys.argv[1]} needs the path of its data file")
    elif sys.argv[1] == "settling":
        settling(Path(sys.argv[2]))
    elif sys.argv[1] == "noise":
        phase_noise(Path(sys.argv[2]))
    else:
        settling(Path(sys.argv[2]), "v(xpll.vctrl)", "v(xpll.vint)", "Whole loop on transistors at tt (make loop_full)",
                 "loop_full_tt.png")


if __name__ == "__main__":
    main()
