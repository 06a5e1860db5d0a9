#!/usr/bin/env python3
"""Lock transient plot: vtune and phase error against time"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from ngspice import read_raw  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: plot_lock.py RUN_FOLDER OUT.png")
        return 2
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"plot_lock: reading {folder}")
    wave = read_raw(folder / "loop.raw")
    phase = np.load(folder / "phase_error.npz")

    # Thin the vtune trace to one point a nanosecond
    time = wave["time"]
    keep = np.searchsorted(time, np.arange(time[0], time[-1], 1e-9))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time[keep] * 1e6, wave["v(xcore.vtune)"][keep], lw=1)
    top.set_ylabel("vtune (V)")
    bottom.plot(phase["ref"] * 1e6, phase["error"] * 1e12, ".-", ms=2, lw=0.8)
    bottom.axvline(float(phase["step_time"]) * 1e6, color="gray", ls=":", lw=0.8)
    window = phase["window"]
    bottom.axvspan(window[0] * 1e6, window[1] * 1e6, color="green", alpha=0.08, label="judged")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right")
    top.set_title("WISKA closed loop, 100 ps reference step")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"plot_lock: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
