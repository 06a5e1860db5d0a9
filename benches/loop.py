#!/usr/bin/env python3
"""Loop bench: the whole transistor loop from preset codes, with a reference phase step"""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import ngspice  # noqa: E402
from loopdeck import MAX_STEP, ROOT, TRIM_MAP, run_closed_loop  # noqa: E402
from measure import mean_frequency  # noqa: E402

FREF = 150e6
RATIO = 32
WINDOW = (0.40, 1.40)


def vco_deck(header, cells, band, vtune, stop, raw):
    """The oscillator with its Miller and buffer loads at a fixed vtune."""
    trim = TRIM_MAP[band]
    bits = "\n".join(
        [f"vband{bit} band{bit} 0 {{{'vdd' if (band >> bit) & 1 else 0}}}" for bit in range(4)]
        + [f"vtrim{bit} trim{bit} 0 {{{'vdd' if (trim >> bit) & 1 else 0}}}" for bit in range(3)])
    return f"""* WISKA oscillator point
.include {header}
.include {cells}
.include {ROOT / 'spice' / 'ind_vco.spice'}
.include {ROOT / 'spice' / 'ind_mil.spice'}
vdd vdd 0 {{vdd}}
vtune vtune 0 {vtune:.4f}
{bits}
ivco vdd ibv 20u
imil vdd ibm 20u
iob vdd ibo 20u
xvco vdd 0 vtune band3 band2 band1 band0 vp vn ibv vco
xlvco vp vn ind_vco
xmil vdd 0 vp vn mp mn trim2 trim1 trim0 ibm miller_core
xlmil mp mn vdd ind_mil
xob vdd 0 vp vn op on ibo outbuf
cop op 0 100f
con on 0 100f
.ic v(vp)=1.0 v(vn)=0.8
.options method=trap klu vntol=1e-5 abstol=1e-10
.control
tran {MAX_STEP:.3e} {stop:.3e} 0 {MAX_STEP:.3e}
write {raw} v(vp) v(vn)
.endc
.end
"""


def vco_frequency(workdir, header, cells, band, vtune):
    name = f"vco_b{band:02d}_{int(round(vtune * 1000)):04d}"
    stop = 8e-9
    ngspice.run(vco_deck(header, cells, band, vtune, stop, f"{name}.raw"), workdir, name)
    wave = ngspice.read_raw(Path(workdir) / f"{name}.raw")
    return mean_frequency(wave["time"], wave["v(vp)"] - wave["v(vn)"], start=stop - 3e-9)


def pick_band(workdir, header, cells, target):
    """Band whose mid-rail frequency lies nearest the target, by bisection over the codes."""
    cache = {}

    def frequency(band):
        if band not in cache:
            cache[band] = vco_frequency(workdir, header, cells, band, 0.9)
            print(f"loop: band {band:2d} at 0.90 V: {cache[band] * 1e-9:.4f} GHz", flush=True)
        return cache[band]

    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) < target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(frequency(band) - target)), cache


def preset_vtune(workdir, header, cells, band, target, f_mid):
    """vtune that puts the band on target: Kvco from mid-rail and one side, then one correction."""
    side = 1.0 if target > f_mid else 0.8
    kvco = (vco_frequency(workdir, header, cells, band, side) - f_mid) / (side - 0.9)
    vtune = float(np.clip(0.9 + (target - f_mid) / kvco, 0.0, 1.8))
    frequency = vco_frequency(workdir, header, cells, band, vtune)
    print(f"loop: band {band} at {vtune:.3f} V: {frequency * 1e-9:.4f} GHz", flush=True)
    vtune = float(np.clip(vtune + (target - frequency) / kvco, 0.0, 1.8))
    return vtune, kvco


def main():
    start = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    header = workdir / "header.spice"
    cells = workdir / "cells.spice"
    header.write_text(ngspice.header())
    cells.write_text(ngspice.netlist())
    target = RATIO * FREF
    print(f"loop: corner {corner}, target {target * 1e-9:.3f} GHz", flush=True)

    # Band, trim and vtune from a short oscillator sweep
    band, table = pick_band(workdir, header, cells, target)
    vtune, kvco = preset_vtune(workdir, header, cells, band, target, table[band])
    print(f"loop: band {band}, trim {TRIM_MAP[band]}, vtune {vtune:.3f} V, "
          f"Kvco {kvco * 1e-6:.0f} MHz/V", flush=True)
    if not WINDOW[0] <= vtune <= WINDOW[1]:
        print(f"loop: vtune {vtune:.3f} V lies outside the control window")

    # Closed loop on transistors
    result = run_closed_loop(
        lambda deck, folder, name: ngspice.run(deck, folder, name), workdir,
        includes=[header, cells, ROOT / "spice" / "ind_vco.spice", ROOT / "spice" / "ind_mil.spice",
                  ROOT / "spice" / "pll_core.spice"],
        core="pll_core", band=band, trim=TRIM_MAP[band], vtune=vtune, fref=FREF,
        report=lambda text: print(text, flush=True))

    print(f"band = {band}")
    print(f"trim = {TRIM_MAP[band]}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco * 1e-6:.1f}")
    for name, value in result.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"loop: {name} has no finite value")
    print(f"wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
