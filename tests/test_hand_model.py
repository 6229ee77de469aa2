# The hand model against ngspice, one point each
import cmath
import dataclasses
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, printed_figures, run_measure
from opamp import hand_model, sizing
from sg13layout.measure import read_table

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
LIBRARIES = {
    "typical": ("tt", "typ"),
    "slow_hot_low": ("ss", "wcs"),
    "fast_cold_high": ("ff", "bcs"),
}
CORNERS = {corner.name: corner for corner in hand_model.CORNERS}
SCHEMATIC = ROOT / "cells" / "opamp" / "miller_opamp.spice"

# Halving every tail moves VCE3 by 0.26 V at full bias
VCE_TOLERANCE = 0.1


def header(name):
    """Models, temperature and supply of a corner, as sign-off writes them."""
    mos, passive = LIBRARIES[name]
    corner = CORNERS[name]
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{mos}", f".lib {MODELS}/cornerRES.lib res_{passive}",
             f".lib {MODELS}/cornerCAP.lib cap_{passive}", f".lib {MODELS}/cornerHBT.lib hbt_{passive}",
             f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}


def bench(name, deck):
    """A deck of benches/ at a corner, with the schematic."""
    title, *body = (ROOT / "benches" / deck).read_text().splitlines()
    return "\n".join([title, header(name) + SCHEMATIC.read_text(), *body]) + "\n"


def hand(name):
    return hand_model.analyse(CORNERS[name])


@pytest.fixture(scope="module")
def loop_bench(tmp_path_factory):
    """The loop bench's figures at a corner, run once a corner."""
    found = {}

    def figures(name):
        if name not in found:
            folder = tmp_path_factory.mktemp(f"loop_{name}")
            (folder / "header.spice").write_text(header(name))
            result = run_measure("opamp.measure.loop", "--header", folder / "header.spice", "--netlist", SCHEMATIC,
                                 "--dir", folder, "--vicm", sizing.VICM)
            assert result.returncode == 0, result.stderr
            found[name] = printed_figures(result.stdout)
        return found[name]

    return figures


@pytest.mark.parametrize("name", list(LIBRARIES))
def test_unit_vgs_is_the_kit_models(tmp_path, name):
    deck = f"""unit vgs
{header(name)}
Iunit 0 gate 0.23m
Xunit gate gate 0 0 sg13_lv_nmos w={sizing.BIAS_W}u l={sizing.BIAS_L}u ng={sizing.BIAS_FINGERS}
.control
op
let unit_vgs = v(gate)
echo "unit_vgs = $&unit_vgs"
.endc
.end
"""
    assert ngspice(tmp_path, deck)["unit_vgs"] == pytest.approx(CORNERS[name].unit_vgs, abs=0.002)


def test_reference_spread_matches_ngspice(tmp_path):
    schematic = SCHEMATIC.read_text()
    found = {}
    for name in LIBRARIES:
        diodes = "\n".join(f"Xdiode{index} gate gate 0 0 sg13_lv_nmos w={sizing.BIAS_W}u l={sizing.BIAS_L}u "
                           f"ng={sizing.BIAS_FINGERS}" for index in range(len(sizing.TAILS)))
        deck = f"""reference
{header(name)}
{schematic}
Vvcc vcc 0 {{vdd}}
Vsense vcc feed 0
Xreference feed middle middle gate 0 miller_opamp_reference
{diodes}
.control
op
let reference_ma = i(vsense) * 1000
echo "reference_ma = $&reference_ma"
.endc
.end
"""
        found[name] = ngspice(tmp_path / name, deck)["reference_ma"]
    predicted = {name: hand_model.reference(CORNERS[name])[0] for name in LIBRARIES}
    for name in LIBRARIES:
        assert predicted[name] == pytest.approx(found[name], rel=0.05)
    for name in ("slow_hot_low", "fast_cold_high"):
        # A quarter of the spread, so that a spread half or twice as large fails
        spread, simulated = predicted[name] / predicted["typical"] - 1, found[name] / found["typical"] - 1
        assert spread == pytest.approx(simulated, rel=0.25)


def test_closed_loop_gain_matches_ngspice(tmp_path):
    figures = ngspice(tmp_path, bench("typical", "ac.sp"))
    assert hand("typical")["gain_db"] == pytest.approx(figures["gain_db"], abs=0.15)


def test_crossover_within_a_factor_of_one_and_a_half_of_the_loop_bench(loop_bench):
    ratio = hand("typical")["crossover_ghz"] / loop_bench("typical")["crossover_ghz"]
    assert 1 / 1.5 < ratio < 1.5, ratio


# Halving or doubling the hand model's crossover moves its margin by 4.6 and 8.9 deg at typical
@pytest.mark.parametrize("name", ["typical", pytest.param("fast_cold_high", marks=pytest.mark.xfail(
    strict=True, reason="misses:hand_phase_margin_fast_cold_high"))])
def test_phase_margin_matches_the_loop_bench(loop_bench, name):
    assert hand(name)["pm_deg"] == pytest.approx(loop_bench(name)["pm_deg"], abs=4.5)


# Half the 6 dB of a factor of two in T
@pytest.mark.parametrize("name", ["typical", "fast_cold_high"])
def test_loop_gain_at_200_mhz_matches_the_loop_bench(loop_bench, name):
    assert hand(name)["t200_db"] == pytest.approx(loop_bench(name)["t200_db"], abs=3.0)


def test_supply_current_matches_the_op_bench(tmp_path):
    figures = ngspice(tmp_path, bench("typical", "op.sp"))
    assert hand("typical")["supply_ma"] == pytest.approx(figures["idd_ma"], rel=0.06)


def test_table_holds_every_corner():
    text = hand_model.table({corner.name: hand_model.analyse(corner) for corner in hand_model.CORNERS})
    head = text.splitlines()[0].split()
    assert head == ["figure", "typical", "slow_hot_low", "fast_cold_high"]
    assert re.search(r"^crossover_ghz\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+$", text, re.M)


# Loop gain below one

def emitter_factor(factor):
    return dataclasses.replace(CORNERS["typical"], emitter=factor)


@pytest.mark.parametrize("factor", [13.5, 400.0])
def test_loop_gain_of_one_or_less_is_refused(factor):
    with pytest.raises(hand_model.ModelError, match=r"T0 = [0-9.e-]+ at typical is 1 or less"):
        hand_model.analyse(emitter_factor(factor))


def test_loop_gain_just_above_one_has_a_crossover():
    figures = hand_model.analyse(emitter_factor(13.0))
    assert 0 < figures["t0_db"] < 20 * math.log10(1.1)
    assert 0 < figures["crossover_ghz"] < 1


def test_hand_model_command_fails_on_a_loop_gain_below_one(monkeypatch, capsys):
    monkeypatch.setattr(hand_model, "CORNERS", [emitter_factor(400.0)])
    assert hand_model.main([]) == 1
    assert "T0" in capsys.readouterr().err


# gm3 VCE

def with_reference_port(text):
    """The schematic with the reference's top end on a new port REFTOP instead of VCC."""
    ports = ".subckt miller_opamp INP INN OUTP OUTN VCC GND\n"
    reference = "XREFERENCE1 VCC REFMID REFMID GATE GND miller_opamp_reference\n"
    assert text.count(ports) == 1 and text.count(reference) == 1
    return text.replace(ports, ports.replace("GND", "GND REFTOP")).replace(reference,
                                                                           reference.replace("VCC", "REFTOP"))


def test_output_stage_vce_at_full_bias_matches_ngspice(tmp_path):
    deck = header("typical") + SCHEMATIC.read_text() + f"""
Vvcc vcc 0 {{vdd}}
Vcm cm 0 {sizing.VICM}
Xdut cm cm outp outn vcc 0 miller_opamp
Rload outp outn 100
.control
op
let vce3 = v(xdut.colp) - v(xdut.e3)
echo "vce3 = $&vce3"
.endc
.end
"""
    simulated = ngspice(tmp_path, "op\n" + deck)["vce3"]
    assert hand("typical")["vce3_v"][1.0] == pytest.approx(simulated, abs=VCE_TOLERANCE)


@pytest.fixture(scope="module")
def partial_bias(tmp_path_factory):
    """VCE3 at typical with the reference current forced to shares of its own value, by share."""
    folder = tmp_path_factory.mktemp("partial_bias")
    deck = header("typical") + with_reference_port(SCHEMATIC.read_text()) + f"""
Vvcc vcc 0 {{vdd}}
Vcm cm 0 {sizing.VICM}
Xdut cm cm outp outn vcc 0 reftop miller_opamp
Rload outp outn 100
"""
    full = ngspice(folder / "full", "op\n" + deck + """Vsense vcc reftop 0
.control
op
let reference_ma = i(vsense) * 1000
let vce3 = v(xdut.colp) - v(xdut.e3)
echo "reference_ma = $&reference_ma"
echo "vce3 = $&vce3"
.endc
.end
""")
    shares = (1.0, 0.3, 0.05)
    steps = []
    for index, share in enumerate(shares):
        steps += [f"alter @iforce[dc] = {share * full['reference_ma'] * 1e-3:.6e}", "op",
                  "let vce3 = v(xdut.colp) - v(xdut.e3)", f'echo "vce3_{index} = $&vce3"']
    forced = ngspice(folder / "forced", "op\n" + deck + "Iforce vcc reftop 0\n.control\n" + "\n".join(steps)
                     + "\n.endc\n.end\n")
    found = {share: forced[f"vce3_{index}"] for index, share in enumerate(shares)}
    found["unforced"] = full["vce3"]
    return found


def test_forced_reference_current_holds_the_operating_point(partial_bias):
    assert partial_bias[1.0] == pytest.approx(partial_bias["unforced"], abs=1e-3)


@pytest.mark.parametrize("share", [
    pytest.param(0.05, marks=pytest.mark.xfail(strict=True, reason="misses:hand_vce3_at_5_percent")),
    pytest.param(0.3, marks=pytest.mark.xfail(strict=True, reason="misses:hand_vce3_at_30_percent")),
])
def test_output_stage_vce_at_partial_bias_matches_ngspice(partial_bias, share):
    assert hand("typical")["vce3_v"][share] == pytest.approx(partial_bias[share], abs=VCE_TOLERANCE)


# OIP3

TONE_SPACING_HZ = 10e6
TONE_BINS = (19, 21)
SETTLE_S = 20e-9
STEP_S = 20e-12
TONE_DBM = -20.0


def tone_dbm(samples, bin_index):
    """Power of one DFT bin into the 100 ohm differential load."""
    count = len(samples)
    total = sum(value * cmath.exp(-2j * math.pi * bin_index * index / count) for index, value in enumerate(samples))
    amplitude = 2 * abs(total) / count
    return 10 * math.log10(amplitude ** 2 / (2 * sizing.LOAD) / 1e-3)


@pytest.mark.parametrize("name", ["typical", "slow_hot_low", pytest.param("fast_cold_high", marks=pytest.mark.xfail(
    strict=True, reason="misses:hand_oip3_fast_cold_high"))])
def test_oip3_matches_a_two_tone_transient(tmp_path, name):
    """Tones at 190 and 210 MHz in a short coherent window, a cross-check until the two-tone bench comes."""
    low, high = TONE_BINS
    window = 1 / TONE_SPACING_HZ
    amplitude = math.sqrt(2 * sizing.LOAD * 1e-3 * 10 ** (TONE_DBM / 10)) / 10 ** (hand(name)["gain_db"] / 20)
    deck = "two-tone\n" + header(name) + SCHEMATIC.read_text() + f"""
Vvcc vcc 0 {{vdd}}
Vcm cm 0 {sizing.VICM}
Vlow diff middle dc 0 sin(0 {amplitude:.6g} {low * TONE_SPACING_HZ:g})
Vhigh middle 0 dc 0 sin(0 {amplitude:.6g} {high * TONE_SPACING_HZ:g})
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Xdut inp inn outp outn vcc 0 miller_opamp
Rload outp outn 100
* IM3 sits about 85 dB under the tones, so the tolerances are far below ngspice's defaults
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear maxord=2
.control
set num_threads=1
tran {STEP_S:g} {SETTLE_S + window:g} {SETTLE_S:g} {STEP_S:g}
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata two_tone.dat out
.endc
.end
"""
    ngspice(tmp_path, deck)
    table = read_table(tmp_path / "two_tone.dat", ["time", "out"])
    points = round(window / STEP_S)
    assert len(table["time"]) == points + 1
    assert table["time"][0] == pytest.approx(SETTLE_S, abs=STEP_S / 100)
    assert table["time"][-1] == pytest.approx(SETTLE_S + window, abs=STEP_S / 100)
    samples = table["out"][:points]

    fundamental = [tone_dbm(samples, index) for index in TONE_BINS]
    products = [tone_dbm(samples, index) for index in (2 * low - high, 2 * high - low)]
    floor = max(tone_dbm(samples, index) for index in (low - 1, (low + high) // 2, high + 1))
    for level in fundamental:
        assert level == pytest.approx(TONE_DBM, abs=1.0)
    assert min(products) > floor + 20, (products, floor)

    tone = sum(fundamental) / 2
    simulated = min(tone + (tone - product) / 2 for product in products)
    # The model reads about 2 dB low, so an even window would miss it reading 3 dB higher
    print(f"{name}: OIP3 {simulated:.2f} dBm, hand model {hand(name)['oip3_dbm']:.2f} dBm")
    difference = hand(name)["oip3_dbm"] - simulated
    assert -2.5 < difference < 0.5, difference
