#!/usr/bin/env python3
"""Closed loop with behavioural blocks, as a fast regression"""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice  # noqa: E402
from loopdeck import CELLS, ROOT, TRIM_MAP, core_variant, run_closed_loop  # noqa: E402

F_BAND0 = 4.30e9
BAND_STEP = 0.0147
KVCO = 250e6
# The XSPICE bridges place each divider edge on an analog time point, so the step bounds the
# feedback jitter and the apparent dead zone of the behavioural loop.
STEP = 2e-12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", type=Path)
    parser.add_argument("--transistor", default="", help="cells to simulate as transistors, comma-separated")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fref", type=float, default=150e6)
    args = parser.parse_args()
    start = time.time()

    transistor = [cell for cell in args.transistor.split(",") if cell]
    unknown = set(transistor) - set(CELLS)
    if unknown:
        parser.error(f"no such cells: {sorted(unknown)}")
    behavioural = [cell for cell in CELLS if cell not in transistor]
    workdir = args.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # Models and cells
    includes = [ROOT / "spice" / "behav" / "digital_models.spice"]
    includes += [ROOT / "spice" / "behav" / f"{cell}_behav.spice" for cell in behavioural]
    if transistor:
        header = workdir / "header.spice"
        pdk = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
        header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {args.corner}\n"
                          ".param vdd=1.8\n.temp 27\n")
        includes = [header] + includes
        includes += [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in transistor]
        includes += [ROOT / "spice" / "ind_vco.spice", ROOT / "spice" / "ind_mil.spice"]
    else:
        header = workdir / "header.spice"
        header.write_text(".param vdd=1.8\n.temp 27\n")
        includes = [header] + includes
    core = workdir / "core.spice"
    core.write_text(core_variant(behavioural))
    includes.append(core)

    # Band and vtune from the behavioural tuning law
    target = 32 * args.fref
    band = min(range(16), key=lambda b: abs(F_BAND0 * (1 + BAND_STEP) ** b - target))
    vtune = 0.9 + (target - F_BAND0 * (1 + BAND_STEP) ** band) / KVCO
    print(f"behav: transistors {transistor or 'none'}, band {band}, vtune {vtune:.3f} V", flush=True)

    result, trace = run_closed_loop(lambda deck, folder, name: ngspice.run(deck, folder, name),
                             workdir, includes=includes, core="pll_core_mix", band=band,
                             trim=TRIM_MAP[band], vtune=vtune, fref=args.fref,
                             max_step=STEP,
                             report=lambda text: print(text, flush=True))
    for name, value in result.items():
        print(f"behav.{name} = {value:.6g}" if value == value and abs(value) != float("inf")
              else f"behav: {name} has no finite value")
    print(f"behav.wall_s = {time.time() - start:.1f}")
    if trace["failure"]:
        print(f"behav: {trace['failure']}")
        return 1
    if not result["locked"]:
        print("behav: the loop did not lock")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
