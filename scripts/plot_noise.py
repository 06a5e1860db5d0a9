#!/usr/bin/env python3
"""Phase-noise plot by source"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402

LABELS = {"vco": "VCO", "reference": "reference", "dividers": "dividers (Miller, CML, converter, TSPC)",
          "pfd": "PFD", "pump": "pump", "r1": "R1", "r3": "R3"}


def main():
    if len(sys.argv) != 3:
        print("usage: plot_noise.py NOISE_JSON OUT.png")
        return 2
    source, out = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"plot_noise: reading {source}")
    data = noise.load(source)
    result = data["result"]
    f = np.array(result["frequency_hz"])
    shares = result["shares_s"]

    # Draw each source, the total and the free-running oscillator
    figure, axes = plt.subplots(figsize=(7.5, 5))
    for name in noise.SOURCES:
        axes.semilogx(f, result["curves_dbc"][name], lw=1,
                      label=f"{LABELS[name]}, {shares[name] * 1e15:.0f} fs")
    axes.semilogx(f, result["curves_dbc"]["total"], color="black", lw=2,
                  label=f"total, {result['total_s'] * 1e15:.0f} fs rms")
    axes.semilogx(f, result["vco_free_dbc"], color="gray", ls=":", lw=1,
                  label=f"VCO free-running, {result['vco_1mhz_dbc']:.0f} dBc/Hz at 1 MHz")
    low, high = result["band_hz"]
    axes.axvspan(low, high, color="green", alpha=0.05)
    axes.set_ylim(-190, -70)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise at the output (dBc/Hz)")
    sources = data["sources"]
    axes.set_title(f"WISKA at tt, band {sources['band']}, vtune {sources['vtune']:.3f} V: estimate from the "
                   f"schematic's .noise and ISF through the loop model", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"plot_noise: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
