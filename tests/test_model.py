import math
import sys
from dataclasses import replace
from pathlib import Path

import control
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop import (LoopParameters, bandwidth_and_margin, closed_loop_bandwidth, filter_polynomial,  # noqa: E402
                        open_loop, static_error, step_response)

NOMINAL = dict(fref_hz=150e6, ratio=32, icp_up_a=370e-6, icp_dn_a=370e-6, kvco_hz_per_v=270e6,
               r1_ohm=6.49e3, c1_f=60e-12, c2_f=0.5e-12, r3_ohm=1.0e3, c3_f=1.0e-12, reset_s=0.0)


def nominal(**changes):
    return LoopParameters(**{**NOMINAL, **changes})


def test_second_order_loop_by_hand():
    # With C2, C3 and R3 negligible, G = K (1 + s tau) / (C1 s^2) exp(-s T / 2) with K = Icp Kvco / N.
    # K / C1 = 1e13 s^-2 and tau = 1 us give w^2 = 1.00990e14, so fc = 1.59941 MHz, and the
    # margin is atan(10.0494) = 84.317 deg less wc T / 2 = 1.919 deg.
    p = LoopParameters(fref_hz=150e6, ratio=32, icp_up_a=100e-6, icp_dn_a=100e-6, kvco_hz_per_v=320e6,
                       r1_ohm=10e3, c1_f=100e-12, c2_f=1e-20, r3_ohm=1e-3, c3_f=1e-20)
    bandwidth, margin = bandwidth_and_margin(p)
    print(f"second-order loop: {bandwidth / 1e6:.5f} MHz, {margin:.3f} deg")
    assert bandwidth == pytest.approx(1.59941e6, rel=2e-5)
    assert margin == pytest.approx(82.398, abs=0.01)
    assert abs(open_loop(p, bandwidth)) == pytest.approx(1.0, rel=1e-6)


def test_open_loop_matches_a_transfer_function():
    p = nominal()
    a0, a1, a2 = filter_polynomial(p)
    gain = p.icp_a * p.kvco_hz_per_v / p.ratio
    reference = control.tf([gain * p.r1_ohm * p.c1_f, gain], [a2, a1, a0, 0, 0])
    for f in (1e5, 3e6, 2e7):
        expected = reference(2j * np.pi * f) * np.exp(-1j * np.pi * f / p.fref_hz)
        assert open_loop(p, f) == pytest.approx(expected, rel=1e-9)


def test_nominal_loop_matches_the_plan():
    bandwidth, margin = bandwidth_and_margin(nominal(icp_up_a=380e-6, icp_dn_a=380e-6, kvco_hz_per_v=250e6,
                                                     r1_ohm=6.5e3))
    print(f"nominal loop: {bandwidth / 1e6:.3f} MHz, {margin:.1f} deg")
    assert 2.9e6 < bandwidth < 3.1e6
    assert 66 < margin < 69


def test_doubled_pump_current_moves_bandwidth():
    base, _ = bandwidth_and_margin(nominal())
    double, _ = bandwidth_and_margin(nominal(icp_up_a=740e-6, icp_dn_a=740e-6))
    half, _ = bandwidth_and_margin(nominal(icp_up_a=185e-6, icp_dn_a=185e-6))
    print(f"bandwidth at Icp x0.5, x1, x2: {half / 1e6:.2f}, {base / 1e6:.2f}, {double / 1e6:.2f} MHz")
    assert 1.7 < double / base < 2.1
    assert 1.7 < base / half < 2.1
    assert bandwidth_and_margin(nominal().with_gain(2.0))[0] == pytest.approx(double)


def test_closed_loop_bandwidth_is_above_the_crossing():
    p = nominal()
    crossing, _ = bandwidth_and_margin(p)
    three_db = closed_loop_bandwidth(p)
    assert 1.2 < three_db / crossing < 1.8


def test_step_follows_the_continuous_loop_at_the_start():
    p = nominal()
    a0, a1, a2 = filter_polynomial(p)
    gain = p.icp_a * p.kvco_hz_per_v / p.ratio
    loop = control.tf([gain * p.r1_ohm * p.c1_f, gain], [a2, a1, a0, 0, 0])
    times = np.arange(12) * p.period_s
    continuous = -100e-12 * control.step_response(control.feedback(1, loop), times).outputs
    sampled = step_response(p, 100e-12, 12)
    print("sampled - continuous (ps):", np.round((sampled - continuous) * 1e12, 2))
    assert sampled[0] == pytest.approx(-100e-12)
    assert np.abs(sampled - continuous).max() < 6e-12


def test_step_settles_to_the_mismatch_offset():
    # Idn 20 uA above Iup with 150 ps of overlap: up must stay on 150 * 20 / 370 = 8.11 ps longer
    p = nominal(icp_up_a=370e-6, icp_dn_a=390e-6, reset_s=150e-12)
    assert static_error(p) == pytest.approx(8.108e-12, rel=1e-3)
    assert static_error(replace(p, icp_up_a=390e-6, icp_dn_a=370e-6)) == pytest.approx(-8.108e-12, rel=1e-3)
    errors = step_response(p, 100e-12, 600)
    assert errors[0] == pytest.approx(8.108e-12 - 100e-12, rel=1e-3)
    assert errors[-1] == pytest.approx(8.108e-12, abs=0.2e-12)


def test_step_sign_follows_the_reference():
    late = step_response(nominal(), 100e-12, 5)
    early = step_response(nominal(), -100e-12, 5)
    assert np.all(late < 0) and np.all(early > 0)
    assert np.allclose(late, -early)


@pytest.mark.parametrize("name, value", [("c1_f", -60e-12), ("kvco_hz_per_v", float("nan")),
                                         ("icp_up_a", "370u"), ("ratio", 32.5), ("reset_s", -1e-12),
                                         ("r1_ohm", 0.0)])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(ValueError):
        nominal(**{name: value})


def test_dict_with_missing_or_unknown_key_fails():
    values = dict(NOMINAL)
    assert LoopParameters.from_dict(values) == nominal()
    with pytest.raises(ValueError):
        LoopParameters.from_dict({k: v for k, v in values.items() if k != "c3_f"})
    with pytest.raises(ValueError):
        LoopParameters.from_dict({**values, "c4_f": 1e-12})


def test_loop_without_crossing_fails():
    with pytest.raises(ValueError):
        bandwidth_and_margin(nominal(kvco_hz_per_v=1e-3))
    assert math.isfinite(bandwidth_and_margin(nominal())[1])
