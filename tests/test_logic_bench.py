import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

MISSING = (CASES / "logic_missing.txt").read_text()
WRAPPED = (CASES / "logic_unreachable_wrapped.txt").read_text()


# known outputs

def test_missing_reference_case():
    figures, failed = logic.parse_case(MISSING, "missing")
    assert figures == {"failures": 0, "lock_time_us": 1.26, "missing_pclk_cycles": 36}
    assert failed == []


def test_failed_check_is_counted():
    figures, failed = logic.parse_case(WRAPPED, "unreachable")
    assert figures["failures"] == 1
    assert figures["search_failed"] == 1 and figures["ever_locked"] == 0
    assert failed == ["unreachable: band 1 read back, 31 expected (3.785 us, band 1)"]


def test_reset_figure():
    text = "0 unknown output bits\nreset_unknowns = 3\n0 passed, 1 failed\n"
    assert logic.parse_figures(text, ("reset_unknowns",)) == {"reset_unknowns": 3}


# garbled and missing output

@pytest.mark.parametrize("old, new", [
    ("failures = 0", "failures = 0x"),
    ("failures = 0", "failures: 0"),
    ("failures = 0", "failures = nan"),
    ("lock_time_us = 1.2600", "lock_time_us = 1.26 us"),
    ("missing_pclk_cycles = 36", "missing_pclk_cycles ="),
])
def test_garbled_line_fails(old, new):
    assert old in MISSING
    with pytest.raises(logic.ParseError):
        logic.parse_case(MISSING.replace(old, new), "missing")


@pytest.mark.parametrize("name", ["failures", "lock_time_us", "missing_pclk_cycles"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in MISSING.splitlines() if not line.startswith(name))
    with pytest.raises(logic.ParseError, match=name):
        logic.parse_case(text, "missing")


def test_empty_output_fails():
    with pytest.raises(logic.ParseError):
        logic.parse_case("", "sweep")


def test_repeated_figure_fails():
    with pytest.raises(logic.ParseError, match="twice"):
        logic.parse_case(MISSING + "failures = 0\n", "missing")


def test_fail_lines_must_match_count():
    with pytest.raises(logic.ParseError, match="FAIL lines"):
        logic.parse_case(WRAPPED.replace("failures = 1", "failures = 0"), "unreachable")
    with pytest.raises(logic.ParseError, match="FAIL lines"):
        logic.parse_case(MISSING.replace("failures = 0", "failures = 2"), "missing")


def test_flag_must_be_zero_or_one():
    with pytest.raises(logic.ParseError, match="search_failed"):
        logic.parse_case(WRAPPED.replace("search_failed = 1", "search_failed = 2"), "unreachable")


# unreachable flag over every case

FLAGGED = ("unreachable", {"search_failed": 1, "ever_locked": 0})
UNFLAGGED = ("unreachable", {"search_failed": 0, "ever_locked": 0})
LOCKED = ("unreachable", {"search_failed": 1, "ever_locked": 1})
SWEEP = ("sweep", {"failures": 0})


def test_unreachable_flag_needs_every_case():
    assert logic.unreachable_flagged([FLAGGED, SWEEP, FLAGGED]) == 1
    assert logic.unreachable_flagged([FLAGGED, UNFLAGGED]) == 0
    assert logic.unreachable_flagged([UNFLAGGED, FLAGGED]) == 0
    assert logic.unreachable_flagged([LOCKED, FLAGGED]) == 0
    assert logic.unreachable_flagged([FLAGGED, LOCKED]) == 0


def test_unreachable_flag_without_cases_fails():
    with pytest.raises(ValueError):
        logic.unreachable_flagged([SWEEP])
