from pathlib import Path

import pytest

import startup

ROOT = Path(__file__).resolve().parent.parent

PFD = """.subckt pfd vdd vss ref fb up upb dn dnb wide_pulse
XMPIREF ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1
XMPIFB fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1
XMNIFB fb_n fb vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=1.5 nf=1
XMPIDUM dummy fb_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.2 nf=1
XMND1a d1 fb_n d1_s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
XMND1b d1_s0 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
.ends
"""


def test_input_load_keeps_the_input_stage_and_its_gate_load():
    lines = startup.input_load(PFD).splitlines()
    assert lines[0] == ".subckt fb_load vdd vss in"
    assert lines[-1] == ".ends fb_load"
    body = {line.split()[0]: line.split()[1:5] for line in lines[1:-1]}
    assert body == {
        "XMPIFB": ["fb_n", "in", "vdd", "vdd"],
        "XMNIFB": ["fb_n", "in", "vss", "vss"],
        "XMPIDUM_load": ["vdd", "fb_n", "vdd", "vdd"],
        "XMND1a_load": ["vss", "fb_n", "vss", "vss"],
    }
    assert "W=1.5" in next(line for line in lines if line.startswith("XMNIFB"))


def test_input_load_of_the_other_input():
    names = [line.split()[0] for line in startup.input_load(PFD, pin="ref", name="ref_load").splitlines()[1:-1]]
    assert names == ["XMPIREF"]


@pytest.mark.parametrize("netlist, cell, pin", [
    (PFD, "cp", "fb"),
    (PFD, "pfd", "clk"),
    (PFD.replace(" fb vdd vdd", " other vdd vdd").replace(" fb vss vss", " other vss vss"), "pfd", "fb"),
    (PFD.replace("XMPIFB fb_n fb vdd vdd", "XMPIFB fb_n fb vdd nwell"), "pfd", "fb"),
])
def test_input_load_refuses_what_it_cannot_copy(netlist, cell, pin):
    with pytest.raises(ValueError):
        startup.input_load(netlist, cell=cell, pin=pin)


def test_input_load_of_the_drawn_pfd():
    path = ROOT / "build" / "netlist" / "pfd.spice"
    if not path.is_file():
        pytest.fail("no pfd netlist in build/netlist: run make netlist first")
    lines = startup.input_load(path.read_text()).splitlines()
    assert sum(" in " in line for line in lines[1:-1]) == 2
    assert len(lines) > 4


def test_deck_runs_from_pd_release_without_a_kick():
    deck = startup.startup_deck(header="h.spice", cells="c.spice", fb_load=startup.input_load(PFD), band=15,
                                vtune=1.31, run=450e-9, filtered=["xvco.flt_vg"], raw="b15.raw")
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert not any(line.lower().startswith(("i", ".ic")) for line in lines)
    assert "vtune vtune 0 pwl(0 0 2.000e-08 1.3100)" in lines
    assert any(line.startswith("vpd pd 0 pwl(") and line.endswith(" 0)") for line in lines)
    assert "xpfdfb vdd 0 fb fb_load" in lines and ".subckt fb_load vdd vss in" in lines
    saved = next(line for line in lines if line.startswith(".save")).split()[1:]
    written = next(line for line in lines if line.startswith("write")).split()[2:]
    assert saved == written and "v(xvco.flt_vg)" in saved
    assert any(line.startswith("xbias vdd 0 pd ") and line.split()[-2] == "pchg" for line in lines)
