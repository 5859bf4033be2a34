import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import loop_full  # noqa: E402

TARGET = loop.TARGET_HZ
BOTTOM, MIDDLE, TOP = 0.25, 0.35, 0.45
GRID = (BOTTOM, MIDDLE, TOP)
STEP = 1.045
# 7.2 % across the window, 1.6 band steps
SLOPE = 0.072 / (TOP - BOTTOM)


def bands(lock_band, lock_vctrl):
    """Geometric bands, linear in vctrl, with lock_band reaching the target at lock_vctrl."""
    def frequency(band, vctrl):
        return TARGET * STEP ** (band - lock_band) * (1 + SLOPE * (vctrl - lock_vctrl))
    return frequency


def counted(frequency):
    calls = []

    def wrapped(band, vctrl):
        assert 0 <= band <= loop.decks.UNITS, f"band {band} outside the code range"
        calls.append((band, vctrl))
        return frequency(band, vctrl)
    return wrapped, calls


def test_preset_from_below_with_known_margins():
    frequency = bands(16, 0.40)
    choice = loop.preset_choice(frequency, GRID, 10)
    assert (choice["code"], choice["final"], choice["step"]) == (15, 16, 1)
    assert choice["lock"] == pytest.approx(0.40)
    assert choice["inside"] == pytest.approx(TOP - 0.40)
    # band 15 at the top trip point runs 1/STEP of band 16 there, and heads past it on its own slope
    at_top = frequency(15, TOP)
    assert choice["beyond"] == pytest.approx((TARGET - at_top) / (at_top - frequency(15, MIDDLE)) * (TOP - MIDDLE))


def test_preset_from_above_when_the_next_band_locks_at_the_trip_point():
    # band 16 locks 2 mV inside the top trip point, short of the margin, so the preset comes from
    # above: band 18 passes the target at the bottom trip point and steps down to 17
    frequency = bands(16, TOP - 2e-3)
    assert frequency(17, BOTTOM) < TARGET < frequency(18, BOTTOM)
    choice = loop.preset_choice(frequency, GRID, 16)
    assert (choice["code"], choice["final"], choice["step"]) == (18, 17, -1)
    lock = TOP - 2e-3 + (1 / STEP - 1) / SLOPE
    assert choice["lock"] == pytest.approx(lock)
    assert choice["inside"] == pytest.approx(lock - BOTTOM)
    assert choice["beyond"] == pytest.approx((frequency(18, BOTTOM) - TARGET) / (frequency(18, MIDDLE) - frequency(18, BOTTOM))
                                             * (MIDDLE - BOTTOM))
    assert min(choice["inside"], choice["beyond"]) >= loop.PRESET_MARGIN


def test_preset_at_the_bottom_of_the_range_comes_from_above():
    frequency, calls = counted(bands(0, 0.33))
    choice = loop.preset_choice(frequency, GRID, 3)
    assert (choice["code"], choice["final"], choice["step"]) == (1, 0, -1)
    assert choice["lock"] == pytest.approx(0.33)
    assert min(band for band, _ in calls) == 0


def test_preset_at_the_top_of_the_range_comes_from_below():
    top = loop.decks.UNITS
    frequency, calls = counted(bands(top, 0.37))
    choice = loop.preset_choice(frequency, GRID, top - 2)
    assert (choice["code"], choice["final"], choice["step"]) == (top - 1, top, 1)
    assert max(band for band, _ in calls) == top


def test_preset_at_the_top_of_the_range_with_no_room_below_keeps_the_better_side(capsys):
    # the top band locks 1 mV inside the top trip point and nothing lies above it
    top = loop.decks.UNITS
    frequency = bands(top, TOP - 1e-3)
    choice = loop.preset_choice(frequency, GRID, top)
    assert choice["step"] == -1 or choice["inside"] == pytest.approx(1e-3)
    assert "margins" in capsys.readouterr().out


def test_preset_fails_where_no_band_locks():
    def frequency(band, vctrl):
        return 0.2 * TARGET * STEP ** band * (1 + SLOPE * (vctrl - MIDDLE))
    with pytest.raises(SystemExit, match="no band locks"):
        loop.preset_choice(frequency, GRID, 16)


def test_preset_refuses_a_band_that_falls_with_vctrl():
    good = bands(16, 0.40)

    def frequency(band, vctrl):
        return good(band, 2 * MIDDLE - vctrl)
    with pytest.raises(SystemExit, match="does not rise"):
        loop.preset_choice(frequency, GRID, 16)


@pytest.mark.parametrize("guess", [0, 9, 16, 31])
def test_first_band_from_any_guess(guess):
    assert loop.first_band(lambda band: band >= 12, guess) == 12
    assert loop.first_band(lambda band: False, guess) == loop.decks.UNITS + 1
    assert loop.first_band(lambda band: True, guess) == 0


# the whole transistor run's set-up, through the loop bench's own preset, with stubbed runs

def test_loop_full_setup_runs_through_the_shared_preset(monkeypatch, tmp_path, capsys):
    frequency, calls = counted(bands(16, 0.40))
    vdd = 0.7
    run = {"vdd": vdd, "folder": tmp_path}
    edges = {"low": 0.25, "mid": 0.35, "high": 0.45}
    trips = {"window_low_v": 0.2512, "window_high_v": 0.4495}
    monkeypatch.setattr(loop, "MEASURED", {})
    monkeypatch.setattr(loop, "MEASURING", {})
    monkeypatch.setattr(loop.decks, "oscillator_point",
                        lambda run, code, vctrl, bypass: {"frequency": frequency(code, vctrl)})
    monkeypatch.setattr(loop.model_bench, "comparator_edges", lambda run, edges, full_only: trips)
    monkeypatch.setattr(loop.decks, "bias_operating_point", lambda run, code, vctrl, folder, bypass: "bias log")
    monkeypatch.setattr(loop.decks, "operating_point", lambda log: {"xbias.jref": 0.3, "vring": 0.41, "other": 1.0})
    monkeypatch.setattr(loop, "pump_operating_point", lambda run, code, vctrl, folder: ({"xcp.bias": 0.2}, None))
    held = []
    monkeypatch.setattr(loop, "held_start", lambda run, preset, folder: held.append(preset) or ".ic v(held)=0")

    code, start = loop_full.setup(run, edges)

    assert code == 15
    assert held[0]["band"] == 15 and held[0]["bias"] == {"xbias.jref": 0.3, "vring": 0.41}
    assert start.startswith(".ic v(held)=0\n")
    assert "preset_band" in capsys.readouterr().out
    # the walk reads the measured trip points, not the ideal edges
    assert (16, trips["window_high_v"]) in calls


def test_loop_full_target_keeps_the_bench_status(tmp_path):
    for name in ("Makefile", "rtl/rtl.mk", "model/model.mk"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    make = ["make", "--no-print-directory", "-o", "deps", "-o", "cosim", "loop_full"]
    failed = subprocess.run(make + ["SIGNOFF=false"], cwd=tmp_path, capture_output=True, text=True)
    passed = subprocess.run(make + ["SIGNOFF=true"], cwd=tmp_path, capture_output=True, text=True)
    assert failed.returncode != 0
    assert passed.returncode == 0, passed.stderr
    assert (tmp_path / "build" / "loop_full.log").exists()
