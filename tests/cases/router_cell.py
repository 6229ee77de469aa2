# A pair, a resistor array and a capacitor array on one axis, routed; -rd out=DIR names the folder
import sys
from pathlib import Path

import klayout.db as db

from sg13layout.capacitor_array import capacitor_array
from sg13layout.geometry import Drawing, Pin
from sg13layout.pair import pair
from sg13layout.ratings import Ratings
from sg13layout.resistor_array import resistor_array
from sg13layout.router import RouteError, Router
from sg13layout.tech import DBU, TECHNOLOGY, Tech

RESISTORS_X = 45.0
CAPACITORS_X = 92.0

out = Path(globals().get("out"))
tech = Tech()
layout = db.Layout()
layout.dbu = DBU
layout.technology_name = TECHNOLOGY
top = layout.create_cell("router_cell")
drawing = Drawing(layout, top, tech)

primitives = {
    "pair": (pair(layout, tech, "router_pair", nx=1, units=2), 0.0),
    "resistors": (resistor_array(layout, tech, "router_resistors", [2, 2], 0.5, 2.0), RESISTORS_X),
    "capacitors": (capacitor_array(layout, tech, "router_capacitors", 5.0, 2, 1), CAPACITORS_X),
}
placed = {}
for name, (primitive, x) in primitives.items():
    top.insert(db.DCellInstArray(primitive.cell.cell_index(), db.DTrans(x, 0)))
    placed[name] = {pin.name: Pin(pin.name, pin.layer, pin.box.moved(x, 0)) for pin in primitive.pins}


def port(name, layer, x0, y0, x1, y1):
    return drawing.pin(name, layer, drawing.rect(layer, x0, y0, x1, y1))


base_p = port("BASE_P", "Metal3", -13.5, 6.5, -12.5, 7.5)
base_n = port("BASE_N", "Metal3", -13.5, -7.5, -12.5, -6.5)
tail = port("TAIL", "Metal4", -11.5, -0.5, -10.5, 0.5)
minus_p = port("MINUS_P", "Metal4", 122.5, 16.5, 123.5, 17.5)
minus_n = port("MINUS_N", "Metal4", 122.5, -17.5, 123.5, -16.5)

pins_pair, pins_resistors, pins_capacitors = placed["pair"], placed["resistors"], placed["capacitors"]
router = Router(tech, Ratings(), db.DBox(-16, -21, 126, 21), axis=0.0)
router.add_obstacles(layout, top)
router.add_differential("COLLECTOR_P", [pins_pair["CA"], pins_resistors["A1"]],
                        "COLLECTOR_N", [pins_pair["CB"], pins_resistors["B1"]], 1.5)
router.add_differential("BASE_P", [pins_pair["BA"], base_p], "BASE_N", [pins_pair["BB"], base_n], 0.3)
router.add_differential("PLUS_P", [pins_resistors["A2"], pins_capacitors["PLUS_A"]],
                        "PLUS_N", [pins_resistors["B2"], pins_capacitors["PLUS_B"]], 0.8)
router.add_differential("MINUS_P", [pins_capacitors["MINUS_A"], minus_p],
                        "MINUS_N", [pins_capacitors["MINUS_B"], minus_n], 0.8)
router.add_symmetric("TAIL", [pins_pair["EA"], pins_pair["EB"], tail], 2.5)
router.add_net("GND", [pins_pair["GND"], pins_resistors["GND"], pins_capacitors["GND"]], 0.5)
try:
    router.route()
except RouteError as error:
    print(f"router_cell: error: {error}", file=sys.stderr)
    sys.exit(1)
router.draw(layout, top)
layout.write(str(out / "router_cell.gds"))
(out / "router_cell.txt").write_text(router.report())
(out / "router_cell.toml").write_text(router.net_table())
