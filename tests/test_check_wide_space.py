import klayout.db as db
import pytest
from cases import edit_netlist, garbled, spice_path, wide_lines

from aalbiasprims.checks import run
from aalbiasprims.layout import wide_part


def failures(tmp_path, **options):
    return run("wide_space", [wide_lines.draw(tmp_path, **options)])


def one(found, rule, distance):
    named = found[0].split(": ", 1)[1].startswith(f"{rule}: ") if len(found) == 1 else False
    return named and f" {distance} nm from" in found[0]


@pytest.mark.parametrize("wide_right", [False, True])
@pytest.mark.parametrize("metal, rule, width, space", [("Metal1", "M1.e", 305, 220), ("Metal2", "M2.e", 395, 240),
                                                       ("Metal3", "M3.e", 610, 240), ("Metal4", "M4.e", 395, 240)])
def test_a_space_just_under_the_wide_line_space_fails_on_either_side(tmp_path, wide_right, metal, rule, width, space):
    assert failures(tmp_path, metal=metal, width=width, gap=space, wide_right=wide_right) == []
    found = failures(tmp_path, metal=metal, width=width, gap=space - 5, wide_right=wide_right)
    assert one(found, rule, space - 5), found


@pytest.mark.parametrize("metal, width", [("Metal1", 300), ("Metal3", 390)])
def test_a_line_just_wider_than_the_rule_width_is_wide(tmp_path, metal, width):
    gap = 215 if metal == "Metal1" else 235
    assert failures(tmp_path, metal=metal, width=width, other_width=width, gap=gap) == []
    assert failures(tmp_path, metal=metal, width=width + 5, gap=gap) != []


def test_a_run_just_over_the_rule_run_fails(tmp_path):
    assert failures(tmp_path, gap=210, run=1000) == []
    found = failures(tmp_path, gap=210, run=1005)
    assert one(found, "M3.e", 210) and "at (0.715, 4.497) um" in found[0], found


@pytest.mark.parametrize("wide_right", [False, True])
def test_the_space_beside_a_line_over_10_um_wide_and_long(tmp_path, wide_right):
    options = {"metal": "Metal4", "width": 10005, "length": 20000, "wide_right": wide_right}
    assert failures(tmp_path, gap=600, **options) == []
    assert one(failures(tmp_path, gap=595, **options), "M4.f", 595)
    assert failures(tmp_path, gap=595, run=10000, **options) == []
    assert one(failures(tmp_path, gap=595, run=10005, **options), "M4.f", 595)
    assert failures(tmp_path, gap=595, **{**options, "width": 10000}) == []


def test_two_trunks_at_the_plain_space_are_named_once(tmp_path):
    """Two wide lines give the pair from either side, and the check names the place once."""
    found = failures(tmp_path, width=610, other_width=610, gap=210)
    assert one(found, "M3.e", 210) and "at (0.715, 2.500) um" in found[0], found


def test_a_port_without_a_label_on_metal_fails(tmp_path):
    found = failures(tmp_path, label=False)
    unlabelled = [line for line in found if "of subckt lines has no label on metal in the top cell" in line]
    assert len(found) == 2 and unlabelled == found, found


def test_nothing_wide_to_judge_fails(tmp_path):
    found = failures(tmp_path, width=390, other_width=390, gap=210, trunk=False)
    assert len(found) == 1 and "nothing to judge" in found[0], found
    assert failures(tmp_path, width=390, other_width=390, gap=210) == []


def test_a_missing_or_garbled_file_fails(tmp_path):
    assert "file not found" in run("wide_space", [tmp_path / "gds" / "none.gds"])[0]
    assert "unreadable GDS" in run("wide_space", [garbled(tmp_path)])[0]
    gds = wide_lines.draw(tmp_path)
    edit_netlist(gds, "lines", "other")
    assert "has no subckt lines" in run("wide_space", [gds])[0]
    spice_path(gds).unlink()
    assert "not found" in run("wide_space", [gds])[0]
    assert run("wide_space", []) == ["no GDS file given"]


def test_an_odd_width_is_refused():
    with pytest.raises(ValueError, match="odd"):
        wide_part(db.Region(db.Box(0, 0, 1000, 1000)), 391)
