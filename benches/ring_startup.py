"""Ring start-up bench: the ring and its output buffers from the latched state with enable high."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure, spice


def main():
    run = decks.corner()
    deck = decks.fill("ring_startup.sp", {"HEADER": run["header"], "NETLIST": run["netlist"],
                                           "WIRE_CAP": decks.wire_cap()})
    edges = ["first_rise", "fifth_rise"]
    log, cpu = spice.run(deck, run["folder"] / "startup", "ring_startup", may_fail=edges)
    # A latched ring never crosses half the supply, so its edge measures fail and it reads 0 GHz.
    figures = spice.parse_measures(log, ["out_max", "out_min"], may_fail=edges)
    frequency = measure.startup_frequency_ghz(figures, run["vdd"])
    if frequency == 0:
        print(f"out0 stays between {figures['out_min']:.3f} and {figures['out_max']:.3f} V from 4 to 6 ns: latched")
    measure.print_figure("startup_f_ghz", frequency, "GHz")
    measure.print_figure("cpu_minutes", cpu / 60)


if __name__ == "__main__":
    main()
