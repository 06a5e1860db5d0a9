import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from model.loop import LoopParameters, bandwidth_and_margin  # noqa: E402

VDD = 1.8
ELEMENTS = dict(r1_ohm=6.49e3, c1_f=60e-12, c2_f=0.5e-12, r3_ohm=1.0e3)


def line_curve(f_mid, kvco, cap=1.0e-12, step=0.05):
    vtune = np.arange(0.025, VDD, step)
    return fit.Curve(vtune, f_mid + kvco * (vtune - VDD / 2), np.full(vtune.size, cap))


def flat_pump(up=370e-6, dn=370e-6):
    vcp = np.arange(0.4, 1.4001, 0.05)
    return fit.Pump(vcp, np.full(vcp.size, up), np.full(vcp.size, dn))


def test_settle_range_of_a_straight_band():
    # 4.80 GHz at mid-rail and 250 MHz/V reach 4.7008 GHz at 0.5032 V and 4.8992 GHz at 1.2968 V
    curve = line_curve(4.8e9, 250e6)
    start, stop = fit.settle_range(curve, 0.4, 1.4, 4.7008e9, 4.8992e9)
    assert start == pytest.approx(0.5032, abs=1e-4)
    assert stop == pytest.approx(1.2968, abs=1e-4)


def test_settle_range_is_cut_by_the_window_or_empty():
    high = line_curve(4.95e9, 250e6)
    start, stop = fit.settle_range(high, 0.4, 1.4, 4.7008e9, 4.8992e9)
    assert start == pytest.approx(0.4) and stop == pytest.approx(0.6968, abs=1e-4)
    assert fit.settle_range(line_curve(5.3e9, 250e6), 0.4, 1.4, 4.7008e9, 4.8992e9) is None
    assert not fit.reaches(line_curve(5.3e9, 250e6), 0.4, 1.4, 4.7008e9, 4.8992e9)
    assert fit.reaches(high, 0.4, 1.4, 4.7008e9, 4.8992e9)


def test_falling_band_fails():
    curve = line_curve(4.8e9, -250e6)
    with pytest.raises(fit.FitError):
        fit.settle_range(curve, 0.4, 1.4, 4.7008e9, 4.8992e9)


def test_loop_point_takes_the_local_kvco():
    point = fit.loop_point(8, line_curve(4.8e9, 250e6), 0.9, flat_pump(), ELEMENTS, 0.0)
    assert point.params.kvco_hz_per_v == pytest.approx(250e6, rel=1e-6)
    assert point.fout_hz == pytest.approx(4.8e9)
    assert point.params.fref_hz == pytest.approx(150e6)
    direct = LoopParameters(150e6, 32, 370e-6, 370e-6, 250e6, c3_f=1e-12, reset_s=0.0, **ELEMENTS)
    assert point.bandwidth_hz == pytest.approx(bandwidth_and_margin(direct)[0])


def test_extremes_pick_the_right_band_in_either_order():
    curves = {4: line_curve(4.75e9, 150e6), 9: line_curve(4.85e9, 350e6)}
    for order in ([4, 9], [9, 4]):
        points = fit.loop_points({band: curves[band] for band in order}, flat_pump(), ELEMENTS, 0.0, VDD)
        narrowest, widest, least = fit.extremes(points)
        assert narrowest.band == 4 and widest.band == 9
        assert widest.bandwidth_hz / narrowest.bandwidth_hz > 2.0
        assert least.margin_deg == min(point.margin_deg for point in points)


def test_half_pump_current_halves_the_bandwidth():
    curves = {8: line_curve(4.8e9, 250e6)}
    full = fit.extremes(fit.loop_points(curves, flat_pump(), ELEMENTS, 0.0, VDD))
    half = fit.extremes(fit.loop_points(curves, flat_pump(185e-6, 185e-6), ELEMENTS, 0.0, VDD))
    assert 1.7 < full[0].bandwidth_hz / half[0].bandwidth_hz < 2.1


def test_pump_mismatch_and_range():
    pump = flat_pump(360e-6, 380e-6)
    assert pump.mismatch_pct() == pytest.approx(100 * 20 / 370)
    assert pump.at(0.9) == pytest.approx((360e-6, 380e-6))
    with pytest.raises(fit.FitError):
        pump.at(1.6)


@pytest.mark.parametrize("up, dn", [(-370e-6, 370e-6), (370e-6, 0.0), (np.nan, 370e-6)])
def test_garbled_pump_fails(up, dn):
    with pytest.raises(fit.FitError):
        flat_pump(up, dn)


def test_garbled_curve_fails():
    with pytest.raises(fit.FitError):
        fit.Curve([0.1, 0.2], [4.8e9, 4.81e9], [1e-12, 1e-12])
    with pytest.raises(fit.FitError):
        fit.Curve([0.1, 0.3, 0.2], [4.8e9, 4.81e9, 4.82e9], [1e-12] * 3)


def test_filter_fit_recovers_its_elements():
    frequency = np.geomspace(1e4, 1e8, 41)
    s = 2j * np.pi * frequency
    admittance = s * 0.5e-12 + s * 60e-12 / (1 + s * 6.49e3 * 60e-12)
    r1, c1, c2 = fit.fit_filter(frequency, admittance)
    assert r1 == pytest.approx(6.49e3, rel=1e-4)
    assert c1 == pytest.approx(60e-12, rel=1e-4)
    assert c2 == pytest.approx(0.5e-12, rel=1e-4)


def test_filter_fit_refuses_a_plain_capacitor():
    frequency = np.geomspace(1e4, 1e8, 41)
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency, 2j * np.pi * frequency * 60e-12)
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency[:3], np.ones(3))


def test_landed_spans_follow_the_references():
    # 4.80 GHz at mid-rail and 250 MHz/V: 146.9 MHz settles at 0.5032 V and 150 MHz at 0.9 V
    curves = {8: line_curve(4.8e9, 250e6), 9: line_curve(4.85e9, 250e6)}
    for landings in ([(8, 150e6), (8, 146.9e6), (9, 150e6)], [(9, 150e6), (8, 146.9e6), (8, 150e6)]):
        spans = fit.landed_spans(curves, landings, VDD)
        assert spans[8] == pytest.approx((0.5032, 0.9), abs=1e-4)
        assert spans[9] == pytest.approx((0.7, 0.7), abs=1e-4)
    points = fit.span_points(curves, spans, flat_pump(), ELEMENTS, 0.0)
    assert [p.band for p in points].count(8) == 9
    assert min(p.vtune for p in points) == pytest.approx(0.5032, abs=1e-4)


def test_landing_outside_the_window_or_on_an_unswept_band_fails():
    curves = {8: line_curve(4.8e9, 250e6)}
    with pytest.raises(fit.FitError):
        fit.landed_spans(curves, [(8, 146.0e6)], VDD)
    with pytest.raises(fit.FitError):
        fit.landed_spans(curves, [(7, 150e6)], VDD)
    with pytest.raises(fit.FitError):
        fit.landed_spans(curves, [], VDD)


def test_nominal_point_is_the_band_nearest_the_preset():
    # 4.80 GHz lies at 0.90 V on band 8 and at 1.10 V on band 7
    curves = {7: line_curve(4.75e9, 250e6), 8: line_curve(4.8e9, 250e6)}
    for order in ([7, 8], [8, 7]):
        ordered = {band: curves[band] for band in order}
        near_mid = fit.nominal_point(ordered, flat_pump(), ELEMENTS, 0.0, VDD, 0.9)
        near_high = fit.nominal_point(ordered, flat_pump(), ELEMENTS, 0.0, VDD, 1.044)
        assert (near_mid.band, near_high.band) == (8, 7)
        assert near_high.vtune == pytest.approx(1.1, abs=1e-4)
    with pytest.raises(fit.FitError):
        fit.nominal_point({9: line_curve(5.3e9, 250e6)}, flat_pump(), ELEMENTS, 0.0, VDD, 1.044)
