import numpy as np
import pytest

from kimsett import measure


def bands(lower, upper, count=4):
    mid = 3.0e9 * 1.045 ** np.arange(count)
    return np.column_stack((mid * (1 - lower), mid, mid * (1 + upper)))


# kvco across the window

def test_kvco_ratio_of_even_halves_is_one():
    assert measure.kvco_ratio(bands(0.03, 0.03)) == pytest.approx(1.0)


@pytest.mark.parametrize("lower, upper", [(0.045, 0.015), (0.015, 0.045)])
def test_kvco_ratio_reads_either_half_larger(lower, upper):
    table = bands(lower, upper)
    # frequency changes, not fractions of VL or VH: 3 % over 1 % of the mid frequency reads 3
    assert measure.kvco_ratio(table) == pytest.approx(3.0)


@pytest.mark.parametrize("band", [0, 3])
def test_kvco_ratio_finds_the_worst_band(band):
    table = bands(0.02, 0.02)
    mid = table[band][1]
    table[band][0] = mid * (1 - 0.03)
    table[1][2] = table[1][1] * (1 + 0.025)
    assert measure.kvco_ratio(table) == pytest.approx(1.5)


def test_kvco_ratio_rejects_bad_tables():
    table = bands(0.02, 0.02)
    table[2][2] = table[2][1]
    with pytest.raises(ValueError, match=r"rows \[2\]"):
        measure.kvco_ratio(table)
    with pytest.raises(ValueError, match="in Hz"):
        measure.kvco_ratio(bands(0.02, 0.02) / 1e9)
    with pytest.raises(ValueError, match="shape"):
        measure.kvco_ratio(bands(0.02, 0.02)[:, :2])
    table = bands(0.02, 0.02)
    table[1][1] = float("nan")
    with pytest.raises(ValueError, match="non-finite"):
        measure.kvco_ratio(table)


# bypass shift

@pytest.mark.parametrize("order", [1, -1])
def test_bypass_shift_takes_the_largest_magnitude(order):
    normal = np.array([2.0e9, 3.0e9, 4.0e9])
    bypassed = normal * np.array([1.002, 1.0 - order * 0.004, 1.0 + order * 0.003])
    assert measure.bypass_shift_pct(normal, bypassed) == pytest.approx(0.4)


def test_bypass_shift_is_relative_to_bypass_low():
    assert measure.bypass_shift_pct([2.0e9], [2.01e9]) == pytest.approx(0.5)
    assert measure.bypass_shift_pct([2.01e9], [2.0e9]) == pytest.approx(0.01 / 2.01 * 100)


def test_bypass_shift_rejects_bad_input():
    with pytest.raises(ValueError, match="2 frequencies"):
        measure.bypass_shift_pct([2e9, 3e9], [2e9])
    with pytest.raises(ValueError, match="in Hz"):
        measure.bypass_shift_pct([2.0, 3.0], [2.0, 3.0])
    with pytest.raises(ValueError):
        measure.bypass_shift_pct([], [])
    with pytest.raises(ValueError, match="non-finite"):
        measure.bypass_shift_pct([float("nan")], [2e9])


# supported ranges

def test_supported_range_stops_at_the_first_failure_on_each_side():
    x = np.arange(0.10, 0.61, 0.05)
    passing = [False, True, False, True, True, True, True, True, False, True, True]
    assert measure.supported_range(x, passing, 0.35) == pytest.approx((0.25, 0.45))


def test_supported_range_reaches_the_ends():
    x = np.linspace(0.1, 0.6, 11)
    assert measure.supported_range(x, np.ones(11, dtype=bool), 0.33) == pytest.approx((0.1, 0.6))


def test_supported_range_rejects_a_failing_centre_and_bad_input():
    x = np.linspace(0.1, 0.6, 11)
    passing = np.ones(11, dtype=bool)
    passing[5] = False
    with pytest.raises(ValueError, match="next to centre"):
        measure.supported_range(x, passing, 0.37)
    with pytest.raises(ValueError, match="outside"):
        measure.supported_range(x, np.ones(11, dtype=bool), 0.7)
    with pytest.raises(ValueError, match="pass flags"):
        measure.supported_range(x, np.ones(10, dtype=bool), 0.35)
    with pytest.raises(ValueError, match="rise"):
        measure.supported_range(x[::-1], np.ones(11, dtype=bool), 0.35)


def test_tolerance_range_of_a_sloped_current():
    x = np.linspace(0.1, 0.6, 51)
    current = 60e-6 * (1 + 0.24 * (x - 0.35))
    # 5 % of the value at 0.35 V lies 0.208 V either side, and the range ends on the sweep's points
    assert measure.tolerance_range(x, current, 0.35, 0.05) == pytest.approx((0.15, 0.55))
    assert measure.tolerance_range(x, -current, 0.35, 0.05) == pytest.approx((0.15, 0.55))
    assert measure.tolerance_range(x, current, 0.35, 0.025) == pytest.approx((0.25, 0.45))


def test_tolerance_range_rejects_bad_input():
    x = np.linspace(0.1, 0.6, 51)
    with pytest.raises(ValueError, match="fraction"):
        measure.tolerance_range(x, x, 0.35, 5)
    with pytest.raises(ValueError, match="zero"):
        measure.tolerance_range(x, x - 0.35, 0.35, 0.05)
    with pytest.raises(ValueError, match="points"):
        measure.tolerance_range(x, x[:-1], 0.35, 0.05)


# window codes

def test_window_margin_is_the_nearest_edge():
    windows = [(0.20, 0.40), (0.25, 0.45)]
    assert measure.window_margin(windows, 0.18, 0.50) == pytest.approx(0.02)
    assert measure.window_margin(windows, 0.10, 0.47) == pytest.approx(0.02)
    assert measure.window_margin(windows[::-1], 0.22, 0.50) == pytest.approx(-0.02)


def test_window_margin_rejects_bad_windows():
    with pytest.raises(ValueError, match="upper edge"):
        measure.window_margin([(0.4, 0.2)], 0.1, 0.5)
    with pytest.raises(ValueError, match="floor"):
        measure.window_margin([(0.2, 0.4)], 0.5, 0.1)
    with pytest.raises(ValueError, match="pairs"):
        measure.window_margin([0.2, 0.4], 0.1, 0.5)


# comparator decisions

def test_resolved_reads_each_decision():
    t = np.linspace(0, 10e-9, 1001)
    edges = np.array([1e-9, 3.5e-9, 6e-9])
    outp = np.where((t > 1.2e-9) & (t < 3.8e-9), 0.7, 0.0)
    outn = 0.7 - outp
    right = measure.resolved(edges, t, outp, outn, [True, False, False], 0.35, 1.25e-9)
    assert right.tolist() == [True, True, True]
    wrong = measure.resolved(edges, t, outp, outn, [False, False, True], 0.35, 1.25e-9)
    assert wrong.tolist() == [False, True, False]


def test_resolved_fails_a_late_or_undecided_output():
    t = np.linspace(0, 10e-9, 1001)
    edges = np.array([1e-9])
    late = np.where(t > 2.5e-9, 0.7, 0.0)
    assert not measure.resolved(edges, t, late, 0.7 - late, [True], 0.35, 1.25e-9)[0]
    # both outputs high is no decision
    high = np.full(t.size, 0.7)
    assert not measure.resolved(edges, t, high, high, [True], 0.35, 1.25e-9)[0]


def test_resolved_rejects_bad_input():
    t = np.linspace(0, 10e-9, 1001)
    v = np.zeros(t.size)
    with pytest.raises(ValueError, match="outside"):
        measure.resolved([9.5e-9], t, v, v, [True], 0.35, 1.25e-9)
    with pytest.raises(ValueError, match="expected"):
        measure.resolved([1e-9, 2e-9], t, v, v, [True], 0.35, 1.25e-9)
    with pytest.raises(ValueError):
        measure.resolved([1e-9], t[:-1], v, v, [True], 0.35, 1.25e-9)
