#!/usr/bin/env python3
"""Start-up bench"""
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice  # noqa: E402
from benchutil import Progress, cpu_seconds, vdd_of  # noqa: E402
from biascell import bias_cell  # noqa: E402
from loop import included_text  # noqa: E402
from loopdeck import ROOT, TRIM_MAP, code_sources  # noqa: E402
from measure import crossings, mean_frequency  # noqa: E402
from startmeasure import SettleError, end_change, filtered_nodes, latest, settle_edge  # noqa: E402

RATIO = 32
TOLERANCE = 1e-3
HOLD = 200e-9
WINDOW_MARGIN_V = 0.40
CASES = ((0, "low"), (15, "high"))
RAMP = 20e-9
PD_RELEASE = 25e-9
# The filtered bias nodes are pre-charged until up to 280 ns after pd release, so a first run of
# 530 ns shows a settle edge up to 330 ns with 200 ns behind it, and most points need no second run.
FIRST_RUN = 530e-9
# A run this long can show a settle edge up to 500 ns after pd release with 200 ns behind it, so
# a band that fails it has no settle edge within the specification's time.
LONG_RUN = 760e-9
# At 20 ps ngspice rejects about a quarter of its steps on band 15 near 5.3 GHz, and the feedback
# period then scatters by about 4 ps, most of the 0.1 %. At 14 ps it stays within 0.1 ps of a 10 ps
# run for about the same CPU time.
MAX_STEP = 14e-12
END_SPAN = 20e-9
RUNNING_V = 0.05


progress = Progress("startup")


def input_load(netlist, cell="pfd", pin="fb", name="fb_load"):
    """A subcircuit (vdd vss in) that loads its input as the cell loads the pin: the cell's
    devices whose gate is on the pin, and as their load, the devices whose gate they drive, each
    with drain and source on its own bulk."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no {cell} subcircuit in the netlist")
    ports = match.group(1).split()
    if len(ports) < 3 or pin not in ports:
        raise ValueError(f"{cell} has no port {pin}")
    supply, ground = ports[0], ports[1]
    devices = []
    for line in re.sub(r"\n\+", " ", match.group(2)).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and any(re.search(r"__[np]fet", field) for field in fields):
            devices.append(fields)
    first = [fields for fields in devices if fields[2] == pin]
    if not first:
        raise ValueError(f"no device of {cell} has its gate on {pin}")
    driven = {net for fields in first for net in (fields[1], fields[3])} - set(ports)
    second = [fields for fields in devices if fields[2] in driven]
    if any(fields[4] not in (supply, ground) for fields in first + second):
        raise ValueError(f"a device at the {pin} input of {cell} has its bulk off the supplies")

    # Rename the cell's supplies and pin, and keep its other nets local
    def net(node):
        return {supply: "vdd", ground: "vss", pin: "in"}.get(node, node)

    lines = [f".subckt {name} vdd vss in"]
    lines += [" ".join([fields[0]] + [net(node) for node in fields[1:5]] + fields[5:]) for fields in first]
    lines += [" ".join([f"{fields[0]}_load", net(fields[4]), net(fields[2]), net(fields[4]), net(fields[4])]
                       + fields[5:]) for fields in second]
    return "\n".join(lines + [f".ends {name}"])


def startup_deck(*, header, cells, fb_load, band, vtune, run, filtered, raw):
    """Supply ramp with pd high, then pd released, on the oscillator and everything it drives."""
    trim = TRIM_MAP[band]
    stop = PD_RELEASE + run
    saved = ["v(fb)", "v(vco_p)", "v(vco_n)"] + [f"v({net})" for net in filtered]
    bias = "\n".join(bias_cell({name: name for name in ("ib_vco", "ib_mil", "ib_cml", "ib_c2c", "ib_ob")},
                               vdd="vdd", vss="0", pd="pd", pchg="pchg"))
    return f"""* WISKA start-up, band {band}
.include {header}
.include {cells}
.include {ROOT / 'spice' / 'ind_vco.spice'}
.include {ROOT / 'spice' / 'ind_mil.spice'}
.include {ROOT / 'spice' / 'wire_loads.spice'}
{fb_load}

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
xwtank vco_p vco_n wire_tank
xmil vdd 0 vco_p vco_n mil_p mil_n trim2 trim1 trim0 ib_mil pchg miller_core
xlmil mil_p mil_n vdd ind_mil
xwmil mil_p mil_n wire_mil

* feedback dividers
xcml vdd 0 mil_p mil_n cml_p cml_n ib_cml cml_div2
xwcml cml_p cml_n wire_cml
xc2c vdd 0 cml_p cml_n clk_hs ib_c2c cml2cmos
xwclk clk_hs wire_clk
xdiv8 vdd 0 clk_hs fb tspc_div8
xwfb fb wire_fb

* fb loads as in the core. With no reference the PFD beyond its fb input stage is static, and
* in full it would double the CPU time, so only that stage and the gates that it drives are placed.
xdivfb vdd 0 fb clk_cnt tspc_div4
ccnt clk_cnt 0 5f
xpfdfb vdd 0 fb fb_load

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


def run_case(workdir, deck_parts, band, vtune, vdd, filtered, run):
    """One transient, with its settle edge or the reason that it has none, and its end figures."""
    name = f"startup_b{band:02d}_{int(round(run * 1e9))}"
    deck = startup_deck(**deck_parts, band=band, vtune=vtune, run=run, filtered=filtered, raw=f"{name}.raw")
    ngspice.run(deck, workdir, name)
    wave = ngspice.read_raw(Path(workdir) / f"{name}.raw")
    t = wave["time"]
    stop = t[-1]
    diff = wave["v(vco_p)"] - wave["v(vco_n)"]
    fb = crossings(t, wave["v(fb)"], vdd / 2, "rise")
    osc = crossings(t, diff, 0.0, "rise")
    result = dict(run=run, fb_edges=fb.size)

    # Find the settle edge
    try:
        result["settle"] = settle_edge(fb, osc, stop, RATIO, TOLERANCE, HOLD) - PD_RELEASE
    except SettleError as reason:
        result["reason"] = str(reason)

    # Read the oscillator and the filtered nodes at the end
    end = t >= stop - END_SPAN
    result["swing"] = 0.5 * (diff[end].max() - diff[end].min())
    result["running"] = result["swing"] >= RUNNING_V
    if result["running"]:
        result["frequency"] = mean_frequency(t, diff, start=stop - END_SPAN)
    result["filtered"] = {net: end_change(t, wave[f"v({net})"], HOLD) for net in filtered}
    return result


def report_case(band, result):
    """Figures of one band, and its settle time or the reason that it has none."""
    print(f"b{band:02d}_swing_mv = {result['swing'] * 1e3:.6g}")
    if result["running"]:
        print(f"b{band:02d}_f_end_ghz = {result['frequency'] * 1e-9:.6g}")
    print(f"b{band:02d}_run_ns = {result['run'] * 1e9:.6g}")
    for net, (final, change) in result["filtered"].items():
        label = net.replace(".", "_")
        print(f"b{band:02d}_{label}_v = {final:.6g}")
        print(f"b{band:02d}_{label}_change_mv = {change * 1e3:.6g}")
    state = (f"{result['frequency'] * 1e-9:.4f} GHz, {result['swing'] * 1e3:.0f} mV peak" if result["running"]
             else f"not oscillating ({result['swing'] * 1e3:.3g} mV peak)")
    if "settle" in result:
        print(f"b{band:02d}_settle_ns = {result['settle'] * 1e9:.6g}")
        progress(f"band {band}: settled {result['settle'] * 1e9:.1f} ns after pd release, {state}, "
                 f"{cpu_seconds():.0f} CPU seconds")
        return None
    failure = (f"band {band}: {result['reason']} ({result['fb_edges']} feedback edges in "
               f"{result['run'] * 1e9:.0f} ns, {state})")
    progress(failure)
    return failure


def main():
    start = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/startup")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header_text = ngspice.header()
    vdd = vdd_of(header_text)
    if "SIGNOFF_VDD" in os.environ and abs(float(os.environ["SIGNOFF_VDD"]) - vdd) > 1e-6:
        raise ValueError(f"the header's vdd {vdd} V differs from SIGNOFF_VDD {os.environ['SIGNOFF_VDD']} V")
    header = workdir / "header.spice"
    cells = workdir / "cells.spice"
    header.write_text(header_text)
    cells_text = included_text(ngspice.netlist())
    cells.write_text(cells_text)
    deck_parts = dict(header=header, cells=cells, fb_load=input_load(cells_text))
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', 'local')}, vdd {vdd} V, "
             f"temperature {os.environ.get('SIGNOFF_TEMP', 'from the header')} C, {MAX_STEP * 1e12:.0f} ps steps")

    # Find the filtered nodes
    filtered = filtered_nodes(cells_text)
    if filtered:
        progress(f"filtered nodes: {', '.join(filtered)}")
    else:
        progress("no flt_* nets in vco or miller_core, so no filtered node is printed")

    # Run each band. One whose oscillator runs but shows no settle edge runs once more for longer,
    # while one whose oscillator has not started by the end of the first run cannot give a steady
    # feedback clock in time and is not run again.
    settles, failures = {}, []
    for band, side in CASES:
        vtune = WINDOW_MARGIN_V if side == "low" else vdd - WINDOW_MARGIN_V
        progress(f"band {band}, trim {TRIM_MAP[band]}, vtune {vtune:.3f} V, {FIRST_RUN * 1e9:.0f} ns "
                 f"from pd release")
        result = run_case(workdir, deck_parts, band, vtune, vdd, filtered, FIRST_RUN)
        if "settle" not in result and result["running"]:
            progress(f"band {band}: {result['reason']}, so it runs again for {LONG_RUN * 1e9:.0f} ns")
            result = run_case(workdir, deck_parts, band, vtune, vdd, filtered, LONG_RUN)
        failure = report_case(band, result)
        if failure:
            failures.append(failure)
        else:
            settles[band] = result["settle"]

    # Report the later band, or why there is none
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if failures:
        progress("no settle figure. " + ". ".join(failures))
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
