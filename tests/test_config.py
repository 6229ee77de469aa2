import re
import tomllib

from conftest import ROOT
from opamp import cells

from sg13layout.catalogue import CELLS

CONFIG = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())


def bench(name):
    (entry,) = [entry for entry in CONFIG["bench"] if entry["name"] == name]
    return entry


def deck_cell(name):
    deck = (ROOT / bench(name)["deck"]).read_text()
    (cell,) = re.findall(r"^X\w+ .* (\w+)\s*$", deck, re.M)
    return cell


def test_signoff_cells_are_the_catalogue_and_the_amplifiers_own():
    assert CONFIG["library"]["cells"] == list(CELLS) + list(cells.own())


def test_committed_schematics_match_the_build(built):
    for name in CELLS:
        committed = (ROOT / "cells" / f"{name}.spice").read_text()
        assert committed == (built / "spice" / f"{name}.spice").read_text(), name


def test_mirror_bench_ratio_is_the_cell_ratio():
    cell = deck_cell("mirror")
    ratio = float(re.search(r"--ratio (\S+)", bench("mirror")["post"]).group(1))
    assert CELLS[cell][0] == "mirror"
    assert ratio == CELLS[cell][1]["ratio"]


def test_pair_bench_measures_a_catalogue_pair():
    assert CELLS[deck_cell("pair")][0] == "pair"
