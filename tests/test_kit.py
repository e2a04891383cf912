import pytest

from heslopecells import kit


def test_layers_come_from_the_kit():
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.pin_layer("Metal3") == (30, 25)


def test_unknown_layer_and_rule_fail():
    with pytest.raises(kit.KitError):
        kit.layer("Unobtainium")
    with pytest.raises(kit.KitError):
        kit.rule("Xyz_a")


def test_rules_are_numbers_in_um():
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule("M1_b") == pytest.approx(0.18)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="holds no ihp-sg13g2"):
        kit.root()


def test_unknown_pcell_fails():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError):
        kit.pcell(layout, "nokit_device")
