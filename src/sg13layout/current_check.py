"""Current density of routed nets against the kit's LEF ratings."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .checks import CheckError, _layer, _net_key, load
from .ratings import RatingError, Ratings
from .tech import KIT, KitError, Tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
WIRES = ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# Array spacing rule of each cut layer; TopVia1 and TopVia2 have no array rule, so their plain space
ARRAY_SPACING = {"Via1": "V1_b1", "Via2": "Vn_b1", "Via3": "Vn_b1", "Via4": "Vn_b1",
                 "TopVia1": "TV1_b", "TopVia2": "TV2_b"}
# Cuts up to the array spacing plus this slack apart form one array; the slack takes a pitch rounded up to the grid
ARRAY_SLACK = 0.05


@dataclass(frozen=True)
class Net:
    name: str
    current: float
    layer: str
    x: float
    y: float
    # The circuit net a branch belongs to; a net of one entry is its own
    circuit: str = ""


@dataclass(frozen=True)
class Result:
    net: str
    item: str
    passed: bool
    text: str
    margin: float | None = None

    def line(self):
        label = f"{self.net} {self.item}" if self.item else self.net
        return f"{'pass' if self.passed else 'FAIL'} {label}: {self.text}"


def read_table(path):
    """The [nets] entries of a net table, by name, in the table's order."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no net table at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} is not TOML: {error}") from error
    nets = table.get("nets")
    if not isinstance(nets, dict) or not nets:
        raise CheckError(f"{path} has no [nets.NAME] entries")
    return nets


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def parse_net(path, name, entry):
    """One net of the table, or CheckError naming the table, the net and the fault."""
    where = f"{path}: net {name}"
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is not a table")
    for key in ("current_ma", "probe"):
        if key not in entry:
            raise CheckError(f"{where} has no {key}")

    current = entry["current_ma"]
    if not _number(current):
        raise CheckError(f"{where}: current_ma must be a number of mA, got {current!r}")
    # Zero is a real current for a signal net such as an input; only a sign error is refused
    if current < 0:
        raise CheckError(f"{where}: current_ma must not be negative, got {current:g} mA")
    if "class_ma" in entry:
        class_current = entry["class_ma"]
        if not _number(class_current):
            raise CheckError(f"{where}: class_ma must be a number of mA, got {class_current!r}")
        if class_current < current:
            raise CheckError(f"{where}: class_ma of {class_current:g} mA is below current_ma of {current:g} mA")

    probe = entry["probe"]
    if (not isinstance(probe, list) or len(probe) != 3 or not isinstance(probe[0], str)
            or not _number(probe[1]) or not _number(probe[2])):
        raise CheckError(f"{where}: probe must be [layer, x, y] with x and y in um, got {probe!r}")
    if probe[0] not in METALS:
        raise CheckError(f"{where}: probe on {probe[0]}, which this check does not trace "
                         f"({METALS[0]} to {METALS[-1]})")
    circuit = entry.get("net", name)
    if not isinstance(circuit, str) or not circuit:
        raise CheckError(f"{where}: net must be the name of the circuit net it is a branch of, got {circuit!r}")
    return Net(name, float(current), probe[0], float(probe[1]), float(probe[2]), circuit)


def _route_cell(layout, top, path):
    """The router's child cell and its placement in the top cell."""
    name = f"{top.name}_route"
    route = layout.cell(name)
    if route is None:
        raise CheckError(f"{path} has no cell {name}")
    placements = [instance for instance in top.each_inst() if instance.cell_index == route.cell_index()]
    if len(placements) != 1 or placements[0].cell_inst.size() != 1:
        count = sum(instance.cell_inst.size() for instance in placements)
        raise CheckError(f"{path}: {name} is placed {count} times in {top.name}, expected once")
    return route, placements[0].cplx_trans


def _trace(layout, top, route, placement, tech):
    """Nets of Metal1 to TopMetal2 and the vias between them, on the flattened cell.

    We don't use the layout check's connectivity, since resistor bodies conduct there and join both
    ends of a resistor into one net. MIM and Vmim are left out, since no DC current passes a
    capacitor, so a capacitor array's Metal5 and TopMetal1 join only through its own TopVia1 feeds,
    each on the net it feeds. We trace flat, since a hierarchical trace gives a net that lies
    wholly inside the route cell no circuit path back to the top cell. The route cell's own wires and
    cuts ride along as layers joined to their full layers, so each net's routed shapes come out of
    the trace with no boolean against the whole route.
    """
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    layers = {}
    for name in METALS + CUTS:
        layers[name] = db.Region(top.begin_shapes_rec(_layer(layout, tech, name)))
        l2n.register(layers[name], name)
        l2n.connect(layers[name])
    for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    routed = {}
    for name in WIRES + CUTS:
        routed[name] = db.Region(route.begin_shapes_rec(_layer(layout, tech, name))).transformed(placement)
        l2n.register(routed[name], f"{name}_route")
        l2n.connect(layers[name], routed[name])
    l2n.extract_netlist()
    return l2n, layers, routed


def _trace_route(layout, route, placement, tech):
    """Nets of the route cell's own metal and cuts alone, in which the branches of one circuit net, which
    meet only through the primitives' metal, stay apart."""
    l2n = db.LayoutToNetlist(route.name, layout.dbu)
    layers = {}
    for name in METALS + CUTS:
        layers[name] = db.Region(route.begin_shapes_rec(_layer(layout, tech, name))).transformed(placement)
        l2n.register(layers[name], name)
        l2n.connect(layers[name])
    for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def narrowest(region):
    """Narrowest width of the merged region in database units, and the edge pair that shows it."""
    box = region.bbox()
    pairs = list(region.width_check(max(box.width(), box.height()) + 1).each())
    if not pairs:
        raise CheckError(f"no width found in the shapes at {box}")
    pair = min(pairs, key=lambda pair: pair.distance())
    return pair.distance(), pair


def arrays(cuts, reach):
    """Cut count and bounding box of each array, where cuts up to reach (database units) apart join."""
    found = []
    for group in cuts.sized(reach // 2).merged().each():
        found.append((cuts.interacting(db.Region(group)).count(), group.bbox()))
    return found


def _where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def margin(capacity, current):
    """Rated current over the net's current; a net without current has all the margin there is."""
    return capacity / current if current > 0 else math.inf


def check_wire(net, layer, region, rating, dbu):
    needed = net.current / rating
    required = math.ceil(needed / dbu - 1e-6)
    width, pair = narrowest(region)
    flagged = list(region.width_check(required).each())
    if flagged:
        pair = min(flagged, key=lambda pair: pair.distance())
        width = min(width, pair.distance())
    passed = not flagged and width >= required
    text = f"narrowest {width * dbu:.3f} um, needs {required * dbu:.3f} um at {net.current:.3f} mA"
    if not passed:
        text += f", near {_where(pair.bbox(), dbu)}"
    return Result(net.name, f"wire {layer}", passed, text, margin(width * dbu * rating, net.current))


def check_cuts(net, layer, cuts, rating, reach, dbu):
    needed = math.ceil(net.current / rating - 1e-9)
    found = arrays(cuts, reach)
    count, box = min(found, key=lambda array: array[0])
    passed = count >= needed
    text = f"smallest array {count} cuts, needs {needed} cuts at {net.current:.3f} mA"
    if not passed:
        text += f", near {_where(box, dbu)}"
    return Result(net.name, f"via {layer}", passed, text, margin(count * rating, net.current))


def _judge(net, shapes, tech, ratings, dbu):
    """Each routed wire layer and cut layer of a net's shapes against its current."""
    items = []
    for layer in WIRES:
        region = shapes[layer]
        if not region.is_empty():
            items.append(check_wire(net, layer, region, ratings.metal(layer), dbu))
    for layer in CUTS:
        cuts = shapes[layer]
        if not cuts.is_empty():
            reach = tech.dbu(tech.rule(ARRAY_SPACING[layer]) + ARRAY_SLACK)
            items.append(check_cuts(net, layer, cuts, ratings.cut(layer), reach, dbu))
    return items


def check(layout_path, table_path, tech, ratings):
    """Every net of the table against the ratings; a list of results, one per net and item, in the table's
    order.

    A circuit net may be given as several branches, each with its own current, which meet only through the
    primitives' metal: each branch is judged on the routed metal it reaches through routed metal alone.
    """
    entries = read_table(table_path)
    layout, top = load(layout_path)
    route, placement = _route_cell(layout, top, layout_path)
    dbu = layout.dbu
    l2n, layers, routed = _trace(layout, top, route, placement, tech)

    # Each entry's traced net, or the reason it has none
    found = []
    owners = {}
    for name, entry in entries.items():
        try:
            net = parse_net(table_path, name, entry)
        except CheckError as error:
            found.append((name, Result(name, "", False, str(error))))
            continue
        traced = l2n.probe_net(layers[net.layer], db.DPoint(net.x, net.y))
        if traced is None:
            found.append((name, Result(name, "", False, f"{layout_path}: net {name}: no {net.layer} shape at the "
                                                       f"probe ({net.x:.3f}, {net.y:.3f}) um")))
            continue
        key = _net_key(traced)
        owner = owners.setdefault(key, net)
        if owner.circuit != net.circuit:
            found.append((name, Result(name, "", False, f"{layout_path}: nets {owner.name} and {name} of "
                                                       f"{table_path} probe one traced net (a short or a wrong "
                                                       "probe)")))
            continue
        found.append((name, (net, traced, key)))

    circuits = {}
    for _, each in found:
        if not isinstance(each, Result):
            circuits.setdefault(each[0].circuit, []).append(each)
    if any(len(branches) > 1 for branches in circuits.values()):
        route_l2n, route_layers = _trace_route(layout, route, placement, tech)

    results = []
    reached = {}
    covered = {}
    for name, each in found:
        if isinstance(each, Result):
            results.append(each)
            continue
        net, traced, key = each
        branches = circuits[net.circuit]
        if len(branches) == 1:
            shapes = {layer: l2n.shapes_of_net(traced, routed[layer]).merged() for layer in WIRES + CUTS}
            items = _judge(net, shapes, tech, ratings, dbu)
            if not items:
                items.append(Result(name, "", False, f"{layout_path}: net {name} has no wires or vias in "
                                                     f"{route.name}"))
            results += items
            continue

        # A branch: on the one traced net of its circuit net, on routed metal that no other branch reaches
        first = branches[0][0]
        if key != branches[0][2]:
            results.append(Result(name, "", False, f"{layout_path}: branches {first.name} and {name} of net "
                                                   f"{net.circuit} lie on two traced nets (an open)"))
            continue
        own = route_l2n.probe_net(route_layers[net.layer], db.DPoint(net.x, net.y))
        if own is None:
            results.append(Result(name, "", False, f"{layout_path}: branch {name} of net {net.circuit}: its "
                                                   f"probe is on no routed {net.layer}"))
            continue
        other = reached.setdefault(_net_key(own), net)
        if other is not net:
            results.append(Result(name, "", False, f"{layout_path}: branches {other.name} and {name} of net "
                                                   f"{net.circuit} meet in routed metal"))
            continue
        shapes = {layer: route_l2n.shapes_of_net(own, route_layers[layer]).merged() for layer in WIRES + CUTS}
        union = covered.setdefault(net.circuit, {layer: db.Region() for layer in WIRES + CUTS})
        for layer, region in shapes.items():
            union[layer] += region
        items = _judge(net, shapes, tech, ratings, dbu)
        if not items:
            items.append(Result(name, "", False, f"{layout_path}: branch {name} has no wires or vias in "
                                                 f"{route.name}"))
        results += items

        # After the last branch, the circuit net's routed metal that none of its branches reached
        if net is branches[-1][0]:
            for layer in WIRES + CUTS:
                left = l2n.shapes_of_net(traced, routed[layer]).merged() - union[layer]
                if not left.is_empty():
                    results.append(Result(net.circuit, "", False,
                                          f"{layout_path}: routed {layer} of net {net.circuit} near "
                                          f"{_where(left.bbox(), dbu)} is on none of its branches"))
                    break
    return results


def summary(results):
    passed = sum(result.passed for result in results)
    text = f"{passed} passed, {len(results) - passed} failed"
    rated = [result for result in results if result.margin is not None]
    if rated:
        worst = min(rated, key=lambda result: result.margin)
        text += f", lowest rating {worst.margin:.3f} times the current on {worst.net} {worst.item}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13layout.current_check")
    parser.add_argument("layout")
    parser.add_argument("table")
    parser.add_argument("--kit", default=KIT)
    arguments = parser.parse_args(argv)
    try:
        tech = Tech(arguments.kit)
        ratings = Ratings(arguments.kit)
        results = check(arguments.layout, arguments.table, tech, ratings)
    except (CheckError, KitError, RatingError) as error:
        print(f"FAIL {error}")
        print("0 passed, 1 failed")
        return 1
    for result in results:
        print(result.line())
    print(summary(results))
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
