import cmath
import math
import os
import re
import subprocess
import time
import tomllib

import pytest

from conftest import ROOT, printed_figures
from opamp import sizing
from opamp.measure import loop, spice
from sg13layout.measure import MeasureError, read_table

CASES = ROOT / "tests" / "cases"
HEADER = CASES / "loop_header.spice"
STANDIN = CASES / "loop_standin.spice"
TWO_POLES = CASES / "loop_two_poles.spice"

# Element values of the stand-in, per half
RIN, RF, RO, RPAD, HALF_LOAD = 250.0, 1000.0, 50.0, 10.0, 50.0
# G1 of 0.5 S into R1 of 1 kohm senses twice the half circuit's base voltage
FORWARD_GAIN = 2 * 0.5 * 1e3
POLES_HZ = [1 / (2 * math.pi * r * c) for r, c in ((1e3, 3.2e-12), (100, 0.1e-12), (100, 0.04e-12))]


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def hand_gain(frequency):
    """T of the stand-in's differential half circuit.

    The Thevenin source of the forward path drives the collector node through Ro, loaded by
    Rpad and half the load and by Rf down to Rin, whose far end is the input source.
    """
    load = RPAD + HALF_LOAD
    collector = load * (RF + RIN) / (load + RF + RIN)
    gain = FORWARD_GAIN * collector / (RO + collector) * RIN / (RF + RIN)
    for pole in POLES_HZ:
        gain /= 1 + 1j * frequency / pole
    return gain


def hand_phase(frequency):
    return -sum(math.degrees(math.atan(frequency / pole)) for pole in POLES_HZ)


def bisect(function, low, high):
    """Frequency between low and high where function changes sign, halving in log f."""
    for _ in range(100):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return low


def hand_figures():
    crossover = bisect(lambda f: abs(hand_gain(f)) - 1, 1e8, 1e11)
    inverted = bisect(lambda f: hand_phase(f) + 180, 1e9, 1e11)
    return {
        "pm_deg": 180 + hand_phase(crossover),
        "crossover_ghz": crossover / 1e9,
        "t200_db": 20 * math.log10(abs(hand_gain(200e6))),
        "gm_db": -20 * math.log10(abs(hand_gain(inverted))),
        "t0_db": 20 * math.log10(abs(hand_gain(loop.START_HZ))),
    }


def phase_margin_limit():
    rows = tomllib.loads((ROOT / "signoff" / "miller_opamp.limits.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "phase_margin"]
    return row["min"]


def kit_header(path):
    """A typical-corner header like the one sign-off writes."""
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    libraries = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                 ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    lines = ["* typical"] + [f".lib {models}/{name} {section}" for name, section in libraries]
    path.write_text("\n".join(lines + [".option seed=1", ".temp 27", ".param vdd=2.5"]) + "\n")
    return path


def run_bench(directory, netlist, header=HEADER, options=(), path=None):
    """The loop command as sign-off runs it, from the project's root with its variables set."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(directory), SIGNOFF_CORNER="typical",
                       SIGNOFF_VDD="2.5", SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run(["python3", "-m", "opamp.measure.loop", *options], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=120)


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """Frequencies, T and T at 200 MHz of the ideal stand-in, simulated once."""
    return loop.measure(HEADER, STANDIN, tmp_path_factory.mktemp("loop"))


def search(netlist):
    ports, devices = loop.flatten(loop.read_netlist(netlist.read_text()), loop.CELL)
    found = {}
    for half, collector, base in loop.HALVES:
        index, terminal = loop.feedback_terminal(devices, ports, collector, base)
        found[half] = (devices[index].name, devices[index].nodes[terminal])
    return found


# Stand-in with a known loop gain

def test_standin_hand_figures():
    hand = hand_figures()
    assert hand["t0_db"] == pytest.approx(40.57, abs=0.01)
    assert hand["crossover_ghz"] == pytest.approx(5.02, abs=0.01)
    assert hand["pm_deg"] == pytest.approx(65.85, abs=0.01)


def test_standin_matches_hand_analysis(standin):
    measured = loop.figures(*standin)
    hand = hand_figures()
    assert measured["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.1)
    assert measured["crossover_ghz"] == pytest.approx(hand["crossover_ghz"], rel=0.002)
    assert measured["t200_db"] == pytest.approx(hand["t200_db"], abs=0.01)
    assert measured["gm_db"] == pytest.approx(hand["gm_db"], abs=0.05)
    assert measured["t0_db"] == pytest.approx(hand["t0_db"], abs=0.01)


def test_standin_phase_crosses_inside_sweep(standin):
    frequencies, gains, _ = standin
    *_, gain_margin, inside = loop.margins(frequencies, gains)
    assert inside
    assert gain_margin == pytest.approx(hand_figures()["gm_db"], abs=0.05)


def test_standin_through_command(tmp_path):
    result = run_bench(tmp_path, STANDIN)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert list(figures) == ["pm_deg", "crossover_ghz", "t200_db", "gm_db", "t0_db"]
    hand = hand_figures()
    assert figures["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.1)
    assert figures["crossover_ghz"] == pytest.approx(hand["crossover_ghz"], rel=0.002)
    assert (tmp_path / ".spiceinit").is_file()
    deck = (tmp_path / "loop.sp").read_text()
    assert f"Vinp inp 0 dc {sizing.VICM:g}\n" in deck
    assert f"Vinn inn 0 dc {sizing.VICM:g}\n" in deck


def test_two_poles_print_no_gain_margin(tmp_path):
    result = run_bench(tmp_path, TWO_POLES)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert list(figures) == ["pm_deg", "crossover_ghz", "t200_db", "t0_db"]
    assert figures["t0_db"] == pytest.approx(hand_figures()["t0_db"], abs=0.01)


@pytest.fixture
def hung_ngspice(tmp_path):
    """A folder holding a stand-in for ngspice that hangs."""
    folder = tmp_path / "bin"
    folder.mkdir()
    # exec, so that the process killed at the time-out is the one holding the pipes
    (folder / "ngspice").write_text("#!/bin/sh\necho 'Circuit: hung stand-in'\nexec sleep 60\n")
    (folder / "ngspice").chmod(0o755)
    return folder


def test_hung_ngspice_times_out(tmp_path, hung_ngspice):
    run = tmp_path / "run"
    run.mkdir()
    started = time.monotonic()
    result = run_bench(run, STANDIN, options=["--timeout", "1"], path=hung_ngspice)
    assert time.monotonic() - started < 30
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(r"^loop: ngspice did not finish within 1 s, see .*loop\.log$", result.stderr)
    assert "hung stand-in" in (run / "loop.log").read_text()


def test_measure_times_out(tmp_path, hung_ngspice, monkeypatch):
    monkeypatch.setenv("PATH", f"{hung_ngspice}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(MeasureError, match="did not finish within 0.5 s"):
        loop.measure(HEADER, STANDIN, run, timeout=0.5)


@pytest.mark.parametrize("value", ["0", "-5", "nan", "inf", "soon"])
def test_timeout_must_be_positive_seconds(tmp_path, value):
    result = run_bench(tmp_path, STANDIN, options=["--timeout", value])
    assert result.returncode == 2
    assert result.stdout == ""
    assert "--timeout" in result.stderr


def test_tian_matches_closed_loop_estimate(standin, tmp_path):
    (tmp_path / "closed.sp").write_text(f"""* closed-loop gain of the loop bench stand-in
.include {HEADER}
.include {STANDIN}
Vcc vcc 0 {{vdd}}
Vinp inp 0 dc 1.55 ac 0.5
Vinn inn 0 dc 1.55 ac 0.5 180
Rload_p outp load_centre 50
Rload_n outn load_centre 50
Xdut inp inn outp outn vcc 0 miller_opamp
.control
ac lin 1 {loop.SPOT_HZ:g} {loop.SPOT_HZ:g}
let gain_re = real(v(outp) - v(outn))
let gain_im = imag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata closed.dat gain_re gain_im
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "closed.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    table = read_table(tmp_path / "closed.dat", ["gain_re", "gain_im"])
    closed = complex(table["gain_re"][0], table["gain_im"][0])

    ideal = -RF / RIN * 2 * HALF_LOAD / (2 * HALF_LOAD + 2 * RPAD)
    estimate = closed / (ideal - closed)
    probe = standin[2]
    # The estimate ignores the passive feed-through from Rin to Rf, about 0.5% of T here
    assert 20 * math.log10(abs(estimate / probe)) == pytest.approx(0, abs=0.1)
    assert math.degrees(cmath.phase(estimate / probe)) == pytest.approx(0, abs=1)


def test_tian_formula_on_unilateral_amplifier():
    # Gain -A from the base side b into a Thevenin source with Ro at the resistor side a,
    # input resistance Ri at b, so T = A Ri / (Ri + Ro)
    amplifier, input_resistance, output_resistance = 40.0, 300.0, 100.0
    base = 1 / (1 + amplifier + output_resistance / input_resistance)
    resistor = -base * (amplifier + output_resistance / input_resistance)
    shared = 1 / ((1 + amplifier) / output_resistance + 1 / input_resistance)
    source = -shared / input_resistance

    def run(va, vb, current):
        return {"va_p": [va], "vb_p": [vb], "i_p": [current], "va_n": [-va], "vb_n": [-vb], "i_n": [-current]}

    (gain,) = loop.tian_gain(run(resistor, base, 0), run(shared, shared, source))
    assert gain == pytest.approx(amplifier * input_resistance / (input_resistance + output_resistance))


def test_extracted_standin_with_kit_models(tmp_path):
    result = run_bench(tmp_path, CASES / "loop_extracted.spice", kit_header(tmp_path / "header.spice"))
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    hand = hand_figures()
    # rppd segments near 500 ohm and their capacitance stand in for the ideal ones
    assert figures["pm_deg"] == pytest.approx(hand["pm_deg"], abs=3)
    assert figures["crossover_ghz"] == pytest.approx(hand["crossover_ghz"], rel=0.02)
    copy = (tmp_path / "loop_tian.spice").read_text()
    assert ".subckt miller_opamp_tian INP INN OUTP OUTN VCC GND tian_p FBP__label5xt0 tian_n FBN__label6xt0" in copy
    assert "X1 tian_p net_41_12__a_820_240t0 GND rppd" in copy


# Terminal search

@pytest.mark.parametrize("netlist, expected", [
    ("loop_standin.spice", {"p": ("Rf2_p", "FBP"), "n": ("Rf2_n", "FBN")}),
    ("loop_extracted.spice", {"p": ("X1", "FBP__label5xt0"), "n": ("X3", "FBN__label6xt0")}),
    ("loop_hierarchy.spice", {"p": ("XR5_XRF", "FBP"), "n": ("XR4_XRF", "FBN")}),
])
def test_terminal_search(netlist, expected):
    assert search(CASES / netlist) == expected


def test_hierarchy_flattened_with_instance_names():
    ports, devices = loop.flatten(loop.read_netlist((CASES / "loop_hierarchy.spice").read_text()), loop.CELL)
    assert ports == list(loop.PORTS)
    by_name = {device.name: device.nodes for device in devices}
    assert by_name["XR2_XRF"] == ["COLP", "XRF_A_1", "GND"]
    assert by_name["XQ1_XG3"] == ["COLN", "C2P", "XG3_TAIL", "GND"]


@pytest.mark.parametrize("netlist, message", [
    ("loop_missing_net.spice", "net FBN is missing"),
    ("loop_doubled.spice", r"2 devices close the path from COLP to FBP \(Rf2_p, Rf4_p\)"),
    ("loop_no_path.spice", "no path through resistors from COLP to FBP"),
    ("loop_garbled.spice", "has no .ends"),
])
def test_bad_netlist_refused(netlist, message):
    with pytest.raises(MeasureError, match=message):
        search(CASES / netlist)


@pytest.mark.parametrize("netlist, message", [
    ("loop_missing_net.spice", "net FBN is missing"),
    ("loop_nokit.spice", "ngspice failed .*unknown subckt"),
])
def test_command_fails_without_figures(tmp_path, netlist, message):
    result = run_bench(tmp_path, CASES / netlist)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("loop: ")
    assert re.search(message, result.stderr)


@pytest.mark.parametrize("cell, message", [
    ("loop_feedback_array", "has ports A1 A2 B1 B2 GND"),
    ("nokit_opamp", "holds no subcircuit nokit_opamp"),
])
def test_wrong_cell_refused(tmp_path, cell, message):
    with pytest.raises(MeasureError, match=message):
        loop.measure(HEADER, CASES / "loop_hierarchy.spice", tmp_path, cell=cell)


def test_command_fails_without_netlist(tmp_path):
    result = run_bench(tmp_path, tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


# Crossover and margin picking

DECADES = [1e6, 1e7, 1e8, 1e9, 1e10]


def response(magnitudes, phases):
    return [10 ** (magnitude / 20) * cmath.exp(1j * math.radians(phase))
            for magnitude, phase in zip(magnitudes, phases)]


@pytest.mark.parametrize("phases, margin, crossover", [
    ([-10, -100, -120, -140, -170], 40, 1e9),
    ([-10, -140, -120, -100, -170], 40, 1e7),
])
def test_least_phase_margin_over_two_crossings(phases, margin, crossover):
    phase_margin, frequency, _, _ = loop.margins(DECADES, response([10, 0, 10, 0, -10], phases))
    assert phase_margin == pytest.approx(margin)
    assert frequency == pytest.approx(crossover)


def test_crossover_interpolated_in_log_frequency():
    phase_margin, frequency, _, _ = loop.margins(DECADES, response([20, 10, -10, -20, -30],
                                                                   [-10, -80, -100, -120, -150]))
    assert phase_margin == pytest.approx(90)
    assert frequency == pytest.approx(10 ** 7.5)


def test_leading_phase_at_crossover_folds_onto_180():
    # |T| passes 0 dB halfway between 10 and 100 MHz, at +150 deg
    found = loop.figures([1e5, 1e6, 1e7, 1e8, 1e9], response([20, 15, 5, -5, -20], [-10, 60, 140, 160, 170]), 10)
    assert found["pm_deg"] == pytest.approx(30)
    assert found["crossover_ghz"] == pytest.approx(10 ** 7.5 / 1e9)
    assert "gm_db" not in found


@pytest.mark.parametrize("phases, margin", [
    ([-10, 100, 200, 220, 230], 30),
    ([-10, -100, -200, -220, -230], 30),
    ([-10, -150, -270, -300, -320], -30),
    ([-10, 150, 270, 300, 320], -30),
])
def test_phase_margin_from_nearest_odd_multiple(phases, margin):
    # Crossing halfway between the second and third points, at +150, -150, -210 and +210 deg
    phase_margin, frequency, _, _ = loop.margins(DECADES, response([20, 10, -10, -20, -30], phases))
    assert phase_margin == pytest.approx(margin)
    assert frequency == pytest.approx(10 ** 7.5)


@pytest.mark.parametrize("crossing, margin", [(-179.9, 0.1), (-180.1, -0.1), (179.9, 0.1), (180.1, -0.1)])
def test_phase_margin_sign_either_side_of_180(crossing, margin):
    before = math.copysign(100, crossing)
    phases = [-10, before, 2 * crossing - before, 2 * crossing - before, 2 * crossing - before]
    phase_margin, *_ = loop.margins(DECADES, response([20, 10, -10, -20, -30], phases))
    assert phase_margin == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("phases, crossover", [
    ([-10, 150, 60, -40, -130, -150], 1e6),
    ([-10, -130, -40, 60, 150, 160], 1e9),
])
def test_leading_crossing_sets_the_least_phase_margin(phases, crossover):
    # Margins of 30 deg at +150 and 50 deg at -130
    frequencies = [1e5, 1e6, 1e7, 1e8, 1e9, 1e10]
    phase_margin, frequency, _, _ = loop.margins(frequencies, response([10, 0, 10, 10, 0, -10], phases))
    assert phase_margin == pytest.approx(30)
    assert frequency == pytest.approx(crossover)


@pytest.mark.parametrize("magnitudes, margin", [
    ([20, -12, -8, -6, -10], 6),
    ([20, -6, -8, -12, -14], 6),
])
def test_least_gain_margin_over_two_phase_crossings(magnitudes, margin):
    *_, gain_margin, inside = loop.margins(DECADES, response(magnitudes, [-10, -180, -170, -180, -200]))
    assert inside
    assert gain_margin == pytest.approx(margin)


def test_no_gain_margin_without_phase_crossing():
    *_, gain_margin, inside = loop.margins(DECADES, response([20, 10, -10, -20, -30],
                                                             [-10, -90, -120, -150, -170]))
    assert not inside
    assert gain_margin is None


@pytest.mark.parametrize("magnitudes, phases, gain_margin", [
    ([20, 10, -10, -20, -30], [-10, -90, -120, -150, -170], None),
    ([20, 10, -10, -20, -30], [-10, -90, -120, -170, -190], 25),
    ([20, -12, -8, -6, -10], [-10, -180, -170, -180, -200], 6),
    ([20, -6, -8, -12, -14], [-10, -180, -170, -180, -200], 6),
    ([20, 10, -10, -20, -30], [-10, -90, -120, -150, -180], 30),
])
def test_gm_db_printed_only_where_the_phase_crosses(magnitudes, phases, gain_margin):
    found = loop.figures(DECADES, response(magnitudes, phases), 10)
    if gain_margin is None:
        assert list(found) == ["pm_deg", "crossover_ghz", "t200_db", "t0_db"]
    else:
        assert list(found) == ["pm_deg", "crossover_ghz", "t200_db", "gm_db", "t0_db"]
        assert found["gm_db"] == pytest.approx(gain_margin)


@pytest.mark.parametrize("phase, below", [(-130.1, True), (-129.9, False)])
def test_phase_margin_either_side_of_limit(phase, below):
    phase_margin, *_ = loop.margins(DECADES, response([20, 0, -20, -30, -40], [-10, phase, -150, -160, -170]))
    assert (phase_margin < phase_margin_limit()) == below


@pytest.mark.parametrize("magnitudes", [[20, 15, 10, 5, 1], [-1, -5, -10, -15, -20]])
def test_sweep_that_never_crosses_fails(magnitudes):
    with pytest.raises(MeasureError, match="does not pass 0 dB"):
        loop.margins(DECADES, response(magnitudes, [-10, -60, -90, -120, -150]))


def test_positive_feedback_refused():
    with pytest.raises(MeasureError, match="not negative feedback"):
        loop.margins(DECADES, response([20, 10, -10, -20, -30], [170, 120, 90, 60, 30]))


@pytest.mark.parametrize("frequencies, gains, message", [
    ([1e6, 1e8, 1e7], response([20, -10, -20], [-10, -100, -120]), "strictly rising"),
    ([1e6, 1e7, 1e8], [10, complex(math.nan, 0), 0.1], "NaN"),
    ([1e6, 1e7], [10, 1, 0.1], "2 frequencies but 3"),
])
def test_garbled_sweep_refused(frequencies, gains, message):
    with pytest.raises(MeasureError, match=message):
        loop.margins(frequencies, gains)


# Data files

def test_missing_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        loop.loop_gain(tmp_path)


def test_garbled_data_fails(tmp_path):
    for name in ("voltage_sweep", "voltage_spot", "current_sweep", "current_spot"):
        (tmp_path / f"{name}.dat").write_text(" frequency       va_p_re\n 1.0e+06  oops\n")
    with pytest.raises(MeasureError, match="no column"):
        loop.loop_gain(tmp_path)


@pytest.mark.parametrize("text, problems", [
    ("Warning: singular matrix:  check node q1#base\nNote: Starting dynamic gmin stepping\n"
     "Note: Dynamic gmin stepping completed\n", 0),
    ("Warning: singular matrix:  check node q1#base\nNote: Starting dynamic gmin stepping\n", 1),
    ("Error: no such vector v(x)\n", 1),
    ("Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node q1#base\n", 1),
])
def test_a_singular_matrix_counts_only_when_left_open(text, problems):
    assert len(spice.log_problems(text)) == problems
