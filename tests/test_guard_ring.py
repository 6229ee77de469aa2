# Tests of the guard ring primitive
import klayout.db as db
import pytest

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
