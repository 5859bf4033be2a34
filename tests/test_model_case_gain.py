import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kimsett import loop_response, measure, model_params

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench_case_gain", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
confirm_spec = importlib.util.spec_from_file_location("confirm_helpers", ROOT / "tests" / "test_confirm_pass.py")
helpers = importlib.util.module_from_spec(confirm_spec)
confirm_spec.loader.exec_module(helpers)

MID = 0.35
# tuning 1 + RISE * (v - MID) + CURVE * (v - MID)^2, so Kvco doubles from VL to VH
RISE, CURVE = 0.3, 0.5


def quadratic(vctrl):
    return 1 + RISE * (vctrl - MID) + CURVE * (vctrl - MID) ** 2


def quadratic_slope(vctrl):
    return RISE + 2 * CURVE * (vctrl - MID)


def quadratic_tables():
    """The round tables with every shape on the quadratic, so the interpolation follows the
    ring but for its chords between grid points."""
    tables, grid = helpers.round_tables()
    for p in tables.values():
        rows = np.tile(quadratic(p["shape_vctrl_v"]), p["shape_band"].size)
        p.update(shape_cold=rows, shape_hot=rows.copy())
    return tables, grid


def quadratic_ring(tables):
    def frequency(r_scale, band, vctrl, temperature):
        p = tables[r_scale]
        centre = model_params.ring_frequency(p, band, MID, temperature) / float(
            model_params.band_shape(p, band, MID, temperature))
        return centre * quadratic(vctrl)
    return frequency


# the lock's own slope

def test_a_pair_gives_the_slope_at_its_centre_where_a_grid_chord_gives_another():
    f0, centre = 3.2e9, 0.29
    below, above = centre - model_bench.SLOPE_STEP, centre + model_bench.SLOPE_STEP
    target = f0 * quadratic(0.292)
    vctrl, kvco, held = model_bench.slope_lock([(below, f0 * quadratic(below), above, f0 * quadratic(above))], target)
    assert held
    # a quadratic's difference about a point is its slope there
    assert kvco == pytest.approx(f0 * quadratic_slope(centre), rel=1e-9)
    assert vctrl == pytest.approx(0.292, abs=1e-4)
    # the chord over grid points 0.29 and 0.33 V reads the slope at 0.31 V, 8.3 % over the pair's
    points = {(end, v): f0 * quadratic(v) for end in ("cold", "hot") for v in (0.29, 0.33)}
    _, chord = model_bench.measured_lock(points, 0.5, target, 0.25, 0.45)
    assert chord == pytest.approx(f0 * quadratic_slope(0.31), rel=1e-6)
    assert chord / kvco - 1 == pytest.approx(2 * CURVE * 0.02 / quadratic_slope(0.29), rel=1e-6)


def test_the_confirmed_rows_take_the_slope_about_their_own_lock():
    tables, grid = quadratic_tables()
    frequency = quadratic_ring(tables)
    found = helpers.confirm(tables, grid, frequency)
    assert found["unconfirmed"] == 0
    for name, (label, case) in loop_response.worst(found["cases"]).items():
        key = model_bench.case_key(case["r_scale"], case["temperature"], case["band"])
        pairs = found["slope_runs"][key]
        assert len(pairs) == 1
        centre = (pairs[0][0] + pairs[0][2]) / 2
        scale = frequency(case["r_scale"], case["band"], MID, case["temperature"])
        assert case["kvco"] == pytest.approx(scale * quadratic_slope(centre), rel=1e-6)
        assert abs(case["vctrl"] - centre) <= model_bench.SLOPE_REACH
        assert case["kvco"] / (scale * quadratic_slope(case["vctrl"])) - 1 == pytest.approx(
            2 * CURVE * (centre - case["vctrl"]) / quadratic_slope(case["vctrl"]), abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_the_pair_that_holds_the_target_is_taken_in_either_order(order):
    f0 = 3.2e9
    held = (0.300, f0 * quadratic(0.300), 0.310, f0 * quadratic(0.310))
    missed = (0.330, f0 * quadratic(0.330), 0.340, f0 * quadratic(0.340))
    target = f0 * quadratic(0.305)
    vctrl, kvco, holds = model_bench.slope_lock([held, missed][::order], target)
    assert holds and kvco == pytest.approx(f0 * quadratic_slope(0.305), rel=1e-9)
    # where none holds, the pair whose line meets the target nearest its centre
    near = (0.312, f0 * quadratic(0.312), 0.322, f0 * quadratic(0.322))
    vctrl, kvco, holds = model_bench.slope_lock([near, missed][::order], target)
    assert not holds and kvco == pytest.approx(f0 * quadratic_slope(0.317), rel=1e-9)
    assert vctrl == pytest.approx(0.312 + (target - near[1]) / kvco, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_a_pair_holds_a_lock_up_to_its_reach_from_its_centre(order):
    f0 = 3.2e9
    reach = model_bench.SLOPE_REACH
    inside = (0.300, f0 * quadratic(0.300), 0.310, f0 * quadratic(0.310))
    outside = (0.320, f0 * quadratic(0.320), 0.330, f0 * quadratic(0.330))
    kvco = f0 * quadratic_slope(0.305)
    target = f0 * quadratic(0.300) + kvco * (0.305 + 0.9 * reach - 0.300)
    vctrl, found, held = model_bench.slope_lock([inside, outside][::order], target)
    assert held and vctrl == pytest.approx(0.305 + 0.9 * reach) and found == pytest.approx(kvco)
    target = f0 * quadratic(0.300) + kvco * (0.305 - 1.1 * reach - 0.300)
    vctrl, found, held = model_bench.slope_lock([inside, outside][::order], target)
    assert not held and vctrl == pytest.approx(0.305 - 1.1 * reach) and found == pytest.approx(kvco)


@pytest.mark.parametrize("pair", [(0.30, 3.2e9, 0.31, 3.1e9), (0.31, 3.1e9, 0.30, 3.2e9), (0.30, math.nan, 0.31, 3.2e9),
                                  (0.30, 0.0, 0.31, 3.2e9)])
def test_a_garbled_pair_fails(pair):
    with pytest.raises(SystemExit):
        model_bench.slope_lock([pair], 3.15e9)


def test_fitted_frequency_reads_through_a_beat_in_the_period():
    frequency = 3.2e9
    t = np.arange(0, 10e-9, 0.5e-12)
    pure = np.sin(2 * np.pi * frequency * t)
    assert measure.fitted_frequency(t, pure, 0, 0.5e-9, 9.9e-9) == pytest.approx(frequency, rel=1e-7)
    # a 0.05 % beat in the period, five cycles long, as the held runs show on 4 ps steps
    phase = 2 * np.pi * frequency * t + 0.0005 * 5 / (2 * np.pi) * 2 * np.pi * np.sin(2 * np.pi * frequency / 5 * t)
    beat = np.sin(phase)
    fitted = measure.fitted_frequency(t, beat, 0, 0.5e-9, 9.9e-9)
    ends = measure.frequency(t, beat, 0, 0.5e-9, 9.9e-9)
    assert abs(fitted / frequency - 1) < 20e-6
    assert abs(fitted / frequency - 1) < abs(ends / frequency - 1)


def test_fitted_frequency_refuses_short_or_garbled_runs():
    t = np.arange(0, 1e-9, 0.5e-12)
    v = np.sin(2 * np.pi * 3.2e9 * t)
    with pytest.raises(ValueError):
        measure.fitted_frequency(t, v, 0, 0.1e-9, 0.6e-9)
    v[100] = math.nan
    with pytest.raises(ValueError):
        measure.fitted_frequency(t, v, 0, 0, 1e-9)


def test_slope_point_reads_a_long_held_run(monkeypatch, tmp_path):
    decks, spice = model_bench.decks, model_bench.spice
    asked = {}
    monkeypatch.setattr(decks, "held_start", lambda run, band, vctrl, folder: ".ic v(p0)=0")

    def oscillator(run, band, vctrl, start, stop, held):
        asked.update(band=band, vctrl=vctrl, stop=stop, held=held)
        return "deck"
    monkeypatch.setattr(decks, "oscillator", oscillator)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ("Doing analysis at TEMP = 85.000000", 1.0))
    t = np.arange(0, model_bench.SLOPE_STOP + 1e-12, 0.5e-12)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: {"time": t, "v(ph0)": 0.35 + 0.3 * np.sin(
        2 * np.pi * 3.1e9 * t)})
    run = {"folder": tmp_path, "temp": 85.0, "vdd": 0.7}
    assert model_bench.slope_point(run, 21, 0.2537) == pytest.approx(3.1e9, rel=1e-7)
    assert asked == {"band": 21, "vctrl": 0.2537, "stop": model_bench.SLOPE_STOP, "held": True}
    with pytest.raises(SystemExit, match="ran at"):
        model_bench.slope_point(dict(run, temp=105.0), 21, 0.2537)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: {"time": t[:4000], "v(ph0)": np.sin(t[:4000])})
    with pytest.raises(SystemExit, match="ended"):
        model_bench.slope_point(run, 21, 0.2537)


# the pump's own gain into the filter at each case

def case_gain(temperature, c_scale):
    return 0.95 - 2e-4 * (temperature - 25) + 0.05 * (1 - c_scale)


def test_each_row_takes_the_pump_gain_of_its_own_charge_run():
    tables, grid = helpers.round_tables()
    found = helpers.confirm(tables, grid, gain=case_gain, corner=(25.0, 1.0, 1.0, 0.95))
    assert found["unconfirmed"] == 0
    worst = loop_response.worst(found["cases"])
    for name, (label, case) in worst.items():
        assert case["own_charge"] and "own charge run" in label
        assert case["pump_gain"] == pytest.approx(case_gain(case["temperature"], case["c_scale"]), rel=1e-9)
        # the round pump gives 50 uA at every lock
        expected = loop_response.figures(50e-6 * case["pump_gain"], case["kvco"], case["ratio"],
                                         model_bench.R_NOMINAL * case["r_scale"],
                                         model_bench.C1_NOMINAL * case["c_scale"],
                                         model_bench.C2_NOMINAL * case["c_scale"], model_bench.PERIOD / 2)
        assert case["bandwidth"] == pytest.approx(expected["bandwidth"], rel=1e-9)
        assert case["margin"] == pytest.approx(expected["margin"], abs=1e-9)
    # a pump gain 5 % lower at R x1.2 C x1.2 than the estimate takes bw_min under its interpolated figure
    before = loop_response.worst(found["interpolated"])["bw_min"][1]
    assert before["pump_gain"] == pytest.approx(0.95)
    assert worst["bw_min"][1]["bandwidth"] < before["bandwidth"]


def test_cases_without_a_charge_run_take_the_gain_of_the_runs_nearest_in_temperature():
    points = [(-40.0, 0.8, 0.8, 0.97), (105.0, 0.8, 0.8, 0.93), (80.0, 1.2, 0.8, 0.90), (25.0, 1.0, 1.0, 0.956)]
    for order in (1, -1):
        estimate = model_bench.gain_estimate(points[::order])
        assert estimate(32.5, 0.8, 0.8) == pytest.approx(0.95)
        assert estimate(-60.0, 0.8, 0.8) == pytest.approx(0.97)
        # the run at R x1.2 alone counts there
        assert estimate(32.5, 1.2, 0.8) == pytest.approx(0.90)
        # no run at C x1.2, so every run counts
        assert estimate(25.0, 0.8, 1.2) == pytest.approx(0.956)
        assert estimate(65.0, 0.8, 1.2) == pytest.approx(0.956 + (0.90 - 0.956) * 40 / 55)
    assert model_bench.gain_estimate([])(25.0, 0.8, 0.8) == 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_charge_slopes_of_a_known_pump(order):
    offsets = np.array(model_bench.SLOPE_OFFSETS)
    # fb late pulls up at 70 uA, early down at 64 uA, both from a zero at +1 ps
    charges = np.where(offsets > 0, 70e-6, 64e-6) * (offsets - 1e-12)
    slopes = model_params.charge_slopes(offsets[::order], charges[::order])
    assert slopes["up_slope"] == pytest.approx(70e-6) and slopes["down_slope"] == pytest.approx(64e-6)
    assert model_params.filter_gain(slopes, 70e-6) == pytest.approx(67 / 70)


@pytest.mark.parametrize("charges", [
    lambda offsets: -60e-6 * offsets,
    lambda offsets: 60e-6 * offsets[:3],
    lambda offsets: np.where(offsets > 0, math.nan, 1.0) * 60e-6 * offsets,
    lambda offsets: 60e-6 * (offsets - 20e-12),
])
def test_charge_slopes_refuse_a_swapped_short_or_garbled_run(charges):
    offsets = np.array(model_bench.SLOPE_OFFSETS)
    with pytest.raises(ValueError):
        model_params.charge_slopes(offsets, charges(offsets))


@pytest.mark.parametrize("slopes, current", [({"up_slope": 60e-6}, 60e-6), ({"up_slope": 60e-6, "down_slope": 60e-6}, 0),
                                             ({"up_slope": 60e-6, "down_slope": math.nan}, 60e-6),
                                             ({"up_slope": 60e-6, "down_slope": 60e-6}, 120e-6)])
def test_filter_gain_refuses_garbled_figures(slopes, current):
    with pytest.raises(ValueError):
        model_params.filter_gain(slopes, current)


def test_case_charge_runs_the_slope_offsets_in_the_case_band_and_vctrl(monkeypatch):
    asked = {}

    def charges(run, edges, held, band, vctrl, offsets, name):
        asked.update(held=held, band=band, vctrl=vctrl, offsets=offsets)
        return [(72e-6 if offset > 0 else 74e-6) * (offset - 0.5e-12) for offset in offsets]
    monkeypatch.setattr(model_bench, "pump_charges", charges)
    slope = model_bench.case_charge({}, {}, 21, 0.2513)
    assert slope == pytest.approx(73e-6)
    assert asked == {"held": False, "band": 21, "vctrl": 0.2513, "offsets": model_bench.SLOPE_OFFSETS}


class Stop(Exception):
    pass


def test_the_charge_deck_sets_the_case_band_and_vctrl(monkeypatch, tmp_path):
    decks, spice = model_bench.decks, model_bench.spice
    monkeypatch.setattr(decks, "bias_operating_point", lambda run, band, vctrl, folder: f"{band} {vctrl}")
    monkeypatch.setattr(decks, "bias_start", lambda log, *args: f".ic v(xbias.gref)=0.3 * from {log}")
    decks_seen = []

    def run(deck, folder, name):
        decks_seen.append(deck)
        raise Stop
    monkeypatch.setattr(spice, "run", run)
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param res_scale=0.8\n.param cap_scale=1.2\n")
    case = {"header": str(header), "netlist": str(header), "folder": tmp_path, "vdd": 0.7, "temp": 85.0}
    with pytest.raises(Stop):
        model_bench.pump_charges(case, decks.window(0.7), False, 21, 0.2513, model_bench.SLOPE_OFFSETS, "case")
    deck = decks_seen[-1]
    levels = {line.split()[0]: float(line.split()[-1]) for line in deck.splitlines() if line.startswith("vth")}
    assert levels == {f"vth{k}": 0.7 if k < 21 else 0.0 for k in range(31)}
    assert "v(vctrl)=0.2513 v(vint)=0.2513" in deck and "from 21 0.2513" in deck
    assert "vmid vmid 0 0.35" in deck
    # four offsets of three cycles each, after the first 2 ns
    assert f".tran 1p {2e-9 + 12 * model_bench.PERIOD:.4e}" in deck
    with pytest.raises(Stop):
        model_bench.pump_charges(case, decks.window(0.7), True, 21, 0.2513, model_bench.SLOPE_OFFSETS, "held")
    assert "vctrl vctrl_source 0 0.2513" in decks_seen[-1]
