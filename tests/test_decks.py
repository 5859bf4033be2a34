import pytest

from kimsett import decks

CASES = decks.ROOT / "tests" / "cases"


def test_fill_puts_every_field_in_place():
    text = decks.fill("fill_template.sp", {"VDD": 0.7, "STOP": "2.5e-09"}, CASES)
    assert "vsupply vdd 0 0.7\n" in text
    assert ".tran 1p 2.5e-09\n" in text
    assert "@" not in text


def test_fill_refuses_a_field_the_deck_lacks():
    with pytest.raises(SystemExit, match="no field STEP"):
        decks.fill("fill_template.sp", {"VDD": 0.7, "STOP": 1, "STEP": 2}, CASES)


def test_fill_refuses_a_field_left_open():
    with pytest.raises(SystemExit, match="left unfilled: STOP"):
        decks.fill("fill_template.sp", {"VDD": 0.7}, CASES)


def test_fill_refuses_a_missing_deck():
    with pytest.raises(FileNotFoundError):
        decks.fill("no_such_deck.sp", {}, CASES)
