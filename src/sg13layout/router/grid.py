"""The routing grid on Metal3 and Metal4, its blockages and the path search."""

import heapq
import math
import operator

import klayout.db as db

from ..tech import DBU

HORIZONTAL, VERTICAL = "Metal3", "Metal4"
ROUTE_LAYERS = (HORIZONTAL, VERTICAL)
OBSTACLE_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
STRAP_LAYERS = ("TopMetal1", "TopMetal2")
# A bend costs six pitches of wire; both layers run one way only, so every bend is a via
VIA_COST = 6
# Last vias checked on a path
TRAIL = 3
SINGLE, DIFFERENTIAL, SYMMETRIC = "single", "differential", "symmetric"


class RouteError(ValueError):
    pass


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


class Grid:
    """The grid with a row on the axis, the metal that blocks it and the A* search over it."""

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

        self._obstacles = {layer: db.Region() for layer in OBSTACLE_LAYERS + STRAP_LAYERS}

    def add_obstacles(self, layout, cell, transform=None):
        """Metal2 to TopMetal2 of a cell and its children, in the parent's um coordinates."""
        placement = (transform or db.DCplxTrans()).to_itrans(layout.dbu)
        scale = db.ICplxTrans(layout.dbu / DBU)
        for layer in OBSTACLE_LAYERS + STRAP_LAYERS:
            index = layout.find_layer(*self.tech.layer(layer))
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index))
            self._obstacles[layer] += region.transformed(scale * placement)
        self._routes = None

    # Blockages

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

    def _space_for(self, width):
        if width > self._huge:
            return self._space_huge
        if width > self._wide:
            return self._space_wide
        return self._space

    # Search

    def _connect(self, name, context, sites):
        """Grows a tree from the first terminal to each next nearest one.

        Also gives, for each site's position in the list, the state where the tree reaches it and its stack.
        """
        for terminal, found, reason in sites:
            if not found:
                raise RouteError(f"net {name}: cannot reach {terminal} ({reason})")
        nodes, edges, vias, stacks, pads = set(), set(), set(), [], []
        reached = {}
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
            if not nodes:
                reached[0] = (path[0], sources[path[0]])
            if not nodes and sources[path[0]] is not None:
                stacks.append(sources[path[0]])
                pads.append((sources[path[0]], None))
            position, stack = targets[path[-1]]
            reached[position] = (path[-1], stack)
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
        return nodes, edges, vias, stacks, reached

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
        pad = db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)
        return set(ROUTE_LAYERS), pad, (x, y), context.net_class.via.outline(x, y)

    def _stack_entry(self, stack):
        """A stack's top pad, and the outline of its Via3 array where it lands on a bus."""
        outline = None
        for cut, boxes in stack.cuts:
            if cut == "Via3":
                outline = db.Box()
                for box in boxes:
                    outline += box
        return {stack.layer}, stack.top, None, outline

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
                        layers, box, (x, y), cuts = centre
                        shift = (column * self._pitch, row * self._pitch)
                        other = (layers, box.moved(*shift), (x + shift[0], y + shift[1]), cuts.moved(*shift))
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
        (first_layers, one, first_centre, first_cuts), (second_layers, other, second_centre, second_cuts) = (
            first, second)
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
            if first_cuts is None or second_cuts is None:
                return False
            cut_space = self._cuts["Via3"].array_space
            return (max(second_cuts.left - first_cuts.right, first_cuts.left - second_cuts.right) < cut_space
                    and max(second_cuts.bottom - first_cuts.top, first_cuts.bottom - second_cuts.top) < cut_space)
        return True

    # Helpers

    def _dbu(self, value):
        return int(round(value / DBU))

    def _box(self, box):
        return db.Box(self._dbu(box.left), self._dbu(box.bottom), self._dbu(box.right), self._dbu(box.top))

    def _x(self, column):
        return (self._column0 + column) * self._pitch

    def _y(self, row):
        return self._axis + (self._row0 + row) * self._pitch

    def _node_xy(self, node):
        row, column = divmod(node, self._columns)
        return self._x(column), self._y(row)
