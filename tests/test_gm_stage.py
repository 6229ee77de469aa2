# Tests of the routed gm stage as built
import re

import klayout.db as db
import pytest

from conftest import run_build
from sg13layout import current_check
from sg13layout.catalogue import CELLS
from sg13layout.gm_stage import PORTS, GmStageError, gm_stage
from sg13layout.tech import Tech

TECH = Tech()
STAGES = [name for name, (kind, _) in CELLS.items() if kind == "gm_stage"]
PAIRS = [("EP", "EN"), ("OUTP", "OUTN"), ("INP", "INN")]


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
