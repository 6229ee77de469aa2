# Tests of the rppd resistor array
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, run_build
from sg13layout import checks
from sg13layout.catalogue import CELLS
from sg13layout.geometry import shapes_on
from sg13layout.magic_rules import MagicRules
from sg13layout.resistor_array import (BOTTOM, TOP, ResistorArrayError, bus_levels, head_nets, interleave,
                                       link_levels, pin_names, resistor_array)
from sg13layout.tech import Tech

TECH = Tech()
GRID = TECH.grid
LIMITS = Path(__file__).resolve().parent / "cases" / "resistor_limits.toml"
ARRAYS = [name for name, (kind, _) in CELLS.items() if kind == "resistor_array"]
FREE_LAYERS = ["Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


def letters(order):
    return "".join("ABCDEFGH"[index] for index in order)


# order

@pytest.mark.parametrize("counts, expected", [
    ([2, 2], "ABBA"),
    ([4, 4], "ABABBABA"),
    ([2, 2, 2], "ABCCBA"),
    ([4, 2], "ABAABA"),
    ([2, 4], "BABBAB"),
    ([3, 2], "ABABA"),
    ([2, 3], "BABAB"),
    ([3, 4], "BABABAB"),
])
def test_order_is_a_palindrome_with_each_count(counts, expected):
    order = interleave(counts)
    assert letters(order) == expected
    assert order == order[::-1]
    assert [order.count(index) for index in range(len(counts))] == counts


@pytest.mark.parametrize("counts", [[1, 1], [3, 5], [2, 1, 3]])
def test_two_odd_counts_have_no_order(counts):
    with pytest.raises(ResistorArrayError, match="no common-centroid order"):
        interleave(counts)


# head nets

def chain(nets, letter):
    """Follow a resistor's nets from pin 1 to pin 2 through its segments; returns the sides visited."""
    segments = [ends for ends in nets.values() if any(net.startswith(letter) for net in ends.values())]
    net, path, used = f"{letter}1", [], set()
    while net != f"{letter}2":
        (index,) = [index for index, ends in enumerate(segments) if net in ends.values() and index not in used]
        used.add(index)
        (entry,) = [side for side, name in segments[index].items() if name == net]
        path.append(entry)
        net = segments[index][BOTTOM if entry == TOP else TOP]
    assert len(used) == len(segments)
    return path


@pytest.mark.parametrize("counts", [[2, 2], [6, 6], [3, 2], [2, 2, 2]])
def test_series_chain_passes_every_segment_once(counts):
    order = [None] + interleave(counts) + [None]
    nets = head_nets(order, counts, "series")
    assert sorted(nets) == list(range(1, len(order) - 1))
    for resistor, count in enumerate(counts):
        letter = "ABC"[resistor]
        path = chain(nets, letter)
        start = TOP if resistor % 2 == 0 else BOTTOM
        assert path[0] == start
        assert len(path) == count
        assert path == [start if position % 2 == 0 else ({TOP, BOTTOM} - {start}).pop()
                        for position in range(count)]


def test_even_chain_ends_where_it_began_and_odd_on_the_far_side():
    order = [None] + interleave([3, 2]) + [None]
    nets = head_nets(order, [3, 2], "series")
    sides = {net: side for ends in nets.values() for side, net in ends.items()}
    assert (sides["A1"], sides["A2"]) == (TOP, BOTTOM)
    assert (sides["B1"], sides["B2"]) == (BOTTOM, BOTTOM)


def test_parallel_heads_join_the_pins_mirrored():
    order = [None] + interleave([2, 2, 2]) + [None]
    nets = head_nets(order, [2, 2, 2], "parallel")
    by_letter = {}
    for ends in nets.values():
        by_letter.setdefault(ends[TOP][0], []).append(ends)
    assert all(ends == {TOP: "A1", BOTTOM: "A2"} for ends in by_letter["A"])
    assert all(ends == {TOP: "B2", BOTTOM: "B1"} for ends in by_letter["B"])
    assert all(ends == {TOP: "C1", BOTTOM: "C2"} for ends in by_letter["C"])


# track levels

@pytest.mark.parametrize("intervals", [
    {"A_1": (1, 4), "B_1": (2, 3), "A_2": (5, 7)},
    {"A_2": (5, 7), "B_1": (2, 3), "A_1": (1, 4)},
])
def test_links_share_a_level_only_where_they_do_not_overlap(intervals):
    levels, count = link_levels(intervals)
    assert count == 2
    assert levels["A_1"] == levels["A_2"] == 0
    assert levels["B_1"] == 1


@pytest.mark.parametrize("intervals", [{"A_1": (1, 3), "B_1": (3, 5)}, {"B_1": (3, 5), "A_1": (1, 3)}])
def test_links_that_meet_at_a_slot_take_two_levels(intervals):
    levels, count = link_levels(intervals)
    assert count == 2
    assert levels == {"A_1": 0, "B_1": 1}


def test_partner_pins_share_a_level_and_pins_on_one_side_take_their_own():
    sides = {"A1": TOP, "A2": BOTTOM, "B1": BOTTOM, "B2": BOTTOM, "C1": TOP, "C2": TOP}
    assert bus_levels([3, 2, 2], sides) == {"A1": 0, "B1": 0, "A2": 1, "B2": 2, "C1": 3, "C2": 4}


def test_lone_resistor_pins_on_opposite_sides_share_a_level():
    sides = {"A1": TOP, "A2": BOTTOM, "B1": BOTTOM, "B2": TOP, "C1": TOP, "C2": BOTTOM}
    assert bus_levels([2, 2, 2], sides) == {"A1": 0, "B1": 0, "A2": 1, "B2": 1, "C1": 2, "C2": 2}


# refusals

GOOD = dict(segments=[2, 2], w=1.0, l=2.0)
REFUSED = [
    (dict(segments=[4]), "at least two resistors, got 1"),
    (dict(segments=[]), "at least two resistors, got 0"),
    (dict(segments=[2, 0]), "resistor B has 0 segments"),
    (dict(segments=[-2, 2]), "resistor A has -2 segments"),
    (dict(segments=[1, 1, 2]), "resistors A, B have odd segment counts"),
    (dict(segments=[3, 2]), "mirror partners A and B have segment counts of unlike parity (3 and 2)"),
    (dict(segments=[2, 2, 2, 1]), "mirror partners C and D have segment counts of unlike parity (2 and 1)"),
    (dict(segments=4), "segments must be a list"),
    (dict(segments=[2, 2.0]), "segments must be a list"),
    (dict(segments=[2, True]), "segments must be a list"),
    (dict(segments=[2] * 27), "at most 26 resistors"),
    (dict(w=0.49), "w = 0.49 um is under the kit's rppd minimum of 0.5 um (rule Rppd.a)"),
    (dict(l=0.49), "l = 0.49 um is under the kit's rppd minimum of 0.5 um (rule Rppd.e)"),
    (dict(l=2.005), "l = 2.005 um is not a multiple of 0.01 um"),
    (dict(w=1.005), "w = 1.005 um is not a multiple of 0.01 um"),
    (dict(w="1u"), "w must be a number of um, got '1u'"),
    (dict(l=None), "l must be a number of um, got None"),
    (dict(l=True), "l must be a number of um"),
    (dict(joining="star"), "joining must be one of series, parallel, got 'star'"),
    (dict(dummies=0), "dummies must be a whole number of at least 1"),
]


@pytest.mark.parametrize("changes, words", REFUSED)
def test_refused_with_the_cell_and_the_cause(changes, words):
    layout = db.Layout()
    with pytest.raises(ResistorArrayError) as error:
        resistor_array(layout, TECH, "resistor_bad", **{**GOOD, **changes})
    assert str(error.value).startswith("resistor_bad: ")
    assert words in str(error.value)
    assert layout.cells() == 0


def test_rule_values_come_from_the_kit():
    assert (TECH.rule("Rppd_a"), TECH.rule("Rppd_e")) == (0.5, 0.5)


# build through klayout

BUILDS = {
    "accepted": dict(table=LIMITS, cells="resistor_w0p5_l0p5,resistor_odd_middle"),
    "one_resistor": dict(table=LIMITS, cells="resistor_one"),
    "narrow": dict(table=LIMITS, cells="resistor_w0p49"),
    "length_as_text": dict(table=LIMITS, cells="resistor_l_text"),
}


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    with ThreadPoolExecutor(max_workers=2) as executor:
        futures = {name: executor.submit(run_build, tmp_path_factory.mktemp(name), **arguments)
                   for name, arguments in BUILDS.items()}
        yield lambda name: futures[name].result()


def test_build_accepts_the_minimum_segment_and_one_odd_count(builds):
    result = builds("accepted")
    assert result.returncode == 0, result.stderr
    assert "built resistor_w0p5_l0p5" in result.stdout
    assert "built resistor_odd_middle" in result.stdout


@pytest.mark.parametrize("case, words", [
    ("one_resistor", ["resistor_one", "at least two resistors"]),
    ("narrow", ["resistor_w0p49", "rule Rppd.a"]),
    ("length_as_text", ["resistor_l_text", "l must be a number"]),
])
def test_build_refuses(builds, case, words):
    result = builds(case)
    assert result.returncode != 0, result.stdout
    assert "sg13layout build: error:" in result.stderr
    for word in words:
        assert word in result.stderr


# built cells

def netlist(path):
    """Ports and (nodes, model, parameters) of each device line."""
    lines = path.read_text().splitlines()
    (header,) = [line.split() for line in lines if line.lower().startswith(".subckt")]
    devices = []
    for line in lines:
        if line.startswith("X"):
            tokens = line.split()
            parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
            positional = [token for token in tokens if "=" not in token]
            devices.append((positional[1:-1], positional[-1], parameters))
    return header[2:], devices


def owner(nodes):
    """Resistor letter of a device, or None for a dummy."""
    names = {node for node in nodes[:2] if node != "GND"}
    if not names:
        return None
    (letter,) = {name[0] for name in names}
    return letter


def top_cell(built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    (cell,) = layout.top_cells()
    return layout, cell


@pytest.mark.parametrize("name", ARRAYS)
def test_netlist_lists_every_segment_and_dummy(built, name):
    parameters = CELLS[name][1]
    counts, dummies = parameters["segments"], parameters.get("dummies", 1)
    ports, devices = netlist(built / "spice" / f"{name}.spice")
    assert ports == pin_names(len(counts))
    assert len(devices) == sum(counts) + 2 * dummies
    assert {model for _, model, _ in devices} == {"rppd"}
    assert all(values == {"w": f"{parameters['w']:g}u", "l": f"{parameters['l']:g}u", "b": "0"}
               for _, _, values in devices)
    assert all(nodes[2] == "GND" for nodes, _, _ in devices)
    order = [owner(nodes) for nodes, _, _ in devices]
    assert order[:dummies] == order[-dummies:] == [None] * dummies
    assert None not in order[dummies:-dummies]
    assert order == order[::-1]
    assert [order.count(letter) for letter in "ABCDEFGH"[:len(counts)]] == counts


@pytest.mark.parametrize("name", ARRAYS)
def test_netlist_joins_each_resistor_as_asked(built, name):
    parameters = CELLS[name][1]
    _, devices = netlist(built / "spice" / f"{name}.spice")
    for index, count in enumerate(parameters["segments"]):
        letter = "ABCDEFGH"[index]
        mine = [nodes[:2] for nodes, _, _ in devices if owner(nodes) == letter]
        if parameters.get("joining", "series") == "parallel":
            assert all(sorted(nodes) == [f"{letter}1", f"{letter}2"] for nodes in mine)
            continue
        # A series chain: the pins once each, every inner net twice
        seen = [node for nodes in mine for node in nodes]
        assert seen.count(f"{letter}1") == seen.count(f"{letter}2") == 1
        inner = set(seen) - {f"{letter}1", f"{letter}2"}
        assert len(inner) == count - 1
        assert all(seen.count(node) == 2 for node in inner)


@pytest.mark.parametrize("name", ARRAYS)
def test_layout_has_one_rppd_instance_a_segment_in_one_centred_row(built, name):
    parameters = CELLS[name][1]
    layout, cell = top_cell(built, name)
    instances = sorted(cell.each_inst(), key=lambda instance: instance.dcplx_trans.disp.x)
    assert len(instances) == sum(parameters["segments"]) + 2 * parameters.get("dummies", 1)
    assert all(re.fullmatch(r"rppd(\$\d+)?", instance.cell.name) for instance in instances)
    assert len({instance.dbbox().center().y for instance in instances}) == 1
    assert checks.within(instances[0].dbbox().center().y - cell.dbbox().center().y, GRID)

    # Each resistor's centroid at the middle of the row
    _, devices = netlist(built / "spice" / f"{name}.spice")
    xs = [instance.dbbox().center().x for instance in instances]
    middle = (xs[0] + xs[-1]) / 2
    for letter in "ABCDEFGH"[:len(parameters["segments"])]:
        mine = [x for x, (nodes, _, _) in zip(xs, devices) if owner(nodes) == letter]
        assert checks.within(sum(mine) / len(mine) - middle, GRID)


@pytest.mark.parametrize("name", ARRAYS)
def test_pins_mirror_about_the_centre_line(built, name):
    count = len(CELLS[name][1]["segments"])
    layout, cell = top_cell(built, name)
    found = checks.pins(layout, cell, TECH)
    assert sorted(found) == sorted(pin_names(count))
    assert found["GND"][0] == "Metal1"
    assert {found[pin][0] for pin in pin_names(count)[:-1]} == {"Metal2"}
    letters_used = "ABCDEFGH"[:count]
    pairs = [(f"{letters_used[first]}{terminal}", f"{letters_used[first + 1]}{terminal}")
             for first in range(0, count - 1, 2) for terminal in (1, 2)]
    assert checks.within(checks.mirrored_pins(layout, cell, TECH, pairs), GRID)
    axis = cell.dbbox().center().y
    assert found["A1"][1].center().y > axis > found["B1"][1].center().y


@pytest.mark.parametrize("name", ARRAYS)
def test_metal3_and_metal4_stay_free(built, name):
    layout, cell = top_cell(built, name)
    free = {TECH.layer(layer)[0] for layer in FREE_LAYERS}
    used = {layout.get_info(index).layer for index in layout.layer_indexes()
            if not db.Region(cell.begin_shapes_rec(index)).is_empty()}
    assert used & free == set()
    assert {TECH.layer("Metal1")[0], TECH.layer("Metal2")[0]} <= used


# taps

MAGIC = MagicRules()
# The gm stage's arrays are cells inside its GDS
TAPPED = ARRAYS + ["gm_nx2_u2_load", "gm_nx2_u2_degeneration"]


def array_cell(built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name.removesuffix('_load').removesuffix('_degeneration')}.gds"))
    return layout, layout.cell(name)


def own_boxes(layout, cell, layer):
    return [shape.dbox for shape in cell.shapes(layout.layer(*TECH.layer(layer))).each() if not shape.is_text()]


def hand_count(layout, cell, point):
    """Via1 cuts under the stub that crosses the bus at a tap, and the stub's length and width to the head."""
    (stub,) = [box for box in own_boxes(layout, cell, "Metal1") if box.contains(point)]
    (bus,) = [box for box in own_boxes(layout, cell, "Metal2") if box.contains(point)]
    crossing = stub & bus
    cuts = [box for box in shapes_on(layout, cell, TECH.layer("Via1")) if crossing.contains(box.center())]
    (head,) = [box for box in shapes_on(layout, cell, TECH.layer("Metal1", "pin")) if stub.contains(box.center())]
    length = bus.bottom - head.top if bus.bottom > head.top else head.bottom - bus.top
    return len(cuts), round(length, 6), round(stub.width(), 6)


@pytest.mark.parametrize("name", TAPPED)
def test_each_tap_is_the_via_array_and_stub_of_one_active_head(built, array_taps, name):
    layout, cell = array_cell(built, name)
    found = dict(array_taps[name])
    assert found.pop("GND")["taps"] == []
    labelled = checks.pins(layout, cell, TECH)
    for pin, entry in found.items():
        assert labelled[pin][1] == db.DBox(*entry["box"]), pin
        assert entry["taps"], pin
        for x, y, ohms in entry["taps"]:
            point = db.DPoint(x, y)
            assert labelled[pin][1].contains(point), pin
            cuts, length, width = hand_count(layout, cell, point)
            assert cuts >= 1 and length > 0
            assert ohms == pytest.approx(MAGIC.cut("Via1") / cuts + MAGIC.sheet("Metal1") * length / width), pin


@pytest.mark.parametrize("name", ARRAYS)
def test_a_pin_has_a_tap_for_each_head_on_it(array_taps, built, name):
    _, devices = netlist(built / "spice" / f"{name}.spice")
    for pin, entry in array_taps[name].items():
        heads = sum(nodes[:2].count(pin) for nodes, _, _ in devices) if pin != "GND" else 0
        assert len(entry["taps"]) == heads, pin


def test_tap_of_the_gm_stages_load_by_hand(built, array_taps):
    # A 2 um segment: a 4 by 2 Via1 array and 1.10 um of a 1.96 um stub from the head to the bus
    layout, cell = array_cell(built, "gm_nx2_u2_load")
    (tap,) = array_taps["gm_nx2_u2_load"]["A1"]["taps"]
    assert hand_count(layout, cell, db.DPoint(*tap[:2])) == (8, 1.10, 1.96)
    assert tap[2] == pytest.approx(9.0 / 8 + 0.110 * 1.10 / 1.96)


# bench

def test_bench_measures_a_catalogue_array_at_its_ratio():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    (entry,) = [entry for entry in config["bench"] if entry["name"] == "resistors"]
    deck = (ROOT / entry["deck"]).read_text()
    (cell,) = re.findall(r"^X\w+ .* (\w+)\s*$", deck, re.M)
    kind, parameters = CELLS[cell]
    assert kind == "resistor_array"
    ratio = float(re.search(r"--ratio (\S+)", entry["post"]).group(1))
    assert ratio == parameters["segments"][0] / parameters["segments"][1]
