"""Logic bench: the band logic driven through APB around the real-number model of each corner,
and the Icarus reset test."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import measure, spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kimsett.limits.toml"
PARAMS = ROOT / "model" / "params"
CORNERS = ("tt", "ss", "ff")
BANDS = 32
SWEEP_STEP = 0.25
WINDOW_STEP = 0.5
WINDOW_EXTREMES = ("lowest", "highest")
BEYOND_STEPS = (0.25, 2.0)
MISSING_POSITION = 16.0
# each case holds one of the machine's ngspice slots while it runs
PARALLEL = spice.SLOTS
SHOWN_FAILURES = 40

FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")
WANTED = {
    "sweep": ("failures", "lock_time_us"),
    "window": ("failures", "lock_time_us"),
    "unreachable": ("failures", "search_failed", "ever_locked"),
    "missing": ("failures", "lock_time_us", "missing_pclk_cycles"),
    "divide": ("failures",),
}


class ParseError(ValueError):
    """Output of a logic bench run that is garbled or incomplete."""


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ParseError(f"{name} = {text!r} is not a number")
    if not math.isfinite(value):
        raise ParseError(f"{name} = {text!r} is not finite")
    return value


def parse_figures(text, wanted):
    """{name: value} of every wanted figure in text, each given exactly once as "name = number"."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        name = next((name for name in wanted if re.match(rf"{name}\b", line)), None)
        if name is None:
            continue
        match = FIGURE.match(line)
        if match is None or match.group("name") != name:
            raise ParseError(f"garbled line {line!r}")
        if name in figures:
            raise ParseError(f"{name} is given twice")
        figures[name] = _number(name, match.group("value"))
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ParseError(f"no {', '.join(missing)} in the output")
    return figures


def parse_case(text, kind):
    """Figures and failed checks of one case; the failure count must match the FAIL lines."""
    if kind not in WANTED:
        raise ParseError(f"unknown case kind {kind}")
    figures = parse_figures(text, WANTED[kind])
    failed = [line.strip()[len("FAIL: "):] for line in text.splitlines() if line.strip().startswith("FAIL: ")]
    count = figures["failures"]
    if count != int(count) or count < 0:
        raise ParseError(f"failures = {count:g} is not a count")
    if int(count) != len(failed):
        raise ParseError(f"failures = {count:g}, but {len(failed)} FAIL lines")
    for name in ("search_failed", "ever_locked"):
        if name in figures and figures[name] not in (0, 1):
            raise ParseError(f"{name} = {figures[name]:g} is not 0 or 1")
    return figures, failed


def unreachable_flagged(results):
    """1 when every unreachable case ended with search_failed and never locked."""
    cases = [figures for kind, figures in results if kind == "unreachable"]
    if not cases:
        raise ValueError("no unreachable case was run")
    return int(all(figures["search_failed"] == 1 and figures["ever_locked"] == 0 for figures in cases))


def corner_temperatures():
    corners = {entry["name"]: float(entry["temp"]) for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SystemExit(f"{LIMITS} has no corner {', '.join(missing)}")
    return {name: corners[name] for name in CORNERS}


def cases(temperatures):
    """(name, kind, plusargs) of every case."""
    found = []
    for corner, temperature in temperatures.items():
        common = [f"+params={PARAMS / (corner + '.txt')}", f"+temp={temperature:g}"]
        for k in range(int((BANDS - 1) / SWEEP_STEP) + 1):
            position = k * SWEEP_STEP
            found.append((f"{corner} sweep {position:g}", "sweep", common + ["+case=sweep", f"+position={position:g}"]))
        for extreme in WINDOW_EXTREMES:
            for k in range(int((BANDS - 1) / WINDOW_STEP) + 1):
                position = k * WINDOW_STEP
                found.append((f"{corner} window {extreme} {position:g}", "window",
                              common + ["+case=window", f"+extreme={extreme}", f"+position={position:g}"]))
        for above in (1, 0):
            for beyond in BEYOND_STEPS:
                side = "above" if above else "below"
                found.append((f"{corner} unreachable {side} {beyond:g}", "unreachable",
                              common + ["+case=unreachable", f"+above={above}", f"+beyond={beyond:g}"]))
        found.append((f"{corner} missing reference", "missing",
                      common + ["+case=missing", f"+position={MISSING_POSITION:g}"]))
        found.append((f"{corner} divide change", "divide", common + ["+case=divide"]))
    return found


def build(folder):
    result = subprocess.run(["make", "-s", "-f", "Makefile", "-f", "tests/logic/logic.mk", "logic-model",
                             f"LOGIC_BUILD={folder / 'verilator'}"], cwd=ROOT, capture_output=True, text=True)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    built = folder / "verilator" / "kimsett_logic"
    if result.returncode != 0 or not built.is_file():
        raise SystemExit(f"the logic bench did not build (log in {folder / 'verilator.log'}):\n"
                         f"{result.stderr[-2000:]}")

    # the object files take about 150 MB, so only the binary is kept
    binary = folder / "kimsett_logic"
    built.replace(binary)
    shutil.rmtree(folder / "verilator")
    return binary


def reset_test(folder):
    """reset_unknowns from the Icarus reset test, which fails its make target when it is not 0."""
    result = subprocess.run(["make", "-s", "rtl-reset", f"RTL_BUILD={folder / 'rtl'}"], cwd=ROOT,
                            capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    try:
        unknowns = parse_figures(result.stdout, ("reset_unknowns",))["reset_unknowns"]
    except ParseError as error:
        raise SystemExit(f"the reset test gave no figure ({error}, log in {folder / 'reset.log'})")
    if result.returncode != 0 and unknowns == 0:
        raise SystemExit(f"the reset test failed with no unknown output (log in {folder / 'reset.log'})")
    return unknowns


def run_case(binary, folder, case):
    name, kind, plusargs = case
    with spice.slot():
        result = subprocess.run([str(binary), *plusargs], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "$finish" not in output:
        raise SystemExit(f"case {name} did not run to its end:\n{output[-1500:]}")
    try:
        figures, failed = parse_case(result.stdout, kind)
    except ParseError as error:
        raise SystemExit(f"case {name}: {error}")
    return name, kind, figures, failed, output


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("not run by signoff: SIGNOFF_DIR is not set")
    temperatures = corner_temperatures()
    for corner in temperatures:
        if not (PARAMS / f"{corner}.txt").is_file():
            raise SystemExit(f"{PARAMS / (corner + '.txt')} does not exist; make model_params writes it")

    with ThreadPoolExecutor(2) as pool:
        reset = pool.submit(reset_test, folder)
        binary = build(folder)
        unknowns = reset.result()
    with ThreadPoolExecutor(PARALLEL) as pool:
        outcomes = list(pool.map(lambda case: run_case(binary, folder, case), cases(temperatures)))
    with open(folder / "cases.log", "w") as log:
        for name, _, _, _, output in outcomes:
            log.write(f"== {name}\n{output}\n")

    # summary by corner and kind
    failed = [(name, line) for name, _, _, lines, _ in outcomes for line in lines]
    for corner in temperatures:
        for kind in WANTED:
            chosen = [(figures, lines) for name, k, figures, lines, _ in outcomes
                      if k == kind and name.startswith(corner + " ")]
            times = [figures["lock_time_us"] for figures, _ in chosen if "lock_time_us" in figures]
            slowest = f", slowest lock {max(times):.2f} us" if times else ""
            print(f"{corner} {kind}: cases {len(chosen)}, failed checks {sum(len(lines) for _, lines in chosen)}"
                  f"{slowest}")
    for name, line in failed[:SHOWN_FAILURES]:
        print(f"FAIL {name}: {line}")
    if len(failed) > SHOWN_FAILURES:
        print(f"... {len(failed) - SHOWN_FAILURES} more failed checks in {folder / 'cases.log'}")

    measure.print_figure("cases", len(outcomes))
    measure.print_figure("failures", len(failed))
    measure.print_figure("unreachable_flagged",
                         unreachable_flagged([(kind, figures) for _, kind, figures, _, _ in outcomes]))
    measure.print_figure("reset_unknowns", unknowns)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    measure.print_figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    main()
