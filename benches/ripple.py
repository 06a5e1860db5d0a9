#!/usr/bin/env python3
"""Supply ripple bench"""
import importlib.util
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Import the model package before the benches' folder goes on the path, where model.py would
# hide it
sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from model.ripple import error_transfer, ripple_jitter_pp, worst  # noqa: E402

sys.path.insert(1, str(ROOT / "benches"))
import measure  # noqa: E402
import ngspice  # noqa: E402
import vco as vco_bench  # noqa: E402
from benchutil import MeasureError, Progress, cpu_seconds, local_line, vdd_of  # noqa: E402
from loopdeck import TRIM_MAP  # noqa: E402

RIPPLE_HZ = 10e6
RIPPLE_PP_V = 20e-3
# Pushing is the frequency difference of two copies of the oscillator in one deck, one at
# vdd + 10 mV and one at vdd - 10 mV. They share every time point, so the integration error
# of the time step largely cancels in the difference, which a pair of separate runs would not do.
SUPPLY_OFFSET_V = 10e-3
BANDS = 16
# The band search clears a bit only when the count exceeds M, so a band lands while its mid-rail
# frequency lies up to one count (1/64 at the upper bits) above the target.
COUNT_MARGIN = 1 / 64
MAX_STEP_S = 6e-12
MID_STOP_S = 8e-9
MID_MEASURE_S = 3e-9
RAMP_SETTLE_S = 12e-9
RAMP_STEP_V = 0.05
RAMP_CYCLES = 6
PUSH_HALF_SPAN_V = 0.10
SPAN_MARGIN_V = 0.15
SINK_V = 0.65


def load_model_bench():
    """benches/model.py under another name, because the model package already holds 'model'."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


progress = Progress("ripple")


# ---------------------------------------------------------------- deck

def oscillator_copy(index, band, supply, vtune_source):
    """One oscillator with its bias cell, Miller core and output buffer on its own supply."""
    k = index
    trim = TRIM_MAP[band]
    lines = [f"* copy {k} at {supply:.4f} V",
             f"vdd{k} vdd{k} 0 {supply:.4f}",
             f"vtune{k} vtune{k} 0 {vtune_source}"]
    lines += [f"vband{bit}_{k} band{bit}_{k} 0 {supply if (band >> bit) & 1 else 0:.4f}" for bit in range(4)]
    lines += [f"vtrim{bit}_{k} trim{bit}_{k} 0 {supply if (trim >> bit) & 1 else 0:.4f}" for bit in range(3)]
    lines += [
        f"xbias{k} vdd{k} 0 0 ibv{k} ibm{k} ibc{k} ibd{k} ibp{k} ibo{k} pchg{k} bias",
        f"vsinkc{k} ibc{k} 0 {SINK_V}",
        f"vsinkd{k} ibd{k} 0 {SINK_V}",
        f"vsinkp{k} ibp{k} 0 {SINK_V}",
        f"xvco{k} vdd{k} 0 vtune{k} band3_{k} band2_{k} band1_{k} band0_{k} vp{k} vn{k} ibv{k} pchg{k} vco",
        f"xlvco{k} vp{k} vn{k} ind_vco",
        f"xwtank{k} vp{k} vn{k} wire_tank",
        f"xmil{k} vdd{k} 0 vp{k} vn{k} mp{k} mn{k} trim2_{k} trim1_{k} trim0_{k} ibm{k} pchg{k} miller_core",
        f"xlmil{k} mp{k} mn{k} vdd{k} ind_mil",
        f"xwmil{k} mp{k} mn{k} wire_mil",
        f"xob{k} vdd{k} 0 vp{k} vn{k} op{k} on{k} ibo{k} outbuf",
        f"cop{k} op{k} 0 100f",
        f"con{k} on{k} 0 100f",
    ]
    return lines


def pushing_deck(header, cells, band, supplies, vtune_source, stop, raw):
    lines = [f"* WISKA supply pushing, band {band}", f".include {header}", f".include {cells}",
             f".include {ROOT / 'spice' / 'ind_vco.spice'}", f".include {ROOT / 'spice' / 'ind_mil.spice'}",
             f".include {ROOT / 'spice' / 'wire_loads.spice'}"]
    saved = []
    for index, supply in enumerate(supplies):
        lines += oscillator_copy(index, band, supply, vtune_source)
        saved += [f"v(vp{index})", f"v(vn{index})", f"v(vtune{index})", f"i(vtune{index})"]
    kicks = " ".join(f"v(vp{index})=1.0 v(vn{index})=0.8" for index in range(len(supplies)))
    lines += [
        f".ic {kicks}",
        ".options method=trap klu vntol=1e-5 abstol=1e-10",
        ".control",
        f"tran {MAX_STEP_S:.3e} {stop:.4e} 0 {MAX_STEP_S:.3e}",
        f"write {raw} {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- measurements

def landing_bands(mid_hz, targets, margin=COUNT_MARGIN):
    """Bands that a search from the MSB can end on for targets over (low, high).

    Each trial keeps its bit while the band's mid-rail frequency lies at or below a threshold
    between the target and one count above it, so the search ends on the highest band at or
    below that threshold. mid_hz(band) gives a band's mid-rail frequency."""
    def search(threshold):
        band = 0
        for bit in (3, 2, 1, 0):
            trial = band | (1 << bit)
            if mid_hz(trial) <= threshold:
                band = trial
        return band

    low, high = targets
    if not 0 < low < high:
        raise MeasureError("the target range must be positive and rising")
    first, last = search(low), search(high * (1 + margin))
    if mid_hz(first) > low * (1 + margin):
        raise MeasureError(f"even band 0 lies above {low / 1e9:.4f} GHz at mid-rail")
    if last == BANDS - 1 and mid_hz(last) * (1 + 0.5 * margin) < high:
        raise MeasureError(f"band {last} ends short of {high / 1e9:.4f} GHz at mid-rail")
    return list(range(first, last + 1))


def band_targets(mid_hz, band, targets, margin=COUNT_MARGIN):
    """Part of the target range (low, high) over which the search can end on band."""
    low, high = targets
    start = max(low, mid_hz(band) / (1 + margin))
    stop = high if band == BANDS - 1 else min(high, mid_hz(band + 1))
    if start > stop:
        raise MeasureError(f"band {band} takes no target in {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    return start, stop


def local_value(centres, values, v, half_span=PUSH_HALF_SPAN_V):
    """Straight-line fit of values against vtune over the points within half_span of v, at v."""
    return local_line(centres, values, v, half_span, least=3)[1]


def predicted_range(curve, scale, span_hz, low_v, high_v, margin=SPAN_MARGIN_V):
    """vtune range to sweep for a band whose curve is taken as another band's curve scaled in
    frequency, wide enough for its lock points and the straight-line fits around them. The
    whole window is returned when the scaled curve misses the span."""
    frequency = np.asarray(curve.freq_hz, dtype=float) * scale
    if np.any(np.diff(frequency) <= 0) or not (frequency[0] <= span_hz[0] and span_hz[1] <= frequency[-1]):
        return low_v, high_v
    ends = np.interp(span_hz, frequency, curve.vtune)
    return max(low_v, float(ends[0]) - margin), min(high_v, float(ends[1]) + margin)


def lock_vtunes(curve, span_hz, low_v, high_v):
    """vtune at each end of the target span, and the curve's points between them."""
    start_hz, stop_hz = span_hz
    if np.any(np.diff(curve.freq_hz) <= 0):
        raise MeasureError("the band's frequency does not rise with vtune")
    if not (curve.freq_hz[0] <= start_hz and stop_hz <= curve.freq_hz[-1]):
        raise MeasureError(f"the band does not make {start_hz / 1e9:.4f} to {stop_hz / 1e9:.4f} GHz "
                           f"over the measured vtune")
    ends = np.interp([start_hz, stop_hz], curve.freq_hz, curve.vtune)
    if ends[0] < low_v or ends[1] > high_v:
        raise MeasureError(f"lock points {ends[0]:.3f} to {ends[1]:.3f} V leave the control window")
    between = curve.vtune[(curve.vtune > ends[0]) & (curve.vtune < ends[1])]
    return np.concatenate(([ends[0]], between, [ends[1]]))


# ---------------------------------------------------------------- runs

class Runs:
    def __init__(self, workdir, header, cells, vdd, preset_v):
        self.workdir = workdir
        self.header = header
        self.cells = cells
        self.vdd = vdd
        self.preset_v = preset_v
        self.mid = {}

    def mid_hz(self, band):
        """Frequency of a band with vtune held at the preset voltage, as during the search."""
        if not 0 <= band < BANDS:
            raise MeasureError(f"no band {band}")
        if band not in self.mid:
            name = f"mid_b{band:02d}"
            deck = pushing_deck(self.header, self.cells, band, [self.vdd], f"{self.preset_v:.4f}", MID_STOP_S,
                                f"{name}.raw")
            ngspice.run(deck, self.workdir, name)
            wave = ngspice.read_raw(self.workdir / f"{name}.raw")
            self.mid[band] = measure.mean_frequency(wave["time"], wave["v(vp0)"] - wave["v(vn0)"],
                                                    start=MID_STOP_S - MID_MEASURE_S)
            progress(f"band {band:2d} at {self.preset_v:.3f} V: {self.mid[band] / 1e9:.4f} GHz, "
                     f"{cpu_seconds():.0f} s")
        return self.mid[band]

    def band_sweep(self, band, low_v, high_v):
        """Frequency at vdd - 10 mV and vdd + 10 mV and vtune capacitance over the window,
        from one slow ramp of both copies."""
        points = int(math.ceil((high_v - low_v) / RAMP_STEP_V - 1e-9))
        point_s = (RAMP_CYCLES + 1) / (vco_bench.FLOOR_HZ * vco_bench.FLOOR_STEP ** band)
        stop = RAMP_SETTLE_S + points * point_s
        source = f"pwl(0 {low_v:.4f} {RAMP_SETTLE_S:.4e} {low_v:.4f} {stop:.4e} {high_v:.4f})"
        name = f"push_b{band:02d}"
        supplies = [self.vdd - SUPPLY_OFFSET_V, self.vdd + SUPPLY_OFFSET_V]
        ngspice.run(pushing_deck(self.header, self.cells, band, supplies, source, stop, f"{name}.raw"),
                    self.workdir, name)
        wave = ngspice.read_raw(self.workdir / f"{name}.raw")
        edges_v = np.linspace(low_v, high_v, points + 1)
        edges_v[-1] += 1e-9
        rate = (high_v - low_v) / (stop - RAMP_SETTLE_S)
        frequencies, capacitances = [], []
        for index in range(len(supplies)):
            f, centres, windows = vco_bench.point_frequencies(
                wave["time"], wave[f"v(vp{index})"] - wave[f"v(vn{index})"], wave[f"v(vtune{index})"],
                edges_v, RAMP_SETTLE_S)
            frequencies.append(f)
            capacitances.append([-vco_bench.mean_over(wave["time"], wave[f"i(vtune{index})"], start, end) / rate
                                 for start, end in windows])
        push = (frequencies[1] - frequencies[0]) / (supplies[1] - supplies[0])
        progress(f"band {band:2d} swept from {low_v:.3f} to {high_v:.3f} V, {cpu_seconds():.0f} s")
        curve = fit.Curve(centres, 0.5 * (frequencies[0] + frequencies[1]), np.mean(capacitances, axis=0))
        return curve, push


# ---------------------------------------------------------------- bench

def main():
    started = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/ripple")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header_text, cells_text = ngspice.header(), ngspice.netlist()
    header, cells = workdir / "header.spice", workdir / "cells.spice"
    header.write_text(header_text)
    cells.write_text(cells_text)
    vdd = vdd_of(header_text)
    low_v, high_v = fit.window(vdd)
    targets = fit.output_range()
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '')}, vdd {vdd} V, "
             f"{RIPPLE_PP_V * 1e3:.0f} mV pk-pk at {RIPPLE_HZ / 1e6:.0f} MHz, "
             f"output {targets[0] / 1e9:.4f} to {targets[1] / 1e9:.4f} GHz")

    # Measure the loop's own elements as the model bench does
    model_bench = load_model_bench()
    pump = model_bench.measure_pump(workdir, header, cells, vdd)
    elements = model_bench.measure_filter(workdir, header, cells, vdd)
    preset_v = model_bench.measure_preset(workdir, header, cells, vdd)
    progress(f"pump up {pump.at(vdd / 2)[0] * 1e6:.1f} uA, dn {pump.at(vdd / 2)[1] * 1e6:.1f} uA at mid-rail, "
             f"R1 {elements['r1_ohm'] / 1e3:.3f} k, C1 {elements['c1_f'] * 1e12:.2f} p, "
             f"C2 {elements['c2_f'] * 1e12:.3f} p, R3 {elements['r3_ohm'] / 1e3:.3f} k, preset {preset_v:.3f} V")

    # Find the bands that the search ends on
    runs = Runs(workdir, header, cells, vdd, preset_v)
    bands = landing_bands(runs.mid_hz, targets)
    spans = {band: band_targets(runs.mid_hz, band, targets) for band in bands}
    progress(f"bands in use: {bands}")

    # Sweep the middle band over the window, and each other band where its lock points lie
    # on the middle band's curve scaled to its own mid-rail frequency
    middle = bands[len(bands) // 2]
    cases, sweeps = [], {middle: runs.band_sweep(middle, low_v, high_v)}
    for band in sorted(bands, key=lambda band: abs(band - middle)):
        if band not in sweeps:
            scale = runs.mid_hz(band) / runs.mid_hz(middle)
            start, stop = predicted_range(sweeps[middle][0], scale, spans[band], low_v, high_v)
            sweeps[band] = runs.band_sweep(band, start, stop)
    for band in bands:
        curve, push = sweeps[band]
        for v in lock_vtunes(curve, spans[band], low_v, high_v):
            point = fit.loop_point(band, curve, v, pump, elements, 0.0)
            push_v = local_value(curve.vtune, push, v)
            gain = float(abs(error_transfer(point.params, RIPPLE_HZ)))
            jitter = ripple_jitter_pp(push_v, RIPPLE_PP_V, RIPPLE_HZ, gain, point.fout_hz)
            cases.append(dict(band=band, vtune=float(v), push=push_v, gain=gain, jitter=jitter,
                              kvco=point.params.kvco_hz_per_v, fout=point.fout_hz))
        rows = [case for case in cases if case["band"] == band]
        progress(f"band {band:2d}: {spans[band][0] / 1e9:.4f} to {spans[band][1] / 1e9:.4f} GHz at "
                 f"{rows[0]['vtune']:.3f} to {rows[-1]['vtune']:.3f} V, pushing "
                 f"{min(abs(r['push']) for r in rows) / 1e6:.1f} to {max(abs(r['push']) for r in rows) / 1e6:.1f} MHz/V, "
                 f"|E| {min(r['gain'] for r in rows):.3f} to {max(r['gain'] for r in rows):.3f}, "
                 f"{cpu_seconds():.0f} s")

    # Report the worst lock point
    worst_case = worst(cases, key=lambda case: case["jitter"])
    worst_push = worst(cases, key=lambda case: abs(case["push"]))
    progress(f"worst jitter on band {worst_case['band']} at {worst_case['vtune']:.3f} V: "
             f"pushing {worst_case['push'] / 1e6:.2f} MHz/V, Kvco {worst_case['kvco'] / 1e6:.0f} MHz/V, "
             f"|E| {worst_case['gain']:.3f}")
    figures = {
        "dj_pp_ps": worst_case["jitter"] * 1e12,
        "push_mhz_per_v": abs(worst_push["push"]) / 1e6,
        "error_transfer_10mhz": worst_case["gain"],
        "worst_band": worst_case["band"],
        "worst_vtune_v": worst_case["vtune"],
        "worst_push_mhz_per_v": worst_case["push"] / 1e6,
        "bands_in_use": len(bands),
        "wall_s": time.time() - started,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, fit.FitError, ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
