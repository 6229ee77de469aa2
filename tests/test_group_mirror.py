# Tests of the group mirror: its orders, parameter checks, netlists and layout checks
import re
from collections import Counter

import klayout.db as db
import pytest
from conftest import ROOT, build_into, run_build

from sg13layout import checks
from sg13layout.catalogue import CELLS
from sg13layout.group_mirror import (MAX_OUTPUTS, GroupMirrorError, _check, device_counts, interleave,
                                     layout_rows, netlist)
from sg13layout.tech import KitError, Tech

TECH = Tech()
GRID = TECH.grid
GROUP_CELLS = [name for name, (kind, _) in CELLS.items() if kind == "group_mirror"]
REFUSED = ROOT / "tests" / "cases" / "group_mirror_refused.toml"
BASE = dict(name="case", kind="nmos", diodes={"DIODE": 1}, outputs={"OUT": 4}, w=5.0, l=0.5, fingers=2)


@pytest.fixture(scope="module")
def groups_built(tmp_path_factory):
    return build_into(tmp_path_factory, "group_mirrors", cells=",".join(GROUP_CELLS))


def centre_of(order, name):
    places = [index for index, group in enumerate(order) if group == name]
    return sum(places) / len(places)


# orders

@pytest.mark.parametrize("counts", [
    {"A": 1, "B": 58}, {"A": 2, "B": 116}, {"A": 2, "B": 4, "C": 4}, {"P": 2, "S": 2, "G": 20, "D": 2, "T": 2},
    {"A": 3, "B": 8}, {"A": 8, "B": 3}, {"A": 1, "B": 2, "C": 6},
])
def test_every_group_sits_at_the_middle(counts):
    order = interleave(counts)
    assert order == order[::-1]
    assert Counter(order) == Counter(counts)
    middle = (len(order) - 1) / 2
    for name in counts:
        assert centre_of(order, name) == pytest.approx(middle)


@pytest.mark.parametrize("counts", [{"A": 1, "B": 1}, {"A": 1, "B": 2, "C": 3}])
def test_two_odd_groups_have_no_centred_order(counts):
    with pytest.raises(GroupMirrorError, match="odd counts"):
        interleave(counts)


def test_rows_read_in_turn_are_unchanged_by_a_half_turn():
    rows = layout_rows({"A": 2, "B": 116}, 2)
    assert [len(row) for row in rows] == [59, 59]
    assert rows[1] == rows[0][::-1]
    # The two diode devices stand one above the other in the middle column
    assert rows[0].index("A") == rows[1].index("A") == 29


def test_an_odd_group_needs_one_row():
    with pytest.raises(GroupMirrorError, match="do not fill 2 equal rows"):
        layout_rows({"A": 1, "B": 58}, 2)


def test_split_doubles_the_counts():
    assert device_counts({"PGATE": 1}, {"STACK": 1, "GATE": 10}, 2, True) == {"PGATE": 2, "STACK": 2, "GATE": 20}
    assert device_counts({"PGATE": 1}, {"STACK": 1, "GATE": 10}, 2, False) == {"PGATE": 1, "STACK": 1, "GATE": 10}


# parameter checks

@pytest.mark.parametrize("changes, words", [
    (dict(outputs={"OUT": 0}), ["group OUT", "got 0"]),
    (dict(diodes={"DIODE": 0}), ["group DIODE", "got 0"]),
    (dict(outputs={}), ["outputs must name one group"]),
    (dict(diodes={}), ["diodes must name one group"]),
    (dict(outputs={"OUT": 2.0}), ["group OUT", "got 2.0"]),
    (dict(w=5.002), ["w = 5.002 um is off the kit's 0.005 um grid"]),
    (dict(l=0.503), ["l = 0.503 um is off the kit's 0.005 um grid"]),
    (dict(w=5.005, split=True), ["w = 2.5025 um is off the kit's 0.005 um grid"]),
    (dict(kind="nokit"), ["kind must be one of nmos, pmos", "'nokit'"]),
    (dict(rows=3), ["rows must be 1 or 2, got 3"]),
    (dict(rows=0), ["rows must be 1 or 2, got 0"]),
    (dict(dummies=0), ["dummies must be a whole number of at least 1, got 0"]),
    (dict(outputs={f"OUT{index}": 2 for index in range(MAX_OUTPUTS + 1)}), ["9 output groups, at most 8"]),
    (dict(fingers=1, w=2.5, split=True), ["split needs two fingers or more, got 1"]),
    (dict(l=0.125), ["0.125", "Gat.a1"]),
    (dict(outputs={"OUT": 1}), ["DIODE, OUT have odd counts", "split=True"]),
    (dict(rows=2), ["in 2 row(s)", "5 devices do not fill 2 equal rows", "split=True"]),
    (dict(outputs={"GND": 2}), ["group name 'GND'"]),
    (dict(outputs={"IN": 2}), ["group name 'IN'"]),
    (dict(outputs={"out": 2}), ["group name 'out'"]),
    (dict(diodes={"OUT": 2}), ["OUT named as diode and output group"]),
    (dict(split="yes"), ["split must be true or false"]),
])
def test_refused(changes, words):
    with pytest.raises(GroupMirrorError) as error:
        netlist(**{**BASE, **changes})
    for word in words:
        assert word in str(error.value)


def test_largest_accepted_counts():
    outputs = {f"OUT{index}": 2 for index in range(MAX_OUTPUTS)}
    assert len(netlist(**{**BASE, "diodes": {"DIODE": 2}, "outputs": outputs, "rows": 2}).ports) == MAX_OUTPUTS + 2


@pytest.mark.parametrize("changes", [dict(current_ma=0), dict(current_ma=-1.0), dict(current_ma="15")])
def test_current_refused(changes):
    arguments = {**BASE, "rows": 1, "dummies": 1, "split": False, "tech": TECH, **changes}
    with pytest.raises(GroupMirrorError, match="current_ma must be a positive number"):
        _check(**arguments)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        netlist(**BASE, tech=Tech("nokit"))


def test_build_refuses_and_leaves_nothing(tmp_path):
    for cell, words in (("group_mirror_nokit", ["kind must be one of", "'nokit'"]),
                        ("group_mirror_two_odd", ["odd counts", "split=True"])):
        result = run_build(tmp_path, cells=cell, table=REFUSED)
        assert result.returncode == 1
        for word in words:
            assert word in result.stderr
        assert not list(tmp_path.rglob(f"{cell}*"))


# netlists

def devices_of(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("XM")]
    return [(fields[1:5], fields[5], dict(field.split("=") for field in fields[6:])) for fields in lines]


def test_split_netlist_says_so_and_carries_every_device():
    text = netlist("reference", "pmos", {"PGATE": 1}, {"STACK": 1, "GATE": 10}, 10.0, 1.0, 2, rows=2,
                   split=True).text()
    assert "* diode units on IN: PGATE 1\n" in text
    assert "* each 10/1 um unit of 2 fingers is drawn as 2 one-finger devices of 5/1 um in parallel" in text
    devices = devices_of(text)
    nodes = [device[0] for device in devices]
    assert nodes.count(["PGATE", "IN", "VCC", "VCC"]) == 0
    assert nodes.count(["IN", "IN", "VCC", "VCC"]) == 2
    assert nodes.count(["STACK", "IN", "VCC", "VCC"]) == 2
    assert nodes.count(["GATE", "IN", "VCC", "VCC"]) == 20
    assert nodes.count(["VCC"] * 4) == 4
    assert {(model, parameters["w"], parameters["l"], parameters["ng"]) for _, model, parameters in devices} == \
        {("sg13_lv_pmos", "5u", "1u", "1")}
    assert not any("m" in parameters for _, _, parameters in devices)


@pytest.mark.parametrize("name", GROUP_CELLS)
def test_netlist_matches_the_drawing(groups_built, name):
    parameters = CELLS[name][1]
    text = (groups_built / "spice" / f"{name}.spice").read_text()
    assert text == (ROOT / "cells" / f"{name}.spice").read_text()
    devices = devices_of(text)
    ports = re.search(r"^\.subckt \S+ (.*)$", text, re.M).group(1).split()
    source = {"nmos": "GND", "pmos": "VCC"}[parameters["kind"]]
    assert ports == ["IN", *parameters["outputs"], source]

    # Instances of the kit's cell, one a device, with the netlist's kind and size
    layout, cell = checks.load(groups_built / "gds" / f"{name}.gds")
    instances = list(cell.each_inst())
    assert len(instances) == len(devices)
    assert {instance.cell.name for instance in instances} == {parameters["kind"]}
    assert {f"sg13_lv_{parameters['kind']}"} == {model for _, model, _ in devices}
    split = parameters.get("split", False)
    fingers = parameters["fingers"]
    channels = (db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer("Activ"))))
                & db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer("GatPoly")))))
    channels.merge()
    assert channels.count() == len(devices) * (1 if split else fingers)
    sizes = {(round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))
             for box in (polygon.bbox() for polygon in channels.each())}
    assert sizes == {(parameters["w"] / fingers, parameters["l"])}
    expected_ng = "1" if split else str(fingers)
    assert {parameters["ng"] for _, _, parameters in devices} == {expected_ng}

    # Units of each group, and the dummies at both ends of every row
    rows = parameters.get("rows", 1)
    each = fingers if split else 1
    nodes = [device[0] for device in devices]
    for group, count in parameters["outputs"].items():
        assert nodes.count([group, "IN", source, source]) == count * each
    assert nodes.count(["IN", "IN", source, source]) == sum(parameters["diodes"].values()) * each
    assert nodes.count([source] * 4) == 2 * rows * parameters.get("dummies", 1)


# layout checks on the catalogue's cells and on broken copies of them

@pytest.mark.parametrize("name", GROUP_CELLS)
def test_catalogue_cells_pass_every_check(groups_built, name):
    passed, lines = checks.check_cell(groups_built / "gds" / f"{name}.gds", TECH)
    assert passed, lines
    assert [line.split()[2] for line in lines] == ["ring:", "centroid:", "order:", "pins:"]
    ring = {"nmos": "closed substrate ring on GND", "pmos": "closed nwell ring on VCC"}[CELLS[name][1]["kind"]]
    assert ring in lines[0]


def test_two_rows_are_read_as_rows(groups_built):
    layout, cell = checks.load(groups_built / "gds" / "group_mirror_pmos_reference.gds")
    found = checks.units(layout, cell, TECH, checks.mos_groups(checks.label_names(layout, cell, TECH)))
    # IN is A; DETECT_TAIL, GATE, STACK and THRESHOLD are B to E in name order
    assert checks.grid(found, GRID) == ["-CCCCCADBECCCCC-", "-CCCCCEBDACCCCC-"]


def broken(source, target, change):
    """A copy of a built cell with one change drawn into it."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cells()[0]
    change(layout, cell)
    layout.write(str(target))
    return target


def instance_at(layout, cell, unit):
    point = db.DPoint(unit.x, unit.y)
    (found,) = [instance for instance in cell.each_inst() if instance.dbbox().contains(point)]
    return found


def units_of(layout, cell):
    return checks.units(layout, cell, TECH, checks.mos_groups(checks.label_names(layout, cell, TECH)))


def move_first(group, dx, dy):
    def change(layout, cell):
        unit = next(unit for unit in units_of(layout, cell) if unit.group == group)
        instance_at(layout, cell, unit).transform(db.DTrans(db.DVector(dx, dy)))
    return change


def drop_last_dummy(layout, cell):
    rows = {}
    for unit in units_of(layout, cell):
        rows.setdefault(round(unit.y, 3), []).append(unit)
    top = max(rows)
    last = max(rows[top], key=lambda unit: unit.x)
    assert last.group == checks.DUMMY
    instance_at(layout, cell, last).delete()


def drop_pin(name):
    def change(layout, cell):
        metal, box = checks.pins(layout, cell, TECH)[name]
        shapes = cell.shapes(layout.layer(*TECH.layer(metal, "pin")))
        (shape,) = [shape for shape in shapes.each() if shape.dbbox() == box]
        shapes.erase(shape)
    return change


def verdicts(lines):
    return {line.split()[2].rstrip(":"): line.split()[0] for line in lines}


@pytest.mark.parametrize("name, change, failed", [
    # One of four B3N devices (B) 0.1 um to the right moves its group 0.025 um off the centre
    ("group_mirror_b3", move_first("B", 0.1, 0), {"centroid"}),
    # One of two diode devices 0.1 um to the right moves the diodes 0.05 um off the centre
    ("group_mirror_e3_r2_i15p2", move_first("A", 0.1, 0), {"centroid"}),
    # Moved 0.1 um up it also leaves its row, which the order reads as a row of its own
    ("group_mirror_e3_r2_i15p2", move_first("A", 0, 0.1), {"centroid", "order"}),
    ("group_mirror_e3_r2_i15p2", drop_last_dummy, {"order"}),
    ("group_mirror_pmos_reference", drop_last_dummy, {"order"}),
    ("group_mirror_b3", drop_last_dummy, {"order"}),
    ("group_mirror_pmos_reference", drop_pin("GATE"), {"pins"}),
])
def test_broken_copy_fails_its_check(groups_built, tmp_path, name, change, failed):
    path = broken(groups_built / "gds" / f"{name}.gds", tmp_path / f"{name}.gds", change)
    passed, lines = checks.check_cell(path, TECH)
    assert not passed
    assert {item for item, verdict in verdicts(lines).items() if verdict == "FAIL"} == failed, lines


def test_grid_step_move_passes_and_just_past_fails(groups_built, tmp_path):
    # One of four devices moved 4 grid steps moves its group by one; 4 steps and a nanometre go past it
    source = groups_built / "gds" / "group_mirror_b3.gds"
    within = broken(source, tmp_path / "within.gds", move_first("B", 4 * GRID, 0))
    past = broken(source, tmp_path / "past.gds", move_first("B", 4 * GRID + 0.001, 0))
    assert verdicts(checks.check_cell(within, TECH)[1])["centroid"] == "pass"
    assert verdicts(checks.check_cell(past, TECH)[1])["centroid"] == "FAIL"


def test_ring_removed_fails(groups_built, tmp_path):
    def remove_ring(layout, cell):
        activ = layout.layer(*TECH.layer("Activ"))
        for shape in list(cell.shapes(activ).each()):
            shape.delete()
    path = broken(groups_built / "gds" / "group_mirror_pmos_reference.gds", tmp_path / "bare.gds", remove_ring)
    passed, lines = checks.check_cell(path, TECH)
    assert not passed
    assert verdicts(lines)["ring"] == "FAIL"


# the checks' own pieces

@pytest.mark.parametrize("rows, good", [
    (["-AB-", "-BA-"], True),
    (["--ABC--", "--CBA--"], True),
    (["-BAB-", "-BAB-"], True),
    (["-AB-", "-AB-"], False),
    (["-AB-", "-BA"], False),
    (["-AB", "-BA"], False),
    (["AB-", "BA-"], False),
    (["-AB-", "--BA--"], False),
    (["--AB-", "-BA--"], False),
    (["-A-B-", "-B-A-"], False),
    (["-AA-", "-AA-"], False),
    ([], False),
])
def test_rows_order(rows, good):
    assert checks.rows_order_good(rows) is good


def test_mirror_labels_keep_their_letters():
    groups = checks.mos_groups({"IN", "OUT", "GND"})
    assert {label: groups[label] for label in ("IN", "OUT", "GND")} == checks.MIRROR_GROUPS


def test_outputs_take_letters_in_name_order():
    groups = checks.mos_groups({"VCC", "THRESHOLD", "IN", "GATE", "STACK"})
    assert groups == {"IN": "A", "GATE": "B", "STACK": "C", "THRESHOLD": "D", "GND": checks.DUMMY,
                      "VCC": checks.DUMMY}


def test_twenty_five_output_labels_run_to_z():
    groups = checks.mos_groups({f"OUT{index:02}" for index in range(25)})
    assert groups["OUT24"] == "Z"


def test_too_many_output_labels_fail():
    with pytest.raises(checks.CheckError, match="26 output labels"):
        checks.mos_groups({f"OUT{index:02}" for index in range(26)})
