"""Ratio of the two resistors of a characterised rppd array from the resistors bench."""

import argparse
import math
import sys

from sg13layout.measure import MeasureError, read_point, run


def resistance(label, voltage, current):
    for name, value in (("voltage", voltage), ("current", current)):
        if not math.isfinite(value):
            raise MeasureError(f"{label} {name} is {value}")
        if value <= 0:
            raise MeasureError(f"{label} {name} is {value:g}, not positive")
    return voltage / current


def ratio_figures(voltage_a, current_a, voltage_b, current_b, ratio):
    """Signed deviation of R_A / R_B from the expected ratio and its magnitude, in percent."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise MeasureError(f"expected ratio is {ratio:g}, not a positive number")
    resistance_a = resistance("resistor A", voltage_a, current_a)
    resistance_b = resistance("resistor B", voltage_b, current_b)
    deviation = 100.0 * (resistance_a / resistance_b / ratio - 1.0)
    return {"ratio_error_pct": abs(deviation), "ratio_deviation_pct": deviation}


def figures_from_file(path, ratio):
    point = read_point(path, ["va", "ia", "vb", "ib"])
    return ratio_figures(point["va"], point["ia"], point["vb"], point["ib"], ratio)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="resistors", description=__doc__)
    parser.add_argument("data", help="file with columns va, ia, vb and ib, one operating point")
    parser.add_argument("--ratio", type=float, required=True, help="expected R_A / R_B")
    arguments = parser.parse_args(argv)
    return run("resistors", lambda: figures_from_file(arguments.data, arguments.ratio))


if __name__ == "__main__":
    sys.exit(main())
