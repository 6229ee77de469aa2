"""npn13G2 ratio groups and single guarded npn13G2, drawn with the pair's devices, straps and buses."""

import klayout.db as db

from . import pcells
from .geometry import Drawing
from .guard_ring import substrate_ring
from .netlist import Primitive, Subcircuit
from .pair import (BASE_STRAP_WIDTH, BUS_WIDTH, DEVICE_GAP, EMITTER_LENGTH, EMITTER_WIDTH, NX_RANGE, PORTS,
                   RING_GAP, WIRE_SPACE, bridge_implant, bus_levels, device_geometry, draw_row, draw_straps,
                   ring_with_dummies)

DEVICE = "npn13G2"
SINGLE_PORTS = ["C", "B", "E", "GND"]
NODES = {"A": ["CA", "BA", "EA", "GND"], "B": ["CB", "BB", "EB", "GND"], "D": ["GND"] * 4}


class GroupError(ValueError):
    pass


def _check_nx(name, nx):
    if isinstance(nx, bool) or not isinstance(nx, int) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
        raise GroupError(f"{name}: Nx must be a whole number from {NX_RANGE[0]} to {NX_RANGE[1]}, got {nx}")


def order(units, rows=1):
    """Slot order of each row from the top: a dummy at each end of every row and the one A unit in the
    middle of the middle row, B units round it."""
    columns = (units + 1) // rows
    row = "D" + "B" * columns + "D"
    half = "B" * (columns // 2)
    middle = "D" + half + "A" + half + "D"
    return [row] * (rows // 2) + [middle] + [row] * (rows // 2)


def netlist(name, nx, units, rows=1):
    """The group's subcircuit, devices in drawing order, without drawing anything."""
    _check_nx(name, nx)
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise GroupError(f"{name}: the group against the one unit must have an even number of units, "
                         f"2 or more, so that the one unit sits in the middle, got {units}")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1 or rows % 2 == 0:
        raise GroupError(f"{name}: rows must be an odd whole number, so that a row holds the centre, got {rows}")
    if (units + 1) % rows:
        raise GroupError(f"{name}: {units + 1} units in all do not fill {rows} rows of equal length")
    subcircuit = Subcircuit(name, PORTS)
    for row in order(units, rows):
        for kind in row:
            subcircuit.device("Q", NODES[kind], DEVICE, Nx=nx, le=EMITTER_LENGTH, we=EMITTER_WIDTH)
    return subcircuit


def ratio_group(layout, tech, name, nx, units, rows=1):
    """One npn13G2 unit (A) against units of the same size (B), the one unit in the middle of the middle row."""
    subcircuit = netlist(name, nx, units, rows)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    device = pcells.place(layout, DEVICE, {"Nx": nx, "le": EMITTER_LENGTH, "we": EMITTER_WIDTH})
    if rows == 1:
        (slots,) = order(units)
        pins = draw_row(drawing, device, slots, BUS_WIDTH)
    else:
        pins = draw_rows(drawing, device, order(units, rows))
    return Primitive(cell, pins, subcircuit)


def draw_rows(drawing, device, rows):
    """Rows of npn13G2 in slot order from the top, strapped to buses between the rows, in a substrate ring.

    Rows above the middle are flipped and strapped down, rows below it strapped up, and in the middle row
    A is strapped up and B down, so that the pins CA, BA, EA and CB, BB, EB mirror about the centre line
    as in the pair. Metal1 columns between the left dummies and the first units join the B buses of
    every channel.
    """
    layout, cell, tech = drawing.layout, drawing.cell, drawing.tech
    shape = device_geometry(layout, device, tech)
    collector, base, emitter, activ = shape["collector"], shape["base"], shape["emitter"], shape["activ"]
    levels = bus_levels(tech, collector, BUS_WIDTH)
    emitter_bus, collector_bus, base_bus, strap_left, strap_right = levels
    gap = max(WIRE_SPACE, tech.rule("M1_e"), tech.rule("Mn_e"))
    pitch = tech.snap(activ.width() + DEVICE_GAP)
    # Two facing sets of buses between neighbouring rows
    row_pitch = tech.snap(2 * base_bus[1] + gap)
    middle = len(rows) // 2

    placed = []
    for number, slots in enumerate(rows):
        y = (middle - number) * row_pitch
        row = []
        for index, kind in enumerate(slots):
            offset = tech.snap(index * pitch - activ.center().x)
            if kind == "D":
                sign = 1
            elif number == middle:
                sign = 1 if kind == "A" else -1
            else:
                sign = 1 if number > middle else -1
            cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1, 0, sign < 0, offset, y)))
            row.append((kind, offset, sign))
        placed.append((y, row))

    for y, row in placed:
        for kind, offset, sign in row:
            if kind != "D":
                draw_straps(drawing, shape, levels, offset, sign, y)

    # Joining columns for EB, CB and BB, centred between the left dummy and the first unit
    _, first_row = placed[0]
    free_left = first_row[0][1] + max(collector.right, base.right) + gap
    free_right = first_row[1][1] + min(collector.left, base.left, emitter.left) - gap
    span = 3 * BASE_STRAP_WIDTH + 2 * gap
    if free_right - free_left < span:
        raise GroupError(f"{cell.name}: no room for the joining columns beside the left dummies")
    start = tech.snap((free_left + free_right - span) / 2)
    columns = {label: start + index * (BASE_STRAP_WIDTH + gap) for index, label in enumerate("ECB")}
    bus_left = start
    bus_right = max(offset for _, row in placed for kind, offset, _ in row if kind != "D") + strap_right

    pins, joined = [], {label: [] for label in "ECB"}
    for y, row in placed:
        signs = {sign for kind, _, sign in row if kind != "D"}
        if y == 0:
            # The B pins lie under the middle row even where it holds the one unit alone
            signs.add(-1)
        for sign in sorted(signs, reverse=True):
            group = "A" if y == 0 and sign > 0 else "B"
            for label, level in [("E", emitter_bus), ("C", collector_bus), ("B", base_bus)]:
                box = drawing.rect("Metal2", bus_left, y + sign * level[0], bus_right, y + sign * level[1])
                if y == 0:
                    pins.append(drawing.pin(label + group, "Metal2", box))
                if group == "B":
                    joined[label].append(box)
    for label, boxes in joined.items():
        left = columns[label]
        right = left + BASE_STRAP_WIDTH
        drawing.rect("Metal1", left, min(box.bottom for box in boxes), right, max(box.top for box in boxes))
        for box in boxes:
            drawing.cut_array("Via1", db.DBox(left, box.bottom, right, box.top), tech.rule("V1_a"),
                              tech.rule("V1_b1"), tech.rule("V1_c1"))

    for y, row in placed:
        bridge_implant(drawing, device, [(sign < 0, offset) for _, offset, sign in row], y)

    pins.append(ring_with_dummies(drawing, shape, [(y, [(kind, offset) for kind, offset, _ in row])
                                                   for y, row in placed]))
    return pins


def single_netlist(name, nx):
    _check_nx(name, nx)
    subcircuit = Subcircuit(name, SINGLE_PORTS)
    subcircuit.device("Q", SINGLE_PORTS, DEVICE, Nx=nx, le=EMITTER_LENGTH, we=EMITTER_WIDTH)
    return subcircuit


def guarded_npn(layout, tech, name, nx):
    """One npn13G2 strapped up to its E, C and B buses, centred on the origin in a substrate ring.

    The ring is the device's substrate terminal, as the netlist gives it.
    """
    subcircuit = single_netlist(name, nx)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    device = pcells.place(layout, DEVICE, {"Nx": nx, "le": EMITTER_LENGTH, "we": EMITTER_WIDTH})
    shape = device_geometry(layout, device, tech)
    levels = bus_levels(tech, shape["collector"], BUS_WIDTH)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans()))
    draw_straps(drawing, shape, levels, 0.0, 1)
    left = min(shape["collector"].left, shape["emitter"].left)
    buses = [drawing.rect("Metal2", left, level[0], levels[4], level[1]) for level in levels[:3]]

    # Centre everything drawn on the origin, on the grid
    contents = cell.dbbox()
    shift = db.DVector(-tech.snap(contents.center().x), -tech.snap(contents.center().y))
    cell.transform(db.DTrans(shift))
    pins = [drawing.pin(label, "Metal2", box.moved(shift)) for label, box in zip("ECB", buses)]
    _, ground = substrate_ring(drawing, cell.dbbox().enlarged(RING_GAP, RING_GAP))
    return Primitive(cell, pins + [ground], subcircuit)
