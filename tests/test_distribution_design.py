import math

import pytest

from aalbiasprims.design import distribution, matching, reference
from aalbiasprims.tile import bias_tile
from aalbiasprims.views import write_views


def figures(sink=10.0, source=9.0, **change):
    values = {"dist_sink_mirror_isnk0_gmid": sink, "dist_sink_mirror_isnk1_gmid": sink,
              "dist_source_mirror_isrc0_gmid": source, "dist_source_mirror_isrc1_gmid": source}
    values.update(change)
    return values


def test_least_area_meets_the_limit_exactly():
    for row in distribution.pair_rows({"tt": figures()}):
        kind = "nmos" if row["pair"].startswith("nmos") else "pmos"
        assert matching.three_sigma_pct(kind, row["gm_over_id"], row["least_area_um2"]) == pytest.approx(2.5)


def test_sinks_against_a_hand_figure():
    # 300 sqrt(2) hypot(10 x 3.9 mV, 0.5 %) / sqrt(160 um2)
    (sinks, _) = distribution.pair_rows({"tt": figures()})
    assert sinks["area_um2"] == 160.0
    assert sinks["three_sigma_pct"] == pytest.approx(300 * math.sqrt(2) * math.hypot(0.039, 0.005) / math.sqrt(160))


@pytest.mark.parametrize("order", [("tt", "fast"), ("fast", "tt")])
def test_the_largest_gm_over_id_sets_the_figure_in_either_order(order):
    readings = {"tt": figures(sink=10.0), "fast": figures(sink=14.0)}
    (sinks, _) = distribution.pair_rows({corner: readings[corner] for corner in order})
    assert (sinks["corner"], sinks["gm_over_id"]) == ("fast", 14.0)


@pytest.mark.parametrize("order", [(12.0, 11.0), (11.0, 12.0)])
def test_the_worse_device_of_a_pair_sets_the_figure_in_either_order(order):
    first, second = order
    (sinks, _) = distribution.pair_rows({"tt": figures(dist_sink_mirror_isnk0_gmid=first,
                                                       dist_sink_mirror_isnk1_gmid=second)})
    assert sinks["gm_over_id"] == 12.0


def test_a_missing_or_empty_operating_point_fails():
    values = figures()
    del values["dist_source_mirror_isrc1_gmid"]
    with pytest.raises(ValueError, match="dist_source_mirror_isrc1_gmid"):
        distribution.pair_rows({"tt": values})
    with pytest.raises(ValueError, match="no operating point"):
        distribution.pair_rows({})


def test_the_shared_area_scales_the_diode_by_the_output_ratio():
    rows = [{"stage": "nmos diode and output", "least_area_um2": 100.0}]
    assert distribution.shared_least_area(rows) == pytest.approx(200.0)
    with pytest.raises(ValueError, match="no stage"):
        distribution.shared_least_area([])


def test_the_outputs_of_the_tile_are_sized_for_both_limits(tmp_path):
    write_views(bias_tile, tmp_path)
    netlist = tmp_path / "spice" / "bias_tile.spice"
    readings = {corner: reference.operating_point(netlist, corner, distribution.devices())
                for corner in distribution.CORNERS}
    for row in distribution.pair_rows(readings):
        assert row["area_um2"] >= row["least_area_um2"], row
    budget = reference.budget(reference.operating_point(netlist, "tt"))
    assert reference.gate_area("dist_sink_mirror", "isnk0") >= distribution.shared_least_area(budget)
