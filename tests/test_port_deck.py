import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cal_run  # noqa: E402
import deck  # noqa: E402


def elements(lines):
    return {line.split()[0]: line.split()[1:] for line in lines if line.strip() and not line.startswith(("*", "."))}


def test_port_reaches_rf_in_through_the_block_and_the_bond():
    parts = elements(deck.rf_port([(2e-3, 1.01e9)]))
    assert parts["cblock"][:2] == ["port", "rf_board"]
    assert parts["rbond_rf"] == ["rf_board", "rf_bond", str(deck.BOND_OHM)]
    assert parts["lbond_rf"][:2] == ["rf_bond", "rf_in"] and float(parts["lbond_rf"][2]) == deck.RF_BOND_H
    assert parts["cpad"][:2] == ["rf_in", "vss"] and float(parts["cpad"][2]) == deck.PAD_F


def test_trim_pins_are_driven_only_by_the_drivers():
    lines = cal_run.logic_lines("logic.so", 13, trim="trim_logic") + deck.trim_drivers("trim_logic")
    bridge = next(line for line in lines if line.startswith("acal_out"))
    assert not {f"t{bit}" for bit in range(5)} & set(bridge.replace("[", " ").replace("]", " ").split())
    drivers = {name: pins for name, pins in elements(lines).items() if name.startswith("xtrim")}
    assert sorted(pins[1] for pins in drivers.values()) == [f"t{bit}" for bit in range(5)]
    assert all(pins[0] == f"trim_logic{pins[1][1]}" and pins[2:] == ["vdd", "vss", "trim_driver"]
               for pins in drivers.values())


def test_top_level_brings_the_trim_driver_once(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    assert deck.top_level(netlist).lower().count(".subckt trim_driver ") == 1
    netlist.write_text(".subckt trim_driver in out vdd vss\n.ends trim_driver\n")
    assert ".subckt trim_driver " not in deck.top_level(netlist).lower()
