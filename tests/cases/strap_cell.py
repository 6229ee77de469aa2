# Pull-ups, a capacitor array and a mirror on one axis, with VCC on TopMetal2 and GND on TopMetal1; -rd out=DIR
import sys
from pathlib import Path

import klayout.db as db

from sg13layout.capacitor_array import capacitor_array
from sg13layout.geometry import Drawing
from sg13layout.mirror import mirror
from sg13layout.ratings import Ratings
from sg13layout.resistor_array import resistor_array
from sg13layout.router import RouteError, Router
from sg13layout.tech import DBU, TECHNOLOGY, Tech

CAPACITORS_X = 49.0
MIRROR_X = 82.0

out = Path(globals().get("out"))
tech = Tech()
layout = db.Layout()
layout.dbu = DBU
layout.technology_name = TECHNOLOGY
top = layout.create_cell("strap_cell")
drawing = Drawing(layout, top, tech)

primitives = {
    "pull_ups": (resistor_array(layout, tech, "strap_pull_ups", [2, 2], 2.0, 2.0), 0.0),
    "capacitors": (capacitor_array(layout, tech, "strap_capacitors", 5.0, 2, 1), CAPACITORS_X),
    "mirror": (mirror(layout, tech, "strap_mirror", 4, 4, 10.0, 0.5, current_ma=4.0), MIRROR_X),
}
placed = {}
for name, (primitive, x) in primitives.items():
    top.insert(db.DCellInstArray(primitive.cell.cell_index(), db.DTrans(x, 0)))
    placed[name] = {pin.name: pin.moved(db.DVector(x, 0)) for pin in primitive.pins}



def port(name, x, y):
    return drawing.pin(name, "Metal3", drawing.rect("Metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5))


pull_ups, capacitors, sink = placed["pull_ups"], placed["capacitors"], placed["mirror"]
contents = top.dbbox()
bottom = tech.snap(contents.bottom - 2.0)
bias = port("BIAS", contents.right + 4.5, 6.0)
drain = port("DRAIN", contents.right + 4.5, -6.0)
router = Router(tech, Ratings(), db.DBox(contents.left - 8, -24, contents.right + 8, 24), axis=0.0)
router.add_obstacles(layout, top)
router.add_differential("PLUS_P", [pull_ups["A1"], capacitors["PLUS_A"]],
                        "PLUS_N", [pull_ups["B1"], capacitors["PLUS_B"]], 0.8)
router.add_net("BIAS", [sink["IN"], bias], 0.3)
router.add_net("DRAIN", [sink["OUT"], drain], 4.0)
router.add_supply("VCC", [pull_ups["A2"], pull_ups["B2"]], 4.0, "TopMetal2", 0.0)
router.add_supply("GND", [sink["GND"]], 4.0, "TopMetal1", bottom, ties=[pull_ups["GND"], capacitors["GND"]])
try:
    router.route()
except RouteError as error:
    print(f"strap_cell: error: {error}", file=sys.stderr)
    sys.exit(1)
router.draw(layout, top)
layout.write(str(out / "strap_cell.gds"))
(out / "strap_cell.txt").write_text(router.report())
(out / "strap_cell.nets.toml").write_text(router.net_table())
