"""Substrate (ptap) and n-well (ntap) guard rings around any box, or around one MOS device."""

import klayout.db as db

from . import pcells
from .geometry import RING, SUPPLY, Drawing
from .mos import (BUS_WIDTH, GATE_LINE, MODELS, RING_GAP, SOURCE_BAR, WIRE_SPACE, Device, MosError,
                  check_size, drain_riser, source_strap)
from .netlist import Primitive, Subcircuit

RING_WIDTH = 0.8
KINDS = ("substrate", "nwell")
# The device each ring guards, and the ring's net, which is the device's bulk
DEVICES = {"substrate": "nmos", "nwell": "pmos"}
NETS = {"substrate": "GND", "nwell": "VCC"}
DEVICE_PORTS = ["D", "G", "S"]


class RingError(ValueError):
    pass


def frame(outer, inner):
    """Four boxes covering outer minus inner: bottom and top full width, then the sides."""
    return [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]


def _tap_ring(drawing, inner, width):
    """Contacted Activ and Metal1 ring whose inside edge is the box, snapped outward."""
    tech = drawing.tech
    cut = tech.rule("Cnt_a")
    space = tech.rule("Cnt_b")
    enclosure = max(tech.rule("Cnt_c"), tech.rule("M1_c1"))
    if width < cut + 2 * enclosure:
        raise RingError(f"ring width {width} um leaves no room for a contact")
    width = tech.snap(width)
    # A wide ring's arrays have more rows and columns than rule Cnt.b1 allows at the plain space
    rows = int((width - 2 * enclosure + space) / (cut + space) + 1e-9)
    if rows > tech.rule("Cnt_b1_nr"):
        space = tech.rule("Cnt_b1")
    inner = db.DBox(tech.snap(inner.left, up=False), tech.snap(inner.bottom, up=False),
                    tech.snap(inner.right), tech.snap(inner.top))
    outer = inner.enlarged(width, width)
    sides = frame(outer, inner)
    for side in sides:
        drawing.box("Activ", side)
        drawing.box("Metal1", side)

    # Contacts along each side, clear of the corners the other sides hold
    for index, side in enumerate(sides):
        if index >= 2:
            side = db.DBox(side.left, side.bottom + space, side.right, side.top - space)
        drawing.cut_array("Cont", side, cut, space, enclosure)
    return inner, outer, sides


def substrate_ring(drawing, inner, width=RING_WIDTH, net="GND", label=True):
    """Draw a contacted p+ ring whose inside edge is the box; returns its outer box and GND pin.

    With label False the ring gets no pin, for a cell whose GND pin lies on metal tied to it.
    """
    tech = drawing.tech
    inner, outer, sides = _tap_ring(drawing, inner, width)
    implant = max(tech.rule("pSD_c"), tech.rule("pSD_c1"))
    for side in frame(outer.enlarged(implant, implant), inner.enlarged(-implant, -implant)):
        drawing.box("pSD", side)
    pin = drawing.pin(net, "Metal1", sides[0], RING) if label else None
    return outer, pin


def nwell_ring(drawing, inner, width=RING_WIDTH, net="VCC", label=True):
    """Draw an n-well over the box and a contacted n+ tie ring around it; returns its outer box and pin.

    The tie is Activ with no pSD, which the kit reads as n+. With label False the ring gets no pin.
    """
    tech = drawing.tech
    inner, outer, sides = _tap_ring(drawing, inner, width)
    well = outer.enlarged(tech.rule("NW_e"), tech.rule("NW_e"))
    drawing.box("NWell", well)
    pin = drawing.pin(net, "Metal1", sides[0], RING) if label else None
    return well, pin


def guarded_device(drawing, kind, w, l, fingers):
    """One device with its source bar below and its gate line and drain bus above, centred on the origin.

    Returns the device and its Metal2 drain bus, Metal1 gate line and Metal1 source bar, in that order.
    """
    tech = drawing.tech
    device = Device(drawing.layout, tech, DEVICES[kind], w, l, fingers)
    strips, gates = device.strips, device.gates
    drawing.cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DCplxTrans()))
    device.contacts.draw(drawing, 0.0)

    gate_bottom = device.contacts.metal_bottom()
    gate_top = gate_bottom + GATE_LINE
    bus_bottom = gate_top + WIRE_SPACE
    bar_top = min(gate.bottom for gate in gates) - WIRE_SPACE
    left, right = strips[0].left - 0.1, strips[-1].right + 0.1

    # Sources run down into the bar, drains up through Via1 to the bus over the gate line
    for position, strip in enumerate(strips):
        if position % 2 == 0:
            source_strap(drawing, strip, 0.0, bar_top)
        else:
            drain_riser(drawing, strip, 0.0, bus_bottom + BUS_WIDTH)
    source = drawing.rect("Metal1", left, bar_top - SOURCE_BAR, right, bar_top)
    gate = drawing.rect("Metal1", left, gate_bottom, right, gate_top)
    drain = drawing.rect("Metal2", left, bus_bottom, right, bus_bottom + BUS_WIDTH)

    # Centre everything drawn on the origin, on the grid
    contents = drawing.cell.dbbox()
    shift = db.DVector(-tech.snap(contents.center().x), -tech.snap(contents.center().y))
    drawing.cell.transform(db.DTrans(shift))
    return device, [box.moved(shift) for box in (drain, gate, source)]


def _check(name, kind, width, height, ring_width, w, l, fingers, tech):
    if kind not in KINDS:
        raise RingError(f"{name}: kind must be one of {', '.join(KINDS)}, got {kind!r}")
    if (width is None) != (height is None):
        raise RingError(f"{name}: give both width and height, or neither for the device's own box, "
                        f"got width = {width!r} and height = {height!r}")
    if width is None and w is None:
        raise RingError(f"{name}: a bare ring needs its box's width and height")
    for label, value in (("width", width), ("height", height), ("ring_width", ring_width)):
        if value is None and label != "ring_width":
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RingError(f"{name}: {label} must be a number of um, got {value!r}")
    smallest = tech.rule("NW_a") if kind == "nwell" else tech.rule("Act_a")
    if width is not None and min(width, height) < smallest:
        raise RingError(f"{name}: the box must be {smallest:g} um or more on each side, got {width:g} x {height:g}")
    if (w is None) != (l is None):
        raise RingError(f"{name}: a guarded device needs both w and l, got w = {w!r} and l = {l!r}")
    if w is None and fingers != 1:
        raise RingError(f"{name}: fingers = {fingers!r} is given without a device")
    if w is not None:
        try:
            check_size(tech, w, l, fingers)
        except MosError as error:
            raise RingError(f"{name}: {error}") from error


def netlist(name, kind, w=None, l=None, fingers=1):
    """The ring's subcircuit: its net alone, or the guarded device with its bulk on the ring."""
    net = NETS[kind]
    if w is None:
        return Subcircuit(name, [net])
    subcircuit = Subcircuit(name, DEVICE_PORTS + [net])
    subcircuit.device("M", DEVICE_PORTS + [net], MODELS[DEVICES[kind]],
                      w=pcells.length(w), l=pcells.length(l), ng=fingers)
    return subcircuit


def guard_ring(layout, tech, name, kind, width=None, height=None, ring_width=RING_WIDTH, w=None, l=None,
               fingers=1):
    """A ring around a box of width x height um centred on the origin, empty or around one device.

    The substrate ring guards an sg13_lv_nmos and the n-well ring an sg13_lv_pmos in its well, each
    with its bulk on the ring's net. Around a device the box may be left out, and is then the least
    that the device and its wires need.
    """
    _check(name, kind, width, height, ring_width, w, l, fingers, tech)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    box = None if width is None else db.DBox(-width / 2, -height / 2, width / 2, height / 2)
    pins = []
    if w is not None:
        try:
            device, wires = guarded_device(drawing, kind, w, l, fingers)
        except MosError as error:
            raise RingError(f"{name}: {error}") from error
        contents = cell.dbbox()
        needed_width = 2 * (max(-contents.left, contents.right) + RING_GAP)
        needed_height = 2 * (max(-contents.bottom, contents.top) + RING_GAP)
        if width is None:
            # Twice a half snapped up, so that the box's edges sit on the grid
            width, height = (2 * tech.snap(needed / 2) for needed in (needed_width, needed_height))
            box = db.DBox(-width / 2, -height / 2, width / 2, height / 2)
        if width < needed_width - 1e-9 or height < needed_height - 1e-9:
            raise RingError(f"{name}: the {device.model} and its wires need a box of {needed_width:g} x "
                            f"{needed_height:g} um, got {width:g} x {height:g}")
        pins = [drawing.pin(pin, layer, wire, role)
                for pin, layer, wire, role in zip(DEVICE_PORTS, ("Metal2", "Metal1", "Metal1"), wires,
                                                  (None, None, SUPPLY))]
    try:
        if kind == "nwell":
            _, ring = nwell_ring(drawing, box, ring_width)
        else:
            _, ring = substrate_ring(drawing, box, ring_width)
    except RingError as error:
        raise RingError(f"{name}: {error}") from error
    return Primitive(cell, pins + [ring], netlist(name, kind, w, l, fingers))
