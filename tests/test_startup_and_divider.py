import numpy as np
import pytest

from kimsett import measure

STEP = 1e-12


def ring_start(t, start=20e-9, period=1e-9, pulse_at=1e-9):
    # supply ramping from 0.15 to 0.35 V, one lone pulse, then a steady oscillation from start
    supply = 0.15 + 0.2 * np.clip(t / 40e-9, 0, 1)
    phase = np.mod(t - start, period) / period
    wave = np.where(phase < 0.5, 1.0, 0.0)
    wave[t < start] = 0.0
    wave[(t > pulse_at) & (t < pulse_at + 0.3e-9)] = 1.0
    return wave * supply, supply


def divided(t, ratio, period=0.25e-9, missing=None):
    # fast clock and an fb that rises on every ratio-th fast edge, 30 ps later
    fast = np.where(np.mod(t, period) < period / 2, 0.7, 0.0)
    edges = np.arange(0, t[-1], period)
    fb_edges = edges[::ratio] + 30e-12
    if missing is not None:
        fb_edges = np.delete(fb_edges, missing)
    slow = np.zeros_like(t)
    for rise in fb_edges:
        slow[(t >= rise) & (t < rise + period)] = 0.7
    return fast, slow


# full-swing start

def test_full_swing_start_skips_lone_pulse():
    t = np.arange(0, 40e-9, STEP)
    v, supply = ring_start(t)
    start = measure.full_swing_start(t, v, supply, 0.0)
    assert start == pytest.approx(20e-9, abs=2e-12)


def test_full_swing_start_takes_rising_edge():
    t = np.arange(0, 40e-9, STEP)
    v, supply = ring_start(t, start=20.3e-9)
    # the falling edge lies half a period away, at 20.8 ns
    assert measure.full_swing_start(t, v, supply, 0.0) == pytest.approx(20.3e-9, abs=2e-12)


def test_full_swing_start_none_for_half_swing():
    t = np.arange(0, 40e-9, STEP)
    v, supply = ring_start(t)
    assert measure.full_swing_start(t, 0.1 * supply + 0.5 * v, supply, 0.0) is None
    assert measure.full_swing_start(t, 0.5 * supply, supply, 0.0) is None


def test_full_swing_start_rejects_bad_input():
    t = np.arange(0, 40e-9, STEP)
    v, supply = ring_start(t)
    with pytest.raises(ValueError):
        measure.full_swing_start(t, v[:-1], supply, 0.0)
    with pytest.raises(ValueError, match="outside"):
        measure.full_swing_start(t, v, supply, 50e-9)
    with pytest.raises(ValueError, match="positive"):
        measure.full_swing_start(t, v, supply - 0.2, 0.0)
    v[10] = float("nan")
    with pytest.raises(ValueError):
        measure.full_swing_start(t, v, supply, 0.0)


# frequency error after enable

def test_frequency_error_known_answer():
    assert measure.frequency_error_pct(1.47e9, 1.5e9) == pytest.approx(2.0)
    assert measure.frequency_error_pct(1.5e9, 1.5e9) == 0.0


def test_frequency_error_either_sign_reads_the_same():
    assert measure.frequency_error_pct(1.53e9, 1.5e9) == pytest.approx(2.0)
    assert measure.frequency_error_pct(1.5e9 * 0.995, 1.5e9) == pytest.approx(0.5)


def test_frequency_error_is_relative_to_the_reference():
    assert measure.frequency_error_pct(1.5e9, 1.47e9) == pytest.approx(100 * 0.03 / 1.47)
    assert measure.frequency_error_pct(3.0e9, 1.5e9) == pytest.approx(100)


@pytest.mark.parametrize("frequency, reference", [
    (None, 1.5e9),
    (1.5e9, None),
    (float("nan"), 1.5e9),
    (1.5e9, 0.0),
    (1.47, 1.5),
])
def test_frequency_error_refuses_missing_or_bad_input(frequency, reference):
    with pytest.raises(ValueError):
        measure.frequency_error_pct(frequency, reference)


# counts

@pytest.mark.parametrize("ratio", [6, 7, 8, 9])
def test_counts_of_each_ratio(ratio):
    t = np.arange(0, 30e-9, STEP)
    fast, slow = divided(t, ratio)
    counts = measure.cycles_per_period(t, fast, slow, 0.35, 0.0)
    assert measure.counts_hold(counts, ratio, 8)
    assert not measure.counts_hold(counts, ratio + 1, 8)
    assert not measure.counts_hold(counts, ratio - 1, 8)


def test_counts_catch_a_lost_fb_edge():
    t = np.arange(0, 30e-9, STEP)
    fast, slow = divided(t, 8, missing=5)
    counts = measure.cycles_per_period(t, fast, slow, 0.35, 0.0)
    assert 16 in counts
    assert not measure.counts_hold(counts, 8, 8)


def test_counts_hold_needs_enough_periods():
    assert measure.counts_hold([8] * 8, 8, 8)
    assert not measure.counts_hold([8] * 7, 8, 8)
    assert not measure.counts_hold([8, 8, 8, 9, 8, 8, 8, 8], 8, 8)


def test_counts_hold_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.counts_hold([], 8, 8)
    with pytest.raises(ValueError, match="whole"):
        measure.counts_hold([8, 7.5, 8], 8, 1)
    with pytest.raises(ValueError):
        measure.counts_hold([8, float("nan")], 8, 1)
    with pytest.raises(ValueError):
        measure.counts_hold([8, 8], 0, 1)


# search and worst

def test_highest_passing_bisects_to_the_grid():
    trials = []

    def passes(value):
        trials.append(value)
        return value <= 1.3

    assert measure.highest_passing(passes, 1.0, 2.0, 3) == pytest.approx(1.25)
    assert trials == [1.0, 2.0, 1.5, 1.25, 1.375]


def test_highest_passing_stops_when_high_passes():
    trials = []

    def passes(value):
        trials.append(value)
        return True

    assert measure.highest_passing(passes, 1.0, 2.0, 3) == 2.0
    assert trials == [1.0, 2.0]


def test_highest_passing_rejects_bad_search():
    with pytest.raises(ValueError, match="low end"):
        measure.highest_passing(lambda value: value >= 1.5, 1.0, 2.0, 3)
    with pytest.raises(ValueError):
        measure.highest_passing(lambda value: True, 2.0, 1.0, 3)
    with pytest.raises(ValueError):
        measure.highest_passing(lambda value: True, 1.0, 2.0, 0)


@pytest.mark.parametrize("order", [(6, 7, 8, 9), (9, 8, 7, 6)])
def test_worst_entry_in_either_order(order):
    margins = {6: 80.0, 7: 31.5, 8: 55.0, 9: 42.0}
    assert measure.worst_entry({ratio: margins[ratio] for ratio in order}) == (7, 31.5)


def test_worst_entry_rejects_bad_values():
    with pytest.raises(ValueError):
        measure.worst_entry({})
    with pytest.raises(ValueError):
        measure.worst_entry({6: 10.0, 7: float("nan")})
