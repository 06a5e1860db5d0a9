#!/usr/bin/env python3
"""Lock transient plot"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from ngspice import read_raw  # noqa: E402

RATIO = 32
AVERAGED_PERIODS = 4


def moving_average(time, signal, span, step=1e-12):
    """Running mean over span on a uniform grid. A span of whole oscillator periods puts the
    filter's nulls on the oscillator frequency and its harmonics."""
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, signal)
    width = max(1, int(round(span / step)))
    total = np.concatenate(([0.0], np.cumsum(values)))
    mean = (total[width:] - total[:-width]) / width
    return grid[width - 1:] - span / 2, mean


def main():
    if len(sys.argv) != 3:
        print("usage: plot_lock.py RUN_FOLDER OUT.png")
        return 2
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"plot_lock: reading {folder}", flush=True)
    wave = read_raw(folder / "loop.raw")
    phase = np.load(folder / "phase_error.npz")

    # Average vtune over whole oscillator periods, then thin to a point a nanosecond
    time = wave["time"]
    fref = 1.0 / np.median(np.diff(phase["ref"]))
    span = AVERAGED_PERIODS / (RATIO * fref)
    print(f"plot_lock: vtune averaged over {span * 1e12:.0f} ps", flush=True)
    smooth_time, smooth = moving_average(time, wave["v(xcore.vtune)"], span)
    keep = np.searchsorted(smooth_time, np.arange(smooth_time[0], smooth_time[-1], 1e-9))
    keep = keep[keep < smooth_time.size]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(smooth_time[keep] * 1e6, smooth[keep], lw=1,
             label=f"vtune, mean over {AVERAGED_PERIODS} oscillator periods")
    top.set_ylabel("vtune (V)")
    top.legend(loc="upper right", fontsize=8)

    # Phase error with the model's response to the same step
    step_time = float(phase["step_time"]) * 1e6
    bottom.plot(phase["ref"] * 1e6, phase["error"] * 1e12, ".-", ms=2, lw=0.8, label="transistors")
    if "model_ref" in phase:
        bottom.plot(phase["model_ref"] * 1e6, phase["model_error"] * 1e12, lw=0.8, label="model")
    bottom.axvline(step_time, color="gray", ls=":", lw=0.8)
    window = phase["window"]
    bottom.axvspan(window[0] * 1e6, window[1] * 1e6, color="green", alpha=0.08, label="judged")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right", fontsize=8)
    top.set_title("WISKA closed loop on transistors, 100 ps reference step")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"plot_lock: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
