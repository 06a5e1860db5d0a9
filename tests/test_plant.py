"""Cycle-level plant"""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.plant import RATIO, WIDE_THRESHOLD_S, Filter, Plant, PlantError  # noqa: E402

FREF_HZ = 150e6


def plant_params(**changes):
    params = {
        "vdd": 1.8, "fref_hz": FREF_HZ, "kvco_hz_per_v": 250e6,
        "band_mid_hz": [4.32e9 * 1.0147 ** band for band in range(16)],
        "trim_map": [0, 1, 1, 2, 2, 3, 3, 3, 4, 5, 5, 5, 6, 6, 7, 7],
        "icp_up_a": 380e-6, "icp_dn_a": 380e-6, "reset_s": 250e-12,
        "r1_ohm": 6.5e3, "c1_f": 60e-12, "c2_f": 0.5e-12, "r3_ohm": 1e3, "c3_f": 1e-12, "startup_s": 0.0,
        "preset_v": 0.9,
    }
    params.update(changes)
    return params


def on_band(band, ratio):
    """Plant whose band runs at `ratio` times the target at mid-rail, its code dividing everything."""
    params = plant_params(miller_ranges={str(code): [1e9, 9e9] for code in range(8)})
    params["band_mid_hz"] = list(params["band_mid_hz"])
    params["band_mid_hz"][band] = RATIO * FREF_HZ * ratio
    return Plant(params)


def test_filter_keeps_the_pumped_charge():
    print("filter: 1 uA for 1 us, then 20 us to settle")
    model = Filter(6.5e3, 60e-12, 0.5e-12, 1e3, 1e-12)
    modes = model.modes([0.9, 0.9, 0.9])
    modes, _ = model.advance(modes, 1e-6, 1e-6)
    modes, _ = model.advance(modes, 0.0, 20e-6)
    expected = 0.9 + 1e-6 * 1e-6 / 61.5e-12
    assert model.vtune(modes) == pytest.approx(expected, abs=1e-6)


def test_filter_steps_compose():
    model = Filter(6.5e3, 60e-12, 0.5e-12, 1e3, 1e-12)
    start = model.modes([0.5, 1.2, 0.8])
    once, area_once = model.advance(start, 100e-6, 2e-9)
    half, area_half = model.advance(start, 100e-6, 1e-9)
    twice, area_rest = model.advance(half, 100e-6, 1e-9)
    assert model.voltages(once) == pytest.approx(model.voltages(twice), abs=1e-12)
    assert area_once == pytest.approx(area_half + area_rest, rel=1e-9)


def test_oscillator_follows_kvco_and_curves():
    model = Plant(plant_params(band_curves={"3": {"vtune": [0.0, 1.8], "freq_hz": [4.0e9, 4.2e9]}}))
    assert model.oscillator_hz(5, 1.2) == pytest.approx(model.band_mid[5] + 250e6 * 0.3)
    assert model.oscillator_hz(5, 0.6) < model.band_mid[5]
    assert model.oscillator_hz(3, 0.45) == pytest.approx(4.05e9)
    assert model.oscillator_hz(3, 2.5) == pytest.approx(4.2e9)


def test_default_miller_range_is_the_window_of_its_bands():
    model = Plant(plant_params())
    low, high = model.ranges[1]
    assert low == pytest.approx(model.band_mid[1] - 250e6 * 0.5)
    assert high == pytest.approx(model.band_mid[2] + 250e6 * 0.5)
    assert model.divides(1, model.band_mid[2])
    assert not model.divides(1, model.band_mid[6])


def test_slow_feedback_lags_each_period():
    print("phase error of an open loop 1 % slow")
    model = on_band(8, 0.99)
    errors = []
    for _ in range(6):
        errors += model.step(8, 3, False, True, False).errors_s
    steps = [later - earlier for earlier, later in zip(errors[4:], errors[5:]) if 0 < earlier < 2e-9 and later < 2e-9]
    assert steps, "no consecutive late edges"
    expected = (1 / 0.99 - 1) / FREF_HZ
    assert steps[0] == pytest.approx(expected, rel=0.01)


def test_fast_feedback_reads_early():
    model = on_band(8, 1.01)
    errors = []
    for _ in range(6):
        errors += model.step(8, 3, False, True, False).errors_s
    assert any(-2e-9 < error < -WIDE_THRESHOLD_S for error in errors)
    assert all(error < 1e-9 or math.isinf(error) for error in errors[8:])


def test_wide_pulse_threshold():
    model = on_band(8, 1.0)
    cycle = model.step(8, 3, False, True, False)
    late = abs(cycle.errors_s[1]) > WIDE_THRESHOLD_S
    assert cycle.wide == late


def test_closed_loop_pulls_in_and_settles():
    print("closed loop from 0.3 % low at mid-rail")
    model = on_band(8, 0.997)
    for _ in range(20):
        model.step(8, 3, False, True, False)
    for _ in range(300):
        cycle = model.step(8, 3, True, False, False)
    assert max(abs(error) for error in cycle.errors_s) < 1e-12
    assert not cycle.wide
    assert cycle.fb_hz == pytest.approx(FREF_HZ, rel=1e-6)
    # Slow at mid-rail, so vtune settles above it by 0.3 % over Kvco
    assert model.vtune == pytest.approx(0.9 + 0.003 * RATIO * FREF_HZ * 0.997 / 250e6, abs=2e-3)


def test_dead_divider_stops_feedback():
    model = on_band(8, 1.0)
    model.ranges[3] = (0.0, 0.0)
    cycle = model.step(8, 3, False, True, False)
    assert cycle.fb_hz == 0.0
    assert cycle.wide


def test_feedback_waits_for_start_up():
    model = Plant(plant_params(startup_s=60e-9))
    first = model.step(8, 3, False, True, False)
    for _ in range(3):
        later = model.step(8, 3, False, True, False)
    assert first.fb_hz == 0.0
    assert later.fb_hz == pytest.approx(model.band_mid[8] / RATIO, rel=1e-9)


def test_preset_parks_vtune_from_either_side():
    for start in (1.5, 0.4):
        print(f"preset at 1.044 V from {start} V")
        model = Plant(plant_params(preset_v=1.044), vtune=start)
        for _ in range(200):
            model.step(8, 3, False, True, False)
        assert model.vtune == pytest.approx(1.044, abs=1e-3)


def test_search_sees_the_band_at_the_preset_voltage():
    params = plant_params(preset_v=1.044, miller_ranges={str(code): [1e9, 9e9] for code in range(8)})
    model = Plant(params)
    assert model.vtune == pytest.approx(1.044, abs=1e-9)
    for _ in range(3):
        cycle = model.step(8, 3, False, True, False)
    # 0.144 V above mid-rail at 250 MHz/V
    assert cycle.fb_hz == pytest.approx((model.band_mid[8] + 36e6) / RATIO, rel=1e-9)


@pytest.mark.parametrize("change", [
    {"vdd": None}, {"band_mid_hz": [4e9] * 15}, {"trim_map": [0] * 16 + [1]}, {"icp_up_a": "fast"},
    {"c1_f": -1.0}, {"miller_ranges": {"9": [1e9, 2e9]}}, {"band_curves": {"2": {"vtune": [1, 0], "freq_hz": [1, 2]}}},
    {"preset_v": None}, {"preset_v": "high"}, {"preset_v": -0.1}, {"preset_v": 1.8},
])
def test_garbled_plant_fails(change):
    params = plant_params(**change)
    params = {key: value for key, value in params.items() if value is not None}
    with pytest.raises(PlantError):
        Plant(params)
