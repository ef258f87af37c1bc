import csv
import math
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]


def test_psrr_at_1khz_agrees_with_the_line_slope(tmp_path):
    command = ["signoff", "sim", "-j", "2", "--out", str(tmp_path), "signoff/bias_tile.toml", "line", "psrr",
               "--schematic", "--corner", "tt", "--at", "temp=27"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    with open(tmp_path / "spec" / "values.csv") as table:
        rows = {row["row"]: row for row in csv.DictReader(table)}
    assert {rows[name]["where"] for name in ("line", "psrr")} == {"tt temp=27.0"}
    assert {rows[name]["netlist"] for name in ("line", "psrr")} == {"schematic"}

    # the change from 1.08 V to 1.32 V read as a relative supply change of 0.24 V over 1.2 V
    change = float(rows["line"]["value"]) / 100
    line_db = 20 * math.log10((0.24 / 1.2) / change)
    assert abs(float(rows["psrr"]["value"]) - line_db) < 1.0
