"""Substrate (ptap) guard ring around any box."""

import klayout.db as db

RING_WIDTH = 0.8


def substrate_ring(drawing, inner, width=RING_WIDTH, net="GND"):
    """Draw a contacted p+ ring whose inside edge is the box; returns its outer box and GND pin."""
    tech = drawing.tech
    cut = tech.rule("Cnt_a")
    space = tech.rule("Cnt_b")
    enclosure = tech.rule("Cnt_c")
    metal_enclosure = tech.rule("M1_c1")
    if width < cut + 2 * max(enclosure, metal_enclosure):
        raise ValueError(f"ring width {width} um leaves no room for a contact")
    width = tech.snap(width)
    inner = db.DBox(tech.snap(inner.left, up=False), tech.snap(inner.bottom, up=False),
                    tech.snap(inner.right), tech.snap(inner.top))
    outer = inner.enlarged(width, width)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        drawing.box("Activ", side)
        drawing.box("Metal1", side)

    # Contacts along each side, clear of the corners the other sides hold
    for index, side in enumerate(sides):
        if index >= 2:
            side = db.DBox(side.left, side.bottom + space, side.right, side.top - space)
        drawing.cut_array("Cont", side, cut, space, max(enclosure, metal_enclosure))

    implant = max(tech.rule("pSD_c"), tech.rule("pSD_c1"))
    ring_implant = outer.enlarged(implant, implant)
    hole = inner.enlarged(-implant, -implant)
    for side in [
        db.DBox(ring_implant.left, ring_implant.bottom, ring_implant.right, hole.bottom),
        db.DBox(ring_implant.left, hole.top, ring_implant.right, ring_implant.top),
        db.DBox(ring_implant.left, hole.bottom, hole.left, hole.top),
        db.DBox(hole.right, hole.bottom, ring_implant.right, hole.top),
    ]:
        drawing.box("pSD", side)

    pin = drawing.pin(net, "Metal1", sides[0])
    return outer, pin
