# The hand model against ngspice, one point each
import cmath
import dataclasses
import math
import re

import pytest

from conftest import CORNERS, LIBRARIES, ROOT, SCHEMATIC, bench, hand, header, ngspice, printed_figures, run_measure
from opamp import hand_model, sizing
from opamp.measure import twotone
from sg13layout.measure import read_table

# Halving every tail moves VCE3 by 0.26 V at full bias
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


# Halving or doubling the hand model's crossover moves its margin by 4.4 and 8.4 deg at typical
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


def test_table_holds_every_corner():
    text = hand_model.table({corner.name: hand_model.analyse(corner) for corner in hand_model.CORNERS})
    head = text.splitlines()[0].split()
    assert head == ["figure", "typical", "slow_hot_low", "fast_cold_high"]
    assert re.search(r"^crossover_ghz\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+$", text, re.M)


# Loop gain below one

def emitter_factor(factor):
    return dataclasses.replace(CORNERS["typical"], emitter=factor)


@pytest.mark.parametrize("factor", [13.0, 400.0])
def test_loop_gain_of_one_or_less_is_refused(factor):
    with pytest.raises(hand_model.ModelError, match=r"T0 = [0-9.e-]+ at typical is 1 or less"):
        hand_model.analyse(emitter_factor(factor))


def test_loop_gain_just_above_one_has_a_crossover():
    figures = hand_model.analyse(emitter_factor(12.7))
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
    assert hand_model.intercept_ma(sizing.GM3, 12.0, scaled) == pytest.approx(12.0 * math.sqrt(1 + local))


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
Xpair ca ba e cb bb e 0 miller_opamp_{stage}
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


# Without the local loop of the emitter resistance gm3's intercept reads 2.0 dB and gm2's 1.0 dB lower
@pytest.mark.parametrize("stage, load_ohms, base_v", [("gm3", 37.0, 1.38), ("gm2", 550.0, 1.80)])
def test_pair_intercept_matches_a_two_tone_of_the_pair(tmp_path, stage, load_ohms, base_v):
    """Output current intercept of one side, from tones at 190 and 210 MHz of 10 mV each on the bases."""
    corner = CORNERS["typical"]
    tail_ma = sizing.ratio(getattr(sizing, stage.upper()).tail_ma) * hand_model.reference(corner)[1]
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
# and why the committed one stands. The set predates the direction, and the redesign is the next issue.
MOVED = {
    "INPUT.l": (1.24, "Rf/Rin = 5 was set to make up for the padding's loss into 100 ohm; it puts the model's "
                      "gain 0.16 dB above the window's middle, and the ac bench read 12.01 to 12.32 dB, inside the "
                      "window"),
    "CINT.units": (8, "the crossover limit allows 8 units, but the committed 10 units hold the 71.1 deg that the "
                      "loop bench measured at fast_cold_high, and 8 units lower it"),
    "GM3.tail_ma": (14.0, "12 mA is short of the OIP3 target by the model (17.08 dBm at slow_hot_low), and the "
                          "14 mA that meets it is refused for the supply current"),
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
    assert len(result.refusals) == 1
    assert result.refusals[0].startswith("the gm3 tail of 14 mA puts the supply current at 24.59 mA at "
                                         "fast_cold_high, over the 24 mA allowed; the most that fits is 13 mA")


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
    supply = max(found["supply_ma"] for found in result.figures.values())
    assert hand_model.size(relaxed(supply_ma=supply)).refusals == []
    (refusal,) = hand_model.size(relaxed(supply_ma=supply - 0.01)).refusals
    assert refusal.startswith(f"the gm3 tail of {result.design.gm3.tail_ma:g} mA puts the supply current")


def test_oip3_out_of_reach_of_the_largest_tail_is_refused(monkeypatch):
    monkeypatch.setattr(hand_model, "MOST_TAIL_UNITS", 56)
    design = hand_model.with_tail(hand_model.size(relaxed(supply_ma=100.0)).design, 56)
    reach = min(hand_model.analyse(corner, design)["oip3_dbm"] for corner in hand_model.CORNERS)
    accepted = hand_model.size(relaxed(oip3_dbm=reach, supply_ma=100.0))
    assert accepted.refusals == [] and accepted.design.gm3.tail_ma == 14.0
    refusals = hand_model.size(relaxed(oip3_dbm=reach + 0.01, supply_ma=100.0)).refusals
    assert refusals == [f"no gm3 tail up to 14 mA gives OIP3 of {reach + 0.01:g} dBm"]


def test_crossover_out_of_reach_of_the_largest_cint_is_refused():
    refusals = hand_model.size(relaxed(crossover_ghz=0.01)).refusals
    assert "no Cint up to 400 units holds the crossover to 0.0 GHz" in refusals


@pytest.mark.parametrize("step, refused", [(0.0, False), (0.01, True)])
def test_input_segment_just_under_the_kit_minimum_is_refused(monkeypatch, step, refused):
    length = hand_model.size(relaxed()).design.input.l
    monkeypatch.setattr(hand_model, "SEGMENT_MINIMUM_UM", length + step)
    refusals = hand_model.size(relaxed()).refusals
    assert any(refusal.startswith("Rin needs segments of") for refusal in refusals) == refused


@pytest.mark.parametrize("changes", [{"gain_db": math.nan}, {"pm_deg": 90.0}, {"pm_deg": 0.0}, {"supply_ma": 0.0},
                                     {"crossover_ghz": -1.0}, {"oip3_dbm": True}, {"oip3_dbm": "19"}])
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


def test_size_command_prints_the_chain_and_fails_on_a_refusal(capsys):
    assert hand_model.main(["--size"]) == 1
    printed = capsys.readouterr()
    assert re.search(r"^1\. crossover -> Cint: 8 units", printed.out, re.M)
    assert re.search(r"^3\. OIP3 -> gm3 tail: at slow_hot_low", printed.out, re.M)
    committed = hand_model.analyse(CORNERS["slow_hot_low"])
    assert re.search(rf"^im3_dbm committed\s+\S+\s+{committed['im3_dbm']:.3f}\s", printed.out, re.M)
    assert committed["im3_dbm"] == pytest.approx(3 * hand_model.TONE_DBM - 2 * committed["oip3_dbm"])
    assert "hand_model: refused: the gm3 tail of 14 mA" in printed.err


def test_size_command_fails_on_an_unreadable_specification(capsys):
    assert hand_model.main(["--size", "--limits", str(ROOT / "tests" / "cases" / "garbled.toml")]) == 1
    assert "no specification rows" in capsys.readouterr().err
