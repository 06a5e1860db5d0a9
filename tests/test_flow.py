"""Flow report parsers"""
import json

import pytest

import flow

FIGURES = """\
slack setup slow clk_logic 10.7967
slack setup slow clk_cnt 12.9893
slack setup slow all 10.7967
slack hold slow clk_logic 0.2793
slack hold slow clk_cnt 0.6359
slack hold slow all 0.2793
slack setup fast clk_logic 12.1610
slack setup fast clk_cnt 13.0108
slack setup fast all 12.1610
slack hold fast clk_logic 0.0889
slack hold fast clk_cnt 0.1588
slack hold fast all 0.0889
unconstrained_endpoints 0
open_nets 1
"""

DRC_REPORT = """\
  violation type: Short
    srcs: net:_0412_ net:_0415_
    bbox = ( 41.2, 18.7 ) - ( 41.34, 18.85 ) on Layer met1
  violation type: Metal Spacing
    srcs: net:_0102_ iterm:_1203_/Y
    bbox = ( 62.1, 90.3 ) - ( 62.17, 90.47 ) on Layer met2
"""


def figures_with(setup_slow, setup_fast, hold_slow, hold_fast):
    lines = []
    for corner, setup, hold in (("slow", setup_slow, hold_slow), ("fast", setup_fast, hold_fast)):
        lines += [f"slack setup {corner} clk_logic {setup}", f"slack setup {corner} clk_cnt 15.0",
                  f"slack hold {corner} clk_logic 2.0", f"slack hold {corner} clk_cnt {hold}"]
    return "\n".join(lines + ["unconstrained_endpoints 3", "open_nets 0"])


def test_figures_known_answer():
    slacks, counts = flow.parse_figures(FIGURES)
    assert slacks[("hold", "fast", "clk_logic")] == pytest.approx(0.0889)
    assert flow.worst_slack(slacks, "setup") == pytest.approx(10.7967)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.0889)
    assert counts == {"unconstrained_endpoints": 0, "open_nets": 1}


@pytest.mark.parametrize("slow, fast", [(-0.3, 4.0), (4.0, -0.3)])
def test_worst_of_two_corners(slow, fast):
    slacks, _ = flow.parse_figures(figures_with(slow, fast, 0.9, 0.2))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(-0.3)
    slacks, _ = flow.parse_figures(figures_with(5.0, 6.0, fast / 10, slow / 10))
    assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.03)


def test_worst_of_both_domains():
    slacks, counts = flow.parse_figures(figures_with(20.0, 21.0, 0.4, 0.7))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(15.0)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.4)
    assert counts["unconstrained_endpoints"] == 3


@pytest.mark.parametrize("text", [
    FIGURES.replace("slack hold fast clk_cnt 0.1588\n", ""),
    FIGURES.replace("open_nets 1\n", ""),
    FIGURES.replace("0.2793", "nan", 1),
    FIGURES.replace("0.2793", "none", 1),
    FIGURES.replace("0.2793", "0.27.93", 1),
    FIGURES + "worst slack -1.2\n",
    "",
])
def test_garbled_figures_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_figures(text)


def test_drc_markers():
    assert flow.count_drc_markers(DRC_REPORT) == 2
    assert flow.count_drc_markers("") == 0


@pytest.mark.parametrize("text", [
    DRC_REPORT.replace("    bbox = ( 62.1, 90.3 ) - ( 62.17, 90.47 ) on Layer met2\n", ""),
    "[ERROR DRT-0000] report cut short\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.count_drc_markers(text)


def test_route_metrics_take_the_last_check():
    text = ('{"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 5, '
            '"detailedroute__antenna__violating__nets": 1}')
    assert flow.parse_route_metrics(text) == (2, 1)


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": 0}', "{", "[]",
                                  '{"detailedroute__route__drc_errors": 0, '
                                  '"detailedroute__antenna__violating__nets": -1}'])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_metrics(text)


def write_run(orfs, figures=FIGURES, drc=DRC_REPORT, markers=2, antenna_nets=1):
    reports = orfs / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs = orfs / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_figures.rpt").write_text(figures)
    (reports / "5_route_drc.rpt").write_text(drc)
    metrics = {"detailedroute__route__drc_errors": markers, "detailedroute__antenna__violating__nets": antenna_nets}
    (logs / "5_2_route.json").write_text(json.dumps(metrics))


def test_measure_adds_the_violations(tmp_path):
    write_run(tmp_path)
    figures = flow.measure(tmp_path)
    assert figures["violations"] == 4
    assert figures["setup_slack_ns"] == pytest.approx(10.7967)
    assert figures["hold_slack_ns"] == pytest.approx(0.0889)
    assert figures["unconstrained_endpoints"] == 0


def test_measure_fails_on_disagreeing_marker_counts(tmp_path):
    write_run(tmp_path, markers=0)
    with pytest.raises(flow.FlowError):
        flow.measure(tmp_path)


def test_measure_fails_on_a_missing_report(tmp_path):
    write_run(tmp_path)
    (tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base" / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.measure(tmp_path)
