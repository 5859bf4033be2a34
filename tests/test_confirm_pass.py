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


def runner(tables, off=None, share=1.0, log=None):
    """Oscillator points from the round tables, with the tuning of band off scaled by share."""
    def run_points(keys):
        found = {}
        for key in keys:
            r_scale, end, band, vctrl = key
            p = tables[r_scale]
            temperature = p["temp_cold_c"][0] if end == "cold" else p["temp_hot_c"][0]
            shape = float(model_params.band_shape(p, band, vctrl, temperature))
            centre = p[f"band_{end}_hz"][band]
            scale = share if (r_scale, band) == off else 1.0
            found[key] = centre * (1 + scale * (shape - 1))
        if log is not None:
            log.append(list(keys))
        return found
    return run_points


def interpolated_worst(tables):
    return loop_response.worst(model_bench.loop_cases(tables, WINDOW))


def test_round_points_measured_as_interpolated_leave_every_figure():
    tables, grid = round_tables()
    before, cases, spent = model_bench.confirmed_cases(tables, WINDOW, grid, {}, runner(tables))
    first, last = loop_response.worst(before), loop_response.worst(cases)
    assert 0 < spent <= model_bench.CONFIRM_POINTS
    for name in ("bw_min", "bw_max"):
        assert last[name][1]["measured"]
        assert last[name][1]["bandwidth"] == pytest.approx(first[name][1]["bandwidth"], rel=2e-3)
    assert last["pm_min"][1]["margin"] == pytest.approx(first["pm_min"][1]["margin"], abs=0.05)


@pytest.mark.parametrize("share", [0.9, 0.8])
def test_a_band_off_the_interpolation_moves_the_lowest_bandwidth_by_its_gain(share):
    tables, grid = round_tables()
    worst = interpolated_worst(tables)["bw_min"][1]
    off = (worst["r_scale"], worst["band"])
    _, cases, _ = model_bench.confirmed_cases(tables, WINDOW, grid, {}, runner(tables, off, share))
    found = loop_response.worst(cases)["bw_min"][1]
    assert found["measured"] and (found["r_scale"], found["band"]) == off
    # the round shapes are straight in vctrl and the pump is flat, so only Kvco moves, by share
    assert found["gain"] / worst["gain"] == pytest.approx(share, rel=2e-3)
    c_scale = worst["c_scale"]
    expected = loop_response.figures(worst["gain"] * share * worst["ratio"] / 1e9, 1e9, worst["ratio"],
                                     model_bench.R_NOMINAL * worst["r_scale"], model_bench.C1_NOMINAL * c_scale,
                                     model_bench.C2_NOMINAL * c_scale, model_bench.PERIOD / 2)
    assert found["bandwidth"] == pytest.approx(expected["bandwidth"], rel=3e-3)
    # a tenth less gain is several per cent of bandwidth, far outside the tolerance above
    assert found["bandwidth"] < worst["bandwidth"] * (1 - 0.4 * (1 - share))


def test_points_already_run_cost_nothing():
    tables, grid = round_tables()
    log = []
    run_points = runner(tables, log=log)
    _, _, spent = model_bench.confirmed_cases(tables, WINDOW, grid, {}, run_points)
    known = {key: value for keys in list(log) for key, value in runner(tables)(keys).items()}
    again = []
    _, _, repeat = model_bench.confirmed_cases(tables, WINDOW, grid, known, runner(tables, log=again))
    assert spent > 0 and repeat == 0 and again == []


def test_the_pass_keeps_to_its_budget_and_says_so(capsys):
    tables, grid = round_tables()
    before, cases, spent = model_bench.confirmed_cases(tables, WINDOW, grid, {}, runner(tables), budget=2)
    assert spent == 0
    assert loop_response.worst(cases)["bw_min"][1]["measured"] is False
    assert "stopped before pass 1" in capsys.readouterr().out


def test_a_missing_point_fails():
    tables, grid = round_tables()

    def short(keys):
        found = runner(tables)(keys)
        found.pop(keys[0])
        return found
    with pytest.raises(SystemExit, match="every point"):
        model_bench.confirmed_cases(tables, WINDOW, grid, {}, short)


@pytest.mark.parametrize("value", [math.nan, 0.0, -3e9])
def test_a_garbled_point_fails(value):
    tables, grid = round_tables()

    def garbled(keys):
        found = runner(tables)(keys)
        found[keys[-1]] = value
        return found
    with pytest.raises(SystemExit, match="reads"):
        model_bench.confirmed_cases(tables, WINDOW, grid, {}, garbled)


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


def slow_runner(tables, off, speed):
    """Oscillator points from the round tables, with every frequency of band off scaled by speed."""
    plain = runner(tables)

    def run_points(keys):
        found = plain(keys)
        return {key: value * (speed if (key[0], key[2]) == off else 1.0) for key, value in found.items()}
    return run_points


def test_a_measured_band_that_cannot_reach_the_target_leaves_the_cases():
    tables, grid = round_tables()
    worst = interpolated_worst(tables)["bw_max"][1]
    off = (worst["r_scale"], worst["band"])
    # a band 10 % slow misses every target that the window's 5 % of tuning held before
    _, cases, _ = model_bench.confirmed_cases(tables, WINDOW, grid, {}, slow_runner(tables, off, 0.9))
    same = [figures for _, figures in cases
            if (figures["r_scale"], figures["band"], figures["ratio"], figures["temperature"])
            == (worst["r_scale"], worst["band"], worst["ratio"], worst["temperature"])]
    assert same == []
    found = loop_response.worst(cases)["bw_max"][1]
    assert (found["r_scale"], found["band"]) != off


def test_spans_needs_both_ends_on_both_sides():
    points = {("cold", 0.40): 1.0, ("hot", 0.40): 1.0, ("cold", 0.42): 1.0, ("hot", 0.42): 1.0}
    assert model_bench.spans(points, 0.41)
    assert not model_bench.spans(points, 0.4175)
    assert not model_bench.spans(points, 0.4025)
    del points[("hot", 0.42)]
    assert not model_bench.spans(points, 0.41)
    assert not model_bench.spans({}, 0.41)
