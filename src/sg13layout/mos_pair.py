"""MOS differential pair in common-centroid order, B flipped about the centre line, inside its ring."""

import klayout.db as db

from . import pcells
from .geometry import Drawing, shapes_on, union
from .group_mirror import RowDrawing
from .guard_ring import nwell_ring, substrate_ring
from .mos import (BUS_WIDTH, DRAIN_PAD, GATE_LINE, MODELS, RING_GAP, SOURCE_BAR, WIRE_SPACE, Device, MosError,
                  check_size, drain_riser, via1)
from .netlist import Primitive, Subcircuit
from .tech import Tech

UNIT_GAP = 0.5
SOURCE = "S"
# The bulk and the ring's net
BULKS = {"nmos": "GND", "pmos": "VCC"}
SIDES = {"A": ("DA", "GA"), "B": ("DB", "GB")}


class MosPairError(ValueError):
    pass


def centred_order(count):
    """ABBA repeated for count devices a side; an odd count has no palindrome."""
    if count % 2:
        raise MosPairError(f"{count} devices a side have no centred order, which needs an even count")
    return "ABBA" * (count // 2)


def device_count(units, fingers, split):
    """Devices a side as drawn: a split unit is one device a finger."""
    return units * (fingers if split else 1)


def via_pad(tech):
    """Width of a Metal1 pad that holds one Via1 at the kit's end enclosure."""
    return tech.rule("V1_a") + 2 * tech.rule("V1_c1")


def least_finger_width(tech):
    """A finger holds its drain pad at the outer end, the Metal2 space and half the source bar's via pad."""
    return tech.snap(2 * (DRAIN_PAD + tech.rule("Mn_b")) + via_pad(tech))


def source_bar_height(tech, finger):
    """The source bar across the middle of the fingers, SOURCE_BAR where it fits, an even number of grid steps."""
    room = finger - 2 * (DRAIN_PAD + tech.rule("Mn_b"))
    return min(SOURCE_BAR, 2 * tech.snap(room / 2, up=False))


def _whole(value, least):
    return not isinstance(value, bool) and isinstance(value, int) and value >= least


def _check(name, kind, w, l, fingers, units, dummies, split, tech):
    if kind not in MODELS:
        raise MosPairError(f"{name}: kind must be one of {', '.join(MODELS)}, got {kind!r}")
    if not _whole(units, 1):
        raise MosPairError(f"{name}: units must be a whole number of at least 1, got {units!r}")
    if not _whole(dummies, 1):
        raise MosPairError(f"{name}: dummies must be a whole number of at least 1, got {dummies!r}")
    if not isinstance(split, bool):
        raise MosPairError(f"{name}: split must be true or false, got {split!r}")
    tech = tech or Tech()
    try:
        check_size(tech, w, l, fingers)
        if split:
            if fingers < 2:
                raise MosError(f"split needs two fingers or more, got {fingers}")
            check_size(tech, w / fingers, l, 1)
    except MosError as error:
        raise MosPairError(f"{name}: {error}") from error

    # B is flipped about the centre line, so its channels land on A's only from an even number of grid steps
    finger = w / fingers
    steps = finger / tech.grid
    if abs(steps - 2 * round(steps / 2)) > 1e-6:
        raise MosPairError(f"{name}: finger width {finger:g} um is not a multiple of {2 * tech.grid:g} um, "
                           "so the flipped B side would leave the kit's grid")
    least = least_finger_width(tech)
    if finger < least - 1e-9:
        raise MosPairError(f"{name}: finger width {finger:g} um is under {least:g} um, which leaves no room for "
                           "the source bar between the drain pads")
    try:
        centred_order(device_count(units, fingers, split))
    except MosPairError as error:
        hint = ("; split=True draws each finger as a device of its own"
                if not split and fingers % 2 == 0 else "")
        raise MosPairError(f"{name}: {error}{hint}") from error


def netlist(name, kind, w, l, fingers, units=1, dummies=1, split=False, tech=None):
    """The pair's subcircuit, devices in drawing order, without drawing anything."""
    _check(name, kind, w, l, fingers, units, dummies, split, tech)
    bulk = BULKS[kind]
    subcircuit = Subcircuit(name, [*SIDES["A"], *SIDES["B"], SOURCE, bulk])
    width, count = (w / fingers, 1) if split else (w, fingers)
    # Comment lines inside the subcircuit, which LVS and ngspice pass over
    if split:
        subcircuit.lines.append(f"* each {w:g}/{l:g} um unit of {fingers} fingers is drawn as {fingers} "
                                f"one-finger devices of {width:g}/{l:g} um in parallel")
    order = centred_order(device_count(units, fingers, split))
    for side in [None] * dummies + list(order) + [None] * dummies:
        if side is None:
            nodes = [bulk] * 4
        else:
            drain, gate = SIDES[side]
            nodes = [drain, gate, SOURCE, bulk]
        subcircuit.device("M", nodes, MODELS[kind], w=pcells.length(width), l=pcells.length(l), ng=count)
    return subcircuit


def mos_pair(layout, tech, name, kind, w, l, fingers, units=1, dummies=1, split=False):
    """A and B in one row on a shared source bar across the middle of the channels.

    A devices take their gate line and drain bus above the row and B devices, flipped about the centre
    line, below it, so that every B wire is the mirror image of an A wire.
    """
    _check(name, kind, w, l, fingers, units, dummies, split, tech)
    subcircuit = netlist(name, kind, w, l, fingers, units, dummies, split, tech)
    order = centred_order(device_count(units, fingers, split))
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    try:
        device = Device(layout, tech, kind, w / fingers if split else w, l, 1 if split else fingers)
    except MosError as error:
        raise MosPairError(f"{name}: {error}") from error
    outline, strips = device.outline, device.strips
    pitch = tech.snap(outline.width() + UNIT_GAP)

    # Device frame: gate line over the contacts, the drain bus above it; the channels' middle is the centre line
    middle = outline.center().y
    gate_bottom = device.contacts.metal_bottom()
    gate_top = gate_bottom + GATE_LINE
    bus = (gate_top + WIRE_SPACE, gate_top + WIRE_SPACE + BUS_WIDTH)
    frames = {"A": RowDrawing(layout, cell, tech, 1, middle), "B": RowDrawing(layout, cell, tech, -1, middle)}

    slots = [None] * dummies + list(order) + [None] * dummies
    offsets = [tech.snap(index * pitch - outline.left) for index in range(len(slots))]
    actives = offsets[dummies:len(slots) - dummies]
    first, last = actives[0] + strips[0].left - 0.1, actives[-1] + strips[-1].right + 0.1
    half_bar = source_bar_height(tech, outline.height()) / 2
    pad = via_pad(tech)
    for offset, side in zip(offsets, slots):
        frame = frames[side or "A"]
        cell.insert(db.DCellInstArray(device.cell.cell_index(), frame.placement(offset)))
        device.contacts.draw(frame, offset)
        if side is None:
            continue
        for position, strip in enumerate(strips):
            if position % 2:
                drain_riser(frame, strip, offset, bus[1])
            else:
                centre = offset + strip.center().x
                box = drawing.rect("Metal1", centre - pad / 2, -half_bar, centre + pad / 2, half_bar)
                via1(drawing, box)

    # Gate lines and drain buses, B's the mirror image of A's
    pins = []
    for side, frame in frames.items():
        drain, gate = SIDES[side]
        line = frame.rect("Metal1", first, gate_bottom, last, gate_top)
        drains = frame.rect("Metal2", first, bus[0], last, bus[1])
        pins.append(drawing.pin(drain, "Metal2", db.DBox(first, frame.y(drains.bottom), last, frame.y(drains.top))))
        pins.append(drawing.pin(gate, "Metal1", db.DBox(first, frame.y(line.bottom), last, frame.y(line.top))))
    pins.append(drawing.pin(SOURCE, "Metal2", drawing.rect("Metal2", first, -half_bar, last, half_bar)))
    if kind == "pmos":
        # One pSD across the row, since the gaps between the devices' own pSD are under the kit's space
        implant = union(shapes_on(layout, device.cell, tech.layer("pSD")))
        frames["A"].rect("pSD", offsets[0] + implant.left, implant.bottom, offsets[-1] + implant.right, implant.top)

    # The ring, symmetric about the centre line, carries the bulk pin
    contents = cell.dbbox()
    half_height = max(contents.top, -contents.bottom) + RING_GAP
    inside = db.DBox(contents.left - RING_GAP, -half_height, contents.right + RING_GAP, half_height)
    ring = nwell_ring if kind == "pmos" else substrate_ring
    _, bulk = ring(drawing, inside, net=BULKS[kind])
    inside = db.DBox(tech.snap(inside.left, up=False), -tech.snap(half_height), tech.snap(inside.right),
                     tech.snap(half_height))

    # Dummies: every strip and the gate contacts under one Metal1 block from each end to the ring
    left_end = offsets[dummies - 1] + strips[-1].right + 0.1
    right_start = offsets[len(slots) - dummies] + strips[0].left - 0.1
    frames["A"].rect("Metal1", inside.left - 0.1, outline.bottom, left_end, gate_top)
    frames["A"].rect("Metal1", right_start, outline.bottom, inside.right + 0.1, gate_top)
    return Primitive(cell, pins + [bulk], subcircuit)
