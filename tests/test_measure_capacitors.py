import math

import pytest

from conftest import printed_figures, run_measure, spec_limit
from sg13layout.measure import MeasureError
from sg13layout.measure import capacitors


# ratio arithmetic

def test_a_larger():
    figures = capacitors.ratio_figures(1.02e-12, 1.0e-12)
    assert figures["ratio_deviation_pct"] == pytest.approx(2.0)
    assert figures["ratio_error_pct"] == pytest.approx(2.0)


def test_b_larger_keeps_sign_in_deviation_only():
    figures = capacitors.ratio_figures(1.0e-12, 1.02e-12)
    assert figures["ratio_deviation_pct"] == pytest.approx(100 * (1 / 1.02 - 1))
    assert figures["ratio_error_pct"] == pytest.approx(100 * (1 - 1 / 1.02))


def test_equal_capacitors():
    assert capacitors.ratio_figures(1.2e-12, 1.2e-12) == {"ratio_error_pct": 0.0, "ratio_deviation_pct": 0.0}


@pytest.mark.parametrize("deviation", [1.01, -1.01])
def test_just_past_ratio_spec_limit(deviation):
    figures = capacitors.ratio_figures(1.2e-12 * (1 + deviation / 100), 1.2e-12)
    assert figures["ratio_deviation_pct"] == pytest.approx(deviation)
    assert figures["ratio_error_pct"] == pytest.approx(1.01)
    assert figures["ratio_error_pct"] > spec_limit("capacitor_ratio")


def test_just_inside_ratio_spec_limit():
    figures = capacitors.ratio_figures(1.2e-12 * 0.9901, 1.2e-12)
    assert figures["ratio_error_pct"] == pytest.approx(0.99)
    assert figures["ratio_error_pct"] <= spec_limit("capacitor_ratio")


@pytest.mark.parametrize("deviation", [0.201, -0.201])
def test_deviation_just_past_sigma_limit_keeps_its_sign(deviation):
    figures = capacitors.ratio_figures(1.2e-12 * (1 + deviation / 100), 1.2e-12)
    assert figures["ratio_deviation_pct"] == pytest.approx(deviation)
    assert abs(figures["ratio_deviation_pct"]) > spec_limit("capacitor_mismatch_sigma")


@pytest.mark.parametrize("values", [(0.0, 1e-12), (1e-12, 0.0), (-1e-12, 1e-12), (1e-12, -1e-12)])
def test_refuses_capacitance_not_positive(values):
    with pytest.raises(MeasureError, match="not positive"):
        capacitors.ratio_figures(*values)


@pytest.mark.parametrize("values", [(math.nan, 1e-12), (1e-12, math.inf)])
def test_refuses_nan_or_infinite(values):
    with pytest.raises(MeasureError, match="capacitance"):
        capacitors.ratio_figures(*values)


# data file and post script

def test_reads_ngspice_output(tmp_path, capsys):
    data = tmp_path / "capacitors.dat"
    data.write_text(
        " frequency         ca                cb               \n"
        " 1.0000000000e+06  1.2338727500e-12  1.2340077500e-12 \n"
    )
    assert capacitors.main([str(data)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["ratio_deviation_pct"] == pytest.approx(-1.09398e-2, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(1.09398e-2, rel=1e-4)


def test_post_script(tmp_path):
    data = tmp_path / "capacitors.dat"
    data.write_text(" frequency ca cb\n 1e6 1.212e-12 1.2e-12\n")
    result = run_measure("sg13layout.measure.capacitors", data)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout) == pytest.approx({"ratio_error_pct": 1.0, "ratio_deviation_pct": 1.0})


def test_post_script_fails_on_missing_file(tmp_path):
    result = run_measure("sg13layout.measure.capacitors", tmp_path / "capacitors.dat")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize(
    "text, message",
    [
        (" frequency ca cb\n 1e6 1.2e-12 1.2e-12x\n", "not a number"),
        (" frequency ca cb\n 1e6 1.2e-12\n", "2 fields"),
        (" frequency ca cb\n 1e6 nan 1.2e-12\n", "NaN"),
        (" frequency ca cb\n 1e6 1.2e-12 0\n", "not positive"),
        (" frequency ca cb\n", "no data"),
        ("", "empty"),
        (" frequency ca\n 1e6 1.2e-12\n", "no column cb"),
        (" frequency ca cb\n 1e6 1.2e-12 1.2e-12\n 2e6 1.2e-12 1.2e-12\n", "2 frequency points"),
    ],
)
def test_fails_on_bad_data(tmp_path, capsys, text, message):
    data = tmp_path / "capacitors.dat"
    data.write_text(text)
    assert capacitors.main([str(data)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
