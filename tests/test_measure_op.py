# Tests of the op bench's largest-VCE post script
import tomllib

import pytest

from conftest import ROOT, printed_figures, run_measure
from opamp.measure import op

# Node voltages of a typical-corner run of the op bench
TYPICAL = {
    "vcc": 2.5, "cm": 1.55, "idd_ma": 20.654911771, "outn": 1.5390837666, "outp": 1.5390837666, "xdut.b3n": 1.387700249,
    "xdut.b3p": 1.387700249, "xdut.c1n": 1.8133050312, "xdut.c1p": 1.8133050312, "xdut.c2n": 2.2324497111,
    "xdut.c2p": 2.2324497111, "xdut.coln": 1.5390837666, "xdut.colp": 1.5390837666, "xdut.e1": 0.72382792399,
    "xdut.e2": 0.99631185, "xdut.e3": 0.53380014354, "xdut.deltac": 1.160668148, "xdut.deltae": 0.091544153603,
    "xdut.middle": 0.79371303641, "xdut.pgate": 1.6177711479, "xdut.stack": 1.5874376267,
    "xdut.vbee": 0.80357192494, "xdut.sense_middle": 1.7302773408, "xdut.sense": 0.96055468234,
}
TYPICAL_VCE = 2.2324497111 - 0.99631185

NETS = "* collector emitter, one npn13G2 a line\nGND GND\nC1P E1\nC2P E2\nVCC B3P\nCOLP E3\nGND GND\n"


def locked_limit(name):
    """The max of one row of the amplifier's locked specification."""
    rows = tomllib.loads((ROOT / "signoff" / "miller_opamp.limits.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == name]
    return row["max"]


def write_op(path, vectors):
    """Write one operating point as wrdata does with wr_singlescale and wr_vecnames.

    An op plot has no scale of its own, so ngspice writes its first vector, v(vcc), as the scale
    column and again among the named vectors.
    """
    columns = [("vcc", vectors["vcc"]), *vectors.items()]
    header = "".join(f" {name:<17}" for name, _ in columns)
    row = "".join(f"{value: .10e} " for _, value in columns)
    path.write_text(f"{header}\n{row}\n")
    return path


def write_nets(path, text=NETS):
    path.write_text(text)
    return path


def run_files(tmp_path, capsys, vectors, nets=NETS):
    data = write_op(tmp_path / "op.dat", vectors)
    listing = write_nets(tmp_path / "miller_opamp.vce", nets)
    status = op.main([str(data), "--nets", str(listing)])
    return status, capsys.readouterr()


# worst device

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_picks_the_largest_vce_in_either_order(order):
    vectors = {"vcc": 2.5, "xdut.c1p": 1.80, "xdut.e1": 0.74, "xdut.c2p": 2.23, "xdut.e2": 0.98,
               "xdut.colp": 1.64, "xdut.e3": 0.53}
    pairs = [("C2P", "E2"), ("C1P", "E1"), ("COLP", "E3")]
    if order == "worst last":
        pairs.reverse()
    vce, collector, emitter = op.worst_vce(vectors, pairs)
    assert vce == pytest.approx(1.25)
    assert (collector, emitter) == ("C2P", "E2")


def test_reads_a_typical_operating_point(tmp_path, capsys):
    status, captured = run_files(tmp_path, capsys, TYPICAL)
    assert status == 0, captured.err
    assert printed_figures(captured.out) == pytest.approx({"vce_max_v": TYPICAL_VCE}, rel=1e-5)


def test_reads_the_committed_net_list(tmp_path, capsys):
    data = write_op(tmp_path / "op.dat", TYPICAL)
    assert op.main([str(data), "--nets", str(ROOT / "cells" / "opamp" / "miller_opamp.vce")]) == 0
    assert printed_figures(capsys.readouterr().out) == pytest.approx({"vce_max_v": TYPICAL_VCE}, rel=1e-5)


# limit

def test_just_past_the_vce_limit(tmp_path, capsys):
    limit = locked_limit("vce")
    vectors = dict(TYPICAL, **{"xdut.c2p": 1.0 + limit + 0.001, "xdut.e2": 1.0})
    status, captured = run_files(tmp_path, capsys, vectors)
    assert status == 0, captured.err
    assert printed_figures(captured.out)["vce_max_v"] > limit


def test_just_inside_the_vce_limit(tmp_path, capsys):
    limit = locked_limit("vce")
    vectors = dict(TYPICAL, **{"xdut.c2p": 1.0 + limit - 0.001, "xdut.e2": 1.0})
    status, captured = run_files(tmp_path, capsys, vectors)
    assert status == 0, captured.err
    vce = printed_figures(captured.out)["vce_max_v"]
    assert vce <= limit
    assert vce == pytest.approx(limit - 0.001)


# net names

def test_gnd_reads_zero_without_a_vector():
    vectors = {"vcc": 2.5, "xdut.colp": 1.2}
    assert op.voltage(vectors, "GND") == 0.0
    vce, collector, emitter = op.worst_vce(vectors, [("GND", "GND"), ("COLP", "GND")])
    assert vce == pytest.approx(1.2)
    assert (collector, emitter) == ("COLP", "GND")


@pytest.mark.parametrize("port, vector", [("VCC", "vcc"), ("OUTP", "outp")])
def test_port_reads_the_top_level_vector(port, vector):
    # The inner copy differs so that the test sees which one was read
    vectors = {vector: 2.4, f"xdut.{vector}": 9.0}
    assert op.voltage(vectors, port) == 2.4


def test_inner_net_reads_the_instance_vector():
    vectors = {"c2p": 9.0, "xdut.c2p": 2.2}
    assert op.voltage(vectors, "C2P") == 2.2


def test_missing_net_fails_naming_it(tmp_path, capsys):
    vectors = {name: value for name, value in TYPICAL.items() if name != "xdut.e3"}
    status, captured = run_files(tmp_path, capsys, vectors)
    assert status == 1
    assert captured.out == ""
    assert "E3" in captured.err
    assert "xdut.e3" in captured.err


# bad op.dat

@pytest.mark.parametrize("text, message", [
    (" vcc               vcc               xdut.colp\n 2.5 2.5 1.6x\n", "not a number"),
    (" vcc               vcc               xdut.colp\n 2.5 2.5 nan\n", "is nan"),
    ("", "0 data rows"),
    (" vcc               vcc               xdut.colp\n", "0 data rows"),
    (" vcc               vcc               xdut.colp\n 2.5 2.5 1.6\n 2.5 2.5 1.6\n", "2 data rows"),
    (" vcc               vcc               xdut.colp\n 2.5 2.5\n", "1 values for 2 names"),
    (" vcc               vcc               xdut.colp\n 2.5 2.5 1.6 0.5\n", "3 values for 2 names"),
    (" vcc               vcc               vcc\n 2.5 2.5 2.5\n", "written twice"),
])
def test_fails_on_bad_data(tmp_path, capsys, text, message):
    data = tmp_path / "op.dat"
    data.write_text(text)
    listing = write_nets(tmp_path / "miller_opamp.vce", "VCC COLP\n")
    assert op.main([str(data), "--nets", str(listing)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# bad net list

@pytest.mark.parametrize("text, message", [
    ("C2P E2\nCOLP E3 GND\n", "line 2: expected a collector and an emitter"),
    ("C2P\n", "line 1: expected a collector and an emitter"),
    ("", "lists no npn13G2"),
    ("* collector emitter, one npn13G2 a line\n\n", "lists no npn13G2"),
])
def test_fails_on_bad_net_list(tmp_path, capsys, text, message):
    status, captured = run_files(tmp_path, capsys, TYPICAL, text)
    assert status == 1
    assert captured.out == ""
    assert message in captured.err


def test_fails_on_missing_net_list(tmp_path, capsys):
    data = write_op(tmp_path / "op.dat", TYPICAL)
    assert op.main([str(data), "--nets", str(tmp_path / "miller_opamp.vce")]) == 1
    assert "cannot read" in capsys.readouterr().err


# command line

def test_as_post_script(tmp_path):
    data = write_op(tmp_path / "op.dat", TYPICAL)
    listing = write_nets(tmp_path / "miller_opamp.vce")
    result = run_measure("opamp.measure.op", data, "--nets", listing)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout) == pytest.approx({"vce_max_v": TYPICAL_VCE}, rel=1e-5)


def test_post_script_fails_on_missing_file(tmp_path):
    listing = write_nets(tmp_path / "miller_opamp.vce")
    result = run_measure("opamp.measure.op", tmp_path / "op.dat", "--nets", listing)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr
