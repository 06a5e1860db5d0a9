"""Wire loads between cells"""
import re
from pathlib import Path

import pytest

import miller

ROOT = Path(__file__).resolve().parent.parent
WIRES = ROOT / "spice" / "wire_loads.spice"
CORE = ROOT / "spice" / "pll_core.spice"
UNITS = {"f": 1e-15, "p": 1e-12}


def subcircuits(text):
    """Ports and capacitors of each subcircuit, capacitors as (node, node, farad)."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "caps": []}
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name and words[0][0] in "cC":
            match = re.fullmatch(r"([0-9.]+)([fp])", words[3])
            if not match:
                raise ValueError(f"unread capacitor value in {line!r}")
            cells[name]["caps"].append((words[1], words[2], float(match.group(1)) * UNITS[match.group(2)]))
    return cells


def instances(text):
    """Subcircuit instances as name to node list."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found[words[-1]] = found.get(words[-1], []) + [words[1:-1]]
    return found


def load_to_ground(cell, node):
    return sum(value for a, b, value in cell["caps"] if {a, b} == {node, "0"})


def coupling(cell, a, b):
    return sum(value for x, y, value in cell["caps"] if {x, y} == {a, b})


def test_every_load_has_its_ports_and_positive_capacitors():
    cells = subcircuits(WIRES.read_text())
    assert {name: cell["ports"] for name, cell in cells.items()} == {
        "wire_tank": ["a", "b"], "wire_mil": ["a", "b"], "wire_cml": ["a", "b"],
        "wire_clk": ["a"], "wire_fb": ["a"]}
    assert all(value > 0 for cell in cells.values() for _, _, value in cell["caps"])


def test_loads_have_their_estimated_values():
    cells = subcircuits(WIRES.read_text())
    for name, ground, between in (("wire_tank", 13.5e-15, 4.5e-15), ("wire_mil", 9e-15, 3e-15),
                                  ("wire_cml", 3.4e-15, 0.8e-15)):
        for node in ("a", "b"):
            assert load_to_ground(cells[name], node) == pytest.approx(ground, rel=0.01)
        assert coupling(cells[name], "a", "b") == pytest.approx(between, rel=0.01)
    assert load_to_ground(cells["wire_clk"], "a") == pytest.approx(3.4e-15, rel=0.01)
    assert load_to_ground(cells["wire_fb"], "a") == pytest.approx(17e-15, rel=0.01)


def test_capacitor_reader_rejects_a_value_without_its_unit():
    with pytest.raises(ValueError):
        subcircuits(".subckt w a\nca a 0 9\n.ends\n")


def test_core_includes_the_loads_and_places_each_on_its_nets():
    text = CORE.read_text()
    assert re.search(r"^\.include\s+wire_loads\.spice\s*$", text, re.MULTILINE)
    placed = instances(text)
    assert placed["wire_tank"] == [["vco_p", "vco_n"]]
    assert placed["wire_mil"] == [["mil_p", "mil_n"]]
    assert placed["wire_cml"] == [["cml_p", "cml_n"]]
    assert placed["wire_clk"] == [["clk_hs"]]
    assert placed["wire_fb"] == [["fb"]]


def test_miller_decks_load_the_tank_miller_and_cml_nets():
    probe = miller.probe_deck("* header", "* cells", 3, 4.5e9, 0.3, 36e-9, 30, "p.raw")
    tank = miller.tank_deck("* header", miller_core_stub(), 3, "t.txt")
    for deck in (probe, tank):
        assert f".include {WIRES}" in deck
    placed = instances(probe)
    assert placed["wire_tank"] == [["lop", "lon"]]
    assert placed["wire_mil"] == [["outp", "outn"]]
    assert placed["wire_cml"] == [["dp", "dn"]]
    assert placed["wire_clk"] == [["clk_hs"]]
    assert instances(tank)["wire_mil"] == [["outp", "outn"]]


def test_band_deck_loads_the_oscillator_and_miller_nets():
    deck, _, _ = miller.plateau_deck("* header", "* cells", 1.8)
    placed = instances(deck)
    assert f".include {WIRES}" in deck
    assert placed["wire_tank"] == [["outp", "outn"]]
    assert placed["wire_mil"] == [["milp", "miln"]]


def miller_core_stub():
    return (".subckt miller_core vdd vss lop lon outp outn trim2 trim1 trim0 ib pchg\n"
            "XMR1 xa rfp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=8\n.ends\n")
