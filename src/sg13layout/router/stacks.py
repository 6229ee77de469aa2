"""Via stacks from the primitives' pins up to the routing grid."""

import math
from collections import defaultdict

import klayout.db as db

from ..geometry import Pin
from ..tech import DBU
from .grid import OBSTACLE_LAYERS, ROUTE_LAYERS, SINGLE, RouteError

# Via stacks by pin layer; a Metal3 pin takes its stack only as a Bus
STACKS = {
    "Metal1": (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3")),
    "Metal2": (("Via2", "Metal2", "Metal3"),),
    "Metal3": (("Via3", "Metal3", "Metal4"),),
    "Metal5": (("Via4", "Metal5", "Metal4"),),
    "TopMetal1": (("TopVia1", "TopMetal1", "Metal5"), ("Via4", "Metal5", "Metal4")),
}
RESERVED_SITES = 3
# Supply stacks: every level from Metal1 up to TopMetal2
SUPPLY_LEVELS = (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"),
                 ("Via4", "Metal4", "Metal5"), ("TopVia1", "Metal5", "TopMetal1"),
                 ("TopVia2", "TopMetal1", "TopMetal2"))
SUPPLY_METALS = tuple(lower for _, lower, _ in SUPPLY_LEVELS) + (SUPPLY_LEVELS[-1][2],)
# Pad layers between two cuts of a stack that the current check rates; the Metal2 pads are not rated yet
RATED_PADS = ("Metal5",)


class Bus(Pin):
    """A primitive's pin on Metal3, such as a group mirror's output bus, reached from a Metal4 pad through a
    Via3 array like a pin below the grid, where a plain pin on Metal3 is a port reached at a node inside it."""

    def __init__(self, pin):
        if pin.layer != "Metal3":
            raise RouteError(f"pin {pin.name} is on {pin.layer}; a bus is a pin on Metal3")
        super().__init__(pin.name, pin.layer, pin.box, pin.role, pin.taps)


def is_port(pin):
    """A pin on a routing layer that the route ends in, rather than a pin under a via stack."""
    return pin.layer in ROUTE_LAYERS and not isinstance(pin, Bus)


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


class Stacks:
    """Cut rules, stack sites on each pin and the pads reserved for later nets."""

    def _cut_rules(self):
        """Size, spaces and enclosures of each cut level, in database units."""
        rule = self.tech.rule
        # The metal above a cut takes Vn_c1 (0.05 um), since the rule values have no Mn_c1
        upper = self._dbu(rule("Vn_c1"))
        via_n = (self._dbu(rule("Vn_a")), self._dbu(rule("Vn_b")), self._dbu(rule("Vn_b1")), int(rule("Vn_b1_nr")))
        return {
            "Via1": _Cut(self._dbu(rule("V1_a")), self._dbu(rule("V1_b")), self._dbu(rule("V1_b1")),
                         int(rule("V1_b1_nr")), {"Metal1": self._dbu(rule("V1_c1")), "Metal2": upper}),
            "Via2": _Cut(*via_n, {"Metal2": upper, "Metal3": upper}),
            "Via3": _Cut(*via_n, {"Metal3": upper, "Metal4": upper}),
            "Via4": _Cut(*via_n, {"Metal4": upper, "Metal5": upper}),
            "TopVia1": _Cut(self._dbu(rule("TV1_a")), self._dbu(rule("TV1_b")), self._dbu(rule("TV1_b")), None,
                            {"Metal5": self._dbu(rule("TV1_c")), "TopMetal1": self._dbu(rule("TV1_d"))}),
            "TopVia2": _Cut(self._dbu(rule("TV2_a")), self._dbu(rule("TV2_b")), self._dbu(rule("TV2_b")), None,
                            {"TopMetal1": self._dbu(rule("TV2_c")), "TopMetal2": self._dbu(rule("TV2_d"))}),
        }

    def _reserve(self, net, static):
        """Pads of a few stack sites on each pin of a net, spread along the pin, and its ports.

        A net routed earlier keeps its space to these, so that no pin is walled in before its turn.
        """
        net_class = self._class(net["class_ma"])
        boxes = defaultdict(list)
        for pin in net["terminals"] + net.get("partner_terminals", []):
            if is_port(pin):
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

    def landing_width(self, pin, current_ma):
        """How much of a pin's length, in um, the first via array of a net of this current takes with its
        enclosure, or None where the pin has no room for it."""
        net_class = self._class(current_ma)
        first_cut, pin_metal, _ = STACKS[pin.layer][0]
        enclosure = self._cuts[first_cut].enclosure[pin_metal]
        box = self._box(pin.box)
        array = self._arrangement(first_cut, net_class.cuts[first_cut], box.width() - 2 * enclosure,
                                  box.height() - 2 * enclosure)
        if array is None:
            return None
        along = array.width if box.width() >= box.height() else array.height
        return (2 * (along // 2) + 2 * enclosure) * DBU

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
        if is_port(pin):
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
        # Upper levels keep the first array's outline where they fit in it, so that a stack on a narrow line
        # stays as narrow as its line and clear of the bus beside it
        arrays = [first] + [self._arrangement(cut, net_class.cuts[cut], first.width, first.height)
                            or self._arrangement(cut, net_class.cuts[cut]) for cut, _, _ in stack_levels[1:]]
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
                    if metal in RATED_PADS:
                        half = net_class.pad_width[metal] // 2
                        pad += db.Box(centre_x - half, centre_y - half, centre_x + half, centre_y + half)
                    pads.append((metal, self._large_enough(pad)))
                last = arrays[-1]
                top = (last.outline(centre_x, centre_y, self._cuts[last.cut].enclosure[layer_name])
                       + db.Box(x - width // 2, y - width // 2, x + width // 2, y + width // 2))
                pads.append((layer_name, self._large_enough(top)))
                state = layer * self._size + row * self._columns + column
                stacks.append(_Stack(state, layer_name, cuts, pads))
        return stacks, "no grid node within half a pitch of a place for the via array"

    def _supply_stacks(self, net_class, pin, layer):
        """Stacks from a supply pin up to a strap layer, with the class's cuts and widths on every level.

        Places step by the grid pitch from the middle of the pin outward, nearest first.
        """
        levels = SUPPLY_LEVELS[SUPPLY_METALS.index(pin.layer):SUPPLY_METALS.index(layer)]
        box = self._box(pin.box)
        first_cut, pin_metal, _ = levels[0]
        enclosure = self._cuts[first_cut].enclosure[pin_metal]
        count = net_class.cuts[first_cut]
        first = self._arrangement(first_cut, count, box.width() - 2 * enclosure, box.height() - 2 * enclosure)
        if first is None:
            return [], f"no room for {count} {first_cut} cuts in the pin"
        arrays = [first] + [self._arrangement(cut, net_class.cuts[cut]) for cut, _, _ in levels[1:]]
        grid = self._dbu(self.tech.grid)
        centre = box.center()
        xs = self._places(box.left + enclosure + first.width // 2, box.right - enclosure - first.width // 2,
                          centre.x, grid)
        ys = self._places(box.bottom + enclosure + first.height // 2, box.top - enclosure - first.height // 2,
                          centre.y, grid)
        stacks = []
        for x, y in sorted(((x, y) for x in xs for y in ys),
                           key=lambda place: (abs(place[0] - centre.x) + abs(place[1] - centre.y), place)):
            pads = []
            for position, (_, _, metal) in enumerate(levels):
                below = arrays[position]
                half = net_class.stack_width[metal] // 2
                pad = below.outline(x, y, self._cuts[below.cut].enclosure[metal]) + db.Box(x - half, y - half,
                                                                                          x + half, y + half)
                if position + 1 < len(levels):
                    above = arrays[position + 1]
                    pad += above.outline(x, y, self._cuts[above.cut].enclosure[metal])
                pads.append((metal, self._large_enough(pad) if metal in OBSTACLE_LAYERS else pad))
            cuts = [(array.cut, array.boxes(x, y)) for array in arrays]
            stacks.append(_Stack(None, layer, cuts, pads))
        return stacks, None

    def _places(self, low, high, middle, grid):
        """Grid points from low to high, a pitch apart on either side of the middle, the middle clamped."""
        if low > high:
            return []
        middle = min(max(middle // grid * grid, low), high)
        places = [middle]
        for side in (-1, 1):
            place = middle + side * self._pitch
            while low <= place <= high:
                places.append(place)
                place += side * self._pitch
        return places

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
