import shutil

import pytest

from sg13layout import tech
from sg13layout.tech import KitError, Tech

KIT_TECH = "libs.tech/klayout/tech"


def fake_kit(tmp_path, monkeypatch):
    """A copy of the kit's layer and rule files under a temporary PDK_ROOT."""
    source = tech.kit_root() / KIT_TECH
    target = tmp_path / "ihp-sg13g2" / KIT_TECH
    (target / "drc" / "rule_decks").mkdir(parents=True)
    for name in ["sg13g2.lyp", "sg13g2.map", "drc/rule_decks/sg13g2_tech_default.json"]:
        shutil.copy(source / name, target / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return target


def test_layers_and_rules_come_from_the_kit():
    kit = Tech()
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("Metal2", "text") == (10, 25)
    assert kit.layer("EmWind") == (33, 0)
    assert kit.rule("M1_b") == pytest.approx(0.18)
    assert kit.grid == pytest.approx(0.005)


def test_unknown_layer_and_rule_fail():
    kit = Tech()
    with pytest.raises(KitError, match="Metal9"):
        kit.layer("Metal9")
    with pytest.raises(KitError, match="M1_zz"):
        kit.rule("M1_zz")


def test_wrong_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Tech("nokit")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not found"):
        Tech()


@pytest.mark.parametrize("name", ["sg13g2.lyp", "sg13g2.map", "drc/rule_decks/sg13g2_tech_default.json"])
def test_garbled_kit_file_fails(tmp_path, monkeypatch, name):
    target = fake_kit(tmp_path, monkeypatch)
    Tech()
    (target / name).write_text("<garbled")
    with pytest.raises(KitError, match="cannot read|has no Metal1"):
        Tech()


def test_layer_map_disagreeing_with_layer_properties_fails(tmp_path, monkeypatch):
    target = fake_kit(tmp_path, monkeypatch)
    layer_map = target / "sg13g2.map"
    layer_map.write_text(layer_map.read_text().replace("Metal2           PIN,LEFPIN                   10                 2",
                                                       "Metal2           PIN,LEFPIN                   10                 3"))
    with pytest.raises(KitError, match="Metal2.pin"):
        Tech()


def test_snap_rounds_onto_the_grid():
    kit = Tech()
    assert kit.snap(1.0) == pytest.approx(1.0)
    assert kit.snap(1.001) == pytest.approx(1.005)
    assert kit.snap(1.001, up=False) == pytest.approx(1.0)
    assert kit.snap(1.0049999999) == pytest.approx(1.005)
    assert kit.snap(-1.001) == pytest.approx(-1.0)
    assert kit.snap(-1.001, up=False) == pytest.approx(-1.005)
