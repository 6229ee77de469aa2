# The two-tone measurement on synthetic records, and the bench against the hand model
import math
import re
import tomllib

import pytest

from conftest import LIBRARIES, ROOT, bench, finish_ngspice, hand, printed_figures, run_measure, start_ngspice
from opamp import sizing
from opamp.measure import twotone
from sg13layout.measure import MeasureError

LOW, HIGH = 200e6, 205e6
SPAN = 200e-9
COUNT = 8192
START = 100e-9
LEVELS = (-25.0, -20.0, -15.0)
FORMULA_LEVEL = -15.0


def oip3_row():
    rows = tomllib.loads((ROOT / "signoff" / "miller_opamp.limits.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "oip3"]
    return row


def amplitude(dbm):
    """Peak voltage of a tone of this power in the load."""
    return math.sqrt(2 * sizing.LOAD * 1e-3 * 10 ** (dbm / 10))


def write_record(path, signal, span=SPAN, count=COUNT, times=None):
    """A record as the bench's wrdata writes it, the window's closing sample included."""
    times = times or [START + index * span / count for index in range(count + 1)]
    lines = ["time out"] + [f"{time:.12e} {signal(time - START):.12e}" for time in times]
    path.write_text("\n".join(lines) + "\n")
    return path


def tones(amplitudes):
    """A sum of cosines, amplitude by frequency."""
    return lambda time: sum(value * math.cos(2 * math.pi * frequency * time)
                            for frequency, value in amplitudes.items())


def cubic(linear, cubed, drive):
    """Two tones of a drive amplitude through y = linear x - cubed x^3."""
    def signal(time):
        x = drive * (math.cos(2 * math.pi * LOW * time) + math.cos(2 * math.pi * HIGH * time))
        return linear * x - cubed * x ** 3
    return signal


def cubic_for(oip3_dbm, linear=4.0):
    """The cubed coefficient whose intercept is oip3_dbm, from the input intercept sqrt(4 a1 / (3 a3))."""
    input_intercept = amplitude(oip3_dbm) / linear
    return 4 * linear / (3 * input_intercept ** 2)


def write_cubic(folder, oip3_dbm, levels, linear=4.0):
    cubed = cubic_for(oip3_dbm, linear)
    for level in levels:
        write_record(folder / twotone.record_name(level), cubic(linear, cubed, amplitude(level) / linear))
    return folder


def write_slopes(folder, fund_slope, im3_slope, levels=LEVELS, lower=0.0, upper=0.0):
    """Records whose tones follow the level with the given slopes; the sidebands may sit apart by dB."""
    for level in levels:
        fund = fund_slope * (level + 15) - 15
        im3 = im3_slope * (level + 15) - 90
        write_record(folder / twotone.record_name(level), tones({
            LOW: amplitude(fund), HIGH: amplitude(fund),
            2 * LOW - HIGH: amplitude(im3 + lower), 2 * HIGH - LOW: amplitude(im3 + upper)}))
    return folder


def measure(folder, levels=LEVELS, formula_level=FORMULA_LEVEL, tone_pair=(LOW, HIGH)):
    return twotone.measure(folder, tone_pair, list(levels), formula_level)


# Synthetic records

def test_cubic_gives_its_intercept_by_formula_and_by_fit(tmp_path):
    figures = measure(write_cubic(tmp_path, 20.0, (-45.0, -40.0, -35.0)), (-45.0, -40.0, -35.0), -35.0)
    assert figures["oip3_dbm"] == pytest.approx(20.0, abs=0.01)
    assert figures["oip3_fit_dbm"] == pytest.approx(20.0, abs=0.01)
    assert figures["fund_slope"] == pytest.approx(1.0, abs=1e-3)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=1e-3)
    assert figures["fund_dbm"] == pytest.approx(-35.0, abs=0.01)
    assert figures["im3_dbm"] == pytest.approx(-35.0 - 2 * 55.0, abs=0.02)


@pytest.mark.parametrize("oip3_dbm, meets", [(17.99, False), (18.01, True)])
def test_intercept_just_either_side_of_the_row(tmp_path, oip3_dbm, meets):
    row = oip3_row()
    figures = measure(write_cubic(tmp_path, oip3_dbm, (-45.0, -40.0, -35.0)), (-45.0, -40.0, -35.0), -35.0)
    assert (figures["oip3_dbm"] >= row["min"]) is meets
    assert (figures["oip3_fit_dbm"] >= row["min"]) is meets


@pytest.mark.parametrize("lower, upper", [(0.0, 6.0), (6.0, 0.0)])
def test_worse_sideband_sets_the_intercept(tmp_path, lower, upper):
    figures = measure(write_slopes(tmp_path, 1.0, 3.0, lower=lower, upper=upper))
    assert figures["im3_dbm"] == pytest.approx(-84.0, abs=1e-6)
    assert figures["oip3_dbm"] == pytest.approx(-15 + (-15 + 84) / 2, abs=1e-6)


@pytest.mark.parametrize("fund_slope, im3_slope, good", [
    (1.0, 3.29, True), (1.0, 3.31, False), (1.0, 2.71, True), (1.0, 2.69, False),
    (1.09, 3.0, True), (1.11, 3.0, False), (0.91, 3.0, True), (0.89, 3.0, False),
])
def test_slopes_outside_their_bands_are_an_error(tmp_path, fund_slope, im3_slope, good):
    write_slopes(tmp_path, fund_slope, im3_slope)
    if good:
        figures = measure(tmp_path)
        assert figures["fund_slope"] == pytest.approx(fund_slope, abs=1e-6)
        assert figures["im3_slope"] == pytest.approx(im3_slope, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="slope"):
            measure(tmp_path)


def test_one_level_gives_the_formula_alone(tmp_path):
    figures = measure(write_slopes(tmp_path, 1.0, 3.0, levels=(-15.0,)), (-15.0,))
    assert set(figures) == {"oip3_dbm", "fund_dbm", "im3_dbm"}


def test_window_without_whole_periods_is_refused(tmp_path):
    write_slopes(tmp_path, 1.0, 3.0)
    with pytest.raises(MeasureError, match="not a whole number"):
        measure(tmp_path, tone_pair=(200e6, 202.5e6))


def test_window_of_the_wrong_length_is_refused(tmp_path):
    for level in LEVELS:
        write_record(tmp_path / twotone.record_name(level), tones({LOW: 0.01, HIGH: 0.01}), span=230e-9)
    with pytest.raises(MeasureError, match="not a whole number"):
        measure(tmp_path)


def test_sample_count_other_than_a_power_of_two_is_refused(tmp_path):
    for level in LEVELS:
        write_record(tmp_path / twotone.record_name(level), tones({LOW: 0.01, HIGH: 0.01}), count=8000)
    with pytest.raises(MeasureError, match="not a power of two"):
        measure(tmp_path)


def test_sample_off_the_grid_is_refused(tmp_path):
    times = [START + index * SPAN / COUNT for index in range(COUNT + 1)]
    times[100] += 0.01 * SPAN / COUNT
    for level in LEVELS:
        write_record(tmp_path / twotone.record_name(level), tones({LOW: 0.01, HIGH: 0.01}), times=times)
    with pytest.raises(MeasureError, match="off the uniform grid"):
        measure(tmp_path)


def test_formula_level_must_be_measured(tmp_path):
    with pytest.raises(MeasureError, match="not one of the levels"):
        measure(write_slopes(tmp_path, 1.0, 3.0), formula_level=-10.0)


# The tone plan

# A record of 256 samples in 200 ns is sampled at 1.28 GHz, so harmonics above 640 MHz alias
SHORT = 256
SCALE = {"p": 1e-12, "n": 1e-9}


def write_plan(folder, tone_pair, harmonics=(), im3_dbm=None, span=SPAN, count=COUNT):
    """Both tones at -15 dBm, harmonics at -60 dBm by order and tone, and both IM3 products if a level is given."""
    low, high = sorted(tone_pair)
    amplitudes = {low: amplitude(-15.0), high: amplitude(-15.0)}
    for order, tone in harmonics:
        amplitudes[order * tone] = amplitude(-60.0)
    if im3_dbm is not None:
        amplitudes.update({frequency: amplitude(im3_dbm) for frequency in twotone.products(low, high)})
    write_record(folder / twotone.record_name(-15.0), tones(amplitudes), span=span, count=count)
    return folder


def committed_plan(name):
    """Tones from sign-off's post command, window and sample count from the deck's transient."""
    benches = tomllib.loads((ROOT / "signoff" / "miller_opamp.toml").read_text())["bench"]
    (entry,) = [entry for entry in benches if entry["name"] == name]
    tone_pair = tuple(float(value) for value in re.search(r"--tones (\S+) (\S+)", entry["post"]).groups())
    text = (ROOT / entry["deck"]).read_text()
    step, stop, start = (float(value[:-1]) * SCALE[value[-1]]
                         for value in re.search(r"^tran (\S+) (\S+) (\S+)", text, re.M).groups())
    return tone_pair, stop - start, round((stop - start) / step)


@pytest.mark.parametrize("tone_pair", [(200e6, 300e6), (300e6, 200e6)])
def test_upper_product_on_the_second_harmonic_is_refused(tmp_path, tone_pair):
    write_plan(tmp_path, tone_pair, [(2, 200e6)])
    with pytest.raises(MeasureError, match="2 f2 - f1 at 400 MHz shares bin 80 with harmonic 2 of 200 MHz"):
        measure(tmp_path, (-15.0,), tone_pair=tone_pair)


def test_upper_product_on_the_second_harmonic_fails_the_command(tmp_path):
    write_plan(tmp_path, (200e6, 300e6), [(2, 200e6)])
    result = run_measure("opamp.measure.twotone", tmp_path, "--tones", 200e6, 300e6, "--levels", -15.0,
                         "--formula-level", -15.0)
    assert result.returncode == 1
    assert "shares bin 80 with harmonic 2 of 200 MHz" in result.stderr and result.stdout == ""


# Without folding, only harmonic 2 of the lower tone can meet an IM3 product inside the band
@pytest.mark.parametrize("tone_pair, order, tone, product", [
    ((325e6, 345e6), 3, 325e6, "2 f1 - f2 at 305 MHz shares bin 61"),
    ((200e6, 340e6), 4, 200e6, "2 f2 - f1 at 480 MHz shares bin 96"),
    ((180e6, 280e6), 5, 180e6, "2 f2 - f1 at 380 MHz shares bin 76"),
    ((200e6, 370e6), 2, 370e6, "2 f2 - f1 at 540 MHz shares bin 108"),
    ((220e6, 300e6), 3, 300e6, "2 f2 - f1 at 380 MHz shares bin 76"),
    ((175e6, 310e6), 4, 310e6, "2 f1 - f2 at 40 MHz shares bin 8"),
    ((120e6, 200e6), 5, 200e6, "2 f2 - f1 at 280 MHz shares bin 56"),
])
def test_product_on_an_aliased_harmonic_is_refused(tmp_path, tone_pair, order, tone, product):
    write_plan(tmp_path, tone_pair, [(order, tone)], count=SHORT)
    span, samples = twotone.read_record(tmp_path / twotone.record_name(-15.0))
    frequency = float(re.search(r"at (\S+) MHz", product).group(1)) * 1e6
    assert twotone.tone_dbm(samples, span, frequency) == pytest.approx(-60.0, abs=1e-6)
    harmonic = (f"{product} with harmonic {order} of {tone / 1e6:g} MHz, "
                f"folded from {order * tone / 1e6:g} MHz at 1.28 GHz sampling")
    with pytest.raises(MeasureError, match=re.escape(harmonic)):
        measure(tmp_path, (-15.0,), tone_pair=tone_pair)


def test_tones_on_one_bin_put_each_product_on_a_tone_and_on_the_other(tmp_path):
    write_plan(tmp_path, (200e6, 200.00005e6))
    with pytest.raises(MeasureError, match="shares bin 40") as refused:
        measure(tmp_path, (-15.0,), tone_pair=(200e6, 200.00005e6))
    assert "the tone at 200 MHz" in str(refused.value)
    assert "the other IM3 product" in str(refused.value)


@pytest.mark.parametrize("tone_pair, harmonic, count", [
    ((205e6, 310e6), (2, 205e6), COUNT),
    ((205e6, 370e6), (2, 370e6), SHORT),
])
def test_product_one_bin_clear_of_a_harmonic_is_accepted(tmp_path, tone_pair, harmonic, count):
    write_plan(tmp_path, tone_pair, [harmonic], im3_dbm=-75.0, count=count)
    figures = measure(tmp_path, (-15.0,), tone_pair=tone_pair)
    assert figures["oip3_dbm"] == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("name", ["twotone", "twotone_1ghz"])
def test_committed_plans_are_accepted(tmp_path, name):
    tone_pair, span, count = committed_plan(name)
    harmonics = [(order, tone) for order in twotone.HARMONICS for tone in tone_pair]
    write_plan(tmp_path, tone_pair, harmonics, im3_dbm=-75.0, span=span, count=count)
    figures = measure(tmp_path, (-15.0,), tone_pair=tone_pair)
    assert figures["oip3_dbm"] == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("tone_pair, returncode, message", [
    (("nan", 205e6), 1, "not a frequency"),
    ((200e6,), 2, "--tones"),
])
def test_garbled_or_missing_tone_fails_the_command(tmp_path, tone_pair, returncode, message):
    write_plan(tmp_path, (LOW, HIGH), im3_dbm=-75.0)
    result = run_measure("opamp.measure.twotone", tmp_path, "--tones", *tone_pair, "--levels", -15.0,
                         "--formula-level", -15.0)
    assert result.returncode == returncode
    assert message in result.stderr and result.stdout == ""


def test_missing_record_fails_the_command(tmp_path):
    write_slopes(tmp_path, 1.0, 3.0, levels=(-25.0, -20.0))
    result = run_measure("opamp.measure.twotone", tmp_path, "--tones", LOW, HIGH, "--levels", *LEVELS,
                         "--formula-level", FORMULA_LEVEL)
    assert result.returncode == 1
    assert "twotone_m15.dat" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("garble", ["1.0e-7 nonsense", "1.0e-7 0.1 0.2", "1.0e-7"])
def test_garbled_line_fails_the_command(tmp_path, garble):
    write_slopes(tmp_path, 1.0, 3.0)
    path = tmp_path / twotone.record_name(-20.0)
    lines = path.read_text().splitlines()
    lines[500] = garble
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("opamp.measure.twotone", tmp_path, "--tones", LOW, HIGH, "--levels", *LEVELS,
                         "--formula-level", FORMULA_LEVEL)
    assert result.returncode == 1
    assert "line 501" in result.stderr and result.stdout == ""


def test_command_prints_every_figure(tmp_path):
    write_slopes(tmp_path, 1.0, 3.0)
    result = run_measure("opamp.measure.twotone", tmp_path, "--tones", LOW, HIGH, "--levels", *LEVELS,
                         "--formula-level", FORMULA_LEVEL)
    assert result.returncode == 0, result.stderr
    assert set(printed_figures(result.stdout)) == {"oip3_dbm", "fund_dbm", "im3_dbm", "oip3_fit_dbm",
                                                   "fund_slope", "im3_slope"}


# The bench on the schematic

LINEAR_COPY = """* A linear stand-in with the amplifier's ports, gain and bandwidth
.subckt miller_opamp INP INN OUTP OUTN VCC GND
Rinp INP GND 1k
Rinn INN GND 1k
Egain drive GND INP INN 4
Rpole drive pole 100
Cpole pole GND 0.318p
Eoutp OUTP middle pole GND 0.5
Eoutn middle OUTN pole GND 0.5
Emiddle middle GND VCC GND 0.5
.ends miller_opamp
"""


TRAN = "tran 24.4140625p 300n 100n 24.4140625p"
LEVEL_LOOP = "foreach loss 25 20 15"


def variant(deck, *changes):
    """The typical deck at -15 dBm a tone alone, with the transient changed."""
    text = bench("typical", deck)
    for old, new in ((LEVEL_LOOP, "foreach loss 15"), *changes):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    """The two-tone deck at each corner and on the linear copy, run side by side, by name."""
    decks = {name: bench(name, "twotone.sp") for name in LIBRARIES}
    decks["linear"] = bench("typical", "twotone.sp", LINEAR_COPY)
    decks["linear_1ghz"] = bench("typical", "twotone_1ghz.sp", LINEAR_COPY)
    decks["settle_200ns"] = variant("twotone.sp", (TRAN, "tran 24.4140625p 400n 200n 24.4140625p"))
    decks["half_step"] = variant("twotone.sp", (TRAN, "tran 12.20703125p 300n 100n 12.20703125p"))
    folders = {name: tmp_path_factory.mktemp(f"twotone_{name}") for name in decks}
    processes = {name: start_ngspice(folders[name], deck) for name, deck in decks.items()}
    for process in processes.values():
        finish_ngspice(process, timeout=900)
    return folders


@pytest.fixture(scope="module")
def bench_figures(bench_runs):
    figures = {}
    for name in LIBRARIES:
        result = run_measure("opamp.measure.twotone", bench_runs[name], "--tones", LOW, HIGH, "--levels", *LEVELS,
                             "--formula-level", FORMULA_LEVEL)
        assert result.returncode == 0, result.stderr
        figures[name] = printed_figures(result.stdout)
    return figures


def test_bench_tones_reach_their_level(bench_figures):
    for name in LIBRARIES:
        assert bench_figures[name]["fund_dbm"] == pytest.approx(FORMULA_LEVEL, abs=0.5)


def test_linear_copy_floor_sits_20_db_under_the_least_im3(bench_runs):
    least = min(twotone.measure_level(bench_runs[name] / twotone.record_name(level), LOW, HIGH)["im3_dbm"]
                for name in LIBRARIES for level in LEVELS)
    floor = max(twotone.measure_level(bench_runs["linear"] / twotone.record_name(level), LOW, HIGH)["im3_dbm"]
                for level in LEVELS)
    print(f"least IM3 {least:.1f} dBm, floor of the linear copy {floor:.1f} dBm")
    assert floor < least - 20


def test_linear_copy_floor_at_1_ghz_sits_20_db_under_the_least_im3_at_200_mhz(bench_runs):
    # IM3 at 1 GHz lies well above that at 200 MHz, so this bar is the stricter one
    least = min(twotone.measure_level(bench_runs[name] / twotone.record_name(level), LOW, HIGH)["im3_dbm"]
                for name in LIBRARIES for level in LEVELS)
    floor = twotone.measure_level(bench_runs["linear_1ghz"] / twotone.record_name(-15), 1000e6, 1005e6)["im3_dbm"]
    assert floor < least - 20


# A tenth of a dB of intercept is a fifth of a dB of IM3
@pytest.mark.parametrize("name", ["settle_200ns", "half_step"])
def test_longer_settling_and_a_finer_step_leave_the_intercept(bench_runs, bench_figures, name):
    found = twotone.measure_level(bench_runs[name] / twotone.record_name(FORMULA_LEVEL), LOW, HIGH)
    oip3 = twotone.intercept(found["fund_dbm"], found["im3_dbm"])
    print(f"{name}: {oip3:.3f} dBm against {bench_figures['typical']['oip3_dbm']:.3f} dBm")
    assert oip3 == pytest.approx(bench_figures["typical"]["oip3_dbm"], abs=0.1)


@pytest.mark.xfail(strict=True, reason="misses:oip3_formula_against_fit")
def test_formula_matches_the_slope_fit_at_typical(bench_figures):
    figures = bench_figures["typical"]
    assert figures["oip3_dbm"] == pytest.approx(figures["oip3_fit_dbm"], abs=1.0)


# A factor of 2 in power is 3 dB of intercept and 6 dB of IM3; the model's third-order intercept
# reads from 0.54 dB under to 0.46 dB over the bench at -15 dBm a tone
@pytest.mark.parametrize("name", list(LIBRARIES))
def test_hand_model_intercept_matches_the_bench(bench_figures, name):
    print(f"{name}: bench {bench_figures[name]['oip3_dbm']:.2f} dBm, hand model {hand(name)['oip3_dbm']:.2f} dBm")
    assert hand(name)["oip3_dbm"] == pytest.approx(bench_figures[name]["oip3_dbm"], abs=1.0)


@pytest.mark.parametrize("name", list(LIBRARIES))
def test_hand_model_predicts_the_im3_level(bench_figures, name):
    print(f"{name}: bench {bench_figures[name]['im3_dbm']:.2f} dBm, hand model {hand(name)['im3_dbm']:.2f} dBm")
    assert hand(name)["im3_dbm"] == pytest.approx(bench_figures[name]["im3_dbm"], abs=2.5)


# Sign-off's configuration

@pytest.mark.parametrize("name, deck", [("twotone", "twotone.sp"), ("twotone_1ghz", "twotone_1ghz.sp")])
def test_post_command_measures_the_tones_and_levels_the_deck_drives(name, deck):
    benches = tomllib.loads((ROOT / "signoff" / "miller_opamp.toml").read_text())["bench"]
    (entry,) = [entry for entry in benches if entry["name"] == name]
    assert entry["deck"] == f"benches/{deck}"
    tone_pair = [float(value) for value in re.search(r"--tones (\S+) (\S+)", entry["post"]).groups()]
    levels = [float(value) for value in re.search(r"--levels ((?:-?[0-9.]+ ?)+)", entry["post"]).group(1).split()]

    text = (ROOT / "benches" / deck).read_text()
    assert [float(value) for value in re.findall(r"^V\w+ \w+ \w+ dc 0 sin\(0 \{tone\} (\S+)\)$", text, re.M)] \
        == tone_pair
    loop = re.search(r"^foreach loss ((?:\d+ ?)+)$", text, re.M)
    if loop:
        assert [-float(value) for value in loop.group(1).split()] == levels
        assert "wrdata twotone_m{$loss}.dat out" in text
    else:
        assert [float(re.search(r"^\.param level = (\S+)$", text, re.M).group(1))] == levels
        assert f"wrdata {twotone.record_name(levels[0])} out" in text
