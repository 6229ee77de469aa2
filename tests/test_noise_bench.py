# Tests of the noise bench on stand-ins and on written spectra, and the bench at typical against a hand count
import math
import tomllib

import pytest

from conftest import CORNERS, ROOT, bench, finish_ngspice, printed_figures, run_measure, start_ngspice
from opamp import hand_model, sizing
from opamp.measure import noise
from sg13layout.measure import MeasureError

BENCH = ROOT / "benches" / "noise.sp"
STANDIN = ROOT / "tests" / "cases" / "noise_standin.spice"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
HEADER = "frequency onoise_spectrum inoise_spectrum"

# The stand-in's differential gain and the pole of its noise resistors
STANDIN_GAIN = 4.0
POLE_HZ = 200e6


def noise_limit():
    rows = tomllib.loads((ROOT / "signoff" / "miller_opamp.limits.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "input_noise"]
    assert row["figure"] == "noise.vn_nv_rthz"
    return row["max"]


def four_kt(temp=27.0):
    return 4 * BOLTZMANN * hand_model.kelvin(temp)


def standin_density(ohms, frequency=noise.FREQUENCY_HZ):
    """Input-referred density of the stand-in: each half's resistor noise through its pole, over the gain."""
    half = four_kt() * ohms / (1 + (frequency / POLE_HZ) ** 2)
    return math.sqrt(2 * half) / STANDIN_GAIN


def standin_ohms(density):
    """The noise resistor that puts the stand-in's input-referred density at 200 MHz on a value."""
    return (density / standin_density(1.0)) ** 2


def run_standin(folder, ohms):
    """The bench deck as sign-off runs it, with the stand-in in place of the amplifier, then its post script."""
    title, *body = BENCH.read_text().splitlines()
    farads = 1 / (2 * math.pi * POLE_HZ * ohms)
    header = [".param vdd=2.5", f".param noise_ohms={ohms!r} noise_farads={farads!r}", f".include {STANDIN}"]
    finish_ngspice(start_ngspice(folder, "\n".join([title, *header, *body]) + "\n"), timeout=60)
    return run_measure("opamp.measure.noise", folder / "noise.dat")


def write_spectra(path, rows, header=HEADER):
    """A file as the bench's wrdata writes it, from (frequency, output, input) rows or raw lines."""
    lines = [header] + [row if isinstance(row, str) else " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def spectra(densities, gain=4.0):
    """Rows of input-referred densities in nV/sqrt(Hz) by frequency, the output at a flat gain."""
    return [(frequency, gain * density * 1e-9, density * 1e-9) for frequency, density in densities.items()]


# Stand-ins through the deck's own control lines

def test_standin_reads_its_hand_density(tmp_path):
    ohms = 15000.0
    result = run_standin(tmp_path, ohms)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["vn_nv_rthz"] == pytest.approx(standin_density(ohms) * 1e9, rel=1e-4)
    assert figures["out_nv_rthz"] == pytest.approx(STANDIN_GAIN * standin_density(ohms) * 1e9, rel=1e-4)


def test_standin_at_another_frequency_would_read_apart():
    # The sweep's neighbours of 200 MHz sit 2.5 % apart from it on the stand-in's pole, far outside the 1e-4 held
    for frequency in (190e6, 210e6):
        assert abs(standin_density(15000.0, frequency) / standin_density(15000.0) - 1) > 0.02


@pytest.mark.parametrize("share, meets", [(0.99, True), (1.01, False)])
def test_standin_either_side_of_the_row(tmp_path, share, meets):
    density = share * noise_limit() * 1e-9
    result = run_standin(tmp_path, standin_ohms(density))
    assert result.returncode == 0, result.stderr
    figure = printed_figures(result.stdout)["vn_nv_rthz"]
    assert figure == pytest.approx(density * 1e9, rel=1e-4)
    assert (figure <= noise_limit()) == meets


def test_negative_noise_fails_the_command(tmp_path):
    # A negative resistor stands for the kit's fully-on switch with negative thermal noise; ngspice writes -nan
    result = run_standin(tmp_path, -standin_ohms(noise_limit() * 1e-9))
    assert result.returncode == 1
    assert "NaN" in result.stderr
    assert result.stdout == ""


# Written spectra

def test_point_on_the_frequency_is_taken(tmp_path):
    path = write_spectra(tmp_path / "noise.dat", spectra({190e6: 2.1, 200e6: 2.2, 210e6: 2.3}))
    assert noise.measure(path) == pytest.approx({"vn_nv_rthz": 2.2, "out_nv_rthz": 8.8})


@pytest.mark.parametrize("low, high", [(2.0, 3.0), (3.0, 2.0)])
def test_neighbours_are_interpolated(tmp_path, low, high):
    path = write_spectra(tmp_path / "noise.dat", spectra({190e6: 9.0, 195e6: low, 205e6: high, 210e6: 9.0}))
    assert noise.measure(path)["vn_nv_rthz"] == pytest.approx(2.5)


@pytest.mark.parametrize("densities", [{150e6: 2.0, 190e6: 2.0}, {210e6: 2.0, 250e6: 2.0},
                                       {150e6: 2.0, 250e6: 2.0}, {150e6: 2.0, 205e6: 2.0}])
def test_no_point_at_or_around_the_frequency_is_an_error(tmp_path, densities):
    path = write_spectra(tmp_path / "noise.dat", spectra(densities))
    with pytest.raises(MeasureError, match="200 MHz"):
        noise.measure(path)


def test_sweep_that_does_not_rise_is_an_error(tmp_path):
    path = write_spectra(tmp_path / "noise.dat", spectra({210e6: 2.0, 200e6: 2.0, 190e6: 2.0}))
    with pytest.raises(MeasureError, match="does not rise"):
        noise.measure(path)


@pytest.mark.parametrize("column", [1, 2])
@pytest.mark.parametrize("value", [-2.2e-9, 0.0])
def test_density_not_positive_is_an_error(tmp_path, column, value):
    rows = [list(row) for row in spectra({190e6: 2.1, 200e6: 2.2, 210e6: 2.3})]
    rows[1][column] = value
    path = write_spectra(tmp_path / "noise.dat", rows)
    with pytest.raises(MeasureError, match="not positive"):
        noise.measure(path)


def test_negative_density_away_from_the_frequency_is_an_error(tmp_path):
    path = write_spectra(tmp_path / "noise.dat", spectra({190e6: -2.1, 200e6: 2.2, 210e6: 2.3}))
    with pytest.raises(MeasureError, match="not positive"):
        noise.measure(path)


def test_negative_density_fails_the_command(tmp_path):
    path = write_spectra(tmp_path / "noise.dat", spectra({190e6: 2.1, 200e6: -2.2, 210e6: 2.3}))
    result = run_measure("opamp.measure.noise", path)
    assert result.returncode == 1
    assert "not positive" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails_the_command(tmp_path):
    result = run_measure("opamp.measure.noise", tmp_path / "noise.dat")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("line, message", [
    ("2.000000000000e+08 8.8e-09 -nan", "NaN"),
    ("2.000000000000e+08 8.8e-09 garbled", "not a number"),
    ("2.000000000000e+08 8.8e-09", "2 fields"),
])
def test_garbled_or_short_line_fails_the_command(tmp_path, line, message):
    rows = spectra({190e6: 2.1, 210e6: 2.3})
    path = write_spectra(tmp_path / "noise.dat", [rows[0], line, rows[1]])
    result = run_measure("opamp.measure.noise", path)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_column_fails_the_command(tmp_path):
    path = write_spectra(tmp_path / "noise.dat", ["2.000000000000e+08 8.8e-09"], header="frequency onoise_spectrum")
    result = run_measure("opamp.measure.noise", path)
    assert result.returncode == 1
    assert "no column inoise_spectrum" in result.stderr


# The bench at typical against a hand count of its main contributors
#
# Per half, with the loop holding gm1's collector still, a current into the gm1 base net (FBP) reaches
# the input through Rin, and a voltage in series with gm1's base through Rin, Rf and the shunt in parallel,
# so by 1 + Rin/Rf + Rin/Rshunt. The two halves add in power. At typical the count reads 2.02 nV/sqrt(Hz)
# against the bench's 2.22, 83 % of its power. Shares of the bench's power: Rin 33.0 %, gm1's base
# resistance (rbx and the modulated rbi) 23.1 %, gm1's collector shot noise 12.7 %, its emitter resistance
# 7.2 %, Rf 6.7 %, its base shot noise 0.2 %. Rin leads, while gm1 as a device gives 54 % in all.
#
# The residue of 17 % is what the count leaves out, read from ngspice's contribution summary at 200 MHz
# (a one-off run of this deck with a summary point). 9.6 % is the thermal noise of npn13G2's parasitic
# base resistance rbp, which the copy of ngspice's VBIC noise code that we read evaluates between the
# emitter nodes, so it reads as a second emitter resistor of 5.5 (4/Nx) ohm; in ngspice 45 its term
# stands to re's as re to rbp (1.29 against 1.30), which fits. 2.4 % is the shunt, 1.9 % gm1's load,
# 1.2 % gm2 and 0.4 % Rpad and the rest. The last 1.5 % is the count's gm1 terms reading 2 to 4 % under
# the bench's, from the devices' self-heating of about 5 K and referral terms of order 1/(gm1 Rshunt).

TYPICAL = CORNERS["typical"]
# Power of the hand count against the bench; a factor of 2 either way falls well outside
HAND_TOLERANCE = 0.3
# npn13G2 model card: extrinsic base resistance of a device of four emitters, scaled as (4 / Nx) ** 0.95
EXTRINSIC_BASE_OHMS, BASE_SCALING = 6.93, 0.95
# gm1's devices on each half, as the pair's subcircuit connects them
HALVES = {"p": ("xq2", "xq5"), "n": ("xq3", "xq4")}
DEVICE = "q.xdut.xgm11.{}.qnpn13g2"
QUANTITIES = ("ic", "ib", "gm", "gx")


def operating_point_deck():
    """The bench's circuit at typical with an op in place of its control lines, printing gm1's devices."""
    deck = bench("typical", "noise.sp")
    lines = [".control", "set num_threads=1", "op"]
    for devices in HALVES.values():
        for device in devices:
            for quantity in QUANTITIES:
                name = f"{quantity}_{device}"
                lines += [f"let {name} = @{DEVICE.format(device)}[{quantity}]", f'echo "{name} = $&{name}"']
    return deck[:deck.index(".control")] + "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The bench's figure at typical and gm1's operating point there."""
    folder = tmp_path_factory.mktemp("noise_typical")
    runs = {"bench": start_ngspice(folder / "bench", bench("typical", "noise.sp")),
            "op": start_ngspice(folder / "op", operating_point_deck())}
    finished = {name: finish_ngspice(process) for name, process in runs.items()}
    result = run_measure("opamp.measure.noise", folder / "bench" / "noise.dat")
    assert result.returncode == 0, result.stderr
    return printed_figures(result.stdout), finished["op"]


def hand_terms(operating):
    """Each main contributor's input-referred power density in V^2/Hz, both halves."""
    thermal = four_kt(TYPICAL.temp)
    rin, rf, shunt = (hand_model.resistance(getattr(sizing, name), TYPICAL) for name in ("INPUT", "FEEDBACK", "SHUNT"))
    referral = 1 + rin / rf + rin / shunt
    emitter = hand_model.emitter_ohms(sizing.GM1, TYPICAL)
    extrinsic = EXTRINSIC_BASE_OHMS * (4 / sizing.GM1.nx) ** BASE_SCALING / sizing.GM1.units

    terms = dict.fromkeys(("rin", "rf", "collector_shot", "base_shot", "base_resistance", "emitter_resistance"), 0.0)
    for devices in HALVES.values():
        collector, base, gm, gx = (sum(operating[f"{quantity}_{device}"] for device in devices)
                                   for quantity in QUANTITIES)
        base_ohms = extrinsic + 1 / gx
        terms["rin"] += thermal * rin
        terms["rf"] += thermal * rin ** 2 / rf
        terms["collector_shot"] += 2 * CHARGE * collector / gm ** 2 * referral ** 2
        # The base current's noise crosses gm1's base and emitter resistances as well as the base net
        terms["base_shot"] += 2 * CHARGE * base * (rin + referral * (base_ohms + emitter)) ** 2
        terms["base_resistance"] += thermal * base_ohms * referral ** 2
        terms["emitter_resistance"] += thermal * emitter * referral ** 2
    return terms


def test_hand_count_matches_the_bench_at_typical(typical):
    figures, operating = typical
    terms = hand_terms(operating)
    measured = (figures["vn_nv_rthz"] * 1e-9) ** 2
    hand = sum(terms.values())
    shares = ", ".join(f"{name} {value / measured:.1%}" for name, value in terms.items())
    print(f"bench {figures['vn_nv_rthz']:.3f} nV/sqrt(Hz), hand {math.sqrt(hand) * 1e9:.3f} nV/sqrt(Hz), "
          f"{hand / measured:.1%} of the bench's power; {shares}")
    assert hand == pytest.approx(measured, rel=HAND_TOLERANCE)


def test_input_resistor_leads_the_hand_count(typical):
    _, operating = typical
    terms = hand_terms(operating)
    assert max(terms, key=terms.get) == "rin"
