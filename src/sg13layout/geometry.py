"""Drawing helpers in micrometres on kit layers."""

import math

import klayout.db as db


class Drawing:
    """One cell being drawn, with the kit's layers resolved."""

    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech

    def index(self, name, purpose="drawing"):
        number, datatype = self.tech.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def rect(self, name, x0, y0, x1, y1, purpose="drawing"):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {name} rectangle {box}")
        self.cell.shapes(self.index(name, purpose)).insert(box)
        return box

    def box(self, name, box, purpose="drawing"):
        return self.rect(name, box.left, box.bottom, box.right, box.top, purpose)

    def cut_array(self, cut, box, size, space, enclosure):
        """Fill a box with square cuts, centred, keeping the enclosure on every side."""
        usable_x = box.width() - 2 * enclosure
        usable_y = box.height() - 2 * enclosure
        count_x = int((usable_x + space) / (size + space) + 1e-9)
        count_y = int((usable_y + space) / (size + space) + 1e-9)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no room for a {cut} cut in {box}")
        pitch = size + space
        x_start = self.tech.snap(box.center().x - (count_x * pitch - space) / 2, up=False)
        y_start = self.tech.snap(box.center().y - (count_y * pitch - space) / 2, up=False)
        for column in range(count_x):
            for row in range(count_y):
                x = x_start + column * pitch
                y = y_start + row * pitch
                self.rect(cut, x, y, x + size, y + size)
        return count_x * count_y

    def pin(self, name, layer, box, role=None, taps=()):
        """Pin shape and label on a metal, as the kit's LVS reads them."""
        self.box(layer, box, "pin")
        text = db.DText(name, db.DTrans(box.center() - db.DPoint()))
        self.cell.shapes(self.index(layer, "text")).insert(text)
        return Pin(name, layer, box, role, taps)


# Pin roles: a supply landing (a source bar or a pull-up pin) may take a supply stack, a ring never
SUPPLY, RING = "supply", "ring"


class Tap:
    """A point on a pin where the primitive's own metal leaves for a device terminal, with that path's ohms."""

    def __init__(self, point, ohms):
        if not isinstance(point, db.DPoint):
            raise ValueError(f"tap: {point!r} is no DPoint")
        if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or ohms < 0:
            raise ValueError(f"tap at {point}: {ohms!r} is no resistance in ohm")
        self.point = point
        self.ohms = float(ohms)

    def moved(self, vector):
        return Tap(self.point + vector, self.ohms)

    def __repr__(self):
        return f"Tap({self.point}, {self.ohms:g} ohm)"


class Pin:
    def __init__(self, name, layer, box, role=None, taps=()):
        if role not in (None, SUPPLY, RING):
            raise ValueError(f"pin {name}: role must be {SUPPLY!r}, {RING!r} or None, got {role!r}")
        for tap in taps:
            if not isinstance(tap, Tap):
                raise ValueError(f"pin {name}: {tap!r} is no Tap")
            if not box.contains(tap.point):
                raise ValueError(f"pin {name}: tap at {tap.point} lies off the pin's box {box}")
        self.name = name
        self.layer = layer
        self.box = box
        self.role = role
        self.taps = tuple(taps)

    def moved(self, vector):
        return Pin(self.name, self.layer, self.box.moved(vector), self.role, [tap.moved(vector) for tap in self.taps])

    def __repr__(self):
        return f"Pin({self.name}, {self.layer}, {self.box})"


def shapes_on(layout, cell, layer, trans=None):
    """Boxes of one layer in a cell and below, in um, in the given placement."""
    trans = trans or db.DCplxTrans()
    boxes = []
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            box = shape.dbbox().transformed(iterator.dtrans())
            boxes.append(box.transformed(trans))
        iterator.next()
    return boxes


def union(boxes):
    """Bounding box of several boxes."""
    total = db.DBox()
    for box in boxes:
        total += box
    return total
