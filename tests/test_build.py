# Tests of the primitive build under klayout
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import run_build
from sg13layout.catalogue import CELLS
from sg13layout.mirror import unit_counts

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = CASES / "limits.toml"
PLACE = CASES / "place_pcell.py"
REBUILD_GOOD = CASES / "rebuild_good.toml"
REBUILD_BAD = CASES / "rebuild_bad.toml"
EMPTY = "{empty}"
PREFIX = "sg13layout build: error:"

# Build arguments, and the words that the error message must hold
REFUSED = {
    "kit_nokit": (dict(cells="pair_nx1_u2", kit="nokit"), ["nokit"]),
    "kit_missing": (dict(cells="pair_nx1_u2", PDK_ROOT=EMPTY), [f"not found at {EMPTY}/ihp-sg13g2"]),
    "unknown_primitive": (dict(table=CASES / "unknown_primitive.toml"), ["cascode_nx1", "'cascode'"]),
    "unknown_parameter": (dict(table=CASES / "unknown_parameter.toml"), ["mirror_m2", "'m'"]),
    "unknown_cell": (dict(cells="pair_nx1_u2,pair_nx3_u2"), ["'pair_nx3_u2'"]),
    "table_garbled": (dict(table=CASES / "garbled.toml"), [str(CASES / "garbled.toml"), "line 2"]),
    "table_without_cells": (dict(table=CASES / "no_cells.toml"), [str(CASES / "no_cells.toml")]),
    "table_missing": (dict(table=CASES / "absent.toml"), [str(CASES / "absent.toml")]),
    "pair_nx0": (dict(table=LIMITS, cells="pair_nx0"), ["pair_nx0", "Nx", "got 0"]),
    "pair_nx11": (dict(table=LIMITS, cells="pair_nx11"), ["pair_nx11", "Nx", "got 11"]),
    "pair_odd_units": (dict(table=LIMITS, cells="pair_units3"), ["pair_units3", "units per side", "got 3"]),
    # The kit's rule npn13G2.a fixes the emitter at 0.9 um, so the pair takes no emitter length
    "pair_emitter_length": (dict(table=LIMITS, cells="pair_le1p8"), ["pair_le1p8", "'le'"]),
    "mirror_ratio0": (dict(table=LIMITS, cells="mirror_ratio0"), ["mirror_ratio0", "ratio", "got 0"]),
    "mirror_finger_under_minimum": (dict(table=LIMITS, cells="mirror_finger0p495"),
                                    ["mirror_finger0p495", "finger width 0.495"]),
    # Gate length under the kit's minimum of 0.13 um (rule Gat.a), which the kit's nmos draws anyway
    "mirror_gate_under_minimum": (dict(table=LIMITS, cells="mirror_l0p125"), ["mirror_l0p125", "0.125"]),
    "mirror_length_as_text": (dict(table=LIMITS, cells="mirror_l_text"), ["mirror_l_text", "l must be a number"]),
    "pair_current_over_straps": (dict(table=LIMITS, cells="pair_current_over_straps"),
                                 ["pair_current_over_straps", "collector strap of each device is rated 1.85 mA",
                                  "share of 2 mA"]),
    "pair_current_negative": (dict(table=LIMITS, cells="pair_current_negative"),
                              ["pair_current_negative", "current_ma must be a positive number", "-1.0"]),
    "mirror_current_negative": (dict(table=LIMITS, cells="mirror_current_negative"),
                                ["mirror_current_negative", "current_ma must be a positive number", "-1.0"]),
    "ring_under_minimum_well": (dict(table=LIMITS, cells="ring_nwell_w0p61"), ["ring_nwell_w0p61", "0.62 um"]),
    "ring_unknown_kind": (dict(table=LIMITS, cells="ring_pwell"), ["ring_pwell", "'pwell'"]),
    "ring_without_room_for_contacts": (dict(table=LIMITS, cells="ring_thin"), ["ring_thin", "ring width 0.25"]),
    "ring_height_as_text": (dict(table=LIMITS, cells="ring_height_text"), ["ring_height_text", "height must be"]),
    "ring_box_narrower_than_device": (dict(table=LIMITS, cells="ring_box_narrow"),
                                      ["ring_box_narrow", "need a box of 3.24 x 7.05 um", "got 3.235 x 7.05"]),
    "ring_box_lower_than_device": (dict(table=LIMITS, cells="ring_box_low"),
                                   ["ring_box_low", "need a box of 3.24 x 7.05 um", "got 3.24 x 7.045"]),
    "ring_device_without_length": (dict(table=LIMITS, cells="ring_device_without_length"),
                                   ["ring_device_without_length", "needs both w and l"]),
    "ring_fingers_without_device": (dict(table=LIMITS, cells="ring_fingers_without_device"),
                                    ["ring_fingers_without_device", "fingers = 2", "without a device"]),
    "ring_gate_under_minimum": (dict(table=LIMITS, cells="ring_gate_under_minimum"),
                                ["ring_gate_under_minimum", "0.125", "Gat.a1"]),
}

# Cases of tests/cases/place_pcell.py, and the words of each refusal
PCELL_REFUSED = {
    "nmos_unknown_parameter": ["nmos has no parameter 'nf'"],
    "nmos_no_gates": ["nmos drew nothing"],
    "unknown_device": ["no PCell 'mosfet'"],
}

ACCEPTED = ["pair_nx1", "pair_nx10", "mirror_finger0p5", "mirror_l0p13", "ring_nwell_w0p62", "ring_box_fits"]
PAIR_PORTS = ["CA", "BA", "EA", "CB", "BB", "EB", "GND"]
MIRROR_PORTS = ["IN", "OUT", "GND"]


@dataclass
class Build:
    out: Path
    empty: Path
    results: list
    files: list


def planned():
    """Steps of every build, each step a set of run_build arguments."""
    builds = {name: [arguments] for name, (arguments, _) in REFUSED.items()}
    for case in [*PCELL_REFUSED, "nmos_good"]:
        builds[f"place_{case}"] = [dict(script=PLACE, cells=case)]
    builds["limits_accepted"] = [dict(table=LIMITS, cells=",".join(ACCEPTED))]
    builds["good_then_bad"] = [dict(table=CASES / "good_then_bad.toml")]
    builds["rebuild_refused_parameter"] = [dict(table=REBUILD_GOOD), dict(table=REBUILD_BAD)]
    builds["rebuild_unknown_cell"] = [dict(table=REBUILD_GOOD),
                                      dict(table=REBUILD_GOOD, cells="pair_rebuilt,pair_nosuch")]
    builds["garbled_table_after_catalogue"] = [dict(cells="pair_nx1_u2"), dict(table=CASES / "garbled.toml")]
    return builds


def resolve(value, empty):
    return value.replace(EMPTY, str(empty)) if isinstance(value, str) else value


def written(out):
    if not out.exists():
        return []
    return sorted(path.relative_to(out).as_posix() for path in out.rglob("*") if path.is_file())


def build(folder, steps):
    out = folder / "out"
    empty = folder / "empty"
    empty.mkdir()
    results, files = [], []
    for step in steps:
        arguments = {key: resolve(value, empty) for key, value in step.items()}
        results.append(run_build(out, **arguments))
        files.append(written(out))
    return Build(out, empty, results, files)


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Every build of this file, started together since each klayout start takes seconds."""
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as executor:
        futures = {name: executor.submit(build, tmp_path_factory.mktemp(name), steps)
                   for name, steps in planned().items()}
        yield lambda name: futures[name].result()


# refusals

@pytest.mark.parametrize("case", list(REFUSED))
def test_refused(builds, case):
    done = builds(case)
    (result,) = done.results
    assert result.returncode != 0, result.stdout
    assert PREFIX in result.stderr
    for word in REFUSED[case][1]:
        assert resolve(word, done.empty) in result.stderr
    assert done.files == [[]]


@pytest.mark.parametrize("case", list(PCELL_REFUSED))
def test_pcell_refused(builds, case):
    (result,) = builds(f"place_{case}").results
    assert result.returncode != 0, result.stdout
    assert "place_pcell: error:" in result.stderr
    for word in PCELL_REFUSED[case]:
        assert word in result.stderr


def test_pcell_script_places_good_nmos(builds):
    (result,) = builds("place_nmos_good").results
    assert result.returncode == 0, result.stderr
    assert "placed nmos" in result.stdout


def test_limits_accepted(builds):
    done = builds("limits_accepted")
    (result,) = done.results
    assert result.returncode == 0, result.stderr
    expected = [f"gds/{name}.gds" for name in ACCEPTED] + [f"spice/{name}.spice" for name in ACCEPTED]
    assert done.files == [sorted(expected)]


# nothing half-written

def test_good_then_bad_leaves_nothing(builds):
    done = builds("good_then_bad")
    (result,) = done.results
    assert result.returncode != 0
    assert "built pair_good" in result.stdout
    assert "pair_bad" in result.stderr
    assert done.files == [[]]


@pytest.mark.parametrize("case", ["rebuild_refused_parameter", "rebuild_unknown_cell"])
def test_failed_rebuild_removes_old_files(builds, case):
    done = builds(case)
    first, second = done.results
    assert first.returncode == 0, first.stderr
    assert done.files[0] == ["gds/pair_rebuilt.gds", "spice/pair_rebuilt.spice"]
    assert second.returncode != 0
    assert PREFIX in second.stderr
    assert done.files[1] == []


def test_unreadable_table_leaves_other_builds_alone(builds):
    done = builds("garbled_table_after_catalogue")
    first, second = done.results
    assert first.returncode == 0, first.stderr
    assert second.returncode != 0
    assert PREFIX in second.stderr
    assert done.files[1] == done.files[0] == ["gds/pair_nx1_u2.gds", "spice/pair_nx1_u2.spice"]


def test_table_build_names_its_table(builds):
    done = builds("limits_accepted")
    header = (done.out / "spice" / f"{ACCEPTED[0]}.spice").read_text().splitlines()[0]
    assert str(LIMITS) in header


# netlists

def read_netlist(path):
    """Subcircuit name, ports, and the nodes and parameters of each device."""
    lines = path.read_text().splitlines()
    (header,) = [line.split() for line in lines if line.lower().startswith(".subckt")]
    devices = []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        tokens = line.split()
        positional = [token for token in tokens if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        devices.append((positional[1:-1], positional[-1], parameters))
    return header[1], header[2:], devices


def cells_of(kind):
    return [name for name, (primitive, _) in CELLS.items() if primitive == kind]


def test_netlists_carry_no_m(built):
    paths = sorted((built / "spice").glob("*.spice"))
    assert [path.stem for path in paths] == sorted(CELLS)
    for path in paths:
        for line in path.read_text().splitlines():
            assert not re.search(r"(?:^|\s)m\s*=", line, re.IGNORECASE), f"{path.name}: {line}"


@pytest.mark.parametrize("name", cells_of("pair"))
def test_pair_netlist(built, name):
    units = CELLS[name][1]["units"]
    subcircuit, ports, devices = read_netlist(built / "spice" / f"{name}.spice")
    assert subcircuit == name
    assert ports == PAIR_PORTS
    assert len(devices) == 2 * units + 2
    nodes = [device[0] for device in devices]
    assert nodes.count(["CA", "BA", "EA", "GND"]) == units
    assert nodes.count(["CB", "BB", "EB", "GND"]) == units
    assert nodes.count(["GND"] * 4) == 2
    assert {model for _, model, _ in devices} == {"npn13G2"}
    assert {parameters["le"] for _, _, parameters in devices} == {"0.9u"}


@pytest.mark.parametrize("name", cells_of("mirror"))
def test_mirror_netlist(built, name):
    parameters = CELLS[name][1]
    ratio, dummies = parameters["ratio"], parameters["dummies"]
    subcircuit, ports, devices = read_netlist(built / "spice" / f"{name}.spice")
    assert subcircuit == name
    assert ports == MIRROR_PORTS
    nodes = [device[0] for device in devices]
    count_in = nodes.count(["IN", "IN", "GND", "GND"])
    count_out = nodes.count(["OUT", "IN", "GND", "GND"])
    assert (count_in, count_out) == unit_counts(ratio)
    assert count_out == ratio * count_in
    assert nodes.count(["GND"] * 4) == 2 * dummies
    assert len(devices) == count_in + count_out + 2 * dummies
    assert {model for _, model, _ in devices} == {"sg13_lv_nmos"}


@pytest.mark.parametrize("name", cells_of("guard_ring"))
def test_ring_netlist_has_the_device_on_the_ring(built, name):
    parameters = CELLS[name][1]
    net, model = {"substrate": ("GND", "sg13_lv_nmos"), "nwell": ("VCC", "sg13_lv_pmos")}[parameters["kind"]]
    sizes = {"w": f"{parameters['w']:g}u", "l": f"{parameters['l']:g}u", "ng": str(parameters.get("fingers", 1))}
    devices = [(["D", "G", "S", net], model, sizes)]
    assert read_netlist(built / "spice" / f"{name}.spice") == (name, ["D", "G", "S", net], devices)


def test_empty_ring_netlist(builds):
    done = builds("limits_accepted")
    assert read_netlist(done.out / "spice" / "ring_nwell_w0p62.spice") == ("ring_nwell_w0p62", ["VCC"], [])
