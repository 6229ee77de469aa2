# Tests of the router's grid, blockages and search
import klayout.db as db
import pytest

from sg13layout.router import RouteError, Router
from sg13layout.tech import DBU
from test_router import RATINGS, RULE, SPACE, TECH, Board, keeps_space, region


def test_pitch_comes_from_the_rule_values():
    router = Router(TECH, RATINGS, db.DBox(-10, -10, 10, 10), axis=1.25)
    assert router.pitch == TECH.snap(max(RULE("Mn_a"), RULE("Vn_a") + 2 * RULE("Vn_c1")) + RULE("Mn_b"))


@pytest.mark.parametrize("area, axis, match", [
    (db.DBox(-10, -10, 10, 10), 0.0025, "off the kit's"),
    (db.DBox(), 0.0, "non-empty DBox"),
    ((-10, -10, 10, 10), 0.0, "non-empty DBox"),
    (db.DBox(0, 0, 0.3, 0.3), 0.0, "holds no grid"),
])
def test_garbled_routers_are_refused(area, axis, match):
    with pytest.raises(RouteError, match=match):
        Router(TECH, RATINGS, area, axis=axis)


@pytest.mark.parametrize("axis", [True, "0", None, float("nan")])
def test_an_axis_that_is_not_a_number_is_refused(axis):
    with pytest.raises(RouteError, match="axis must be a y position in um"):
        Router(TECH, RATINGS, db.DBox(-10, -10, 10, 10), axis=axis)


# obstacles and failures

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
