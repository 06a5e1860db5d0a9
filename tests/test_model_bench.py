import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def pulses(time_s, starts, width, edge=20e-12):
    """Trapezoidal 0 to 1.8 V pulses with linear edges."""
    wave = np.zeros_like(time_s)
    for start in starts:
        rise = np.clip((time_s - start) / edge, 0, 1)
        fall = np.clip((time_s - start - width) / edge, 0, 1)
        wave += 1.8 * (rise - fall)
    return wave


def test_overlap_of_aligned_pulses():
    time_s = np.arange(0, 20e-9, 1e-12)
    starts = [1e-9, 7.667e-9, 14.333e-9]
    up = pulses(time_s, starts, 220e-12)
    dn = pulses(time_s, [t + 30e-12 for t in starts], 200e-12)
    # dn starts 30 ps late and ends 10 ps late, so both are high for 190 ps
    overlaps = bench.overlap_times(time_s, up, dn, 0.9)
    assert overlaps.size == 3
    assert np.allclose(overlaps, 190e-12, atol=1e-13)
    assert np.allclose(bench.overlap_times(time_s, dn, up, 0.9), 190e-12, atol=1e-13)


def test_overlap_needs_both_outputs():
    time_s = np.arange(0, 10e-9, 1e-12)
    up = pulses(time_s, [1e-9], 200e-12)
    with pytest.raises(bench.BenchError):
        bench.overlap_times(time_s, up, np.zeros_like(time_s), 0.9)


class FakeProber:
    """Divides from low_hz to high_hz, and counts its probes."""

    def __init__(self, low_hz, high_hz):
        self.low_hz, self.high_hz = low_hz, high_hz
        self.probes = []

    def divides(self, code, f_in):
        self.probes.append(f_in)
        return {"ok": self.low_hz <= f_in <= self.high_hz}


def test_code_side_stops_at_the_first_that_divides():
    prober = FakeProber(4.0e9, 5.5e9)
    assert bench.code_side(prober, 3, [4.5e9, 4.6e9, 4.8e9]) == 4.5e9
    assert prober.probes == [4.5e9]


def test_code_side_bisects_a_failing_edge():
    for low_edge in (4.55e9, 4.62e9):
        prober = FakeProber(low_edge, 5.5e9)
        found = bench.code_side(prober, 3, [4.5e9, 4.64e9, 4.8e9])
        assert low_edge <= found <= low_edge * math.exp(bench.MILLER_RESOLUTION)
    prober = FakeProber(4.0e9, 5.0e9)
    found = bench.code_side(prober, 3, [5.2e9, 4.95e9, 4.8e9])
    assert 5.0e9 / math.exp(bench.MILLER_RESOLUTION) <= found <= 5.0e9


def test_code_side_fails_when_nothing_divides():
    with pytest.raises(bench.BenchError):
        bench.code_side(FakeProber(6e9, 7e9), 3, [4.5e9, 4.6e9, 4.8e9])


def test_preset_voltage_is_read_from_the_operating_point():
    assert bench.preset_voltage({"v(vcp)": np.array([1.0465])}, 1.8) == pytest.approx(1.0465)
    assert bench.preset_voltage({"v(vcp)": np.array([0.8563])}, 1.8) == pytest.approx(0.8563)


@pytest.mark.parametrize("wave", [{}, {"v(vcp)": np.array([])}, {"v(vcp)": np.array([1.0, 1.1])},
                                  {"v(vcp)": np.array([np.nan])}, {"v(vcp)": np.array([0.2])},
                                  {"v(vcp)": np.array([1.75])}])
def test_missing_or_stray_preset_voltage_fails(wave):
    with pytest.raises(bench.BenchError):
        bench.preset_voltage(wave, 1.8)


def test_near_lock_scales_the_static_pump(monkeypatch):
    pump = bench.fit.Pump(np.array([0.4, 0.9, 1.4]), np.array([300e-6, 400e-6, 300e-6]),
                          np.array([310e-6, 400e-6, 290e-6]))
    slopes = {0.4: 0.9 * 305e-6, 0.65: 380e-6, 0.9: 1.1 * 400e-6, 1.15: 350e-6, 1.4: 0.8 * 295e-6}

    def near_lock_gain(workdir, header, netlist, v):
        return slopes[round(v, 2)], 3e-12

    monkeypatch.setattr(bench.pfdcp, "near_lock_gain", near_lock_gain)
    monkeypatch.setattr(bench.fit, "window", lambda vdd: (0.4, 1.4))
    near, gains, offsets = bench.measure_near_lock(None, "", "", pump, 1.8)
    assert gains[0] == pytest.approx(0.9)
    assert gains[2] == pytest.approx(1.1)
    assert gains[4] == pytest.approx(0.8)
    assert np.allclose(offsets, 3e-12)
    # The mid-rail point keeps the static up and dn ratio and takes the near-lock slope
    up, dn = near.at(0.9)
    assert 0.5 * (up + dn) == pytest.approx(440e-6)
    assert up / dn == pytest.approx(1.0)
