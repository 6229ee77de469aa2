# Tests of the reader of Magic's extraction resistances
import shutil

import pytest

from sg13layout.magic_rules import TECH_FILE, MagicRules, MagicRulesError, kit_rules
from sg13layout.tech import KitError, kit_root

MAGIC = kit_root() / TECH_FILE
EXTRACT = MAGIC.parent / "ihp-sg13g2-extract.tech"

# Figures of the kit's default style, ngspice(), with the lines that give them
FIGURES = {
    "Metal1": (0.110, 82, "resist (allm1)/metal1 110"),
    "Metal2": (0.088, 83, "resist (allm2)/metal2 88"),
    "Metal3": (0.088, 84, "resist (allm3)/metal3 88"),
    "Metal4": (0.088, 85, "resist (allm4)/metal4 88"),
    "Metal5": (0.088, 86, "resist (allm5)/metal5 88"),
    "TopMetal1": (0.018, 87, "resist (allm6)/metal6 18"),
    "Via1": (9.0, 92, "contact via1 9000"),
    "Via2": (9.0, 93, "contact via2 9000"),
    "Via3": (9.0, 94, "contact via3 9000"),
    "Via4": (9.0, 95, "contact via4 9000"),
    "TopVia1": (2.2, 96, "contact via5 2200"),
}


def copied(tmp_path, old=None, new=None):
    """The kit's tech file and the parts it includes in a folder of their own, with one line of the
    extraction part replaced."""
    for source in MAGIC.parent.glob("ihp-sg13g2*.tech"):
        shutil.copy(source, tmp_path / source.name)
    if old is not None:
        path = tmp_path / EXTRACT.name
        text = path.read_text()
        assert text.count(old) == 1, old
        path.write_text(text.replace(old, new))
    return tmp_path / MAGIC.name


@pytest.mark.parametrize("layer", FIGURES)
def test_figures_are_the_lines_of_the_kit_file(layer):
    rules = MagicRules()
    value, number, text = FIGURES[layer]
    read = rules.cut(layer) if layer.startswith(("Via", "TopVia")) else rules.sheet(layer)
    assert read == pytest.approx(value)
    assert rules.line(layer) == f"{EXTRACT.name} line {number}: {text}"
    assert " ".join(EXTRACT.read_text().splitlines()[number - 1].split()) == text


def test_the_default_style_is_the_first_with_its_first_variant():
    rules = MagicRules()
    assert rules.style == "ngspice()"
    # The high-resistance variants give 103 mohm/sq and 20 ohm a cut in the same file
    assert "resist (allm2)/metal2           103" in EXTRACT.read_text()
    assert rules.sheet("Metal2") == pytest.approx(0.088)


def test_a_later_line_of_the_default_variant_wins(tmp_path):
    path = copied(tmp_path, " contact via3           9000\n",
                  " contact via3           9000\n contact via3           7000\n")
    assert MagicRules(path=path).cut("Via3") == pytest.approx(7.0)
    path = copied(tmp_path, " contact via3           9000\n",
                  " contact via3           7000\n contact via3           9000\n")
    assert MagicRules(path=path).cut("Via3") == pytest.approx(9.0)


def test_a_line_of_another_variant_is_left_out(tmp_path):
    path = copied(tmp_path, "variants (hrhc),(hrlc)\n", "variants (hrhc),(hrlc)\n contact via3 1\n")
    assert MagicRules(path=path).cut("Via3") == pytest.approx(9.0)
    path = copied(tmp_path, "variants (hrhc),(hrlc)\n", "variants *\n contact via3 1\nvariants (hrhc),(hrlc)\n")
    assert MagicRules(path=path).cut("Via3") == pytest.approx(0.001)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MagicRulesError, match="cannot read Magic's tech file .*nokit.tech"):
        MagicRules(path=tmp_path / "nokit.tech")


def test_missing_included_file_fails(tmp_path):
    path = copied(tmp_path)
    (tmp_path / EXTRACT.name).unlink()
    with pytest.raises(MagicRulesError, match="cannot read Magic's tech file .*ihp-sg13g2-extract.tech"):
        MagicRules(path=path)


def test_missing_layer_fails(tmp_path):
    path = copied(tmp_path, " contact via3           9000\n", "")
    with pytest.raises(MagicRulesError, match=r"style ngspice\(\) gives no resistance for Via3 \(via3\)"):
        MagicRules(path=path)


def test_unknown_layer_fails():
    rules = MagicRules()
    with pytest.raises(MagicRulesError, match="no layer Metal9"):
        rules.sheet("Metal9")
    with pytest.raises(MagicRulesError, match="Via2 is a cut layer, not a metal layer"):
        rules.sheet("Via2")
    with pytest.raises(MagicRulesError, match="Metal2 is a metal layer, not a cut layer"):
        rules.cut("Metal2")


@pytest.mark.parametrize("old, new, words", [
    (" resist (allm3)/metal3            88\n", " resist (allm3)/metal3 eighty\n",
     "line 84: resist .allm3./metal3 eighty: eighty is no number of milliohms"),
    (" contact via2           9000\n", " contact via2\n", "line 93: contact via2: a contact line is"),
    (" contact via2           9000\n", " contact via2 -9000\n", "-9000 milliohms is out of range"),
    ("variants (hrhc),(hrlc)\n", "variants hrhc\n", "variants are a list such as"),
    (" style ngspice variants (),(lvs),(hrhc),(lrhc),(hrlc),(lrlc)\n", " style ngspice with\n",
     "a style line is a name"),
])
def test_garbled_line_fails(tmp_path, old, new, words):
    with pytest.raises(MagicRulesError, match=words):
        MagicRules(path=copied(tmp_path, old, new))


def test_section_without_end_fails(tmp_path):
    path = copied(tmp_path)
    lines = path.read_text().splitlines()
    last = max(index for index, line in enumerate(lines) if line.strip() == "end")
    path.write_text("\n".join(lines[:last]) + "\n")
    with pytest.raises(MagicRulesError, match="the plot section of the tech file has no end"):
        MagicRules(path=path)


def test_tech_file_without_an_extract_section_fails(tmp_path):
    path = copied(tmp_path)
    path.write_text(path.read_text().replace("include ihp-sg13g2-extract\n", ""))
    with pytest.raises(MagicRulesError, match="no extract section"):
        MagicRules(path=path)


def test_the_kits_rules_are_read_once_with_the_same_figures():
    assert kit_rules() is kit_rules()
    read = MagicRules()
    assert kit_rules().style == read.style
    assert {layer: kit_rules().line(layer) for layer in FIGURES} == {layer: read.line(layer) for layer in FIGURES}


def test_the_rules_of_a_kit_that_is_not_here_fail():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        kit_rules("nokit")
