# The feedback path's length from a route report
import pytest

from conftest import SCHEMATIC
from opamp import sizing
from opamp.measure import feedback

REPORT = """net   class  length_um  resistance_ohm  bends  vias
COLP    8mA      40.00          10.000      2     4

legs' routed length on the shortest path, grid metal only
length COLP GM3_CA to RF_A1: 21.50 um
length COLN GM3_CB to RF_B1: 21.50 um
length FBP RF_A2 to GM1_BA: 4.00 um
length FBN RF_B2 to GM1_BB: 4.00 um
"""
SIDES = ["--p", "COLP:GM3_CA:RF_A1", "FBP:RF_A2:GM1_BA", "--n", "COLN:GM3_CB:RF_B1", "FBN:RF_B2:GM1_BB"]


def run(tmp_path, text, sides=SIDES, netlist=SCHEMATIC):
    path = tmp_path / "report.txt"
    path.write_text(text)
    return feedback.main(["--report", str(path), "--netlist", str(netlist), *sides])


def test_each_side_sums_its_legs_and_rf(tmp_path, capsys):
    assert run(tmp_path, REPORT) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    body = sizing.FEEDBACK.segments * sizing.FEEDBACK.l
    assert float(printed["feedback_routed_p_um"]) == pytest.approx(25.5)
    assert float(printed["rf_body_um"]) == pytest.approx(body)
    assert float(printed["feedback_p_um"]) == float(printed["feedback_n_um"]) == pytest.approx(25.5 + body)
    assert float(printed["length_um"]) == pytest.approx(25.5 + body)


def test_sides_a_step_apart_pass_and_past_it_fail(tmp_path):
    assert run(tmp_path, REPORT.replace("FBN RF_B2 to GM1_BB: 4.00", "FBN RF_B2 to GM1_BB: 4.005")) == 0
    assert run(tmp_path, REPORT.replace("FBN RF_B2 to GM1_BB: 4.00", "FBN RF_B2 to GM1_BB: 4.01")) == 1
    assert run(tmp_path, REPORT.replace("FBP RF_A2 to GM1_BA: 4.00", "FBP RF_A2 to GM1_BA: 4.01")) == 1


def test_a_leg_missing_from_the_report_fails(tmp_path, capsys):
    assert run(tmp_path, REPORT.replace("length FBN RF_B2 to GM1_BB: 4.00 um\n", "")) == 1
    assert "no length for FBN:RF_B2:GM1_BB" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["length FBP RF_A2 to GM1_BA: four um", "length FBP RF_A2 GM1_BA: 4.00 um",
                                  "length FBP RF_A2 to GM1_BA: nan um", "length FBP RF_A2 to GM1_BA: -1 um"])
def test_a_garbled_length_fails(tmp_path, line):
    assert run(tmp_path, REPORT.replace("length FBP RF_A2 to GM1_BA: 4.00 um", line)) == 1


def test_a_missing_report_fails(tmp_path):
    assert feedback.main(["--report", str(tmp_path / "none.txt"), "--netlist", str(SCHEMATIC), *SIDES]) == 1


def test_a_branch_name_reads_as_its_circuit_net(tmp_path):
    sides = ["--p", "COLP.out:GM3_CA:RF_A1", "FBP:RF_A2:GM1_BA", "--n", "COLN.out:GM3_CB:RF_B1", "FBN:RF_B2:GM1_BB"]
    report = REPORT.replace("length COLP ", "length COLP.out ").replace("length COLN ", "length COLN.out ")
    assert run(tmp_path, report, sides) == 0


def test_a_netlist_without_the_legs_nets_fails(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(SCHEMATIC.read_text().replace(" FBP ", " FBQ "))
    assert run(tmp_path, REPORT, netlist=other) == 1
    assert "has no net FBP" in capsys.readouterr().err


def test_a_netlist_without_the_cell_or_none_at_all_fails(tmp_path, monkeypatch):
    other = tmp_path / "other.spice"
    other.write_text(SCHEMATIC.read_text().replace(".subckt miller_opamp ", ".subckt other "))
    assert run(tmp_path, REPORT, netlist=other) == 1
    assert run(tmp_path, REPORT, netlist=tmp_path / "none.spice") == 1
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    path = tmp_path / "report.txt"
    path.write_text(REPORT)
    assert feedback.main(["--report", str(path), *SIDES]) == 1


def test_a_leg_not_net_pin_pin_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, REPORT, ["--p", "COLP:GM3_CA", "--n", "COLN:GM3_CB:RF_B1"])
