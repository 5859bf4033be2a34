"""Divider bench: every ratio at the ring's top frequency at the corner, and the highest clock that still counts."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure, spice

RATIOS = (6, 7, 8, 9)
TOP_BAND = decks.UNITS
PERIODS = 8
SKIPPED = 2
ENABLE_AT = 0.3e-9
STEPS_PER_CYCLE = 50
# the margin is searched from the ring's top frequency to three times it, to a quarter of it
SEARCH_HIGH = 3.0
SEARCH_STEPS = 3
OPTIONS = decks.OPTIONS + " chgtol=1e-16"

TRIALS = {}


def trial(run, frequency, swing):
    """Ring cycles in each judged fb period of every ratio, with the clock at frequency."""
    key = round(frequency / 1e6)
    if key in TRIALS:
        return TRIALS[key]
    period = 1 / frequency
    judged_from = ENABLE_AT + SKIPPED * max(RATIOS) * period
    stop = judged_from + (PERIODS + 1.5) * max(RATIOS) * period
    folder = run["folder"] / f"clock_{key}mhz"
    spice.run(decks.fill("divider.sp", {
        "HEADER": run["header"], "NETLIST": run["netlist"], "ROOT": decks.ROOT, "WIRE_CAP": decks.wire_cap(),
        "OPTIONS": OPTIONS, "VDD": run["vdd"], "SWING": f"{swing:.4f}", "CLOCK_DELAY": f"{period / 2:.6e}",
        "EDGE": f"{period / 5:.6e}", "WIDTH": f"{period * 3 / 10:.6e}", "PERIOD": f"{period:.6e}",
        "STOP": f"{stop:.6e}", "MAX_STEP": f"{period / STEPS_PER_CYCLE:.4e}"}), folder, "divider")
    path = folder / "divider.dat"
    wave = spice.read_wrdata(path, [f"v({net}{ratio})" for ratio in RATIOS for net in ("phase", "fb")])
    path.unlink()
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise SystemExit(f"the divider run at {frequency / 1e9:.3f} GHz ended at {t[-1]:.4e} s, before {stop:.4e} s")
    counts = {}
    for ratio in RATIOS:
        try:
            # The clock is counted at the buffer's input, so a pulse that the buffer drops is a
            # miscount. It swings to vring, so it is scaled to the supply and read at half of it.
            clock = wave[f"v(phase{ratio})"] * run["vdd"] / swing
            counts[ratio] = measure.cycles_per_period(t, clock, wave[f"v(fb{ratio})"], run["vdd"] / 2, judged_from)
        except ValueError:
            # a divider that stops toggling fb gives too few edges to count, which is a miscount
            counts[ratio] = []
        shown = ", ".join(str(count) for count in counts[ratio]) or "no fb period"
        print(f"{frequency / 1e9:.4f} GHz, ratio {ratio}: {shown}")
    TRIALS[key] = counts
    return counts


def counts_right(counts, ratio):
    return len(counts[ratio]) > 0 and measure.counts_hold(counts[ratio], ratio, PERIODS)


def main():
    run = decks.corner()
    edges = decks.window(run["vdd"])

    # the ring's top frequency, with slew_bypass high as in the search, where it runs fastest
    top = decks.oscillator_point(run, TOP_BAND, edges["high"], bypass=True)
    f_top, swing = top["frequency"], top["vring"]
    print(f"band {TOP_BAND} at {edges['high']:.4f} V: {f_top / 1e9:.4f} GHz, vring {swing:.4f} V")

    at_top = trial(run, f_top, swing)
    count_ok = all(counts_right(at_top, ratio) for ratio in RATIOS)

    # each ratio's highest clock, on the trials that every ratio shares
    highest = {}
    for ratio in RATIOS:
        def passes(frequency, ratio=ratio):
            return counts_right(trial(run, frequency, swing), ratio)
        if counts_right(at_top, ratio):
            highest[ratio] = measure.highest_passing(passes, f_top, SEARCH_HIGH * f_top, SEARCH_STEPS)
        else:
            highest[ratio] = measure.highest_passing(passes, f_top / SEARCH_HIGH, f_top, SEARCH_STEPS)
    margins = {ratio: (frequency / f_top - 1) * 100 for ratio, frequency in highest.items()}
    worst, margin = measure.worst_entry(margins)
    for ratio in RATIOS:
        capped = " (searched no higher)" if highest[ratio] >= SEARCH_HIGH * f_top else ""
        print(f"ratio {ratio}: counts right up to {highest[ratio] / 1e9:.4f} GHz, {margins[ratio]:+.1f} %{capped}")

    measure.print_figure("ring_top_ghz", f_top / 1e9)
    measure.print_figure("divider_count_ok", count_ok)
    measure.print_figure("divider_margin_pct", margin, "%")
    measure.print_figure("divider_worst_ratio", worst)
    measure.print_figure("divider_trials", len(TRIALS))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    measure.print_figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    main()
