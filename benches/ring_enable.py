"""Ring enable bench: band 0 after the band bias and ring are enabled together, against a held run."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure, spice

BAND = 0
VCTRL = 0.0
READ_FROM = 240e-9
READ_TO = 250e-9
FIRST_CYCLES = 4
MAX_STEP_PS = 8.0
# the held run is read over as long a time as the enable run
HELD_READ_TO = decks.SETTLE + (READ_TO - READ_FROM)
HELD_STOP = HELD_READ_TO + 0.2e-9
# The enable run stops with "timestep too small" near 50 ns without cshunt, as the loop's
# settling run does, so every node gets 2 fF. The held run takes the same options and step,
# so that the two differ only in the state of the band bias.
OPTIONS = "method=trap rshunt=1e10 chgtol=1e-16 cshunt=2e-15"


def enable_deck(run):
    return decks.fill("ring_enable.sp", {"HEADER": run["header"], "NETLIST": run["netlist"], "ROOT": decks.ROOT,
                                          "WIRE_CAP": decks.wire_cap(), "OPTIONS": OPTIONS, "VDD": run["vdd"],
                                          "MAX_STEP": f"{MAX_STEP_PS:g}p"})


def enable_figures(run):
    """Swing time, first frequency and band 0 frequency at the end of the sequencer's wait."""
    vdd = run["vdd"]
    folder = run["folder"] / "enable"
    _, cpu = spice.run(enable_deck(run), folder, "ring_enable")
    print(f"enable run: {cpu / 60:.2f} CPU minutes")
    path = folder / "ring_enable.dat"
    wave = spice.read_wrdata(path, ["v(enable)", "v(vring)", "v(ph0)", "v(out0)"])
    # a run's waveform holds several megabytes and only these figures are kept
    path.unlink()
    t = wave["time"]
    enabled = measure.first_rise(t, wave["v(enable)"], vdd / 2)
    if enabled is None:
        raise SystemExit("enable never rises")
    if t[-1] < enabled + READ_TO:
        raise SystemExit(f"the run ended at {t[-1]:.4e} s, before {enabled + READ_TO:.4e} s")

    # vring starts from zero under uic, so the phase is judged from enable on
    after = t >= enabled
    start = measure.full_swing_start(t[after], wave["v(ph0)"][after], wave["v(vring)"][after], t[after][0])
    if start is None:
        raise SystemExit("phase 0 makes no full-swing cycle after enable")
    edges = measure.crossings(t, wave["v(out0)"], vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size <= FIRST_CYCLES:
        raise SystemExit(f"out0 rises {edges.size} times after the first full-swing cycle")
    return {"swing": start - enabled,
            "first": FIRST_CYCLES / (edges[FIRST_CYCLES] - edges[0]),
            "band0": measure.frequency(t, wave["v(out0)"], vdd / 2, enabled + READ_FROM, enabled + READ_TO)}


def held_frequency(run):
    """Band 0 with the band bias at its operating point and slew_bypass high, as the sequencer holds it."""
    folder = run["folder"] / "held"
    start = decks.held_start(run, BAND, VCTRL, folder, bypass=True, options=OPTIONS)
    deck = decks.oscillator(run, BAND, VCTRL, start, bypass=True, step_ps=MAX_STEP_PS, stop=HELD_STOP,
                            options=OPTIONS, held=True)
    _, cpu = spice.run(deck, folder, "oscillator")
    print(f"held run: {cpu / 60:.2f} CPU minutes")
    wave = spice.read_wrdata(folder / "oscillator.dat", ["v(ph0)"])
    return measure.frequency(wave["time"], wave["v(ph0)"], run["vdd"] / 2, decks.SETTLE, HELD_READ_TO)


def main():
    run = decks.corner()
    held = held_frequency(run)
    figures = enable_figures(run)

    measure.print_figure("enable_to_swing_ns", figures["swing"] * 1e9)
    measure.print_figure("first_f_ghz", figures["first"] / 1e9)
    measure.print_figure("band0_f_ghz", figures["band0"] / 1e9)
    measure.print_figure("band0_held_f_ghz", held / 1e9)
    print(f"band 0 at the end of the wait is {100 * (figures['band0'] / held - 1):+.3f} % off the held run")
    measure.print_figure("band0_error_pct", measure.frequency_error_pct(figures["band0"], held), "%")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    measure.print_figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    main()
