"""The amplifier's cells: each device group as a primitive of sg13layout, sized from opamp.sizing."""

from sg13layout.catalogue import CELLS as CATALOGUE
from sg13layout.subcircuits import subcircuit

from . import sizing

PREFIX = "miller_opamp_"


def _pair(stage, current_ma=None):
    parameters = {"nx": stage.nx, "units": stage.units}
    if current_ma is not None:
        parameters["current_ma"] = current_ma
    return "pair", parameters


def _resistors(segments, w, l, joining="series"):
    parameters = {"segments": list(segments), "w": w, "l": l}
    if joining != "series":
        parameters["joining"] = joining
    return "resistor_array", parameters


def _two(resistor):
    return _resistors([resistor.segments] * 2, resistor.w, resistor.l, resistor.joining)


def _tail(net):
    return "mirror", {"ratio": sizing.ratio(sizing.TAILS[net]), "fingers": sizing.BIAS_FINGERS, "w": sizing.BIAS_W,
                      "l": sizing.BIAS_L, "dummies": 1, "current_ma": sizing.LARGEST_MA[net]}


def _switch(w, l, fingers=1):
    parameters = {"kind": "substrate", "w": w, "l": l}
    if fingers != 1:
        parameters["fingers"] = fingers
    return "guard_ring", parameters


def roles():
    """Each device group of the amplifier with its primitive and parameters, signal path first."""
    sinks = sizing.ratio(sizing.FOLLOWER.tail_ma)
    reference_outputs = {"STACK": 1, "GATE": sizing.REFERENCE_OUTPUT_UNITS, "DETECT_TAIL": 1, "THRESHOLD": 1}
    segments, detector, enable = sizing.REFERENCE_SEGMENTS, sizing.DETECTOR_SEGMENTS, sizing.ENABLE_SEGMENTS
    return {
        "gm1": _pair(sizing.GM1),
        "gm2": _pair(sizing.GM2),
        "follower": _pair(sizing.FOLLOWER),
        "gm3": _pair(sizing.GM3, round(sizing.LARGEST_MA["E3"] / 2, 6)),
        "load1": _two(sizing.LOAD1),
        "shunt": _two(sizing.SHUNT),
        "load2": _two(sizing.LOAD2),
        "load3": _two(sizing.LOAD3),
        "feedback": _two(sizing.FEEDBACK),
        "input": _two(sizing.INPUT),
        "padding": _two(sizing.PADDING),
        "zero": _two(sizing.ZERO),
        "cint": ("capacitor_array", {"unit": sizing.CINT.unit, "units": sizing.CINT.units, "rows": sizing.CINT.rows}),
        "tail_e1": _tail("E1"),
        "tail_e2": _tail("E2"),
        # One diode unit for each follower tail, so the gate line keeps a diode a tail
        "sinks": ("group_mirror", {"kind": "nmos", "diodes": {"DIODE": 2}, "outputs": {"B3P": sinks, "B3N": sinks},
                                   "w": sizing.BIAS_W, "l": sizing.BIAS_L, "fingers": sizing.BIAS_FINGERS,
                                   "current_ma": sizing.LARGEST_MA["B3P"] + sizing.LARGEST_MA["B3N"]}),
        # 59 units have no centred order in two rows, so each finger is a device of its own
        "tail_e3": ("group_mirror", {"kind": "nmos", "diodes": {"DIODE": 1}, "outputs": {"E3": sizing.ratio(
                        sizing.GM3.tail_ma)}, "w": sizing.BIAS_W, "l": sizing.BIAS_L, "fingers": sizing.BIAS_FINGERS,
                        "rows": 2, "split": True, "current_ma": sizing.LARGEST_MA["E3"]}),
        "reference_mirror": ("group_mirror", {"kind": "pmos", "diodes": {"PGATE": 1}, "outputs": reference_outputs,
                                              "w": sizing.REFERENCE_PMOS_W, "l": sizing.REFERENCE_PMOS_L,
                                              "fingers": sizing.REFERENCE_PMOS_FINGERS, "rows": 2, "split": True}),
        "delta": ("ratio_group", {"nx": 1, "units": sizing.DELTA_UNITS, "rows": 3}),
        "diode": ("guarded_npn", {"nx": 1}),
        "reference": _resistors([segments["delta"], segments["vbe"], segments["collector"]], sizing.REFERENCE_W,
                                sizing.REFERENCE_L),
        "kick": _switch(sizing.KICK_W, sizing.KICK_L),
        "kick_sense": _switch(sizing.KICK_SENSE_W, sizing.KICK_SENSE_L),
        "kick_cap": ("guarded_capacitor", {"unit": sizing.KICK_CAP}),
        "comparator": ("mos_pair", {"kind": "pmos", "w": sizing.COMPARATOR_W, "l": sizing.COMPARATOR_L,
                                    "fingers": sizing.COMPARATOR_FINGERS, "units": 1, "split": True}),
        "filter_cap": ("guarded_capacitor", {"unit": sizing.FILTER_CAP}),
        "detector": _resistors([detector["threshold"], detector["load"], detector["hysteresis"]], sizing.DETECTOR_W,
                               sizing.DETECTOR_L),
        "logic": _switch(sizing.LOGIC_W, sizing.LOGIC_L),
        "hold_cap": ("guarded_capacitor", {"unit": sizing.HOLD_CAP}),
        "switch": _switch(sizing.SWITCH_W, sizing.SWITCH_L),
        "clamp_sense": _switch(sizing.CLAMP_SENSE_W, sizing.CLAMP_SENSE_L),
        "clamp_cap": ("guarded_capacitor", {"unit": sizing.CLAMP_CAP}),
        "clamp_gm1": _switch(sizing.COLLECTOR_SWITCH_W["gm1"], sizing.SWITCH_L),
        "clamp_gm3": _switch(sizing.COLLECTOR_SWITCH_W["gm3"], sizing.SWITCH_L),
        "enable": _resistors([enable["diodes"], enable["hold"], enable["release"], enable["kick"], enable["clamp"]],
                             sizing.ENABLE_W, sizing.ENABLE_L),
    }


def _same(kind, parameters, entry):
    """The same primitive and parameters, dictionaries in the same order, so the same ports."""
    return entry[0] == kind and list(entry[1].items()) == list(parameters.items())


def cells(catalogue=CATALOGUE):
    """Each role's cell name, kind and parameters: the library's cell where one is the same, else our own,
    which the roles after it of the same parameters share."""
    found, known = {}, dict(catalogue)
    for role, (kind, parameters) in roles().items():
        name = next((name for name, entry in known.items() if _same(kind, parameters, entry)), PREFIX + role)
        known.setdefault(name, (kind, parameters))
        found[role] = (name, kind, parameters)
    return found


def own(catalogue=CATALOGUE):
    """The cells that the library's catalogue does not hold, one entry a name."""
    table = {}
    for name, kind, parameters in cells(catalogue).values():
        if name not in catalogue:
            table.setdefault(name, (kind, parameters))
    return table


def subcircuits(catalogue=CATALOGUE):
    """Each role's subcircuit, under its cell's name; roles of one cell share one subcircuit."""
    made, found = {}, {}
    for role, (name, kind, parameters) in cells(catalogue).items():
        if name not in made:
            made[name] = subcircuit(name, kind, parameters)
        found[role] = made[name]
    return found


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + " }"
    return repr(value)


def table_text(header, catalogue=CATALOGUE):
    """The build's cell table of our own cells, in TOML."""
    lines = [f"# {header}"]
    for name, (kind, parameters) in own(catalogue).items():
        lines += ["", f"[cells.{name}]", f'primitive = "{kind}"']
        lines += [f"{key} = {_value(value)}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"
