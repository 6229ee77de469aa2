"""Ratio of the two capacitors of a unit array from the capacitors bench."""

import argparse
import math
import sys

from sg13layout.measure import MeasureError, read_point, run


def ratio_figures(capacitance_a, capacitance_b):
    """Signed deviation of C_A / C_B from one and its magnitude, in percent."""
    for name, value in (("capacitance A", capacitance_a), ("capacitance B", capacitance_b)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        if value <= 0:
            raise MeasureError(f"{name} is {value:g} F, not positive")

    deviation = 100.0 * (capacitance_a / capacitance_b - 1.0)
    return {"ratio_error_pct": abs(deviation), "ratio_deviation_pct": deviation}


def figures_from_file(path):
    point = read_point(path, ["ca", "cb"], kind="frequency points")
    return ratio_figures(point["ca"], point["cb"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="capacitors", description=__doc__)
    parser.add_argument("data", help="file with columns ca and cb in F, one frequency point")
    arguments = parser.parse_args(argv)
    return run("capacitors", lambda: figures_from_file(arguments.data))


if __name__ == "__main__":
    sys.exit(main())
