import math
from pathlib import Path

import numpy as np
import pytest

from kimsett import noise

CASES = Path(__file__).parent / "cases"
PERIOD = 312.5e-12


# reading .noise output

def test_device_noise_is_read_as_power():
    result = noise.read_noise(CASES / "noise_devices.txt")
    assert result["frequency"].tolist() == [1e6, 1e7]
    assert sorted(result["devices"]) == ["nm1", "r1"]
    whole, flicker = result["devices"]["nm1"]
    white, coefficient = noise.white_and_flicker(result["frequency"], whole, flicker, 1e6)
    assert white == pytest.approx(4e-22, rel=1e-9)
    assert coefficient == pytest.approx(1e-16, rel=1e-9)
    assert result["devices"]["r1"][0] == pytest.approx([1e-24, 1e-24], rel=1e-9)
    assert result["gain"] == pytest.approx([2, 2], rel=1e-9)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short.txt", "noise_no_devices.txt", "noise_absent.txt"])
def test_bad_noise_output_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_noise(CASES / name)


def test_flicker_that_does_not_fall_as_one_over_f_fails():
    frequencies = np.array([1e6, 1e7])
    with pytest.raises(noise.NoiseError):
        noise.white_and_flicker(frequencies, np.array([2e-22, 2e-22]), np.array([1e-22, 1e-22]), 1e6)


def test_groups_sum_their_devices_and_must_cover_each_once():
    devices = {"n.xbias.nvi_in": (np.array([1.0, 2.0]), None), "n.xbias.nref_tail": (np.array([3.0, 5.0]), None),
               "r.xbias.rvi": (np.array([0.5, 0.5]), None)}
    fine = lambda name: name.split(".")[-1] in ("nvi_in", "rvi")
    sums = noise.grouped(devices, {"fine": fine, "reference": lambda name: not fine(name)})
    assert sums["fine"].tolist() == [1.5, 2.5]
    assert sums["reference"].tolist() == [3.0, 5.0]
    with pytest.raises(noise.NoiseError):
        noise.grouped(devices, {"fine": fine, "all": lambda name: True})
    with pytest.raises(noise.NoiseError):
        noise.grouped(devices, {"fine": fine, "reference": lambda name: not fine(name), "other": lambda name: False})


# integration through the loop

def test_white_oscillator_noise_through_a_first_order_loop():
    # S = A / f^2 and |1 - H|^2 = f^2 / (f^2 + fc^2) integrate to (A / fc) (atan(f2 / fc) - atan(f1 / fc))
    amplitude, corner, carrier = 2e3, 5e6, 3.2e9
    frequencies = np.logspace(3, 9, 4001)
    error = 1 / (1 + corner / (1j * frequencies))
    spectrum = amplitude / frequencies ** 2 * np.abs(error) ** 2
    power = amplitude / corner * (math.atan(200e6 / corner) - math.atan(10e3 / corner))
    expected = math.sqrt(power) / (2 * math.pi * carrier)
    assert noise.integrated_jitter(frequencies, spectrum, carrier) == pytest.approx(expected, rel=1e-4)


def test_integration_needs_the_whole_span():
    frequencies = np.logspace(5, 9, 101)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequencies, 1 / frequencies ** 2, 3.2e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(np.logspace(3, 9, 101), np.full(101, np.nan), 3.2e9)


def test_ring_spectrum_has_its_white_and_flicker_parts():
    white, flicker = 4.0, 4.0e6
    assert noise.ring_spectrum([1e6], white, flicker)[0] == pytest.approx(2 * white / (2 * math.pi * 1e6) ** 2)
    assert noise.ring_spectrum([1e8], white, 0.0)[0] == pytest.approx(white / (2 * math.pi * 1e8) ** 2)


def test_error_transfer_passes_high_frequencies_and_cuts_low_ones():
    error = np.abs(noise.error_transfer(np.array([1e4, 1e9]), 60e-6, 0.8e9, 8, 7e3, 9e-12, 0.23e-12))
    assert error[0] < 1e-3
    assert error[1] == pytest.approx(1, abs=0.01)


# impulse sensitivity

def synthetic_rises(kicks, shifts, stop=20e-9, period=PERIOD, phases=8):
    series = []
    for k in range(phases):
        times = np.arange(0.1e-9 + k * period / phases, stop, period)
        # the run's start, whose period is still settling, stays out of the first kick's baseline
        times = np.where(times < 0.4e-9, times - 2e-12, times)
        for kick, shift in zip(kicks, shifts):
            times = np.where(times > kick + 20e-12, times + shift, times)
        series.append(times)
    return series


def test_kick_shifts_are_found_with_their_phase_and_sign():
    kicks = 1e-9 + np.arange(6) * (4 * PERIOD + PERIOD / 6)
    shifts = [0.4e-12, -0.2e-12, 0.1e-12, -0.6e-12, 0.3e-12, 0.05e-12]
    found, phases, periods = noise.kick_shifts(synthetic_rises(kicks, shifts), kicks, PERIOD, 2 * PERIOD, 2 * PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert periods == pytest.approx(PERIOD, rel=1e-9)
    # the first rise of series 0 is at 0.1 ns, and each kick moves its phase on by a sixth of a cycle
    expected = ((kicks - 0.1e-9 - np.cumsum([0.0] + shifts[:-1])) / PERIOD) % 1.0
    wide, _, _ = noise.kick_shifts(synthetic_rises(kicks, shifts), kicks, PERIOD, 2 * PERIOD, 1e-6)
    assert abs(wide[0] - shifts[0]) > 0.1e-12
    assert phases == pytest.approx(expected, abs=1e-6)
    values = noise.sensitivity(found, periods, 1.5e-15)
    assert values[0] == pytest.approx(-2 * math.pi * 0.4e-12 / PERIOD / 1.5e-15, rel=1e-6)
    assert values[1] > 0


def test_a_kick_without_crossings_after_it_fails():
    kicks = np.array([1e-9, 19.9e-9])
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(synthetic_rises(kicks, [0.1e-12, 0.1e-12]), kicks, PERIOD, 2 * PERIOD, 2 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts([np.array([])], kicks, PERIOD, 2 * PERIOD, 2 * PERIOD)


def test_periodic_interpolation_wraps_around_the_cycle():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    assert noise.periodic([0.0], phases, values)[0] == pytest.approx(5.0)
    assert noise.periodic([1.25], phases, values)[0] == pytest.approx(2.5)


# ring devices

RING = """.subckt ring vring en ph0 ph1 vdd vss
Nstage_tn ph0 ph1 vss vss nmos_rvt l=42n nfin=728 $ note
Nstage_tp ph0 ph1 vring vdd pmos_rvt l=42n nfin=728
Nhold ph1 vss vss vss nmos_rvt l=21n nfin=48
.ends ring
"""


def test_ring_devices_are_taken_between_phases():
    devices = noise.ring_devices(RING)
    assert [device["name"] for device in devices] == ["Nstage_tn", "Nstage_tp"]
    assert devices[1]["source"] == "vring"
    assert devices[1]["kind"] == ("pmos_rvt", "42n", 728)
    with pytest.raises(noise.NoiseError):
        noise.ring_devices(RING.replace("nfin=728 $", "$"))
    with pytest.raises(noise.NoiseError):
        noise.ring_devices(".subckt other a b\n.ends other\n")


def flat_table(white, flicker, source_v=0.0):
    grid = np.linspace(-0.1, 0.6, 5)
    return noise.DeviceTable(grid, grid, np.full((5, 5), white), np.full((5, 5), flicker), source_v)


def test_ring_noise_weighs_each_device_by_its_nodes():
    phase = np.arange(64) / 64
    nets = {"ph0": 0.2 + 0.1 * np.sin(2 * np.pi * phase), "ph1": 0.2 - 0.1 * np.sin(2 * np.pi * phase),
            "vring": np.full(64, 0.4)}
    devices = noise.ring_devices(RING)
    tables = {devices[0]["kind"]: flat_table(2e-22, 1e-16), devices[1]["kind"]: flat_table(3e-22, 4e-16, 0.4)}
    drain = {"ph0": np.full(64, 2e12), "ph1": np.zeros(64)}
    white, flicker, _ = noise.ring_phase_noise(devices, tables, nets, drain, 0.5e12)
    assert white == pytest.approx(4e24 * 2e-22 + 2.25e24 * 3e-22, rel=1e-9)
    assert flicker == pytest.approx(4e24 * 1e-16 + 2.25e24 * 4e-16, rel=1e-9)
    # a sensitivity that changes sign over the cycle cancels in the flicker part only
    drain = {"ph0": np.where(phase < 0.5, 2e12, -2e12), "ph1": np.zeros(64)}
    white, flicker, _ = noise.ring_phase_noise(devices[:1], tables, nets, drain, 0.0)
    assert white == pytest.approx(4e24 * 2e-22, rel=1e-9)
    assert flicker == pytest.approx(0.0, abs=1e-6 * 4e24 * 1e-16)


def test_a_device_outside_its_table_fails():
    table = flat_table(1e-22, 1e-16)
    with pytest.raises(noise.NoiseError):
        table.at(np.array([0.7]), np.array([0.2]), np.array([0.0]))


# supply ripple

def test_ripple_amplitude_is_found_beside_a_drift():
    cycles = np.arange(70)
    edges = 1e-9 + cycles * PERIOD + 2e-18 * cycles ** 2
    edges = edges + 0.3e-12 * np.sin(2 * np.pi * 100e6 * edges + 0.7)
    assert noise.ripple_amplitude(edges, 100e6, PERIOD) == pytest.approx(0.3e-12, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.ripple_amplitude(edges[:20], 100e6, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.ripple_amplitude(np.delete(edges, 30), 100e6, PERIOD)


def test_sine_amplitude_beside_a_drift():
    t = np.sort(np.random.default_rng(3).uniform(2e-9, 22e-9, 64))
    y = 2e-3 + 1e3 * t + 25e-6 * np.cos(2 * np.pi * 100e6 * t - 1.1)
    assert noise.sine_amplitude(t, y, 100e6) == pytest.approx(25e-6, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.sine_amplitude(t[:10], y[:10], 100e6)
