"""Supply straps on the top metals and their stacks down to the cells' supply pins."""

import math
from collections import defaultdict

import klayout.db as db

from ..geometry import RING, SUPPLY, Pin
from ..ratings import RatingError
from ..tech import DBU
from .grid import OBSTACLE_LAYERS, SINGLE, STRAP_LAYERS, RouteError, _Occupied
from .nets import _Route
from .stacks import SUPPLY_METALS

# Space or notch of each top metal
TOP_SPACE = {"TopMetal1": "TM1_b", "TopMetal2": "TM2_b"}


class _Supply:
    """One supply net: its strap across the routing area and a stack on each landing."""

    def __init__(self, name, landings, current_ma, layer, y):
        self.name = name
        self.landings = landings
        self.current_ma = current_ma
        self.layer = layer
        self.y = y
        self.strap = None
        # (pin, stack, spur) for each landing
        self.stacks = []
        self.shapes = None


def _spur(pad, strap):
    """The piece of strap metal from a stack's top pad to the strap, None where they touch."""
    if pad.bottom > strap.top:
        return db.Box(pad.left, strap.top, pad.right, pad.bottom)
    if pad.top < strap.bottom:
        return db.Box(pad.left, pad.top, pad.right, strap.bottom)
    return None


class Supplies:
    """Supply nets: a strap, the stacks from it and the grid's ties to the net's other pins."""

    def add_supply(self, name, landings, current_ma, layer, y, ties=()):
        """A strap on layer across the routing area, centred at y in um, with a stack down to each landing.

        A landing must be a pin that its primitive declares a supply landing. Ties are the net's other
        pins, such as guard rings, which the grid joins to the landings at the net's class.
        """
        self._check_name(name)
        if layer not in STRAP_LAYERS:
            raise RouteError(f"net {name}: a strap runs on {' or '.join(STRAP_LAYERS)}, not {layer}")
        if isinstance(y, bool) or not isinstance(y, (int, float)) or not math.isfinite(y):
            raise RouteError(f"net {name}: the strap's y must be a position in um, got {y!r}")
        if abs(self._dbu(y) * DBU - y) > 1e-9 or self._dbu(y) % self._dbu(self.tech.grid):
            raise RouteError(f"net {name}: the strap's y = {y:g} um is off the kit's {self.tech.grid:g} um grid")
        if isinstance(landings, Pin) or not isinstance(landings, (list, tuple)):
            raise RouteError(f"net {name}: landings must be a list of pins, got {landings!r}")
        if not landings:
            raise RouteError(f"net {name}: no supply pin to land a stack on")
        below = SUPPLY_METALS[:SUPPLY_METALS.index(layer)]
        for position, pin in enumerate(landings):
            if not isinstance(pin, Pin) or not isinstance(pin.box, db.DBox):
                raise RouteError(f"net {name}: landing {pin!r} is not a Pin with a DBox")
            if pin.role == RING:
                raise RouteError(f"net {name}: {pin.name} is a guard ring's {pin.layer}; a supply stack lands only "
                                 "on a source bar or a pull-up pin")
            if pin.role != SUPPLY:
                raise RouteError(f"net {name}: {pin.name} is not a supply landing (a source bar or a pull-up pin) "
                                 "of its primitive")
            if pin.layer not in below:
                raise RouteError(f"net {name}: {pin.name} on {pin.layer} is not below the {layer} strap")
            if not self._box(pin.box).overlaps(self._area):
                raise RouteError(f"net {name}: {pin.name} at {pin.box} lies outside the routing area")
            if any(other is pin or (other.layer == pin.layer and other.box == pin.box)
                   for other in landings[:position]):
                raise RouteError(f"net {name}: {pin.name} is given twice as a landing")
        try:
            net_class = self._class(current_ma)
        except RatingError as error:
            raise RouteError(f"net {name}: {error}") from error
        half = net_class.stack_width[layer] // 2
        if self._dbu(y) - half < self._area.bottom or self._dbu(y) + half > self._area.top:
            raise RouteError(f"net {name}: a {layer} strap {2 * half * DBU:g} um wide at y = {y:g} um leaves "
                             f"the routing area")
        if ties:
            self._add(name, SINGLE, self._terminals(name, list(ties) + list(landings)), current_ma)
        self._supplies.append(_Supply(name, list(landings), current_ma, layer, y))
        self._routes = None

    def strap(self, name):
        """The strap of a supply net as a Pin in um, once routed."""
        self._routed()
        for supply in self._supplies:
            if supply.name == name:
                return Pin(name, supply.layer, supply.strap.to_dtype(DBU))
        raise RouteError(f"net {name} has no strap")

    # Placement

    def _place_supplies(self):
        """Each strap and its stacks, in the order added, clear of the cells and of earlier supplies."""
        placed = defaultdict(list)
        for supply in self._supplies:
            name, layer = supply.name, supply.layer
            net_class = self._class(supply.current_ma)
            occupied = {metal: self._obstacles[metal] + db.Region(placed[metal])
                        for metal in OBSTACLE_LAYERS + STRAP_LAYERS}
            half = net_class.stack_width[layer] // 2
            y = self._dbu(supply.y)
            strap = db.Box(self._area.left, y - half, self._area.right, y + half)
            blocked = self._crowded(occupied, [(layer, strap)])[0]
            if blocked:
                point = blocked[1]
                raise RouteError(f"net {name}: its {layer} strap at y = {supply.y:g} um comes within "
                                 f"{self.tech.rule(TOP_SPACE[layer]):g} um of other {layer} near "
                                 f"({point.x * DBU:g}, {point.y * DBU:g}) um")
            supply.strap = strap
            supply.stacks = []
            for pin in supply.landings:
                stacks, reason = self._supply_stacks(net_class, pin, layer)
                spurs = [_spur(stack.top, strap) for stack in stacks]
                checks = [list(stack.pads) + ([(layer, spur)] if spur else []) for stack, spur in zip(stacks, spurs)]
                verdicts = self._crowded(occupied, [check for each in checks for check in each])
                chosen = None
                for stack, spur, each in zip(stacks, spurs, checks):
                    verdict, verdicts = verdicts[:len(each)], verdicts[len(each):]
                    if not any(verdict):
                        chosen = (pin, stack, spur)
                        break
                    if reason is None:
                        metal, point = next(found for found in verdict if found)
                        reason = (f"every place on the pin is blocked, the middle one by {metal} near "
                                  f"({point.x * DBU:g}, {point.y * DBU:g}) um")
                if chosen is None:
                    raise RouteError(f"net {name}: no stack from its strap reaches {pin.name} ({reason})")
                supply.stacks.append(chosen)

            shapes = defaultdict(list)
            shapes[layer].append(strap)
            for _, stack, spur in supply.stacks:
                for metal, pad in stack.pads:
                    shapes[metal].append(pad)
                for cut, boxes in stack.cuts:
                    shapes[cut] += boxes
                if spur:
                    shapes[layer].append(spur)
            supply.shapes = dict(shapes)
            self._supply_check(supply)
            for metal in OBSTACLE_LAYERS + STRAP_LAYERS:
                placed[metal] += shapes.get(metal, [])
        return self._supplies

    def _crowded(self, occupied, checks):
        """For each (layer, box), None where it keeps its space to the occupied metal, else the layer and a
        point near the metal it comes too close to."""
        found = [None] * len(checks)
        by_layer = defaultdict(list)
        for position, (layer, _) in enumerate(checks):
            by_layer[layer].append(position)
        for layer, positions in by_layer.items():
            region = occupied[layer]
            if region.is_empty():
                continue
            if layer in OBSTACLE_LAYERS:
                clear = self._clear({layer: _Occupied(region, self)}, [checks[position] for position in positions])
            else:
                space = self._dbu(self.tech.rule(TOP_SPACE[layer]))
                merged = region.merged()
                clear = [merged.interacting(db.Region(checks[position][1].enlarged(space - 1, space - 1))).is_empty()
                         for position in positions]
            for position, fine in zip(positions, clear):
                if not fine:
                    box = checks[position][1]
                    grow = self._dbu(self.tech.rule(TOP_SPACE[layer])) if layer in TOP_SPACE else self._space_huge
                    near = (region & db.Region(box.enlarged(grow, grow))).bbox()
                    found[position] = (layer, near.center() if not near.empty() else box.center())
        return found

    def _supply_check(self, supply):
        """The supply's own metal keeps the kit's space, notches included."""
        for layer, boxes in supply.shapes.items():
            if layer in TOP_SPACE:
                space = self._dbu(self.tech.rule(TOP_SPACE[layer]))
            elif layer in OBSTACLE_LAYERS:
                space = self._space
            else:
                continue
            errors = db.Region(boxes).merged().space_check(space)
            if not errors.is_empty():
                edge = next(iter(errors.each())).first
                raise RouteError(f"net {supply.name}: its own {layer} comes closer than {space * DBU:g} um to "
                                 f"itself near ({edge.p1.x * DBU:g}, {edge.p1.y * DBU:g}) um")

    # Results

    def _join_supplies(self, routes, supplies):
        """Each supply's strap and stacks added to its grid route, or a route of its own."""
        for supply in supplies:
            net_class = self._class(supply.current_ma)
            route = routes.get(supply.name)
            if route is None:
                route = _Route(supply.name, net_class, supply.current_ma, set(), set(), set(), [])
                route.shapes = {}
                route.figures = {"class": net_class.name, "class_ma": net_class.current,
                                 "current_ma": supply.current_ma, "length_um": 0.0, "resistance_ohm": 0.0,
                                 "bends": 0, "vias": 0, "partner": None}
                routes[supply.name] = route
            shapes = defaultdict(set)
            for layer, boxes in list(route.shapes.items()) + list(supply.shapes.items()):
                shapes[layer].update(boxes)
            route.shapes = {layer: sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))
                            for layer, boxes in shapes.items()}

            # Strap, spurs and every cut level of the stacks
            sheet = self.ratings.sheet(supply.layer)
            strap = supply.strap
            length = strap.width()
            resistance = strap.width() / strap.height() * sheet
            levels = 0
            for _, stack, spur in supply.stacks:
                if spur:
                    length += spur.height()
                    resistance += spur.height() / spur.width() * sheet
                for cut, boxes in stack.cuts:
                    resistance += self.ratings.via_resistance(cut) / len(boxes)
                    levels += 1
            figures = route.figures
            figures["length_um"] = round(figures["length_um"] + length * DBU, 6)
            figures["resistance_ohm"] += resistance
            figures["vias"] += levels
            route.probe = (supply.layer, strap.center().x * DBU, strap.center().y * DBU)
        return routes

    def _strap_lines(self):
        """Lines of the route report: each strap with its width, and each stack with its cuts a level."""
        lines = []
        for supply in self._supplies:
            strap = supply.strap
            lines += ["", f"strap {supply.name}: {supply.layer} {strap.height() * DBU:.2f} um wide at "
                          f"y = {supply.y:.2f} um, x = {strap.left * DBU:.2f} to {strap.right * DBU:.2f} um"]
            for pin, stack, spur in supply.stacks:
                centre = db.Region(stack.cuts[0][1]).bbox().center()
                cuts = ", ".join(f"{cut} {len(boxes)}" for cut, boxes in stack.cuts)
                spur_text = f", spur {spur.height() * DBU:.2f} um" if spur else ""
                lines.append(f"  stack on {pin.name} at ({centre.x * DBU:.2f}, {centre.y * DBU:.2f}) um: "
                             f"{cuts} cuts{spur_text}")
        return lines
