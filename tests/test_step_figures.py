import math

import numpy as np
import pytest
from scipy.optimize import brentq

from kimsett import measure

PERIOD = 2.5e-9
STEP = 50e-12
STEP_INDEX = 4
# A decaying cosine whose first negative extremum, at (pi - atan(sigma/omega))/omega, falls on
# reference edge 36 after the step: omega*t = 0.9*pi there.
OMEGA = 2 * math.pi * 5e6
SIGMA = OMEGA * math.tan(math.pi / 10)
PEAK_AT = 36 * PERIOD


def phase_response(t):
    return STEP * np.exp(-SIGMA * t) * np.cos(OMEGA * t)


def phase_step_edges(cycles=200, static=1.5e-12, response=phase_response, step=STEP):
    k = np.arange(cycles)
    ref = 1e-9 + k * PERIOD - np.where(k >= STEP_INDEX, step, 0.0)
    after = np.clip(k - STEP_INDEX, 0, None) * PERIOD
    fb = ref + static + np.where(k >= STEP_INDEX, response(after), 0.0)
    return ref, fb


def last_crossing(function, level, start, stop):
    # the last time at which |function| reaches level, from a fine scan and a root search
    grid = np.linspace(start, stop, 200001)
    outside = np.flatnonzero(np.abs(function(grid)) > level)
    k = outside[-1]
    side = np.sign(function(grid[k]))
    return brentq(lambda t: function(t) - side * level, grid[k], grid[k + 1])


# settling time

def test_settling_time_interpolates_on_the_band_edge():
    assert measure.settling_time([0, 1, 2, 3], [10, 6, 4, 3], 0, 5) == (pytest.approx(1.5), True)
    assert measure.settling_time([0, 1, 2, 3], [-10, -6, 4, 3], 0, 5) == (pytest.approx(1.1), True)
    assert measure.settling_time([0, 1, 2, 3], [10, 9, -4, 3], 0, 5) == (pytest.approx(1 + 4 / 13), True)


def test_settling_time_of_a_run_that_never_settles_is_its_length():
    assert measure.settling_time([0, 1, 2, 3], [10, 9, 8, 7], 0, 5) == (3.0, False)
    assert measure.settling_time([0, 1, 2, 3], [10, 2, 1, 6], 0, 5) == (3.0, False)


def test_settling_time_inside_from_the_start_is_zero():
    assert measure.settling_time([0, 1, 2], [1, 2, 1], 0, 5) == (0.0, True)


# phase step

def test_phase_step_gives_the_analytic_overshoot_and_settling():
    ref, fb = phase_step_edges()
    figures = measure.phase_step_figures(ref, fb, STEP_INDEX, STEP)
    overshoot = STEP * math.exp(-SIGMA * PEAK_AT) * math.cos(math.pi / 10)
    assert figures["peak"] == pytest.approx(overshoot, abs=0.01e-12)
    assert figures["peak"] == pytest.approx(18.975e-12, abs=0.01e-12)
    expected = last_crossing(phase_response, 0.1 * STEP, 0, 180 * PERIOD)
    assert figures["settling"] == pytest.approx(expected, abs=0.3e-9)
    assert figures["settled"]
    assert figures["cycles"] == 200 - STEP_INDEX


def test_phase_step_ignores_the_static_offset():
    plain = measure.phase_step_figures(*phase_step_edges(static=0.0), STEP_INDEX, STEP)
    offset = measure.phase_step_figures(*phase_step_edges(static=-9e-12), STEP_INDEX, STEP)
    assert offset["peak"] == pytest.approx(plain["peak"], abs=1e-16)
    assert offset["settling"] == pytest.approx(plain["settling"], abs=1e-13)


def test_phase_step_overshoot_follows_the_step_sign():
    ref, fb = phase_step_edges(response=lambda t: -phase_response(t), step=-STEP)
    later = measure.phase_step_figures(ref, fb, STEP_INDEX, -STEP)
    assert later["peak"] == pytest.approx(18.975e-12, abs=0.01e-12)
    # with the step's sign swapped the first offset itself would read as the overshoot
    swapped = measure.phase_step_figures(*phase_step_edges(), STEP_INDEX, -STEP)
    assert swapped["peak"] == pytest.approx(STEP, abs=0.01e-12)


def test_phase_step_cut_short_gives_a_lower_bound():
    ref, fb = phase_step_edges(cycles=STEP_INDEX + 30)
    figures = measure.phase_step_figures(ref, fb, STEP_INDEX, STEP)
    assert not figures["settled"]
    assert figures["settling"] == pytest.approx(29 * PERIOD)


# frequency step

RATIO = 1.0025
FREQUENCY_AMPLITUDE = 60e-12
# a decaying sine, whose peak at atan(omega/sigma)/omega falls on reference edge 20 after the step
FREQUENCY_OMEGA = 2 * math.pi * 4e6
FREQUENCY_SIGMA = FREQUENCY_OMEGA / math.tan(FREQUENCY_OMEGA * 20 * PERIOD / RATIO)


def frequency_response(t):
    return FREQUENCY_AMPLITUDE * np.exp(-FREQUENCY_SIGMA * t) * np.sin(FREQUENCY_OMEGA * t)


def frequency_step_edges(cycles=300, static=2e-12):
    k = np.arange(cycles)
    short = PERIOD / RATIO
    ref = np.where(k < STEP_INDEX, 1e-9 + k * PERIOD,
                   1e-9 + (STEP_INDEX - 1) * PERIOD + (k - STEP_INDEX + 1) * short)
    after = ref - ref[STEP_INDEX]
    fb = ref + static + np.where(k >= STEP_INDEX, frequency_response(after), 0.0)
    return ref, fb


def test_frequency_step_gives_the_analytic_peak_and_settling():
    ref, fb = frequency_step_edges()
    figures = measure.frequency_step_figures(ref, fb, STEP_INDEX, 400e6, 401e6)
    t_peak = 20 * PERIOD / RATIO
    assert figures["peak"] == pytest.approx(float(frequency_response(t_peak)), abs=0.01e-12)
    assert figures["peak"] == pytest.approx(37.77e-12, abs=0.01e-12)

    # the fb frequency over four periods leaves 401 MHz by 0.1 MHz when the offset moves by
    # 0.1 MHz * T^2 a period over them
    short = PERIOD / RATIO

    def slope(t):
        return (frequency_response(t) - frequency_response(t - 4 * short)) / (4 * short)

    expected = last_crossing(slope, 0.1e6 * short, 4 * short, 250 * short)
    assert figures["settling"] == pytest.approx(expected, abs=1.5e-9)
    assert figures["settled"]

    # one period at a time reads the same curve without the averaging delay
    def one(t):
        return (frequency_response(t) - frequency_response(t - short)) / short

    single = measure.frequency_step_figures(ref, fb, STEP_INDEX, 400e6, 401e6, periods=1)
    assert single["settling"] == pytest.approx(last_crossing(one, 0.1e6 * short, short, 250 * short), abs=1.5e-9)


def test_frequency_step_over_four_periods_reads_through_edge_jitter():
    ref, fb = frequency_step_edges()
    # 0.12 ps of alternating edge jitter is 0.24 ps, 96 ppm, on a single period
    jitter = 0.12e-12 * (-1.0) ** np.arange(fb.size)
    clean = measure.frequency_step_figures(ref, fb, STEP_INDEX, 400e6, 401e6)
    noisy = measure.frequency_step_figures(ref, fb + jitter, STEP_INDEX, 400e6, 401e6)
    assert noisy["settling"] == pytest.approx(clean["settling"], abs=2e-9)
    single = measure.frequency_step_figures(ref, fb, STEP_INDEX, 400e6, 401e6, periods=1)
    single_noisy = measure.frequency_step_figures(ref, fb + jitter, STEP_INDEX, 400e6, 401e6, periods=1)
    assert single_noisy["settling"] > single["settling"] + 10e-9


def test_frequency_step_refuses_a_bad_period_count():
    ref, fb = frequency_step_edges()
    for periods in (0, 2.5):
        with pytest.raises(ValueError):
            measure.frequency_step_figures(ref, fb, STEP_INDEX, 400e6, 401e6, periods=periods)
    with pytest.raises(ValueError):
        measure.frequency_step_figures(ref[:STEP_INDEX + 4], fb[:STEP_INDEX + 4], STEP_INDEX, 400e6, 401e6)


def test_frequency_step_needs_a_step_and_its_direction():
    ref, fb = frequency_step_edges()
    with pytest.raises(ValueError):
        measure.frequency_step_figures(ref, fb, STEP_INDEX, 400e6, 400e6)
    faster = measure.frequency_step_figures(ref, fb, STEP_INDEX, 400e6, 401e6)
    # read as a slower reference, the peak is the sine's smaller second lobe and 400 MHz is never reached
    slower = measure.frequency_step_figures(ref, fb, STEP_INDEX, 401e6, 400e6)
    assert slower["peak"] < 0.5 * faster["peak"]
    assert not slower["settled"]


# agreement

@pytest.mark.parametrize("model, transistors, expected", [
    ({"peak": 10e-12, "settling": 100e-9}, {"peak": 12e-12, "settling": 90e-9}, 100 * 2 / 12),
    ({"peak": 11.5e-12, "settling": 130e-9}, {"peak": 12e-12, "settling": 100e-9}, 30.0),
    ({"peak": 12e-12, "settling": 90e-9}, {"peak": 10e-12, "settling": 100e-9}, 20.0),
    ({"peak": 12e-12, "settling": 100e-9}, {"peak": 11.5e-12, "settling": 130e-9}, 100 * 30 / 130),
])
def test_agreement_takes_the_larger_difference_in_either_order(model, transistors, expected):
    assert measure.agreement_pct(model, transistors) == pytest.approx(expected)


def test_agreement_against_a_factor_of_two():
    assert measure.agreement_pct({"peak": 20e-12, "settling": 1e-7}, {"peak": 10e-12, "settling": 1e-7}) == \
        pytest.approx(100)
    assert measure.agreement_pct({"peak": 5e-12, "settling": 1e-7}, {"peak": 10e-12, "settling": 1e-7}) == \
        pytest.approx(50)


# bad input

@pytest.mark.parametrize("agreement", [
    ({"peak": 1e-12}, {"peak": 1e-12, "settling": 1e-7}),
    ({"peak": 1e-12, "settling": 1e-7}, {"peak": 0.0, "settling": 1e-7}),
    ({"peak": 1e-12, "settling": float("nan")}, {"peak": 1e-12, "settling": 1e-7}),
])
def test_agreement_refuses_missing_or_zero_values(agreement):
    with pytest.raises(ValueError):
        measure.agreement_pct(*agreement)


def test_step_refuses_a_missing_fb_edge():
    ref, fb = phase_step_edges()
    with pytest.raises(ValueError):
        measure.phase_step_figures(ref, np.delete(fb, 50), STEP_INDEX, STEP)


@pytest.mark.parametrize("change", ["nan", "unsorted", "short", "index"])
def test_step_refuses_garbled_edges(change):
    ref, fb = phase_step_edges()
    index = STEP_INDEX
    if change == "nan":
        fb[10] = np.nan
    elif change == "unsorted":
        ref[[10, 11]] = ref[[11, 10]]
    elif change == "short":
        ref, fb = ref[:2], fb[:2]
    else:
        index = 0
    with pytest.raises(ValueError):
        measure.phase_step_figures(ref, fb, index, STEP)


# settled with a tail of the record left

def test_step_figures_carry_the_record_end():
    ref, fb = phase_step_edges()
    figures = measure.phase_step_figures(ref, fb, STEP_INDEX, STEP)
    assert figures["record"] == pytest.approx((200 - 1 - STEP_INDEX) * PERIOD, abs=1e-13)


def test_settled_in_record_needs_the_tail_after_settling():
    figures = {"settling": 100e-9, "settled": True, "record": 130e-9}
    assert measure.settled_in_record(figures, 20e-9)
    assert measure.settled_in_record(figures, 30e-9)
    assert not measure.settled_in_record(figures, 40e-9)
    assert not measure.settled_in_record(dict(figures, settled=False), 0.0)


def test_settled_in_record_of_a_short_phase_step_run():
    ref, fb = phase_step_edges()
    whole = measure.phase_step_figures(ref, fb, STEP_INDEX, STEP)
    assert measure.settled_in_record(whole, 8 * PERIOD)
    # a record that ends three cycles after the settling time has too short a tail
    cut = STEP_INDEX + int(np.ceil(whole["settling"] / PERIOD)) + 3
    short = measure.phase_step_figures(ref[:cut], fb[:cut], STEP_INDEX, STEP)
    assert not measure.settled_in_record(short, 8 * PERIOD)


def test_settled_in_record_refuses_garbled_figures():
    with pytest.raises(ValueError):
        measure.settled_in_record({"settling": 1e-9, "settled": True}, 1e-9)
    with pytest.raises(ValueError):
        measure.settled_in_record({"settling": 2e-9, "settled": True, "record": 1e-9}, 0.0)
    with pytest.raises(ValueError):
        measure.settled_in_record({"settling": 1e-9, "settled": True, "record": 2e-9}, -1e-9)
    with pytest.raises(ValueError):
        measure.settled_in_record({"settling": float("nan"), "settled": True, "record": 2e-9}, 0.0)
