# Tests of the npn13G2 ratio group and the guarded npn13G2
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, run_build
from sg13layout import checks
from sg13layout.catalogue import CELLS
from sg13layout.tech import Tech

TECH = Tech()
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = CASES / "npn_group_limits.toml"
PREFIX = "sg13layout build: error:"
GROUPS = [name for name, (kind, _) in CELLS.items() if kind == "ratio_group"]
SINGLES = [name for name, (kind, _) in CELLS.items() if kind == "guarded_npn"]
EMITTER_AREA = 0.9 * 0.07

# Build arguments, and the words that the error message must hold
REFUSED = {
    "group_of_no_units": (dict(table=LIMITS, cells="ratio_u0"), ["ratio_u0", "even number of units", "got 0"]),
    "units_under_two": (dict(table=LIMITS, cells="ratio_u1"), ["ratio_u1", "got 1"]),
    "units_odd": (dict(table=LIMITS, cells="ratio_u3"), ["ratio_u3", "got 3"]),
    "group_nx0": (dict(table=LIMITS, cells="ratio_nx0"), ["ratio_nx0", "Nx", "got 0"]),
    "group_nx11": (dict(table=LIMITS, cells="ratio_nx11"), ["ratio_nx11", "Nx", "got 11"]),
    "rows0": (dict(table=LIMITS, cells="ratio_r0"), ["ratio_r0", "rows must be an odd", "got 0"]),
    "rows_even": (dict(table=LIMITS, cells="ratio_u8_r2"), ["ratio_u8_r2", "rows must be an odd", "got 2"]),
    "rows_unequal": (dict(table=LIMITS, cells="ratio_u10_r3"), ["ratio_u10_r3", "11 units", "3 rows"]),
    # The kit's rule npn13G2.a fixes the emitter at 0.9 um, so neither kind takes an emitter length
    "group_emitter_length": (dict(table=LIMITS, cells="ratio_le1p8"), ["ratio_le1p8", "'le'"]),
    "single_emitter_length": (dict(table=LIMITS, cells="npn_le1p8"), ["npn_le1p8", "'le'"]),
    "single_nx0": (dict(table=LIMITS, cells="npn_nx0"), ["npn_nx0", "Nx", "got 0"]),
    "single_nx11": (dict(table=LIMITS, cells="npn_nx11"), ["npn_nx11", "Nx", "got 11"]),
    "single_nx_as_text": (dict(table=LIMITS, cells="npn_nx_text"), ["npn_nx_text", "Nx", "got 1"]),
    "unknown_device": (dict(table=LIMITS, cells="npn_unknown_device"), ["npn_unknown_device", "'guarded_pnp'"]),
    "group_kit_nokit": (dict(cells="ratio_nx1_u8", kit="nokit"), ["nokit"]),
    "single_kit_nokit": (dict(cells="npn_nx1", kit="nokit"), ["nokit"]),
}
ACCEPTED = ["ratio_u2", "ratio_nx1", "ratio_nx10", "ratio_u2_r3", "npn_nx1", "npn_nx10"]

# Drawn faults: a replacement in a copy of npn_group.py, the cell built from the copy and the check items
# that must fail
MIDDLE = 'middle = "D" + half + "A" + half + "D"'
FAULTS = {
    "row_unit_off_centre": ('middle = "D" + half[1:] + "A" + half + "B" + "D"', "ratio_nx1_u8",
                            {"centroid", "order"}),
    "row_end_dummy_missing": ('middle = "D" + half + "A" + half', "ratio_nx1_u8", {"order"}),
    "rows_unit_off_centre": ('middle = "D" + half[1:] + "A" + half + "B" + "D"', "ratio_nx1_u8_r3",
                             {"centroid", "order"}),
    "rows_end_dummy_missing": ('middle = "D" + half + "A" + half', "ratio_nx1_u8_r3", {"order"}),
}


def faulted(folder, replacement, cell):
    """Build one cell from a copy of the source with the middle row's order replaced."""
    copy = folder / "project"
    shutil.copytree(ROOT / "src", copy / "src")
    shutil.copytree(ROOT / "scripts", copy / "scripts")
    source = copy / "src" / "sg13layout" / "npn_group.py"
    text = source.read_text()
    assert text.count(MIDDLE) == 1
    source.write_text(text.replace(MIDDLE, replacement))
    return run_build(folder / "out", cells=cell, script=copy / "scripts" / "build_primitives.py",
                     KLAYOUT_PYTHONPATH=str(copy / "src"))


def planned(root):
    builds = {name: (lambda arguments=arguments, name=name: run_build(root / name, **arguments))
              for name, (arguments, _) in REFUSED.items()}
    builds["catalogue"] = lambda: run_build(root / "catalogue", cells=",".join(GROUPS + SINGLES))
    builds["accepted"] = lambda: run_build(root / "accepted", table=LIMITS, cells=",".join(ACCEPTED))
    for name, (replacement, cell, _) in FAULTS.items():
        (root / name).mkdir()
        builds[name] = lambda folder=root / name, change=replacement, cell=cell: faulted(folder, change, cell)
    return builds


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Every build of this file, three at a time."""
    root = tmp_path_factory.mktemp("npn_group")
    with ThreadPoolExecutor(max_workers=3) as executor:
        futures = {name: executor.submit(step) for name, step in planned(root).items()}
        yield root, lambda name: futures[name].result()


def built(builds, name):
    root, result = builds
    done = result(name)
    assert done.returncode == 0, done.stderr
    return root / name


def written(out):
    return sorted(path.relative_to(out).as_posix() for path in out.rglob("*") if path.is_file()) if out.exists() else []


# refusals

@pytest.mark.parametrize("case", list(REFUSED))
def test_refused(builds, case):
    root, result = builds
    done = result(case)
    assert done.returncode != 0, done.stdout
    assert PREFIX in done.stderr
    for word in REFUSED[case][1]:
        assert word in done.stderr
    assert written(root / case) == []


def test_limits_accepted(builds):
    out = built(builds, "accepted")
    assert written(out) == sorted([f"gds/{name}.gds" for name in ACCEPTED] +
                                  [f"spice/{name}.spice" for name in ACCEPTED])
    for name in ACCEPTED:
        passed, lines = checks.check_cell(out / "gds" / f"{name}.gds", TECH)
        assert passed, lines


# checks on the drawn cells

@pytest.mark.parametrize("name", GROUPS)
def test_group_passes_every_check(builds, name):
    passed, lines = checks.check_cell(built(builds, "catalogue") / "gds" / f"{name}.gds", TECH)
    assert passed, lines
    assert [line.split()[2] for line in lines] == ["ring:", "centroid:", "order:", "pins:"]


@pytest.mark.parametrize("name", GROUPS)
def test_group_order_has_the_one_unit_in_the_middle(builds, name):
    layout, cell = checks.load(built(builds, "catalogue") / "gds" / f"{name}.gds")
    found = checks.units(layout, cell, TECH, checks.PAIR_GROUPS)
    parameters = CELLS[name][1]
    rows = parameters.get("rows", 1)
    columns = (parameters["units"] + 1) // rows
    half = "B" * (columns // 2)
    row = "-" + "B" * columns + "-"
    expected = [row] * (rows // 2) + ["-" + half + "A" + half + "-"] + [row] * (rows // 2)
    assert checks.grid(found, TECH.grid) == expected


@pytest.mark.parametrize("name", SINGLES)
def test_single_device_is_in_its_ring(builds, name):
    passed, lines = checks.check_cell(built(builds, "catalogue") / "gds" / f"{name}.gds", TECH)
    assert passed, lines
    assert lines == [f"pass {name} ring: closed substrate ring on GND around {CELLS[name][1]['nx']} device markers",
                     f"pass {name} devices: one npn device"]


@pytest.mark.parametrize("case", list(FAULTS))
def test_drawn_fault_fails_the_check(builds, case):
    replacement, cell, items = FAULTS[case]
    passed, lines = checks.check_cell(built(builds, case) / "out" / "gds" / f"{cell}.gds", TECH)
    assert not passed
    failed = {line.split()[2].rstrip(":") for line in lines if line.startswith("FAIL")}
    assert failed == items, lines


# the order rule by hand

@pytest.mark.parametrize("rows", [["-BBBBABBBB-"], ["-BAB-"], ["--BAB--"], ["-BBB-", "-BAB-", "-BBB-"],
                                  ["-B-", "-A-", "-B-"]])
def test_ratio_order_good(rows):
    assert checks.ratio_order_good(rows)


@pytest.mark.parametrize("rows", [
    ["-BBBABBBBB-"],                    # the one unit a slot off the middle
    ["BBBBABBBB-"], ["-BBBBABBBB"],     # an end dummy missing at either end
    ["--BAB-"], ["-BAB--"],             # unequal ends in both orders
    ["-BB-ABB-"],                       # a dummy inside
    ["-BBAABB-"], ["-BABAB-"],          # two A units
    ["-BBBB-"],                         # no A unit
    ["-BAB-", "-BBB-"],                 # an even number of rows
    ["-BBB-", "-BAB-", "-BB-"],         # rows of unequal length
    ["-BBB-", "-BBA-", "-BBB-"],        # the one unit off the middle of the middle row
    ["-BAB-", "-BBB-", "-BBB-"],        # the one unit in the top row
    ["-BBB-", "BBAB-", "-BBB-"],        # one row without its first dummy
    ["-BXABX-"],                        # a garbled letter
    [],                                 # nothing found
])
def test_ratio_order_bad(rows):
    assert not checks.ratio_order_good(rows)


@pytest.mark.parametrize("letters, expected", [("-ABBA-", False), ("-BBABB-", True), ("-AABAA-", True)])
def test_ratio_group_is_told_from_a_pair_by_its_counts(letters, expected):
    found = [checks.Unit(letter, index, 0, 1) for index, letter in enumerate(letters)]
    assert checks.ratio_group(found) == expected


# netlists against the drawing

def read_netlist(path):
    lines = path.read_text().splitlines()
    (header,) = [line.split() for line in lines if line.startswith(".subckt")]
    devices = []
    for line in lines:
        if line.startswith("X"):
            tokens = line.split()
            nodes = [token for token in tokens[1:] if "=" not in token]
            devices.append((nodes[:-1], nodes[-1], dict(token.split("=") for token in tokens if "=" in token)))
    return header[1], header[2:], devices


@pytest.mark.parametrize("name", GROUPS)
def test_group_netlist_matches_the_drawing(builds, name):
    out = built(builds, "catalogue")
    parameters = CELLS[name][1]
    subcircuit, ports, devices = read_netlist(out / "spice" / f"{name}.spice")
    assert (subcircuit, ports) == (name, ["CA", "BA", "EA", "CB", "BB", "EB", "GND"])
    assert {model for _, model, _ in devices} == {"npn13G2"}
    assert {(values["Nx"], values["le"], values["we"]) for _, _, values in devices} == {
        (str(parameters["nx"]), "0.9u", "0.07u")}
    counts = {group: sum(nodes == terminals for nodes, _, _ in devices)
              for group, terminals in [("A", ["CA", "BA", "EA", "GND"]), ("B", ["CB", "BB", "EB", "GND"]),
                                       ("-", ["GND"] * 4)]}
    assert sum(counts.values()) == len(devices)

    layout, cell = checks.load(out / "gds" / f"{name}.gds")
    found = checks.units(layout, cell, TECH, checks.PAIR_GROUPS)
    drawn = {group: sum(unit.group == group for unit in found) for group in counts}
    assert drawn == counts == {"A": 1, "B": parameters["units"], "-": 2 * parameters.get("rows", 1)}
    for unit in found:
        assert unit.area == pytest.approx(parameters["nx"] * EMITTER_AREA)
    assert set(checks.pins(layout, cell, TECH)) == set(ports)


@pytest.mark.parametrize("name", SINGLES)
def test_single_netlist_matches_the_drawing(builds, name):
    out = built(builds, "catalogue")
    nx = CELLS[name][1]["nx"]
    device = (["C", "B", "E", "GND"], "npn13G2", {"Nx": str(nx), "le": "0.9u", "we": "0.07u"})
    assert read_netlist(out / "spice" / f"{name}.spice") == (name, ["C", "B", "E", "GND"], [device])
    layout, cell = checks.load(out / "gds" / f"{name}.gds")
    found = checks.pins(layout, cell, TECH)
    assert {label: metal for label, (metal, _) in found.items()} == {
        "C": "Metal2", "B": "Metal2", "E": "Metal2", "GND": "Metal1"}
    (unit,) = checks.units(layout, cell, TECH, {"E": "A", "GND": checks.DUMMY})
    assert unit.group == "A"
    assert unit.area == pytest.approx(nx * EMITTER_AREA)


@pytest.mark.parametrize("name", GROUPS + SINGLES)
def test_committed_netlist_is_the_built_one(builds, name):
    built_text = (built(builds, "catalogue") / "spice" / f"{name}.spice").read_text()
    assert (ROOT / "cells" / f"{name}.spice").read_text() == built_text
