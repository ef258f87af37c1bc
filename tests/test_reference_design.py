import math

import pytest

from aalbiasprims import cells
from aalbiasprims.design import reference, resistor_ratio
from aalbiasprims.tile import bias_tile
from aalbiasprims.views import write_views

# an operating point of the shape the tile gives, values chosen for the hand figures below
FIGURES = {
    "ir": 0.09, "core_pair_ma_gmid": 20.0, "core_pair_mb_gmid": 25.0,
    "core_mirror_mdiode_gmid": 10.0, "core_mirror_mcore_gmid": 10.0, "core_mirror_mcopy_gmid": 10.0,
    "dist_sink_mirror_diode_gmid": 10.0, "dist_sink_mirror_isnk0_gmid": 10.0,
}


def test_ratio_sigma_against_a_hand_figure():
    # 100 x hypot(10 x 3.9 mV, 0.5 %) x sqrt(1/16 + 1/32)
    assert reference.ratio_sigma_pct("nmos", 10.0, 16.0, 32.0) == pytest.approx(1.2040, abs=1e-3)


def test_loop_gain_against_a_hand_figure():
    # 1 / (90 mV - 50 mV + 40 mV)
    assert reference.loop_gain(FIGURES) == pytest.approx(12.5)


def test_pair_sigma_against_a_hand_figure():
    threshold = 0.0039 ** 2 * (1 / 48 + 1 / 720)
    factor = 0.005 ** 2 * (1 / (400 * 48) + 1 / (625 * 720))
    expected = 100 * 12.5 * math.sqrt(threshold + factor)
    assert reference.pair_sigma_pct(FIGURES, 48, 720) == pytest.approx(expected)


def test_the_least_area_meets_the_share_exactly():
    rows = reference.budget(FIGURES)
    for row, stage in zip(rows, reference.STAGES):
        scale = row["least_area_um2"] / row["area_um2"]
        assert row["sigma_pct"] / math.sqrt(scale) == pytest.approx(stage.budget_pct)


def test_a_missing_figure_fails():
    figures = dict(FIGURES)
    del figures["core_mirror_mcopy_gmid"]
    with pytest.raises(ValueError, match="core_mirror_mcopy_gmid"):
        reference.budget(figures)


def test_an_ir_below_the_gm_difference_fails():
    with pytest.raises(ValueError, match="I R"):
        reference.loop_gain({**FIGURES, "ir": 0.005})


def test_a_missing_device_fails():
    with pytest.raises(ValueError, match="no device"):
        reference.gate_area("core_pair", "mc")


def test_every_stage_of_the_tile_meets_its_share(tmp_path):
    write_views(bias_tile, tmp_path)
    rows = reference.budget(reference.operating_point(tmp_path / "spice" / "bias_tile.spice"))
    for row in rows:
        assert row["sigma_pct"] <= row["budget_pct"], row
    assert reference.total_pct(rows) <= 1.2


def test_core_resistor_is_the_split_that_resistor_ratio_chooses():
    rppd = resistor_ratio.unit_table("rppd", *cells.CORE_RPPD[:2])
    rsil = resistor_ratio.unit_table("rsil", *cells.CORE_RSIL[:2])
    (chosen, _) = resistor_ratio.split(rppd, rsil, cells.CORE_OHMS)
    assert chosen == (cells.CORE_RPPD[2], cells.CORE_RSIL[2])
