"""Sampled charge-pump loop"""
import math
from dataclasses import asdict, dataclass, fields, replace

import numpy as np
import scipy.linalg
import scipy.optimize


@dataclass(frozen=True)
class LoopParameters:
    fref_hz: float
    ratio: int
    icp_up_a: float
    icp_dn_a: float
    kvco_hz_per_v: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    reset_s: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"{item.name} must be a number, not {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{item.name} is not finite")
            if item.name == "reset_s":
                if value < 0:
                    raise ValueError("reset_s must not be negative")
            elif value <= 0:
                raise ValueError(f"{item.name} must be positive, not {value}")
        if int(self.ratio) != self.ratio:
            raise ValueError(f"ratio must be a whole number, not {self.ratio}")

    @classmethod
    def from_dict(cls, values):
        """Parameters from a dict that holds every field and nothing else."""
        names = {item.name for item in fields(cls)}
        unknown = set(values) - names
        missing = {item.name for item in fields(cls) if item.name != "reset_s"} - set(values)
        if unknown or missing:
            raise ValueError(f"loop parameters: unknown {sorted(unknown)}, missing {sorted(missing)}")
        return cls(**values)

    def as_dict(self):
        return asdict(self)

    @property
    def icp_a(self):
        return 0.5 * (self.icp_up_a + self.icp_dn_a)

    @property
    def period_s(self):
        return 1.0 / self.fref_hz

    def with_gain(self, factor):
        """The same loop with its gain scaled, through both pump currents."""
        return replace(self, icp_up_a=self.icp_up_a * factor, icp_dn_a=self.icp_dn_a * factor)


# ---------------------------------------------------------------- frequency domain

def filter_polynomial(p):
    """Coefficients (a0, a1, a2) of P(s), where vtune / Icp = (1 + s R1 C1) / (s P(s))."""
    a0 = p.c1_f + p.c2_f + p.c3_f
    a1 = p.r1_ohm * p.c1_f * p.c2_f + p.r3_ohm * p.c3_f * (p.c1_f + p.c2_f) + p.r1_ohm * p.c1_f * p.c3_f
    a2 = p.r1_ohm * p.r3_ohm * p.c1_f * p.c2_f * p.c3_f
    return a0, a1, a2


def filter_impedance(p, f_hz):
    """Transimpedance from pump current to vtune, in ohms."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    a0, a1, a2 = filter_polynomial(p)
    return (1 + s * p.r1_ohm * p.c1_f) / (s * (a0 + a1 * s + a2 * s * s))


def open_loop(p, f_hz):
    """Loop gain G(f), feedback phase over phase error, with half a reference period of delay."""
    f_hz = np.asarray(f_hz, dtype=float)
    s = 2j * np.pi * f_hz
    gain = p.icp_a * p.kvco_hz_per_v * filter_impedance(p, f_hz) / (p.ratio * s)
    return gain * np.exp(-s * p.period_s / 2)


def loop_phase_deg(p, f_hz):
    """Phase of open_loop() without wrapping, -180 deg at low frequency."""
    omega = 2 * np.pi * np.asarray(f_hz, dtype=float)
    a0, a1, a2 = filter_polynomial(p)
    zero = np.arctan(omega * p.r1_ohm * p.c1_f)
    poles = np.arctan2(a1 * omega, a0 - a2 * omega ** 2)
    return np.degrees(zero - poles - omega * p.period_s / 2) - 180.0


def bandwidth_and_margin(p):
    """Open-loop unity-gain frequency in Hz and the phase margin there in degrees."""
    low, high = p.fref_hz * 1e-6, p.fref_hz / 2

    def excess(f):
        return math.log(abs(open_loop(p, f)))

    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("the loop gain does not cross unity below half the reference frequency")
    crossing = scipy.optimize.brentq(excess, low, high, xtol=1e-6 * low, rtol=1e-10)
    return crossing, 180.0 + float(loop_phase_deg(p, crossing))


def closed_loop(p, f_hz):
    """Output phase over reference phase, divided by the ratio: G / (1 + G)."""
    gain = open_loop(p, f_hz)
    return gain / (1 + gain)


def closed_loop_bandwidth(p):
    """Highest frequency below half the reference where |G / (1 + G)| falls through -3 dB."""
    crossing, _ = bandwidth_and_margin(p)
    grid = np.geomspace(crossing / 10, p.fref_hz / 2, 4000)
    level = np.abs(closed_loop(p, grid)) - 1 / math.sqrt(2)
    above = np.nonzero(level >= 0)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("no -3 dB point of the closed loop below half the reference frequency")
    last = above[-1]
    return scipy.optimize.brentq(lambda f: abs(closed_loop(p, f)) - 1 / math.sqrt(2),
                                 grid[last], grid[last + 1])


# ---------------------------------------------------------------- sampled loop

def state_matrices(p):
    """Continuous state model of filter and oscillator.

    States are the voltages on C1, C2 (the pump node) and C3 (vtune), as deviations from lock,
    and the feedback edge delay in seconds. The pump charge enters on C2."""
    g1, g3 = 1 / p.r1_ohm, 1 / p.r3_ohm
    a = np.array([
        [-g1 / p.c1_f, g1 / p.c1_f, 0.0, 0.0],
        [g1 / p.c2_f, -(g1 + g3) / p.c2_f, g3 / p.c2_f, 0.0],
        [0.0, g3 / p.c3_f, -g3 / p.c3_f, 0.0],
        [0.0, 0.0, -p.kvco_hz_per_v / (p.ratio * p.fref_hz), 0.0],
    ])
    b = np.array([0.0, 1 / p.c2_f, 0.0, 0.0])
    return a, b


def pump_charge(p, error_s):
    """Net charge onto the filter in one reference cycle for a phase error (fb minus ref).

    Both outputs stay on for reset_s after the later edge, so a mismatch adds its own charge."""
    if error_s >= 0:
        return p.icp_up_a * (error_s + p.reset_s) - p.icp_dn_a * p.reset_s
    return p.icp_up_a * p.reset_s - p.icp_dn_a * (p.reset_s - error_s)


def static_error(p):
    """Phase error at which the pump's net charge per cycle is zero."""
    balance = p.reset_s * (p.icp_dn_a - p.icp_up_a)
    return balance / (p.icp_up_a if balance >= 0 else p.icp_dn_a)


def step_response(p, step_s, cycles):
    """Phase error at each of `cycles` reference edges after the reference moves late by step_s.

    The loop starts in lock. Each edge delivers its pump charge at once, and the filter and
    oscillator then run free to the next edge, which is exact for pulses much shorter than the
    reference period."""
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError("cycles must be a positive whole number")
    a, b = state_matrices(p)
    transition = scipy.linalg.expm(a * p.period_s)
    offset = static_error(p)
    state = np.array([0.0, 0.0, 0.0, offset])
    errors = np.empty(int(cycles))
    for k in range(int(cycles)):
        errors[k] = state[3] - step_s
        state = transition @ (state + b * pump_charge(p, errors[k]))
    return errors
