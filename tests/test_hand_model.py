# The hand model against ngspice, one point each
import cmath
import dataclasses
import math
import re

import pytest

from conftest import (CORNERS, LIBRARIES, ROOT, SCHEMATIC, bench, finish_ngspice, hand, header, libraries,
                      ngspice, printed_figures, run_measure, start_ngspice)
from opamp import cells, hand_model, sizing
from sg13layout import capacitor_array
from opamp.measure import twotone
from sg13layout.measure import read_table

# Halving every tail moves VCE3 by 0.31 V at full bias
VCE_TOLERANCE = 0.1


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


# Bias reference

def with_reference_probes(text):
    """The schematic with the reference mirror's GATE output group on a new port FEED, the gate line on a
    port GATE, and a 0 V source in series with each of the reference's two resistors."""
    ports = ".subckt miller_opamp INP INN OUTP OUTN VCC GND\n"
    resistors = f"XREFERENCE1 DELTAE GND VBEE GND PGATE DELTAC GND {cells.cells()['reference'][0]}\n"
    mirror = (f"XREFERENCE_MIRROR1 PGATE STACK GATE DETECT_TAIL THRESHOLD VCC "
              f"{cells.cells()['reference_mirror'][0]}\n")
    assert text.count(ports) == 1 and text.count(resistors) == 1 and text.count(mirror) == 1
    text = text.replace(mirror, mirror.replace(" GATE ", " FEED ", 1))
    probes = "Vdelta DELTAE DELTAS 0\nVvbe VBEE VBES 0\n"
    return (text.replace(ports, ports.replace("GND", "GND FEED GATE"))
            .replace(resistors, probes + resistors.replace("DELTAE", "DELTAS").replace("VBEE", "VBES")))


def amplifier(name, *lines):
    """The amplifier at its operating point with the reference's probes, and lines of its own."""
    return "\n".join(["amplifier", header(name) + with_reference_probes(SCHEMATIC.read_text()),
                      "Vvcc vcc 0 {vdd}", f"Vcm cm 0 {sizing.VICM}",
                      "Xdut cm cm outp outn vcc 0 feed gate miller_opamp", "Rload outp outn 100",
                      *lines, ".end"]) + "\n"


REFERENCE_PRINTS = """Vfeed feed gate 0
.control
op
let gate_ma = i(vfeed) * 1000
let delta_ma = i(v.xdut.vdelta) * 1000
let vbe_ma = i(v.xdut.vvbe) * 1000
let vce3 = v(xdut.colp) - v(xdut.e3)
echo "gate_ma = $&gate_ma"
echo "delta_ma = $&delta_ma"
echo "vbe_ma = $&vbe_ma"
echo "vce3 = $&vce3"
.endc"""


@pytest.fixture(scope="module")
def reference_runs(tmp_path_factory):
    """The gate line's current and the reference's two branches in ngspice, by corner."""
    folder = tmp_path_factory.mktemp("reference")
    processes = {name: start_ngspice(folder / name, amplifier(name, REFERENCE_PRINTS)) for name in LIBRARIES}
    return {name: finish_ngspice(process) for name, process in processes.items()}


def test_reference_probes_leave_the_operating_point(reference_runs, tmp_path):
    assert reference_runs["typical"]["vce3"] == pytest.approx(plain_vce3(tmp_path), abs=1e-4)


# The ten output units sit about 1 V further from their diode's VSD and carry 2 % more than it in ngspice,
# which the model leaves out
@pytest.mark.parametrize("name", list(LIBRARIES))
def test_reference_matches_ngspice(reference_runs, name):
    model, found = hand_model.reference(CORNERS[name]), reference_runs[name]
    assert model.gate_ma == pytest.approx(found["gate_ma"], rel=0.05)
    # Each branch on its own, since their sum is flat over temperature and would hide a swapped sense
    assert model.delta_ma == pytest.approx(found["delta_ma"], rel=0.05)
    assert model.vbe_ma == pytest.approx(found["vbe_ma"], rel=0.05)


@pytest.mark.parametrize("name", ["slow_hot_low", "fast_cold_high"])
def test_reference_spread_matches_ngspice(reference_runs, name):
    model = hand_model.reference(CORNERS[name]).gate_ma / hand_model.reference(CORNERS["typical"]).gate_ma - 1
    found = reference_runs[name]["gate_ma"] / reference_runs["typical"]["gate_ma"] - 1
    # A quarter of the spread, so that a spread half or twice as large fails
    assert model == pytest.approx(found, rel=0.25)


# The kit's VBIC card lowers the transfer current by the base-emitter depletion charge over ver, which
# the model leaves out, so ngspice reads VBE about 3.5 mV higher. Self-heating is off, which keeps the
# junction at the corner's temperature.
@pytest.mark.parametrize("name", list(LIBRARIES))
def test_vbe_is_the_kit_models(tmp_path, name):
    current_ma = hand_model.reference(CORNERS[name]).branch_ma
    deck = f"""vbe
{header(name)}
Idiode 0 base {current_ma:.6g}m
Xdiode base base 0 0 npn13G2 Nx=1 le=0.9u we=0.07u selft=0
.control
op
let vbe = v(base)
echo "vbe = $&vbe"
.endc
.end
"""
    assert hand_model.vbe(current_ma, CORNERS[name]) == pytest.approx(ngspice(tmp_path, deck)["vbe"], abs=0.005)


def test_closed_loop_gain_matches_ngspice(tmp_path):
    figures = ngspice(tmp_path, bench("typical", "ac.sp"))
    assert hand("typical")["gain_db"] == pytest.approx(figures["gain_db"], abs=0.15)


def test_crossover_within_a_factor_of_one_and_a_half_of_the_loop_bench(loop_bench):
    ratio = hand("typical")["crossover_ghz"] / loop_bench("typical")["crossover_ghz"]
    assert 1 / 1.5 < ratio < 1.5, ratio


# Halving or doubling the hand model's crossover moves its margin by 4.0 and 7.7 deg at typical
@pytest.mark.parametrize("name", [
    pytest.param("typical", marks=pytest.mark.xfail(strict=True, reason="misses:hand_phase_margin_typical")),
    pytest.param("fast_cold_high",
                 marks=pytest.mark.xfail(strict=True, reason="misses:hand_phase_margin_fast_cold_high")),
])
def test_phase_margin_matches_the_loop_bench(loop_bench, name):
    assert hand(name)["pm_deg"] == pytest.approx(loop_bench(name)["pm_deg"], abs=4.5)


# Half the 6 dB of a factor of two in T
@pytest.mark.parametrize("name", ["typical", "fast_cold_high"])
def test_loop_gain_at_200_mhz_matches_the_loop_bench(loop_bench, name):
    assert hand(name)["t200_db"] == pytest.approx(loop_bench(name)["t200_db"], abs=3.0)


def test_supply_current_matches_the_op_bench(tmp_path):
    figures = ngspice(tmp_path, bench("typical", "op.sp"))
    assert hand("typical")["supply_ma"] == pytest.approx(figures["idd_ma"], rel=0.06)


# The sizing direction keeps this much of the supply_current row for the model's error
@pytest.mark.parametrize("name", [
    "typical", "slow_hot_low",
    pytest.param("fast_cold_high", marks=pytest.mark.xfail(strict=True, reason="misses:hand_supply_fast_cold_high")),
])
def test_supply_current_within_the_sizing_margin_of_the_op_bench(tmp_path, name):
    figures = ngspice(tmp_path, bench(name, "op.sp"))
    assert hand(name)["supply_ma"] == pytest.approx(figures["idd_ma"], abs=hand_model.SUPPLY_MARGIN_MA)


# The supply_current_hot row's case, each corner at 85 C
@pytest.mark.parametrize("name", [
    "typical", "slow_hot_low",
    pytest.param("fast_cold_high",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                           reason="misses:hand_supply_hot_fast_cold_high")),
])
def test_supply_current_at_85_c_within_the_sizing_margin_of_the_op_bench(tmp_path, name):
    mos, passive = LIBRARIES[name]
    title, *body = (ROOT / "benches" / "op.sp").read_text().splitlines()
    corner = hand_model.hot(CORNERS[name])
    deck = "\n".join([title, libraries(mos, passive, passive, corner.temp, corner.vdd) + SCHEMATIC.read_text(),
                      *body]) + "\n"
    figures = ngspice(tmp_path, deck)
    assert hand_model.analyse(corner)["supply_ma"] == pytest.approx(figures["idd_ma"],
                                                                   abs=hand_model.SUPPLY_MARGIN_MA)


def test_table_holds_every_corner():
    text = hand_model.table({corner.name: hand_model.analyse(corner) for corner in hand_model.CORNERS})
    head = text.splitlines()[0].split()
    assert head == ["figure", "typical", "slow_hot_low", "fast_cold_high"]
    assert re.search(r"^crossover_ghz\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+$", text, re.M)


# Loop gain below one

def emitter_factor(factor):
    return dataclasses.replace(CORNERS["typical"], emitter=factor)


@pytest.mark.parametrize("factor", [13.5, 30.0])
def test_loop_gain_of_one_or_less_is_refused(factor):
    with pytest.raises(hand_model.ModelError, match=r"T0 = [0-9.e-]+ at typical is 1 or less"):
        hand_model.analyse(emitter_factor(factor))


def test_loop_gain_just_above_one_has_a_crossover():
    figures = hand_model.analyse(emitter_factor(13.0))
    assert 0 < figures["t0_db"] < 20 * math.log10(1.1)
    assert 0 < figures["crossover_ghz"] < 1


def test_reference_without_an_operating_point_is_refused():
    # An emitter resistance this large leaves the stack no current at which both branches fit under VCC
    with pytest.raises(hand_model.ModelError, match=r"the stack of the reference has no root between .* at typical"):
        hand_model.reference(emitter_factor(60.0))


def test_hand_model_command_fails_on_a_loop_gain_below_one(monkeypatch, capsys):
    monkeypatch.setattr(hand_model, "CORNERS", [emitter_factor(30.0)])
    assert hand_model.main([]) == 1
    assert "T0" in capsys.readouterr().err


# gm3 VCE

def plain_vce3(folder):
    """VCE3 of the schematic as it is at typical."""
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
    return ngspice(folder, "op\n" + deck)["vce3"]


def test_output_stage_vce_at_full_bias_matches_ngspice(tmp_path):
    assert hand("typical")["vce3_v"][1.0] == pytest.approx(plain_vce3(tmp_path), abs=VCE_TOLERANCE)


@pytest.fixture(scope="module")
def partial_bias(reference_runs, tmp_path_factory):
    """VCE3 at typical with the gate line fed shares of its own current by an ideal source, by share."""
    shares = (1.0, 0.3, 0.05)
    full = reference_runs["typical"]
    # The output units' drains sit on VCC, so they carry nothing
    steps = ["Vpark feed vcc 0", "Iforce vcc gate 0", ".control"]
    for index, share in enumerate(shares):
        steps += [f"alter @iforce[dc] = {share * full['gate_ma'] * 1e-3:.6e}", "op",
                  "let vce3 = v(xdut.colp) - v(xdut.e3)", f'echo "vce3_{index} = $&vce3"']
    forced = ngspice(tmp_path_factory.mktemp("partial_bias"), amplifier("typical", *steps, ".endc"))
    found = {share: forced[f"vce3_{index}"] for index, share in enumerate(shares)}
    found["unforced"] = full["vce3"]
    return found


def test_forced_gate_current_holds_the_operating_point(partial_bias):
    assert partial_bias[1.0] == pytest.approx(partial_bias["unforced"], abs=1e-3)


@pytest.mark.parametrize("share", [
    pytest.param(0.05, marks=pytest.mark.xfail(strict=True, reason="misses:hand_vce3_at_5_percent")),
    pytest.param(0.3, marks=pytest.mark.xfail(strict=True, reason="misses:hand_vce3_at_30_percent")),
])
def test_output_stage_vce_at_partial_bias_matches_ngspice(partial_bias, share):
    assert hand("typical")["vce3_v"][share] == pytest.approx(partial_bias[share], abs=VCE_TOLERANCE)



# Start-up release

def release_sweep(folder, name):
    """The supply where the schematic's tails come on in a quasi-static sweep with the inputs at VICM, and
    gm3's VCE at that step."""
    corner = CORNERS[name]
    deck = header(name) + SCHEMATIC.read_text() + f"""
Vvcc vcc 0 0
Vcm cm 0 {sizing.VICM}
Xdut cm cm outp outn vcc 0 miller_opamp
Rload outp outn 100
.control
set wr_singlescale
set wr_vecnames
dc vvcc 0 {corner.vdd} 0.005
let supply = -i(vvcc)
let vce3 = v(xdut.colp) - v(xdut.e3)
wrdata sweep.dat v(vcc) supply vce3
.endc
.end
"""
    ngspice(folder, "release sweep\n" + deck)
    table = read_table(folder / "sweep.dat", ["v(vcc)", "supply", "vce3"])
    final = table["supply"][-1]
    index = next(index for index, current in enumerate(table["supply"]) if current > final / 2)
    return table["v(vcc)"][index], table["vce3"][index]


@pytest.mark.parametrize("name", ["typical", "slow_hot_low", "fast_cold_high"])
def test_release_and_output_stage_vce_there_match_ngspice(tmp_path, name):
    supply, vce3 = release_sweep(tmp_path, name)
    model_supply, model_vce3 = hand_model.release(CORNERS[name])
    assert model_supply == pytest.approx(supply, abs=0.05)
    assert model_vce3 == pytest.approx(vce3, abs=0.15)


# OIP3

# Tones at 190 and 210 MHz in a 100 ns window, for the pair-alone runs
TONE_SPACING_HZ = 10e6
TONE_BINS = (19, 21)
SETTLE_S = 20e-9
STEP_S = 20e-12


# Distortion terms

def test_gain_falls_to_two_thirds_of_the_junction_at_the_knee():
    corner = dataclasses.replace(CORNERS["typical"], emitter=0.0)
    side = hand_model.KNEE_MA * sizing.GM3.emitters
    assert hand_model.gm(sizing.GM3, side, corner) == pytest.approx(hand_model.junction_gm(side, corner) * 2 / 3)


@pytest.mark.parametrize("local", [0.0, 3.0])
def test_intercept_rises_by_the_root_of_one_plus_the_local_loop_gain(local):
    corner = CORNERS["typical"]
    factor = local / (hand_model.junction_gm(sizing.GM3.tail_ma / 2, corner)
                      * hand_model.emitter_ohms(sizing.GM3, corner))
    scaled = dataclasses.replace(corner, emitter=factor)
    tail_ma = sizing.GM3.tail_ma
    assert hand_model.intercept_ma(sizing.GM3, tail_ma, scaled) == pytest.approx(tail_ma * math.sqrt(1 + local))


def test_solve_finds_a_complex_solution_with_a_zero_pivot():
    matrix = [[0, 1j, 2], [1, 0, -1], [3, 1 - 1j, 0]]
    answer = [1 + 2j, -1j, 0.5]
    vector = [sum(value * known for value, known in zip(row, answer)) for row in matrix]
    assert hand_model.solve(matrix, vector) == pytest.approx(answer)


def pair_deck(name, stage, tail_ma, load_ohms, base_v):
    """One pair of the schematic with an ideal tail, ideal base drive and equal collector loads."""
    low, high = TONE_BINS
    collector_v = base_v + 0.27 + tail_ma / 2e3 * load_ohms
    return "pair two-tone\n" + header(name) + SCHEMATIC.read_text() + f"""
Vbase middle 0 {base_v}
Vlow diff tone 0 sin(0 10m {low * TONE_SPACING_HZ:g})
Vhigh tone 0 0 sin(0 10m {high * TONE_SPACING_HZ:g})
Ea ba middle diff 0 0.5
Eb bb middle diff 0 -0.5
Itail e 0 {tail_ma:.6g}m
Vca ta 0 {collector_v:.6g}
Vcb tb 0 {collector_v:.6g}
Ra ta ca {load_ohms}
Rb tb cb {load_ohms}
Xpair ca ba e cb bb e 0 {cells.cells()[stage][0]}
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear maxord=2
.control
set num_threads=1
tran {STEP_S:g} {SETTLE_S + 1 / TONE_SPACING_HZ:g} {SETTLE_S:g} {STEP_S:g}
linearize i(vca) i(vcb)
let out = (i(vca) - i(vcb)) / 2
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata pair.dat out
.endc
.end
"""


# Without the local loop of the emitter resistance gm3's intercept reads 2.3 dB and gm2's 1.0 dB lower
@pytest.mark.parametrize("stage, load_ohms, base_v", [("gm3", 37.0, 1.38), ("gm2", 550.0, 1.80)])
def test_pair_intercept_matches_a_two_tone_of_the_pair(tmp_path, stage, load_ohms, base_v):
    """Output current intercept of one side, from tones at 190 and 210 MHz of 10 mV each on the bases."""
    corner = CORNERS["typical"]
    tail_ma = sizing.ratio(getattr(sizing, stage.upper()).tail_ma) * hand_model.reference(corner).unit_ma
    ngspice(tmp_path, pair_deck("typical", stage, tail_ma, load_ohms, base_v))
    table = read_table(tmp_path / "pair.dat", ["time", "out"])
    samples = table["out"][:round(1 / TONE_SPACING_HZ / STEP_S)]
    low, high = TONE_BINS
    tone = sum(twotone.bin_amplitude(samples, index) for index in TONE_BINS) / 2
    product = max(twotone.bin_amplitude(samples, index) for index in (2 * low - high, 2 * high - low))
    simulated = tone * math.sqrt(tone / product) * 1e3
    model = hand_model.intercept_ma(getattr(sizing, stage.upper()), tail_ma, corner)
    assert model == pytest.approx(simulated, rel=0.06)


def with_current_probes(text):
    """The schematic with a 0 V source in series with every gm2 and gm3 collector."""
    for instance, nodes in (("XGM21", ("C2P", "C2N")), ("XGM31", ("COLP", "COLN"))):
        (line,) = [line for line in text.splitlines() if line.startswith(instance + " ")]
        fields = line.split()
        fields[1], fields[4] = nodes[0] + "Q", nodes[1] + "Q"
        probes = "\n".join(f"V{instance}{node} {node} {node}Q 0" for node in nodes)
        text = text.replace(line + "\n", probes + "\n" + " ".join(fields) + "\n")
    return text


def transfer_run(folder, name, drive, sink3, sink2):
    deck = "transfers\n" + header(name) + with_current_probes(SCHEMATIC.read_text()) + f"""
Vvcc vcc 0 {{vdd}}
Vcm cm 0 {sizing.VICM}
Vdrive diff 0 dc 0 ac {drive}
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Xdut inp inn outp outn vcc 0 miller_opamp
Rload outp outn 100
Isink3p xdut.colp 0 dc 0 ac {sink3}
Isink3n xdut.coln 0 dc 0 ac {sink3} 180
Isink2p xdut.c2p 0 dc 0 ac {sink2}
Isink2n xdut.c2n 0 dc 0 ac {sink2} 180
.control
ac lin 1 200meg 200meg
let col = (v(xdut.colp) - v(xdut.coln)) / 2
let i3 = (i(v.xdut.vxgm31colp) - i(v.xdut.vxgm31coln)) / 2
let i2 = (i(v.xdut.vxgm21c2p) - i(v.xdut.vxgm21c2n)) / 2
let col_re = real(col)
let col_im = imag(col)
let i3_re = real(i3)
let i3_im = imag(i3)
let i2_re = real(i2)
let i2_im = imag(i2)
echo "col_re = $&col_re"
echo "col_im = $&col_im"
echo "i3_re = $&i3_re"
echo "i3_im = $&i3_im"
echo "i2_re = $&i2_re"
echo "i2_im = $&i2_im"
.endc
.end
"""
    found = ngspice(folder, deck)
    return {key: complex(found[f"{key}_re"], found[f"{key}_im"]) for key in ("col", "i3", "i2")}


# OIP3 moves by 10 log10 of y cubed times z, so 15 % is 1.8 dB through y and 0.6 dB through z; z3
# without the Miller loop around gm3 reads 60 % high at typical
@pytest.mark.parametrize("name", list(LIBRARIES))
def test_distortion_transfers_match_ngspice(tmp_path, name):
    driven = transfer_run(tmp_path / "drive", name, 1, 0, 0)
    simulated = {"y3": driven["i3"] / driven["col"], "y2": driven["i2"] / driven["col"],
                 "z3": transfer_run(tmp_path / "sink3", name, 0, 1, 0)["col"],
                 "z2": transfer_run(tmp_path / "sink2", name, 0, 0, 1)["col"]}
    model = hand_model.transfers(hand_model.half_circuit(CORNERS[name], hand_model.Design()), 200e6)
    for key, value in simulated.items():
        assert abs(model[key]) == pytest.approx(abs(value), rel=0.15), key
        assert math.degrees(cmath.phase(model[key] / value)) == pytest.approx(0, abs=10), key


# Sizing direction

def spec_targets():
    return hand_model.specification_targets(ROOT / "signoff" / "miller_opamp.limits.toml")


def test_targets_carry_the_stated_margins():
    targets = spec_targets()
    assert targets.gain_db == pytest.approx((11.54 + 12.54) / 2)
    assert (targets.pm_deg, targets.oip3_dbm, targets.supply_ma) == pytest.approx((70, 19, 24))
    assert targets.crossover_ghz == pytest.approx(321 * 25 / 350)


# Values of sizing.py that differ from the direction's result on the specification: the derived value
# and why the committed one stands
MOVED = {
    "GM3.tail_ma": (12.5, "the direction derives 12.5 mA since the start-up of step 6 took the start-up resistor's "
                          "current out of the reference; a 12 mA tail on the schematic of commit 208e2a7 read 18.29 dBm "
                          "at slow_hot_low on the two-tone bench, 0.29 dB over the oip3 row and 0.71 dB under the model, "
                          "so the committed 14.5 mA stands"),
}


def test_direction_holds_the_committed_set_or_names_each_value_moved():
    result = hand_model.size(spec_targets())
    design = result.design
    # Each derived value, and whether the committed one is it within the rounding
    found = {"INPUT.l": (design.input.l, abs(sizing.INPUT.l - result.input_exact_um) <= 0.005),
             "CINT.units": (design.cint.units, design.cint.units == sizing.CINT.units),
             "GM3.tail_ma": (design.gm3.tail_ma, design.gm3.tail_ma == sizing.GM3.tail_ma)}
    for key, (value, held) in found.items():
        if key in MOVED:
            assert not held and value == pytest.approx(MOVED[key][0]), key
        else:
            assert held, (key, value)
    assert result.refusals == []


def test_direction_meets_the_targets_it_was_given():
    targets = spec_targets()
    figures = hand_model.size(targets).figures
    assert min(found["oip3_dbm"] for found in figures.values()) >= targets.oip3_dbm
    assert min(found["pm_deg"] for found in figures.values()) >= targets.pm_deg
    assert max(found["crossover_ghz"] for found in figures.values()) <= targets.crossover_ghz
    gains = [found["gain_db"] for found in figures.values()]
    assert (min(gains) + max(gains)) / 2 == pytest.approx(targets.gain_db, abs=0.02)


def test_direction_does_not_hang_on_the_order_of_the_corners():
    forward = hand_model.size(spec_targets())
    backward = hand_model.size(spec_targets(), list(reversed(hand_model.CORNERS)))
    assert backward.design == forward.design and backward.refusals == forward.refusals


@pytest.mark.parametrize("least", [True, False])
def test_worst_picks_either_way_in_either_order(least):
    for figures in ({"a": {"x": 1.0}, "b": {"x": 2.0}}, {"b": {"x": 2.0}, "a": {"x": 1.0}}):
        assert hand_model.worst(figures, "x", least) == (("a", 1.0) if least else ("b", 2.0))


@pytest.mark.parametrize("tail_ma, odd", [(14.0, False), (13.75, True)])
def test_odd_mirror_ratio_is_refused(tail_ma, odd):
    design = hand_model.with_tail(hand_model.Design(), round(tail_ma / sizing.BIAS_UNIT_MA))
    if odd:
        with pytest.raises(hand_model.ModelError, match="55 bias units, an odd count"):
            hand_model.analyse(CORNERS["typical"], design)
    else:
        assert hand_model.analyse(CORNERS["typical"], design)["oip3_dbm"] > 0


def relaxed(**changes):
    """Spec targets with an OIP3 that fits the supply current, and other changes."""
    return dataclasses.replace(spec_targets(), **dict({"oip3_dbm": 18.0}, **changes))


def test_supply_current_just_within_the_limit_is_accepted_and_just_past_it_refused():
    result = hand_model.size(relaxed())
    assert result.refusals == []
    supply = max(found["supply_ma"] for found in result.supplies.values())
    assert supply == max(found["supply_ma"] for found in result.figures.values())
    assert hand_model.size(relaxed(supply_ma=supply)).refusals == []
    (refusal,) = hand_model.size(relaxed(supply_ma=supply - 0.01)).refusals
    assert refusal.startswith(f"the gm3 tail of {result.design.gm3.tail_ma:g} mA puts the supply current")


def test_supply_current_at_85_c_just_past_the_limit_is_refused(monkeypatch):
    # The model draws less when hot, so a hot case with more supply stands in for one that draws more
    monkeypatch.setattr(hand_model, "hot", lambda corner: dataclasses.replace(
        corner, name=f"{corner.name} hot", vdd=corner.vdd + 0.2))
    result = hand_model.size(relaxed())
    corner, supply = hand_model.worst(result.supplies, "supply_ma", False)
    assert corner == "fast_cold_high hot"
    assert supply > max(found["supply_ma"] for found in result.figures.values())
    assert hand_model.size(relaxed(supply_ma=supply)).refusals == []
    (refusal,) = hand_model.size(relaxed(supply_ma=supply - 0.01)).refusals
    assert f"puts the supply current at {supply:.2f} mA at fast_cold_high hot" in refusal


def test_oip3_out_of_reach_of_the_largest_tail_is_refused(monkeypatch):
    monkeypatch.setattr(hand_model, "MOST_TAIL_UNITS", 56)
    # A target past reach draws the Cint that a target at reach draws, where a relaxed one draws fewer units
    design = hand_model.with_tail(hand_model.size(relaxed(oip3_dbm=20.5, supply_ma=100.0)).design, 56)
    reach = min(hand_model.analyse(corner, design)["oip3_dbm"] for corner in hand_model.CORNERS)
    accepted = hand_model.size(relaxed(oip3_dbm=reach, supply_ma=100.0))
    assert accepted.refusals == [] and accepted.design.gm3.tail_ma == 14.0
    refusals = hand_model.size(relaxed(oip3_dbm=reach + 0.01, supply_ma=100.0)).refusals
    assert refusals == [f"no gm3 tail up to 14 mA gives OIP3 of {reach + 0.01:g} dBm"]


def test_crossover_out_of_reach_of_the_largest_cint_is_refused():
    refusals = hand_model.size(relaxed(crossover_ghz=0.01)).refusals
    assert "no Cint up to 400 units holds the crossover to 0.0 GHz" in refusals


def test_cint_steps_only_through_counts_the_array_draws():
    # A 16 GHz crossover once took 10 units, which four rows cannot hold in ABBA columns
    cint = hand_model.size(relaxed(crossover_ghz=16.0, supply_ma=100.0)).design.cint
    assert (cint.units, cint.rows) == (16, 4)
    capacitor_array.check_counts("CINT", cint.units, cint.rows)
    with pytest.raises(hand_model.SizingError, match="rows must divide the 10 units per capacitor, got 4"):
        hand_model.with_cint(hand_model.Design(), 10)


def test_gain_outside_the_row_at_a_fourth_corner_is_refused():
    # slow_hot_low with four times its emitter resistance, so that Rin set for the middle leaves both ends
    base = CORNERS["slow_hot_low"]
    degenerate = dataclasses.replace(base, name="slow_hot_low degenerate", emitter=4 * base.emitter)
    result = hand_model.size(spec_targets(), [*hand_model.CORNERS, degenerate])
    least = result.figures["slow_hot_low degenerate"]["gain_db"]
    most = result.figures["fast_cold_high"]["gain_db"]
    assert least < 11.54 and most > 12.54
    assert f"the gain is {least:.2f} dB at slow_hot_low degenerate, under the row's 11.54 dB" in result.refusals
    assert f"the gain is {most:.2f} dB at fast_cold_high, over the row's 12.54 dB" in result.refusals


@pytest.mark.parametrize("least", [True, False])
def test_gain_just_past_either_end_of_its_window_is_refused(least):
    figures = hand_model.size(relaxed()).figures
    name, gain = hand_model.worst(figures, "gain_db", least)
    bound = "gain_least_db" if least else "gain_most_db"
    assert hand_model.size(relaxed(**{bound: gain})).refusals == []
    step = 0.01 if least else -0.01
    refusals = hand_model.size(relaxed(**{bound: gain + step})).refusals
    assert refusals == [f"the gain is {gain:.2f} dB at {name}, {'under' if least else 'over'} the row's "
                        f"{gain + step:g} dB"]


@pytest.mark.parametrize("step, refused", [(0.0, False), (0.01, True)])
def test_input_segment_just_under_the_kit_minimum_is_refused(monkeypatch, step, refused):
    length = hand_model.size(relaxed()).design.input.l
    monkeypatch.setattr(hand_model, "SEGMENT_MINIMUM_UM", length + step)
    refusals = hand_model.size(relaxed()).refusals
    assert any(refusal.startswith("Rin needs segments of") for refusal in refusals) == refused


@pytest.mark.parametrize("changes", [{"gain_db": math.nan}, {"pm_deg": 90.0}, {"pm_deg": 0.0}, {"supply_ma": 0.0},
                                     {"crossover_ghz": -1.0}, {"oip3_dbm": True}, {"oip3_dbm": "19"},
                                     {"gain_least_db": 12.1}, {"gain_most_db": 12.0}, {"gain_most_db": math.inf}])
def test_nonsense_targets_are_refused(changes):
    with pytest.raises(hand_model.SizingError):
        dataclasses.replace(spec_targets(), **changes)


def limits_without(tmp_path, old, new):
    text = (ROOT / "signoff" / "miller_opamp.limits.toml").read_text()
    assert text.count(old) == 1
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, words", [
    ('name = "oip3"\n', 'name = "oip3_typical"\n', "0 rows named oip3"),
    ('name = "gain"\nfigure = "ac.gain_db"\nmin = 11.54\nmax = 12.54',
     'name = "gain"\nfigure = "ac.gain_db"\nmin = 12.54\nmax = 11.54',
     "window 12.54 to 11.54 dB is empty"),
    ('figure = "op.idd_ma"\nmax = 25', 'figure = "op.idd_ma"\nmax = "25"', "row supply_current has no number max"),
    ('name = "vce"\n', 'name = "gain"\n', "2 rows named gain"),
])
def test_missing_or_garbled_rows_are_refused(tmp_path, old, new, words):
    with pytest.raises(hand_model.SizingError, match=re.escape(words)):
        hand_model.specification_targets(limits_without(tmp_path, old, new))


@pytest.mark.parametrize("path", [ROOT / "tests" / "cases" / "garbled.toml", ROOT / "tests" / "cases" / "missing.toml"])
def test_unreadable_specification_is_refused(path):
    with pytest.raises(hand_model.SizingError, match="no specification rows"):
        hand_model.specification_targets(path)


def test_size_command_prints_the_chain(capsys):
    assert hand_model.main(["--size"]) == 0
    printed = capsys.readouterr()
    assert re.search(r"^1\. crossover -> Cint: 8 units", printed.out, re.M)
    assert re.search(r"^3\. OIP3 -> gm3 tail: at slow_hot_low", printed.out, re.M)
    committed = hand_model.analyse(CORNERS["slow_hot_low"])
    assert re.search(rf"^im3_dbm committed\s+\S+\s+{committed['im3_dbm']:.3f}\s", printed.out, re.M)
    assert committed["im3_dbm"] == pytest.approx(3 * hand_model.TONE_DBM - 2 * committed["oip3_dbm"])
    assert printed.err == ""


def test_size_command_fails_on_a_refusal(tmp_path, capsys):
    limits = limits_without(tmp_path, 'figure = "op.idd_ma"\nmax = 25', 'figure = "op.idd_ma"\nmax = 20')
    assert hand_model.main(["--size", "--limits", str(limits)]) == 1
    assert "hand_model: refused: the gm3 tail of 12.5 mA puts the supply current" in capsys.readouterr().err


def test_size_command_fails_on_an_unreadable_specification(capsys):
    assert hand_model.main(["--size", "--limits", str(ROOT / "tests" / "cases" / "garbled.toml")]) == 1
    assert "no specification rows" in capsys.readouterr().err
