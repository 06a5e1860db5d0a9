"""Bench utilities"""
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

COUNT_WORDS = ("no", "one", "two", "three", "four", "five")


class MeasureError(ValueError):
    pass


def cpu_seconds():
    """User and system time of this process and of its finished children (ngspice, Icarus)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def vdd_of(header):
    """Supply voltage that the corner's model header sets."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasureError("the model header sets no vdd parameter")
    return float(match.group(1))


class Progress:
    """Progress lines on stderr, since signoff keeps stdout for the figures. With a path every
    line also goes to that file, which make can follow while signoff holds both streams, and with
    clock each line gives the seconds since the start."""

    def __init__(self, label="", path=None, clock=False):
        self.label = label
        self.path = Path(path) if path else None
        self.start = time.time() if clock else None
        if self.path:
            self.path.parent.mkdir(parents=True, exist_ok=True)
            self.path.write_text("")

    def __call__(self, text):
        prefix = self.label
        if self.start is not None:
            prefix += f" {time.time() - self.start:6.0f} s"
        line = f"{prefix}: {text}" if prefix else text
        print(line, file=sys.stderr, flush=True)
        if self.path:
            with open(self.path, "a") as handle:
                handle.write(line + "\n")


def local_line(centres, values, v, half_span, least=2):
    """Slope and value at v of a straight line fitted to the values against vtune over the points
    within half_span of v, of which there must be at least least."""
    centres = np.asarray(centres, dtype=float)
    values = np.asarray(values, dtype=float)
    if centres.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("points and values differ in shape or are not finite")
    near = np.abs(centres - v) <= half_span + 1e-12
    if np.count_nonzero(near) < least:
        raise MeasureError(f"fewer than {COUNT_WORDS[least]} points within {half_span} V of {v:.3f} V")
    slope, offset = np.polyfit(centres[near], values[near], 1)
    return float(slope), float(offset + slope * v)


def toml_value(value):
    """A Python value in TOML's inline form."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")
