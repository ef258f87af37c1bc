import math
import os
import re
import shutil
from pathlib import Path

import pytest

from aalbiasprims.design import resistor_ratio
from aalbiasprims.design.resistor_ratio import CORNERS, KELVIN, TEMPERATURES

FIXTURES = Path(__file__).parent / "fixtures"
FACTORS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def linear_table(ohms_27, tc, factors=FACTORS):
    return {(temp, corner): ohms_27 * factor * (1 + tc * (temp - 27))
            for corner, factor in factors.items() for temp in TEMPERATURES}


def reversed_table(table):
    return dict(reversed(list(table.items())))


@pytest.fixture
def kit_copy(tmp_path):
    folder = tmp_path / "ngspice"
    shutil.copytree(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice", folder)
    return folder / "models"


# search

def test_split_matches_the_two_resistor_equation():
    rppd, rsil = linear_table(200, -2000e-6), linear_table(100, 5000e-6)
    cold, hot = -40 + KELVIN, 125 + KELVIN
    ratio = ((rsil[(125, "typ")] / hot - rsil[(-40, "typ")] / cold)
             / (rppd[(-40, "typ")] / cold - rppd[(125, "typ")] / hot))
    n_rsil = 19.2
    n_rppd = ratio * n_rsil
    target = n_rppd * 200 + n_rsil * 100
    assert 2.9 < n_rppd < 3.1

    counts, candidates = resistor_ratio.split(rppd, rsil, target)
    assert counts == (round(n_rppd), round(n_rsil))
    chosen = next(candidate for candidate in candidates if (candidate.rppd, candidate.rsil) == counts)
    assert chosen.figure == pytest.approx(1.1 / 0.9, rel=2e-3)
    assert all(candidate.figure > chosen.figure for candidate in candidates if candidate is not chosen)


def test_split_in_reversed_order_chooses_the_same_counts():
    rppd, rsil = linear_table(200, -2000e-6), linear_table(100, 5000e-6)
    forward = resistor_ratio.split(rppd, rsil, 2520.8)
    backward = resistor_ratio.split(reversed_table(rppd), reversed_table(rsil), 2520.8,
                                    temps=TEMPERATURES[::-1], corners=CORNERS[::-1])
    assert forward[0] == backward[0] == (3, 19)
    assert sorted(forward[1]) == sorted(backward[1])


def test_equal_spreads_go_to_fewer_units():
    counts, candidates = resistor_ratio.split(linear_table(300, 1000e-6), linear_table(100, 1000e-6), 1200)
    assert [(candidate.rppd, candidate.rsil) for candidate in candidates] == [(1, 9), (2, 6), (3, 3)]
    assert counts == (3, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_and_box_coefficient_find_the_extremes_first_and_last(order):
    ohms = {-40: 100.0, 27: 110.0, 125: 90.0}
    table = dict(list({(temp, "typ"): value for temp, value in ohms.items()}.items())[::order])
    figures = [(temp + KELVIN) / value for temp, value in ohms.items()]
    assert resistor_ratio.current_spread(table) == pytest.approx(max(figures) / min(figures), rel=1e-12)
    assert resistor_ratio.box_tc_ppm(table) == pytest.approx((110 - 90) / 90 / 165 * 1e6, rel=1e-12)


def test_least_tc_matches_the_zero_slope_split():
    short, long = linear_table(150, -1500e-6), linear_table(2000, 170e-6)
    rsil = linear_table(100, 3110e-6)
    n_rsil = 8.7
    n_rppd = -n_rsil * 100 * 3110e-6 / (150 * -1500e-6)
    target = n_rppd * 150 + n_rsil * 100
    assert 11.9 < n_rppd < 12.1

    for segments in ({"short": short, "long": long}, {"long": long, "short": short}):
        choice, candidates = resistor_ratio.least_tc(segments, rsil, target)
        assert choice == ("short", round(n_rppd), round(n_rsil))
        assert {candidate.segment for candidate in candidates} == {"short", "long"}
        best = min(candidate.figure for candidate in candidates if candidate.segment == "long")
        assert best > 900


# limits and missing points

def test_a_tolerance_just_past_the_nearest_total():
    rppd, rsil = linear_table(300, 0), linear_table(100, 0)
    gap = 40 / 1040
    resistor_ratio.split(rppd, rsil, 1040, tolerance=gap * 1.001)
    with pytest.raises(ValueError, match="reaches"):
        resistor_ratio.split(rppd, rsil, 1040, tolerance=gap * 0.999)


def test_a_target_under_one_unit_of_each_fails():
    rppd, rsil = linear_table(300, 0), linear_table(100, 0)
    resistor_ratio.split(rppd, rsil, 400 / 1.0199)
    with pytest.raises(ValueError, match="reaches"):
        resistor_ratio.split(rppd, rsil, 400 / 1.0201)
    with pytest.raises(ValueError, match="reaches"):
        resistor_ratio.least_tc({"short": rppd}, rsil, 300)


@pytest.mark.parametrize("value", [None, math.nan, -5.0, "12"])
def test_a_missing_or_garbled_point_fails(value):
    rppd, rsil = linear_table(200, -2000e-6), linear_table(100, 5000e-6)
    if value is None:
        del rsil[(125, "wcs")]
    else:
        rsil[(125, "wcs")] = value
    with pytest.raises(ValueError, match="125 C, wcs"):
        resistor_ratio.split(rppd, rsil, 2520.8)
    del rppd[(-40, "typ")]
    with pytest.raises(ValueError, match="-40 C, typ"):
        resistor_ratio.least_tc({"short": rppd}, linear_table(100, 5000e-6), 2520.8)


# kit files

def test_a_copy_of_the_kit_models_is_read(kit_copy):
    library = resistor_ratio.corner_library("wcs", "rsil", kit_copy)
    assert f".include {kit_copy / 'resistors_mod.lib'}" in library
    assert re.search(r"rsh_rsil\s*=\s*7\.98", library)


def test_a_missing_resistor_model_fails(kit_copy):
    (kit_copy / "resistors_mod.lib").unlink()
    with pytest.raises(FileNotFoundError, match="resistor model file"):
        resistor_ratio.unit_ohms("rsil", 0.5, 40, 27, models=kit_copy)
    (kit_copy / "cornerRES.lib").unlink()
    with pytest.raises(FileNotFoundError, match="corner library"):
        resistor_ratio.unit_ohms("rppd", 0.5, 4, 27, models=kit_copy)


def test_a_truncated_resistor_model_fails(kit_copy):
    path = kit_copy / "resistors_mod.lib"
    text = path.read_text()
    path.write_text(text[:text.index(".ends rsil")])
    with pytest.raises(ValueError, match="complete subcircuit rsil"):
        resistor_ratio.unit_ohms("rsil", 0.5, 40, 27, models=kit_copy)


def test_a_garbled_corner_library_fails(kit_copy):
    path = kit_copy / "cornerRES.lib"
    text = path.read_text()
    path.write_text(text.replace(".ENDL res_bcs", ""))
    with pytest.raises(ValueError, match="res_bcs"):
        resistor_ratio.unit_ohms("rsil", 0.5, 40, 27, corner="bcs", models=kit_copy)
    path.write_text(re.sub(r"rsh_rppd\s*=\s*286\.0", "rsh_rppd = ", text))
    with pytest.raises(ValueError, match="rsh_rppd"):
        resistor_ratio.unit_ohms("rppd", 0.5, 4, 27, corner="wcs", models=kit_copy)


def test_no_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="no ihp-sg13g2 kit"):
        resistor_ratio.unit_ohms("rsil", 0.5, 40, 27)


def test_a_run_that_prints_no_resistance_fails(monkeypatch):
    monkeypatch.setattr(resistor_ratio.ngspice, "run", lambda deck: {"ohms0": 1.0})
    with pytest.raises(RuntimeError, match="no resistance at 27 C"):
        resistor_ratio.unit_table("rsil", 0.5, 40, corners=("typ",), extracted=False)


def test_magic_contact_figures_are_read_from_the_kit(tmp_path):
    extracted = (FIXTURES / "resistor_rsil_unit.spice").read_text()
    ends = [float(value) for value in re.findall(r"^Rw\d+ \S+ \S+ (\S+)$", extracted, re.MULTILINE)]
    assert ends == [pytest.approx(resistor_ratio.magic_contact_ohms(), abs=1e-3)] * 2
    assert resistor_ratio.magic_contact_squares() == (0, 160, 180)
    assert resistor_ratio.end_cuts("rsil", 0.5, 40) == 1
    assert resistor_ratio.end_cuts("rsil", 1, 40) == 3

    with pytest.raises(FileNotFoundError):
        resistor_ratio.magic_contact_ohms(tmp_path / "none.tech")
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("variants (),(lvs)\n contact pc\n")
    with pytest.raises(ValueError, match="no resistance"):
        resistor_ratio.magic_contact_ohms(garbled)
    garbled.write_text("variants (hrhc)\n contact pc 20000\n")
    with pytest.raises(ValueError, match="default variant"):
        resistor_ratio.magic_contact_ohms(garbled)
    garbled.write_text(" layer CONT allcont\n\tand-not contlarge\n\tsquares-grid 0 160\n")
    with pytest.raises(ValueError, match="squares-grid"):
        resistor_ratio.magic_contact_squares(garbled)


# ngspice runs

@pytest.mark.parametrize("cell, material, length", [("rsil_unit", "rsil", 40), ("rppd_unit", "rppd", 4)])
def test_unit_model_matches_one_extracted_unit(cell, material, length):
    extracted = resistor_ratio.netlist_ohms(FIXTURES / f"resistor_{cell}.spice", cell)
    model = resistor_ratio.unit_table(material, 0.5, length, corners=("typ",))
    assert [model[(temp, "typ")] for temp in TEMPERATURES] == pytest.approx(extracted, rel=1e-5)


def test_rsil_units_match_the_probe_figures():
    schematic = resistor_ratio.unit_table("rsil", 0.5, 10, corners=("typ",), extracted=False)
    extracted = resistor_ratio.unit_table("rsil", 0.5, 10, corners=("typ",))
    assert [schematic[(temp, "typ")] for temp in TEMPERATURES] == pytest.approx([121.1, 152.6, 199.4], abs=0.06)
    assert [extracted[(temp, "typ")] for temp in TEMPERATURES] == pytest.approx([136.8, 164.6, 205.9], abs=0.06)
    assert resistor_ratio.unit_ohms("rsil", 0.5, 10, 27, extracted=False) == schematic[(27, "typ")]
