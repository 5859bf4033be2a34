import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_full_bench", ROOT / "benches" / "loop_full.py")
loop_full = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_full)

VDD = 0.7
PERIOD = 2.5e-9


def clock(t, delay, edge=20e-12):
    """A clock with linear 20 ps edges, rising at delay and every period after it."""
    time = (t - delay) % PERIOD
    rising = np.clip(time / edge, 0, 1)
    falling = np.clip((time - PERIOD / 2) / edge, 0, 1)
    return VDD * (rising - falling)


def hold_wave(lag):
    t = np.arange(0, 40 * PERIOD, 1e-12)
    return t, {"v(refclk)": clock(t, 0.3e-9), "v(fb)": clock(t, 0.3e-9 + lag),
               "v(xpll.vctrl)": np.where(t < 20 * PERIOD, 0.2, 0.41), "v(xpll.vint)": np.full(t.size, 0.39)}


@pytest.mark.parametrize("lag", [5e-12, -3e-12])
def test_held_figures_read_the_hold_after_lock(lag):
    t, wave = hold_wave(lag)
    figures = loop_full.held_figures(t, wave, VDD, 20 * PERIOD)
    # fb lagging the reference reads positive
    assert figures["static_phase_offset_ps"] == pytest.approx(lag * 1e12, abs=0.05)
    assert figures["final_vctrl_v"] == pytest.approx(0.41, abs=1e-3)
    assert figures["final_vint_v"] == pytest.approx(0.39)


def test_held_figures_need_every_trace():
    t, wave = hold_wave(5e-12)
    del wave["v(xpll.vint)"]
    with pytest.raises(KeyError):
        loop_full.held_figures(t, wave, VDD, 20 * PERIOD)
