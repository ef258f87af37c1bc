import subprocess
import sys
from pathlib import Path

import pytest
from cases import mos, spice_path
from cases.mos import UNIT_A, VSS_DUMMY

from aalbiasprims.checks import run


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "aalbiasprims.checks", *map(str, arguments)],
                          capture_output=True, text=True, timeout=120, cwd=Path(__file__).parents[1])


def test_pass_and_fail_exit_codes(tmp_path):
    assert command("centroids", mos.pair(tmp_path / "even")).returncode == 0
    result = command("centroids", mos.pair(tmp_path / "odd", shift=5))
    assert result.returncode == 1 and "group g" in result.stdout


@pytest.mark.parametrize("check", ["centroids", "guard_rings", "surroundings"])
def test_netlist_option(tmp_path, check):
    gds = mos.pair(tmp_path)
    netlist = spice_path(gds).rename(tmp_path / "pair.cir")
    assert command(check, gds).returncode == 1
    result = command(check, gds, "--netlist", netlist)
    assert result.returncode == 0 and result.stdout == f"{check}: pass\n"


@pytest.mark.parametrize("check", ["centroids", "surroundings"])
def test_note_comes_before_pass(tmp_path, check):
    gds = mos.surround(tmp_path, [[VSS_DUMMY, *UNIT_A, VSS_DUMMY]])
    result = command(check, gds)
    assert result.returncode == 0
    assert result.stdout == (f"{check}: note {gds}: {spice_path(gds)} names no matched MOS group of the layout's "
                             f"cells\n{check}: pass\n")


def test_cell_with_a_group_prints_pass_alone(tmp_path):
    result = command("centroids", mos.pair(tmp_path))
    assert result.returncode == 0 and result.stdout == "centroids: pass\n"


def test_options_of_other_checks_are_refused(tmp_path):
    gds = mos.pair(tmp_path)
    assert command("lef_pins", gds, "--netlist", spice_path(gds)).returncode == 2
    assert command("centroids", gds, "--timeout", "5").returncode == 2


def test_unknown_check(tmp_path):
    assert command("drc", mos.pair(tmp_path)).returncode == 2
    with pytest.raises(ValueError):
        run("drc", [])
