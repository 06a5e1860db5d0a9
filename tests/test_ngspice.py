import re
import sys

import numpy as np
import pytest

import ngspice

LINE = re.compile(r"simulated (\d+) of 600 us")
RC_DECK = """* rc low-pass
v1 in 0 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1n
.options method=trap
.save v(out)
.control
tran 1n 600u 0 1n
write rc.raw v(out)
.endc
.end
"""


def test_transient_stop_is_read_from_the_deck():
    assert ngspice.transient_stop(".control\ntran 2.000e-12 2.1600e-06 0 2.000e-12\n.endc\n") == 2.16e-6
    assert ngspice.transient_stop(".tran {0.02/fin} 160n\n") == pytest.approx(160e-9)
    assert ngspice.transient_stop("* no analysis\n.op\n") is None
    assert ngspice.transient_stop(".tran 1p {tstop}\n") is None


def test_simulated_time_is_given_in_the_stop_time_unit():
    assert ngspice.simulated_text(0.85e-6, 2.16e-6) == "simulated 0.85 of 2.16 us"
    assert ngspice.simulated_text(151e-9, 300e-9) == "simulated 151 of 300 ns"
    assert ngspice.simulated_text(4.2e-9, 20e-9) == "simulated 4.2 of 20.0 ns"


def test_reference_values_give_tenths_and_leave_the_log(tmp_path):
    # A stand-in for ngspice that prints reference values as ngspice 45 does, one split over two writes
    script = (
        "import sys, time\n"
        "out = sys.stdout\n"
        "out.write('Circuit: * loop\\n'); out.flush()\n"
        "for value in (0.5e-9, 3.2e-9, 3.9e-9, 9.6e-9, 19.7e-9):\n"
        "    text = f' Reference value :  {value:.5e}\\r'\n"
        "    out.write(text[:12]); out.flush(); time.sleep(0.01)\n"
        "    out.write(text[12:]); out.flush()\n"
        "out.write('\\nNo. of Data Rows : 2001\\n')\n"
    )
    lines = []
    with open(tmp_path / "run.log", "wb") as log:
        code = ngspice.watched_run([sys.executable, "-c", script], tmp_path, log, 20e-9, lines.append)
    assert code == 0
    assert lines == ["simulated 3.2 of 20.0 ns", "simulated 9.6 of 20.0 ns", "simulated 19.7 of 20.0 ns"]
    assert (tmp_path / "run.log").read_text() == "Circuit: * loop\n\nNo. of Data Rows : 2001\n"


def test_watched_run_matches_a_plain_run(tmp_path):
    plain = ngspice.run(RC_DECK, tmp_path / "plain", "rc")
    lines = []
    watched = ngspice.run(RC_DECK, tmp_path / "watched", "rc", progress=lines.append)
    assert watched == plain
    assert "Reference value" not in watched
    assert "norefvalue" not in (tmp_path / "watched" / ".spiceinit").read_text()
    simulated = [float(LINE.fullmatch(line).group(1)) for line in lines]
    assert len(simulated) <= 9 and simulated == sorted(simulated)
    first, second = (ngspice.read_raw(tmp_path / folder / "rc.raw") for folder in ("plain", "watched"))
    assert first.keys() == second.keys()
    for name in first:
        assert np.array_equal(first[name], second[name])
