from pathlib import Path

import pytest

from kimsett import measure, spice

LATCHED_LOG = (Path(__file__).parent / "cases" / "ring_startup_latched.log").read_text()


def test_latched_ring_reads_zero():
    spice.check_log(LATCHED_LOG, transient=True, may_fail=["first_rise", "fifth_rise"])
    figures = spice.parse_measures(LATCHED_LOG, ["out_max", "out_min"], may_fail=["first_rise", "fifth_rise"])
    assert measure.startup_frequency_ghz(figures, 0.665) == 0.0


def test_failed_edges_void_the_run_unless_allowed():
    with pytest.raises(spice.SpiceError):
        spice.check_log(LATCHED_LOG, transient=True)
    with pytest.raises(spice.SpiceError):
        spice.check_log(LATCHED_LOG, transient=True, may_fail=["first_rise"])
    with pytest.raises(spice.SpiceError):
        spice.parse_measures(LATCHED_LOG, ["out_max"], may_fail=["fifth_rise"])


def test_running_ring_frequency():
    # five rising edges 0.3125 ns apart are four periods of 3.2 GHz
    figures = {"first_rise": 4.1e-9, "fifth_rise": 4.1e-9 + 4 * 0.3125e-9, "out_min": 0.0, "out_max": 0.7}
    assert measure.startup_frequency_ghz(figures, 0.7) == pytest.approx(3.2, rel=1e-9)
    swapped = dict(figures, first_rise=figures["fifth_rise"], fifth_rise=figures["first_rise"])
    with pytest.raises(ValueError):
        measure.startup_frequency_ghz(swapped, 0.7)


def test_swinging_output_without_five_edges_fails():
    with pytest.raises(ValueError):
        measure.startup_frequency_ghz({"out_min": 0.01, "out_max": 0.69}, 0.7)
    with pytest.raises(KeyError):
        measure.startup_frequency_ghz({"first_rise": 4e-9, "fifth_rise": 5e-9}, 0.7)
