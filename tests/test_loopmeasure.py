import numpy as np
import pytest

from loopmeasure import (lock_verdict, mean_power, phase_error, reference_edges, settle_time,
                         startup_time)

FREF = 150e6
PERIOD = 1 / FREF


def output(stop, frequency, step=10e-12):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time)


def test_reference_step_moves_later_edges_only():
    edges = reference_edges(FREF, 0.0, 10 * PERIOD, 4.5 * PERIOD, 100e-12)
    assert np.allclose(np.diff(edges)[:4], PERIOD)
    assert edges[5] - 5 * PERIOD == pytest.approx(100e-12)
    assert edges[3] == pytest.approx(3 * PERIOD)


def test_phase_error_sign():
    ref = PERIOD * np.arange(5)
    assert np.allclose(phase_error(ref, ref + 20e-12), 20e-12)
    assert np.allclose(phase_error(ref, ref - 20e-12), -20e-12)


def test_phase_error_needs_edges():
    with pytest.raises(ValueError):
        phase_error([], [1.0])


def test_settle_time_of_a_decay():
    times = np.arange(100) * PERIOD
    errors = 100e-12 * np.exp(-times / 100e-9)
    # 100 ps e^(-t/100 ns) falls below 10 ps at 230 ns
    assert settle_time(times, errors, 0.0, 10e-12) == pytest.approx(np.ceil(230.26e-9 / PERIOD) * PERIOD)


def test_settle_time_never_settled():
    times = np.arange(10.0)
    assert settle_time(times, np.ones(10), 0.0, 0.5) == np.inf


def lock_case(fb_shift, frequency):
    ref = reference_edges(FREF, 0.0, 2e-6, 1.0, 0.0)
    fb = ref + fb_shift
    time, signal = output(2e-6, frequency)
    return lock_verdict(ref, fb, time, signal, FREF, 32, (0.5e-6, 1.5e-6))


def test_lock_when_edges_and_frequency_agree():
    locked, worst, ppm = lock_case(30e-12, 32 * FREF)
    assert locked
    assert worst == pytest.approx(30e-12)
    assert abs(ppm) < 1


def test_no_lock_200_ppm_off():
    locked, _, ppm = lock_case(0.0, 32 * FREF * (1 + 200e-6))
    assert not locked
    assert ppm == pytest.approx(200, rel=0.02)


def test_no_lock_at_half_the_frequency():
    locked, _, ppm = lock_case(0.0, 16 * FREF)
    assert not locked
    assert ppm == pytest.approx(-0.5e6, rel=1e-3)


@pytest.mark.parametrize("index", [80, 220])
def test_one_late_edge_breaks_lock_wherever_it_is(index):
    ref = reference_edges(FREF, 0.0, 2e-6, 1.0, 0.0)
    fb = ref.copy()
    fb[index] += 150e-12
    time, signal = output(2e-6, 32 * FREF)
    locked, worst, _ = lock_verdict(ref, fb, time, signal, FREF, 32, (0.5e-6, 1.5e-6))
    inside = 0.5e-6 <= ref[index] <= 1.5e-6
    assert locked != inside
    if inside:
        assert worst == pytest.approx(150e-12)


def test_missing_feedback_edge_breaks_lock():
    ref = reference_edges(FREF, 0.0, 2e-6, 1.0, 0.0)
    fb = np.delete(ref, 150)
    time, signal = output(2e-6, 32 * FREF)
    locked, worst, _ = lock_verdict(ref, fb, time, signal, FREF, 32, (0.5e-6, 1.5e-6))
    assert not locked
    assert worst > 1e-9


def test_mean_power_sign_and_value():
    time = np.linspace(0, 1e-6, 101)
    power = mean_power(time, np.full(101, 1.8), np.full(101, -10e-3), (0, 1e-6))
    assert power == pytest.approx(18e-3)


def test_mean_power_needs_samples():
    with pytest.raises(ValueError):
        mean_power(np.array([0.0, 1.0]), np.ones(2), np.ones(2), (2.0, 3.0))


def test_startup_after_irregular_edges():
    steady = 100e-9 + PERIOD * np.arange(30)
    early = np.array([75e-9, 90e-9])
    assert startup_time(np.concatenate([early, steady]), 70e-9) == pytest.approx(30e-9)


def test_startup_ignores_edges_before_release():
    edges = 20e-9 + PERIOD * np.arange(40)
    assert startup_time(edges, 70e-9) == pytest.approx(edges[edges >= 70e-9][0] - 70e-9)


def test_startup_needs_edges():
    with pytest.raises(ValueError):
        startup_time(np.array([80e-9, 90e-9]), 70e-9)
