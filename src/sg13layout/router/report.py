"""Shapes and figures of the routed nets, the route report and the net table."""

import heapq
import json
import math
import re
from collections import defaultdict

import klayout.db as db

from ..extraction import ExtractionError, Network
from ..magic_rules import MagicRules
from ..tech import DBU
from .grid import DIFFERENTIAL, HORIZONTAL, OBSTACLE_LAYERS, ROUTE_LAYERS, RouteError

BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


class Results:
    """Each route's shapes, figures and probe point, and what the build writes from them."""

    def _finish(self, route):
        """Shapes, figures and a probe point from the route's graph."""
        net_class = route.net_class
        size, columns = self._size, self._columns

        # Wires
        shapes = defaultdict(set)
        runs = {layer: defaultdict(list) for layer in (0, 1)}
        wired = set()
        for start, end in route.edges:
            if start // size != end // size:
                continue
            wired.update((start, end))
            layer, node = divmod(start, size)
            row, column = divmod(node, columns)
            if layer == 0:
                runs[0][row].append(column)
            else:
                runs[1][column].append(row)
        segments = []
        lengths = {0: 0, 1: 0}
        for layer, lines in runs.items():
            name = ROUTE_LAYERS[layer]
            half = net_class.width[name] // 2
            step = 1 if layer == 0 else columns
            for line, starts in lines.items():
                for begin, count in _runs(sorted(starts)):
                    first = line * columns + begin if layer == 0 else begin * columns + line
                    (x0, y0), (x1, y1) = self._node_xy(first), self._node_xy(first + count * step)
                    shapes[name].add(db.Box(x0 - half, y0 - half, x1 + half, y1 + half))
                    segments.append((count, name, first, step))
                    lengths[layer] += count

        # Stacks, vias and lone nodes
        stack_states = set()
        for stack in route.stacks:
            stack_states.add(stack.state)
            for cut, boxes in stack.cuts:
                shapes[cut].update(boxes)
            for layer, pad in stack.pads:
                shapes[layer].add(pad)
        for node in route.vias:
            x, y = self._node_xy(node)
            shapes["Via3"].update(net_class.via.boxes(x, y))
            for name in ROUTE_LAYERS:
                shapes[name].add(self._via_pad_box(net_class, node))
        for state in route.nodes:
            layer, node = divmod(state, size)
            if state not in wired and node not in route.vias and state not in stack_states:
                shapes[ROUTE_LAYERS[layer]].add(self._via_pad_box(net_class, node))

        # The search keeps a net's own metal apart only at its vias and stacks, so a stack pad can end up
        # beside a wire of the same net; each such gap under the wide-metal space is filled, out to the grid,
        # since a gap between corners ends off the grid
        grid = self._dbu(self.tech.grid)
        for layer in OBSTACLE_LAYERS:
            if shapes.get(layer):
                gaps = db.Region(list(shapes[layer])).space_check(self._space_wide)
                for pair in gaps.each():
                    box = pair.bbox()
                    shapes[layer].add(db.Box(box.left // grid * grid, box.bottom // grid * grid,
                                             -(-box.right // grid) * grid, -(-box.top // grid) * grid))

        # Figures
        wired_nodes = [{state % size for state in wired if state // size == layer} for layer in (0, 1)]
        bends = sum(1 for node in route.vias if node in wired_nodes[0] and node in wired_nodes[1])
        vias = len(route.vias) + sum(len(stack.cuts) for stack in route.stacks)
        resistance = 0.0
        for layer, count in lengths.items():
            name = ROUTE_LAYERS[layer]
            resistance += count * self._pitch / net_class.width[name] * self.ratings.sheet(name)
        resistance += len(route.vias) * self.ratings.via_resistance("Via3") / net_class.via.count
        for stack in route.stacks:
            for cut, boxes in stack.cuts:
                resistance += self.ratings.via_resistance(cut) / len(boxes)
        length = (lengths[0] + lengths[1]) * self._pitch * DBU
        route.shapes = {layer: sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))
                        for layer, boxes in shapes.items()}
        route.figures = {"class": net_class.name, "class_ma": net_class.current, "current_ma": route.current_ma,
                         "length_um": round(length, 6), "resistance_ohm": resistance, "bends": bends,
                         "vias": vias, "partner": route.partner}

        # Probe on the longest run
        if segments:
            count, layer, first, step = max(segments, key=lambda segment: segment[0])
            x, y = self._node_xy(first + (count // 2) * step)
            route.probe = (layer, x * DBU, y * DBU)
        elif route.vias:
            x, y = self._node_xy(min(route.vias))
            route.probe = (HORIZONTAL, x * DBU, y * DBU)
        else:
            layer, node = divmod(min(route.nodes), size)
            x, y = self._node_xy(node)
            route.probe = (ROUTE_LAYERS[layer], x * DBU, y * DBU)

    def _via_pad_box(self, net_class, node):
        x, y = self._node_xy(node)
        width, height = net_class.pad
        return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def _self_check(self, route):
        """The net's own metal keeps the kit's space, notches included."""
        for layer in OBSTACLE_LAYERS:
            boxes = route.shapes.get(layer)
            if not boxes:
                continue
            errors = db.Region(boxes).space_check(self._space)
            if not errors.is_empty():
                edge = next(iter(errors.each())).first
                raise RouteError(f"net {route.name}: its own {layer} comes closer than "
                                 f"{self._space * DBU:g} um to itself near "
                                 f"({edge.p1.x * DBU:g}, {edge.p1.y * DBU:g}) um")

    def _routed(self):
        if self._routes is None:
            raise RouteError("nothing routed: route() must succeed first")
        return self._routes

    def draw(self, layout, parent_cell):
        """Every route in a new child cell {parent}_route, placed at the origin."""
        routes = self._routed()
        name = f"{parent_cell.name}_route"
        if layout.has_cell(name):
            raise RouteError(f"cell {name} already exists in the layout")
        cell = layout.create_cell(name)
        for route in routes.values():
            for layer, boxes in route.shapes.items():
                index = layout.layer(*self.tech.layer(layer))
                for box in boxes:
                    cell.shapes(index).insert(box.to_dtype(DBU))
        parent_cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        return cell

    def shapes(self, name):
        """The drawn boxes of one net in um, by layer."""
        routes = self._routed()
        if name not in routes:
            raise RouteError(f"net {name} is not routed")
        return {layer: [box.to_dtype(DBU) for box in boxes] for layer, boxes in routes[name].shapes.items()}

    def lengths(self):
        return {name: dict(route.figures) for name, route in self._routed().items()}

    @property
    def magic_rules(self):
        if self._magic_rules is None:
            self._magic_rules = MagicRules(self.tech.kit)
        return self._magic_rules

    def leg_ohms(self, net, first, second):
        """Resistance from one pin of a routed net to another along its routed metal, with Magic's figures.

        Each grid step of wire counts its squares at the layer's sheet resistance, each Via3 array and each
        stack's via arrays their cut resistance over the cut count. At a pin with taps the leg runs on to the
        device terminal of the tap nearest the landing, with the pin's squares between them and the tap's
        own ohms. Other metal inside the primitives and the pads of the stacks are left out.
        """
        route, ends = self._leg_ends(net, first, second)
        rules = self.magic_rules
        net_class = route.net_class
        size = self._size
        network = Network()
        for start, end in route.edges:
            if start // size == end // size:
                layer = ROUTE_LAYERS[start // size]
                ohms = self._pitch / net_class.width[layer] * rules.sheet(layer)
            else:
                ohms = rules.cut("Via3") / net_class.via.count
            network.add(("grid", start), ("grid", end), ohms)
        for name, (_, state, stack, pin) in ends.items():
            ohms = 0.0
            if stack is not None:
                ohms = sum(rules.cut(cut) / len(boxes) for cut, boxes in stack.cuts)
            ohms += self._tap_ohms(pin, state, stack)
            network.add(("pin", name), ("grid", state), ohms)
        try:
            return network.resistance(("pin", first), ("pin", second))
        except ExtractionError as error:
            raise RouteError(f"net {net}: no routed path between pins {first} and {second}") from error

    def _leg_ends(self, net, first, second):
        """The routed net and the terminal of each of the two pins, refused unless both name one terminal."""
        routes = self._routed()
        if net not in routes:
            raise RouteError(f"net {net} is not routed")
        route = routes[net]
        names = [name for name, _, _, _ in route.terminals]
        if len(names) < 2:
            raise RouteError(f"net {net} has one pin ({', '.join(names) or 'none'}), so it has no leg")
        if first == second:
            raise RouteError(f"net {net}: a leg runs between two pins, got {first} twice")
        ends = {}
        for pin in (first, second):
            found = [terminal for terminal in route.terminals if terminal[0] == pin]
            if not found:
                raise RouteError(f"net {net} has no pin {pin} (its pins: {', '.join(names)})")
            if len(found) > 1:
                raise RouteError(f"net {net}: pin name {pin} names {len(found)} of its terminals")
            ends[pin] = found[0]
        return route, ends

    def leg_length(self, net, first, second):
        """Routed metal in um on the shortest path between two pins of a net, grid steps only.

        The stacks at the pins are vertical and the metal inside the primitives is not the router's, so
        neither adds length.
        """
        route, ends = self._leg_ends(net, first, second)
        size = self._size
        neighbours = defaultdict(list)
        for start, end in route.edges:
            step = self._pitch * DBU if start // size == end // size else 0.0
            neighbours[start].append((end, step))
            neighbours[end].append((start, step))
        source, target = (ends[pin][1] for pin in (first, second))
        best = {source: 0.0}
        queue = [(0.0, source)]
        while queue:
            length, state = heapq.heappop(queue)
            if state == target:
                return length
            if length > best.get(state, math.inf):
                continue
            for other, step in neighbours[state]:
                if length + step < best.get(other, math.inf):
                    best[other] = length + step
                    heapq.heappush(queue, (length + step, other))
        raise RouteError(f"net {net}: no routed path between pins {first} and {second}")

    def _tap_ohms(self, pin, state, stack):
        """The pin's metal from the landing to its nearest tap and that tap's own ohms, or 0 without taps.

        The distance runs along the pin's longer side and counts squares of its shorter side.
        """
        if not pin.taps:
            return 0.0
        if stack is None:
            landing = db.Point(*self._node_xy(state % self._size))
        else:
            landing = db.Box()
            for box in stack.cuts[0][1]:
                landing += box
            landing = landing.center()
        box = self._box(pin.box)
        along_x = box.width() >= box.height()
        width = box.height() if along_x else box.width()

        def distance(tap):
            point = db.Point(self._dbu(tap.point.x), self._dbu(tap.point.y))
            return abs(point.x - landing.x) if along_x else abs(point.y - landing.y)

        nearest = min(pin.taps, key=lambda tap: (distance(tap), tap.ohms))
        return distance(nearest) / width * self.magic_rules.sheet(pin.layer) + nearest.ohms

    def report(self, legs=()):
        """The per-net table and pairs, then each leg given as (net, pin, pin) with Magic's figures."""
        measured = [(net, first, second, self.leg_ohms(net, first, second)) for net, first, second in legs]
        routes = self._routed()
        width = max([len("net")] + [len(name) for name in routes])
        lines = [f"{'net':<{width}}  class  length_um  resistance_ohm  bends  vias"]
        for name, route in routes.items():
            figures = route.figures
            lines.append(f"{name:<{width}}  {figures['class']:>5}  {figures['length_um']:9.2f}  "
                         f"{figures['resistance_ohm']:14.3f}  {figures['bends']:5d}  {figures['vias']:4d}")
        pairs = [net for net in self._nets if net["kind"] == DIFFERENTIAL]
        if pairs:
            lines.append("")
        for net in pairs:
            upper, lower = routes[net["name"]].figures, routes[net["partner"]].figures
            lines.append(f"pair {net['name']}/{net['partner']}: length {upper['length_um']:.2f} um and "
                         f"{lower['length_um']:.2f} um")
        lines += self._strap_lines()
        if measured:
            lines += ["", "legs pin to pin, on to the device terminals where the primitive gives taps, with the "
                      f"figures of Magic's extraction style {self.magic_rules.style}"]
        for net, first, second, ohms in measured:
            lines.append(f"leg {net} {first} to {second}: {ohms:.3f} ohm")
        if measured:
            lines += ["", "legs' routed length on the shortest path, grid metal only"]
        for net, first, second, _ in measured:
            lines.append(f"length {net} {first} to {second}: {self.leg_length(net, first, second):.2f} um")
        return "\n".join(lines) + "\n"

    def net_table(self, branches=None):
        """TOML for the current-density check: each net's currents and a point on its routed metal.

        branches maps a routed net to the circuit net it is a branch of, where several routed nets, each
        of its own current, meet through the primitives' metal.
        """
        routes = self._routed()
        branches = branches or {}
        for name, circuit in branches.items():
            if name not in routes:
                raise RouteError(f"branch {name} of net {circuit} is not routed")
            if not isinstance(circuit, str) or not circuit:
                raise RouteError(f"branch {name}: its net must be a non-empty name, got {circuit!r}")
        lines = []
        for name, route in routes.items():
            key = name if BARE_KEY.match(name) else json.dumps(name)
            layer, x, y = route.probe
            lines += [f"[nets.{key}]"]
            if name in branches:
                lines.append(f"net = {json.dumps(branches[name])}")
            lines += [f"current_ma = {float(route.current_ma)!r}",
                      f"class_ma = {float(route.net_class.current)!r}",
                      f"probe = [\"{layer}\", {round(x, 4)!r}, {round(y, 4)!r}]", ""]
        return "\n".join(lines)


def _runs(values):
    """Start and length of each run of consecutive whole numbers in a sorted list."""
    begin = previous = values[0]
    for value in values[1:]:
        if value != previous + 1:
            yield begin, previous + 1 - begin
            begin = value
        previous = value
    yield begin, previous + 1 - begin
