# Tests of the sparam bench and its post script
import math
import re
import tomllib

import pytest

from conftest import ROOT, bench, finish_ngspice, printed_figures, run_measure, start_ngspice
from opamp import sizing
from opamp.measure import sparam

BENCH = ROOT / "benches" / "sparam.sp"
STANDIN = ROOT / "tests" / "cases" / "sparam_standin.spice"
MODULE = "opamp.measure.sparam"

# Element values of the stand-in, per half
STANDIN_SHUNT_IN, STANDIN_SERIES, STANDIN_GM = 75.0, 300.0, 0.1
STANDIN_SHUNT_OUT, STANDIN_FARADS = 40.0, 1e-12

# A sweep that holds both ends of the band and 20 MHz
FREQUENCIES = [10e6, 20e6, 200e6, 2e9, 20e9]
# Incident waves of the two runs for a 1 V source behind 100 ohm
DRIVE = 1 / (2 * math.sqrt(sparam.REFERENCE_OHMS))


def rollett_limit():
    rows = tomllib.loads((ROOT / "signoff" / "miller_opamp.limits.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "rollett_k"]
    return row["min"]


def port_quantities(matrix, incident):
    """Voltage and current into each port for incident waves (a1, a2) on a two-port of S (s11, s12, s21, s22)."""
    s11, s12, s21, s22 = matrix
    a1, a2 = incident
    b1, b2 = s11 * a1 + s12 * a2, s21 * a1 + s22 * a2
    root = math.sqrt(sparam.REFERENCE_OHMS)
    return {"v1": root * (a1 + b1), "i1": (a1 - b1) / root, "v2": root * (a2 + b2), "i2": (a2 - b2) / root}


def write_sweep(path, frequencies, matrices, drives=((DRIVE, 0), (0, DRIVE))):
    """A sweep as the bench's wrdata writes it, one S matrix a frequency."""
    lines = [" frequency" + "".join(f" {name:<19}" for name in sparam.column_names())]
    for frequency, matrix in zip(frequencies, matrices):
        fields = [frequency]
        for incident in drives:
            quantities = port_quantities(matrix, incident)
            for quantity in sparam.QUANTITIES:
                fields += [quantities[quantity].real, quantities[quantity].imag]
        lines.append("".join(f" {value: .12e}" for value in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(path, matrix, frequencies=FREQUENCIES):
    return write_sweep(path, frequencies, [matrix] * len(frequencies))


def measured(path):
    result = run_measure(MODULE, path)
    assert result.returncode == 0, result.stderr
    return printed_figures(result.stdout)


def refused(path, message):
    result = run_measure(MODULE, path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


def matrix_for(rollett):
    """S11 = S22 = 0.5, S21 = 1 and a real S12 that gives this K, from p^2 - (0.5 + 2 K) p + 0.5625 = 0."""
    middle = 0.5 + 2 * rollett
    transfer = (middle - math.sqrt(middle ** 2 - 4 * 0.5625)) / 2
    return (0.5, transfer, 1.0, 0.5)


def agrees(rollett, mu, delta):
    """mu > 1 exactly when K > 1 and |Delta| < 1."""
    return (mu > 1) == (rollett > 1 and delta < 1)


# Hand-computed two-ports

# S11 = S22 = 0, S12 = 0.1, S21 = 2: Delta = -0.2, K = 1.04 / 0.4 = 2.6, mu = 1 / 0.2 = 5
STABLE = (0, 0.1, 2, 0)
# S11 = S22 = 0.5, S12 = 0.5, S21 = 2: Delta = -0.75, K = 1.0625 / 2 = 0.53125, mu = 0.75 / 1.875 = 0.4
UNSTABLE = (0.5, 0.5, 2, 0.5)
# S11 = 0.6j, S22 = 0.3, S12 = 0.2, S21 = 1.5: Delta = -0.3 + 0.18j, K = 0.6724 / 0.6,
# mu = 0.64 / (|0.192 - 0.18j| + 0.3); without the conjugate of S11 mu would read 0.858
COMPLEX = (0.6j, 0.2, 1.5, 0.3)
HAND = {
    "stable": (STABLE, 2.6, 5.0, 0.2),
    "unstable": (UNSTABLE, 0.53125, 0.4, 0.75),
    "complex": (COMPLEX, 0.6724 / 0.6, 0.64 / (math.hypot(0.192, 0.18) + 0.3), math.hypot(0.3, 0.18)),
}


@pytest.mark.parametrize("case", HAND)
def test_stability_by_hand(case):
    matrix, rollett, mu, delta = HAND[case]
    assert sparam.stability(*map(complex, matrix)) == pytest.approx((rollett, mu, delta), rel=1e-12)
    assert agrees(rollett, mu, delta)


@pytest.mark.parametrize("case", HAND)
def test_post_script_by_hand(tmp_path, case):
    matrix, rollett, mu, _ = HAND[case]
    figures = measured(flat(tmp_path / "sparam.dat", matrix))
    assert figures == pytest.approx({"k_min": rollett, "k_min_at_ghz": 0.01, "mu_min": mu, "mu_min_at_ghz": 0.01,
                                     "s21_20mhz_db": 20 * math.log10(abs(matrix[2]))}, rel=1e-5)


@pytest.mark.parametrize("rollett", [0.999, 1.001])
def test_just_past_the_limit_each_side(tmp_path, rollett):
    figures = measured(flat(tmp_path / "sparam.dat", matrix_for(rollett)))
    assert figures["k_min"] == pytest.approx(rollett, abs=1e-6)
    assert (figures["k_min"] >= rollett_limit()) == (rollett > 1)
    assert (figures["mu_min"] > 1) == (rollett > 1)


@pytest.mark.parametrize("order", ["least first", "least last"])
def test_least_in_either_order(tmp_path, order):
    values = [1.2, 1.5, 2.0, 2.5, 3.0]
    if order == "least last":
        values.reverse()
    figures = measured(write_sweep(tmp_path / "sparam.dat", FREQUENCIES, [matrix_for(value) for value in values]))
    where = FREQUENCIES[values.index(1.2)] / 1e9
    assert figures["k_min"] == pytest.approx(1.2, abs=1e-6)
    assert figures["k_min_at_ghz"] == pytest.approx(where)
    assert figures["mu_min_at_ghz"] == pytest.approx(where)


def test_points_outside_the_band_are_not_judged(tmp_path):
    frequencies = [5e6, *FREQUENCIES, 25e9]
    matrices = [UNSTABLE, *[STABLE] * len(FREQUENCIES), UNSTABLE]
    figures = measured(write_sweep(tmp_path / "sparam.dat", frequencies, matrices))
    assert figures["k_min"] == pytest.approx(2.6, rel=1e-5)


def test_incident_waves_of_any_two_independent_runs(tmp_path):
    drives = ((DRIVE, 0.3 * DRIVE), (-0.2j * DRIVE, DRIVE))
    figures = measured(write_sweep(tmp_path / "sparam.dat", FREQUENCIES, [COMPLEX] * len(FREQUENCIES), drives))
    _, rollett, mu, _ = HAND["complex"]
    assert figures["k_min"] == pytest.approx(rollett, rel=1e-5)
    assert figures["mu_min"] == pytest.approx(mu, rel=1e-5)


# Refused inputs

def test_missing_file_fails(tmp_path):
    refused(tmp_path / "sparam.dat", "cannot read")


def test_garbled_line_fails(tmp_path):
    path = flat(tmp_path / "sparam.dat", STABLE)
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(path, "line 3: not a number")


def test_short_line_fails(tmp_path):
    path = flat(tmp_path / "sparam.dat", STABLE)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    refused(path, "line 4: 16 fields where the header has 17")


def test_nan_fails(tmp_path):
    path = flat(tmp_path / "sparam.dat", STABLE)
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[5] = "nan"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    refused(path, "NaN or infinite")


def test_sweep_short_of_20_ghz_fails(tmp_path):
    refused(flat(tmp_path / "sparam.dat", STABLE, [*FREQUENCIES[:-1], 19.9e9]), "short of 20 GHz")


def test_sweep_starting_above_10_mhz_fails(tmp_path):
    refused(flat(tmp_path / "sparam.dat", STABLE, [10.1e6, *FREQUENCIES[1:]]), "starts at 10.1 MHz")


def test_no_point_at_20_mhz_fails(tmp_path):
    refused(flat(tmp_path / "sparam.dat", STABLE, [10e6, 21e6, *FREQUENCIES[2:]]), "no point at 20 MHz")


def test_falling_frequency_fails(tmp_path):
    refused(flat(tmp_path / "sparam.dat", STABLE, [10e6, 20e6, 2e9, 200e6, 20e9]), "does not rise")


def test_unilateral_two_port_fails(tmp_path):
    refused(flat(tmp_path / "sparam.dat", (0.1, 0, 2, 0.1)), "K is inf")


def test_runs_of_one_drive_fail(tmp_path):
    path = write_sweep(tmp_path / "sparam.dat", FREQUENCIES, [STABLE] * len(FREQUENCIES),
                       ((DRIVE, 0), (2 * DRIVE, 0)))
    refused(path, "same incident waves")


# Port algebra on the stand-in

def inverse(matrix):
    (first, second), (third, fourth) = matrix
    determinant = first * fourth - second * third
    return ((fourth / determinant, -second / determinant), (-third / determinant, first / determinant))


def product(left, right):
    return tuple(tuple(sum(left[row][inner] * right[inner][column] for inner in range(2)) for column in range(2))
                 for row in range(2))


def standin_matrix(frequency):
    """S of the stand-in's half circuit against 50 ohm, which is the differential S against 100 ohm."""
    series = 1 / STANDIN_SERIES
    admittance = ((1 / STANDIN_SHUNT_IN + series, -series),
                  (STANDIN_GM - series, series + 1 / STANDIN_SHUNT_OUT + 2j * math.pi * frequency * STANDIN_FARADS))
    scaled = [[sparam.REFERENCE_OHMS / 2 * value for value in row] for row in admittance]
    # S = (1 - z Y)(1 + z Y)^-1
    minus = [[(row == column) - scaled[row][column] for column in range(2)] for row in range(2)]
    plus = [[(row == column) + scaled[row][column] for column in range(2)] for row in range(2)]
    (s11, s12), (s21, s22) = product(minus, inverse(plus))
    return s11, s12, s21, s22


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    """The bench deck as sign-off runs it, its title, header and cells, then every line after the title."""
    folder = tmp_path_factory.mktemp("sparam_standin")
    title, *body = BENCH.read_text().splitlines()
    finish_ngspice(start_ngspice(folder, "\n".join([title, ".param vdd=2.5", f".include {STANDIN}", *body]) + "\n"),
                   timeout=60)
    return folder / "sparam.dat"


def test_standin_s_parameters(standin_run):
    frequencies, runs = sparam.read_sweep(standin_run)
    for frequency, found in zip(frequencies, sparam.parameters(frequencies, runs)):
        assert found == pytest.approx(standin_matrix(frequency), abs=1e-6), frequency / 1e9


def test_standin_terminations_are_the_reference(standin_run):
    frequencies, runs = sparam.read_sweep(standin_run)
    for run, driven, terminated in (("drive1", "1", "2"), ("drive2", "2", "1")):
        quantities = runs[run]
        for index in range(len(frequencies)):
            incident, _ = sparam.waves(quantities[f"v{driven}"][index], quantities[f"i{driven}"][index])
            idle, _ = sparam.waves(quantities[f"v{terminated}"][index], quantities[f"i{terminated}"][index])
            assert incident == pytest.approx(DRIVE, abs=1e-9)
            assert idle == pytest.approx(0, abs=1e-9)


def test_standin_figures(standin_run):
    frequencies, _ = sparam.read_sweep(standin_run)
    band = [frequency for frequency in frequencies if sparam.BAND_HZ[0] <= frequency <= sparam.BAND_HZ[1] * 1.001]
    rollett = [sparam.stability(*standin_matrix(frequency))[0] for frequency in band]
    figures = measured(standin_run)
    assert figures["k_min"] == pytest.approx(min(rollett), rel=1e-5)
    assert figures["s21_20mhz_db"] == pytest.approx(20 * math.log10(abs(standin_matrix(20e6)[2])), abs=1e-4)


def test_sweep_covers_the_band_with_20_mhz_on_the_grid(standin_run):
    frequencies, _ = sparam.read_sweep(standin_run)
    assert frequencies[0] <= sparam.BAND_HZ[0] and frequencies[-1] >= sparam.BAND_HZ[1] * (1 - sparam.TOLERANCE)
    assert frequencies[sparam.point_at(frequencies, 20e6)] == pytest.approx(20e6, rel=1e-9)


def test_inputs_sit_at_the_common_mode_voltage():
    (value,) = re.findall(r"^Vcm\s+cm\s+0\s+(\S+)\s*$", BENCH.read_text(), re.MULTILINE)
    assert float(value) == sizing.VICM


# The amplifier at typical

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """One run of the sparam and ac benches at typical, side by side."""
    folder = tmp_path_factory.mktemp("sparam_typical")
    sparam_run = start_ngspice(folder / "sparam", bench("typical", "sparam.sp"))
    ac_run = start_ngspice(folder / "ac", bench("typical", "ac.sp"))
    finish_ngspice(sparam_run)
    ac_figures = finish_ngspice(ac_run)
    return folder / "sparam" / "sparam.dat", ac_figures


def test_s21_matches_the_ac_bench(typical):
    """With the same 100 ohm load, S21 = 2 A Zin / (Zin + Z0) = A (1 + S11), where A is the ac bench's gain."""
    path, ac_figures = typical
    frequencies, runs = sparam.read_sweep(path)
    s11 = sparam.parameters(frequencies, runs)[sparam.point_at(frequencies, sparam.GAIN_HZ)][0]
    expected = ac_figures["gain_db"] + 20 * math.log10(abs(1 + s11))
    assert measured(path)["s21_20mhz_db"] == pytest.approx(expected, abs=0.2)


def test_mu_agrees_with_k_and_delta_at_every_frequency(typical):
    path, _ = typical
    frequencies, runs = sparam.read_sweep(path)
    for frequency, matrix in zip(frequencies, sparam.parameters(frequencies, runs)):
        assert agrees(*sparam.stability(*matrix)), frequency / 1e9


def test_k_from_the_impedance_matrix(typical):
    """K = (2 Re z11 Re z22 - Re(z12 z21)) / |z12 z21|, with Z = V I^-1 straight from the port quantities."""
    path, _ = typical
    frequencies, runs = sparam.read_sweep(path)
    for index, matrix in enumerate(sparam.parameters(frequencies, runs)):
        voltages, currents = ([[runs[run][quantity][index] for run in sparam.RUNS] for quantity in quantities]
                              for quantities in (("v1", "v2"), ("i1", "i2")))
        (z11, z12), (z21, z22) = product(voltages, inverse(currents))
        rollett = (2 * z11.real * z22.real - (z12 * z21).real) / abs(z12 * z21)
        assert sparam.stability(*matrix)[0] == pytest.approx(rollett, rel=1e-6), frequencies[index] / 1e9
