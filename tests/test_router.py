# Tests of the whole router, and the boards the router tests share
import random
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import ROOT, build_into, klayout_environment
from sg13layout.geometry import Drawing, Pin
from sg13layout.ratings import Ratings
from sg13layout.router import Router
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


def kit_drc(gds):
    """The rule categories that the kit's DRC deck finds in a GDS, without density rules."""
    with tempfile.TemporaryDirectory(prefix="router-drc-") as temporary:
        run = Path(temporary) / "run"
        result = subprocess.run([sys.executable, str(DRC), f"--path={gds}",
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
    assert result.returncode == 0 or found, result.stderr[-2000:]
    return found


def test_routed_cell_passes_the_kits_drc(routed_cell):
    found = kit_drc(routed_cell / "router_cell.gds")
    assert found == [], found
