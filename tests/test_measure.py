import math

import numpy as np
import pytest

from kimsett import measure

F_RING = 2.5e9
F_REF = 400e6
PERIOD = 1 / F_REF


def uneven_times(t_stop, points, seed=7):
    generator = np.random.default_rng(seed)
    inner = np.sort(generator.uniform(0, t_stop, points - 2))
    return np.concatenate(([0.0], inner, [t_stop]))


def square(t, delay, period=PERIOD, edge=20e-12, high=0.7):
    # trapezoid with linear edges, rising at delay + k*period
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


def band_table(ratios=None, half_width=0.04):
    ratios = np.full(31, 1.045) if ratios is None else np.asarray(ratios)
    mid = 1.2e9 * np.concatenate(([1.0], np.cumprod(ratios)))
    return np.column_stack((mid * (1 - half_width), mid, mid * (1 + half_width)))


def overlaps_pct(table):
    return [(table[k][2] - table[k + 1][0]) / (table[k + 1][1] - table[k][1]) * 100
            for k in range(len(table) - 1)]


# crossings

def test_crossings_of_uneven_sine():
    t = uneven_times(4e-9, 4001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * F_RING * t)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    np.testing.assert_allclose(rises, np.arange(1, 10) / F_RING, atol=0.05e-12)
    np.testing.assert_allclose(falls, (np.arange(10) + 0.5) / F_RING, atol=0.05e-12)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    assert measure.crossings(t, v, 0.4, "rise") == pytest.approx([1.25])
    assert measure.crossings(t, v, 0.4, "fall") == pytest.approx([2.6])


def test_crossings_none_is_empty():
    assert measure.crossings([0, 1, 2], [0, 0.1, 0.2], 0.5).size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([], [], "rise"),
    ([0.0], [0.0], "rise"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, float("nan"), 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "rising"),
])
def test_crossings_reject_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


# frequency

def test_frequency_of_uneven_sine():
    t = uneven_times(10e-9, 8001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * F_RING * t + 0.4)
    assert measure.frequency(t, v, 0.35, 1e-9, 9e-9) == pytest.approx(F_RING, rel=1e-6)


def test_frequency_needs_two_crossings():
    t = uneven_times(10e-9, 8001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * F_RING * t)
    with pytest.raises(ValueError, match="rising crossings"):
        measure.frequency(t, v, 0.35, 1e-9, 1.3e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.frequency(t, v, 0.35, 1e-9, 11e-9)
    with pytest.raises(ValueError, match="before"):
        measure.frequency(t, v, 0.35, 5e-9, 2e-9)


def test_cycles_per_period_of_divided_ring():
    t = np.arange(0, 20e-9, 1e-12)
    fast = square(t, 0.1e-9, period=1 / 3.2e9, edge=10e-12)
    slow = square(t, 0.5e-9)
    counts = measure.cycles_per_period(t, fast, slow, 0.35, 0.0)
    np.testing.assert_array_equal(counts, np.full(7, 8))
    assert counts.dtype.kind == "i"
    # drop the fast pulse that rises at 5.1 ns, inside the second slow period
    fast[(t > 5.0e-9) & (t < 5.3e-9)] = 0
    np.testing.assert_array_equal(measure.cycles_per_period(t, fast, slow, 0.35, 0.0),
                                  [8, 7, 8, 8, 8, 8, 8])


def test_cycles_per_period_rejects_bad_input():
    t = np.arange(0, 20e-9, 1e-12)
    fast = square(t, 0.1e-9, period=1 / 3.2e9, edge=10e-12)
    slow = square(t, 0.5e-9)
    with pytest.raises(ValueError, match="at least 2"):
        measure.cycles_per_period(t, fast, slow, 0.35, 16e-9)
    with pytest.raises(ValueError):
        measure.cycles_per_period(t, fast[:-1], slow, 0.35, 0.0)
    slow[100] = float("nan")
    with pytest.raises(ValueError):
        measure.cycles_per_period(t, fast, slow, 0.35, 0.0)


# phase

@pytest.mark.parametrize("lag", [37e-12, -37e-12])
def test_edge_offsets_sign_follows_lag(lag):
    t = np.arange(0, 40e-9, 1e-12)
    ref = square(t, 0.5e-9)
    fb = square(t, 0.5e-9 + lag)
    offsets = measure.edge_offsets(t, ref, fb, 0.35, 5e-9)
    assert offsets.size >= 12
    np.testing.assert_allclose(offsets, lag, atol=0.01e-12)
    assert measure.static_phase_error(t, ref, fb, 0.35, 5e-9, 30e-9) == pytest.approx(lag, abs=0.01e-12)


def test_edge_offsets_skip_an_unpaired_last_edge():
    # the record ends between the last ref edge and its fb edge, where the
    # earlier fb edge would otherwise read as a 1.4 ns lead
    t = np.arange(0, 8.5e-9, 1e-12)
    ref = square(t, 0.1e-9)
    fb = square(t, 0.1e-9 + 1.1e-9)
    offsets = measure.edge_offsets(t, ref, fb, 0.35, 1e-9)
    np.testing.assert_allclose(offsets, [1.1e-9, 1.1e-9], atol=0.01e-12)


def test_edge_offsets_need_edges():
    t = np.arange(0, 10e-9, 1e-12)
    ref = square(t, 0.1e-9)
    with pytest.raises(ValueError, match="too few"):
        measure.edge_offsets(t, ref, np.zeros_like(t), 0.35, 1e-9)
    with pytest.raises(ValueError):
        measure.edge_offsets(t, ref, ref[:-1], 0.35, 1e-9)


# loop filter charge

def staircase(t, step, delay=0.5e-9, ramp=100e-12):
    # moves by step over ramp after each ref edge and holds until the next
    cycle = np.floor((t - delay) / PERIOD)
    return step * (cycle + np.clip(np.mod(t - delay, PERIOD) / ramp, 0, 1))


@pytest.mark.parametrize("sign", [1, -1])
def test_cycle_charges_of_known_steps(sign):
    t = np.arange(0, 20e-9, 1e-12)
    vint = 0.3 + staircase(t, sign * 1e-3)
    vctrl = 0.3 + staircase(t, -sign * 3e-3)
    edges, charges = measure.cycle_charges(t, square(t, 0.5e-9), vint, vctrl, 0.35, 2e-12, 0.2e-12, 0.0)
    np.testing.assert_allclose(edges, 0.51e-9 + PERIOD * np.arange(1, 8), atol=0.01e-12)
    np.testing.assert_allclose(charges, sign * 1.4e-15, rtol=1e-6)


def test_cycle_charges_reject_bad_input():
    t = np.arange(0, 20e-9, 1e-12)
    ref = square(t, 0.5e-9)
    flat = np.full_like(t, 0.3)
    with pytest.raises(ValueError, match="positive"):
        measure.cycle_charges(t, ref, flat, flat, 0.35, -2e-12, 0.2e-12, 0.0)
    with pytest.raises(ValueError):
        measure.cycle_charges(t, ref, flat, flat, 0.35, 2e-12, float("nan"), 0.0)
    with pytest.raises(ValueError, match="at least 2"):
        measure.cycle_charges(t, ref, flat, flat, 0.35, 2e-12, 0.2e-12, 16e-9)
    with pytest.raises(ValueError, match="quiet"):
        measure.cycle_charges(t[:4000], ref[:4000], flat[:4000], flat[:4000], 0.35, 2e-12, 0.2e-12, 0.0)
    with pytest.raises(ValueError):
        measure.cycle_charges(t, ref, flat[:-1], flat, 0.35, 2e-12, 0.2e-12, 0.0)
    flat[50] = float("nan")
    with pytest.raises(ValueError):
        measure.cycle_charges(t, ref, flat, np.full_like(t, 0.3), 0.35, 2e-12, 0.2e-12, 0.0)


def pump_pairs(zero=3e-12, slope=20e-6):
    offsets = np.array([-21e-12, -8e-12, 2e-12, 5e-12, 17e-12, 30e-12])
    return offsets, slope * (offsets - zero)


@pytest.mark.parametrize("flip", [False, True])
def test_offset_at_zero_charge_of_known_line(flip):
    offsets, charges = pump_pairs()
    if flip:
        offsets, charges = offsets[::-1], charges[::-1]
    offset0, slope = measure.offset_at_zero_charge(offsets, charges)
    assert offset0 == pytest.approx(3e-12, rel=1e-9)
    assert slope == pytest.approx(20e-6, rel=1e-9)


def test_offset_at_zero_charge_rejects_bad_pairs():
    offsets, charges = pump_pairs()
    with pytest.raises(ValueError, match="wrong way"):
        measure.offset_at_zero_charge(offsets, -charges)
    with pytest.raises(ValueError, match="both"):
        measure.offset_at_zero_charge(offsets + 25e-12, charges)
    with pytest.raises(ValueError, match="outside"):
        measure.offset_at_zero_charge(*pump_pairs(zero=40e-12))
    with pytest.raises(ValueError):
        measure.offset_at_zero_charge(offsets[:3], charges[:3])
    with pytest.raises(ValueError):
        measure.offset_at_zero_charge(offsets, charges[:-1])
    charges[2] = float("nan")
    with pytest.raises(ValueError):
        measure.offset_at_zero_charge(offsets, charges)


# supply and averages

def test_average_of_ramp_and_square():
    t = uneven_times(10e-9, 3001)
    assert measure.average(t, 0.4 + 1e7 * t, 2e-9, 6e-9) == pytest.approx(0.4 + 1e7 * 4e-9, rel=1e-9)
    square = np.where(t % 2e-9 < 0.5e-9, 1.0, 0.0)
    assert measure.average(t, square, 0.0, 8e-9) == pytest.approx(0.25, abs=0.01)


def test_average_rejects_bad_input():
    t = uneven_times(10e-9, 301)
    with pytest.raises(ValueError):
        measure.average(t, np.ones(300), 1e-9, 9e-9)
    with pytest.raises(ValueError):
        measure.average(t, np.ones(301), 9e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.average(t, np.full(301, np.nan), 1e-9, 9e-9)


def test_average_power_of_ramp_current():
    # ngspice gives a delivering source a negative current
    t = uneven_times(10e-9, 3001)
    current = -(1e-3 + 2e5 * t)
    power = measure.average_power(t, current, 0.7, 2.05e-9, 8.3e-9)
    expected = 0.7 * (1e-3 + 2e5 * (2.05e-9 + 8.3e-9) / 2)
    assert power == pytest.approx(expected, rel=1e-9)
    assert measure.average_power(t, -current, 0.7, 2.05e-9, 8.3e-9) == pytest.approx(-expected)


def test_average_power_rejects_bad_input():
    t = uneven_times(10e-9, 301)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(300, -1e-3), 0.7, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(301, -1e-3), float("inf"), 1e-9, 9e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(301, -1e-3), 0.7, -1e-9, 9e-9)


# reference spur

def spur_dbc(ripple, kvco=1.15e9):
    return 20 * math.log10(kvco * ripple / (2 * F_REF))


@pytest.mark.parametrize("ripple", [1e-3, 2e-3])
def test_ref_spur_of_known_ripple_with_drift(ripple):
    t = uneven_times(52.7e-9, 9001, seed=3)
    drift = 0.3 + 2e6 * t
    vctrl = drift + ripple * np.sin(2 * np.pi * F_REF * t + 0.3) + 0.4e-3 * np.sin(4 * np.pi * F_REF * t)
    spur = measure.ref_spur_dbc(t, vctrl, F_REF, 1.15e9, 2.1e-9, 52.6e-9)
    assert spur == pytest.approx(spur_dbc(ripple), abs=0.05)


def test_ref_spur_rejects_short_or_flat_input():
    t = np.linspace(0, 20e-9, 4001)
    with pytest.raises(ValueError, match="periods"):
        measure.ref_spur_dbc(t, 0.35 + 1e-3 * np.sin(2 * np.pi * F_REF * t), F_REF, 1.15e9, 1e-9, 4e-9)
    with pytest.raises(ValueError, match="no component"):
        measure.ref_spur_dbc(t, np.full_like(t, 0.35), F_REF, 1.15e9, 1e-9, 19e-9)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(t, np.full_like(t, 0.35), F_REF, -1.15e9, 1e-9, 19e-9)


# band control

def test_count_changes():
    assert measure.count_changes([12, 12, 13, 13, 12, 14]) == 3
    assert measure.count_changes([5]) == 0
    with pytest.raises(ValueError):
        measure.count_changes([])
    with pytest.raises(ValueError):
        measure.count_changes([1, 1.5])


def test_thermometer_code():
    bits = [0.69] * 5 + [0.01] * 26
    assert measure.thermometer_code(bits, 0.35) == 5
    assert measure.thermometer_code([0.01] * 31, 0.35) == 0
    with pytest.raises(ValueError, match="thermometer"):
        measure.thermometer_code([0.69, 0.01, 0.69] + [0.01] * 28, 0.35)
    with pytest.raises(ValueError):
        measure.thermometer_code([], 0.35)


def test_held_high_and_first_rise():
    t = np.linspace(0, 10e-9, 1001)
    locked = np.where(t > 3e-9, 0.7, 0.0)
    assert measure.first_rise(t, locked, 0.35) == pytest.approx(3e-9, abs=10e-12)
    assert measure.held_high(t, locked, 0.35, 4e-9)
    assert not measure.held_high(t, locked, 0.35, 2e-9)
    dropped = np.where((t > 3e-9) & (t < 9.95e-9), 0.7, 0.0)
    assert not measure.held_high(t, dropped, 0.35, 4e-9)
    assert measure.first_rise(t, np.zeros_like(t), 0.35) is None
    assert measure.first_rise(t, np.full_like(t, 0.7), 0.35) is None
    with pytest.raises(ValueError):
        measure.first_rise(t[:1], locked[:1], 0.35)
    with pytest.raises(ValueError):
        measure.held_high(t, locked, 0.35, 11e-9)


# ring bands

def test_ring_figures_of_even_bands():
    table = band_table()
    figures = measure.ring_figures(table)
    assert figures["f_low_ghz"] == pytest.approx(1.2 * 0.96)
    assert figures["f_high_ghz"] == pytest.approx(1.2 * 1.045 ** 31 * 1.04)
    assert figures["step_max_pct"] == pytest.approx(4.5)
    assert figures["overlap_min_pct"] == pytest.approx((1.04 - 1.045 * 0.96) / 0.045 * 100)


@pytest.mark.parametrize("pair", [0, 30])
def test_ring_figures_find_largest_step(pair):
    ratios = np.full(31, 1.045)
    ratios[pair] = 1.07
    ratios[15] = 1.06
    figures = measure.ring_figures(band_table(ratios))
    assert figures["step_max_pct"] == pytest.approx(7.0)


@pytest.mark.parametrize("pair", [0, 30])
def test_ring_figures_find_smallest_overlap(pair):
    table = band_table()
    table[pair][2] = table[pair][1] * 1.03
    table[15][2] = table[15][1] * 1.035
    expected = overlaps_pct(table)[pair]
    assert expected == pytest.approx((1.03 - 1.045 * 0.96) / 0.045 * 100)
    assert measure.ring_figures(table)["overlap_min_pct"] == pytest.approx(expected)


def test_ring_figures_keep_negative_steps():
    ratios = np.full(31, 1.045)
    ratios[20] = 0.99
    figures = measure.ring_figures(band_table(ratios))
    assert figures["overlap_min_pct"] < 0
    falling = measure.ring_figures(band_table(np.full(31, 1 / 1.045)))
    assert falling["step_max_pct"] == pytest.approx((1 / 1.045 - 1) * 100)


def test_ring_figures_reject_bad_tables():
    table = band_table()
    table[7][2] = table[7][1] * 0.99
    with pytest.raises(ValueError, match=r"bands \[7\]"):
        measure.ring_figures(table)
    with pytest.raises(ValueError, match="32 bands"):
        measure.ring_figures(band_table()[:31])
    with pytest.raises(ValueError, match="in Hz"):
        measure.ring_figures(band_table() / 1e9)
    table = band_table()
    table[3][1] = float("nan")
    with pytest.raises(ValueError, match="non-finite"):
        measure.ring_figures(table)
    with pytest.raises(ValueError):
        measure.ring_figures([])


# behavioural ring

def ring_runs(points=7):
    current = np.linspace(1.0e-3, 2.2e-3, points)
    frequency = 2.5e9 * (current / 1.5e-3) ** 0.68
    vring = 0.34 + current / 0.03
    return current, frequency, vring


def test_fit_ring_returns_the_law():
    current, frequency, vring = ring_runs()
    fit = measure.fit_ring(current, frequency, vring)
    assert fit["conductance"] == pytest.approx(0.03, rel=1e-9)
    assert fit["knee"] == pytest.approx(0.34, rel=1e-9)
    assert fit["freq_c0"] == pytest.approx(math.log(2.5) - 0.68 * math.log(1.5), abs=1e-9)
    assert fit["freq_c1"] == pytest.approx(0.68, abs=1e-9)
    assert fit["freq_c2"] == pytest.approx(0.0, abs=1e-9)
    # I/(vring*f) runs from 1.4116 pF at 1 mA to 1.6409 pF at 2.2 mA
    assert fit["capacitance"] == pytest.approx(1.54364e-12, rel=1e-5)
    assert fit["residual_pct"] < 1e-6
    assert (fit["current_min"], fit["current_max"]) == pytest.approx((1.0e-3, 2.2e-3))


def test_fit_ring_ignores_run_order():
    current, frequency, vring = ring_runs()
    frequency[2] *= 1.001
    forward = measure.fit_ring(current, frequency, vring)
    backward = measure.fit_ring(current[::-1], frequency[::-1], vring[::-1])
    assert forward["residual_pct"] > 0.01
    assert backward == pytest.approx(forward, rel=1e-9)


def test_fit_ring_rejects_a_kink():
    current, frequency, vring = ring_runs()
    frequency[3] *= 1.01
    with pytest.raises(ValueError, match="misses a run"):
        measure.fit_ring(current, frequency, vring)


def test_fit_ring_takes_close_runs_in_either_order():
    # two runs 0.1 % apart in current whose frequencies swap by 0.05 %
    current, frequency, vring = ring_runs()
    current = np.append(current, current[3] * 1.001)
    frequency = np.append(frequency, frequency[3] * 0.9995)
    vring = np.append(vring, vring[3])
    fit = measure.fit_ring(current, frequency, vring)
    assert fit["freq_c1"] == pytest.approx(0.68, abs=0.02)


def test_fit_ring_rejects_bad_runs():
    current, frequency, vring = ring_runs()
    with pytest.raises(ValueError, match="in Hz"):
        measure.fit_ring(current, frequency / 1e9, vring)
    with pytest.raises(ValueError, match="rise"):
        measure.fit_ring(current, frequency[::-1], vring)
    with pytest.raises(ValueError, match="conductance"):
        measure.fit_ring(current, frequency, vring[::-1])
    with pytest.raises(ValueError, match="3 %"):
        measure.fit_ring(1e-3 * np.array([1.0, 1.005, 1.01, 1.02]), frequency[:4], vring[:4])
    with pytest.raises(ValueError, match="positive"):
        measure.fit_ring(-current, frequency, vring)
    with pytest.raises(ValueError):
        measure.fit_ring(current[:3], frequency[:3], vring[:3])
    with pytest.raises(ValueError):
        measure.fit_ring(current, frequency[:-1], vring)
    vring[1] = float("nan")
    with pytest.raises(ValueError):
        measure.fit_ring(current, frequency, vring)


# printing

def test_print_figure(capsys):
    measure.print_figure("f_low_ghz", 2.4567891234, "GHz")
    measure.print_figure("static_phase_error_ps", -3.25, "ps")
    measure.print_figure("step_max_pct", 4.5, "%")
    measure.print_figure("locked", True)
    assert capsys.readouterr().out.splitlines() == [
        "f_low_ghz = 2.45679",
        "static_phase_error_ps = -3.25",
        "step_max_pct = 4.5",
        "locked = 1",
    ]


@pytest.mark.parametrize("name, value, unit", [
    ("power_mw", float("nan"), None),
    ("power_mw", float("inf"), None),
    ("power mw", 1.0, None),
    ("power_mw", 1.0, "uW"),
    ("power_mw", "abc", None),
])
def test_print_figure_rejects(name, value, unit, capsys):
    with pytest.raises(ValueError):
        measure.print_figure(name, value, unit)
    assert capsys.readouterr().out == ""


# hop ramp

def ring_ripple(t, amplitude=0.3e-3):
    return amplitude * np.sin(2 * np.pi * 3.2e9 * t)


def test_hop_ramp_linear_four_microseconds():
    t = np.linspace(0, 8e-6, 400001)
    current = 2e-3 + 0.09e-3 * np.clip((t - 1e-6) / 4e-6, 0, 1) + ring_ripple(t)
    rise, ratio, step = measure.hop_ramp(t, current, 1e-6, 7.5e-6)
    assert rise == pytest.approx(3.2e-6, rel=0.03)
    assert ratio == pytest.approx(1.0, rel=0.05)
    assert step == pytest.approx(0.09e-3, rel=0.02)


def test_hop_ramp_fast_ramp_reads_steep():
    t = np.linspace(0, 8e-6, 400001)
    current = 2e-3 + 0.09e-3 * np.clip((t - 1e-6) / 1e-6, 0, 1)
    rise, ratio, _ = measure.hop_ramp(t, current, 1e-6, 7.5e-6)
    assert rise == pytest.approx(0.8e-6, rel=0.1)
    assert ratio == pytest.approx(4.0, rel=0.1)


def test_hop_ramp_falling_step_keeps_its_sign():
    t = np.linspace(0, 8e-6, 400001)
    current = 2.09e-3 - 0.09e-3 * np.clip((t - 1e-6) / 2e-6, 0, 1)
    rise, ratio, step = measure.hop_ramp(t, current, 1e-6, 7.5e-6)
    assert step == pytest.approx(-0.09e-3, rel=0.02)
    assert rise == pytest.approx(1.6e-6, rel=0.05)
    assert ratio == pytest.approx(2.0, rel=0.08)


def test_hop_ramp_rejects_flat_and_short_records():
    t = np.linspace(0, 8e-6, 4001)
    with pytest.raises(ValueError):
        measure.hop_ramp(t, np.full_like(t, 2e-3), 1e-6, 7.5e-6)
    with pytest.raises(ValueError):
        measure.hop_ramp(t, np.full_like(t, 2e-3), 1e-6, 9e-6)
    with pytest.raises(ValueError):
        measure.hop_ramp(t[:1], np.full(1, 2e-3), 1e-6, 7.5e-6)


# placement of the reference from a probe run

PROBE_EDGE = 3.2e-9


def probe_waves(fb_rise=1.0e-9, buffer_delay=15e-12, points=40001):
    t = np.linspace(0, 4e-9, points)
    fb = square(t, fb_rise - 10e-12)
    # the buffered reference rises once, buffer_delay after the source crosses half the supply
    ref = np.where(t < PROBE_EDGE - 0.5e-9, 0.0, square(t, PROBE_EDGE + buffer_delay - 10e-12))
    return t, fb, ref


def test_reference_placement_known_answer():
    t, fb, ref = probe_waves()
    first_fb, delay, source = measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 100e-12, 0.5e-9, 625e-12)
    assert first_fb == pytest.approx(1.0e-9, abs=0.2e-12)
    assert delay == pytest.approx(15e-12, abs=0.2e-12)
    assert source == pytest.approx(1.0e-9 - 100e-12 - 15e-12, abs=0.4e-12)


def test_reference_placement_later_fb_moves_the_source_later():
    t, fb, ref = probe_waves(fb_rise=1.3e-9, buffer_delay=40e-12)
    first_fb, delay, source = measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 100e-12, 0.5e-9, 625e-12)
    assert (first_fb, delay) == (pytest.approx(1.3e-9, abs=0.2e-12), pytest.approx(40e-12, abs=0.2e-12))
    assert source == pytest.approx(1.3e-9 - 140e-12, abs=0.4e-12)


def test_reference_placement_skips_fb_rises_before_the_earliest():
    t, fb, ref = probe_waves(fb_rise=0.2e-9)
    first_fb, _, _ = measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 100e-12, 0.5e-9, 625e-12)
    assert first_fb == pytest.approx(0.2e-9 + PERIOD, abs=0.2e-12)


def test_reference_placement_refuses_a_probe_it_cannot_judge():
    t, fb, ref = probe_waves()
    with pytest.raises(ValueError, match="no fb rise"):
        measure.reference_placement(t, np.zeros_like(t), ref, 0.35, PROBE_EDGE, 100e-12, 0.5e-9, 625e-12)
    with pytest.raises(ValueError, match="no reference rise"):
        measure.reference_placement(t, fb, np.zeros_like(t), 0.35, PROBE_EDGE, 100e-12, 0.5e-9, 625e-12)
    with pytest.raises(ValueError, match="buffer's delay"):
        measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 100e-12, 0.5e-9, 10e-12)
    garbled = fb.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        measure.reference_placement(t, garbled, ref, 0.35, PROBE_EDGE, 100e-12, 0.5e-9, 625e-12)
