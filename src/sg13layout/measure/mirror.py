"""Ratio error of a current mirror from the mirror bench."""

import argparse
import math
import sys

from sg13layout.measure import MeasureError, read_point, run


def ratio_figures(input_current, output_current, ratio):
    """Signed deviation and its magnitude, in percent of ratio x input current."""
    for name, value in (("input current", input_current), ("output current", output_current), ("ratio", ratio)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    if input_current <= 0:
        raise MeasureError(f"input current is {input_current:g} A, not positive")
    if ratio <= 0:
        raise MeasureError(f"ratio is {ratio:g}, not positive")

    deviation = 100.0 * (output_current / (ratio * input_current) - 1.0)
    return {"ratio_error_pct": abs(deviation), "ratio_deviation_pct": deviation}


def figures_from_file(path, ratio):
    point = read_point(path, ["iin", "iout"])
    return ratio_figures(point["iin"], point["iout"], ratio)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mirror", description=__doc__)
    parser.add_argument("data", help="file with columns iin and iout, one operating point")
    parser.add_argument("--ratio", type=float, required=True, help="output units over reference units")
    arguments = parser.parse_args(argv)
    return run("mirror", lambda: figures_from_file(arguments.data, arguments.ratio))


if __name__ == "__main__":
    sys.exit(main())
