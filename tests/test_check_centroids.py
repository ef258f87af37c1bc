import pytest
from cases import edit_netlist, garbled, mos

from aalbiasprims.checks import run


def test_symmetric_pair_passes(tmp_path):
    assert run("centroids", [mos.pair(tmp_path)]) == []


def test_one_grid_step_off_fails(tmp_path):
    failures = run("centroids", [mos.pair(tmp_path, shift=5)])
    assert len(failures) == 1 and "group g" in failures[0] and "5.00 nm" in failures[0]


# one of four equal fingers moved by 9 or 10 nm moves its device's centroid by 2.25 or 2.5 nm
@pytest.mark.parametrize("shift, lift, offset", [(9, 0, None), (10, 0, "dx=-2.50"), (0, 9, None),
                                                 (0, 10, "dy=-2.50")])
def test_centroid_limit_is_half_a_grid_step(tmp_path, shift, lift, offset):
    failures = run("centroids", [mos.quad(tmp_path, shift, lift)])
    if offset is None:
        assert failures == []
    else:
        assert len(failures) == 1 and offset in failures[0] and "under 2.5 nm" in failures[0]


def test_row_without_dummy_at_start_fails(tmp_path):
    failures = run("centroids", [mos.pair(tmp_path, start=False)])
    assert len(failures) == 1 and "dummy at its start" in failures[0]


def test_row_without_dummy_at_end_fails(tmp_path):
    failures = run("centroids", [mos.pair(tmp_path, end=False)])
    assert len(failures) == 1 and "dummy at its end" in failures[0]


def test_worst_offset_is_reported_in_either_order(tmp_path):
    for diode_first in (True, False):
        failures = run("centroids", [mos.mirror(tmp_path / str(diode_first), diode_first)])
        assert len(failures) == 1 and "10.00 nm" in failures[0]


def test_subcell_is_checked(tmp_path):
    assert run("centroids", [mos.hierarchy(tmp_path / "even")]) == []
    failures = run("centroids", [mos.hierarchy(tmp_path / "odd", shift=5)])
    assert len(failures) == 1 and "cell pair" in failures[0]


def test_group_without_gate_labels_fails(tmp_path):
    failures = run("centroids", [mos.pair(tmp_path, gate_labels=False)])
    assert len(failures) == 1 and "group g: no fingers of" in failures[0]


@pytest.mark.parametrize("count", [3, 5])
def test_finger_count_other_than_the_netlist_fails(tmp_path, count):
    gds = mos.pair(tmp_path)
    edit_netlist(gds, "m=4", f"m={count}")
    failures = run("centroids", [gds])
    assert len(failures) == 1 and f"4 fingers in the layout and {count} in the netlist" in failures[0]


def test_parallel_lines_add_up(tmp_path):
    gds = mos.pair(tmp_path)
    path = edit_netlist(gds, "m=4", "m=3")
    path.write_text(path.read_text().replace(".ends", "XMextra db g sb VSS sg13_lv_nmos w=2u l=0.3u m=1\n.ends"))
    assert run("centroids", [gds]) == []


def test_cell_without_matched_group_is_noted_and_judged_by_its_row_ends(tmp_path):
    notes = []
    failures = run("centroids", [mos.loose(tmp_path)], notes=notes)
    assert len(notes) == 1 and "names no matched MOS group" in notes[0]
    assert len(failures) == 2 and all("no dummy at its" in failure for failure in failures)


def test_unreadable_layouts_fail(tmp_path):
    assert run("centroids", [tmp_path / "none.gds"]) != []
    assert run("centroids", [garbled(tmp_path)]) != []
    assert any("no MOS gates" in failure for failure in run("centroids", [mos.ring_only(tmp_path)]))
