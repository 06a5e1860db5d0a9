#!/usr/bin/env python3
"""Closed transistor loop bench"""
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

import ngspice  # noqa: E402
from benchutil import Progress, cpu_seconds  # noqa: E402
from pfdcp import near_lock_gain  # noqa: E402
from startmeasure import filtered_nodes  # noqa: E402
from loopdeck import (MAX_STEP, ROOT, TRIM_MAP, filter_deck, filter_elements, pump_deck,  # noqa: E402
                      run_closed_loop)
from loopmeasure import effective_current, pump_charges, ripple_spur_dbc, step_difference  # noqa: E402
from measure import crossings, mean_frequency  # noqa: E402

FREF = 150e6
RATIO = 32
WINDOW = (0.40, 1.40)
RAMP_SPAN = 0.05
PUMP_WINDOW = (600e-9, 700e-9)
STEP_CYCLES = 30
KVCO_SPAN = 0.05
# The onset of the ripple excites the loop's own time constants (about 64 and 330 ns), so the
# reading waits for them to decay
RIPPLE_HZ = 10e6
RIPPLE_PP = 20e-3
RIPPLE_SETTLE = 200e-9
RIPPLE_READ = 200e-9


def vco_deck(header, cells, band, vtune_source, stop, raw, saved="v(vp) v(vn)"):
    """The oscillator with its Miller and buffer loads, vtune from the given source."""
    trim = TRIM_MAP[band]
    bits = "\n".join(
        [f"vband{bit} band{bit} 0 {{{'vdd' if (band >> bit) & 1 else 0}}}" for bit in range(4)]
        + [f"vtrim{bit} trim{bit} 0 {{{'vdd' if (trim >> bit) & 1 else 0}}}" for bit in range(3)])
    return f"""* WISKA oscillator point
.include {header}
.include {cells}
.include {ROOT / 'spice' / 'ind_vco.spice'}
.include {ROOT / 'spice' / 'ind_mil.spice'}
.include {ROOT / 'spice' / 'wire_loads.spice'}
vdd vdd 0 {{vdd}}
vtune vtune 0 {vtune_source}
{bits}
xbias vdd 0 0 ibv ibm ibc ibd ibp ibo pchg bias
xloadc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xloadd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xloadp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xvco vdd 0 vtune band3 band2 band1 band0 vp vn ibv pchg vco
xlvco vp vn ind_vco
xwtank vp vn wire_tank
xmil vdd 0 vp vn mp mn trim2 trim1 trim0 ibm pchg miller_core
xlmil mp mn vdd ind_mil
xwmil mp mn wire_mil
xob vdd 0 vp vn op on ibo outbuf
cop op 0 100f
con on 0 100f
.ic v(vp)=1.0 v(vn)=0.8
.options method=trap klu vntol=1e-5 abstol=1e-10
.control
tran {MAX_STEP:.3e} {stop:.3e} 0 {MAX_STEP:.3e}
write {raw} {saved}
.endc
.end
"""


def vco_frequency(workdir, header, cells, band, vtune):
    name = f"vco_b{band:02d}_{int(round(vtune * 1000)):04d}"
    stop = 8e-9
    ngspice.run(vco_deck(header, cells, band, f"{vtune:.4f}", stop, f"{name}.raw"), workdir, name)
    wave = ngspice.read_raw(Path(workdir) / f"{name}.raw")
    return mean_frequency(wave["time"], wave["v(vp)"] - wave["v(vn)"], start=stop - 3e-9)


def pick_band(workdir, header, cells, target, report):
    """Band whose mid-rail frequency lies nearest the target, by bisection over the codes."""
    cache = {}

    def frequency(band):
        if band not in cache:
            cache[band] = vco_frequency(workdir, header, cells, band, 0.9)
            report(f"band {band:2d} at 0.90 V: {cache[band] * 1e-9:.4f} GHz")
        return cache[band]

    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) < target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(frequency(band) - target)), cache


def preset_vtune(workdir, header, cells, band, target, f_mid, report):
    """vtune that puts the band on target: Kvco from mid-rail and one side, then one correction."""
    side = 1.0 if target > f_mid else 0.8
    kvco = (vco_frequency(workdir, header, cells, band, side) - f_mid) / (side - 0.9)
    vtune = float(np.clip(0.9 + (target - f_mid) / kvco, 0.0, 1.8))
    frequency = vco_frequency(workdir, header, cells, band, vtune)
    report(f"band {band} at {vtune:.3f} V: {frequency * 1e-9:.4f} GHz")
    vtune = float(np.clip(vtune + (target - frequency) / kvco, 0.0, 1.8))
    return vtune, kvco


def lock_point_gain(workdir, header, cells, band, vtune, span=KVCO_SPAN):
    """Kvco at vtune from two oscillator runs span either side of it. Both runs start from the
    same state, so the slow drift of the filtered bias nodes after start is common to them and
    cancels."""
    low = vco_frequency(workdir, header, cells, band, vtune - span)
    high = vco_frequency(workdir, header, cells, band, vtune + span)
    return (high - low) / (2 * span)


def vtune_capacitance(workdir, header, cells, band, vtune):
    """Capacitance on vtune while oscillating, from the charge that a slow ramp across
    vtune +- RAMP_SPAN draws after the tank has settled."""
    settle, ramp = 22e-9, 16e-9
    low, high = vtune - RAMP_SPAN, vtune + RAMP_SPAN
    source = f"pwl(0 {low:.4f} {settle:.3e} {low:.4f} {settle + ramp:.3e} {high:.4f})"
    name = f"cvtune_b{band:02d}"
    ngspice.run(vco_deck(header, cells, band, source, settle + ramp, f"{name}.raw",
                         "v(vp) v(vn) v(vtune) i(vtune)"), workdir, name)
    wave = ngspice.read_raw(Path(workdir) / f"{name}.raw")
    t = wave["time"]
    edges = crossings(t, wave["v(vp)"] - wave["v(vn)"], 0.0, "rise")

    # Integrate over whole oscillator cycles, because vtune carries the tank's own current
    whole = edges[(edges >= settle) & (edges <= settle + ramp)]
    if whole.size < 20:
        raise RuntimeError(f"only {whole.size} oscillator edges during the ramp")
    during = (t >= whole[0]) & (t <= whole[-1])
    charge = -np.trapezoid(wave["i(vtune)"][during], t[during])
    swing = np.interp(whole[-1], t, wave["v(vtune)"]) - np.interp(whole[0], t, wave["v(vtune)"])
    capacitance = charge / swing
    if not capacitance > 0:
        raise RuntimeError(f"vtune capacitance {capacitance:.4g} F is not positive")
    return float(capacitance)


def filter_values(workdir, header, cells_text, bias):
    """R1, C1, C2 and R3 of the loop filter at the corner, each measured on its own."""
    roles, pins = filter_elements(cells_text)
    text = ngspice.run(filter_deck(header, workdir / "cells.spice", roles, pins, bias), workdir, "filter")
    values = dict(re.findall(r"^element (\w+) ([0-9.eE+-]+)\s*$", text, re.MULTILINE))
    if set(values) != set(roles):
        raise RuntimeError(f"filter deck gave {sorted(values)}, expected {sorted(roles)}")
    return {role: float(value) for role, value in values.items()}


def included_text(text, depth=0):
    """The netlist with its .include lines replaced by the files they name."""
    if depth > 4:
        raise RuntimeError("includes nest too deep")
    lines = []
    for line in text.splitlines():
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        if match:
            lines.append(included_text(Path(match.group(1)).read_text(), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def pump_currents(workdir, header, cells, vtune):
    ngspice.run(pump_deck(header, cells, vtune), workdir, "pump")
    wave = ngspice.read_raw(Path(workdir) / "pump.raw")
    t = wave["time"]
    inside = (t >= PUMP_WINDOW[0]) & (t <= PUMP_WINDOW[1])
    up = float(np.mean(wave["i(vcpup)"][inside]))
    down = float(-np.mean(wave["i(vcpdn)"][inside]))
    if not (up > 0 and down > 0):
        raise RuntimeError(f"pump currents up {up:.4g} A, down {down:.4g} A have the wrong sign")
    return up, down


def main():
    start = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "local")
    report = Progress(f"loop {corner}", ROOT / "build" / "progress" / f"loop_{corner}.txt", clock=True)
    header = workdir / "header.spice"
    cells = workdir / "cells.spice"
    header.write_text(ngspice.header())

    # Copy the cells' netlists into the run, so that every deck of it reads the same version
    cells_text = included_text(ngspice.netlist())
    cells.write_text(cells_text)
    target = RATIO * FREF
    report(f"target {target * 1e-9:.3f} GHz")

    # Import the model first, so that a missing one stops the bench before the long run
    import model.loop  # noqa: F401

    # Pick band, trim and vtune
    band, table = pick_band(workdir, header, cells, target, report)
    vtune, kvco_preset = preset_vtune(workdir, header, cells, band, target, table[band], report)
    report(f"band {band}, trim {TRIM_MAP[band]}, vtune {vtune:.3f} V, Kvco {kvco_preset * 1e-6:.0f} MHz/V")
    if not WINDOW[0] <= vtune <= WINDOW[1]:
        report(f"vtune {vtune:.3f} V lies outside the control window")

    # Print the filtered bias nodes of the oscillator and the Miller core at the end of the judged
    # microsecond, with their change over it (design review AR-13)
    filtered = filtered_nodes(cells_text, parent="xcore.")
    report(f"filtered nodes: {', '.join(filtered) or 'none'}")

    # Take the PFD and pump's charge per unit phase error and lock offset at the preset vtune,
    # so that the loop closes at its own equilibrium and the model steps from there
    slope, offset = near_lock_gain(workdir, header.read_text(), cells_text, vtune)
    report(f"near lock at {vtune:.3f} V: {slope * 1e3:.3f} fC/ps, lock offset {offset * 1e12:+.1f} ps")

    # Run the closed loop on transistors
    figures, trace = run_closed_loop(
        lambda deck, folder, name: ngspice.run(deck, folder, name, progress=report), workdir,
        includes=[header, cells, ROOT / "spice" / "ind_vco.spice", ROOT / "spice" / "ind_mil.spice",
                  ROOT / "spice" / "pll_core.spice"],
        core="pll_core", band=band, trim=TRIM_MAP[band], vtune=vtune, fref=FREF,
        ripple=(RIPPLE_HZ, RIPPLE_PP, RIPPLE_SETTLE, RIPPLE_READ), report=report, filtered=filtered,
        start_error=offset)
    figures.update(icp_near_lock_ua=slope * 1e6, lock_offset_ps=offset * 1e12)
    trace["near_lock"] = slope
    report(f"locked {figures['locked']}, settled {figures['settle_ns']:.0f} ns after the step, "
           f"static error {figures['static_error_ps']:.1f} ps")
    np.savez(workdir / "phase_error.npz", ref=trace["ref"], error=trace["error"],
             step_time=trace["step_time"], window=trace["window"], baseline=trace["baseline"])

    try:
        if trace["failure"]:
            raise RuntimeError(trace["failure"])
        figures.update(compare_with_model(workdir, header, cells, cells_text, band, trace, report))
    except (RuntimeError, ValueError, ngspice.SimulationError) as failure:
        report(f"stopped: {failure}")
        print_figures(band, vtune, figures, start, report)
        return 1
    print_figures(band, vtune, figures, start, report)
    return 0


def compare_with_model(workdir, header, cells, cells_text, band, trace, report):
    """The model's step response from elements measured at the lock point, against the
    transistors' own, both taken from their level before the step."""
    from model.loop import LoopParameters, step_response

    # Measure the other elements at the lock point
    # Kvco at the lock voltage from the oscillator alone, not from the loop's own vtune: in the
    # loop the varactor bias flt_vb still rises (37 mV over the judged microsecond at ss_hot,
    # pumped by the oscillator's 2f0 on vtune), the loop follows that drift with vtune, and a fit
    # of frequency against vtune in the loop takes the drift for tuning (at ss_hot it read
    # 199 MHz/V where these runs give 270)
    vtune_lock = trace["vtune_lock"]
    kvco = lock_point_gain(workdir, header, cells, band, vtune_lock)
    c3 = vtune_capacitance(workdir, header, cells, band, vtune_lock)
    icp_up, icp_down = pump_currents(workdir, header, cells, vtune_lock)
    elements = filter_values(workdir, header, cells_text, vtune_lock)
    report(f"at {vtune_lock:.3f} V: Kvco {kvco * 1e-6:.1f} MHz/V (the loop's own fit "
           f"{trace['kvco'] * 1e-6:.1f}), C3 {c3 * 1e15:.0f} fF, "
           f"pump {icp_up * 1e6:.1f} uA up, {icp_down * 1e6:.1f} uA down, "
           f"R1 {elements['r1']:.0f}, C1 {elements['c1'] * 1e12:.2f} pF, C2 {elements['c2'] * 1e15:.0f} fF, "
           f"R3 {elements['r3']:.0f}")

    # Measure the charge per picosecond that the step's own cycles deliver, beside the near-lock
    # slope that the model runs at. The step puts the feedback 100 ps early, so the dn side
    # carries it, beyond the 10 ps around the lock point where the slope is taken.
    period = 1.0 / trace["fref"]
    ref = trace["ref"]
    cycles = np.nonzero((ref >= trace["step_time"] - 3.25 * period)
                        & (ref <= trace["step_time"] + STEP_CYCLES * period))[0]
    boundaries = np.append(ref[cycles], ref[cycles[-1]] + period) - 1e-9
    charges = pump_charges(trace["time"], trace["vcp"], trace["zero"], trace["vtune"], elements["r1"],
                           elements["c2"], elements["r3"], boundaries)
    icp_loop = effective_current(trace["error"][cycles], charges)
    icp_near = trace["near_lock"]
    report(f"the 100 ps step sees {icp_loop * 1e6:.1f} uA from its own cycles, {icp_loop / icp_near:.3f} "
           f"times the near-lock slope of {icp_near * 1e6:.1f} uA that the model runs at")

    # Run the model on the same step at the near-lock gain
    parameters = LoopParameters(
        fref_hz=trace["fref"], ratio=RATIO, icp_up_a=icp_near, icp_dn_a=icp_near * icp_down / icp_up,
        kvco_hz_per_v=kvco, r1_ohm=elements["r1"], c1_f=elements["c1"], c2_f=elements["c2"],
        r3_ohm=elements["r3"], c3_f=c3, reset_s=trace["reset"])
    after = ref >= trace["step_time"] - period / 4
    measured = trace["error"][after] - trace["baseline"]
    modelled = np.asarray(step_response(parameters, trace["step"], int(after.sum())), dtype=float)
    modelled -= step_response(parameters, 0.0, 1)[0]
    error_pct = step_difference(measured, modelled, trace["step"])
    worst = int(np.argmax(np.abs(measured - modelled)))
    report(f"step: largest difference {error_pct:.1f} % of the step, {worst} cycles after it")
    np.savez(workdir / "phase_error.npz", ref=ref, error=trace["error"], step_time=trace["step_time"],
             window=trace["window"], baseline=trace["baseline"], model_ref=ref[after],
             model_error=modelled + trace["baseline"])
    return {
        "step_error_pct": error_pct,
        "kvco_mhz_per_v": kvco * 1e-6,
        "spur_dbc": ripple_spur_dbc(trace["vtune_ref"], kvco, trace["fref"]),
        "cvtune_ff": c3 * 1e15,
        "icp_up_ua": icp_up * 1e6,
        "icp_dn_ua": icp_down * 1e6,
        "icp_loop_ua": icp_loop * 1e6,
    }


def print_figures(band, vtune, figures, start, report):
    print(f"band = {band}")
    print(f"trim = {TRIM_MAP[band]}")
    print(f"vtune_preset_v = {vtune:.4f}")
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            report(f"{name} has no finite value")
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    report(f"done, {cpu_seconds():.0f} CPU seconds")


if __name__ == "__main__":
    sys.exit(main())
