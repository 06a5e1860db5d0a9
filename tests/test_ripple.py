import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.loop import LoopParameters, closed_loop, open_loop  # noqa: E402
from model.ripple import error_transfer, ripple_jitter_pp, worst  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("ripple_bench", "benches/ripple.py")

LOOP = LoopParameters(fref_hz=150e6, ratio=32, icp_up_a=455e-6, icp_dn_a=455e-6, kvco_hz_per_v=260e6,
                      r1_ohm=6.5e3, c1_f=60e-12, c2_f=0.5e-12, r3_ohm=1e3, c3_f=1e-12)


# ---------------------------------------------------------------- model

def test_jitter_of_hand_case():
    # 24 MHz/V x 10 mV / 10 MHz x 1.2 = 0.0288 rad, 0.955 ps at 4.8 GHz, twice that peak-to-peak
    jitter = ripple_jitter_pp(24e6, 20e-3, 10e6, 1.2, 4.8e9)
    assert jitter == pytest.approx(2 * 0.0288 / (2 * math.pi * 4.8e9), rel=1e-9)
    assert jitter == pytest.approx(1.9099e-12, rel=1e-3)


def test_jitter_sign_of_pushing_does_not_matter():
    assert ripple_jitter_pp(-24e6, 20e-3, 10e6, 1.2, 4.8e9) == ripple_jitter_pp(24e6, 20e-3, 10e6, 1.2, 4.8e9)


@pytest.mark.parametrize("arguments", [
    (None, 20e-3, 10e6, 1.2, 4.8e9),
    ("24e6", 20e-3, 10e6, 1.2, 4.8e9),
    (24e6, float("nan"), 10e6, 1.2, 4.8e9),
    (24e6, 20e-3, 0.0, 1.2, 4.8e9),
    (24e6, 20e-3, 10e6, -1.2, 4.8e9),
    (24e6, 20e-3, 10e6, 1.2, 0.0),
    (True, 20e-3, 10e6, 1.2, 4.8e9),
])
def test_jitter_refuses_garbled_input(arguments):
    with pytest.raises(ValueError):
        ripple_jitter_pp(*arguments)


def test_error_transfer_is_one_minus_closed_loop():
    frequencies = np.geomspace(1e3, 70e6, 50)
    assert np.allclose(error_transfer(LOOP, frequencies), 1 - closed_loop(LOOP, frequencies), rtol=1e-12, atol=1e-15)
    assert np.allclose(error_transfer(LOOP, frequencies), 1 / (1 + open_loop(LOOP, frequencies)), rtol=1e-12)


def test_error_transfer_at_low_frequency():
    # Far below the zero, |G| = Icp Kvco / (N w^2 Ctotal), and |E| = 1 / |G|
    omega = 2 * math.pi * 1e3
    total = LOOP.c1_f + LOOP.c2_f + LOOP.c3_f
    expected = LOOP.ratio * omega ** 2 * total / (LOOP.icp_a * LOOP.kvco_hz_per_v)
    assert abs(error_transfer(LOOP, 1e3)) == pytest.approx(expected, rel=0.01)


def test_worst_in_both_orders():
    cases = [dict(band=7, jitter=1.5e-12), dict(band=9, jitter=2.5e-12)]
    assert worst(cases, key=lambda case: case["jitter"])["band"] == 9
    assert worst(cases[::-1], key=lambda case: case["jitter"])["band"] == 9


def test_worst_refuses_empty_or_missing_values():
    with pytest.raises(ValueError):
        worst([], key=lambda case: case)
    with pytest.raises(ValueError):
        worst([1.0, float("nan")], key=lambda case: case)


# ---------------------------------------------------------------- bands and lock points

def evenly_spaced(band):
    return 4.5e9 + 50e6 * band


def test_landing_bands_of_hand_case():
    # Lowest target 4.7008 GHz lands on band 4 (4.70 GHz); the highest, one count above
    # 4.8992 GHz (4.9758 GHz), on band 9 (4.95 GHz)
    assert bench.landing_bands(evenly_spaced, (4.7008e9, 4.8992e9)) == [4, 5, 6, 7, 8, 9]


def test_landing_bands_refuses_unreachable_targets():
    with pytest.raises(bench.MeasureError):
        bench.landing_bands(lambda band: 5.0e9 + 50e6 * band, (4.7008e9, 4.8992e9))
    with pytest.raises(bench.MeasureError):
        bench.landing_bands(evenly_spaced, (4.8992e9, 4.7008e9))


def test_band_targets():
    start, stop = bench.band_targets(evenly_spaced, 4, (4.7008e9, 4.8992e9))
    assert (start, stop) == (4.7008e9, 4.75e9)
    start, stop = bench.band_targets(evenly_spaced, 9, (4.7008e9, 4.8992e9))
    assert start == pytest.approx(4.95e9 / (1 + 1 / 64))
    assert stop == 4.8992e9


def test_local_value_of_a_line():
    centres = np.arange(0.425, 1.4, 0.05)
    values = 200e6 + 100e6 * centres
    assert bench.local_value(centres, values, 0.9) == pytest.approx(290e6, rel=1e-12)
    with pytest.raises(bench.MeasureError):
        bench.local_value(centres[:2], values[:2], 0.45)
    with pytest.raises(bench.MeasureError):
        bench.local_value(centres, np.where(centres > 1.0, np.nan, values), 0.9)


def test_lock_vtunes_refuses_a_falling_band():
    from model.fit import Curve

    vtune = np.linspace(0.4, 1.4, 11)
    rising = Curve(vtune, 4.6e9 + 0.3e9 * vtune, np.full(11, 1e-12))
    points = bench.lock_vtunes(rising, (4.8e9, 4.9e9), 0.4, 1.4)
    assert points[0] == pytest.approx(2 / 3) and points[-1] == pytest.approx(1.0)
    falling = Curve(vtune, 5.0e9 - 0.3e9 * vtune, np.full(11, 1e-12))
    with pytest.raises(bench.MeasureError):
        bench.lock_vtunes(falling, (4.8e9, 4.9e9), 0.4, 1.4)


def test_predicted_range_from_a_scaled_curve():
    from model.fit import Curve

    vtune = np.linspace(0.4, 1.4, 21)
    curve = Curve(vtune, 4.6e9 + 0.25e9 * vtune, np.full(21, 1e-12))
    # Scaled by 1.01 the curve makes 4.8 GHz at 0.610 V and 4.85 GHz at 0.808 V
    start, stop = bench.predicted_range(curve, 1.01, (4.8e9, 4.85e9), 0.4, 1.4)
    assert start == pytest.approx((4.8e9 / 1.01 - 4.6e9) / 0.25e9 - 0.15, abs=1e-6)
    assert stop == pytest.approx((4.85e9 / 1.01 - 4.6e9) / 0.25e9 + 0.15, abs=1e-6)
    assert bench.predicted_range(curve, 1.2, (4.8e9, 4.85e9), 0.4, 1.4) == (0.4, 1.4)
