import csv
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from aalbiasprims.design import ngspice, reference
from aalbiasprims.tile import bias_tile
from aalbiasprims.views import write_views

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


def small_signal(netlist, devices):
    """gm, gmb and gds of the named devices at the typical operating point of the schematic."""
    reads = []
    for key, (cell, name) in devices.items():
        path = reference.device_path(cell, name)
        for parameter in ("gm", "gmb", "gds"):
            reads.append(f"let {key}_{parameter} = {path}[{parameter}]\nprint {key}_{parameter}")
    return ngspice.run(reference.tile_deck(netlist, "tt", reads, "small-signal parameters of the outputs"))


def test_output_resistance_agrees_with_the_cascode_formula(tmp_path):
    command = ["signoff", "sim", "--out", str(tmp_path), "signoff/bias_tile.toml", "zout", "--schematic",
               "--corner", "tt"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    with open(tmp_path / "spec" / "values.csv") as table:
        rows = {row["row"]: row for row in csv.DictReader(table)}
    assert rows["zout"]["netlist"] == "schematic"
    simulated = {"sink": float(rows["zout"]["value"])}
    log = next((tmp_path / "spec" / "zout").glob("tt*/run.log")).read_text()
    simulated["source"] = float(re.search(r"^src_rout_mohm\s*=\s*(\S+)", log, re.MULTILINE).group(1))

    # rout = ro_c (1 + (gm_c + gmb_c) ro_m) + ro_m, from the operating point of the schematic
    write_views(bias_tile, tmp_path / "views")
    devices = {f"{name}_{role}": (f"{cell}_{role}", output)
               for name, cell, output in (("sink", "dist_sink", "isnk0"), ("source", "dist_source", "isrc0"))
               for role in ("cascode", "mirror")}
    figures = small_signal(tmp_path / "views" / "spice" / "bias_tile.spice", devices)
    for name in ("sink", "source"):
        cascode, mirror = f"{name}_cascode", f"{name}_mirror"
        ro_cascode, ro_mirror = 1 / figures[f"{cascode}_gds"], 1 / figures[f"{mirror}_gds"]
        gain = (figures[f"{cascode}_gm"] + figures[f"{cascode}_gmb"]) * ro_mirror
        formula = (ro_cascode * (1 + gain) + ro_mirror) / 1e6
        assert simulated[name] == pytest.approx(formula, rel=0.05), (name, simulated[name], formula)
