"""Length of each side's feedback path, from the block's route report."""

import argparse
import os
import re
import sys
from pathlib import Path

from opamp import sizing
from sg13layout.measure import MeasureError

CELL = "miller_opamp"
REPORT = "build/route/miller_opamp.txt"
LINE = re.compile(r"^length (\S+) (\S+) to (\S+): (\S+) um$")
# Both sides are one route mirrored, so they may differ by rounding only
SIDE_TOLERANCE_UM = 0.005


def body_um():
    """Rf's rppd bodies end to end, the part of the path inside the array."""
    return sizing.FEEDBACK.segments * sizing.FEEDBACK.l


def read_lengths(path):
    """Every leg's routed length in the report, by (net, pin, pin)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the route report {path}: {error.strerror}") from error
    lengths = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("length "):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path} line {number}: cannot read {line!r}")
        try:
            value = float(match.group(4))
        except ValueError:
            raise MeasureError(f"{path} line {number}: {match.group(4)!r} is no length") from None
        if not value >= 0:
            raise MeasureError(f"{path} line {number}: {match.group(4)!r} is no length")
        lengths[match.group(1, 2, 3)] = value
    return lengths


def leg(text):
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"a leg is NET:PIN:PIN, got {text!r}")
    return tuple(parts)


def side_um(lengths, legs):
    missing = [":".join(name) for name in legs if name not in lengths]
    if missing:
        raise MeasureError(f"the route report gives no length for {', '.join(missing)}")
    return sum(lengths[name] for name in legs)


def check_nets(text, legs, cell=CELL):
    """Each leg's circuit net (a routed branch NET.PART belongs to NET) is a net of the simulated cell, so
    the report is the circuit's."""
    nets = set()
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            if inside:
                nets.update(fields[2:])
        elif keyword == ".ends":
            inside = False
        elif inside:
            nets.update(field.split("__")[0] for field in fields[1:] if "=" not in field)
    if not nets:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    missing = sorted({name.split(".")[0] for name, _, _ in legs} - nets)
    if missing:
        raise MeasureError(f"the netlist's {cell} has no net {', '.join(missing)}, so the report is not its")


def figures(lengths, p_legs, n_legs):
    routed_p, routed_n = side_um(lengths, p_legs), side_um(lengths, n_legs)
    if abs(routed_p - routed_n) > SIDE_TOLERANCE_UM:
        raise MeasureError(f"the feedback paths differ, {routed_p:.3f} um on P and {routed_n:.3f} um on N")
    body = body_um()
    return {"feedback_routed_p_um": routed_p, "feedback_routed_n_um": routed_n, "rf_body_um": body,
            "feedback_p_um": routed_p + body, "feedback_n_um": routed_n + body,
            "length_um": max(routed_p, routed_n) + body}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opamp.measure.feedback")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--p", nargs="+", type=leg, required=True, help="the P side's legs, NET:PIN:PIN each")
    parser.add_argument("--n", nargs="+", type=leg, required=True, help="the N side's legs, NET:PIN:PIN each")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the simulated netlist, $SIGNOFF_NETLIST under sign-off")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist:
            raise MeasureError("no netlist given and no SIGNOFF_NETLIST set")
        try:
            text = Path(arguments.netlist).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read the netlist {arguments.netlist}: {error.strerror}") from error
        check_nets(text, arguments.p + arguments.n)
        found = figures(read_lengths(arguments.report), arguments.p, arguments.n)
    except MeasureError as error:
        print(f"feedback: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
