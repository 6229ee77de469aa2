"""The spread of every figure over the mismatch samples of a signoff sim run."""

import argparse
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sg13layout.measure import MeasureError

# A printed figure, name = value with anything after the value
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.I)
UNITS = {"db": "dB", "dbm": "dBm", "deg": "deg", "hz": "Hz", "ghz": "GHz", "ma": "mA", "v": "V"}

DESCRIPTION = __doc__ + """
Each sample is the run folder OUT/spec/BENCH/CORNER_sample_SEED that signoff sim --samples
writes. A deck bench's figures are the lines 'name = number' of its run.log and, with a post
script, post.log; a command bench's are those of command.log. Every bench must have the same
seeds, as many as asked, and every sample must print every figure of its bench once. Sigma is the
sample standard deviation, as signoff prints it.
"""


@dataclass
class Spread:
    bench: str
    figure: str
    least: float
    least_seed: int
    greatest: float
    greatest_seed: int
    sigma: float


def bench_entries(config, seen=None):
    """Every [[bench]] of a configuration and the files it includes, by name."""
    config = Path(config)
    seen = seen if seen is not None else set()
    if config.resolve() in seen:
        return {}
    seen.add(config.resolve())
    try:
        table = tomllib.loads(config.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {config}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{config}: {error}") from error

    entries = {}
    included = table.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        entries |= bench_entries(path, seen)
    for entry in table.get("bench", []):
        entries[entry.get("name")] = entry
    return entries


def log_names(entries, bench):
    """The logs that hold a bench's printed figures."""
    if bench not in entries:
        raise MeasureError(f"the configuration has no bench {bench}")
    entry = entries[bench]
    if "deck" in entry:
        return ["run.log", "post.log"] if "post" in entry else ["run.log"]
    if "command" in entry:
        return ["command.log"]
    raise MeasureError(f"bench {bench} has neither a deck nor a command")


def read_figures(path):
    """The figures a log prints, by name in lower case."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error

    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, field = match[1].lower(), match[2]
        if NOT_FINITE.fullmatch(field):
            raise MeasureError(f"{path} line {number}: {name} is {field}")
        if not NUMBER.fullmatch(field):
            raise MeasureError(f"{path} line {number}: not a number for {name} in {line.strip()!r}")
        value = float(field)
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {name} is {field}, out of range")
        if name in figures:
            raise MeasureError(f"{path} line {number}: {name} printed twice")
        figures[name] = value
    return figures


def sample_folders(folder, corner):
    """The sample folders of one bench, by seed."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\w*)")
    folders = {}
    for path in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        match = pattern.fullmatch(path.name)
        if not match:
            continue
        if not re.fullmatch(r"[1-9]\d*", match[1]):
            raise MeasureError(f"{path}: the sample folder's name holds no seed")
        folders[int(match[1])] = path
    return folders


def read_bench(folder, logs):
    """Every sample's figures, by seed; a figure that one sample lacks is an error."""
    samples = {}
    for seed, path in sorted(folder.items()):
        figures = {}
        for log in logs:
            found = read_figures(path / log)
            if twice := sorted(figures.keys() & found.keys()):
                raise MeasureError(f"{path}: {', '.join(twice)} printed in more than one log")
            figures |= found
        samples[seed] = figures

    names = {name: None for figures in samples.values() for name in figures}
    if not names:
        raise MeasureError(f"no sample under {next(iter(folder.values())).parent} prints a figure")
    for seed, figures in samples.items():
        if missing := [name for name in names if name not in figures]:
            raise MeasureError(f"{folder[seed]} prints no {', '.join(missing)}")
    return samples


def spread(bench, samples):
    """Least, greatest and sample sigma of each figure, with the seeds where the extremes fall."""
    seeds = sorted(samples)
    found = []
    for name in samples[seeds[0]]:
        values = [samples[seed][name] for seed in seeds]
        least = min(seeds, key=lambda seed: samples[seed][name])
        greatest = max(seeds, key=lambda seed: samples[seed][name])
        found.append(Spread(bench, name, samples[least][name], least, samples[greatest][name], greatest,
                            statistics.stdev(values)))
    return found


def summarise(config, out, benches, count, corner="typical"):
    """The seeds and every figure's spread over them."""
    entries = bench_entries(config)
    folders = {bench: sample_folders(Path(out) / "spec" / bench, corner) for bench in benches}
    for bench, found in folders.items():
        if not found:
            raise MeasureError(f"no {corner}_sample_* folder under {Path(out) / 'spec' / bench}")

    seeds = sorted({seed for found in folders.values() for seed in found})
    for bench, found in folders.items():
        if missing := [seed for seed in seeds if seed not in found]:
            where = Path(out) / "spec" / bench
            raise MeasureError(f"{where / f'{corner}_sample_{missing[0]}'} is missing"
                               + f" ({len(missing)} samples of bench {bench} in all)" * (len(missing) > 1))
    if len(seeds) != count:
        raise MeasureError(f"{len(seeds)} samples where {count} were asked")

    spreads = []
    for bench in benches:
        spreads += spread(bench, read_bench(folders[bench], log_names(entries, bench)))
    return seeds, spreads


def unit(figure):
    return UNITS.get(figure.rsplit("_", 1)[-1], "")


def seed_ranges(seeds):
    """Seeds as runs, for example 1 to 5, 7."""
    runs = []
    for seed in sorted(seeds):
        if runs and seed == runs[-1][1] + 1:
            runs[-1][1] = seed
        else:
            runs.append([seed, seed])
    return ", ".join(f"{first} to {last}" if last > first else f"{first}" for first, last in runs)


def table(corner, seeds, spreads):
    heading = ("bench", "figure", "least", "seed", "greatest", "seed", "sigma", "unit")
    rows = [(item.bench, item.figure, f"{item.least:.6g}", str(item.least_seed), f"{item.greatest:.6g}",
             str(item.greatest_seed), f"{item.sigma:.3g}", unit(item.figure)) for item in spreads]
    widths = [max(len(row[column]) for row in [heading, *rows]) for column in range(len(heading))]
    right = {2, 3, 4, 5, 6}

    def line(row):
        cells = [cell.rjust(width) if column in right else cell.ljust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        return "  ".join(cells).rstrip()

    return "\n".join([f"{corner}, {len(seeds)} mismatch samples, seeds {seed_ranges(seeds)}",
                      line(heading), *map(line, rows)])


def sample_count(text):
    value = int(text)
    if value < 2:
        raise argparse.ArgumentTypeError(f"{text}: a spread needs 2 samples or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opamp.measure.montecarlo", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("config", help="the configuration that signoff sim ran")
    parser.add_argument("out", help="the folder given to signoff sim as --out")
    parser.add_argument("benches", nargs="+", metavar="BENCH")
    parser.add_argument("--samples", type=sample_count, required=True, help="samples asked of signoff sim")
    parser.add_argument("--corner", default="typical", help="the corner of the samples (default typical)")
    arguments = parser.parse_args(argv)

    try:
        seeds, spreads = summarise(arguments.config, arguments.out, arguments.benches, arguments.samples,
                                   arguments.corner)
    except MeasureError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    print(table(arguments.corner, seeds, spreads))
    return 0


if __name__ == "__main__":
    sys.exit(main())
