"""Geometric checks of matched primitives, read from the written GDS."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from .tech import KitError, Tech


# Dummies print as '-' because D names the fourth resistor of an array
DUMMY = "-"


class CheckError(RuntimeError):
    pass


class Unit:
    """One drawn device: its group (A, B, ... or DUMMY) and its marker centroid."""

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
    try:
        number, datatype = tech.layer(name, purpose)
    except KitError as error:
        raise CheckError(f"cannot read layer {name}.{purpose}: {error}") from error
    return layout.layer(number, datatype)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def _connectivity(layout, cell, tech):
    """Nets from diffusion and poly up to TopMetal1, named by the pin labels.

    Resistor bodies (PolyRes) conduct here, so a resistor chain is one net holding both its pins,
    and a MIM top plate connects only through Vmim.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ["Activ", "GatPoly", "PolyRes", "Cont", "MIM", "Vmim", *METALS, *CUTS]:
        layers[name] = l2n.make_layer(_layer(layout, tech, name), name)
    texts = {name: l2n.make_text_layer(_layer(layout, tech, name, "text"), f"{name}_text") for name in METALS}
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    poly = layers["GatPoly"] + layers["PolyRes"]
    l2n.register(poly, "poly")
    layers["poly"] = poly
    stack = [diffusion, poly, layers["Cont"], layers["MIM"], layers["Vmim"]]
    stack += [layers[name] for name in METALS + CUTS]
    for layer in stack:
        l2n.connect(layer)
    joins = [(diffusion, layers["Cont"]), (poly, layers["Cont"]), (layers["Cont"], layers["Metal1"]),
             (layers["MIM"], layers["Vmim"]), (layers["Vmim"], layers["TopMetal1"])]
    for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
        joins += [(layers[lower], layers[cut]), (layers[cut], layers[upper])]
    for lower, upper in joins:
        l2n.connect(lower, upper)
    for name in METALS:
        l2n.connect(layers[name], texts[name])
    l2n.extract_netlist()
    return l2n, layers, diffusion


def _labels_by_net(l2n, layers, layout, cell, tech):
    """Every label of the cell, grouped by the net its metal carries."""
    found = {}
    for name in METALS:
        iterator = cell.begin_shapes_rec(_layer(layout, tech, name, "text"))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                net = l2n.probe_net(layers[name], point)
                if net is not None:
                    found.setdefault(_net_key(net), set()).add(shape.text_string)
            iterator.next()
    return found


def _net_key(net):
    """Cluster ids count within a circuit, so a net is keyed by both."""
    return net.circuit().cell_index, net.cluster_id


def _net_labels(l2n, labels, layer, point):
    net = l2n.probe_net(layer, point)
    return labels.get(_net_key(net), set()) if net is not None else set()


KINDS = {
    # kind: marker layer and the layer probed at each marker for its net
    "npn": ("EmWind", "Metal1"),
    "capacitor": ("MIM", "MIM"),
    "resistor": ("PolyRes", "poly"),
}


def device_kind(layout, cell, tech):
    """The device kind of a matched primitive, or None for a cell with no devices."""
    for kind, (marker, _) in KINDS.items():
        if not db.Region(cell.begin_shapes_rec(_layer(layout, tech, marker))).is_empty():
            return kind
    channels = (db.Region(cell.begin_shapes_rec(_layer(layout, tech, "Activ")))
                & db.Region(cell.begin_shapes_rec(_layer(layout, tech, "GatPoly"))))
    return "mos" if not channels.is_empty() else None


def _markers(layout, cell, tech, kind):
    """Device markers per top-level instance: emitter windows, MIM plates, resistor bodies, channels."""
    if kind in KINDS:
        region = db.Region(cell.begin_shapes_rec(_layer(layout, tech, KINDS[kind][0])))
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
    """Every device of the cell with its group, by the labels on the net its marker reaches.

    groups maps a label to a group letter, e.g. {"EA": "A", "EB": "B", "GND": DUMMY}, or is a function
    of the label that returns a letter or None.
    """
    group_of = groups.get if isinstance(groups, dict) else groups
    kind = device_kind(layout, cell, tech)
    if kind is None:
        raise CheckError(f"{cell.name}: no devices found")
    l2n, layers, diffusion = _connectivity(layout, cell, tech)
    labels = _labels_by_net(l2n, layers, layout, cell, tech)
    dbu = layout.dbu
    found = []
    for polygons in _markers(layout, cell, tech, kind):
        members = set()
        weight = sum_x = sum_y = 0.0
        for polygon in polygons:
            box = polygon.bbox()
            centre = box.center()
            if kind == "mos":
                # Probe the diffusion just outside each side of the channel
                names = (_net_labels(l2n, labels, diffusion, db.Point(box.left - 20, centre.y))
                         | _net_labels(l2n, labels, diffusion, db.Point(box.right + 20, centre.y)))
            else:
                names = _net_labels(l2n, labels, layers[KINDS[kind][1]], centre)
            letters = {group_of(name) for name in names} - {None}
            if not letters:
                raise CheckError(f"{cell.name}: device at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) "
                                 f"reaches no labelled group (labels {sorted(names)})")
            members |= letters - {DUMMY} if letters - {DUMMY} else letters
            area = polygon.area() * dbu * dbu
            weight += area
            sum_x += centre.x * dbu * area
            sum_y += centre.y * dbu * area
        if len(members) != 1:
            raise CheckError(f"{cell.name}: one device mixes groups {sorted(members)}")
        found.append(Unit(members.pop(), sum_x / weight, sum_y / weight, weight))
    if not found:
        raise CheckError(f"{cell.name}: no devices found")
    return sorted(found, key=lambda unit: (unit.x, unit.y))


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


def centroid_spread(found):
    """Largest distance in x and in y between the centroids of any two active groups, in um."""
    groups = sorted({unit.group for unit in found} - {DUMMY})
    if len(groups) < 2:
        raise CheckError(f"{len(groups)} active groups ({', '.join(groups)}), two or more expected")
    points = [centroid(found, group) for group in groups]
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return max(xs) - min(xs), max(ys) - min(ys)


def order(found):
    return "".join(unit.group for unit in found)


def grid(found, tolerance):
    """Groups of a two-dimensional array as rows from the top, each row from the left."""
    rows = []
    for unit in sorted(found, key=lambda unit: -unit.y):
        if rows and abs(rows[-1][0].y - unit.y) <= tolerance:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return ["".join(unit.group for unit in sorted(row, key=lambda unit: unit.x)) for row in rows]


def row_order_good(sequence, kind):
    """The common-centroid order of a row of devices, and its description."""
    active = sequence.strip(DUMMY)
    if kind == "npn":
        good = bool(active) and sequence == DUMMY + active + DUMMY and active == "ABBA" * (len(active) // 4)
        return good, "a dummy, ABBA repeated, a dummy"
    leading = len(sequence) - len(sequence.lstrip(DUMMY))
    trailing = len(sequence) - len(sequence.rstrip(DUMMY))
    good = (leading >= 1 and leading == trailing and DUMMY not in active and active == active[::-1]
            and len(set(active)) >= 2)
    return good, "as many dummies at each end, a palindrome between"


def rows_order_good(rows):
    """Rows of equal length with the same number of dummies at each end of every row, none inside, and the
    active devices, read a row at a time from the top, a palindrome of two groups or more.

    Read that way a palindrome is unchanged by a half turn of the array.
    """
    if not rows or len({len(row) for row in rows}) != 1:
        return False
    ends = {(len(row) - len(row.lstrip(DUMMY)), len(row) - len(row.rstrip(DUMMY))) for row in rows}
    active = "".join(row.strip(DUMMY) for row in rows)
    if len(ends) != 1 or min(ends.pop()) < 1 or len({len(row.strip(DUMMY)) for row in rows}) != 1:
        return False
    return DUMMY not in active and active == active[::-1] and len(set(active)) >= 2


def grid_order_good(rows):
    """Dummies all round, no dummy inside, and the inside the same when turned half a turn."""
    if len(rows) < 3 or len({len(row) for row in rows}) != 1 or len(rows[0]) < 3:
        return False
    inside = [row[1:-1] for row in rows[1:-1]]
    border = rows[0] + rows[-1] + "".join(row[0] + row[-1] for row in rows[1:-1])
    turned = [row[::-1] for row in reversed(inside)]
    return set(border) == {DUMMY} and DUMMY not in "".join(inside) and inside == turned


def ratio_group(found):
    """Whether the devices are an npn13G2 ratio group: A and B of unequal counts, where a pair has them equal."""
    letters = [unit.group for unit in found]
    return letters.count("A") != letters.count("B")


def ratio_order_good(rows):
    """An odd number of rows of equal length, the same number of dummies at each end of every row and none
    inside, and the one A in the middle of the middle row with B all round it."""
    if len(rows) % 2 == 0 or len({len(row) for row in rows}) != 1:
        return False
    ends = {(len(row) - len(row.lstrip(DUMMY)), len(row) - len(row.rstrip(DUMMY))) for row in rows}
    if len(ends) != 1:
        return False
    leading, trailing = ends.pop()
    if leading < 1 or leading != trailing:
        return False
    active = [row[leading:-trailing] for row in rows]
    middle = active[len(rows) // 2]
    return (len(middle) % 2 == 1 and middle[len(middle) // 2] == "A"
            and "".join(active).count("A") == 1 and set("".join(active)) == {"A", "B"})


def pins(layout, cell, tech, metals=tuple(METALS)):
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


def mirrored_pins(layout, cell, tech, pairs, metals=tuple(METALS)):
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


def guard_rings(layout, cell, tech):
    """Closed, contacted tap rings of Activ: (kind, ring polygon, region inside it), in dbu."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(_layer(layout, tech, name)))

    activ = region("Activ")
    activ.merge()
    implant = region("pSD")
    well = region("NWell")
    contacts = region("Cont")
    found = []
    for polygon in activ.each():
        if polygon.holes() == 0:
            continue
        ring = db.Region(polygon)
        if (contacts & ring).is_empty():
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (ring - implant).is_empty() and (ring & well).is_empty():
            kind = "substrate"
        elif (hull - well).is_empty() and (ring & implant).is_empty():
            kind = "nwell"
        else:
            continue
        found.append((kind, polygon, hull - ring))
    return found


def device_markers(layout, cell, tech):
    """Every device marker of any kind, as one region."""
    markers = db.Region()
    for marker, _ in KINDS.values():
        markers += db.Region(cell.begin_shapes_rec(_layer(layout, tech, marker)))
    markers += (db.Region(cell.begin_shapes_rec(_layer(layout, tech, "Activ")))
                & db.Region(cell.begin_shapes_rec(_layer(layout, tech, "GatPoly"))))
    return markers


def ring_around(layout, cell, tech):
    """The closed guard ring around every device, with its labels; a CheckError names what is wrong."""
    markers = device_markers(layout, cell, tech)
    rings = guard_rings(layout, cell, tech)
    around = [(inside.area(), kind, polygon) for kind, polygon, inside in rings if (markers - inside).is_empty()]
    if not around:
        raise CheckError(f"no closed guard ring around the devices ({len(rings)} closed rings, "
                         f"{markers.count()} device markers)")
    l2n, layers, diffusion = _connectivity(layout, cell, tech)
    labels = _labels_by_net(l2n, layers, layout, cell, tech)
    # The innermost ring is the one that guards the devices
    _, kind, polygon = min(around, key=lambda ring: ring[0])
    piece = polygon.decompose_trapezoids()[0]
    ring_labels = _net_labels(l2n, labels, diffusion, piece.bbox().center())
    if not ring_labels:
        raise CheckError(f"the {kind} ring around the devices carries no pin label")
    return kind, markers.count(), sorted(ring_labels)


def resistor_group(label):
    match = re.fullmatch(r"([A-Z])[12]", label)
    return match.group(1) if match else (DUMMY if label == "GND" else None)


def capacitor_group(label):
    match = re.fullmatch(r"(?:PLUS|MINUS)_([A-Z])", label)
    return match.group(1) if match else (DUMMY if label == "GND" else None)


PAIR_GROUPS = {"EA": "A", "EB": "B", "GND": DUMMY}
PAIR_PINS = [("CA", "CB"), ("BA", "BB"), ("EA", "EB")]
MIRROR_GROUPS = {"IN": "A", "OUT": "B", "GND": DUMMY}
GROUPS = {"npn": PAIR_GROUPS, "mos": MIRROR_GROUPS, "resistor": resistor_group, "capacitor": capacitor_group}
# Source nets of a MOS mirror, which its dummies are tied to
MOS_SOURCES = ("GND", "VCC")
# A MOS pair's sides by their drain pins; its dummies are tied to the bulk, GND or VCC
MOS_PAIR_GROUPS = {"DA": "A", "DB": "B", **dict.fromkeys(MOS_SOURCES, DUMMY)}
MOS_PAIR_PINS = [("DA", "DB"), ("GA", "GB")]


def label_names(layout, cell, tech):
    """Every label text on the metals of a cell and below."""
    names = set()
    for name in METALS:
        iterator = cell.begin_shapes_rec(_layer(layout, tech, name, "text"))
        while not iterator.at_end():
            if iterator.shape().is_text():
                names.add(iterator.shape().text_string)
            iterator.next()
    return names


def mos_pair(labels):
    """Whether a MOS cell is a pair: drain pins DA and DB, and no mirror's IN."""
    return "IN" not in labels and {"DA", "DB"} <= set(labels)


def mos_groups(labels):
    """Letters of a MOS mirror's groups: IN is A, the outputs B, C and on in name order, a source net a dummy.

    A two-group mirror's IN and OUT read A and B, as MIRROR_GROUPS gives them, and a pair's DA and DB too.
    """
    if mos_pair(labels):
        return dict(MOS_PAIR_GROUPS)
    outputs = sorted(set(labels) - {"IN", *MOS_SOURCES})
    if len(outputs) > 25:
        raise CheckError(f"{len(outputs)} output labels, at most 25 have a letter")
    groups = {"IN": "A", **{name: chr(ord("B") + index) for index, name in enumerate(outputs)}}
    groups.update(dict.fromkeys(MOS_SOURCES, DUMMY))
    return groups


def mirror_pairs(kind, labels):
    """Pins that must mirror each other about the centre line."""
    if kind == "npn":
        return PAIR_PINS
    if kind == "resistor":
        letters = sorted({resistor_group(name) for name in labels} - {None, DUMMY})
        partners = zip(letters[0::2], letters[1::2])
        return [(f"{a}{end}", f"{b}{end}") for a, b in partners for end in "12"]
    if kind == "capacitor":
        return [("PLUS_A", "PLUS_B"), ("MINUS_A", "MINUS_B")]
    if kind == "mos" and mos_pair(labels):
        return MOS_PAIR_PINS
    return []


def parts(layout, cell):
    """The primitives of a block: child cells that hold instances themselves, and those of every routed
    block inside it, which the router marks with a child cell NAME_route."""
    found = {}
    for index in cell.each_child_cell():
        child = layout.cell(index)
        if child.child_cells() == 0:
            continue
        names = {layout.cell(inner).name for inner in child.each_child_cell()}
        inside = parts(layout, child) if f"{child.name}_route" in names else [child]
        for part in inside:
            found[part.cell_index()] = part
    return list(found.values())


def check_cell(path, tech, ring_only=False):
    """All geometric checks of one primitive, or of each primitive in a block; returns (passed, lines)."""
    layout, cell = load(path)
    found = parts(layout, cell)
    if not found:
        return check_primitive(layout, cell, tech, ring_only)
    passed, lines = True, []
    for part in sorted(found, key=lambda part: part.name):
        good, more = check_primitive(layout, part, tech)
        passed &= good
        lines += more
    return passed, lines


def check_primitive(layout, cell, tech, ring_only=False):
    """All geometric checks of one primitive cell; returns (passed, lines).

    With ring_only the cell is a bare guard ring around an empty box, and holds no devices.
    """
    tolerance = tech.grid
    lines = []

    def report(item, good, text):
        lines.append(f"{'pass' if good else 'FAIL'} {cell.name} {item}: {text}")
        return good

    try:
        kind, count, ring_labels = ring_around(layout, cell, tech)
        report("ring", True, f"closed {kind} ring on {', '.join(ring_labels)} around {count} device markers")
    except CheckError as error:
        report("ring", False, str(error))

    kind = device_kind(layout, cell, tech)
    if ring_only:
        if kind is not None:
            report("devices", False, f"a bare ring holds {kind} devices")
        return all(line.startswith("pass") for line in lines), lines
    if kind is None:
        report("devices", False, "no device markers")
        return False, lines
    try:
        # A lone device inside its ring has nothing to match
        if len(_markers(layout, cell, tech, kind)) == 1:
            report("devices", True, f"one {kind} device")
            return all(line.startswith("pass") for line in lines), lines
        groups = mos_groups(label_names(layout, cell, tech)) if kind == "mos" else GROUPS[kind]
        found = units(layout, cell, tech, groups)
        spread_x, spread_y = centroid_spread(found)
    except CheckError as error:
        report("devices", False, str(error))
        return False, lines

    good = within(spread_x, tolerance) and within(spread_y, tolerance)
    report("centroid", good, f"group centroids apart by ({spread_x:.4f}, {spread_y:.4f}) um, "
                             f"allowed {tolerance} um")

    if kind == "capacitor":
        rows = grid(found, tolerance)
        report("order", grid_order_good(rows), f"{'/'.join(rows)} (dummies all round, the inside "
                                               "unchanged by a half turn)")
    elif kind == "npn" and ratio_group(found):
        rows = grid(found, tolerance)
        report("order", ratio_order_good(rows), f"{'/'.join(rows)} (one A in the middle of the middle row, "
                                                "B round it, as many dummies at each end of every row)")
    elif kind == "mos" and len(grid(found, tolerance)) > 1:
        rows = grid(found, tolerance)
        report("order", rows_order_good(rows), f"{'/'.join(rows)} (as many dummies at each end of every row, "
                                               "the rows read in turn a palindrome)")
    else:
        sequence = order(found)
        good, expected = row_order_good(sequence, kind)
        report("order", good, f"{sequence} ({expected})")

    try:
        pairs = mirror_pairs(kind, pins(layout, cell, tech))
        if pairs:
            worst = mirrored_pins(layout, cell, tech, pairs)
            report("pins", within(worst, tolerance), f"A and B mirror within {worst:.4f} um, allowed {tolerance} um")
    except CheckError as error:
        report("pins", False, str(error))

    # A MOS mirror of more groups or rows than the two-group mirror must show every group's pin
    letters = set(order(found)) - {DUMMY}
    if kind == "mos" and (len(letters) > 2 or len(grid(found, tolerance)) > 1):
        try:
            named = group_pins(layout, cell, tech, groups, letters | {DUMMY})
            report("pins", True, f"{named} each on a labelled pin shape")
        except CheckError as error:
            report("pins", False, str(error))
    return all(line.startswith("pass") for line in lines), lines


def group_pins(layout, cell, tech, groups, letters):
    """The pin labels of the groups, the dummies' source net among them.

    Every group was found through its label, and pins() refuses a label that is not on one pin shape.
    """
    found = pins(layout, cell, tech)
    return ", ".join(sorted(label for label in found if groups.get(label) in letters))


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
