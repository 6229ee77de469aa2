"""Interdigitated rppd array in common-centroid order with end dummies, inside a substrate ring."""

import math
import string

import klayout.db as db

from . import pcells
from .geometry import SUPPLY, Drawing, Tap, shapes_on, union
from .guard_ring import substrate_ring
from .magic_rules import kit_rules
from .netlist import Primitive, Subcircuit
from .tech import Tech

DEVICE = "rppd"
JOININGS = ("series", "parallel")
RING_GAP = 1.0
TRACK_WIDTH = 0.5
BUS_WIDTH = 0.8
WIRE_SPACE = 0.3
TOP, BOTTOM = "top", "bottom"


class ResistorArrayError(ValueError):
    pass


def pin_names(count):
    names = [f"{letter}{terminal}" for letter in string.ascii_uppercase[:count] for terminal in (1, 2)]
    return names + ["GND"]


def interleave(counts):
    """A palindromic order of resistor indices, so that every centroid sits at the middle."""
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        listed = ", ".join(string.ascii_uppercase[index] for index in odd)
        raise ResistorArrayError(f"no common-centroid order: resistors {listed} have odd segment counts")
    halves = [count // 2 for count in counts]
    placed = [0] * len(counts)
    half = []
    while placed != halves:
        shares = [(placed[index] + 0.5) / halves[index] if placed[index] < halves[index] else math.inf
                  for index in range(len(counts))]
        # On a tie the odd resistor goes first, so that the half does not end next to its middle segment
        choice = min(range(len(counts)), key=lambda index: (shares[index], index not in odd, index))
        half.append(choice)
        placed[choice] += 1
    return half + odd + half[::-1]


def _flip(side):
    return BOTTOM if side == TOP else TOP


def head_nets(order, counts, joining):
    """Net of each active segment's top and bottom head, by slot in the order.

    Resistors pair up as (A, B), (C, D) and so on. The first of a pair starts at a top head,
    its partner is the same drawn upside down, and an unpaired last one is drawn like the first.
    """
    nets = {}
    for resistor, count in enumerate(counts):
        letter = string.ascii_uppercase[resistor]
        start = TOP if resistor % 2 == 0 else BOTTOM
        slots = [slot for slot, owner in enumerate(order) if owner == resistor]
        if joining == "parallel":
            for slot in slots:
                nets[slot] = {start: f"{letter}1", _flip(start): f"{letter}2"}
            continue

        # Series links alternate between the far end and the starting end
        for position, slot in enumerate(slots):
            entry = start if position % 2 == 0 else _flip(start)
            exit_net = f"{letter}2" if position == count - 1 else f"{letter}_{position + 1}"
            entry_net = f"{letter}1" if position == 0 else f"{letter}_{position}"
            nets[slot] = {entry: entry_net, _flip(entry): exit_net}
    return nets


def link_levels(intervals):
    """Track level of each link, lowest first; links share a level where their slot ranges do not overlap."""
    ends = []
    levels = {}
    for net, (first, last) in sorted(intervals.items(), key=lambda item: item[1]):
        for level, end in enumerate(ends):
            if end < first:
                ends[level] = last
                levels[net] = level
                break
        else:
            levels[net] = len(ends)
            ends.append(last)
    return levels, len(ends)


def bus_levels(counts, sides):
    """Bus level of each pin; partners, or a lone resistor's two pins, share a level on opposite sides."""
    letters = string.ascii_uppercase[:len(counts)]
    groups = []
    for first in range(0, len(counts), 2):
        if first + 1 < len(counts):
            groups += [[f"{letter}{terminal}" for letter in letters[first:first + 2]] for terminal in (1, 2)]
        else:
            groups.append([f"{letters[first]}1", f"{letters[first]}2"])
    levels = {}
    level = 0
    for names in groups:
        if sides[names[0]] != sides[names[1]]:
            levels[names[0]] = levels[names[1]] = level
            level += 1
            continue
        for name in names:
            levels[name] = level
            level += 1
    return levels


def _check(name, tech, segments, w, l, joining, dummies):
    if not isinstance(segments, (list, tuple)) or not all(
            isinstance(count, int) and not isinstance(count, bool) for count in segments):
        raise ResistorArrayError(f"{name}: segments must be a list of whole numbers, one per resistor, "
                                 f"got {segments!r}")
    if len(segments) < 2:
        raise ResistorArrayError(f"{name}: an array needs at least two resistors, got {len(segments)}")
    if len(segments) > len(string.ascii_uppercase):
        raise ResistorArrayError(f"{name}: at most {len(string.ascii_uppercase)} resistors, one letter each, "
                                 f"got {len(segments)}")
    for letter, count in zip(string.ascii_uppercase, segments):
        if count < 1:
            raise ResistorArrayError(f"{name}: resistor {letter} has {count} segments, not a positive count")
    # An odd chain ends on the far side, so partners of unlike parity would leave pin 2 unmirrored
    for index in range(0, len(segments) - 1, 2):
        if segments[index] % 2 != segments[index + 1] % 2:
            first, second = string.ascii_uppercase[index:index + 2]
            raise ResistorArrayError(f"{name}: mirror partners {first} and {second} have segment counts of "
                                     f"unlike parity ({segments[index]} and {segments[index + 1]}), "
                                     "so their pins could not mirror")
    if joining not in JOININGS:
        raise ResistorArrayError(f"{name}: joining must be one of {', '.join(JOININGS)}, got {joining!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise ResistorArrayError(f"{name}: dummies must be a whole number of at least 1 at each end, "
                                 f"got {dummies!r}")
    for label, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ResistorArrayError(f"{name}: {label} must be a number of um, got {value!r}")
    # The kit's PCell silently widens or lengthens a segment under its minimum, so both are checked here
    for label, value, rule in (("w", w, "Rppd_a"), ("l", l, "Rppd_e")):
        if value < tech.rule(rule):
            raise ResistorArrayError(f"{name}: {label} = {value:g} um is under the kit's rppd minimum of "
                                     f"{tech.rule(rule):g} um (rule {rule.replace('_', '.')})")
        # Half a segment must land on the grid for the array to centre on it
        steps = value / (2 * tech.grid)
        if abs(steps - round(steps)) > 1e-6:
            raise ResistorArrayError(f"{name}: {label} = {value:g} um is not a multiple of "
                                     f"{2 * tech.grid:g} um, twice the grid")


def _slots(name, tech, segments, w, l, joining, dummies):
    _check(name, tech, segments, w, l, joining, dummies)
    counts = list(segments)
    try:
        order = interleave(counts)
    except ResistorArrayError as error:
        raise ResistorArrayError(f"{name}: {error}") from error
    slots = [None] * dummies + order + [None] * dummies
    return counts, slots, head_nets(slots, counts, joining)


def netlist(name, segments, w, l, joining="series", dummies=1, tech=None):
    """The array's subcircuit, segments in drawing order, without drawing anything."""
    counts, slots, nets = _slots(name, tech or Tech(), segments, w, l, joining, dummies)
    subcircuit = Subcircuit(name, pin_names(len(counts)))
    for index in range(len(slots)):
        ends = nets.get(index, {TOP: "GND", BOTTOM: "GND"})
        subcircuit.device("R", [ends[TOP], ends[BOTTOM], "GND"], DEVICE,
                          w=pcells.length(w), l=pcells.length(l), b=0)
    return subcircuit


def resistor_array(layout, tech, name, segments, w, l, joining="series", dummies=1):
    counts, slots, nets = _slots(name, tech, segments, w, l, joining, dummies)
    subcircuit = netlist(name, segments, w, l, joining, dummies, tech)

    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    device = pcells.place(layout, DEVICE, {"w": pcells.length(w), "l": pcells.length(l), "b": 0})
    heads = sorted(shapes_on(layout, device, tech.layer("Metal1", "pin")), key=lambda box: box.center().y)
    body = union(shapes_on(layout, device, tech.layer("PolyRes")))
    if len(heads) != 2 or body.empty():
        raise ResistorArrayError(f"{name}: rppd cell has {len(heads)} Metal1 pins and "
                                 f"{'no' if body.empty() else 'a'} PolyRes body, expected two heads and a body")

    # Pitch that keeps every implant and block layer of neighbours at its space
    spaced = [("SalBlock", "Sal_b"), ("pSD", "pSD_b"), ("EXTBlock", "EXTB_b"), ("EXTBlock", "EXTB_c"),
              ("GatPoly", "Gat_b"), ("Metal1", "M1_b")]
    pitch = tech.snap(max(union(shapes_on(layout, device, tech.layer(layer))).width() + tech.rule(rule)
                          for layer, rule in spaced))
    shift_y = -body.center().y
    head = {BOTTOM: heads[0].moved(0, shift_y), TOP: heads[1].moved(0, shift_y)}

    offsets = []
    for index in range(len(slots)):
        offset = tech.snap(index * pitch - body.left)
        offsets.append(offset)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(offset, shift_y)))

    # Every head net on one side: pins by name, links by their slot range
    sides, members = {}, {}
    for slot, ends in nets.items():
        for side, net in ends.items():
            sides[net] = side
            members.setdefault(net, []).append(slot)
    pins = set(pin_names(len(counts)))
    links = {net: (min(found), max(found)) for net, found in members.items() if net not in pins}
    levels = {}
    link_count = 0
    for side in (TOP, BOTTOM):
        placed, count = link_levels({net: span for net, span in links.items() if sides[net] == side})
        levels.update(placed)
        link_count = max(link_count, count)
    buses = bus_levels(counts, sides)

    via = tech.rule("V1_a")
    via_space = tech.rule("V1_b1")
    via_enclosure = tech.rule("V1_c1")

    def band(side, bottom, height):
        """A y range outward from the top head, or its mirror image below the bottom head."""
        low = head[TOP].top + bottom
        if side == TOP:
            return low, low + height
        return -(low + height), -low

    def track(net):
        if net in links:
            return band(sides[net], WIRE_SPACE + levels[net] * (TRACK_WIDTH + WIRE_SPACE), TRACK_WIDTH)
        start = WIRE_SPACE + link_count * (TRACK_WIDTH + WIRE_SPACE)
        return band(sides[net], start + buses[net] * (BUS_WIDTH + WIRE_SPACE), BUS_WIDTH)

    # Stubs from each head to its track, with a via array where they cross
    rules = kit_rules(tech.kit)
    taps = {}
    for slot, ends in sorted(nets.items()):
        for side, net in ends.items():
            pad = head[side]
            low, high = track(net)
            left, right = offsets[slot] + pad.left, offsets[slot] + pad.right
            if side == TOP:
                drawing.rect("Metal1", left, pad.bottom, right, high)
                stub = low - pad.top
            else:
                drawing.rect("Metal1", left, low, right, pad.top)
                stub = pad.bottom - high
            cuts = drawing.cut_array("Via1", db.DBox(left, low, right, high), via, via_space, via_enclosure)
            # Each head is a tap of its bus: the Via1 array and the stub's squares from the head to the track
            ohms = rules.cut("Via1") / cuts + rules.sheet("Metal1") * stub / (right - left)
            taps.setdefault(net, []).append(Tap(db.DPoint((left + right) / 2, (low + high) / 2), ohms))

    for net, (first, last) in links.items():
        low, high = track(net)
        drawing.rect("Metal2", offsets[first] + head[TOP].left, low, offsets[last] + head[TOP].right, high)

    actives = [offsets[slot] for slot in nets]
    bus_left, bus_right = min(actives) + head[TOP].left, max(actives) + head[TOP].right
    # Any end may be a pull-up, so every end bus is a supply landing
    ports = []
    for net in pin_names(len(counts))[:-1]:
        low, high = track(net)
        bus = drawing.rect("Metal2", bus_left, low, bus_right, high)
        ports.append(drawing.pin(net, "Metal2", bus, SUPPLY, taps[net]))

    # Dummy heads tied to the ring on Metal1 at each end
    contents = cell.dbbox()
    half_height = max(contents.top, -contents.bottom) + RING_GAP
    inner = db.DBox(contents.left - RING_GAP, -half_height, contents.right + RING_GAP, half_height)
    outer, ground = substrate_ring(drawing, inner)
    for side in (TOP, BOTTOM):
        pad = head[side]
        drawing.rect("Metal1", inner.left - 0.1, pad.bottom, offsets[dummies - 1] + pad.right, pad.top)
        drawing.rect("Metal1", offsets[-dummies] + pad.left, pad.bottom, inner.right + 0.1, pad.top)
    ports.append(ground)
    return Primitive(cell, ports, subcircuit)
