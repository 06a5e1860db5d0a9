#!/usr/bin/env python3
"""VCO band sweep bench"""
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
from benchutil import MeasureError, cpu_seconds, local_line, vdd_of  # noqa: E402
from biascell import bias_cell  # noqa: E402
from loopdeck import TRIM_MAP  # noqa: E402

BANDS = 16
STEP_V = 0.025
FLOOR_HZ = 3.8e9
FLOOR_STEP = 1.0095
# A kick this large starts the tank close to its full swing, and the bias cell starts with pd
# low, so the tank and every filtered bias node are settled 8 ns into the run.
SETTLE_S = 8e-9
KICK_A = 3e-3
MAX_STEP_S = 6e-12
WINDOW_MARGIN_V = 0.40
KVCO_OFFSET_V = 0.30
KVCO_HALF_SPAN_V = 0.05
# vtune drives the varactor wells directly, so the ramp reads the curve without lag, and two
# cycles a point are enough once each count is read at the vtune of its own cycles.
MIN_CYCLES = 2
MID_BAND = 8
OUTBUF_LOAD = "100f"
SAVED = ("v(outp)", "v(outn)", "v(vtune)", "i(vtune)", "i(vsupply)")


# ---------------------------------------------------------------- measurements

def point_frequencies(time_s, diff, vtune, edges_v, start_s=0.0):
    """Frequency, mean vtune and cycle window of each vtune interval [edges_v[k], edges_v[k+1]).

    Rising zero crossings of the differential output after start_s are counted between the first
    and the last crossing inside the interval, so only whole cycles count. Those cycles cover only
    part of the interval, so each count is read at the vtune of its own cycles, and the curve
    through the counts is then taken at the centre of every interval.
    """
    time_s = np.asarray(time_s, dtype=float)
    diff = np.asarray(diff, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if time_s.ndim != 1 or time_s.shape != diff.shape or time_s.shape != vtune.shape:
        raise MeasureError("time, output and vtune must be equal one-dimensional arrays")
    if time_s.size < 2 or not np.all(np.isfinite(time_s)) or not np.all(np.isfinite(diff)):
        raise MeasureError("waveform is empty or not finite")
    if np.any(np.diff(time_s) <= 0):
        raise MeasureError("time is not increasing")
    edges = measure.crossings(time_s, diff, 0.0, "rise")
    edges = edges[edges >= start_s]
    ramp_v = np.interp(edges, time_s, vtune)
    counts, read_at, centres, windows = [], [], [], []
    for low, high in zip(edges_v[:-1], edges_v[1:]):
        inside = edges[(ramp_v >= low) & (ramp_v < high)]
        if inside.size < MIN_CYCLES + 1:
            raise MeasureError(f"only {max(inside.size - 1, 0)} cycles between vtune {low:.3f} and {high:.3f} V")
        counts.append((inside.size - 1) / (inside[-1] - inside[0]))
        read_at.append(mean_over(time_s, vtune, inside[0], inside[-1]))
        centres.append(0.5 * (low + high))
        windows.append((inside[0], inside[-1]))
    return at_centres(read_at, counts, centres), np.array(centres), windows


def at_centres(read_at, values, centres):
    """Values read at read_at, taken at centres on the straight lines between neighbouring reads."""
    read_at = np.asarray(read_at, dtype=float)
    values = np.asarray(values, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if read_at.size < 2 or read_at.shape != values.shape:
        raise MeasureError("need two or more reads, each with its value")
    if np.any(np.diff(read_at) <= 0):
        raise MeasureError("the reads do not follow the ramp")
    index = np.clip(np.searchsorted(read_at, centres) - 1, 0, read_at.size - 2)
    weight = (centres - read_at[index]) / (read_at[index + 1] - read_at[index])
    return values[index] + weight * (values[index + 1] - values[index])


def mean_over(time_s, signal, start, stop):
    """Time average of signal from start to stop, trapezoidal on the simulator's own steps."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start or start < time_s[0] or stop > time_s[-1]:
        raise MeasureError(f"averaging window {start:g} to {stop:g} s is outside the waveform")
    inside = (time_s > start) & (time_s < stop)
    t = np.concatenate(([start], time_s[inside], [stop]))
    y = np.concatenate(([np.interp(start, time_s, signal)], signal[inside], [np.interp(stop, time_s, signal)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def value_at(centres, values, v):
    """Linear interpolation of per-point values at vtune v, which must lie inside the points."""
    centres = np.asarray(centres, dtype=float)
    values = np.asarray(values, dtype=float)
    if centres.size < 2 or centres.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("need two or more finite points")
    if v < centres[0] or v > centres[-1]:
        raise MeasureError(f"vtune {v:.3f} V is outside the measured points")
    return float(np.interp(v, centres, values))


def slope_at(centres, values, v, half_span=KVCO_HALF_SPAN_V):
    """Least-squares slope of values against vtune over the points within half_span of v."""
    return local_line(centres, values, v, half_span)[0]


def window_range(centres, frequencies, low_v, high_v):
    """Lowest and highest frequency of a band over the control window, edges included."""
    centres = np.asarray(centres, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    inside = (centres > low_v) & (centres < high_v)
    values = np.concatenate(([value_at(centres, frequencies, low_v)], frequencies[inside],
                             [value_at(centres, frequencies, high_v)]))
    return float(values.min()), float(values.max())


def overlap_pct(range_a, range_b):
    """Overlap of two frequency ranges as a share of the narrower span (negative for a gap)."""
    (low_a, high_a), (low_b, high_b) = range_a, range_b
    span = min(high_a - low_a, high_b - low_b)
    if not np.isfinite(span) or span <= 0:
        raise MeasureError("a band has no span over the window")
    return 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / span


def slope_sign(sequences):
    """+1 if every sequence rises at every step, -1 if every one falls, else 0."""
    steps = [np.diff(np.asarray(values, dtype=float)) for values in sequences]
    if not steps or any(step.size == 0 for step in steps):
        raise MeasureError("need two or more points in every sequence")
    steps = np.concatenate(steps)
    if not np.all(np.isfinite(steps)):
        raise MeasureError("values are not finite")
    if np.all(steps > 0):
        return 1
    if np.all(steps < 0):
        return -1
    return 0


def monotonic(values):
    steps = np.diff(np.asarray(values, dtype=float))
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise MeasureError("need two or more finite points")
    return bool(np.all(steps > 0) or np.all(steps < 0))


# ---------------------------------------------------------------- deck

def included_text(text, base, depth=0):
    """Netlist text with its .include files pulled in, to look for subcircuits."""
    if depth > 4:
        return text
    parts = [text]
    for match in re.finditer(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", text, re.IGNORECASE | re.MULTILINE):
        path = Path(match.group(1))
        if not path.is_absolute():
            path = base / path
        if path.is_file():
            parts.append(included_text(path.read_text(errors="replace"), path.parent, depth + 1))
    return "\n".join(parts)


def has_subckt(text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def point_time(band):
    """Time per vtune point: MIN_CYCLES + 1 cycles at a floor below the band's lowest corner frequency."""
    return (MIN_CYCLES + 1) / (FLOOR_HZ * FLOOR_STEP ** band)


def deck(band, vdd, header, netlist, root):
    points = int(np.ceil(vdd / STEP_V - 1e-9))
    ramp_s = points * point_time(band)
    stop_s = SETTLE_S + ramp_s
    bits = [(band >> bit) & 1 for bit in range(4)]
    trim = TRIM_MAP[band]
    lines = [f"* vco band {band:02d}", header, netlist,
             f".include {root / 'spice' / 'ind_vco.spice'}",
             f".include {root / 'spice' / 'ind_mil.spice'}",
             f".include {root / 'spice' / 'wire_loads.spice'}"]
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vsupply vdd vdd_vco 0",
        "Vss vss 0 0",
        f"Vtune vtune 0 pwl(0 0 {SETTLE_S:g} 0 {stop_s:g} {vdd:g})",
    ]
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 {vdd * bits[bit]:g}")
    # Bias every block from the bias cell, with pd low from the start
    lines += bias_cell({"ib_vco": "ib_vco", "ib_mil": "ib_mil", "ib_ob": "ib_ob"}, pchg="pchg")

    # Kick the tank, since a transient has no noise to start it.
    lines += [
        f"Ikick 0 outp pulse(0 {KICK_A:g} 0.1n 20p 20p 200p)",
        "Xvco vdd_vco vss vtune band3 band2 band1 band0 outp outn ib_vco pchg vco",
        "Xcoil outp outn ind_vco",
        "Xwtank outp outn wire_tank",
    ]
    # Load the tank with the Miller core and the output buffer
    for bit in range(3):
        lines.append(f"Vtrim{bit} trim{bit} 0 {vdd * ((trim >> bit) & 1):g}")
    lines += [
        "Xmiller vdd vss outp outn milp miln trim2 trim1 trim0 ib_mil pchg miller_core",
        "Xmilcoil milp miln vdd ind_mil",
        "Xwmil milp miln wire_mil",
        "Xoutbuf vdd vss outp outn obp obn ib_ob outbuf",
        f"Cobp obp 0 {OUTBUF_LOAD}",
        f"Cobn obn 0 {OUTBUF_LOAD}",
    ]
    lines += [
        ".options method=trap klu",
        f".save {' '.join(SAVED)}",
        f".tran {MAX_STEP_S:g} {stop_s:g} 0 {MAX_STEP_S:g}",
        ".control",
        "set filetype=binary",
        "run",
        f"write vco_b{band:02d}.raw {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", points


# ---------------------------------------------------------------- band run

def measure_band(raw, vdd, points, point_s):
    time_s = raw["time"]
    vtune = raw["v(vtune)"]
    diff = raw["v(outp)"] - raw["v(outn)"]
    edges_v = np.linspace(0.0, vdd, points + 1)
    edges_v[-1] += 1e-9  # keep the last sample at vdd inside the last interval
    # Skip start-up, when vtune already sits in the first interval.
    frequencies, centres, windows = point_frequencies(time_s, diff, vtune, edges_v, SETTLE_S)
    rate = vdd / points / point_s
    charge = np.array([-mean_over(time_s, raw["i(vtune)"], start, stop) / rate for start, stop in windows])
    supply = np.array([mean_over(time_s, raw["i(vsupply)"], start, stop) for start, stop in windows])
    middle = int(np.argmin(np.abs(centres - vdd / 2)))
    start, stop = windows[middle]
    inside = (time_s >= start) & (time_s <= stop)
    return dict(frequency=frequencies, centre=centres, capacitance=charge, supply=supply,
                amplitude=0.5 * (diff[inside].max() - diff[inside].min()),
                common=mean_over(time_s, 0.5 * (raw["v(outp)"] + raw["v(outn)"]), start, stop))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    started = time.time()
    root = Path.cwd()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = ngspice.header()
    netlist = ngspice.netlist()
    vdd = vdd_of(header)
    everything = included_text(netlist, root)
    for cell in ("bias", "vco", "miller_core", "outbuf"):
        if not has_subckt(everything, cell):
            raise MeasureError(f"the netlist holds no {cell} subcircuit")
    print(f"vco bench: vdd {vdd} V, loads miller_core and outbuf", file=sys.stderr, flush=True)
    bands = list(range(BANDS))

    # Run the bands one after another
    results = {}
    for band in bands:
        text, points = deck(band, vdd, header, netlist, root)
        ngspice.run(text, workdir, f"vco_b{band:02d}")
        raw = ngspice.read_raw(workdir / f"vco_b{band:02d}.raw")
        results[band] = measure_band(raw, vdd, points, point_time(band))
        row = results[band]
        print(f"band {band:02d}: {row['frequency'].min() / 1e9:.3f} to {row['frequency'].max() / 1e9:.3f} GHz, "
              f"{row['amplitude']:.3f} V peak, common mode {row['common']:.3f} V, {time.time() - started:.0f} s",
              file=sys.stderr, flush=True)

    # Report each band
    low_v, high_v, mid_v = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V, vdd / 2
    ranges, window_points = {}, []
    for band in bands:
        row = results[band]
        c, f = row["centre"], row["frequency"]
        ranges[band] = window_range(c, f, low_v, high_v)
        inside = (c > low_v) & (c < high_v)
        window_points.append(np.concatenate(([value_at(c, f, low_v)], f[inside], [value_at(c, f, high_v)])))
        report(f"b{band:02d}_f_mid_ghz", value_at(c, f, mid_v) / 1e9)
        report(f"b{band:02d}_kvco_mid_mhz_per_v", slope_at(c, f, mid_v) / 1e6)
        report(f"b{band:02d}_kvco_lo_mhz_per_v", slope_at(c, f, mid_v - KVCO_OFFSET_V) / 1e6)
        report(f"b{band:02d}_kvco_hi_mhz_per_v", slope_at(c, f, mid_v + KVCO_OFFSET_V) / 1e6)
        report(f"b{band:02d}_cvtune_lo_ff", value_at(c, row["capacitance"], low_v) * 1e15)
        report(f"b{band:02d}_cvtune_hi_ff", value_at(c, row["capacitance"], high_v) * 1e15)
        report(f"b{band:02d}_swing_mv", row["amplitude"] * 1e3)

    # Report the worst over the bands
    report("f_min_ghz", min(value_at(results[b]["centre"], results[b]["frequency"], low_v) for b in bands) / 1e9)
    report("f_max_ghz", max(value_at(results[b]["centre"], results[b]["frequency"], high_v) for b in bands) / 1e9)
    pairs = [(b, b + 1) for b in bands if b + 1 in ranges]
    if pairs:
        report("overlap_min_pct", min(overlap_pct(ranges[a], ranges[b]) for a, b in pairs))
    report("kvco_sign", slope_sign(window_points))
    report("monotonic_rail", int(all(monotonic(results[b]["frequency"]) for b in bands)))
    report("cvtune_max_ff", max(max(value_at(results[b]["centre"], results[b]["capacitance"], v)
                                        for v in (low_v, high_v)) for b in bands) * 1e15)
    report("swing_min_mv", min(results[b]["amplitude"] for b in bands) * 1e3)
    mid = MID_BAND if MID_BAND in results else bands[len(bands) // 2]
    report("supply_ma", value_at(results[mid]["centre"], results[mid]["supply"], mid_v) * 1e3)
    report("wall_s", time.time() - started)
    report("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
