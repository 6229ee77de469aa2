"""Kit MOS PCells and the contacted gate bar above their fingers."""

from . import pcells
from .geometry import shapes_on, union

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GATE_LINE = 0.4
DRAIN_PAD = 0.45
WIRE_SPACE = 0.3
SOURCE_BAR = 0.8
BUS_WIDTH = 0.8
RING_GAP = 1.0
MIN_FINGER_WIDTH = 0.5


class MosError(ValueError):
    pass


def _distinct(boxes):
    """Boxes left to right, each once; the kit's pmos draws some strips and gates twice."""
    unique = {(box.left, box.bottom, box.right, box.top): box for box in boxes}
    return sorted(unique.values(), key=lambda box: (box.left, box.bottom))


def check_size(tech, w, l, fingers):
    """Refuse a size that the kit's PCell would draw but the kit's rules or our wiring do not allow."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise MosError(f"fingers must be a whole number of at least 1, got {fingers}")
    for label, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MosError(f"{label} must be a number of um, got {value!r}")
        # The kit's PCell draws an off-grid size as given
        if abs(value / tech.grid - round(value / tech.grid)) > 1e-6:
            raise MosError(f"{label} = {value:g} um is off the kit's {tech.grid:g} um grid")
    # The kit's PCell draws any length, so the gate rule is checked here
    if l < tech.rule("Gat_a1"):
        raise MosError(f"l = {l:g} um is under the kit's minimum gate length of "
                       f"{tech.rule('Gat_a1'):g} um (rule Gat.a1)")
    if w / fingers < MIN_FINGER_WIDTH:
        raise MosError(f"finger width {w / fingers:g} um is under {MIN_FINGER_WIDTH} um, "
                       "which leaves no room for the drain via")


def via1(drawing, box):
    """A Via1 array over the box at the kit's array space and enclosure; returns its cut count."""
    tech = drawing.tech
    return drawing.cut_array("Via1", box, tech.rule("V1_a"), tech.rule("V1_b1"), tech.rule("V1_c1"))


def via2(drawing, box):
    """A Via2 array over the box at the kit's array space and enclosure; returns its cut count."""
    tech = drawing.tech
    return drawing.cut_array("Via2", box, tech.rule("Vn_a"), tech.rule("Vn_b1"), tech.rule("Vn_c1"))


def source_strap(drawing, strip, offset, bar_top):
    """Metal1 from a source strip down into the source bar below it."""
    return drawing.rect("Metal1", offset + strip.left, bar_top - 0.1, offset + strip.right, strip.bottom + 0.1)


def drain_riser(drawing, strip, offset, top):
    """A Metal1 pad at the top of a drain strip, Via1 up, and Metal2 from the pad to top; returns the pad."""
    tech = drawing.tech
    half = (tech.rule("V1_a") + 2 * tech.rule("V1_c1")) / 2
    middle = (offset + strip.left + offset + strip.right) / 2
    pad = drawing.rect("Metal1", middle - half, strip.top - DRAIN_PAD, middle + half, strip.top)
    via1(drawing, pad)
    drawing.rect("Metal2", pad.left, pad.bottom, pad.right, top)
    return pad


class Device:
    """A static nmos or pmos PCell with its Activ outline, contact strips and gates in its own frame."""

    def __init__(self, layout, tech, kind, w, l, fingers):
        if kind not in MODELS:
            raise MosError(f"no MOS PCell '{kind}' (known: {', '.join(MODELS)})")
        self.model = MODELS[kind]
        self.cell = pcells.place(layout, kind, {"w": pcells.length(w), "l": pcells.length(l), "ng": fingers})
        self.outline = union(shapes_on(layout, self.cell, tech.layer("Activ")))
        self.strips = _distinct(shapes_on(layout, self.cell, tech.layer("Metal1")))
        self.gates = _distinct(shapes_on(layout, self.cell, tech.layer("GatPoly")))
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise MosError(f"{kind} cell has {len(self.strips)} contact strips and {len(self.gates)} gates "
                           f"for {fingers} fingers")
        self.contacts = GateContacts(tech, self.gates)


class GateContacts:
    """A GatPoly bar across the tops of a device's gates with one contact above each gate.

    A gate narrower than the contact and the kit's GatPoly enclosure on both sides (rule Cnt.d) gets
    a pad of that width under its contact, so that any legal length is contacted. On wider gates the
    bar alone, as wide as the gates, encloses the contacts.
    """

    def __init__(self, tech, gates):
        self.tech = tech
        self.gates = gates
        self.cut = tech.rule("Cnt_a")
        enclosure = tech.rule("Cnt_d")
        self.pad = self.cut + 2 * enclosure
        self.poly_bottom = max(gate.top for gate in gates)
        self.cut_bottom = self.poly_bottom + 2 * enclosure
        self.cut_top = self.cut_bottom + self.cut
        self.poly_top = self.cut_top + 2 * enclosure

    def metal_bottom(self):
        """The lowest edge of Metal1 over the contacts, at the kit's end enclosure (rule M1.c1)."""
        return self.cut_bottom - self.tech.rule("M1_c1")

    def draw(self, drawing, offset):
        """The bar, any pads and the contacts of a device placed offset um to the right."""
        snap = self.tech.snap
        bottom = self.poly_bottom - 0.01
        drawing.rect("GatPoly", offset + self.gates[0].left, bottom, offset + self.gates[-1].right, self.poly_top)
        for gate in self.gates:
            middle = offset + gate.center().x
            if gate.width() < self.pad:
                drawing.rect("GatPoly", snap(middle - self.pad / 2, up=False), bottom,
                             snap(middle + self.pad / 2), self.poly_top)
            left = snap(middle - self.cut / 2, up=False)
            drawing.rect("Cont", left, self.cut_bottom, left + self.cut, self.cut_top)

