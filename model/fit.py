"""Loop figures from measured blocks"""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize

from model.loop import LoopParameters, bandwidth_and_margin, closed_loop_bandwidth

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
from vco import slope_at, value_at  # noqa: E402

RATIO = 32
REFERENCE_RANGE_HZ = (146.9e6, 153.1e6)
WINDOW_MARGIN_V = 0.40


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    """One band over the rail: vtune points, frequency and the capacitance on vtune."""
    vtune: np.ndarray
    freq_hz: np.ndarray
    cap_f: np.ndarray

    def __post_init__(self):
        for name in ("vtune", "freq_hz", "cap_f"):
            values = np.asarray(getattr(self, name), dtype=float)
            object.__setattr__(self, name, values)
            if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
                raise FitError(f"{name} must hold three or more finite points")
        if not self.vtune.shape == self.freq_hz.shape == self.cap_f.shape:
            raise FitError("vtune, frequency and capacitance differ in length")
        if np.any(np.diff(self.vtune) <= 0):
            raise FitError("vtune points must rise")
        if np.any(self.freq_hz <= 0) or np.any(self.cap_f <= 0):
            raise FitError("frequency and capacitance must be positive")


def output_range(ratio=RATIO, reference=REFERENCE_RANGE_HZ):
    return ratio * reference[0], ratio * reference[1]


def window(vdd, margin=WINDOW_MARGIN_V):
    return margin, vdd - margin


def reaches(curve, low_v, high_v, f_low, f_high):
    """Whether the band's frequency over the window overlaps f_low to f_high."""
    inside = curve.vtune[(curve.vtune > low_v) & (curve.vtune < high_v)]
    points = np.concatenate(([low_v], inside, [high_v]))
    frequencies = np.interp(points, curve.vtune, curve.freq_hz)
    return bool(frequencies.max() >= f_low and frequencies.min() <= f_high)


def settle_range(curve, low_v, high_v, f_low, f_high):
    """vtune interval inside the window where the band's frequency lies from f_low to f_high.

    The band must rise monotonically. Returns None when the band misses the range."""
    if np.any(np.diff(curve.freq_hz) <= 0):
        raise FitError("the band's frequency does not rise with vtune")
    v_low = float(np.interp(f_low, curve.freq_hz, curve.vtune, left=-np.inf, right=np.inf))
    v_high = float(np.interp(f_high, curve.freq_hz, curve.vtune, left=-np.inf, right=np.inf))
    start, stop = max(v_low, low_v), min(v_high, high_v)
    if start > stop:
        return None
    return start, stop


def settle_points(curve, span, spacing):
    """vtune points from one end of span to the other, no further apart than spacing."""
    start, stop = span
    count = max(2, int(math.ceil((stop - start) / spacing - 1e-9)) + 1)
    return np.linspace(start, stop, count)


@dataclass(frozen=True)
class Pump:
    """Pump output currents against the output voltage."""
    vcp: np.ndarray
    up_a: np.ndarray
    dn_a: np.ndarray

    def __post_init__(self):
        for name in ("vcp", "up_a", "dn_a"):
            values = np.asarray(getattr(self, name), dtype=float)
            object.__setattr__(self, name, values)
            if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
                raise FitError(f"pump {name} must hold two or more finite points")
        if not self.vcp.shape == self.up_a.shape == self.dn_a.shape:
            raise FitError("pump voltage and currents differ in length")
        if np.any(np.diff(self.vcp) <= 0):
            raise FitError("pump voltages must rise")
        if np.any(self.up_a <= 0) or np.any(self.dn_a <= 0):
            raise FitError("a pump current is zero or of the wrong sign")

    def at(self, v):
        if not self.vcp[0] - 1e-4 <= v <= self.vcp[-1] + 1e-4:
            raise FitError(f"pump output {v:.3f} V lies outside the measured range")
        return float(np.interp(v, self.vcp, self.up_a)), float(np.interp(v, self.vcp, self.dn_a))

    def mismatch_pct(self):
        """Worst |up - dn| over their mean, across the measured range."""
        return float(np.max(np.abs(self.up_a - self.dn_a) / (0.5 * (self.up_a + self.dn_a))) * 100)


def fit_filter(freq_hz, admittance):
    """R1, C1 and C2 from the input admittance of the filter at the pump node, vtune open.

    Y = s C2 + s C1 / (1 + s R1 C1), fitted on relative error over the given frequencies."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq_hz.size < 4 or freq_hz.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise FitError("need four or more finite admittance points")
    s = 2j * np.pi * freq_hz
    low, high = int(np.argmin(freq_hz)), int(np.argmax(freq_hz))
    c_total = (admittance[low] / s[low]).real
    c2 = (admittance[high] / s[high]).real
    conductance = np.max(admittance.real)
    if not (c_total > 1.05 * c2 > 0 and conductance > 0):
        raise FitError("the admittance does not look like a series RC beside a capacitor")
    guess = np.log([1 / conductance, c_total - c2, c2])

    def residual(x):
        r, c1, c2_ = np.exp(x)
        model = s * c2_ + s * c1 / (1 + s * r * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    result = scipy.optimize.least_squares(residual, guess, xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = np.exp(result.x)
    worst = np.max(np.abs(residual(result.x)))
    if not result.success or worst > 0.02:
        raise FitError(f"the filter fit leaves {100 * worst:.1f} % of error")
    return float(r1), float(c1), float(c2)


@dataclass(frozen=True)
class LoopPoint:
    band: int
    vtune: float
    fout_hz: float
    bandwidth_hz: float
    margin_deg: float
    closed_hz: float
    params: LoopParameters


def loop_point(band, curve, v, pump, elements, reset_s, ratio=RATIO):
    """The loop settled on band at vtune v, with Kvco and C3 from the band's own curve."""
    fout = value_at(curve.vtune, curve.freq_hz, v)
    kvco = slope_at(curve.vtune, curve.freq_hz, v)
    if not kvco > 0:
        raise FitError(f"band {band}: Kvco at {v:.3f} V is not positive")
    up, dn = pump.at(v)
    params = LoopParameters(fref_hz=fout / ratio, ratio=ratio, icp_up_a=up, icp_dn_a=dn, kvco_hz_per_v=kvco,
                            r1_ohm=elements["r1_ohm"], c1_f=elements["c1_f"], c2_f=elements["c2_f"],
                            r3_ohm=elements["r3_ohm"], c3_f=value_at(curve.vtune, curve.cap_f, v),
                            reset_s=reset_s)
    bandwidth, margin = bandwidth_and_margin(params)
    return LoopPoint(band, float(v), fout, bandwidth, margin, closed_loop_bandwidth(params), params)


def loop_points(curves, pump, elements, reset_s, vdd, spacing=0.05, ratio=RATIO,
                reference=REFERENCE_RANGE_HZ):
    """Every band that reaches the output range, at vtune points over the control window."""
    low_v, high_v = window(vdd)
    f_low, f_high = output_range(ratio, reference)
    points = []
    for band in sorted(curves):
        span = settle_range(curves[band], low_v, high_v, f_low, f_high)
        if span is None:
            continue
        for v in settle_points(curves[band], span, spacing):
            points.append(loop_point(band, curves[band], v, pump, elements, reset_s, ratio))
    if not points:
        raise FitError("no band reaches the output range inside the control window")
    return points


def landed_spans(curves, landings, vdd, ratio=RATIO):
    """vtune span of each band over the (band, fref_hz) pairs that cold starts settled on."""
    low_v, high_v = window(vdd)
    spans = {}
    for band, fref_hz in landings:
        if band not in curves:
            raise FitError(f"a cold start settled on band {band}, which has no measured curve")
        curve = curves[band]
        target = ratio * fref_hz
        if not curve.freq_hz[0] <= target <= curve.freq_hz[-1]:
            raise FitError(f"band {band} does not reach {target / 1e9:.4f} GHz")
        v = float(np.interp(target, curve.freq_hz, curve.vtune))
        if not low_v <= v <= high_v:
            raise FitError(f"a cold start settles on band {band} at {v:.3f} V, outside the control window")
        low, high = spans.get(band, (v, v))
        spans[band] = (min(low, v), max(high, v))
    if not spans:
        raise FitError("no cold start settled")
    return spans


def span_points(curves, spans, pump, elements, reset_s, spacing=0.05, ratio=RATIO):
    """Loop points of each band over its vtune span, no further apart than spacing."""
    return [loop_point(band, curves[band], v, pump, elements, reset_s, ratio)
            for band in sorted(spans) for v in settle_points(curves[band], spans[band], spacing)]


def extremes(points):
    """Least and greatest bandwidth and least margin, each with the point that gave it."""
    if not points:
        raise FitError("no loop points")
    return (min(points, key=lambda point: point.bandwidth_hz),
            max(points, key=lambda point: point.bandwidth_hz),
            min(points, key=lambda point: point.margin_deg))


def nominal_point(curves, pump, elements, reset_s, vdd, preset_v, target_hz=150e6 * RATIO, ratio=RATIO):
    """The band whose vtune for target_hz lies nearest the preset voltage, at that vtune."""
    low_v, high_v = window(vdd)
    best = None
    for band, curve in curves.items():
        if not curve.freq_hz[0] <= target_hz <= curve.freq_hz[-1]:
            continue
        v = float(np.interp(target_hz, curve.freq_hz, curve.vtune))
        if low_v <= v <= high_v and (best is None or abs(v - preset_v) < abs(best[1] - preset_v)):
            best = (band, v)
    if best is None:
        raise FitError(f"no band reaches {target_hz / 1e9:.3f} GHz inside the control window")
    return loop_point(best[0], curves[best[0]], best[1], pump, elements, reset_s, ratio)
