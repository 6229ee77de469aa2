"""sg13_lv_nmos current mirror, interleaved in common-centroid order, inside a substrate ring."""

import klayout.db as db

from . import pcells
from .geometry import SUPPLY, Drawing
from .guard_ring import substrate_ring
from .mos import (BUS_WIDTH, GATE_LINE, RING_GAP, SOURCE_BAR, WIRE_SPACE, Device, MosError, check_size,
                  drain_riser, source_strap, via1)
from .netlist import Primitive, Subcircuit
from .ratings import Ratings, even_width
from .tech import Tech

MODEL = "sg13_lv_nmos"
UNIT_GAP = 0.5
PORTS = ["IN", "OUT", "GND"]


class MirrorError(ValueError):
    pass


def unit_counts(ratio):
    """Input and output unit counts that allow a symmetric order."""
    reference = 1 if ratio % 2 == 0 else 2
    return reference, ratio * reference


def interleave(count_a, count_b):
    """A palindromic A/B order, so that both centroids sit at the middle."""
    if count_a % 2 and count_b % 2:
        raise MirrorError(f"no common-centroid order for {count_a} and {count_b} units")
    half_a, half_b = count_a // 2, count_b // 2
    half = []
    placed_a = placed_b = 0
    while placed_a < half_a or placed_b < half_b:
        share_a = (placed_a + 0.5) / half_a if half_a else 2
        share_b = (placed_b + 0.5) / half_b if half_b else 2
        if share_a <= share_b:
            half.append("A")
            placed_a += 1
        else:
            half.append("B")
            placed_b += 1
    middle = "A" if count_a % 2 else ("B" if count_b % 2 else "")
    return "".join(half) + middle + "".join(reversed(half))


def widths(tech, ratio, current_ma):
    """Source bar (Metal1) and output bus (Metal2) widths that carry the output current and its
    input share at the tech LEF's ratings."""
    if current_ma is None:
        return SOURCE_BAR, BUS_WIDTH
    ratings = Ratings()
    total = current_ma * (1 + 1 / ratio)
    bus = even_width(tech, current_ma, ratings.metal("Metal2"), BUS_WIDTH)
    return max(SOURCE_BAR, tech.snap(total / ratings.metal("Metal1"))), bus


def netlist(name, ratio, fingers, w, l, dummies=1, tech=None):
    """The mirror's subcircuit, units in drawing order, without drawing anything."""
    _check(name, ratio, fingers, w, l, dummies, None, tech)
    count_in, count_out = unit_counts(ratio)
    subcircuit = Subcircuit(name, PORTS)
    for kind in "D" * dummies + interleave(count_in, count_out) + "D" * dummies:
        nodes = {"A": ["IN", "IN", "GND", "GND"], "B": ["OUT", "IN", "GND", "GND"], "D": ["GND"] * 4}[kind]
        subcircuit.device("M", nodes, MODEL, w=pcells.length(w), l=pcells.length(l), ng=fingers)
    return subcircuit


def _check(name, ratio, fingers, w, l, dummies, current_ma, tech):
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise MirrorError(f"{name}: ratio must be a whole number of at least 1, got {ratio}")
    if not isinstance(dummies, int) or dummies < 0:
        raise MirrorError(f"{name}: dummies must be a whole number, got {dummies}")
    if current_ma is not None and (isinstance(current_ma, bool) or not isinstance(current_ma, (int, float))
                                   or not current_ma > 0):
        raise MirrorError(f"{name}: current_ma must be a positive number of mA, got {current_ma!r}")
    try:
        check_size(tech or Tech(), w, l, fingers)
    except MosError as error:
        raise MirrorError(f"{name}: {error}") from error


def mirror(layout, tech, name, ratio, fingers, w, l, dummies=1, current_ma=None):
    _check(name, ratio, fingers, w, l, dummies, current_ma, tech)
    subcircuit = netlist(name, ratio, fingers, w, l, dummies, tech)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    try:
        device = Device(layout, tech, "nmos", w, l, fingers)
    except MosError as error:
        raise MirrorError(f"{name}: {error}") from error
    outline, strips, gates = device.outline, device.strips, device.gates

    count_in, count_out = unit_counts(ratio)
    slots = "D" * dummies + interleave(count_in, count_out) + "D" * dummies
    pitch = tech.snap(outline.width() + UNIT_GAP)

    # Gate line over the contact row above the channel
    gate_bottom = device.contacts.metal_bottom()
    gate_top = gate_bottom + GATE_LINE
    bar_width, bus_width = widths(tech, ratio, current_ma)
    out_bus = (gate_top + WIRE_SPACE, gate_top + WIRE_SPACE + bus_width)
    bar_top = min(box.bottom for box in gates) - WIRE_SPACE
    source_bar = (bar_top - bar_width, bar_top)

    units = []
    for index, kind in enumerate(slots):
        offset = tech.snap(index * pitch - outline.left)
        cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DCplxTrans(offset, 0)))
        units.append((kind, offset))
        device.contacts.draw(drawing, offset)

        for position, strip in enumerate(strips):
            if kind == "D" or position % 2 == 0:
                source_strap(drawing, strip, offset, source_bar[1])
                continue
            pad = drain_riser(drawing, strip, offset, gate_top if kind == "A" else out_bus[1])
            if kind == "A":
                via1(drawing, db.DBox(pad.left, gate_bottom, pad.right, gate_top))

    # Common gate line over the active units, a separate tie for each end's dummies
    actives = [offset for kind, offset in units if kind != "D"]
    first, last = min(actives) + strips[0].left - 0.1, max(actives) + strips[-1].right + 0.1
    gate_line = drawing.rect("Metal1", first, gate_bottom, last, gate_top)
    out_line = drawing.rect("Metal2", first, out_bus[0], last, out_bus[1])

    # The source bar is the GND pin, so the sources' current leaves without crossing the ring
    bar_left = units[0][1] + strips[0].left - 0.1
    bar_right = units[-1][1] + strips[-1].right + 0.1
    source = drawing.rect("Metal1", bar_left, source_bar[0], bar_right, source_bar[1])
    contents = cell.dbbox()
    inner = contents.enlarged(RING_GAP, RING_GAP)
    substrate_ring(drawing, inner, label=False)
    drawing.rect("Metal1", inner.left - 0.1, source_bar[0], bar_left + 0.1, source_bar[1])
    drawing.rect("Metal1", bar_right - 0.1, source_bar[0], inner.right + 0.1, source_bar[1])
    ground = drawing.pin("GND", "Metal1", source, SUPPLY)
    if dummies:
        left_end = units[dummies - 1][1] + gates[-1].right
        right_start = units[-dummies][1] + gates[0].left
        drawing.rect("Metal1", inner.left - 0.1, gate_bottom, left_end + 0.05, gate_top)
        drawing.rect("Metal1", right_start - 0.05, gate_bottom, inner.right + 0.1, gate_top)

    pins = [drawing.pin("IN", "Metal1", gate_line), drawing.pin("OUT", "Metal2", out_line), ground]
    return Primitive(cell, pins, subcircuit)
