import tempfile

import pytest
from cases import lvs

from aalbiasprims.checks import klayout_lvs, run
from aalbiasprims.checks.layout import CheckError


def test_matching_netlist_passes(tmp_path):
    gds = lvs.draw(tmp_path)
    lvs.netlist(tmp_path)
    assert run("klayout_lvs", [gds], run_dir=tmp_path / "runs") == []


def test_wrong_width_fails(tmp_path):
    gds = lvs.draw(tmp_path)
    lvs.netlist(tmp_path, width="3u")
    failures = run("klayout_lvs", [gds], run_dir=tmp_path / "runs")
    assert len(failures) == 1 and "don't match" in failures[0]


def test_missing_netlist_fails(tmp_path):
    failures = run("klayout_lvs", [lvs.draw(tmp_path)], run_dir=tmp_path / "runs")
    assert len(failures) == 1 and "not found" in failures[0]


def test_missing_gds_fails(tmp_path):
    netlist = lvs.netlist(tmp_path)
    failures = run("klayout_lvs", [tmp_path / "gds" / "nfet.gds"], netlist=netlist, run_dir=tmp_path / "runs")
    assert len(failures) == 1 and "not found" in failures[0]


def test_time_out_fails(tmp_path):
    gds = lvs.draw(tmp_path)
    lvs.netlist(tmp_path)
    failures = run("klayout_lvs", [gds], run_dir=tmp_path / "runs", timeout=0.5)
    assert len(failures) == 1 and "timed out" in failures[0]


def test_cdl_takes_mos_as_m_lines_and_drops_shorted_dummies():
    spice = ("* cell\n.subckt cell d g s VSS\nXM1 d g s VSS sg13_lv_nmos w=2u l=1u ng=1 m=4\n"
             "XMdummy VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2\nXR1 a b VSS rppd w=0.5u l=5u\n.ends cell\n")
    cdl = klayout_lvs.cdl_text(spice)
    assert "MM1 d g s VSS sg13_lv_nmos w=2u l=1u ng=1 m=4" in cdl
    assert "dummy" not in cdl
    assert "XR1 a b VSS rppd" in cdl


def test_cdl_refuses_a_garbled_mos_line():
    with pytest.raises(CheckError, match="line 2"):
        klayout_lvs.cdl_text(".subckt cell d g\nXM1 d g sg13_lv_nmos w=2u l=1u\n.ends\n")


def fake_lvs(tmp_path, monkeypatch, body):
    script = tmp_path / "fake_run_lvs.py"
    script.write_text(body)
    monkeypatch.setattr(klayout_lvs, "script", lambda: script)


def test_stale_verdict_is_not_read(tmp_path, monkeypatch):
    gds = lvs.draw(tmp_path)
    lvs.netlist(tmp_path)
    run_dir = tmp_path / "runs" / "nfet"
    run_dir.mkdir(parents=True)
    (run_dir / "nfet.log").write_text(klayout_lvs.MATCH + "\n")
    fake_lvs(tmp_path, monkeypatch, "print('done')\n")
    failures = run("klayout_lvs", [gds], run_dir=tmp_path / "runs")
    assert len(failures) == 1 and "no verdict" in failures[0]
    assert not (run_dir / "nfet.log").exists()


def test_failed_run_quotes_its_error_line(tmp_path, monkeypatch):
    gds = lvs.draw(tmp_path)
    lvs.netlist(tmp_path)
    fake_lvs(tmp_path, monkeypatch, "import sys\nprint('reading layout')\nprint('ERROR : layer map is broken')\n"
                                    "print('summary follows')\nprint('bye')\nsys.exit(3)\n")
    failures = run("klayout_lvs", [gds], run_dir=tmp_path / "runs")
    assert len(failures) == 1 and "exited with 3 (ERROR : layer map is broken)" in failures[0]


def test_relative_run_dir_reads_the_verdict_where_the_kit_wrote_it(tmp_path, monkeypatch):
    gds = lvs.draw(tmp_path)
    lvs.netlist(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert run("klayout_lvs", [gds], run_dir="lvs_rel") == []
    assert (tmp_path / "lvs_rel" / "nfet" / "nfet.log").is_file()
    assert not (tmp_path / "lvs_rel" / "nfet" / "lvs_rel").exists()


def test_failed_run_without_run_dir_leaves_no_temp_folder(tmp_path, monkeypatch):
    gds = lvs.draw(tmp_path)
    lvs.netlist(tmp_path, width="3u")
    temp = tmp_path / "temp"
    temp.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(temp))
    failures = run("klayout_lvs", [gds])
    assert len(failures) == 1 and "don't match" in failures[0] and "--run-dir" in failures[0]
    assert list(temp.iterdir()) == []
