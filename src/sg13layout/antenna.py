"""The kit's antenna deck on built cells, counted from its reports."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .checks import CheckError
from .tech import KIT, KitError, kit_root

# A fixed limit far above the gm stage's 3 s, since the deck prints no progress to judge a run by
TIMEOUT = 600
OUTPUT = "run_drc.out"
# A category as an item names it, quoted where the name holds a dot
CATEGORY = re.compile(r"'([^']+)'|([^'.]+)")


@dataclass
class Result:
    cell: str
    errors: Counter = field(default_factory=Counter)
    fault: str | None = None

    @property
    def passed(self):
        return self.fault is None and not self.errors

    def line(self):
        if self.fault is not None:
            return f"FAIL {self.cell} antenna: {self.fault}"
        total = sum(self.errors.values())
        if not total:
            return f"pass {self.cell} antenna: 0 errors"
        counts = ", ".join(f"{rule} {count}" for rule, count in self.errors.items())
        return f"FAIL {self.cell} antenna: {total} errors ({counts})"


def deck(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


def _text(element, tag, where):
    child = element.find(tag)
    if child is None:
        raise CheckError(f"{where} has no <{tag}>")
    return (child.text or "").strip()


def read_report(path, cell):
    """Errors by category, in the report's order of categories, or CheckError for a report we cannot read."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    except ElementTree.ParseError as error:
        raise CheckError(f"{path} is not a whole report: {error}") from error
    if root.tag != "report-database":
        raise CheckError(f"{path} is a <{root.tag}>, not a report database")
    top = _text(root, "top-cell", path)
    if top != cell:
        raise CheckError(f"{path} reports on cell '{top}', not {cell}")

    categories = root.find("categories")
    if categories is None:
        raise CheckError(f"{path} has no <categories>")
    names = [_text(category, "name", f"{path}: a category") for category in categories.findall("category")]
    if not names:
        raise CheckError(f"{path} declares no rule categories, so no rule ran")

    items = root.find("items")
    if items is None:
        raise CheckError(f"{path} has no <items>")
    errors = Counter(dict.fromkeys(names, 0))
    for number, item in enumerate(items, 1):
        where = f"{path}: item {number}"
        if item.tag != "item":
            raise CheckError(f"{where} is a <{item.tag}>")
        reference = _text(item, "category", where)
        match = CATEGORY.fullmatch(reference)
        name = match and (match.group(1) or match.group(2))
        if name not in errors:
            raise CheckError(f"{where} is of category {reference!r}, which the report does not declare")
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise CheckError(f"{where} has a multiplicity of {multiplicity!r}")
        errors[name] += int(multiplicity)
    return Counter({name: count for name, count in errors.items() if count})


def _stop(process):
    """Kill run_drc.py with the klayout it started, which shares its session."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def run_cell(layout, out, run_drc, timeout=TIMEOUT):
    """The antenna deck on one GDS, in a run folder of its own under out, emptied first."""
    layout = Path(layout).resolve()
    cell = layout.name.removesuffix(".gds")
    if not layout.is_file():
        return Result(cell, fault=f"no GDS at {layout}")
    if not Path(run_drc).is_file():
        return Result(cell, fault=f"no run_drc.py at {run_drc}")

    folder = Path(out).resolve() / cell
    shutil.rmtree(folder, ignore_errors=True)
    temporary = folder / "tmp"
    temporary.mkdir(parents=True)
    # The kit's PCell library writes fixed file names into the temp folder at start-up, so each
    # run gets its own. run_drc.py hands its density thread count to every deck as the deck's
    # thread count, which defaults to every core, so it is held at one.
    command = [sys.executable, str(run_drc), f"--path={layout}", f"--topcell={cell}", f"--run_dir={folder}",
               "--antenna_only", "--mp=1", "--density_thr=1"]
    # The kit's klayout folder, two above the deck
    klayout_path = Path(run_drc).resolve().parents[2]
    environment = dict(os.environ, TMPDIR=str(temporary), KLAYOUT_PATH=str(klayout_path))
    with open(folder / OUTPUT, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            _stop(process)
            return Result(cell, fault=f"run_drc.py timed out after {timeout:g} s, see {folder / OUTPUT}")

    reports = sorted(folder.glob("*.lyrdb"))
    if not reports:
        return Result(cell, fault=f"run_drc.py exited {status} and wrote no report, see {folder / OUTPUT}")
    if len(reports) > 1:
        names = ", ".join(report.name for report in reports)
        return Result(cell, fault=f"run_drc.py wrote {len(reports)} reports ({names}), expected one")
    try:
        errors = read_report(reports[0], cell)
    except CheckError as error:
        return Result(cell, fault=str(error))
    # run_drc.py exits 1 on a violation too, so only a non-zero exit with a clean report is a fault
    if status != 0 and not errors:
        return Result(cell, fault=f"run_drc.py exited {status} with no error in its report, see {folder / OUTPUT}")
    return Result(cell, errors)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13layout.antenna")
    parser.add_argument("layouts", nargs="+", metavar="GDS")
    parser.add_argument("--out", required=True)
    parser.add_argument("--kit", default=KIT)
    arguments = parser.parse_args(argv)

    try:
        run_drc = deck(arguments.kit)
    except KitError as error:
        run_drc, fault = None, str(error)
    results = []
    for layout in arguments.layouts:
        if run_drc is None:
            result = Result(Path(layout).name.removesuffix(".gds"), fault=fault)
        else:
            result = run_cell(layout, arguments.out, run_drc)
        print(result.line(), flush=True)
        results.append(result)

    passed = sum(result.passed for result in results)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
