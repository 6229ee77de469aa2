# Tests of the grid router
import random
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import ROOT, build_into, klayout_environment
from sg13layout.geometry import Drawing, Pin
from sg13layout.ratings import Ratings, current_class
from sg13layout.router import RouteError, Router
from sg13layout.tech import DBU, Tech

TECH = Tech()
RATINGS = Ratings()
RULE = TECH.rule
SPACE = RULE("Mn_b")
CELL = ROOT / "tests" / "cases" / "router_cell.py"
DRC = TECH.klayout_path / "tech" / "drc" / "run_drc.py"


class Board:
    """A flat cell with metal drawn in um, and routers over it."""

    def __init__(self, area=(-20, -12, 20, 12), axis=0.0):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell("board")
        self.drawing = Drawing(self.layout, self.cell, TECH)
        self.area = db.DBox(*area)
        self.axis = axis

    def pin(self, name, layer, x0, y0, x1, y1):
        return Pin(name, layer, self.drawing.rect(layer, x0, y0, x1, y1))

    def block(self, layer, x0, y0, x1, y1):
        return self.drawing.rect(layer, x0, y0, x1, y1)

    def router(self):
        router = Router(TECH, RATINGS, self.area, axis=self.axis)
        router.add_obstacles(self.layout, self.cell)
        return router

    def mirror(self, box):
        return db.DBox(box.left, 2 * self.axis - box.top, box.right, 2 * self.axis - box.bottom)

    def drawn(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*TECH.layer(layer))))


def region(boxes):
    return db.Region([box.to_itype(DBU) for box in boxes])


def keys(boxes):
    return sorted((round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4))
                  for box in boxes)


def space_for(width):
    return RULE("Mn_e") if width > RULE("Mn_e_w") else RULE("Mn_b")


def keeps_space(first, second, space):
    """Two regions in dbu neither overlap nor come closer than the space in um."""
    return (first & second).is_empty() and first.separation_check(second, round(space / DBU)).is_empty()


def enclosed(inner, outer, margin):
    return all(any(box.left - margin >= cover.left - 1e-6 and box.right + margin <= cover.right + 1e-6
                   and box.bottom - margin >= cover.bottom - 1e-6 and box.top + margin <= cover.top + 1e-6
                   for cover in outer) for box in inner)


# grid

def test_pitch_comes_from_the_rule_values():
    router = Router(TECH, RATINGS, db.DBox(-10, -10, 10, 10), axis=1.25)
    assert router.pitch == TECH.snap(max(RULE("Mn_a"), RULE("Vn_a") + 2 * RULE("Vn_c1")) + RULE("Mn_b"))


# differential pairs

def differential_board(axis=1.25):
    board = Board(axis=axis)
    collector = board.pin("CA", "Metal2", -16, axis + 2.6, -10, axis + 3.4)
    load = board.pin("A1", "Metal2", 10, axis + 2.6, 16, axis + 3.4)
    mirrored = [Pin(name, pin.layer, board.mirror(pin.box)) for name, pin in (("CB", collector), ("B1", load))]
    for pin in mirrored:
        board.block(pin.layer, pin.box.left, pin.box.bottom, pin.box.right, pin.box.top)
    # A wall on the N half only, so the P route must avoid its mirror image
    wall = board.block("Metal3", -1, axis - 8, -0.5, axis - 1)
    router = board.router()
    router.add_differential("OUT_P", [collector, load], "OUT_N", mirrored, 1.5)
    return board, router, wall


def test_differential_routes_have_equal_lengths_bends_and_vias():
    board, router, wall = differential_board()
    router.route()
    figures = router.lengths()
    p, n = figures["OUT_P"], figures["OUT_N"]
    for name in ("length_um", "bends", "vias", "class"):
        assert p[name] == n[name], name
    assert p["resistance_ohm"] == pytest.approx(n["resistance_ohm"])
    assert p["partner"] == "OUT_N" and n["partner"] == "OUT_P"
    # The straight row under the wall's mirror image is taken from P, so P bends around it
    assert p["bends"] >= 2

    p_shapes, n_shapes = router.shapes("OUT_P"), router.shapes("OUT_N")
    assert sorted(p_shapes) == sorted(n_shapes)
    for layer, boxes in p_shapes.items():
        assert keys(n_shapes[layer]) == keys(board.mirror(box) for box in boxes), layer
    assert keeps_space(region(n_shapes["Metal3"]), db.Region(wall.to_itype(DBU)), space_for(1.0))


def test_differential_route_keeps_clear_of_the_axis():
    board, router, _ = differential_board()
    router.route()
    width = current_class(1.5, RATINGS, TECH).widths["Metal3"]
    for layer in ("Metal3", "Metal4"):
        lowest = min(box.bottom for box in router.shapes("OUT_P")[layer])
        assert 2 * (lowest - board.axis) >= space_for(width) - 1e-9, layer


def test_differential_refuses_n_terminals_that_do_not_mirror_p():
    board = Board()
    collector = board.pin("CA", "Metal2", -16, 2.6, -10, 3.4)
    load = board.pin("A1", "Metal2", 10, 2.6, 16, 3.4)
    mirror = board.pin("CB", "Metal2", -16, -3.4, -10, -2.6)
    shifted = board.pin("B1", "Metal2", 10, -3.4 + TECH.grid, 16, -2.6 + TECH.grid)
    extra = board.pin("B2", "Metal2", 10, -6, 16, -5)
    router = board.router()
    with pytest.raises(RouteError, match="OUT_N: no terminal is the mirror image of OUT_P terminal A1"):
        router.add_differential("OUT_P", [collector, load], "OUT_N", [mirror, shifted], 1.0)
    wrong_layer = Pin("B1", "Metal1", board.mirror(load.box))
    with pytest.raises(RouteError, match="terminal A1"):
        router.add_differential("OUT_P", [collector, load], "OUT_N", [mirror, wrong_layer], 1.0)
    good = Pin("B1", "Metal2", board.mirror(load.box))
    with pytest.raises(RouteError, match="OUT_N: terminal B2 is not the mirror image"):
        router.add_differential("OUT_P", [collector, load], "OUT_N", [mirror, good, extra], 1.0)
    with pytest.raises(RouteError, match="OUT_P: terminal CB is not above the axis"):
        router.add_differential("OUT_P", [mirror, load], "OUT_N", [collector, good], 1.0)
    router.add_differential("OUT_P", [collector, load], "OUT_N", [mirror, good], 1.0)


# single nets, obstacles and failures

def test_route_bends_around_an_obstacle():
    board = Board()
    left = board.pin("IN", "Metal3", -15.5, -0.5, -14.5, 0.5)
    right = board.pin("OUT", "Metal3", 14.5, -0.5, 15.5, 0.5)
    wall = board.block("Metal3", -0.5, -6, 0.5, 6)
    router = board.router()
    router.add_net("SIGNAL", [left, right], 0.5)
    router.route()
    figures = router.lengths()["SIGNAL"]
    assert figures["bends"] >= 2
    assert figures["length_um"] >= right.box.left - left.box.right + 2 * (wall.top - left.box.top)
    shapes = router.shapes("SIGNAL")
    assert keeps_space(region(shapes["Metal3"]), db.Region(wall.to_itype(DBU)), SPACE)
    assert region(shapes["Metal3"]).interacting(db.Region(left.box.to_itype(DBU))).count() > 0
    assert region(shapes["Metal3"]).interacting(db.Region(right.box.to_itype(DBU))).count() > 0


def trapped_board():
    board = Board()
    outside = board.pin("IN", "Metal3", -15.5, -0.5, -14.5, 0.5)
    inside = board.pin("OUT", "Metal3", 9.5, -0.5, 10.5, 0.5)
    for x0, y0, x1, y1 in [(7, -3, 13, -2.5), (7, 2.5, 13, 3), (7, -3, 7.5, 3), (12.5, -3, 13, 3)]:
        board.block("Metal3", x0, y0, x1, y1)
    board.block("Metal4", 6, -4, 14, 4)
    return board, outside, inside


@pytest.mark.parametrize("order", [("IN", "OUT"), ("OUT", "IN")])
def test_unroutable_net_fails_naming_the_net_and_its_pins(order):
    board, outside, inside = trapped_board()
    free = board.pin("A", "Metal3", -15.5, 5.5, -14.5, 6.5), board.pin("B", "Metal3", -5.5, 5.5, -4.5, 6.5)
    pins = {"IN": outside, "OUT": inside}
    router = board.router()
    router.add_net("FREE", list(free), 0.5)
    router.add_net("TRAPPED", [pins[name] for name in order], 0.5)
    with pytest.raises(RouteError, match=r"net TRAPPED: cannot reach") as error:
        router.route()
    assert "IN" in str(error.value) and "OUT" in str(error.value)
    with pytest.raises(RouteError, match="route\\(\\) must succeed"):
        router.draw(board.layout, board.cell)
    with pytest.raises(RouteError):
        router.lengths()
    assert not board.layout.has_cell("board_route")


def test_pin_under_another_nets_metal_fails_naming_the_pin():
    board = Board()
    pin = board.pin("CA", "Metal2", -10, 2.6, -4, 3.4)
    board.block("Metal3", -11, 2, -3, 4)
    port = board.pin("OUT", "Metal3", 9.5, -0.5, 10.5, 0.5)
    router = board.router()
    router.add_net("COLLECTOR", [pin, port], 0.5)
    with pytest.raises(RouteError, match="net COLLECTOR: cannot reach CA .every stack site on the pin is blocked"):
        router.route()


def test_earlier_nets_leave_room_at_later_pins():
    board = Board()
    first = [board.pin("A_LEFT", "Metal3", -15.5, 2.3, -14.5, 2.7),
             board.pin("A_RIGHT", "Metal3", 14.5, 2.3, 15.5, 2.7)]
    # B's pin sits on A's straight row
    second = [board.pin("B_PIN", "Metal2", -1, 2.2, 1, 2.8), board.pin("B_PORT", "Metal3", -0.5, -8.5, 0.5, -7.5)]
    router = board.router()
    router.add_net("A", first, 0.5)
    router.add_net("B", second, 0.5)
    router.route()
    assert router.lengths()["A"]["bends"] >= 2
    assert len(router.shapes("B")["Via2"]) == current_class(0.5, RATINGS, TECH).cuts["Via2"]


# current classes

def class_board(current_ma):
    board = Board()
    left = board.pin("IN", "Metal2", -16, -0.3, -14, 0.3)
    right = board.pin("OUT", "Metal2", 14, 4.7, 16, 5.3)
    router = board.router()
    router.add_net("SIGNAL", [left, right], current_ma)
    router.route()
    return router


def test_a_class_just_past_a_rating_adds_a_cut_and_widens_the_wire():
    below, above = class_board(0.5), class_board(0.51)
    rated_below, rated_above = current_class(0.5, RATINGS, TECH), current_class(0.51, RATINGS, TECH)
    assert (below.lengths()["SIGNAL"]["class"], above.lengths()["SIGNAL"]["class"]) == ("0.5mA", "1mA")
    assert rated_above.cuts["Via2"] == rated_below.cuts["Via2"] + 1
    assert rated_above.cuts["Via3"] == rated_below.cuts["Via3"] + 1
    for router, rated in ((below, rated_below), (above, rated_above)):
        shapes = router.shapes("SIGNAL")
        figures = router.lengths()["SIGNAL"]
        arrays = figures["vias"] - 2
        assert arrays >= 1
        assert len(shapes["Via2"]) == 2 * rated.cuts["Via2"]
        assert len(shapes["Via3"]) == arrays * rated.cuts["Via3"]
        assert rated.cuts["Via3"] * RATINGS.cut("Via3") >= rated.current
        wires = [box for box in shapes["Metal3"] if box.width() > 2 * box.height()]
        assert wires and min(box.height() for box in wires) == pytest.approx(rated.widths["Metal3"])
        assert rated.widths["Metal3"] * RATINGS.metal("Metal3") >= rated.current - 1e-9
    assert rated_above.widths["Metal3"] > rated_below.widths["Metal3"]


def test_resistance_adds_the_wire_squares_and_the_vias():
    board = Board()
    left = board.pin("IN", "Metal2", -15.5, -0.3, -14.5, 0.3)
    right = board.pin("OUT", "Metal2", 14.5, -0.3, 15.5, 0.3)
    router = board.router()
    router.add_net("SIGNAL", [left, right], 0.5)
    router.route()
    figures = router.lengths()["SIGNAL"]
    rated = current_class(0.5, RATINGS, TECH)
    assert (figures["bends"], figures["vias"]) == (0, 2)
    assert figures["length_um"] == pytest.approx(30.0)
    expected = (30.0 / rated.widths["Metal3"] * RATINGS.sheet("Metal3")
                + 2 * RATINGS.via_resistance("Via2") / rated.cuts["Via2"])
    assert figures["resistance_ohm"] == pytest.approx(expected)


# stacks

def test_stack_onto_a_metal1_pin_keeps_the_metal2_space():
    board = Board()
    gate = board.pin("IN", "Metal1", -10, 2.27, -4, 2.67)
    strap = board.block("Metal2", -10, 1.9, -7, 3.0)
    port = board.pin("OUT", "Metal3", 9.5, -0.5, 10.5, 0.5)
    router = board.router()
    router.add_net("GATE", [gate, port], 0.5)
    router.route()
    shapes = router.shapes("GATE")
    rated = current_class(0.5, RATINGS, TECH)
    assert len(shapes["Via1"]) == rated.cuts["Via1"] and len(shapes["Via2"]) == rated.cuts["Via2"]
    assert enclosed(shapes["Via1"], [gate.box], RULE("V1_c1"))
    assert enclosed(shapes["Via1"] + shapes["Via2"], shapes["Metal2"], RULE("Vn_c1"))
    assert enclosed(shapes["Via2"], shapes["Metal3"], RULE("Vn_c1"))
    assert keeps_space(region(shapes["Metal2"]), db.Region(strap.to_itype(DBU)), SPACE)
    assert all(box.area() >= RULE("Mn_d") - 1e-9 for box in shapes["Metal2"])


def test_stack_onto_a_metal1_pin_under_metal2_is_refused():
    board = Board()
    gate = board.pin("IN", "Metal1", -10, 2.27, -4, 2.67)
    board.block("Metal2", -10.5, 1.9, -3.5, 3.0)
    port = board.pin("OUT", "Metal3", 9.5, -0.5, 10.5, 0.5)
    router = board.router()
    router.add_net("GATE", [gate, port], 0.5)
    with pytest.raises(RouteError, match="net GATE: cannot reach IN .every stack site on the pin is blocked"):
        router.route()


def test_stack_onto_a_metal2_pin_keeps_the_metal3_space():
    board = Board()
    bus = board.pin("A1", "Metal2", -10, 2.53, -4, 3.33)
    blocker = board.block("Metal3", -10, 2.4, -7.5, 3.5)
    port = board.pin("OUT", "Metal3", 9.5, -0.5, 10.5, 0.5)
    router = board.router()
    router.add_net("LOAD", [bus, port], 1.5)
    router.route()
    shapes = router.shapes("LOAD")
    assert len(shapes["Via2"]) >= current_class(1.5, RATINGS, TECH).cuts["Via2"]
    assert enclosed(shapes["Via2"], [bus.box], RULE("Vn_c1"))
    assert enclosed(shapes["Via2"], shapes["Metal3"], RULE("Vn_c1"))
    assert keeps_space(region(shapes["Metal3"]), db.Region(blocker.to_itype(DBU)), space_for(1.0))


def test_stacks_onto_topmetal1_and_metal5_pins():
    board = Board()
    plus = board.pin("PLUS_A", "TopMetal1", -10, 4.35, 10, 5.99)
    minus = board.pin("MINUS_A", "Metal5", -10, 3.11, 10, 4.11)
    ports = [board.pin(name, "Metal4", x - 0.5, -8.5, x + 0.5, -7.5) for name, x in (("P", -15), ("M", 15))]
    router = board.router()
    router.add_net("PLUS", [plus, ports[0]], 0.8)
    router.add_net("MINUS", [minus, ports[1]], 0.8)
    router.route()
    rated = current_class(0.8, RATINGS, TECH)
    top = router.shapes("PLUS")
    assert len(top["TopVia1"]) >= 2 and len(top["Via4"]) == rated.cuts["Via4"]
    assert enclosed(top["TopVia1"], [plus.box], RULE("TV1_d"))
    assert enclosed(top["TopVia1"], top["Metal5"], RULE("TV1_c"))
    assert enclosed(top["Via4"], top["Metal5"], RULE("Vn_c1"))
    assert enclosed(top["Via4"], top["Metal4"], RULE("Vn_c1"))
    assert keeps_space(region(top["Metal5"]), db.Region(minus.box.to_itype(DBU)), SPACE)
    bottom = router.shapes("MINUS")
    assert "Metal5" not in bottom
    assert enclosed(bottom["Via4"], [minus.box], RULE("Vn_c1"))
    assert enclosed(bottom["Via4"], bottom["Metal4"], RULE("Vn_c1"))


# symmetric nets

@pytest.mark.parametrize("axis_port", [False, True])
def test_symmetric_net_runs_through_the_axis(axis_port):
    board = Board(axis=1.25)
    above = board.pin("EA", "Metal2", -10, 4.0, -4, 4.8)
    below = board.pin("EB", "Metal2", -10, 2 * 1.25 - 4.8, -4, 2 * 1.25 - 4.0)
    pins = [above, below]
    if axis_port:
        pins.append(board.pin("TAIL", "Metal4", 9.5, 1.25 - 0.5, 10.5, 1.25 + 0.5))
    router = board.router()
    router.add_symmetric("TAIL", pins, 2.5)
    router.route()
    shapes = router.shapes("TAIL")
    for layer, boxes in shapes.items():
        assert keys(boxes) == keys(board.mirror(box) for box in boxes), layer
    assert any(box.bottom < board.axis < box.top for box in shapes["Metal4"] + shapes["Metal3"])
    assert len(shapes["Via2"]) == 2 * current_class(2.5, RATINGS, TECH).cuts["Via2"]
    if axis_port:
        port = region([pins[2].box])
        assert region(shapes["Metal4"]).interacting(port).count() > 0


def test_symmetric_net_refuses_terminals_without_mirror_images():
    board = Board()
    above = board.pin("EA", "Metal2", -10, 4.0, -4, 4.8)
    lone = board.pin("EB", "Metal2", -10, -4.9, -4, -4.0)
    across = board.pin("X", "Metal2", 5, -0.3, 6, 0.5)
    router = board.router()
    with pytest.raises(RouteError, match="TAIL: terminal EB below the axis has no mirror image"):
        router.add_symmetric("TAIL", [above, lone], 1.0)
    with pytest.raises(RouteError, match="TAIL: terminal EA above the axis has no mirror image"):
        router.add_symmetric("TAIL", [above], 1.0)
    with pytest.raises(RouteError, match="TAIL: terminal X crosses the axis"):
        router.add_symmetric("TAIL", [across], 1.0)


# report and net table

def test_report_lengths_and_net_table_agree():
    board, router, _ = differential_board()
    port = board.pin("BIAS", "Metal3", -17.5, -10.5, -16.5, -9.5)
    other = board.pin("MIRROR", "Metal2", 5, -10.4, 9, -9.6)
    router.add_net("BIAS", [port, other], 0.3)
    router.route()
    figures = router.lengths()
    lines = router.report().splitlines()
    assert lines[0].split() == ["net", "class", "length_um", "resistance_ohm", "bends", "vias"]
    rows = {line.split()[0]: line.split() for line in lines[1:4]}
    assert sorted(rows) == ["BIAS", "OUT_N", "OUT_P"]
    for name, row in rows.items():
        assert row[1] == figures[name]["class"]
        assert float(row[2]) == pytest.approx(figures[name]["length_um"], abs=0.005)
        assert float(row[3]) == pytest.approx(figures[name]["resistance_ohm"], abs=0.0005)
        assert (int(row[4]), int(row[5])) == (figures[name]["bends"], figures[name]["vias"])
    length = figures["OUT_P"]["length_um"]
    assert lines[-1] == f"pair OUT_P/OUT_N: length {length:.2f} um and {length:.2f} um"

    table = tomllib.loads(router.net_table())["nets"]
    assert sorted(table) == ["BIAS", "OUT_N", "OUT_P"]
    assert table["BIAS"]["current_ma"] == 0.3 and table["BIAS"]["class_ma"] == 0.5
    assert table["OUT_P"]["class_ma"] == 2.0
    for name, entry in table.items():
        layer, x, y = entry["probe"]
        assert layer in ("Metal3", "Metal4")
        assert any(box.contains(db.DPoint(x, y)) for box in router.shapes(name)[layer]), name
        others = [box for net in table if net != name for box in router.shapes(net).get(layer, [])]
        assert not any(box.contains(db.DPoint(x, y)) for box in others), name


def test_draw_places_one_route_cell_at_the_origin():
    board, router, _ = differential_board()
    router.route()
    cell = router.draw(board.layout, board.cell)
    assert cell.name == "board_route"
    (instance,) = list(board.cell.each_inst())
    assert instance.cell_index == cell.cell_index() and instance.dcplx_trans.is_unity()
    drawn = db.Region(cell.shapes(board.layout.layer(*TECH.layer("Metal3"))))
    expected = region(router.shapes("OUT_P")["Metal3"] + router.shapes("OUT_N")["Metal3"])
    assert (drawn ^ expected).is_empty()
    with pytest.raises(RouteError, match="board_route already exists"):
        router.draw(board.layout, board.cell)


def test_own_metal_closer_than_the_space_is_refused():
    router = Router(TECH, RATINGS, db.DBox(-10, -10, 10, 10))
    gap = round(SPACE / DBU)
    parallel = [db.Box(0, 0, 5000, 500), db.Box(0, 500 + gap, 5000, 1000 + gap)]
    router._self_check(SimpleNamespace(name="CLEAN", shapes={"Metal3": parallel}))
    # A U whose slot is one grid step narrower than the space
    slot = [db.Box(0, 0, 500, 3000), db.Box(500, 0, 2000, 500), db.Box(500 + gap - 5, 500, 2000, 3000)]
    notched = SimpleNamespace(name="NOTCHED", shapes={"Metal3": slot})
    with pytest.raises(RouteError, match="net NOTCHED: its own Metal3 comes closer than"):
        router._self_check(notched)


# refusals

@pytest.mark.parametrize("case, match", [
    ("layer", "terminal X is on Metal6"),
    ("not_a_pin", "is not a Pin"),
    ("single_pin", "must be a list of pins"),
    ("one_terminal", "1 terminals, at least 2"),
    ("outside", "lies outside the routing area"),
    ("negative", "must not be negative"),
    ("too_large", "above the largest class"),
    ("not_a_number", "must be a number"),
    ("twice", "net SIGNAL is added twice"),
])
def test_garbled_nets_are_refused(case, match):
    board = Board()
    a = board.pin("A", "Metal2", -10, 2.6, -4, 3.4)
    b = board.pin("B", "Metal2", 4, 2.6, 10, 3.4)
    router = board.router()
    arguments = {
        "layer": ([a, Pin("X", "Metal6", db.DBox(0, 0, 1, 1))], 1.0),
        "not_a_pin": ([a, (0, 0, 1, 1)], 1.0),
        "single_pin": (a, 1.0),
        "one_terminal": ([a], 1.0),
        "outside": ([a, Pin("X", "Metal2", db.DBox(50, 0, 51, 1))], 1.0),
        "negative": ([a, b], -1.0),
        "too_large": ([a, b], 1000.0),
        "not_a_number": ([a, b], "1 mA"),
        "twice": ([a, b], 1.0),
    }[case]
    if case == "twice":
        router.add_net("SIGNAL", [a, b], 1.0)
    with pytest.raises(RouteError, match=match):
        router.add_net("SIGNAL", *arguments)


@pytest.mark.parametrize("area, axis, match", [
    (db.DBox(-10, -10, 10, 10), 0.0025, "off the kit's"),
    (db.DBox(), 0.0, "non-empty DBox"),
    ((-10, -10, 10, 10), 0.0, "non-empty DBox"),
    (db.DBox(0, 0, 0.3, 0.3), 0.0, "holds no grid"),
])
def test_garbled_routers_are_refused(area, axis, match):
    with pytest.raises(RouteError, match=match):
        Router(TECH, RATINGS, area, axis=axis)


def test_results_before_routing_are_refused():
    board = Board()
    router = board.router()
    for call in (router.report, router.lengths, router.net_table, lambda: router.draw(board.layout, board.cell)):
        with pytest.raises(RouteError, match="route\\(\\) must succeed"):
            call()


# scale

def test_a_grid_of_three_hundred_nodes_square_routes_every_net_apart():
    board = Board(area=(-75, -75, 75, 75))
    shuffle = random.Random(7)
    spots = [(x * 0.5, y * 0.5) for x in range(-140, 141, 20) for y in range(-140, 141, 20)]
    shuffle.shuffle(spots)
    walls = []
    for index in range(60):
        x, y = shuffle.uniform(-70, 60), shuffle.uniform(-70, 60)
        if any(abs(spot_x - x - 5) < 8 and abs(spot_y - y - 5) < 8 for spot_x, spot_y in spots[:60]):
            continue
        layer = "Metal3" if index % 2 else "Metal4"
        length = shuffle.uniform(2, 10)
        walls.append(board.block(layer, x, y, x + (length if layer == "Metal3" else 0.5),
                                 y + (0.5 if layer == "Metal3" else length)))
    router = board.router()
    for net in range(20):
        count = 2 + net % 3
        pins = [board.pin(f"T{net}_{k}", "Metal2", x - 1, y - 0.3, x + 1, y + 0.3)
                for k, (x, y) in enumerate(spots[:count])]
        del spots[:count]
        router.add_net(f"N{net}", pins, (0.3, 0.8, 1.5)[net % 3])
    router.route()
    assert router._columns >= 300 and router._rows >= 300
    figures = router.lengths()
    assert len(figures) == 20
    for layer in ("Metal3", "Metal4"):
        union = db.Region()
        for name in figures:
            union += region(router.shapes(name).get(layer, [])).merged()
        assert union.merged().space_check(round(SPACE / DBU)).is_empty(), layer
        assert keeps_space(union, board.drawn(layer), SPACE), layer


# the kit's DRC on a routed cell of real primitives

@pytest.fixture(scope="module")
def routed_cell(tmp_path_factory):
    return build_into(tmp_path_factory, "router_cell", script=CELL)


def test_routed_cell_pairs_have_equal_lengths(routed_cell):
    lines = (routed_cell / "router_cell.txt").read_text().splitlines()
    pairs = [line for line in lines if line.startswith("pair ")]
    assert len(pairs) == 4
    for line in pairs:
        lengths = line.split("length ")[1].split(" um and ")
        assert lengths[0] == lengths[1].removesuffix(" um"), line
    table = tomllib.loads((routed_cell / "router_cell.toml").read_text())["nets"]
    assert table["TAIL"]["class_ma"] == 4.0 and table["COLLECTOR_P"]["class_ma"] == 2.0


def test_routed_cell_passes_the_kits_drc(routed_cell):
    with tempfile.TemporaryDirectory(prefix="router-drc-") as temporary:
        run = Path(temporary) / "run"
        result = subprocess.run([sys.executable, str(DRC), f"--path={routed_cell / 'router_cell.gds'}",
                                 f"--run_dir={run}", "--no_density", "--mp=1"],
                                capture_output=True, text=True, timeout=600, cwd=temporary,
                                env=klayout_environment(TMPDIR=temporary))
        reports = list(run.glob("*.lyrdb"))
        assert len(reports) == 1, result.stdout[-2000:] + result.stderr[-2000:]
        database = rdb.ReportDatabase("drc")
        database.load(str(reports[0]))
        categories = [category.name() for category in database.each_category()]
        found = sorted({database.category_by_id(item.category_id()).name() for item in database.each_item()})
    assert len(categories) > 100
    assert found == [], found
    assert result.returncode == 0, result.stderr[-2000:]
