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


AMP = """* extracted
.subckt amp a b t vss
X0 t a vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.15
X1 a m1 vss sky130_fd_pr__res_high_po_0p35 l=250
X2 m2 m1 vss sky130_fd_pr__res_high_po_0p35 l=250
X3 m2 b vss sky130_fd_pr__res_high_po_0p35 l=250
X4 vss vss vss sky130_fd_pr__res_high_po_0p35 l=250
X5 t b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 t b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 m1 vss 4e-15
C1 m2 t 2e-15
C2 m1 m2 1e-15
C3 t b 5e-15
.ends amp
"""


def test_resistor_chains_and_mim_units_merge():
    text, _, _, _ = lean_netlist.lean(AMP)
    lines = text.split("\n")
    resistors = [line for line in lines if "res_high_po" in line]
    # three units in series through m1 and m2 into one; the dummy with both ends on vss goes
    assert len(resistors) == 1 and " l=750" in resistors[0]
    assert sorted(resistors[0].split()[1:3]) == ["a", "b"]
    mims = [line for line in lines if "cap_mim" in line]
    assert len(mims) == 1 and "m=2 mult=2" in mims[0]
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in lines if line.startswith("C")}
    # a chain node's capacitors split between the chain's ends; one inside the chain goes
    assert caps[("a", "vss")] == pytest.approx(2e-15) and caps[("b", "vss")] == pytest.approx(2e-15)
    assert caps[("a", "t")] == pytest.approx(1e-15) and caps[("b", "t")] == pytest.approx(6e-15)
    assert "m1" not in text and "m2" not in text


def test_long_chains_keep_pieces_of_1000_um():
    units = "\n".join(f"X{k + 10} n{k} n{k + 1} vss sky130_fd_pr__res_high_po_0p35 l=250" for k in range(6))
    text = AMP.replace("X4 vss vss vss", units + "\nX4 vss vss vss").replace(".subckt amp a b t vss",
                                                                             ".subckt amp a b t vss n0 n6")
    pieces = sorted(line for line in lean_netlist.lean(text)[0].split("\n") if " n" in line and "res_" in line)
    assert [p.split()[-1] for p in pieces] == ["l=1000", "l=500"]
