"""Ring bench: every band at the window edges and centre, on transistors."""

import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import decks, measure

# Four runs at a time, each waiting for one of the machine's slots. The six ring runs come first in
# sign-off and hold six of its eight bench places until they end, so the sooner they end the sooner
# the loop bench at its last corner starts.
PROCESSES = 4
BYPASS_BANDS = (0, 16, 31)
CODE_BAND = 16


def rounded(key):
    # the folder of a run names vctrl to 0.1 mV, so points that close are one run
    code, vctrl, bypass = key
    return code, round(vctrl, 4), bypass


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    run = decks.corner()
    vdd = run["vdd"]
    edges = decks.window(vdd)
    points = ("low", "mid", "high")
    lowest = decks.code_window(vdd, decks.WINDOW_MIN)
    highest = decks.code_window(vdd, decks.WINDOW_MAX)

    # oscillator runs, keyed so that a point asked for twice runs once
    table_keys = [[(code, edges[point], False) for point in points] for code in range(decks.BANDS)]
    bypass_keys = [(code, edges["mid"], True) for code in BYPASS_BANDS]
    code_keys = {}
    if run["name"] in ("ss", "ff"):
        code_keys = {"f_low_code": (0, lowest["low"], False),
                     "f_high_code": (decks.BANDS - 1, highest["high"], False),
                     "kvco_code_min": [(CODE_BAND, lowest[point], False) for point in points],
                     "kvco_code_max": [(CODE_BAND, highest[point], False) for point in points]}
    keys = [key for row in table_keys for key in row] + bypass_keys
    for value in code_keys.values():
        keys += value if isinstance(value, list) else [value]
    unique = {}
    for key in keys:
        unique.setdefault(rounded(key), key)

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        ranges_job = pool.submit(decks.block_ranges, run)
        results = pool.map(lambda key: decks.oscillator_frequency(run, *key), unique.values())
        frequency = dict(zip(unique, results))
        ranges = ranges_job.result()

    def lookup(key):
        return frequency[rounded(key)]

    table = [[lookup(key) for key in row] for row in table_keys]
    bypassed = [lookup(key) for key in bypass_keys]
    normal = [table[code][1] for code in BYPASS_BANDS]

    write_csv(run["folder"] / "tuning.csv", ["band", "f_low_hz", "f_mid_hz", "f_high_hz"],
              [[code] + [f"{value:.6e}" for value in row] for code, row in enumerate(table)])
    write_csv(run["folder"] / "bypass.csv", ["band", "f_mid_hz", "f_mid_bypass_hz"],
              [[code, f"{low:.6e}", f"{high:.6e}"] for code, low, high in zip(BYPASS_BANDS, normal, bypassed)])
    write_csv(run["folder"] / "ranges.csv", ["block", "vctrl_low_v", "vctrl_high_v"],
              [[block, f"{low:.4f}", f"{high:.4f}"] for block, (low, high) in ranges.items()])

    for name, value in measure.ring_figures(table).items():
        measure.print_figure(name, value)
    measure.print_figure("kvco_ratio", measure.kvco_ratio(table))
    measure.print_figure("bypass_shift_pct", measure.bypass_shift_pct(normal, bypassed), "%")

    # window codes against the blocks' ranges; the tail's saturation edge is shown, not applied
    for block, (low, high) in ranges.items():
        if block == "tail":
            measure.print_figure("tail_saturation_v", low, "V")
            continue
        measure.print_figure(f"{block}_low_v", low, "V")
        measure.print_figure(f"{block}_high_v", high, "V")
    judged = [limits for block, limits in ranges.items() if block != "tail"]
    floor = max(low for low, _ in judged)
    ceiling = min(high for _, high in judged)
    decoded = [(window["low"], window["high"]) for window in
               (decks.code_window(vdd, code) for code in range(decks.WINDOW_MIN, decks.WINDOW_MAX + 1))]
    measure.print_figure("window_margin_mv", measure.window_margin(decoded, floor, ceiling) * 1e3, "mV")

    if code_keys:
        measure.print_figure("f_low_code_ghz", lookup(code_keys["f_low_code"]) / 1e9, "GHz")
        measure.print_figure("f_high_code_ghz", lookup(code_keys["f_high_code"]) / 1e9, "GHz")
        for name in ("kvco_code_min", "kvco_code_max"):
            measure.print_figure(f"{name}_ratio", measure.kvco_ratio([[lookup(key) for key in code_keys[name]]]))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    measure.print_figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    main()
