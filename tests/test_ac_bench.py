# Tests of the ac bench's measure lines, run on stand-ins for the amplifier
import math
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

BENCH = ROOT / "benches" / "ac.sp"
CASES = ROOT / "tests" / "cases"

# Element values of the stand-ins, per half
SOURCE_GAIN, SOURCE_OHMS, HALF_LOAD = 2.0, 10.0, 50.0
TRAP_HENRIES, TRAP_FARADS, ROLL_OFF_FARADS = 20e-9, 1.75e-12, 3.8e-12
DIP_TRAP_OHMS, SHALLOW_TRAP_OHMS = 10.0, 30.0
REFERENCE_HZ = 20e6


def hand_gain_db(frequency, trap_ohms):
    """Differential gain of a stand-in: each half's source into Rs, half the load, the trap and the roll-off C."""
    omega = 2 * math.pi * frequency
    trap = trap_ohms + 1j * omega * TRAP_HENRIES + 1 / (1j * omega * TRAP_FARADS)
    node = 1 / (1 / HALF_LOAD + 1 / trap + 1j * omega * ROLL_OFF_FARADS)
    return 20 * math.log10(abs(2 * SOURCE_GAIN * node / (SOURCE_OHMS + node)))


def hand_falls(trap_ohms):
    """Every frequency where the hand gain falls through 3 dB under its value at 20 MHz, in order."""
    level = hand_gain_db(REFERENCE_HZ, trap_ohms) - 3

    def above(frequency):
        return hand_gain_db(frequency, trap_ohms) > level

    grid = [10 ** (6 + step / 1000) for step in range(5001)]
    falls = []
    for low, high in zip(grid, grid[1:]):
        if above(low) and not above(high):
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if above(middle) else (low, middle)
            falls.append(low)
    return falls


def bandwidth_limit():
    rows = tomllib.loads((ROOT / "signoff" / "miller_opamp.limits.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "bandwidth"]
    return row["min"]


def run_bench(directory, standin):
    """The bench deck as sign-off runs it, with a stand-in in place of the amplifier's cell.

    Sign-off's run deck is its header and the cells, then every line of the bench after the title,
    so the measure lines run here are the bench's own.
    """
    title, *body = BENCH.read_text().splitlines()
    header = [".param vdd=2.5", f".include {standin}"]
    (directory / "ac.sp").write_text("\n".join([title, *header, *body]) + "\n")
    shutil.copyfile(kit_spiceinit(), directory / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=directory, capture_output=True, text=True,
                            env=environment, timeout=60)
    return result.stdout + result.stderr


def kit_spiceinit():
    return f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def printed(log):
    """Each value that the deck printed as NAME = VALUE, as the text after the sign."""
    return dict(re.findall(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S*)[ \t]*$", log, re.MULTILINE))


def figure(log, name):
    values = printed(log)
    assert name in values, log
    return float(values[name])


# Hand analysis of the stand-ins

def test_dip_falls_before_the_limit_and_again_after_it():
    first, last = hand_falls(DIP_TRAP_OHMS)
    assert first == pytest.approx(0.80e9, rel=0.01)
    assert first < bandwidth_limit() * 1e9 < last
    assert last == pytest.approx(5.08e9, rel=0.01)


def test_shallow_dip_stays_above_minus_3_db():
    (only,) = hand_falls(SHALLOW_TRAP_OHMS)
    assert only == pytest.approx(5.08e9, rel=0.01)


# Bench

def test_dip_ends_the_band(tmp_path):
    log = run_bench(tmp_path, CASES / "ac_dip.spice")
    first, _ = hand_falls(DIP_TRAP_OHMS)
    assert figure(log, "gain_db") == pytest.approx(hand_gain_db(REFERENCE_HZ, DIP_TRAP_OHMS), abs=0.01)
    assert figure(log, "bw_ghz") == pytest.approx(first / 1e9, rel=0.01)
    assert figure(log, "bw_ghz") < bandwidth_limit()


def test_shallow_dip_leaves_the_roll_off(tmp_path):
    log = run_bench(tmp_path, CASES / "ac_shallow_dip.spice")
    (only,) = hand_falls(SHALLOW_TRAP_OHMS)
    assert figure(log, "bw_ghz") == pytest.approx(only / 1e9, rel=0.01)


def test_no_fall_in_the_sweep_prints_no_bandwidth(tmp_path):
    log = run_bench(tmp_path, CASES / "ac_flat.spice")
    assert figure(log, "gain_db") == pytest.approx(20 * math.log10(2 * SOURCE_GAIN * HALF_LOAD
                                                                     / (SOURCE_OHMS + HALF_LOAD)), abs=0.01)
    assert printed(log)["bw_ghz"] == ""
    assert re.search(r"^Error: measure\s+bw_hz\b", log, re.MULTILINE)
    assert re.search(r"^Error: .*bw_hz / 1e9", log, re.MULTILINE)
