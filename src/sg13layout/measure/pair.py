"""Input offset of a differential pair from the pair bench's sweep."""

import argparse
import math
import sys

from sg13layout.measure import MeasureError, read_table, run


def zero_crossing(xs, ys):
    """The x at which ys passes through zero, interpolated linearly; exactly one crossing allowed."""
    if len(xs) != len(ys):
        raise MeasureError(f"{len(xs)} sweep points but {len(ys)} values")
    if len(xs) < 2:
        raise MeasureError(f"a sweep of {len(xs)} point cannot hold a crossing")
    if not all(math.isfinite(value) for value in list(xs) + list(ys)):
        raise MeasureError("NaN or infinite value in the sweep")
    steps = [after - before for before, after in zip(xs, xs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasureError("the sweep is not strictly rising or strictly falling")

    crossings = [xs[index] for index, y in enumerate(ys) if y == 0]
    for index in range(len(xs) - 1):
        y0, y1 = ys[index], ys[index + 1]
        if y0 * y1 < 0:
            crossings.append(xs[index] - y0 * (xs[index + 1] - xs[index]) / (y1 - y0))

    if not crossings:
        raise MeasureError(f"no crossing between {xs[0]:g} and {xs[-1]:g}")
    if len(crossings) > 1:
        listed = ", ".join(f"{x:g}" for x in sorted(crossings))
        raise MeasureError(f"{len(crossings)} crossings, at {listed}")
    return crossings[0]


def offset_mv(differential_voltage, collector_current_a, collector_current_b):
    """Differential base voltage, in mV, at which the collector currents are equal."""
    for side, currents in (("A", collector_current_a), ("B", collector_current_b)):
        if any(current <= 0 for current in currents):
            raise MeasureError(f"collector current of side {side} falls to {min(currents):g} A")
    difference = [a - b for a, b in zip(collector_current_a, collector_current_b)]
    return 1000.0 * zero_crossing(differential_voltage, difference)


def figures_from_file(path):
    table = read_table(path, ["vdiff", "ica", "icb"])
    return {"offset_mv": offset_mv(table["vdiff"], table["ica"], table["icb"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pair", description=__doc__)
    parser.add_argument("data", help="file with columns vdiff (V(BA) - V(BB)), ica and icb")
    arguments = parser.parse_args(argv)
    return run("pair", lambda: figures_from_file(arguments.data))


if __name__ == "__main__":
    sys.exit(main())
