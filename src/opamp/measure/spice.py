"""ngspice runs of the command benches, and the option helpers they share."""

import argparse
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from sg13layout.measure import MeasureError

ERROR_LINE = re.compile(r"\berror\b|abort|singular|too small", re.IGNORECASE)
SINGULAR = re.compile(r"^Warning: singular matrix", re.IGNORECASE)
RECOVERED = re.compile(r"gmin stepping completed", re.IGNORECASE)


def run_ngspice(directory, deck, timeout):
    """ngspice on one deck in its run folder, on one thread with the kit's .spiceinit; the log is DECK.log."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise MeasureError(f"no kit .spiceinit at {spiceinit}")
    shutil.copyfile(spiceinit, directory / ".spiceinit")

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = directory / f"{deck.stem}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True,
                                text=True, env=environment, timeout=timeout)
    except FileNotFoundError as error:
        raise MeasureError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        # The output of a run that timed out may come as bytes, whatever text= says
        log.write_text("".join(part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                               for part in (error.stdout, error.stderr)))
        raise MeasureError(f"ngspice did not finish within {timeout:g} s, see {log}") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    problems = log_problems(text)
    if result.returncode != 0 or problems:
        said = f" after '{problems[0]}'" if problems else ""
        raise MeasureError(f"ngspice failed with status {result.returncode}{said}, see {log}")


def log_problems(text):
    """Error lines of an ngspice log.

    A singular matrix that ngspice then clears by gmin stepping is a recovered operating-point step,
    as the kit's shorted dummy npn13G2 give at some corners, and is no problem; one left open is.
    """
    problems, open_singular = [], None
    for line in text.splitlines():
        if SINGULAR.search(line):
            open_singular = open_singular or line.strip()
        elif RECOVERED.search(line):
            open_singular = None
        elif ERROR_LINE.search(line):
            problems.append(line.strip())
    return problems + ([open_singular] if open_singular else [])


def from_environment(value, variable):
    value = value or os.environ.get(variable)
    if not value:
        raise MeasureError(f"neither an option nor ${variable} names the file or folder")
    return value


def seconds(text):
    value = float(text)
    if not value > 0 or math.isinf(value):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number of seconds")
    return value


def add_run_options(parser):
    """The files and folder that sign-off hands a command bench, each with its variable as default."""
    parser.add_argument("--header", help="models, corner, temperature and vdd (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="netlist holding the cell (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
