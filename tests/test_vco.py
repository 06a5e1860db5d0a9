"""VCO bench measurements"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402

STEP = 1e-12


def ramp_sine(frequency_of_v, vdd=1.8, points=8, cycles_per_point=30, point_s=6e-9):
    """Differential sine whose frequency follows a vtune ramp, with the ramp itself."""
    stop = points * point_s
    time_s = np.arange(0.0, stop, STEP)
    vtune = time_s / stop * vdd
    phase = 2 * np.pi * np.cumsum(frequency_of_v(vtune)) * STEP
    return time_s, np.sin(phase), vtune


# ---------------------------------------------------------------- point_frequencies

def test_point_frequencies_follow_a_linear_tuning_law():
    law = lambda v: 4.5e9 + 250e6 * v
    time_s, diff, vtune = ramp_sine(law)
    edges = np.linspace(0, 1.8, 9)
    edges[-1] += 1e-9
    frequencies, centres, windows = vco.point_frequencies(time_s, diff, vtune, edges)
    assert centres == pytest.approx(0.5 * (edges[:-1] + edges[1:]), abs=1e-8)
    assert frequencies == pytest.approx(law(centres), rel=2e-4)
    assert all(stop > start for start, stop in windows)


def test_point_frequencies_skips_start_up():
    time_s = np.arange(0.0, 60e-9, STEP)
    settle = 12e-9
    vtune = np.clip((time_s - settle) / (60e-9 - settle), 0, None) * 1.8
    frequency = np.where(time_s < settle, 3.0e9, 4.5e9 + 250e6 * vtune)
    diff = np.sin(2 * np.pi * np.cumsum(frequency) * STEP)
    edges = np.linspace(0, 1.8, 9)
    edges[-1] += 1e-9
    skipped, centres, _ = vco.point_frequencies(time_s, diff, vtune, edges, settle)
    assert skipped[0] == pytest.approx(4.5e9 + 250e6 * centres[0], rel=2e-4)
    counted, _, _ = vco.point_frequencies(time_s, diff, vtune, edges)
    assert counted[0] < 4.4e9


def test_point_frequencies_reads_each_count_at_its_own_vtune():
    # Six cycles a point of a steep law: a count read at the interval's centre would be off by up
    # to half a cycle of ramp, about 0.4 %.
    law = lambda v: 4.0e9 + 1.0e9 * v
    time_s, diff, vtune = ramp_sine(law, points=8, cycles_per_point=6, point_s=1.3e-9)
    edges = np.linspace(0, 1.8, 9)
    edges[-1] += 1e-9
    frequencies, centres, _ = vco.point_frequencies(time_s, diff, vtune, edges)
    assert frequencies == pytest.approx(law(centres), rel=2e-4)


def test_at_centres_follows_the_lines_between_reads_and_past_the_ends():
    values = vco.at_centres([0.1, 0.2, 0.3], [1.0, 2.0, 4.0], [0.05, 0.15, 0.35])
    assert values == pytest.approx([0.5, 1.5, 5.0])


def test_at_centres_rejects_reads_out_of_order_or_too_few():
    with pytest.raises(vco.MeasureError):
        vco.at_centres([0.2, 0.1], [1.0, 2.0], [0.15])
    with pytest.raises(vco.MeasureError):
        vco.at_centres([0.2], [1.0], [0.2])


def test_point_frequencies_rejects_too_few_cycles():
    time_s, diff, vtune = ramp_sine(lambda v: (vco.MIN_CYCLES - 1) / 5e-9 + 0 * v, points=4, point_s=5e-9)
    with pytest.raises(vco.MeasureError):
        vco.point_frequencies(time_s, diff, vtune, np.linspace(0, 1.8, 5))


def test_point_frequencies_rejects_a_silent_output():
    time_s = np.arange(0, 20e-9, STEP)
    with pytest.raises((vco.MeasureError, ValueError)):
        vco.point_frequencies(time_s, np.zeros_like(time_s), time_s / 20e-9 * 1.8, np.linspace(0, 1.8, 5))


@pytest.mark.parametrize("garble", ["nan", "short", "reversed"])
def test_point_frequencies_rejects_garbled_input(garble):
    time_s, diff, vtune = ramp_sine(lambda v: 4.5e9 + 0 * v, points=4)
    if garble == "nan":
        diff = diff.copy()
        diff[100] = np.nan
    elif garble == "short":
        diff = diff[:-5]
    else:
        time_s = time_s[::-1]
    with pytest.raises(vco.MeasureError):
        vco.point_frequencies(time_s, diff, vtune, np.linspace(0, 1.8, 5))


# ---------------------------------------------------------------- capacitance

def test_mean_over_gives_the_ramp_capacitance():
    time_s = np.linspace(0, 10e-9, 10001)
    rate = 0.025 / 5e-9
    current = -800e-15 * rate + 50e-6 * np.sin(2 * np.pi * 4e9 * time_s)
    start, stop = 1e-9, 1e-9 + 16 / 4e9
    assert -vco.mean_over(time_s, current, start, stop) / rate == pytest.approx(800e-15, rel=1e-3)


def test_mean_over_rejects_a_window_outside_the_waveform():
    time_s = np.linspace(0, 1e-9, 11)
    with pytest.raises(vco.MeasureError):
        vco.mean_over(time_s, np.ones_like(time_s), 0.5e-9, 2e-9)
    with pytest.raises(vco.MeasureError):
        vco.mean_over(time_s, np.ones_like(time_s), 0.6e-9, 0.4e-9)


# ---------------------------------------------------------------- Kvco

def test_slope_at_has_the_right_sign_and_size():
    centres = np.arange(72) * 0.025 + 0.0125
    rising = 4.6e9 + 250e6 * centres + 40e6 * centres ** 2
    assert vco.slope_at(centres, rising, 0.9) == pytest.approx(250e6 + 80e6 * 0.9, rel=1e-3)
    assert vco.slope_at(centres, rising[::-1], 0.9) < 0
    assert vco.slope_at(centres, -rising, 0.6) == pytest.approx(-(250e6 + 80e6 * 0.6), rel=1e-3)


def test_slope_at_rejects_missing_points():
    centres = np.array([0.1, 0.5, 1.0])
    with pytest.raises(vco.MeasureError):
        vco.slope_at(centres, np.array([1.0, 2.0, 3.0]), 0.9)
    with pytest.raises(vco.MeasureError):
        vco.slope_at(centres, np.array([1.0, np.nan, 3.0]), 0.5, half_span=0.6)


def test_value_at_interpolates_and_refuses_to_extrapolate():
    centres = np.array([0.3, 0.5])
    assert vco.value_at(centres, np.array([4.0, 5.0]), 0.4) == pytest.approx(4.5)
    with pytest.raises(vco.MeasureError):
        vco.value_at(centres, np.array([4.0, 5.0]), 0.6)


# ---------------------------------------------------------------- overlap

def test_window_range_includes_the_edges():
    centres = np.arange(72) * 0.025 + 0.0125
    frequencies = 4.6e9 + 250e6 * centres
    low, high = vco.window_range(centres, frequencies, 0.4, 1.4)
    assert low == pytest.approx(4.7e9)
    assert high == pytest.approx(4.95e9)


def test_overlap_uses_the_narrower_band_in_either_order():
    narrow = (4.70e9, 4.80e9)
    wide = (4.75e9, 4.95e9)
    assert vco.overlap_pct(narrow, wide) == pytest.approx(50.0)
    assert vco.overlap_pct(wide, narrow) == pytest.approx(50.0)


def test_overlap_is_negative_for_a_gap():
    assert vco.overlap_pct((4.70e9, 4.80e9), (4.85e9, 5.05e9)) == pytest.approx(-50.0)


def test_overlap_rejects_a_band_without_span():
    with pytest.raises(vco.MeasureError):
        vco.overlap_pct((4.7e9, 4.7e9), (4.6e9, 4.9e9))


def test_worst_overlap_is_found_wherever_it_sits():
    ranges = [(4.60e9, 4.80e9), (4.70e9, 4.90e9), (4.85e9, 5.05e9)]
    forward = min(vco.overlap_pct(a, b) for a, b in zip(ranges, ranges[1:]))
    backward = min(vco.overlap_pct(a, b) for a, b in zip(ranges[::-1], ranges[::-1][1:]))
    assert forward == pytest.approx(25.0)
    assert backward == pytest.approx(25.0)


# ---------------------------------------------------------------- sign and monotonicity

def test_slope_sign_of_rising_falling_and_mixed_bands():
    up = [np.array([1.0, 2.0, 3.0]), np.array([2.0, 2.5, 4.0])]
    assert vco.slope_sign(up) == 1
    assert vco.slope_sign([band[::-1] for band in up]) == -1
    assert vco.slope_sign([up[0], up[1][::-1]]) == 0
    assert vco.slope_sign([up[1][::-1], up[0]]) == 0
    assert vco.slope_sign([np.array([1.0, 2.0, 2.0])]) == 0


def test_slope_sign_rejects_empty_or_garbled_bands():
    with pytest.raises(vco.MeasureError):
        vco.slope_sign([])
    with pytest.raises(vco.MeasureError):
        vco.slope_sign([np.array([1.0])])
    with pytest.raises(vco.MeasureError):
        vco.slope_sign([np.array([1.0, np.nan, 3.0])])


def test_monotonic_catches_a_turn_at_the_rail():
    vtune = np.linspace(0, 1.8, 72)
    assert vco.monotonic(4.6e9 + 250e6 * vtune)
    turned = 4.6e9 + 250e6 * vtune - 600e6 * np.clip(vtune - 1.6, 0, None)
    assert not vco.monotonic(turned)
    with pytest.raises(vco.MeasureError):
        vco.monotonic(np.array([4.6e9]))


# ---------------------------------------------------------------- deck helpers

def test_vdd_is_read_from_the_header():
    assert vco.vdd_of(".temp 27\n.param vdd=1.71\n") == pytest.approx(1.71)
    with pytest.raises(vco.MeasureError):
        vco.vdd_of(".temp 27\n")


def test_subcircuits_are_found_through_includes(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt miller_core vdd vss\n.ends\n")
    top = f".include {tmp_path / 'cells.spice'}\n.subckt vco a b\n.ends\n"
    text = vco.included_text(top, tmp_path)
    assert vco.has_subckt(text, "vco")
    assert vco.has_subckt(text, "miller_core")
    assert not vco.has_subckt(text, "outbuf")


def test_deck_maps_band_to_trim_code():
    text, points = vco.deck(9, 1.8, "", ".subckt vco\n.ends", Path("/project"))
    assert points == 72
    assert "Vtrim0 trim0 0 1.8" in text and "Vtrim1 trim1 0 0" in text and "Vtrim2 trim2 0 1.8" in text
    assert "Vband0 band0 0 1.8" in text and "Vband3 band3 0 1.8" in text and "Vband1 band1 0 0" in text
    assert "miller_core" in text and "outbuf" in text


def test_deck_saves_what_it_writes_and_kicks_the_tank():
    text, _ = vco.deck(3, 1.8, "", ".subckt vco\n.ends", Path("/project"))
    saved = next(line for line in text.splitlines() if line.startswith(".save ")).split()[1:]
    written = next(line for line in text.splitlines() if line.startswith("write ")).split()[2:]
    assert saved == written == list(vco.SAVED)
    assert f"pulse(0 {vco.KICK_A:g} " in text


def test_every_point_holds_enough_cycles_at_the_floor():
    for band in range(vco.BANDS):
        cycles = vco.point_time(band) * vco.FLOOR_HZ * vco.FLOOR_STEP ** band
        assert cycles == pytest.approx(vco.MIN_CYCLES + 1)


# ---------------------------------------------------------------- CPU time

def test_cpu_seconds_counts_finished_children():
    before = vco.cpu_seconds()
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3:\n    pass\n"
    subprocess.run([sys.executable, "-c", burn], check=True)
    assert vco.cpu_seconds() - before >= 0.29
