# Tests of the router's via stacks and pin access
import klayout.db as db
import pytest

from sg13layout.geometry import Pin
from sg13layout.ratings import current_class
from sg13layout.router import Bus, RouteError
from sg13layout.tech import DBU
from test_router import RATINGS, RULE, SPACE, TECH, Board, enclosed, keeps_space, region, space_for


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


@pytest.mark.parametrize("current_ma", [3.0, 3.05])
def test_a_metal5_pad_under_a_topmetal1_pin_is_as_wide_as_the_net_needs(current_ma):
    board = Board()
    plus = board.pin("PLUS", "TopMetal1", -10, 4.4, 10, 6.04)
    board.block("Metal5", -10, 3.16, 10, 4.16)
    port = board.pin("P", "Metal4", -15.5, -8.5, -14.5, -7.5)
    router = board.router()
    router.add_net("VCC", [plus, port], current_ma)
    router.route()
    (pad,) = region(router.shapes("VCC")["Metal5"]).merged().each()
    needed = current_ma / RATINGS.metal("Metal5")
    assert min(pad.bbox().width(), pad.bbox().height()) * DBU >= needed - 1e-9


# buses on Metal3

def bus_board(current_ma, port_y=-7.5, end=8.0):
    """A bus between two buses of another net, and a port elsewhere on Metal3."""
    board = Board()
    bus = board.pin("GATE", "Metal3", -12, 1.1, end, 1.9)
    neighbours = [board.block("Metal3", -12, y, end, y + 0.8) for y in (0.0, 2.2)]
    port = board.pin("OUT", "Metal3", 14.5, port_y - 0.5, 15.5, port_y + 0.5)
    router = board.router()
    router.add_net("GATE", [Bus(bus), port], current_ma)
    router.route()
    return router, bus, neighbours


@pytest.mark.parametrize("current_ma", [0.5, 1.5])
def test_a_bus_is_reached_through_via3_from_a_metal4_pad(current_ma):
    router, bus, neighbours = bus_board(current_ma)
    shapes = router.shapes("GATE")
    rated = current_class(current_ma, RATINGS, TECH)
    on_bus = [box for box in shapes["Via3"] if bus.box.contains(box.center())]
    assert len(on_bus) >= rated.cuts["Via3"]
    assert enclosed(on_bus, [bus.box], RULE("Vn_c1"))
    assert enclosed(on_bus, shapes["Metal4"], RULE("Vn_c1"))
    assert keeps_space(region(shapes["Metal3"]), region(neighbours), space_for(rated.widths["Metal3"]))


def test_a_pin_on_metal3_is_a_port_unless_it_is_a_bus():
    board = Board()
    pin = board.pin("GATE", "Metal3", -12, 1.1, 8, 1.9)
    port = board.pin("OUT", "Metal3", 14.5, -8, 15.5, -7)
    router = board.router()
    router.add_net("GATE", [pin, port], 0.5)
    router.route()
    assert "Via3" not in router.shapes("GATE") or all(
        not pin.box.contains(box.center()) for box in router.shapes("GATE")["Via3"])
    with pytest.raises(RouteError, match="pin A1 is on Metal2; a bus is a pin on Metal3"):
        Bus(Pin("A1", "Metal2", db.DBox(0, 0, 1, 1)))


@pytest.mark.parametrize("end", [8.0, 8.32])
def test_vias_beside_a_bus_keep_the_cut_space(end):
    # The port on the bus's row invites a via to Metal3 at the bus's stack; a bus ending at 8.32 um holds
    # the last array 0.03 um short of the grid column at 8 um
    router, _, _ = bus_board(0.5, port_y=1.5, end=end)
    cuts = region(router.shapes("GATE")["Via3"])
    assert cuts.merged().count() == cuts.count()
    assert cuts.space_check(round(RULE("Vn_b") / DBU)).is_empty()


def test_a_pin_too_small_for_its_cut_array_fails_naming_the_pin():
    board = Board()
    # 0.5 um square leaves room for one Via2 inside its enclosure, and the class needs two
    tap = board.pin("TAP", "Metal2", -10, 2.5, -9.5, 3.0)
    port = board.pin("OUT", "Metal3", 9.5, -0.5, 10.5, 0.5)
    router = board.router()
    router.add_net("PROBE", [tap, port], 0.5)
    count = current_class(0.5, RATINGS, TECH).cuts["Via2"]
    with pytest.raises(RouteError, match=rf"net PROBE: cannot reach TAP \(no room for {count} Via2 cuts in the pin\)"):
        router.route()


# sites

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


# stack shapes

def test_a_stack_on_a_narrow_line_keeps_every_level_in_the_line():
    board = Board()
    # A gate line with a drain bus 0.3 um above it, as in the mirrors; the class's five cuts fit the line
    # only in one row, and a Via2 array of two rows would bring the Metal2 pad onto the bus
    gate = board.pin("IN", "Metal1", -12, 2.27, -4, 2.67)
    bus = board.block("Metal2", -12, 2.97, -4, 3.77)
    port = board.pin("OUT", "Metal3", 9.5, -0.5, 10.5, 0.5)
    router = board.router()
    router.add_net("GATE", [gate, port], 1.3)
    router.route()
    shapes = router.shapes("GATE")
    rated = current_class(1.3, RATINGS, TECH)
    assert len(shapes["Via1"]) == len(shapes["Via2"]) == rated.cuts["Via1"] == 5
    assert len({round(box.bottom, 4) for box in shapes["Via2"]}) == 1
    assert keeps_space(region(shapes["Metal2"]), db.Region(bus.to_itype(DBU)), SPACE)


@pytest.mark.parametrize("box, rows", [((-10, 2.53, 8, 3.33), 2), ((-10, 2.53, 8, 3.13), 1),
                                       ((-2, -8, -1.2, 8), 2)])
def test_landing_width_is_the_first_array_along_the_pin_with_its_enclosure(box, rows):
    board = Board()
    bus = board.pin("A1", "Metal2", *box)
    vertical = bus.box.height() > bus.box.width()
    width = board.router().landing_width(bus, 8.0)
    cuts = current_class(8.0, RATINGS, TECH).cuts["Via2"]
    along = -(-cuts // rows)
    expected = along * RULE("Vn_a") + (along - 1) * RULE("Vn_b") + 2 * RULE("Vn_c1")
    assert width == pytest.approx(expected, abs=0.011)

    # A pin narrowed to that width takes its array centred on the middle
    middle = bus.box.center()
    if vertical:
        narrow = db.DBox(bus.box.left, middle.y - width / 2, bus.box.right, middle.y + width / 2)
    else:
        narrow = db.DBox(middle.x - width / 2, bus.box.bottom, middle.x + width / 2, bus.box.top)
    port = board.pin("OUT", "Metal3", 14.5, -10.5, 15.5, -9.5)
    router = board.router()
    router.add_net("LOAD", [Pin("A1", "Metal2", narrow), port], 0.0, 8.0)
    router.route()
    cuts_drawn = router.shapes("LOAD")["Via2"]
    outline = db.DBox()
    for cut in cuts_drawn:
        outline += cut
    assert len(cuts_drawn) == cuts
    found, wanted = (outline.center().y, middle.y) if vertical else (outline.center().x, middle.x)
    assert found == pytest.approx(wanted, abs=0.003)


def test_landing_width_is_none_where_the_pin_has_no_room():
    board = Board()
    tap = board.pin("TAP", "Metal2", -10, 2.5, -9.5, 3.0)
    assert board.router().landing_width(tap, 0.5) is None
