import sys
from pathlib import Path

import numpy as np
import pytest

from kimsett import kickback

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

EDGE = 3e-9
HALF = 1.25e-9
TAP = 0.4275


def reference(dip=3.2e-3, rebound=0.9e-3, recovery=0.6e-9, points=20001):
    """A window edge that sits rebound above its tap, drops by dip 40 ps after the clock edge and
    recovers towards the tap."""
    t = np.linspace(0, 5e-9, points)
    level = np.full_like(t, TAP + rebound)
    after = t >= EDGE + 40e-12
    elapsed = t[after] - EDGE - 40e-12
    level[after] = TAP + (rebound - dip) * np.exp(-elapsed / recovery)
    return t, level


def output(delay, rising=True, points=20001, vdd=0.665):
    t = np.linspace(0, 5e-9, points)
    edge = np.clip((t - EDGE - delay) / 20e-12 + 0.5, 0, 1) * vdd
    return t, edge if rising else vdd - edge


# dip

def test_dip_is_the_drop_from_the_value_at_the_edge():
    t, upper = reference()
    assert kickback.reference_dip(t, upper, EDGE, HALF) == pytest.approx(3.2e-3, abs=2e-6)


def test_dip_of_a_rise_is_zero():
    t, upper = reference(dip=-1e-3, rebound=0.0)
    assert kickback.reference_dip(t, upper, EDGE, HALF) == pytest.approx(0.0, abs=1e-9)


def test_dip_ignores_a_drop_before_the_edge():
    t, upper = reference()
    upper[(t > 1e-9) & (t < 1.2e-9)] -= 10e-3
    assert kickback.reference_dip(t, upper, EDGE, HALF) == pytest.approx(3.2e-3, abs=2e-6)


def test_dip_rejects_bad_records():
    t, upper = reference()
    with pytest.raises(ValueError, match="outside"):
        kickback.reference_dip(t, upper, 4.5e-9, HALF)
    with pytest.raises(ValueError, match="samples"):
        kickback.reference_dip(t, upper[:-1], EDGE, HALF)
    with pytest.raises(ValueError, match="increase"):
        kickback.reference_dip(t[::-1], upper, EDGE, HALF)
    upper[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        kickback.reference_dip(t, upper, EDGE, HALF)


# offset above the tap

def test_offset_is_the_mean_above_the_tap_before_the_edge():
    t, upper = reference(rebound=0.9e-3)
    tap = np.full_like(t, TAP)
    assert kickback.tap_offset(t, upper, tap, EDGE, HALF / 2) == pytest.approx(0.9e-3, abs=1e-7)


def test_offset_below_the_tap_reads_negative():
    t, upper = reference(rebound=-0.4e-3)
    tap = np.full_like(t, TAP)
    assert kickback.tap_offset(t, upper, tap, EDGE, HALF / 2) == pytest.approx(-0.4e-3, abs=1e-7)


def test_offset_averages_over_its_span():
    t = np.linspace(0, 5e-9, 20001)
    tap = np.full_like(t, TAP)
    # 1 mV for the first half of the span and 0 for the second half
    upper = TAP + np.where(t < EDGE - 0.25e-9, 1e-3, 0.0)
    assert kickback.tap_offset(t, upper, tap, EDGE, 0.5e-9) == pytest.approx(0.5e-3, abs=2e-6)


def test_offset_rejects_bad_records():
    t, upper = reference()
    tap = np.full_like(t, TAP)
    with pytest.raises(ValueError, match="outside"):
        kickback.tap_offset(t, upper, tap, 0.1e-9, HALF)
    with pytest.raises(ValueError, match="samples"):
        kickback.tap_offset(t, upper, tap[:10], EDGE, HALF)
    with pytest.raises(ValueError, match="no interval"):
        kickback.tap_offset(t, upper, tap, EDGE, 0.0)


# decision time

@pytest.mark.parametrize("delay", [54e-12, 459e-12])
def test_decision_time_is_measured_from_the_edge(delay):
    t, out = output(delay)
    assert kickback.decision_time(t, out, 0.3325, EDGE, HALF) == pytest.approx(delay, abs=0.5e-12)


def test_decision_time_of_a_falling_output():
    t, out = output(120e-12, rising=False)
    assert kickback.decision_time(t, out, 0.3325, EDGE, HALF, rising=False) == pytest.approx(120e-12, abs=0.5e-12)
    assert kickback.decision_time(t, out, 0.3325, EDGE, HALF, rising=True) is None


def test_no_decision_within_the_span_is_none():
    t, out = output(2e-9)
    assert kickback.decision_time(t, out, 0.3325, EDGE, HALF) is None


def test_decision_time_rejects_bad_records():
    t, out = output(100e-12)
    with pytest.raises(ValueError, match="outside"):
        kickback.decision_time(t, out, 0.3325, 4.9e-9, HALF)
    out[5] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        kickback.decision_time(t, out, 0.3325, EDGE, HALF)
    with pytest.raises(ValueError, match="one-dimensional"):
        kickback.decision_time(t, np.ones((2, t.size)), 0.3325, EDGE, HALF)


# bisection

def test_bisection_brackets_the_trip_point():
    trip = 0.3217e-3
    calls = []

    def decide(beyond):
        calls.append(beyond)
        return beyond > trip

    below, above = kickback.bisect(decide, -3e-3, 3e-3, 12)
    assert len(calls) == 12
    assert below < trip < above
    assert above - below == pytest.approx(6e-3 / 2 ** 12)


def test_bisection_keeps_the_direction_of_the_decision():
    # a decision that falls with x is beyond the trip point on the wrong side, so its bracket
    # ends on an end of the range and the bisection fails
    with pytest.raises(ValueError, match="every decision was"):
        kickback.bisect(lambda beyond: beyond < 0.5e-3, -3e-3, 3e-3, 8)


@pytest.mark.parametrize("trip, message", [(-5e-3, "below"), (5e-3, "above")])
def test_bisection_fails_when_the_trip_point_is_outside(trip, message):
    with pytest.raises(ValueError, match=message):
        kickback.bisect(lambda beyond: beyond > trip, -3e-3, 3e-3, 10)


def test_bisection_rejects_bad_input():
    with pytest.raises(ValueError, match="no bracket"):
        kickback.bisect(lambda beyond: True, 3e-3, -3e-3, 10)
    with pytest.raises(ValueError, match="whole count"):
        kickback.bisect(lambda beyond: beyond > 0, -3e-3, 3e-3, 0)
    with pytest.raises(ValueError, match="not True or False"):
        kickback.bisect(lambda beyond: None, -3e-3, 3e-3, 4)


# worst run

@pytest.mark.parametrize("values, key", [({"high": 0.42e-3, "low": 0.17e-3}, "high"),
                                         ({"high": 0.17e-3, "low": 0.42e-3}, "low")])
def test_largest_picks_the_worst_in_either_order(values, key):
    assert kickback.largest(values) == (key, pytest.approx(0.42e-3))


def test_largest_rejects_empty_and_garbled_values():
    with pytest.raises(ValueError, match="no values"):
        kickback.largest({})
    with pytest.raises(ValueError, match="not finite"):
        kickback.largest({"high": float("nan"), "low": 1e-3})
    with pytest.raises(ValueError):
        kickback.largest({"high": "garbled"})


# the settling run's latch aid sits in the decks, on nodes that the cells have

def cell_lines(name):
    path = Path(__file__).resolve().parent.parent / "circuits" / f"{name}.sp"
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def test_strongarm_cell_has_no_capacitor_but_its_wire_loads():
    capacitors = [fields for fields in cell_lines("strongarm") if fields[0][0].lower() == "c"]
    assert capacitors
    assert all(fields[0].lower().startswith("cw") and fields[3] == "{wire_cap}" for fields in capacitors)


def test_settling_aid_lands_on_both_latches_of_the_window_comparator():
    aids = [line.split() for line in loop.settling_aids("xwindow").splitlines()]
    instances = {fields[0].lower(): fields for fields in cell_lines("window_comparator")
                 if fields[0].lower().startswith("x")}
    nodes = {node for fields in cell_lines("strongarm") for node in fields[1:5] if not fields[0].startswith(".")}
    assert len(aids) == 2
    for name, first, second, value in aids:
        window, instance, node = first.split(".")
        assert window == "xwindow" and instances[instance][-1] == "strongarm"
        assert second == f"{window}.{instance}.latp" and node == "latn"
        assert {"latn", "latp"} <= nodes
        assert value == loop.SETTLING_LATCH_AID
    assert {first.split(".")[1] for _, first, _, _ in aids} == {"xhigh", "xlow"}
