"""Resistor networks, and the wiring resistors of an extracted netlist, solved between two nodes."""

import heapq
import itertools
import math
import re
from collections import defaultdict
from pathlib import Path

# SPICE scale suffixes, longest first
SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
GROUND = "0"
DEVICES = "XMQD"


class ExtractionError(ValueError):
    pass


class Network:
    """Resistors between named nodes; a resistor of 0 ohm joins its two nodes into one."""

    def __init__(self):
        self._conductance = defaultdict(lambda: defaultdict(float))
        self._parent = {}

    def add(self, first, second, ohms):
        if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or ohms < 0:
            raise ExtractionError(f"resistor {first} to {second}: {ohms!r} is no resistance in ohm")
        for node in (first, second):
            self._parent.setdefault(node, node)
        if ohms == 0:
            self._parent[self._root(first)] = self._root(second)
            return
        if first == second:
            return
        self._conductance[first][second] += 1.0 / ohms
        self._conductance[second][first] += 1.0 / ohms

    @property
    def nodes(self):
        return set(self._parent)

    def resistance(self, first, second):
        """Ohms between two nodes, every other node left open (nodal analysis by node elimination)."""
        for node in (first, second):
            if node not in self._parent:
                raise ExtractionError(f"node {node} is on no resistor")
        start, end = self._root(first), self._root(second)
        if start == end:
            return 0.0
        graph = self._merged()

        # Nodes joined to the first
        reached, frontier = {start}, [start]
        while frontier:
            node = frontier.pop()
            for other in graph[node]:
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        if end not in reached:
            raise ExtractionError(f"nodes {first} and {second} are not joined by resistors")

        # Star-mesh elimination of every other node, fewest neighbours first
        graph = {node: dict(graph[node]) for node in reached}
        order = itertools.count()
        heap = [(len(graph[node]), next(order), node) for node in reached if node not in (start, end)]
        heapq.heapify(heap)
        while heap:
            degree, _, node = heapq.heappop(heap)
            if node not in graph:
                continue
            if degree != len(graph[node]):
                heapq.heappush(heap, (len(graph[node]), next(order), node))
                continue
            neighbours = graph.pop(node)
            total = sum(neighbours.values())
            for other in neighbours:
                del graph[other][node]
            items = list(neighbours.items())
            for index, (one, g_one) in enumerate(items):
                for two, g_two in items[index + 1:]:
                    added = g_one * g_two / total
                    graph[one][two] = graph[one].get(two, 0.0) + added
                    graph[two][one] = graph[two].get(one, 0.0) + added
            for other in neighbours:
                if other not in (start, end):
                    heapq.heappush(heap, (len(graph[other]), next(order), other))
        return 1.0 / graph[start][end]

    def _root(self, node):
        while self._parent[node] != node:
            self._parent[node] = self._parent[self._parent[node]]
            node = self._parent[node]
        return node

    def _merged(self):
        graph = defaultdict(dict)
        for node in self._parent:
            graph[self._root(node)]
        for node, others in self._conductance.items():
            one = self._root(node)
            for other, conductance in others.items():
                two = self._root(other)
                if one != two:
                    graph[one][two] = graph[one].get(two, 0.0) + conductance
        return graph


class Extracted:
    """One flat subcircuit of an extracted netlist: its ports, devices and wiring resistors."""

    def __init__(self, path, name, ports, devices, network, nodes, capacitors=()):
        self.path = path
        self.name = name
        self.ports = ports
        self.devices = devices
        self.network = network
        self.all_nodes = nodes
        self.capacitors = list(capacitors)

    def nodes_of(self, net):
        """The net's node and its split pieces, which Magic names NET__PIECE."""
        key = net.lower()
        return sorted(node for node in self.all_nodes
                      if node.lower() == key or node.lower().startswith(key + "__"))

    def device_nodes(self, net, model):
        """Nodes of a net at a terminal of a device of the model."""
        pieces = set(self.nodes_of(net))
        return sorted({node for _, device_model, nodes in self.devices if device_model.lower() == model.lower()
                       for node in nodes if node in pieces})

    def wiring_farads(self, net):
        """Wiring capacitance of a net and its pieces to every other node, in farads.

        A capacitor between two pieces of the net itself charges nothing, so it is left out.
        """
        pieces = set(self.nodes_of(net))
        if not pieces:
            raise ExtractionError(f"{self.path}: no net {net} in subcircuit {self.name}")
        return sum(farads for first, second, farads in self.capacitors if (first in pieces) != (second in pieces))

    def resistance(self, first, second):
        for node in (first, second):
            if node not in self.all_nodes:
                raise ExtractionError(f"{self.path}: no node {node} in subcircuit {self.name}")
        if first == second:
            raise ExtractionError(f"{self.path}: node {first} given twice")
        if first not in self.network.nodes or second not in self.network.nodes:
            raise ExtractionError(f"{self.path}: nodes {first} and {second} are not joined by resistors "
                                  f"(Magic left {first if first not in self.network.nodes else second} lumped)")
        try:
            return self.network.resistance(first, second)
        except ExtractionError as error:
            raise ExtractionError(f"{self.path}: {error}") from None


def read(path, cell=None):
    """The extracted subcircuit (the only one, or the named one) of a SPICE file.

    Resistor cards to node 0 are left out, since they tie floating pieces to ground and are no wiring.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read the extracted netlist {path}: {error.strerror}") from error
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ExtractionError(f"{path} line {number}: a continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
            continue
        cards.append((number, line))

    subcircuits = {}
    current = None
    for number, line in cards:
        fields = line.split()
        keyword = fields[0].lower()
        where = f"{path} line {number}"
        if keyword == ".subckt":
            if current is not None:
                raise ExtractionError(f"{where}: .subckt inside subcircuit {current['name']}")
            if len(fields) < 2:
                raise ExtractionError(f"{where}: .subckt without a name")
            current = {"name": fields[1], "ports": fields[2:], "devices": [], "resistors": [], "capacitors": [],
                       "nodes": set(fields[2:])}
            continue
        if keyword == ".ends":
            if current is None:
                raise ExtractionError(f"{where}: .ends outside a subcircuit")
            subcircuits[current["name"]] = current
            current = None
            continue
        if keyword == ".end":
            continue
        if current is None:
            raise ExtractionError(f"{where}: {line!r} outside a subcircuit")
        letter = fields[0][0].upper()
        if letter == "R":
            if len(fields) < 4:
                raise ExtractionError(f"{where}: a resistor card needs two nodes and a value: {line!r}")
            value = _number(fields[3])
            if value is None or value < 0:
                raise ExtractionError(f"{where}: {fields[3]!r} is no resistance in ohm")
            current["nodes"].update(fields[1:3])
            if GROUND not in fields[1:3]:
                current["resistors"].append((fields[1], fields[2], value))
        elif letter == "C":
            value = _number(fields[3]) if len(fields) >= 4 else None
            if value is None or value < 0:
                raise ExtractionError(f"{where}: a capacitor card needs two nodes and a value in farads: {line!r}")
            current["nodes"].update(fields[1:3])
            current["capacitors"].append((fields[1], fields[2], value))
        elif letter in DEVICES:
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise ExtractionError(f"{where}: a device card needs nodes and a model: {line!r}")
            current["devices"].append((fields[0], nodes[-1], nodes[:-1]))
            current["nodes"].update(nodes[:-1])
        else:
            raise ExtractionError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise ExtractionError(f"{path}: subcircuit {current['name']} has no .ends")
    if not subcircuits:
        raise ExtractionError(f"{path}: no subcircuit")
    if cell is None:
        if len(subcircuits) > 1:
            raise ExtractionError(f"{path}: {len(subcircuits)} subcircuits; name the cell")
        (chosen,) = subcircuits.values()
    elif cell in subcircuits:
        chosen = subcircuits[cell]
    else:
        raise ExtractionError(f"{path}: no subcircuit {cell}")

    network = Network()
    for first, second, ohms in chosen["resistors"]:
        network.add(first, second, ohms)
    return Extracted(path, chosen["name"], chosen["ports"], chosen["devices"], network, chosen["nodes"],
                     chosen["capacitors"])


def _number(text):
    """A SPICE number with an optional scale suffix, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        return None
    value = float(match.group(1))
    suffix = match.group(2).lower()
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            value *= scale
            break
    else:
        if suffix:
            return None
    return value if math.isfinite(value) else None
