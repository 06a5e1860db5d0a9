import re
from pathlib import Path

import pytest

from biascell import OUTPUTS, bias_cell, ideal_bias_sources, spice_lines

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"outbuf": (6,), "vco": (9,)}


def bias_inputs():
    """Positions of every cell's bias inputs, from the netlists that make netlist writes."""
    ports = {}
    for path in sorted((ROOT / "build" / "netlist").glob("*.spice")):
        match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", path.read_text(), re.MULTILINE)
        if match and match.group(1) != "bias":
            pins = match.group(2).split()
            positions = tuple(index for index, pin in enumerate(pins) if pin == "ib" or pin.startswith("ib_"))
            if positions:
                ports[match.group(1)] = positions
    return ports


def test_flags_ideal_source_on_bias_input():
    deck = "xdut vdd vss inp inn outp outn ib outbuf\niib 0 ib 20u\n"
    found = ideal_bias_sources(deck, PORTS)
    assert len(found) == 1
    assert found[0][0] == "iib 0 ib 20u"


def test_flags_source_in_python_string():
    text = ('    lines += ["Iib_vco 0 ib_vco 20u",\n'
            '              "Xvco vdd vss vtune b3 b2 b1 b0 outp outn ib_vco pchg vco",\n')
    assert [line for line, _ in ideal_bias_sources(text, PORTS)] == ["Iib_vco 0 ib_vco 20u"]


def test_bias_cell_passes():
    deck = "\n".join(bias_cell({"ib_ob": "ib"}) + ["xdut vdd vss inp inn outp outn ib outbuf"])
    assert ideal_bias_sources(deck, PORTS) == []


def test_source_elsewhere_passes():
    deck = "xdut vdd vss inp inn outp outn ib outbuf\nikick 0 outp pulse(0 3m 0.1n 20p 20p 200p)\n"
    assert ideal_bias_sources(deck, PORTS) == []


def test_control_lines_are_not_sources():
    deck = "xdut vdd vss inp inn outp outn ib outbuf\nif ib < 1\n"
    assert ideal_bias_sources(deck, PORTS) == []


def test_bias_cell_outputs_in_order():
    lines = bias_cell({"ib_cp": "icp", "ib_vco": "iv"}, pchg="p")
    words = lines[0].split()
    assert words[4] == "iv" and words[8] == "icp" and words[-2] == "p" and words[-1] == "bias"
    assert len(words) == 1 + 3 + len(OUTPUTS) + 2
    assert len(lines) == 1 + len(OUTPUTS) - 2


def test_bias_cell_refuses_unknown_output():
    with pytest.raises(ValueError):
        bias_cell({"ib_pll": "x"})


def test_spice_lines_strip_quotes():
    assert spice_lines('        f"xvco{k} vdd{k} 0 ibv{k} vco",') == ["xvco{k} vdd{k} 0 ibv{k} vco"]


def test_no_bench_feeds_a_bias_input_from_an_ideal_source():
    ports = bias_inputs()
    if not ports:
        pytest.fail("no cell netlists in build/netlist: run make netlist first")
    files = sorted(list((ROOT / "benches").glob("*.py")) + list((ROOT / "benches").glob("*.sp"))
                   + list((ROOT / "scripts").glob("*.py")) + list((ROOT / "model").glob("*.py")))
    print(f"scanning {len(files)} bench and script files for ideal sources on {sorted(ports)}")
    found = {path.name: ideal_bias_sources(path.read_text(), ports) for path in files}
    found = {name: items for name, items in found.items() if items}
    assert found == {}
