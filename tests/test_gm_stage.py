# Tests of the routed gm stage as built
import json
import re
import subprocess
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, ngspice, run_build
from sg13layout import current_check, extraction
from sg13layout.catalogue import CELLS
from sg13layout.gm_stage import LEGS, PORTS, GmStageError, gm_stage
from sg13layout.magic_rules import MagicRules
from sg13layout.tech import Tech

TECH = Tech()
STAGES = [name for name, (kind, _) in CELLS.items() if kind == "gm_stage"]
PAIRS = [("EP", "EN"), ("OUTP", "OUTN"), ("INP", "INN")]
PORT = "port"
# Legs that Magic resolves, with the node of each pin in the extracted netlist: the port's own node, or the
# terminal of a device on the net. Magic gives the npn13G2 no wire resistance, so the pair's collector and
# emitter sit on the net's main node (the OUTP port, and the emitter that sign-off labels on EP).
RESOLVED = {
    ("OUTP", "A1", "OUTP"): ("rppd", PORT),
    ("OUTN", "B1", "OUTN"): ("rppd", PORT),
    ("EP", "EA", "A1"): ("npn13g2", "rppd"),
    ("EN", "EB", "B1"): ("npn13g2", "rppd"),
}
LEG_TOLERANCE = 0.20


def report_rows(path):
    """Net name to (class, length, resistance, bends, vias) from the router's report."""
    rows = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) == 6 and not line.startswith("pair"):
            rows[fields[0]] = (fields[1], float(fields[2]), float(fields[3]), int(fields[4]), int(fields[5]))
    return rows


@pytest.mark.parametrize("name", STAGES)
def test_both_sides_of_every_differential_net_route_alike(built, name):
    rows = report_rows(built / "route" / f"{name}.txt")
    assert set(rows) == {"EP", "EN", "OUTP", "OUTN", "INP", "INN", "TAIL", "VCC", "BIAS", "GND"}
    for upper, lower in PAIRS:
        assert rows[upper] == rows[lower]
        assert rows[upper][1] > 0


@pytest.mark.parametrize("name", STAGES)
def test_current_check_passes_on_the_stage(built, name, capsys):
    status = current_check.main([str(built / "gds" / f"{name}.gds"), str(built / "route" / f"{name}.nets.toml")])
    output = capsys.readouterr().out
    assert status == 0, output
    assert re.search(r"^\d+ passed, 0 failed", output.splitlines()[-1])


@pytest.mark.parametrize("name", STAGES)
def test_netlist_holds_each_part_once(built, name):
    text = (built / "spice" / f"{name}.spice").read_text()
    subcircuits = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert subcircuits == [f"{name}_pair", f"{name}_load", f"{name}_degeneration", f"{name}_tail", name]
    header = re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()
    assert header == PORTS
    body = text.split(f".subckt {name} ")[1]
    assert re.findall(r"^X\S+ .*? (\S+)$", body, re.M) == [f"{name}_pair", f"{name}_load",
                                                          f"{name}_degeneration", f"{name}_tail"]
    assert not re.search(r"(?:^|\s)m\s*=", text, re.I | re.M)


def labels(layout, cell, layer):
    """Label text to the boxes of the pin shapes under it, on one metal of a cell."""
    texts = [shape.dtext for shape in cell.shapes(layout.layer(*TECH.layer(layer, "text"))).each()]
    pins = [shape.dbox for shape in cell.shapes(layout.layer(*TECH.layer(layer, "pin"))).each()]
    return {text.string: [box for box in pins if box.contains(text.position())] for text in texts}


@pytest.mark.parametrize("name", STAGES)
def test_supplies_are_topmetal2_straps_with_stacks_on_the_pull_ups_and_the_source_bar(built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.cell(name)
    straps = labels(layout, top, "TopMetal2")
    assert sorted(straps) == ["GND", "VCC"]
    (vcc,), (gnd,) = straps["VCC"], straps["GND"]
    # Both run across the whole cell, VCC on the axis
    for strap in (vcc, gnd):
        assert (strap.left, strap.right) == (top.dbbox().left, top.dbbox().right)
    assert vcc.center().y == 0 and gnd.top < vcc.bottom

    # Each stack's middle lies on the pin it lands on, read from the primitive's own cell
    lines = (built / "route" / f"{name}.txt").read_text().splitlines()
    stacks = {}
    for line in lines:
        found = re.match(r"^  stack on (\w+) at \(([-0-9.]+), ([-0-9.]+)\) um: (.*) cuts", line)
        if found:
            counts = dict(item.split() for item in found.group(4).split(", "))
            stacks[found.group(1)] = (db.DPoint(float(found.group(2)), float(found.group(3))), counts)
    assert sorted(stacks) == ["A2", "B2", "GND"]
    at_4ma = {"Via2": "10", "Via3": "10", "Via4": "10", "TopVia1": "3", "TopVia2": "2"}
    assert stacks["A2"][1] == stacks["B2"][1] == at_4ma
    assert stacks["GND"][1] == {"Via1": "10", **at_4ma}
    assert stacks["B2"][0] == db.DPoint(stacks["A2"][0].x, -stacks["A2"][0].y)
    for key, cell_name in (("A2", "load"), ("B2", "load"), ("GND", "tail")):
        (instance,) = [each for each in top.each_inst() if each.cell.name == f"{name}_{cell_name}"]
        placed = [box.transformed(instance.dcplx_trans) for box in labels(layout, instance.cell, "Metal1" if
                  key == "GND" else "Metal2")[key]]
        assert any(box.contains(stacks[key][0]) for box in placed), key
    assert "strap VCC: TopMetal2 2.00 um wide at y = 0.00 um" in "\n".join(lines)
    assert f"strap GND: TopMetal2 2.00 um wide at y = {gnd.center().y:.2f} um" in "\n".join(lines)


def test_build_prints_both_lengths_of_every_differential_net(tmp_path):
    name = STAGES[0]
    result = run_build(tmp_path / "out", cells=name)
    assert result.returncode == 0, result.stderr
    printed = re.findall(r"^  \S+ (\w+)/(\w+): routed length ([0-9.]+) um and ([0-9.]+) um$", result.stdout, re.M)
    assert [(upper, lower) for upper, lower, _, _ in printed] == PAIRS
    assert all(first == second for _, _, first, second in printed)
    assert sorted(path.name for path in (tmp_path / "out" / "route").iterdir()) == [f"{name}.nets.toml",
                                                                                  f"{name}.txt"]


GOOD = dict(CELLS[STAGES[0]][1])


@pytest.mark.parametrize("changes, words", [
    (dict(degeneration=[2, 4.0]), "degeneration must be [segments, w, l]"),
    (dict(load=4), "load must be [segments, w, l]"),
    (dict(bias_ma=0), "bias_ma must be a positive number of mA, got 0"),
    (dict(bias_ma="0.5"), "bias_ma must be a positive number"),
    (dict(tail_ratio=0), "tail_ratio must be a whole number of at least 1, got 0"),
    (dict(tail_ratio=2.0), "tail_ratio must be a whole number"),
])
def test_refused_before_anything_is_drawn(changes, words):
    layout = db.Layout()
    with pytest.raises(GmStageError, match=re.escape(words)):
        gm_stage(layout, TECH, "gm_bad", **{**GOOD, **changes})
    assert layout.cells() == 0


# Gain-path legs against the extraction

def report_legs(path):
    return {(net, first, second): float(ohms) for net, first, second, ohms in
            re.findall(r"^leg (\S+) (\S+) to (\S+): ([0-9.]+) ohm$", path.read_text(), re.M)}


@pytest.fixture(scope="module")
def extracted_stage(built, tmp_path_factory):
    """The built gm stage extracted by sign-off with wire resistance, as its configuration extracts it."""
    name = STAGES[0]
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    (entry,) = [entry for entry in config["cell"] if entry["name"] == name]
    assert entry["parasitics"] == "rc"
    folder = tmp_path_factory.mktemp("extracted")
    lines = [f"include = {json.dumps(str(ROOT / config['include']))}", "[library]",
             f"cells = [{json.dumps(name)}]", f"layout = {json.dumps(str(built / 'gds' / '{cell}.gds'))}",
             f"schematic = {json.dumps(str(ROOT / 'cells' / '{cell}.spice'))}", "[[cell]]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    (folder / "extract.toml").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["signoff", "extract", str(folder / "extract.toml"), name, "--out", str(folder / "logs"),
                             "--to", str(folder)], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return extraction.read(folder / f"{name}.spice", name)


def extracted_node(extracted, net, kind):
    if kind == PORT:
        assert net in extracted.ports
        return net
    (node,) = extracted.device_nodes(net, kind)
    return node


# The array whose A1 or B1 each net's legs end on
ARRAY_OF_NET = {"OUTP": "load", "OUTN": "load", "EP": "degeneration", "EN": "degeneration"}


@pytest.mark.parametrize("name", STAGES)
def test_report_gives_every_named_leg_on_both_sides(built, array_taps, name):
    legs = report_legs(built / "route" / f"{name}.txt")
    assert list(legs) == LEGS
    assert all(ohms > 0 for ohms in legs.values())
    sheet = MagicRules().sheet("Metal2")
    for upper, lower in zip(LEGS[::2], LEGS[1::2]):
        if upper[0] not in ARRAY_OF_NET:
            assert legs[upper] == legs[lower]
            continue
        # The routes mirror, but A and B interleave in the array, so their heads' taps do not: the sides may
        # differ by the bus between the two heads and the two taps' own ohms, and by the report's rounding
        pins = array_taps[f"{name}_{ARRAY_OF_NET[upper[0]]}"]
        (upper_tap,), (lower_tap,) = pins["A1"]["taps"], pins["B1"]["taps"]
        _, bottom, _, top = pins["A1"]["box"]
        bound = (abs(upper_tap[0] - lower_tap[0]) / (top - bottom) * sheet + abs(upper_tap[2] - lower_tap[2])
                 + 0.001)
        assert abs(legs[upper] - legs[lower]) <= bound, (upper, legs[upper], legs[lower], bound)


@pytest.mark.parametrize("leg", RESOLVED, ids=lambda leg: f"{leg[0]}_{leg[1]}_{leg[2]}")
def test_leg_is_the_solved_extraction_within_twenty_percent(built, extracted_stage, leg):
    net = leg[0]
    first, second = (extracted_node(extracted_stage, net, kind) for kind in RESOLVED[leg])
    solved = extracted_stage.resistance(first, second)
    drawn = report_legs(built / "route" / f"{STAGES[0]}.txt")[leg]
    assert abs(drawn - solved) <= LEG_TOLERANCE * solved, (drawn, solved)


def test_magic_leaves_the_input_leg_lumped(built, extracted_stage):
    # Nothing to hold the router's INP leg to: the base and the port are one node in the extraction
    assert extracted_stage.nodes_of("INP") == ["INP"]
    assert extracted_stage.device_nodes("INP", "npn13g2") == ["INP"]
    assert report_legs(built / "route" / f"{STAGES[0]}.txt")[("INP", "BA", "INP")] > 0


def report_lengths(path):
    return {(net, first, second): float(um) for net, first, second, um in
            re.findall(r"^length (\S+) (\S+) to (\S+): ([0-9.]+) um$", path.read_text(), re.M)}


@pytest.mark.parametrize("name", STAGES)
def test_leg_length_of_a_two_pin_net_is_the_net(built, name):
    lengths = report_lengths(built / "route" / f"{name}.txt")
    rows = report_rows(built / "route" / f"{name}.txt")
    assert list(lengths) == LEGS
    for net in ("EP", "EN", "INP", "INN"):
        (leg,) = [leg for leg in lengths if leg[0] == net]
        assert lengths[leg] == rows[net][1]


@pytest.mark.parametrize("name", STAGES)
def test_legs_of_a_tree_share_its_trunk(built, name):
    """OUTP's two legs run from A1 to each end of one tree, so together they cover it at least once."""
    lengths = report_lengths(built / "route" / f"{name}.txt")
    total = report_rows(built / "route" / f"{name}.txt")["OUTP"][1]
    assert lengths[("OUTP", "CA", "A1")] + lengths[("OUTP", "A1", "OUTP")] >= total
    assert max(lengths[("OUTP", "CA", "A1")], lengths[("OUTP", "A1", "OUTP")]) < total


@pytest.mark.parametrize("net", ["OUTP", "EN"])
def test_wiring_capacitance_matches_an_ac_run_of_the_extraction(extracted_stage, tmp_path, net):
    """The summed wiring capacitance of a net against ngspice at 1 MHz on the extraction's capacitors alone,
    every piece of the net driven with 1 V and every other node grounded."""
    pieces = set(extracted_stage.nodes_of(net))
    lines = ["wiring", "Vdrive drive 0 dc 0 ac 1"]
    for index, piece in enumerate(sorted(pieces)):
        lines.append(f"Rfeed{index} drive {piece} 1e-3")

    def node(name):
        return name if name in pieces else "0"

    # The capacitor cards as Magic wrote them, so ngspice reads each value itself
    cards = [line.split() for line in extracted_stage.path.read_text().splitlines() if line[:1] in "Cc"]
    assert len(cards) == len(extracted_stage.capacitors)
    for index, (_, first, second, value, *_) in enumerate(cards):
        if node(first) != node(second):
            lines.append(f"C{index} {node(first)} {node(second)} {value}")
    lines += [".control", "ac lin 1 1meg 1meg", "let farads = imag(-i(vdrive)) / (2 * pi * 1e6)",
              'echo "farads = $&farads"', ".endc", ".end"]
    simulated = ngspice(tmp_path, "\n".join(lines) + "\n")["farads"]
    assert extracted_stage.wiring_farads(net) == pytest.approx(simulated, rel=0.01)
    assert simulated > 1e-15
