"""The amplifier's bias block: reference, start-up and enable, placed and routed as one cell."""

import sys
from pathlib import Path

import klayout.db as db

from sg13layout import build
from sg13layout.geometry import SUPPLY, Drawing, Pin
from sg13layout.netlist import Primitive, Subcircuit
from sg13layout.ratings import Ratings, current_class
from sg13layout.router import Bus, Router
from sg13layout.tech import DBU, KIT, TECHNOLOGY, Tech

from . import cells, schematic, sizing

NAME = "miller_opamp_bias"
PORTS = ["GATE", "CLAMP", "VCC", "GND"]
SOURCE = "opamp.layout_bias"

# Rows from the GND bar up to the VCC bar, each a list of columns of instances stacked top to bottom
FLOORPLAN = [
    [["XENABLE1"]],
    [["XSWITCH1"], ["XCLAMP_SENSE1"], ["XCLAMP_CAP1"], ["XSENSE1", "XSENSE2"], ["XCOMPARATOR1"], ["XFILTER_CAP1"],
     ["XDETECTOR1"], ["XLOGIC1"], ["XLOGIC2"], ["XLOGIC3"], ["XHOLD_CAP1"]],
    [["XREFERENCE_MIRROR1"], ["XSTACK1", "XVBE1"], ["XDELTA1"], ["XCLAMP_DIODE1", "XKICK_SENSE1"], ["XREFERENCE1"],
     ["XKICK1"], ["XKICK_CAP1"]],
]
INSTANCES = [name for row in FLOORPLAN for column in row for name in column]

GAP = 2.0
ROW_GAP = 2.0
# Room for the ports and a column of routing on the left, and for the routing on the right
LEFT_MARGIN = 4.0
RIGHT_MARGIN = 2.0
BAR = 2.0
PORT_LENGTH = 1.0

# The reference's PGATE mirror carries 0.117 mA a unit at typical, and no current in the block rises more than
# 1.3 times by fast_cold_high
UNIT_MA = 0.117
FAST_FACTOR = 1.3
SUPPLY_MA = 3.0
SUPPLIES = ("VCC", "GND")
NET_UNITS = {"GATE": sizing.REFERENCE_OUTPUT_UNITS}
# Routed first: the supplies and the gate line, the widest nets, then the reference, then the start-up
ORDER = ["VCC", "GND", "GATE", "PGATE", "STACK", "MIDDLE", "DELTAC", "DELTAE", "VBEE", "DETECT_TAIL", "THRESHOLD",
         "KICK", "SENSE_MIDDLE", "SENSE", "DETECT", "HYSTERESIS", "HOLD", "RELEASE", "CLAMP"]


class BiasError(ValueError):
    pass


def lines():
    """The schematic's line of each instance of the block, by instance name, in the schematic's order."""
    found = {line.split()[0]: line for line in schematic.build().lines}
    missing = [name for name in INSTANCES if name not in found]
    if missing:
        raise BiasError(f"the schematic has no instance {', '.join(missing)}")
    return {name: line for name, line in found.items() if name in INSTANCES}


def current_ma(net):
    if net in SUPPLIES:
        return SUPPLY_MA
    return round(NET_UNITS.get(net, 1) * UNIT_MA * FAST_FACTOR, 6)


def _moved(pins, vector):
    return {pin.name: Pin(pin.name, pin.layer, pin.box.moved(vector)) for pin in pins}


def _place(layout, tech, cell, parts):
    """Rows of columns from the bottom, each cell centred in its column; the placement of each instance."""
    placed = {}
    y = BAR + ROW_GAP
    for row in FLOORPLAN:
        heights = [sum(parts[name].cell.dbbox().height() for name in column) + GAP * (len(column) - 1)
                   for column in row]
        row_height = max(heights)
        x = LEFT_MARGIN
        for column, height in zip(row, heights):
            width = max(parts[name].cell.dbbox().width() for name in column)
            top = y + (row_height + height) / 2
            for name in column:
                box = parts[name].cell.dbbox()
                vector = db.DVector(tech.snap(x + (width - box.width()) / 2 - box.left),
                                    tech.snap(top - box.top))
                cell.insert(db.DCellInstArray(parts[name].cell.cell_index(), db.DTrans(vector)))
                placed[name] = vector
                top -= box.height() + GAP
            x += width + GAP
        y += row_height + ROW_GAP
    return placed


class _Joins:
    """Metal that the block draws inside a cell's ring where the router's stack for a pin can't stand alone."""

    def __init__(self, drawing, tech):
        self.drawing = drawing
        self.tech = tech
        self.metal1_space = tech.rule("M1_e")
        self.metal2_space = tech.rule("Mn_e")

    def ring(self, cell_box, ring):
        """Inside and outside of a ring whose lower side is its pin, in a cell centred on the ring."""
        side = ring.box.height()
        centre = cell_box.center().y
        outer = db.DBox(ring.box.left, ring.box.bottom, ring.box.right, 2 * centre - ring.box.bottom)
        return outer.enlarged(-side, -side), outer

    def source_to_ring(self, source, ring, inside):
        """The source bar down to the ring across the whole inside, as the mirror ties its sources; the
        stack lands on this strap, so the source's current does not run along the ring."""
        self.drawing.rect("Metal1", inside.left, inside.bottom, inside.right, source.box.bottom)
        return Pin(ring.name, "Metal1", db.DBox(inside.left, ring.box.bottom, inside.right, source.box.bottom))

    def drain_out(self, drain, outer, down=False):
        """A drain bus on across the ring, up or down, where a stack of the net's class finds room."""
        box = drain.box
        if down:
            self.drawing.rect("Metal2", box.left, outer.bottom, box.right, box.bottom)
            return Pin(drain.name, "Metal2", db.DBox(box.left, outer.bottom, box.right, box.top))
        self.drawing.rect("Metal2", box.left, box.top, box.right, outer.top)
        return Pin(drain.name, "Metal2", db.DBox(box.left, box.bottom, box.right, outer.top))

    def gate_out(self, gate, drain, inside, cell_box):
        """The gate line widened on Metal1 left of the drain bus, a column of Via1 and a Metal2 landing out
        over the ring's left side; a drain riser crosses the gate line's height, so no stack fits on it."""
        tech = self.tech
        top = tech.snap(inside.top - self.metal1_space, up=False)
        metal1 = self.drawing.rect("Metal1", tech.snap(inside.left + self.metal1_space), gate.box.bottom,
                                   gate.box.right, top)
        landing = self.drawing.rect("Metal2", cell_box.left, gate.box.bottom,
                                    tech.snap(drain.box.left - self.metal2_space, up=False), top)
        enclosure = tech.rule("V1_c1")
        cuts = db.DBox(metal1.left, metal1.bottom, landing.right, top).enlarged(-enclosure, -enclosure)
        self.drawing.cut_array("Via1", cuts, tech.rule("V1_a"), tech.rule("V1_b"), 0.0)
        return Pin(gate.name, "Metal2", landing)

    def diode(self, collector, base, outer, supply):
        """Collector and base of a diode-connected npn13G2 strapped across the gap between their buses; a
        supply's strap goes on up across the ring, since its stack would cover the emitter bus."""
        self.drawing.rect("Metal2", collector.box.left, collector.box.top, collector.box.right, base.box.bottom)
        if not supply:
            return Pin(collector.name, "Metal2", db.DBox(collector.box.left, collector.box.bottom,
                                                         collector.box.right, base.box.top))
        self.drawing.rect("Metal2", base.box.left, base.box.top, base.box.right, outer.top)
        return Pin(base.name, "Metal2", db.DBox(base.box.left, base.box.bottom, base.box.right, outer.top))


def _terminals(joins, instances, kinds, parts, placed, pins):
    """Each net's pins for the router, after the joins drawn inside the cells."""
    terminals = {}

    def add(net, name, pin):
        pin = Pin(f"{name}.{pin.name}", pin.layer, pin.box)
        terminals.setdefault(net, []).append(Bus(pin) if pin.layer == "Metal3" else pin)

    for name, (cell_name, nodes) in instances.items():
        net_of = dict(zip(parts[name].subcircuit.ports, nodes))
        own = dict(pins[name])
        kind = kinds[cell_name]
        cell_box = parts[name].cell.dbbox().moved(placed[name])
        if kind == "guard_ring":
            inside, outer = joins.ring(cell_box, own["GND"])
            if net_of["S"] == net_of["GND"]:
                own["GND"] = joins.source_to_ring(own.pop("S"), own["GND"], inside)
            own["G"] = joins.gate_out(own["G"], own["D"], inside, cell_box)
            own["D"] = joins.drain_out(own["D"], outer)
        elif kind == "guarded_npn" and net_of["C"] == net_of["B"]:
            _, outer = joins.ring(cell_box, own["GND"])
            own["C"] = joins.diode(own["C"], own.pop("B"), outer, net_of["C"] in SUPPLIES)
        elif kind == "mos_pair":
            # The ring's pin is the pair's last port, GND or VCC
            _, outer = joins.ring(cell_box, own[parts[name].subcircuit.ports[-1]])
            for port in ("DA", "DB"):
                if net_of[port] in SUPPLIES:
                    own[port] = joins.drain_out(own[port], outer, down=port == "DB")
        for port, pin in own.items():
            add(net_of[port], name, pin)
    return terminals


def bias(layout, tech):
    """The bias block in the given layout; its cells are the signed-off ones, built here by name."""
    by_name = {name: (kind, parameters) for name, kind, parameters in cells.cells().values()}
    instances = {name: (line.split()[-1], line.split()[1:-1]) for name, line in lines().items()}

    parts, made = {}, {}
    for name, (cell_name, _) in instances.items():
        if cell_name not in made:
            if layout.has_cell(cell_name):
                raise BiasError(f"cell {cell_name} already exists in the layout")
            kind, parameters = by_name[cell_name]
            made[cell_name] = build.PRIMITIVES[kind](layout, tech, cell_name, **parameters)
        parts[name] = made[cell_name]
    if layout.has_cell(NAME):
        raise BiasError(f"cell {NAME} already exists in the layout")
    cell = layout.create_cell(NAME)
    drawing = Drawing(layout, cell, tech)
    placed = _place(layout, tech, cell, parts)
    pins = {name: _moved(parts[name].pins, vector) for name, vector in placed.items()}

    contents = cell.dbbox()
    width = tech.snap(contents.right + RIGHT_MARGIN)
    height = tech.snap(contents.top + ROW_GAP + BAR)
    area = db.DBox(0, 0, width, height)

    # Supply bars along the bottom and top edges, and the gate line and clamp ports on the left edge
    ratings = Ratings(tech.kit)
    # The bars are where the top cell lands its strap stacks
    ports = {"GND": Pin("GND", "Metal2", db.DBox(0, 0, width, BAR), SUPPLY),
             "VCC": Pin("VCC", "Metal2", db.DBox(0, height - BAR, width, height), SUPPLY)}
    for net, y in (("GATE", pins["XREFERENCE_MIRROR1"]["GATE"].box.center().y),
                   ("CLAMP", pins["XCLAMP_SENSE1"]["D"].box.center().y)):
        side = max(current_class(current_ma(net), ratings, tech).widths["Metal3"], PORT_LENGTH)
        box = db.DBox(0, tech.snap(y - side / 2, up=False), PORT_LENGTH, tech.snap(y + side / 2))
        ports[net] = Pin(net, "Metal3", box)
    for port in ports.values():
        drawing.box(port.layer, port.box)

    kinds = {name: kind for name, (kind, _) in by_name.items()}
    terminals = _terminals(_Joins(drawing, tech), instances, kinds, parts, placed, pins)
    for net, port in ports.items():
        terminals[net].append(port)
    left_out, foreign = set(terminals) - set(ORDER), set(ORDER) - set(terminals)
    if left_out or foreign:
        raise BiasError(f"the routing order leaves out {sorted(left_out)} and names {sorted(foreign)}, "
                        "which are not the block's")

    router = Router(tech, ratings, area, axis=tech.snap(height / 2))
    router.add_obstacles(layout, cell)
    for net in ORDER:
        router.add_net(net, terminals[net], current_ma(net))
    router.route()
    router.draw(layout, cell)
    for port in ports.values():
        drawing.pin(port.name, port.layer, port.box)

    subcircuit = Subcircuit(NAME, PORTS)
    for name, (_, nodes) in instances.items():
        subcircuit.instance(name[1:].rstrip("0123456789"), nodes, parts[name].subcircuit)
    files = {f"route/{NAME}.txt": router.report(), f"route/{NAME}.nets.toml": router.net_table()}
    return Primitive(cell, [ports[net] for net in PORTS], subcircuit, files=files, lengths=router.lengths())


def run(kit=None, out=None):
    """Entry under klayout, with the -rd arguments."""
    out = Path(out or "build")
    try:
        tech = Tech(kit or KIT)
        layout = db.Layout()
        layout.dbu = DBU
        layout.technology_name = TECHNOLOGY
        block = bias(layout, tech)
        build.write(layout, block, out, SOURCE)
    except Exception as error:
        build.clear(out, NAME)
        print(f"{SOURCE}: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"built {NAME}")
