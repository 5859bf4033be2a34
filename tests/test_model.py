import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kimsett import loop_response, model_params

CASES = Path(__file__).parent / "cases"


# loop response

def second_order(icp, kvco, divide, r, c1):
    """Hand formulas of the type-2 second-order loop, in Hz and degrees."""
    omega = math.sqrt(icp * kvco / (divide * c1))
    natural = omega / (2 * math.pi)
    damping = r * c1 * omega / 2
    squared = 2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1)
    crossover = natural * math.sqrt(squared)
    margin = math.degrees(math.atan(2 * damping * math.sqrt(squared)))
    term = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(term + math.sqrt(term ** 2 + 1))
    return crossover, margin, bandwidth


def test_second_order_loop_matches_hand_formulas():
    icp, kvco, divide, r, c1 = 60e-6, 0.8e9, 8, 7e3, 9e-12
    crossover, margin, bandwidth = second_order(icp, kvco, divide, r, c1)
    figures = loop_response.figures(icp, kvco, divide, r, c1, 1e-20)
    assert figures["crossover"] == pytest.approx(crossover, rel=2e-3)
    assert figures["margin"] == pytest.approx(margin, abs=0.2)
    assert figures["bandwidth"] == pytest.approx(bandwidth, rel=2e-3)


def test_plan_loop_gives_the_planned_figures():
    # 6.0 kA*Hz/V, 7 kohm, 9 pF, 0.23 pF and half a reference period of delay
    figures = loop_response.figures(60e-6, 0.8e9, 8, 7e3, 9e-12, 0.23e-12, 1.25e-9)
    assert figures["bandwidth"] == pytest.approx(10.2e6, rel=0.03)
    assert figures["crossover"] == pytest.approx(7.0e6, rel=0.03)
    assert figures["margin"] == pytest.approx(63, abs=1.5)


def test_delay_takes_its_phase_at_crossover():
    plain = loop_response.figures(60e-6, 0.8e9, 8, 7e3, 9e-12, 0.23e-12)
    delayed = loop_response.figures(60e-6, 0.8e9, 8, 7e3, 9e-12, 0.23e-12, 1.25e-9)
    assert delayed["crossover"] == pytest.approx(plain["crossover"], rel=1e-3)
    assert delayed["margin"] == pytest.approx(plain["margin"] - 360 * plain["crossover"] * 1.25e-9, abs=0.1)


@pytest.mark.parametrize("delay", [40e-9, 100e-9])
def test_margin_below_minus_180_is_not_wrapped(delay):
    # the delay takes the crossover phase to about -214 deg and -365 deg
    plain = loop_response.figures(60e-6, 0.8e9, 8, 7e3, 9e-12, 0.23e-12)
    delayed = loop_response.figures(60e-6, 0.8e9, 8, 7e3, 9e-12, 0.23e-12, delay)
    assert delayed["margin"] == pytest.approx(plain["margin"] - 360 * plain["crossover"] * delay, abs=0.1)
    assert delayed["margin"] < 0


def test_bandwidth_follows_loop_gain():
    low = loop_response.figures(30e-6, 0.8e9, 8, 7e3, 9e-12, 0.23e-12, 1.25e-9)
    high = loop_response.figures(120e-6, 0.8e9, 8, 7e3, 9e-12, 0.23e-12, 1.25e-9)
    assert low["bandwidth"] < high["bandwidth"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_each_extreme_in_either_order(order):
    cases = [("a", {"bandwidth": 8e6, "margin": 61.0, "crossover": 5e6}),
             ("b", {"bandwidth": 12e6, "margin": 55.0, "crossover": 8e6}),
             ("c", {"bandwidth": 10e6, "margin": 58.0, "crossover": 7e6})][::order]
    worst = loop_response.worst(cases)
    assert worst["bw_min"][0] == "a"
    assert worst["bw_max"][0] == "b"
    assert worst["pm_min"][0] == "b"


def test_worst_needs_cases():
    with pytest.raises(ValueError):
        loop_response.worst([])


def test_bad_loop_values_fail():
    with pytest.raises(ValueError):
        loop_response.figures(-60e-6, 0.8e9, 8, 7e3, 9e-12, 0.23e-12)
    with pytest.raises(ValueError):
        loop_response.figures(60e-6, float("nan"), 8, 7e3, 9e-12, 0.23e-12)


# parameter file

def test_round_file_reads_and_writes_back(tmp_path):
    values = model_params.read(CASES / "model_round.txt")
    assert values["loop_r_ohm"][0] == 7e3
    assert values["band_cold_hz"].size == 32
    copy = tmp_path / "copy.txt"
    model_params.write(copy, values, "copy for a test")
    again = model_params.read(copy)
    for name in model_params.NAMES:
        assert np.allclose(again[name], values[name], rtol=1e-8)


@pytest.mark.parametrize("name", ["model_missing", "model_repeated", "model_nan", "model_unknown", "model_short",
                                  "model_shape", "model_trim"])
def test_bad_files_fail(name):
    with pytest.raises(model_params.ParameterError):
        model_params.read(CASES / f"{name}.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_params.ParameterError):
        model_params.read(tmp_path / "none.txt")


def test_lookup_outside_the_measured_span_fails():
    values = model_params.read(CASES / "model_round.txt")
    with pytest.raises(ValueError):
        model_params.ring_frequency(values, 16, 0.8, 25)
    with pytest.raises(ValueError):
        model_params.ring_frequency(values, 16, 0.35, 120)
    with pytest.raises(ValueError):
        model_params.pump_current(values, -0.1, 16)
    with pytest.raises(ValueError):
        model_params.pump_current(values, 0.35, 32)


def test_ring_lookup_known_values():
    values = model_params.read(CASES / "model_round.txt")
    assert model_params.ring_frequency(values, 16, 0.35, 25) == pytest.approx(3.2e9, rel=1e-6)
    # the round shape rises by 0.2 over 0.7 V
    assert model_params.ring_gain(values, 16, 0.35, 25) == pytest.approx(3.2e9 * 0.2 / 0.7, rel=1e-3)
    assert model_params.lock_vctrl(values, 16, 3.2e9 * 1.005, 25, 0.25, 0.45) == pytest.approx(0.3675, abs=1e-4)
    assert model_params.lock_vctrl(values, 16, 3.5e9, 25, 0.25, 0.45) is None


@pytest.mark.parametrize("band, rise", [(0, 0.24), (8, 0.22), (16, 0.2), (24, 0.2 - 0.04 * 8 / 15), (31, 0.16)])
def test_each_band_takes_its_own_shape(band, rise):
    # the round shapes rise by 0.24, 0.2 and 0.16 over 0.7 V in bands 0, 16 and 31, and log S
    # is linear in band between them, so one shape for every band misses by 10 % or more
    values = model_params.read(CASES / "model_round.txt")
    centre = values["band_cold_hz"][band]
    assert model_params.ring_gain(values, band, 0.35, 25) == pytest.approx(centre * rise / 0.7, rel=1e-3)
    assert model_params.ring_frequency(values, band, 0.35, 25) == pytest.approx(centre, rel=1e-8)


@pytest.mark.parametrize("band, current", [(0, 50e-6), (19, 50e-6), (20, 62.5e-6), (31, 62.5e-6)])
def test_pump_current_takes_the_band_trim_state(band, current):
    # the round pump gives 25 % more from band 20 on
    values = model_params.read(CASES / "model_round.txt")
    assert model_params.pump_current(values, 0.35, band) == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda line: "pump_trim_band 1 20" if line.startswith("pump_trim_band") else line,
    lambda line: "pump_trim_band 0 20 20" if line.startswith("pump_trim_band") else line,
    lambda line: "pump_trim_band 0 32" if line.startswith("pump_trim_band") else line,
    lambda line: "pump_trim_band 0 20.5" if line.startswith("pump_trim_band") else line,
    lambda line: "pump_trim_band 20 0" if line.startswith("pump_trim_band") else line,
    lambda line: "pump_trim_band 0" if line.startswith("pump_trim_band") else line,
])
def test_bad_trim_states_fail(tmp_path, change):
    with pytest.raises(model_params.ParameterError):
        model_params.read(shape_file(tmp_path, change))


def test_trim_bands_from_the_netlist():
    text = (CASES / "pump_trim.sp").read_text()
    assert model_params.pump_trim_bands(text) == [0, 12, 24]
    assert model_params.pump_trim_bands(".subckt band_bias vctrl\n.ends band_bias\n") == [0]
    with pytest.raises(ValueError):
        model_params.pump_trim_bands(text.replace("trim24_b th23 vss", "trim24_b th22 vss"))
    with pytest.raises(ValueError):
        model_params.pump_trim_bands(text.replace("Ntrim24_inv_p ", "Ntrim24_spare_p "))


def shape_file(tmp_path, change):
    lines = (CASES / "model_round.txt").read_text().splitlines()
    path = tmp_path / "shape.txt"
    path.write_text("\n".join(change(line) for line in lines) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda line: "shape_band 0 16 30" if line.startswith("shape_band") else line,
    lambda line: "shape_band 1 16 31" if line.startswith("shape_band") else line,
    lambda line: "shape_band 0 16.5 31" if line.startswith("shape_band") else line,
    lambda line: "shape_band 0 31 16" if line.startswith("shape_band") else line,
    lambda line: " ".join(line.split()[:-20]) if line.startswith("shape_hot") else line,
    lambda line: line.replace("shape_cold 0.", "shape_cold -0.") if line.startswith("shape_cold") else line,
])
def test_bad_shape_tables_fail(tmp_path, change):
    with pytest.raises(model_params.ParameterError):
        model_params.read(shape_file(tmp_path, change))


# fits

@pytest.mark.parametrize("order", [1, -1])
def test_charge_figures_known_line(order):
    offsets = np.array([-30e-12, -10e-12, -3e-12, 0.0, 3e-12, 10e-12, 30e-12])
    # 60 uA up, 50 uA down beyond -3 ps, zero at +1 ps, no dead zone
    charges = np.where(offsets >= -3e-12, 60e-6 * (offsets - 1e-12), 50e-6 * (offsets - 1e-12))
    figures = model_params.charge_figures(offsets[::order], charges[::order])
    assert figures["offset"] == pytest.approx(1e-12, abs=1e-15)
    assert figures["up_slope"] == pytest.approx(60e-6)
    assert figures["down_slope"] == pytest.approx(50e-6)
    assert figures["dead_zone"] == pytest.approx(0, abs=1e-16)


def test_charge_figures_find_a_dead_zone():
    offsets = np.array([-30e-12, -10e-12, -3e-12, 0.0, 3e-12, 10e-12, 30e-12])
    charges = 60e-6 * np.sign(offsets) * np.maximum(np.abs(offsets) - 2e-12, 0)
    charges[3] = -1e-18
    figures = model_params.charge_figures(offsets, charges)
    assert figures["dead_zone"] == pytest.approx(2e-12, rel=0.05)


def test_charge_figures_wrong_sign_fails():
    offsets = np.array([-30e-12, -10e-12, -3e-12, 0.0, 3e-12, 10e-12, 30e-12])
    with pytest.raises(ValueError):
        model_params.charge_figures(offsets, -60e-6 * offsets)
    with pytest.raises(ValueError):
        model_params.charge_figures(offsets[:3], 60e-6 * offsets[:3])


def test_pump_gain_of_a_loaded_pump():
    offsets = np.array([-30e-12, -10e-12, -3e-12, 0.0, 3e-12, 10e-12, 30e-12])
    held = model_params.charge_figures(offsets, 60e-6 * (offsets - 1e-12))
    # the filter takes 57 uA a second of offset up and 54 down, 92.5 % of the held 60
    free = model_params.charge_figures(offsets, np.where(offsets >= 1e-12, 57e-6, 54e-6) * (offsets - 1e-12))
    assert model_params.pump_gain(free, held) == pytest.approx(0.925)
    assert model_params.pump_gain(held, free) == pytest.approx(1 / 0.925)


def test_pump_gain_refuses_garbled_slopes():
    with pytest.raises(ValueError):
        model_params.pump_gain({"up_slope": 55e-6}, {"up_slope": 60e-6, "down_slope": 60e-6})
    with pytest.raises(ValueError):
        model_params.pump_gain({"up_slope": -55e-6, "down_slope": 55e-6}, {"up_slope": 60e-6, "down_slope": 60e-6})
    with pytest.raises(ValueError):
        model_params.pump_gain({"up_slope": 20e-6, "down_slope": 20e-6}, {"up_slope": 60e-6, "down_slope": 60e-6})


def test_with_pump_gain_scales_only_the_pump_currents():
    table = {"pump_vctrl_v": [0.1, 0.2], "pump_up_a": [40e-6, 50e-6], "pump_down_cold_a": [[30e-6, 60e-6]],
             "vctrl_leakage_cold_a": 1e-9, "pump_trim_band": [0.0]}
    scaled = model_params.with_pump_gain(table, 0.9)
    assert np.allclose(scaled["pump_up_a"], [36e-6, 45e-6])
    assert np.allclose(scaled["pump_down_cold_a"], [[27e-6, 54e-6]])
    assert scaled["pump_vctrl_v"] == [0.1, 0.2]
    assert scaled["vctrl_leakage_cold_a"] == 1e-9
    assert table["pump_up_a"] == [40e-6, 50e-6]
    with pytest.raises(ValueError):
        model_params.with_pump_gain(table, float("nan"))


def test_trip_point_known_and_garbled():
    levels = np.arange(0.40, 0.5001, 0.004)
    decisions = (levels > 0.4515).astype(int)
    assert model_params.trip_point(levels, decisions) == pytest.approx(0.45, abs=0.0021)
    with pytest.raises(ValueError):
        model_params.trip_point(levels, 1 - decisions)
    flicker = decisions.copy()
    flicker[2] = 1
    with pytest.raises(ValueError):
        model_params.trip_point(levels, flicker)


def test_hop_table_of_a_linear_ramp():
    t = np.linspace(0, 12e-6, 12001)
    # 2 mA stepping up by 90 uA over 4 us, starting 1 us after the hop at 0.3 us
    current = 2e-3 + 90e-6 * np.clip((t - 1.3e-6) / 4e-6, 0, 1)
    times, shares, delay, rise = model_params.hop_table(t, current, 0.3e-6, True)
    assert delay == pytest.approx(1.0e-6 + 0.4e-6, abs=0.06e-6)
    assert rise == pytest.approx(3.2e-6, abs=0.1e-6)
    assert shares[0] == 0 and shares[-1] == 1
    assert np.all(np.diff(times) > 0)


def test_hop_table_unsettled_fails():
    t = np.linspace(0, 5e-6, 5001)
    current = 2e-3 + 90e-6 * np.clip((t - 1.3e-6) / 4e-6, 0, 1)
    with pytest.raises(ValueError):
        model_params.hop_table(t, current, 0.3e-6, True)


def test_hop_table_refuses_a_step_of_the_wrong_sign():
    t = np.linspace(0, 12e-6, 12001)
    current = 2e-3 + 90e-6 * np.clip((t - 1.3e-6) / 4e-6, 0, 1)
    with pytest.raises(ValueError):
        model_params.hop_table(t, current, 0.3e-6, False)
    with pytest.raises(ValueError):
        model_params.hop_table(t, 4e-3 - current, 0.3e-6, True)


def hop_record(up_delay, up_ramp, down_delay, down_ramp):
    """A ring current that hops up by 80 uA at 3 us and back down at 27 us, each a linear ramp after its delay."""
    t = np.linspace(0, 51e-6, 51001)
    rise = np.clip((t - 3e-6 - up_delay) / up_ramp, 0, 1)
    fall = np.clip((t - 27e-6 - down_delay) / down_ramp, 0, 1)
    return t, 2e-3 + 80e-6 * (rise - fall)


def test_hop_tables_keep_each_direction_apart():
    t, current = hop_record(0.2e-6, 4e-6, 0.05e-6, 10e-6)
    values = model_params.hop_tables(t, current, 3e-6, 27e-6)
    # 10 % of a linear ramp is a tenth of it after the delay, and 10-90 % is 0.8 of it
    assert values["hop_up_delay_s"] == pytest.approx(0.2e-6 + 0.4e-6, abs=0.06e-6)
    assert values["hop_up_rise_s"] == pytest.approx(3.2e-6, abs=0.1e-6)
    assert values["hop_down_delay_s"] == pytest.approx(0.05e-6 + 1.0e-6, abs=0.06e-6)
    assert values["hop_down_rise_s"] == pytest.approx(8.0e-6, abs=0.1e-6)
    for direction in ("up", "down"):
        shares = values[f"hop_{direction}_share"]
        assert shares[0] == 0 and shares[-1] == 1 and np.all(np.diff(shares) >= 0)
        assert values[f"hop_{direction}_time_s"].size == shares.size <= model_params.MAX_POINTS
    # halfway through the down ramp, at 0.05 + 5 us
    halfway = np.interp(5.05e-6, values["hop_down_time_s"], values["hop_down_share"])
    assert halfway == pytest.approx(0.5, abs=0.02)


def test_hop_tables_refuse_swapped_or_unsettled_hops():
    t, current = hop_record(0.2e-6, 4e-6, 0.05e-6, 10e-6)
    with pytest.raises(ValueError):
        model_params.hop_tables(t, 4e-3 - current, 3e-6, 27e-6)
    with pytest.raises(ValueError):
        model_params.hop_tables(t, current, 27e-6, 3e-6)
    # a down ramp of 30 us has not settled by the end of the record
    t, current = hop_record(0.2e-6, 4e-6, 0.05e-6, 30e-6)
    with pytest.raises(ValueError):
        model_params.hop_tables(t, current, 3e-6, 27e-6)


def test_parameter_file_without_the_down_hop_fails(tmp_path):
    lines = (CASES / "model_round.txt").read_text().splitlines()
    path = tmp_path / "up_only.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("hop_down_")) + "\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read(path)


def test_model_reader_shares_the_names():
    text = (Path(__file__).parent.parent / "model" / "kimsett_model_pkg.sv").read_text()
    for name in model_params.NAMES:
        assert f'"{name}"' in text


# loop cases at the resistor extremes

def pump_ends(cold, hot):
    grid = np.array([0.0, 0.35, 0.7])
    return {"temp_cold_c": np.array([-40.0]), "temp_hot_c": np.array([105.0]), "pump_vctrl_v": grid,
            "pump_trim_band": np.array([0.0]),
            "pump_up_cold_a": np.full(3, cold[0]), "pump_down_cold_a": np.full(3, cold[1]),
            "pump_up_hot_a": np.full(3, hot[0]), "pump_down_hot_a": np.full(3, hot[1])}


def test_pump_current_follows_temperature_between_the_ends():
    p = pump_ends((60e-6, 50e-6), (40e-6, 30e-6))
    assert model_params.pump_current_at(p, 0.35, -40, 16) == pytest.approx(55e-6)
    assert model_params.pump_current_at(p, 0.35, 105, 16) == pytest.approx(35e-6)
    # 32.5 C is halfway
    assert model_params.pump_current_at(p, 0.2, 32.5, 16) == pytest.approx(45e-6)


@pytest.mark.parametrize("band, scale", [(0, 1.0), (11, 1.0), (12, 1.2), (23, 1.2), (24, 1.5), (31, 1.5)])
def test_pump_current_at_takes_the_band_trim_state(band, scale):
    p = pump_ends((60e-6, 50e-6), (40e-6, 30e-6))
    p["pump_trim_band"] = np.array([0.0, 12.0, 24.0])
    for name in ("pump_up_cold_a", "pump_down_cold_a", "pump_up_hot_a", "pump_down_hot_a"):
        p[name] = np.concatenate([p[name], 1.2 * p[name], 1.5 * p[name]])
    assert model_params.pump_current_at(p, 0.35, -40, band) == pytest.approx(55e-6 * scale)
    assert model_params.pump_current_at(p, 0.35, 105, band) == pytest.approx(35e-6 * scale)


def test_pump_current_outside_its_tables_fails():
    p = pump_ends((60e-6, 50e-6), (40e-6, 30e-6))
    with pytest.raises(ValueError):
        model_params.pump_current_at(p, 0.35, 125, 16)
    with pytest.raises(ValueError):
        model_params.pump_current_at(p, 0.8, 25, 16)
    del p["pump_down_hot_a"]
    with pytest.raises(KeyError):
        model_params.pump_current_at(p, 0.35, 25, 16)


def test_band_fins_sum_the_base_and_the_units_turned_on():
    fins = model_params.band_fins((CASES / "band_fins.sp").read_text())
    # scale 0.5: base 200 fins, units of 10, 11 and 20 fins after rounding, 28 more left at 0
    assert fins.size == 32
    assert fins[:4].tolist() == [200, 210, 221, 241]
    assert fins[-1] == 241


def test_band_fins_fail_on_a_missing_unit_or_scale():
    text = (CASES / "band_fins.sp").read_text()
    with pytest.raises(ValueError):
        model_params.band_fins(text.replace("Xunit2 ", "Xspare2 "))
    with pytest.raises(ValueError):
        model_params.band_fins(text.replace("scale=0.5", "gain=0.5"))
    with pytest.raises(ValueError):
        model_params.band_fins(text.replace("Nbase_ref ", "Nbase_spare "))


def test_interpolated_bands_follow_a_power_law_in_fins():
    fins = 200 + 20 * np.arange(32)
    frequency = 1e9 * (fins / 200) ** 0.8
    found = {band: frequency[band] for band in (0, 6, 12, 18, 24, 31)}
    table = model_params.interpolated_bands(fins, found)
    assert np.allclose(table, frequency, rtol=1e-9)
    # a measured band keeps its own value
    table = model_params.interpolated_bands(fins, {**found, 16: 2e9})
    assert table[16] == 2e9
    with pytest.raises(ValueError):
        model_params.interpolated_bands(fins, {0: 1e9, 6: 1.1e9, 12: 1.2e9})
    with pytest.raises(ValueError):
        model_params.interpolated_bands(fins, {**found, 32: 3e9})


spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parent.parent / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


def extreme(values, pump_scale=1.0, trimmed=True):
    """The round file's tables at one resistor extreme, with its two trim states or its first alone."""
    own = {name: values[name] for name in ("shape_band", "shape_vctrl_v", "shape_cold", "shape_hot", "band_cold_hz",
                                           "band_hot_hz")}
    states = values["pump_trim_band"] if trimmed else values["pump_trim_band"][:1]
    ends = {"pump_vctrl_v": values["pump_vctrl_v"], "pump_trim_band": states}
    ends.update({f"pump_{side}_{end}_a": values[f"pump_{side}_a"][:states.size * values["pump_vctrl_v"].size]
                 * pump_scale for side in ("up", "down") for end in ("cold", "hot")})
    return model_bench.extreme_table(own, ends)


@pytest.mark.parametrize("scales", [(0.8, 1.2), (1.2, 0.8)])
def test_loop_cases_pair_each_extreme_with_its_own_resistor(scales):
    values = model_params.read(CASES / "model_round.txt")
    # the round pump gives 50 uA in the window, and the extreme at R x0.8 gets twice that
    tables = {scale: extreme(values, 2.0 if scale == 0.8 else 1.0, trimmed=False) for scale in scales}
    cases = model_bench.loop_cases(tables, (0.25, 0.45))
    assert all(("Icp 100.0 uA" in label) == ("R x0.8" in label) for label, _ in cases)
    worst = loop_response.worst(cases)
    # Icp*R is 4/3 of its value at R x1.2 there, so R x0.8 is the faster loop
    assert "R x1.2 C x1.2" in worst["bw_min"][0]
    assert "R x0.8 C x0.8" in worst["bw_max"][0]
    gains = [figures["gain"] for _, figures in cases]
    # N = 9 locks in band 20 near 3.6 GHz, whose round shape rises by 0.2 - 0.04 * 4/15 over 0.7 V
    assert min(gains) == pytest.approx(50e-6 * (0.2 - 0.04 * 4 / 15) / 0.7 * 3.6e9 / 9, rel=0.01)


def test_loop_cases_take_each_band_trim_state():
    values = model_params.read(CASES / "model_round.txt")
    # the round pump gives 50 uA up to band 19 and 62.5 uA from band 20 on
    tables = {scale: extreme(values) for scale in (0.8, 1.2)}
    cases = model_bench.loop_cases(tables, (0.25, 0.45))
    bands = [int(label.split(" band ")[1].split()[0]) for label, _ in cases]
    assert min(bands) < 20 <= max(bands)
    for band, (label, _) in zip(bands, cases):
        assert ("Icp 62.5 uA" if band >= 20 else "Icp 50.0 uA") in label
    gains = [figures["gain"] for _, figures in cases]
    # N = 9 in band 20 now has 25 % more pump, so the lowest gain moves to N = 8 in band 16
    assert min(gains) == pytest.approx(50e-6 * 0.2 / 0.7 * 3.2e9 / 8, rel=0.02)


@pytest.mark.parametrize("copier, name, other", [("at_resistance", "res_scale", "cap_scale"),
                                                  ("at_capacitance", "cap_scale", "res_scale")])
def test_passive_copy_rewrites_the_header(tmp_path, copier, name, other):
    header = tmp_path / "header.spice"
    header.write_text(".temp 105\n.param vdd=0.665\n.param res_scale=1.2\n.param cap_scale=1.2\n")
    run = {"header": str(header), "folder": tmp_path}
    copy = getattr(model_bench, copier)(run, 0.8, f"{name}_0.8")
    text = Path(copy["header"]).read_text()
    assert f".param {name}=0.8\n" in text and f"{name}=1.2" not in text and f"{other}=1.2" in text
    assert copy[name] == 0.8
    header.write_text(f".temp 105\n.param {other}=1.2\n")
    with pytest.raises(SystemExit):
        getattr(model_bench, copier)(run, 0.8, f"{name}_0.9")


def shape_run(vdd=0.7):
    """A bench table whose bands follow 1 + rise * (v - mid) / vdd, rise falling from 0.24 at
    band 0 to 0.16 at band 31, with band 16 on the whole grid and the others on the inner one."""
    edges = {"low": 0.3571 * vdd, "mid": 0.5 * vdd, "high": 0.6429 * vdd}
    grid = [-0.03] + [f * vdd for f in model_bench.SHAPE_FRACTIONS] + [vdd + 0.03]
    inner = [f * vdd for f in model_bench.INNER_FRACTIONS]
    table = {}
    for end, scale in (("cold", 1.0), ("hot", 0.9)):
        for band in range(32):
            rise = 0.24 - 0.08 * band / 31
            points = grid if band == 16 else inner
            for v in points:
                table[(end, band, v)] = 2e9 * 1.03 ** band * (1 + scale * rise * (v - edges["mid"]) / vdd)
    return table, edges, grid


def test_shape_tables_follow_band_16_beyond_the_inner_grid():
    table, edges, grid = shape_run()
    values = model_bench.shape_tables(table, edges, grid)
    assert values["shape_band"] == [0, 16, 31]
    rows = np.asarray(values["shape_hot"]).reshape(3, len(grid))
    # band 0 is run from 0.28 to 0.75 of vdd, and its last run point is 0.525 V
    last = grid.index(0.75 * 0.7)
    assert rows[0][last] == pytest.approx(1 + 0.9 * 0.24 * 0.175 / 0.7)
    assert rows[0][-1] / rows[0][last] == pytest.approx(rows[1][-1] / rows[1][last])
    assert rows[2][0] / rows[2][1] == pytest.approx(rows[1][0] / rows[1][1])
    assert rows[1][-1] == pytest.approx(1 + 0.9 * (0.24 - 0.08 * 16 / 31) * 0.38 / 0.7)
    del table[("cold", 31, 0.5 * 0.7)]
    with pytest.raises(SystemExit):
        model_bench.shape_tables(table, edges, grid)


@pytest.mark.parametrize("band", [8, 24])
def test_shape_check_finds_a_band_off_the_interpolation(band):
    table, edges, grid = shape_run()
    values = model_bench.shape_tables(table, edges, grid)
    check = [f * 0.7 for f in model_bench.CHECK_FRACTIONS]
    frequency_error, tuning_error, _ = model_bench.shape_check(table, values, edges, [8, 24], check)
    # the round bands are linear in v, so log interpolation misses by well under 0.01 %
    assert frequency_error < 1e-4 and tuning_error < 5e-3
    # one band runs 10 % steeper at the top of the window when hot
    top = ("hot", band, 0.6429 * 0.7)
    centre = table[("hot", band, 0.35)]
    table[top] = centre * (1 + 1.1 * (table[top] / centre - 1))
    frequency_error, tuning_error, worst = model_bench.shape_check(table, values, edges, [8, 24], check)
    assert tuning_error == pytest.approx(0.1 / 1.1, rel=0.05)
    assert frequency_error == pytest.approx(0.1 * (table[top] / centre - 1) / 1.1, rel=0.05)
    assert f"band {band} at the hot end" in worst


# worst of the model runs

@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_picks_the_slowest_lock_in_either_order(order):
    runs = [("N=6 at -40 C", {"lock_time_us": 1.8, "settled_mean_error_ps": 0.4}),
            ("N=9 at -40 C", {"lock_time_us": 2.6, "settled_mean_error_ps": -1.5}),
            ("N=9 at 105 C", {"lock_time_us": 2.2, "settled_mean_error_ps": 0.9})][::order]
    runs = dict(runs)
    assert model_bench.worst_case(runs, "lock_time_us") == ("N=9 at -40 C", 2.6)
    assert model_bench.worst_case(runs, "settled_mean_error_ps") == ("N=9 at 105 C", 0.9)
    assert model_bench.worst_case(runs, "settled_mean_error_ps", magnitude=True) == ("N=9 at -40 C", -1.5)


def test_worst_case_of_a_missing_figure_fails():
    with pytest.raises(SystemExit):
        model_bench.worst_case({"N=6 at -40 C": {"lock_time_us": 1.8}, "N=7 at -40 C": {}}, "lock_time_us")
    with pytest.raises(SystemExit):
        model_bench.worst_case({}, "lock_time_us")


# band interpolation in the model bench

def band_run(errors):
    fins = model_params.band_fins((Path(__file__).parent.parent / "circuits" / "band_bias.sp").read_text())
    edges = {"low": 0.25, "mid": 0.35, "high": 0.45}
    table = {}
    for end, scale in (("cold", 1.0), ("hot", 0.9)):
        for band in model_bench.FIT_BANDS + (8, 16):
            table[(end, band, edges["mid"])] = scale * 1e9 * (fins[band] / fins[0]) ** 0.7 * (1 + errors.get(band, 0))
    return table, edges, fins


def test_band_tables_keep_run_bands_and_fill_the_rest():
    table, edges, fins = band_run({})
    values = model_bench.band_tables(table, edges, "R x1")
    assert np.allclose(values["band_hot_hz"], 0.9e9 * (fins / fins[0]) ** 0.7, rtol=1e-6)
    assert values["band_cold_hz"][16] == table[("cold", 16, 0.35)]


@pytest.mark.parametrize("errors, worst", [({8: 2e-3, 16: 5e-4}, "band 8"), ({8: 5e-4, 16: 2e-3}, "band 16")])
def test_band_tables_stop_on_the_worst_missed_band(errors, worst):
    table, edges, _ = band_run(errors)
    with pytest.raises(SystemExit, match=worst):
        model_bench.band_tables(table, edges, "R x1")


def test_band_tables_need_band_16():
    table, edges, _ = band_run({})
    del table[("hot", 16, 0.35)]
    with pytest.raises(SystemExit):
        model_bench.band_tables(table, edges, "R x1")
