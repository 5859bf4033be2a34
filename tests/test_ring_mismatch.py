import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kimsett import measure, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("ring_mismatch_bench", ROOT / "benches" / "ring_mismatch.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 312.5e-12


def phase_edges(delays, cycles=6, period=PERIOD):
    return [k * period / 8 + delays[k] + period * np.arange(cycles) for k in range(8)]


def phase_wave(rise_delays, fall_delays, cycles=6, edge=16e-12, vdd=0.7):
    """Eight trapezoid phases, each rising at k eighths of a cycle plus its delay and falling half a cycle later."""
    t = np.arange(0, cycles * PERIOD, 0.1e-12)
    wave = {"time": t}
    for k in range(8):
        level = np.zeros_like(t)
        for cycle in range(-1, cycles):
            rise = cycle * PERIOD + k * PERIOD / 8 + rise_delays[k]
            fall = cycle * PERIOD + k * PERIOD / 8 + PERIOD / 2 + fall_delays[k]
            level += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - fall) / edge + 0.5, 0, 1)
        wave[f"v(ph{k})"] = vdd * level
    return wave


# spacing of the phases

def test_even_phases_have_no_error():
    errors = measure.spacing_errors(phase_edges([0.0] * 8), 2, 0.1e-9, 1.8e-9)
    assert sorted(errors) == list(range(8))
    for values in errors.values():
        assert values.size >= 2
        assert np.max(np.abs(values)) < 1e-18


def test_a_late_phase_widens_the_spacing_before_it_and_narrows_the_one_after():
    delays = [0.0, 0.0, 1.5e-12, 0.0, 0.0, 0.0, 0.0, 0.0]
    quarter = measure.spacing_errors(phase_edges(delays), 2, 0.1e-9, 1.8e-9)
    assert quarter[0] == pytest.approx(1.5e-12, abs=1e-16)
    assert quarter[2] == pytest.approx(-1.5e-12, abs=1e-16)
    for k in (1, 3, 4, 5, 6, 7):
        assert np.max(np.abs(quarter[k])) < 1e-16
    eighth = measure.spacing_errors(phase_edges(delays), 1, 0.1e-9, 1.8e-9)
    assert eighth[1] == pytest.approx(1.5e-12, abs=1e-16)
    assert eighth[2] == pytest.approx(-1.5e-12, abs=1e-16)
    assert np.max(np.abs(eighth[0])) < 1e-16


def test_the_ideal_follows_the_local_period():
    errors = measure.spacing_errors(phase_edges([0.0] * 8, period=330e-12), 2, 0.1e-9, 1.9e-9)
    assert max(np.max(np.abs(values)) for values in errors.values()) < 1e-18


def test_rising_and_falling_edges_are_judged_apart():
    rise = [0.0, 0.0, 0.0, 0.0, 0.8e-12, 0.0, 0.0, 0.0]
    fall = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -1.2e-12, 0.0]
    found = bench.spacings(phase_wave(rise, fall), 0.7, 0.4e-9, 1.8e-9)
    assert found[("rise", "90")][2] == pytest.approx(0.8e-12, abs=0.01e-12)
    assert found[("rise", "90")][4] == pytest.approx(-0.8e-12, abs=0.01e-12)
    assert found[("rise", "45")][3] == pytest.approx(0.8e-12, abs=0.01e-12)
    assert found[("fall", "90")][4] == pytest.approx(-1.2e-12, abs=0.01e-12)
    assert found[("fall", "90")][6] == pytest.approx(1.2e-12, abs=0.01e-12)
    for k in (0, 1, 3, 5, 6, 7):
        assert np.max(np.abs(found[("rise", "90")][k])) < 0.01e-12
    for k in (0, 1, 2, 3, 5, 7):
        assert np.max(np.abs(found[("fall", "90")][k])) < 0.01e-12


def test_swapped_phases_read_as_a_large_error():
    edges = phase_edges([0.0] * 8)
    edges[1], edges[2] = edges[2], edges[1]
    errors = measure.spacing_errors(edges, 2, 0.1e-9, 1.8e-9)
    assert errors[0] == pytest.approx(-PERIOD / 8, abs=1e-16)


# worst of the cases

def test_worst_error_in_both_orders():
    first = {("seed00", "rise", 3): [0.2e-12, -1.1e-12], ("seed01", "fall", 5): [0.9e-12]}
    second = dict(reversed(list(first.items())))
    assert measure.largest_spacing_error(first) == (("seed00", "rise", 3), -1.1e-12)
    assert measure.largest_spacing_error(second) == (("seed00", "rise", 3), -1.1e-12)
    first = {"a": [1.0e-12], "b": [-1.2e-12, 0.5e-12]}
    second = {"b": [-1.2e-12, 0.5e-12], "a": [1.0e-12]}
    assert measure.largest_spacing_error(first) == ("b", -1.2e-12)
    assert measure.largest_spacing_error(second) == ("b", -1.2e-12)


# missing or garbled input

def test_seven_phases_fail():
    with pytest.raises(ValueError, match="8 are needed"):
        measure.spacing_errors(phase_edges([0.0] * 8)[:7], 2, 0.1e-9, 1.8e-9)


def test_a_missing_edge_fails():
    edges = phase_edges([0.0] * 8)
    edges[2] = np.delete(edges[2], 3)
    with pytest.raises(ValueError):
        measure.spacing_errors(edges, 2, 0.1e-9, 1.8e-9)
    edges = phase_edges([0.0] * 8)
    edges[0] = np.delete(edges[0], 3)
    with pytest.raises(ValueError, match="missing"):
        measure.spacing_errors(edges, 2, 0.1e-9, 1.8e-9)


def test_garbled_edges_fail():
    edges = phase_edges([0.0] * 8)
    edges[5] = edges[5].copy()
    edges[5][2] = np.nan
    with pytest.raises(ValueError):
        measure.spacing_errors(edges, 2, 0.1e-9, 1.8e-9)
    with pytest.raises(ValueError):
        measure.spacing_errors(phase_edges([0.0] * 8), 0, 0.1e-9, 1.8e-9)
    with pytest.raises(ValueError, match="whole cycles"):
        measure.spacing_errors(phase_edges([0.0] * 8), 2, 1.5e-9, 1.8e-9)
    with pytest.raises(ValueError):
        measure.largest_spacing_error({"a": [np.nan]})


def test_a_phase_record_without_every_phase_fails():
    with pytest.raises(spice.SpiceError, match=r"v\(ph7\)"):
        bench.read_phases(CASES / "ring_phases_missing.dat")
    with pytest.raises(spice.SpiceError):
        bench.read_phases(CASES / "ring_phases_garbled.dat")
