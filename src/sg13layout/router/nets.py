"""Nets, their current classes and routing order, and the mirroring about the axis."""

import math
import operator
from collections import defaultdict

import klayout.db as db

from ..geometry import Pin
from ..ratings import RatingError, current_class
from .grid import (DIFFERENTIAL, HORIZONTAL, OBSTACLE_LAYERS, ROUTE_LAYERS, SINGLE, SYMMETRIC, RouteError,
                   _Context, _Occupied)
from .stacks import RATED_PADS, STACKS, SUPPLY_METALS, _Stack

AXIS = "axis"
# Rule of the smallest width of each metal of a supply stack above its pin
MINIMUM_WIDTH = {"Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a", "Metal5": "Mn_a", "TopMetal1": "TM1_a",
                 "TopMetal2": "TM2_a"}


class _NetClass:
    """Widths, cut counts and Via3 array of a current class, in database units."""

    def __init__(self, router, current_ma):
        rated = current_class(current_ma, router.ratings, router.tech)
        self.current = rated.current
        self.name = rated.name
        self.cuts = dict(rated.cuts)
        # TopVia1 and TopVia2 cuts come from the LEF rating here, since the class gives no count for them
        for cut in ("TopVia1", "TopVia2"):
            self.cuts[cut] = max(2, math.ceil(rated.current / router.ratings.cut(cut) - 1e-9))
        minimum = router.tech.rule("Mn_a")
        # Widths of an even number of grid steps keep the wire edges on the grid
        double_grid = 2 * router._dbu(router.tech.grid)
        self.width = {}
        for layer in ROUTE_LAYERS:
            width = router._dbu(max(rated.widths[layer], minimum))
            self.width[layer] = -(-width // double_grid) * double_grid

        # Pads of supply stacks and straps, each at least the layer's own smallest width
        self.stack_width = {}
        for layer in SUPPLY_METALS[1:]:
            least = max(router.tech.rule(MINIMUM_WIDTH[layer]), router.ratings.layer(layer).width)
            width = router._dbu(max(router.tech.snap(rated.current / router.ratings.metal(layer)), least))
            self.stack_width[layer] = -(-width // double_grid) * double_grid
        # Stack pads on Metal5 carry the net's own current, which the current check rates there too; a pad of
        # the class's width would not fit on a capacitor's TopMetal1 pin above its Metal5 pin
        self.pad_width = {}
        for layer in RATED_PADS:
            width = router._dbu(router.tech.snap(current_ma / router.ratings.metal(layer)))
            self.pad_width[layer] = -(-width // double_grid) * double_grid
        self.via = router._arrangement("Via3", self.cuts["Via3"])
        enclosure = router._cuts["Via3"].enclosure[HORIZONTAL]
        wide = max(self.width.values())
        self.pad = (max(self.via.width + 2 * enclosure, wide), max(self.via.height + 2 * enclosure, wide))


class _Route:
    """One routed net: its grid graph, stacks, shapes and figures."""

    def __init__(self, name, net_class, current_ma, nodes, edges, vias, stacks, partner=None, terminals=()):
        self.name = name
        self.net_class = net_class
        self.current_ma = current_ma
        self.nodes = nodes
        self.edges = edges
        self.vias = vias
        self.stacks = stacks
        self.partner = partner
        # Pin name, the state where the route reaches the pin, its stack (None for a port) and the pin
        self.terminals = list(terminals)
        self.shapes = None
        self.figures = None
        self.probe = None


class Nets:
    """Net input and its checks, the routing order and the images of mirrored nets."""

    # Input

    def add_net(self, name, terminals, current_ma, class_ma=None):
        """class_ma, where given, sizes the wires and cuts for that current rather than the net's own."""
        self._add(name, SINGLE, self._terminals(name, terminals), current_ma, class_ma)

    def add_differential(self, p_name, p_terminals, n_name, n_terminals, current_ma, class_ma=None):
        p_pins = self._terminals(p_name, p_terminals)
        n_pins = self._terminals(n_name, n_terminals)
        if p_name == n_name:
            raise RouteError(f"net {p_name}: a differential pair needs two net names")
        self._check_name(p_name)
        self._check_name(n_name)
        for pin in p_pins:
            if self._box(pin.box).bottom <= self._axis:
                raise RouteError(f"net {p_name}: terminal {pin.name} is not above the axis at y = {self.axis:g} um")
        matched = []
        unmatched = list(n_pins)
        for pin in p_pins:
            image = self._mirror_box(self._box(pin.box))
            partner = next((other for other in unmatched
                            if other.layer == pin.layer and self._box(other.box) == image), None)
            if partner is None:
                raise RouteError(f"net {n_name}: no terminal is the mirror image of {p_name} terminal {pin.name} "
                                 f"({pin.layer} {pin.box}) about y = {self.axis:g} um")
            unmatched.remove(partner)
            matched.append(partner)
        if unmatched:
            raise RouteError(f"net {n_name}: terminal {unmatched[0].name} is not the mirror image of "
                             f"any terminal of {p_name}")
        net = self._add(p_name, DIFFERENTIAL, p_pins, current_ma, class_ma)
        net["partner"] = n_name
        net["partner_terminals"] = matched

    def add_symmetric(self, name, terminals, current_ma, class_ma=None):
        pins = self._terminals(name, terminals, least=1)
        upper, below = [], []
        for pin in pins:
            box = self._box(pin.box)
            if box.bottom + box.top == 2 * self._axis:
                upper.append(pin)
            elif box.bottom > self._axis:
                upper.append(pin)
            elif box.top < self._axis:
                below.append(pin)
            else:
                raise RouteError(f"net {name}: terminal {pin.name} crosses the axis at y = {self.axis:g} um "
                                 "but is not its own mirror image")
        for pin in below:
            image = self._mirror_box(self._box(pin.box))
            if not any(other.layer == pin.layer and self._box(other.box) == image for other in upper):
                raise RouteError(f"net {name}: terminal {pin.name} below the axis has no mirror image above it")
        for pin in upper:
            box = self._box(pin.box)
            if box.bottom > self._axis and not any(
                    other.layer == pin.layer and self._box(other.box) == self._mirror_box(box) for other in below):
                raise RouteError(f"net {name}: terminal {pin.name} above the axis has no mirror image below it")
        if len(upper) == 1 and self._on_axis(upper[0]):
            raise RouteError(f"net {name}: its only terminal {upper[0].name} lies on the axis, nothing to route")
        net = self._add(name, SYMMETRIC, upper, current_ma, class_ma)
        net["images"] = [(pin, next(other for other in upper if other.layer == pin.layer
                                    and self._box(other.box) == self._mirror_box(self._box(pin.box))))
                         for pin in below]

    def _add(self, name, kind, pins, current_ma, class_ma=None):
        self._check_name(name)
        try:
            self._class(current_ma)
            if class_ma is not None:
                self._class(class_ma)
        except RatingError as error:
            raise RouteError(f"net {name}: {error}") from error
        if class_ma is not None and class_ma < current_ma:
            raise RouteError(f"net {name}: class_ma of {class_ma:g} mA is below its current of {current_ma:g} mA")
        net = {"name": name, "kind": kind, "terminals": pins, "current_ma": current_ma,
               "class_ma": current_ma if class_ma is None else class_ma}
        self._nets.append(net)
        self._routes = None
        return net

    def _check_name(self, name):
        if not isinstance(name, str) or not name:
            raise RouteError(f"net name must be a non-empty string, got {name!r}")
        taken = ({net["name"] for net in self._nets} | {net.get("partner") for net in self._nets}
                 | {supply.name for supply in self._supplies})
        if name in taken:
            raise RouteError(f"net {name} is added twice")

    def _terminals(self, name, terminals, least=2):
        if isinstance(terminals, Pin) or not isinstance(terminals, (list, tuple)):
            raise RouteError(f"net {name}: terminals must be a list of pins, got {terminals!r}")
        if len(terminals) < least:
            raise RouteError(f"net {name}: {len(terminals)} terminals, at least {least} needed")
        for pin in terminals:
            if not isinstance(pin, Pin) or not isinstance(pin.box, db.DBox):
                raise RouteError(f"net {name}: terminal {pin!r} is not a Pin with a DBox")
            if pin.layer not in STACKS and pin.layer not in ROUTE_LAYERS:
                raise RouteError(f"net {name}: terminal {pin.name} is on {pin.layer}; the router reaches pins on "
                                 "Metal1, Metal2, Metal5 and TopMetal1, buses on Metal3 and ports on Metal3 and "
                                 "Metal4")
            box = self._box(pin.box)
            if box.empty() or box.width() <= 0 or box.height() <= 0:
                raise RouteError(f"net {name}: terminal {pin.name} has an empty box {pin.box}")
            if not box.overlaps(self._area):
                raise RouteError(f"net {name}: terminal {pin.name} at {pin.box} lies outside the routing area")
        return list(terminals)

    def _class(self, current_ma):
        if current_ma not in self._classes:
            self._classes[current_ma] = _NetClass(self, current_ma)
        return self._classes[current_ma]

    # Routing

    def route(self):
        """Places the supply straps and their stacks, then routes differential pairs, symmetric nets and
        single nets in that order."""
        self._routes = None
        supplies = self._place_supplies()
        fixed = defaultdict(list)
        for supply in supplies:
            for layer, boxes in supply.shapes.items():
                fixed[layer] += boxes
        order = [net for kind in (DIFFERENTIAL, SYMMETRIC, SINGLE) for net in self._nets if net["kind"] == kind]
        routed = {layer: list(fixed[layer]) for layer in OBSTACLE_LAYERS}
        static = {layer: _Occupied(self._obstacles[layer] + db.Region(fixed[layer]), self) for layer in OBSTACLE_LAYERS}
        reserved = [self._reserve(net, static) for net in order]
        routes = {}
        for position, net in enumerate(order):
            later = defaultdict(list)
            for boxes in reserved[position + 1:]:
                for layer, pads in boxes.items():
                    later[layer] += pads
            for route in self._route_net(net, routed, later):
                routes[route.name] = route
                for layer, boxes in route.shapes.items():
                    if layer in routed:
                        routed[layer] += boxes
        self._routes = self._join_supplies(routes, supplies)
        return self

    def _route_net(self, net, routed, reserved):
        name, mode = net["name"], net["kind"]
        net_class = self._class(net["class_ma"])
        terminals = net["terminals"] + net.get("partner_terminals", [])

        # Occupied metal
        occupied = {}
        for layer in OBSTACLE_LAYERS:
            region = self._obstacles[layer].dup()
            own = db.Region()
            for pin in terminals:
                if pin.layer == layer:
                    own.insert(self._box(pin.box))
            if not own.is_empty():
                # Metal touching the net's own ports is dropped, since it belongs to the net
                region = region.merged().not_interacting(own)
            for box in routed[layer] + reserved[layer]:
                region.insert(box)
            occupied[layer] = _Occupied(region, self)
        context = _Context(net_class, occupied, mode)
        self._free_nodes(context)

        # Sites of each terminal
        sites = []
        for pin in net["terminals"]:
            found, reason = self._sites(context, pin, mode == SYMMETRIC and self._on_axis(pin))
            sites.append((pin.name, found, reason))
        if mode == SYMMETRIC and not any(self._on_axis(pin) for pin in net["terminals"]):
            row = -self._row0
            axis_sites = {}
            if 0 <= row < self._rows:
                for layer in (0, 1):
                    for column in range(self._columns):
                        node = row * self._columns + column
                        if context.wire[layer][node]:
                            axis_sites[layer * self._size + node] = None
            sites.append((AXIS, axis_sites, "no free node on the axis"))

        # Tree and its images
        label = f"{name} (mirrored onto {net['partner']})" if mode == DIFFERENTIAL else name
        nodes, edges, vias, stacks, reached = self._connect(label, context, sites)
        terminals = [(pin.name, *reached[position], pin) for position, pin in enumerate(net["terminals"])]
        route = _Route(name, net_class, net["current_ma"], nodes, edges, vias, stacks, terminals=terminals)
        if mode == SYMMETRIC:
            image = self._mirrored(route, name)
            reaches = {id(pin): terminal for pin, terminal in zip(net["terminals"], image.terminals)}
            route = self._union(route, image)
            route.terminals += [(pin.name, *reaches[id(upper)][1:3], pin) for pin, upper in net["images"]]
        routes = [route]
        if mode == DIFFERENTIAL:
            routes.append(self._mirrored(route, net["partner"]))
            route.partner, routes[1].partner = net["partner"], name
            routes[1].terminals = [(pin.name, *terminal[1:3], pin)
                                   for pin, terminal in zip(net["partner_terminals"], routes[1].terminals)]
        for each in routes:
            self._finish(each)
        self._self_check(route)
        return routes

    # Mirroring

    def _mirror_rows(self, raw, reach, space, clearance, mode):
        """Upper half only, clear of the axis, and free where the mirror image is free too."""
        columns = self._columns
        result = bytearray(self._size)
        for row in range(self._rows):
            level = self._row0 + row
            if level < 0:
                continue
            start = row * columns
            if level == 0 and mode == SYMMETRIC:
                result[start:start + columns] = raw[start:start + columns]
                continue
            if clearance and 2 * (level * self._pitch - reach) < space:
                continue
            image = -level - self._row0
            if not 0 <= image < self._rows:
                continue
            other = image * columns
            result[start:start + columns] = bytes(map(operator.and_, raw[start:start + columns],
                                                      raw[other:other + columns]))
        return result

    def _mirrored(self, route, name):
        size, columns = self._size, self._columns

        def image(state):
            layer, node = divmod(state, size)
            row, column = divmod(node, columns)
            return layer * size + (-row - 2 * self._row0) * columns + column

        stacks = [_Stack(image(stack.state), stack.layer,
                         [(cut, [self._mirror_box(box) for box in boxes]) for cut, boxes in stack.cuts],
                         [(layer, self._mirror_box(pad)) for layer, pad in stack.pads]) for stack in route.stacks]
        images = {id(stack): mirrored for stack, mirrored in zip(route.stacks, stacks)}
        # The pins stay the upper half's until the caller names each image's own
        terminals = [(name, image(state), None if stack is None else images[id(stack)], pin)
                     for name, state, stack, pin in route.terminals]
        return _Route(name, route.net_class, route.current_ma, {image(state) for state in route.nodes},
                      {tuple(sorted((image(start), image(end)))) for start, end in route.edges},
                      {image(node) for node in route.vias}, stacks, terminals=terminals)

    def _union(self, upper, lower):
        """A symmetric net: its upper half and the mirror image, the axis part once."""
        stacks = list(upper.stacks)
        seen = {(stack.state, stack.top) for stack in stacks}
        stacks += [stack for stack in lower.stacks if (stack.state, stack.top) not in seen]
        return _Route(upper.name, upper.net_class, upper.current_ma, upper.nodes | lower.nodes,
                      upper.edges | lower.edges, upper.vias | lower.vias, stacks, terminals=upper.terminals)

    def _mirror_box(self, box):
        return db.Box(box.left, 2 * self._axis - box.top, box.right, 2 * self._axis - box.bottom)

    def _on_axis(self, pin):
        """A terminal that is its own mirror image."""
        box = self._box(pin.box)
        return box.bottom + box.top == 2 * self._axis
