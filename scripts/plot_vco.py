#!/usr/bin/env python3
"""VCO tuning curves from vco bench runs"""
import io
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402
from ngspice import read_raw  # noqa: E402


def band_curves(folder):
    """Supply and every band's measured points from one run folder."""
    vdd = vco.vdd_of((folder / "header.spice").read_text())
    curves = {}
    for band in range(vco.BANDS):
        raw_path = folder / f"vco_b{band:02d}.raw"
        print(f"plot_vco: {folder.name} band {band:02d} from {raw_path}", flush=True)
        _, points = vco.deck(band, vdd, "", "", Path("."))
        row = vco.measure_band(read_raw(raw_path), vdd, points, vco.point_time(band))
        curves[band] = (row["centre"], row["frequency"] / 1e9)
    return vdd, curves


def main():
    if len(sys.argv) < 3:
        print("usage: plot_vco.py RUN_FOLDER [RUN_FOLDER ...] OUT.png")
        return 2
    folders, out = [Path(name) for name in sys.argv[1:-1]], Path(sys.argv[-1])

    # Measure every run first
    runs = [(folder.name, *band_curves(folder)) for folder in folders]

    # Draw one panel a corner on a shared frequency axis
    figure, axes = plt.subplots(1, len(runs), figsize=(3.6 * len(runs) + 1.2, 4.2), sharey=True, squeeze=False)
    for axis, (corner, vdd, curves) in zip(axes[0], runs):
        for band, (centre, frequency) in curves.items():
            axis.plot(centre, frequency, lw=0.9, color=plt.cm.viridis(0.85 * band / (vco.BANDS - 1)),
                      label=f"{band}" if band % 3 == 0 else None)
        axis.axvspan(vco.WINDOW_MARGIN_V, vdd - vco.WINDOW_MARGIN_V, color="green", alpha=0.07, label="window")
        axis.axhspan(4.70, 4.90, color="orange", alpha=0.15, label="4.70 to 4.90 GHz")
        axis.set_xlim(0, vdd)
        axis.set_xlabel("vtune (V)")
        axis.set_title(f"{corner}, vdd {vdd:g} V", fontsize=10)
        axis.grid(alpha=0.25)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][0].legend(fontsize=7, ncol=2, loc="upper left", title="band", title_fontsize=7)
    figure.suptitle("VCO tuning curves, schematic, vco bench", fontsize=10)
    figure.tight_layout()

    # Save with a 64-colour palette to keep the PNG small
    out.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=80)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64, dither=Image.Dither.NONE).save(out, optimize=True)
    print(f"plot_vco: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
