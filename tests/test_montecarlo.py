# The Monte Carlo summary on small sample trees, and the make target's RUNS check
import subprocess

import pytest

from conftest import ROOT, run_measure
from opamp.measure import montecarlo
from sg13layout.measure import MeasureError

CONFIG = """\
[[bench]]
name = "op"
deck = "benches/op.sp"
post = "python3 post.py"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "loop"
command = "python3 loop.py"
cell = "miller_opamp"
"""

# The head of a real run.log, whose lines with '=' are not figures
NGSPICE_NOTES = """\
Note: No compatibility mode selected!
Circuit: * run at tt, 2.5 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
"""


def write_config(tmp_path):
    path = tmp_path / "montecarlo.toml"
    path.write_text(CONFIG)
    return path


def write_sample(out, bench, seed, **logs):
    folder = out / "spec" / bench / f"typical_sample_{seed}"
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / f"{name}.log").write_text(text)
    return folder


def write_loop(out, values):
    """One loop sample a seed, from 1, printing pm_deg and crossover_ghz."""
    for seed, (margin, crossover) in enumerate(values, 1):
        write_sample(out, "loop", seed, command=f"pm_deg = {margin}\ncrossover_ghz = {crossover}\n")


def summarise(tmp_path, benches, count):
    return montecarlo.summarise(write_config(tmp_path), tmp_path / "out", benches, count)


def by_figure(spreads):
    return {item.figure: item for item in spreads}


def test_least_and_greatest_in_both_orders(tmp_path):
    write_loop(tmp_path / "out", [(60.0, 9.0), (70.0, 8.0), (65.0, 8.5)])
    seeds, spreads = summarise(tmp_path, ["loop"], 3)
    found = by_figure(spreads)
    assert seeds == [1, 2, 3]
    assert (found["pm_deg"].least, found["pm_deg"].least_seed) == (60.0, 1)
    assert (found["pm_deg"].greatest, found["pm_deg"].greatest_seed) == (70.0, 2)
    assert (found["crossover_ghz"].least, found["crossover_ghz"].least_seed) == (8.0, 2)
    assert (found["crossover_ghz"].greatest, found["crossover_ghz"].greatest_seed) == (9.0, 1)


def test_sigma_is_the_sample_sigma(tmp_path):
    # 1, 2 and 4 lie 4/3, 1/3 and 5/3 from their mean, so the sample sigma is sqrt(42/9/2)
    write_loop(tmp_path / "out", [(1.0, 8.0), (2.0, 8.0), (4.0, 8.0)])
    _, spreads = summarise(tmp_path, ["loop"], 3)
    found = by_figure(spreads)
    assert found["pm_deg"].sigma == pytest.approx(1.527525, abs=1e-6)
    assert found["crossover_ghz"].sigma == 0


def test_deck_figures_come_from_run_and_post_logs(tmp_path):
    out = tmp_path / "out"
    for seed, current in ((1, 20.4), (2, 19.9)):
        write_sample(out, "op", seed, run=NGSPICE_NOTES + f"idd_ma = {current}\n", post="vce_max_v = 1.24\n")
        write_sample(out, "ac", seed, run=NGSPICE_NOTES + f"gain_db             =  1.20{seed}e+01\n"
                                          "bw_hz = 1.5e+10 targ= 1.5e+10 trig= 0\n")
    write_loop(out, [(60.0, 9.0), (70.0, 8.0)])
    seeds, spreads = summarise(tmp_path, ["op", "ac", "loop"], 2)
    assert [(item.bench, item.figure) for item in spreads] == [
        ("op", "idd_ma"), ("op", "vce_max_v"), ("ac", "gain_db"), ("ac", "bw_hz"),
        ("loop", "pm_deg"), ("loop", "crossover_ghz")]
    found = by_figure(spreads)
    assert (found["idd_ma"].least_seed, found["idd_ma"].greatest_seed) == (2, 1)
    assert found["gain_db"].greatest == 12.02


def test_make_target_benches_read_their_logs(monkeypatch):
    monkeypatch.chdir(ROOT)
    entries = montecarlo.bench_entries("signoff/miller_opamp.toml")
    logs = {bench: montecarlo.log_names(entries, bench) for bench in ("op", "ac", "loop", "twotone")}
    assert logs == {"op": ["run.log", "post.log"], "ac": ["run.log"], "loop": ["command.log"],
                    "twotone": ["run.log", "post.log"]}


def test_table_prints_seeds_and_units(tmp_path):
    write_loop(tmp_path / "out", [(60.0, 9.0), (70.0, 8.0), (65.0, 8.5)])
    result = run_measure("opamp.measure.montecarlo", write_config(tmp_path), tmp_path / "out", "loop",
                         "--samples", 3)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "typical, 3 mismatch samples, seeds 1 to 3"
    assert lines[2].split() == ["loop", "pm_deg", "60", "1", "70", "2", "5", "deg"]


def test_seed_ranges():
    assert montecarlo.seed_ranges([3, 1, 2, 5, 7, 8]) == "1 to 3, 5, 7 to 8"


# Refusals

def make_mc(runs):
    """The make target with -n, so that an accepted RUNS prints its commands and runs nothing."""
    return subprocess.run(["make", "-n", "mc", f"RUNS={runs}"], cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("runs", ["20", "60"])
def test_runs_accepted(runs):
    result = make_mc(runs)
    assert result.returncode == 0, result.stderr
    assert f"--samples {runs} " in result.stdout


@pytest.mark.parametrize("runs", ["19", "61", "sixty", "", "20 30", "020"])
def test_runs_refused(runs):
    result = make_mc(runs)
    assert result.returncode != 0
    assert "RUNS from 20 to 60" in result.stderr
    assert "signoff sim" not in result.stdout


def test_missing_sample_fails(tmp_path):
    out = tmp_path / "out"
    write_loop(out, [(60.0, 9.0), (70.0, 8.0), (65.0, 8.5)])
    for seed in (1, 3):
        write_sample(out, "ac", seed, run="gain_db = 12.0\n")
    with pytest.raises(MeasureError, match="ac/typical_sample_2 is missing"):
        summarise(tmp_path, ["loop", "ac"], 3)


def test_fewer_samples_than_asked_fail(tmp_path):
    write_loop(tmp_path / "out", [(60.0, 9.0), (70.0, 8.0)])
    with pytest.raises(MeasureError, match="2 samples where 3 were asked"):
        summarise(tmp_path, ["loop"], 3)


def test_bench_without_samples_fails(tmp_path):
    write_loop(tmp_path / "out", [(60.0, 9.0), (70.0, 8.0)])
    with pytest.raises(MeasureError, match="no typical_sample_"):
        summarise(tmp_path, ["loop", "ac"], 2)


def test_missing_figure_fails(tmp_path):
    out = tmp_path / "out"
    write_loop(out, [(60.0, 9.0), (70.0, 8.0)])
    (out / "spec" / "loop" / "typical_sample_2" / "command.log").write_text("pm_deg = 70.0\n")
    with pytest.raises(MeasureError, match="typical_sample_2 prints no crossover_ghz"):
        summarise(tmp_path, ["loop"], 2)


def test_missing_post_log_fails(tmp_path):
    out = tmp_path / "out"
    write_sample(out, "op", 1, run="idd_ma = 20.4\n", post="vce_max_v = 1.24\n")
    write_sample(out, "op", 2, run="idd_ma = 19.9\n")
    with pytest.raises(MeasureError, match="cannot read .*typical_sample_2/post.log"):
        summarise(tmp_path, ["op"], 2)


@pytest.mark.parametrize("line", ["pm_deg = failed", "pm_deg = 6O.0", "pm_deg =", "pm_deg = 60.0.1"])
def test_garbled_line_fails(tmp_path, line):
    out = tmp_path / "out"
    write_loop(out, [(60.0, 9.0), (70.0, 8.0)])
    (out / "spec" / "loop" / "typical_sample_1" / "command.log").write_text(f"{line}\ncrossover_ghz = 9.0\n")
    with pytest.raises(MeasureError, match="line 1: not a number for pm_deg"):
        summarise(tmp_path, ["loop"], 2)


@pytest.mark.parametrize("value", ["nan", "-inf", "1e999"])
def test_non_finite_value_fails(tmp_path, value):
    out = tmp_path / "out"
    write_loop(out, [(60.0, 9.0), (value, 8.0)])
    with pytest.raises(MeasureError, match=f"pm_deg is {value}"):
        summarise(tmp_path, ["loop"], 2)


def test_figure_printed_twice_fails(tmp_path):
    out = tmp_path / "out"
    write_sample(out, "op", 1, run="idd_ma = 20.4\n", post="idd_ma = 20.4\n")
    write_sample(out, "op", 2, run="idd_ma = 19.9\n", post="vce_max_v = 1.24\n")
    with pytest.raises(MeasureError, match="idd_ma printed in more than one log"):
        summarise(tmp_path, ["op"], 2)


def test_sample_folder_without_seed_fails(tmp_path):
    out = tmp_path / "out"
    write_loop(out, [(60.0, 9.0), (70.0, 8.0)])
    (out / "spec" / "loop" / "typical_sample_x").mkdir()
    with pytest.raises(MeasureError, match="holds no seed"):
        summarise(tmp_path, ["loop"], 2)


def test_unknown_bench_fails(tmp_path):
    write_sample(tmp_path / "out", "noise", 1, run="vn = 1\n")
    write_sample(tmp_path / "out", "noise", 2, run="vn = 2\n")
    with pytest.raises(MeasureError, match="no bench noise"):
        summarise(tmp_path, ["noise"], 2)


def test_failure_exits_non_zero_with_a_message(tmp_path):
    write_loop(tmp_path / "out", [(60.0, 9.0), (70.0, 8.0)])
    result = run_measure("opamp.measure.montecarlo", write_config(tmp_path), tmp_path / "out", "loop",
                         "--samples", 3)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "montecarlo: 2 samples where 3 were asked" in result.stderr
