"""Diode units on the amplifier's gate line, counted in a schematic or an extracted netlist."""

import argparse
import sys
from pathlib import Path

from opamp import sizing
from opamp.measure.loop import flatten, in_group, read_netlist
from sg13layout.measure import MeasureError
from sg13layout.pcells import PCellError, microns

CELL = "miller_opamp"
NET = "GATE"
MODEL = "sg13_lv_nmos"
# A tail's diode may be drawn as one device of its fingers or as one-finger devices in parallel
TOLERANCE = 1e-6


def expected():
    """The sizing's count: every tail keeps a diode unit of its own."""
    return len(sizing.TAILS)


def _width(device):
    values = dict(token.split("=", 1) for token in device.tail[1:] if "=" in token)
    values = {key.lower(): value for key, value in values.items()}
    if "w" not in values or "l" not in values:
        raise MeasureError(f"{device.name} gives no w or no l")
    try:
        return microns(values["w"]), microns(values["l"])
    except PCellError as error:
        raise MeasureError(f"{device.name}: {error}") from error


def diode_units(text, cell=CELL, net=NET):
    """The diode-connected sg13_lv_nmos width on the net, in bias units of sizing.BIAS_W."""
    _, devices = flatten(read_netlist(text), cell)
    width = 0.0
    for device in devices:
        if device.model.lower() != MODEL or len(device.nodes) != 4:
            continue
        # Magic writes a finger's drain and source in either order
        drain, gate, source = device.nodes[:3]
        if not (in_group(gate, net) and (in_group(drain, net) or in_group(source, net))):
            continue
        w, l = _width(device)
        if abs(l - sizing.BIAS_L) > TOLERANCE:
            raise MeasureError(f"{device.name} is a diode on {net} of length {l:g} um, not the bias unit's "
                               f"{sizing.BIAS_L:g} um")
        width += w
    units = width / sizing.BIAS_W
    if abs(units - round(units)) > TOLERANCE:
        raise MeasureError(f"{width:g} um of diodes on {net} is not a whole number of {sizing.BIAS_W:g} um units")
    return round(units)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opamp.measure.gate_line")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL)
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.netlist).read_text()
        units = diode_units(text, arguments.cell)
    except (OSError, UnicodeDecodeError, MeasureError) as error:
        print(f"gate_line: {error}", file=sys.stderr)
        return 2
    good = units == expected()
    print(f"diode_units = {units}")
    print(f"{'pass' if good else 'FAIL'} {NET}: {units} diode units, the sizing counts {expected()}, one a tail")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
