import pytest
from cases import edit_netlist, garbled, mos, spice_path
from cases.mos import UNIT_A, VSS_DUMMY

from aalbiasprims.checks import run

CHECKS = ["centroids", "surroundings"]
EMPTY = ".subckt empty VSS\n.ends empty\n"


def lone(folder):
    """One device of one unit between dummies, so the netlist holds no matched group."""
    return mos.surround(folder, [[VSS_DUMMY, *UNIT_A, VSS_DUMMY]], name="lone")


def ring_only(folder, netlist):
    gds = mos.ring_only(folder)
    spice_path(gds).parent.mkdir(parents=True, exist_ok=True)
    spice_path(gds).write_text(netlist)
    return gds


@pytest.mark.parametrize("check", CHECKS)
def test_cell_without_a_group_passes_with_one_note(tmp_path, check):
    gds = lone(tmp_path)
    notes = []
    assert run(check, [gds], notes=notes) == []
    assert notes == [f"{gds}: {spice_path(gds)} names no matched MOS group of the layout's cells"]


@pytest.mark.parametrize("check", CHECKS)
def test_cell_with_a_group_has_no_note(tmp_path, check):
    notes = []
    assert run(check, [mos.pair(tmp_path)], notes=notes) == [] and notes == []


@pytest.mark.parametrize("check", CHECKS)
def test_explicit_netlist_is_the_one_named(tmp_path, check):
    gds = lone(tmp_path)
    netlist = spice_path(gds).rename(tmp_path / "lone.cir")
    notes = []
    assert run(check, [gds], netlist=netlist, notes=notes) == []
    assert len(notes) == 1 and f"{netlist} names no matched MOS group" in notes[0]


@pytest.mark.parametrize("check", CHECKS)
def test_layout_without_gates_passes_with_one_note(tmp_path, check):
    gds = ring_only(tmp_path, EMPTY)
    notes = []
    assert run(check, [gds], notes=notes) == []
    assert notes == [f"{gds}: {spice_path(gds)} lists no MOS device of cell empty, which draws no MOS gates"]


@pytest.mark.parametrize("check", CHECKS)
def test_no_group_with_missing_netlist_fails(tmp_path, check):
    gds = lone(tmp_path)
    spice_path(gds).unlink()
    notes = []
    failures = run(check, [gds], notes=notes)
    assert len(failures) == 1 and "not found" in failures[0] and notes == []


@pytest.mark.parametrize("check", CHECKS)
def test_no_group_without_the_cell_subckt_fails(tmp_path, check):
    gds = lone(tmp_path)
    edit_netlist(gds, "lone", "other")
    failures = run(check, [gds])
    assert len(failures) == 1 and "has no subckt lone" in failures[0]


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("netlist, says", [
    (None, "netlist"),
    (EMPTY.replace("empty", "other"), "has no subckt empty"),
    (EMPTY.replace(".ends", "XM1 a g VSS VSS sg13_lv_nmos m=2\n.ends"), "lists MOS devices in subckt empty"),
    (EMPTY + ".subckt spare a b g VSS\nXM1 a g VSS VSS sg13_lv_nmos m=2\nXM2 b g VSS VSS sg13_lv_nmos m=2\n"
             ".ends spare\n", "subckt spare has matched groups"),
], ids=["missing", "other subckt", "mos lines", "group elsewhere"])
def test_layout_without_gates_fails_where_the_netlist_expects_them(tmp_path, check, netlist, says):
    gds = mos.ring_only(tmp_path) if netlist is None else ring_only(tmp_path, netlist)
    notes = []
    failures = run(check, [gds], notes=notes)
    assert len(failures) == 1 and says in failures[0] and notes == []
    if netlist is None:
        assert "no MOS gates in the layout" in failures[0]


@pytest.mark.parametrize("check", CHECKS)
def test_garbled_layout_fails(tmp_path, check):
    notes = []
    assert len(run(check, [garbled(tmp_path)], notes=notes)) == 1 and notes == []
