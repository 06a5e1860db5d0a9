import numpy as np
import pytest

from measure import crossings, mean_frequency
from ngspice import SimulationError, read_raw


def sine(frequency, stop=20e-9, step=5e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_rising_crossings_of_a_known_sine():
    time, signal = sine(1e9, phase=-np.pi / 2)
    edges = crossings(time, signal, 0.0, "rise")
    assert np.allclose(edges, 0.25e-9 + 1e-9 * np.arange(edges.size), atol=1e-13)


def test_falling_edges_are_half_a_period_away():
    time, signal = sine(1e9, phase=-np.pi / 2)
    rise = crossings(time, signal, 0.0, "rise")
    fall = crossings(time, signal, 0.0, "fall")
    assert np.allclose(fall[: rise.size] - rise[: fall.size], 0.5e-9, atol=1e-13)


def test_level_shifts_the_crossing():
    time = np.linspace(0, 1e-9, 101)
    ramp = time / 1e-9
    assert crossings(time, ramp, 0.25)[0] == pytest.approx(0.25e-9)


def test_mean_frequency_tells_one_from_two_gigahertz():
    assert mean_frequency(*sine(1e9)) == pytest.approx(1e9, rel=1e-6)
    assert mean_frequency(*sine(2e9)) == pytest.approx(2e9, rel=1e-6)


def test_mean_frequency_window():
    time, signal = sine(1e9, stop=40e-9)
    assert mean_frequency(time, signal, start=10e-9, stop=30e-9) == pytest.approx(1e9, rel=1e-6)


def test_flat_signal_has_no_frequency():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        mean_frequency(time, np.ones_like(time))


def test_unequal_arrays_are_refused():
    with pytest.raises(ValueError):
        crossings(np.arange(10.0), np.arange(9.0))
    with pytest.raises(ValueError):
        crossings(np.arange(10.0), np.arange(10.0), edge="both")


def write_raw(path, names, table, truncate=0):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    blob = ("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes()
    path.write_bytes(blob[: len(blob) - truncate] if truncate else blob)


def test_raw_file_reads_back(tmp_path):
    table = np.array([[0.0, 1.0, -1.0], [1e-9, 2.0, -2.0], [2e-9, 3.0, -3.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(B)"], table)
    wave = read_raw(tmp_path / "a.raw")
    assert list(wave) == ["time", "v(a)", "v(b)"]
    assert np.array_equal(wave["v(b)"], [-1.0, -2.0, -3.0])


def test_truncated_raw_file_fails(tmp_path):
    table = np.zeros((4, 2))
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], table, truncate=8)
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "a.raw")


def test_garbled_raw_header_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n" + bytes(48))
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "a.raw")
