"""Closed-loop measurements: phase error, settling, lock verdict"""
import numpy as np

from measure import crossings


def reference_edges(fref, start, stop, step_time, step):
    """Rising-edge times of a reference of frequency fref that moves late by step at step_time."""
    period = 1.0 / fref
    times = start + period * np.arange(int(np.floor((stop - start) / period)) + 1)
    return times + np.where(times >= step_time, step, 0.0)


def phase_error(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time minus the reference edge's time."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError("no reference or no feedback edges")
    index = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(index - 1, 0, fb_edges.size - 1)]
    after = fb_edges[np.clip(index, 0, fb_edges.size - 1)]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def settle_time(times, errors, final, tolerance):
    """Time of the last error sample outside final +- tolerance, or times[0] if none is."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size == 0 or times.shape != errors.shape:
        raise ValueError("times and errors must be equal, non-empty arrays")
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] == times.size - 1:
        return np.inf
    return times[outside[-1] + 1]


def lock_verdict(ref_edges, fb_edges, out_time, out_signal, fref, ratio, window,
                 edge_limit=100e-12, ppm_limit=100.0):
    """Lock over the window (start, stop): every edge paired within edge_limit, and the mean
    output frequency within ppm_limit of ratio x fref. Returns (locked, worst_edge, ppm)."""
    start, stop = window
    ref_in = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    fb_in = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
    if ref_in.size < 2 or fb_in.size < 2:
        return False, np.inf, np.inf
    ref_side = np.abs(phase_error(ref_in, fb_edges))
    fb_side = np.abs(phase_error(fb_in, ref_edges))
    worst_edge = max(ref_side.max(), fb_side.max())
    edges = crossings(out_time, out_signal, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        return False, worst_edge, np.inf
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    ppm = (frequency / (ratio * fref) - 1.0) * 1e6
    locked = worst_edge <= edge_limit and abs(ppm) <= ppm_limit
    return bool(locked), worst_edge, ppm


def mean_power(time, supply_voltage, supply_current, window):
    """Mean power drawn from a supply over the window; ngspice's source current is negative
    while the source delivers."""
    start, stop = window
    time = np.asarray(time, dtype=float)
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise ValueError("the window holds fewer than two samples")
    power = -np.asarray(supply_voltage)[mask] * np.asarray(supply_current)[mask]
    return np.trapezoid(power, time[mask]) / (time[mask][-1] - time[mask][0])


def startup_time(edges, release, tolerance=0.01, steady=6):
    """Time from release to the first edge after which every period lies within tolerance of the
    median of the last steady periods."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= release]
    if edges.size < steady + 2:
        raise ValueError(f"only {edges.size} edges after release, too few to call it steady")
    periods = np.diff(edges)
    typical = np.median(periods[-steady:])
    bad = np.nonzero(np.abs(periods / typical - 1.0) > tolerance)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    return edges[first] - release
