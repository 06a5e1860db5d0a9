#!/usr/bin/env python3
"""Start-up bench"""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import ngspice  # noqa: E402
from biascell import bias_cell  # noqa: E402
from loop import cpu_seconds, included_text  # noqa: E402
from loopdeck import ROOT, TRIM_MAP, code_sources  # noqa: E402
from measure import crossings, mean_frequency  # noqa: E402
from startmeasure import SettleError, end_change, filtered_nets, latest, settle_edge  # noqa: E402
from vco import vdd_of  # noqa: E402

RATIO = 32
TOLERANCE = 1e-3
HOLD = 200e-9
WINDOW_MARGIN_V = 0.40
CASES = ((0, "low"), (15, "high"))
RAMP = 20e-9
PD_RELEASE = 25e-9
FIRST_RUN = 450e-9
# A run this long can show a settle edge up to 500 ns after pd release with 200 ns behind it, so
# a band that fails it has no settle edge within the specification's time.
LONG_RUN = 760e-9
MAX_STEP = 20e-12
END_SPAN = 20e-9
FILTERED_CELLS = (("xvco", "vco"), ("xmil", "miller_core"))


def progress(text):
    print(f"startup: {text}", file=sys.stderr, flush=True)


def startup_deck(*, header, cells, band, vtune, run, filtered, raw):
    """Supply ramp with pd high, then pd released, on the oscillator and everything it drives."""
    trim = TRIM_MAP[band]
    stop = PD_RELEASE + run
    saved = ["v(fb)", "v(vco_p)", "v(vco_n)", "v(outp)", "v(outn)"] + [f"v({net})" for net in filtered]
    bias = "\n".join(bias_cell({name: name for name in ("ib_vco", "ib_mil", "ib_cml", "ib_c2c", "ib_ob")},
                               vdd="vdd", vss="0", pd="pd", pchg="pchg"))
    return f"""* WISKA start-up, band {band}
.include {header}
.include {cells}
.include {ROOT / 'spice' / 'ind_vco.spice'}
.include {ROOT / 'spice' / 'ind_mil.spice'}

* supply, pd and codes
vdd vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})
vpd pd 0 pwl(0 0 {RAMP:.3e} {{vdd}} {PD_RELEASE:.4e} {{vdd}} {PD_RELEASE + 100e-12:.6e} 0)
{code_sources(band, trim, RAMP)}
vtune vtune 0 pwl(0 0 {RAMP:.3e} {vtune:.4f})

* bias
{bias}

* oscillator, Miller divider and their coils
xvco vdd 0 vtune band3 band2 band1 band0 vco_p vco_n ib_vco pchg vco
xlvco vco_p vco_n ind_vco
xmil vdd 0 vco_p vco_n mil_p mil_n trim2 trim1 trim0 ib_mil pchg miller_core
xlmil mil_p mil_n vdd ind_mil

* feedback dividers, loaded as in the core
xcml vdd 0 mil_p mil_n cml_p cml_n ib_cml cml_div2
xc2c vdd 0 cml_p cml_n clk_hs ib_c2c cml2cmos
xdiv8 vdd 0 clk_hs fb tspc_div8
xdivfb vdd 0 fb clk_cnt tspc_div4
ccnt clk_cnt 0 5f
vref refsrc 0 0
rref refsrc ref 50
xpfd vdd 0 ref fb up upb dn dnb wide_pulse pfd
cwide wide_pulse 0 5f

* output buffer into its load
xob vdd 0 vco_p vco_n outp outn ib_ob outbuf
cloadp outp 0 100f
cloadn outn 0 100f

.options method=trap klu vntol=1e-5 abstol=1e-10
.save {' '.join(saved)}
.control
tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}
write {raw} {' '.join(saved)}
.endc
.end
"""


def run_case(workdir, header, cells, band, vtune, vdd, filtered, run):
    """One transient; returns its settle edge (or the reason that it has none) and end figures."""
    name = f"startup_b{band:02d}_{int(round(run * 1e9))}"
    deck = startup_deck(header=header, cells=cells, band=band, vtune=vtune, run=run, filtered=filtered,
                        raw=f"{name}.raw")
    ngspice.run(deck, workdir, name)
    wave = ngspice.read_raw(Path(workdir) / f"{name}.raw")
    t = wave["time"]
    stop = t[-1]
    diff = wave["v(vco_p)"] - wave["v(vco_n)"]
    fb = crossings(t, wave["v(fb)"], vdd / 2, "rise")
    osc = crossings(t, diff, 0.0, "rise")
    result = dict(run=run, fb_edges=fb.size)

    # Settle edge
    try:
        result["settle"] = settle_edge(fb, osc, stop, RATIO, TOLERANCE, HOLD) - PD_RELEASE
    except SettleError as reason:
        result["reason"] = str(reason)

    # Oscillator and filtered nodes at the end
    end = t >= stop - END_SPAN
    try:
        result["frequency"] = mean_frequency(t, diff, start=stop - END_SPAN)
    except ValueError:
        result["frequency"] = 0.0
    result["swing"] = 0.5 * (diff[end].max() - diff[end].min())
    result["filtered"] = {net: end_change(t, wave[f"v({net})"], HOLD) for net in filtered}
    return result


def main():
    start = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/startup")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header_text = ngspice.header()
    vdd = vdd_of(header_text)
    if "SIGNOFF_VDD" in os.environ and abs(float(os.environ["SIGNOFF_VDD"]) - vdd) > 1e-6:
        raise SettleError(f"the header's vdd {vdd} V differs from SIGNOFF_VDD {os.environ['SIGNOFF_VDD']}")
    header = workdir / "header.spice"
    cells = workdir / "cells.spice"
    header.write_text(header_text)
    cells_text = included_text(ngspice.netlist())
    cells.write_text(cells_text)
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', 'local')}, vdd {vdd} V, "
             f"temperature {os.environ.get('SIGNOFF_TEMP', 'from the header')}")

    # Find the filtered nodes
    filtered = [f"{instance}.{net}" for instance, cell in FILTERED_CELLS for net in filtered_nets(cells_text, cell)]
    if filtered:
        progress(f"filtered nodes: {', '.join(filtered)}")
    else:
        progress("no flt_* nets in vco or miller_core, so no filtered node is printed")

    # Run each band, once more and longer where the first run shows no settle edge
    settles, failures = {}, []
    for band, side in CASES:
        vtune = WINDOW_MARGIN_V if side == "low" else vdd - WINDOW_MARGIN_V
        progress(f"band {band}, trim {TRIM_MAP[band]}, vtune {vtune:.3f} V, {FIRST_RUN * 1e9:.0f} ns "
                 f"from pd release")
        result = run_case(workdir, header, cells, band, vtune, vdd, filtered, FIRST_RUN)
        if "settle" not in result:
            progress(f"band {band}: {result['reason']}; running {LONG_RUN * 1e9:.0f} ns")
            result = run_case(workdir, header, cells, band, vtune, vdd, filtered, LONG_RUN)
        print(f"b{band:02d}_f_end_ghz = {result['frequency'] * 1e-9:.6g}")
        print(f"b{band:02d}_swing_mv = {result['swing'] * 1e3:.6g}")
        print(f"b{band:02d}_run_ns = {result['run'] * 1e9:.6g}")
        for net, (final, change) in result["filtered"].items():
            label = net.replace(".", "_")
            print(f"b{band:02d}_{label}_v = {final:.6g}")
            print(f"b{band:02d}_{label}_change_mv = {change * 1e3:.6g}")
        if "settle" in result:
            settles[band] = result["settle"]
            print(f"b{band:02d}_settle_ns = {result['settle'] * 1e9:.6g}")
            progress(f"band {band}: settled {result['settle'] * 1e9:.1f} ns after pd release, "
                     f"{result['frequency'] * 1e-9:.4f} GHz, {result['swing'] * 1e3:.0f} mV peak, "
                     f"{cpu_seconds():.0f} CPU seconds")
        else:
            failures.append(f"band {band}: {result['reason']} ({result['fb_edges']} feedback edges in "
                            f"{result['run'] * 1e9:.0f} ns)")
            progress(failures[-1])

    # Report the later band, or why there is none
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if failures:
        progress("no settle figure: " + "; ".join(failures))
        return 1
    band, settle = latest(settles)
    print(f"settle_ns = {settle * 1e9:.6g}")
    progress(f"settled {settle * 1e9:.1f} ns after pd release, band {band} the later")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SettleError, ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
