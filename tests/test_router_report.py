# Tests of the router's shapes, figures, report and net table
import tomllib
from types import SimpleNamespace

import klayout.db as db
import pytest

from sg13layout.geometry import Pin, Tap
from sg13layout.magic_rules import MagicRules
from sg13layout.ratings import current_class
from sg13layout.router import ROUTE_LAYERS, RouteError, Router
from sg13layout.router.nets import _Route
from sg13layout.router.stacks import _Stack
from sg13layout.tech import DBU
from test_router import RATINGS, SPACE, TECH, Board, differential_board, region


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


def test_a_net_name_that_is_no_bare_key_is_quoted_in_the_net_table():
    board = Board()
    left = board.pin("IN", "Metal3", -15.5, -0.5, -14.5, 0.5)
    right = board.pin("OUT", "Metal3", 14.5, -0.5, 15.5, 0.5)
    router = board.router()
    router.add_net("BIAS.1", [left, right], 0.5)
    router.route()
    assert sorted(tomllib.loads(router.net_table())["nets"]) == ["BIAS.1"]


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


@pytest.mark.parametrize("gap, filled", [(0.235, True), (0.24, False)])
def test_a_gap_in_a_nets_own_metal_under_the_wide_space_is_filled(gap, filled):
    # A 2 um Metal4 wire up the column at x = 2.5 um, and a stack pad of the same net beside it
    router = Router(TECH, RATINGS, db.DBox(-10, -10, 10, 10))
    size, columns = router._size, router._columns
    column = round(2.5 / router.pitch) - router._column0
    rows = [round(step / 2 / router.pitch) - router._row0 for step in range(-4, 5)]
    wire = [size + row * columns + column for row in rows]
    stack_state = size + rows[4] * columns + column - 5
    pad = db.Box(-500, -500, round((1.5 - gap) / DBU), 500)
    stack = _Stack(stack_state, "Metal4", [], [("Metal4", pad)])
    route = _Route("VCC", router._class(3.0), 3.0, set(wire) | {stack_state}, set(zip(wire, wire[1:])), set(),
                   [stack])
    router._finish(route)
    metal = route.shapes["Metal4"]
    assert (len(metal) > 2) == filled
    assert region([box.to_dtype(DBU) for box in metal]).merged().space_check(round(0.24 / DBU)).is_empty()
    assert all(value % 5 == 0 for box in metal for value in (box.left, box.bottom, box.right, box.top))
    router._self_check(route)


def test_results_before_routing_are_refused():
    board = Board()
    router = board.router()
    for call in (router.report, router.lengths, router.net_table, lambda: router.draw(board.layout, board.cell)):
        with pytest.raises(RouteError, match="route\\(\\) must succeed"):
            call()


def test_shapes_of_a_net_that_was_not_routed_are_refused():
    board, router, _ = differential_board()
    router.route()
    with pytest.raises(RouteError, match="net OUT_X is not routed"):
        router.shapes("OUT_X")


# legs pin to pin with Magic's figures

MAGIC = MagicRules()


def straight_net(current_ma=0.5, half=0.3):
    board = Board()
    left = board.pin("IN", "Metal2", -16.5, -half, -14.5, half)
    right = board.pin("OUT", "Metal2", 14.5, -half, 16.5, half)
    router = board.router()
    router.add_net("SIGNAL", [left, right], current_ma)
    router.route()
    return router


def whole_tree(router, name):
    """Every wire step, Via3 array and stack of a route with Magic's figures, summed."""
    route = router._routed()[name]
    total = 0.0
    for start, end in route.edges:
        if start // router._size == end // router._size:
            layer = ROUTE_LAYERS[start // router._size]
            total += router.pitch / (route.net_class.width[layer] * DBU) * MAGIC.sheet(layer)
        else:
            total += MAGIC.cut("Via3") / route.net_class.via.count
    for stack in route.stacks:
        total += sum(MAGIC.cut(cut) / len(boxes) for cut, boxes in stack.cuts)
    return total


@pytest.mark.parametrize("current_ma, half", [(0.5, 0.3), (1.5, 0.6)])
def test_leg_counts_the_wire_squares_and_both_stacks_at_magics_figures(current_ma, half):
    router = straight_net(current_ma, half)
    figures = router.lengths()["SIGNAL"]
    assert (figures["bends"], figures["vias"]) == (0, 2)
    # Cuts as drawn, a full array of at least the class's count
    cuts = len(router.shapes("SIGNAL")["Via2"]) // 2
    assert cuts >= current_class(current_ma, RATINGS, TECH).cuts["Via2"]
    width = router._routed()["SIGNAL"].net_class.width["Metal3"] * DBU
    expected = figures["length_um"] / width * MAGIC.sheet("Metal3") + 2 * MAGIC.cut("Via2") / cuts
    assert router.leg_ohms("SIGNAL", "IN", "OUT") == pytest.approx(expected)
    assert router.leg_ohms("SIGNAL", "OUT", "IN") == pytest.approx(expected)
    # The per-net figure keeps the tech LEF's
    assert router.lengths()["SIGNAL"]["resistance_ohm"] > expected


def test_a_leg_of_three_ports_leaves_the_third_branch_out():
    board = Board()
    ports = [board.pin("WEST", "Metal3", -15.5, -0.5, -14.5, 0.5), board.pin("EAST", "Metal3", 14.5, -0.5, 15.5, 0.5),
             board.pin("NORTH", "Metal4", -0.5, 8.5, 0.5, 9.5)]
    router = board.router()
    router.add_net("TEE", ports, 1.5)
    router.route()
    legs = {(first, second): router.leg_ohms("TEE", first, second)
            for first, second in (("WEST", "EAST"), ("WEST", "NORTH"), ("EAST", "NORTH"))}
    total = whole_tree(router, "TEE")
    assert all(0 < ohms < total for ohms in legs.values())
    # Three branches from one junction: each leg is two of them, so the legs sum to twice the tree
    assert sum(legs.values()) == pytest.approx(2 * total)


def test_legs_of_both_sides_of_a_differential_net_agree():
    _, router, _ = differential_board()
    router.route()
    upper = router.leg_ohms("OUT_P", "CA", "A1")
    assert upper == pytest.approx(whole_tree(router, "OUT_P"))
    assert router.leg_ohms("OUT_N", "CB", "B1") == pytest.approx(upper)


def test_legs_of_a_symmetric_net_cross_the_axis():
    board = Board(axis=1.25)
    above = board.pin("EA", "Metal2", -10, 4.0, -4, 4.8)
    below = board.pin("EB", "Metal2", -10, 2 * 1.25 - 4.8, -4, 2 * 1.25 - 4.0)
    port = board.pin("TAIL", "Metal4", 9.5, 1.25 - 0.5, 10.5, 1.25 + 0.5)
    router = board.router()
    router.add_symmetric("TAIL", [above, below, port], 2.5)
    router.route()
    upper = router.leg_ohms("TAIL", "EA", "TAIL")
    assert router.leg_ohms("TAIL", "EB", "TAIL") == pytest.approx(upper)
    assert 0 < router.leg_ohms("TAIL", "EA", "EB") <= 2 * upper + 1e-9


def test_report_gives_each_leg_after_the_net_table():
    _, router, _ = differential_board()
    router.route()
    plain = router.report()
    report = router.report([("OUT_P", "CA", "A1"), ("OUT_N", "CB", "B1")])
    assert report.startswith(plain)
    ohms = router.leg_ohms("OUT_P", "CA", "A1")
    length = router.leg_length("OUT_P", "CA", "A1")
    assert report[len(plain):].splitlines() == [
        "", "legs pin to pin, on to the device terminals where the primitive gives taps, with the figures of "
        f"Magic's extraction style {MAGIC.style}",
        f"leg OUT_P CA to A1: {ohms:.3f} ohm", f"leg OUT_N CB to B1: {ohms:.3f} ohm",
        "", "legs' routed length on the shortest path, grid metal only",
        f"length OUT_P CA to A1: {length:.2f} um", f"length OUT_N CB to B1: {length:.2f} um"]


def test_leg_length_is_the_same_in_either_order_and_needs_a_path():
    _, router, _ = differential_board()
    router.route()
    length = router.leg_length("OUT_P", "CA", "A1")
    assert length > 0
    assert router.leg_length("OUT_P", "A1", "CA") == length
    assert router.leg_length("OUT_N", "CB", "B1") == length
    with pytest.raises(RouteError, match="no pin NOPE"):
        router.leg_length("OUT_P", "CA", "NOPE")


def test_leg_of_a_net_with_one_pin_fails():
    router = straight_net()
    route = router._routed()["SIGNAL"]
    route.terminals = route.terminals[:1]
    with pytest.raises(RouteError, match=r"net SIGNAL has one pin \(IN\), so it has no leg"):
        router.leg_ohms("SIGNAL", "IN", "OUT")


def test_leg_of_a_pin_that_does_not_exist_fails():
    router = straight_net()
    with pytest.raises(RouteError, match=r"net SIGNAL has no pin OUTX \(its pins: IN, OUT\)"):
        router.leg_ohms("SIGNAL", "IN", "OUTX")
    with pytest.raises(RouteError, match="net SIGNAL: a leg runs between two pins, got IN twice"):
        router.leg_ohms("SIGNAL", "IN", "IN")
    with pytest.raises(RouteError, match="net NOISE is not routed"):
        router.leg_ohms("NOISE", "IN", "OUT")
    with pytest.raises(RouteError, match="net SIGNAL has no pin OUTX"):
        router.report([("SIGNAL", "IN", "OUTX")])


def test_leg_between_pins_of_one_name_fails():
    board = Board()
    pins = [board.pin("GND", "Metal2", x - 0.5, -0.3, x + 0.5, 0.3) for x in (-15, 0, 15)]
    router = board.router()
    router.add_net("GND", pins, 0.5)
    router.route()
    with pytest.raises(RouteError, match="net GND: pin name GND names 3 of its terminals"):
        router.leg_ohms("GND", "GND", "X")


def test_leg_without_a_routed_path_fails():
    router = straight_net()
    route = router._routed()["SIGNAL"]
    # The route cut in the middle
    route.edges = {edge for edge in route.edges if not any(
        router._node_xy(state % router._size)[0] == 0 for state in edge)}
    with pytest.raises(RouteError, match="net SIGNAL: no routed path between pins IN and OUT"):
        router.leg_ohms("SIGNAL", "IN", "OUT")
    with pytest.raises(RouteError, match="net SIGNAL: no routed path between pins IN and OUT"):
        router.leg_length("SIGNAL", "IN", "OUT")


# taps: a leg runs on to a primitive's device terminals

BUS_HALF = 0.4


def bus_net(port_side, taps=(), vertical=False):
    """A Metal2 bus 20 um long with taps, and a Metal3 port 16 um off one end of it."""
    board = Board(area=(-12, -20, 12, 20)) if vertical else Board()
    if vertical:
        box = board.drawing.rect("Metal2", -BUS_HALF, -10, BUS_HALF, 10)
        port = board.pin("PORT", "Metal3", -0.5, 15.5 * port_side - 0.5, 0.5, 15.5 * port_side + 0.5)
    else:
        box = board.drawing.rect("Metal2", -10, -BUS_HALF, 10, BUS_HALF)
        port = board.pin("PORT", "Metal3", 16.5 * port_side - 0.5, -0.5, 16.5 * port_side + 0.5, 0.5)
    bus = Pin("BUS", "Metal2", box, taps=taps)
    router = board.router()
    router.add_net("SIGNAL", [bus, port], 0.5)
    router.route()
    return router


def landing(router, net="SIGNAL", name="BUS"):
    """The middle of the stack's lowest via array on a pin, in um."""
    (stack,) = [stack for pin, _, stack, _ in router._routed()[net].terminals if pin == name]
    outline = db.Box()
    for box in stack.cuts[0][1]:
        outline += box
    return outline.center().to_dtype(DBU)


def bus_ohms(length):
    return length / (2 * BUS_HALF) * MAGIC.sheet("Metal2")


def test_a_leg_to_a_pin_with_a_tap_adds_the_bus_to_it_and_its_own_ohms():
    plain = bus_net(-1)
    tapped = bus_net(-1, [Tap(db.DPoint(6.0, 0.0), 1.25)])
    assert landing(tapped) == landing(plain)
    added = bus_ohms(abs(6.0 - landing(plain).x)) + 1.25
    for first, second in (("BUS", "PORT"), ("PORT", "BUS")):
        expected = plain.leg_ohms("SIGNAL", first, second) + added
        assert tapped.leg_ohms("SIGNAL", first, second) == pytest.approx(expected)
    # The per-net figure is the routed metal alone
    assert tapped.lengths() == plain.lengths()


def test_a_tap_under_the_landing_adds_only_its_own_ohms():
    plain = bus_net(1)
    point = landing(plain)
    tapped = bus_net(1, [Tap(db.DPoint(point.x, 0.0), 0.75)])
    assert tapped.leg_ohms("SIGNAL", "BUS", "PORT") == pytest.approx(plain.leg_ohms("SIGNAL", "BUS", "PORT") + 0.75)


# The nearer tap has the larger own ohms, so that the nearest and the least differ
NEAR_AND_FAR = {-1: (Tap(db.DPoint(-9.0, 0.0), 5.0), Tap(db.DPoint(9.0, 0.0), 0.5)),
                1: (Tap(db.DPoint(9.0, 0.0), 5.0), Tap(db.DPoint(-9.0, 0.0), 0.5))}


@pytest.mark.parametrize("side", [-1, 1], ids=["west", "east"])
@pytest.mark.parametrize("reverse", [False, True], ids=["listed_near_first", "listed_far_first"])
def test_a_landing_at_either_end_of_the_bus_takes_the_nearer_tap(side, reverse):
    near, far = NEAR_AND_FAR[side]
    plain = bus_net(side)
    tapped = bus_net(side, [far, near] if reverse else [near, far])
    point = landing(tapped)
    assert point.x * side > 5
    expected = plain.leg_ohms("SIGNAL", "BUS", "PORT") + bus_ohms(abs(near.point.x - point.x)) + near.ohms
    assert tapped.leg_ohms("SIGNAL", "BUS", "PORT") == pytest.approx(expected)
    assert tapped.leg_ohms("SIGNAL", "PORT", "BUS") == pytest.approx(expected)


def test_the_bus_to_a_tap_runs_along_a_tall_pin():
    plain = bus_net(1, vertical=True)
    tapped = bus_net(1, [Tap(db.DPoint(0.0, -7.0), 0.0)], vertical=True)
    point = landing(tapped)
    assert point.y > 5
    expected = plain.leg_ohms("SIGNAL", "BUS", "PORT") + bus_ohms(point.y + 7.0)
    assert tapped.leg_ohms("SIGNAL", "BUS", "PORT") == pytest.approx(expected)


def test_a_tap_on_a_port_counts_from_the_grid_node_where_the_route_reaches_it():
    routers = []
    for taps in ([], [Tap(db.DPoint(-17.5, 0.0), 0.2)]):
        board = Board()
        port = Pin("WEST", "Metal3", board.drawing.rect("Metal3", -18, -0.5, -14, 0.5), taps=taps)
        other = board.pin("EAST", "Metal2", 14.5, -0.3, 16.5, 0.3)
        router = board.router()
        router.add_net("SIGNAL", [port, other], 0.5)
        router.route()
        routers.append(router)
    plain, tapped = routers
    ((_, state, stack, _),) = [terminal for terminal in tapped._routed()["SIGNAL"].terminals if terminal[0] == "WEST"]
    assert stack is None
    x = tapped._node_xy(state % tapped._size)[0] * DBU
    assert x > -17.5
    expected = plain.leg_ohms("SIGNAL", "WEST", "EAST") + (x + 17.5) / 1.0 * MAGIC.sheet("Metal3") + 0.2
    assert tapped.leg_ohms("SIGNAL", "WEST", "EAST") == pytest.approx(expected)


@pytest.mark.parametrize("ohms", [-0.001, -1.0, float("nan"), float("inf"), -float("inf"), True, "1.0", None])
def test_a_tap_without_a_resistance_in_ohm_fails(ohms):
    with pytest.raises(ValueError, match=r"tap at .*: .* is no resistance in ohm"):
        Tap(db.DPoint(0, 0), ohms)


def test_a_tap_of_zero_ohm_is_taken():
    assert Tap(db.DPoint(0, 0), 0).ohms == 0.0


@pytest.mark.parametrize("point", [db.DPoint(10.001, 0.0), db.DPoint(0.0, -0.401), db.DPoint(-10.5, 0.0)])
def test_a_tap_off_its_pin_fails(point):
    with pytest.raises(ValueError, match=r"pin BUS: tap at .* lies off the pin's box"):
        Pin("BUS", "Metal2", db.DBox(-10, -BUS_HALF, 10, BUS_HALF), taps=[Tap(point, 1.0)])
    # Its edge is still on it
    Pin("BUS", "Metal2", db.DBox(-10, -BUS_HALF, 10, BUS_HALF), taps=[Tap(db.DPoint(10.0, BUS_HALF), 1.0)])


def test_a_tap_that_is_no_tap_fails():
    with pytest.raises(ValueError, match=r"pin BUS: \(1.0, 0.0, 2.0\) is no Tap"):
        Pin("BUS", "Metal2", db.DBox(-10, -BUS_HALF, 10, BUS_HALF), taps=[(1.0, 0.0, 2.0)])
    with pytest.raises(ValueError, match=r"tap: \(1.0, 0.0\) is no DPoint"):
        Tap((1.0, 0.0), 2.0)


def test_a_moved_pin_moves_its_taps():
    pin = Pin("BUS", "Metal2", db.DBox(-10, -BUS_HALF, 10, BUS_HALF), "supply", [Tap(db.DPoint(3, 0), 1.5)])
    moved = pin.moved(db.DVector(2, -1))
    assert moved.role == "supply" and moved.box == db.DBox(-8, -1 - BUS_HALF, 12, -1 + BUS_HALF)
    (tap,) = moved.taps
    assert (tap.point, tap.ohms) == (db.DPoint(5, -1), 1.5)


def test_each_side_of_a_differential_net_takes_its_own_pins_taps():
    axis = 1.25
    # The two loads' taps are no mirror images, as in a resistor array, where A and B interleave
    upper_tap, lower_tap = Tap(db.DPoint(15.5, axis + 3.0), 1.0), Tap(db.DPoint(10.5, axis - 3.0), 2.0)
    routers = []
    for with_taps in (False, True):
        board = Board(axis=axis)
        collector = board.pin("CA", "Metal2", -16, axis + 2.6, -10, axis + 3.4)
        box = board.drawing.rect("Metal2", 10, axis + 2.6, 16, axis + 3.4)
        load = Pin("A1", "Metal2", box, taps=[upper_tap] if with_taps else [])
        image = board.drawing.box("Metal2", board.mirror(box))
        mirrored = [Pin("CB", "Metal2", board.drawing.box("Metal2", board.mirror(collector.box))),
                    Pin("B1", "Metal2", image, taps=[lower_tap] if with_taps else [])]
        router = board.router()
        router.add_differential("OUT_P", [collector, load], "OUT_N", mirrored, 1.5)
        router.route()
        routers.append(router)
    plain, tapped = routers
    upper, lower = landing(tapped, "OUT_P", "A1"), landing(tapped, "OUT_N", "B1")
    assert upper.x == lower.x
    assert tapped.leg_ohms("OUT_P", "CA", "A1") == pytest.approx(
        plain.leg_ohms("OUT_P", "CA", "A1") + abs(15.5 - upper.x) / 0.8 * MAGIC.sheet("Metal2") + 1.0)
    assert tapped.leg_ohms("OUT_N", "CB", "B1") == pytest.approx(
        plain.leg_ohms("OUT_N", "CB", "B1") + abs(10.5 - lower.x) / 0.8 * MAGIC.sheet("Metal2") + 2.0)


def test_the_image_of_a_symmetric_net_takes_its_own_pins_taps():
    routers = []
    for ohms in (None, 3.0):
        board = Board(axis=1.25)
        above = board.pin("EA", "Metal2", -10, 4.0, -4, 4.8)
        box = board.drawing.rect("Metal2", -10, 2 * 1.25 - 4.8, -4, 2 * 1.25 - 4.0)
        below = Pin("EB", "Metal2", box, taps=[] if ohms is None else [Tap(box.center(), ohms)])
        port = board.pin("TAIL", "Metal4", 9.5, 1.25 - 0.5, 10.5, 1.25 + 0.5)
        router = board.router()
        router.add_symmetric("TAIL", [above, below, port], 2.5)
        router.route()
        routers.append(router)
    plain, tapped = routers
    landing_x = landing(tapped, "TAIL", "EB").x
    assert tapped.leg_ohms("TAIL", "EA", "TAIL") == pytest.approx(plain.leg_ohms("TAIL", "EA", "TAIL"))
    assert tapped.leg_ohms("TAIL", "EB", "TAIL") == pytest.approx(
        plain.leg_ohms("TAIL", "EB", "TAIL") + abs(-7.0 - landing_x) / 0.8 * MAGIC.sheet("Metal2") + 3.0)


# branches of one circuit net

def two_branches():
    board = Board()
    pins = [board.pin(name, "Metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
            for name, x, y in (("A", -15, 5), ("B", -5, 5), ("C", 5, 5), ("D", 15, 5))]
    router = board.router()
    router.add_net("COL.main", pins[:2], 1.5)
    router.add_net("COL.tap", pins[2:], 0.0)
    router.route()
    return router


def test_the_net_table_names_the_circuit_net_of_each_branch():
    router = two_branches()
    table = tomllib.loads(router.net_table({"COL.main": "COL", "COL.tap": "COL"}))["nets"]
    assert (table["COL.main"]["net"], table["COL.tap"]["net"]) == ("COL", "COL")
    assert (table["COL.main"]["current_ma"], table["COL.tap"]["current_ma"]) == (1.5, 0.0)
    plain = tomllib.loads(router.net_table())["nets"]
    assert all("net" not in entry for entry in plain.values())


@pytest.mark.parametrize("branches, match", [
    ({"COL.other": "COL"}, "branch COL.other of net COL is not routed"),
    ({"COL.tap": ""}, "branch COL.tap: its net must be a non-empty name"),
    ({"COL.tap": 3}, "branch COL.tap: its net must be a non-empty name"),
])
def test_a_branch_not_routed_or_without_a_net_is_refused(branches, match):
    with pytest.raises(RouteError, match=match):
        two_branches().net_table(branches)
