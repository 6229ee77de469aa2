import re

import pytest

from sg13layout import checks
from sg13layout.catalogue import CELLS
from sg13layout import pair
from sg13layout.mirror import BUS_WIDTH, SOURCE_BAR, widths
from sg13layout.tech import Tech, kit_root

TECH = Tech()

# Bench currents of the characterised mirror, benches/mirror.sp
CHARACTERISED = "mirror_r4_w10_l0p5"
INPUT_MA = 0.5
RATIO = 4


def lef_rating(layer):
    """DC current density of a layer from the kit's tech LEF, in mA/um."""
    text = (kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef").read_text()
    block = re.search(rf"LAYER {layer}\b(.*?)END {layer}\b", text, re.S)
    assert block, f"no LAYER {layer} in the tech LEF"
    rating = re.search(r"DCCURRENTDENSITY AVERAGE ([0-9.]+)", block.group(1))
    assert rating, f"no current density for {layer}"
    return float(rating.group(1))


def test_lef_ratings_read_from_the_kit():
    assert lef_rating("Metal1") == pytest.approx(1.0)
    assert lef_rating("Metal2") == pytest.approx(2.0)
    assert lef_rating("Via1") == pytest.approx(0.4)


def test_characterised_mirror_carries_its_bench_current(built):
    assert CELLS[CHARACTERISED][1]["current_ma"] == INPUT_MA * RATIO
    layout, cell = checks.load(built / "gds" / f"{CHARACTERISED}.gds")
    found = checks.pins(layout, cell, TECH)
    assert found["GND"][0] == "Metal1" and found["OUT"][0] == "Metal2"
    assert found["GND"][1].height() * lef_rating("Metal1") >= INPUT_MA * (1 + RATIO) - 1e-9
    assert found["OUT"][1].height() * lef_rating("Metal2") >= INPUT_MA * RATIO - 1e-9


@pytest.mark.parametrize("current, bar, bus", [
    (None, SOURCE_BAR, BUS_WIDTH),
    # 0.64 mA out and 0.16 mA in fill the 0.8 um source bar exactly; 0.648 mA needs 0.81 um
    (0.64, 0.8, 0.8),
    (0.648, 0.81, 0.8),
    # 1.6 mA fills the 0.8 um output bus; 1.61 mA needs 0.805 um, drawn 0.81 um in whole grid pairs
    (1.6, 2.0, 0.8),
    (1.61, 2.015, 0.81),
])
def test_widths_follow_the_current_just_past_each_rating(current, bar, bus):
    assert widths(TECH, RATIO, current) == (pytest.approx(bar), pytest.approx(bus))


OUTPUT_PAIR = "pair_nx5_u2_i7p3"


def test_output_pair_buses_carry_their_side_current(built):
    current = CELLS[OUTPUT_PAIR][1]["current_ma"]
    layout, cell = checks.load(built / "gds" / f"{OUTPUT_PAIR}.gds")
    found = checks.pins(layout, cell, TECH)
    for name in ("CA", "EA", "CB", "EB"):
        assert found[name][1].height() * lef_rating("Metal2") >= current - 1e-9, name


@pytest.mark.parametrize("current, width", [
    (None, pair.BUS_WIDTH),
    # 2 mA fills the 1 um bus; 2.01 mA needs 1.005 um, drawn 1.01 um in whole grid pairs
    (2.0, 1.0),
    (2.01, 1.01),
    (7.3, 3.65),
])
def test_pair_bus_follows_the_current_just_past_the_rating(current, width):
    assert pair.bus_width(TECH, current) == pytest.approx(width)
