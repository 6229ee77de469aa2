from pathlib import Path

import pytest

from sg13layout import capacitor_array, mirror, pair, resistor_array
from sg13layout.catalogue import CELLS
from sg13layout.netlist import NetlistError, Subcircuit

CELLS_FOLDER = Path(__file__).resolve().parents[1] / "cells"
MODULES = {"pair": pair, "mirror": mirror, "resistor_array": resistor_array, "capacitor_array": capacitor_array}


def test_devices_are_numbered_in_drawing_order():
    subcircuit = Subcircuit("pair_test", ["CA", "CB", "GND"])
    subcircuit.device("Q", ["GND"] * 4, "npn13G2", Nx=1)
    subcircuit.device("Q", ["CA", "B", "E", "GND"], "npn13G2", Nx=1)
    assert subcircuit.text("generated").splitlines() == [
        "* generated",
        ".subckt pair_test CA CB GND",
        "XQ1 GND GND GND GND npn13G2 Nx=1",
        "XQ2 CA B E GND npn13G2 Nx=1",
        ".ends pair_test",
    ]


def test_multiplier_is_refused():
    subcircuit = Subcircuit("mirror_test", ["IN", "OUT", "GND"])
    with pytest.raises(NetlistError, match="no m="):
        subcircuit.device("M", ["OUT", "IN", "GND", "GND"], "sg13_lv_nmos", w="1u", l="1u", m=2)


def test_repeated_port_is_refused():
    with pytest.raises(NetlistError, match="repeated port"):
        Subcircuit("mirror_test", ["IN", "IN", "GND"])


def test_block_writes_each_subcircuit_once_before_its_user():
    pair = Subcircuit("pair_test", ["C", "B", "E"])
    pair.device("Q", ["C", "B", "E", "GND"], "npn13G2", Nx=1)
    block = Subcircuit("block_test", ["OUT", "IN"])
    block.instance("P", ["OUT", "IN", "0"], pair)
    block.instance("P", ["OUT", "IN", "1"], pair)
    text = block.text("generated")
    assert text.startswith("* generated\n.subckt pair_test C B E\n")
    assert text.count(".subckt pair_test") == 1
    assert text.index(".ends pair_test") < text.index(".subckt block_test")
    assert "XP1 OUT IN 0 pair_test\nXP2 OUT IN 1 pair_test\n.ends block_test\n" in text


def test_block_refuses_a_wrong_port_count_and_a_name_clash():
    pair = Subcircuit("pair_test", ["C", "B", "E"])
    block = Subcircuit("block_test", ["OUT"])
    with pytest.raises(NetlistError, match="has 3 ports, got 2 nodes"):
        block.instance("P", ["OUT", "IN"], pair)
    block.instance("P", ["OUT", "IN", "0"], pair)
    with pytest.raises(NetlistError, match="two different subcircuits named pair_test"):
        block.instance("P", ["OUT", "IN", "0"], Subcircuit("pair_test", ["C", "B", "E"]))


@pytest.mark.parametrize("name", [name for name, (kind, _) in CELLS.items() if kind in MODULES])
def test_netlist_without_layout_equals_the_committed_schematic(name):
    kind, parameters = CELLS[name]
    # The current only widens metal, so the netlist takes no current
    parameters = {key: value for key, value in parameters.items() if key != "current_ma"}
    committed = (CELLS_FOLDER / f"{name}.spice").read_text()
    assert MODULES[kind].netlist(name, **parameters).text() == committed.split("\n", 1)[1]
