import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from opamp import hand_model

NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE / "models"
LIBRARIES = {
    "typical": ("tt", "typ"),
    "slow_hot_low": ("ss", "wcs"),
    "fast_cold_high": ("ff", "bcs"),
}
CORNERS = {corner.name: corner for corner in hand_model.CORNERS}
SCHEMATIC = ROOT / "cells" / "opamp" / "miller_opamp.spice"


def klayout_environment(**changes):
    environment = dict(os.environ)
    pdk_root = environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["KLAYOUT_PATH"] = f"{pdk_root}/ihp-sg13g2/libs.tech/klayout"
    environment["KLAYOUT_PYTHONPATH"] = str(ROOT / "src")
    environment.update(changes)
    return environment


def run_build(out, cells=None, table=None, kit=None, script=None, **environment):
    command = ["klayout", "-zz", "-r", str(script or ROOT / "scripts" / "build_primitives.py"),
               "-rd", f"out={out}"]
    for key, value in (("cells", cells), ("table", table), ("kit", kit)):
        if value:
            command += ["-rd", f"{key}={value}"]
    # The kit's PCell library writes and deletes fixed file names in the temp folder at start-up,
    # so klayout runs started together each get a temp folder of their own.
    with tempfile.TemporaryDirectory(prefix="klayout-") as temporary:
        environment.setdefault("TMPDIR", temporary)
        return subprocess.run(command, capture_output=True, text=True, timeout=300,
                              env=klayout_environment(**environment))


def build_into(tmp_path_factory, name, **arguments):
    """A build into a fresh folder, which must succeed."""
    out = tmp_path_factory.mktemp(name)
    result = run_build(out, **arguments)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every catalogue cell, built once from source for the session."""
    return build_into(tmp_path_factory, "build")


@pytest.fixture(scope="session")
def array_taps(tmp_path_factory):
    """Each resistor array's pins as built, by cell and pin: the box and the taps (x, y, ohms)."""
    out = build_into(tmp_path_factory, "taps", script=ROOT / "tests" / "cases" / "resistor_taps.py")
    return json.loads((out / "taps.json").read_text())


@pytest.fixture(scope="session")
def empty_rings(tmp_path_factory):
    """Rings around an empty box, which the catalogue does not hold."""
    return build_into(tmp_path_factory, "empty_rings", table=ROOT / "tests" / "cases" / "empty_rings.toml")


def spec_limit(name):
    """The max of one row of the locked primitives table."""
    rows = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == name]
    return row["max"]


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def run_measure(module, *arguments):
    """A bench's post script as sign-off runs it, from the project's root."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT, timeout=60)


# The amplifier in ngspice

def libraries(mos, passive, npn, temp, vdd):
    """Models, temperature and supply, with the npn13G2 library chosen apart from the passives'."""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{mos}", f".lib {MODELS}/cornerRES.lib res_{passive}",
             f".lib {MODELS}/cornerCAP.lib cap_{passive}", f".lib {MODELS}/cornerHBT.lib hbt_{npn}",
             f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def header(name):
    """Models, temperature and supply of a corner, as sign-off writes them."""
    mos, passive = LIBRARIES[name]
    corner = CORNERS[name]
    return libraries(mos, passive, passive, corner.temp, corner.vdd)


def start_ngspice(folder, deck):
    """ngspice on one thread in a run folder of its own, with the kit's .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(NGSPICE / ".spiceinit", folder)
    (folder / "deck.sp").write_text(deck)
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))


def finish_ngspice(process, timeout=300):
    """The printed figures of a run, which must end cleanly."""
    output, _ = process.communicate(timeout=timeout)
    # ngspice can print an error and still exit 0, for example on a wrdata file name it misread
    assert process.returncode == 0 and "Error" not in output, output[-4000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.M)}


def ngspice(folder, deck):
    return finish_ngspice(start_ngspice(folder, deck))


def bench(name, deck, cells=None):
    """A deck of benches/ at a corner, with the schematic or other cells."""
    title, *body = (ROOT / "benches" / deck).read_text().splitlines()
    return "\n".join([title, header(name) + (cells or SCHEMATIC.read_text()), *body]) + "\n"


def hand(name):
    return hand_model.analyse(CORNERS[name])
