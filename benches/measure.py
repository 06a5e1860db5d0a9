"""Waveform measurements"""
import numpy as np


def crossings(time, signal, level=0.0, edge="rise"):
    """Times where signal crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal arrays of two points or more")
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    if edge == "rise":
        index = np.nonzero(below & above)[0]
    elif edge == "fall":
        index = np.nonzero(~below & ~above)[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def mean_frequency(time, signal, level=0.0, start=None, stop=None):
    """Mean frequency from the first to the last rising crossing inside [start, stop]."""
    edges = crossings(time, signal, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising edges, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])
