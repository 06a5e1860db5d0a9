"""Start-up measurements: settle edge of the feedback clock, filtered nodes"""
import re

import numpy as np


class SettleError(ValueError):
    pass


def edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise SettleError(f"{name} edges must be a finite one-dimensional array")
    if np.any(np.diff(edges) <= 0):
        raise SettleError(f"{name} edges are not in increasing order")
    return edges


def cycle_counts(osc_edges, fb_edges):
    """Oscillator cycles in each feedback period, from the oscillator's phase interpolated
    linearly between its own edges. A period that the oscillator edges do not cover is NaN."""
    osc_edges = edge_array(osc_edges, "oscillator")
    fb_edges = edge_array(fb_edges, "feedback")
    if osc_edges.size < 2 or fb_edges.size < 2:
        raise SettleError("need two or more oscillator and feedback edges")
    phase = np.interp(fb_edges, osc_edges, np.arange(osc_edges.size, dtype=float))
    counts = np.diff(phase)
    covered = (fb_edges[:-1] >= osc_edges[0]) & (fb_edges[1:] <= osc_edges[-1])
    return np.where(covered, counts, np.nan)


def settle_edge(fb_edges, osc_edges, stop, ratio=32, tolerance=1e-3, hold=200e-9):
    """The feedback edge after which every feedback period up to stop lies within tolerance of
    the last one and of ratio oscillator periods over the same span.

    A clock whose open period at stop already runs past the last period by more than the
    tolerance has no settle edge, and neither has a run that ends less than hold after it.
    """
    fb_edges = edge_array(fb_edges, "feedback")
    if fb_edges.size < 3:
        raise SettleError(f"only {fb_edges.size} feedback edges")
    if not np.isfinite(stop) or stop < fb_edges[-1]:
        raise SettleError("the run ends before its last feedback edge")
    periods = np.diff(fb_edges)
    last = periods[-1]
    if stop - fb_edges[-1] > last * (1 + tolerance):
        raise SettleError(f"no feedback edge in the last {(stop - fb_edges[-1]) * 1e9:.1f} ns, "
                          f"against a last period of {last * 1e9:.3f} ns")

    # Mark every period that is off the last one or off the oscillator
    counts = cycle_counts(osc_edges, fb_edges)
    steady = (np.abs(periods / last - 1) <= tolerance) & (np.abs(counts / ratio - 1) <= tolerance)
    unsteady = np.nonzero(~steady)[0]
    first = 0 if unsteady.size == 0 else unsteady[-1] + 1
    if first >= periods.size:
        raise SettleError("the last feedback period is off the oscillator")
    edge = fb_edges[first]
    if stop - edge < hold:
        raise SettleError(f"the run ends {(stop - edge) * 1e9:.1f} ns after the settle edge at "
                          f"{edge * 1e9:.1f} ns, less than {hold * 1e9:.0f} ns")
    return float(edge)


def latest(settles):
    """The case with the latest settle time, from a dict of case to time."""
    if not settles:
        raise ValueError("no settle times to compare")
    values = list(settles.values())
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) for value in values):
        raise ValueError("a settle time is missing or not finite")
    case = max(settles, key=lambda key: settles[key])
    return case, float(settles[case])


# The core's instances that hold filtered bias nodes, and their cells
FILTERED_CELLS = (("xvco", "vco"), ("xmil", "miller_core"))


def filtered_nodes(netlist, parent=""):
    """Every filtered net of the cells in FILTERED_CELLS, as instance.net under parent."""
    return [f"{parent}{instance}.{net}" for instance, cell in FILTERED_CELLS for net in filtered_nets(netlist, cell)]


def filtered_nets(netlist, cell, prefix="flt_"):
    """Nets of a subcircuit whose names begin with prefix, ports excluded."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no {cell} subcircuit in the netlist")
    ports = set(match.group(1).lower().split())
    body = re.sub(r"\n\+", " ", match.group(2))
    nets = set()
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        for field in fields[1:]:
            if "=" in field:
                break
            nets.add(field.lower())
    return sorted(net for net in nets if net.startswith(prefix) and net not in ports)


def end_change(time, signal, span=200e-9, end=None):
    """Value at end (the end of the record unless given) and its change over the span before it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal arrays of two points or more")
    if not np.all(np.isfinite(signal)):
        raise ValueError("the signal is not finite")
    end = float(time[-1]) if end is None else float(end)
    if end > time[-1] or end - span < time[0]:
        raise ValueError(f"the {span * 1e9:.0f} ns before {end * 1e9:.0f} ns do not lie in the record")
    final = float(np.interp(end, time, signal))
    return final, final - float(np.interp(end - span, time, signal))
