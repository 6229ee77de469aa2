"""Figures computed from the data files that the primitive benches write."""

import math
import sys
from pathlib import Path


class MeasureError(Exception):
    """A figure could not be computed from the bench's data."""


def read_table(path, columns):
    """Read a table written by ngspice's wrdata with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0][1].split()
    if len(set(header)) != len(header):
        raise MeasureError(f"{path} line {lines[0][0]}: repeated column name in {' '.join(header)}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")

    if len(lines) == 1:
        raise MeasureError(f"{path} has a header but no data")

    table = {name: [] for name in columns}
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: not a number in {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: NaN or infinite value in {line.strip()!r}")
        for name in columns:
            table[name].append(values[header.index(name)])

    return table


def read_point(path, columns, kind="operating points"):
    """One row of a wrdata table, as a value for each column; more or fewer rows are an error."""
    table = read_table(path, columns)
    rows = len(table[columns[0]])
    if rows != 1:
        raise MeasureError(f"{path}: {rows} {kind} where one was expected")
    return {name: values[0] for name, values in table.items()}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(name, compute):
    """Print the figures from compute(), or a message and exit status 1."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
