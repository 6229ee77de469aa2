# Tests of the amplifier's top cell as built
import re
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, build_into, run_build
from opamp import cells
from opamp import layout as block
from sg13layout import checks, current_check
from sg13layout.tech import Tech

TECH = Tech()
GRID = TECH.grid
NAME = block.NAME
# Each side of C1 reads 169.5 um as routed; every 10 fF a side costs about 5 deg of phase margin
C1_BUDGET_UM = 175.0
# Pins of the two halves of each kind of cell, A first
HALVES = {"pair": [("CA", "CB"), ("BA", "BB"), ("EA", "EB")],
          "resistor_array": [("A1", "B1"), ("A2", "B2")],
          "capacitor_array": [("PLUS_A", "PLUS_B"), ("MINUS_A", "MINUS_B")],
          "group_mirror": [("B3P", "B3N")]}
# The tails whose output is a common node, with that output's pin
OUTPUTS = {"tail_e1": "OUT", "tail_e2": "OUT", "tail_e3": "E3"}


@pytest.fixture(scope="module")
def amplifier(tmp_path_factory):
    """The top cell built as make layouts builds it."""
    return build_into(tmp_path_factory, "amplifier", script=ROOT / "scripts" / "build_opamp.py")


@pytest.fixture(scope="module")
def own_cells(tmp_path_factory):
    """The amplifier's own cells, built alone from their table as make layouts builds them."""
    return build_into(tmp_path_factory, "own_cells", table=ROOT / "cells" / "opamp" / "cells.toml")


@pytest.fixture(scope="module")
def top(amplifier):
    return checks.load(amplifier / "gds" / f"{NAME}.gds")


def instances(layout, cell):
    """(child cell, placement) of each instance in the top cell."""
    return [(layout.cell(instance.cell_index), instance.dcplx_trans) for instance in cell.each_inst()]


def strip_roles():
    return {role: entry for role, entry in cells.cells().items() if role not in block.BIAS_ROLES}


def report(amplifier):
    return (amplifier / "route" / f"{NAME}.txt").read_text()


def rows(text):
    """Net name to (class, length) from the route report's table."""
    found = {}
    for line in text.splitlines()[1:]:
        fields = line.split()
        if not fields:
            break
        found[fields[0]] = (fields[1], float(fields[2]))
    return found


def legs(text):
    return {(net, first, second): float(ohms) for net, first, second, ohms in
            re.findall(r"^leg (\S+) (\S+) to (\S+): ([0-9.]+) ohm$", text, re.M)}


def lengths(text):
    return {(net, first, second): float(um) for net, first, second, um in
            re.findall(r"^length (\S+) (\S+) to (\S+): ([0-9.]+) um$", text, re.M)}


def test_build_writes_the_layout_and_route_files_and_no_spice(amplifier):
    assert (amplifier / "gds" / f"{NAME}.gds").is_file()
    assert sorted(path.name for path in (amplifier / "route").iterdir()) == [f"{NAME}.nets.toml", f"{NAME}.txt"]
    assert not (amplifier / "spice").exists()


def test_every_placed_cell_is_a_signed_off_cell_as_built_alone(top, built, own_cells):
    layout, cell = top
    signed_off = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    expected = {}
    for role, (name, _, _) in strip_roles().items():
        expected[name] = expected.get(name, 0) + (2 if role in block.CLAMPS else 1)
    placed = {}
    for child, _ in instances(layout, cell):
        placed[child.name] = placed.get(child.name, 0) + 1
    assert placed == {**expected, block.BIAS_NAME: 1, f"{NAME}_route": 1}

    for name in expected:
        assert name in signed_off, name
        alone = built if (built / "gds" / f"{name}.gds").is_file() else own_cells
        other = db.Layout()
        other.read(str(alone / "gds" / f"{name}.gds"))
        here, there = layout.cell(name), other.cell(name)
        for index in other.layer_indexes():
            info = other.get_info(index)
            mine = layout.find_layer(info)
            theirs = db.Region(there.begin_shapes_rec(index))
            drawn = db.Region(here.begin_shapes_rec(mine)) if mine is not None else db.Region()
            assert (theirs ^ drawn).is_empty(), f"{name} differs on {info}"


def test_cells_holding_both_halves_are_centred_on_the_axis(top):
    layout, cell = top
    roles = {name: (role, kind) for role, (name, kind, _) in strip_roles().items()}
    checked = set()
    for child, trans in instances(layout, cell):
        if child.name not in roles:
            continue
        role, kind = roles[child.name]
        pins = {name: box.transformed(trans) for name, (_, box) in checks.pins(layout, child, TECH).items()}
        if role in OUTPUTS:
            output = pins[OUTPUTS[role]]
            assert checks.within(output.bottom + output.top, GRID), role
            checked.add(role)
        elif kind in HALVES and role not in block.CLAMPS:
            for a, b in HALVES[kind]:
                image = db.DBox(pins[a].left, -pins[a].top, pins[a].right, -pins[a].bottom)
                assert image.enlarged(GRID + 1e-6, GRID + 1e-6).contains(pins[b].p1), (role, a, b)
                assert image.enlarged(GRID + 1e-6, GRID + 1e-6).contains(pins[b].p2), (role, a, b)
            checked.add(child.name)
    both = {strip_roles()[role][0] for role in block.BOTH_HALVES}
    assert checked >= both | {"group_mirror_b3"} | set(OUTPUTS)


def test_ports_lie_on_their_edges(top):
    layout, cell = top
    outline = cell.dbbox()
    found = {}
    for metal in checks.METALS + ["TopMetal2"]:
        for shape in cell.shapes(layout.layer(*TECH.layer(metal, "text"))).each():
            boxes = [box.dbbox() for box in cell.shapes(layout.layer(*TECH.layer(metal, "pin"))).each()
                     if box.dbbox().contains(shape.dtext.position())]
            assert len(boxes) == 1, shape.dtext.string
            found[shape.dtext.string] = boxes[0]
    assert sorted(found) == sorted(["INP", "INN", "OUTP", "OUTN", "VCC", "GND"])
    for name in ("INP", "INN"):
        assert found[name].left == pytest.approx(outline.left), name
    assert found["OUTP"].top == pytest.approx(outline.top)
    assert found["OUTN"].bottom == pytest.approx(outline.bottom)
    assert found["INP"].top < 0 < found["INN"].bottom


def test_c1_routed_length_is_within_its_budget(amplifier):
    found = rows(report(amplifier))
    assert found["C1P"] == found["C1N"]
    assert found["C1P"][1] <= C1_BUDGET_UM


def test_feedback_paths_of_both_sides_are_equal(amplifier):
    text = report(amplifier)
    ohms, um = legs(text), lengths(text)
    p_side = [("COLP.out", "padding.A1", "feedback.A1"), ("FBP", "feedback.A2", "gm1.BA")]
    n_side = [("COLN.out", "padding.B1", "feedback.B1"), ("FBN", "feedback.B2", "gm1.BB")]
    for upper, lower in zip(p_side, n_side):
        assert ohms[upper] == ohms[lower] and ohms[upper] > 0
        assert um[upper] == um[lower] and um[upper] > 0
    assert set(ohms) == set(block.LEGS)


def test_check_layout_passes_on_every_placed_primitive(amplifier):
    passed, lines = checks.check_cell(amplifier / "gds" / f"{NAME}.gds", TECH)
    assert passed, [line for line in lines if not line.startswith("pass")]
    names = {line.split()[1] for line in lines}
    assert names >= {name for name, _, _ in strip_roles().values()}


def test_current_check_passes_on_every_net_of_the_block(amplifier, capsys):
    status = current_check.main([str(amplifier / "gds" / f"{NAME}.gds"),
                                 str(amplifier / "route" / f"{NAME}.nets.toml")])
    output = capsys.readouterr().out
    assert status == 0, [line for line in output.splitlines() if not line.startswith("pass")]
    table = tomllib.loads((amplifier / "route" / f"{NAME}.nets.toml").read_text())["nets"]
    circuits = {entry.get("net", name) for name, entry in table.items()}
    assert circuits == {"C1P", "C1N", "FBP", "FBN", "INP", "INN", "C2P", "C2N", "COLP", "COLN", "B3P", "B3N",
                        "E1", "E2", "E3", "OUTP", "OUTN", "ZP", "ZN", "GATE", "CLAMP", "VCC", "GND"}


def test_a_build_for_another_kit_fails_and_leaves_nothing(tmp_path):
    result = run_build(tmp_path, kit="nokit", script=ROOT / "scripts" / "build_opamp.py")
    assert result.returncode == 1
    assert "miller_opamp build: error: kit 'nokit' is not supported" in result.stderr
    assert not list(tmp_path.rglob("miller_opamp*"))


@pytest.mark.parametrize("role, diode, source", [
    ("tail_e1", 3.2 / 12, 3.2 + 3.2 / 12),
    ("tail_e2", 1.1 / 4, 1.1 + 1.1 / 4),
    ("sinks", 2.4 * 2 / 8, 2.4 + 2.4 * 2 / 8),
    ("tail_e3", 15.2 / 58, 15.2 + 15.2 / 58),
])
def test_each_tail_takes_its_diode_units_share_on_the_gate_line_and_its_source_bar(role, diode, source):
    parameters = cells.cells()[role][2]
    largest = {"tail_e1": 3.2, "tail_e2": 1.1, "sinks": 2.4, "tail_e3": 15.2}[role]
    assert block.diode_ma(parameters, largest) == pytest.approx(diode)
    assert block.source_ma(parameters, largest) == pytest.approx(source)


def routed_segments(path, table, net):
    """Centre-line length of a net's routed wires in the GDS: every Metal3 and Metal4 box of the route cell
    joined to the net's probe point (through Via3), each counted as its long side less its short side, so a
    square pad counts nothing."""
    layout = db.Layout()
    layout.read(str(path))
    route = layout.cell(f"{NAME}_route")

    def boxes(name):
        return [shape.dbbox() for shape in route.shapes(layout.layer(*TECH.layer(name))).each()
                if not shape.is_text()]

    items = [("Metal3", box) for box in boxes("Metal3")] + [("Metal4", box) for box in boxes("Metal4")]
    parent = list(range(len(items)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def touch(first, second):
        return (first.left <= second.right and second.left <= first.right and first.bottom <= second.top
                and second.bottom <= first.top)

    for index, (layer, box) in enumerate(items):
        for other in range(index + 1, len(items)):
            if items[other][0] == layer and touch(box, items[other][1]):
                parent[root(index)] = root(other)
    for via in boxes("Via3"):
        joined = [index for index, (_, box) in enumerate(items) if touch(box, via)]
        for index in joined[1:]:
            parent[root(index)] = root(joined[0])
    layer, x, y = table["nets"][net]["probe"]
    (start, *_) = [index for index, (name, box) in enumerate(items) if name == layer and box.contains(db.DPoint(x, y))]
    return sum(max(box.width(), box.height()) - min(box.width(), box.height())
               for index, (_, box) in enumerate(items) if root(index) == root(start))


@pytest.mark.parametrize("net", ["FBP", "FBN", "COLP.out", "COLN.out"])
def test_feedback_length_matches_the_drawn_segments(amplifier, net):
    """The report's length of each feedback net against its wire boxes in the GDS; the stacks' pads add a
    little, so the drawing reads at most 5 % over and never under."""
    table = tomllib.loads((amplifier / "route" / f"{NAME}.nets.toml").read_text())
    reported = {fields[0]: float(fields[2]) for fields in
                (line.split() for line in (amplifier / "route" / f"{NAME}.txt").read_text().splitlines())
                if len(fields) == 6 and re.fullmatch(r"[0-9.]+", fields[2])}[net]
    drawn = routed_segments(amplifier / "gds" / f"{NAME}.gds", table, net)
    assert reported <= drawn <= 1.05 * reported, (reported, drawn)
