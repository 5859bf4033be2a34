"""Band hop bench: the current ramp of one tracking hop, up and down, and the bypass switch, on the real ring."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure, spice

HOP_UP = 0.8e-6
HOP_DOWN = 10.4e-6
BYPASS_ON = 17.6e-6
BYPASS_HOP = 17.7e-6
STOP = 17.8e-6


def main():
    run = decks.corner()
    deck = (decks.ROOT / "benches" / "band_hop.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace(".include circuits/", f".include {decks.ROOT}/circuits/")
    body = body.replace(".end\n", "")
    text = "\n".join([title,
                      f".include {run['header']}",
                      f".include {run['netlist']}",
                      body,
                      ".control", "run", "wrdata hop.dat i(vsense)", "quit", ".endc", ".end"]) + "\n"
    _, cpu_seconds = spice.run(text, run["folder"], "band_hop")
    wave = spice.read_wrdata(run["folder"] / "hop.dat")
    t, current = wave["time"], wave["i(vsense)"]

    rise, ratio, step = measure.hop_ramp(t, current, HOP_UP, HOP_DOWN)
    measure.print_figure("hop_rise_us", rise * 1e6)
    measure.print_figure("hop_slope_ratio", ratio)
    measure.print_figure("hop_step_pct", 100 * step / (current[t < HOP_UP][-1]))
    fall, fall_ratio, _ = measure.hop_ramp(t, current, HOP_DOWN, BYPASS_ON)
    measure.print_figure("hop_fall_us", fall * 1e6)
    measure.print_figure("hop_fall_slope_ratio", fall_ratio)
    switch, _, _ = measure.hop_ramp(t, current, BYPASS_HOP, STOP, bin_width=1e-9, linear_ramp=20e-9)
    measure.print_figure("bypass_switch_ns", switch * 1e9)
    print(f"band hop run CPU time: {cpu_seconds / 60:.1f} min")


if __name__ == "__main__":
    main()
