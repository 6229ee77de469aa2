"""Geometric checks of matched primitives, read from the written GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .tech import Tech


class CheckError(RuntimeError):
    pass


class Unit:
    """One drawn device: its group (A, B or D for a dummy) and its marker centroid."""

    def __init__(self, group, x, y, area):
        self.group = group
        self.x = x
        self.y = y
        self.area = area

    def __repr__(self):
        return f"Unit({self.group}, {self.x:.3f}, {self.y:.3f})"


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, expected one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, cell


def _layer(layout, tech, name, purpose="drawing"):
    number, datatype = tech.layer(name, purpose)
    return layout.layer(number, datatype)


def _connectivity(layout, cell, tech):
    """Nets of the metal stack down to diffusion and poly, named by the pin labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"]:
        layers[name] = l2n.make_layer(_layer(layout, tech, name), name)
    texts = [l2n.make_text_layer(_layer(layout, tech, name, "text"), f"{name}_text")
             for name in ["Metal1", "Metal2"]]
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    stack = [diffusion, layers["GatPoly"], layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"]]
    for layer in stack:
        l2n.connect(layer)
    for lower, upper in [(diffusion, layers["Cont"]), (layers["GatPoly"], layers["Cont"]),
                         (layers["Cont"], layers["Metal1"]), (layers["Metal1"], layers["Via1"]),
                         (layers["Via1"], layers["Metal2"])]:
        l2n.connect(lower, upper)
    l2n.connect(layers["Metal1"], texts[0])
    l2n.connect(layers["Metal2"], texts[1])
    l2n.extract_netlist()
    return l2n, layers, diffusion


def _net_name(l2n, layer, point):
    net = l2n.probe_net(layer, point)
    return net.name if net is not None and net.name else None


def _markers(layout, cell, tech, kind):
    """Device markers per top-level instance: emitter windows of npn13G2, channels of MOS."""
    if kind == "npn":
        region = db.Region(cell.begin_shapes_rec(_layer(layout, tech, "EmWind")))
    else:
        region = (db.Region(cell.begin_shapes_rec(_layer(layout, tech, "Activ")))
                  & db.Region(cell.begin_shapes_rec(_layer(layout, tech, "GatPoly"))))
    region.merge()
    grouped = []
    counted = 0
    for instance in cell.each_inst():
        inside = region & db.Region(instance.bbox())
        if not inside.is_empty():
            grouped.append(list(inside.each()))
            counted += inside.count()
    if counted != region.count():
        raise CheckError(f"{cell.name}: {region.count()} device markers but {counted} inside device instances")
    return grouped


def units(layout, cell, tech, groups):
    """Every device of the cell with its group, by the labelled net its marker reaches.

    groups maps a net name to a group letter, e.g. {"EA": "A", "EB": "B", "GND": "D"}.
    """
    has_npn = not db.Region(cell.begin_shapes_rec(_layer(layout, tech, "EmWind"))).is_empty()
    kind = "npn" if has_npn else "mos"
    l2n, layers, diffusion = _connectivity(layout, cell, tech)
    dbu = layout.dbu
    found = []
    for polygons in _markers(layout, cell, tech, kind):
        members = set()
        weight = sum_x = sum_y = 0.0
        for polygon in polygons:
            box = polygon.bbox()
            centre = box.center()
            if kind == "npn":
                names = {_net_name(l2n, layers["Metal1"], centre)}
            else:
                # Probe the diffusion just outside each side of the channel
                names = {_net_name(l2n, diffusion, db.Point(box.left - 20, centre.y)),
                         _net_name(l2n, diffusion, db.Point(box.right + 20, centre.y))}
            letters = {groups[name] for name in names if name in groups}
            if not letters:
                raise CheckError(f"{cell.name}: device at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) "
                                 f"reaches none of {sorted(groups)} (nets {sorted(map(str, names))})")
            members |= letters - {"D"} if letters - {"D"} else letters
            area = polygon.area() * dbu * dbu
            weight += area
            sum_x += centre.x * dbu * area
            sum_y += centre.y * dbu * area
        if len(members) != 1:
            raise CheckError(f"{cell.name}: one device mixes groups {sorted(members)}")
        found.append(Unit(members.pop(), sum_x / weight, sum_y / weight, weight))
    if not found:
        raise CheckError(f"{cell.name}: no devices found")
    return sorted(found, key=lambda unit: unit.x)


def within(value, tolerance):
    """A magnitude against a tolerance, blind to float rounding far below one database unit."""
    return abs(value) <= tolerance + 1e-9


def centroid(found, group):
    chosen = [unit for unit in found if unit.group == group]
    if not chosen:
        raise CheckError(f"no devices of group {group}")
    total = sum(unit.area for unit in chosen)
    return (sum(unit.x * unit.area for unit in chosen) / total,
            sum(unit.y * unit.area for unit in chosen) / total)


def centroid_offset(found):
    """Distance in x and y from the A centroid to the B centroid, in um."""
    a_x, a_y = centroid(found, "A")
    b_x, b_y = centroid(found, "B")
    return b_x - a_x, b_y - a_y


def order(found):
    return "".join(unit.group for unit in found)


def pins(layout, cell, tech, metals=("Metal1", "Metal2")):
    """Pin boxes by label: the pin shape on the label's metal that holds the label."""
    found = {}
    for metal in metals:
        shapes = db.Region(cell.begin_shapes_rec(_layer(layout, tech, metal, "pin")))
        iterator = cell.begin_shapes_rec(_layer(layout, tech, metal, "text"))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = shape.text.trans.disp
                point = iterator.trans() * db.Point(point.x, point.y)
                holders = [polygon.bbox() for polygon in shapes.each() if polygon.bbox().contains(point)]
                if len(holders) != 1:
                    raise CheckError(f"{cell.name}: label {shape.text_string} sits on "
                                     f"{len(holders)} {metal} pin shapes")
                if shape.text_string in found:
                    raise CheckError(f"{cell.name}: pin {shape.text_string} is labelled twice")
                found[shape.text_string] = (metal, holders[0].to_dtype(layout.dbu))
            iterator.next()
    return found


def mirrored_pins(layout, cell, tech, pairs, metals=("Metal1", "Metal2")):
    """Worst misplacement in um of each B pin against its A pin mirrored about the centre line."""
    found = pins(layout, cell, tech, metals)
    axis = cell.dbbox().center().y
    worst = 0.0
    for name_a, name_b in pairs:
        for name in (name_a, name_b):
            if name not in found:
                raise CheckError(f"{cell.name}: no pin {name}")
        metal_a, box_a = found[name_a]
        metal_b, box_b = found[name_b]
        if metal_a != metal_b:
            raise CheckError(f"{cell.name}: {name_a} on {metal_a} but {name_b} on {metal_b}")
        mirrored = db.DBox(box_a.left, 2 * axis - box_a.top, box_a.right, 2 * axis - box_a.bottom)
        misplacement = max(abs(mirrored.left - box_b.left), abs(mirrored.right - box_b.right),
                           abs(mirrored.bottom - box_b.bottom), abs(mirrored.top - box_b.top))
        worst = max(worst, misplacement)
    return worst


PAIR_GROUPS = {"EA": "A", "EB": "B", "GND": "D"}
PAIR_PINS = [("CA", "CB"), ("BA", "BB"), ("EA", "EB")]
MIRROR_GROUPS = {"IN": "A", "OUT": "B", "GND": "D"}


def check_cell(path, tech):
    """All geometric checks of one matched primitive; returns (passed, lines)."""
    layout, cell = load(path)
    labels = pins(layout, cell, tech)
    if "EA" in labels:
        kind, groups = "pair", PAIR_GROUPS
    elif "OUT" in labels:
        kind, groups = "mirror", MIRROR_GROUPS
    else:
        raise CheckError(f"{cell.name}: neither pair nor mirror pins ({sorted(labels)})")
    found = units(layout, cell, tech, groups)
    tolerance = tech.grid
    lines = []
    passed = True

    offset_x, offset_y = centroid_offset(found)
    good = within(offset_x, tolerance) and within(offset_y, tolerance)
    passed &= good
    lines.append(f"{'pass' if good else 'FAIL'} {cell.name} centroid: B - A = ({offset_x:.4f}, {offset_y:.4f}) um, "
                 f"allowed {tolerance} um")

    sequence = order(found)
    active = sequence.strip("D")
    if kind == "pair":
        good = sequence == "D" + active + "D" and active == "ABBA" * (len(active) // 4) and active
        expected = "D, ABBA repeated, D"
    else:
        good = "D" not in active and active == active[::-1] and "A" in active and "B" in active
        expected = "dummies at the ends, a palindrome between"
    passed &= bool(good)
    lines.append(f"{'pass' if good else 'FAIL'} {cell.name} order: {sequence} ({expected})")

    if kind == "pair":
        worst = mirrored_pins(layout, cell, tech, PAIR_PINS)
        good = within(worst, tolerance)
        passed &= good
        lines.append(f"{'pass' if good else 'FAIL'} {cell.name} pins: A and B mirror within {worst:.4f} um, "
                     f"allowed {tolerance} um")
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13layout.checks")
    parser.add_argument("layouts", nargs="+")
    parser.add_argument("--kit", default=None)
    arguments = parser.parse_args(argv)
    tech = Tech(arguments.kit) if arguments.kit else Tech()
    failed = 0
    for path in arguments.layouts:
        try:
            passed, lines = check_cell(path, tech)
        except CheckError as error:
            passed, lines = False, [f"FAIL {path}: {error}"]
        print("\n".join(lines))
        failed += not passed
    print(f"{len(arguments.layouts) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
