"""The largest npn13G2 VCE at the operating point, from the op bench."""

import argparse
import math
import sys
from pathlib import Path

from sg13layout.measure import MeasureError, run

PORTS = ("INP", "INN", "OUTP", "OUTN", "VCC", "GND")
INSTANCE = "xdut"


def read_vectors(path):
    """Every vector that ngspice's wrdata wrote for one operating point, by name; the scale is left out."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) != 2:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} data rows where one operating point was expected")
    names, fields = lines[0].split()[1:], lines[1].split()[1:]
    if len(names) != len(fields):
        raise MeasureError(f"{path}: {len(fields)} values for {len(names)} names")
    vectors = {}
    for name, field in zip(names, fields):
        try:
            value = float(field)
        except ValueError as error:
            raise MeasureError(f"{path}: not a number for {name}: {field!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {value}")
        if name.lower() in vectors:
            raise MeasureError(f"{path}: {name} written twice")
        vectors[name.lower()] = value
    return vectors


def read_pairs(path):
    """Collector and emitter nets, one npn13G2 a line; comment lines start with '*'."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number}: expected a collector and an emitter net, got {line!r}")
        pairs.append((fields[0], fields[1]))
    if not pairs:
        raise MeasureError(f"{path} lists no npn13G2")
    return pairs


def vector_name(net):
    """The vector of a net: a port keeps its name and an inner net is INSTANCE.NET; None for GND."""
    # The bench ties GND to node 0, which ngspice does not write
    if net.upper() == "GND":
        return None
    return net.lower() if net.upper() in PORTS else f"{INSTANCE}.{net.lower()}"


def voltage(vectors, net):
    name = vector_name(net)
    if name is None:
        return 0.0
    if name not in vectors:
        raise MeasureError(f"no voltage of net {net} ({name}) in the operating point")
    return vectors[name]


def worst_vce(vectors, pairs):
    """The largest collector-emitter voltage, and the nets it is across."""
    found = [(voltage(vectors, collector) - voltage(vectors, emitter), collector, emitter)
             for collector, emitter in pairs]
    return max(found, key=lambda item: item[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opamp.measure.op", description=__doc__)
    parser.add_argument("data", help="op.dat written by the op bench with wrdata all")
    parser.add_argument("--nets", required=True, help="the collector and emitter list that opamp.schematic writes")
    arguments = parser.parse_args(argv)

    def compute():
        vce, _, _ = worst_vce(read_vectors(arguments.data), read_pairs(arguments.nets))
        return {"vce_max_v": vce}

    return run("op", compute)


if __name__ == "__main__":
    sys.exit(main())
