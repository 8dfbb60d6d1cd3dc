import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import lean_netlist  # noqa: E402

CORE = """* extracted
.subckt core rf g n vdd vss
X0 rf g n vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.9 ps=6.6 w=4 l=0.15
X1 n g rf vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.0 as=0.7 ps=5.0 w=4 l=0.15
X2 n n n vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.15
X3 g n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
C0 rf n 1.8e-14
.ends core
"""


def test_fingers_merge_with_their_junctions():
    text, before, after, dropped = lean_netlist.lean(CORE)
    assert (before, after, dropped) == (4, 2, 1)
    switch = next(line for line in text.split("\n") if "nfet" in line)
    # X1's drain is on n, so its as and ps join the rf side and its ad and pd the n side
    assert switch.split()[1:4] == ["n", "g", "rf"]
    assert "w=8 " in switch and "nf=2 " in switch
    assert "ad=1.4 " in switch and "as=1.3 " in switch and "pd=10.6 " in switch and "ps=9.3" in switch
    assert "C0 rf n 1.8e-14" in text


def test_junctions_with_a_scale_suffix():
    text = CORE.replace("as=0.3 ps=2.6", "as=0.3 ps=1.9206k")
    assert "ps=1920.6" in lean_netlist.lean(text)[0]


def test_unlike_lengths_stay_apart():
    text = CORE.replace("X1 n g rf vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.0 as=0.7 ps=5.0 w=4 l=0.15",
                        "X1 n g rf vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.0 as=0.7 ps=5.0 w=4 l=0.3")
    assert lean_netlist.lean(text)[2] == 3


@pytest.mark.parametrize("broken", [
    CORE.replace("w=1 l=0.15", "w=1u l=0.15"),
    CORE.replace(" ps=2.6", ""),
    CORE.replace("X3 g n vdd vdd", "X3 g n vdd"),
    "* nothing here\n",
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(lean_netlist.NetlistError):
        lean_netlist.lean(broken)


def test_merged_devices_take_schematic_names():
    schematic = """.subckt core rf g n vdd vss
xsw n g rf vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
xa g n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xb g n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
"""
    names = lean_netlist.schematic_names(schematic)
    text, _, _, _ = lean_netlist.lean(CORE, names)
    lines = [line for line in text.split("\n") if line[:1] in "Xx"]
    assert lines[0].startswith("xsw n g rf vss ")
    # two schematic devices on the same terminals: no name is guessed
    assert lines[1].startswith("X1 g n vdd vdd ")
