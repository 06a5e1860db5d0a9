import numpy as np
import pytest

from loopdeck import RIPPLE_POINTS, filter_elements, loop_deck, supply_source
from loopmeasure import (lock_verdict, mean_power, phase_error, pulse_widths, reference_edges,
                         ripple_spur_dbc, settle_time, startup_time, step_difference, time_deviation,
                         tone_amplitude, tuning_gain, pump_charges, effective_current)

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


def rippled_edges(amplitude, phase=0.3, drift=1e-4, count=2400, start=1.9e-6):
    """Rising edges of a 4.8 GHz clock 100 ppm slow, offset, moved by a 10 MHz sine."""
    ideal = start + np.arange(count) / 4.8e9 * (1 + drift)
    return ideal + amplitude * np.sin(2 * np.pi * 10e6 * ideal + phase)


def test_time_deviation_of_a_known_sine():
    # 0.5 ps amplitude is 1 ps peak-to-peak, over two whole periods or two and a half
    for stop in (2.1e-6, 2.15e-6):
        times, deviation, amplitude, phase = time_deviation(rippled_edges(0.5e-12), 1.9e-6, stop, 10e6)
        assert amplitude == pytest.approx(0.5e-12, rel=0.01)
        assert phase == pytest.approx(0.3, abs=0.01)
        assert np.ptp(deviation) == pytest.approx(1e-12, rel=0.01)
        assert times[0] >= 1.9e-6 and times[-1] <= stop


def test_time_deviation_phase_and_sign():
    _, _, _, phase = time_deviation(rippled_edges(0.5e-12, phase=-2.0), 1.9e-6, 2.1e-6, 10e6)
    assert phase == pytest.approx(-2.0, abs=0.01)
    _, _, amplitude, phase = time_deviation(rippled_edges(-0.5e-12, phase=0.3), 1.9e-6, 2.1e-6, 10e6)
    assert amplitude == pytest.approx(0.5e-12, rel=0.01)
    assert phase == pytest.approx(0.3 - np.pi, abs=0.01)


def test_time_deviation_doubles_with_the_sine():
    _, _, small, _ = time_deviation(rippled_edges(0.5e-12), 1.9e-6, 2.1e-6, 10e6)
    _, _, large, _ = time_deviation(rippled_edges(1.0e-12), 1.9e-6, 2.1e-6, 10e6)
    assert large / small == pytest.approx(2.0, rel=0.01)


def test_linear_drift_stays_out_of_the_sine():
    for drift in (1e-4, -3e-3):
        _, deviation, amplitude, _ = time_deviation(rippled_edges(0.0, drift=drift), 1.9e-6, 2.1e-6, 10e6)
        assert amplitude < 1e-16
        assert np.ptp(deviation) < 1e-16


def test_time_deviation_needs_two_periods_and_enough_edges():
    edges = rippled_edges(0.5e-12)
    with pytest.raises(ValueError, match="two periods"):
        time_deviation(edges, 1.9e-6, 2.05e-6, 10e6)
    with pytest.raises(ValueError, match="edges"):
        time_deviation(edges[::40], 1.9e-6, 2.1e-6, 10e6)


def test_time_deviation_refuses_garbled_edges():
    edges = rippled_edges(0.5e-12)
    with pytest.raises(ValueError):
        time_deviation(edges[::-1], 1.9e-6, 2.1e-6, 10e6)
    with pytest.raises(ValueError):
        time_deviation(np.where(edges > 2.0e-6, np.nan, edges), 1.9e-6, 2.1e-6, 10e6)
    with pytest.raises(ValueError):
        time_deviation(edges[:0], 1.9e-6, 2.1e-6, 10e6)


def test_supply_ripple_is_one_repeated_period_of_the_supply():
    line = supply_source(50e-9, (1.76e-6, 10e6, 20e-3))
    assert line.startswith("vdd vdd 0 pwl(0 0 5.000e-08 {vdd} 1.760000000e-06 {vdd} ")
    assert line.endswith(" 1.860000000e-06 {vdd} r=1.760000000e-06)")
    levels = [float(field[4:-1]) for field in line.split() if field.startswith("{vdd") and len(field) > 5]
    assert len(levels) == RIPPLE_POINTS - 2
    assert max(levels) == pytest.approx(10e-3) and min(levels) == pytest.approx(-10e-3)
    assert supply_source(50e-9) == "vdd vdd 0 pwl(0 0 5.000e-08 {vdd})"
    with pytest.raises(ValueError):
        supply_source(50e-9, (40e-9, 10e6, 20e-3))


def test_loop_deck_saves_what_it_writes():
    deck = loop_deck(title="* t", includes=[], core="pll_core", band=9, trim=3, vtune=0.8, fref=150e6,
                     first_edge=6e-9, enable_time=300e-9, step_time=500e-9, step=100e-12, stop=2e-6,
                     ripple=(1.76e-6, 10e6, 20e-3))
    saved = [line for line in deck.splitlines() if line.startswith(".save ")]
    written = [line for line in deck.splitlines() if line.startswith("write ")]
    assert len(saved) == 1 and len(written) == 1
    assert saved[0].split()[1:] == written[0].split()[2:]
    assert "i(vdd)" in saved[0] and "v(xcore.fb)" in saved[0]
    assert deck.count("\nvdd vdd 0 pwl(") == 1 and "r=1.760000000e-06" in deck


def test_filtered_figures_read_the_end_of_the_window_and_the_change_over_it():
    from loopdeck import filtered_figures
    time = np.linspace(0, 2e-6, 201)
    wave = {"v(xcore.xvco.flt_va)": 0.6 + 0.01 * time / 1e-6}
    figures = filtered_figures(time, wave, ["xcore.xvco.flt_va"], (0.5e-6, 1.5e-6))
    print("loopdeck: filtered figures", figures)
    assert figures["xvco_flt_va_v"] == pytest.approx(0.615)
    assert figures["xvco_flt_va_change_mv"] == pytest.approx(10.0)


def test_loop_deck_writes_the_extra_nodes():
    deck = loop_deck(title="* t", includes=[], core="pll_core", band=3, trim=1, vtune=0.9, fref=150e6,
                     first_edge=6e-9, enable_time=1.0, step_time=1.0, step=0.0, stop=1e-7,
                     extra_saved=["xcore.xmil.flt_lo"])
    save = next(line for line in deck.splitlines() if line.startswith(".save"))
    write = next(line for line in deck.splitlines() if line.startswith("write"))
    assert "v(xcore.xmil.flt_lo)" in save and "v(xcore.xmil.flt_lo)" in write
