from cases import garbled, mos

from aalbiasprims.checks import run


def test_symmetric_pair_passes(tmp_path):
    assert run("centroids", [mos.pair(tmp_path)]) == []


def test_one_grid_step_off_fails(tmp_path):
    failures = run("centroids", [mos.pair(tmp_path, shift=5)])
    assert len(failures) == 1 and "group g" in failures[0] and "5.00 nm" in failures[0]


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


def test_unreadable_layouts_fail(tmp_path):
    assert run("centroids", [tmp_path / "none.gds"]) != []
    assert run("centroids", [garbled(tmp_path)]) != []
    assert any("no MOS gates" in failure for failure in run("centroids", [mos.ring_only(tmp_path)]))
