import json
import re

import klayout.db as db
import pytest
from conftest import ROOT, run_measure

from sg13layout import current_check, ratings
from sg13layout.checks import CheckError
from sg13layout.ratings import RatingError, Ratings, class_current
from sg13layout.tech import Tech, kit_root

TECH = Tech()
RATINGS = Ratings()
PITCH = 0.48
CUT = 0.19
# Size and space of the top cuts, TV1.a, TV1.b, TV2.a and TV2.b
TOP_CUTS = {"TopVia1": (0.42, 0.42), "TopVia2": (0.9, 1.06)}


def layer(layout, name):
    return layout.layer(*TECH.layer(name))


def routed_cell(path, shapes, primitive=(), top="amp", route="amp_route", origin=(0, 0)):
    """A top cell with one primitive instance and the router's child cell; shapes are (layer, DBox) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    device = layout.create_cell("device")
    device.shapes(layer(layout, "Metal1")).insert(db.DBox(-20, -20, -19, -19))
    for name, box in primitive:
        device.shapes(layer(layout, name)).insert(box)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    if route:
        router = layout.create_cell(route)
        cell.insert(db.DCellInstArray(router.cell_index(), db.DTrans(db.DVector(*origin))))
    else:
        router = cell
    for name, box in shapes:
        router.shapes(layer(layout, name)).insert(box)
    layout.write(str(path))
    return path


def cuts(name, x, y, columns, rows=1, pitch=PITCH, size=CUT):
    """An array of cuts at the kit's array pitch, its lower left cut at (x, y)."""
    return [(name, db.DBox(x + pitch * i, y + pitch * j, x + pitch * i + size, y + pitch * j + size))
            for i in range(columns) for j in range(rows)]


def top_cuts(name, x, y, columns, rows=1):
    """An array of TopVia1 or TopVia2 cuts at the kit's size and plain space."""
    size, space = TOP_CUTS[name]
    return cuts(name, x, y, columns, rows, pitch=size + space, size=size)


def net_table(path, nets):
    """nets maps a name to (current in mA, probe), written as the build writes the table."""
    text = ""
    for name, (current, probe) in nets.items():
        text += (f"[nets.{name}]\ncurrent_ma = {current}\nclass_ma = {class_current(current)}\n"
                 f"probe = {json.dumps(probe)}\n\n")
    path.write_text(text)
    return path


def run(tmp_path, shapes, nets, **cell):
    layout = routed_cell(tmp_path / "amp.gds", shapes, **cell)
    table = net_table(tmp_path / "amp.toml", nets)
    return {(result.net, result.item): result for result in current_check.check(layout, table, TECH, RATINGS)}


def reported(capsys, tmp_path, shapes, table_text, **cell):
    """Exit status and printed lines of the command on a cell and a table written as given."""
    layout = routed_cell(tmp_path / "amp.gds", shapes, **cell)
    table = tmp_path / "amp.toml"
    table.write_text(table_text)
    status = current_check.main([str(layout), str(table)])
    return status, capsys.readouterr().out.splitlines(), layout, table


def test_kit_ratings_behind_the_cases():
    for metal in ("Metal3", "Metal4", "Metal5"):
        assert RATINGS.metal(metal) == pytest.approx(2.0)
    assert RATINGS.metal("TopMetal1") == pytest.approx(15.0)
    assert RATINGS.metal("TopMetal2") == pytest.approx(16.0)
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        assert RATINGS.cut(cut) == pytest.approx(0.4)
    assert RATINGS.cut("TopVia1") == pytest.approx(1.4)
    assert RATINGS.cut("TopVia2") == pytest.approx(10.0)
    for cut, (size, space) in TOP_CUTS.items():
        rule = "TV1" if cut == "TopVia1" else "TV2"
        assert (TECH.rule(f"{rule}_a"), TECH.rule(f"{rule}_b")) == pytest.approx((size, space))


def patched_lef(tmp_path, pattern, replacement):
    """A copy of the kit's tech LEF with one change, which must apply."""
    text, count = re.subn(pattern, replacement, (kit_root() / ratings.LEF).read_text(), count=1, flags=re.S)
    assert count == 1
    lef = tmp_path / "tech.lef"
    lef.write_text(text)
    return lef


def without_rating(name):
    return rf"(\nLAYER {name}\n.*?)\n\s*DCCURRENTDENSITY AVERAGE [0-9.]+ ;", r"\1"


@pytest.mark.parametrize("name", ["Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"])
def test_lef_without_a_top_rating_fails(tmp_path, name):
    lef = patched_lef(tmp_path, *without_rating(name))
    with pytest.raises(RatingError, match=re.escape(f"{lef}: LAYER {name} has no DCCURRENTDENSITY AVERAGE")):
        Ratings(path=lef)


@pytest.mark.parametrize("name", ["TopVia2", "TopMetal2"])
def test_lef_without_a_top_layer_fails(tmp_path, name):
    lef = patched_lef(tmp_path, rf"\nLAYER {name}\n.*?\nEND {name}\n", "\n")
    with pytest.raises(RatingError, match=re.escape(f"{lef}: no LAYER {name}") + "$"):
        Ratings(path=lef)


def test_lef_with_a_top_cut_as_routing_fails(tmp_path):
    lef = patched_lef(tmp_path, r"(\nLAYER TopVia2\n\s*TYPE)\s+CUT ;", r"\1 ROUTING ;\n  RESISTANCE RPERSQ 0.01 ;")
    with pytest.raises(RatingError, match="LAYER TopVia2 is a routing layer, not a cut layer"):
        Ratings(path=lef)


def test_command_fails_on_a_lef_without_a_top_rating(tmp_path, capsys, monkeypatch):
    lef = patched_lef(tmp_path, *without_rating("TopMetal2"))
    # An absolute path replaces the kit's folder when joined to it
    monkeypatch.setattr(ratings, "LEF", str(lef))
    layout = routed_cell(tmp_path / "amp.gds", [("Metal3", db.DBox(0, 0, 20, 1))])
    table = net_table(tmp_path / "amp.toml", {"OUTP": (1.2, ["Metal3", 5, 0.5])})
    assert current_check.main([str(layout), str(table)]) == 1
    assert capsys.readouterr().out.splitlines() == [f"FAIL {lef}: LAYER TopMetal2 has no DCCURRENTDENSITY AVERAGE",
                                                    "0 passed, 1 failed"]


# wires

WIRE = {"Metal3": db.DBox(0, 0, 20, 1), "Metal4": db.DBox(0, 0, 1, 20)}


@pytest.mark.parametrize("metal", ["Metal3", "Metal4"])
@pytest.mark.parametrize("width, current, passed, needs", [
    (1.0, 2.0, True, "1.000"),
    (1.0, 2.002, False, "1.001"),
    (0.995, 2.0, False, "1.000"),
])
def test_wire_just_within_and_just_past_its_rating(tmp_path, metal, width, current, passed, needs):
    box = WIRE[metal]
    box = db.DBox(0, 0, box.right, width) if metal == "Metal3" else db.DBox(0, 0, width, box.top)
    results = run(tmp_path, [(metal, box)], {"OUTP": (current, [metal, 0.5, 0.5])})
    assert list(results) == [("OUTP", f"wire {metal}")]
    result = results["OUTP", f"wire {metal}"]
    assert result.passed is passed
    assert result.text.startswith(f"narrowest {width:.3f} um, needs {needs} um at {current:.3f} mA")
    assert result.margin == pytest.approx(width * 2.0 / current)


@pytest.mark.parametrize("narrow", ["x", "y"])
def test_l_shaped_wire_fails_on_its_narrow_leg(tmp_path, narrow):
    across, up = (0.8, 1.0) if narrow == "x" else (1.0, 0.8)
    shapes = [("Metal3", db.DBox(0, 0, 10, across)), ("Metal3", db.DBox(0, 0, up, 10))]
    result = run(tmp_path, shapes, {"OUTP": (1.8, ["Metal3", 5, 0.4])})["OUTP", "wire Metal3"]
    assert not result.passed
    assert result.text.startswith("narrowest 0.800 um, needs 0.900 um at 1.800 mA, near (")


def test_primitive_metal_is_not_judged_but_its_route_is(tmp_path):
    # A wide route piece reaches a narrow one only through the primitive's Metal2 bar
    shapes = [("Metal3", db.DBox(0, 0, 10, 2)), ("Metal3", db.DBox(20, 0, 30, 0.35))]
    shapes += cuts("Via2", 8, 0.5, 2) + cuts("Via2", 21, 0.08, 2)
    primitive = [("Metal2", db.DBox(7.5, 0, 22.5, 2)), ("Metal3", db.DBox(5, 2, 5.2, 6))]
    results = run(tmp_path, shapes, {"OUTP": (0.8, ["Metal3", 1, 1])}, primitive=primitive)
    wire = results["OUTP", "wire Metal3"]
    assert not wire.passed and wire.text.startswith("narrowest 0.350 um, needs 0.400 um")
    vias = results["OUTP", "via Via2"]
    assert vias.passed and vias.text == "smallest array 2 cuts, needs 2 cuts at 0.800 mA"


def test_route_cell_away_from_the_origin(tmp_path):
    shapes = [("Metal3", db.DBox(0, 0, 10, 1)), ("Metal4", db.DBox(0, 0, 1.5, 10))] + cuts("Via3", 0.1, 0.4, 3)
    results = run(tmp_path, shapes, {"OUTP": (2.0, ["Metal3", 25, 5.5])}, origin=(20, 5))
    assert [key[1] for key in results] == ["wire Metal3", "wire Metal4", "via Via3"]
    assert results["OUTP", "wire Metal3"].text.startswith("narrowest 1.000 um")
    assert results["OUTP", "via Via3"].text.startswith("smallest array 3 cuts, needs 5 cuts")


# via arrays

def via_stack(cut, count):
    """A Metal3 wire joined by one array of count cuts on the cut layer, and four cuts on any between."""
    wire = [("Metal3", db.DBox(0, 0, 20, 1))]
    if cut == "Via1":
        return wire + [("Metal2", db.DBox(0, 0, 2.5, 1)), ("Metal1", db.DBox(0, 0, 2.5, 1))] + \
            cuts("Via2", 0.1, 0.4, 4) + cuts(cut, 0.1, 0.4, count)
    if cut == "Via2":
        return wire + [("Metal2", db.DBox(0, 0, 1.6, 1))] + cuts(cut, 0.1, 0.4, count)
    if cut == "Via3":
        return wire + [("Metal4", db.DBox(0, 0, 1.6, 20))] + cuts(cut, 0.1, 0.4, count)
    return wire + [("Metal4", db.DBox(0, 0, 2.5, 20)), ("Metal5", db.DBox(0, 0, 2.5, 1))] + \
        cuts("Via3", 0.1, 0.4, 4) + cuts(cut, 0.1, 0.4, count)


@pytest.mark.parametrize("cut", ["Via1", "Via2", "Via3", "Via4"])
@pytest.mark.parametrize("count, current, passed, needs", [
    (3, 1.2, True, 3),
    (2, 1.2, False, 3),
    (3, 1.201, False, 4),
])
def test_via_array_exact_and_one_cut_short(tmp_path, cut, count, current, passed, needs):
    result = run(tmp_path, via_stack(cut, count), {"OUTP": (current, ["Metal3", 10, 0.5])})["OUTP", f"via {cut}"]
    assert result.passed is passed
    assert result.text.startswith(f"smallest array {count} cuts, needs {needs} cuts at {current:.3f} mA")


@pytest.mark.parametrize("left, right", [(4, 2), (2, 4)])
def test_smallest_of_two_arrays_in_both_orders(tmp_path, left, right):
    shapes = [("Metal3", db.DBox(0, 0, 20, 1)), ("Metal2", db.DBox(0, 0, 2.5, 1)),
              ("Metal2", db.DBox(15, 0, 17.5, 1))]
    shapes += cuts("Via2", 0.1, 0.4, left) + cuts("Via2", 15.1, 0.4, right)
    result = run(tmp_path, shapes, {"OUTP": (1.0, ["Metal3", 10, 0.5])})["OUTP", "via Via2"]
    assert not result.passed
    assert result.text.startswith("smallest array 2 cuts, needs 3 cuts")
    assert result.text.endswith("near (15.435, 0.495)" if right == 2 else "near (0.435, 0.495)")


@pytest.mark.parametrize("gap, smallest", [(0.34, 4), (0.345, 2)])
def test_cuts_join_up_to_the_array_spacing_and_slack(tmp_path, gap, smallest):
    # Vn.b1 is 0.29 um and the slack 0.05 um
    assert TECH.rule("Vn_b1") + current_check.ARRAY_SLACK == pytest.approx(0.34)
    shapes = [("Metal3", db.DBox(0, 0, 20, 1)), ("Metal2", db.DBox(0, 0, 5, 1))]
    shapes += cuts("Via2", 0.1, 0.4, 2) + cuts("Via2", 0.1 + PITCH + CUT + gap, 0.4, 2)
    result = run(tmp_path, shapes, {"OUTP": (1.6, ["Metal3", 10, 0.5])})["OUTP", "via Via2"]
    assert result.passed is (smallest == 4)
    assert result.text.startswith(f"smallest array {smallest} cuts, needs 4 cuts")


# supply straps and stacks

@pytest.mark.parametrize("metal, width, current, passed, needs", [
    ("Metal5", 1.0, 2.0, True, "1.000"),
    ("Metal5", 0.995, 2.0, False, "1.000"),
    ("Metal5", 1.0, 2.002, False, "1.001"),
    ("TopMetal1", 2.0, 30.0, True, "2.000"),
    ("TopMetal1", 1.995, 30.0, False, "2.000"),
    ("TopMetal1", 2.0, 30.015, False, "2.001"),
    # 32 mA is the largest class, so TopMetal2 at its least width of 2 um takes no more
    ("TopMetal2", 2.0, 32.0, True, "2.000"),
    ("TopMetal2", 1.995, 32.0, False, "2.000"),
])
def test_top_wire_just_within_and_just_past_its_rating(tmp_path, metal, width, current, passed, needs):
    results = run(tmp_path, [(metal, db.DBox(0, 0, 40, width))], {"VCC": (current, [metal, 20, 0.5])})
    assert list(results) == [("VCC", f"wire {metal}")]
    result = results["VCC", f"wire {metal}"]
    assert result.passed is passed
    assert result.text.startswith(f"narrowest {width:.3f} um, needs {needs} um at {current:.3f} mA")
    assert result.margin == pytest.approx(width * RATINGS.metal(metal) / current)


def top_via(cut, *columns):
    """A strap above arrays of the top cut layer, each on a pad of its own below, 15 um apart."""
    upper, lower = ("TopMetal1", "Metal5") if cut == "TopVia1" else ("TopMetal2", "TopMetal1")
    shapes = [(upper, db.DBox(0, 0, 30, 3))]
    for position, count in enumerate(columns):
        left = 15 * position
        shapes += [(lower, db.DBox(left, 0, left + 9, 3))] + top_cuts(cut, left + 0.5, 1.0, count)
    return shapes, upper


@pytest.mark.parametrize("cut, count, current, passed, needs", [
    ("TopVia1", 3, 4.2, True, 3),
    ("TopVia1", 2, 4.2, False, 3),
    ("TopVia1", 3, 4.201, False, 4),
    ("TopVia2", 3, 30.0, True, 3),
    ("TopVia2", 2, 30.0, False, 3),
    ("TopVia2", 3, 30.001, False, 4),
])
def test_top_via_array_exact_and_one_cut_short(tmp_path, cut, count, current, passed, needs):
    shapes, upper = top_via(cut, count)
    results = run(tmp_path, shapes, {"VCC": (current, [upper, 20, 2])})
    result = results["VCC", f"via {cut}"]
    assert result.passed is passed
    assert result.text.startswith(f"smallest array {count} cuts, needs {needs} cuts at {current:.3f} mA")
    assert result.margin == pytest.approx(count * RATINGS.cut(cut) / current)


@pytest.mark.parametrize("cut, current", [("TopVia1", 3.0), ("TopVia2", 25.0)])
@pytest.mark.parametrize("left, right", [(4, 2), (2, 4)])
def test_smallest_top_array_in_both_orders(tmp_path, cut, current, left, right):
    shapes, upper = top_via(cut, left, right)
    result = run(tmp_path, shapes, {"VCC": (current, [upper, 12, 2])})["VCC", f"via {cut}"]
    assert not result.passed
    assert result.text.startswith(f"smallest array 2 cuts, needs 3 cuts at {current:.3f} mA")
    size, space = TOP_CUTS[cut]
    centre = (15 if right == 2 else 0) + 0.5 + size + space / 2
    assert result.text.endswith(f"near ({centre:.3f}, {1.0 + size / 2:.3f})")


@pytest.mark.parametrize("cut, rule", [("TopVia1", "TV1_b"), ("TopVia2", "TV2_b")])
@pytest.mark.parametrize("beyond, smallest", [(0, 4), (0.005, 2)])
def test_top_cuts_join_up_to_their_space_and_slack(tmp_path, cut, rule, beyond, smallest):
    size, space = TOP_CUTS[cut]
    assert current_check.ARRAY_SPACING[cut] == rule and TECH.rule(rule) == pytest.approx(space)
    gap = space + current_check.ARRAY_SLACK + beyond
    shapes, upper = top_via(cut, 2)
    shapes += top_cuts(cut, 0.5 + 2 * size + space + gap, 1.0, 2)
    current = 3 * RATINGS.cut(cut)
    result = run(tmp_path, shapes, {"VCC": (current, [upper, 20, 2])})["VCC", f"via {cut}"]
    assert result.passed is (smallest == 4)
    assert result.text.startswith(f"smallest array {smallest} cuts, needs 3 cuts")


def supply_stack(arrays):
    """A TopMetal2 strap on a stack of 8 um pads down to a Metal3 wire, with arrays as (columns, rows) by cut."""
    shapes = [("TopMetal2", db.DBox(-20, 0, 8, 4)), ("Metal3", db.DBox(0, 0, 40, 8))]
    shapes += [(metal, db.DBox(0, 0, 8, 8)) for metal in ("Metal4", "Metal5", "TopMetal1")]
    for cut, (columns, rows) in arrays.items():
        shapes += (top_cuts if cut in TOP_CUTS else cuts)(cut, 0.5, 0.5, columns, rows)
    return shapes


def test_supply_stack_is_followed_from_the_strap_through_every_level(tmp_path):
    # 7.6 mA is the gm3 pull-up's supply current
    arrays = {"Via3": (5, 4), "Via4": (5, 4), "TopVia1": (3, 2), "TopVia2": (2, 1)}
    results = run(tmp_path, supply_stack(arrays), {"VCC": (7.6, ["TopMetal2", -15, 2])})
    assert list(results) == [("VCC", item) for item in (
        "wire Metal3", "wire Metal4", "wire Metal5", "wire TopMetal1", "wire TopMetal2",
        "via Via3", "via Via4", "via TopVia1", "via TopVia2")]
    assert all(result.passed for result in results.values()), [result.line() for result in results.values()]
    assert results["VCC", "via Via4"].text == "smallest array 20 cuts, needs 19 cuts at 7.600 mA"
    assert results["VCC", "via TopVia1"].text == "smallest array 6 cuts, needs 6 cuts at 7.600 mA"
    assert results["VCC", "via TopVia2"].text == "smallest array 2 cuts, needs 1 cuts at 7.600 mA"
    assert results["VCC", "wire TopMetal2"].text == "narrowest 4.000 um, needs 0.475 um at 7.600 mA"


def test_small_supply_stack_fails_on_every_level_it_starves(tmp_path):
    # 2 x 2 cuts a level carry 1.6 mA on Via3 and Via4, 5.6 mA on TopVia1 and 40 mA on TopVia2
    arrays = {cut: (2, 2) for cut in ("Via3", "Via4", "TopVia1", "TopVia2")}
    results = run(tmp_path, supply_stack(arrays), {"VCC": (7.6, ["TopMetal2", -15, 2])})
    failed = [item for (_, item), result in results.items() if not result.passed]
    assert failed == ["via Via3", "via Via4", "via TopVia1"]
    assert results["VCC", "via TopVia1"].text.startswith("smallest array 4 cuts, needs 6 cuts at 7.600 mA, near (")
    assert results["VCC", "via TopVia2"].passed


def test_probe_off_a_top_metal_fails(tmp_path, capsys):
    text = NET + 'current_ma = 1.2\nprobe = ["TopMetal2", 5, 0.5]\n'
    status, lines, layout, _ = reported(capsys, tmp_path, GOOD_WIRE, text)
    assert status == 1
    assert lines[0] == f"FAIL OUTP: {layout}: net OUTP: no TopMetal2 shape at the probe (5.000, 0.500) um"


# capacitor arrays

def routed_capacitor(built, path, plus_cuts):
    """The built capacitor_w5_u2_r1 with a route cell reaching PLUS_A and MINUS_A from above, both at 2 mA."""
    layout = db.Layout()
    layout.read(str(built / "gds" / "capacitor_w5_u2_r1.gds"))
    top = layout.create_cell("amp")
    top.insert(db.DCellInstArray(layout.cell("capacitor_w5_u2_r1").cell_index(), db.DTrans()))
    route = layout.create_cell("amp_route")
    top.insert(db.DCellInstArray(route.cell_index(), db.DTrans()))
    # MINUS_A is the bottom plates' Metal5 bus from y = 13.11 to 14.11 um
    shapes = [("Metal4", db.DBox(-21, 13.2, -19, 25))] + cuts("Via4", -20.6, 13.3, 3, 2)
    # PLUS_A is the top plates' TopMetal1 bus from y = 14.35 to 15.99 um
    shapes += [("Metal5", db.DBox(4.5, 14.4, 8.5, 16)), ("Metal4", db.DBox(5, 14.4, 7, 25))]
    shapes += cuts("Via4", 5.3, 14.6, 3, 2) + top_cuts("TopVia1", 4.8, 14.77, plus_cuts)
    for name, box in shapes:
        route.shapes(layer(layout, name)).insert(box)
    layout.write(str(path))
    table = net_table(path.with_suffix(".toml"), {"MINUS": (2.0, ["Metal4", -20, 24]),
                                                  "PLUS": (2.0, ["Metal4", 6, 24])})
    return {(result.net, result.item): result for result in current_check.check(path, table, TECH, RATINGS)}


@pytest.mark.parametrize("plus_cuts, passed", [(2, True), (1, False)])
def test_capacitor_feeds_are_not_judged_but_the_route_on_its_plates_is(built, tmp_path, plus_cuts, passed):
    # PLUS reaches the array's own feeds, single TopVia1 cuts on 0.62 um Metal5 strips, which would fail at 2 mA
    results = routed_capacitor(built, tmp_path / "amp.gds", plus_cuts)
    assert list(results) == [("MINUS", "wire Metal4"), ("MINUS", "via Via4"), ("PLUS", "wire Metal4"),
                             ("PLUS", "wire Metal5"), ("PLUS", "via Via4"), ("PLUS", "via TopVia1")]
    assert all(result.passed for key, result in results.items() if key != ("PLUS", "via TopVia1"))
    assert results["PLUS", "wire Metal5"].text.startswith("narrowest 1.600 um, needs 1.000 um")
    stack = results["PLUS", "via TopVia1"]
    assert stack.passed is passed
    assert stack.text.startswith(f"smallest array {plus_cuts} cuts, needs 2 cuts at 2.000 mA")


# worst of several nets

@pytest.mark.parametrize("order", [("OUTP", "OUTN"), ("OUTN", "OUTP")])
def test_least_margin_is_reported_in_both_orders(tmp_path, order):
    # OUTP is 1.5 um wide and OUTN 1.2 um, both at 2 mA
    shapes = [("Metal3", db.DBox(0, 0, 20, 1.5)), ("Metal3", db.DBox(0, 10, 20, 11.2))]
    probes = {"OUTP": ["Metal3", 5, 0.5], "OUTN": ["Metal3", 5, 10.5]}
    layout = routed_cell(tmp_path / "amp.gds", shapes)
    table = net_table(tmp_path / "amp.toml", {name: (2.0, probes[name]) for name in order})
    results = current_check.check(layout, table, TECH, RATINGS)
    assert [result.net for result in results] == list(order)
    assert all(result.passed for result in results)
    assert current_check.summary(results) == ("2 passed, 0 failed, "
                                              "lowest rating 1.200 times the current on OUTN wire Metal3")


@pytest.mark.parametrize("order", [("OUTP", "OUTN"), ("OUTN", "OUTP")])
def test_failing_net_fails_the_run_in_both_orders(tmp_path, capsys, order):
    shapes = [("Metal3", db.DBox(0, 0, 20, 1.5)), ("Metal3", db.DBox(0, 10, 20, 10.9))]
    probes = {"OUTP": ["Metal3", 5, 0.5], "OUTN": ["Metal3", 5, 10.5]}
    layout = routed_cell(tmp_path / "amp.gds", shapes)
    table = net_table(tmp_path / "amp.toml", {name: (2.0, probes[name]) for name in order})
    assert current_check.main([str(layout), str(table)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "pass OUTP wire Metal3: narrowest 1.500 um, needs 1.000 um at 2.000 mA" in lines
    assert "FAIL OUTN wire Metal3: narrowest 0.900 um, needs 1.000 um at 2.000 mA, near (10.000, 10.450)" in lines
    assert lines[-1] == "1 passed, 1 failed, lowest rating 0.900 times the current on OUTN wire Metal3"


# missing and garbled inputs

GOOD_WIRE = [("Metal3", db.DBox(0, 0, 20, 1))]
NET = '[nets.OUTP]\n'


@pytest.mark.parametrize("text, cause", [
    (NET + 'probe = ["Metal3", 5, 0.5]\n', "net OUTP has no current_ma"),
    (NET + 'current_ma = 1.2\n', "net OUTP has no probe"),
    (NET + 'current_ma = -1.2\nprobe = ["Metal3", 5, 0.5]\n', "net OUTP: current_ma must not be negative, got -1.2 mA"),
    (NET + 'current_ma = -1e-9\nprobe = ["Metal3", 5, 0.5]\n', "net OUTP: current_ma must not be negative"),
    (NET + 'current_ma = "1.2 mA"\nprobe = ["Metal3", 5, 0.5]\n', "net OUTP: current_ma must be a number of mA"),
    (NET + 'current_ma = nan\nprobe = ["Metal3", 5, 0.5]\n', "net OUTP: current_ma must be a number of mA"),
    (NET + 'current_ma = true\nprobe = ["Metal3", 5, 0.5]\n', "net OUTP: current_ma must be a number of mA"),
    (NET + 'current_ma = 1.2\nclass_ma = 1.0\nprobe = ["Metal3", 5, 0.5]\n', "class_ma of 1 mA is below current_ma"),
    (NET + 'current_ma = 1.2\nprobe = ["Metal3", 5]\n', "net OUTP: probe must be [layer, x, y]"),
    (NET + 'current_ma = 1.2\nprobe = ["Metal3", "5", 0.5]\n', "net OUTP: probe must be [layer, x, y]"),
    (NET + 'current_ma = 1.2\nprobe = ["MIM", 5, 0.5]\n', "net OUTP: probe on MIM, which this check does not "
                                                          "trace (Metal1 to TopMetal2)"),
    (NET + 'current_ma = 1.2\nprobe = ["GatPoly", 5, 0.5]\n', "net OUTP: probe on GatPoly, which this check"),
    ('nets.OUTP = 1.2\n', "net OUTP is not a table"),
])
def test_garbled_net_fails(tmp_path, capsys, text, cause):
    status, lines, _, table = reported(capsys, tmp_path, GOOD_WIRE, text)
    assert status == 1
    assert len(lines) == 2 and lines[0].startswith(f"FAIL OUTP: {table}: net OUTP")
    assert cause in lines[0]
    assert lines[1] == "0 passed, 1 failed"


def test_signal_net_without_current_passes(tmp_path, capsys):
    text = NET + 'current_ma = 0.0\nprobe = ["Metal3", 5, 0.5]\n'
    status, lines, _, _ = reported(capsys, tmp_path, GOOD_WIRE, text)
    assert status == 0, lines
    assert lines[0].startswith("pass OUTP wire Metal3: narrowest 1.000 um, needs 0.000 um at 0.000 mA")


def test_probe_off_the_metal_fails(tmp_path, capsys):
    text = NET + 'current_ma = 1.2\nprobe = ["Metal3", 5, 3]\n'
    status, lines, layout, _ = reported(capsys, tmp_path, GOOD_WIRE, text)
    assert status == 1
    assert lines[0] == f"FAIL OUTP: {layout}: net OUTP: no Metal3 shape at the probe (5.000, 3.000) um"


def test_probe_on_the_wrong_layer_of_a_wire_fails(tmp_path, capsys):
    text = NET + 'current_ma = 1.2\nprobe = ["Metal4", 5, 0.5]\n'
    status, lines, layout, _ = reported(capsys, tmp_path, GOOD_WIRE, text)
    assert status == 1
    assert lines[0] == f"FAIL OUTP: {layout}: net OUTP: no Metal4 shape at the probe (5.000, 0.500) um"


def test_net_with_no_routed_shapes_fails(tmp_path, capsys):
    # The probe lands on a primitive's Metal3 that no route shape reaches
    text = NET + 'current_ma = 1.2\nprobe = ["Metal3", 5, 10.5]\n'
    primitive = [("Metal3", db.DBox(0, 10, 10, 11))]
    status, lines, layout, _ = reported(capsys, tmp_path, GOOD_WIRE, text, primitive=primitive)
    assert status == 1
    assert lines[0] == f"FAIL OUTP: {layout}: net OUTP has no wires or vias in amp_route"


def test_two_nets_on_one_wire_fail(tmp_path, capsys):
    text = (NET + 'current_ma = 1.2\nprobe = ["Metal3", 5, 0.5]\n'
            '[nets.OUTN]\ncurrent_ma = 1.2\nprobe = ["Metal3", 15, 0.5]\n')
    status, lines, layout, table = reported(capsys, tmp_path, GOOD_WIRE, text)
    assert status == 1
    assert lines[0].startswith("pass OUTP wire Metal3")
    assert lines[1] == (f"FAIL OUTN: {layout}: nets OUTP and OUTN of {table} "
                        "probe one traced net (a short or a wrong probe)")


@pytest.mark.parametrize("case", ["no_layout", "no_table", "not_toml", "no_nets", "no_route_cell", "route_twice",
                                  "not_gds"])
def test_missing_or_garbled_file_fails(tmp_path, capsys, case):
    layout = routed_cell(tmp_path / "amp.gds", GOOD_WIRE, route=None if case == "no_route_cell" else "amp_route")
    table = net_table(tmp_path / "amp.toml", {"OUTP": (1.2, ["Metal3", 5, 0.5])})
    causes = {
        "no_layout": f"no layout at {tmp_path / 'absent.gds'}",
        "no_table": f"no net table at {tmp_path / 'absent.toml'}",
        "not_toml": f"{ROOT / 'tests' / 'cases' / 'current_check_garbled.toml'} is not TOML",
        "no_nets": f"{table} has no [nets.NAME] entries",
        "no_route_cell": f"{layout} has no cell amp_route",
        "route_twice": f"{layout}: amp_route is placed 2 times in amp, expected once",
        "not_gds": f"cannot read {tmp_path / 'amp.toml'}",
    }
    if case == "no_layout":
        layout = tmp_path / "absent.gds"
    elif case == "no_table":
        table = tmp_path / "absent.toml"
    elif case == "not_toml":
        table = ROOT / "tests" / "cases" / "current_check_garbled.toml"
    elif case == "no_nets":
        table.write_text('title = "amp"\n')
    elif case == "route_twice":
        copy = db.Layout()
        copy.read(str(layout))
        top = copy.cell("amp")
        top.insert(db.DCellInstArray(copy.cell("amp_route").cell_index(), db.DTrans(db.DVector(0, 40))))
        copy.write(str(layout))
    elif case == "not_gds":
        layout = table
    assert current_check.main([str(layout), str(table)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[0].startswith("FAIL ") and lines[1] == "0 passed, 1 failed"
    assert causes[case] in lines[0]


def test_unknown_kit_fails(tmp_path, capsys):
    layout = routed_cell(tmp_path / "amp.gds", GOOD_WIRE)
    table = net_table(tmp_path / "amp.toml", {"OUTP": (1.2, ["Metal3", 5, 0.5])})
    assert current_check.main([str(layout), str(table), "--kit", "nokit"]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().out


def test_check_raises_on_a_missing_table(tmp_path):
    layout = routed_cell(tmp_path / "amp.gds", GOOD_WIRE)
    with pytest.raises(CheckError, match="no net table"):
        current_check.check(layout, tmp_path / "absent.toml", TECH, RATINGS)


# command line

def test_command_exit_status(tmp_path):
    layout = routed_cell(tmp_path / "amp.gds", GOOD_WIRE)
    good = net_table(tmp_path / "good.toml", {"OUTP": (1.215, ["Metal3", 5, 0.5])})
    bad = net_table(tmp_path / "bad.toml", {"OUTP": (2.002, ["Metal3", 5, 0.5])})

    passed = run_measure("sg13layout.current_check", layout, good)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines() == [
        "pass OUTP wire Metal3: narrowest 1.000 um, needs 0.608 um at 1.215 mA",
        "1 passed, 0 failed, lowest rating 1.646 times the current on OUTP wire Metal3",
    ]

    failed = run_measure("sg13layout.current_check", layout, bad)
    assert failed.returncode == 1
    assert failed.stdout.splitlines()[0].startswith("FAIL OUTP wire Metal3: narrowest 1.000 um, needs 1.001 um")

    missing = run_measure("sg13layout.current_check", layout)
    assert missing.returncode == 2


# branches of one circuit net

# A wide branch and a narrow one of one net, which meet only through the primitive's Metal2 bar
BRANCHES = ([("Metal3", db.DBox(0, 0, 10, 2)), ("Metal3", db.DBox(20, 0, 30, 0.5))]
            + cuts("Via2", 8, 0.5, 3, 2) + cuts("Via2", 21, 0.15, 3))
BAR = [("Metal2", db.DBox(7.5, 0, 22.5, 2))]
WIDE, NARROW = ["Metal3", 1, 1], ["Metal3", 25, 0.25]


def branch_table(path, entries):
    """entries maps a name to (circuit net or None, current in mA, probe)."""
    text = ""
    for name, (circuit, current, probe) in entries.items():
        key = json.dumps(name)
        text += f"[nets.{key}]\n" + (f"net = {json.dumps(circuit)}\n" if circuit is not None else "")
        text += f"current_ma = {current}\nprobe = {json.dumps(probe)}\n\n"
    path.write_text(text)
    return path


def branch_results(tmp_path, entries, shapes=BRANCHES, primitive=BAR):
    layout = routed_cell(tmp_path / "amp.gds", shapes, primitive=primitive)
    table = branch_table(tmp_path / "amp.toml", entries)
    return current_check.check(layout, table, TECH, RATINGS)


@pytest.mark.parametrize("current, passed", [(1.0, True), (1.001, False)])
def test_each_branch_is_judged_on_its_own_metal_at_its_own_current(tmp_path, current, passed):
    results = branch_results(tmp_path, {"COL.main": ("COL", 2.4, WIDE), "COL.tap": ("COL", current, NARROW)})
    found = {(result.net, result.item): result for result in results}
    assert list(found) == [("COL.main", "wire Metal3"), ("COL.main", "via Via2"), ("COL.tap", "wire Metal3"),
                           ("COL.tap", "via Via2")]
    assert found["COL.main", "wire Metal3"].passed
    assert found["COL.main", "wire Metal3"].text.startswith("narrowest 2.000 um, needs 1.200 um at 2.400 mA")
    tap = found["COL.tap", "wire Metal3"]
    assert tap.passed is passed
    assert tap.text.startswith("narrowest 0.500 um, needs " + ("0.500" if passed else "0.501") + " um at "
                               f"{current:.3f} mA")


@pytest.mark.parametrize("order", [("COL.main", "COL.tap"), ("COL.tap", "COL.main")])
def test_without_branches_the_whole_net_takes_the_larger_current(tmp_path, order):
    currents = {"COL.main": 2.4, "COL.tap": 0.5}
    probes = {"COL.main": WIDE, "COL.tap": NARROW}
    # Given as one net of the larger current, its narrow piece fails; given as two nets of their own, they
    # probe one traced net, which is a short
    probe = probes[order[0]]
    results = branch_results(tmp_path, {"COL": (None, 2.4, probe)})
    wire = next(result for result in results if result.item == "wire Metal3")
    assert not wire.passed and wire.text.startswith("narrowest 0.500 um, needs 1.200 um at 2.400 mA")
    results = branch_results(tmp_path, {name: (None, currents[name], probes[name]) for name in order})
    assert not results[-1].passed and results[-1].net == order[1]
    assert results[-1].text.endswith("probe one traced net (a short or a wrong probe)")


def test_branches_of_two_circuit_nets_on_one_traced_net_are_a_short(tmp_path):
    results = branch_results(tmp_path, {"COLP.main": ("COLP", 2.4, WIDE), "COLN.tap": ("COLN", 0.5, NARROW)})
    assert not results[-1].passed
    assert results[-1].text.endswith("nets COLP.main and COLN.tap of " + str(tmp_path / "amp.toml")
                                      + " probe one traced net (a short or a wrong probe)")


def test_branches_that_meet_in_routed_metal_fail(tmp_path):
    shapes = BRANCHES + [("Metal3", db.DBox(9, 0, 21, 1))]
    results = branch_results(tmp_path, {"COL.main": ("COL", 2.4, WIDE), "COL.tap": ("COL", 0.5, NARROW)}, shapes)
    (tap,) = [result for result in results if result.net == "COL.tap"]
    assert not tap.passed
    assert tap.text.endswith("branches COL.main and COL.tap of net COL meet in routed metal")


def test_branches_on_two_traced_nets_are_an_open(tmp_path):
    results = branch_results(tmp_path, {"COL.main": ("COL", 2.4, WIDE), "COL.tap": ("COL", 0.5, NARROW)},
                             primitive=[("Metal2", db.DBox(7.5, 0, 12, 2)), ("Metal2", db.DBox(18, 0, 22.5, 2))])
    failed = [result for result in results if not result.passed]
    assert [result.net for result in failed] == ["COL.tap"]
    assert failed[0].text.endswith("branches COL.main and COL.tap of net COL lie on two traced nets (an open)")


def test_routed_metal_of_a_net_on_none_of_its_branches_fails(tmp_path):
    # A third piece on the bar that neither probe reaches through routed metal
    shapes = BRANCHES + [("Metal3", db.DBox(14, 0, 16, 0.6))] + cuts("Via2", 14.3, 0.2, 2)
    results = branch_results(tmp_path, {"COL.main": ("COL", 2.4, WIDE), "COL.tap": ("COL", 0.5, NARROW)}, shapes)
    failed = [result for result in results if not result.passed]
    assert len(failed) == 1 and failed[0].net == "COL"
    assert "routed Metal3 of net COL near (15.000, 0.300) is on none of its branches" in failed[0].text


@pytest.mark.parametrize("circuit", ["", 3, ["COL"]])
def test_a_garbled_net_of_a_branch_fails(tmp_path, capsys, circuit):
    text = (NET + f"net = {json.dumps(circuit)}\ncurrent_ma = 1.2\nprobe = [\"Metal3\", 5, 0.5]\n")
    status, lines, _, table = reported(capsys, tmp_path, GOOD_WIRE, text)
    assert status == 1
    assert lines[0].startswith(f"FAIL OUTP: {table}: net OUTP: net must be the name of the circuit net")
