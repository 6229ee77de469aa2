import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))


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
