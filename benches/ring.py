"""Ring bench: every band at the window edges and centre, on transistors."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure, spice


def main():
    run = decks.corner()
    edges = decks.window(run["vdd"])
    points = ("low", "mid", "high")
    table = [[decks.oscillator_frequency(run, code, edges[point]) for point in points] for code in range(decks.BANDS)]

    with open(run["folder"] / "tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "f_low_hz", "f_mid_hz", "f_high_hz"])
        for code, row in enumerate(table):
            writer.writerow([code] + [f"{value:.6e}" for value in row])

    for name, value in measure.ring_figures(table).items():
        measure.print_figure(name, value)


if __name__ == "__main__":
    main()
