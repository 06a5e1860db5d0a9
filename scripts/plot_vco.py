#!/usr/bin/env python3
"""VCO tuning curves from a vco bench run folder"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402
from ngspice import read_raw  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: plot_vco.py RUN_FOLDER OUT.png")
        return 2
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    vdd = vco.vdd_of((folder / "header.spice").read_text()) if (folder / "header.spice").exists() else 1.8
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for band in range(vco.BANDS):
        raw_path = folder / f"vco_b{band:02d}.raw"
        print(f"plot_vco: band {band:02d} from {raw_path}")
        _, points = vco.deck(band, vdd, "", "", Path("."))
        row = vco.measure_band(read_raw(raw_path), vdd, points, vco.point_time(band))
        axis.plot(row["centre"], row["frequency"] / 1e9, lw=1, label=f"{band}" if band % 3 == 0 else None)
    axis.axvspan(vco.WINDOW_MARGIN_V, vdd - vco.WINDOW_MARGIN_V, color="green", alpha=0.07, label="window")
    axis.axhspan(4.70, 4.90, color="orange", alpha=0.12, label="4.70 to 4.90 GHz")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"VCO tuning curves, {folder.name}")
    axis.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"plot_vco: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
