"""Band hop bench: one slewed tracking hop up and one down on the ring's measured load, and a hop in bypass."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, hop, measure

# bypass run
BYPASS_HOP = 150e-9
BYPASS_STOP = 300e-9
BYPASS_STEP = "0.2n"
BYPASS_LIMIT = 20e-9


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    run = decks.corner()
    vctrl = decks.window(run["vdd"])["mid"]
    started = children_cpu()
    load = hop.ring_load(run, vctrl)

    # slewed hops
    t, current, up, down = hop.slewed(run, vctrl, load)
    rise = measure.hop_figures(t, current, up, down)
    fall = measure.hop_figures(t, current, down, hop.SLEWED_STOP)
    if rise["step"] <= 0 or fall["step"] >= 0:
        raise SystemExit(f"the hops stepped the ring current by {rise['step'] * 1e6:.2f} and "
                         f"{fall['step'] * 1e6:.2f} uA, not up and then down")
    print(f"up hop: {rise['step'] * 1e6:.2f} uA, 90 % at {rise['full'] * 1e6:.3f} us; "
          f"down hop: {fall['step'] * 1e6:.2f} uA, 90 % at {fall['full'] * 1e6:.3f} us")
    # the delay is from the code change until the unit current has moved by 2 % of its step
    measure.print_figure("hop_delay_us", rise["delay"] * 1e6, "us")
    measure.print_figure("hop_rise_us", rise["rise"] * 1e6, "us")
    measure.print_figure("hop_slope_ratio", rise["slope_ratio"])
    measure.print_figure("hop_fall_delay_us", fall["delay"] * 1e6, "us")
    measure.print_figure("hop_fall_us", fall["rise"] * 1e6, "us")
    measure.print_figure("hop_fall_slope_ratio", fall["slope_ratio"])

    # a hop in bypass, timed to 90 % of its step
    t, current, (change,) = hop.hop_run(run, "bypass", load, vctrl, True, [BYPASS_HOP], BYPASS_STOP, BYPASS_STEP)
    switch = measure.hop_figures(t, current, change, BYPASS_STOP, bin_width=1e-9, linear_ramp=BYPASS_LIMIT)
    measure.print_figure("bypass_switch_ns", switch["full"] * 1e9, "ns")

    print(f"band hop bench CPU time: {(children_cpu() - started) / 60:.1f} min")


if __name__ == "__main__":
    main()
