import math

import pytest

from aalbiasprims.cells import sink_mirror, source_mirror
from aalbiasprims.design import matching

THERMAL_VOLTAGE = 0.02569


def test_three_sigma_matches_a_hand_calculation():
    hand = 3 * math.sqrt(2) * math.sqrt((10 * 0.0039) ** 2 + 0.005 ** 2) / math.sqrt(45) * 100
    assert matching.three_sigma_pct("nmos", 10, 45) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(2.487, abs=0.001)


def test_a_case_just_past_three_percent():
    threshold, factor = matching.coefficients("nmos")
    area = (300 * math.sqrt(2) * math.hypot(10 * threshold, factor) / 3) ** 2
    assert matching.three_sigma_pct("nmos", 10, area * 0.99) > 3
    assert matching.three_sigma_pct("nmos", 10, area * 1.01) < 3


def test_pmos_coefficients_differ_from_nmos():
    assert matching.coefficients("pmos") != matching.coefficients("nmos")
    assert matching.three_sigma_pct("pmos", 10, 16) < matching.three_sigma_pct("nmos", 10, 16)


def test_missing_or_garbled_mismatch_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        matching.coefficients("nmos", tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(".param sg13g2_lv_nmos_delvto_mm = \n.param sg13g2_lv_nmos_factuo_mm = 0.005\n")
    with pytest.raises(ValueError):
        matching.coefficients("nmos", garbled)
    with pytest.raises(ValueError, match="kind"):
        matching.coefficients("nokit", garbled)


def test_gm_over_id_reaches_the_weak_inversion_bound():
    value, _ = matching.gm_over_id("nmos", 2, 6, 4, 10e-9)
    assert 1 / (1.6 * THERMAL_VOLTAGE) < value < 1 / (1.1 * THERMAL_VOLTAGE)


@pytest.mark.parametrize("mirror, current", [(sink_mirror, 10e-6), (source_mirror, 5e-6)])
def test_mirror_outputs_are_sized_for_two_and_a_half_percent(mirror, current):
    array = mirror.array
    output = array.devices[1]
    fingers = 2 * output.units
    value, _ = matching.gm_over_id(array.kind, array.finger_width, array.finger_length, fingers, current)
    area = fingers * array.finger_width * array.finger_length
    assert matching.three_sigma_pct(array.kind, value, area) <= 2.5
