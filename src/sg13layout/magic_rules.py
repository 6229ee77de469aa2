"""Sheet and cut resistances of the kit's Magic extraction rules, read at run time."""

import functools
import math
import re

from .tech import KIT, kit_root

TECH_FILE = "libs.tech/magic/ihp-sg13g2.tech"
SECTIONS = ("types", "aliases", "lef", "extract")
LEF_KINDS = {"routing": "metal", "cut": "cut"}


class MagicRulesError(RuntimeError):
    pass


class _Line:
    def __init__(self, path, number, text):
        self.path = path
        self.number = number
        self.text = text
        self.fields = text.split()

    def __str__(self):
        return f"{self.path.name} line {self.number}: {self.text}"


class MagicRules:
    """Ohms a square of each routing metal and ohms a cut of each via, in Magic's default extraction style.

    Layers go by their LEF names (Metal2, Via2, TopVia1), which the tech file's lef section maps onto
    Magic's types.
    """

    def __init__(self, kit=KIT, path=None):
        self.path = path or kit_root(kit) / TECH_FILE
        sections = _sections(_lines(self.path, set()))
        for name in SECTIONS:
            if name not in sections:
                raise MagicRulesError(f"{self.path}: no {name} section")
        canonical = _types(sections["types"])
        aliases = _aliases(sections["aliases"])
        layers = _lef_layers(sections["lef"], canonical)
        self.style, records = _default_style(sections["extract"], self.path)

        def covered(type_list):
            names = set()
            for item in re.sub(r"/\w+$", "", type_list).strip("()").split(","):
                names |= _expanded(item.lstrip("*"), aliases, canonical, set())
            return names

        # Magic keeps the last value it reads for a type, so later lines win here too
        found = {}
        for keyword, line in records:
            value = _milliohms(line, keyword)
            if value is None:
                continue
            kind = "metal" if keyword == "resist" else "cut"
            for layer, (layer_kind, magic_type) in layers.items():
                if layer_kind == kind and magic_type in covered(line.fields[1]):
                    found[layer] = (value / 1000.0, line)
        missing = [layer for layer in layers if layer not in found]
        if missing:
            names = ", ".join(f"{layer} ({layers[layer][1]})" for layer in missing)
            raise MagicRulesError(f"{self.path}: style {self.style} gives no resistance for {names}")
        self._kinds = {layer: kind for layer, (kind, _) in layers.items()}
        self._figures = found

    @property
    def layers(self):
        return list(self._figures)

    def sheet(self, layer):
        """Ohms a square."""
        return self._figure(layer, "metal")

    def cut(self, layer):
        """Ohms a cut."""
        return self._figure(layer, "cut")

    def line(self, layer):
        """The tech file's line that gives the layer's figure."""
        self._figure(layer, self._kinds.get(layer))
        return str(self._figures[layer][1])

    def _figure(self, layer, kind):
        if layer not in self._figures:
            raise MagicRulesError(f"{self.path}: no layer {layer} among the LEF layers of style {self.style}")
        if self._kinds[layer] != kind:
            raise MagicRulesError(f"{self.path}: {layer} is a {self._kinds[layer]} layer, not a {kind} layer")
        return self._figures[layer][0]


@functools.cache
def kit_rules(kit=KIT):
    """The kit's MagicRules, read once for every primitive that asks."""
    return MagicRules(kit)


def _lines(path, seen):
    """Lines without comments, with continuations joined and include lines read in place."""
    if path in seen:
        raise MagicRulesError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise MagicRulesError(f"cannot read Magic's tech file {path}: {error.strerror}") from error
    lines = []
    pending, start = "", None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not pending and (not stripped or stripped.startswith("#")):
            continue
        if start is None:
            start = number
        if stripped.endswith("\\"):
            pending += stripped[:-1] + " "
            continue
        joined = " ".join((pending + stripped).split())
        pending, line_start, start = "", start, None
        fields = joined.split()
        if fields[0] == "include" and len(fields) == 2:
            included = path.parent / fields[1]
            if not included.is_file():
                included = path.parent / f"{fields[1]}.tech"
            lines += _lines(included, seen | {path})
            continue
        lines.append(_Line(path, line_start, joined))
    if pending:
        raise MagicRulesError(f"{path}: the file ends inside a continued line from line {start}")
    return lines


def _sections(lines):
    sections, current = {}, None
    for line in lines:
        if current is None:
            current = line.fields[0]
            if len(line.fields) != 1:
                raise MagicRulesError(f"cannot read {line}: a section name stands alone on its line")
            body = sections.setdefault(current, [])
        elif line.fields == ["end"]:
            current = None
        else:
            body.append(line)
    if current is not None:
        raise MagicRulesError(f"the {current} section of the tech file has no end")
    return sections


def _types(lines):
    """Each type name and alternative name to the type's first name."""
    canonical = {}
    for line in lines:
        if len(line.fields) != 2:
            raise MagicRulesError(f"cannot read {line}: a type line is a plane and a list of names")
        names = line.fields[1].split(",")
        for name in names:
            canonical[name] = names[0]
    return canonical


def _aliases(lines):
    aliases = {}
    for line in lines:
        if len(line.fields) != 2:
            raise MagicRulesError(f"cannot read {line}: an alias line is a name and a list of types")
        aliases[line.fields[0]] = line.fields[1].split(",")
    return aliases


def _expanded(name, aliases, canonical, seen):
    if name in aliases and name not in seen:
        names = set()
        for item in aliases[name]:
            names |= _expanded(item.lstrip("*"), aliases, canonical, seen | {name})
        return names
    return {canonical.get(name, name)}


def _lef_layers(lines, canonical):
    """LEF routing and cut layers to (metal or cut, Magic type)."""
    layers = {}
    for line in lines:
        keyword = line.fields[0]
        if keyword not in LEF_KINDS:
            continue
        if len(line.fields) < 3:
            raise MagicRulesError(f"cannot read {line}: a LEF layer line is a type and its LEF names")
        magic_type = canonical.get(line.fields[1])
        if magic_type is None:
            raise MagicRulesError(f"cannot read {line}: {line.fields[1]} is no type of the tech file")
        for name in line.fields[2:]:
            layers[name] = (LEF_KINDS[keyword], magic_type)
    if not layers:
        raise MagicRulesError("the tech file's lef section names no routing or cut layer")
    return layers


def _default_style(lines, path):
    """The first style's name and its resist and contact lines that hold for its first variant."""
    styles = [line for line in lines if line.fields[0] == "style"]
    if not styles:
        raise MagicRulesError(f"{path}: the extract section has no style")
    first = styles[0]
    fields = first.fields
    if len(fields) == 2:
        variant = ""
    elif len(fields) == 4 and fields[2] == "variants":
        variant = _variants(first)[0]
    else:
        raise MagicRulesError(f"cannot read {first}: a style line is a name and optionally its variants")
    style = f"{fields[1]}({variant})"

    records = []
    active = True
    inside = False
    for line in lines:
        if line is first:
            inside = True
            continue
        if not inside:
            continue
        keyword = line.fields[0]
        if keyword == "style":
            break
        if keyword == "variants":
            if len(line.fields) != 2:
                raise MagicRulesError(f"cannot read {line}: a variants line is one list")
            active = line.fields[1] == "*" or variant in _variants(line)
        elif active and keyword in ("resist", "contact"):
            records.append((keyword, line))
    return style, records


def _variants(line):
    items = line.fields[-1].split(",")
    if not all(re.fullmatch(r"\([\w]*\)", item) for item in items):
        raise MagicRulesError(f"cannot read {line}: variants are a list such as (),(lvs)")
    return [item[1:-1] for item in items]


def _milliohms(line, keyword):
    """The line's figure in milliohms, or None for types that the style marks as no node."""
    fields = line.fields
    if keyword == "resist" and len(fields) == 3 and fields[2] == "None":
        return None
    if len(fields) not in (3, 4) or (keyword == "contact" and len(fields) != 3):
        raise MagicRulesError(f"cannot read {line}: a {keyword} line is a list of types and milliohms")
    try:
        value = float(fields[2])
    except ValueError:
        raise MagicRulesError(f"cannot read {line}: {fields[2]} is no number of milliohms") from None
    if not math.isfinite(value) or value < 0:
        raise MagicRulesError(f"cannot read {line}: {fields[2]} milliohms is out of range")
    return value
