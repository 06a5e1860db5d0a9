#!/usr/bin/env python3
"""Model bench"""
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Import the model package before any bench, because the benches put their own folder first
# and this script's name would then hide the package.
sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from model.loop import bandwidth_and_margin  # noqa: E402

sys.path.insert(1, str(ROOT / "benches"))
import loop as loop_bench  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import pfdcp  # noqa: E402
import vco as vco_bench  # noqa: E402
from benchutil import Progress, cpu_seconds, vdd_of  # noqa: E402
from loopmeasure import startup_time  # noqa: E402

BANDS = 16
TRIM_MAP = loopdeck.TRIM_MAP
RATIO = 32
FREF_NOMINAL = 150e6
MAX_STEP_S = 6e-12
MID_POINT_S = 14e-9
MID_MEASURE_S = 6e-9
RAMP_STEP_V = 0.05
RAMP_SETTLE_S = 12e-9
RAMP_CYCLES = 6
CANDIDATE_MARGIN = 0.03
NEIGHBOUR_SLACK = 0.005
PUMP_STEP_V = 0.05
PUMP_BIAS_V = 0.6
PFD_STEP_S = 2e-12
PFD_CYCLES = 3
# The oscillator starts up to about 130 ns after pd release, and the feedback clock needs a few
# periods after that to be called steady within 1 %.
STARTUP_WINDOW_S = 300e-9
STARTUP_STEP_S = 10e-12
MILLER_RESOLUTION = 0.01
MILLER_MARGIN = 0.03
GAIN_FACTORS = (0.67, 1.5)
NEAR_LOCK_POINTS = 5


class BenchError(RuntimeError):
    pass


progress = Progress("model")


def report(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


# ---------------------------------------------------------------- oscillator

def mid_rail_frequency(workdir, header, cells, band, vdd):
    """Frequency of a band at mid-rail, measured after the varactor bias has settled."""
    name = f"mid_b{band:02d}"
    deck = loop_bench.vco_deck(header, cells, band, f"{vdd / 2:.4f}", MID_POINT_S, f"{name}.raw")
    ngspice.run(deck, workdir, name)
    wave = ngspice.read_raw(Path(workdir) / f"{name}.raw")
    return measure.mean_frequency(wave["time"], wave["v(vp)"] - wave["v(vn)"], start=MID_POINT_S - MID_MEASURE_S)


def band_curve(workdir, header_text, cells_text, band, vdd):
    """Frequency and vtune capacitance of a band over the whole rail, from one slow ramp."""
    # The vco bench's deck takes its sweep from module settings, so the coarser sweep sets them here.
    vco_bench.STEP_V = RAMP_STEP_V
    vco_bench.MAX_STEP_S = MAX_STEP_S
    vco_bench.SETTLE_S = RAMP_SETTLE_S
    vco_bench.MIN_CYCLES = RAMP_CYCLES
    text, points = vco_bench.deck(band, vdd, header_text, cells_text, ROOT)
    ngspice.run(text, workdir, f"vco_b{band:02d}")
    raw = ngspice.read_raw(Path(workdir) / f"vco_b{band:02d}.raw")
    row = vco_bench.measure_band(raw, vdd, points, vco_bench.point_time(band))
    return fit.Curve(row["centre"], row["frequency"], row["capacitance"]), row["amplitude"]


# ---------------------------------------------------------------- pump, PFD, filter

def pump_deck(header, cells, vdd):
    low, high = fit.window(vdd)
    step = (high - low) / np.ceil((high - low) / PUMP_STEP_V - 1e-9)
    outputs = "\n".join(f"vload{side}{index} {side}{index} 0 {PUMP_BIAS_V}"
                        for side in ("u", "d") for index in range(5))
    return f"""* pump currents from the bias cell
.include {header}
.include {cells}
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbiasu vdd 0 pd u0 u1 u2 u3 ibu u4 upchg bias
xbiasd vdd 0 pd d0 d1 d2 d3 ibd d4 dpchg bias
{outputs}
* up alone, dn alone
xup vdd 0 vdd 0 0 vdd outu ibu vdd 0 cp
xdn vdd 0 0 vdd vdd 0 outd ibd vdd 0 cp
vmu outu vcp 0
vmd outd vcp 0
vcp vcp 0 {vdd / 2:.4f}
.control
dc vcp {low:.4f} {high + step / 2:.4f} {step:.5f}
wrdata pump.txt i(vmu) i(vmd)
.endc
.end
"""


def measure_pump(workdir, header, cells, vdd):
    ngspice.run(pump_deck(header, cells, vdd), workdir, "pump")
    table = np.loadtxt(Path(workdir) / "pump.txt", ndmin=2)
    if table.shape[1] < 4 or table.shape[0] < 2:
        raise BenchError("the pump sweep wrote no table")
    return fit.Pump(table[:, 0], table[:, 1], -table[:, 3])


def preset_deck(header, cells):
    outputs = "\n".join(f"vload{index} b{index} 0 {PUMP_BIAS_V}" for index in range(5))
    return f"""* pump output held by preset, pump off, loop filter as load
.include {header}
.include {cells}
vdd vdd 0 {{vdd}}
vpd pd 0 0
vpreset preset 0 {{vdd}}
xbias vdd 0 pd b0 b1 b2 b3 ib b4 pchg bias
{outputs}
xcp vdd 0 0 vdd 0 vdd vcp ib 0 preset cp
xlf vcp vtune 0 loop_filter
.control
op
write preset.raw v(vcp)
.endc
.end
"""


def preset_voltage(wave, vdd):
    """vcp at the preset operating point, which must lie inside the control window."""
    values = np.asarray(wave.get("v(vcp)", []), dtype=float)
    if values.size != 1 or not np.isfinite(values[0]):
        raise BenchError("the preset run gave no single vcp value")
    value = float(values[0])
    low, high = fit.window(vdd)
    if not low <= value <= high:
        raise BenchError(f"preset holds vcp at {value:.3f} V, outside the control window")
    return value


def measure_preset(workdir, header, cells, vdd):
    ngspice.run(preset_deck(header, cells), workdir, "preset")
    return preset_voltage(ngspice.read_raw(Path(workdir) / "preset.raw"), vdd)


def pfd_deck(header, cells, period, stop):
    return f"""* PFD reset overlap with aligned edges
.include {header}
.include {cells}
vdd vdd 0 {{vdd}}
xbias vdd 0 0 b0 b1 b2 b3 ib b4 pchg bias
xload0 b0 b0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xload1 b1 b1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xload2 b2 b2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xload3 b3 b3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xload4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xpfd vdd 0 ref fb up upb dn dnb wide_pulse pfd
xcp vdd 0 up upb dn dnb vcp ib vdd 0 cp
vcp vcp 0 {{vdd / 2}}
cwide wide_pulse 0 10f
vrefs refs 0 pulse(0 {{vdd}} 1n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})
vfbs fbs 0 pulse(0 {{vdd}} 1n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})
rref refs ref 200
rfb fbs fb 200
.options method=trap
.control
tran {PFD_STEP_S:.2e} {stop:.4e} 0 {PFD_STEP_S:.2e}
write pfd.raw v(up) v(dn)
.endc
.end
"""


def overlap_times(time_s, up, dn, level):
    """Time that up and dn are both high, for each dn pulse that up overlaps inside the record."""
    rises_up = measure.crossings(time_s, up, level, "rise")
    falls_up = measure.crossings(time_s, up, level, "fall")
    rises_dn = measure.crossings(time_s, dn, level, "rise")
    falls_dn = measure.crossings(time_s, dn, level, "fall")
    overlaps = []
    for rise_dn in rises_dn:
        after = falls_dn[falls_dn > rise_dn]
        near = np.nonzero(rises_up <= after[0])[0] if after.size else []
        if after.size == 0 or len(near) == 0:
            continue
        rise_up = rises_up[near[-1]]
        fall_up = falls_up[falls_up > rise_up]
        if fall_up.size == 0:
            continue
        width = min(fall_up[0], after[0]) - max(rise_up, rise_dn)
        if width > 0:
            overlaps.append(width)
    if not overlaps:
        raise BenchError("up and dn never overlap")
    return np.array(overlaps)


def measure_reset(workdir, header, cells, vdd):
    period = 1 / FREF_NOMINAL
    stop = 1e-9 + PFD_CYCLES * period
    ngspice.run(pfd_deck(header, cells, period, stop), workdir, "pfd")
    wave = ngspice.read_raw(Path(workdir) / "pfd.raw")
    overlaps = overlap_times(wave["time"], wave["v(up)"], wave["v(dn)"], vdd / 2)
    return float(np.mean(overlaps[-2:]))


def measure_near_lock(workdir, header_text, cells_text, pump, vdd):
    """The pump's currents scaled to the PFD and pump's charge per unit phase error near lock,
    at the ends and the middle of the control window."""
    points = np.linspace(*fit.window(vdd), NEAR_LOCK_POINTS)
    gains, offsets = [], []
    for v in points:
        slope, offset = pfdcp.near_lock_gain(workdir, header_text, cells_text, v)
        up, dn = pump.at(v)
        gains.append(slope / (0.5 * (up + dn)))
        offsets.append(offset)
        progress(f"near lock at {v:.3f} V: {slope * 1e3:.3f} fC/ps, {gains[-1]:.3f} times the static "
                 f"pump, lock offset {offset * 1e12:+.1f} ps, {cpu_seconds():.0f} s")
    factor = np.interp(pump.vcp, points, gains)
    return fit.Pump(pump.vcp, pump.up_a * factor, pump.dn_a * factor), np.array(gains), np.array(offsets)


def filter_deck(header, cells, vdd, start, stop):
    return f"""* loop filter admittance
.include {header}
.include {cells}
xa pa ta 0 loop_filter
ia 0 pa dc 0 ac 1
rpa pa 0 1e12
rta ta 0 1e12
xb pb tb 0 loop_filter
vb pb 0 {vdd / 2:.4f}
ib 0 tb dc 0 ac 1
rtb tb 0 1e12
.control
ac dec 10 {start:.3e} {stop:.3e}
wrdata filter.txt v(pa) v(tb)
.endc
.end
"""


def measure_filter(workdir, header, cells, vdd):
    ngspice.run(filter_deck(header, cells, vdd, 1e4, 1e8), workdir, "filter")
    table = np.loadtxt(Path(workdir) / "filter.txt", ndmin=2)
    if table.shape[1] < 6 or table.shape[0] < 4:
        raise BenchError("the filter sweep wrote no table")
    frequency = table[:, 0]
    admittance = 1 / (table[:, 1] + 1j * table[:, 2])
    r1, c1, c2 = fit.fit_filter(frequency, admittance)
    # R3 from the real part at the lowest frequency, where its own capacitance is negligible
    r3 = float(table[0, 4])
    if not r3 > 0:
        raise BenchError("the filter's vtune resistor reads no resistance")
    return dict(r1_ohm=r1, c1_f=c1, c2_f=c2, r3_ohm=r3)


# ---------------------------------------------------------------- start-up and Miller

def measure_startup(workdir, header, cells, band, vdd):
    """Time from pd release to a steady feedback clock, in the loop bench's own deck."""
    includes = [header, cells, ROOT / "spice" / "ind_vco.spice", ROOT / "spice" / "ind_mil.spice",
                ROOT / "spice" / "pll_core.spice"]
    stop = loopdeck.PD_RELEASE + STARTUP_WINDOW_S
    deck = loopdeck.loop_deck(title="* WISKA start-up", includes=includes, core="pll_core", band=band,
                              trim=TRIM_MAP[band], vtune=vdd / 2, fref=FREF_NOMINAL, first_edge=1 / FREF_NOMINAL,
                              enable_time=1.0, step_time=1.0, step=0.0, stop=stop, max_step=STARTUP_STEP_S,
                              raw="startup.raw")
    ngspice.run(deck, workdir, "startup")
    wave = ngspice.read_raw(Path(workdir) / "startup.raw")
    edges = measure.crossings(wave["time"], wave["v(xcore.fb)"], 0.9, "rise")
    return startup_time(edges, loopdeck.PD_RELEASE)


def code_side(prober, code, candidates, resolution=MILLER_RESOLUTION):
    """Outermost frequency that divides, from candidates ordered outside in.

    The search stops at the first candidate that divides, and bisects on a log scale between it
    and the candidate before it."""
    outside = None
    for frequency in candidates:
        if prober.divides(code, frequency)["ok"]:
            inside = frequency
            break
        outside = frequency
    else:
        raise BenchError(f"trim code {code} does not divide at {candidates[-1] / 1e9:.3f} GHz")
    while outside is not None and abs(np.log(outside / inside)) > resolution:
        middle = float(np.sqrt(inside * outside))
        if prober.divides(code, middle)["ok"]:
            inside = middle
        else:
            outside = middle
    return inside


def miller_ranges(workdir, header_text, cells_text, curves, swings):
    """Frequencies that each trim code in use divides, driven with the least swing of its bands.

    Each side is checked MILLER_MARGIN beyond the span of the code's bands over the rail and
    searched inward only where it fails there, so a range can reach further than it reads."""
    import miller

    spans, drive = {}, {}
    for band, curve in curves.items():
        code = TRIM_MAP[band]
        low, high = spans.get(code, (np.inf, 0.0))
        spans[code] = (min(low, curve.freq_hz[0]), max(high, curve.freq_hz[-1]))
        drive[code] = min(drive.get(code, np.inf), swings[band])
    folder = Path(workdir) / "miller"
    folder.mkdir(exist_ok=True)
    prober = miller.Prober(header_text, cells_text, folder)
    ranges = {}
    for code, (low, high) in sorted(spans.items()):
        prober.set_swing(code, drive[code])
        centre = float(np.sqrt(low * high))
        ranges[code] = (code_side(prober, code, [low * (1 - MILLER_MARGIN), low, centre]),
                        code_side(prober, code, [high * (1 + MILLER_MARGIN), high, centre]))
        progress(f"trim code {code} divides {ranges[code][0] / 1e9:.3f} to {ranges[code][1] / 1e9:.3f} GHz "
                 f"or wider, for bands over {low / 1e9:.3f} to {high / 1e9:.3f} GHz, {cpu_seconds():.0f} s")
    return ranges


# ---------------------------------------------------------------- noise and lock time

def run_lock_time(workdir, plant):
    """Cold starts of the controller around the plant, over the reference sweep."""
    params_path = Path(workdir) / "lock_params.json"
    result_path = Path(workdir) / "lock_result.json"
    params_path.write_text(json.dumps({"plant": plant}, indent=1))
    command = [sys.executable, "-m", "model.lock_time", str(params_path), "--out", str(result_path),
               "--work", str(Path(workdir) / "lock_time")]
    result = subprocess.run(command, cwd=ROOT, stdout=sys.stderr, stderr=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"lock_time exited {result.returncode}")
    summary = json.loads(result_path.read_text())
    if summary.get("worst_lock_time_s") is None or summary.get("failed"):
        raise BenchError("lock_time gave no worst case")
    return summary


def trace_cold_start(workdir, plant, case, path):
    """One cold start again, at the case that gave the worst lock time, with its trace."""
    from model import lock_time

    trace = dict(kind="trace", fref_hz=case["fref_hz"], count_phase=case["count_phase"], trace=str(path))
    result = lock_time.simulate(plant, [trace], Path(workdir) / "lock_trace")[0]
    if result["lock_time_s"] is None or not Path(path).is_file():
        raise BenchError("the traced cold start did not lock")
    return result["lock_time_s"]


# ---------------------------------------------------------------- main

def describe(point):
    return (f"band {point.band} at {point.vtune:.3f} V ({point.fout_hz / 1e9:.4f} GHz, "
            f"Kvco {point.params.kvco_hz_per_v / 1e6:.0f} MHz/V, C3 {point.params.c3_f * 1e12:.2f} pF): "
            f"unity gain {point.bandwidth_hz / 1e6:.2f} MHz, closed-loop -3 dB {point.closed_hz / 1e6:.2f} MHz, "
            f"margin {point.margin_deg:.1f} deg")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header_text, cells_text = ngspice.header(), ngspice.netlist()
    header, cells = workdir / "header.spice", workdir / "cells.spice"
    header.write_text(header_text)
    cells.write_text(cells_text)
    vdd = vdd_of(header_text)
    f_low, f_high = fit.output_range()
    progress(f"corner {corner}, vdd {vdd} V, output range {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz")

    # Measure every band at mid-rail
    band_mid = []
    for band in range(BANDS):
        band_mid.append(mid_rail_frequency(workdir, header, cells, band, vdd))
        progress(f"band {band:2d} at mid-rail: {band_mid[-1] / 1e9:.4f} GHz, {cpu_seconds():.0f} s")
    if np.any(np.diff(band_mid) <= 0):
        raise BenchError("the bands do not rise with their code")

    # Sweep the bands near the output range over the whole rail
    low_v, high_v = fit.window(vdd)
    near = [band for band in range(BANDS)
            if f_low / (1 + CANDIDATE_MARGIN) <= band_mid[band] <= f_high * (1 + CANDIDATE_MARGIN)]
    if not near:
        raise BenchError("no band lies near the output range at mid-rail")
    curves, swings, queue = {}, {}, list(near)
    while queue:
        band = queue.pop(0)
        curves[band], swings[band] = band_curve(workdir, header_text, cells_text, band, vdd)
        curve = curves[band]
        reach = fit.reaches(curve, low_v, high_v, f_low, f_high)
        progress(f"band {band:2d}: {curve.freq_hz[0] / 1e9:.4f} to {curve.freq_hz[-1] / 1e9:.4f} GHz over the rail, "
                 f"{'reaches' if reach else 'misses'} the output range, {cpu_seconds():.0f} s")
        # Widen the sweep to a neighbour that this band's curve, scaled to its mid-rail, says may reach
        for neighbour in (band - 1, band + 1):
            if 0 <= neighbour < BANDS and neighbour not in curves and neighbour not in queue:
                scaled = fit.Curve(curve.vtune, curve.freq_hz * band_mid[neighbour] / band_mid[band], curve.cap_f)
                if fit.reaches(scaled, low_v, high_v, f_low * (1 - NEIGHBOUR_SLACK), f_high * (1 + NEIGHBOUR_SLACK)):
                    queue.append(neighbour)
    in_use = {band: curve for band, curve in curves.items() if fit.reaches(curve, low_v, high_v, f_low, f_high)}
    for band, curve in in_use.items():
        if np.any(np.diff(curve.freq_hz) <= 0):
            raise BenchError(f"band {band} does not rise monotonically over the rail")
    progress(f"bands in use: {sorted(in_use)}")

    # Measure the pump, the PFD's reset overlap, the filter and the preset voltage
    pump = measure_pump(workdir, header, cells, vdd)
    middle = pump.at(vdd / 2)
    progress(f"pump at mid-rail: up {middle[0] * 1e6:.1f} uA, dn {middle[1] * 1e6:.1f} uA, "
             f"worst mismatch {pump.mismatch_pct():.2f} % over the window")
    reset_s = measure_reset(workdir, header, cells, vdd)
    progress(f"PFD reset overlap {reset_s * 1e12:.1f} ps")

    # Take the loop gain from the charge per unit phase error near lock, which the reset
    # overlap makes larger than the static pump current
    near, near_gains, near_offsets = measure_near_lock(workdir, header_text, cells_text, pump, vdd)
    elements = measure_filter(workdir, header, cells, vdd)
    progress(f"filter: R1 {elements['r1_ohm'] / 1e3:.3f} k, C1 {elements['c1_f'] * 1e12:.2f} p, "
             f"C2 {elements['c2_f'] * 1e12:.3f} p, R3 {elements['r3_ohm'] / 1e3:.3f} k, {cpu_seconds():.0f} s")
    preset_v = measure_preset(workdir, header, cells, vdd)
    progress(f"preset holds vcp at {preset_v:.4f} V ({preset_v / vdd:.3f} of vdd)")

    # Measure start-up on the band nearest the nominal output
    start_band = int(np.argmin(np.abs(np.array(band_mid) - RATIO * FREF_NOMINAL)))
    startup_s = measure_startup(workdir, header, cells, start_band, vdd)
    progress(f"start-up on band {start_band}: {startup_s * 1e9:.1f} ns from pd release, {cpu_seconds():.0f} s")

    # Measure the Miller divider's range at each trim code in use
    ranges = miller_ranges(workdir, header_text, cells_text, in_use, swings)

    # Fit the loop over the whole control window
    window_points = fit.loop_points(in_use, near, elements, reset_s, vdd)
    for band in sorted(in_use):
        rows = [point for point in window_points if point.band == band]
        if rows:
            progress(f"band {band:2d} over the window: vtune {rows[0].vtune:.3f} to {rows[-1].vtune:.3f} V, "
                     f"bandwidth {min(r.bandwidth_hz for r in rows) / 1e6:.2f} to "
                     f"{max(r.bandwidth_hz for r in rows) / 1e6:.2f} MHz, "
                     f"margin {min(r.margin_deg for r in rows):.1f} deg or more")
    nominal = fit.nominal_point(in_use, near, elements, reset_s, vdd, preset_v)
    progress(f"nominal point {describe(nominal)}")

    # Write the fitted parameters for the plots and the controller runs
    plant = dict(
        vdd=vdd, fref_hz=FREF_NOMINAL, band_mid_hz=[float(f) for f in band_mid],
        band_curves={str(band): {"vtune": curve.vtune.tolist(), "freq_hz": curve.freq_hz.tolist()}
                     for band, curve in in_use.items()},
        kvco_hz_per_v=nominal.params.kvco_hz_per_v,
        miller_ranges={str(code): [float(low), float(high)] for code, (low, high) in ranges.items()},
        trim_map=list(TRIM_MAP), icp_up_a=middle[0], icp_dn_a=middle[1], reset_s=reset_s,
        r1_ohm=elements["r1_ohm"], c1_f=elements["c1_f"], c2_f=elements["c2_f"], r3_ohm=elements["r3_ohm"],
        c3_f=nominal.params.c3_f, startup_s=startup_s, preset_v=preset_v)

    def listed(chosen):
        return [dict(band=p.band, vtune=p.vtune, fout_hz=p.fout_hz, bandwidth_hz=p.bandwidth_hz,
                     margin_deg=p.margin_deg, closed_hz=p.closed_hz, kvco_hz_per_v=p.params.kvco_hz_per_v,
                     c3_f=p.params.c3_f) for p in chosen]

    parameters = dict(
        corner=corner, plant=plant, nominal=nominal.params.as_dict(),
        pump={"vcp": pump.vcp.tolist(), "up_a": pump.up_a.tolist(), "dn_a": pump.dn_a.tolist()},
        band_caps={str(band): curve.cap_f.tolist() for band, curve in in_use.items()},
        window_points=listed(window_points))
    (workdir / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    # Estimate jitter at typical from the noise sources
    jitter = None
    if corner == "tt":
        import noise as noise_bench

        jitter = noise_bench.jitter_estimate(workdir, header_text, cells_text, nominal.params,
                                             band=nominal.band, vtune=nominal.vtune)
        progress(f"jitter estimate {jitter * 1e12:.3f} ps rms, {cpu_seconds():.0f} s")

    # Run the controller from cold over the reference sweep
    lock = run_lock_time(workdir, plant)
    worst = lock["worst_case"]
    progress(f"worst cold start {worst['lock_time_s'] * 1e6:.2f} us at {worst['fref_hz'] / 1e6:.4f} MHz "
             f"({worst['kind']}, counter phase {worst['count_phase']:.2f}), {cpu_seconds():.0f} s")
    if corner == "tt":
        traced = trace_cold_start(workdir, plant, worst, workdir / "coldstart_tt.csv")
        progress(f"traced the worst cold start again: {traced * 1e6:.2f} us")

    # Fit the loop where the cold starts settled
    spans = fit.landed_spans(in_use, [(case["band"], case["fref_hz"]) for case in lock["cases"]], vdd)
    points = fit.span_points(in_use, spans, near, elements, reset_s)
    for band in sorted(spans):
        rows = [point for point in points if point.band == band]
        progress(f"band {band:2d} where cold starts settle: vtune {spans[band][0]:.3f} to {spans[band][1]:.3f} V, "
                 f"bandwidth {min(r.bandwidth_hz for r in rows) / 1e6:.2f} to "
                 f"{max(r.bandwidth_hz for r in rows) / 1e6:.2f} MHz, "
                 f"margin {min(r.margin_deg for r in rows):.1f} deg or more")
    narrowest, widest, least_margin = fit.extremes(points)
    progress(f"least bandwidth at {describe(narrowest)}")
    progress(f"greatest bandwidth at {describe(widest)}")
    progress(f"least margin at {describe(least_margin)}")
    scaled = {factor: bandwidth_and_margin(nominal.params.with_gain(factor)) for factor in GAIN_FACTORS}
    window_extremes = fit.extremes(window_points)
    parameters["settled_points"] = listed(points)
    (workdir / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    # Report
    report("bw_min_mhz", narrowest.bandwidth_hz / 1e6)
    report("bw_max_mhz", widest.bandwidth_hz / 1e6)
    report("pm_min_deg", least_margin.margin_deg)
    report("bw3db_min_mhz", min(p.closed_hz for p in points) / 1e6)
    report("bw3db_max_mhz", max(p.closed_hz for p in points) / 1e6)
    report("bw_window_min_mhz", window_extremes[0].bandwidth_hz / 1e6)
    report("bw_window_max_mhz", window_extremes[1].bandwidth_hz / 1e6)
    report("pm_window_min_deg", window_extremes[2].margin_deg)
    report("bw_nominal_mhz", nominal.bandwidth_hz / 1e6)
    report("bw3db_nominal_mhz", nominal.closed_hz / 1e6)
    report("pm_nominal_deg", nominal.margin_deg)
    report("bw_gain_067_mhz", scaled[0.67][0] / 1e6)
    report("pm_gain_067_deg", scaled[0.67][1])
    report("bw_gain_150_mhz", scaled[1.5][0] / 1e6)
    report("pm_gain_150_deg", scaled[1.5][1])
    report("bands_settled", len(spans))
    report("kvco_min_mhz_per_v", min(p.params.kvco_hz_per_v for p in points) / 1e6)
    report("kvco_max_mhz_per_v", max(p.params.kvco_hz_per_v for p in points) / 1e6)
    report("near_lock_gain_min", float(near_gains.min()))
    report("near_lock_gain_max", float(near_gains.max()))
    report("icp_near_lock_ua", float(np.mean(near.at(vdd / 2))) * 1e6)
    report("lock_offset_max_ps", float(np.abs(near_offsets).max()) * 1e12)
    report("icp_up_ua", middle[0] * 1e6)
    report("icp_dn_ua", middle[1] * 1e6)
    report("pump_mismatch_pct", pump.mismatch_pct())
    report("reset_ps", reset_s * 1e12)
    report("r1_kohm", elements["r1_ohm"] / 1e3)
    report("c1_pf", elements["c1_f"] * 1e12)
    report("c2_pf", elements["c2_f"] * 1e12)
    report("r3_kohm", elements["r3_ohm"] / 1e3)
    report("preset_v", preset_v)
    report("c3_max_pf", max(p.params.c3_f for p in points) * 1e12)
    report("startup_ns", startup_s * 1e9)
    if jitter is not None:
        report("jitter_rms_ps", jitter * 1e12)
    report("lock_time_us", lock["worst_lock_time_s"] * 1e6)
    report("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
