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

    def device(self, prefix, nodes, model, **parameters):
        """One kit device, named in drawing order; kit devices only, never our own subcircuits."""
        if "m" in parameters:
            raise NetlistError(f"{self.name}: no m= on a device; repeat the instance")
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        values = " ".join(f"{key}={value}" for key, value in parameters.items())
        self.lines.append(f"X{prefix}{self.counts[prefix]} {' '.join(nodes)} {model} {values}".rstrip())

    def text(self, comment=None):
        head = [f"* {comment}"] if comment else []
        body = [f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}"]
        return "\n".join(head + body) + "\n"


class Primitive:
    """What a primitive hands to the level above: cell, pins and subcircuit."""

    def __init__(self, cell, pins, subcircuit):
        self.cell = cell
        self.pins = pins
        self.subcircuit = subcircuit

    @property
    def name(self):
        return self.cell.name
