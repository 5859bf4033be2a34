"""Ring start-up bench: the ring and its output buffers from the latched state with enable high."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure, spice


def main():
    run = decks.corner()
    deck = decks.fill("ring_startup.sp", {"HEADER": run["header"], "NETLIST": run["netlist"],
                                           "WIRE_CAP": decks.wire_cap()})
    log, cpu = spice.run(deck, run["folder"] / "startup", "ring_startup")
    figures = spice.parse_measures(log, ["first_rise", "fifth_rise", "startup_f_ghz"])
    measure.print_figure("startup_f_ghz", figures["startup_f_ghz"], "GHz")
    measure.print_figure("cpu_minutes", cpu / 60)


if __name__ == "__main__":
    main()
