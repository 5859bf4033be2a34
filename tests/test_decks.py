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


def test_wire_cap_follows_the_environment(monkeypatch):
    monkeypatch.delenv("KIMSETT_WIRE_CAP", raising=False)
    assert decks.wire_cap() == "0.15f"
    monkeypatch.setenv("KIMSETT_WIRE_CAP", "0.30f")
    assert decks.wire_cap() == "0.30f"
    run = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}
    assert ".param wire_cap=0.30f" in decks.preamble("wire load", run, [])


def test_wire_cap_refuses_a_garbled_value(monkeypatch):
    for value in ("0.30", "0.3 f", "", "0.30fF"):
        monkeypatch.setenv("KIMSETT_WIRE_CAP", value)
        with pytest.raises(SystemExit, match="KIMSETT_WIRE_CAP"):
            decks.wire_cap()


def test_every_bench_deck_takes_the_wire_load_from_its_script():
    for deck in sorted((decks.ROOT / "benches").glob("*.sp")):
        settings = [line for line in deck.read_text().splitlines() if line.lower().startswith(".param wire_cap")]
        if "{wire_cap}" in deck.read_text():
            assert settings == [".param wire_cap=@WIRE_CAP@"], deck.name


def test_reservoir_start_puts_each_edge_at_its_full_window_tap():
    line = decks.reservoir_start("xpll.xwindow", 0.7)
    assert line == ".ic v(xpll.xwindow.upper)=0.45000 v(xpll.xwindow.lower)=0.25000"
