# Tests of the guard ring primitive
import re

import klayout.db as db
import pytest

from conftest import run_build
from sg13layout.guard_ring import RingError, guard_ring
from sg13layout.tech import Tech

TECH = Tech()


@pytest.mark.parametrize("arguments, words", [
    (dict(kind="substrate", w=2.0), ["needs both w and l", "l = None"]),
    (dict(kind="substrate", l=0.5), ["needs both w and l", "w = None"]),
    (dict(kind="nwell", fingers=3), ["fingers = 3", "without a device"]),
    (dict(kind="nwell", w=2.0, l=0.125), ["0.125 um", "Gat.a1"]),
    (dict(kind="nwell", w=2.0, l=0.1325), ["l = 0.1325 um is off the kit's 0.005 um grid"]),
    (dict(kind="substrate", w=2.0025, l=0.5), ["w = 2.0025 um is off the kit's 0.005 um grid"]),
    (dict(kind="substrate", w=0.99, l=0.5, fingers=2), ["finger width 0.495"]),
    (dict(kind="substrate", w=2.0, l=0.5, fingers=0), ["fingers must be a whole number", "got 0"]),
    (dict(kind="substrate", w="2u", l=0.5), ["w must be a number", "'2u'"]),
    (dict(kind="pwell", w=2.0, l=0.5), ["'pwell'"]),
])
def test_refused(arguments, words):
    layout = db.Layout()
    with pytest.raises(RingError) as raised:
        guard_ring(layout, TECH, "ring_test", width=5.0, height=8.0, **arguments)
    message = str(raised.value)
    assert message.startswith("ring_test: ")
    for word in words:
        assert word in message
    assert layout.cells() == 0


def contacts(path):
    layout = db.Layout()
    layout.read(str(path))
    found = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*TECH.layer("Cont"))))
    # A region on a layout's layer is read lazily, so it is copied before the layout goes
    return found.dup().merged()


@pytest.mark.parametrize("name, space", [("ring_substrate_w10_h10", "Cnt_b"), ("ring_substrate_w10_h10_r2", "Cnt_b1")])
def test_contact_space_follows_the_rows_across_the_ring(empty_rings, name, space):
    # Up to four rows keep the plain space (rule Cnt.b), five need the array space (rule Cnt.b1)
    found = contacts(empty_rings / "gds" / f"{name}.gds")
    wanted = TECH.dbu(TECH.rule(space))
    assert found.space_check(wanted).is_empty()
    assert not found.space_check(wanted + TECH.dbu(TECH.grid)).is_empty()


@pytest.mark.parametrize("arguments, words", [
    (dict(kind="substrate", width=5.0, w=2.0, l=0.5), ["give both width and height", "height = None"]),
    (dict(kind="nwell", height=8.0, w=2.0, l=0.5), ["give both width and height", "width = None"]),
    (dict(kind="substrate"), ["a bare ring needs its box's width and height"]),
])
def test_box_refused(arguments, words):
    layout = db.Layout()
    with pytest.raises(RingError) as raised:
        guard_ring(layout, TECH, "ring_test", **arguments)
    for word in words:
        assert word in str(raised.value)
    assert layout.cells() == 0


def flat_shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {(info.layer, info.datatype): db.Region(top.begin_shapes_rec(index)).merged()
            for index, info in zip(layout.layer_indexes(), layout.layer_infos())}


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_box_left_out_is_the_least_the_device_needs(tmp_path, kind):
    """A device's ring with no box is the ring around the least box, on the grid, that the build accepts."""
    device = f'kind = "{kind}"\nw = 2.0\nl = 0.5\n'
    table = tmp_path / "small.toml"
    table.write_text(f'[cells.ring_small]\nprimitive = "guard_ring"\n{device}width = 1.0\nheight = 1.0\n')
    refused = run_build(tmp_path / "small", table=table)
    assert refused.returncode != 0
    needed = re.search(r"need a box of ([0-9.]+) x ([0-9.]+) um", refused.stderr)
    assert needed, refused.stderr
    width, height = (2 * TECH.snap(float(value) / 2) for value in needed.groups())

    table = tmp_path / "rings.toml"
    table.write_text(f'[cells.ring_auto]\nprimitive = "guard_ring"\n{device}\n'
                     f'[cells.ring_boxed]\nprimitive = "guard_ring"\n{device}width = {width}\nheight = {height}\n')
    result = run_build(tmp_path / "rings", table=table)
    assert result.returncode == 0, result.stderr
    auto, boxed = (flat_shapes(tmp_path / "rings" / "gds" / f"{name}.gds") for name in ("ring_auto", "ring_boxed"))
    assert set(auto) == set(boxed)
    for layer in auto:
        assert (auto[layer] ^ boxed[layer]).is_empty(), layer

    # One grid step less on each side is refused
    table = tmp_path / "tight.toml"
    tight = width - 2 * TECH.grid
    table.write_text(f'[cells.ring_tight]\nprimitive = "guard_ring"\n{device}width = {tight:.4f}\nheight = {height}\n')
    assert run_build(tmp_path / "tight", table=table).returncode != 0
