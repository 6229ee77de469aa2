# Tests of the kit's antenna deck as our check runs it
import time
from collections import Counter

import klayout.db as db
import pytest

from sg13layout import antenna
from sg13layout.checks import CheckError
from sg13layout.tech import Tech

TECH = Tech()
DECK = antenna.deck()
# Ant.b, the largest ratio of cumulative metal area to gate area on a net without a protection diode
RATIO = TECH.rule("Ant_b")
GATE = 1.0
WIRE = 1.0
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def gate_on_wire(path, length):
    """A 1 x 1 um gate of GatPoly on Activ whose one contact reaches only a 1 um Metal1 wire of this length.

    Source and drain are left open, so the net has no diode and Ant.b holds its Metal1 area to RATIO
    times the gate's 1 um2. The deck adds each metal to the ones below, so the wire breaks Ant.b on
    every level from Metal1 to TopMetal2.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)

    def draw(name, left, bottom, right, top):
        cell.shapes(layout.layer(*TECH.layer(name))).insert(db.DBox(left, bottom, right, top))

    draw("Activ", 0, -0.5, GATE, GATE + 0.5)
    draw("GatPoly", -0.3, 0, GATE + 0.9, GATE)
    contact = TECH.rule("Cnt_a")
    draw("Cont", GATE + 0.6, (GATE - contact) / 2, GATE + 0.6 + contact, (GATE + contact) / 2)
    draw("Metal1", GATE + 0.5, 0, GATE + 0.5 + length, WIRE)
    layout.write(str(path))
    return path


def report(categories, items, top="amp"):
    """A report database as klayout writes one; items are (category as the item names it, multiplicity)."""
    declared = "".join(f"  <category>\n   <name>{name}</name>\n   <description>{name}</description>\n"
                       "   <categories>\n   </categories>\n  </category>\n" for name in categories)
    listed = "".join(f"  <item>\n   <tags/>\n   <category>{category}</category>\n   <cell>{top}</cell>\n"
                     f"   <visited>false</visited>\n   <multiplicity>{multiplicity}</multiplicity>\n"
                     "   <values>\n    <value>polygon: (0,0;0,1;1,1;1,0)</value>\n   </values>\n  </item>\n"
                     for category, multiplicity in items)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <description>DRC Run Report at</description>\n'
            f" <original-file/>\n <generator>drc</generator>\n <top-cell>{top}</top-cell>\n <tags>\n </tags>\n"
            f" <categories>\n{declared} </categories>\n <cells>\n  <cell>\n   <name>{top}</name>\n"
            f"   <variant/>\n  </cell>\n </cells>\n <items>\n{listed} </items>\n</report-database>\n")


def written(tmp_path, text, name="amp_amp_antenna.lyrdb"):
    path = tmp_path / name
    path.write_text(text)
    return path


# A stand-in for run_drc.py: it writes the given reports into its run folder and exits as told
FAKE = """import pathlib, sys, time
arguments = dict(argument.split("=", 1) for argument in sys.argv[1:] if "=" in argument)
folder = pathlib.Path(arguments["--run_dir"])
time.sleep({sleep})
for name, text in {reports!r}.items():
    (folder / name).write_text(text)
sys.exit({status})
"""


def fake_deck(tmp_path, status=0, reports=None, sleep=0):
    path = tmp_path / "deck" / "run_drc.py"
    path.parent.mkdir(exist_ok=True)
    path.write_text(FAKE.format(status=status, reports=reports or {}, sleep=sleep))
    return path


def some_gds(tmp_path):
    path = tmp_path / "amp.gds"
    path.write_bytes(b"not read by a stand-in deck")
    return path


CLEAN = report(["Ant.a", "Ant.b_Metal1"], [])


# The deck on real layouts

def test_every_routed_cell_of_the_build_passes(built, tmp_path, capsys):
    cells = sorted(table.name.removesuffix(".nets.toml") for table in (built / "route").glob("*.nets.toml"))
    assert "gm_nx2_u2" in cells
    status = antenna.main([str(built / "gds" / f"{cell}.gds") for cell in cells] + ["--out", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0, lines
    assert lines == [f"pass {cell} antenna: 0 errors" for cell in cells] + [f"{len(cells)} passed, 0 failed"]


@pytest.mark.parametrize("steps, passed", [(-1, True), (0, False), (1, False)],
                         ids=["one_step_under", "at_the_ratio", "one_step_over"])
def test_a_gate_on_a_long_wire_fails_at_the_ratio(tmp_path, steps, passed):
    # One step is the kit's grid on the wire's length, 0.005 um2 of Metal1 or 0.005 on the ratio.
    # The deck flags a ratio equal to its limit as well as one over it.
    length = RATIO * GATE * GATE / WIRE + steps * TECH.grid
    layout = gate_on_wire(tmp_path / "gate_on_wire.gds", length)
    result = antenna.run_cell(layout, tmp_path / "out", DECK)
    assert result.fault is None, result.fault
    if passed:
        assert result.passed and result.line() == "pass gate_on_wire antenna: 0 errors"
    else:
        assert result.errors == Counter({f"Ant.b_{metal}": 1 for metal in METALS})
        assert result.line().startswith("FAIL gate_on_wire antenna: 7 errors (Ant.b_Metal1 1, Ant.b_Metal2 1, ")


def test_a_cell_named_apart_from_its_file_fails(tmp_path):
    layout = gate_on_wire(tmp_path / "gate_on_wire.gds", 10)
    renamed = layout.rename(tmp_path / "other.gds")
    result = antenna.run_cell(renamed, tmp_path / "out", DECK)
    assert not result.passed
    assert result.line().startswith("FAIL other antenna: run_drc.py exited ")


# The report reader

def test_a_clean_report_has_no_errors(tmp_path):
    assert antenna.read_report(written(tmp_path, CLEAN), "amp") == Counter()


@pytest.mark.parametrize("categories", [["Ant.a", "Ant.b_Metal1"], ["Ant.b_Metal1", "Ant.a"]])
def test_errors_are_counted_by_category_in_the_report_order(tmp_path, categories):
    text = report(categories, [("'Ant.b_Metal1'", 1), ("'Ant.a'", 1), ("'Ant.b_Metal1'", 1)])
    errors = antenna.read_report(written(tmp_path, text), "amp")
    assert errors == Counter({"Ant.b_Metal1": 2, "Ant.a": 1})
    assert list(errors) == categories
    counts = ", ".join(f"{name} {errors[name]}" for name in categories)
    assert antenna.Result("amp", errors).line() == f"FAIL amp antenna: 3 errors ({counts})"


def test_an_item_counts_its_multiplicity_and_may_name_its_category_unquoted(tmp_path):
    text = report(["Ant_x", "Ant.a"], [("Ant_x", 3), ("'Ant.a'", 1)])
    assert antenna.read_report(written(tmp_path, text), "amp") == Counter({"Ant_x": 3, "Ant.a": 1})


@pytest.mark.parametrize("category", ["'Ant.z'", "Ant.a", "'Ant'.'a'", "", "'Ant.a"],
                         ids=["undeclared", "dotted_unquoted", "nested", "empty", "unclosed_quote"])
def test_an_item_of_a_category_we_cannot_read_fails(tmp_path, category):
    text = report(["Ant.a"], [(category, 1)])
    with pytest.raises(CheckError, match="item 1 is of category"):
        antenna.read_report(written(tmp_path, text), "amp")


@pytest.mark.parametrize("multiplicity", ["0", "-1", "two", "1.5"])
def test_a_garbled_multiplicity_fails(tmp_path, multiplicity):
    text = report(["Ant.a"], [("'Ant.a'", multiplicity)])
    with pytest.raises(CheckError, match="multiplicity"):
        antenna.read_report(written(tmp_path, text), "amp")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "not a whole report"),
    (lambda text: text[:text.rindex("</report-database>")], "not a whole report"),
    (lambda text: "Ant.a 0 errors\n", "not a whole report"),
    (lambda text: "", "not a whole report"),
    (lambda text: text.replace("report-database", "netlist"), "not a report database"),
    (lambda text: text.replace("<top-cell>amp</top-cell>", ""), "no <top-cell>"),
    (lambda text: text.replace("<top-cell>amp</top-cell>", "<top-cell>other</top-cell>"), "reports on cell 'other'"),
    (lambda text: report([], []), "declares no rule categories"),
    (lambda text: text.replace(" <items>\n </items>\n", ""), "no <items>"),
    (lambda text: text.replace("<items>\n", "<items>\n  <note/>\n"), "item 1 is a <note>"),
    (lambda text: report(["Ant.a"], [("'Ant.a'", 1)]).replace("   <category>'Ant.a'</category>\n", ""),
     "item 1 has no <category>"),
], ids=["half", "unclosed", "text", "empty", "other_root", "no_top_cell", "other_cell", "no_categories",
        "no_items", "not_an_item", "no_category"])
def test_a_garbled_report_fails(tmp_path, garble, message):
    with pytest.raises(CheckError, match=message):
        antenna.read_report(written(tmp_path, garble(CLEAN)), "amp")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        antenna.read_report(tmp_path / "amp_amp_antenna.lyrdb", "amp")


# Runs that go wrong

def test_a_missing_gds_fails(tmp_path):
    result = antenna.run_cell(tmp_path / "amp.gds", tmp_path / "out", DECK)
    assert result.line() == f"FAIL amp antenna: no GDS at {tmp_path / 'amp.gds'}"


def test_a_missing_deck_fails(tmp_path):
    result = antenna.run_cell(some_gds(tmp_path), tmp_path / "out", tmp_path / "run_drc.py")
    assert result.line() == f"FAIL amp antenna: no run_drc.py at {tmp_path / 'run_drc.py'}"


@pytest.mark.parametrize("status", [0, 3])
def test_a_run_without_a_report_fails(tmp_path, status):
    result = antenna.run_cell(some_gds(tmp_path), tmp_path / "out", fake_deck(tmp_path, status))
    assert result.line().startswith(f"FAIL amp antenna: run_drc.py exited {status} and wrote no report")


def test_a_report_left_by_an_earlier_run_is_not_read(tmp_path):
    layout = some_gds(tmp_path)
    assert antenna.run_cell(layout, tmp_path / "out", fake_deck(tmp_path, 0, {"amp.lyrdb": CLEAN})).passed
    result = antenna.run_cell(layout, tmp_path / "out", fake_deck(tmp_path, 0))
    assert "wrote no report" in result.line()


def test_a_failed_run_with_a_clean_report_fails(tmp_path):
    result = antenna.run_cell(some_gds(tmp_path), tmp_path / "out", fake_deck(tmp_path, 1, {"amp.lyrdb": CLEAN}))
    assert result.line().startswith("FAIL amp antenna: run_drc.py exited 1 with no error in its report")


def test_a_failed_run_with_errors_reports_them(tmp_path):
    text = report(["Ant.a"], [("'Ant.a'", 1)])
    result = antenna.run_cell(some_gds(tmp_path), tmp_path / "out", fake_deck(tmp_path, 1, {"amp.lyrdb": text}))
    assert result.line() == "FAIL amp antenna: 1 errors (Ant.a 1)"


def test_a_clean_exit_with_errors_in_the_report_fails(tmp_path):
    text = report(["Ant.a"], [("'Ant.a'", 2)])
    result = antenna.run_cell(some_gds(tmp_path), tmp_path / "out", fake_deck(tmp_path, 0, {"amp.lyrdb": text}))
    assert result.line() == "FAIL amp antenna: 2 errors (Ant.a 2)"


def test_a_garbled_report_from_a_run_fails(tmp_path):
    deck = fake_deck(tmp_path, 0, {"amp.lyrdb": CLEAN[:200]})
    result = antenna.run_cell(some_gds(tmp_path), tmp_path / "out", deck)
    assert not result.passed and "is not a whole report" in result.line()


def test_two_reports_fail(tmp_path):
    deck = fake_deck(tmp_path, 0, {"amp.lyrdb": CLEAN, "amp_full.lyrdb": CLEAN})
    result = antenna.run_cell(some_gds(tmp_path), tmp_path / "out", deck)
    assert result.line() == "FAIL amp antenna: run_drc.py wrote 2 reports (amp.lyrdb, amp_full.lyrdb), expected one"


def test_a_run_past_its_time_out_fails(tmp_path):
    deck = fake_deck(tmp_path, 0, {"amp.lyrdb": CLEAN}, sleep=60)
    start = time.monotonic()
    result = antenna.run_cell(some_gds(tmp_path), tmp_path / "out", deck, timeout=1)
    assert time.monotonic() - start < 30
    assert result.line().startswith("FAIL amp antenna: run_drc.py timed out after 1 s")


# The command

def test_the_command_fails_when_any_cell_fails(tmp_path, capsys):
    good = gate_on_wire(tmp_path / "short.gds", 10)
    status = antenna.main([str(good), str(tmp_path / "missing.gds"), "--out", str(tmp_path / "out")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines == ["pass short antenna: 0 errors", f"FAIL missing antenna: no GDS at {tmp_path / 'missing.gds'}",
                     "1 passed, 1 failed"]


def test_a_wrong_kit_fails_every_cell(tmp_path, capsys):
    layout = some_gds(tmp_path)
    status = antenna.main([str(layout), str(layout), "--out", str(tmp_path / "out"), "--kit", "nokit"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines[:2] == ["FAIL amp antenna: kit 'nokit' is not supported; sg13layout draws for ihp-sg13g2 only"] * 2
    assert lines[2] == "0 passed, 2 failed"


def test_no_gds_is_refused(tmp_path):
    with pytest.raises(SystemExit) as refused:
        antenna.main(["--out", str(tmp_path)])
    assert refused.value.code == 2
