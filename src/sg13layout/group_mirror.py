"""MOS current mirror of named diode and output groups on one gate line, in one or two rows."""

import re

import klayout.db as db

from . import pcells
from .geometry import SUPPLY, Drawing, shapes_on, union
from .guard_ring import nwell_ring, substrate_ring
from .mos import (BUS_WIDTH, GATE_LINE, MODELS, RING_GAP, SOURCE_BAR, WIRE_SPACE, Device, MosError,
                  check_size, drain_riser, source_strap, via1, via2)
from .netlist import Primitive, Subcircuit
from .ratings import Ratings, even_width
from .tech import Tech

UNIT_GAP = 0.5
JOIN_GAP = 0.5
GATE = "IN"
MAX_OUTPUTS = 8
MAX_ROWS = 2
NAME = re.compile(r"[A-Z][A-Z0-9_]*")
# The source net, which is also the bulk and the ring's net
SOURCES = {"nmos": "GND", "pmos": "VCC"}


class GroupMirrorError(ValueError):
    pass


def device_counts(diodes, outputs, fingers, split):
    """Devices per group as drawn: a split unit is one device a finger."""
    each = fingers if split else 1
    return {name: count * each for name, count in {**diodes, **outputs}.items()}


def interleave(counts):
    """A palindromic order of group names in which every group's centroid lies at the middle.

    Each half takes every group's half share, spread evenly; a group of odd count puts its last unit
    in the middle, so at most one group may be odd.
    """
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise GroupMirrorError(f"groups {', '.join(odd)} have odd counts, and only one can sit at the centre")
    halves = {name: count // 2 for name, count in counts.items()}
    placed = dict.fromkeys(counts, 0)
    half = []
    for _ in range(sum(halves.values())):
        name = min((name for name in counts if placed[name] < halves[name]),
                   key=lambda name: (placed[name] + 0.5) / halves[name])
        half.append(name)
        placed[name] += 1
    return half + odd + half[::-1]


def layout_rows(counts, rows):
    """The order cut into rows of equal length, read top row first and left to right.

    Read that way a palindrome is unchanged by a half turn, so every group keeps its centroid at the
    middle in x and y.
    """
    order = interleave(counts)
    if len(order) % rows:
        raise GroupMirrorError(f"{len(order)} devices do not fill {rows} equal rows")
    length = len(order) // rows
    return [order[row * length:(row + 1) * length] for row in range(rows)]


def _whole(value, least):
    return not isinstance(value, bool) and isinstance(value, int) and value >= least


def _check(name, kind, diodes, outputs, w, l, fingers, rows, dummies, split, current_ma, tech):
    if kind not in MODELS:
        raise GroupMirrorError(f"{name}: kind must be one of {', '.join(MODELS)}, got {kind!r}")
    for role, groups in (("diodes", diodes), ("outputs", outputs)):
        if not isinstance(groups, dict) or not groups:
            raise GroupMirrorError(f"{name}: {role} must name one group or more with its unit count, got {groups!r}")
        for group, count in groups.items():
            if not isinstance(group, str) or not NAME.fullmatch(group) or group in (GATE, *SOURCES.values()):
                raise GroupMirrorError(f"{name}: group name {group!r} must be upper case letters, digits and "
                                       f"underscores, and not {GATE}, {' or '.join(SOURCES.values())}")
            if not _whole(count, 1):
                raise GroupMirrorError(f"{name}: group {group} must have a whole number of units, 1 or more, "
                                       f"got {count!r}")
    repeated = set(diodes) & set(outputs)
    if repeated:
        raise GroupMirrorError(f"{name}: {', '.join(sorted(repeated))} named as diode and output group")
    if len(outputs) > MAX_OUTPUTS:
        raise GroupMirrorError(f"{name}: {len(outputs)} output groups, at most {MAX_OUTPUTS}")
    if not _whole(rows, 1) or rows > MAX_ROWS:
        raise GroupMirrorError(f"{name}: rows must be 1 or {MAX_ROWS}, got {rows!r}")
    if not _whole(dummies, 1):
        raise GroupMirrorError(f"{name}: dummies must be a whole number of at least 1, got {dummies!r}")
    if not isinstance(split, bool):
        raise GroupMirrorError(f"{name}: split must be true or false, got {split!r}")
    if current_ma is not None and (isinstance(current_ma, bool) or not isinstance(current_ma, (int, float))
                                   or not current_ma > 0):
        raise GroupMirrorError(f"{name}: current_ma must be a positive number of mA, got {current_ma!r}")
    tech = tech or Tech()
    try:
        check_size(tech, w, l, fingers)
        if split:
            if fingers < 2:
                raise MosError(f"split needs two fingers or more, got {fingers}")
            check_size(tech, w / fingers, l, 1)
    except MosError as error:
        raise GroupMirrorError(f"{name}: {error}") from error
    try:
        layout_rows(device_counts(diodes, outputs, fingers, split), rows)
    except GroupMirrorError as error:
        hint = "" if split or fingers < 2 else "; split=True draws each finger as a device of its own"
        raise GroupMirrorError(f"{name}: no centred order in {rows} row(s): {error}{hint}") from error


def netlist(name, kind, diodes, outputs, w, l, fingers, rows=1, dummies=1, split=False, tech=None):
    """The mirror's subcircuit, devices in drawing order row by row, without drawing anything."""
    _check(name, kind, diodes, outputs, w, l, fingers, rows, dummies, split, None, tech)
    source = SOURCES[kind]
    subcircuit = Subcircuit(name, [GATE, *outputs, source])
    width, count = (w / fingers, 1) if split else (w, fingers)
    # Comment lines inside the subcircuit, which LVS and ngspice pass over
    named = ", ".join(f"{group} {units}" for group, units in diodes.items())
    subcircuit.lines.append(f"* diode units on {GATE}: {named}")
    if split:
        subcircuit.lines.append(f"* each {w:g}/{l:g} um unit of {fingers} fingers is drawn as {fingers} "
                                f"one-finger devices of {width:g}/{l:g} um in parallel")
    for row in layout_rows(device_counts(diodes, outputs, fingers, split), rows):
        for group in [None] * dummies + row + [None] * dummies:
            if group is None:
                nodes = [source] * 4
            else:
                nodes = [GATE if group in diodes else group, GATE, source, source]
            subcircuit.device("M", nodes, MODELS[kind], w=pcells.length(width), l=pcells.length(l), ng=count)
    return subcircuit


def widths(tech, counts, outputs, current_ma):
    """Source bar (Metal1), output buses (Metal3) and the buses' end joins (Metal2) at the LEF ratings.

    current_ma is the sum of the output groups' currents; each bus carries its own group's share, a
    join half of it, and the source bar every device's.
    """
    if current_ma is None:
        return SOURCE_BAR, dict.fromkeys(outputs, BUS_WIDTH), dict.fromkeys(outputs, BUS_WIDTH)
    ratings = Ratings()
    share = current_ma / sum(counts[group] for group in outputs)

    bar = even_width(tech, share * sum(counts.values()), ratings.metal("Metal1"), SOURCE_BAR)
    buses = {group: even_width(tech, share * counts[group], ratings.metal("Metal3"), BUS_WIDTH) for group in outputs}
    joins = {group: even_width(tech, share * counts[group] / 2, ratings.metal("Metal2"), BUS_WIDTH)
             for group in outputs}
    return bar, buses, joins


class RowDrawing(Drawing):
    """Drawing in a row's own frame, placed in the cell by y -> sign * (y - shift)."""

    def __init__(self, layout, cell, tech, sign, shift):
        super().__init__(layout, cell, tech)
        self.sign = sign
        self.shift = shift

    def y(self, value):
        return self.sign * (value - self.shift)

    def rect(self, name, x0, y0, x1, y1, purpose="drawing"):
        super().rect(name, x0, self.y(y0), x1, self.y(y1), purpose)
        return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def placement(self, offset):
        return db.DCplxTrans(1, 0, self.sign < 0, offset, -self.sign * self.shift)


def group_mirror(layout, tech, name, kind, diodes, outputs, w, l, fingers, rows=1, dummies=1, split=False,
                 current_ma=None):
    """Diode groups on the gate line and output groups on their own buses, sharing the source bar.

    Two rows face each other across the shared source bar, so every source sees the same bar. Each
    row's gate line and output buses lie on its far side and join the other row's at both ends.
    """
    _check(name, kind, diodes, outputs, w, l, fingers, rows, dummies, split, current_ma, tech)
    subcircuit = netlist(name, kind, diodes, outputs, w, l, fingers, rows, dummies, split, tech)
    counts = device_counts(diodes, outputs, fingers, split)
    order = layout_rows(counts, rows)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    try:
        device = Device(layout, tech, kind, w / fingers if split else w, l, 1 if split else fingers)
    except MosError as error:
        raise GroupMirrorError(f"{name}: {error}") from error
    outline, strips, gates = device.outline, device.strips, device.gates
    pitch = tech.snap(outline.width() + UNIT_GAP)
    bar_width, bus_widths, join_widths = widths(tech, counts, outputs, current_ma)

    # Row frame: gate line over the contacts, buses above it, the source bar below the channel
    gate_bottom = device.contacts.metal_bottom()
    gate_top = gate_bottom + GATE_LINE
    buses = {}
    level = gate_top + WIRE_SPACE
    for group in outputs:
        buses[group] = (level, level + bus_widths[group])
        level += bus_widths[group] + WIRE_SPACE
    bar_top = min(box.bottom for box in gates) - WIRE_SPACE
    bar = (bar_top - bar_width, bar_top)
    shift = tech.snap(bar_top - bar_width / 2) if rows == 2 else 0.0
    frames = [RowDrawing(layout, cell, tech, 1, shift), RowDrawing(layout, cell, tech, -1, shift)][:rows]

    columns = len(order[0]) + 2 * dummies
    offsets = [tech.snap(index * pitch - outline.left) for index in range(columns)]
    actives = offsets[dummies:columns - dummies]
    first, last = actives[0] + strips[0].left - 0.1, actives[-1] + strips[-1].right + 0.1
    for frame, row in zip(frames, order):
        for offset, group in zip(offsets, [None] * dummies + row + [None] * dummies):
            cell.insert(db.DCellInstArray(device.cell.cell_index(), frame.placement(offset)))
            device.contacts.draw(frame, offset)
            for position, strip in enumerate(strips):
                if group is None or position % 2 == 0:
                    source_strap(frame, strip, offset, bar[1])
                elif group in diodes:
                    pad = drain_riser(frame, strip, offset, gate_top)
                    via1(frame, db.DBox(pad.left, gate_bottom, pad.right, gate_top))
                else:
                    pad = drain_riser(frame, strip, offset, buses[group][1])
                    via2(frame, db.DBox(pad.left, buses[group][0], pad.right, buses[group][1]))
        frame.rect("Metal1", first, gate_bottom, last, gate_top)
        if kind == "pmos":
            # One pSD across the row, since the gaps between the devices' own pSD are under the kit's space
            implant = union(shapes_on(layout, device.cell, tech.layer("pSD")))
            frame.rect("pSD", offsets[0] + implant.left, implant.bottom, offsets[-1] + implant.right, implant.top)

    # Cell frame from here on
    def span(bottom, top):
        placed = [frame.y(value) for frame in frames for value in (bottom, top)]
        return min(placed), max(placed)

    left_edge, right_edge = offsets[0] + outline.left, offsets[-1] + outline.right
    reach = {group: (first, last) for group in outputs}
    if rows == 2:
        # Gate lines meet through Metal2 over the outer source strip of the first and last active device
        for offset in (actives[0], actives[-1]):
            strip = strips[0]
            half = (tech.rule("V1_a") + 2 * tech.rule("V1_c1")) / 2
            middle = offset + strip.center().x
            low, high = span(gate_bottom, gate_top)
            drawing.rect("Metal2", middle - half, low, middle + half, high)
            for frame in frames:
                via1(frame, db.DBox(middle - half, gate_bottom, middle + half, gate_top))

        # Each group's two buses meet through Metal2 joins beyond the dummies, one at each end
        inner, outer = left_edge - JOIN_GAP, right_edge + JOIN_GAP
        for group in outputs:
            width = join_widths[group]
            low, high = span(*buses[group])
            left = db.DBox(inner - width, low, inner, high)
            right = db.DBox(outer, low, outer + width, high)
            for join in (left, right):
                drawing.box("Metal2", join)
                for frame in frames:
                    via2(frame, db.DBox(join.left, buses[group][0], join.right, buses[group][1]))
            reach[group] = (left.left, right.right)
            inner, outer = inner - width - WIRE_SPACE, outer + width + WIRE_SPACE

    bus_shapes = {}
    for group in outputs:
        for index, frame in enumerate(frames):
            box = frame.rect("Metal3", reach[group][0], buses[group][0], reach[group][1], buses[group][1])
            if index == 0:
                bus_shapes[group] = db.DBox(box.left, frame.y(box.bottom), box.right, frame.y(box.top))
    gate_low, gate_high = sorted((frames[0].y(gate_bottom), frames[0].y(gate_top)))
    gate_line = db.DBox(first, gate_low, last, gate_high)

    # The source bar is the source pin, tied to the ring at both ends
    bar_left, bar_right = offsets[0] + strips[0].left - 0.1, offsets[-1] + strips[-1].right + 0.1
    bar_low, bar_high = span(*bar)
    source_bar = drawing.rect("Metal1", bar_left, bar_low, bar_right, bar_high)
    inside = cell.dbbox().enlarged(RING_GAP, RING_GAP)
    if kind == "pmos":
        # The bar carries the VCC pin, so the ring has none
        nwell_ring(drawing, inside, label=False)
    else:
        substrate_ring(drawing, inside, label=False)
    drawing.rect("Metal1", inside.left - 0.1, bar_low, bar_left + 0.1, bar_high)
    drawing.rect("Metal1", bar_right - 0.1, bar_low, inside.right + 0.1, bar_high)

    # Dummies' gates reach the ring at each end of every row
    left_end = offsets[dummies - 1] + gates[-1].right
    right_start = offsets[columns - dummies] + gates[0].left
    for frame in frames:
        frame.rect("Metal1", inside.left - 0.1, gate_bottom, left_end + 0.05, gate_top)
        frame.rect("Metal1", right_start - 0.05, gate_bottom, inside.right + 0.1, gate_top)

    pins = [drawing.pin(GATE, "Metal1", gate_line)]
    pins += [drawing.pin(group, "Metal3", bus_shapes[group]) for group in outputs]
    pins.append(drawing.pin(SOURCES[kind], "Metal1", source_bar, SUPPLY))
    return Primitive(cell, pins, subcircuit)
