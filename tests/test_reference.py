# The bias reference's output over supply, temperature and corners, on the amplifier's schematic
import pytest

from conftest import SCHEMATIC, finish_ngspice, libraries, start_ngspice
from opamp import cells, sizing

# MOS, passives, npn13G2, temperature and supply
NOMINAL = ("tt", "typ", "typ", 27, 2.5)
FLAT = {
    "low supply": ("tt", "typ", "typ", 27, 2.375),
    "high supply": ("tt", "typ", "typ", 27, 2.625),
    "cold": ("tt", "typ", "typ", -40, 2.5),
    "hot": ("tt", "typ", "typ", 85, 2.5),
    "slow mos": ("ss", "typ", "typ", 27, 2.5),
    "fast mos": ("ff", "typ", "typ", 27, 2.5),
    "slow npn": ("tt", "typ", "wcs", 27, 2.5),
    "fast npn": ("tt", "typ", "bcs", 27, 2.5),
}
# The rppd sheet of each passive corner, whose inverse the reference follows
SHEETS = {"wcs": 286.0, "bcs": 234.0}
SHEET = {
    "slow_hot_low": ("ss", "wcs", "wcs", 85, 2.375),
    "fast_cold_high": ("ff", "bcs", "bcs", -40, 2.625),
    "fast_cold_high at 85 C": ("ff", "bcs", "bcs", 85, 2.625),
    "slow and cold": ("ss", "wcs", "wcs", -40, 2.375),
}


def deck(case):
    """The amplifier with a 0 V source between the reference mirror's GATE output group and the gate line."""
    mirror = (f"XREFERENCE_MIRROR1 PGATE STACK GATE DETECT_TAIL THRESHOLD VCC "
              f"{cells.cells()['reference_mirror'][0]}\n")
    text = SCHEMATIC.read_text()
    assert text.count(mirror) == 1
    text = text.replace(mirror, mirror.replace(" GATE ", " FEED ", 1) + "Vfeed FEED GATE 0\n")
    return f"""reference output
{libraries(*case)}{text}
Vvcc vcc 0 {{vdd}}
Vcm cm 0 {sizing.VICM}
Xdut cm cm outp outn vcc 0 miller_opamp
Rload outp outn 100
.control
op
let output_ma = i(v.xdut.vfeed) * 1000
echo "output_ma = $&output_ma"
.endc
.end
"""


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    cases = {"nominal": NOMINAL, **FLAT, **SHEET}
    runs = {name: start_ngspice(folder / name.replace(" ", "_"), deck(case)) for name, case in cases.items()}
    return {name: finish_ngspice(run)["output_ma"] for name, run in runs.items()}


def test_output_at_typical_is_near_its_design_value(outputs):
    assert outputs["nominal"] == pytest.approx(1.17, rel=0.02)


@pytest.mark.parametrize("name", FLAT)
def test_output_holds_within_one_percent_at_the_typical_sheet(outputs, name):
    assert outputs[name] == pytest.approx(outputs["nominal"], rel=0.01)


@pytest.mark.parametrize("name", SHEET)
def test_output_follows_the_inverse_of_the_sheet(outputs, name):
    passive = SHEET[name][1]
    assert outputs[name] / outputs["nominal"] == pytest.approx(sizing.SHEET / SHEETS[passive], rel=0.02)
