"""The amplifier's top cell: the signal strip along one horizontal axis and the bias block at its right end."""

import os
import sys
from pathlib import Path

import klayout.db as db

from sg13layout.build import PRIMITIVES, differential_lengths
from sg13layout.geometry import Drawing, Pin, Tap
from sg13layout.netlist import Primitive
from sg13layout.ratings import Ratings
from sg13layout.router import Router
from sg13layout.tech import DBU, KIT, TECHNOLOGY, Tech

from . import cells, layout_bias, schematic, sizing

NAME = schematic.NAME
BIAS_NAME = f"{NAME}_bias"
BIAS_PINS = ("GATE", "CLAMP", "VCC", "GND")
# Roles that the bias block holds; every other role is drawn in the strip
BIAS_ROLES = {"reference_mirror", "delta", "diode", "reference", "kick", "kick_sense", "kick_cap", "comparator",
              "filter_cap", "detector", "logic", "hold_cap", "switch", "clamp_sense", "clamp_cap", "enable"}

PLAIN, FLIPPED, TURNED = db.DTrans.R0, db.DTrans.M0, db.DTrans.R90
# Cells along the axis from the left edge, each with its orientation. The input array and the follower sinks
# are flipped so that the nets of the upper half find their pins above the axis, and the two small tails are
# turned so that their output bus stands across the axis. Rf and the gm1 tail sit left of gm1, so that C1
# crosses only the shunt and gm1's load on its way to gm2, and E1 and Rf's end of FBP stay clear of it.
STRIP = [
    ("input", FLIPPED), ("feedback", PLAIN), ("tail_e1", TURNED), ("gm1", PLAIN), ("shunt", PLAIN),
    ("load1", PLAIN), ("gm2", PLAIN), ("tail_e2", TURNED), ("load2", PLAIN), ("padding", PLAIN),
    ("tail_e3", PLAIN), ("gm3", PLAIN), ("load3", PLAIN), ("zero", PLAIN), ("cint", PLAIN),
    ("follower", PLAIN), ("sinks", FLIPPED),
]
# Cells that hold both halves, centred on the axis with A above it and B below it
BOTH_HALVES = ["input", "gm1", "feedback", "shunt", "load1", "gm2", "load2", "padding", "gm3", "load3", "zero",
               "cint", "follower"]
# The collector clamps, above and below the right end of their pair
CLAMPS = {"clamp_gm1": "gm1", "clamp_gm3": "gm3"}
# A pin of one side and its partner on the other
PARTNERS = {"CA": "CB", "BA": "BB", "EA": "EB", "A1": "B1", "A2": "B2", "PLUS_A": "PLUS_B", "MINUS_A": "MINUS_B"}
PARTNERS.update({b: a for a, b in list(PARTNERS.items())})

GAP = 3.0
CLAMP_GAP = 1.5
# Room for routes between the strip and the rails, and between the strip and the bias block
CHANNEL = 12.0
RAIL_WIDTH = 4.0
RAIL_SPACE = 3.0
# A rail piece given to a supply branch reaches this far beyond its pin on each side
RAIL_REACH = 6.0
PORT_LENGTH = 1.0
OUTPUT_PORT = 4.0
# The follower sinks' output buses lie 0.15 um from the axis, too near for mirrored routes, so each takes a
# Metal4 lead away from the axis to a port of the router
LEAD_WIDTH = 1.0
LEAD_END = 3.0
# The clamps' gate tabs: tall enough for two Via1 cuts one above the other and narrower than two side by
# side, so that the Metal2 pad stays clear of the drain bus
TAB_HEIGHT = 1.0
TAB_LANDING = 0.6
# The feedback node's landing on the gm1 base bus starts this far from the bus's end next to Rin, clear of
# the sites that the router keeps for the collector and emitter at the bus ends
BASE_CLEARANCE = 3.0
# The gate line runs on a Metal5 spine below the strip, from which each tail takes its diodes' current; it is
# wide so that the drop along it stays small beside the tails' own gate-to-source spread
SPINE_WIDTH = 4.0
SPINE_GAP = 4.0
# TopVia2 cuts that join the VCC and GND straps to the rails of the lighter branches, which carry what the
# straps' own landings leave of the supply current, under 10 mA, at 10 mA a cut
JOIN_CUTS = 2
# Each rail is doubled on TopMetal2 and stitched to it by a 2 x 2 array of TopVia2 cuts at this pitch, and the
# lower GND rail to the GND strap over it, so that every tail's source bar sits near the GND port's potential
STITCH_PITCH = 20.0

# Largest currents at fast process and 85 C, in mA
GM1_SIDE = sizing.LARGEST_MA["E1"] / 2
GM2_SIDE = sizing.LARGEST_MA["E2"] / 2
GM3_SIDE = sizing.LARGEST_MA["E3"] / 2
FOLLOWER_SIDE = sizing.LARGEST_MA["B3P"]
GATE_MA = 1.3
CLAMP_MA = 0.1
SUPPLY_MA = 25.0
# The clamps carry current only while the supply comes up and none at the live point, so their branches are
# rated for none and take the smallest class. The start-up bench's ramps on the schematic, run with a probe in
# each clamp's drain, read at most 0.97 mA in a gm1 clamp and 6.3 mA in a gm3 clamp (fast_cold_high, 1 ns ramp).
CLAMP_BRANCH_MA = 0.0
# Classes taken for low resistance on the gain path, above the legs' own currents; the input and the tap
# take the largest class whose pads stay clear of the axis on their arrays' pins
INPUT_CLASS = 4.0
FEEDBACK_CLASS = 8.0
TAP_CLASS = 4.0
OUTPUT_CLASS = 8.0
ZERO_CLASS = 4.0

# Gain-path legs: each input, each side's feedback path (tap to Rf, Rf to the gm1 base) and each output
LEGS = [("INP", "INP", "input.A1"), ("INN", "INN", "input.B1"),
        ("COLP.out", "padding.A1", "feedback.A1"), ("FBP", "feedback.A2", "gm1.BA"),
        ("COLN.out", "padding.B1", "feedback.B1"), ("FBN", "feedback.B2", "gm1.BB"),
        ("OUTP", "padding.A2", "OUTP"), ("OUTN", "padding.B2", "OUTN")]


class LayoutError(ValueError):
    pass


def mirrored(box):
    return db.DBox(box.left, -box.top, box.right, -box.bottom)


class Placed:
    """One instance in the top cell: its role, primitive, placement and pins in the top cell's um.

    Each pin is renamed role.PIN, so that the router's legs can name it.
    """

    def __init__(self, role, primitive, trans):
        self.role = role
        self.primitive = primitive
        self.trans = trans
        self.pins = {}
        for pin in primitive.pins:
            taps = [Tap(trans * tap.point, tap.ohms) for tap in pin.taps]
            self.pins[pin.name] = Pin(f"{role}.{pin.name}", pin.layer, pin.box.transformed(trans), pin.role, taps)

    @property
    def box(self):
        return self.primitive.cell.dbbox().transformed(self.trans)

    def __getitem__(self, name):
        return self.pins[name]


def strip_cells(layout, tech):
    """Each strip role's primitive, built once a cell by the library's function under the name and with the
    parameters that opamp.cells gives it, so that every cell drawn is the signed-off one."""
    built, found = {}, {}
    for role, (name, kind, parameters) in cells.cells().items():
        if role in BIAS_ROLES:
            continue
        if name not in built:
            built[name] = PRIMITIVES[kind](layout, tech, name, **parameters)
        found[role] = built[name]
    return found


def axis_offset(role, primitive, orientation):
    """The y move that puts a cell on the axis: its own centre line, a tail's output, the sinks' two outputs."""
    pins = {pin.name: pin.box.transformed(db.DTrans(orientation)) for pin in primitive.pins}
    if role in ("tail_e1", "tail_e2"):
        return -pins["OUT"].center().y
    if role == "tail_e3":
        return -pins["E3"].center().y
    if role == "sinks":
        return -(pins["B3P"].center().y + pins["B3N"].center().y) / 2
    return 0.0


def place(tech, cell, parts):
    """The strip along the axis from x = 0, and the clamps above and below their pairs."""
    placed = {}
    cursor = 0.0
    for role, orientation in STRIP:
        primitive = parts[role]
        outline = primitive.cell.dbbox().transformed(db.DTrans(orientation))
        offset = axis_offset(role, primitive, orientation)
        if abs(tech.snap(offset) - offset) > 1e-9:
            raise LayoutError(f"{role}: its axis at y = {-offset:g} um is off the kit's grid")
        trans = db.DTrans(orientation, db.DVector(tech.snap(cursor - outline.left), offset))
        cell.insert(db.DCellInstArray(primitive.cell.cell_index(), trans))
        placed[role] = Placed(role, primitive, trans)
        cursor = placed[role].box.right + GAP

    for role, host in CLAMPS.items():
        primitive = parts[role]
        outline = primitive.cell.dbbox()
        # Flipped above the pair, so that the drain faces the pair's collector bus
        x = tech.snap(placed[host].box.right - outline.right)
        y = tech.snap(placed[host].box.top + CLAMP_GAP + outline.top)
        for side, trans in (("upper", db.DTrans(FLIPPED, db.DVector(x, y))),
                            ("lower", db.DTrans(PLAIN, db.DVector(x, -y)))):
            cell.insert(db.DCellInstArray(primitive.cell.cell_index(), trans))
            placed[f"{role}_{side}"] = Placed(f"{role}_{side}", primitive, trans)
    return placed


def partner(placed, pin):
    """The pin of the other half that mirrors a pin of the upper half, or the pin's mirror image where no
    cell's pin is one (a rail piece, a ring's upper side, a lead)."""
    role, name = pin.name.split(".", 1)
    other = None
    if name == "GND_top":
        other = placed[role]["GND"]
    elif role.endswith("_upper"):
        other = placed[role[:-len("upper")] + "lower"].pins.get(name)
    elif role in placed and name in PARTNERS:
        other = placed[role].pins[PARTNERS[name]]
    if other is None:
        return Pin(f"{pin.name}'", pin.layer, mirrored(pin.box), pin.role)
    if other.box == mirrored(pin.box):
        return other
    # A narrowed pin: the same part of its partner, which the partner's box must hold
    image = mirrored(pin.box)
    if other.taps or not other.box.contains(image.p1) or not other.box.contains(image.p2):
        raise LayoutError(f"{other.name} does not hold the mirror image of {pin.name}")
    return Pin(other.name, other.layer, image, other.role)


def landing(router, tech, pin, other, class_ma, toward):
    """A gain-path pin and its partner narrowed to one landing each, midway between a tap of each.

    The two halves' heads interleave, so their taps are no mirror images. Each of the pair of taps nearest
    toward (an x in um) is replaced by one at the landing, with the bus's squares from there to the head on
    top of the head's own ohms, so that both legs count the same bus.
    """
    pairs = [(tap, min(other.taps, key=lambda each: abs(each.point.x - tap.point.x))) for tap in pin.taps]
    first, second = min(pairs, key=lambda pair: abs((pair[0].point.x + pair[1].point.x) / 2 - toward))
    middle = (first.point.x + second.point.x) / 2
    x = tech.snap(middle)
    half = router.landing_width(pin, class_ma) / 2
    found = []
    for each, tap in ((pin, first), (other, second)):
        box = db.DBox(x - half, each.box.bottom, x + half, each.box.top)
        if not each.box.contains(box.p1) or not each.box.contains(box.p2):
            raise LayoutError(f"{each.name}: no room for its landing at x = {x:g} um")
        bus = abs(middle - tap.point.x) / each.box.height() * router.magic_rules.sheet(each.layer)
        found.append(Pin(each.name, each.layer, box, each.role, [Tap(db.DPoint(x, tap.point.y), tap.ohms + bus)]))
    return found


def narrowed(router, tech, pin, class_ma, x):
    """A pin without taps narrowed to one landing centred at x."""
    half = router.landing_width(pin, class_ma) / 2
    box = db.DBox(tech.snap(x) - half, pin.box.bottom, tech.snap(x) + half, pin.box.top)
    if not pin.box.contains(box.p1) or not pin.box.contains(box.p2):
        raise LayoutError(f"{pin.name}: no room for its landing at x = {x:g} um")
    return Pin(pin.name, pin.layer, box, pin.role)


def on_head(router, tech, pin, class_ma, toward):
    """A pin narrowed to one landing over its head nearest toward (an x in um), for a net that is not
    mirrored; the leg then meets the head's tap where it lands."""
    tap = min(pin.taps, key=lambda each: abs(each.point.x - toward))
    x, half = tech.snap(tap.point.x), router.landing_width(pin, class_ma) / 2
    box = db.DBox(x - half, pin.box.bottom, x + half, pin.box.top)
    if not pin.box.contains(box.p1) or not pin.box.contains(box.p2):
        raise LayoutError(f"{pin.name}: no room for its landing at x = {x:g} um")
    return Pin(pin.name, pin.layer, box, pin.role, [Tap(db.DPoint(x, tap.point.y), tap.ohms)])


def thirds(pin):
    """A wide source bar as three landings side by side, so that the strap takes the tail's current at three
    places along the bar rather than through one end of it."""
    box, step = pin.box, pin.box.width() / 3
    return [Pin(pin.name, pin.layer, db.DBox(box.left + index * step, box.bottom, box.left + (index + 1) * step,
                                              box.top), pin.role) for index in range(3)]


def ring_top(layout, tech, each):
    """The side of a centred cell's ring above the axis: its GND pin, or that pin's mirror image."""
    pin = each["GND"]
    if pin.box.bottom > 0:
        return pin
    image = mirrored(pin.box)
    metal = db.Region(each.primitive.cell.begin_shapes_rec(layout.layer(*tech.layer("Metal1"))))
    inside = db.Region(image.transformed(each.trans.inverted()).to_itype(layout.dbu))
    if not (inside - metal).is_empty():
        raise LayoutError(f"{each.role}: no ring metal at the mirror image of its GND pin")
    return Pin(f"{each.role}.GND_top", "Metal1", image, pin.role)


def gate_tab(layout, tech, each):
    """A Metal1 tab from a guarded device's gate line to a landing for two Via1 cuts beside its drain bus.

    The drain bus covers the whole gate line on Metal2, so the gate is reached from a tab out to the side,
    towards the ring and clear of the source and drain strips. Gives the tab's boxes and the landing as a
    router pin, in the top cell's um.
    """
    cell = each.primitive.cell
    gate = next(pin.box for pin in each.primitive.pins if pin.name == "G")
    space = tech.rule("M1_b")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Metal1")))).merged()
    others = metal.not_interacting(db.Region(gate.to_itype(layout.dbu))).decompose_trapezoids_to_region()
    others = [polygon.bbox().to_dtype(layout.dbu) for polygon in others.each()]
    low = gate.top - TAB_HEIGHT
    beside = [box for box in others
              if box.right <= gate.left and box.top > low - space and box.bottom < gate.top + space]
    below = [box for box in others if box.left >= gate.left - space and box.right <= gate.right + space
             and box.bottom < gate.bottom and box.top > low - space]
    if not beside:
        raise LayoutError(f"{each.role}: no ring beside the gate line to bound its tab")
    left = tech.snap(max(box.right for box in beside) + space)
    right = tech.snap(min([gate.left] + [box.left - space for box in below]), up=False)
    if right - left < TAB_LANDING - 1e-9:
        raise LayoutError(f"{each.role}: no room for a tab beside the gate line")
    landing = db.DBox(left, low, left + TAB_LANDING, gate.top)
    boxes = [db.DBox(left, gate.bottom, gate.left + tech.grid, gate.top), db.DBox(left, low, right, gate.top)]
    return ([box.transformed(each.trans) for box in boxes],
            Pin(f"{each.role}.G", "Metal1", landing.transformed(each.trans)))


def sinks_leads(tech, sinks):
    """A Via3 array on each of the sinks' output buses and a Metal4 lead away from the axis to a port.

    Gives the shapes by layer, and the upper lead's port; the lower one is its mirror image.
    """
    bus = sinks["B3P"].box
    # On a whole micrometre, so that the port's middle is a node of the grid
    x = round(bus.left) + 2.0
    size, space = tech.rule("Vn_a"), tech.rule("Vn_b")
    middle = tech.snap(bus.center().y)
    cuts = [db.DBox(left, bottom, left + size, bottom + size)
            for left in (x - space / 2 - size, x + space / 2)
            for bottom in (middle - space / 2 - size, middle + space / 2)]
    low = tech.snap(middle - space / 2 - size - tech.rule("Vn_c1"), up=False)
    lead = db.DBox(x - LEAD_WIDTH / 2, low, x + LEAD_WIDTH / 2, LEAD_END)
    shapes = {"Via3": cuts + [mirrored(cut) for cut in cuts], "Metal4": [lead, mirrored(lead)]}
    port = Pin("sinks.B3P_lead", "Metal4", db.DBox(lead.left, LEAD_END - 1.0, lead.right, LEAD_END))
    return shapes, port


class Bars:
    """The block's own bars: TopMetal1 rails, GND inside VCC above and below the strip, each pair joined at
    one end, and the gate line's Metal5 spine below the strip."""

    def __init__(self, tech, strip, first_tail, bias_left):
        reach = tech.snap(max(strip.top, -strip.bottom) + CHANNEL)
        self.ground_y = reach + RAIL_WIDTH / 2
        self.supply_y = self.ground_y + RAIL_WIDTH + RAIL_SPACE
        left = tech.snap(strip.left)
        right = tech.snap(bias_left - CHANNEL / 2)
        offset = RAIL_WIDTH + RAIL_SPACE
        self.rails = {
            "VCC": db.DBox(left - offset, self.supply_y - RAIL_WIDTH / 2, right - offset,
                           self.supply_y + RAIL_WIDTH / 2),
            "GND": db.DBox(left, self.ground_y - RAIL_WIDTH / 2, right, self.ground_y + RAIL_WIDTH / 2),
        }
        vcc, gnd = self.rails["VCC"], self.rails["GND"]
        self.joins = {"VCC": db.DBox(vcc.left, -vcc.top, vcc.left + RAIL_WIDTH, vcc.top),
                      "GND": db.DBox(gnd.right - RAIL_WIDTH, -gnd.top, gnd.right, gnd.top)}
        y = tech.snap(strip.bottom - SPINE_GAP - SPINE_WIDTH / 2)
        self.spine = db.DBox(tech.snap(first_tail - RAIL_REACH), y - SPINE_WIDTH / 2, right, y + SPINE_WIDTH / 2)

    def draw(self, drawing):
        for net, rail in self.rails.items():
            for box in (rail, mirrored(rail), self.joins[net]):
                drawing.box("TopMetal1", box)
        drawing.box("Metal5", self.spine)

    def piece(self, net, pin, upper=True):
        """The part of a rail over a pin's x range and a little beyond, as a router pin."""
        rail = self.rails[net] if upper else mirrored(self.rails[net])
        left, right = max(pin.box.left - RAIL_REACH, rail.left), min(pin.box.right + RAIL_REACH, rail.right)
        if right - left < RAIL_WIDTH:
            raise LayoutError(f"{pin.name}: the {net} rail does not reach over it")
        return Pin(f"{net}.rail", "TopMetal1", db.DBox(left, rail.bottom, right, rail.top))

    def end(self, net, upper=True):
        """The rail's right end, where the bias block's supplies join it."""
        rail = self.rails[net] if upper else mirrored(self.rails[net])
        return Pin(f"{net}.rail", "TopMetal1", db.DBox(rail.right - 4 * RAIL_REACH, rail.bottom, rail.right,
                                                       rail.top))

    def spine_piece(self, pin):
        left = max(pin.box.left - RAIL_REACH, self.spine.left)
        right = min(pin.box.right + RAIL_REACH, self.spine.right)
        return Pin("GATE.spine", "Metal5", db.DBox(left, self.spine.bottom, right, self.spine.top))

    def spine_end(self):
        return Pin("GATE.spine", "Metal5", db.DBox(self.spine.right - 4 * RAIL_REACH, self.spine.bottom,
                                                   self.spine.right, self.spine.top))

    @property
    def box(self):
        total = db.DBox(self.spine)
        for net, rail in self.rails.items():
            total += rail + mirrored(rail) + self.joins[net]
        return total


def diode_ma(parameters, largest):
    """A tail's diode units' current on the gate line, at the tail's largest output current."""
    if "ratio" in parameters:
        ratio = parameters["ratio"]
        return largest / ratio * (1 if ratio % 2 == 0 else 2)
    return largest * sum(parameters["diodes"].values()) / sum(parameters["outputs"].values())


def source_ma(parameters, largest):
    """A tail's source bar current: its largest output with its diode units' share."""
    return largest + diode_ma(parameters, largest)


def join_cuts(tech, drawing, rail, strap):
    """TopVia2 cuts where a rail crosses a strap, in a row along the strap."""
    size, space, enclosure = tech.rule("TV2_a"), tech.rule("TV2_b"), max(tech.rule("TV2_c"), tech.rule("TV2_d"))
    overlap = rail & strap
    if overlap.empty() or overlap.height() < size + 2 * enclosure or overlap.width() < size + 2 * enclosure:
        raise LayoutError(f"the rail at {rail} crosses the strap at {strap} too little for a TopVia2 cut")
    y = tech.snap(overlap.center().y - size / 2)
    x = tech.snap(overlap.left + enclosure)
    count = 0
    while count < JOIN_CUTS and x + size <= overlap.right - enclosure + 1e-9:
        drawing.rect("TopVia2", x, y, x + size, y + size)
        x = tech.snap(x + size + space)
        count += 1
    if count < JOIN_CUTS:
        raise LayoutError(f"the rail at {rail} crosses the strap at {strap} with room for {count} TopVia2 cuts")


def stitch_rails(layout, tech, drawing, cell, bars):
    """TopMetal2 over each rail, joined to it by TopVia2 arrays along its length, clear of the straps' stacks."""
    size, space, enclosure = tech.rule("TV2_a"), tech.rule("TV2_b"), max(tech.rule("TV2_c"), tech.rule("TV2_d"))
    taken = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("TopVia2"))))
    span = 2 * size + space
    for rail in [each for net in ("VCC", "GND") for each in (bars.rails[net], mirrored(bars.rails[net]))]:
        drawing.box("TopMetal2", rail)
        if rail.height() < span + 2 * enclosure:
            raise LayoutError(f"the rail at {rail} is too narrow for a 2 x 2 TopVia2 array")
        bottom = tech.snap(rail.center().y - span / 2)
        x = tech.snap(rail.left + enclosure)
        while x + span <= rail.right - enclosure + 1e-9:
            array = db.DBox(x, bottom, x + span, bottom + span)
            keep = db.Region(array.enlarged(space, space).to_itype(layout.dbu))
            if (keep & taken).is_empty():
                for left in (x, x + size + space):
                    for low in (bottom, bottom + size + space):
                        drawing.rect("TopVia2", left, low, left + size, low + size)
            x = tech.snap(x + STITCH_PITCH)


def miller_opamp(layout, tech, bias=layout_bias.bias):
    """The top cell with its route report and net table; bias(layout, tech) gives the bias block."""
    parts = strip_cells(layout, tech)
    cell = layout.create_cell(NAME)
    drawing = Drawing(layout, cell, tech)
    p = place(tech, cell, parts)
    strip = db.DBox()
    for each in p.values():
        strip += each.box

    block = bias(layout, tech)
    if block.cell.name != BIAS_NAME or sorted(pin.name for pin in block.pins) != sorted(BIAS_PINS):
        raise LayoutError(f"the bias block must be {BIAS_NAME} with pins {', '.join(BIAS_PINS)}")
    outline = block.cell.dbbox()
    trans = db.DTrans(db.DVector(tech.snap(strip.right + CHANNEL - outline.left), -tech.snap(outline.center().y)))
    cell.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    p["bias"] = Placed("bias", block, trans)

    bars = Bars(tech, strip, p["tail_e1"].box.left, p["bias"].box.left)
    bars.draw(drawing)
    contents = strip + p["bias"].box + bars.box
    half = tech.snap(max(contents.top, -contents.bottom) + CHANNEL / 2)
    area = db.DBox(tech.snap(contents.left - 1.0 - PORT_LENGTH), -half, tech.snap(contents.right + CHANNEL / 2),
                   half)

    # Ports: the inputs at the left edge in line with their pins, the outputs at the top and bottom edges
    inn = p["input"]["B1"].box
    ports = {"INN": Pin("INN", "Metal3", db.DBox(area.left, tech.snap(inn.center().y - 0.5),
                                                 area.left + PORT_LENGTH, tech.snap(inn.center().y + 0.5)))}
    ports["INP"] = Pin("INP", "Metal3", mirrored(ports["INN"].box))

    leads, lead = sinks_leads(tech, p["sinks"])
    tabs, gates = [], []
    for role in CLAMPS:
        for side in ("upper", "lower"):
            boxes, gate = gate_tab(layout, tech, p[f"{role}_{side}"])
            tabs += boxes
            gates.append(gate)
    scratch = layout.create_cell(f"{NAME}_leads")
    for layer, boxes in leads.items():
        for box in boxes:
            scratch.shapes(layout.layer(*tech.layer(layer))).insert(box)

    router = Router(tech, Ratings(), area)
    router.add_obstacles(layout, cell)
    router.add_obstacles(layout, scratch)
    layout.delete_cell(scratch.cell_index())
    branches = {}

    def differential(names, upper, current, class_ma=None, nets=None):
        """A pair of routes mirrored about the axis, each a branch of a circuit net where nets are given."""
        router.add_differential(names[0], upper, names[1], [partner(p, pin) for pin in upper], current, class_ma)
        if nets:
            branches.update(zip(names, nets))

    # The gain path's pins on the arrays, each landed midway between its head and the other half's
    gm1 = p["gm1"].box.center().x
    rin = landing(router, tech, p["input"]["A2"], p["input"]["B2"], FEEDBACK_CLASS, gm1)
    rf_base = landing(router, tech, p["feedback"]["A2"], p["feedback"]["B2"], FEEDBACK_CLASS, gm1)
    rf_tap = landing(router, tech, p["feedback"]["A1"], p["feedback"]["B1"], TAP_CLASS, p["padding"].box.left)
    tap = landing(router, tech, p["padding"]["A1"], p["padding"]["B1"], TAP_CLASS, p["feedback"].box.right)
    inputs = landing(router, tech, p["input"]["B1"], p["input"]["A1"], INPUT_CLASS, p["input"].box.left)
    # The outputs cross the axis, so each leaves straight to its edge from a head of its own, right of the
    # feedback tap's landing
    padding = p["padding"].box
    heads = {"OUTP": on_head(router, tech, p["padding"]["A2"], OUTPUT_CLASS, padding.right),
             "OUTN": on_head(router, tech, p["padding"]["B2"], OUTPUT_CLASS, padding.right)}
    for net, y in (("OUTP", area.top - OUTPUT_PORT / 2 - 0.5), ("OUTN", area.bottom + OUTPUT_PORT / 2 + 0.5)):
        x = heads[net].box.center().x
        ports[net] = Pin(net, "Metal4", db.DBox(x - OUTPUT_PORT / 2, y - OUTPUT_PORT / 2 - 0.5, x + OUTPUT_PORT / 2,
                                                y + OUTPUT_PORT / 2 + 0.5))

    # The gm1 base draws almost nothing, so Rin's current meets Rf's where the base's branch leaves. Its
    # landing sits at the end of the base bus next to Rin, which puts the wire between them on Rf's side,
    # where an ohm costs a fifth of what it costs on Rin's.
    base_bus = p["gm1"]["BA"]
    base = narrowed(router, tech, base_bus, FEEDBACK_CLASS,
                    base_bus.box.left + router.landing_width(base_bus, FEEDBACK_CLASS) / 2 + BASE_CLEARANCE)

    # Signal pairs, the gain path first, since its landings are fixed and its pads are wide
    router.add_differential("FBP", [rin[0], base, rf_base[0], p["shunt"]["A2"]],
                            "FBN", [rin[1], partner(p, base), rf_base[1], p["shunt"]["B2"]], 0.0, FEEDBACK_CLASS)
    router.add_differential("INN", [ports["INN"], inputs[0]], "INP", [ports["INP"], inputs[1]], 0.0, INPUT_CLASS)
    router.add_differential("COLP.out", [tap[0], rf_tap[0], p["gm3"]["CA"]],
                            "COLN.out", [tap[1], rf_tap[1], p["gm3"]["CB"]], 0.0, TAP_CLASS)
    branches.update({"COLP.out": "COLP", "COLN.out": "COLN"})
    differential(("C1P", "C1N"), [p["gm1"]["CA"], p["load1"]["A2"], p["shunt"]["A1"], p["gm2"]["BA"]], GM1_SIDE)
    differential(("C2P", "C2N"), [p["gm2"]["CA"], p["load2"]["A2"], p["cint"]["PLUS_A"], p["follower"]["BA"]],
                 GM2_SIDE)
    differential(("COLP", "COLN"), [p["gm3"]["CA"], p["load3"]["A2"]], GM3_SIDE)
    differential(("COLP.zero", "COLN.zero"), [p["load3"]["A2"], p["zero"]["A1"]], 0.0, ZERO_CLASS,
                 ("COLP", "COLN"))
    differential(("B3P", "B3N"), [p["follower"]["EA"], p["gm3"]["BA"], lead], FOLLOWER_SIDE)
    for role, pair, collector, emitter in (("clamp_gm1", "gm1", "C1P", "E1"), ("clamp_gm3", "gm3", "COLP", "E3")):
        clamp, other = p[f"{role}_upper"], collector.replace("P", "N")
        differential((f"{collector}.clamp", f"{other}.clamp"), [clamp["D"], p[pair]["CA"]], CLAMP_BRANCH_MA,
                     nets=(collector, other))
        differential((f"{emitter}.clamp.upper", f"{emitter}.clamp.lower"), [clamp["S"], p[pair]["EA"]],
                     CLAMP_BRANCH_MA, nets=(emitter, emitter))

    # Supplies: the gm3 pull-ups and the gm3 tail on TopMetal2 straps, VCC on the axis and GND over the
    # lower GND rail; the lighter branches, each at its own current, to the rails, which cross the straps
    router.add_supply("VCC", [p["load3"]["A1"], p["load3"]["B1"]], 2 * GM3_SIDE, "TopMetal2", 0.0)
    tails = {role: cells.cells()[role][2] for role in ("tail_e1", "tail_e2", "sinks", "tail_e3")}
    largest = {"tail_e1": sizing.LARGEST_MA["E1"], "tail_e2": sizing.LARGEST_MA["E2"],
               "sinks": sizing.LARGEST_MA["B3P"] + sizing.LARGEST_MA["B3N"], "tail_e3": sizing.LARGEST_MA["E3"]}
    sources = {role: source_ma(tails[role], largest[role]) for role in tails}
    router.add_supply("GND", thirds(p["tail_e3"]["GND"]), sources["tail_e3"], "TopMetal2", -bars.ground_y)
    for role, pin, current in (("load1", "A1", GM1_SIDE), ("load2", "A1", GM2_SIDE),
                               ("follower", "CA", FOLLOWER_SIDE)):
        differential((f"VCC.{role}.upper", f"VCC.{role}.lower"), [p[role][pin], bars.piece("VCC", p[role][pin])],
                     current, nets=("VCC", "VCC"))
    for role in BOTH_HALVES:
        top = ring_top(layout, tech, p[role])
        differential((f"GND.{role}.upper", f"GND.{role}.lower"), [top, bars.piece("GND", top)], 0.0,
                     nets=("GND", "GND"))
    for role in CLAMPS:
        ring = p[f"{role}_upper"]["GND"]
        differential((f"GND.{role}.upper", f"GND.{role}.lower"), [ring, bars.piece("GND", ring)], 0.0,
                     nets=("GND", "GND"))

    # Tails: the emitters through the axis, and the turned tails' source bars, which stand across it too
    router.add_symmetric("E1", [p["gm1"]["EA"], p["gm1"]["EB"], p["tail_e1"]["OUT"]], 2 * GM1_SIDE)
    router.add_symmetric("E2", [p["gm2"]["EA"], p["gm2"]["EB"], p["tail_e2"]["OUT"]], 2 * GM2_SIDE)
    router.add_symmetric("E3", [p["gm3"]["EA"], p["gm3"]["EB"], p["tail_e3"]["E3"]], 2 * GM3_SIDE)
    for role in ("tail_e1", "tail_e2"):
        bar = p[role]["GND"]
        router.add_symmetric(f"GND.{role}", [bar, bars.piece("GND", bar), bars.piece("GND", bar, upper=False)],
                             sources[role])
        branches[f"GND.{role}"] = "GND"

    # Crossing nets: the parallel arrays bring these out on the far side of the axis, so P and N are routed
    # one after the other rather than mirrored
    router.add_net("OUTP", [heads["OUTP"], ports["OUTP"]], 0.0, OUTPUT_CLASS)
    router.add_net("OUTN", [heads["OUTN"], ports["OUTN"]], 0.0, OUTPUT_CLASS)
    router.add_net("ZP", [p["zero"]["A2"], p["cint"]["MINUS_A"]], 0.0, ZERO_CLASS)
    router.add_net("ZN", [p["zero"]["B2"], p["cint"]["MINUS_B"]], 0.0, ZERO_CLASS)

    # The gate line from the spine to each tail's diode units, and the clamps' gates
    for role in tails:
        line = p[role]["IN"]
        router.add_net(f"GATE.{role}", [line, bars.spine_piece(line)], diode_ma(tails[role], largest[role]))
        branches[f"GATE.{role}"] = "GATE"
    bias_pins = p["bias"]
    router.add_net("GATE.bias", [bias_pins["GATE"], bars.spine_end()], GATE_MA)
    branches["GATE.bias"] = "GATE"
    router.add_net("CLAMP", [bias_pins["CLAMP"]] + gates, CLAMP_MA)
    sinks_bar = p["sinks"]["GND"]
    router.add_net("GND.sinks", [sinks_bar, bars.piece("GND", sinks_bar)], sources["sinks"])
    branches["GND.sinks"] = "GND"

    # The bias block takes what the strip leaves of the supply current
    strip_vcc = 2 * (GM1_SIDE + GM2_SIDE + GM3_SIDE + FOLLOWER_SIDE)
    for name, terminals, current in (
            ("VCC.bias", [bias_pins["VCC"], bars.end("VCC")], SUPPLY_MA - strip_vcc),
            ("GND.bias", [bias_pins["GND"], bars.end("GND", upper=False)], SUPPLY_MA - sum(sources.values()))):
        router.add_net(name, terminals, current)
        branches[name] = name.split(".")[0]
    router.route()
    route = router.draw(layout, cell)
    for layer, boxes in list(leads.items()) + [("Metal1", tabs)]:
        for box in boxes:
            route.shapes(layout.layer(*tech.layer(layer))).insert(box)

    # The straps join the rails: VCC's at the rails' left join, GND's along the lower GND rail
    straps = {net: router.strap(net) for net in ("VCC", "GND")}
    join_cuts(tech, drawing, bars.joins["VCC"], straps["VCC"].box)
    join_cuts(tech, drawing, mirrored(bars.rails["GND"]), straps["GND"].box)
    stitch_rails(layout, tech, drawing, cell, bars)
    for net, port in ports.items():
        drawing.box(port.layer, port.box)
        drawing.pin(net, port.layer, port.box)
    for net, strap in straps.items():
        ports[net] = drawing.pin(net, strap.layer, strap.box)
    files = {f"route/{NAME}.txt": router.report(LEGS), f"route/{NAME}.nets.toml": router.net_table(branches)}
    return Primitive(cell, list(ports.values()), schematic.build(), files=files, lengths=router.lengths())


def write(layout, primitive, out):
    """The GDS, route report and net table through temporary names; the block's SPICE is the committed
    schematic, so none is written."""
    targets = {out / "gds" / f"{NAME}.gds": None}
    targets.update({out / relative: text for relative, text in primitive.files.items()})
    for path, text in targets.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        part = Path(str(path) + ".part")
        if text is None:
            options = db.SaveLayoutOptions()
            options.format = "GDS2"
            options.gds2_max_cellname_length = 255
            layout.write(str(part), options)
        else:
            part.write_text(text)
    for path in targets:
        os.replace(str(path) + ".part", path)


def clear(out):
    """Remove the block's files and any half-written ones, so that nothing of a failed build looks good."""
    for path in (out / "gds" / f"{NAME}.gds", out / "route" / f"{NAME}.txt", out / "route" / f"{NAME}.nets.toml"):
        for stale in (path, Path(str(path) + ".part")):
            if stale.exists():
                stale.unlink()


def run(kit=None, out=None, bias=layout_bias.bias):
    """Entry under klayout, with the -rd arguments."""
    out = Path(out or "build")
    clear(out)
    try:
        tech = Tech(kit or KIT)
        layout = db.Layout()
        layout.dbu = DBU
        layout.technology_name = TECHNOLOGY
        primitive = miller_opamp(layout, tech, bias)
        write(layout, primitive, out)
    except Exception as error:
        clear(out)
        print(f"{NAME} build: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"built {NAME}")
    for line in differential_lengths(primitive.lengths):
        print(f"  {NAME} {line}")
