import subprocess
import sys
from pathlib import Path

import pytest
from cases import mos

from aalbiasprims.checks import run


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "aalbiasprims.checks", *map(str, arguments)],
                          capture_output=True, text=True, timeout=120, cwd=Path(__file__).parents[1])


def test_pass_and_fail_exit_codes(tmp_path):
    assert command("centroids", mos.pair(tmp_path / "even")).returncode == 0
    result = command("centroids", mos.pair(tmp_path / "odd", shift=5))
    assert result.returncode == 1 and "group g" in result.stdout


def test_unknown_check(tmp_path):
    assert command("drc", mos.pair(tmp_path)).returncode == 2
    with pytest.raises(ValueError):
        run("drc", [])
