import json

import pytest

from aalbiasprims import tech

CACHED = (tech._tech_params, tech._kit_layers, tech.grid)


@pytest.fixture
def fresh_kit():
    for function in CACHED:
        function.cache_clear()
    yield
    for function in CACHED:
        function.cache_clear()


def altered_kit(folder, monkeypatch, **changes):
    """A copy of the kit's tech file, with some parameters changed, under a PDK_ROOT of its own."""
    source = tech.tech_json()
    target = folder / "ihp-sg13g2" / source.relative_to(tech.kit_root())
    target.parent.mkdir(parents=True)
    data = json.loads(source.read_text())
    data["techParams"].update(changes)
    target.write_text(json.dumps(data))
    monkeypatch.setenv("PDK_ROOT", str(folder))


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


def test_grid_and_device_bounds_come_from_the_kit():
    assert tech.grid() == 5
    assert tech.device_bounds("nmos") == (150, 10000, 130, 10000)
    assert tech.device_bounds("pmos") == (150, 10000, 130, 10000)


def test_a_changed_kit_changes_grid_and_bounds(fresh_kit, monkeypatch, tmp_path):
    altered_kit(tmp_path, monkeypatch, grid=0.01, nmos_maxW="5u", pmos_minL="150n")
    assert tech.grid() == 10
    assert tech.snap(11) == 20 and tech.snap(19, down=True) == 10
    assert tech.device_bounds("nmos")[1] == 5000
    assert tech.device_bounds("pmos")[2] == 150
    with pytest.raises(ValueError, match="grid"):
        tech.to_dbu(0.135)


def test_a_garbled_or_missing_kit_value_fails(fresh_kit, monkeypatch, tmp_path):
    altered_kit(tmp_path, monkeypatch, nmos_maxW="ten", grid=None)
    with pytest.raises(ValueError, match="nmos_maxW"):
        tech.device_bounds("nmos")
    with pytest.raises(ValueError, match="grid"):
        tech.grid()
    with pytest.raises(KeyError, match="nokit"):
        tech.device_bounds("nokit")


def test_snap_rounds_to_the_grid_both_ways():
    assert [tech.snap(value) for value in (0, 1, 5, 6)] == [0, 5, 5, 10]
    assert [tech.snap(value, down=True) for value in (0, 4, 5, 9, -1)] == [0, 0, 5, 5, -5]


def test_wide_line_rules_come_from_the_kit():
    assert tech.wide_rules("Metal1") == (tech.WideRule("M1.e", 300, 220, 1000),
                                         tech.WideRule("M1.f", 10000, 600, 10000))
    assert tech.wide_rules("Metal3") == (tech.WideRule("M3.e", 390, 240, 1000),
                                         tech.WideRule("M3.f", 10000, 600, 10000))
    with pytest.raises(KeyError, match="Metal5"):
        tech.wide_rules("Metal5")


@pytest.mark.parametrize("metal, width, space", [("Metal1", 300, 180), ("Metal1", 305, 220), ("Metal3", 390, 210),
                                                 ("Metal3", 395, 240), ("Metal4", 10000, 240), ("Metal4", 10005, 600)])
def test_the_space_beside_a_line_just_past_each_width(metal, width, space):
    assert tech.space_beside(metal, width) == space


def test_a_changed_kit_changes_the_wide_line_space(fresh_kit, monkeypatch, tmp_path):
    altered_kit(tmp_path, monkeypatch, Mn_e=0.25, Mn_e_w=0.6)
    assert tech.space_beside("Metal3", 605) == 250
    assert tech.space_beside("Metal3", 600) == 210
