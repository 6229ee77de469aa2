"""A primitive's subcircuit from its kind and parameters, without drawing it."""

import inspect

from . import capacitor_array, group_mirror, guard_ring, mirror, mos_pair, npn_group, pair, resistor_array

NETLISTS = {
    "pair": pair.netlist,
    "mirror": mirror.netlist,
    "resistor_array": resistor_array.netlist,
    "capacitor_array": capacitor_array.netlist,
    "guard_ring": guard_ring.netlist,
    "group_mirror": group_mirror.netlist,
    "ratio_group": npn_group.netlist,
    "guarded_npn": npn_group.single_netlist,
    "mos_pair": mos_pair.netlist,
    "guarded_capacitor": capacitor_array.single_netlist,
}
# Parameters that size the drawing only: the ring's box and the buses' current
DRAWING_ONLY = {"guard_ring": {"width", "height", "ring_width"}, "pair": {"current_ma"}, "mirror": {"current_ma"},
                "group_mirror": {"current_ma"}}


class SubcircuitError(ValueError):
    pass


def subcircuit(name, kind, parameters):
    """The subcircuit that the build writes for a cell of this kind and these parameters."""
    if kind not in NETLISTS:
        raise SubcircuitError(f"{name}: no netlist for primitive '{kind}' (known: {', '.join(sorted(NETLISTS))})")
    function = NETLISTS[kind]
    accepted = set(list(inspect.signature(function).parameters)[1:]) - {"tech"}
    ignored = DRAWING_ONLY.get(kind, set())
    unknown = set(parameters) - accepted - ignored
    if unknown:
        raise SubcircuitError(f"{name}: primitive {kind} has no parameter {', '.join(sorted(unknown))}")
    return function(name, **{key: value for key, value in parameters.items() if key in accepted})
