import pytest

from sg13layout.netlist import NetlistError, Subcircuit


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
