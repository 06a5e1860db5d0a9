import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* core
.subckt core vdd vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=10 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=1 ps=4 w=10 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1e-15
.ends core
"""


def test_fingers_of_one_device_merge_with_their_areas_kept():
    text, before, after = merge_fingers.merge(NETLIST)
    assert (before, after) == (3, 2)
    merged = [line for line in text.splitlines() if line.startswith("X0 ")]
    assert len(merged) == 1
    words = dict(word.split("=") for word in merged[0].split()[6:])
    # X1 is turned so that its as (1) joins X0's ad (1) and its ad (5) joins X0's as (3)
    assert float(words["ad"]) == pytest.approx(1.0)
    assert float(words["as"]) == pytest.approx(4.0)
    assert float(words["ps"]) == pytest.approx(10.0)
    assert words["m"] == "2" and words["mult"] == "2" and words["w"] == "10"
    assert "X1 " not in text and "X2 a g b" in text
    assert "X3 a b sky130_fd_pr__cap_mim_m3_1" in text and "C0 a vss 1e-15" in text


def test_a_different_width_stays_apart():
    text, _, _ = merge_fingers.merge(NETLIST)
    assert "w=5 l=0.15 mult=1 m=1" in text


def test_garbled_or_empty_netlists_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("ad=1 pd=4 as=3", "ad=x pd=4 as=3"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("* nothing\n.subckt core a\n.ends\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("w=5 l=0.15", "w=5 l=0.15 m=2"))
