import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kimsett import loop_response, model_params

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("model_bench_confirm", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

WINDOW = (0.25, 0.45)
SCALES = (0.8, 1.2)


def round_tables():
    values = model_params.read(CASES / "model_round.txt")
    own = {name: values[name] for name in ("shape_band", "shape_vctrl_v", "shape_cold", "shape_hot", "band_cold_hz",
                                           "band_hot_hz")}
    # the first trim state alone, so the pump gives 50 uA across the window in every band
    ends = {"pump_vctrl_v": values["pump_vctrl_v"], "pump_trim_band": values["pump_trim_band"][:1]}
    ends.update({f"pump_{side}_{end}_a": values[f"pump_{side}_a"][:values["pump_vctrl_v"].size]
                 for side in ("up", "down") for end in ("cold", "hot")})
    tables = {scale: model_bench.extreme_table(own, ends) for scale in SCALES}
    return tables, [float(v) for v in values["shape_vctrl_v"]]


def ring(tables, off=None, share=1.0, speed=1.0):
    """Frequency of a band at any temperature from the round tables, with the tuning of band off
    scaled by share and its every frequency by speed."""
    def frequency(r_scale, band, vctrl, temperature):
        p = tables[r_scale]
        shape = float(model_params.band_shape(p, band, vctrl, temperature))
        centre = model_params.ring_frequency(p, band, vctrl, temperature) / shape
        if (r_scale, band) != off:
            return centre * shape
        return centre * (1 + share * (shape - 1)) * speed
    return frequency


def runner(tables, frequency=None, log=None):
    """Grid points at both temperature ends."""
    frequency = frequency or ring(tables)

    def run_points(keys):
        found = {}
        for key in keys:
            r_scale, end, band, vctrl = key
            temperature = tables[r_scale][f"temp_{end}_c"][0]
            found[key] = frequency(r_scale, band, vctrl, temperature)
        if log is not None:
            log.append(list(keys))
        return found
    return run_points


def lock_runner(tables, frequency=None, gain=lambda temperature, c_scale: 1.0, log=None):
    """Pairs about the locks from frequency, and charge slopes of gain times the DC current."""
    frequency = frequency or ring(tables)

    def run_locks(slope_keys, charge_keys):
        if log is not None:
            log.append((list(slope_keys), list(charge_keys)))
        slopes = {key: frequency(key[0], key[2], key[3], key[1]) for key in slope_keys}
        charges = {}
        for key in charge_keys:
            r_scale, c_scale, temperature, band, vctrl = key
            current = model_params.pump_current_at(tables[r_scale], vctrl, temperature, band)
            charges[key] = gain(temperature, c_scale) * current
        return slopes, charges
    return run_locks


def confirm(tables, grid, frequency=None, gain=lambda temperature, c_scale: 1.0, **options):
    return model_bench.confirmed_cases(tables, WINDOW, grid, options.pop("known", {}), runner(tables, frequency),
                                       lock_runner(tables, frequency, gain), **options)


def interpolated_worst(tables):
    return loop_response.worst(model_bench.loop_cases(tables, WINDOW))


def test_round_points_measured_as_interpolated_leave_every_figure():
    tables, grid = round_tables()
    found = confirm(tables, grid)
    first, last = loop_response.worst(found["interpolated"]), loop_response.worst(found["cases"])
    assert 0 < found["points"] <= model_bench.CONFIRM_POINTS
    assert 0 < found["charges"] <= model_bench.CONFIRM_CHARGES
    assert found["unconfirmed"] == 0
    for name in ("bw_min", "bw_max", "pm_min"):
        assert last[name][1]["measured"] and last[name][1]["own_charge"]
        assert last[name][1]["pump_gain"] == pytest.approx(1.0, rel=1e-9)
    for name in ("bw_min", "bw_max"):
        assert last[name][1]["bandwidth"] == pytest.approx(first[name][1]["bandwidth"], rel=2e-3)
    assert last["pm_min"][1]["margin"] == pytest.approx(first["pm_min"][1]["margin"], abs=0.05)


@pytest.mark.parametrize("share", [0.9, 0.8])
def test_a_band_off_the_interpolation_moves_the_lowest_bandwidth_by_its_gain(share):
    tables, grid = round_tables()
    worst = interpolated_worst(tables)["bw_min"][1]
    off = (worst["r_scale"], worst["band"])
    found = confirm(tables, grid, ring(tables, off, share))
    case = loop_response.worst(found["cases"])["bw_min"][1]
    assert case["measured"] and (case["r_scale"], case["band"]) == off
    # the round shapes are straight in vctrl and the pump is flat, so only Kvco moves, by share
    assert case["gain"] / worst["gain"] == pytest.approx(share, rel=2e-3)
    c_scale = worst["c_scale"]
    expected = loop_response.figures(worst["gain"] * share * worst["ratio"] / 1e9, 1e9, worst["ratio"],
                                     model_bench.R_NOMINAL * worst["r_scale"], model_bench.C1_NOMINAL * c_scale,
                                     model_bench.C2_NOMINAL * c_scale, model_bench.PERIOD / 2)
    assert case["bandwidth"] == pytest.approx(expected["bandwidth"], rel=3e-3)
    # a tenth less gain is several per cent of bandwidth, far outside the tolerance above
    assert case["bandwidth"] < worst["bandwidth"] * (1 - 0.4 * (1 - share))


def test_grid_points_already_run_cost_nothing():
    tables, grid = round_tables()
    log = []
    found = model_bench.confirmed_cases(tables, WINDOW, grid, {}, runner(tables, log=log), lock_runner(tables))
    known = {key: value for keys in list(log) for key, value in runner(tables)(keys).items()}
    again = []
    repeat = model_bench.confirmed_cases(tables, WINDOW, grid, known, runner(tables, log=again), lock_runner(tables))
    assert found["points"] > repeat["points"] > 0 and again == []
    # the pairs about the locks and the charge runs are never known beforehand
    assert repeat["points"] == found["points"] - sum(len(keys) for keys in log)
    assert repeat["charges"] == found["charges"]


def test_the_budget_is_sized_from_the_rows_passes_and_points_of_a_case():
    assert model_bench.CONFIRM_ROWS == len(loop_response.worst([("case", {"bandwidth": 1.0, "margin": 60.0})]))
    assert model_bench.NEAR_CASES == 4
    assert model_bench.CONFIRM_POINTS == 3 * 6 * (6 + 2 * 4)
    assert model_bench.CONFIRM_CHARGES == 3 * 6 * 4


def test_a_sufficient_budget_leaves_no_row_on_an_interpolated_case():
    tables, grid = round_tables()
    found = confirm(tables, grid)
    again = confirm(tables, grid, budget=found["points"], charge_budget=found["charges"])
    assert found["unconfirmed"] == 0 and again["unconfirmed"] == 0
    assert all(figures["measured"] for _, figures in loop_response.worst(again["cases"]).values())


@pytest.mark.parametrize("short", ["points", "charges"])
def test_a_budget_short_of_the_worst_case_leaves_a_row_interpolated(short, capsys):
    tables, grid = round_tables()
    found = confirm(tables, grid)
    budgets = {"budget": found["points"], "charge_budget": found["charges"]}
    budgets["budget" if short == "points" else "charge_budget"] -= 1
    tight = confirm(tables, grid, **budgets)
    assert tight["unconfirmed"] > 0
    assert "stopped in pass" in capsys.readouterr().out
    assert any(not figures["measured"] for _, figures in loop_response.worst(tight["cases"]).values())
    assert tight["points"] <= budgets["budget"] and tight["charges"] <= budgets["charge_budget"]


def test_no_budget_counts_every_row_setting_case_once():
    tables, grid = round_tables()
    found = confirm(tables, grid, budget=2)
    assert found["points"] == 0 and found["charges"] == 0
    labels = {label for label, _ in loop_response.worst(found["cases"]).values()}
    assert found["unconfirmed"] == len(labels) > 0


def test_one_pass_too_few_leaves_the_count_where_the_worst_moves():
    tables, grid = round_tables()
    worst = interpolated_worst(tables)["bw_min"][1]
    off = (worst["r_scale"], worst["band"])
    # the interpolated worst band runs 20 % more tuning, so bw_min moves to another band
    # that only a second pass measures
    frequency = ring(tables, off, 1.2)
    one = confirm(tables, grid, frequency, passes=1)
    two = confirm(tables, grid, frequency)
    assert one["unconfirmed"] > 0
    assert two["unconfirmed"] == 0


def test_a_missing_point_fails():
    tables, grid = round_tables()

    def short(keys):
        found = runner(tables)(keys)
        found.pop(keys[0])
        return found
    with pytest.raises(SystemExit, match="every"):
        model_bench.confirmed_cases(tables, WINDOW, grid, {}, short, lock_runner(tables))


@pytest.mark.parametrize("value", [math.nan, 0.0, -3e9])
def test_a_garbled_point_fails(value):
    tables, grid = round_tables()

    def garbled(keys):
        found = runner(tables)(keys)
        found[keys[-1]] = value
        return found
    with pytest.raises(SystemExit, match="reads"):
        model_bench.confirmed_cases(tables, WINDOW, grid, {}, garbled, lock_runner(tables))


@pytest.mark.parametrize("kind", [0, 1])
def test_a_missing_run_about_a_lock_fails(kind):
    tables, grid = round_tables()

    def short(slope_keys, charge_keys):
        found = list(lock_runner(tables)(slope_keys, charge_keys))
        found[kind].pop(next(iter(found[kind])))
        return tuple(found)
    with pytest.raises(SystemExit, match="every"):
        model_bench.confirmed_cases(tables, WINDOW, grid, {}, runner(tables), short)


@pytest.mark.parametrize("kind", [0, 1])
@pytest.mark.parametrize("value", [math.nan, 0.0, -50e-6, "50e-6"])
def test_a_garbled_run_about_a_lock_fails(kind, value):
    tables, grid = round_tables()

    def garbled(slope_keys, charge_keys):
        found = list(lock_runner(tables)(slope_keys, charge_keys))
        found[kind][next(iter(found[kind]))] = value
        return tuple(found)
    with pytest.raises(SystemExit, match="reads"):
        model_bench.confirmed_cases(tables, WINDOW, grid, {}, runner(tables), garbled)


def test_measured_lock_mixes_the_ends_by_temperature():
    # cold runs 2 % below hot at every vctrl, and both rise 1 % over 0.1 V
    points = {}
    for end, scale in (("cold", 0.98), ("hot", 1.0)):
        for vctrl in (0.3, 0.4):
            points[(end, vctrl)] = 3.2e9 * scale * (1 + 0.1 * (vctrl - 0.3))
    vctrl, kvco = model_bench.measured_lock(points, 0.5, 3.2e9 * math.sqrt(0.98) * 1.005, 0.25, 0.45)
    assert vctrl == pytest.approx(0.35, abs=1e-4)
    assert kvco == pytest.approx(3.2e9 * math.sqrt(0.98) * 0.1, rel=1e-3)
    assert model_bench.measured_lock(points, 0.5, 3.4e9, 0.25, 0.45) is None
    assert model_bench.measured_lock({("cold", 0.3): 3.2e9, ("hot", 0.4): 3.2e9}, 0.5, 3.2e9, 0.25, 0.45) is None


def test_a_lock_beside_a_grid_point_takes_the_points_of_both_segments():
    grid = [0.1, 0.2, 0.3, 0.4]
    case = {"vctrl": 0.202, "r_scale": 0.8, "band": 5}
    assert sorted({key[3] for key in model_bench.wanted_points(grid, case, {})}) == [0.1, 0.2, 0.3]
    case["vctrl"] = 0.25
    keys = model_bench.wanted_points(grid, case, {})
    assert sorted({key[3] for key in keys}) == [0.2, 0.3]
    assert sorted({key[1] for key in keys}) == ["cold", "hot"]
    # measured already, and still not holding the lock, so the span grows by a point each side
    measured = {(0.8, 5): {(end, vctrl): 3e9 for end in ("cold", "hot") for vctrl in (0.2, 0.3)}}
    assert sorted({key[3] for key in model_bench.wanted_points(grid, case, measured)}) == [0.1, 0.4]
    with pytest.raises(SystemExit):
        model_bench.wanted_points(grid, {"vctrl": 0.45, "r_scale": 0.8, "band": 5}, {})


def test_a_garbled_point_fails_even_without_a_pair():
    with pytest.raises(SystemExit, match="reads"):
        model_bench.measured_lock({("cold", 0.3): math.nan}, 0.5, 3.2e9, 0.25, 0.45)


def test_a_measured_band_that_cannot_reach_the_target_leaves_the_cases():
    tables, grid = round_tables()
    worst = interpolated_worst(tables)["bw_max"][1]
    off = (worst["r_scale"], worst["band"])
    # a band 10 % slow misses every target that the window's 5 % of tuning held before
    found = confirm(tables, grid, ring(tables, off, speed=0.9))
    same = [figures for _, figures in found["cases"]
            if (figures["r_scale"], figures["band"], figures["ratio"], figures["temperature"])
            == (worst["r_scale"], worst["band"], worst["ratio"], worst["temperature"])]
    assert same == []
    case = loop_response.worst(found["cases"])["bw_max"][1]
    assert (case["r_scale"], case["band"]) != off
    assert found["unconfirmed"] == 0


def test_spans_needs_both_ends_on_both_sides():
    points = {("cold", 0.40): 1.0, ("hot", 0.40): 1.0, ("cold", 0.42): 1.0, ("hot", 0.42): 1.0}
    assert model_bench.spans(points, 0.41)
    assert not model_bench.spans(points, 0.4175)
    assert not model_bench.spans(points, 0.4025)
    del points[("hot", 0.42)]
    assert not model_bench.spans(points, 0.41)
    assert not model_bench.spans({}, 0.41)


def dropping(tables, temperatures, band_key):
    """The round ring with band_key 5 % fast at the given temperatures, which puts its lock there
    far below the window."""
    base = ring(tables)

    def frequency(r_scale, band, vctrl, temperature):
        speed = 1.05 if (r_scale, band) == band_key and temperature in temperatures else 1.0
        return base(r_scale, band, vctrl, temperature) * speed
    return frequency


def test_cases_dropped_by_their_pairs_hand_the_row_on_and_later_passes_measure_it():
    tables, grid = round_tables()
    first = loop_response.worst(confirm(tables, grid)["cases"])["bw_min"][1]
    key = (first["r_scale"], first["band"])
    # the first pass pairs the row's near cases of that band; drop every one of them
    log = []
    model_bench.confirmed_cases(tables, WINDOW, grid, {}, runner(tables), lock_runner(tables, log=log), passes=1)
    dropped = {temperature for r_scale, temperature, band, _ in log[0][0] if (r_scale, band) == key}
    assert first["temperature"] in dropped and len(dropped) > 1
    frequency = dropping(tables, dropped, key)
    short = confirm(tables, grid, frequency, passes=1)
    assert short["unconfirmed"] > 0
    found = confirm(tables, grid, frequency)
    assert model_bench.CONFIRM_PASSES >= 2 and found["unconfirmed"] == 0
    case = loop_response.worst(found["cases"])["bw_min"][1]
    assert case["measured"] and (case["r_scale"], case["band"]) == key and case["temperature"] not in dropped


def near_case(bandwidth, margin=70.0, measured=False):
    return (f"{bandwidth:g} MHz {margin:g} deg", {"bandwidth": bandwidth * 1e6, "margin": margin, "measured": measured})


def test_near_cases_take_the_rows_unmeasured_cases_within_reach_worst_first():
    # margins a degree apart, so that pm_min takes the 7.00 MHz case alone
    bandwidths = (7.00, 7.06, 7.03, 7.08, 7.20, 12.0, 11.9, 11.7)
    cases = [near_case(b, 60.0 + number) for number, b in enumerate(bandwidths)]
    found = model_bench.near_cases(cases, near_bandwidth=0.01, near_margin=0.25, most=4)
    # bw_min: 7.00, 7.03 and 7.06 lie within 1 %, 7.08 and 7.20 do not; bw_max: 12.0 and 11.9, not 11.7
    assert sorted(f["bandwidth"] / 1e6 for f in found.values()) == pytest.approx([7.00, 7.03, 7.06, 11.9, 12.0])
    # the same cases in the other order give the same
    again = model_bench.near_cases(list(reversed(cases)), near_bandwidth=0.01, near_margin=0.25, most=4)
    assert sorted(again) == sorted(found)
    # at most most of them, the worst first; among the first five, 7.20 MHz sets bw_max alone
    two = model_bench.near_cases(cases[:5], near_bandwidth=0.01, near_margin=0.25, most=2)
    assert sorted(f["bandwidth"] / 1e6 for f in two.values()) == pytest.approx([7.00, 7.03, 7.20])


def test_near_cases_skip_a_row_whose_case_is_measured():
    cases = [near_case(7.00, 60.0, measured=True), near_case(7.03, 60.1), near_case(9.0, 52.0), near_case(9.1, 52.2),
             near_case(9.2, 52.4)]
    found = model_bench.near_cases(cases, near_bandwidth=0.01, near_margin=0.25, most=4)
    # bw_min is measured; pm_min takes 52.0 and 52.2 but not 52.4; bw_max takes 9.2 alone
    assert sorted(f["margin"] for f in found.values()) == pytest.approx([52.0, 52.2, 52.4])
    assert model_bench.near_cases([near_case(7.0, 60.0, measured=True)]) == {}
