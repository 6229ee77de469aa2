"""Length of each side's feedback path, from the block's route report."""

import argparse
import re
import sys
from pathlib import Path

from opamp import sizing
from sg13layout.measure import MeasureError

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
    arguments = parser.parse_args(argv)
    try:
        found = figures(read_lengths(arguments.report), arguments.p, arguments.n)
    except MeasureError as error:
        print(f"feedback: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
