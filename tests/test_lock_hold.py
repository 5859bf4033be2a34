import numpy as np
import pytest

from kimsett import measure

PERIOD = 2.5e-9
PROBE_EDGE = 3.2e-9


def square(t, delay, period=PERIOD, edge=20e-12, high=0.7):
    phase = np.mod(t - delay, period)
    return high * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def locked_edges(cycles=200, offset=1.5e-12, start=10e-9):
    ref = start + PERIOD * np.arange(cycles)
    return ref, ref + offset


# placement options of the step probe

def probe_waves(fb_rise=1.0e-9, buffer_delay=15e-12, second_reference=False):
    t = np.linspace(0, 6e-9, 60001)
    fb = square(t, fb_rise - 10e-12)
    ref = np.where(t < PROBE_EDGE - 0.5e-9, 0.0, square(t, PROBE_EDGE + buffer_delay - 10e-12))
    if not second_reference:
        ref = np.where(t < PROBE_EDGE + 1.5e-9, ref, 0.0)
    return t, fb, ref


def test_placement_with_one_reference_edge_and_clearance():
    t, fb, ref = probe_waves(fb_rise=2.5e-9, buffer_delay=22e-12)
    first_fb, delay, _ = measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 30e-12, 0.75e-9, PERIOD / 4,
                                                     clearance=PERIOD / 8, single=True)
    assert first_fb == pytest.approx(2.5e-9, abs=0.2e-12)
    assert delay == pytest.approx(22e-12, abs=0.2e-12)


def test_placement_refuses_fb_inside_the_clearance():
    # 3.0 ns lies 0.2 ns ahead of the probe edge, inside PERIOD/8 = 0.3125 ns
    t, fb, ref = probe_waves(fb_rise=3.0e-9)
    assert measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 30e-12, 0.75e-9, PERIOD / 4)[0] == \
        pytest.approx(3.0e-9, abs=0.2e-12)
    with pytest.raises(ValueError, match="no fb rise"):
        measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 30e-12, 0.75e-9, PERIOD / 4, clearance=PERIOD / 8)


def test_placement_refuses_a_second_reference_edge_when_single():
    t, fb, ref = probe_waves(second_reference=True)
    measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 30e-12, 0.75e-9, PERIOD / 4)
    with pytest.raises(ValueError, match="not one"):
        measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 30e-12, 0.75e-9, PERIOD / 4, single=True)


def test_placement_refuses_a_reference_edge_before_its_source():
    t, fb, ref = probe_waves(buffer_delay=-100e-12)
    with pytest.raises(ValueError, match="before its source"):
        measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 30e-12, 0.75e-9, PERIOD / 4, clearance=PERIOD / 8)
    with pytest.raises(ValueError, match="clearance"):
        measure.reference_placement(t, fb, ref, 0.35, PROBE_EDGE, 30e-12, 0.75e-9, PERIOD / 4, clearance=-1e-12)


# snapshot of the start run

def test_snapshot_edge_after_a_late_first_edge():
    t = np.linspace(0, 5.5e-9, 55001)
    fb = np.where(t < 2e-9, 0.0, square(t, 2.9e-9 - 10e-12))
    edge, before = measure.snapshot_edge(t, fb, 0.35, 2.5e-9)
    assert edge == pytest.approx(2.9e-9, abs=0.2e-12)
    assert before is None


def test_snapshot_edge_after_an_early_first_edge():
    # the first edge at 0.53 ns sets the phase detector, and the snapshot goes before the next
    t = np.linspace(0, 5.5e-9, 55001)
    fb = square(t, 0.53e-9 - 10e-12)
    edge, before = measure.snapshot_edge(t, fb, 0.35, 2.5e-9)
    assert edge == pytest.approx(0.53e-9 + PERIOD, abs=0.2e-12)
    assert before == pytest.approx(0.53e-9, abs=0.2e-12)


def test_snapshot_edge_refuses_a_record_without_a_late_edge():
    t = np.linspace(0, 2.4e-9, 2401)
    with pytest.raises(ValueError, match="no fb rise"):
        measure.snapshot_edge(t, square(t, 0.5e-9), 0.35, 2.5e-9)
    fb = square(t, 0.5e-9)
    fb[10] = np.nan
    with pytest.raises(ValueError):
        measure.snapshot_edge(t, fb, 0.35, 0.1e-9)


# lock windows

def test_window_count_errors_known_answer():
    ref, fb = locked_edges()
    # one fb edge missing in the second window and one extra in the third
    fb = np.sort(np.concatenate((np.delete(fb, 100), [ref[150] + PERIOD / 3])))
    errors = measure.window_count_errors(ref, fb, ref[5] - PERIOD / 2, 64, 3)
    assert errors == [0, -1, 1]


def test_window_count_errors_count_an_fb_edge_just_ahead_of_its_reference():
    ref, fb = locked_edges(offset=-3e-12)
    assert measure.window_count_errors(ref, fb, ref[0], 64, 3) == [0, 0, 0]
    assert measure.window_count_errors(ref, ref + 3e-12, ref[0], 64, 3) == [0, 0, 0]


def test_window_count_errors_refuse_short_or_garbled_records():
    ref, fb = locked_edges(cycles=150)
    with pytest.raises(ValueError, match="windows"):
        measure.window_count_errors(ref, fb, ref[0], 64, 3)
    ref, fb = locked_edges()
    with pytest.raises(ValueError, match="before the last window"):
        measure.window_count_errors(ref, fb[:150], ref[0], 64, 3)
    garbled = fb.copy()
    garbled[20] = np.nan
    with pytest.raises(ValueError):
        measure.window_count_errors(ref, garbled, ref[0], 64, 3)
    with pytest.raises(ValueError):
        measure.window_count_errors(ref, fb, ref[0], 0, 3)


# offset spread and drift

def test_offset_spread_known_answer_in_both_orders():
    ref, fb = locked_edges()
    early = fb.copy()
    early[70], early[90] = ref[70] + 2.5e-12, ref[90] - 0.5e-12
    late = fb.copy()
    late[70], late[90] = ref[70] - 0.5e-12, ref[90] + 2.5e-12
    for shifted in (early, late):
        assert measure.offset_spread(ref, shifted, ref[64], ref[127]) == pytest.approx(3e-12, abs=1e-16)
    # edges outside the span do not count
    assert measure.offset_spread(ref, early, ref[100], ref[127]) == pytest.approx(0, abs=1e-16)


def test_offset_spread_refuses_a_slipped_or_empty_span():
    ref, fb = locked_edges()
    with pytest.raises(ValueError, match="no fb edge"):
        measure.offset_spread(ref, np.delete(fb, 80), ref[64], ref[127])
    with pytest.raises(ValueError, match="at least 2"):
        measure.offset_spread(ref, fb, ref[64] + 1e-12, ref[64] + 2e-12)


def test_offset_drift_known_answer_both_signs():
    ref, fb = locked_edges(cycles=20)
    for slope in (0.3e-12, -0.7e-12):
        drifting = fb + slope * np.arange(ref.size)
        assert measure.offset_drift(ref, drifting, 8) == pytest.approx(slope, rel=1e-6)
    # cycles after the first eight do not count
    late = fb + np.where(np.arange(ref.size) >= 8, 20e-12, 0.0)
    assert measure.offset_drift(ref, late, 8) == pytest.approx(0, abs=1e-18)


def test_offset_drift_refuses_short_or_garbled_input():
    ref, fb = locked_edges(cycles=20)
    with pytest.raises(ValueError):
        measure.offset_drift(ref[:5], fb, 8)
    with pytest.raises(ValueError):
        measure.offset_drift(ref, fb, 2)
    with pytest.raises(ValueError, match="no fb edge"):
        measure.offset_drift(ref, np.delete(fb, 3), 8)
    garbled = fb.copy()
    garbled[2] = np.inf
    with pytest.raises(ValueError):
        measure.offset_drift(ref, garbled, 8)
