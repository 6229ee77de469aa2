import shutil
import subprocess

import klayout.db as db
import pytest
from conftest import ROOT, run_build

from sg13layout import checks
from sg13layout.catalogue import CELLS
from sg13layout.tech import KitError, Tech

TECH = Tech()
GRID = TECH.grid
PAIRS = [name for name, (kind, _) in CELLS.items() if kind == "pair"]
MIRRORS = [name for name, (kind, _) in CELLS.items() if kind == "mirror"]


def layer(layout, name, purpose="drawing"):
    return layout.layer(*TECH.layer(name, purpose))


def synthetic_pair(path, devices, pins=()):
    """Emitter windows under labelled Metal1 islands, one instance a device, positions in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("synthetic")
    for index, (group, x, y) in enumerate(devices):
        device = layout.create_cell(f"device{index}")
        device.shapes(layer(layout, "EmWind")).insert(db.DBox(-0.035, -0.45, 0.035, 0.45))
        device.shapes(layer(layout, "Metal1")).insert(db.DBox(-0.35, -0.8, 0.35, 0.8))
        device.shapes(layer(layout, "Metal1", "text")).insert(db.DText(group, db.DTrans()))
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
    for name, box in pins:
        top.shapes(layer(layout, "Metal2", "pin")).insert(box)
        top.shapes(layer(layout, "Metal2", "text")).insert(db.DText(name, db.DTrans(box.center() - db.DPoint())))
    layout.write(str(path))
    return path


def offset_of(path):
    layout, cell = checks.load(path)
    found = checks.units(layout, cell, TECH, checks.PAIR_GROUPS)
    return checks.centroid_offset(found), checks.order(found)


MATCHED = [name for name, (kind, _) in CELLS.items()
           if kind not in ("guard_ring", "gm_stage", "guarded_npn", "guarded_capacitor")]
BLOCKS = [name for name, (kind, _) in CELLS.items() if kind == "gm_stage"]


@pytest.mark.parametrize("name", MATCHED)
def test_drawn_cells_pass_every_check(built, name):
    passed, lines = checks.check_cell(built / "gds" / f"{name}.gds", TECH)
    assert passed, lines
    items = [line.split()[2] for line in lines]
    mirrored = CELLS[name][0] != "mirror"
    assert items == ["ring:", "centroid:", "order:"] + (["pins:"] if mirrored else [])


@pytest.mark.parametrize("name", BLOCKS)
def test_every_primitive_of_a_block_is_checked(built, name):
    passed, lines = checks.check_cell(built / "gds" / f"{name}.gds", TECH)
    assert passed, lines
    checked = {line.split()[1] for line in lines}
    assert checked == {f"{name}_{part}" for part in ("pair", "load", "degeneration", "tail")}
    assert sum(line.split()[2] == "ring:" for line in lines) == 4


@pytest.mark.parametrize("route", [True, False])
def test_a_routed_block_inside_a_block_is_checked_through(built, tmp_path, route):
    """The gm stage placed in a wrapper with a route cell of its own: its four primitives are checked, not
    the stage as one primitive; without the gm stage's route cell it would be one part with no single ring."""
    layout = db.Layout()
    layout.read(str(built / "gds" / "gm_nx2_u2.gds"))
    stage = layout.cell("gm_nx2_u2")
    if not route:
        layout.cell("gm_nx2_u2_route").name = "gm_nx2_u2_wires"
    wrapper = layout.create_cell("wrapper")
    wrapper.insert(db.CellInstArray(stage.cell_index(), db.Trans()))
    wrapper.insert(db.CellInstArray(layout.create_cell("wrapper_route").cell_index(), db.Trans()))
    path = tmp_path / "wrapper.gds"
    layout.write(str(path))
    passed, lines = checks.check_cell(path, TECH)
    if route:
        assert passed, lines
        assert {line.split()[1] for line in lines} == {f"gm_nx2_u2_{part}" for part in
                                                      ("pair", "load", "degeneration", "tail")}
    else:
        assert {line.split()[1] for line in lines} == {"gm_nx2_u2"}
        assert not passed


@pytest.mark.parametrize("name", PAIRS)
def test_pair_order_is_abba_with_end_dummies(built, name):
    layout, cell = checks.load(built / "gds" / f"{name}.gds")
    found = checks.units(layout, cell, TECH, checks.PAIR_GROUPS)
    units = CELLS[name][1]["units"]
    assert checks.order(found) == checks.DUMMY + "ABBA" * (units // 2) + checks.DUMMY


@pytest.mark.parametrize("name", PAIRS)
def test_pair_pins_mirror_about_the_centre_line(built, name):
    layout, cell = checks.load(built / "gds" / f"{name}.gds")
    assert checks.within(checks.mirrored_pins(layout, cell, TECH, checks.PAIR_PINS), GRID)
    labels = checks.pins(layout, cell, TECH)
    axis = cell.dbbox().center().y
    assert labels["CA"][1].center().y > axis > labels["CB"][1].center().y


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_centroids_coincide(built, name):
    layout, cell = checks.load(built / "gds" / f"{name}.gds")
    found = checks.units(layout, cell, TECH, checks.MIRROR_GROUPS)
    offset_x, offset_y = checks.centroid_offset(found)
    assert checks.within(offset_x, GRID) and checks.within(offset_y, GRID)
    ratio = CELLS[name][1]["ratio"]
    count_a = sum(unit.area for unit in found if unit.group == "A")
    count_b = sum(unit.area for unit in found if unit.group == "B")
    assert count_b == pytest.approx(ratio * count_a)


def test_centroid_by_hand(tmp_path):
    # A at 0 and 30.010, B at 10 and 20: B - A = 15 - 15.005 = -0.005 um in x, 0 in y
    path = synthetic_pair(tmp_path / "one_grid.gds",
                          [("GND", -10, 0), ("EA", 0, 0), ("EB", 10, 0), ("EB", 20, 0), ("EA", 30.010, 0),
                           ("GND", 40, 0)])
    (offset_x, offset_y), sequence = offset_of(path)
    assert offset_x == pytest.approx(-0.005, abs=1e-6)
    assert offset_y == pytest.approx(0.0, abs=1e-6)
    assert sequence == "-ABBA-"


def test_centroid_one_grid_unit_passes_and_just_past_fails(tmp_path):
    within = synthetic_pair(tmp_path / "within.gds",
                            [("EA", 0, 0), ("EB", 10, 0), ("EB", 20, 0), ("EA", 30.010, 0)])
    past = synthetic_pair(tmp_path / "past.gds",
                          [("EA", 0, 0), ("EB", 10, 0), ("EB", 20, 0), ("EA", 30.012, 0)])
    (within_x, _), _ = offset_of(within)
    (past_x, _), _ = offset_of(past)
    assert checks.within(within_x, GRID)
    assert not checks.within(past_x, GRID)


def test_centroid_sees_a_vertical_shift(tmp_path):
    path = synthetic_pair(tmp_path / "shifted.gds",
                          [("EA", 0, 0), ("EB", 10, 0.012), ("EB", 20, 0.012), ("EA", 30, 0)])
    (offset_x, offset_y), _ = offset_of(path)
    assert offset_x == pytest.approx(0.0, abs=1e-6)
    assert offset_y == pytest.approx(0.012, abs=1e-6)


def test_side_by_side_order_moves_the_centroid(tmp_path):
    path = synthetic_pair(tmp_path / "aabb.gds", [("EA", 0, 0), ("EA", 10, 0), ("EB", 20, 0), ("EB", 30, 0)])
    (offset_x, _), sequence = offset_of(path)
    assert sequence == "AABB"
    assert offset_x == pytest.approx(20.0)


@pytest.mark.parametrize("first, second", [(0.002, 0.007), (0.007, 0.002)])
def test_worst_pin_misplacement_in_both_orders(tmp_path, first, second):
    # A frame from -10 to 10 um holds the centre line at 0 whatever the pins do
    pins = [("CA", db.DBox(0, 5, 10, 6)), ("CB", db.DBox(0, -6 + first, 10, -5 + first)),
            ("EA", db.DBox(0, 3, 10, 4)), ("EB", db.DBox(0, -4 - second, 10, -3 - second)),
            ("FRAME", db.DBox(-5, -10, -4, 10))]
    path = synthetic_pair(tmp_path / "pins.gds", [("EA", 0, 0), ("EB", 10, 0)], pins)
    layout, cell = checks.load(path)
    assert cell.dbbox().center().y == pytest.approx(0.0)
    worst = checks.mirrored_pins(layout, cell, TECH, [("CA", "CB"), ("EA", "EB")], metals=("Metal2",))
    assert worst == pytest.approx(max(first, second), abs=1e-6)
    assert not checks.within(worst, GRID)


def test_missing_pin_fails(tmp_path):
    path = synthetic_pair(tmp_path / "nopin.gds", [("EA", 0, 0), ("EB", 10, 0)], [("CA", db.DBox(0, 5, 10, 6))])
    layout, cell = checks.load(path)
    with pytest.raises(checks.CheckError, match="no pin CB"):
        checks.mirrored_pins(layout, cell, TECH, [("CA", "CB")], metals=("Metal2",))


def test_missing_file_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no layout"):
        checks.load(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\x00\x01")
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.load(path)


def test_unknown_cell_fails(built):
    with pytest.raises(checks.CheckError, match="no cell"):
        checks.load(built / "gds" / f"{PAIRS[0]}.gds", "nocell")


def test_device_on_no_labelled_net_fails(tmp_path):
    path = synthetic_pair(tmp_path / "stray.gds", [("EA", 0, 0), ("XX", 10, 0)])
    layout, cell = checks.load(path)
    with pytest.raises(checks.CheckError, match="reaches no labelled group"):
        checks.units(layout, cell, TECH, checks.PAIR_GROUPS)


def test_layout_with_no_devices_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("empty")
    top.shapes(layer(layout, "Metal1")).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    layout, cell = checks.load(path)
    with pytest.raises(checks.CheckError, match="no devices"):
        checks.units(layout, cell, TECH, checks.PAIR_GROUPS)


def test_command_fails_on_a_missing_layout(tmp_path):
    assert checks.main([str(tmp_path / "absent.gds")]) == 1


def check_with_fault(tmp_path, fault, cell):
    """Apply a fault patch to a copy of the source, build one cell from it and check that cell."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "src", copy / "src")
    shutil.copytree(ROOT / "scripts", copy / "scripts")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = run_build(tmp_path / "build", cells=cell, script=copy / "scripts" / "build_primitives.py",
                       KLAYOUT_PYTHONPATH=str(copy / "src"))
    assert result.returncode == 0, result.stderr
    return checks.check_cell(tmp_path / "build" / "gds" / f"{cell}.gds", TECH)


def test_check_fails_on_an_aabb_pair(tmp_path):
    passed, lines = check_with_fault(tmp_path, "pair_side_by_side", PAIRS[0])
    assert not passed
    report = "\n".join(lines)
    assert "FAIL" in report and "order: -AABB-" in report
    assert [line for line in lines if line.startswith("FAIL") and "centroid" in line]


# guard rings

def draw_ring(layout, top, inner, tap="pSD", gap=False, contacts=True, label="GND", width=0.8):
    """An Activ and Metal1 ring around the inner box, with one contact and a label on its lower side."""
    outer = inner.enlarged(width, width)
    sides = [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             db.DBox(outer.left, inner.top, outer.right, outer.top),
             db.DBox(outer.left, inner.bottom, inner.left, inner.top),
             db.DBox(inner.right, inner.bottom, outer.right, inner.top)]
    if gap:
        sides[3] = db.DBox(inner.right, inner.bottom, outer.right, inner.center().y - 0.5)
    for side in sides:
        top.shapes(layer(layout, "Activ")).insert(side)
        top.shapes(layer(layout, "Metal1")).insert(side)
    low = db.DPoint(inner.center().x, inner.bottom - width / 2)
    if contacts:
        top.shapes(layer(layout, "Cont")).insert(db.DBox(low, low).enlarged(0.08, 0.08))
    if tap:
        top.shapes(layer(layout, tap)).insert(outer.enlarged(0.3, 0.3))
    if label:
        top.shapes(layer(layout, "Metal1", "text")).insert(db.DText(label, db.DTrans(low - db.DPoint())))


def synthetic_ring(path, tap="pSD", gap=False, contacts=True, label="GND", devices=((-1, 0), (1, 0)),
                   rings=()):
    """A 0.8 um ring from -5 to 5 um around emitter windows, one instance each; rings adds (box, label)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")
    draw_ring(layout, top, db.DBox(-5, -5, 5, 5), tap, gap, contacts, label)
    for box, name in rings:
        draw_ring(layout, top, box, label=name)
    for index, (x, y) in enumerate(devices):
        device = layout.create_cell(f"device{index}")
        device.shapes(layer(layout, "EmWind")).insert(db.DBox(-0.035, -0.45, 0.035, 0.45))
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return checks.load(path)


@pytest.mark.parametrize("tap, kind", [("pSD", "substrate"), ("NWell", "nwell")])
def test_closed_ring_around_the_devices_passes(tmp_path, tap, kind):
    layout, cell = synthetic_ring(tmp_path / "ring.gds", tap=tap)
    assert checks.ring_around(layout, cell, TECH) == (kind, 2, ["GND"])


@pytest.mark.parametrize("case, arguments", [
    ("open", dict(gap=True)),
    ("device_outside", dict(devices=((0, 0), (6.5, 0)))),
    ("no_contacts", dict(contacts=False)),
    ("no_tap", dict(tap=None)),
])
def test_ring_that_is_no_guard_ring_fails(tmp_path, case, arguments):
    layout, cell = synthetic_ring(tmp_path / f"{case}.gds", **arguments)
    with pytest.raises(checks.CheckError, match="no closed guard ring"):
        checks.ring_around(layout, cell, TECH)


def test_device_just_inside_and_on_the_ring(tmp_path):
    # The emitter window is 0.07 um wide and the ring's inside edge is at 5 um
    inside = synthetic_ring(tmp_path / "inside.gds", devices=((4.965, 0),))
    on_ring = synthetic_ring(tmp_path / "on.gds", devices=((4.967, 0),))
    assert checks.ring_around(*inside, TECH)[0] == "substrate"
    with pytest.raises(checks.CheckError, match="no closed guard ring"):
        checks.ring_around(*on_ring, TECH)


@pytest.mark.parametrize("extra, guard", [(7, "GND"), (3, "SUB")])
def test_innermost_of_two_rings_guards_the_devices(tmp_path, extra, guard):
    # A second ring labelled SUB, drawn after the main one, outside it or inside it
    layout, cell = synthetic_ring(tmp_path / "nested.gds", rings=[(db.DBox(-extra, -extra, extra, extra), "SUB")])
    assert checks.ring_around(layout, cell, TECH) == ("substrate", 2, [guard])


@pytest.mark.parametrize("side", [-1, 1])
def test_ring_beside_the_devices_is_passed_over(tmp_path, side):
    # The main ring holds the devices, and a second one stands clear of it on either side
    layout, cell = synthetic_ring(tmp_path / "beside.gds",
                                  rings=[(db.DBox(min(side * 8, side * 12), -2, max(side * 8, side * 12), 2), "SUB")])
    assert checks.ring_around(layout, cell, TECH) == ("substrate", 2, ["GND"])


def test_unlabelled_ring_fails(tmp_path):
    layout, cell = synthetic_ring(tmp_path / "unlabelled.gds", label=None)
    with pytest.raises(checks.CheckError, match="carries no pin label"):
        checks.ring_around(layout, cell, TECH)


@pytest.mark.parametrize("name, kind", [("ring_nwell_w10_h10", "nwell"), ("ring_nwell_w30_h4_r1p2", "nwell"),
                                        ("ring_substrate_w10_h10", "substrate"),
                                        ("ring_substrate_w10_h10_r2", "substrate")])
def test_empty_ring_passes_with_its_net(empty_rings, name, kind):
    passed, lines = checks.check_cell(empty_rings / "gds" / f"{name}.gds", TECH, ring_only=True)
    net = "VCC" if kind == "nwell" else "GND"
    assert passed and f"closed {kind} ring on {net}" in lines[0], lines


@pytest.mark.parametrize("name", [name for name, (kind, _) in CELLS.items() if kind == "guard_ring"])
def test_ring_closes_around_its_device(built, name):
    parameters = CELLS[name][1]
    passed, lines = checks.check_cell(built / "gds" / f"{name}.gds", TECH)
    net = "VCC" if parameters["kind"] == "nwell" else "GND"
    channels = parameters.get("fingers", 1)
    assert passed, lines
    assert lines == [f"pass {name} ring: closed {parameters['kind']} ring on {net} around {channels} device markers",
                     f"pass {name} devices: one mos device"]
    layout, cell = checks.load(built / "gds" / f"{name}.gds")
    assert cell.child_instances() == 1


def test_pair_without_emitter_windows_fails(built, tmp_path):
    layout, cell = checks.load(built / "gds" / f"{PAIRS[0]}.gds")
    layout.clear_layer(layer(layout, "EmWind"))
    path = tmp_path / "windowless.gds"
    layout.write(str(path))
    passed, lines = checks.check_cell(path, TECH)
    assert not passed
    assert lines[-1] == f"FAIL {PAIRS[0]} devices: no device markers", lines


def test_bare_ring_passes_only_when_said(tmp_path):
    layout, cell = synthetic_ring(tmp_path / "bare.gds", devices=())
    assert checks.check_primitive(layout, cell, TECH, ring_only=True)[0]
    passed, lines = checks.check_primitive(layout, cell, TECH)
    assert not passed and lines[-1] == "FAIL ring devices: no device markers"


def test_ring_said_bare_that_holds_devices_fails(tmp_path):
    layout, cell = synthetic_ring(tmp_path / "ring.gds")
    passed, lines = checks.check_primitive(layout, cell, TECH, ring_only=True)
    assert not passed and lines[-1] == "FAIL ring devices: a bare ring holds npn devices"


def test_lone_device_in_its_ring_needs_no_groups(tmp_path):
    layout, cell = synthetic_ring(tmp_path / "lone.gds", devices=((0, 0),))
    passed, lines = checks.check_primitive(layout, cell, TECH)
    assert passed and lines[-1] == "pass ring devices: one npn device", lines


def test_check_fails_on_a_mirror_without_its_ring(tmp_path):
    mirror = MIRRORS[0]
    passed, lines = check_with_fault(tmp_path, "guard_ring_removed", mirror)
    assert not passed
    assert lines[0].startswith(f"FAIL {mirror} ring: no closed guard ring")
    assert all(line.startswith("pass") for line in lines[1:]), lines


# orders and groups

@pytest.mark.parametrize("first, second", [(0.003, 0.009), (0.009, 0.003)])
def test_centroid_spread_takes_the_widest_of_three_groups(first, second):
    found = [checks.Unit("A", 0, 0, 1), checks.Unit("B", first, 0, 1), checks.Unit("C", 0, second, 1),
             checks.Unit(checks.DUMMY, 50, 50, 1)]
    assert checks.centroid_spread(found) == (pytest.approx(first), pytest.approx(second))


def test_centroid_spread_needs_two_groups():
    with pytest.raises(checks.CheckError, match="1 active groups"):
        checks.centroid_spread([checks.Unit("A", 0, 0, 1), checks.Unit(checks.DUMMY, 1, 0, 1)])


@pytest.mark.parametrize("kind", ["resistor", "mos"])
@pytest.mark.parametrize("sequence, good", [
    ("-ABBA-", True), ("-ABCBA-", True), ("--ABBA--", True), ("-ABCDDCBA-", True),
    ("-ABAB-", False), ("ABBA", False), ("-AB-BA-", False), ("-AA-", False),
    ("-ABBA", False), ("ABBA-", False), ("--ABBA-", False), ("-ABBA--", False), ("--", False),
])
def test_row_order(sequence, kind, good):
    assert checks.row_order_good(sequence, kind)[0] is good


@pytest.mark.parametrize("sequence, good", [
    ("-ABBA-", True), ("-ABBAABBA-", True),
    ("-AABB-", False), ("-ABBA", False), ("ABBA-", False), ("--ABBA--", False), ("-ABBAAB-", False),
    ("-BAAB-", False), ("--", False),
])
def test_pair_row_order(sequence, good):
    assert checks.row_order_good(sequence, "npn")[0] is good


@pytest.mark.parametrize("rows, good", [
    (["------", "-ABBA-", "-ABBA-", "------"], True),
    (["----", "-AB-", "-BA-", "----"], True),
    (["------", "-AABB-", "-AABB-", "------"], False),
    (["------", "-ABBA-", "-AB-A-", "------"], False),
    (["------", "AABBA-", "-ABBA-", "------"], False),
    (["------", "-ABBA-", "-ABB-", "------"], False),
    (["-ABBA-"], False),
])
def test_grid_order(rows, good):
    assert checks.grid_order_good(rows) is good


@pytest.mark.parametrize("step, rows", [(GRID, ["AB"]), (GRID + 0.001, ["B", "A"])])
def test_grid_row_tolerance(step, rows):
    found = [checks.Unit("A", 0, 0, 1), checks.Unit("B", 1, step, 1)]
    assert checks.grid(found, GRID) == rows


def test_grid_reads_rows_from_the_top():
    found = [checks.Unit(group, x, y, 1) for group, x, y in
             [("-", 0, 0), ("B", 1, 0), ("-", 2, 0), ("-", 0, 1), ("A", 1, 1), ("-", 2, 1.003)]]
    assert checks.grid(found, GRID) == ["-A-", "-B-"]


@pytest.mark.parametrize("label, resistor, capacitor", [
    ("A1", "A", None), ("B2", "B", None), ("A3", None, None), ("AB1", None, None),
    ("PLUS_A", None, "A"), ("MINUS_B", None, "B"), ("PLUS_", None, None), ("D1", "D", None), ("GND", "-", "-"), ("", None, None),
])
def test_group_labels(label, resistor, capacitor):
    assert checks.resistor_group(label) == resistor
    assert checks.capacitor_group(label) == capacitor


def test_resistor_pins_pair_up_in_letter_order():
    pairs = checks.mirror_pairs("resistor", ["C1", "A1", "B2", "A2", "B1", "C2", "GND"])
    assert pairs == [("A1", "B1"), ("A2", "B2")]


def test_a_fourth_resistor_is_no_dummy():
    pairs = checks.mirror_pairs("resistor", ["A1", "A2", "B1", "B2", "C1", "C2", "D1", "D2", "GND"])
    assert pairs == [("A1", "B1"), ("A2", "B2"), ("C1", "D1"), ("C2", "D2")]


class TechWithoutMim(Tech):
    def layer(self, name, purpose="drawing"):
        if name == "MIM":
            raise KitError("layer MIM.drawing is not in the kit's layer table")
        return super().layer(name, purpose)


def test_unreadable_layer_fails(built):
    path = built / "gds" / f"{PAIRS[0]}.gds"
    passed, lines = checks.check_cell(path, TechWithoutMim())
    assert not passed
    assert lines[0].startswith(f"FAIL {PAIRS[0]} ring: cannot read layer MIM.drawing")
