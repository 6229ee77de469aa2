# Tests of the cap_cmim array primitive
import math

import klayout.db as db
import pytest

from conftest import ROOT, run_build
from sg13layout.capacitor_array import PORTS, CapacitorArrayError, capacitor_array, order
from sg13layout.catalogue import CELLS
from sg13layout.tech import DBU, Tech

LIMITS = ROOT / "tests" / "cases" / "capacitor_limits.toml"
PREFIX = "sg13layout build: error:"
NAMES = [name for name, (kind, _) in CELLS.items() if kind == "capacitor_array"]
GROUPS = {("PLUS_A", "MINUS_A"): "A", ("PLUS_B", "MINUS_B"): "B", ("GND", "GND"): "D"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PINS = {"PLUS_A": "TopMetal1", "MINUS_A": "Metal5", "PLUS_B": "TopMetal1", "MINUS_B": "Metal5", "GND": "Metal1"}


@pytest.fixture(scope="module")
def tech():
    return Tech()


# refusals before any PCell is placed

@pytest.mark.parametrize(
    "unit, units, rows, words",
    [
        (5.0, 0, 1, ["units per capacitor", "got 0"]),
        (5.0, 3, 1, ["units per capacitor", "got 3"]),
        (5.0, 4, 3, ["rows must divide", "got 3"]),
        (5.0, 6, 2, ["3 columns", "must be even"]),
        (5.0, 4, 0, ["rows must divide", "got 0"]),
        (1.135, 2, 1, ["1.135 um", "MIM.a"]),
        (1.14, 2, 1, ["1.2996 um2", "MIM.f"]),
        (75.01, 2, 1, ["75.01 um", "MIM.g"]),
        (5.005, 2, 1, ["5.005 um", "multiple of 0.01"]),
        ("5u", 2, 1, ["unit must be a number", "'5u'"]),
        (True, 2, 1, ["unit must be a number"]),
        (5.0, 2.0, 1, ["units must be a whole number", "2.0"]),
        (5.0, 4, "2", ["rows must be a whole number", "'2'"]),
    ],
)
def test_refused(tech, unit, units, rows, words):
    layout = db.Layout()
    with pytest.raises(CapacitorArrayError) as raised:
        capacitor_array(layout, tech, "capacitor_test", unit, units, rows)
    message = str(raised.value)
    assert message.startswith("capacitor_test: ")
    for word in words:
        assert word in message
    assert layout.cells() == 0


@pytest.fixture(scope="module")
def limit_builds(tmp_path_factory):
    results = {}
    for name in ["capacitor_w1p15_u2_r1", "capacitor_w1p14_u2_r1", "capacitor_w1p13_u2_r1", "capacitor_w5_u3_r1",
                 "capacitor_w5_text"]:
        out = tmp_path_factory.mktemp(name)
        results[name] = (run_build(out, table=LIMITS, cells=name), out)
    return results


@pytest.mark.parametrize(
    "name, words",
    [
        ("capacitor_w1p13_u2_r1", ["1.13 um", "minimum MIM width"]),
        ("capacitor_w1p14_u2_r1", ["1.14 um", "smallest MIM area"]),
        ("capacitor_w5_u3_r1", ["units per capacitor", "got 3"]),
        ("capacitor_w5_text", ["unit must be a number", "'5u'"]),
    ],
)
def test_build_refuses(limit_builds, name, words):
    result, out = limit_builds[name]
    assert result.returncode != 0, result.stdout
    assert f"{PREFIX} {name}:" in result.stderr
    for word in words:
        assert word in result.stderr
    assert not any(path.is_file() for path in out.rglob("*"))


def test_smallest_unit_builds(limit_builds):
    result, out = limit_builds["capacitor_w1p15_u2_r1"]
    assert result.returncode == 0, result.stderr
    gds = Gds(out / "gds" / "capacitor_w1p15_u2_r1.gds")
    assert len(units_of(gds.cell)) == 18


# the built catalogue cells

class Gds:
    """A written GDS and its one top cell; the layout is kept, since the cell dies with it."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        (self.cell,) = self.layout.top_cells()

    def layer(self, tech, name, purpose="drawing"):
        return self.layout.layer(*tech.layer(name, purpose))


def units_of(cell):
    """Outlines of the top cell's cmim instances, in um; each is centred on its MIM."""
    boxes = []
    for instance in cell.each_inst():
        assert instance.cell.name.startswith("cmim"), instance.cell.name
        boxes.append(instance.dbbox())
    return boxes


def nets(gds, tech):
    """Connectivity from Metal1 to TopMetal1, nets named by the pin labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(gds.layout, gds.cell, []))
    stack = []
    for metal, cut in zip(METALS, CUTS + [None]):
        stack.append(l2n.make_layer(gds.layer(tech, metal), metal))
        text = l2n.make_text_layer(gds.layer(tech, metal, "text"), f"{metal}_text")
        l2n.connect(stack[-1])
        l2n.connect(stack[-1], text)
        if cut:
            stack.append(l2n.make_layer(gds.layer(tech, cut), cut))
            l2n.connect(stack[-1])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return l2n, dict(zip(["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                          "TopVia1", "TopMetal1"], stack))


def groups(gds, tech):
    """Each unit's centre and group, from the labelled nets its top and bottom plates reach."""
    l2n, layers = nets(gds, tech)
    found = []
    for box in units_of(gds.cell):
        centre = box.center()
        point = db.Point(round(centre.x / DBU), round(centre.y / DBU))
        names = []
        for metal in ("TopMetal1", "Metal5"):
            net = l2n.probe_net(layers[metal], point)
            names.append(net.name if net is not None else None)
        assert tuple(names) in GROUPS, f"unit at {centre} reaches {names}"
        found.append((centre.x, centre.y, GROUPS[tuple(names)]))
    return found


@pytest.mark.parametrize("name", NAMES)
def test_netlist_ports_and_units(built, name):
    parameters = CELLS[name][1]
    units, rows = parameters["units"], parameters["rows"]
    lines = (built / "spice" / f"{name}.spice").read_text().splitlines()
    (header,) = [line.split() for line in lines if line.startswith(".subckt")]
    assert header[1:] == [name] + PORTS
    devices = [line.split() for line in lines if line.startswith("X")]
    columns = 2 * units // rows + 2
    assert len(devices) == columns * (rows + 2)
    nodes = [tuple(device[1:3]) for device in devices]
    assert nodes.count(("PLUS_A", "MINUS_A")) == units
    assert nodes.count(("PLUS_B", "MINUS_B")) == units
    assert nodes.count(("GND", "GND")) == len(devices) - 2 * units
    side = f"{parameters['unit']:g}u"
    assert {tuple(device[3:]) for device in devices} == {("cap_cmim", f"w={side}", f"l={side}")}


@pytest.mark.parametrize("name", NAMES)
def test_pins(built, tech, name):
    gds = Gds(built / "gds" / f"{name}.gds")
    found = {}
    for metal in set(PINS.values()):
        shapes = db.Region(gds.cell.begin_shapes_rec(gds.layer(tech, metal, "pin")))
        for text in db.Texts(gds.cell.begin_shapes_rec(gds.layer(tech, metal, "text"))).each():
            holders = [polygon.bbox() for polygon in shapes.each() if polygon.bbox().contains(text.position())]
            assert len(holders) == 1, f"{text.string} on {len(holders)} pin shapes"
            assert text.string not in found
            found[text.string] = (metal, holders[0].to_dtype(DBU))
    assert {pin: metal for pin, (metal, _) in found.items()} == PINS

    axis = gds.cell.dbbox().center().y
    assert abs(axis) < tech.grid / 2
    for side_a, side_b in [("PLUS_A", "PLUS_B"), ("MINUS_A", "MINUS_B")]:
        box_a, box_b = found[side_a][1], found[side_b][1]
        assert (box_b.left, box_b.right) == pytest.approx((box_a.left, box_a.right), abs=1e-6)
        assert (box_b.bottom, box_b.top) == pytest.approx((-box_a.top, -box_a.bottom), abs=1e-6)
        assert box_a.bottom > 0


@pytest.mark.parametrize("name", NAMES)
def test_order_and_centroid(built, tech, name):
    parameters = CELLS[name][1]
    units, rows = parameters["units"], parameters["rows"]
    found = groups(Gds(built / "gds" / f"{name}.gds"), tech)
    assert sum(group == "A" for _, _, group in found) == units
    assert sum(group == "B" for _, _, group in found) == units

    levels = sorted({round(y, 3) for _, y, _ in found})
    assert len(levels) == rows + 2
    expected = "D" + order(units // rows) + "D"
    for index, level in enumerate(levels):
        row = "".join(group for x, y, group in sorted(found) if round(y, 3) == level)
        assert row == ("D" * len(expected) if index in (0, len(levels) - 1) else expected)

    centroids = {}
    for group in "AB":
        chosen = [(x, y) for x, y, kind in found if kind == group]
        centroids[group] = (sum(x for x, _ in chosen) / len(chosen), sum(y for _, y in chosen) / len(chosen))
    assert math.dist(centroids["A"], centroids["B"]) <= tech.grid
