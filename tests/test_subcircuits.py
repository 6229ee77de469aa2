# A primitive's subcircuit without its drawing, against the committed cells
import pytest

from conftest import ROOT
from sg13layout import build
from sg13layout.catalogue import CELLS
from sg13layout.subcircuits import NETLISTS, SubcircuitError, subcircuit

DRAWN = [name for name, (kind, _) in CELLS.items() if kind in NETLISTS]


@pytest.mark.parametrize("name", DRAWN)
def test_subcircuit_equals_the_built_cell(name):
    kind, parameters = CELLS[name]
    text = subcircuit(name, kind, parameters).text(build.HEADER.format(source="sg13layout.catalogue"))
    assert text == (ROOT / "cells" / f"{name}.spice").read_text()


def test_every_leaf_primitive_has_a_netlist():
    # The gm stage is routed from other primitives and has no netlist of its own
    assert set(NETLISTS) == set(build.PRIMITIVES) - {"gm_stage"}


def test_unknown_kind_fails():
    with pytest.raises(SubcircuitError, match="no netlist for primitive 'nokit'"):
        subcircuit("cell", "nokit", {})


def test_unknown_parameter_fails():
    with pytest.raises(SubcircuitError, match="has no parameter colour"):
        subcircuit("cell", "pair", {"nx": 1, "units": 2, "colour": 1})


def test_drawing_only_parameters_leave_the_netlist_alone():
    plain = subcircuit("cell", "guard_ring", {"kind": "substrate", "w": 2.0, "l": 0.5})
    boxed = subcircuit("cell", "guard_ring", {"kind": "substrate", "width": 4.0, "height": 8.0, "w": 2.0, "l": 0.5})
    assert plain.text() == boxed.text()


def test_a_bad_value_fails_in_the_primitive():
    with pytest.raises(ValueError, match="Nx"):
        subcircuit("cell", "pair", {"nx": 0, "units": 2})
