# Tests of the resistors bench's arithmetic and its post script
import math

import pytest

from conftest import printed_figures, run_measure, spec_limit
from sg13layout.measure import MeasureError
from sg13layout.measure import resistors

VOLTAGE = 0.1
HEADER = " vdd               va                ia                vb                ib               \n"


def figures_for(resistance_a, resistance_b, ratio=1.0):
    return resistors.ratio_figures(VOLTAGE, VOLTAGE / resistance_a, VOLTAGE, VOLTAGE / resistance_b, ratio)


def data_file(path, *rows):
    lines = [HEADER] + ["".join(f" {value: .10e}" for value in row) + " \n" for row in rows]
    path.write_text("".join(lines))
    return path


# arithmetic

def test_equal_resistors_read_zero():
    assert figures_for(6326.4, 6326.4) == {"ratio_error_pct": 0.0, "ratio_deviation_pct": 0.0}


@pytest.mark.parametrize("higher, sign", [("A", 1), ("B", -1)])
def test_unequal_resistors_in_both_orders(higher, sign):
    pair = (6345.0, 6326.0) if higher == "A" else (6326.0, 6345.0)
    figures = figures_for(*pair)
    expected = 100 * (pair[0] / pair[1] - 1)
    assert figures["ratio_deviation_pct"] == pytest.approx(expected)
    assert math.copysign(1, figures["ratio_deviation_pct"]) == sign
    assert figures["ratio_error_pct"] == pytest.approx(abs(expected))


@pytest.mark.parametrize("deviation", [0.501, -0.501])
def test_just_past_the_ratio_limit(deviation):
    figures = figures_for(1000.0 * (1 + deviation / 100), 1000.0)
    assert figures["ratio_deviation_pct"] == pytest.approx(deviation)
    assert figures["ratio_error_pct"] > spec_limit("resistor_ratio")


@pytest.mark.parametrize("deviation", [0.499, -0.499])
def test_just_inside_the_ratio_limit(deviation):
    figures = figures_for(1000.0 * (1 + deviation / 100), 1000.0)
    assert figures["ratio_error_pct"] <= spec_limit("resistor_ratio")


@pytest.mark.parametrize("deviation", [0.201, -0.201])
def test_deviation_keeps_its_sign_past_the_sigma_bar(deviation):
    figures = figures_for(1000.0 * (1 + deviation / 100), 1000.0)
    assert figures["ratio_deviation_pct"] == pytest.approx(deviation)
    assert abs(figures["ratio_deviation_pct"]) > spec_limit("resistor_mismatch_sigma")


def test_ratio_other_than_one():
    figures = figures_for(2002.0, 1000.0, ratio=2.0)
    assert figures["ratio_deviation_pct"] == pytest.approx(0.1)


def test_different_voltages_on_the_two_sides():
    figures = resistors.ratio_figures(0.1, 1e-5, 0.2, 2e-5, 1.0)
    assert figures["ratio_deviation_pct"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("values, words", [
    ((0.1, 0.0, 0.1, 1e-5), "resistor A current is 0"),
    ((0.1, 1e-5, 0.1, -1e-5), "resistor B current is -1e-05"),
    ((-0.1, 1e-5, 0.1, 1e-5), "resistor A voltage is -0.1"),
    ((0.1, 1e-5, 0.0, 1e-5), "resistor B voltage is 0"),
    ((0.1, math.nan, 0.1, 1e-5), "resistor A current is nan"),
    ((0.1, 1e-5, math.inf, 1e-5), "resistor B voltage is inf"),
])
def test_refuses_readings_that_give_no_resistance(values, words):
    with pytest.raises(MeasureError, match=words):
        resistors.ratio_figures(*values, 1.0)


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan, math.inf])
def test_refuses_bad_expected_ratio(ratio):
    with pytest.raises(MeasureError, match="expected ratio"):
        figures_for(1000.0, 1000.0, ratio)


# data file

def test_reads_ngspice_output(tmp_path, capsys):
    data = data_file(tmp_path / "resistors.dat", (2.5, 0.1, 1.5733586956e-05, 0.1, 1.5740344935e-05))
    assert resistors.main(["--ratio", "1", str(data)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["ratio_deviation_pct"] == pytest.approx(0.0429526, rel=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx(0.0429526, rel=1e-5)


def test_as_post_script(tmp_path):
    data = data_file(tmp_path / "resistors.dat", (2.5, 0.1, 0.1 / 1005.01, 0.1, 0.1 / 1000.0))
    result = run_measure("sg13layout.measure.resistors", "--ratio", 1, data)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout) == pytest.approx({"ratio_error_pct": 0.501, "ratio_deviation_pct": 0.501})


def test_post_script_fails_on_missing_file(tmp_path):
    result = run_measure("sg13layout.measure.resistors", "--ratio", 1, tmp_path / "resistors.dat")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_post_script_fails_without_a_ratio(tmp_path):
    data = data_file(tmp_path / "resistors.dat", (2.5, 0.1, 1e-5, 0.1, 1e-5))
    result = run_measure("sg13layout.measure.resistors", data)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("text, message", [
    (" vdd va ia vb ib\n 2.5 0.1 1e-5 0.1 1e-5x\n", "not a number"),
    (" vdd va ia vb ib\n 2.5 0.1 1e-5 0.1\n", "4 fields"),
    (" vdd va ia vb ib\n 2.5 0.1 nan 0.1 1e-5\n", "NaN"),
    (" vdd va ia vb ib\n 2.5 0.1 1e-5 0.1 0\n", "not positive"),
    (" vdd va ia vb ib\n", "no data"),
    ("", "empty"),
    (" vdd va ia vb\n 2.5 0.1 1e-5 0.1\n", "no column ib"),
    (" vdd va ia vb ib\n 2.5 0.1 1e-5 0.1 1e-5\n 2.5 0.1 1e-5 0.1 1e-5\n", "2 operating points"),
])
def test_fails_on_bad_data(tmp_path, capsys, text, message):
    data = tmp_path / "resistors.dat"
    data.write_text(text)
    assert resistors.main(["--ratio", "1", str(data)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
