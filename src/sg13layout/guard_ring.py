"""Substrate (ptap) and n-well (ntap) guard rings around any box."""

import klayout.db as db

from .geometry import Drawing
from .netlist import Primitive, Subcircuit

RING_WIDTH = 0.8
KINDS = ("substrate", "nwell")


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
    pin = drawing.pin(net, "Metal1", sides[0]) if label else None
    return outer, pin


def nwell_ring(drawing, inner, width=RING_WIDTH, net="VCC"):
    """Draw an n-well over the box and a contacted n+ tie ring around it; returns its outer box and pin.

    The tie is Activ with no pSD, which the kit reads as n+.
    """
    tech = drawing.tech
    inner, outer, sides = _tap_ring(drawing, inner, width)
    well = outer.enlarged(tech.rule("NW_e"), tech.rule("NW_e"))
    drawing.box("NWell", well)
    pin = drawing.pin(net, "Metal1", sides[0])
    return well, pin


def guard_ring(layout, tech, name, kind, width, height, ring_width=RING_WIDTH):
    """A ring alone around an empty box of width x height um, centred on the origin."""
    if kind not in KINDS:
        raise RingError(f"{name}: kind must be one of {', '.join(KINDS)}, got {kind!r}")
    for label, value in (("width", width), ("height", height), ("ring_width", ring_width)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RingError(f"{name}: {label} must be a number of um, got {value!r}")
    smallest = tech.rule("NW_a") if kind == "nwell" else tech.rule("Act_a")
    if min(width, height) < smallest:
        raise RingError(f"{name}: the box must be {smallest:g} um or more on each side, got {width:g} x {height:g}")

    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    box = db.DBox(-width / 2, -height / 2, width / 2, height / 2)
    try:
        if kind == "nwell":
            _, pin = nwell_ring(drawing, box, ring_width)
        else:
            _, pin = substrate_ring(drawing, box, ring_width)
    except RingError as error:
        raise RingError(f"{name}: {error}") from error
    return Primitive(cell, [pin], Subcircuit(name, [pin.name]))
