import numpy as np
import pytest

import ngspice
from loopdeck import reference_source
from loopmeasure import reference_edges
from measure import crossings

FREF = 149.5e6
PERIOD = 1 / FREF


def test_reference_source_edges_match_the_measured_reference(tmp_path):
    first, step_time, step = 2e-9, 2e-9 + 5.75 * PERIOD, 100e-12
    deck = f"""* reference source
.param vdd=1.8
{reference_source(FREF, first, step_time, step)}
rload refsrc 0 1k
.control
tran 2p {12 * PERIOD:.6e} 0 2p
write ref.raw v(refsrc)
.endc
.end
"""
    ngspice.run(deck, tmp_path, "ref")
    wave = ngspice.read_raw(tmp_path / "ref.raw")
    simulated = crossings(wave["time"], wave["v(refsrc)"], 0.9, "rise")
    expected = reference_edges(FREF, first, 12 * PERIOD, step_time, step)
    expected = expected[expected < wave["time"][-1]]
    assert simulated.size == expected.size
    assert np.allclose(simulated, expected, atol=1e-12)
    # the step moves later edges only, and by the step
    assert simulated[6] - simulated[5] == pytest.approx(PERIOD + step, abs=1e-12)
    assert simulated[5] - simulated[4] == pytest.approx(PERIOD, abs=1e-12)


def test_reference_source_held_low_until_start(tmp_path):
    first, start = 2e-9, 2e-9 + 3.75 * PERIOD
    deck = f"""* reference source held low
.param vdd=1.8
{reference_source(FREF, first, 1.0, 0.0, start)}
rload refsrc 0 1k
.control
tran 2p {8 * PERIOD:.6e} 0 2p
write ref.raw v(refsrc)
.endc
.end
"""
    ngspice.run(deck, tmp_path, "ref")
    wave = ngspice.read_raw(tmp_path / "ref.raw")
    early = wave["time"] < start - 0.4e-9
    assert np.all(wave["v(refsrc)"][early] == 0.0)
    simulated = crossings(wave["time"], wave["v(refsrc)"], 0.9, "rise")
    expected = reference_edges(FREF, first, 8 * PERIOD, 1.0, 0.0)
    expected = expected[(expected > start) & (expected < wave["time"][-1])]
    assert simulated.size == expected.size
    assert np.allclose(simulated, expected, atol=1e-12)
