"""Overrides bench measurements"""
import numpy as np
import pytest

import overrides

STEP = 2e-12
VDD = 1.8


def sine(frequency, stop=40e-9, amplitude=0.5, phase=0.3):
    time_s = np.arange(0.0, stop, STEP)
    return time_s, amplitude * np.sin(2 * np.pi * frequency * time_s + phase)


def square(time_s, frequency, phase=0.1):
    return VDD * (np.sin(2 * np.pi * frequency * time_s + phase) > 0)


# ---------------------------------------------------------------- window_frequency

def test_window_frequency_reads_a_known_tone():
    time_s, wave = sine(4.8e9)
    assert overrides.window_frequency(time_s, wave, 5e-9, 35e-9) == pytest.approx(4.8e9, rel=1e-4)


def test_window_frequency_tells_half_from_whole():
    time_s, wave = sine(2.4e9)
    assert overrides.window_frequency(time_s, wave, 5e-9, 35e-9) == pytest.approx(2.4e9, rel=1e-4)


def test_window_frequency_needs_enough_cycles():
    time_s, wave = sine(4.8e9)
    with pytest.raises(overrides.MeasureError):
        overrides.window_frequency(time_s, wave, 5e-9, 6e-9)


def test_window_frequency_rejects_a_window_outside_the_wave():
    time_s, wave = sine(4.8e9)
    with pytest.raises(overrides.MeasureError):
        overrides.window_frequency(time_s, wave, 30e-9, 50e-9)


def test_window_frequency_rejects_garbled_input():
    time_s, wave = sine(4.8e9)
    wave[100] = np.nan
    with pytest.raises(overrides.MeasureError):
        overrides.window_frequency(time_s, wave, 5e-9, 35e-9)
    with pytest.raises(overrides.MeasureError):
        overrides.window_frequency(time_s[:-1], wave, 5e-9, 35e-9)


# ---------------------------------------------------------------- order and deviation

def test_order_faults_passes_rising_codes():
    assert overrides.order_faults([4.3e9, 4.35e9, 4.4e9]) == []


def test_order_faults_names_the_code_that_falls():
    assert overrides.order_faults([4.3e9, 4.4e9, 4.35e9, 4.5e9]) == [2]
    assert overrides.order_faults([4.4e9, 4.3e9, 4.5e9, 4.6e9]) == [1]


def test_order_faults_counts_equal_codes():
    assert overrides.order_faults([4.3e9, 4.3e9]) == [1]


def test_order_faults_rejects_garbled_input():
    with pytest.raises(overrides.MeasureError):
        overrides.order_faults([4.3e9])
    with pytest.raises(overrides.MeasureError):
        overrides.order_faults([4.3e9, np.nan])


def test_worst_deviation_picks_the_worst_in_either_order():
    assert overrides.worst_deviation([1.01, 1.0, 1.0], [1.0, 1.0, 1.0]) == (pytest.approx(0.01), 0)
    assert overrides.worst_deviation([1.0, 1.0, 0.98], [1.0, 1.0, 1.0]) == (pytest.approx(0.02), 2)
    assert overrides.worst_deviation([0.98, 1.01], [1.0, 1.0]) == (pytest.approx(0.02), 0)
    assert overrides.worst_deviation([1.01, 0.98], [1.0, 1.0]) == (pytest.approx(0.02), 1)


def test_worst_deviation_rejects_garbled_input():
    with pytest.raises(overrides.MeasureError):
        overrides.worst_deviation([1.0, 1.0], [1.0])
    with pytest.raises(overrides.MeasureError):
        overrides.worst_deviation([1.0], [0.0])
    with pytest.raises(overrides.MeasureError):
        overrides.worst_deviation([], [])


# ---------------------------------------------------------------- pins

def pin_waves(code, bits, samples=50):
    return [np.full(samples, VDD * ((code >> (bits - 1 - index)) & 1)) for index in range(bits)]


def test_pin_code_reads_msb_first():
    time_s = np.linspace(0, 1e-9, 50)
    assert overrides.pin_code(time_s, pin_waves(0b1000011, 7), 0, 1e-9, VDD) == 0b1000011
    assert overrides.pin_code(time_s, pin_waves(0b0000001, 7), 0, 1e-9, VDD) == 1


def test_pin_code_is_none_for_a_pin_between_levels():
    time_s = np.linspace(0, 1e-9, 50)
    pins = pin_waves(5, 3)
    pins[1][20] = 0.9
    assert overrides.pin_code(time_s, pins, 0, 1e-9, VDD) is None


def test_pin_code_fails_without_samples():
    time_s = np.linspace(0, 1e-9, 50)
    with pytest.raises(overrides.MeasureError):
        overrides.pin_code(time_s, pin_waves(5, 3), 2e-9, 3e-9, VDD)


def test_code_segments_skips_the_reset_pair_and_intermediate_codes():
    time_s = np.arange(0, 30e-9, 10e-12)
    plan = [(0, 0), (8, 3), (0, 0), (1, 0), (3, 1)]
    codes = np.zeros(time_s.size, dtype=int)
    for start, (band, trim) in zip((0, 2e-9, 10e-9, 18e-9, 24e-9), plan):
        codes[time_s >= start] = band << 3 | trim
    codes[(time_s >= 24e-9) & (time_s < 24.5e-9)] = 3 << 3
    raw = {f"v({pin})": VDD * ((codes >> (6 - index)) & 1) for index, pin in enumerate(overrides.PINS[:7])}
    starts = overrides.code_segments(time_s, raw, VDD, plan[1:])
    assert starts == pytest.approx([10e-9, 18e-9, 24.5e-9], abs=60e-12)


def test_code_segments_fails_when_a_code_never_arrives():
    time_s = np.arange(0, 10e-9, 10e-12)
    raw = {f"v({pin})": np.zeros(time_s.size) for pin in overrides.PINS[:7]}
    with pytest.raises(overrides.MeasureError):
        overrides.code_segments(time_s, raw, VDD, [(8, 3), (1, 0)])


# ---------------------------------------------------------------- STATUS and COUNT

def test_decode_status_places_each_flag():
    assert overrides.decode_status(0x14) == dict(lock=False, loss_of_lock=False, cal_done=True,
                                                 cal_fail=False, divider_fail=True, reserved=0)
    assert overrides.decode_status(0x0A)["cal_fail"] and overrides.decode_status(0x0A)["loss_of_lock"]
    assert not overrides.decode_status(0x0A)["divider_fail"]
    assert overrides.decode_status(0x01)["lock"]


def test_decode_status_rejects_a_value_that_is_not_a_byte():
    with pytest.raises(overrides.MeasureError):
        overrides.decode_status(256)


def test_expected_status_sets_only_divider_fail_on_a_zero_count():
    assert overrides.expected_status(True) == 0x14
    assert overrides.expected_status(False) == 0x04


def test_count_range_counts_edges_inside_the_window():
    edges = np.array([1e-9, 27e-9, 53e-9, 79e-9])
    assert overrides.count_range(edges, 0.0, 32e-9) == (2, 2)
    assert overrides.count_range(edges, 30e-9, 62e-9) == (1, 1)
    assert overrides.count_range(edges, 80e-9, 112e-9) == (0, 0)


def test_count_range_widens_for_an_edge_at_either_end():
    edges = np.array([10e-9, 27e-9])
    assert overrides.count_range(edges, 10e-9 + 5e-12, 40e-9) == (1, 2)
    assert overrides.count_range(edges, 0.0, 27e-9 - 5e-12) == (1, 2)


def test_count_range_rejects_an_empty_window():
    with pytest.raises(overrides.MeasureError):
        overrides.count_range(np.array([1e-9]), 5e-9, 5e-9)


# ---------------------------------------------------------------- division

def divider_waves(f_vco, miller_ratio=2, fb_on=True, miller_amplitude=0.4, stop=40e-9):
    time_s, vco = sine(f_vco, stop)
    miller = miller_amplitude * np.sin(2 * np.pi * f_vco / miller_ratio * time_s + 0.2)
    fb = square(time_s, f_vco / 32) if fb_on else np.zeros(time_s.size)
    return time_s, vco, miller, fb


def test_division_state_sees_a_dividing_chain():
    time_s, vco, miller, fb = divider_waves(4.8e9)
    state, figures = overrides.division_state(time_s, vco, miller, fb, 4e-9, 36e-9, VDD)
    assert state == "divides"
    assert figures["ratio"] == pytest.approx(2.0, rel=1e-3)
    assert figures["f_fb"] == pytest.approx(150e6, rel=0.01)


def test_division_state_sees_a_silent_chain():
    time_s, vco, miller, fb = divider_waves(4.8e9, miller_amplitude=0.01, fb_on=False)
    state, figures = overrides.division_state(time_s, vco, miller, fb, 4e-9, 36e-9, VDD)
    assert state == "silent"
    assert figures["fb_edges"] == 0


def test_division_state_flags_a_free_running_miller():
    time_s, vco, miller, fb = divider_waves(4.8e9, miller_ratio=2.2)
    state, _ = overrides.division_state(time_s, vco, miller, fb, 4e-9, 36e-9, VDD)
    assert state == "misdivides"


def test_division_state_flags_fb_at_twice_the_rate():
    time_s, vco, miller, _ = divider_waves(4.8e9)
    fb = square(time_s, 4.8e9 / 16)
    state, figures = overrides.division_state(time_s, vco, miller, fb, 4e-9, 36e-9, VDD)
    assert state == "misdivides"
    assert figures["f_fb"] == pytest.approx(300e6, rel=0.01)


def test_division_state_counts_a_stopped_chain_as_silent_behind_a_running_miller():
    time_s, vco, miller, fb = divider_waves(4.8e9, fb_on=False)
    state, figures = overrides.division_state(time_s, vco, miller, fb, 4e-9, 36e-9, VDD)
    assert state == "silent"
    assert figures["swing_mv"] == pytest.approx(400, rel=0.01)


def test_division_state_fails_on_a_single_fb_edge():
    time_s, vco, miller, _ = divider_waves(4.8e9)
    fb = VDD * ((time_s > 20e-9) & (time_s < 22e-9))
    with pytest.raises(overrides.MeasureError):
        overrides.division_state(time_s, vco, miller, fb, 4e-9, 36e-9, VDD)


def test_division_state_fails_without_an_oscillator():
    time_s, _, miller, fb = divider_waves(4.8e9)
    with pytest.raises(overrides.MeasureError):
        overrides.division_state(time_s, np.zeros(time_s.size), miller, fb, 4e-9, 36e-9, VDD)


# ---------------------------------------------------------------- host log and script

LOG = """script 40
write 9 0 16 5520
window 125 62770
read 125 5 02 63520
read 126 3 14 64020
"""


def test_parse_host_log_reads_words_values_and_times():
    reads, writes, windows = overrides.parse_host_log(LOG)
    assert writes[9] == (0, 0x16, pytest.approx(5.52e-9))
    assert reads[125] == (5, 2, pytest.approx(63.52e-9))
    assert reads[126][1] == 0x14
    assert windows == [(124, pytest.approx(62.77e-9))]


def test_parse_host_log_rejects_unknown_values():
    with pytest.raises(overrides.MeasureError):
        overrides.parse_host_log(LOG + "read 127 5 xx 64520\n")


def test_parse_host_log_needs_the_script_line():
    with pytest.raises(overrides.MeasureError):
        overrides.parse_host_log(LOG.split("\n", 1)[1])


def test_script_words_encode_read_write_address_and_data():
    script = overrides.Script()
    script.write(3, overrides.ADDR_TRIM_OVR, 5)
    script.read(4, overrides.ADDR_COUNT)
    lines = script.text().splitlines()
    assert lines[3] == "0a05" and lines[4] == "1500" and lines[0] == "0000"
    with pytest.raises(ValueError):
        script.write(3, overrides.ADDR_CTRL, 0)


def test_trim_map_reads_band_zero_first():
    assert overrides.rtl_constants()["trim_map"] == [0, 1, 1, 2, 2, 3, 3, 3, 4, 5, 5, 5, 6, 6, 7, 7]


def test_trim_script_lands_each_case_on_a_window_boundary():
    constants = overrides.rtl_constants()
    cases = overrides.trim_cases(constants["trim_map"])
    script, _ = overrides.trim_script(constants, cases)
    window = constants["MONITOR_CYCLES"]
    for previous, case in zip(cases, cases[1:]):
        assert script.words[previous["end"]] == 0x0A00 | case["trim"]
        assert case["end"] - previous["end"] == (2 if case["far"] else 1) * window
    assert [case["trim"] for case in cases if case["far"]] == [0, 7]


def band_rows(frequencies, reference=None):
    trim_map = overrides.rtl_constants()["trim_map"]
    reference = frequencies if reference is None else reference
    return [dict(band=band, f_rtl=f, f_direct=r, held=band << 3 | trim_map[band],
                 codes=trim_map[band] << 4 | band, expected=trim_map[band] << 4 | band)
            for band, (f, r) in enumerate(zip(frequencies, reference))]


def test_judge_bands_passes_a_clean_sweep():
    assert overrides.judge_bands(band_rows(np.linspace(4.3e9, 5.3e9, 16))) == []


def test_judge_bands_flags_a_deviation_beyond_the_tolerance():
    frequencies = np.linspace(4.3e9, 5.3e9, 16)
    reference = frequencies.copy()
    reference[5] *= 1.003
    assert overrides.judge_bands(band_rows(frequencies, reference)) == [5]
    reference[5] = frequencies[5] * 1.001
    assert overrides.judge_bands(band_rows(frequencies, reference)) == []


def test_judge_bands_flags_swapped_pins_and_read_back():
    rows = band_rows(np.linspace(4.3e9, 5.3e9, 16))
    rows[2]["held"] = 1 << 3 | rows[2]["held"] & 7
    rows[9]["codes"] = rows[9]["codes"] ^ 0x30
    assert overrides.judge_bands(rows) == [2, 9]


def test_counted_edges_drop_the_two_reset_edges():
    edges = [0.1e-9, 5e-9, 10e-9, 15e-9, 20e-9]
    counted = overrides.counted_edges(edges, 1e-9)
    assert list(counted) == [15e-9, 20e-9]


def test_counted_edges_ignore_edges_before_release():
    counted = overrides.counted_edges([0.2e-9, 0.5e-9, 2e-9, 3e-9, 4e-9], 1e-9)
    assert list(counted) == [4e-9]


def test_counted_edges_reject_garbled_input():
    with pytest.raises(overrides.MeasureError):
        overrides.counted_edges([3e-9, 2e-9, 4e-9], 0.0)
    with pytest.raises(overrides.MeasureError):
        overrides.counted_edges([1e-9, float("nan")], 0.0)


def test_initial_code_reads_the_pins_at_the_first_point():
    codes = np.array([0b1000100, 0b0000000])
    raw = {f"v({pin})": VDD * ((codes >> (6 - index)) & 1) for index, pin in enumerate(overrides.PINS[:7])}
    assert overrides.initial_code(raw, VDD) == (8, 4)


def test_direct_lines_move_band_and_trim_together_for_the_reset_state():
    lines = overrides.direct_lines(VDD, [(0.0, 0, 0), (0.2e-9, 8, 4, False), (20e-9, 9, 5)])
    band3 = next(line for line in lines if line.startswith("vband3 "))
    trim2 = next(line for line in lines if line.startswith("vtrim2 "))
    print("overrides: direct band3", band3, "trim2", trim2)
    assert band3.split("(")[1].rstrip(")").split()[:6] == ["0.000000e+00", "0", "2.000000e-10", "0", "3.000000e-10", "1.8"]
    assert band3.split("(")[1].split()[:5] == trim2.split("(")[1].split()[:5]
