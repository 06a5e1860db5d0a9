"""Phase-noise model and ISF measurement"""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import noise as noise_bench  # noqa: E402
from model import noise  # noqa: E402
from model.loop import LoopParameters  # noqa: E402

LOOP = LoopParameters(fref_hz=150e6, ratio=32, icp_up_a=380e-6, icp_dn_a=380e-6, kvco_hz_per_v=250e6,
                      r1_ohm=6.5e3, c1_f=60e-12, c2_f=0.5e-12, r3_ohm=1e3, c3_f=1e-12, reset_s=150e-12)


def sources(gamma_scale=1.0):
    """A small but complete set of sources: a sine ISF, white tank noise, one flicker device."""
    phases = 2 * np.pi * np.arange(12) / 12
    frequency = np.geomspace(1e3, 1e10, 22)
    flicker = 1e-20 * (1e3 / frequency)
    return dict(
        temperature_k=300.15, band=8, trim=3, vtune=0.93,
        vco=dict(f0_hz=4.8e9, gamma_rms=0.7, gamma_dc=0.01, q_max_c=0.8e-12, isf_phase=phases.tolist(),
                 isf_rad_per_c=(gamma_scale * 8e11 * np.sin(phases)).tolist(), bias_phase=phases.tolist(),
                 bias_gamma_rad_per_c=(gamma_scale * 8e11 * (np.sin(phases) + 0.05)).tolist(),
                 white_a2_per_hz=[1e-22] * 12, frequency_hz=frequency.tolist(),
                 flicker_a2_per_hz={"m.xvco.xmn1": [flicker.tolist()] * 12}),
        edges=[dict(name="cml_div2", node="cml_p,cml_n", sigma_s=100e-15, frequency_hz=frequency.tolist(),
                    flicker_s2_per_hz=[0.0] * 22),
               dict(name="pfd", node="dn", sigma_s=50e-15, frequency_hz=frequency.tolist(),
                    flicker_s2_per_hz=[0.0] * 22)],
        pump=dict(frequency_hz=frequency.tolist(), white_a2_per_hz=1e-22, flicker_a2_per_hz=(1e3 * flicker).tolist(),
                  current_a=0.0),
    )


# ---------------------------------------------------------------- integration

def test_flat_source_through_first_order_transfer_integrates_to_its_closed_form():
    print("flat source through a first-order low-pass")
    level, corner = 1e-12, 2e6
    f = noise.log_grid(10e3, 40e6)
    shaped = level / (1 + (f / corner) ** 2)
    expected = level * corner * (math.atan(40e6 / corner) - math.atan(10e3 / corner))
    assert noise.integrate(f, shaped) == pytest.approx(expected, rel=1e-4)


def test_flat_minus_100_dbc_over_the_band_gives_known_jitter():
    print("-100 dBc/Hz flat from 10 kHz to 40 MHz at 4.8 GHz")
    f = noise.log_grid(*noise.BAND_HZ)
    s_phi = np.full_like(f, 2 * 10 ** (-100 / 10))
    expected = math.sqrt(2e-10 * (40e6 - 10e3)) / (2 * math.pi * 4.8e9)
    assert expected == pytest.approx(2.965e-12, rel=1e-3)
    assert noise.rms_jitter(f, s_phi, 4.8e9) == pytest.approx(expected, rel=1e-6)


# ---------------------------------------------------------------- oscillator

def test_white_tank_noise_with_a_sine_isf_gives_hajimiri_l():
    print("sine ISF on white tank noise")
    phases = 2 * np.pi * np.arange(12) / 12
    peak, white, f = 8e11, 1e-22, np.array([1e6])
    level = noise.oscillator_phase_noise(peak * np.sin(phases), [white] * 12, {}, [1e3, 1e10], f)
    expected = (peak ** 2 / 2) * white / (2 * (2 * math.pi * 1e6) ** 2)
    assert level[0] == pytest.approx(expected, rel=1e-9)


def test_twice_the_isf_moves_phase_noise_by_6_db():
    print("ISF doubled")
    f = np.geomspace(1e4, 4e7, 7)
    one = sources()["vco"]
    two = sources(gamma_scale=2.0)["vco"]
    levels = [noise.oscillator_phase_noise(v["bias_gamma_rad_per_c"], v["white_a2_per_hz"], v["flicker_a2_per_hz"],
                                           v["frequency_hz"], f) for v in (one, two)]
    assert 10 * np.log10(levels[1] / levels[0]) == pytest.approx(np.full(7, 20 * math.log10(2)), abs=1e-9)


def test_flicker_upconverts_through_its_dc_product_only():
    print("flicker against an odd and an offset ISF")
    phases = 2 * np.pi * np.arange(12) / 12
    f, points = np.array([1e4]), np.array([1e3, 1e10])
    flat = {"m1": [[1e-20, 1e-27]] * 12}
    odd = noise.oscillator_phase_noise(1e12 * np.sin(phases), [0.0] * 12, flat, points, f)
    offset = noise.oscillator_phase_noise(1e12 * (np.sin(phases) + 0.1), [0.0] * 12, flat, points, f)
    assert odd[0] == pytest.approx(0.0, abs=1e-30)
    assert offset[0] > 1e3 * max(odd[0], 1e-40)


def test_flicker_corner_where_flicker_meets_white():
    print("flicker corner of a flat ISF")
    frequency = np.geomspace(1e2, 1e10, 25)
    vco = dict(bias_gamma_rad_per_c=[5e11] * 6, white_a2_per_hz=[1e-22] * 6, frequency_hz=frequency.tolist(),
               flicker_a2_per_hz={"m1": [(1e-18 / frequency).tolist()] * 6})
    level, corner = noise.oscillator_corner(vco)
    assert corner == pytest.approx(1e4, rel=0.05)
    expected = (5e11 ** 2 * (1e-22 + 1e-24)) / (2 * (2 * math.pi * 1e6) ** 2)
    assert level == pytest.approx(10 * math.log10(expected), abs=1e-6)


# ---------------------------------------------------------------- ISF from kicks

def synthetic_runs(shifts, drift=True):
    """Rising crossings of an oscillator with a settling period, without and with a kick every 8
    cycles. Each kick leaves its shift after a short amplitude transient."""
    period, kicks = 208e-12, len(shifts)
    times, signs = noise_bench.kick_schedule(period, kicks=kicks, cycles=8, start_s=40 * period)
    index = np.arange(int(times[-1] / period) + 12)
    reference = index * period
    if drift:
        reference = reference + 30e-12 * np.exp(-index / 60.0) + 0.3e-12 * np.sin(index / 3.0)
    kicked = reference.copy()
    for time, sign, shift in zip(times, signs, shifts):
        after = reference > time
        cycles_after = np.cumsum(after)
        transient = np.where(after, np.exp(-(cycles_after - 1) / 0.8), 0.0)
        kicked = kicked + sign * shift * (after - 0.1 * transient)
    return kicked, reference, times, signs


def test_phase_steps_recover_known_kick_shifts_under_a_drift():
    print("kicks on a settling, ringing oscillator")
    shifts = 400e-15 * np.cos(2 * np.pi * np.arange(20) / 20) + 20e-15
    kicked, reference, times, signs = synthetic_runs(shifts)
    found, settling, phases = noise_bench.phase_steps(kicked, reference, times, signs)
    assert found == pytest.approx(shifts, abs=0.5e-15)
    assert settling < 1e-15
    assert np.all((phases >= 0) & (phases < 2 * np.pi))


def test_phase_steps_keep_the_sign_and_size_of_a_late_kick():
    print("late and early kicks in both orders")
    for pattern in ([300e-15, -150e-15], [-150e-15, 300e-15]):
        shifts = np.array(pattern * 10)
        kicked, reference, times, signs = synthetic_runs(shifts, drift=False)
        found, _, phases = noise_bench.phase_steps(kicked, reference, times, signs)
        assert found[:2] == pytest.approx(pattern, abs=0.5e-15)
        assert phases == pytest.approx(2 * np.pi * (np.arange(20) + 0.5) / 20, abs=1e-6)


def test_fourier_fit_of_an_isf():
    print("Fourier fit of a sampled ISF")
    phases = np.sort(np.random.default_rng(1).uniform(0, 2 * np.pi, 20))
    values = 0.05 + 0.7 * np.cos(phases) - 0.2 * np.sin(2 * phases)
    coefficients = noise_bench.fourier_fit(phases, values)
    assert coefficients[0] == pytest.approx(0.05, abs=1e-9)
    assert noise_bench.fourier_rms(coefficients) == pytest.approx(math.sqrt(0.05 ** 2 + 0.7 ** 2 / 2 + 0.2 ** 2 / 2))
    assert noise_bench.fourier_value(coefficients, np.array([0.3])) == pytest.approx(
        0.05 + 0.7 * math.cos(0.3) - 0.2 * math.sin(0.6))


def test_edge_jitter_of_a_known_node():
    print("edge of 1.8 V at 36 V/ns, 100 uA, 1e-22 A^2/Hz")
    sigma, timing, tau = noise_bench.edge_jitter(1e-22, np.array([1e-18]), 100e-6, 1.8, 1.8 / 50e-12)
    assert tau == pytest.approx(25e-12)
    assert sigma == pytest.approx(math.sqrt(1e-22 * 25e-12 / 2) / 100e-6)
    assert sigma == pytest.approx(11.18e-15, rel=1e-3)
    assert timing[0] == pytest.approx(1e-18 * (25e-12 / 100e-6) ** 2)
    falling, _, _ = noise_bench.edge_jitter(1e-22, np.array([1e-18]), -100e-6, 1.8, -1.8 / 50e-12)
    assert falling == pytest.approx(sigma)
    with pytest.raises(noise_bench.NoiseError):
        noise_bench.edge_jitter(1e-22, np.array([1e-18]), 0.0, 1.8, 1e10)


def test_trace_back_takes_each_nodes_latest_crossing_and_skips_a_quiet_node():
    print("edge chain traced backwards and forwards")
    crossings = {("a",): np.array([1.00e-9, 2.00e-9]), ("b",): np.array([1.95e-9, 2.05e-9]),
                 ("quiet",): np.array([0.5e-9]), ("c",): np.array([2.10e-9, 2.30e-9])}
    chain = [("a",), ("quiet",), ("b",), ("c",)]
    back = noise_bench.trace_back(crossings, 2.12e-9, chain)
    assert back == {("c",): 2.10e-9, ("b",): 2.05e-9, ("a",): 2.00e-9}
    forward = noise_bench.trace_forward(crossings, 1.9e-9, chain)
    assert forward == {("a",): 2.00e-9, ("b",): 2.05e-9, ("c",): 2.10e-9}


def test_forced_deck_releases_the_nodes_of_the_last_configuration():
    print("held nodes between configurations")
    deck = noise_bench.ForcedDeck(["a", "b", "c"], ["a", "c"])
    deck.add("first", {"a": 0.9, "b": 1.8}, ("a",))
    deck.add("second", {"c": 0.2}, ("c",))
    lines = deck.control().splitlines()
    second = lines.index("alter vhold2 dc = 0.200000")
    assert "alter rhold0 = 1e+12" in lines[second - 3:second]
    assert "alter rhold1 = 1e+12" in lines[second - 3:second]
    assert "noise v(sense2) vnoisein dec 3 1e3 1e10" in lines
    with pytest.raises(noise_bench.NoiseError):
        deck.add("third", {"b": 0.5}, ("b",))


def test_holdable_nodes_leave_out_sources_and_device_internals():
    print("nodes a source may hold")
    raw = {"time": None, "v(xcml.mp)": None, "ref": None, "vdd": None, "xcml.xrls1.rb": None,
           "vholdcp#branch": None, "srcp": None, "fb": None}
    assert sorted(noise_bench.holdable(raw)) == ["fb", "ref", "xcml.mp"]


# ---------------------------------------------------------------- loop shaping

def test_r1_to_vtune_matches_a_nodal_solution():
    print("R1 and R3 noise transfer against nodal analysis")
    p = LOOP
    for f in (1e3, 1e6, 3e6, 30e6):
        s = 2j * math.pi * f
        # nodes: zero (R1-C1), vcp, vtune, with 1 V in series with R1 or R3
        for which in ("r1", "r3"):
            g1, g3 = 1 / p.r1_ohm, 1 / p.r3_ohm
            y = np.array([[g1 + s * p.c1_f, -g1, 0], [-g1, g1 + g3 + s * p.c2_f, -g3], [0, -g3, g3 + s * p.c3_f]])
            source = np.array([-g1, g1, 0]) if which == "r1" else np.array([0, -g3, g3])
            expected = np.linalg.solve(y, source)[2]
            assert abs(noise.resistor_to_vtune(p, f, which)) == pytest.approx(abs(expected), rel=1e-9)


def test_pump_noise_scales_white_with_duty_and_flicker_with_its_square():
    print("pump noise against duty")
    pump = dict(frequency_hz=[1e3, 1e9], white_a2_per_hz=1e-22, flicker_a2_per_hz=[1e-20, 1e-26])
    f = np.array([1e3])
    one, two = noise.pump_current_noise(pump, 0.01, f), noise.pump_current_noise(pump, 0.02, f)
    assert one[0] == pytest.approx(0.01 * 1e-22 + 1e-4 * 1e-20)
    assert two[0] == pytest.approx(0.02 * 1e-22 + 4e-4 * 1e-20)


def test_edge_jitter_in_band_reaches_the_output_times_the_ratio():
    print("white edge jitter through a loop with a huge gain")
    f = noise.log_grid(*noise.BAND_HZ)
    timing = noise.edge_timing_noise(sources()["edges"], 150e6, f, exclude=noise.PFD_BLOCKS)
    assert timing == pytest.approx(np.full_like(f, 2 * (100e-15) ** 2 / 150e6))
    result = noise.integrated_jitter(LOOP, sources(), open_loop=lambda p, f: np.full(np.shape(f), 1e9 + 0j))
    expected = math.sqrt(2 * (100e-15) ** 2 / 150e6 * (40e6 - 10e3))
    assert result["shares_s"]["dividers"] == pytest.approx(expected, rel=1e-6)
    assert result["shares_s"]["vco"] < 1e-18


def test_jitter_of_a_complete_set_has_every_share():
    print("complete set through the sampled loop")
    result = noise.integrated_jitter(LOOP, sources())
    assert set(result["shares_s"]) == set(noise.SOURCES)
    assert result["total_s"] == pytest.approx(math.sqrt(sum(v ** 2 for v in result["shares_s"].values())))
    assert all(share > 0 for share in result["shares_s"].values())


# ---------------------------------------------------------------- garbled input

def test_missing_source_fails():
    print("sources without the pump")
    broken = sources()
    del broken["pump"]
    with pytest.raises(noise.NoiseModelError):
        noise.integrated_jitter(LOOP, broken)


def test_non_finite_tank_noise_fails():
    print("tank noise with a NaN")
    broken = sources()
    broken["vco"]["white_a2_per_hz"][3] = float("nan")
    with pytest.raises(noise.NoiseModelError):
        noise.integrated_jitter(LOOP, broken)


def test_garbled_plot_file_fails(tmp_path):
    print("garbled noise.json")
    path = tmp_path / "noise.json"
    path.write_text("{not json")
    with pytest.raises(noise.NoiseModelError):
        noise.load(path)
    result = noise.integrated_jitter(LOOP, sources())
    result["curves_dbc"]["pump"] = result["curves_dbc"]["pump"][:-1]
    path.write_text(json.dumps(dict(result=result, sources={})))
    with pytest.raises(noise.NoiseModelError):
        noise.load(path)


def test_crossings_out_of_order_fail():
    print("crossings out of order")
    kicked, reference, times, signs = synthetic_runs(np.full(20, 1e-13))
    kicked[40], kicked[41] = kicked[41], kicked[40]
    with pytest.raises(noise_bench.NoiseError):
        noise_bench.phase_steps(kicked, reference, times, signs)


def test_runs_that_do_not_pair_up_fail():
    print("a kicked run one crossing short at the start")
    kicked, reference, times, signs = synthetic_runs(np.full(20, 1e-13))
    with pytest.raises(noise_bench.NoiseError):
        noise_bench.phase_steps(kicked[1:], reference, times, signs)


def test_bad_spice_number_fails():
    print("SPICE numbers")
    assert noise_bench.spice_number("1.5n") == pytest.approx(1.5e-9)
    assert noise_bench.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(noise_bench.NoiseError):
        noise_bench.spice_number("n1.5")
