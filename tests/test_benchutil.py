import re
import tomllib

import numpy as np
import pytest

import benchutil


def test_cpu_seconds_grows_with_work():
    before = benchutil.cpu_seconds()
    sum(index * index for index in range(300000))
    assert benchutil.cpu_seconds() > before >= 0


def test_vdd_is_read_from_the_header():
    assert benchutil.vdd_of(".lib x tt\n.param vdd = 1.62\n.temp 105\n") == pytest.approx(1.62)
    with pytest.raises(benchutil.MeasureError, match="no vdd"):
        benchutil.vdd_of(".param vddx=1.8\n")


def test_progress_lines_go_to_stderr(capsys):
    progress = benchutil.Progress("model")
    progress("band  3 at mid-rail")
    benchutil.Progress()("bare line")
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "model: band  3 at mid-rail\nbare line\n"


def test_progress_file_is_restarted_and_followed(tmp_path, capsys):
    path = tmp_path / "progress" / "loop_tt.txt"
    path.parent.mkdir()
    path.write_text("an earlier run\n")
    progress = benchutil.Progress("loop tt", path, clock=True)
    progress("target 4.800 GHz")
    progress("reference 150.000 MHz")
    lines = path.read_text().splitlines()
    assert len(lines) == 2
    assert re.fullmatch(r"loop tt +\d+ s: target 4\.800 GHz", lines[0])
    assert capsys.readouterr().err.splitlines() == lines


def test_local_line_on_a_straight_line():
    centres = np.arange(0.0, 1.85, 0.05)
    values = 4.6e9 + 250e6 * centres
    slope, value = benchutil.local_line(centres, values, 0.9, 0.10, least=3)
    assert slope == pytest.approx(250e6, rel=1e-9)
    assert value == pytest.approx(4.825e9, rel=1e-12)


def test_local_line_refuses_too_few_or_bad_points():
    centres = np.array([0.0, 0.5, 1.0])
    values = np.array([1.0, 2.0, 3.0])
    assert benchutil.local_line(centres, values, 0.25, 0.3)[0] == pytest.approx(2.0)
    with pytest.raises(benchutil.MeasureError, match="fewer than three points"):
        benchutil.local_line(centres, values, 0.25, 0.3, least=3)
    with pytest.raises(benchutil.MeasureError, match="fewer than two points"):
        benchutil.local_line(centres, values, 0.9, 0.05)
    with pytest.raises(benchutil.MeasureError, match="not finite"):
        benchutil.local_line(centres, np.array([1.0, np.nan, 3.0]), 0.5, 0.6)


def test_toml_values_read_back():
    entries = {"name": 'ss "cold"', "vdd": 1.62, "temp": -40, "post": True, "cell": ["bias", "cp"],
               "at": {"vdd": [1.71, 1.89]}}
    text = "\n".join(f"{key} = {benchutil.toml_value(value)}" for key, value in entries.items())
    assert tomllib.loads(text) == entries
    with pytest.raises(TypeError):
        benchutil.toml_value(None)
