"""Grid maze router on Metal3 and Metal4 with via stacks down to the primitives' pins."""

import heapq
import json
import math
import operator
import re
from collections import defaultdict

import klayout.db as db

from .geometry import Pin
from .ratings import RatingError, current_class
from .tech import DBU

HORIZONTAL, VERTICAL = "Metal3", "Metal4"
ROUTE_LAYERS = (HORIZONTAL, VERTICAL)
OBSTACLE_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
# Via stacks by pin layer
STACKS = {
    "Metal1": (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3")),
    "Metal2": (("Via2", "Metal2", "Metal3"),),
    "Metal5": (("Via4", "Metal5", "Metal4"),),
    "TopMetal1": (("TopVia1", "TopMetal1", "Metal5"), ("Via4", "Metal5", "Metal4")),
}
# A bend costs six pitches of wire; both layers run one way only, so every bend is a via
VIA_COST = 6
RESERVED_SITES = 3
# Last vias checked on a path
TRAIL = 3
SINGLE, DIFFERENTIAL, SYMMETRIC = "single", "differential", "symmetric"
AXIS = "axis"
BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


class RouteError(ValueError):
    pass


class _Cut:
    def __init__(self, size, space, array_space, array_rows, enclosure):
        self.size = size
        self.space = space
        self.array_space = array_space
        self.array_rows = array_rows
        self.enclosure = enclosure


class _Array:
    """A full array of square cuts, centred on a point."""

    def __init__(self, cut, rows, columns, size, space):
        self.cut = cut
        self.rows = rows
        self.columns = columns
        self.size = size
        self.space = space
        self.width = columns * size + (columns - 1) * space
        self.height = rows * size + (rows - 1) * space

    @property
    def count(self):
        return self.rows * self.columns

    def boxes(self, x, y):
        pitch = self.size + self.space
        left = x - self.width // 2
        bottom = y - self.height // 2
        return [db.Box(left + column * pitch, bottom + row * pitch,
                       left + column * pitch + self.size, bottom + row * pitch + self.size)
                for row in range(self.rows) for column in range(self.columns)]

    def outline(self, x, y, enclosure=0):
        return db.Box(x - self.width // 2 - enclosure, y - self.height // 2 - enclosure,
                      x + self.width // 2 + enclosure, y + self.height // 2 + enclosure)


class _Stack:
    """Via arrays and pads from one pin up to a node of the routing grid."""

    def __init__(self, state, layer, cuts, pads):
        self.state = state
        self.layer = layer
        self.cuts = cuts
        self.pads = pads

    @property
    def top(self):
        return self.pads[-1][1]


class _NetClass:
    """Widths, cut counts and Via3 array of a current class, in database units."""

    def __init__(self, router, current_ma):
        rated = current_class(current_ma, router.ratings, router.tech)
        self.current = rated.current
        self.name = rated.name
        self.cuts = dict(rated.cuts)
        # TopVia1 cuts come from the LEF rating here, since the class gives no TopVia1 count
        self.cuts["TopVia1"] = max(2, math.ceil(rated.current / router.ratings.cut("TopVia1") - 1e-9))
        minimum = router.tech.rule("Mn_a")
        # Widths of an even number of grid steps keep the wire edges on the grid
        double_grid = 2 * router._dbu(router.tech.grid)
        self.width = {}
        for layer in ROUTE_LAYERS:
            width = router._dbu(max(rated.widths[layer], minimum))
            self.width[layer] = -(-width // double_grid) * double_grid
        self.via = router._arrangement("Via3", self.cuts["Via3"])
        enclosure = router._cuts["Via3"].enclosure[HORIZONTAL]
        wide = max(self.width.values())
        self.pad = (max(self.via.width + 2 * enclosure, wide), max(self.via.height + 2 * enclosure, wide))


class _Occupied:
    """Metal of one layer that a net must keep its space to, with its wide parts."""

    def __init__(self, region, router):
        self.all = region.merged()
        self.wide = _opened(self.all, router._wide)
        self.huge = _opened(self.all, router._huge)
        self._rects = {}

    def rects(self, part):
        if part not in self._rects:
            region = getattr(self, part)
            self._rects[part] = [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]
        return self._rects[part]


def _opened(region, width):
    """The parts of a region wider than a width, as the kit's deck finds them."""
    return region.sized(-(width // 2)).sized(width // 2)


class _Context:
    """What the search for one net sees: free nodes of each layer and of vias, and the occupied metal."""

    def __init__(self, net_class, occupied, mode):
        self.net_class = net_class
        self.occupied = occupied
        self.mode = mode
        self.wire = None
        self.via = None
        self.clash = None


class _Route:
    """One routed net: its grid graph, stacks, shapes and figures."""

    def __init__(self, name, net_class, current_ma, nodes, edges, vias, stacks, partner=None):
        self.name = name
        self.net_class = net_class
        self.current_ma = current_ma
        self.nodes = nodes
        self.edges = edges
        self.vias = vias
        self.stacks = stacks
        self.partner = partner
        self.shapes = None
        self.figures = None
        self.probe = None


class Router:
    def __init__(self, tech, ratings, area, axis=0.0):
        self.tech = tech
        self.ratings = ratings
        rule = tech.rule
        self.pitch = tech.snap(max(rule("Mn_a"), rule("Vn_a") + 2 * rule("Vn_c1")) + rule("Mn_b"))
        self._pitch = self._dbu(self.pitch)
        if isinstance(axis, bool) or not isinstance(axis, (int, float)) or not math.isfinite(axis):
            raise RouteError(f"axis must be a y position in um, got {axis!r}")
        self.axis = axis
        self._axis = self._dbu(axis)
        if abs(self._axis * DBU - axis) > 1e-9 or self._axis % self._dbu(tech.grid):
            raise RouteError(f"axis y = {axis:g} um is off the kit's {tech.grid:g} um grid")
        if not isinstance(area, db.DBox) or area.empty() or area.width() <= 0 or area.height() <= 0:
            raise RouteError(f"routing area must be a non-empty DBox in um, got {area!r}")
        self.area = area
        self._area = db.Box(self._dbu(area.left), self._dbu(area.bottom), self._dbu(area.right), self._dbu(area.top))

        # Grid with a row on the axis
        pitch = self._pitch
        self._column0 = -(-self._area.left // pitch)
        self._columns = self._area.right // pitch - self._column0 + 1
        self._row0 = -((self._axis - self._area.bottom) // pitch)
        self._rows = (self._area.top - self._axis) // pitch - self._row0 + 1
        if self._columns < 2 or self._rows < 2:
            raise RouteError(f"routing area {area} holds no grid of {self.pitch:g} um pitch")
        self._size = self._columns * self._rows

        self._space = self._dbu(rule("Mn_b"))
        self._space_wide = self._dbu(rule("Mn_e"))
        self._wide = self._dbu(rule("Mn_e_w"))
        self._space_huge = self._dbu(rule("Mn_f"))
        self._huge = self._dbu(rule("Mn_f_w"))
        self._min_area = rule("Mn_d") / DBU ** 2
        # The metal above a cut takes Vn_c1 (0.05 um), since the rule values have no Mn_c1
        upper = self._dbu(rule("Vn_c1"))
        via_n = (self._dbu(rule("Vn_a")), self._dbu(rule("Vn_b")), self._dbu(rule("Vn_b1")), int(rule("Vn_b1_nr")))
        self._cuts = {
            "Via1": _Cut(self._dbu(rule("V1_a")), self._dbu(rule("V1_b")), self._dbu(rule("V1_b1")),
                         int(rule("V1_b1_nr")), {"Metal1": self._dbu(rule("V1_c1")), "Metal2": upper}),
            "Via2": _Cut(*via_n, {"Metal2": upper, "Metal3": upper}),
            "Via3": _Cut(*via_n, {"Metal3": upper, "Metal4": upper}),
            "Via4": _Cut(*via_n, {"Metal4": upper, "Metal5": upper}),
            "TopVia1": _Cut(self._dbu(rule("TV1_a")), self._dbu(rule("TV1_b")), self._dbu(rule("TV1_b")), None,
                            {"Metal5": self._dbu(rule("TV1_c")), "TopMetal1": self._dbu(rule("TV1_d"))}),
        }
        self._obstacles = {layer: db.Region() for layer in OBSTACLE_LAYERS}
        self._nets = []
        self._classes = {}
        self._routes = None

    # Input

    def add_obstacles(self, layout, cell, transform=None):
        """Metal2 to Metal5 of a cell and its children, in the parent's um coordinates."""
        placement = (transform or db.DCplxTrans()).to_itrans(layout.dbu)
        scale = db.ICplxTrans(layout.dbu / DBU)
        for layer in OBSTACLE_LAYERS:
            index = layout.find_layer(*self.tech.layer(layer))
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index))
            self._obstacles[layer] += region.transformed(scale * placement)
        self._routes = None

    def add_net(self, name, terminals, current_ma):
        self._add(name, SINGLE, self._terminals(name, terminals), current_ma)

    def add_differential(self, p_name, p_terminals, n_name, n_terminals, current_ma):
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
        net = self._add(p_name, DIFFERENTIAL, p_pins, current_ma)
        net["partner"] = n_name
        net["partner_terminals"] = matched

    def add_symmetric(self, name, terminals, current_ma):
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
        self._add(name, SYMMETRIC, upper, current_ma)

    def _add(self, name, kind, pins, current_ma):
        self._check_name(name)
        try:
            self._class(current_ma)
        except RatingError as error:
            raise RouteError(f"net {name}: {error}") from error
        net = {"name": name, "kind": kind, "terminals": pins, "current_ma": current_ma}
        self._nets.append(net)
        self._routes = None
        return net

    def _check_name(self, name):
        if not isinstance(name, str) or not name:
            raise RouteError(f"net name must be a non-empty string, got {name!r}")
        taken = {net["name"] for net in self._nets} | {net.get("partner") for net in self._nets}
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
                                 "Metal1, Metal2, Metal5 and TopMetal1 and ports on Metal3 and Metal4")
            box = self._box(pin.box)
            if box.empty() or box.width() <= 0 or box.height() <= 0:
                raise RouteError(f"net {name}: terminal {pin.name} has an empty box {pin.box}")
            if not box.overlaps(self._area):
                raise RouteError(f"net {name}: terminal {pin.name} at {pin.box} lies outside the routing area")
        return list(terminals)

    # Routing

    def route(self):
        """Routes every net: differential pairs, then symmetric nets, then single nets."""
        self._routes = None
        order = [net for kind in (DIFFERENTIAL, SYMMETRIC, SINGLE) for net in self._nets if net["kind"] == kind]
        routed = {layer: [] for layer in OBSTACLE_LAYERS}
        static = {layer: _Occupied(self._obstacles[layer], self) for layer in OBSTACLE_LAYERS}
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
        self._routes = routes
        return self

    def _reserve(self, net, static):
        """Pads of a few stack sites on each pin of a net, spread along the pin, and its ports.

        A net routed earlier keeps its space to these, so that no pin is walled in before its turn.
        """
        net_class = self._class(net["current_ma"])
        boxes = defaultdict(list)
        for pin in net["terminals"] + net.get("partner_terminals", []):
            if pin.layer in ROUTE_LAYERS:
                boxes[pin.layer].append(self._box(pin.box))
                continue
            stacks, _ = self._stacks(net_class, pin, range(self._rows))
            checks = [(layer, pad) for stack in stacks for layer, pad in stack.pads]
            verdict = iter(self._clear(static, checks))
            clear = [stack for stack in stacks if all([next(verdict) for _ in stack.pads])]
            if len(clear) > RESERVED_SITES:
                last = len(clear) - 1
                clear = [clear[round(last * index / (RESERVED_SITES - 1))] for index in range(RESERVED_SITES)]
            for stack in clear:
                for layer, pad in stack.pads:
                    boxes[layer].append(pad)
        return boxes

    def _route_net(self, net, routed, reserved):
        name, mode = net["name"], net["kind"]
        net_class = self._class(net["current_ma"])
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
        nodes, edges, vias, stacks = self._connect(label, context, sites)
        route = _Route(name, net_class, net["current_ma"], nodes, edges, vias, stacks)
        if mode == SYMMETRIC:
            route = self._union(route, self._mirrored(route, name))
        routes = [route]
        if mode == DIFFERENTIAL:
            routes.append(self._mirrored(route, net["partner"]))
            route.partner, routes[1].partner = net["partner"], name
        for each in routes:
            self._finish(each)
        self._self_check(route)
        return routes

    def _free_nodes(self, context):
        """Nodes where a wire of the class, or a via, keeps its space to everything already there."""
        net_class = context.net_class
        half = self._pitch // 2
        raw = []
        for layer in ROUTE_LAYERS:
            width = net_class.width[layer]
            if layer == HORIZONTAL:
                body = (max(half, width // 2), width // 2)
            else:
                body = (width // 2, max(half, width // 2))
            raw.append(self._free(context.occupied[layer], body, width))
        pad = (net_class.pad[0] // 2, net_class.pad[1] // 2)
        via_width = min(net_class.pad)
        via = bytearray(map(operator.and_, self._free(context.occupied[HORIZONTAL], pad, via_width),
                            self._free(context.occupied[VERTICAL], pad, via_width)))
        via = bytearray(map(operator.and_, via, map(operator.and_, raw[0], raw[1])))

        if context.mode == SINGLE:
            context.wire, context.via = raw, via
            return
        wire_width = net_class.width
        rules = [(raw[0], wire_width[HORIZONTAL] // 2, self._space_for(wire_width[HORIZONTAL]), True),
                 (raw[1], max(half, wire_width[VERTICAL] // 2), self._space_for(wire_width[VERTICAL]),
                  context.mode == DIFFERENTIAL),
                 (via, net_class.pad[1] // 2, self._space_for(via_width), True)]
        constrained = [self._mirror_rows(*rule, context.mode) for rule in rules]
        context.wire, context.via = constrained[:2], constrained[2]

    def _free(self, occupied, body, width):
        free = bytearray(b"\x01") * self._size
        own = self._space_for(width)
        half_x, half_y = body
        self._paint(free, occupied.rects("all"), half_x + own, half_y + own)
        if own < self._space_wide:
            self._paint(free, occupied.rects("wide"), half_x + self._space_wide, half_y + self._space_wide)
        if own < self._space_huge:
            self._paint(free, occupied.rects("huge"), half_x + self._space_huge, half_y + self._space_huge)

        # Whole body inside the area
        columns = self._columns
        left = next((column for column in range(columns) if self._x(column) - half_x >= self._area.left), columns)
        right = next((column for column in reversed(range(columns))
                      if self._x(column) + half_x <= self._area.right), -1)
        for row in range(self._rows):
            y = self._y(row)
            start = row * columns
            if y - half_y < self._area.bottom or y + half_y > self._area.top:
                free[start:start + columns] = bytes(columns)
                continue
            free[start:start + left] = bytes(left)
            free[start + right + 1:start + columns] = bytes(columns - right - 1)
        return free

    def _paint(self, free, rects, grow_x, grow_y):
        """Clears the nodes strictly inside each rectangle grown by the given amounts."""
        pitch, columns, rows = self._pitch, self._columns, self._rows
        x0 = self._column0 * pitch
        y0 = self._axis + self._row0 * pitch
        for box in rects:
            first = max((box.left - grow_x - x0) // pitch + 1, 0)
            last = min(-(-(box.right + grow_x - x0) // pitch) - 1, columns - 1)
            low = max((box.bottom - grow_y - y0) // pitch + 1, 0)
            high = min(-(-(box.top + grow_y - y0) // pitch) - 1, rows - 1)
            if first > last or low > high:
                continue
            blank = bytes(last - first + 1)
            for row in range(low, high + 1):
                start = row * columns + first
                free[start:start + len(blank)] = blank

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

    def _space_for(self, width):
        if width > self._huge:
            return self._space_huge
        if width > self._wide:
            return self._space_wide
        return self._space

    # Terminals

    def _sites(self, context, pin, on_axis):
        """Grid states where a terminal can be reached, each with its stack (None for a port)."""
        mode = context.mode
        box = self._box(pin.box)
        if mode == SINGLE:
            levels = range(self._rows)
        elif on_axis:
            levels = [-self._row0] if 0 <= -self._row0 < self._rows else []
        else:
            levels = range(max(1 - self._row0, 0), self._rows)
        if pin.layer in ROUTE_LAYERS:
            layer = ROUTE_LAYERS.index(pin.layer)
            found = {}
            for row in levels:
                y = self._y(row)
                if not box.bottom <= y <= box.top:
                    continue
                for column in range(self._columns):
                    node = row * self._columns + column
                    if box.left <= self._x(column) <= box.right and context.wire[layer][node]:
                        found[layer * self._size + node] = None
            return found, "no free grid node inside the port"

        stacks, reason = self._stacks(context.net_class, pin, levels)
        if not stacks:
            return {}, reason
        mirrored = mode != SINGLE and not on_axis
        usable = []
        for stack in stacks:
            layer, node = divmod(stack.state, self._size)
            if not context.wire[layer][node]:
                continue
            if not all(self._area.contains(pad.p1) and self._area.contains(pad.p2) for _, pad in stack.pads):
                continue
            if mirrored and any(2 * (pad.bottom - self._axis) < self._space_for(min(pad.width(), pad.height()))
                                for _, pad in stack.pads):
                continue
            usable.append(stack)
        checks, owners = [], []
        for stack in usable:
            for layer, pad in stack.pads:
                checks.append((layer, pad))
                owners.append(stack)
                if mirrored:
                    checks.append((layer, self._mirror_box(pad)))
                    owners.append(stack)
        refused = {id(owner) for owner, clear in zip(owners, self._clear(context.occupied, checks)) if not clear}
        found = {}
        for stack in usable:
            if id(stack) not in refused:
                found.setdefault(stack.state, stack)
        if stacks and not found:
            reason = "every stack site on the pin is blocked"
        return found, reason or "no stack site on the pin"

    def _stacks(self, net_class, pin, levels):
        stack_levels = STACKS[pin.layer]
        box = self._box(pin.box)
        first_cut, pin_metal, _ = stack_levels[0]
        enclosure = self._cuts[first_cut].enclosure[pin_metal]
        count = net_class.cuts[first_cut]
        first = self._arrangement(first_cut, count, box.width() - 2 * enclosure, box.height() - 2 * enclosure)
        if first is None:
            return [], f"no room for {count} {first_cut} cuts in the pin"
        arrays = [first] + [self._arrangement(cut, net_class.cuts[cut]) for cut, _, _ in stack_levels[1:]]
        x_range = (box.left + enclosure + first.width // 2, box.right - enclosure - first.width // 2)
        y_range = (box.bottom + enclosure + first.height // 2, box.top - enclosure - first.height // 2)
        layer_name = stack_levels[-1][2]
        layer = ROUTE_LAYERS.index(layer_name)
        width = net_class.width[layer_name]
        half = self._pitch // 2
        stacks = []
        for row in levels:
            y = self._y(row)
            if not y_range[0] - half <= y <= y_range[1] + half:
                continue
            centre_y = min(max(y, y_range[0]), y_range[1])
            for column in range(self._columns):
                x = self._x(column)
                if not x_range[0] - half <= x <= x_range[1] + half:
                    continue
                centre_x = min(max(x, x_range[0]), x_range[1])
                cuts = [(array.cut, array.boxes(centre_x, centre_y)) for array in arrays]
                pads = []
                for position in range(len(stack_levels) - 1):
                    metal = stack_levels[position][2]
                    below, above = arrays[position], arrays[position + 1]
                    pad = (below.outline(centre_x, centre_y, self._cuts[below.cut].enclosure[metal])
                           + above.outline(centre_x, centre_y, self._cuts[above.cut].enclosure[metal]))
                    pads.append((metal, self._large_enough(pad)))
                last = arrays[-1]
                top = (last.outline(centre_x, centre_y, self._cuts[last.cut].enclosure[layer_name])
                       + db.Box(x - width // 2, y - width // 2, x + width // 2, y + width // 2))
                pads.append((layer_name, self._large_enough(top)))
                state = layer * self._size + row * self._columns + column
                stacks.append(_Stack(state, layer_name, cuts, pads))
        return stacks, "no grid node within half a pitch of a place for the via array"

    def _large_enough(self, box):
        """A pad grown along its longer side to the kit's smallest metal area."""
        if box.area() >= self._min_area:
            return box
        grid = self._dbu(self.tech.grid)
        if box.width() >= box.height():
            extra = math.ceil((self._min_area / box.height() - box.width()) / 2 / grid) * grid
            return db.Box(box.left - extra, box.bottom, box.right + extra, box.top)
        extra = math.ceil((self._min_area / box.width() - box.height()) / 2 / grid) * grid
        return db.Box(box.left, box.bottom - extra, box.right, box.top + extra)

    def _clear(self, occupied, checks):
        """For each (layer, box), whether the box keeps its layer's space to the occupied metal."""
        verdict = [True] * len(checks)
        by_layer = defaultdict(list)
        for position, (layer, box) in enumerate(checks):
            by_layer[layer].append(position)
        for layer, positions in by_layer.items():
            metal = occupied[layer]
            for part, space in (("all", None), ("wide", self._space_wide), ("huge", self._space_huge)):
                region = getattr(metal, part)
                if region.is_empty():
                    continue
                candidates = db.Region()
                candidates.merged_semantics = False
                index = defaultdict(list)
                for position in positions:
                    box = checks[position][1]
                    own = self._space_for(min(box.width(), box.height()))
                    grow = own if space is None else max(own, space)
                    grown = box.enlarged(grow, grow)
                    index[(grown.left, grown.bottom, grown.right, grown.top)].append(position)
                    candidates.insert(grown)
                for polygon in candidates.overlapping(region).each():
                    grown = polygon.bbox()
                    for position in index[(grown.left, grown.bottom, grown.right, grown.top)]:
                        verdict[position] = False
        return verdict

    def _arrangement(self, cut, count, room_x=None, room_y=None):
        """The most compact full array of at least count cuts, within the room where one is given."""
        rule = self._cuts[cut]
        best = None
        for rows in range(1, count + 1):
            columns = -(-count // rows)
            big = rule.array_rows is not None and rows > rule.array_rows and columns > rule.array_rows
            array = _Array(cut, rows, columns, rule.size, rule.array_space if big else rule.space)
            if room_x is not None and (array.width > room_x or array.height > room_y):
                continue
            key = (max(rows, columns) > 3 * min(rows, columns), array.count - count,
                   max(array.width, array.height), rows)
            if best is None or key < best[0]:
                best = (key, array)
        return best[1] if best else None

    # Search

    def _connect(self, name, context, sites):
        """Grows a tree from the first terminal to each next nearest one."""
        for terminal, found, reason in sites:
            if not found:
                raise RouteError(f"net {name}: cannot reach {terminal} ({reason})")
        nodes, edges, vias, stacks, pads = set(), set(), set(), [], []
        sources = dict(sites[0][1])
        remaining = list(range(1, len(sites)))
        while remaining:
            targets = {}
            for position in remaining:
                for state, stack in sites[position][1].items():
                    targets.setdefault(state, (position, stack))
            path = self._search(context, sources, targets, pads, first=not nodes)
            if path is None:
                names = ", ".join(sites[position][0] for position in remaining)
                raise RouteError(f"net {name}: cannot reach {names} from {sites[0][0]}; every path is blocked")
            if not nodes and sources[path[0]] is not None:
                stacks.append(sources[path[0]])
                pads.append((sources[path[0]], None))
            position, stack = targets[path[-1]]
            if stack is not None:
                stacks.append(stack)
                pads.append((stack, None))
            nodes.update(path)
            for before, after in zip(path, path[1:]):
                edges.add((min(before, after), max(before, after)))
                node = before % self._size
                if node == after % self._size and node not in vias:
                    vias.add(node)
                    pads.append((None, node))
            remaining.remove(position)
            sources = dict.fromkeys(nodes)
        return nodes, edges, vias, stacks

    def _search(self, context, sources, targets, pads, first):
        """A* from any source state to a target state, or None."""
        size, columns = self._size, self._columns
        horizontal, vertical = context.wire
        via = context.via
        blocked = self._via_blocked(context, pads)
        clash = self._clash_offsets(context)
        near_sources = {}
        starts = sources if first else {}
        target_columns = [state % size % columns for state in targets]
        target_rows = [state % size // columns for state in targets]
        low_column, high_column = min(target_columns), max(target_columns)
        low_row, high_row = min(target_rows), max(target_rows)

        def estimate(state):
            layer, node = divmod(state, size)
            row, column = divmod(node, columns)
            across = low_column - column if column < low_column else max(column - high_column, 0)
            along = low_row - row if row < low_row else max(row - high_row, 0)
            if (across and along) or (across and layer) or (along and not layer):
                return across + along + VIA_COST
            return across + along

        cost = dict.fromkeys(sources, 0)
        parent = {}
        # Source and last vias per state
        trail = {state: (state,) for state in sources}
        heap = [(estimate(state), 0, state) for state in sources]
        heapq.heapify(heap)
        push = heapq.heappush
        pop = heapq.heappop
        while heap:
            _, spent, state = pop(heap)
            spent = -spent
            if spent > cost[state]:
                continue
            if state in targets:
                stack = targets[state][1]
                if stack is None or self._stack_fits(context, stack, state, parent, pads, starts):
                    path = [state]
                    while path[-1] in parent:
                        path.append(parent[path[-1]])
                    return path[::-1]
            layer, node = divmod(state, size)
            steps = []
            if layer == 0:
                column = node % columns
                if column > 0 and horizontal[node - 1]:
                    steps.append((state - 1, 1))
                if column < columns - 1 and horizontal[node + 1]:
                    steps.append((state + 1, 1))
                other = state + size
            else:
                if node >= columns and vertical[node - columns]:
                    steps.append((state - columns, 1))
                if node + columns < size and vertical[node + columns]:
                    steps.append((state + columns, 1))
                other = state - size
            history = trail[state]
            if via[node] and node not in blocked and self._via_fits(
                    context, node, history, clash, starts, near_sources):
                steps.append((other, VIA_COST))
            for following, step in steps:
                total = spent + step
                if total < cost.get(following, total + 1):
                    cost[following] = total
                    parent[following] = state
                    trail[following] = history if step == 1 else (history[0], node) + history[1:TRAIL]
                    push(heap, (total + estimate(following), -total, following))
        return None

    def _reach(self, context):
        """Steps back along a path within which a via pad can meet another pad of the same net."""
        return 2 * (max(context.net_class.pad) + self._space_wide) // self._pitch + 3

    def _via_entry(self, context, node):
        x, y = self._node_xy(node)
        width, height = context.net_class.pad
        return set(ROUTE_LAYERS), db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2), (x, y)

    def _stack_entry(self, stack):
        return {stack.layer}, stack.top, None

    def _pad_entry(self, context, pad):
        stack, node = pad
        return self._stack_entry(stack) if node is None else self._via_entry(context, node)

    def _clash_offsets(self, context):
        """Row and column offsets at which two Via3 pads of the class clash."""
        if context.clash is None:
            reach = self._reach(context)
            centre = self._via_entry(context, 0)
            clash = set()
            for row in range(-reach, reach + 1):
                for column in range(-reach, reach + 1):
                    if row or column:
                        layers, box, (x, y) = centre
                        shifted = box.moved(column * self._pitch, row * self._pitch)
                        other = (layers, shifted, (x + column * self._pitch, y + row * self._pitch))
                        if self._clash(context, centre, other):
                            clash.add((row, column))
            context.clash = clash
        return context.clash

    def _via_blocked(self, context, pads):
        """Nodes where a via would come too near a via or stack pad already in the tree."""
        blocked = set()
        reach = self._reach(context)
        for pad in pads:
            stack, via_node = pad
            entry = self._pad_entry(context, pad)
            row, column = divmod(via_node if stack is None else stack.state % self._size, self._columns)
            for other_row in range(max(row - reach, 0), min(row + reach + 1, self._rows)):
                for other_column in range(max(column - reach, 0), min(column + reach + 1, self._columns)):
                    node = other_row * self._columns + other_column
                    if node == via_node or node in blocked:
                        continue
                    if self._clash(context, self._via_entry(context, node), entry):
                        blocked.add(node)
        return blocked

    def _via_fits(self, context, node, history, clash, sources, near_sources):
        """A new via keeps clear of the last vias on its own path and of the stack it started from."""
        columns = self._columns
        row, column = divmod(node, columns)
        for other in history[1:]:
            if other != node:
                other_row, other_column = divmod(other, columns)
                if (other_row - row, other_column - column) in clash:
                    return False
        origin = history[0]
        if sources.get(origin) is not None:
            if origin not in near_sources:
                near_sources[origin] = self._via_blocked(context, [(sources[origin], None)])
            if node in near_sources[origin]:
                return False
        return True

    def _stack_fits(self, context, stack, state, parent, pads, sources):
        size = self._size
        entry = self._stack_entry(stack)
        current = state
        while current in parent:
            before = parent[current]
            if before // size != current // size:
                if self._clash(context, entry, self._via_entry(context, before % size)):
                    return False
            current = before
        if sources.get(current) is not None and sources[current] is not stack:
            if self._clash(context, entry, self._stack_entry(sources[current])):
                return False
        return not any(self._clash(context, entry, self._pad_entry(context, pad)) for pad in pads
                       if pad[0] is not stack)

    def _clash(self, context, first, second):
        """Two pads of one net either overlap or keep the metal space; two Via3 arrays keep the cut space."""
        (first_layers, one, first_centre), (second_layers, other, second_centre) = first, second
        if not first_layers & second_layers:
            return False
        if first_centre is not None and first_centre == second_centre:
            return False
        gap_x = max(other.left - one.right, one.left - other.right)
        gap_y = max(other.bottom - one.top, one.bottom - other.top)
        space = max(self._space_for(min(one.width(), one.height())),
                    self._space_for(min(other.width(), other.height())))
        if gap_x >= space or gap_y >= space:
            return False
        if max(gap_x, gap_y) < 0 or (min(gap_x, gap_y) < 0 and max(gap_x, gap_y) == 0):
            if first_centre is None or second_centre is None:
                return False
            array = context.net_class.via
            cut_space = self._cuts["Via3"].array_space
            return (abs(first_centre[0] - second_centre[0]) - array.width < cut_space
                    and abs(first_centre[1] - second_centre[1]) - array.height < cut_space)
        return True

    # Results

    def _mirrored(self, route, name):
        size, columns = self._size, self._columns

        def image(state):
            layer, node = divmod(state, size)
            row, column = divmod(node, columns)
            return layer * size + (-row - 2 * self._row0) * columns + column

        stacks = [_Stack(image(stack.state), stack.layer,
                         [(cut, [self._mirror_box(box) for box in boxes]) for cut, boxes in stack.cuts],
                         [(layer, self._mirror_box(pad)) for layer, pad in stack.pads]) for stack in route.stacks]
        return _Route(name, route.net_class, route.current_ma, {image(state) for state in route.nodes},
                      {tuple(sorted((image(start), image(end)))) for start, end in route.edges},
                      {image(node) for node in route.vias}, stacks)

    def _union(self, upper, lower):
        """A symmetric net: its upper half and the mirror image, the axis part once."""
        stacks = list(upper.stacks)
        seen = {(stack.state, stack.top) for stack in stacks}
        stacks += [stack for stack in lower.stacks if (stack.state, stack.top) not in seen]
        return _Route(upper.name, upper.net_class, upper.current_ma, upper.nodes | lower.nodes,
                      upper.edges | lower.edges, upper.vias | lower.vias, stacks)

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

    def report(self):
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
        return "\n".join(lines) + "\n"

    def net_table(self):
        """TOML for the current-density check: each net's currents and a point on its routed metal."""
        lines = []
        for name, route in self._routed().items():
            key = name if BARE_KEY.match(name) else json.dumps(name)
            layer, x, y = route.probe
            lines += [f"[nets.{key}]", f"current_ma = {float(route.current_ma)!r}",
                      f"class_ma = {float(route.net_class.current)!r}",
                      f"probe = [\"{layer}\", {round(x, 4)!r}, {round(y, 4)!r}]", ""]
        return "\n".join(lines)

    # Helpers

    def _class(self, current_ma):
        if current_ma not in self._classes:
            self._classes[current_ma] = _NetClass(self, current_ma)
        return self._classes[current_ma]

    def _dbu(self, value):
        return int(round(value / DBU))

    def _box(self, box):
        return db.Box(self._dbu(box.left), self._dbu(box.bottom), self._dbu(box.right), self._dbu(box.top))

    def _mirror_box(self, box):
        return db.Box(box.left, 2 * self._axis - box.top, box.right, 2 * self._axis - box.bottom)

    def _x(self, column):
        return (self._column0 + column) * self._pitch

    def _y(self, row):
        return self._axis + (self._row0 + row) * self._pitch

    def _node_xy(self, node):
        row, column = divmod(node, self._columns)
        return self._x(column), self._y(row)

    def _on_axis(self, pin):
        """A terminal that is its own mirror image."""
        box = self._box(pin.box)
        return box.bottom + box.top == 2 * self._axis


def _runs(values):
    """Start and length of each run of consecutive whole numbers in a sorted list."""
    begin = previous = values[0]
    for value in values[1:]:
        if value != previous + 1:
            yield begin, previous + 1 - begin
            begin = value
        previous = value
    yield begin, previous + 1 - begin
