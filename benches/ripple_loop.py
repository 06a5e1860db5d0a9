#!/usr/bin/env python3
"""Closed transistor loop under supply ripple"""
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

import ngspice  # noqa: E402
from loop import included_text, pick_band, preset_vtune  # noqa: E402
from loopdeck import PD_RELEASE, REFERENCE_RANGE, ROOT, TRIM_MAP, loop_deck  # noqa: E402
from loopmeasure import lock_verdict, reference_edges, startup_time  # noqa: E402
from measure import crossings  # noqa: E402

FREF = 150e6
RATIO = 32
RIPPLE_HZ = 10e6
RIPPLE_PP_V = 20e-3
# 200 points a 4.8 GHz cycle in every run that shares the alignment, so that the free run and the
# closed run come up identically
MAX_STEP = 1.04e-12
ENABLE_TIME = 300e-9
LEAD = 200e-9
FLOOR_SPAN = 100e-9
SETTLE = 150e-9
PERIODS = 2


class Progress:
    def __init__(self, corner):
        self.corner = corner
        self.path = ROOT / "build" / "progress" / f"ripple_loop_{corner}.txt"
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text("")
        self.start = time.time()

    def __call__(self, text):
        line = f"ripple loop {self.corner} {time.time() - self.start:6.0f} s: {text}"
        print(line, file=sys.stderr, flush=True)
        with open(self.path, "a") as handle:
            handle.write(line + "\n")


def edge_deviation(edges, start, stop, frequency):
    """Time deviation of the edges in [start, stop] from an ideal clock of their mean period.

    Edge time against edge count is fitted with a line and a sine at frequency together, and
    only the line is taken out, because a line fitted alone over whole periods of the sine tilts
    it. Returns the edge times, their deviations and the fitted sine's peak-to-peak.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite one-dimensional array")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not in increasing order")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 16:
        raise ValueError(f"only {inside.size} edges between {start:.4g} and {stop:.4g} s")
    if (inside[-1] - inside[0]) * frequency < 0.5:
        raise ValueError("the edges span less than half a period of the tone")
    count = np.arange(inside.size, dtype=float)
    phase = 2 * np.pi * frequency * (inside - inside[0])
    basis = np.column_stack([np.ones_like(count), count, np.cos(phase), np.sin(phase)])
    weights, *_ = np.linalg.lstsq(basis, inside, rcond=None)
    deviation = inside - (weights[0] + weights[1] * count)
    return inside, deviation, float(2 * np.hypot(weights[2], weights[3]))


def peak_to_peak(deviation):
    deviation = np.asarray(deviation, dtype=float)
    if deviation.size < 2 or not np.all(np.isfinite(deviation)):
        raise ValueError("need two or more finite deviations")
    return float(deviation.max() - deviation.min())


def supply_line(ripple_start):
    """The supply ramp of the loop deck, with the ripple in series from ripple_start."""
    return (f"vdd vdd_dc 0 pwl(0 0 5.000e-08 {{vdd}})\n"
            f"vripple vdd vdd_dc sin(0 {RIPPLE_PP_V / 2:.4e} {RIPPLE_HZ:.6e} {ripple_start:.9e})")


def with_ripple(deck, ripple_start):
    original = "vdd vdd 0 pwl(0 0 5.000e-08 {vdd})"
    if deck.count(original) != 1:
        raise RuntimeError("the loop deck's supply line has changed")
    return deck.replace(original, supply_line(ripple_start))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(workdir, report):
    header = workdir / "header.spice"
    cells = workdir / "cells.spice"
    header.write_text(ngspice.header())
    cells.write_text(included_text(ngspice.netlist()))
    includes = [header, cells, ROOT / "spice" / "ind_vco.spice", ROOT / "spice" / "ind_mil.spice",
                ROOT / "spice" / "pll_core.spice"]
    target = RATIO * FREF

    # Pick band and preset vtune as the loop bench does
    band, table = pick_band(workdir, header, cells, target, report)
    vtune, kvco = preset_vtune(workdir, header, cells, band, target, table[band], report)
    trim = TRIM_MAP[band]
    report(f"band {band}, trim {trim}, vtune {vtune:.3f} V, Kvco {kvco * 1e-6:.0f} MHz/V")
    common = dict(title="* WISKA closed loop under supply ripple", includes=includes, core="pll_core",
                  band=band, trim=trim, vtune=vtune, max_step=MAX_STEP, step=0.0)

    # Free run with the pump off to find the feedback phase. The ripple source stays in this deck,
    # never started, so that both runs hold the same supply network up to the alignment.
    report(f"free run to {ENABLE_TIME * 1e9:.0f} ns at {MAX_STEP * 1e12:.2f} ps steps")
    deck = loop_deck(**common, fref=FREF, first_edge=1 / FREF, enable_time=1.0, step_time=1.0,
                     stop=ENABLE_TIME, start=1.0, raw="align.raw")
    ngspice.run(with_ripple(deck, 1.0), workdir, "align")
    wave = ngspice.read_raw(workdir / "align.raw")
    fb = crossings(wave["time"], wave["v(xcore.fb)"], 0.9, "rise")
    report(f"steady feedback {startup_time(fb, PD_RELEASE) * 1e9:.1f} ns after pd falls")
    fb = fb[fb >= ENABLE_TIME - 100e-9]
    if fb.size < 7:
        raise RuntimeError(f"only {fb.size} feedback edges before the pump starts")
    fref = float(np.clip(6 / (fb[-1] - fb[-7]), *REFERENCE_RANGE))
    period = 1 / fref
    align = fb[-1]
    first_edge = align - np.floor((align - 20e-9) / period) * period
    report(f"reference {fref * 1e-6:.3f} MHz, loop closed at {align * 1e9:.1f} ns")

    # Close the loop, then start the ripple once it has locked
    ripple_start = align + LEAD
    measured = (ripple_start + SETTLE, ripple_start + SETTLE + PERIODS / RIPPLE_HZ)
    floor = (ripple_start - FLOOR_SPAN, ripple_start)
    stop = measured[1] + 2 * period
    report(f"ripple from {ripple_start * 1e9:.1f} ns, judged {measured[0] * 1e9:.1f} to "
           f"{measured[1] * 1e9:.1f} ns, stop {stop * 1e9:.0f} ns")
    deck = loop_deck(**common, fref=fref, first_edge=first_edge, enable_time=align + period / 4,
                     step_time=stop + 1e-6, stop=stop, start=align - period / 4, raw="loop.raw")
    ngspice.run(with_ripple(deck, ripple_start), workdir, "loop")
    wave = ngspice.read_raw(workdir / "loop.raw")
    t = wave["time"]
    output = wave["v(outp)"] - wave["v(outn)"]

    # Check lock before and under the ripple
    ref = reference_edges(fref, first_edge, stop, stop + 1e-6, 0.0)
    fb = crossings(t, wave["v(xcore.fb)"], 0.9, "rise")
    locked_before, worst_before, ppm_before = lock_verdict(ref, fb, t, output, fref, RATIO, floor)
    locked_under, worst_under, ppm_under = lock_verdict(ref, fb, t, output, fref, RATIO, measured)
    report(f"lock before ripple {locked_before} ({worst_before * 1e12:.1f} ps, {ppm_before:.2f} ppm), "
           f"under ripple {locked_under} ({worst_under * 1e12:.1f} ps, {ppm_under:.2f} ppm)")

    # Measure the output edges against an ideal clock
    edges = crossings(t, output, 0.0, "rise")
    times, deviation, tone = edge_deviation(edges, *measured, RIPPLE_HZ)
    floor_times, floor_deviation, _ = edge_deviation(edges, *floor, RIPPLE_HZ)
    inside = (t >= measured[0]) & (t <= measured[1])
    figures = {
        "locked": int(locked_before and locked_under),
        "dj_pp_ps": peak_to_peak(deviation) * 1e12,
        "dj_tone_pp_ps": tone * 1e12,
        "floor_pp_ps": peak_to_peak(floor_deviation) * 1e12,
        "ripple_pp_mv": (wave["v(vdd)"][inside].max() - wave["v(vdd)"][inside].min()) * 1e3,
        "vtune_pp_mv": (wave["v(xcore.vtune)"][inside].max() - wave["v(xcore.vtune)"][inside].min()) * 1e3,
        "vtune_mean_v": float(np.mean(wave["v(xcore.vtune)"][inside])),
        "fref_mhz": fref * 1e-6,
        "edges": times.size,
        "band": band,
        "max_step_ps": MAX_STEP * 1e12,
        "stop_us": stop * 1e6,
    }
    np.savez(workdir / "deviation.npz", times=times, deviation=deviation, floor_times=floor_times,
             floor_deviation=floor_deviation)
    report(f"deterministic jitter {figures['dj_pp_ps']:.3f} ps pk-pk ({figures['dj_tone_pp_ps']:.3f} ps "
           f"at 10 MHz), {figures['floor_pp_ps']:.3f} ps before the ripple, supply "
           f"{figures['ripple_pp_mv']:.1f} mV pk-pk")
    return figures


def main():
    start = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/ripple_loop")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = Progress(os.environ.get("SIGNOFF_CORNER", "local"))
    status = 0
    try:
        figures = run(workdir, report)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if not figures["locked"]:
            report("the loop did not hold lock")
            status = 1
    except (RuntimeError, ValueError, ngspice.SimulationError) as failure:
        report(f"stopped: {failure}")
        status = 1
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    report(f"done, {cpu_seconds():.0f} CPU seconds")
    return status


if __name__ == "__main__":
    sys.exit(main())
