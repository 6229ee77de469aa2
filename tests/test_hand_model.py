# The hand model against ngspice, one point each
import dataclasses
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, printed_figures, run_measure
from opamp import hand_model, sizing

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
LIBRARIES = {
    "typical": ("tt", "typ"),
    "slow_hot_low": ("ss", "wcs"),
    "fast_cold_high": ("ff", "bcs"),
}
CORNERS = {corner.name: corner for corner in hand_model.CORNERS}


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
    schematic = (ROOT / "cells" / "opamp" / "miller_opamp.spice").read_text()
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
    hand = {name: hand_model.reference(CORNERS[name])[0] for name in LIBRARIES}
    for name in LIBRARIES:
        assert hand[name] == pytest.approx(found[name], rel=0.05)
    for name in ("slow_hot_low", "fast_cold_high"):
        # A quarter of the spread, so that a spread half or twice as large fails
        spread, simulated = hand[name] / hand["typical"] - 1, found[name] / found["typical"] - 1
        assert spread == pytest.approx(simulated, rel=0.25)


def test_closed_loop_gain_matches_ngspice(tmp_path):
    deck = header("typical") + (ROOT / "cells" / "opamp" / "miller_opamp.spice").read_text() + "\n"
    deck += "\n".join(line for line in (ROOT / "benches" / "ac.sp").read_text().splitlines()[1:])
    figures = ngspice(tmp_path, "ac\n" + deck)
    assert hand_model.analyse(CORNERS["typical"])["gain_db"] == pytest.approx(figures["gain_db"], abs=0.5)


def test_crossover_within_a_factor_of_two_of_the_loop_bench(tmp_path):
    (tmp_path / "header.spice").write_text(header("typical"))
    result = run_measure("opamp.measure.loop", "--header", tmp_path / "header.spice",
                         "--netlist", ROOT / "cells" / "opamp" / "miller_opamp.spice", "--dir", tmp_path,
                         "--vicm", sizing.VICM)
    assert result.returncode == 0, result.stderr
    simulated = printed_figures(result.stdout)["crossover_ghz"]
    ratio = hand_model.analyse(CORNERS["typical"])["crossover_ghz"] / simulated
    assert 1 / 1.5 < ratio < 1.5, ratio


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


def test_output_stage_vce_at_full_bias_matches_ngspice(tmp_path):
    deck = header("typical") + (ROOT / "cells" / "opamp" / "miller_opamp.spice").read_text() + f"""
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
    hand = hand_model.analyse(CORNERS["typical"])["vce3_v"][1.0]
    assert hand == pytest.approx(simulated, abs=0.15)
