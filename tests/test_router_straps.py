# Tests of the router's supply straps and their stacks
import klayout.db as db
import pytest

from conftest import ROOT, build_into
from sg13layout import current_check
from sg13layout.geometry import RING, SUPPLY, Pin
from sg13layout.guard_ring import substrate_ring
from sg13layout.router import SUPPLY_LEVELS, RouteError
from sg13layout.tech import DBU
from test_router import RATINGS, RULE, TECH, Board, enclosed, keeps_space, keys, kit_drc, region, space_for

CELL = ROOT / "tests" / "cases" / "strap_cell.py"
CUTS = [cut for cut, _, _ in SUPPLY_LEVELS]
TOP_WIRES = ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# 16 mA at the LEF's 0.4, 1.4 and 10 mA a cut
CUTS_AT_16MA = {"Via1": 40, "Via2": 40, "Via3": 40, "Via4": 40, "TopVia1": 12, "TopVia2": 2}


def supply_pin(board, name, layer, x0, y0, x1, y1):
    return Pin(name, layer, board.drawing.rect(layer, x0, y0, x1, y1), SUPPLY)


def bar_board(current=16.0, layer="TopMetal2", y=6.0):
    """A Metal1 source bar below the axis and a strap above it."""
    board = Board()
    bar = supply_pin(board, "GND", "Metal1", -6, -4.5, 6, -1.5)
    router = board.router()
    router.add_supply("GND", [bar], current, layer, y)
    return board, router, bar


def written(tmp_path, board, router):
    router.draw(board.layout, board.cell)
    path = tmp_path / "board.gds"
    board.layout.write(str(path))
    table = tmp_path / "board.nets.toml"
    table.write_text(router.net_table())
    return path, table


def checked(layout, table):
    return {(result.net, result.item): result for result in current_check.check(layout, table, TECH, RATINGS)}


def patched(path, tmp_path, change):
    """A copy of the written board with its route cell changed by change(layout, route cell)."""
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell("board_route"))
    copy = tmp_path / "patched.gds"
    layout.write(str(copy))
    return copy


# stacks at the class

def test_a_strap_and_its_stack_pass_the_current_check_on_every_level(tmp_path):
    board, router, _ = bar_board()
    router.route()
    shapes = router.shapes("GND")
    assert {cut: len(shapes[cut]) for cut in CUTS} == CUTS_AT_16MA
    results = checked(*written(tmp_path, board, router))
    assert sorted(item for _, item in results) == sorted([f"wire {metal}" for metal in TOP_WIRES]
                                                         + [f"via {cut}" for cut in CUTS])
    assert all(result.passed for result in results.values()), [result.line() for result in results.values()]
    assert results["GND", "via Via1"].text == "smallest array 40 cuts, needs 40 cuts at 16.000 mA"
    assert results["GND", "via TopVia1"].text == "smallest array 12 cuts, needs 12 cuts at 16.000 mA"
    # The strap keeps the kit's smallest TopMetal2 width, twice what 16 mA needs
    assert results["GND", "wire TopMetal2"].text == "narrowest 2.000 um, needs 1.000 um at 16.000 mA"
    assert results["GND", "wire Metal5"].text == "narrowest 8.000 um, needs 8.000 um at 16.000 mA"


def test_every_cut_array_keeps_the_kits_enclosures():
    board, router, bar = bar_board()
    router.route()
    shapes = router.shapes("GND")
    assert enclosed(shapes["Via1"], [bar.box], RULE("V1_c1"))
    for cut, lower, upper in SUPPLY_LEVELS[1:4]:
        assert enclosed(shapes[cut], shapes[lower], RULE("Vn_c1")), cut
        assert enclosed(shapes[cut], shapes[upper], RULE("Vn_c1")), cut
    assert enclosed(shapes["Via1"], shapes["Metal2"], RULE("Vn_c1"))
    assert enclosed(shapes["TopVia1"], shapes["Metal5"], RULE("TV1_c"))
    assert enclosed(shapes["TopVia1"], shapes["TopMetal1"], RULE("TV1_d"))
    assert enclosed(shapes["TopVia2"], shapes["TopMetal1"], RULE("TV2_c"))
    assert enclosed(shapes["TopVia2"], shapes["TopMetal2"], RULE("TV2_d"))
    for cut, (size, space) in {"TopVia1": ("TV1_a", "TV1_b"), "TopVia2": ("TV2_a", "TV2_b")}.items():
        boxes = region(shapes[cut])
        assert all(box.width() == pytest.approx(RULE(size)) for box in shapes[cut]), cut
        assert boxes.space_check(round(RULE(space) / DBU)).is_empty(), cut


@pytest.mark.parametrize("cut", CUTS)
def test_a_stack_one_cut_short_on_one_level_fails_the_current_check(tmp_path, cut):
    board, router, _ = bar_board()
    router.route()
    path, table = written(tmp_path, board, router)

    def drop_one(layout, route):
        shapes = route.shapes(layout.layer(*TECH.layer(cut)))
        shapes.erase(next(iter(shapes.each())))

    results = checked(patched(path, tmp_path, drop_one), table)
    failed = [item for (_, item), result in results.items() if not result.passed]
    assert failed == [f"via {cut}"]
    count = CUTS_AT_16MA[cut]
    assert results["GND", f"via {cut}"].text.startswith(
        f"smallest array {count - 1} cuts, needs {count} cuts at 16.000 mA, near (")


@pytest.mark.parametrize("width, passes", [(1.0, True), (0.99, False)])
def test_a_strap_narrower_than_its_current_fails_the_current_check(tmp_path, width, passes):
    board, router, _ = bar_board()
    router.route()
    path, table = written(tmp_path, board, router)
    strap = router.strap("GND").box

    def narrowed(layout, route):
        shapes = route.shapes(layout.layer(*TECH.layer("TopMetal2")))
        (whole,) = [shape for shape in shapes.each() if shape.dbox == strap]
        shapes.erase(whole)
        shapes.insert(db.DBox(strap.left, 6 - width / 2, strap.right, 6 + width / 2))

    result = checked(patched(path, tmp_path, narrowed), table)["GND", "wire TopMetal2"]
    assert result.passed is passes
    assert result.text.startswith(f"narrowest {width:.3f} um, needs 1.000 um at 16.000 mA")


def test_a_topmetal1_strap_stops_at_topvia1():
    board, router, _ = bar_board(current=4.0, layer="TopMetal1")
    router.route()
    shapes = router.shapes("GND")
    assert "TopVia2" not in shapes and "TopMetal2" not in shapes
    # 4 mA: ten cuts a level at 0.4 mA, three TopVia1 at 1.4 mA; the strap at the kit's smallest TopMetal1
    assert {cut: len(shapes[cut]) for cut in CUTS[:5]} == {"Via1": 10, "Via2": 10, "Via3": 10, "Via4": 10,
                                                           "TopVia1": 3}
    assert router.strap("GND").box.height() == pytest.approx(RULE("TM1_a"))
    assert router.strap("GND").layer == "TopMetal1"


# straps, spurs and the grid

def test_a_landing_off_the_strap_is_joined_by_a_spur():
    board, router, bar = bar_board(current=4.0)
    router.route()
    strap = router.strap("GND").box
    top = router.shapes("GND")["TopMetal2"]
    merged = region(top).merged()
    assert merged.count() == 1
    spur = [box for box in top if box != strap and box.top == pytest.approx(strap.bottom)]
    assert len(spur) == 1 and spur[0].bottom < bar.box.top
    lines = router.report().splitlines()
    assert "strap GND: TopMetal2 2.00 um wide at y = 6.00 um, x = -20.00 to 20.00 um" in lines
    (stack,) = [line for line in lines if line.startswith("  stack on GND")]
    assert stack.startswith("  stack on GND at (0.00, -3.00) um: Via1 10, Via2 10, Via3 10, Via4 10, "
                            "TopVia1 3, TopVia2 2 cuts, spur ")


def test_mirrored_pull_ups_get_mirrored_stacks_from_one_strap_on_the_axis():
    board = Board()
    upper = supply_pin(board, "A2", "Metal2", -8, 4.0, 2, 4.8)
    lower = supply_pin(board, "B2", "Metal2", -8, -4.8, 2, -4.0)
    router = board.router()
    router.add_supply("VCC", [upper, lower], 2.43, "TopMetal2", 0.0)
    router.route()
    shapes = router.shapes("VCC")
    assert "Via1" not in shapes and "Metal2" not in shapes
    for layer, boxes in shapes.items():
        assert keys(boxes) == keys(board.mirror(box) for box in boxes), layer


@pytest.mark.parametrize("left, right, x", [(-3.0, 0.5, 2.0), (-0.5, 3.0, -2.0)])
def test_a_stack_moves_to_the_nearest_clear_place_on_its_pin(left, right, x):
    board = Board()
    bar = supply_pin(board, "GND", "Metal1", -6, -4.5, 6, -1.5)
    # Metal3 over the middle of the bar, to one side or the other
    board.block("Metal3", left, -4, right, -2)
    router = board.router()
    router.add_supply("GND", [bar], 4.0, "TopMetal2", 6.0)
    router.route()
    (stack,) = [line for line in router.report().splitlines() if line.startswith("  stack on GND")]
    assert stack.startswith(f"  stack on GND at ({x:.2f}, -3.00) um:")


def test_grid_nets_keep_their_space_to_a_supply_stack():
    board, router, _ = bar_board(current=4.0)
    # A straight Metal3 run at y = -3 would cross the stack's pads
    left = board.pin("LEFT", "Metal3", -19.5, -3.5, -18.5, -2.5)
    right = board.pin("RIGHT", "Metal3", 18.5, -3.5, 19.5, -2.5)
    router.add_net("SIGNAL", [left, right], 1.0)
    router.route()
    assert router.lengths()["SIGNAL"]["bends"] >= 2
    signal, supply = router.shapes("SIGNAL"), router.shapes("GND")
    for layer in ("Metal3", "Metal4"):
        assert keeps_space(region(signal[layer]), region(supply[layer]), space_for(2.0)), layer


def test_rings_tie_to_the_landing_on_the_grid_and_pass_the_current_check(tmp_path):
    board = Board(area=(-20, -16, 20, 16))
    bar = supply_pin(board, "GND", "Metal1", -6, -4.5, 6, -1.5)
    _, ring = substrate_ring(board.drawing, db.DBox(8, 2, 14, 8))
    assert ring.role == RING
    router = board.router()
    router.add_supply("GND", [bar], 3.0, "TopMetal2", 12.0, ties=[ring])
    router.route()
    shapes = router.shapes("GND")
    # Three arrays of ten: the strap's stack, and the grid's on the bar and on the ring
    assert "Metal3" in shapes and len(shapes["Via1"]) == 30
    results = checked(*written(tmp_path, board, router))
    assert all(result.passed for result in results.values()), [result.line() for result in results.values()]
    assert ("GND", "via TopVia2") in results and ("GND", "wire Metal4") in results


def test_net_table_probes_the_strap():
    board, router, _ = bar_board(current=4.0)
    router.route()
    table = router.net_table()
    assert table == ('[nets.GND]\ncurrent_ma = 4.0\nclass_ma = 4.0\nprobe = ["TopMetal2", 0.0, 6.0]\n')
    figures = router.lengths()["GND"]
    assert figures["class"] == "4mA" and figures["vias"] == 6 and figures["bends"] == 0


# refusals

@pytest.mark.parametrize("case, match", [
    ("metal5", "net GND: a strap runs on TopMetal1 or TopMetal2, not Metal5"),
    ("ring", "net GND: GND is a guard ring's Metal1; a supply stack lands only on a source bar or a pull-up pin"),
    ("not_a_landing", r"net GND: CA is not a supply landing \(a source bar or a pull-up pin\) of its primitive"),
    ("no_supply_pin", "net GND: no supply pin to land a stack on"),
    ("above", "net GND: PLATE on TopMetal1 is not below the TopMetal1 strap"),
    ("not_a_pin", "landing .* is not a Pin"),
    ("single_pin", "landings must be a list of pins"),
    ("outside", "lies outside the routing area"),
    ("off_grid", "the strap's y = 6.0025 um is off the kit's 0.005 um grid"),
    ("not_a_number", "the strap's y must be a position in um"),
    ("off_area", "a TopMetal2 strap 2 um wide at y = 11.5 um leaves the routing area"),
    ("too_large", "above the largest class"),
    ("twice", "net GND is added twice"),
    ("landing_twice", "net GND: GND is given twice as a landing"),
])
def test_garbled_supplies_are_refused(case, match):
    board = Board()
    bar = supply_pin(board, "GND", "Metal1", -6, -4.5, 6, -1.5)
    router = board.router()
    landings, current, layer, y = [bar], 4.0, "TopMetal2", 6.0
    if case == "metal5":
        layer = "Metal5"
    elif case == "ring":
        landings = [substrate_ring(board.drawing, db.DBox(8, 2, 14, 8))[1]]
    elif case == "not_a_landing":
        landings = [board.pin("CA", "Metal2", -10, 2.6, -4, 3.4)]
    elif case == "no_supply_pin":
        landings = []
    elif case == "above":
        landings, layer = [supply_pin(board, "PLATE", "TopMetal1", -6, 2, 6, 6)], "TopMetal1"
    elif case == "not_a_pin":
        landings = [(0, 0, 1, 1)]
    elif case == "single_pin":
        landings = bar
    elif case == "outside":
        landings = [Pin("GND", "Metal1", db.DBox(50, 0, 52, 3), SUPPLY)]
    elif case == "off_grid":
        y = 6.0025
    elif case == "not_a_number":
        y = "6"
    elif case == "off_area":
        y = 11.5
    elif case == "too_large":
        current = 1000.0
    elif case == "landing_twice":
        landings = [bar, bar]
    elif case == "twice":
        router.add_net("GND", [board.pin("A", "Metal2", -10, 2.6, -4, 3.4),
                               board.pin("B", "Metal2", 4, 2.6, 10, 3.4)], 1.0)
    with pytest.raises(RouteError, match=match):
        router.add_supply("GND", landings, current, layer, y)


def test_a_pin_role_outside_the_list_is_refused():
    with pytest.raises(ValueError, match="pin GND: role must be 'supply', 'ring' or None, got 'source'"):
        Pin("GND", "Metal1", db.DBox(0, 0, 1, 1), "source")


@pytest.mark.parametrize("step, passes", [(0, True), (1, False)])
def test_a_strap_across_a_blockage_fails_just_inside_the_space(step, passes):
    board = Board()
    bar = supply_pin(board, "GND", "Metal1", -6, -4.5, 6, -1.5)
    # The TopMetal1 strap spans y = 5.18 to 6.82; a plate above it at TM1.b, or one grid step nearer
    bottom = 6.82 + RULE("TM1_b") - step * TECH.grid
    board.block("TopMetal1", -4, bottom, 4, bottom + 3)
    router = board.router()
    router.add_supply("GND", [bar], 4.0, "TopMetal1", 6.0)
    if passes:
        router.route()
        return
    with pytest.raises(RouteError, match=r"net GND: its TopMetal1 strap at y = 6 um comes within 1.64 um of "
                                         r"other TopMetal1 near \(0, "):
        router.route()


def test_a_stack_with_every_place_blocked_fails_naming_the_pin():
    board = Board()
    bar = supply_pin(board, "GND", "Metal1", -6, -4.5, 6, -1.5)
    board.block("Metal3", -7, -5, 7, -1)
    router = board.router()
    router.add_supply("GND", [bar], 4.0, "TopMetal2", 6.0)
    with pytest.raises(RouteError, match=r"net GND: no stack from its strap reaches GND \(every place on the pin "
                                         r"is blocked, the middle one by Metal3 near \("):
        router.route()


def test_a_second_strap_over_the_first_ones_spur_is_refused():
    board = Board()
    bar = supply_pin(board, "GND", "Metal1", -6, -4.5, 6, -1.5)
    pull_up = supply_pin(board, "A2", "Metal2", -8, 8, 2, 8.8)
    router = board.router()
    router.add_supply("GND", [bar], 4.0, "TopMetal2", 6.0)
    # The GND spur runs from the bar up to y = 5, so a VCC strap across y = 2 crosses it
    router.add_supply("VCC", [pull_up], 4.0, "TopMetal2", 2.0)
    with pytest.raises(RouteError, match=r"net VCC: its TopMetal2 strap at y = 2 um comes within 2 um of other "
                                         r"TopMetal2 near \("):
        router.route()


# the kit's DRC on straps over real primitives

@pytest.fixture(scope="module")
def strap_cell(tmp_path_factory):
    return build_into(tmp_path_factory, "strap_cell", script=CELL)


def test_strap_cell_passes_the_kits_drc(strap_cell):
    found = kit_drc(strap_cell / "strap_cell.gds")
    assert found == [], found


def test_strap_cell_passes_the_current_check_on_every_level_of_both_straps(strap_cell):
    results = checked(strap_cell / "strap_cell.gds", strap_cell / "strap_cell.nets.toml")
    assert all(result.passed for result in results.values()), [result.line() for result in results.values()
                                                               if not result.passed]
    items = {net: {item for name, item in results if name == net} for net in ("VCC", "GND")}
    # VCC lands on the pull-ups' Metal2 and rises to TopMetal2, GND on the source bar and stops at TopMetal1
    assert {f"via {cut}" for cut in CUTS[1:]} <= items["VCC"] and "via Via1" not in items["VCC"]
    assert {f"wire {metal}" for metal in TOP_WIRES} <= items["VCC"]
    assert {f"via {cut}" for cut in CUTS[:5]} <= items["GND"] and "via TopVia2" not in items["GND"]
    assert "wire TopMetal2" not in items["GND"]
    lines = (strap_cell / "strap_cell.txt").read_text().splitlines()
    assert "strap GND: TopMetal1 1.64 um wide at y = -19.97 um, x = -10.18 to 121.75 um" in lines
    stacks = [line for line in lines if line.startswith("  stack on ")]
    assert [line.split(" at ")[0] for line in stacks] == ["  stack on A2", "  stack on B2", "  stack on GND"]
