import numpy as np
import pytest

from loopdeck import filter_elements
from loopmeasure import (lock_verdict, mean_power, phase_error, pulse_widths, reference_edges,
                         ripple_spur_dbc, settle_time, startup_time, step_difference, tone_amplitude,
                         tuning_gain, pump_charges, effective_current)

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


def test_tone_amplitude_picks_the_reference_rate():
    time = np.arange(0, 1e-6, 2e-12)
    vtune = (0.9 + 2e-3 * np.sin(2 * np.pi * FREF * time + 0.7)
             + 20e-3 * np.sin(2 * np.pi * 32 * FREF * time) + 5e-3 * np.sin(2 * np.pi * 2 * FREF * time))
    assert tone_amplitude(time, vtune, FREF, (0.1e-6, 0.9e-6)) == pytest.approx(2e-3, rel=0.01)
    assert tone_amplitude(time, vtune, 2 * FREF, (0.1e-6, 0.9e-6)) == pytest.approx(5e-3, rel=0.01)


def test_tone_amplitude_needs_a_period():
    time = np.arange(0, 1e-6, 2e-12)
    with pytest.raises(ValueError):
        tone_amplitude(time, np.zeros_like(time), FREF, (0.1e-6, 0.1e-6 + 0.5 * PERIOD))


def test_spur_of_a_known_ripple():
    # 1 mV at 150 MHz with 250 MHz/V: beta 1/600, sideband beta/2
    assert ripple_spur_dbc(1e-3, 250e6, FREF) == pytest.approx(20 * np.log10(1 / 1200), abs=0.01)
    assert ripple_spur_dbc(2e-3, 250e6, FREF) - ripple_spur_dbc(1e-3, 250e6, FREF) == pytest.approx(6.02, abs=0.01)


def test_spur_needs_positive_inputs():
    with pytest.raises(ValueError):
        ripple_spur_dbc(-1e-3, 250e6, FREF)
    with pytest.raises(ValueError):
        ripple_spur_dbc(1e-3, 0.0, FREF)


def test_pulse_widths_skip_a_pulse_cut_by_the_record():
    time = np.arange(0, 3e-9, 1e-12)
    signal = np.zeros_like(time)
    signal[time < 0.2e-9] = 1.8
    signal[(time >= 1.0e-9) & (time < 1.1e-9)] = 1.8
    signal[(time >= 2.0e-9) & (time < 2.3e-9)] = 1.8
    assert np.allclose(pulse_widths(time, signal, 0.9), [100e-12, 300e-12], atol=2e-12)


def test_pulse_widths_need_a_pulse():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        pulse_widths(time, np.zeros_like(time), 0.9)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_difference_either_sign(sign):
    model = -100e-12 * np.exp(-np.arange(50) / 10)
    measured = model.copy()
    measured[30] += sign * 13e-12
    measured[10] -= sign * 4e-12
    assert step_difference(measured, model, 100e-12) == pytest.approx(13)
    assert step_difference(model, measured, 100e-12) == pytest.approx(13)


def test_step_difference_needs_equal_finite_responses():
    with pytest.raises(ValueError):
        step_difference(np.zeros(5), np.zeros(4), 100e-12)
    with pytest.raises(ValueError):
        step_difference(np.array([0.0, np.nan]), np.zeros(2), 100e-12)


FILTER = """.subckt loop_filter vcp vtune vss
XR1 zero vcp vss sky130_fd_pr__res_high_po W=1 L=18.8 mult=1 m=1
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
XC2 vcp vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XR3 vtune vcp vss sky130_fd_pr__res_high_po W=1 L=1.9 mult=1 m=1
.ends
"""


def test_filter_roles_from_topology():
    roles, pins = filter_elements(FILTER)
    assert [line.split()[0] for line, _ in roles["r1"]] == ["XR1"]
    assert [line.split()[0] for line, _ in roles["c1"]] == ["XC1"]
    assert [line.split()[0] for line, _ in roles["c2"]] == ["XC2"]
    assert [line.split()[0] for line, _ in roles["r3"]] == ["XR3"]
    assert pins["zero"] == "zero"


def test_filter_with_c1_on_vtune_is_refused():
    with pytest.raises(ValueError):
        filter_elements(FILTER.replace("XC1 zero vss", "XC1 vtune vss"))


def test_filter_missing_is_refused():
    with pytest.raises(ValueError):
        filter_elements(FILTER.replace("loop_filter", "other"))


def test_tuning_gain_of_a_known_oscillator():
    # 4.8 GHz at 0.9 V, 250 MHz/V, vtune kicked down 40 mV and relaxing over 50 ns
    time = np.arange(0, 400e-9, 5e-12)
    vtune = 0.9 - 0.04 * np.exp(-np.clip(time - 100e-9, 0, None) / 50e-9) * (time >= 100e-9)
    frequency = 4.8e9 + 250e6 * (vtune - 0.9)
    phase = 2 * np.pi * np.cumsum(frequency) * 5e-12
    gain = tuning_gain(time, vtune, np.sin(phase), (50e-9, 350e-9))
    assert gain == pytest.approx(250e6, rel=0.03)


def test_tuning_gain_needs_an_excursion():
    time = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(ValueError):
        tuning_gain(time, np.full_like(time, 0.9), np.sin(2 * np.pi * 4.8e9 * time), (10e-9, 90e-9))


def test_pump_charges_of_known_pulses():
    # 370 uA into vcp for 100 ps, then 200 ps, each in its own cycle, all of it through R3
    time = np.arange(0, 3 * PERIOD, 1e-12)
    current = np.where((time >= 1e-9) & (time < 1.1e-9), 370e-6, 0.0)
    current += np.where((time >= PERIOD + 1e-9) & (time < PERIOD + 1.2e-9), 370e-6, 0.0)
    vtune = np.full_like(time, 0.9)
    vcp = vtune + current * 1e3
    charges = pump_charges(time, vcp, vcp, vtune, 6.5e3, 0.0, 1e3, [0.5e-9, PERIOD + 0.5e-9, 2 * PERIOD + 0.5e-9])
    assert np.allclose(charges, [37e-15, 74e-15], rtol=0.02)


def test_pump_charges_count_c2():
    time = np.linspace(0, 10e-9, 1001)
    vcp = np.where(time > 5e-9, 0.91, 0.90)
    charges = pump_charges(time, vcp, vcp, vcp, 6.5e3, 0.5e-12, 1e3, [1e-9, 9e-9])
    assert charges[0] == pytest.approx(5e-15, rel=1e-6)


def test_pump_charges_need_boundaries_inside():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        pump_charges(time, time, time, time, 1.0, 0.0, 1.0, [1e-9, 20e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_effective_current_slope(order):
    errors = np.linspace(-100e-12, 10e-12, 12)[::order]
    charges = 450e-6 * errors - 8e-15
    assert effective_current(errors, charges) == pytest.approx(450e-6)


def test_effective_current_needs_a_span():
    with pytest.raises(ValueError):
        effective_current(np.full(6, 1e-12), np.zeros(6))
