import pytest

from aalbiasprims import tech


@pytest.fixture
def fresh_kit():
    tech._tech_params.cache_clear()
    tech._kit_layers.cache_clear()
    yield
    tech._tech_params.cache_clear()
    tech._kit_layers.cache_clear()


def test_rules_and_layers_come_from_the_kit():
    assert tech.rule("Cnt.b") == 180
    assert tech.rule_um("Mn.d") == pytest.approx(0.144)
    assert tech.LAYERS["Metal1.pin"] == (8, 2)
    assert tech.LAYERS["Activ"] == (1, 0)


def test_a_rule_the_drawers_do_not_read_is_refused():
    with pytest.raises(KeyError, match="TM1.a"):
        tech.rule("TM1.a")


def test_a_missing_kit_fails(fresh_kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no ihp-sg13g2"):
        tech.rule("Cnt.b")
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        tech.LAYERS["Activ"]
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        tech.rule("Cnt.b")


def test_off_grid_lengths_are_refused():
    assert tech.to_dbu(0.135) == 135
    with pytest.raises(ValueError, match="width"):
        tech.to_dbu(0.1352, "width")
