"""SPICE subcircuits and ordered pins of the primitives."""


class NetlistError(ValueError):
    pass


class Subcircuit:
    def __init__(self, name, ports):
        if len(set(ports)) != len(ports):
            raise NetlistError(f"{name}: repeated port in {ports}")
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.counts = {}
        self.children = []

    def device(self, prefix, nodes, model, **parameters):
        """One kit device, named in drawing order; kit devices only, never our own subcircuits."""
        if "m" in parameters:
            raise NetlistError(f"{self.name}: no m= on a device; repeat the instance")
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        values = " ".join(f"{key}={value}" for key, value in parameters.items())
        self.lines.append(f"X{prefix}{self.counts[prefix]} {' '.join(nodes)} {model} {values}".rstrip())

    def instance(self, prefix, nodes, child):
        """One of our own subcircuits, with its ports in order and never an m=."""
        if len(nodes) != len(child.ports):
            raise NetlistError(f"{self.name}: {child.name} has {len(child.ports)} ports, got {len(nodes)} nodes")
        if any(known.name == child.name and known is not child for known in self.children):
            raise NetlistError(f"{self.name}: two different subcircuits named {child.name}")
        if child not in self.children:
            self.children.append(child)
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        self.lines.append(f"X{prefix}{self.counts[prefix]} {' '.join(nodes)} {child.name}")

    def definitions(self):
        """This subcircuit after every one it uses, each once."""
        written, blocks = set(), []
        for child in self.children:
            for name, block in child.definitions():
                if name not in written:
                    written.add(name)
                    blocks.append((name, block))
        body = [f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}"]
        return blocks + [(self.name, "\n".join(body))]

    def text(self, comment=None):
        head = [f"* {comment}"] if comment else []
        return "\n".join(head + ["\n\n".join(block for _, block in self.definitions())]) + "\n"


class Primitive:
    """What a primitive hands to the level above: cell, pins and subcircuit."""

    def __init__(self, cell, pins, subcircuit, files=None, lengths=None):
        self.cell = cell
        self.pins = pins
        self.subcircuit = subcircuit
        self.files = files or {}
        self.lengths = lengths

    @property
    def name(self):
        return self.cell.name
