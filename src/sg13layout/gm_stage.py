"""Degenerated differential gm stage: npn13G2 pair, rppd degeneration and loads, NMOS tail, routed."""

import klayout.db as db

from .geometry import Drawing, Pin
from .mirror import mirror
from .netlist import Primitive, Subcircuit
from .pair import pair
from .ratings import Ratings, current_class
from .resistor_array import resistor_array
from .router import Router

PORTS = ["INP", "INN", "OUTP", "OUTN", "VCC", "BIAS", "GND"]
GAP = 2.0
MARGIN = 8.0
PORT_LENGTH = 1.0
# The rppd reference gives 21.5 % more current at fast_cold_high, which sets the classes
FAST_FACTOR = 1.215
# Gain-path legs reported pin to pin: base to port, collector to load, load to port, emitter to degeneration
LEGS = [("INP", "BA", "INP"), ("INN", "BB", "INN"), ("OUTP", "CA", "A1"), ("OUTN", "CB", "B1"),
        ("OUTP", "A1", "OUTP"), ("OUTN", "B1", "OUTN"), ("EP", "EA", "A1"), ("EN", "EB", "B1")]


class GmStageError(ValueError):
    pass


def _moved(pins, vector):
    return {pin.name: pin.moved(vector) for pin in pins}


def _mirrored(box):
    return db.DBox(box.left, -box.top, box.right, -box.bottom)


def gm_stage(layout, tech, name, nx, units, degeneration, load, tail_ratio, tail_w, tail_l,
             tail_fingers, bias_ma):
    """degeneration and load are [segments per side, w, l] of a two-resistor series array."""
    for label, value in (("degeneration", degeneration), ("load", load)):
        if not isinstance(value, (list, tuple)) or len(value) != 3:
            raise GmStageError(f"{name}: {label} must be [segments, w, l], got {value!r}")
    if isinstance(bias_ma, bool) or not isinstance(bias_ma, (int, float)) or bias_ma <= 0:
        raise GmStageError(f"{name}: bias_ma must be a positive number of mA, got {bias_ma!r}")
    if isinstance(tail_ratio, bool) or not isinstance(tail_ratio, int) or tail_ratio < 1:
        raise GmStageError(f"{name}: tail_ratio must be a whole number of at least 1, got {tail_ratio!r}")

    side_ma = bias_ma * tail_ratio / 2 * FAST_FACTOR
    parts = {
        "pair": pair(layout, tech, f"{name}_pair", nx, units, current_ma=side_ma),
        "load": resistor_array(layout, tech, f"{name}_load", [load[0]] * 2, load[1], load[2]),
        "degeneration": resistor_array(layout, tech, f"{name}_degeneration", [degeneration[0]] * 2,
                                       degeneration[1], degeneration[2]),
        "tail": mirror(layout, tech, f"{name}_tail", tail_ratio, tail_fingers, tail_w, tail_l,
                       dummies=1, current_ma=bias_ma * tail_ratio * FAST_FACTOR),
    }
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)

    # Along the axis: pair, loads, degeneration, tail; the tail's output bus sits on the axis
    pins = {}
    cursor = 0.0
    for key, part in parts.items():
        box = part.cell.dbbox()
        shift_y = 0.0
        if key == "tail":
            (out,) = [pin for pin in part.pins if pin.name == "OUT"]
            shift_y = -out.box.center().y
        vector = db.DVector(tech.snap(cursor - box.left), tech.snap(shift_y))
        cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(vector)))
        pins[key] = _moved(part.pins, vector)
        cursor = box.right + vector.x + GAP

    contents = cell.dbbox()
    area = contents.enlarged(MARGIN, MARGIN)
    area = db.DBox(area.left, -max(area.top, -area.bottom), area.right, max(area.top, -area.bottom))
    ratings = Ratings()
    tail_ma = 2 * side_ma
    bias_fast = bias_ma * FAST_FACTOR

    def port(net, x_edge, y, current):
        """A Metal3 port left or right of the primitives, inside the routing area."""
        width = max(current_class(current, ratings, tech).widths["Metal3"], PORT_LENGTH)
        x0 = tech.snap(contents.left - MARGIN / 2 - PORT_LENGTH) if x_edge < 0 else tech.snap(contents.right + MARGIN / 2)
        box = db.DBox(x0, tech.snap(y - width / 2, up=False), x0 + PORT_LENGTH, tech.snap(y + width / 2))
        return Pin(net, "Metal3", box)

    def bottom_port(net, x, current):
        """A Metal4 port below the primitives, inside the routing area."""
        width = max(current_class(current, ratings, tech).widths["Metal4"], PORT_LENGTH)
        bottom = tech.snap(area.bottom + MARGIN / 2 - PORT_LENGTH, up=False)
        box = db.DBox(tech.snap(x - width / 2, up=False), bottom, tech.snap(x + width / 2), bottom + PORT_LENGTH)
        return Pin(net, "Metal4", box)

    base_y = pins["pair"]["BA"].box.center().y
    collector_y = pins["pair"]["CA"].box.center().y
    ports = {
        "INP": port("INP", -1, base_y, 0.0),
        "INN": port("INN", -1, -base_y, 0.0),
        "OUTP": port("OUTP", 1, collector_y, side_ma),
        "OUTN": port("OUTN", 1, -collector_y, side_ma),
        "BIAS": bottom_port("BIAS", pins["tail"]["IN"].box.center().x, bias_fast),
    }
    ports["INN"] = Pin("INN", "Metal3", _mirrored(ports["INP"].box))
    ports["OUTN"] = Pin("OUTN", "Metal3", _mirrored(ports["OUTP"].box))

    router = Router(tech, ratings, area)
    router.add_obstacles(layout, cell)
    pair_pins, load_pins, degeneration_pins = pins["pair"], pins["load"], pins["degeneration"]
    router.add_differential("EP", [pair_pins["EA"], degeneration_pins["A1"]],
                            "EN", [pair_pins["EB"], degeneration_pins["B1"]], side_ma)
    router.add_differential("OUTP", [pair_pins["CA"], load_pins["A1"], ports["OUTP"]],
                            "OUTN", [pair_pins["CB"], load_pins["B1"], ports["OUTN"]], side_ma)
    router.add_differential("INP", [pair_pins["BA"], ports["INP"]],
                            "INN", [pair_pins["BB"], ports["INN"]], 0.0)
    router.add_symmetric("TAIL", [degeneration_pins["A2"], degeneration_pins["B2"], pins["tail"]["OUT"]], tail_ma)
    # Supplies on TopMetal2: VCC on the axis, GND below the cells and clear of every stack, with the rings
    # joined to GND on the grid
    rings = [pins[key]["GND"] for key in ("pair", "load", "degeneration")]
    router.add_supply("VCC", [load_pins["A2"], load_pins["B2"]], tail_ma, "TopMetal2", 0.0)
    router.add_net("BIAS", [pins["tail"]["IN"], ports["BIAS"]], bias_fast)
    router.add_supply("GND", [pins["tail"]["GND"]], tail_ma + bias_fast, "TopMetal2",
                      tech.snap(contents.bottom - MARGIN / 2), ties=rings)
    router.route()
    router.draw(layout, cell)
    ports["VCC"], ports["GND"] = router.strap("VCC"), router.strap("GND")

    # The router reaches a port at one grid node, so the whole port box is drawn as metal too
    for net in PORTS:
        drawing.box(ports[net].layer, ports[net].box)
        drawing.pin(net, ports[net].layer, ports[net].box)

    subcircuit = Subcircuit(name, PORTS)
    subcircuit.instance("PAIR", ["OUTP", "INP", "EP", "OUTN", "INN", "EN", "GND"], parts["pair"].subcircuit)
    subcircuit.instance("LOAD", ["OUTP", "VCC", "OUTN", "VCC", "GND"], parts["load"].subcircuit)
    subcircuit.instance("DEGENERATION", ["EP", "TAIL", "EN", "TAIL", "GND"], parts["degeneration"].subcircuit)
    subcircuit.instance("TAIL", ["BIAS", "TAIL", "GND"], parts["tail"].subcircuit)
    files = {f"route/{name}.txt": router.report(LEGS), f"route/{name}.nets.toml": router.net_table()}
    return Primitive(cell, list(ports.values()), subcircuit, files=files, lengths=router.lengths())
