# Budgets of the drawn block, read from its extraction with wire resistance
import json
import subprocess
import tomllib

import pytest

from conftest import ROOT, build_into
from opamp import sizing
from opamp.measure import gate_line
from sg13layout import extraction

NAME = "miller_opamp"
# Each 10 fF a side on C1 costs about 5 deg of phase margin (design review, row 29)
C1_BUDGET_FARADS = 10e-15


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The block built from source and extracted by sign-off as signoff/miller_opamp_layout.toml extracts it."""
    built = build_into(tmp_path_factory, "amplifier", script=ROOT / "scripts" / "build_opamp.py")
    config = tomllib.loads((ROOT / "signoff" / "miller_opamp_layout.toml").read_text())
    (entry,) = [entry for entry in config["cell"] if entry["name"] == NAME]
    assert entry["parasitics"] == "rc"
    folder = tmp_path_factory.mktemp("extracted")
    lines = [f"kind = {json.dumps(config['kind'])}", f"kit = {json.dumps(config['kit'])}", "[library]",
             f"cells = [{json.dumps(NAME)}]", f"layout = {json.dumps(str(built / 'gds' / '{cell}.gds'))}",
             f"schematic = {json.dumps(str(ROOT / 'cells' / 'opamp' / '{cell}.spice'))}", "[[cell]]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    (folder / "extract.toml").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["signoff", "extract", str(folder / "extract.toml"), NAME, "--out", str(folder / "logs"),
                             "--to", str(folder)], capture_output=True, text=True, cwd=ROOT, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder / f"{NAME}.spice"


def test_gate_line_holds_a_diode_a_tail(extracted):
    assert gate_line.diode_units(extracted.read_text()) == len(sizing.TAILS)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="misses:c1_wiring")
@pytest.mark.parametrize("net", ["C1P", "C1N"])
def test_c1_wiring_within_its_budget(extracted, net):
    farads = extraction.read(extracted, NAME).wiring_farads(net)
    assert farads <= C1_BUDGET_FARADS, f"{net} carries {farads * 1e15:.1f} fF of wiring"


def test_c1_sides_are_alike(extracted):
    """The two sides are one route mirrored, so their wiring agrees within a tenth."""
    netlist = extraction.read(extracted, NAME)
    upper, lower = (netlist.wiring_farads(net) for net in ("C1P", "C1N"))
    assert upper == pytest.approx(lower, rel=0.1)
