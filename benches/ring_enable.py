"""Figures of the ring_enable deck, read from the waveforms that it wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import measure, spice

READ_FROM = 240e-9
READ_TO = 250e-9
FIRST_CYCLES = 4


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")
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
    start = measure.full_swing_start(t[after], wave["v(ph0)"][after], wave["v(vring)"][after],
                                     t[after][0])
    if start is None:
        raise SystemExit("phase 0 makes no full-swing cycle after enable")
    edges = measure.crossings(t, wave["v(out0)"], vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size <= FIRST_CYCLES:
        raise SystemExit(f"out0 rises {edges.size} times after the first full-swing cycle")

    measure.print_figure("enable_to_swing_ns", (start - enabled) * 1e9)
    measure.print_figure("first_f_ghz", FIRST_CYCLES / (edges[FIRST_CYCLES] - edges[0]) / 1e9)
    band0 = measure.frequency(t, wave["v(out0)"], vdd / 2, enabled + READ_FROM, enabled + READ_TO)
    measure.print_figure("band0_f_ghz", band0 / 1e9)


if __name__ == "__main__":
    main()
