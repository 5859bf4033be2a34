import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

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
