# Tests of the routed gm stage as built
import json
import re
import subprocess
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, run_build
from sg13layout import current_check, extraction
from sg13layout.catalogue import CELLS
from sg13layout.gm_stage import LEGS, PORTS, GmStageError, gm_stage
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


@pytest.mark.parametrize("name", STAGES)
def test_report_gives_every_named_leg_alike_on_both_sides(built, name):
    legs = report_legs(built / "route" / f"{name}.txt")
    assert list(legs) == LEGS
    for (net, first, second), ohms in legs.items():
        assert ohms > 0
    for upper, lower in zip(LEGS[::2], LEGS[1::2]):
        assert legs[upper] == legs[lower]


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
