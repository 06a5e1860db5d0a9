"""pfdcp bench measurements"""
import numpy as np
import pytest

from pfdcp import (FREF, MeasureError, band_between, cycle_charge, edge_offsets, kit_cell, rise_time,
                   spur_dbc, tone_amplitude, vco_gain)

PERIOD = 1 / FREF


def clock(time, delay):
    return 0.9 * (1 + np.tanh(20 * np.sin(2 * np.pi * FREF * (time - delay))))


def test_edge_offsets_both_signs():
    time = np.arange(0, 8 * PERIOD, 2e-12)
    ref = clock(time, 1e-9)
    for shift in (7e-12, -12e-12):
        edges, offsets = edge_offsets(time, ref, clock(time, 1e-9 + shift), 3e-9, 0.9)
        assert edges.size == 7
        assert np.allclose(offsets, shift, atol=0.1e-12)


def test_edge_offsets_needs_a_feedback_edge_near_each_reference_edge():
    time = np.arange(0, 8 * PERIOD, 2e-12)
    with pytest.raises(MeasureError):
        edge_offsets(time, clock(time, 1e-9), np.zeros_like(time), 3e-9, 0.9)


def test_edge_offsets_rejects_garbled_waves():
    time = np.arange(0, 8 * PERIOD, 2e-12)
    ref = clock(time, 1e-9)
    with pytest.raises(MeasureError):
        edge_offsets(time, ref, ref[:-5], 0.0, 0.9)
    broken = ref.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        edge_offsets(time, broken, ref, 0.0, 0.9)


def trapezoid(time, rise, fall, vdd=1.8):
    """Pulses at fref, rising linearly over rise from 1 ns on and falling over fall half a cycle later."""
    phase = np.mod(time - 1e-9, PERIOD)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - PERIOD / 2) / fall, 0, 1)
    return vdd * np.where(phase < PERIOD / 2, up, 1 - down) * (time >= 1e-9)


def test_rise_time_of_linear_edges():
    time = np.arange(0, 4 * PERIOD, 1e-12)
    for rise, fall in ((100e-12, 300e-12), (300e-12, 100e-12)):
        assert rise_time(time, trapezoid(time, rise, fall), 1.8, 2e-9) == pytest.approx(0.8 * rise, rel=0.02)
    assert rise_time(time, trapezoid(time, 100e-12, 300e-12, 1.71), 1.71, 0.0) == pytest.approx(80e-12, rel=0.02)


def test_rise_time_needs_a_whole_edge():
    time = np.arange(0, 4 * PERIOD, 1e-12)
    with pytest.raises(MeasureError):
        rise_time(time, np.full_like(time, 0.9), 1.8, 0.0)
    with pytest.raises(MeasureError):
        rise_time(time, trapezoid(time, 100e-12, 100e-12), 1.8, 4 * PERIOD)
    broken = trapezoid(time, 100e-12, 100e-12)
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        rise_time(time, broken, 1.8, 0.0)


def test_kit_cell_copies_one_subcircuit(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt cell_a A Y\nX0 Y A vdd\n.ends\n\n.subckt cell_b A Y\nX1 Y A 0\n.ends\n")
    assert kit_cell("cell_b", library) == ".subckt cell_b A Y\nX1 Y A 0\n.ends"
    with pytest.raises(MeasureError):
        kit_cell("cell_c", library)


def test_cycle_charge_of_a_square_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 2e-9) & (time < 2.3e-9), 380e-6, 0.0)
    assert cycle_charge(time, current, 1e-9, 8e-9) == pytest.approx(380e-6 * 0.3e-9, rel=0.01)
    assert cycle_charge(time, -current, 1e-9, 8e-9) == pytest.approx(-380e-6 * 0.3e-9, rel=0.01)
    with pytest.raises(MeasureError):
        cycle_charge(time, current, 1e-9, 12e-9)


def test_tone_amplitude_ignores_a_drift():
    time = np.arange(0, 4 * PERIOD, 5e-12)
    for amplitude in (1e-3, 3e-3):
        signal = 0.6 + 0.5e6 * time + amplitude * np.sin(2 * np.pi * FREF * time + 0.4) \
            + 2e-3 * np.sin(4 * np.pi * FREF * time)
        assert tone_amplitude(time, signal, FREF, PERIOD, 2) == pytest.approx(amplitude, rel=0.02)


def test_tone_amplitude_needs_whole_cycles_inside():
    time = np.arange(0, 2 * PERIOD, 5e-12)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.zeros_like(time), FREF, PERIOD, 2)


def test_spur_of_a_known_tone():
    # 250 MHz/V and 1.2 mV give a modulation index of 0.002 and sidebands at -60 dBc
    assert spur_dbc(250e6, 1.2e-3, FREF) == pytest.approx(-60.0, abs=0.01)
    assert spur_dbc(250e6, 2.4e-3, FREF) == pytest.approx(-60.0 + 20 * np.log10(2), abs=0.01)
    with pytest.raises(MeasureError):
        spur_dbc(250e6, 0.0, FREF)


def oscillator(kvco, capacitance, drift, schedule, low, high):
    """A wave whose frequency follows vtune with kvco and drifts, and a vtune current of
    capacitance with a large harmonic ripple."""
    time = np.arange(0, schedule[-1] + 0.1e-9, 2e-12)
    vtune = np.interp(time, schedule[1:], [low, low, high, high, low, low])
    frequency = 4.8e9 + kvco * (vtune - low) + drift * time
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    current = -capacitance * np.gradient(vtune, time) + 1e-3 * np.sin(2 * phase)
    return time, np.sin(phase), current


def test_vco_gain_of_a_known_oscillator():
    schedule = [0.0, 6e-9, 8e-9, 10e-9, 12e-9, 14e-9, 16e-9]
    for kvco in (150e6, 300e6):
        time, diff, current = oscillator(kvco, 700e-15, 0.2e15, schedule, 0.55, 0.65)
        centre, measured, capacitance = vco_gain(time, diff, current, schedule, 0.10)
        assert measured == pytest.approx(kvco, rel=0.03)
        assert capacitance == pytest.approx(700e-15, rel=0.05)
        assert centre == pytest.approx(4.8e9 + 0.05 * kvco + 0.2e15 * 11e-9, rel=1e-3)


def test_vco_gain_without_oscillation_fails():
    schedule = [0.0, 6e-9, 8e-9, 10e-9, 12e-9, 14e-9, 16e-9]
    time = np.arange(0, 16.1e-9, 2e-12)
    with pytest.raises(MeasureError):
        vco_gain(time, np.zeros_like(time), np.zeros_like(time), schedule, 0.10)


def band_frequency(band):
    return 1 / np.sqrt(1.0 / 4.4e9 ** 2 - band * 2.6e-21)


def test_band_between_both_directions():
    frequency = band_frequency
    for band in (3, 9, 14):
        target = frequency(band)
        assert band_between((4, 12), (frequency(4), frequency(12)), target) == band
        assert band_between((12, 4), (frequency(12), frequency(4)), target) == band
    with pytest.raises(MeasureError):
        band_between((4, 12), (4.8e9, 4.8e9), 4.8e9)
