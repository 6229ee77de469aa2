# Tests of the single guarded cap_cmim
import klayout.db as db
import pytest

from conftest import ROOT, build_into, run_build
from sg13layout import checks
from sg13layout.capacitor_array import CapacitorArrayError, guarded_capacitor, single_netlist
from sg13layout.catalogue import CELLS
from sg13layout.tech import Tech

TECH = Tech()
LIMITS = ROOT / "tests" / "cases" / "guarded_capacitor_limits.toml"
PREFIX = "sg13layout build: error:"
SINGLES = [name for name, (kind, _) in CELLS.items() if kind == "guarded_capacitor"]
PINS = {"PLUS": "TopMetal1", "MINUS": "Metal5", "GND": "Metal1"}
ACCEPTED = ["capacitor_single_w1p15", "capacitor_single_w75"]

# Sides just past each limit, and the words that the message must hold
REFUSED = [
    (1.135, ["1.135 um", "MIM.a"]),
    (1.14, ["1.2996 um2", "MIM.f"]),
    (75.01, ["75.01 um", "MIM.g"]),
    (5.005, ["5.005 um", "multiple of 0.01"]),
    ("5u", ["unit must be a number", "'5u'"]),
    (True, ["unit must be a number", "True"]),
    (None, ["unit must be a number", "None"]),
]


@pytest.fixture(scope="module")
def singles(tmp_path_factory):
    return build_into(tmp_path_factory, "singles", cells=",".join(SINGLES))


@pytest.fixture(scope="module")
def limits(tmp_path_factory):
    return build_into(tmp_path_factory, "single_limits", table=LIMITS, cells=",".join(ACCEPTED))


def gds(out, name):
    return out / "gds" / f"{name}.gds"


# refusals

@pytest.mark.parametrize("unit, words", REFUSED)
def test_refused_before_drawing(unit, words):
    layout = db.Layout()
    with pytest.raises(CapacitorArrayError) as raised:
        guarded_capacitor(layout, TECH, "capacitor_single_test", unit)
    message = str(raised.value)
    assert message.startswith("capacitor_single_test: ")
    for word in words:
        assert word in message
    assert layout.cells() == 0
    with pytest.raises(CapacitorArrayError, match=words[0]):
        single_netlist("capacitor_single_test", unit)


@pytest.mark.parametrize("unit", [1.15, 5.01, 75.0, 5])
def test_sides_at_the_limits_are_taken(unit):
    assert single_netlist("capacitor_single_test", unit, TECH).ports == ["PLUS", "MINUS", "GND"]


@pytest.mark.parametrize("name, words", [
    ("capacitor_single_w1p14", ["1.14 um", "smallest MIM area"]),
    ("capacitor_single_w75p01", ["75.01 um", "largest MIM area"]),
    ("capacitor_single_w5p005", ["5.005 um", "multiple of 0.01"]),
    ("capacitor_single_text", ["unit must be a number", "'5u'"]),
    ("capacitor_single_units", ["no parameter 'units'"]),
])
def test_build_refuses(tmp_path, name, words):
    result = run_build(tmp_path, table=LIMITS, cells=name)
    assert result.returncode != 0, result.stdout
    assert f"{PREFIX} {name}:" in result.stderr
    for word in words:
        assert word in result.stderr
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


@pytest.mark.parametrize("name", ACCEPTED)
def test_limits_build_and_pass_the_check(limits, name):
    passed, lines = checks.check_cell(gds(limits, name), TECH)
    assert passed, lines


# netlist

def test_netlist_text():
    assert single_netlist("capacitor_single_w5", 5.0, TECH).text() == (
        ".subckt capacitor_single_w5 PLUS MINUS GND\n"
        "XC1 PLUS MINUS cap_cmim w=5u l=5u\n"
        ".ends capacitor_single_w5\n")


@pytest.mark.parametrize("name", SINGLES)
def test_committed_netlist_is_the_built_one(singles, name):
    built = (singles / "spice" / f"{name}.spice").read_text()
    assert (ROOT / "cells" / f"{name}.spice").read_text() == built
    side = f"{CELLS[name][1]['unit']:g}u"
    assert f"XC1 PLUS MINUS cap_cmim w={side} l={side}\n" in built


# drawing

def plate_labels(layout, cell):
    """Labels reached from TopMetal1 and from Metal5 at the MIM's centre, and the MIM's box."""
    def layer(name, purpose="drawing"):
        return layout.layer(*TECH.layer(name, purpose))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layer(name), name) for name in ["MIM", "Vmim", "Metal5", "TopVia1", "TopMetal1"]}
    for region in layers.values():
        l2n.connect(region)
    for lower, upper in [("MIM", "Vmim"), ("Vmim", "TopMetal1"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1")]:
        l2n.connect(layers[lower], layers[upper])
    for metal in ("Metal5", "TopMetal1"):
        l2n.connect(layers[metal], l2n.make_text_layer(layer(metal, "text"), f"{metal}_text"))
    l2n.extract_netlist()
    mim = db.Region(cell.begin_shapes_rec(layer("MIM"))).bbox()
    reached = {}
    for metal in ("TopMetal1", "Metal5"):
        net = l2n.probe_net(layers[metal], mim.center())
        reached[metal] = net.name if net is not None else None
    return reached, mim.to_dtype(layout.dbu)


@pytest.mark.parametrize("name", SINGLES)
def test_pins_on_their_metals_reach_their_plates(singles, name):
    layout, cell = checks.load(gds(singles, name))
    found = checks.pins(layout, cell, TECH)
    assert {label: metal for label, (metal, _) in found.items()} == PINS
    reached, mim = plate_labels(layout, cell)
    assert reached == {"TopMetal1": "PLUS", "Metal5": "MINUS"}
    unit = CELLS[name][1]["unit"]
    assert (mim.width(), mim.height()) == pytest.approx((unit, unit))

    # MINUS lies above the MIM and PLUS above MINUS, over no Metal5, so that a TopVia1 can land under it
    plus, minus = found["PLUS"][1], found["MINUS"][1]
    assert mim.top < minus.bottom < minus.top < plus.bottom
    metal5 = db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer("Metal5"))))
    assert (metal5 & db.Region(plus.to_itype(layout.dbu))).is_empty()


@pytest.mark.parametrize("name", SINGLES)
def test_one_device_centred_in_its_ring(singles, name):
    layout, cell = checks.load(gds(singles, name))
    assert [instance.cell.name for instance in cell.each_inst()] == ["cmim"]
    centre = cell.dbbox().center()
    assert abs(centre.x) <= TECH.grid and abs(centre.y) <= TECH.grid
    (unit,) = checks.units(layout, cell, TECH, {"PLUS": "A", "GND": checks.DUMMY})
    assert unit.group == "A"
    assert unit.area == pytest.approx(CELLS[name][1]["unit"] ** 2)


# layout check

@pytest.mark.parametrize("name", SINGLES)
def test_check_reports_ring_and_device(singles, name):
    passed, lines = checks.check_cell(gds(singles, name), TECH)
    assert passed, lines
    assert lines == [f"pass {name} ring: closed substrate ring on GND around 1 device markers",
                     f"pass {name} devices: one capacitor device"]


def test_check_fails_with_the_ring_opened(singles, tmp_path):
    name = SINGLES[0]
    layout, cell = checks.load(gds(singles, name))
    ring = cell.dbbox()
    # A 1 um slot through the ring's right side, on every layer the ring is drawn on
    slot = db.Region(db.DBox(ring.right - 3, -0.5, ring.right + 1, 0.5).to_itype(layout.dbu))
    for layer in ("Activ", "pSD", "Cont", "Metal1"):
        index = layout.layer(*TECH.layer(layer))
        shapes = db.Region(cell.shapes(index))
        assert not (shapes & slot).is_empty(), layer
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes - slot)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    passed, lines = checks.check_cell(path, TECH)
    assert not passed
    assert lines[0].startswith(f"FAIL {name} ring: no closed guard ring around the devices"), lines
    assert lines[1:] == [f"pass {name} devices: one capacitor device"]
