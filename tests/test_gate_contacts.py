# Tests of the gate contacts of mirrors and guarded devices at short gate lengths
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, build_into
from sg13layout.tech import Tech

SHORT_GATES = ROOT / "tests" / "cases" / "short_gates.toml"
CELLS = tomllib.loads(SHORT_GATES.read_text())["cells"]
TECH = Tech()


@pytest.fixture(scope="module")
def short_gates(tmp_path_factory):
    return build_into(tmp_path_factory, "short_gates", table=SHORT_GATES)


def regions(path, *names):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    found = []
    for name in names:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer(name))))
        region.merge()
        found.append(region)
    return found


@pytest.mark.parametrize("name", list(CELLS))
def test_poly_encloses_every_gate_contact(short_gates, name):
    poly, contacts, activ = regions(short_gates / "gds" / f"{name}.gds", "GatPoly", "Cont", "Activ")
    gate_contacts = contacts.not_interacting(activ)
    channels = poly & activ
    assert gate_contacts.count() == channels.count() > 0
    enclosure = TECH.dbu(TECH.rule("Cnt_d"))
    assert (gate_contacts.sized(enclosure) - poly).is_empty()
    grid = TECH.dbu(TECH.grid)
    for contact in gate_contacts.each():
        box = contact.bbox()
        assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top)), box


@pytest.mark.parametrize("name", [name for name, entry in CELLS.items()
                                  if entry["primitive"] == "mirror" and entry["fingers"] == 1])
def test_poly_is_widened_only_under_a_short_gate(short_gates, name):
    # A pad around a gate centre half a grid step off the grid is one step wider, so both edges stay on it
    poly, contacts, activ = regions(short_gates / "gds" / f"{name}.gds", "GatPoly", "Cont", "Activ")
    row = contacts.not_interacting(activ).bbox()
    band = poly & db.Region(db.Box(poly.bbox().left, row.bottom, poly.bbox().right, row.top))
    length = TECH.dbu(CELLS[name]["l"])
    pad = TECH.dbu(TECH.rule("Cnt_a") + 2 * TECH.rule("Cnt_d"))
    expected = length if length >= pad else pad + length % (2 * TECH.dbu(TECH.grid))
    assert {piece.bbox().width() for piece in band.each()} == {expected}
