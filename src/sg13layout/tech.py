"""Layers, rule values and grid of the kit, read at run time."""

import json
import math
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported; sg13layout draws for {KIT} only")
    if not root.is_dir():
        raise KitError(f"kit '{kit}' not found at {root} (set PDK_ROOT)")
    return root


class Tech:
    def __init__(self, kit=KIT):
        self.kit = kit
        self.root = kit_root(kit)
        self.klayout_path = self.root / "libs.tech" / "klayout"
        tech_dir = self.klayout_path / "tech"
        self._layers = _read_layer_properties(tech_dir / f"{TECHNOLOGY}.lyp")
        for key, numbers in _read_layer_map(tech_dir / f"{TECHNOLOGY}.map").items():
            if self._layers.setdefault(key, numbers) != numbers:
                raise KitError(f"layer {key} is {numbers} in the kit's layer map "
                               f"but {self._layers[key]} in its layer properties")
        rule_file = tech_dir / "drc" / "rule_decks" / f"{TECHNOLOGY}_tech_default.json"
        try:
            self._rules = json.loads(rule_file.read_text())["drc_rules"]
        except (OSError, ValueError, KeyError) as error:
            raise KitError(f"cannot read rule values from {rule_file}: {error}") from error
        self.grid = self.rule("grid")

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self._layers:
            raise KitError(f"layer {key} is not in the kit's layer table")
        return self._layers[key]

    def rule(self, name):
        """A rule value in um, by the kit's name with '_' for '.' (M1_b for M1.b)."""
        if name not in self._rules:
            raise KitError(f"rule {name} is not in the kit's rule values")
        return float(self._rules[name])

    def snap(self, value, up=True):
        """Round a length in um onto the manufacturing grid, up by default."""
        steps = value / self.grid
        whole = round(steps)
        if abs(steps - whole) > 1e-6:
            whole = math.ceil(steps) if up else math.floor(steps)
        return round(whole * self.grid, 6)

    def dbu(self, value):
        """A length in um as integer database units."""
        return int(round(value / DBU))


def _read_layer_map(path):
    """Metal and via layers of the kit's stream layer map, which lacks the front-end layers."""
    purposes = {"NET": "drawing", "VIA": "drawing", "PIN": "pin"}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"cannot read the kit's layer map {path}: {error}") from error
    layers = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 4 or line.startswith("#") or not fields[2].isdigit() or not fields[3].isdigit():
            continue
        name, kinds, number, datatype = fields[0], fields[1].split(","), int(fields[2]), int(fields[3])
        if name == "NAME" and kinds[0].endswith("/PIN"):
            layers[f"{kinds[0][:-4]}.text"] = (number, datatype)
            continue
        for kind in kinds:
            if kind in purposes:
                layers[f"{name}.{purposes[kind]}"] = (number, datatype)
                break
    if "Metal1.drawing" not in layers:
        raise KitError(f"the kit's layer map {path} has no Metal1")
    return layers


def _read_layer_properties(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read the kit's layer table {path}: {error}") from error
    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(number), int(datatype))
    if "Metal1.drawing" not in layers:
        raise KitError(f"the kit's layer table {path} has no Metal1")
    return layers
