import pytest

from puddle import kit


def test_wrong_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")


def test_missing_kit_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        kit.root()


def test_unset_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.root()


def test_layers_come_from_the_kit():
    assert kit.layer("Activ.drawing") == (1, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    with pytest.raises(kit.KitError):
        kit.layer("Metal9.drawing")


def test_rules_come_from_the_kit():
    assert kit.rule("M1_b") == pytest.approx(0.18)
    assert kit.rule("nmos_minL") == pytest.approx(0.13)
    with pytest.raises(kit.KitError):
        kit.rule("no_such_rule")
