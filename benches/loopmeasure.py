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


def tone_amplitude(time, signal, frequency, window):
    """Peak amplitude of the component of signal at frequency, over the whole periods that fit
    in the window."""
    start, stop = window
    periods = int(np.floor((stop - start) * frequency))
    if periods < 1:
        raise ValueError("the window holds less than one period")
    stop = start + periods / frequency
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 8 * periods:
        raise ValueError("too few samples in the window for the tone")
    t, v = time[mask], signal[mask]
    phase = 2 * np.pi * frequency * t
    span = t[-1] - t[0]
    in_phase = np.trapezoid(v * np.cos(phase), t) * 2 / span
    quadrature = np.trapezoid(v * np.sin(phase), t) * 2 / span
    return float(np.hypot(in_phase, quadrature))


def ripple_spur_dbc(amplitude_v, kvco_hz_per_v, fref):
    """Sideband of narrowband FM at fref from a vtune tone of the given peak amplitude."""
    if amplitude_v <= 0 or kvco_hz_per_v <= 0 or fref <= 0:
        raise ValueError("amplitude, Kvco and fref must be positive")
    return 20 * np.log10(kvco_hz_per_v * amplitude_v / (2 * fref))


def pulse_widths(time, signal, level):
    """Widths of the high pulses of signal that start and end inside the record."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if rises.size == 0 or falls.size == 0:
        raise ValueError("no complete pulse")
    index = np.searchsorted(falls, rises)
    keep = index < falls.size
    return falls[index[keep]] - rises[keep]


def step_difference(measured, modelled, step):
    """Largest difference between two step responses sampled at the same reference edges, as a
    percentage of the step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.size == 0 or measured.shape != modelled.shape:
        raise ValueError("the responses must be equal, non-empty arrays")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(modelled)):
        raise ValueError("a response holds a value that is not finite")
    return float(np.max(np.abs(measured - modelled)) / abs(step) * 100)


def tuning_gain(time, vtune, output, window, periods=16):
    """Kvco from a closed-loop transient: the output frequency over blocks of whole periods,
    fitted against the mean vtune of each block. The window must hold a vtune excursion."""
    time = np.asarray(time, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    edges = crossings(time, output, 0.0, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size < 4 * periods + 1:
        raise ValueError(f"only {edges.size} output edges in the window")
    frequencies, voltages = [], []
    for first in range(0, edges.size - periods, periods):
        start, stop = edges[first], edges[first + periods]
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise ValueError("too few samples in a block")
        frequencies.append(periods / (stop - start))
        voltages.append(np.trapezoid(vtune[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    voltages = np.array(voltages)
    if np.ptp(voltages) < 5e-3:
        raise ValueError(f"vtune moved only {np.ptp(voltages) * 1e3:.2f} mV in the window")
    return float(np.polyfit(voltages, frequencies, 1)[0])


def pump_charges(time, vcp, zero, vtune, r1, c2, r3, boundaries):
    """Net pump charge into the filter between consecutive boundaries, from the filter's node
    voltages: the current that leaves vcp through C2, R1 and R3 is the pump's output current."""
    time = np.asarray(time, dtype=float)
    vcp = np.asarray(vcp, dtype=float)
    current = (vcp - np.asarray(zero)) / r1 + (vcp - np.asarray(vtune)) / r3
    resistive = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2 or boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise ValueError("the boundaries must lie inside the record")
    charge = np.interp(boundaries, time, resistive) + c2 * np.interp(boundaries, time, vcp)
    return np.diff(charge)


def effective_current(errors, charges):
    """Pump current that the loop sees: the slope of charge per cycle against phase error."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size < 4 or errors.shape != charges.shape:
        raise ValueError("need four or more cycles with a charge each")
    if np.ptp(errors) < 20e-12:
        raise ValueError("the phase error spans too little for a slope")
    return float(np.polyfit(errors, charges, 1)[0])


def time_deviation(edges, start, stop, frequency, per_period=20):
    """Deviation of the edges in [start, stop] from a least-squares ideal clock, and the sine at
    frequency in it.

    Edge time against edge count is fitted with a line and a sine together, and only the line is
    taken out, because a line fitted alone over a few periods of the sine tilts it. The window
    must hold two periods of the sine or more, with per_period edges or more in each. Returns the
    edge times, their deviations, and the sine's peak amplitude and phase (a sin(2 pi f t + phase)).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite one-dimensional array")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not in increasing order")
    periods = (stop - start) * frequency if frequency > 0 else 0.0
    if periods < 2 - 1e-6:
        raise ValueError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns holds less than two periods")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < per_period * periods:
        raise ValueError(f"only {inside.size} edges in {periods:.1f} periods of the sine")
    count = np.arange(inside.size, dtype=float)
    phase = 2 * np.pi * frequency * inside
    basis = np.column_stack([np.ones_like(count), count, np.cos(phase), np.sin(phase)])
    weights, *_ = np.linalg.lstsq(basis, inside - inside[0], rcond=None)
    deviation = inside - inside[0] - (weights[0] + weights[1] * count)
    return inside, deviation, float(np.hypot(weights[2], weights[3])), float(np.arctan2(weights[2], weights[3]))
