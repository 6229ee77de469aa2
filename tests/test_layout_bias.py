# Tests of the amplifier's bias block, built alone under klayout
import re
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, SCHEMATIC, build_into, run_build
from opamp import layout_bias, schematic
from sg13layout import checks, current_check
from sg13layout.tech import Tech

TECH = Tech()
NAME = "miller_opamp_bias"
SCRIPT = ROOT / "scripts" / "build_bias.py"
# The bias block's instances, as the plan divides the schematic between the block and the signal strip
INSTANCES = {"XREFERENCE_MIRROR1", "XSTACK1", "XDELTA1", "XVBE1", "XREFERENCE1", "XKICK1", "XKICK_SENSE1",
             "XKICK_CAP1", "XCLAMP_DIODE1", "XSENSE1", "XSENSE2", "XCOMPARATOR1", "XFILTER_CAP1", "XDETECTOR1",
             "XLOGIC1", "XLOGIC2", "XLOGIC3", "XHOLD_CAP1", "XSWITCH1", "XCLAMP_SENSE1", "XCLAMP_CAP1", "XENABLE1"}
PORTS = ["GATE", "CLAMP", "VCC", "GND"]


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return build_into(tmp_path_factory, "bias", script=SCRIPT)


@pytest.fixture(scope="module")
def gds(block):
    layout = db.Layout()
    layout.read(str(block / "gds" / f"{NAME}.gds"))
    (top,) = layout.top_cells()
    return layout, top


def subcircuits(text):
    """Each subcircuit's lines by name, comments left out."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*?)\n(.*?)^\.ends \1$", text, re.S | re.M):
        body = [line for line in match.group(3).splitlines() if line and not line.startswith("*")]
        found[match.group(1)] = (match.group(2).split(), body)
    return found


def schematic_lines():
    (_, body), = [value for name, value in subcircuits(SCHEMATIC.read_text()).items() if name == "miller_opamp"]
    return {line.split()[0]: line for line in body}


def region(layout, cell, layer, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer(layer, purpose))))


# the block against the schematic

def test_block_instances_are_the_schematics_lines(block):
    ports, body = subcircuits((block / "spice" / f"{NAME}.spice").read_text())[NAME]
    assert ports == PORTS
    lines = schematic_lines()
    assert {line.split()[0] for line in body} == INSTANCES
    assert sorted(body) == sorted(lines[name] for name in INSTANCES)


def test_only_the_gate_line_the_clamp_and_the_supplies_leave_the_block():
    inside, outside = set(), set()
    for name, line in schematic_lines().items():
        (inside if name in INSTANCES else outside).update(line.split()[1:-1])
    assert inside & outside == set(PORTS)


def test_every_cell_placed_is_a_signed_off_one(block, gds):
    signed_off = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    built = subcircuits((block / "spice" / f"{NAME}.spice").read_text())
    used = {line.split()[-1] for line in built[NAME][1]}
    assert set(built) - {NAME} == used
    for cell in used:
        assert cell in signed_off
        assert built[cell] == subcircuits((ROOT / "cells" / f"{cell}.spice").read_text())[cell], cell
    layout, top = gds
    children = {layout.cell(index).name for index in top.each_child_cell()}
    assert children == used | {f"{NAME}_route"}


# ports

def test_gate_and_clamp_are_metal3_pins_on_the_left_edge_clear_of_other_metal3(gds):
    layout, top = gds
    bbox = top.dbbox()
    metal3 = region(layout, top, "Metal3").merged()
    space = round(TECH.rule("Mn_e") / layout.dbu)
    labels = {shape.text_string: shape for shape in top.shapes(layout.layer(*TECH.layer("Metal3", "text"))).each()}
    pins = list(top.shapes(layout.layer(*TECH.layer("Metal3", "pin"))).each())
    assert sorted(labels) == ["CLAMP", "GATE"] and len(pins) == 2
    for pin in pins:
        box = pin.dbbox()
        assert box.left == pytest.approx(bbox.left)
        (label,) = [name for name, text in labels.items() if box.contains(text.dtext.position())]
        port = db.Region(pin.bbox())
        own = metal3.interacting(port)
        assert own.count() == 1, label
        assert (metal3 - own).separation_check(port, space).is_empty(), label


def test_supplies_are_metal2_bars_along_the_top_and_bottom_edges(gds):
    layout, top = gds
    bbox = top.dbbox()
    texts = top.shapes(layout.layer(*TECH.layer("Metal2", "text")))
    labels = {shape.text_string: shape.dtext.position() for shape in texts.each()}
    bars = {}
    for shape in top.shapes(layout.layer(*TECH.layer("Metal2", "pin"))).each():
        (name,) = [name for name, point in labels.items() if shape.dbbox().contains(point)]
        bars[name] = shape.dbbox()
    assert sorted(bars) == ["GND", "VCC"]
    for bar in bars.values():
        assert (bar.left, bar.right) == (pytest.approx(bbox.left), pytest.approx(bbox.right))
        assert bar.height() >= 0.8
    assert bars["VCC"].top == pytest.approx(bbox.top) and bars["GND"].bottom == pytest.approx(bbox.bottom)
    for instance in top.each_inst():
        if instance.cell.name != f"{NAME}_route":
            assert not any(instance.dbbox().overlaps(bar) for bar in bars.values()), instance.cell.name


# checks on the routed block

def test_routed_block_passes_the_layout_checks(block):
    passed, lines = checks.check_cell(block / "gds" / f"{NAME}.gds", TECH)
    assert passed, "\n".join(line for line in lines if not line.startswith("pass"))
    named = {line.split()[1] for line in lines}
    expected = {line.split()[-1] for line in schematic_lines().values() if line.split()[0] in INSTANCES}
    assert named == expected


def test_routed_block_passes_the_current_check(block, capsys):
    status = current_check.main([str(block / "gds" / f"{NAME}.gds"), str(block / "route" / f"{NAME}.nets.toml")])
    output = capsys.readouterr().out
    assert status == 0, output


def test_route_report_gives_every_net_its_class(block):
    rows = {}
    for line in (block / "route" / f"{NAME}.txt").read_text().splitlines()[1:]:
        if line.strip():
            rows[line.split()[0]] = line.split()[1]
    nets = {net for name, line in schematic_lines().items() if name in INSTANCES for net in line.split()[1:-1]}
    assert set(rows) == nets
    assert {net: rows[net] for net in ("VCC", "GND", "GATE")} == {"VCC": "4mA", "GND": "4mA", "GATE": "2mA"}
    assert {rows[net] for net in nets - {"VCC", "GND", "GATE"}} == {"0.5mA"}


def test_a_build_for_another_kit_fails_and_leaves_nothing(tmp_path):
    result = run_build(tmp_path, kit="nokit", script=SCRIPT)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not list(tmp_path.rglob(f"{NAME}*"))


# currents and the schematic

def test_currents_are_the_reference_units_at_fast_cold_high():
    assert layout_bias.current_ma("GATE") == pytest.approx(10 * 0.117 * 1.3)
    assert layout_bias.current_ma("THRESHOLD") == pytest.approx(0.117 * 1.3)
    assert layout_bias.current_ma("VCC") == layout_bias.current_ma("GND") == 3.0


def test_a_schematic_without_one_of_the_blocks_instances_is_refused(monkeypatch):
    built = schematic.build()
    built.lines = [line for line in built.lines if not line.startswith("XKICK_CAP1 ")]
    monkeypatch.setattr(schematic, "build", lambda: built)
    with pytest.raises(layout_bias.BiasError, match="the schematic has no instance XKICK_CAP1"):
        layout_bias.lines()
