"""cap_cmim arrays of two capacitors in ABBA columns ringed by dummies, and the single guarded cap_cmim."""

import klayout.db as db

from . import pcells
from .geometry import Drawing, shapes_on, union
from .guard_ring import substrate_ring
from .netlist import Primitive, Subcircuit
from .tech import Tech

MODEL = "cap_cmim"
BUS_WIDTH = 1.0
RING_GAP = 1.0
STACK_PAD = 0.6
PORTS = ["PLUS_A", "MINUS_A", "PLUS_B", "MINUS_B", "GND"]
SINGLE_PORTS = ["PLUS", "MINUS", "GND"]
NODES = {"A": ["PLUS_A", "MINUS_A"], "B": ["PLUS_B", "MINUS_B"], "D": ["GND", "GND"]}
STACK = [("Via1", "Metal2", "V1"), ("Via2", "Metal3", "Vn"), ("Via3", "Metal4", "Vn"), ("Via4", "Metal5", "Vn")]


class CapacitorArrayError(ValueError):
    pass


def order(columns):
    """Column order for a given number of columns per capacitor: ABBA repeated."""
    return "ABBA" * (columns // 2)


def unit_geometry(layout, device, tech):
    """MIM, bottom plate and top plate of one cmim cell, moved so that the MIM's lower left corner is
    the origin, and the move."""
    mim = union(shapes_on(layout, device, tech.layer("MIM")))
    bottom = union(shapes_on(layout, device, tech.layer("Metal5")))
    top = union(shapes_on(layout, device, tech.layer("TopMetal1")))
    if mim.empty() or bottom.empty() or top.empty():
        raise CapacitorArrayError("cmim cell lacks its MIM, Metal5 or TopMetal1 plate")
    shift = db.DVector(-mim.left, -mim.bottom)
    return mim.moved(shift), bottom.moved(shift), top.moved(shift), shift


def check_counts(name, units, rows):
    """Refuse unit and row counts that the ABBA columns cannot take."""
    for label, value in (("units", units), ("rows", rows)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise CapacitorArrayError(f"{name}: {label} must be a whole number, got {value!r}")
    if units < 2 or units % 2:
        raise CapacitorArrayError(f"{name}: units per capacitor must be even and at least 2 "
                                  f"for ABBA columns, got {units}")
    if rows < 1 or units % rows:
        raise CapacitorArrayError(f"{name}: rows must divide the {units} units per capacitor, got {rows}")
    if (units // rows) % 2:
        raise CapacitorArrayError(f"{name}: {units} units in {rows} rows give {units // rows} columns "
                                  "per capacitor, which must be even for ABBA columns")


def check_unit(tech, name, unit):
    """Refuse a unit side that is no number, lies outside the kit's MIM limits or is off the grid."""
    if isinstance(unit, bool) or not isinstance(unit, (int, float)):
        raise CapacitorArrayError(f"{name}: unit must be a number of um, got {unit!r}")
    if unit < tech.rule("Mim_a"):
        raise CapacitorArrayError(f"{name}: unit = {unit:g} um is under the kit's minimum MIM width of "
                                  f"{tech.rule('Mim_a'):g} um (rule MIM.a)")
    if unit * unit < tech.rule("Mim_f"):
        raise CapacitorArrayError(f"{name}: unit = {unit:g} um gives a MIM of {unit * unit:g} um2, under the "
                                  f"kit's smallest MIM area of {tech.rule('Mim_f'):g} um2 (rule MIM.f)")
    if unit * unit > tech.rule("Mim_g"):
        raise CapacitorArrayError(f"{name}: unit = {unit:g} um exceeds the kit's largest MIM area of "
                                  f"{tech.rule('Mim_g'):g} um2 (rule MIM.g)")
    # Units are placed about centre lines, so half a unit must fall on the grid too
    if abs(unit / (2 * tech.grid) - round(unit / (2 * tech.grid))) > 1e-6:
        raise CapacitorArrayError(f"{name}: unit = {unit:g} um is not a multiple of {2 * tech.grid:g} um")


def _check(tech, name, unit, units, rows):
    check_unit(tech, name, unit)
    check_counts(name, units, rows)


def plates(layout, tech, unit):
    """The cmim PCell of one unit with its MIM, plates and move as unit_geometry gives them, the top plate
    widened to the TopMetal1 minimum where it is narrower."""
    device = pcells.place(layout, "cmim", {"w": pcells.length(unit), "l": pcells.length(unit)})
    mim, bottom, top, shift = unit_geometry(layout, device, tech)
    grow = max(0.0, tech.snap((tech.rule("TM1_a") - top.width()) / 2))
    return device, mim, bottom, top.enlarged(grow, grow), shift


def plate_space(tech, bottom):
    """Metal5 space beside a bottom plate."""
    # Plates of 10 um and more take the wide-metal space of rule Mn.f beside them
    space = tech.rule("Mn_f") if bottom.width() >= tech.rule("Mn_f_w") else tech.rule("Mn_e")
    return max(space, tech.rule("Mn_b"))


def grid(units, rows):
    """Group of each unit by (row, column), dummies all round."""
    active = order(units // rows)
    columns, levels = len(active) + 2, rows + 2

    def kind(row, column):
        if row in (0, levels - 1) or column in (0, columns - 1):
            return "D"
        return active[column - 1]

    return [[kind(row, column) for column in range(columns)] for row in range(levels)]


def netlist(name, unit, units, rows=1, tech=None):
    """The array's subcircuit, units in drawing order, without drawing anything."""
    _check(tech or Tech(), name, unit, units, rows)
    subcircuit = Subcircuit(name, PORTS)
    for line in grid(units, rows):
        for kind in line:
            subcircuit.device("C", NODES[kind], MODEL, w=pcells.length(unit), l=pcells.length(unit))
    return subcircuit


def capacitor_array(layout, tech, name, unit, units, rows=1):
    subcircuit = netlist(name, unit, units, rows, tech)

    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    device, mim, bottom, top, shift = plates(layout, tech, unit)

    top_width = tech.rule("TM1_a")
    top_space = tech.rule("TM1_b")
    cut = tech.rule("TV1_a")
    cut_bottom = tech.rule("TV1_c")
    cut_top = tech.rule("TV1_d")
    space = plate_space(tech, bottom)
    margin = bottom.top - mim.top
    if margin < cut + cut_bottom:
        raise CapacitorArrayError(f"{name}: the cmim bottom plate leaves no room for a TopVia1 beside the MIM")

    def double_grid(value):
        return round(2 * tech.snap(value / 2), 6)

    # Exit gap right of a column
    wire = tech.snap(cut + 2 * cut_bottom)
    minus_left = bottom.right + space
    feed_left = minus_left + wire + space
    feed_middle = feed_left + wire / 2
    tab_right = feed_middle + cut / 2 + cut_top
    tab_height = max(top_width, cut + 2 * cut_top)
    pitch_x = double_grid(max(tab_right + top_space - top.left, feed_left + wire + space - bottom.left))
    pitch_y = double_grid(max(bottom.height() + space, top.height() + top_space))

    per_capacitor = units // rows
    active = order(per_capacitor)
    columns = len(active) + 2
    levels = rows + 2
    xs = [tech.snap(index * pitch_x - ((columns - 1) * pitch_x + unit) / 2) for index in range(columns)]
    ys = [tech.snap(index * pitch_y - ((levels - 1) * pitch_y + unit) / 2) for index in range(levels)]

    groups = grid(units, rows)

    def kind(row, column):
        return groups[row][column]

    for row in range(levels):
        for column in range(columns):
            placement = db.DCplxTrans(xs[column] + shift.x, ys[row] + shift.y)
            cell.insert(db.DCellInstArray(device.cell_index(), placement))

    # Column strips
    first, last = ys[1], ys[rows]
    for column in range(1, columns - 1):
        x = xs[column]
        drawing.rect("Metal5", x + bottom.left, first + bottom.bottom, x + bottom.right, last + bottom.top)
        drawing.rect("TopMetal1", x + top.left, first + top.bottom, x + top.right, last + top.top)

    # Levels above the top dummy row
    outer = ys[-1]
    middle = unit / 2
    tie_reach = unit + margin - cut_bottom + cut_top
    pad_bottom = outer + max(top.top, tie_reach, middle + top_width / 2) + top_space
    climb_bottom = tech.snap(pad_bottom + (top_width - cut) / 2)
    minus_bus = (climb_bottom + cut + cut_bottom + space, climb_bottom + cut + cut_bottom + space + BUS_WIDTH)
    plus_bus = (minus_bus[1] + space, minus_bus[1] + space + top_width)
    span = (xs[0] + bottom.left, xs[-1] + bottom.right)

    def side_rect(layer, sign, x0, y0, x1, y1):
        return drawing.rect(layer, x0, sign * y0, x1, sign * y1)

    # Exits, A upward and B mirrored
    y = ys[rows]
    strip_top = y + bottom.top
    drop_bottom = tech.snap(y + top.top - tab_height / 2 - cut / 2)
    for column in range(1, columns - 1):
        sign = 1 if kind(rows, column) == "A" else -1
        x = xs[column]
        side_rect("Metal5", sign, x + bottom.right - wire, strip_top - wire, x + minus_left + wire, strip_top)
        side_rect("Metal5", sign, x + minus_left, strip_top - wire, x + minus_left + wire, minus_bus[1])
        side_rect("TopMetal1", sign, x + top.left, y + top.top - tab_height, x + tab_right, y + top.top)
        side_rect("TopVia1", sign, x + feed_middle - cut / 2, drop_bottom, x + feed_middle + cut / 2,
                  drop_bottom + cut)
        side_rect("Metal5", sign, x + feed_left, drop_bottom - cut_bottom, x + feed_left + wire,
                  climb_bottom + cut + cut_bottom)
        side_rect("TopVia1", sign, x + feed_middle - cut / 2, climb_bottom, x + feed_middle + cut / 2,
                  climb_bottom + cut)
        side_rect("TopMetal1", sign, x + feed_middle - top_width / 2, pad_bottom, x + feed_middle + top_width / 2,
                  plus_bus[1])

    pins = []
    for sign, suffix in [(1, "A"), (-1, "B")]:
        plus = side_rect("TopMetal1", sign, span[0], plus_bus[0], span[1], plus_bus[1])
        minus = side_rect("Metal5", sign, span[0], minus_bus[0], span[1], minus_bus[1])
        pins.append(drawing.pin("PLUS_" + suffix, "TopMetal1", plus))
        pins.append(drawing.pin("MINUS_" + suffix, "Metal5", minus))

    # Dummy ties on the outer side, and bridges
    for row in range(levels):
        for column in range(columns):
            if kind(row, column) != "D":
                continue
            x, y = xs[column], ys[row]
            if row in (0, levels - 1):
                sign = 1 if row else -1
                reach = sign * (middle + margin - cut_bottom)
                drawing.rect("TopVia1", x + middle - cut / 2, y + middle + reach, x + middle + cut / 2,
                             y + middle + reach - sign * cut)
                drawing.rect("TopMetal1", x + top.left, y + middle, x + top.right,
                             y + middle + reach + sign * cut_top)
            else:
                sign = 1 if column else -1
                reach = sign * (middle + margin - cut_bottom)
                drawing.rect("TopVia1", x + middle + reach, y + middle - cut / 2, x + middle + reach - sign * cut,
                             y + middle + cut / 2)
                drawing.rect("TopMetal1", x + middle, y + top.bottom, x + middle + reach + sign * cut_top,
                             y + top.top)
            if row in (0, levels - 1) and column < columns - 1:
                drawing.rect("TopMetal1", x + middle, y + middle - top_width / 2, xs[column + 1] + middle,
                             y + middle + top_width / 2)
            if column in (0, columns - 1) and row < levels - 1:
                drawing.rect("TopMetal1", x + middle - top_width / 2, y + middle, x + middle + top_width / 2,
                             ys[row + 1] + middle)

    # Substrate ring and corner stacks
    contents = cell.dbbox()
    half_width = max(contents.right, -contents.left) + RING_GAP
    half_height = max(contents.top, -contents.bottom) + RING_GAP
    inner = db.DBox(-half_width, -half_height, half_width, half_height)
    ring, ground = substrate_ring(drawing, inner)
    for column, sign in ((0, -1), (columns - 1, 1)):
        centre_x = sign * (inner.right + ring.right) / 2
        edge = xs[column] + (bottom.left if sign < 0 else bottom.right)
        for row in (0, levels - 1):
            centre_y = ys[row] + middle
            pad = db.DBox(centre_x - STACK_PAD / 2, centre_y - STACK_PAD / 2,
                          centre_x + STACK_PAD / 2, centre_y + STACK_PAD / 2)
            for via, metal, rules in STACK:
                drawing.box(metal, pad)
                drawing.cut_array(via, pad, tech.rule(f"{rules}_a"), tech.rule(f"{rules}_b"),
                                  tech.rule(f"{rules}_c1"))
            drawing.rect("Metal5", pad.center().x, pad.bottom, edge - sign * wire, pad.top)
    pins.append(ground)
    return Primitive(cell, pins, subcircuit)


def single_netlist(name, unit, tech=None):
    """The single capacitor's subcircuit, without drawing anything."""
    check_unit(tech or Tech(), name, unit)
    subcircuit = Subcircuit(name, SINGLE_PORTS)
    subcircuit.device("C", SINGLE_PORTS[:2], MODEL, w=pcells.length(unit), l=pcells.length(unit))
    return subcircuit


def guarded_capacitor(layout, tech, name, unit):
    """One cap_cmim with its MINUS and PLUS buses above it, centred on the origin in a substrate ring.

    The ring carries no device terminal; the capacitor has none to the substrate.
    """
    subcircuit = single_netlist(name, unit, tech)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell, tech)
    device, _, bottom, top, shift = plates(layout, tech, unit)
    top_width = tech.rule("TM1_a")
    space = plate_space(tech, bottom)
    corner = -unit / 2
    cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(corner + shift.x, corner + shift.y)))
    plate = drawing.rect("TopMetal1", corner + top.left, corner + top.bottom, corner + top.right, corner + top.top)

    # MINUS grows out of the bottom plate; PLUS lies beyond it over free Metal5, so TopVia1 can land under it
    left, right = corner + bottom.left, corner + bottom.right
    minus = drawing.rect("Metal5", left, corner + bottom.top, right, corner + bottom.top + BUS_WIDTH)
    plus = drawing.rect("TopMetal1", left, minus.top + space, right, minus.top + space + top_width)
    drawing.rect("TopMetal1", -top_width / 2, plate.center().y, top_width / 2, plus.top)

    # Centre everything drawn on the origin, on the grid
    contents = cell.dbbox()
    offset = db.DVector(-tech.snap(contents.center().x), -tech.snap(contents.center().y))
    cell.transform(db.DTrans(offset))
    pins = [drawing.pin("PLUS", "TopMetal1", plus.moved(offset)), drawing.pin("MINUS", "Metal5", minus.moved(offset))]
    _, ground = substrate_ring(drawing, cell.dbbox().enlarged(RING_GAP, RING_GAP))
    return Primitive(cell, pins + [ground], subcircuit)
