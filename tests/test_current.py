import re

import pytest

from sg13layout import mirror
from sg13layout.tech import kit_root

# Bench currents of the characterised mirror, benches/mirror.sp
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


@pytest.mark.xfail(strict=True, reason="misses:mirror_source_bar_current; widths come with the current classes")
def test_mirror_source_bar_carries_the_bench_current():
    total_ma = INPUT_MA * (1 + RATIO)
    assert mirror.SOURCE_BAR * lef_rating("Metal1") >= total_ma
