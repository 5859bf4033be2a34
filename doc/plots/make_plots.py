"""Plots for the README: tuning curves at tt and the transient of a loop run.

Usage: make_plots.py [RING_RUNS] [LOOP_DATA]
RING_RUNS is a folder holding the ring bench's tt_temp_* run folders, LOOP_DATA a loop.dat written by the loop bench.
"""

import csv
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


def transient(data):
    wave = spice.read_wrdata(data)
    t = wave["time"] * 1e9
    code = sum((wave[f"v(band{bit})"] > 0.35).astype(int) << bit for bit in range(5))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(t, wave["v(xpll.vctrl)"], lw=0.4, label="vctrl")
    top.plot(t, wave["v(xpll.vint)"], lw=1.2, label="vint")
    top.set_ylabel("V")
    top.legend()
    bottom.step(t, code, where="post", label="band")
    bottom.plot(t, 10 * wave["v(locked)"] / 0.7, lw=1, label="locked (x10)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("code")
    bottom.legend()
    top.set_title(f"Loop on transistors at tt, schematic, {t[-1]:.0f} ns run")
    figure.tight_layout()
    figure.savefig(HERE / "loop_tt.png")


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "kimsett.sim.ring" / "spec" / "ring"
    tuning(runs)
    if len(sys.argv) > 2:
        transient(Path(sys.argv[2]))


if __name__ == "__main__":
    main()
