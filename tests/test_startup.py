# Tests of the start-up bench
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import CORNERS, ROOT, SCHEMATIC, bench, header, ngspice, printed_figures
from opamp import sizing
from opamp.measure import op, startup

VDD = 2.5
NETS = "* collector emitter, one npn13G2 a line\nGND GND\nC2P E2\nCOLP E3\nCOLP E3\n"
PAIRS = [("C2P", "E2"), ("COLP", "E3"), ("GND", "GND")]

# The live point of the synthetic records
IDD_MA = 20.0
VOCM = 1.5


def row_limit(name, table="miller_opamp.limits.toml"):
    """The max of one row of the amplifier's locked specification or of its own configuration."""
    rows = tomllib.loads((ROOT / "signoff" / table).read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == name]
    return row["max"]


def write_table(path, columns):
    """A table as wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def point(vcc, vce=(1.0, 1.0), idd_ma=IDD_MA, vocm=VOCM):
    """Vectors of one point with the given VCE across C2P-E2 and COLP-E3."""
    return {"xdut.c2p": 0.5 + vce[0], "xdut.e2": 0.5, "xdut.colp": 0.4 + vce[1], "xdut.e3": 0.4,
            "vcc": vcc, "outp": vocm, "outn": vocm, "vvcc#branch": -idd_ma / 1000}


def write_run(folder, name, points):
    scenario = name.split("_")[0]
    if scenario in ("sweep", "live"):
        scale = ("v-sweep", [vectors["vcc"] for vectors in points])
    else:
        ramp = startup.RAMPS[scenario]
        scale = ("time", [0.0, ramp.rise, ramp.stop][:len(points)])
    columns = {scale[0]: scale[1]}
    columns.update({vector: [vectors[vector] for vectors in points] for vector in points[0]})
    write_table(folder / f"{name}.dat", columns)


def write_operating_point(path, vectors):
    """One operating point; an op plot has no scale, so wrdata writes its first vector twice."""
    first = next(iter(vectors))
    values = [vectors[first], *vectors.values()]
    lines = [" " + " ".join([first, *vectors]), " ".join(f"{value:.8e}" for value in values)]
    path.write_text("\n".join(lines) + "\n")


def write_folder(folder, peaks=None, end=None, reverse_ma=-8.5):
    """Six runs and two live sweeps that rise to VDD and end at the live point, with a peak VCE on COLP-E3 by run."""
    peaks = peaks or {}
    end = end or {}
    for name in startup.RUNS:
        middle = point(VDD / 2, (1.1, peaks.get(name, 1.2)))
        write_run(folder, name, [point(0.0, (0.0, 0.0)), middle, end.get(name, point(VDD))])
    for name in startup.LIVE:
        write_run(folder, name, [point(0.0, (0.0, 0.0)), point(VDD / 2), point(VDD)])
    write_operating_point(folder / "reverse.dat", dict(point(0.0), **{"vvcc#branch": reverse_ma / 1000}))
    nets = folder / "miller_opamp.vce"
    nets.write_text(NETS)
    return nets


def reread(folder, capsys, nets=None):
    nets = nets or folder / "miller_opamp.vce"
    status = startup.main(["--reread", "--dir", str(folder), "--vdd", str(VDD), "--nets", str(nets)])
    return status, capsys.readouterr()


# worst device

@pytest.mark.parametrize("worst", [startup.RUNS[0], startup.RUNS[-1]])
def test_picks_the_worst_run_first_or_last(tmp_path, capsys, worst):
    write_folder(tmp_path, peaks={worst: 1.45})
    status, captured = reread(tmp_path, capsys)
    assert status == 0, captured.err
    figures = printed_figures(captured.out)
    assert figures["vce_max_v"] == pytest.approx(1.45)
    for name in startup.RUNS:
        assert figures[f"vce_{name}_v"] == pytest.approx(1.45 if name == worst else 1.2)
    line = next(line for line in (tmp_path / "startup.txt").read_text().splitlines() if line.startswith(worst))
    assert line.split()[1:4] == ["1.4500", "COLP", "E3"]


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_picks_the_worst_device_and_point_in_a_run(tmp_path, order):
    points = [point(0.0, (0.0, 0.0)), point(1.9, (1.3, 1.1)), point(VDD, (1.2, 1.25))]
    write_run(tmp_path, "fast_held", points)
    table = startup.read_run(tmp_path / "fast_held.dat", "fast", PAIRS)
    pairs = PAIRS if order == "worst first" else list(reversed(PAIRS))
    worst = startup.worst_in_run(table, pairs)
    assert (worst.vce, worst.collector, worst.emitter) == (pytest.approx(1.3), "C2P", "E2")
    assert worst.vcc == 1.9
    assert worst.time == startup.RAMPS["fast"].rise


def test_figures_are_numbers_in_the_expected_order(tmp_path, capsys):
    write_folder(tmp_path)
    status, captured = reread(tmp_path, capsys)
    assert status == 0, captured.err
    names = [line.split(" = ")[0] for line in captured.out.splitlines()]
    assert names == ["vce_max_v", *(f"vce_{name}_v" for name in startup.RUNS), "settle_pct", "vce_end_v",
                     "reverse_ma"]
    assert printed_figures(captured.out)["vce_end_v"] == pytest.approx(1.0)


# limit

def test_just_past_the_vce_limit(tmp_path, capsys):
    limit = row_limit("vce_startup")
    write_folder(tmp_path, peaks={"slow_track": 1.4995})
    status, captured = reread(tmp_path, capsys)
    assert status == 0, captured.err
    assert "vce_max_v = 1.4995\n" in captured.out
    assert printed_figures(captured.out)["vce_max_v"] > limit


# settling

@pytest.mark.parametrize("end", [point(VDD, idd_ma=IDD_MA * 1.0201), point(VDD, vocm=VOCM * 0.9799)])
def test_settle_just_past_two_percent(tmp_path, capsys, end):
    write_folder(tmp_path, end={"fast_track": end})
    status, captured = reread(tmp_path, capsys)
    assert status == 0, captured.err
    settle = printed_figures(captured.out)["settle_pct"]
    assert settle == pytest.approx(2.01, abs=1e-4)
    assert settle > row_limit("startup_settle", "miller_opamp.toml")


def test_dead_reference_fails(tmp_path, capsys):
    write_folder(tmp_path)
    write_run(tmp_path, "live_held", [point(0.0, (0.0, 0.0)), point(VDD, idd_ma=0.0)])
    status, captured = reread(tmp_path, capsys)
    assert status == 1
    assert captured.out == ""
    assert "the live point draws 0 mA" in captured.err


# reverse current

@pytest.mark.parametrize("reverse_ma", [8.5, -0.25])
def test_reverse_current_out_of_the_block_is_positive(tmp_path, capsys, reverse_ma):
    # ngspice's branch current runs into the source's plus terminal, which is current out of the block's pin
    write_folder(tmp_path, reverse_ma=reverse_ma)
    status, captured = reread(tmp_path, capsys)
    assert status == 0, captured.err
    assert printed_figures(captured.out)["reverse_ma"] == pytest.approx(reverse_ma)


# bad data

@pytest.mark.parametrize("name", ["fast_track", "live_track", "reverse"])
def test_missing_run_fails(tmp_path, capsys, name):
    write_folder(tmp_path)
    (tmp_path / f"{name}.dat").unlink()
    status, captured = reread(tmp_path, capsys)
    assert status == 1
    assert captured.out == ""
    assert captured.err.startswith("startup: cannot read")
    assert f"{name}.dat" in captured.err


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda fields: fields[:2] + ["1.2x"] + fields[3:], "not a number", id="not a number"),
    pytest.param(lambda fields: fields + ["1.0"], "10 fields where the header has 9", id="extra field"),
    pytest.param(lambda fields: fields[:-1], "8 fields where the header has 9", id="missing field"),
])
def test_garbled_line_fails(tmp_path, capsys, change, message):
    write_folder(tmp_path)
    path = tmp_path / "slow_held.dat"
    lines = path.read_text().splitlines()
    lines[2] = " ".join(change(lines[2].split()))
    path.write_text("\n".join(lines) + "\n")
    status, captured = reread(tmp_path, capsys)
    assert status == 1
    assert captured.out == ""
    assert "slow_held.dat line 3: " in captured.err
    assert message in captured.err


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" time  xdut.c2p\n", "no column"),
    (" time  xdut.c2p  xdut.e2  xdut.colp  xdut.e3  vcc  outp  outn  vvcc#branch\n", "header but no data"),
])
def test_run_with_no_points_fails(tmp_path, capsys, text, message):
    write_folder(tmp_path)
    (tmp_path / "fast_held.dat").write_text(text)
    status, captured = reread(tmp_path, capsys)
    assert status == 1
    assert message in captured.err


@pytest.mark.parametrize("name", ["sweep_held", "live_track"])
def test_sweep_short_of_the_supply_fails(tmp_path, capsys, name):
    write_folder(tmp_path)
    write_run(tmp_path, name, [point(0.0, (0.0, 0.0)), point(VDD - 0.005)])
    status, captured = reread(tmp_path, capsys)
    assert status == 1
    assert f"{name}.dat: the run ends at VCC = 2.495 V, not at the supply of 2.5 V" in captured.err


def test_missing_net_fails(tmp_path, capsys):
    nets = write_folder(tmp_path)
    nets.write_text(NETS + "C1P E1\n")
    status, captured = reread(tmp_path, capsys)
    assert status == 1
    assert "no column xdut.c1p" in captured.err


# decks

def test_decks_drive_the_sizing_common_mode(tmp_path):
    texts = startup.decks(tmp_path / "header.spice", tmp_path / "netlist.spice", list(op.PORTS), startup.CELL,
                          VDD, startup.saved_vectors(PAIRS), sizing.VICM)
    assert sorted(texts) == sorted([*startup.RUNS, "live_track", "live_held", "reverse"])
    for name, text in texts.items():
        if name.endswith("track"):
            assert "\nEcm cm 0 vcc 0 0.62\n" in text, name
        else:
            assert f"\nVcm cm 0 dc {sizing.VICM!r}\n" in text, name
        assert "\nXdut cm cm outp outn vcc 0 miller_opamp\n" in text
        assert "\nsave xdut.c2p xdut.e2 xdut.colp xdut.e3 vcc outp outn vvcc#branch\n" in text
    for name in ("sweep_held", "live_track", "live_held"):
        assert "\ndc vvcc 0 2.5 0.01\n" in texts[name], name
    # Only the live sweeps pin the hold net
    assert [name for name, text in texts.items() if "\nVlive xdut.hold 0 dc 0\n" in text] == ["live_track", "live_held"]
    assert "\nVvcc vcc 0 pwl(0 0 1e-09 2.5)\n" in texts["fast_track"]


def test_sweep_lands_on_the_supply():
    for vdd in (2.375, 2.5, 2.625):
        step = startup.sweep_step(vdd)
        assert step <= startup.SWEEP_STEP_V
        assert vdd / step == pytest.approx(round(vdd / step), abs=1e-9)


# ngspice

def run_bench(tmp_path, netlist, options=(), path=None):
    """The startup command as sign-off runs it at typical, from the project's root."""
    corner = "typical"
    run = tmp_path / "startup"
    run.mkdir()
    (tmp_path / "header.spice").write_text(header(corner))
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(run), SIGNOFF_VDD=str(CORNERS[corner].vdd))
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "opamp.measure.startup", *options], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=900)


def test_ngspice_error_fails(tmp_path):
    result = run_bench(tmp_path, ROOT / "tests" / "cases" / "startup_nokit.spice")
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(r"^startup: ngspice failed .*unknown subckt.*reverse\.log$", result.stderr)


def test_netlist_without_the_hold_net_fails(tmp_path):
    result = run_bench(tmp_path, ROOT / "tests" / "cases" / "loop_nokit.spice")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "miller_opamp has no net HOLD to pin for the live point" in result.stderr


def test_hung_ngspice_times_out(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    # exec, so that the process killed at the time-out is the one holding the pipes
    (folder / "ngspice").write_text("#!/bin/sh\nexec sleep 60\n")
    (folder / "ngspice").chmod(0o755)
    result = run_bench(tmp_path, SCHEMATIC, ["--timeout", "1"], folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ngspice did not finish within 1 s" in result.stderr


# The amplifier

def test_end_of_slow_ramp_matches_op_bench(tmp_path):
    result = run_bench(tmp_path, SCHEMATIC)
    assert result.returncode == 0, result.stderr[-4000:]
    figures = printed_figures(result.stdout)

    ngspice(tmp_path / "op", bench("typical", "op.sp"))
    pairs = op.read_pairs(ROOT / "cells" / "opamp" / "miller_opamp.vce")
    vce, _, _ = op.worst_vce(op.read_vectors(tmp_path / "op" / "op.dat"), pairs)
    assert figures["vce_end_v"] == pytest.approx(vce, abs=1e-3)
    assert figures["settle_pct"] < 2
