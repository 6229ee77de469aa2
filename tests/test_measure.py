import math

import pytest

from conftest import printed_figures, run_measure, spec_limit
from sg13layout.measure import MeasureError, read_table
from sg13layout.measure import mirror, pair

THERMAL_VOLTAGE = 0.025852


def write_table(path, columns):
    """Write columns the way ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    lines = ["".join(f" {name:<17}" for name in names)]
    for values in zip(*columns.values()):
        lines.append("".join(f"{value: .10e} " for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


# mirror arithmetic

def test_mirror_output_high():
    figures = mirror.ratio_figures(0.5e-3, 2.05e-3, 4)
    assert figures["ratio_deviation_pct"] == pytest.approx(2.5)
    assert figures["ratio_error_pct"] == pytest.approx(2.5)
    assert figures["ratio_error_pct"] > spec_limit("mirror_ratio")


def test_mirror_output_low_keeps_sign_in_deviation_only():
    figures = mirror.ratio_figures(0.5e-3, 1.98e-3, 4)
    assert figures["ratio_deviation_pct"] == pytest.approx(-1.0)
    assert figures["ratio_error_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("deviation", [2.01, -2.01])
def test_mirror_just_past_limit(deviation):
    figures = mirror.ratio_figures(0.5e-3, 2e-3 * (1 + deviation / 100), 4)
    assert figures["ratio_deviation_pct"] == pytest.approx(deviation)
    assert figures["ratio_error_pct"] == pytest.approx(2.01)
    assert figures["ratio_error_pct"] > spec_limit("mirror_ratio")


def test_mirror_just_inside_limit():
    figures = mirror.ratio_figures(0.5e-3, 2e-3 * 0.9801, 4)
    assert figures["ratio_error_pct"] == pytest.approx(1.99)
    assert figures["ratio_error_pct"] <= spec_limit("mirror_ratio")


def test_mirror_ratio_other_than_four():
    figures = mirror.ratio_figures(1e-3, 0.99e-3, 1)
    assert figures["ratio_deviation_pct"] == pytest.approx(-1.0)


@pytest.mark.parametrize("input_current", [0.0, -0.5e-3])
def test_mirror_refuses_input_current_not_positive(input_current):
    with pytest.raises(MeasureError, match="input current"):
        mirror.ratio_figures(input_current, 2e-3, 4)


@pytest.mark.parametrize("ratio", [0.0, -4.0, math.nan])
def test_mirror_refuses_bad_ratio(ratio):
    with pytest.raises(MeasureError, match="ratio"):
        mirror.ratio_figures(0.5e-3, 2e-3, ratio)


def test_mirror_refuses_nan_current():
    with pytest.raises(MeasureError, match="output current"):
        mirror.ratio_figures(0.5e-3, math.nan, 4)


# mirror data file

def test_mirror_reads_ngspice_output(tmp_path, capsys):
    data = tmp_path / "mirror.dat"
    data.write_text(
        " vdd               iin               iout             \n"
        " 2.5000000000e+00  5.0000000000e-04  1.9999990467e-03 \n"
    )
    assert mirror.main(["--ratio", "4", str(data)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["ratio_deviation_pct"] == pytest.approx(-4.7665e-5, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(4.7665e-5, rel=1e-4)


def test_mirror_as_post_script(tmp_path):
    data = write_table(tmp_path / "mirror.dat", {"vdd": [2.5], "iin": [0.5e-3], "iout": [2.05e-3]})
    result = run_measure("sg13layout.measure.mirror", "--ratio", 4, data)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout) == pytest.approx({"ratio_error_pct": 2.5, "ratio_deviation_pct": 2.5})


def test_mirror_post_script_fails_on_missing_file(tmp_path):
    result = run_measure("sg13layout.measure.mirror", "--ratio", 4, tmp_path / "mirror.dat")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize(
    "text, message",
    [
        (" vdd iin iout\n 2.5 5e-4 2.0e-3x\n", "not a number"),
        (" vdd iin iout\n 2.5 5e-4\n", "2 fields"),
        (" vdd iin iout\n 2.5 5e-4 nan\n", "NaN"),
        (" vdd iin iout\n 2.5 -nan 2e-3\n", "NaN"),
        (" vdd iin iout\n 2.5 5e-4 inf\n", "infinite"),
        (" vdd iin iout\n 2.5 0 2e-3\n", "not positive"),
        (" vdd iin iout\n", "no data"),
        ("", "empty"),
        (" vdd iin\n 2.5 5e-4\n", "no column iout"),
        (" vdd iin iout\n 2.5 5e-4 2e-3\n 2.5 5e-4 2e-3\n", "2 operating points"),
    ],
)
def test_mirror_fails_on_bad_data(tmp_path, capsys, text, message):
    data = tmp_path / "mirror.dat"
    data.write_text(text)
    assert mirror.main(["--ratio", "4", str(data)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# pair crossing

def test_crossing_in_rising_sweep():
    assert pair.zero_crossing([0.0, 1e-3, 2e-3], [-3e-6, -1e-6, 3e-6]) == pytest.approx(1.25e-3)


def test_crossing_in_falling_sweep():
    assert pair.zero_crossing([0.0, 1e-3, 2e-3], [3e-6, 1e-6, -3e-6]) == pytest.approx(1.25e-3)


def test_crossing_with_descending_steps():
    assert pair.zero_crossing([2e-3, 1e-3, 0.0], [3e-6, -1e-6, -3e-6]) == pytest.approx(1.25e-3)


def test_crossing_on_a_sweep_point():
    assert pair.zero_crossing([-1e-3, 0.0, 1e-3], [-1e-6, 0.0, 1e-6]) == 0.0


@pytest.mark.parametrize(
    "values",
    [[1e-6, 2e-6, 3e-6], [-3e-6, -2e-6, -1e-6]],
)
def test_no_crossing_fails(values):
    with pytest.raises(MeasureError, match="no crossing"):
        pair.zero_crossing([0.0, 1e-3, 2e-3], values)


@pytest.mark.parametrize(
    "values",
    [[-1e-6, 1e-6, -1e-6], [0.0, 1e-6, 0.0], [-1e-6, 0.0, 0.0]],
)
def test_two_crossings_fail(values):
    with pytest.raises(MeasureError, match="2 crossings"):
        pair.zero_crossing([0.0, 1e-3, 2e-3], values)


@pytest.mark.parametrize("sweep", [[0.0, 1e-3, 1e-3], [0.0, 2e-3, 1e-3]])
def test_sweep_not_monotonic_fails(sweep):
    with pytest.raises(MeasureError, match="strictly"):
        pair.zero_crossing(sweep, [-1e-6, 1e-6, 2e-6])


def test_crossing_refuses_nan():
    with pytest.raises(MeasureError, match="NaN"):
        pair.zero_crossing([0.0, 1e-3, 2e-3], [-1e-6, math.nan, 1e-6])


# pair offset sign

def ideal_pair(saturation_current_a, saturation_current_b, step=0.25e-3, span=20e-3):
    count = round(2 * span / step)
    sweep = [-span + index * step for index in range(count + 1)]
    side_a = [saturation_current_a * math.exp((1.25 + v / 2 - 0.45) / THERMAL_VOLTAGE) for v in sweep]
    side_b = [saturation_current_b * math.exp((1.25 - v / 2 - 0.45) / THERMAL_VOLTAGE) for v in sweep]
    return sweep, side_a, side_b


@pytest.mark.parametrize("weaker", ["A", "B"])
def test_offset_positive_when_side_a_needs_more_base_voltage(weaker):
    strong, weak = 1.1e-17, 1e-17
    currents = (weak, strong) if weaker == "A" else (strong, weak)
    expected = 1000 * THERMAL_VOLTAGE * math.log(1.1)
    offset = pair.offset_mv(*ideal_pair(*currents))
    assert offset == pytest.approx(expected if weaker == "A" else -expected, abs=1e-3)


@pytest.mark.parametrize("offset", [3.01, -3.01, 2.99, -2.99])
def test_offset_either_side_of_the_sigma_bar(offset):
    # Side A's saturation current is exp(-offset / VT) of side B's, so A needs offset more base voltage
    weak = 1e-17 * math.exp(-offset / 1000 / THERMAL_VOLTAGE)
    measured = pair.offset_mv(*ideal_pair(weak, 1e-17))
    assert measured == pytest.approx(offset, abs=1e-3)
    assert (abs(measured) > spec_limit("pair_offset_sigma")) is (abs(offset) > 3)


def test_offset_refuses_collector_current_not_positive():
    with pytest.raises(MeasureError, match="side B"):
        pair.offset_mv([-1e-3, 1e-3], [0.9e-3, 1.1e-3], [1.1e-3, 0.0])


# pair data file

def test_pair_as_post_script(tmp_path):
    sweep, side_a, side_b = ideal_pair(1e-17, 1.1e-17)
    data = write_table(tmp_path / "pair.dat", {"v-sweep": sweep, "vdiff": sweep, "ica": side_a, "icb": side_b})
    result = run_measure("sg13layout.measure.pair", data)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures == pytest.approx({"offset_mv": 1000 * THERMAL_VOLTAGE * math.log(1.1)}, abs=1e-3)


def test_pair_post_script_fails_on_missing_file(tmp_path):
    result = run_measure("sg13layout.measure.pair", tmp_path / "pair.dat")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize(
    "row, message",
    [
        (" 1.0e-3 1.0e-3 1.05e-3 0.95e-3 garbage\n", "5 fields"),
        (" 1.0e-3 1.0e-3 1.05e-3 0.95e-3,\n", "not a number"),
        (" 1.0e-3 1.0e-3 nan 0.95e-3\n", "NaN"),
    ],
)
def test_pair_fails_on_bad_data(tmp_path, capsys, row, message):
    data = tmp_path / "pair.dat"
    data.write_text(
        " v-sweep vdiff ica icb\n"
        " -1.0e-3 -1.0e-3 0.95e-3 1.05e-3\n"
        + row
    )
    assert pair.main([str(data)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_read_table_refuses_repeated_column(tmp_path):
    data = tmp_path / "pair.dat"
    data.write_text(" vdiff ica ica\n 0 1e-3 1e-3\n")
    with pytest.raises(MeasureError, match="repeated"):
        read_table(data, ["vdiff", "ica"])
