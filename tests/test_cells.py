import pytest

from aalbiasprims.cells import CELLS
from aalbiasprims.checks import run
from aalbiasprims.checks.extract import load, matched_groups
from aalbiasprims.views import write_views


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    for cell in CELLS.values():
        write_views(cell, folder)
    return folder


def gds(build, name):
    return build / "gds" / f"{name}.gds"


@pytest.mark.parametrize("check", ["lef_pins", "centroids", "guard_rings", "klayout_lvs"])
@pytest.mark.parametrize("name", list(CELLS))
def test_own_checks_pass_on_every_cell(build, check, name):
    assert run(check, [gds(build, name)]) == []


@pytest.mark.parametrize("name", list(CELLS))
def test_no_diffusion_joins_two_nets(build, name):
    (extraction,) = load(gds(build, name))
    nets = {net for finger in extraction.fingers for net in (finger.gate, finger.source, finger.drain)}
    assert all("," not in net for net in nets), f"two labels on one net: {sorted(nets)}"
    assert nets == set(CELLS[name].ports)


@pytest.mark.parametrize("name", list(CELLS))
def test_extracted_groups_are_the_named_ones(build, name):
    (extraction,) = load(gds(build, name))
    found = sorted(gate for _, gate in matched_groups(extraction.fingers))
    assert found == list(CELLS[name].matched_groups)
