"""Current ratings and sheet resistances from the kit's tech LEF, and the current classes of nets."""

import math
import re
from dataclasses import dataclass

from .tech import KIT, kit_root

LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
# Class currents in mA at fast_cold_high; a net takes the smallest that covers it
CLASS_CURRENTS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
ROUTE_METALS = ("Metal2", "Metal3", "Metal4")
ROUTE_CUTS = ("Via1", "Via2", "Via3", "Via4")
# Supply straps and their stacks, which the current check judges besides the routing layers
STACK_METALS = ("Metal5", "TopMetal1", "TopMetal2")
STACK_CUTS = ("TopVia1", "TopVia2")


class RatingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    kind: str
    rating: float
    resistance: float
    width: float = 0.0


class Ratings:
    """Per layer: DC current rating (mA/um for metals, mA per cut for vias) and resistance."""

    def __init__(self, kit=KIT, path=None):
        self.path = path or kit_root(kit) / LEF
        try:
            text = self.path.read_text()
        except OSError as error:
            raise RatingError(f"cannot read the tech LEF at {self.path}: {error.strerror}") from error
        self.layers = _parse(text, self.path)

    def layer(self, name):
        if name not in self.layers:
            raise RatingError(f"{self.path}: no rated layer {name}")
        return self.layers[name]

    def metal(self, name):
        """Rated current density in mA per um of width."""
        return self._of_kind(name, "ROUTING").rating

    def cut(self, name):
        """Rated current in mA for each cut."""
        return self._of_kind(name, "CUT").rating

    def sheet(self, name):
        return self._of_kind(name, "ROUTING").resistance

    def via_resistance(self, name):
        return self._of_kind(name, "CUT").resistance

    def _of_kind(self, name, kind):
        layer = self.layer(name)
        if layer.kind != kind:
            raise RatingError(f"{self.path}: {name} is a {layer.kind.lower()} layer, not a {kind.lower()} layer")
        return layer


def even_width(tech, current_ma, rating, least):
    """The width in um that carries current_ma at rating mA/um, an even number of grid steps and at
    least least, so that a block can centre the wire on its axis and stay on the grid."""
    return max(least, 2 * tech.snap(current_ma / rating / 2))


def _parse(text, path):
    text = re.sub(r"#[^\n]*", "", text)
    layers = {}
    lacking = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        name, body = match.group(1), match.group(2)
        kind = re.search(r"\bTYPE\s+(\w+)\s*;", body)
        if not kind or kind.group(1) not in ("ROUTING", "CUT"):
            lacking[name] = "TYPE ROUTING or CUT"
            continue
        rating = re.search(r"\bDCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", body)
        if kind.group(1) == "ROUTING":
            resistance = re.search(r"\bRESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;", body)
        else:
            resistance = re.search(r"\bRESISTANCE\s+([0-9.eE+-]+)\s*;", body)
        width = re.search(r"^\s*WIDTH\s+([0-9.eE+-]+)\s*;", body, re.M)
        if not rating:
            lacking[name] = "DCCURRENTDENSITY AVERAGE"
            continue
        if not resistance:
            lacking[name] = "RESISTANCE RPERSQ" if kind.group(1) == "ROUTING" else "RESISTANCE"
            continue
        try:
            values = [float(rating.group(1)), float(resistance.group(1)), float(width.group(1)) if width else 0.0]
        except ValueError as error:
            raise RatingError(f"{path}: LAYER {name}: {error}") from error
        if not all(math.isfinite(value) and value >= 0 for value in values) or values[0] == 0:
            raise RatingError(f"{path}: LAYER {name}: rating or resistance out of range ({values})")
        layers[name] = Layer(name, kind.group(1), *values)

    for kind, names in (("ROUTING", ROUTE_METALS + STACK_METALS), ("CUT", ROUTE_CUTS + STACK_CUTS)):
        for name in names:
            if name in lacking:
                raise RatingError(f"{path}: LAYER {name} has no {lacking[name]}")
            if name not in layers:
                raise RatingError(f"{path}: no LAYER {name}")
            if layers[name].kind != kind:
                raise RatingError(f"{path}: LAYER {name} is a {layers[name].kind.lower()} layer, "
                                  f"not a {kind.lower()} layer")
    return layers


@dataclass(frozen=True)
class CurrentClass:
    """Wire widths (um) and cuts per via level that carry a class current."""
    current: float
    widths: dict
    cuts: dict

    @property
    def name(self):
        return f"{self.current:g}mA"


def class_current(current_ma):
    """The smallest class current that covers a net's largest current at fast_cold_high."""
    if isinstance(current_ma, bool) or not isinstance(current_ma, (int, float)) or not math.isfinite(current_ma):
        raise RatingError(f"net current must be a number of mA, got {current_ma!r}")
    if current_ma < 0:
        raise RatingError(f"net current must not be negative, got {current_ma:g} mA")
    for current in CLASS_CURRENTS:
        if current_ma <= current + 1e-12:
            return current
    raise RatingError(f"net current {current_ma:g} mA is above the largest class of {CLASS_CURRENTS[-1]:g} mA")


def current_class(current_ma, ratings, tech):
    """Widths on the routing metals and cuts per via level for a net's largest current."""
    current = class_current(current_ma)
    widths = {}
    for metal in ROUTE_METALS:
        needed = current / ratings.metal(metal)
        widths[metal] = tech.snap(max(needed, ratings.layer(metal).width))
    cuts = {}
    for cut in ROUTE_CUTS:
        cuts[cut] = max(2, math.ceil(current / ratings.cut(cut) - 1e-9))
    return CurrentClass(current, widths, cuts)
