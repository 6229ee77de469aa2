# Tests of the MOS differential pair: its order, parameter checks, netlists and layout checks
import re

import klayout.db as db
import pytest
from conftest import ROOT, build_into, run_build

from opamp import sizing
from sg13layout import checks
from sg13layout.catalogue import CELLS
from sg13layout.mos_pair import (MosPairError, centred_order, least_finger_width, netlist, source_bar_height)
from sg13layout.tech import KitError, Tech

TECH = Tech()
GRID = TECH.grid
PAIR_CELLS = [name for name, (kind, _) in CELLS.items() if kind == "mos_pair"]
DETECTOR = "mos_pair_pmos_w40_l0p5_f2"
REFUSED = ROOT / "tests" / "cases" / "mos_pair_refused.toml"
SIDE_BY_SIDE = ROOT / "tests" / "cases" / "mos_pair_side_by_side.py"
BASE = dict(name="case", kind="nmos", w=8.0, l=0.5, fingers=2, units=2)


@pytest.fixture(scope="module")
def pairs_built(tmp_path_factory):
    return build_into(tmp_path_factory, "mos_pairs", cells=",".join(PAIR_CELLS))


def centre_of(order, side):
    places = [index for index, letter in enumerate(order) if letter == side]
    return sum(places) / len(places)


# order and the source bar

@pytest.mark.parametrize("count, expected", [(2, "ABBA"), (4, "ABBAABBA"), (6, "ABBAABBAABBA")])
def test_both_sides_sit_at_the_middle(count, expected):
    order = centred_order(count)
    assert order == expected
    assert order.count("A") == order.count("B") == count
    assert centre_of(order, "A") == centre_of(order, "B") == pytest.approx((len(order) - 1) / 2)


@pytest.mark.parametrize("count", [1, 3])
def test_odd_count_has_no_centred_order(count):
    with pytest.raises(MosPairError, match=f"{count} devices a side have no centred order"):
        centred_order(count)


def test_least_finger_width_holds_two_drain_pads_and_the_bar():
    # Two drain pads of 0.45 um, the Metal2 space of 0.21 um on each side of the bar, one Via1 pad of 0.29 um
    assert least_finger_width(TECH) == pytest.approx(1.61)
    assert source_bar_height(TECH, 1.61) == pytest.approx(0.29)


@pytest.mark.parametrize("finger, height", [(1.61, 0.29), (2.0, 0.68), (2.11, 0.79), (2.12, 0.8), (20.0, 0.8)])
def test_source_bar_is_as_wide_as_the_finger_allows(finger, height):
    assert source_bar_height(TECH, finger) == pytest.approx(height)


# parameter checks

@pytest.mark.parametrize("changes, words", [
    (dict(kind="nokit"), ["kind must be one of nmos, pmos", "'nokit'"]),
    (dict(units=0), ["units must be a whole number of at least 1, got 0"]),
    (dict(units=2.0), ["units must be a whole number of at least 1, got 2.0"]),
    (dict(units=True), ["units must be a whole number of at least 1, got True"]),
    (dict(w=8.002), ["w = 8.002 um is off the kit's 0.005 um grid"]),
    (dict(l=0.503), ["l = 0.503 um is off the kit's 0.005 um grid"]),
    (dict(l=0.125), ["0.125", "Gat.a1"]),
    (dict(w=8.005, split=True), ["w = 4.0025 um is off the kit's 0.005 um grid"]),
    (dict(dummies=0), ["dummies must be a whole number of at least 1, got 0"]),
    (dict(fingers=1, w=4.0, split=True), ["split needs two fingers or more, got 1"]),
    (dict(split="yes"), ["split must be true or false"]),
    (dict(units=1), ["1 devices a side have no centred order", "split=True"]),
    (dict(units=3), ["3 devices a side have no centred order", "split=True"]),
    (dict(units=3, fingers=1, w=4.0), ["3 devices a side have no centred order"]),
    (dict(units=1, fingers=3, w=6.0, split=True), ["3 devices a side have no centred order"]),
    (dict(w=3.2), ["finger width 1.6 um is under 1.61 um"]),
    (dict(w=3.23), ["finger width 1.615 um is not a multiple of 0.01 um"]),
    (dict(w=2.005, fingers=1), ["finger width 2.005 um is not a multiple of 0.01 um"]),
])
def test_refused(changes, words):
    with pytest.raises(MosPairError) as error:
        netlist(**{**BASE, **changes})
    for word in words:
        assert word in str(error.value)


def test_split_hint_only_where_splitting_helps():
    with pytest.raises(MosPairError) as error:
        netlist(**{**BASE, "units": 3, "fingers": 1, "w": 4.0})
    assert "split" not in str(error.value)


@pytest.mark.parametrize("changes", [
    dict(units=1, split=True), dict(dummies=1), dict(l=0.13), dict(w=3.22), dict(w=2.01, fingers=1),
    dict(fingers=2, w=4.0, units=1, split=True), dict(kind="pmos"),
])
def test_accepted_at_each_limit(changes):
    netlist(**{**BASE, **changes})


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        netlist(**BASE, tech=Tech("nokit"))


def test_build_refuses_and_leaves_nothing(tmp_path):
    for cell, words in (("mos_pair_nokit", ["kind must be one of", "'nokit'"]),
                        ("mos_pair_unsplit", ["no centred order", "split=True"])):
        result = run_build(tmp_path, cells=cell, table=REFUSED)
        assert result.returncode == 1
        for word in words:
            assert word in result.stderr
        assert not list(tmp_path.rglob(f"{cell}*"))


# netlists

def devices_of(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("XM")]
    return [(fields[1:5], fields[5], dict(field.split("=") for field in fields[6:])) for fields in lines]


def test_detector_netlist_in_drawing_order():
    text = netlist(DETECTOR, **CELLS[DETECTOR][1]).text()
    assert f".subckt {DETECTOR} DA GA DB GB S VCC\n" in text
    assert "* each 40/0.5 um unit of 2 fingers is drawn as 2 one-finger devices of 20/0.5 um in parallel" in text
    devices = devices_of(text)
    dummy, a, b = ["VCC"] * 4, ["DA", "GA", "S", "VCC"], ["DB", "GB", "S", "VCC"]
    assert [nodes for nodes, _, _ in devices] == [dummy, a, b, b, a, dummy]
    assert {(model, values["w"], values["l"], values["ng"]) for _, model, values in devices} == \
        {("sg13_lv_pmos", "20u", "0.5u", "1")}
    assert not any("m" in values for _, _, values in devices)


def test_nmos_bulk_is_ground():
    text = netlist("case", "nmos", 8.0, 0.5, 2, units=2, dummies=2).text()
    nodes = [nodes for nodes, _, _ in devices_of(text)]
    assert nodes[:2] == nodes[-2:] == [["GND"] * 4] * 2
    assert nodes[2] == ["DA", "GA", "S", "GND"]
    assert "one-finger" not in text


def test_detector_cell_is_the_schematic_comparator():
    # The two comparator devices of the amplifier's schematic, one a side
    parameters = CELLS[DETECTOR][1]
    assert (parameters["kind"], parameters["units"]) == ("pmos", 1)
    assert (parameters["w"], parameters["l"], parameters["fingers"]) == \
        (sizing.COMPARATOR_W, sizing.COMPARATOR_L, sizing.COMPARATOR_FINGERS)


@pytest.mark.parametrize("name", PAIR_CELLS)
def test_netlist_matches_the_drawing(pairs_built, name):
    parameters = CELLS[name][1]
    text = (pairs_built / "spice" / f"{name}.spice").read_text()
    assert text == (ROOT / "cells" / f"{name}.spice").read_text()
    bulk = {"nmos": "GND", "pmos": "VCC"}[parameters["kind"]]
    ports = re.search(r"^\.subckt \S+ (.*)$", text, re.M).group(1).split()
    assert ports == ["DA", "GA", "DB", "GB", "S", bulk]
    devices = devices_of(text)

    # Instances of the kit's cell, one a device left to right, B flipped about the centre line
    layout, cell = checks.load(pairs_built / "gds" / f"{name}.gds")
    instances = sorted(cell.each_inst(), key=lambda instance: instance.dcplx_trans.disp.x)
    assert len(instances) == len(devices)
    assert {instance.cell.name for instance in instances} == {parameters["kind"]}
    flipped = [instance.dcplx_trans.is_mirror() for instance in instances]
    assert flipped == [nodes[0] == "DB" for nodes, _, _ in devices]

    split = parameters.get("split", False)
    fingers = parameters["fingers"]
    channels = (db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer("Activ"))))
                & db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer("GatPoly")))))
    channels.merge()
    assert channels.count() == len(devices) * (1 if split else fingers)
    sizes = {(round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))
             for box in (polygon.bbox() for polygon in channels.each())}
    assert sizes == {(parameters["w"] / fingers, parameters["l"])}

    each = fingers if split else 1
    nodes = [device[0] for device in devices]
    units = parameters.get("units", 1)
    assert nodes.count(["DA", "GA", "S", bulk]) == nodes.count(["DB", "GB", "S", bulk]) == units * each
    dummies = parameters.get("dummies", 1)
    assert nodes[:dummies] == nodes[-dummies:] == [[bulk] * 4] * dummies
    assert nodes.count([bulk] * 4) == 2 * dummies


# layout checks on the catalogue's cells and on broken copies of them

@pytest.mark.parametrize("name", PAIR_CELLS)
def test_catalogue_cells_pass_every_check(pairs_built, name):
    passed, lines = checks.check_cell(pairs_built / "gds" / f"{name}.gds", TECH)
    assert passed, lines
    assert [line.split()[2] for line in lines] == ["ring:", "centroid:", "order:", "pins:"]
    ring = {"nmos": "closed substrate ring on GND", "pmos": "closed nwell ring on VCC"}[CELLS[name][1]["kind"]]
    assert ring in lines[0]


def test_detector_reads_as_abba(pairs_built):
    layout, cell = checks.load(pairs_built / "gds" / f"{DETECTOR}.gds")
    found = checks.units(layout, cell, TECH, checks.mos_groups(checks.label_names(layout, cell, TECH)))
    assert checks.order(found) == "-ABBA-"


def broken(source, target, change):
    """A copy of a built cell with one change drawn into it."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cells()[0]
    change(layout, cell)
    layout.write(str(target))
    return target


def units_of(layout, cell):
    return checks.units(layout, cell, TECH, checks.mos_groups(checks.label_names(layout, cell, TECH)))


def instance_at(layout, cell, unit):
    point = db.DPoint(unit.x, unit.y)
    (found,) = [instance for instance in cell.each_inst() if instance.dbbox().contains(point)]
    return found


def move_first(side, dx):
    def change(layout, cell):
        unit = next(unit for unit in units_of(layout, cell) if unit.group == side)
        instance_at(layout, cell, unit).transform(db.DTrans(db.DVector(dx, 0)))
    return change


def drop_last_dummy(layout, cell):
    last = units_of(layout, cell)[-1]
    assert last.group == checks.DUMMY
    instance_at(layout, cell, last).delete()


def open_ring(layout, cell):
    """A gap cut across the right side of the ring's Activ."""
    activ = cell.shapes(layout.layer(*TECH.layer("Activ")))
    ring = db.Region(activ)
    right = ring.bbox().right
    gap = db.Box(right - 5000, -250, right + 1000, 250)
    activ.clear()
    activ.insert(ring - db.Region(gap))


def move_pin(name, dy):
    def change(layout, cell):
        metal, box = checks.pins(layout, cell, TECH)[name]
        for purpose in ("pin", "text"):
            shapes = cell.shapes(layout.layer(*TECH.layer(metal, purpose)))
            for shape in list(shapes.each()):
                if shape.is_text():
                    inside = box.contains(db.DPoint(shape.dtext.x, shape.dtext.y))
                else:
                    inside = shape.dbbox() == box
                if inside:
                    shape.transform(db.DTrans(db.DVector(0, dy)))
    return change


def drop_label(name):
    def change(layout, cell):
        metal, _ = checks.pins(layout, cell, TECH)[name]
        texts = cell.shapes(layout.layer(*TECH.layer(metal, "text")))
        (shape,) = [shape for shape in texts.each() if shape.is_text() and shape.text_string == name]
        texts.erase(shape)
    return change


def verdicts(lines):
    return {line.split()[2].rstrip(":"): line.split()[0] for line in lines}


@pytest.mark.parametrize("name, change, failed", [
    # One of two A devices 0.1 um to the right moves side A 0.05 um off the centre
    (DETECTOR, move_first("A", 0.1), {"centroid"}),
    # One of four B devices 0.1 um to the left moves side B 0.025 um off the centre
    ("mos_pair_nmos_w10_l1_f2_u4_d2", move_first("B", -0.1), {"centroid"}),
    (DETECTOR, drop_last_dummy, {"order"}),
    ("mos_pair_nmos_w10_l1_f2_u4_d2", drop_last_dummy, {"order"}),
    (DETECTOR, open_ring, {"ring"}),
    ("mos_pair_nmos_w3p22_l0p13_f2_u2", open_ring, {"ring"}),
    # The worst pair of pins decides, whichever pair it is
    (DETECTOR, move_pin("DB", 2 * GRID), {"pins"}),
    (DETECTOR, move_pin("GB", -2 * GRID), {"pins"}),
    (DETECTOR, drop_label("GB"), {"pins"}),
    # Without DB the cell reads as a mirror, whose groups the devices mix
    (DETECTOR, drop_label("DB"), {"devices"}),
])
def test_broken_copy_fails_its_check(pairs_built, tmp_path, name, change, failed):
    path = broken(pairs_built / "gds" / f"{name}.gds", tmp_path / f"{name}.gds", change)
    passed, lines = checks.check_cell(path, TECH)
    assert not passed
    assert {item for item, verdict in verdicts(lines).items() if verdict == "FAIL"} == failed, lines


def test_grid_step_move_passes_and_just_past_fails(pairs_built, tmp_path):
    # One of two A devices moved 2 grid steps moves its side by one; 2 steps and a nanometre go past it
    source = pairs_built / "gds" / f"{DETECTOR}.gds"
    within = broken(source, tmp_path / "within.gds", move_first("A", 2 * GRID))
    past = broken(source, tmp_path / "past.gds", move_first("A", 2 * GRID + 0.001))
    assert verdicts(checks.check_cell(within, TECH)[1])["centroid"] == "pass"
    assert verdicts(checks.check_cell(past, TECH)[1])["centroid"] == "FAIL"


def test_pin_one_grid_step_off_passes_and_just_past_fails(pairs_built, tmp_path):
    source = pairs_built / "gds" / f"{DETECTOR}.gds"
    within = broken(source, tmp_path / "within.gds", move_pin("DB", GRID))
    past = broken(source, tmp_path / "past.gds", move_pin("DB", GRID + 0.001))
    assert verdicts(checks.check_cell(within, TECH)[1])["pins"] == "pass"
    assert verdicts(checks.check_cell(past, TECH)[1])["pins"] == "FAIL"


@pytest.mark.parametrize("name, order", [(DETECTOR, "-AABB-"), ("mos_pair_nmos_w10_l1_f2_u4_d2", "--AAAABBBB--")])
def test_side_by_side_fails_order_and_centroid(tmp_path, name, order):
    out = tmp_path / "side_by_side"
    result = run_build(out, cells=name, script=SIDE_BY_SIDE)
    assert result.returncode == 0, result.stderr
    passed, lines = checks.check_cell(out / "gds" / f"{name}.gds", TECH)
    assert not passed
    assert {item for item, verdict in verdicts(lines).items() if verdict == "FAIL"} == {"order", "centroid"}, lines
    assert f"FAIL {name} order: {order} " in "\n".join(lines)


# the checks' own pieces

def test_pair_labels_take_a_and_b():
    groups = checks.mos_groups({"DA", "GA", "DB", "GB", "S", "VCC"})
    assert groups == {"DA": "A", "DB": "B", "GND": checks.DUMMY, "VCC": checks.DUMMY}
    assert checks.mirror_pairs("mos", {"DA", "GA", "DB", "GB", "S", "GND"}) == [("DA", "DB"), ("GA", "GB")]


@pytest.mark.parametrize("labels", [{"IN", "DA", "DB", "GND"}, {"DA", "GA", "GB", "S", "VCC"},
                                    {"DB", "GA", "GB", "S", "VCC"}])
def test_other_mos_labels_are_no_pair(labels):
    assert not checks.mos_pair(labels)
    assert checks.mirror_pairs("mos", labels) == []
    assert checks.mos_groups(labels) != checks.MOS_PAIR_GROUPS


def test_mirror_outputs_named_da_and_db_stay_outputs():
    groups = checks.mos_groups({"IN", "DA", "DB", "GND"})
    assert (groups["IN"], groups["DA"], groups["DB"]) == ("A", "B", "C")
