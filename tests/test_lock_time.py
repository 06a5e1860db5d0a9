"""Lock-time sweep and its summary"""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import lock_time  # noqa: E402
from model.plant import PlantError  # noqa: E402
from test_plant import plant_params  # noqa: E402


def result(fref_mhz, lock_time_s, cal_fail=False):
    return {"kind": "grid", "fref_hz": fref_mhz * 1e6, "count_phase": 0.0, "lock_time_s": lock_time_s,
            "early_lock": False, "band": 8, "trim": 3, "cal_fail": cal_fail, "divider_fail": False}


def test_worst_is_the_longest_in_either_order():
    short, long = result(147.0, 12e-6), result(150.0, 15e-6)
    for order in ([short, long], [long, short]):
        summary = lock_time.summarise(order)
        assert summary["worst_lock_time_s"] == 15e-6
        assert summary["worst_case"]["fref_hz"] == 150e6
        assert summary["failed"] == []


def test_unlocked_and_failed_cases_are_listed():
    summary = lock_time.summarise([result(147.0, 12e-6), result(148.0, None), result(149.0, 13e-6, cal_fail=True)])
    assert [case["fref_hz"] for case in summary["failed"]] == [148e6, 149e6]
    assert summary["worst_lock_time_s"] == 13e-6


def test_early_locks_are_counted():
    early = dict(result(150.0, 14e-6), early_lock=True)
    assert lock_time.summarise([result(147.0, 12e-6), early])["early_locks"] == 1


def test_nothing_locked_has_no_worst():
    summary = lock_time.summarise([result(148.0, None)])
    assert summary["worst_lock_time_s"] is None and len(summary["failed"]) == 1


def test_sweep_covers_the_range_and_the_edges():
    cases = lock_time.sweep_cases(plant_params())
    grid = sorted({case["fref_hz"] for case in cases if case["kind"] == "grid"})
    print(f"sweep: {len(cases)} cases, {len(grid)} grid points")
    assert grid[0] == pytest.approx(146.9e6) and grid[-1] == pytest.approx(153.1e6)
    assert len(grid) == 63
    assert max(b - a for a, b in zip(grid, grid[1:])) <= 0.1e6 + 1
    assert all(146.9e6 <= case["fref_hz"] <= 153.1e6 for case in cases)
    assert any(case["kind"].startswith("band") for case in cases)
    assert any(case["kind"].startswith("trim") for case in cases)
    phases = {case["count_phase"] for case in cases}
    assert len(phases) >= 3


def test_plant_file_is_read_plain_or_nested(tmp_path):
    plain = tmp_path / "plain.json"
    nested = tmp_path / "nested.json"
    plain.write_text(json.dumps(plant_params()))
    nested.write_text(json.dumps({"corner": "tt", "plant": plant_params()}))
    assert lock_time.load_plant(plain)["fref_hz"] == 150e6
    assert lock_time.load_plant(nested)["fref_hz"] == 150e6


def test_garbled_plant_file_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text("{ not json")
    with pytest.raises(lock_time.LockTimeError):
        lock_time.load_plant(broken)
    missing = tmp_path / "missing.json"
    params = plant_params()
    del params["kvco_hz_per_v"]
    missing.write_text(json.dumps(params))
    with pytest.raises(PlantError):
        lock_time.load_plant(missing)


def test_missing_plant_file_exits_non_zero(tmp_path):
    assert lock_time.main([str(tmp_path / "none.json"), "--out", str(tmp_path / "out.json")]) == 2
    assert not (tmp_path / "out.json").exists()


def test_trace_reader(tmp_path):
    import plot_coldstart

    good = tmp_path / "trace.csv"
    good.write_text("time_s,band,trim,f_osc_hz,vtune_v\n0,8,3,4.8e9,0.9\n1e-6,7,2,4.79e9,0.95\n")
    trace = plot_coldstart.read_trace(good)
    assert trace["band"] == [8.0, 7.0] and trace["f_osc_hz"][1] == 4.79e9
    bad = tmp_path / "bad.csv"
    bad.write_text("time_s,band,trim\n0,8,3\n")
    with pytest.raises(ValueError):
        plot_coldstart.read_trace(bad)
