import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kimsett import measure

CASES = Path(__file__).resolve().parent / "cases"
STEP_FILE = CASES / "model_step_round.txt"
PERIOD = 2.5e-9
STEP_EDGE = 4
CYCLES = 300
# tests/cases/model_step_round.txt: 50 uA, 0.8 GHz/V, 7 kohm, 9 pF, locked at 0.35 V with the
# pump's 2 ps offset less 0.5 ps of leakage
PUMP, GAIN, DIVIDE, R, C1 = 50e-6, 0.8e9, 8, 7e3, 9e-12
LOCK_VCTRL = 0.35
STATIC = 1.5e-12
# C2 and the sampling move the continuous-time answer by under 10 %
TOLERANCE = 0.15


def run(binary, params, *arguments):
    command = [binary, f"+params={params}", "+scenario=step", *arguments]
    return subprocess.run(command, capture_output=True, text=True)


def step_edges(binary, kind):
    result = run(binary, STEP_FILE, f"+step={kind}", "+band=16", f"+vctrl={LOCK_VCTRL}", f"+vint={LOCK_VCTRL}",
                 f"+offset_ps={STATIC * 1e12}", f"+edge={STEP_EDGE}", f"+cycles={CYCLES}")
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise SystemExit(f"FAIL: the {kind} step did not run:\n{(result.stdout + result.stderr)[-1500:]}")
    edges = {"reference_edge": [], "fb_edge": []}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in edges:
            edges[words[0]].append(float(words[1]) * 1e-12)
    return np.array(edges["reference_edge"]), np.array(edges["fb_edge"])


def second_order(response):
    natural = math.sqrt(PUMP * GAIN / (DIVIDE * C1))
    damping = R * C1 * natural / 2
    damped = natural * math.sqrt(1 - damping ** 2)
    t = np.linspace(0, CYCLES * PERIOD, 200001)
    return t, response(t, damping * natural, damped, damping)


failures = []


def check(what, value, expected, tolerance):
    verdict = abs(value - expected) <= tolerance
    print(f"{'pass' if verdict else 'FAIL'}: {what} = {value:.6g}, expected {expected:.6g} within {tolerance:.3g}")
    if not verdict:
        failures.append(what)


def main():
    binary = sys.argv[1]

    # phase step
    ref, fb = step_edges(binary, "phase")
    check("reference edges", ref.size, CYCLES, 0)
    check("offset before the step, ps", np.max(np.abs(fb[:STEP_EDGE] - ref[:STEP_EDGE] - STATIC)) * 1e12, 0, 0.02)
    check("period into the step edge, ns", (ref[STEP_EDGE] - ref[STEP_EDGE - 1]) * 1e9, 2.45, 1e-6)
    figures = measure.phase_step_figures(ref, fb, STEP_EDGE, 50e-12)
    t, error = second_order(lambda t, decay, damped, damping: 50e-12 * np.exp(-decay * t) * (
        np.cos(damped * t) - damping / math.sqrt(1 - damping ** 2) * np.sin(damped * t)))
    overshoot = -error.min()
    settling, _ = measure.settling_time(t, error, 0, 5e-12)
    check("phase step overshoot, ps", figures["peak"] * 1e12, overshoot * 1e12, TOLERANCE * overshoot * 1e12)
    check("phase step settling, ns", figures["settling"] * 1e9, settling * 1e9, TOLERANCE * settling * 1e9)

    # frequency step, 400 to 401 MHz
    ref, fb = step_edges(binary, "frequency")
    check("periods after the step, ns", np.ptp(np.diff(ref[STEP_EDGE - 1:])) * 1e9, 0, 2e-6)
    check("period after the step, ns", (ref[-1] - ref[-2]) * 1e9, 2.5 / 1.0025, 1e-6)
    figures = measure.frequency_step_figures(ref, fb, STEP_EDGE, 400e6, 401e6)
    t, error = second_order(lambda t, decay, damped, damping: 0.0025 / damped * np.exp(-decay * t) * np.sin(damped * t))
    check("frequency step peak, ps", figures["peak"] * 1e12, error.max() * 1e12, TOLERANCE * error.max() * 1e12)
    check("frequency step settled", figures["settled"], True, 0)

    # a step outside the step set's band, and a full set, must stop the model
    for what, arguments in (("another band", [STEP_FILE, "+step=phase", "+band=15"]),
                            ("a full parameter set", [CASES / "model_round.txt", "+step=phase", "+band=16"])):
        result = run(binary, *arguments, f"+vctrl={LOCK_VCTRL}", f"+vint={LOCK_VCTRL}", "+offset_ps=1.5", "+edge=4",
                     "+cycles=20")
        stopped = result.returncode != 0 and "fatal" in (result.stdout + result.stderr).lower()
        print(f"{'pass' if stopped else 'FAIL'}: the step scenario on {what} stopped the model")
        if not stopped:
            failures.append(what)

    print(f"{len(failures)} failed")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
