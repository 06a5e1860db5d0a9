"""Miller bench measurements"""
import math

import numpy as np
import pytest

import miller

STEP = 2e-12
F_IN = 4.8e9


def outputs(miller_hz, cml_hz, stop=40e-9, phase=0.3):
    time_s = np.arange(0.0, stop, STEP)
    return (time_s, 0.4 * np.sin(2 * np.pi * miller_hz * time_s + phase),
            0.3 * np.sin(2 * np.pi * cml_hz * time_s + 2 * phase))


class FakeProber:
    """Divides inside fixed ranges per code and counts its probes."""

    def __init__(self, ranges):
        self.ranges = ranges
        self.probes = 0

    def divides(self, code, frequency):
        self.probes += 1
        low, high = self.ranges[code]
        return {"ok": low <= frequency <= high}


# ---------------------------------------------------------------- division_check

def test_division_check_passes_exact_halves():
    time_s, half, quarter = outputs(F_IN / 2, F_IN / 4)
    result = miller.division_check(time_s, half, quarter, F_IN, 15e-9)
    assert result["ok"]
    assert result["amplitude"] == pytest.approx(0.4, rel=1e-3)


def test_division_check_fails_an_undivided_miller_output():
    time_s, full, quarter = outputs(F_IN, F_IN / 4)
    assert not miller.division_check(time_s, full, quarter, F_IN, 15e-9)["ok"]


def test_division_check_fails_a_cml_output_at_twice_its_rate():
    time_s, half, fast = outputs(F_IN / 2, F_IN / 2)
    assert not miller.division_check(time_s, half, fast, F_IN, 15e-9)["ok"]


def test_division_check_fails_an_unlocked_output():
    time_s, near, quarter = outputs(1.01 * F_IN / 2, F_IN / 4)
    assert not miller.division_check(time_s, near, quarter, F_IN, 15e-9)["ok"]


def test_division_check_fails_a_small_output():
    time_s, half, quarter = outputs(F_IN / 2, F_IN / 4)
    assert not miller.division_check(time_s, 0.1 * half, quarter, F_IN, 15e-9)["ok"]


def test_division_check_rejects_garbled_input():
    time_s, half, quarter = outputs(F_IN / 2, F_IN / 4)
    broken = half.copy()
    broken[100] = np.nan
    with pytest.raises(miller.MeasureError):
        miller.division_check(time_s, broken, quarter, F_IN, 15e-9)
    with pytest.raises(miller.MeasureError):
        miller.division_check(time_s, half[:-1], quarter, F_IN, 15e-9)
    with pytest.raises(miller.MeasureError):
        miller.division_check(time_s, half, quarter, F_IN, 80e-9)


# ---------------------------------------------------------------- plateau_frequencies

def test_plateau_frequencies_read_each_window():
    time_s = np.arange(0.0, 20e-9, 1e-12)
    frequency = np.where(time_s < 10e-9, 4.3e9, 5.1e9)
    diff = np.sin(2 * np.pi * np.cumsum(frequency) * 1e-12)
    found = miller.plateau_frequencies(time_s, diff, [(6e-9, 10e-9), (14e-9, 19.9e-9)])
    assert found == pytest.approx([4.3e9, 5.1e9], rel=2e-4)


def test_plateau_frequencies_reject_a_silent_or_outside_window():
    time_s = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(miller.MeasureError):
        miller.plateau_frequencies(time_s, np.zeros_like(time_s), [(5e-9, 10e-9)])
    with pytest.raises(miller.MeasureError):
        miller.plateau_frequencies(time_s, np.sin(2 * np.pi * 4e9 * time_s), [(15e-9, 25e-9)])


# ---------------------------------------------------------------- margins

BANDS = {0: (4.30e9, 4.50e9), 1: (4.40e9, 4.60e9), 2: (4.50e9, 4.70e9), 3: (4.60e9, 4.80e9)}
MAP = [0, 0, 1, 1]


def test_code_spans_cover_every_band_of_a_code():
    assert miller.code_spans(BANDS, MAP) == {0: (4.30e9, 4.60e9), 1: (4.50e9, 4.80e9)}
    with pytest.raises(miller.MeasureError):
        miller.code_spans({0: BANDS[0]}, MAP)


def test_band_margins_have_a_known_answer():
    ranges = {0: (4.30e9 * 0.96, 4.60e9 * 1.05), 1: (4.50e9 * 0.98, 4.80e9 * 1.07)}
    rows = miller.band_margins(BANDS, MAP, ranges)
    assert rows[0][2] == pytest.approx(4.0)
    assert rows[1][3] == pytest.approx(5.0)
    assert rows[2][2] == pytest.approx(2.0)
    assert rows[3][3] == pytest.approx(7.0)
    assert miller.least_margin(rows) == pytest.approx(2.0)


def test_least_margin_finds_the_worst_in_either_order():
    assert miller.least_margin([(0, 0, 5.0, 1.5), (1, 0, 4.0, 6.0)]) == pytest.approx(1.5)
    assert miller.least_margin([(0, 0, 4.0, 6.0), (1, 0, 5.0, 1.5)]) == pytest.approx(1.5)
    assert miller.least_margin([(0, 0, -2.0, 6.0), (1, 0, 5.0, 1.5)]) == pytest.approx(-2.0)


def test_margins_reject_a_missing_or_empty_range():
    with pytest.raises(miller.MeasureError):
        miller.band_margins(BANDS, MAP, {0: (4.0e9, 4.9e9)})
    with pytest.raises(miller.MeasureError):
        miller.band_margins(BANDS, MAP, {0: (4.0e9, 4.9e9), 1: (5.0e9, 4.0e9)})
    with pytest.raises(miller.MeasureError):
        miller.least_margin([(0, 0, float("nan"), 1.0)])


# ---------------------------------------------------------------- margin search

@pytest.mark.parametrize("ranges, worst", [
    ({0: (4.30e9 * 0.955, 4.60e9 * 1.08), 1: (4.50e9 * 0.93, 4.80e9 * 1.09)}, 4.5),
    ({0: (4.30e9 * 0.92, 4.60e9 * 1.08), 1: (4.50e9 * 0.93, 4.80e9 * 1.045)}, 4.5),
    ({0: (4.30e9 * 0.92, 4.60e9 * 1.01), 1: (4.50e9 * 0.93, 4.80e9 * 1.09)}, 1.0),
])
def test_search_margins_finds_the_least_margin(ranges, worst):
    prober = FakeProber(ranges)
    edges, margin = miller.search_margins(prober, miller.code_spans(BANDS, MAP))
    assert worst - miller.RESOLUTION_PCT - 0.01 <= margin <= worst + 0.01
    assert prober.probes < 40


def test_search_margins_stops_at_the_cap():
    prober = FakeProber({0: (3.0e9, 6.0e9), 1: (3.0e9, 6.5e9)})
    _, margin = miller.search_margins(prober, miller.code_spans(BANDS, MAP))
    assert margin == pytest.approx(miller.SEARCH_CAP_PCT)
    assert prober.probes <= 4 * math.ceil(miller.SEARCH_CAP_PCT / miller.SEARCH_STEP_PCT)


def test_search_margins_reads_a_negative_margin():
    prober = FakeProber({0: (4.30e9 * 1.02, 4.60e9 * 1.05), 1: (4.50e9 * 0.93, 4.80e9 * 1.09)})
    _, margin = miller.search_margins(prober, miller.code_spans(BANDS, MAP))
    assert -2.0 - miller.RESOLUTION_PCT - 0.1 <= margin <= -2.0 + 0.1


def test_search_margins_fails_on_a_code_that_never_divides():
    prober = FakeProber({0: (1e9, 1.1e9), 1: (4.50e9 * 0.93, 4.80e9 * 1.09)})
    with pytest.raises(miller.MeasureError):
        miller.search_margins(prober, miller.code_spans(BANDS, MAP))


def test_code_edges_rejects_bad_guesses():
    with pytest.raises(miller.MeasureError):
        miller.code_edges("", "", ".", 0, 5e9, 4e9, 0.005)


# ---------------------------------------------------------------- silent cases

def test_nearest_failing_finds_the_first_failure():
    candidates = [(band, 4e9 + band * 1e8) for band in range(8)]
    for first in range(8):
        calls = []

        def fails(index):
            calls.append(index)
            return index >= first
        assert miller.nearest_failing(candidates, [False] * 8, fails) == first
        assert len(calls) <= 4
    assert miller.nearest_failing(candidates, [False] * 8, lambda index: False) is None


def test_nearest_failing_uses_known_failures():
    candidates = [(band, 4e9 + band * 1e8) for band in range(6)]
    known = [False, False, False, True, True, True]
    assert miller.nearest_failing(candidates, known, lambda index: index >= 1) == 1
    assert miller.nearest_failing(candidates, known, lambda index: False) == 3


def test_silent_cases_list_bands_beyond_each_edge_nearest_first():
    edge_low = miller.Edge(1, "low", 4.60e9)
    edge_low.record(1.0, True)
    edge_high = miller.Edge(0, "high", 4.50e9)
    edge_high.record(1.0, True)
    edge_high.record(2.0, False)
    cases = miller.silent_cases(BANDS, [edge_low, edge_high])
    low = [case for case in cases if case[1] == "low"][0]
    assert [band for band, _ in low[2]] == [0]
    high = [case for case in cases if case[1] == "high"][0]
    assert [band for band, _ in high[2]] == [3]
    assert high[3] == [True]
    assert low[3] == [False]


def test_count_edges_counts_cycles_and_silence():
    time_s = np.arange(0.0, 10e-9, 1e-12)
    wave = np.sin(2 * np.pi * 1.2e9 * time_s - 0.1)
    assert miller.count_edges(time_s, wave, 0.0, 10e-9 - 1e-12) == 12
    assert miller.count_edges(time_s, 0.08 + 0 * time_s, 0.0, 9e-9) == 0
    with pytest.raises(miller.MeasureError):
        miller.count_edges(time_s, wave, 5e-9, 20e-9)
    with pytest.raises(miller.MeasureError):
        miller.count_edges(time_s, np.full_like(time_s, math.nan), 0.0, 5e-9)


# ---------------------------------------------------------------- tank

def test_tank_figures_read_a_known_resonance():
    frequency = np.linspace(1.5e9, 3.5e9, 2001)
    f0, q, rp = 2.4e9, 6.0, 350.0
    impedance = rp / np.sqrt(1 + (q * (frequency / f0 - f0 / frequency)) ** 2)
    peak, found_rp, found_q = miller.tank_figures(frequency, impedance)
    assert peak == pytest.approx(f0, rel=1e-3)
    assert found_rp == pytest.approx(rp, rel=1e-3)
    assert found_q == pytest.approx(q, rel=0.02)


def test_tank_figures_reject_a_peak_at_the_sweep_edge():
    frequency = np.linspace(1.5e9, 3.5e9, 201)
    with pytest.raises(miller.MeasureError):
        miller.tank_figures(frequency, 1 / frequency)
    with pytest.raises(miller.MeasureError):
        miller.tank_figures(frequency[:-1], np.ones(201))


# ---------------------------------------------------------------- RF devices

SCHEMATIC_CORE = """.subckt miller_core vdd vss lop lon outp outn trim2 trim1 trim0 ib
XMR1 xa rfp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=8
XMR2 xb rfn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=8
.ends
"""

EXTRACTED_CORE = """* other cell first
.subckt other a rfp
X9 a rfp a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt miller_core vdd vss lop lon outp outn trim2 trim1 trim0 ib
X1 xa rfp tail vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 mult=4 m=4
X0 outp rfp sky130_fd_pr__cap_mim_m3_1 l=11.87 w=11.87
X7 tail rfp xa vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 mult=4 m=4
X8 tail rfn xb vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 mult=8 m=8
.ends miller_core
"""


def test_rf_devices_finds_the_rfp_gates_of_the_core_only():
    assert miller.rf_devices(SCHEMATIC_CORE) == ["xmr1"]
    assert miller.rf_devices(EXTRACTED_CORE) == ["x1", "x7"]


def test_rf_devices_fails_without_an_rfp_gate():
    with pytest.raises(miller.MeasureError):
        miller.rf_devices(SCHEMATIC_CORE.replace(" rfp ", " rfq "))


def test_rf_devices_follows_an_included_netlist(tmp_path):
    core = tmp_path / "miller_core.spice"
    core.write_text(SCHEMATIC_CORE)
    assert miller.rf_devices(f'* cells\n.include "{core}"\n') == ["xmr1"]
    assert miller.rf_devices(f".include {core}\n") == ["xmr1"]


def test_rf_devices_fails_on_a_missing_include(tmp_path):
    with pytest.raises(miller.MeasureError):
        miller.rf_devices(f'.include "{tmp_path / "none.spice"}"\n')
