# Tests of the router's nets, current classes and mirroring
import tomllib

import klayout.db as db
import pytest

from sg13layout.geometry import Pin
from sg13layout.ratings import current_class
from sg13layout.router import RouteError
from sg13layout.tech import DBU
from test_router import (RATINGS, TECH, Board, differential_board, keeps_space, keys, region,
                         space_for)


# differential pairs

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


def test_a_differential_pair_under_one_name_is_refused():
    board = Board()
    collector = board.pin("CA", "Metal2", -16, 2.6, -10, 3.4)
    mirror = board.pin("CB", "Metal2", -16, -3.4, -10, -2.6)
    load = board.pin("A1", "Metal2", 10, 2.6, 16, 3.4)
    image = board.pin("B1", "Metal2", 10, -3.4, 16, -2.6)
    router = board.router()
    with pytest.raises(RouteError, match="net OUT: a differential pair needs two net names"):
        router.add_differential("OUT", [collector, load], "OUT", [mirror, image], 1.0)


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


def test_a_symmetric_net_with_one_terminal_on_the_axis_is_refused():
    board = Board()
    tap = board.pin("TAP", "Metal4", 9.5, -0.5, 10.5, 0.5)
    router = board.router()
    with pytest.raises(RouteError, match="net TAIL: its only terminal TAP lies on the axis, nothing to route"):
        router.add_symmetric("TAIL", [tap], 1.0)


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


# a class above the current

def class_above_board(class_ma=None):
    board = Board()
    left = board.pin("IN", "Metal3", -15.5, 4.5, -14.5, 5.5)
    right = board.pin("OUT", "Metal2", 10, 4.7, 16, 5.3)
    router = board.router()
    router.add_net("SIGNAL", [left, right], 0.3, class_ma)
    router.route()
    return router


@pytest.mark.parametrize("class_ma, name", [(None, "0.5mA"), (0.3, "0.5mA"), (2.0, "2mA"), (2.01, "4mA")])
def test_a_class_above_the_current_sizes_the_net_and_keeps_its_current(class_ma, name):
    router = class_above_board(class_ma)
    figures = router.lengths()["SIGNAL"]
    assert figures["class"] == name and figures["current_ma"] == 0.3
    rated = current_class(0.3 if class_ma is None else class_ma, RATINGS, TECH)
    shapes = router.shapes("SIGNAL")
    assert len(shapes["Via2"]) == rated.cuts["Via2"]
    wires = [box for box in shapes["Metal3"] if box.width() > 2 * box.height()]
    assert wires and min(box.height() for box in wires) == pytest.approx(max(rated.widths["Metal3"], 0.2))
    table = tomllib.loads(router.net_table())["nets"]["SIGNAL"]
    assert table["current_ma"] == 0.3 and table["class_ma"] == rated.current


@pytest.mark.parametrize("class_ma, match", [
    (0.29, "class_ma of 0.29 mA is below its current of 0.3 mA"),
    (-1.0, "must not be negative"),
    ("2 mA", "must be a number"),
    (1000.0, "above the largest class"),
])
def test_a_class_below_the_current_or_garbled_is_refused(class_ma, match):
    board = Board()
    a = board.pin("A", "Metal2", -10, 2.6, -4, 3.4)
    b = board.pin("B", "Metal2", 4, 2.6, 10, 3.4)
    router = board.router()
    with pytest.raises(RouteError, match=match):
        router.add_net("SIGNAL", [a, b], 0.3, class_ma)
    mirrored = [Pin(pin.name + "'", pin.layer, board.mirror(pin.box)) for pin in (a, b)]
    with pytest.raises(RouteError, match=match):
        router.add_differential("SIGNAL_P", [a, b], "SIGNAL_N", mirrored, 0.3, class_ma)
    with pytest.raises(RouteError, match=match):
        router.add_symmetric("SIGNAL", [a, b] + mirrored, 0.3, class_ma)
