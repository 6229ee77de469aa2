# Tests of the resistor network solver and the reader of extracted netlists
import pytest

from conftest import ROOT
from sg13layout.extraction import ExtractionError, Network, read

BRIDGE = ROOT / "tests" / "cases" / "extracted_bridge.spice"


def network(*resistors):
    result = Network()
    for first, second, ohms in resistors:
        result.add(first, second, ohms)
    return result


def bridge(r1, r2, r3, r4, r5):
    """Ohms of a bridge between a and b: r1 a-c, r2 c-b, r3 a-d, r4 d-b, r5 c-d."""
    numerator = r1 * r3 * (r2 + r4) + r2 * r4 * (r1 + r3) + r5 * (r1 + r2) * (r3 + r4)
    return numerator / ((r1 + r3) * (r2 + r4) + r5 * (r1 + r2 + r3 + r4))


def test_series_and_parallel():
    assert network(("a", "c", 10.0), ("c", "b", 5.0)).resistance("a", "b") == pytest.approx(15.0)
    assert network(("a", "b", 10.0), ("a", "b", 40.0)).resistance("a", "b") == pytest.approx(8.0)
    # A stub hanging off the path carries no current
    stub = network(("a", "c", 1.0), ("c", "b", 2.0), ("c", "d", 100.0))
    assert stub.resistance("a", "b") == pytest.approx(3.0)
    assert stub.resistance("b", "a") == pytest.approx(3.0)


def test_balanced_bridge_ignores_its_middle_resistor():
    for middle in (0.5, 5.0, 500.0):
        balanced = network(("a", "c", 1.0), ("c", "b", 2.0), ("a", "d", 2.0), ("d", "b", 4.0), ("c", "d", middle))
        # (1 + 2) in parallel with (2 + 4)
        assert balanced.resistance("a", "b") == pytest.approx(2.0)


@pytest.mark.parametrize("values", [(1, 3, 2, 4, 5), (4, 2, 3, 1, 5), (10, 1, 1, 10, 0.1)])
def test_unbalanced_bridge(values):
    r1, r2, r3, r4, r5 = values
    # The formula's ends: r5 open gives two branches in parallel, r5 shorted two pairs in series
    assert bridge(r1, r2, r3, r4, 1e12) == pytest.approx((r1 + r2) * (r3 + r4) / (r1 + r2 + r3 + r4))
    assert bridge(r1, r2, r3, r4, 0) == pytest.approx(r1 * r3 / (r1 + r3) + r2 * r4 / (r2 + r4))
    solved = network(("a", "c", r1), ("c", "b", r2), ("a", "d", r3), ("d", "b", r4), ("c", "d", r5))
    assert solved.resistance("a", "b") == pytest.approx(bridge(*values))
    assert solved.resistance("b", "a") == pytest.approx(bridge(*values))


def test_a_zero_ohm_resistor_joins_two_nodes():
    shorted = network(("a", "c", 3.0), ("c", "d", 0.0), ("d", "b", 4.0), ("c", "b", 4.0))
    assert shorted.resistance("a", "b") == pytest.approx(5.0)
    assert shorted.resistance("c", "d") == 0.0


def test_node_that_does_not_exist_fails():
    with pytest.raises(ExtractionError, match="node x is on no resistor"):
        network(("a", "b", 1.0)).resistance("a", "x")


def test_nodes_not_joined_by_resistors_fail():
    with pytest.raises(ExtractionError, match="nodes a and d are not joined by resistors"):
        network(("a", "b", 1.0), ("c", "d", 1.0)).resistance("a", "d")


@pytest.mark.parametrize("ohms", [-1.0, float("nan"), float("inf"), "5", True])
def test_a_resistance_that_is_no_number_of_ohms_fails(ohms):
    with pytest.raises(ExtractionError, match="is no resistance in ohm"):
        Network().add("a", "b", ohms)


# Extracted netlists

def test_hand_netlist_reads_ports_devices_and_pieces():
    extracted = read(BRIDGE)
    assert (extracted.name, extracted.ports) == ("bridge", ["IN", "OUT", "GND"])
    assert [(name, model) for name, model, _ in extracted.devices] == [("X0", "rppd"), ("X1", "npn13g2"),
                                                                       ("X2", "rppd")]
    assert extracted.nodes_of("OUT") == ["OUT", "OUT__label1xn0", "OUT__label1xn1", "OUT__label1xt0"]
    assert extracted.device_nodes("OUT", "rppd") == ["OUT__label1xt0"]
    assert extracted.device_nodes("OUT", "npn13g2") == ["OUT"]
    assert extracted.device_nodes("E", "rppd") == ["e__emitter1xt0"]


def test_hand_netlist_solves_the_bridge_and_the_suffixed_value():
    extracted = read(BRIDGE)
    # Nodal analysis by hand: 170/71 ohm
    assert extracted.resistance("OUT", "OUT__label1xt0") == pytest.approx(170 / 71)
    assert extracted.resistance("e", "e__emitter1xn0") == pytest.approx(2500.0)


def test_resistors_to_ground_node_are_no_wiring():
    extracted = read(BRIDGE)
    assert "mid" in extracted.all_nodes and "mid" not in extracted.network.nodes
    with pytest.raises(ExtractionError, match="nodes mid and OUT are not joined by resistors .Magic left mid lumped"):
        extracted.resistance("mid", "OUT")


def test_extracted_node_that_does_not_exist_fails():
    with pytest.raises(ExtractionError, match="no node OUT__label9xt0 in subcircuit bridge"):
        read(BRIDGE).resistance("OUT", "OUT__label9xt0")


def test_extracted_nodes_not_joined_fail():
    with pytest.raises(ExtractionError, match="nodes OUT and e are not joined by resistors"):
        read(BRIDGE).resistance("OUT", "e")


def test_a_lumped_net_fails():
    with pytest.raises(ExtractionError, match="Magic left IN lumped"):
        read(BRIDGE).resistance("IN", "OUT")
    with pytest.raises(ExtractionError, match="node IN given twice"):
        read(BRIDGE).resistance("IN", "IN")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read the extracted netlist .*nokit.spice"):
        read(tmp_path / "nokit.spice")


@pytest.mark.parametrize("old, new, words", [
    ("Rw3 OUT__label1xn1 OUT__label1xt0 4\n", "Rw3 OUT__label1xn1 OUT__label1xt0\n",
     "line 10: a resistor card needs two nodes and a value"),
    ("Rw3 OUT__label1xn1 OUT__label1xt0 4\n", "Rw3 OUT__label1xn1 OUT__label1xt0 four\n",
     "line 10: 'four' is no resistance in ohm"),
    ("Rw3 OUT__label1xn1 OUT__label1xt0 4\n", "Rw3 OUT__label1xn1 OUT__label1xt0 -4\n",
     "line 10: '-4' is no resistance in ohm"),
    ("Cw0 OUT GND 1.5f\n", "Cw0 OUT GND\n", "line 14: a capacitor card needs two nodes and a value"),
    ("Cw0 OUT GND 1.5f\n", "Lw0 OUT GND 1n\n", "line 14: cannot read 'Lw0 OUT GND 1n'"),
    ("X1 OUT IN e GND npn13g2 nx=2\n", "X1 nx=2\n", "line 4: a device card needs nodes and a model"),
    (".ends bridge\n", "", "subcircuit bridge has no .ends"),
    (".subckt bridge IN OUT GND\n", "", "line 2: 'X0 OUT__label1xt0 mid GND rppd l=2u w=2u b=0' outside"),
    (".ends bridge\n", ".subckt other A\n", "line 17: .subckt inside subcircuit bridge"),
    ("* A hand netlist", "+ A hand netlist", "line 1: a continuation with nothing to continue"),
])
def test_garbled_netlist_fails(tmp_path, old, new, words):
    text = BRIDGE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(ExtractionError, match=words):
        read(path)


def test_empty_netlist_and_unnamed_choice_fail(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ExtractionError, match="no subcircuit"):
        read(path)
    path.write_text(".subckt one A\nR1 A B 1\n.ends\n.subckt two A\nR1 A B 1\n.ends\n")
    with pytest.raises(ExtractionError, match="2 subcircuits; name the cell"):
        read(path)
    assert read(path, "two").resistance("A", "B") == pytest.approx(1.0)
    with pytest.raises(ExtractionError, match="no subcircuit three"):
        read(path, "three")


WIRING = ROOT / "tests" / "cases" / "extracted_wiring.spice"


def test_wiring_capacitance_counts_every_piece_to_other_nets():
    # 2.5 + 1.5 to ground, 0.25 to C1N and 1 to FBP; 9 fF between two pieces of C1P charges nothing
    extracted = read(WIRING)
    assert extracted.wiring_farads("C1P") == pytest.approx(5.25e-15)
    assert extracted.wiring_farads("C1N") == pytest.approx(3.25e-15)
    assert extracted.wiring_farads("c1p") == extracted.wiring_farads("C1P")


def test_wiring_capacitance_of_a_missing_net_fails():
    with pytest.raises(ExtractionError, match="no net C2P in subcircuit wiring"):
        read(WIRING).wiring_farads("C2P")


@pytest.mark.parametrize("card", ["Cw9 C1P GND", "Cw9 C1P GND -1f", "Cw9 C1P GND 2q"])
def test_a_capacitor_without_a_value_in_farads_fails(tmp_path, card):
    path = tmp_path / "netlist.spice"
    path.write_text(WIRING.read_text().replace(".ends wiring", card + "\n.ends wiring"))
    with pytest.raises(ExtractionError, match="a capacitor card needs two nodes and a value in farads"):
        read(path)
