"""Model plot: lock from reset and the temperature ramp, from the model bench's traces of one run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
COLUMNS = ["time_us", "vctrl_v", "vint_v", "band_position", "temperature_c", "phase_error_ps", "locked",
           "loss_of_lock", "band"]


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} does not exist: run the model bench first")
    table = np.loadtxt(path, comments="#", ndmin=2)
    if table.shape[1] != len(COLUMNS) or table.shape[0] < 10:
        raise SystemExit(f"{path} is not a model trace of {len(COLUMNS)} columns")
    return {name: table[:, k] for k, name in enumerate(COLUMNS)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: model_plots.py RUN_FOLDER CORNER")
    folder, corner = Path(sys.argv[1]), sys.argv[2]
    lock = read_trace(folder / "lock.trace")
    # the ramp with the most band changes is shown
    ramps = {ratio: read_trace(folder / f"ramp_{ratio}.trace") for ratio in (6, 7, 8, 9)}
    ratio = max(ramps, key=lambda n: np.count_nonzero(np.diff(ramps[n]["band"][ramps[n]["temperature_c"] > -40])))
    ramp = ramps[ratio]

    figure, axes = plt.subplots(2, 2, figsize=(11, 6.5))
    figure.suptitle(f"Real-number model with the logic (Verilator), parameters from transistor block runs at {corner}")

    # lock from reset
    t = lock["time_us"]
    early = t <= 4.0
    axes[0, 0].plot(t[early], lock["vctrl_v"][early], label="vctrl", linewidth=0.7)
    axes[0, 0].plot(t[early], lock["vint_v"][early], label="vint")
    axes[0, 0].set_ylabel("V")
    axes[0, 0].set_title(f"Lock from reset release, {corner}")
    axes[0, 0].legend(loc="upper right")
    axes[1, 0].step(t[early], lock["band"][early], where="post", label="band")
    locked = t[early & (lock["locked"] > 0.5)]
    if locked.size:
        axes[1, 0].axvline(locked[0], color="green", linestyle="--", label=f"locked at {locked[0]:.2f} us, reset released at 0.02 us")
    axes[1, 0].set_xlabel("time (us)")
    axes[1, 0].set_ylabel("band code")
    axes[1, 0].legend(loc="lower right")

    # temperature ramp, from its start
    heating = np.flatnonzero(ramp["temperature_c"] > -40)
    if heating.size == 0:
        raise SystemExit("the ramp trace never leaves -40 C")
    ramp = {name: values[heating[0]:] for name, values in ramp.items()}
    t = ramp["time_us"]
    axes[0, 1].plot(t, ramp["phase_error_ps"], linewidth=0.6)
    axes[0, 1].set_ylabel("fb minus reference (ps)")
    axes[0, 1].set_title(f"-40 to 105 C in 200 us, tracking on, N = {ratio}")
    second = axes[1, 1].twinx()
    axes[1, 1].plot(t, ramp["band_position"], color="tab:blue")
    axes[1, 1].set_ylabel("band position", color="tab:blue")
    second.plot(t, ramp["temperature_c"], color="tab:red", linewidth=0.7)
    second.set_ylabel("temperature (C)", color="tab:red")
    axes[1, 1].set_xlabel("time (us)")

    figure.tight_layout()
    output = HERE / f"model_{corner}.png"
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
