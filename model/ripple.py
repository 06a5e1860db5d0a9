"""Supply ripple through the loop"""
import math

import numpy as np

from model.loop import open_loop


def error_transfer(p, f_hz):
    """Output phase over a phase disturbance injected at the oscillator: 1 / (1 + G)."""
    return 1 / (1 + open_loop(p, f_hz))


def ripple_jitter_pp(push_hz_per_v, ripple_pp_v, ripple_hz, error_gain, fout_hz):
    """Peak-to-peak output time deviation, in seconds, for a sine of ripple_pp_v on the supply.

    The oscillator's frequency deviation push x amplitude integrates to a phase of
    push x amplitude / ripple_hz radians, which the loop passes with error_gain = |E|."""
    values = dict(push_hz_per_v=push_hz_per_v, ripple_pp_v=ripple_pp_v, ripple_hz=ripple_hz,
                  error_gain=error_gain, fout_hz=fout_hz)
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{name} must be a number, not {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if ripple_pp_v < 0 or error_gain < 0:
        raise ValueError("ripple and error gain must not be negative")
    if ripple_hz <= 0 or fout_hz <= 0:
        raise ValueError("ripple and output frequencies must be positive")
    phase = abs(push_hz_per_v) * ripple_pp_v / 2 / ripple_hz * error_gain
    return 2 * phase / (2 * math.pi * fout_hz)


def worst(cases, key):
    """The case with the largest key(case), the first of equals."""
    cases = list(cases)
    if not cases:
        raise ValueError("no cases to pick the worst from")
    values = [key(case) for case in cases]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a case has no finite value")
    return cases[int(np.argmax(values))]
