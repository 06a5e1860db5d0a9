#!/usr/bin/env python3
"""Cold-start lock transient plot"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("time_s", "band", "trim", "f_osc_hz", "vtune_v")


def read_trace(path):
    """Columns of a lock_time trace as lists of numbers."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no samples")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    try:
        return {name: [float(row[name]) for row in rows] for name in COLUMNS}
    except (TypeError, ValueError):
        raise ValueError(f"{path} holds a value that is not a number") from None


def main():
    if len(sys.argv) != 3:
        print("usage: plot_coldstart.py TRACE.csv OUT.png")
        return 2
    trace_path, out = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"plot_coldstart: reading {trace_path}", flush=True)
    try:
        trace = read_trace(trace_path)
    except (OSError, ValueError) as error:
        print(f"plot_coldstart: {error}")
        return 1
    time_us = [value * 1e6 for value in trace["time_s"]]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time_us, [value / 1e9 for value in trace["f_osc_hz"]], lw=1)
    top.set_ylabel("oscillator (GHz)")
    bottom.step(time_us, trace["band"], where="post", lw=1, label="band")
    bottom.step(time_us, trace["trim"], where="post", lw=1, label="trim")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time from reset release (us)")
    bottom.set_ylim(-0.5, 15.5)
    bottom.legend(loc="upper right", fontsize=8)
    top.set_title("Cold start, model plant around the controller RTL", fontsize=10)
    figure.tight_layout()

    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)
    print(f"plot_coldstart: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
