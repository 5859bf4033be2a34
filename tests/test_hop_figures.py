import numpy as np
import pytest

from kimsett import measure

CHANGE = 2e-6
END = 14e-6
LEVEL = 1.8e-3
STEP = 80e-6


def record(shape, points=140001):
    t = np.linspace(0, END, points)
    return t, LEVEL + STEP * shape(t - CHANGE)


def linear(duration, start=0.0):
    return lambda x: np.clip((x - start) / duration, 0, 1)


# known answers

def test_linear_four_microseconds_after_a_delay():
    t, current = record(linear(4e-6, start=0.3e-6))
    figures = measure.hop_figures(t, current, CHANGE, END)
    assert figures["delay"] == pytest.approx(0.38e-6, abs=0.02e-6)
    assert figures["rise"] == pytest.approx(3.2e-6, rel=0.01)
    assert figures["full"] == pytest.approx(3.9e-6, rel=0.01)
    assert figures["slope_ratio"] == pytest.approx(1.0, rel=0.02)
    assert figures["step"] == pytest.approx(STEP, rel=1e-3)


def test_falling_step_gives_the_same_times():
    t, current = record(lambda x: -linear(2e-6, start=0.1e-6)(x))
    figures = measure.hop_figures(t, current, CHANGE, END)
    assert figures["step"] == pytest.approx(-STEP, rel=1e-3)
    assert figures["delay"] == pytest.approx(0.14e-6, abs=0.02e-6)
    assert figures["rise"] == pytest.approx(1.6e-6, rel=0.02)
    assert figures["slope_ratio"] == pytest.approx(2.0, rel=0.03)


def test_tanh_ramp():
    tau = 1.5e-6
    t, current = record(lambda x: np.where(x < 0, 0, 0.5 * (1 + np.tanh((x - 4e-6) / tau))))
    figures = measure.hop_figures(t, current, CHANGE, END)
    # rise 2*atanh(0.8)*tau, peak slope step/(2*tau)
    assert figures["rise"] == pytest.approx(2 * np.arctanh(0.8) * tau, rel=0.02)
    assert figures["slope_ratio"] == pytest.approx(4e-6 / (2 * tau), rel=0.02)


def test_jump_at_the_change_counts_in_the_slope():
    t, current = record(lambda x: np.where(x < 0, 0, 0.1 + 0.9 * np.clip(x / 4e-6, 0, 1)))
    figures = measure.hop_figures(t, current, CHANGE, END)
    assert figures["delay"] < 0.01e-6
    # 10 % in the first bin and 2.5 % in the next two bins over two bins
    assert figures["slope_ratio"] > 2.0


def test_short_bins_time_a_fast_switch():
    t = np.linspace(0, 300e-9, 30001)
    current = LEVEL + STEP * np.clip((t - 150e-9) / 10e-9, 0, 1)
    figures = measure.hop_figures(t, current, 150e-9, 300e-9, bin_width=1e-9, linear_ramp=20e-9)
    assert figures["full"] == pytest.approx(9e-9, abs=1e-9)
    assert figures["slope_ratio"] == pytest.approx(2.0, rel=0.05)


def test_ripple_drops_out():
    t, current = record(linear(4e-6))
    current = current + 0.3e-3 * np.sin(2 * np.pi * 10e9 * t)
    figures = measure.hop_figures(t, current, CHANGE, END)
    assert figures["rise"] == pytest.approx(3.2e-6, rel=0.02)
    assert figures["slope_ratio"] == pytest.approx(1.0, rel=0.05)


# input that cannot be judged

def test_unsettled_end_fails():
    t, current = record(linear(12e-6))
    with pytest.raises(ValueError, match="not settled"):
        measure.hop_figures(t, current, CHANGE, END)


def test_moving_start_fails():
    t, current = record(linear(4e-6))
    current = current + 20e-6 * np.clip(t / 2e-6, 0, 1)
    with pytest.raises(ValueError, match="before the change"):
        measure.hop_figures(t, current, CHANGE, END)


@pytest.mark.parametrize("change, end", [(0.5e-6, END), (CHANGE, 20e-6), (CHANGE, 2.5e-6)])
def test_record_too_short_fails(change, end):
    t, current = record(linear(4e-6))
    with pytest.raises(ValueError):
        measure.hop_figures(t, current, change, end)


def test_flat_missing_and_garbled_fail():
    t, current = record(linear(4e-6))
    with pytest.raises(ValueError, match="does not step"):
        measure.hop_figures(t, np.full_like(t, LEVEL), CHANGE, END)
    with pytest.raises(ValueError):
        measure.hop_figures([], [], CHANGE, END)
    with pytest.raises(ValueError):
        measure.hop_figures(t, current[:-1], CHANGE, END)
    garbled = current.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError):
        measure.hop_figures(t, garbled, CHANGE, END)
    with pytest.raises(ValueError):
        measure.hop_figures(t[::-1], current, CHANGE, END)


# ring load line

def test_load_line_known_answer_in_any_order():
    vring = np.array([0.40, 0.41, 0.42])
    current = 0.02 * (vring - 0.31)
    for order in ([0, 1, 2], [2, 0, 1]):
        conductance, knee, miss = measure.load_line(vring[order], current[order])
        assert conductance == pytest.approx(0.02, rel=1e-9)
        assert knee == pytest.approx(0.31, rel=1e-9)
        assert miss < 1e-9


def test_load_line_reports_its_miss():
    conductance, _, miss = measure.load_line([0.40, 0.41, 0.42], [1.8e-3, 2.0e-3, 2.3e-3])
    # the line through 1.783, 2.033 and 2.283 mA misses the middle run by 1/30 mA
    assert conductance == pytest.approx(0.025, rel=1e-6)
    assert miss == pytest.approx(1 / 60, rel=1e-3)


@pytest.mark.parametrize("vrings, currents", [
    ([0.41], [2e-3]),
    ([0.41, 0.41], [2e-3, 2.1e-3]),
    ([0.40, 0.42], [2.1e-3, 2.0e-3]),
    ([0.40, 0.42], [2e-3]),
    ([0.40, float("nan")], [2e-3, 2.1e-3]),
    ([0.40, 0.42], [-2e-3, 2.1e-3]),
])
def test_load_line_rejects_bad_runs(vrings, currents):
    with pytest.raises(ValueError):
        measure.load_line(vrings, currents)
