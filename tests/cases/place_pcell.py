# Place one kit PCell through pcells.place, the case named by -rd cells=CASE
import sys

import klayout.db as db

from sg13layout import pcells
from sg13layout.tech import DBU, TECHNOLOGY

CASES = {
    "nmos_good": ("nmos", {"w": "1u", "l": "0.13u", "ng": 2}),
    # BSIM's name for the finger count, which the kit's nmos calls ng
    "nmos_unknown_parameter": ("nmos", {"w": "1u", "l": "0.13u", "nf": 2}),
    # The kit's nmos divides the width by ng, fails inside and leaves the cell empty
    "nmos_no_gates": ("nmos", {"w": "1u", "l": "0.13u", "ng": 0}),
    "unknown_device": ("mosfet", {"w": "1u", "l": "0.13u"}),
}

device, parameters = CASES[globals().get("cells")]
layout = db.Layout()
layout.dbu = DBU
layout.technology_name = TECHNOLOGY
try:
    cell = pcells.place(layout, device, parameters)
except pcells.PCellError as error:
    print(f"place_pcell: error: {error}", file=sys.stderr)
    sys.exit(1)
print(f"placed {cell.name}")
