import numpy as np
import pytest

from startmeasure import SettleError, cycle_counts, end_change, filtered_nets, latest, settle_edge

OSC_PERIOD = 1 / 4.8e9
RATIO = 32


def clock(periods, start=20e-9, counts=None, delay=150e-12):
    """Feedback edges from a list of feedback periods, and oscillator edges with counts[k] equal
    cycles in period k (RATIO where not given). Each feedback edge trails an oscillator edge."""
    periods = np.asarray(periods, dtype=float)
    counts = np.full(periods.size, RATIO) if counts is None else np.asarray(counts)
    fb = start + np.concatenate(([0.0], np.cumsum(periods)))
    osc = [fb[0] - delay - OSC_PERIOD * np.arange(4, 0, -1)]
    for k, count in enumerate(counts):
        osc.append(fb[k] - delay + periods[k] / count * np.arange(count))
    osc.append(fb[-1] - delay + periods[-1] / counts[-1] * np.arange(8))
    return fb, np.concatenate(osc)


def test_settle_edge_after_a_frequency_step():
    # Ten periods 1.2 % long, then a steady clock
    periods = np.full(80, RATIO * OSC_PERIOD)
    periods[:10] *= 1.012
    fb, osc = clock(periods)
    assert settle_edge(fb, osc, fb[-1] + 1e-9) == pytest.approx(fb[10], abs=1e-15)


def test_settle_edge_of_a_steady_clock_is_its_first_edge():
    fb, osc = clock(np.full(50, RATIO * OSC_PERIOD))
    assert settle_edge(fb, osc, fb[-1] + 1e-9) == pytest.approx(fb[0], abs=1e-15)


def test_limit_is_a_tenth_of_a_percent_either_way():
    for sign in (1, -1):
        inside = np.full(60, RATIO * OSC_PERIOD)
        inside[:5] *= 1 + sign * 0.9e-3
        fb, osc = clock(inside)
        assert settle_edge(fb, osc, fb[-1] + 1e-9) == pytest.approx(fb[0], abs=1e-15)
        outside = np.full(60, RATIO * OSC_PERIOD)
        outside[:5] *= 1 + sign * 1.1e-3
        fb, osc = clock(outside)
        assert settle_edge(fb, osc, fb[-1] + 1e-9) == pytest.approx(fb[5], abs=1e-15)


def test_wrong_division_holds_the_settle_edge_back():
    # A steady feedback period, but 33 oscillator cycles in each of the first twelve periods
    counts = np.full(60, RATIO)
    counts[:12] = 33
    fb, osc = clock(np.full(60, RATIO * OSC_PERIOD), counts=counts)
    assert settle_edge(fb, osc, fb[-1] + 1e-9) == pytest.approx(fb[12], abs=1e-15)


def test_division_by_half_the_ratio_never_settles():
    counts = np.full(60, RATIO // 2)
    fb, osc = clock(np.full(60, RATIO * OSC_PERIOD), counts=counts)
    assert np.allclose(cycle_counts(osc, fb), RATIO // 2)
    with pytest.raises(SettleError):
        settle_edge(fb, osc, fb[-1] + 1e-9)


def test_late_drift_pushes_the_settle_edge_out():
    # Steady to edge 40, then each period 0.02 % longer than the one before for 20 periods, and
    # steady again 0.4 % long. Only periods within 0.1 % of the last count, from the fifteenth
    # of the drift (edge 54).
    steady = np.full(90, RATIO * OSC_PERIOD)
    drifting = steady.copy()
    drifting[40:60] *= 1 + 2e-4 * np.arange(1, 21)
    drifting[60:] *= 1.004
    fb, osc = clock(steady)
    assert settle_edge(fb, osc, fb[-1] + 1e-9) == pytest.approx(fb[0], abs=1e-15)
    fb, osc = clock(drifting)
    assert settle_edge(fb, osc, fb[-1] + 1e-9) == pytest.approx(fb[54], abs=1e-15)


def test_run_too_short_after_the_settle_edge():
    # Settles at edge 10, with 25 steady periods (167 ns) behind it
    periods = np.full(35, RATIO * OSC_PERIOD)
    periods[:10] *= 1.01
    fb, osc = clock(periods)
    with pytest.raises(SettleError, match="less than 200 ns"):
        settle_edge(fb, osc, fb[-1] + 1e-9)
    assert settle_edge(fb, osc, fb[-1] + 1e-9, hold=150e-9) == pytest.approx(fb[10], abs=1e-15)


def test_clock_that_stops_before_the_end_has_no_settle_edge():
    fb, osc = clock(np.full(60, RATIO * OSC_PERIOD))
    with pytest.raises(SettleError, match="no feedback edge"):
        settle_edge(fb, osc, fb[-1] + 50e-9)


@pytest.mark.parametrize("garble", ["reversed", "nan", "few", "stop"])
def test_garbled_edges_are_refused(garble):
    fb, osc = clock(np.full(60, RATIO * OSC_PERIOD))
    stop = fb[-1] + 1e-9
    if garble == "reversed":
        fb = fb[::-1]
    elif garble == "nan":
        osc = np.where(osc > 200e-9, np.nan, osc)
    elif garble == "few":
        fb = fb[:2]
    else:
        stop = fb[-2]
    with pytest.raises(SettleError):
        settle_edge(fb, osc, stop)


def test_periods_outside_the_oscillator_edges_do_not_count():
    fb, osc = clock(np.full(60, RATIO * OSC_PERIOD))
    counts = cycle_counts(osc[osc > fb[3] - 200e-12], fb)
    assert np.all(np.isnan(counts[:3])) and np.allclose(counts[3:], RATIO)


def test_latest_in_both_orders():
    assert latest({0: 80e-9, 15: 150e-9}) == (15, 150e-9)
    assert latest({15: 150e-9, 0: 80e-9}) == (15, 150e-9)
    assert latest({15: 80e-9, 0: 150e-9}) == (0, 150e-9)


@pytest.mark.parametrize("settles", [{}, {0: 80e-9, 15: float("nan")}, {0: None}])
def test_latest_refuses_missing_values(settles):
    with pytest.raises(ValueError):
        latest(settles)


NETLIST = """.subckt vco vdd vss vtune outp outn ib pchg flt_port
XR1 flt_vg vdd vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XS1 flt_vg pchg vdd
+ vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XC1 flt_bank
+ vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR2 flt_port flt_vg vss sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
XRF filter vdd vss sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
.ends
"""


def test_filtered_nets_from_the_netlist():
    assert filtered_nets(NETLIST, "vco") == ["flt_bank", "flt_vg"]
    assert filtered_nets(NETLIST.replace("flt_", "node_"), "vco") == []


def test_filtered_nets_need_the_cell():
    with pytest.raises(ValueError):
        filtered_nets(NETLIST, "miller_core")


def test_end_change_of_a_ramp():
    time = np.linspace(0, 500e-9, 501)
    value, change = end_change(time, 0.6 + 1e5 * time)
    assert value == pytest.approx(0.65)
    assert change == pytest.approx(0.02)
    with pytest.raises(ValueError):
        end_change(time[:100], time[:100])
    with pytest.raises(ValueError):
        end_change(time, np.where(time > 400e-9, np.nan, time))


def test_end_change_inside_the_record():
    time = np.linspace(0, 500e-9, 501)
    value, change = end_change(time, 0.6 + 1e5 * time, span=100e-9, end=300e-9)
    assert value == pytest.approx(0.63)
    assert change == pytest.approx(0.01)
    with pytest.raises(ValueError):
        end_change(time, time, span=100e-9, end=600e-9)
    with pytest.raises(ValueError):
        end_change(time, time, span=400e-9, end=300e-9)
