# Tests of the amplifier's schematic and VCE net list writer
import re
import tomllib

import pytest

from conftest import ROOT
from opamp import cells, schematic, sizing
from sg13layout.build import HEADER
from sg13layout.catalogue import CELLS as CATALOGUE

CELLS = ROOT / "cells" / "opamp"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("opamp")
    schematic.write(folder)
    return folder


def model(fields):
    """The model or subcircuit of an element line, the last field that is not a parameter."""
    return [field for field in fields if "=" not in field][-1]


def subcircuits(text):
    """Ports and element lines of every subcircuit of a netlist, by name."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1]
            found[current] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            current = None
        else:
            found[current][1].append(fields)
    return found


def npn_count(circuits, name):
    total = 0
    for fields in circuits[name][1]:
        child = model(fields)
        if child == "npn13G2":
            total += 1
        elif child in circuits:
            total += npn_count(circuits, child)
    return total


def listed_pairs(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def bench_vicm(path):
    (value,) = re.findall(r"^Vcm\s+cm\s+0\s+(?:dc\s+)?(\S+)\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE)
    return float(value)


# VCE list

def test_one_vce_line_per_npn(written):
    circuits = subcircuits((written / "miller_opamp.spice").read_text())
    count = npn_count(circuits, schematic.NAME)
    assert count > 0
    assert len(listed_pairs(written / "miller_opamp.vce")) == count
    assert len(schematic.npn_nets(schematic.build())) == count


def test_vce_nets_are_nets_of_the_block(written):
    circuits = subcircuits((written / "miller_opamp.spice").read_text())
    ports, lines = circuits[schematic.NAME]
    nets = set(ports)
    for fields in lines:
        nets.update(fields[1:fields.index(model(fields))])
    for collector, emitter in listed_pairs(written / "miller_opamp.vce"):
        assert collector in nets
        assert emitter in nets


# written files

@pytest.mark.parametrize("name", ["miller_opamp.spice", "miller_opamp.vce", "cells.toml"])
def test_written_file_equals_committed(written, name):
    assert (written / name).read_text() == (CELLS / name).read_text()


def test_no_multiplier(written):
    for name in ("miller_opamp.spice", "miller_opamp.vce"):
        for line in (written / name).read_text().splitlines():
            assert not re.search(r"(^|\s)m\s*=", line, re.IGNORECASE), line


def test_ports(written):
    ports = ["INP", "INN", "OUTP", "OUTN", "VCC", "GND"]
    assert schematic.build().ports == ports
    assert subcircuits((written / "miller_opamp.spice").read_text())[schematic.NAME][0] == ports


def test_feedback_joins_collector_to_base(written):
    circuits = subcircuits((written / "miller_opamp.spice").read_text())
    child = cells.cells()["feedback"][0]
    (instance,) = [fields for fields in circuits[schematic.NAME][1] if model(fields) == child]
    ports, devices = circuits[child]
    nodes = dict(zip(ports, instance[1:-1]))

    # Each rppd joins its first two terminals; the third is the substrate
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for fields in devices:
        assert model(fields) == "rppd"
        parent[root(fields[1])] = root(fields[2])

    groups = {}
    for port, net in nodes.items():
        groups.setdefault(root(port), set()).add(net)
    assert sorted(map(sorted, groups.values())) == [["COLN", "FBN"], ["COLP", "FBP"], ["GND"]]


# The block's cells

def signed_off():
    return tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]


def test_no_device_stands_flat_at_the_top(written):
    circuits = subcircuits((written / "miller_opamp.spice").read_text())
    _, lines = circuits[schematic.NAME]
    assert lines
    for fields in lines:
        assert fields[0].startswith("X") and model(fields) in circuits, fields


def test_every_cell_instanced_is_a_signed_off_cell(written):
    """The schematic's subcircuits are the signed-off cells' own, text for text, dummies included."""
    text = (written / "miller_opamp.spice").read_text()
    circuits = subcircuits(text)
    children = {model(fields) for fields in circuits[schematic.NAME][1]}
    listed = signed_off()
    for child in children:
        assert child in listed, child
        committed = (ROOT / "cells" / f"{child}.spice").read_text()
        body = committed.split("\n", 1)[1]
        assert body.startswith(f".subckt {child} ") and body in text, child
    assert children == {name for name, _, _ in cells.cells().values()}


def test_own_cells_are_listed_and_not_in_the_library():
    table = tomllib.loads((CELLS / "cells.toml").read_text())["cells"]
    assert list(table) == list(cells.own())
    assert set(table) <= set(signed_off())
    assert not set(table) & set(CATALOGUE)
    for name, (kind, parameters) in cells.own().items():
        assert table[name] == {"primitive": kind, **parameters}


def test_a_role_takes_the_library_cell_of_its_parameters():
    catalogue = {"pair_nx1_u2": ("pair", {"nx": 1, "units": 2})}
    found = cells.cells(catalogue)
    assert found["gm2"][0] == found["follower"][0] == "pair_nx1_u2"
    assert found["gm1"][0] == "miller_opamp_gm1"
    # Parameters in another order would give the subcircuit other ports, so they make a cell of our own
    reordered = {"pair_nx1_u2": ("pair", {"units": 2, "nx": 1})}
    assert cells.cells(reordered)["gm2"][0] == "miller_opamp_gm2"


def test_roles_of_one_size_share_a_cell():
    found = cells.cells({})
    assert found["follower"][0] == "miller_opamp_gm2"
    assert found["clamp_cap"][0] == found["hold_cap"][0] == "miller_opamp_hold_cap"
    assert len(cells.own({})) == len({name for name, _, _ in found.values()})


def test_own_cells_build_to_the_committed_subcircuits():
    """Each role's subcircuit as the build writes it, against the committed cell."""
    for name, (kind, parameters) in cells.own().items():
        text = cells.subcircuit(name, kind, parameters).text(HEADER.format(source="cells/opamp/cells.toml"))
        assert text == (ROOT / "cells" / f"{name}.spice").read_text(), name


# sizing

def test_ratio_counts_bias_units():
    assert sizing.ratio(3.0) == 12
    assert all(sizing.ratio(tail) * sizing.BIAS_UNIT_MA == pytest.approx(tail) for tail in sizing.TAILS.values())


@pytest.mark.parametrize("tail_ma", [1.1, 0.3, 12.1])
def test_ratio_refuses_part_of_a_unit(tail_ma):
    with pytest.raises(ValueError, match="whole number"):
        sizing.ratio(tail_ma)


@pytest.mark.parametrize("tail_ma", [0.25, 13.75])
def test_ratio_refuses_an_odd_count(tail_ma):
    with pytest.raises(ValueError, match="odd count"):
        sizing.ratio(tail_ma)


def test_benches_share_the_common_mode_voltage():
    for deck in ("op.sp", "ac.sp", "twotone.sp", "twotone_1ghz.sp", "noise.sp", "sparam.sp"):
        assert bench_vicm(ROOT / "benches" / deck) == sizing.VICM, deck
    # The loop command takes the sizing's value unless sign-off's configuration gives another
    benches = tomllib.loads((ROOT / "signoff" / "miller_opamp.toml").read_text())["bench"]
    (loop,) = [bench for bench in benches if bench["name"] == "loop"]
    assert all(float(value) == sizing.VICM for value in re.findall(r"--vicm[ =](\S+)", loop["command"]))
