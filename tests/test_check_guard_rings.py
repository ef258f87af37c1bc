import pytest
from cases import edit_netlist, garbled, mos

from aalbiasprims.checks import run


def test_clean_ring_passes(tmp_path):
    assert run("guard_rings", [mos.pair(tmp_path)]) == []


def test_ntap_ring_around_pmos_passes(tmp_path):
    assert run("guard_rings", [mos.pmos_pair(tmp_path, "ntap")]) == []


@pytest.mark.parametrize("gap", [20000, 5])
def test_open_ring_fails(tmp_path, gap):
    failures = run("guard_rings", [mos.open_ring(tmp_path, gap)])
    assert len(failures) == 1 and "not closed" in failures[0]


@pytest.mark.parametrize("open_ring", ["inner", "outer"])
def test_nested_rings_fail(tmp_path, open_ring):
    failures = run("guard_rings", [mos.nested(tmp_path, open_ring)])
    assert len(failures) == 1 and "nested" in failures[0]


def test_two_groups_in_one_ring_fail(tmp_path):
    failures = run("guard_rings", [mos.two_groups(tmp_path)])
    assert len(failures) == 2 and all("also encloses" in failure for failure in failures)


def test_wrong_tap_kind_fails(tmp_path):
    failures = run("guard_rings", [mos.pmos_pair(tmp_path, "ptap")])
    assert len(failures) == 1 and "no ntap ring" in failures[0]


def test_fingers_without_a_ring_fail(tmp_path):
    failures = run("guard_rings", [mos.loose(tmp_path)])
    assert len(failures) == 2 and all("is not inside a ptap ring" in failure for failure in failures)


def test_group_without_gate_labels_fails(tmp_path):
    failures = run("guard_rings", [mos.pair(tmp_path, gate_labels=False)])
    assert any("group g: no fingers of" in failure for failure in failures)


def test_ring_without_contacts_fails(tmp_path):
    failures = run("guard_rings", [mos.pair(tmp_path, contacts=False)])
    sides = [failure for failure in failures if "side of the ptap ring" in failure]
    assert len(sides) == 4 and all("no contact under Metal1" in failure for failure in sides)


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_side_without_metal_and_contacts_fails(tmp_path, side):
    failures = run("guard_rings", [mos.pair(tmp_path, bare=side)])
    assert any(f"the {side} side of the ptap ring" in failure and "no Metal1" in failure for failure in failures)
    # the rail label sits on the bottom side, so a bare bottom side also cuts the tie
    assert all(f"the {side} side" in failure or "no metal path" in failure for failure in failures)


@pytest.mark.parametrize("place", ["middle", "end"])
@pytest.mark.parametrize("gap, passes", [(995, True), (1000, True), (1005, False)])
def test_contact_gap_limit(tmp_path, place, gap, passes):
    failures = run("guard_rings", [mos.pair(tmp_path, gap=(place, gap))])
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and "bottom side" in failures[0] and "gap of 1005 nm" in failures[0]


def test_tie_through_the_metal_stack_passes(tmp_path):
    assert run("guard_rings", [mos.pair(tmp_path, tie="trunk")]) == []


@pytest.mark.parametrize("tie", ["cut", None])
def test_ring_without_a_metal_path_to_its_rail_fails(tmp_path, tie):
    # without a tie the ring still meets the VSS dummies through the substrate, which does not count
    failures = run("guard_rings", [mos.pair(tmp_path, tie=tie)])
    assert len(failures) == 1 and "no metal path from the ptap ring" in failures[0] and "label VSS" in failures[0]


def test_bulk_net_comes_from_the_netlist(tmp_path):
    gds = mos.pair(tmp_path)
    edit_netlist(gds, "VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=4", "sub sg13_lv_nmos w=2u l=0.3u ng=1 m=4")
    failures = run("guard_rings", [gds])
    assert len(failures) == 1 and "bulk nets VSS, sub" in failures[0]
    edit_netlist(gds, "VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1", "sub sg13_lv_nmos w=2u l=0.3u ng=1 m=1")
    failures = run("guard_rings", [gds])
    assert len(failures) == 1 and "label sub" in failures[0]


def test_ring_in_subcell_passes(tmp_path):
    assert run("guard_rings", [mos.hierarchy(tmp_path)]) == []


def test_unreadable_layouts_fail(tmp_path):
    assert run("guard_rings", [tmp_path / "none.gds"]) != []
    assert run("guard_rings", [garbled(tmp_path)]) != []
    assert any("no MOS gates" in failure for failure in run("guard_rings", [mos.ring_only(tmp_path)]))
