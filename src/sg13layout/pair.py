"""npn13G2 pair in ABBA order with a dummy at each end, inside a substrate ring."""

import klayout.db as db

from . import pcells
from .geometry import Drawing, shapes_on, union
from .guard_ring import substrate_ring
from .netlist import Primitive, Subcircuit
from .ratings import Ratings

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
    return max(BUS_WIDTH, 2 * tech.snap(current_ma / Ratings().metal("Metal2") / 2))


def pair(layout, tech, name, nx, units, current_ma=None):
    subcircuit = netlist(name, nx, units)
    try:
        width = bus_width(tech, current_ma)
    except PairError as error:
        raise PairError(f"{name}: {error}") from error
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    device = pcells.place(layout, "npn13G2", {"Nx": nx, "le": EMITTER_LENGTH, "we": EMITTER_WIDTH})
    shape = device_geometry(layout, device, tech)
    collector, base, emitter, activ = shape["collector"], shape["base"], shape["emitter"], shape["activ"]

    space1 = tech.rule("M1_e")
    space2 = tech.rule("Mn_e")
    via = tech.rule("V1_a")
    via_space = tech.rule("V1_b1")
    via_enclosure = tech.rule("V1_c1")

    # Levels measured outward from the centre line, the same for both sides
    gap = max(WIRE_SPACE, space1, space2)
    emitter_bus = (collector.top + gap, collector.top + gap + width)
    collector_bus = (emitter_bus[1] + gap, emitter_bus[1] + gap + width)
    base_bus = (collector_bus[1] + gap, collector_bus[1] + gap + BASE_BUS_WIDTH)
    strap_left = tech.snap(collector.right + gap)
    strap_right = strap_left + BASE_STRAP_WIDTH

    slots = order(units)
    pitch = tech.snap(activ.width() + DEVICE_GAP)
    placed = []
    for index, kind in enumerate(slots):
        offset = tech.snap(index * pitch - activ.center().x)
        flipped = kind == "B"
        cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1, 0, flipped, offset, 0)))
        placed.append((kind, offset))

    def side_rect(layer, sign, offset, x0, y0, x1, y1):
        return drawing.rect(layer, offset + x0, sign * y0, offset + x1, sign * y1)

    # Straps of the active devices, each side the mirror image of the other
    for kind, offset in placed:
        if kind == "D":
            continue
        sign = 1 if kind == "A" else -1
        side_rect("Metal2", sign, offset, emitter.left, emitter.top - 0.2, emitter.right, emitter_bus[1])
        side_rect("Metal1", sign, offset, collector.left, collector.bottom, collector.right, collector_bus[1])
        side_rect("Metal1", sign, offset, base.right - 0.1, base.bottom, strap_right, base.top)
        side_rect("Metal1", sign, offset, strap_left, base.bottom, strap_right, base_bus[1])
        cuts = []
        for left, right, level in [(collector.left, collector.right, collector_bus),
                                   (strap_left, strap_right, base_bus)]:
            box = db.DBox(offset + left, level[0], offset + right, level[1])
            if sign < 0:
                box = db.DBox(box.left, -box.top, box.right, -box.bottom)
            cuts.append(drawing.cut_array("Via1", box, via, via_space, via_enclosure))
        if current_ma is not None:
            _check_straps(name, tech, current_ma / units, cuts[0], collector, emitter)

    actives = [offset for kind, offset in placed if kind != "D"]
    bus_left = min(actives) + min(collector.left, emitter.left)
    bus_right = max(actives) + strap_right
    pins = []
    for sign, suffix in [(1, "A"), (-1, "B")]:
        for label, level in [("E", emitter_bus), ("C", collector_bus), ("B", base_bus)]:
            box = drawing.rect("Metal2", bus_left, sign * level[0], bus_right, sign * level[1])
            pins.append(drawing.pin(label + suffix, "Metal2", box))

    # Bridge the implant between neighbours, which would otherwise leave a pSD gap under the rule
    implant = union(shapes_on(layout, device, tech.layer("pSD")))
    for (kind, offset), (next_kind, next_offset) in zip(placed, placed[1:]):
        low = max(implant.bottom if kind != "B" else -implant.top,
                  implant.bottom if next_kind != "B" else -implant.top)
        high = min(implant.top if kind != "B" else -implant.bottom,
                   implant.top if next_kind != "B" else -implant.bottom)
        drawing.rect("pSD", offset + implant.right - 0.1, low, next_offset + implant.left + 0.1, high)

    # Dummies tied to the ring on all three terminals
    contents = cell.dbbox()
    half_height = max(contents.top, -contents.bottom) + RING_GAP
    inner = db.DBox(contents.left - RING_GAP, -half_height, contents.right + RING_GAP, half_height)
    outer, ground = substrate_ring(drawing, inner)
    for position, (kind, offset) in enumerate(placed):
        if kind != "D":
            continue
        left = offset + min(collector.left, base.left)
        right = offset + max(collector.right, base.right)
        if position == 0:
            left = inner.left - 0.1
        else:
            right = inner.right + 0.1
        drawing.rect("Metal1", left, base.bottom, right, collector.top)
    pins.append(ground)
    return Primitive(cell, pins, subcircuit)
