import importlib.util
import shutil
import subprocess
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


def bands(lock_band, lock_vctrl, step=1.045, slope=0.36):
    target = loop_full.loop.TARGET_HZ

    def frequency(band, vctrl):
        return target * step ** (band - lock_band) * (1 + slope * (vctrl - lock_vctrl))
    return frequency


# the whole transistor run's set-up, through the loop bench's own preset, with stubbed runs

def test_loop_full_setup_runs_through_the_shared_preset(monkeypatch, tmp_path, capsys):
    frequency = bands(16, 0.40)
    calls = []
    vdd = 0.7
    run = {"vdd": vdd, "folder": tmp_path}
    edges = {"low": 0.25, "mid": 0.35, "high": 0.45}
    trips = {"window_low_v": 0.2512, "window_high_v": 0.4495}
    loop = loop_full.loop
    monkeypatch.setattr(loop, "MEASURED", {})
    monkeypatch.setattr(loop, "MEASURING", {})
    monkeypatch.setattr(loop.decks, "oscillator_point",
                        lambda run, code, vctrl, bypass: calls.append((code, vctrl)) or {"frequency": frequency(code, vctrl)})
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
