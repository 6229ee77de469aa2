# The pins and taps of every catalogue resistor array and of the gm stage's arrays as JSON; -rd out=DIR names the folder
import json
from pathlib import Path

from sg13layout.build import make
from sg13layout.catalogue import CELLS
from sg13layout.tech import Tech

tech = Tech()
arrays = {name: parameters for name, (kind, parameters) in CELLS.items() if kind == "resistor_array"}
for name, (kind, parameters) in CELLS.items():
    if kind == "gm_stage":
        for part in ("load", "degeneration"):
            segments, w, l = parameters[part]
            arrays[f"{name}_{part}"] = {"segments": [segments] * 2, "w": w, "l": l}

found = {}
for name, parameters in arrays.items():
    _, primitive = make(tech, name, "resistor_array", parameters)
    found[name] = {pin.name: {"box": [pin.box.left, pin.box.bottom, pin.box.right, pin.box.top],
                              "taps": [[tap.point.x, tap.point.y, tap.ohms] for tap in pin.taps]}
                   for pin in primitive.pins}
(Path(globals().get("out")) / "taps.json").write_text(json.dumps(found, indent=1) + "\n")
