"""npn13G2 pair in ABBA order with a dummy at each end, inside a substrate ring."""

import klayout.db as db

from . import pcells
from .geometry import Drawing, shapes_on, union
from .guard_ring import substrate_ring
from .mos import via1
from .netlist import Primitive, Subcircuit
from .ratings import Ratings, even_width

EMITTER_LENGTH = "0.9u"
EMITTER_WIDTH = "0.07u"
NX_RANGE = (1, 10)
DEVICE_GAP = 0.6
RING_GAP = 0.6
BUS_WIDTH = 1.0
BASE_BUS_WIDTH = 0.6
BASE_STRAP_WIDTH = 0.4
WIRE_SPACE = 0.3
PORTS = ["CA", "BA", "EA", "CB", "BB", "EB", "GND"]


class PairError(ValueError):
    pass


def order(units):
    """Slot order: a dummy at each end and ABBA repeated."""
    return "D" + "ABBA" * (units // 2) + "D"


def _boxes(layout, cell, tech, name, purpose="drawing"):
    return shapes_on(layout, cell, tech.layer(name, purpose))


def device_geometry(layout, cell, tech):
    """Collector and base bars, emitter strap and outline of one npn13G2 cell."""
    pins = sorted(_boxes(layout, cell, tech, "Metal1", "pin"), key=lambda box: box.center().y)
    if len(pins) != 2:
        raise PairError(f"npn13G2 cell has {len(pins)} Metal1 pins, expected collector and base")
    metal1 = _boxes(layout, cell, tech, "Metal1")
    base = union(box for box in metal1 if box.overlaps(pins[0]))
    collector = union(box for box in metal1 if box.overlaps(pins[1]))
    emitter = union(_boxes(layout, cell, tech, "Metal2"))
    activ = union(_boxes(layout, cell, tech, "Activ"))
    if emitter.empty() or activ.empty():
        raise PairError("npn13G2 cell has no emitter strap or no Activ")
    return {"collector": collector, "base": base, "emitter": emitter, "activ": activ}


def netlist(name, nx, units):
    """The pair's subcircuit, devices in drawing order, without drawing anything."""
    if isinstance(nx, bool) or not isinstance(nx, int) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
        raise PairError(f"{name}: Nx must be a whole number from {NX_RANGE[0]} to {NX_RANGE[1]}, got {nx}")
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise PairError(f"{name}: units per side must be even and at least 2 for ABBA order, got {units}")
    subcircuit = Subcircuit(name, PORTS)
    for kind in order(units):
        nodes = {"A": ["CA", "BA", "EA", "GND"], "B": ["CB", "BB", "EB", "GND"], "D": ["GND"] * 4}[kind]
        subcircuit.device("Q", nodes, "npn13G2", Nx=nx, le=EMITTER_LENGTH, we=EMITTER_WIDTH)
    return subcircuit


def _check_straps(name, tech, device_ma, collector_cuts, collector, emitter):
    """Each device's collector strap, its via array and its emitter strap against the LEF ratings."""
    ratings = Ratings()
    limits = [("collector via array", collector_cuts * ratings.cut("Via1")),
              ("collector strap", collector.width() * ratings.metal("Metal1")),
              ("emitter strap", emitter.width() * ratings.metal("Metal2"))]
    for part, rating in limits:
        if rating < device_ma - 1e-9:
            raise PairError(f"{name}: the {part} of each device is rated {rating:g} mA, "
                            f"under its share of {device_ma:g} mA")


def bus_width(tech, current_ma):
    """Collector and emitter bus width that carries a side's current at the tech LEF's Metal2 rating.

    The width is an even number of grid steps, so that both sides stay mirror images on the grid.
    """
    if current_ma is None:
        return BUS_WIDTH
    if isinstance(current_ma, bool) or not isinstance(current_ma, (int, float)) or not current_ma > 0:
        raise PairError(f"current_ma must be a positive number of mA, got {current_ma!r}")
    return even_width(tech, current_ma, Ratings().metal("Metal2"), BUS_WIDTH)


def pair(layout, tech, name, nx, units, current_ma=None):
    subcircuit = netlist(name, nx, units)
    try:
        width = bus_width(tech, current_ma)
    except PairError as error:
        raise PairError(f"{name}: {error}") from error
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    device = pcells.place(layout, "npn13G2", {"Nx": nx, "le": EMITTER_LENGTH, "we": EMITTER_WIDTH})

    def check(cuts, shape):
        if current_ma is not None:
            _check_straps(name, tech, current_ma / units, cuts, shape["collector"], shape["emitter"])

    pins = draw_row(drawing, device, order(units), width, check)
    return Primitive(cell, pins, subcircuit)


def bus_levels(tech, collector, width):
    """Emitter, collector and base bus levels above the collector, and the base strap's left and right."""
    space1 = tech.rule("M1_e")
    space2 = tech.rule("Mn_e")
    gap = max(WIRE_SPACE, space1, space2)
    emitter_bus = (collector.top + gap, collector.top + gap + width)
    collector_bus = (emitter_bus[1] + gap, emitter_bus[1] + gap + width)
    base_bus = (collector_bus[1] + gap, collector_bus[1] + gap + BASE_BUS_WIDTH)
    strap_left = tech.snap(collector.right + gap)
    return emitter_bus, collector_bus, base_bus, strap_left, strap_left + BASE_STRAP_WIDTH


def draw_row(drawing, device, slots, width, check=None):
    """npn13G2 in a row in slot order, strapped to buses, inside a substrate ring; returns the pins.

    Slot D is a dummy tied to the ring, A a device strapped up to buses above the centre line and B one
    flipped about it and strapped down. check, if given, is called with each device's collector cut count
    and the device geometry.
    """
    layout, cell, tech = drawing.layout, drawing.cell, drawing.tech
    shape = device_geometry(layout, device, tech)
    collector, emitter, activ = shape["collector"], shape["emitter"], shape["activ"]

    # Levels measured outward from the centre line, the same for both sides
    emitter_bus, collector_bus, base_bus, strap_left, strap_right = bus_levels(tech, collector, width)

    pitch = tech.snap(activ.width() + DEVICE_GAP)
    placed = []
    for index, kind in enumerate(slots):
        offset = tech.snap(index * pitch - activ.center().x)
        flipped = kind == "B"
        cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1, 0, flipped, offset, 0)))
        placed.append((kind, offset))

    # Straps of the active devices, each side the mirror image of the other
    levels = (emitter_bus, collector_bus, base_bus, strap_left, strap_right)
    for kind, offset in placed:
        if kind == "D":
            continue
        cuts = draw_straps(drawing, shape, levels, offset, 1 if kind == "A" else -1)
        if check is not None:
            check(cuts, shape)

    actives = [offset for kind, offset in placed if kind != "D"]
    bus_left = min(actives) + min(collector.left, emitter.left)
    bus_right = max(actives) + strap_right
    pins = []
    for sign, side in [(1, "A"), (-1, "B")]:
        for label, level in [("E", emitter_bus), ("C", collector_bus), ("B", base_bus)]:
            box = drawing.rect("Metal2", bus_left, sign * level[0], bus_right, sign * level[1])
            pins.append(drawing.pin(label + side, "Metal2", box))

    bridge_implant(drawing, device, [(kind == "B", offset) for kind, offset in placed])

    pins.append(ring_with_dummies(drawing, shape, [(0.0, placed)]))
    return pins


def draw_straps(drawing, shape, levels, offset, sign, y=0.0):
    """Straps of one device from its terminals to its buses, up for sign 1 and down for sign -1.

    levels are bus_levels' for a device centred at y; returns the count of collector Via1 cuts.
    """
    collector, base, emitter = shape["collector"], shape["base"], shape["emitter"]
    emitter_bus, collector_bus, base_bus, strap_left, strap_right = levels

    def side_rect(layer, x0, y0, x1, y1):
        return drawing.rect(layer, offset + x0, y + sign * y0, offset + x1, y + sign * y1)

    side_rect("Metal2", emitter.left, emitter.top - 0.2, emitter.right, emitter_bus[1])
    side_rect("Metal1", collector.left, collector.bottom, collector.right, collector_bus[1])
    side_rect("Metal1", base.right - 0.1, base.bottom, strap_right, base.top)
    side_rect("Metal1", strap_left, base.bottom, strap_right, base_bus[1])
    cuts = []
    for left, right, level in [(collector.left, collector.right, collector_bus),
                               (strap_left, strap_right, base_bus)]:
        box = db.DBox(offset + left, level[0], offset + right, level[1])
        if sign < 0:
            box = db.DBox(box.left, -box.top, box.right, -box.bottom)
        box = box.moved(db.DVector(0, y))
        cuts.append(via1(drawing, box))
    return cuts[0]


def bridge_implant(drawing, device, placed, y=0.0):
    """pSD between neighbours of a row of (flipped, offset), which would otherwise leave a gap under the rule."""
    implant = union(shapes_on(drawing.layout, device, drawing.tech.layer("pSD")))
    for (flipped, offset), (next_flipped, next_offset) in zip(placed, placed[1:]):
        low = max(implant.bottom if not flipped else -implant.top,
                  implant.bottom if not next_flipped else -implant.top)
        high = min(implant.top if not flipped else -implant.bottom,
                   implant.top if not next_flipped else -implant.bottom)
        drawing.rect("pSD", offset + implant.right - 0.1, y + low, next_offset + implant.left + 0.1, y + high)


def ring_with_dummies(drawing, shape, rows):
    """The substrate ring, symmetric about the centre line, and the end dummies of each row tied to it on
    all three terminals; returns the ring's GND pin.

    rows holds each row's centre line and its (kind, offset) slots.
    """
    collector, base = shape["collector"], shape["base"]
    contents = drawing.cell.dbbox()
    half_height = max(contents.top, -contents.bottom) + RING_GAP
    inner = db.DBox(contents.left - RING_GAP, -half_height, contents.right + RING_GAP, half_height)
    _, ground = substrate_ring(drawing, inner)
    for y, placed in rows:
        for position, (kind, offset) in enumerate(placed):
            if kind != "D":
                continue
            left = offset + min(collector.left, base.left)
            right = offset + max(collector.right, base.right)
            if position == 0:
                left = inner.left - 0.1
            else:
                right = inner.right + 0.1
            drawing.rect("Metal1", left, y + base.bottom, right, y + collector.top)
    return ground
