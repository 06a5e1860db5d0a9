"""Deck CPU-time report"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deck_cpu  # noqa: E402

LOG = """Circuit: WISKA output buffer swing into 100 fF per side
No. of Data Rows : 758
swing_mv = 484.596
ngspice_cpu_ticks 1234 66 100
Note: Simulation executed from .control section
"""


def test_user_and_system_ticks_add_up_at_the_clock_rate():
    assert deck_cpu.cpu_seconds(LOG) == pytest.approx(13.0)
    assert deck_cpu.cpu_seconds("ngspice_cpu_ticks 66 1234 250\n") == pytest.approx(5.2)


def test_the_last_report_counts():
    text = "ngspice_cpu_ticks 10 0 100\n" + LOG
    assert deck_cpu.cpu_seconds(text) == pytest.approx(13.0)


@pytest.mark.parametrize("text", [
    "",
    "swing_mv = 484.596\n",
    "ngspice_cpu_ticks 1234 66\n",
    "ngspice_cpu_ticks 12.5 66 100\n",
    "ngspice_cpu_ticks 1234 66 0\n",
    "Total elapsed time (seconds) = 2.006\n",
])
def test_a_missing_or_garbled_report_fails(text):
    with pytest.raises(deck_cpu.MissingReport):
        deck_cpu.cpu_seconds(text)


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert deck_cpu.main() == 0
    assert capsys.readouterr().out.strip() == "cpu_s = 13.000"


def test_main_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert deck_cpu.main() == 1
    assert "cpu_s" not in capsys.readouterr().out
