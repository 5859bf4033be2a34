"""Ring bench: every band at the window edges and centre, on transistors."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure, spice


def band_frequency(run, code, vctrl):
    folder = run["folder"] / f"band{code:02d}_{vctrl:.4f}"
    spice.run(decks.oscillator(run, code, vctrl), folder, "oscillator")
    wave = spice.read_wrdata(folder / "oscillator.dat")
    return measure.frequency(wave["time"], wave["v(ph0)"], run["vdd"] / 2, 2.5e-9, 6e-9)


def main():
    run = decks.corner()
    edges = decks.window(run["vdd"])
    points = ("low", "mid", "high")
    table = [[band_frequency(run, code, edges[point]) for point in points] for code in range(decks.BANDS)]

    with open(run["folder"] / "tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "f_low_hz", "f_mid_hz", "f_high_hz"])
        for code, row in enumerate(table):
            writer.writerow([code] + [f"{value:.6e}" for value in row])

    for name, value in measure.ring_figures(table).items():
        measure.print_figure(name, value)


if __name__ == "__main__":
    main()
