import pytest
from cases import garbled, mos
from cases.mos import UNIT_A, UNIT_B, VSS_DUMMY

from aalbiasprims.checks import run

SHARED = [[VSS_DUMMY, *UNIT_A, *UNIT_B, VSS_DUMMY]]
OWN = [[VSS_DUMMY, *UNIT_B, VSS_DUMMY], [VSS_DUMMY, *UNIT_A, VSS_DUMMY], [VSS_DUMMY, *UNIT_B, VSS_DUMMY]]


@pytest.mark.parametrize("turn", [False, True])
@pytest.mark.parametrize("spans", [SHARED, OWN], ids=["shared", "own"])
def test_equal_surroundings_pass(tmp_path, spans, turn):
    assert run("surroundings", [mos.surround(tmp_path, spans, turn=turn)]) == []


def test_fingers_on_islands_of_their_own_pass(tmp_path):
    assert run("surroundings", [mos.pair(tmp_path)]) == []


# a's unit one finger further from its island end than b's, on either end and along either axis
@pytest.mark.parametrize("turn", [False, True])
@pytest.mark.parametrize("spans", [[[VSS_DUMMY, VSS_DUMMY, *UNIT_A, *UNIT_B, VSS_DUMMY]],
                                   [[VSS_DUMMY, *UNIT_A, *UNIT_B, VSS_DUMMY, VSS_DUMMY]]], ids=["left", "right"])
def test_unit_one_place_off_fails(tmp_path, spans, turn):
    failures = run("surroundings", [mos.surround(tmp_path, spans, turn=turn)])
    assert len(failures) == 1 and "takes SA/SB" in failures[0]
    assert "nmos (g; VSS, da)" in failures[0] and "nmos (g; VSS, db)" in failures[0]


# the dummy at either island end moves one grid step while the island keeps its ends
@pytest.mark.parametrize("gate, step, spacing, side", [(0, -5, 505, "left"), (0, 5, 495, "left"),
                                                       (5, 5, 505, "right"), (5, -5, 495, "right")])
def test_dummy_one_grid_step_off_fails(tmp_path, gate, step, spacing, side):
    failures = run("surroundings", [mos.surround(tmp_path, SHARED, moves={(0, gate): step})])
    assert len(failures) == 1
    assert f"gate on its {side} {spacing} nm away" in failures[0] and "usual spacing is 500 nm (7 of 8)" in failures[0]


def test_finger_without_a_neighbour_fails(tmp_path):
    failures = run("surroundings", [mos.surround(tmp_path, [[*UNIT_A, *UNIT_B]])])
    assert len(failures) == 2
    assert "da) finger" in failures[0] and "no gate on its left" in failures[0]
    assert "db) finger" in failures[1] and "no gate on its right" in failures[1]


def test_island_that_is_not_a_rectangle_fails(tmp_path):
    failures = run("surroundings", [mos.surround(tmp_path, SHARED, notch=True)])
    assert len(failures) == 1 and "not a rectangle" in failures[0]


def test_group_without_gate_labels_fails(tmp_path):
    failures = run("surroundings", [mos.pair(tmp_path, gate_labels=False)])
    assert len(failures) == 1 and "group g: no fingers of" in failures[0]


def test_cell_without_matched_group_passes_with_a_note(tmp_path):
    notes = []
    assert run("surroundings", [mos.loose(tmp_path)], notes=notes) == []
    assert len(notes) == 1 and "names no matched MOS group" in notes[0]


def test_unreadable_layouts_fail(tmp_path):
    assert run("surroundings", [tmp_path / "none.gds"]) != []
    assert run("surroundings", [garbled(tmp_path)]) != []
    assert any("no MOS gates" in failure for failure in run("surroundings", [mos.ring_only(tmp_path)]))
