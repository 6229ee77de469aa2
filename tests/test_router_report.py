# Tests of the router's shapes, figures, report and net table
import tomllib
from types import SimpleNamespace

import klayout.db as db
import pytest

from sg13layout.ratings import current_class
from sg13layout.router import RouteError, Router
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
