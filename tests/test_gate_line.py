# Diode units on the gate line, counted in the schematic against the sizing
import pytest

from conftest import ROOT, SCHEMATIC
from opamp import cells, sizing
from opamp.measure import gate_line
from sg13layout.measure import MeasureError


def tail_e2(text, old, new):
    """The schematic with one device line of the gm2 tail's cell changed."""
    name = cells.cells()["tail_e2"][0]
    start = text.index(f".subckt {name} ")
    body = text[start:text.index(f".ends {name}", start)]
    assert old in body
    return text[:start] + body.replace(old, new, 1) + text[start + len(body):]


def run(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return gate_line.main([str(path)])


def test_schematic_holds_a_diode_a_tail(tmp_path, capsys):
    assert gate_line.diode_units(SCHEMATIC.read_text()) == gate_line.expected() == len(sizing.TAILS) == 5
    assert run(tmp_path, SCHEMATIC.read_text()) == 0
    assert "diode_units = 5" in capsys.readouterr().out


def test_one_diode_more_fails(tmp_path):
    text = tail_e2(SCHEMATIC.read_text(), "OUT IN GND GND", "IN IN GND GND")
    assert gate_line.diode_units(text) == 6
    assert run(tmp_path, text) == 1


def test_one_diode_fewer_fails(tmp_path):
    text = tail_e2(SCHEMATIC.read_text(), "IN IN GND GND", "OUT IN GND GND")
    assert gate_line.diode_units(text) == 4
    assert run(tmp_path, text) == 1


def test_a_diode_in_one_finger_devices_counts_once():
    text = tail_e2(SCHEMATIC.read_text(), "XM4 IN IN GND GND sg13_lv_nmos w=5u l=0.5u ng=2",
                   "XM4 IN IN GND GND sg13_lv_nmos w=2.5u l=0.5u ng=1\nXM8 IN IN GND GND sg13_lv_nmos w=2.5e-06 l=5e-07 ng=1")
    assert gate_line.diode_units(text) == 5


def test_half_a_unit_fails(tmp_path):
    text = tail_e2(SCHEMATIC.read_text(), "IN IN GND GND sg13_lv_nmos w=5u", "IN IN GND GND sg13_lv_nmos w=2.5u")
    with pytest.raises(MeasureError, match="not a whole number"):
        gate_line.diode_units(text)
    assert run(tmp_path, text) == 2


def test_a_diode_of_another_length_fails():
    text = tail_e2(SCHEMATIC.read_text(), "IN IN GND GND sg13_lv_nmos w=5u l=0.5u", "IN IN GND GND sg13_lv_nmos w=5u l=1u")
    with pytest.raises(MeasureError, match="length 1 um"):
        gate_line.diode_units(text)


def test_a_diode_without_width_fails():
    text = tail_e2(SCHEMATIC.read_text(), "IN IN GND GND sg13_lv_nmos w=5u l=0.5u", "IN IN GND GND sg13_lv_nmos l=0.5u")
    with pytest.raises(MeasureError, match="no w"):
        gate_line.diode_units(text)


def test_missing_file_fails(tmp_path):
    assert gate_line.main([str(tmp_path / "none.spice")]) == 2


def test_netlist_without_the_cell_fails(tmp_path):
    text = SCHEMATIC.read_text().replace(".subckt miller_opamp ", ".subckt other ")
    assert run(tmp_path, text) == 2


def test_garbled_netlist_fails(tmp_path):
    text = SCHEMATIC.read_text().replace(".ends miller_opamp\n", "")
    assert run(tmp_path, text) == 2


def test_extracted_fingers_count_in_either_terminal_order():
    """Two diode units of two 2.5 um fingers each, on pieces of the split gate line, half of them written
    source first as Magic writes them."""
    text = (ROOT / "tests" / "cases" / "gate_line_extracted.spice").read_text()
    assert gate_line.diode_units(text) == 2


def test_an_output_finger_is_no_diode():
    # One finger of a diode written as an output leaves half a unit, which is refused
    text = (ROOT / "tests" / "cases" / "gate_line_extracted.spice").read_text()
    with pytest.raises(MeasureError, match="not a whole number"):
        gate_line.diode_units(text.replace("X4 GATE GATE GND", "X4 E2 GATE GND"))
