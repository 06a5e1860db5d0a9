"""Miller core range bench arithmetic"""
import math

import numpy as np
import pytest

import milcore

CORE = """.subckt miller_core vdd vss lop lon outp outn trim2 trim1 trim0 ib
.ends
"""


# ---------------------------------------------------------------- range figure

def test_range_has_a_known_answer():
    assert milcore.range_pct(4.0e9, 5.0e9) == pytest.approx(200 / 9, rel=1e-9)
    assert milcore.range_pct(4.5e9, 5.1e9) == pytest.approx(12.5, rel=1e-9)


def test_range_rejects_swapped_or_garbled_edges():
    with pytest.raises(milcore.MeasureError):
        milcore.range_pct(5.0e9, 4.0e9)
    with pytest.raises(milcore.MeasureError):
        milcore.range_pct(4.0e9, 4.0e9)
    with pytest.raises(milcore.MeasureError):
        milcore.range_pct(math.nan, 5.0e9)
    with pytest.raises(milcore.MeasureError):
        milcore.range_pct(-4.0e9, 5.0e9)


def test_guesses_straddle_twice_the_tank_peak():
    low, high = milcore.edge_guesses(2.4e9)
    assert low == pytest.approx(4.32e9)
    assert high == pytest.approx(5.184e9)
    with pytest.raises(milcore.MeasureError):
        milcore.edge_guesses(math.nan)


def test_later_guesses_scale_the_previous_edges_inward():
    low, high = milcore.edge_guesses(2.5e9, (2.4e9, 4.0e9, 5.2e9))
    assert low == pytest.approx(4.0e9 * 2.5 / 2.4 * 1.015)
    assert high == pytest.approx(5.2e9 * 2.5 / 2.4 * 0.985)
    with pytest.raises(milcore.MeasureError):
        milcore.edge_guesses(2.5e9, (2.4e9, 5.2e9, 4.0e9))


# ---------------------------------------------------------------- worst code

def test_narrowest_picks_the_least_range_in_either_order():
    assert milcore.narrowest({0: 14.0, 1: 12.5, 2: 16.0}) == (1, 12.5)
    assert milcore.narrowest({2: 16.0, 1: 12.5, 0: 14.0}) == (1, 12.5)
    assert milcore.narrowest({0: 11.0, 7: 30.0}) == (0, 11.0)
    assert milcore.narrowest({7: 30.0, 0: 11.0}) == (0, 11.0)


def test_narrowest_rejects_missing_or_garbled_ranges():
    with pytest.raises(milcore.MeasureError):
        milcore.narrowest({})
    with pytest.raises(milcore.MeasureError):
        milcore.narrowest({0: 14.0, 1: math.nan})
    with pytest.raises(milcore.MeasureError):
        milcore.narrowest({0: 14.0, 1: None})


# ---------------------------------------------------------------- netlist

def test_netlist_gets_the_cml_divider(tmp_path):
    cml = tmp_path / "cml_div2.spice"
    cml.write_text(".subckt cml_div2 vdd vss ckp ckn outp outn ib\n.ends\n")
    text = milcore.load_netlist(CORE, cml)
    assert text.index("miller_core") < text.index(f".include {cml}")
    assert milcore.load_netlist(CORE + cml.read_text(), cml).count("cml_div2") == 1


def test_netlist_fails_without_the_core_or_the_cml_divider(tmp_path):
    with pytest.raises(milcore.MeasureError, match="make netlist"):
        milcore.load_netlist(CORE, tmp_path / "cml_div2.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit\n")
    with pytest.raises(milcore.MeasureError):
        milcore.load_netlist(CORE, garbled)
    with pytest.raises(milcore.MeasureError):
        milcore.load_netlist(".subckt vco a b\n.ends\n", garbled)


def test_load_netlist_adds_the_converter_after_the_divider(tmp_path):
    converter = tmp_path / "cml2cmos.spice"
    converter.write_text(".subckt cml2cmos vdd vss inp inn out ib\n.ends\n")
    text = milcore.load_netlist(CORE, converter, "cml2cmos")
    assert text.endswith(f".include {converter}\n")
    with pytest.raises(milcore.MeasureError):
        milcore.load_netlist(CORE, converter, "cml_div2")


# ---------------------------------------------------------------- bias filters

def first_order(corner, points=200):
    frequency = np.logspace(3, 8, points)
    return frequency, 1 / np.sqrt(1 + (frequency / corner) ** 2)


def test_corner_of_a_first_order_filter():
    frequency, gain = first_order(100e3)
    assert milcore.corner_hz(frequency, gain) == pytest.approx(100e3, rel=0.01)
    assert milcore.corner_hz(frequency, 0.5 * gain) == pytest.approx(100e3, rel=0.01)


def test_corner_tells_two_filters_apart():
    assert milcore.corner_hz(*first_order(50e3)) < 0.6 * milcore.corner_hz(*first_order(100e3))


def test_corner_rejects_a_flat_or_garbled_response():
    frequency, gain = first_order(100e3)
    with pytest.raises(milcore.MeasureError):
        milcore.corner_hz(frequency, np.ones_like(frequency))
    with pytest.raises(milcore.MeasureError):
        milcore.corner_hz(frequency[::-1], gain)
    with pytest.raises(milcore.MeasureError):
        milcore.corner_hz(frequency, np.where(frequency > 1e6, np.nan, gain))
    with pytest.raises(milcore.MeasureError):
        milcore.corner_hz(frequency[:-1], gain)


def release_run(offset_lo, offset_rf, fall=260e-9):
    time_s = np.arange(0.0, 700e-9, 0.5e-9)
    pchg = np.where(time_s < fall, 1.8, 0.0)
    lo_tap = np.full_like(time_s, 1.44)
    rf_tap = np.full_like(time_s, 1.02)
    return time_s, pchg, [(lo_tap + offset_lo, lo_tap), (rf_tap + offset_rf, rf_tap)]


def test_release_reads_the_delay_and_each_offset_with_its_sign():
    time_s, pchg, pairs = release_run(-4e-3, 2e-3)
    delay, offsets = milcore.release_offsets(time_s, pchg, 1.8, pairs)
    assert delay == pytest.approx(200e-9, abs=1e-9)
    assert offsets == pytest.approx([-4e-3, 2e-3], abs=1e-6)
    delay, offsets = milcore.release_offsets(time_s, pchg, 1.8, pairs[::-1])
    assert offsets == pytest.approx([2e-3, -4e-3], abs=1e-6)


def test_release_reads_the_node_after_the_fall_against_the_final_tap():
    time_s, pchg, pairs = release_run(0.0, 0.0)
    node, tap = pairs[0]
    node = np.where(time_s < 280e-9, node - 0.1, node)
    tap = tap + np.where(time_s < 600e-9, -0.05, 0.0)
    _, offsets = milcore.release_offsets(time_s, pchg, 1.8, [(node, tap)])
    assert offsets == pytest.approx([0.0], abs=1e-6)


def test_release_fails_without_a_fall_or_with_a_short_run():
    time_s, pchg, pairs = release_run(0.0, 0.0)
    with pytest.raises(milcore.MeasureError):
        milcore.release_offsets(time_s, np.full_like(time_s, 1.8), 1.8, pairs)
    with pytest.raises(milcore.MeasureError):
        milcore.release_offsets(time_s, np.zeros_like(time_s), 1.8, pairs)
    with pytest.raises(milcore.MeasureError):
        milcore.release_offsets(time_s[:530], pchg[:530], 1.8, [(node[:530], tap[:530]) for node, tap in pairs])
    with pytest.raises(milcore.MeasureError):
        milcore.release_offsets(time_s, pchg, 1.8, [(pairs[0][0][:-1], pairs[0][1])])


# ---------------------------------------------------------------- tank order

def test_least_step_has_a_known_answer_in_either_order():
    assert milcore.least_step_pct([2.0e9, 2.1e9, 2.12e9]) == pytest.approx(100 * (2.12 / 2.1 - 1))
    assert milcore.least_step_pct([2.0e9, 2.02e9, 2.2e9]) == pytest.approx(1.0)


def test_least_step_is_negative_for_codes_out_of_order():
    assert milcore.least_step_pct([2.0e9, 2.2e9, 2.1e9]) == pytest.approx(100 * (2.1 / 2.2 - 1))


def test_least_step_rejects_missing_or_garbled_peaks():
    for peaks in ([2.0e9], [2.0e9, float("nan")], [2.0e9, 0.0], [[2.0e9, 2.1e9]]):
        with pytest.raises(milcore.MeasureError):
            milcore.least_step_pct(peaks)
