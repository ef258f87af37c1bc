import pytest
from cases import garbled, mos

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


def test_ring_without_contacts_fails(tmp_path):
    failures = run("guard_rings", [mos.pair(tmp_path, contacts=False)])
    assert len(failures) == 1 and "no Cont" in failures[0]


def test_ring_in_subcell_passes(tmp_path):
    assert run("guard_rings", [mos.hierarchy(tmp_path)]) == []


def test_unreadable_layouts_fail(tmp_path):
    assert run("guard_rings", [tmp_path / "none.gds"]) != []
    assert run("guard_rings", [garbled(tmp_path)]) != []
    assert any("no MOS gates" in failure for failure in run("guard_rings", [mos.ring_only(tmp_path)]))
