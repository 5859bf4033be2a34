import math

import numpy as np
import pytest

from kimsett import measure, mismatch

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# charge in intervals

def test_interval_charges_of_a_pulse_train():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where((t % 2.5e-9) < 0.5e-9, 20e-6, -1e-9)
    charges = measure.interval_charges(t, current, [0.0, 2.5e-9, 5e-9], 2.5e-9)
    assert charges == pytest.approx([20e-6 * 0.5e-9 - 1e-9 * 2e-9] * 3, rel=2e-3)


def test_interval_charges_outside_the_record_fail():
    t = np.linspace(0, 5e-9, 101)
    with pytest.raises(ValueError):
        measure.interval_charges(t, np.ones_like(t), [4e-9], 2.5e-9)
    with pytest.raises(ValueError):
        measure.interval_charges(t, np.ones(100), [0.0], 2.5e-9)


# offsets at the detector's inputs

def edges_at(t, rises, edge=5e-12):
    return 0.7 * sum(np.clip((t - rise) / edge, 0, 1) - np.clip((t - rise - 1e-9) / edge, 0, 1) for rise in rises)


def test_paired_offsets_keep_their_sign():
    t = np.linspace(0, 6e-9, 60001)
    ref = edges_at(t, [1e-9, 3.5e-9])
    fb = edges_at(t, [1e-9 + 12e-12, 3.5e-9 - 7e-12])
    offsets = measure.paired_offsets(t, ref, fb, 0.35, [1e-9, 3.5e-9], 0.6e-9)
    assert offsets == pytest.approx([12e-12, -7e-12], abs=0.05e-12)


def test_paired_offsets_without_a_nearby_fb_edge_fail():
    t = np.linspace(0, 6e-9, 60001)
    ref = edges_at(t, [1e-9, 3.5e-9])
    fb = edges_at(t, [1e-9])
    with pytest.raises(ValueError):
        measure.paired_offsets(t, ref, fb, 0.35, [1e-9, 3.5e-9], 0.6e-9)


# zero of the charge

def pump_charges(offsets, up=70e-6, down=64e-6, reset=50e-12, leakage=2e-9):
    # up on for the lag plus the reset pulse, down for the lead plus the reset pulse
    offsets = np.asarray(offsets)
    return (up * (np.maximum(offsets, 0) + reset) - down * (np.maximum(-offsets, 0) + reset)
            + leakage * 2.5e-9)


def test_zero_charge_of_mismatched_currents():
    offsets = np.array([-30e-12, -15e-12, 0.0, 15e-12, 30e-12])
    found = measure.zero_charge_crossing(offsets, pump_charges(offsets))
    # the down current must run longer than the up current by (70 - 64)/64 of the reset pulse
    expected = -(6e-6 * 50e-12 + 2e-9 * 2.5e-9) / 64e-6
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(-4.77e-12, abs=0.01e-12)


def test_zero_charge_with_the_up_current_weak_lies_on_the_lag_side():
    offsets = np.array([-30e-12, -15e-12, 0.0, 15e-12, 30e-12])
    found = measure.zero_charge_crossing(offsets, pump_charges(offsets, up=64e-6, down=70e-6, leakage=0))
    assert found == pytest.approx(6e-6 * 50e-12 / 64e-6, rel=1e-9)


def test_zero_charge_outside_the_offsets_fails():
    offsets = np.array([-30e-12, -15e-12, 0.0, 15e-12, 30e-12])
    with pytest.raises(ValueError, match="does not cross"):
        measure.zero_charge_crossing(offsets, pump_charges(offsets, up=100e-6, down=50e-6))


def test_zero_charge_falling_with_the_lag_fails():
    offsets = np.array([-30e-12, -15e-12, 0.0, 15e-12, 30e-12])
    with pytest.raises(ValueError, match="wrong way"):
        measure.zero_charge_crossing(offsets, -pump_charges(offsets))


def test_zero_charge_garbled_input_fails():
    with pytest.raises(ValueError):
        measure.zero_charge_crossing([-1e-11, 1e-11], [1e-16])
    with pytest.raises(ValueError):
        measure.zero_charge_crossing([-1e-11, float("nan")], [-1e-16, 1e-16])
    with pytest.raises(ValueError):
        measure.zero_charge_crossing([1e-11, -1e-11], [-1e-16, 1e-16])


# statistics over seeds

def test_mean_plus_three_sigma():
    assert measure.mean_plus_three_sigma([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(3 + 3 * math.sqrt(2.5))
    assert measure.mean_plus_three_sigma([-1.0, -2.0, -3.0, -4.0, -5.0]) == pytest.approx(3 + 3 * math.sqrt(2.5))


def test_mean_plus_three_sigma_needs_three_finite_values():
    with pytest.raises(ValueError):
        measure.mean_plus_three_sigma([1.0, 2.0])
    with pytest.raises(ValueError):
        measure.mean_plus_three_sigma([1.0, 2.0, float("inf")])


def test_largest_magnitude_in_both_orders():
    assert measure.largest_magnitude({"vl": 3.0, "mid": -5.0, "vh": 4.0}) == ("mid", -5.0)
    assert measure.largest_magnitude({"vh": 4.0, "mid": -5.0, "vl": 3.0}) == ("mid", -5.0)
    assert measure.largest_magnitude({"a": -1.0, "b": 2.0}) == ("b", 2.0)
    assert measure.largest_magnitude({"b": 2.0, "a": -1.0}) == ("b", 2.0)


def test_largest_magnitude_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        measure.largest_magnitude({})
    with pytest.raises(ValueError):
        measure.largest_magnitude({"a": float("nan")})


# mismatch copies

def cells():
    return mismatch.subcircuits((CASES / "mismatch_cells.sp").read_text())


def test_device_fins():
    assert mismatch.device_fins("Nq q y vdd vdd pmos_slvt l=21n nfin=6") == 6
    assert mismatch.device_fins("Nint vint p vmid vss nmos_lvt l=21n nfin=96 $ nfin=8 in a comment") == 96
    for line in ("Nq q y vdd vdd pmos_slvt l=21n", "Nq q y vdd vdd pmos_slvt nfin=2.5", "Nq q y 0 0 nmos nfin=x",
                 "Nq q y 0 0 nmos nfin=2 nfin=3"):
        with pytest.raises(ValueError):
            mismatch.device_fins(line)


def test_each_instance_gets_its_own_copy():
    text, offsets = mismatch.mismatched(cells(), ["pair"], np.random.default_rng(3))
    found = mismatch.subcircuits(text)
    assert sorted(found) == ["pair", "pair_xleft", "pair_xright"]
    assert "xleft a b vdd vss pair_xleft" in "\n".join(found["pair"]).lower()
    assert found["pair_xleft"][-1] == ".ends pair_xleft"
    assert sorted(offsets) == ["pair.nbias", "pair.xleft.nn", "pair.xleft.np", "pair.xright.nn", "pair.xright.np"]
    assert offsets["pair.xleft.nn"][1] != offsets["pair.xright.nn"][1]


def test_comment_stays_after_the_offset():
    text, offsets = mismatch.mismatched(cells(), ["pair"], np.random.default_rng(3))
    line = next(line for line in text.splitlines() if line.startswith("Nbias"))
    assert line.startswith("Nbias t t vss vss nmos_lvt l=42n nfin=16 delvtrand=")
    assert line.endswith("$ sixteen fins")
    assert float(line.split("delvtrand=")[1].split()[0]) == pytest.approx(offsets["pair.nbias"][1], rel=1e-6)


def test_sigma_falls_as_one_over_root_fins():
    many = mismatch.subcircuits(".subckt wide a vss\n" + "\n".join(
        f"N{k}a a a vss vss nmos_lvt l=21n nfin=1\nN{k}b a a vss vss nmos_lvt l=21n nfin=16" for k in range(4000))
        + "\n.ends wide\n")
    _, offsets = mismatch.mismatched(many, ["wide"], np.random.default_rng(11), sigma=10e-3)
    one = np.array([volts for (fins, volts) in offsets.values() if fins == 1])
    sixteen = np.array([volts for (fins, volts) in offsets.values() if fins == 16])
    assert np.std(one) == pytest.approx(10e-3, rel=0.05)
    assert np.std(sixteen) == pytest.approx(2.5e-3, rel=0.05)


def test_seeds_repeat_and_differ():
    first, _ = mismatch.mismatched(cells(), ["pair"], np.random.default_rng(5))
    again, _ = mismatch.mismatched(cells(), ["pair"], np.random.default_rng(5))
    other, _ = mismatch.mismatched(cells(), ["pair"], np.random.default_rng(6))
    assert first == again
    assert first != other


def test_garbled_cells_fail():
    with pytest.raises(ValueError, match="no .ends"):
        mismatch.subcircuits(".subckt a x\nN1 x x 0 0 nmos_lvt nfin=1\n")
    with pytest.raises(ValueError, match="not defined"):
        mismatch.mismatched(cells(), ["missing"], np.random.default_rng(1))
    broken = mismatch.subcircuits(".subckt a x vss\nN1 x x vss vss nmos_lvt l=21n\n.ends a\n")
    with pytest.raises(ValueError, match="nfin"):
        mismatch.mismatched(broken, ["a"], np.random.default_rng(1))
    with pytest.raises(ValueError, match="sigma"):
        mismatch.mismatched(cells(), ["pair"], np.random.default_rng(1), sigma=0)
