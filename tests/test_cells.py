import pytest

from aalbiasprims.cells import CELLS
from aalbiasprims.checks import run
from aalbiasprims.checks.extract import layout_groups, load
from aalbiasprims.primitives import ResistorArray
from aalbiasprims.primitives.device_array import pitches
from aalbiasprims.tile import TILES
from aalbiasprims.views import spice_text, write_gds


# the centroid and surroundings checks judge matched MOS groups, and note a cell that has none
MOS = [name for name, cell in CELLS.items() if not isinstance(cell, ResistorArray)]
MATCHED = [name for name in MOS if CELLS[name].matched_groups]

# every MOS array by the name of its layout cell, the arrays of a cascode mirror among them
ARRAYS = {array.name: array for name in MOS
          for array in getattr(CELLS[name], "arrays", (getattr(CELLS[name], "array", CELLS[name]),))}
MATCHED_ARRAYS = [name for name, array in ARRAYS.items() if array.matched_groups]


def gds(build, name):
    return build / "gds" / f"{name}.gds"


@pytest.mark.parametrize("check", ["lef_pins", "guard_rings", "klayout_lvs"])
@pytest.mark.parametrize("name", list(CELLS))
def test_own_checks_pass_on_every_cell(build, check, name):
    assert run(check, [gds(build, name)]) == []


@pytest.mark.parametrize("check", ["end_dummies", "trunk_ties", "wide_space"])
@pytest.mark.parametrize("name", [*CELLS, *TILES])
def test_layout_checks_pass_on_every_cell_and_the_tile(build, check, name):
    assert run(check, [gds(build, name)]) == []


@pytest.mark.parametrize("check", ["centroids", "surroundings"])
@pytest.mark.parametrize("name", MATCHED)
def test_matching_checks_pass_on_every_matched_cell(build, check, name):
    assert run(check, [gds(build, name)]) == []


@pytest.mark.parametrize("check", ["centroids", "surroundings"])
@pytest.mark.parametrize("name", sorted(set(CELLS) - set(MATCHED)))
def test_matching_checks_note_a_cell_without_a_group(build, check, name):
    notes = []
    assert run(check, [gds(build, name)], notes=notes) == []
    assert len(notes) == 1 and str(build / "spice" / f"{name}.spice") in notes[0]


def arrays_of(cell):
    return {array.name: array for array in getattr(cell, "arrays", (getattr(cell, "array", cell),))}


@pytest.mark.parametrize("name", MOS)
def test_no_diffusion_joins_two_nets(build, name):
    extractions, _ = load(gds(build, name))
    arrays = arrays_of(CELLS[name])
    assert sorted(extraction.cell for extraction in extractions) == sorted(arrays)
    for extraction in extractions:
        nets = {net for finger in extraction.fingers for net in (finger.gate, finger.source, finger.drain)}
        assert all("," not in net for net in nets), f"two labels on one net: {sorted(nets)}"
        assert nets == set(arrays[extraction.cell].ports)


@pytest.mark.parametrize("name", MOS)
def test_extracted_groups_are_the_named_ones(build, name):
    extractions, failures = load(gds(build, name))
    assert failures == []
    arrays = arrays_of(CELLS[name])
    for extraction in extractions:
        drawn = sorted(gate for _, gate in layout_groups(extraction.fingers, extraction.activ))
        named = sorted(gate for _, gate in extraction.subckt.groups())
        assert drawn == named == list(arrays[extraction.cell].matched_groups)


def damaged(folder, cell, drop):
    """Views of a cell with the shapes that drop picks removed from its drawing."""
    drawing = cell.drawing()
    for layer, boxes in drawing.shapes.items():
        drawing.shapes[layer] = [box for box in boxes if not drop(layer, box, drawing)]
    write_gds(drawing, folder / "gds" / f"{cell.name}.gds")
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / "spice" / f"{cell.name}.spice").write_text(spice_text(cell))
    return folder / "gds" / f"{cell.name}.gds"


def bus(layer, box, drawing):
    return layer == "Metal1" and box[3] - box[1] == pitches().bus_high - pitches().bus_low


def ring_tie(layer, box, drawing):
    return layer == "Via1" and box[1] == min(cut[1] for cut in drawing.shapes["Via1"])


def ring_right_side(layer, box, drawing):
    side = max(drawing.shapes["Metal1"], key=lambda metal: metal[0])
    return layer in ("Metal1", "Cont") and box[0] >= side[0] and box[1] >= side[1] and box[3] <= side[3]


@pytest.mark.parametrize("name", MATCHED_ARRAYS)
def test_checks_miss_no_group_when_the_buses_are_gone(tmp_path, name):
    gds = damaged(tmp_path, ARRAYS[name], bus)
    for check in ("centroids", "surroundings", "guard_rings"):
        failures = run(check, [gds])
        group = ARRAYS[name].matched_groups[0]
        assert any(f"group {group}: no fingers of" in failure for failure in failures), (check, failures)


@pytest.mark.parametrize("name", list(ARRAYS))
@pytest.mark.parametrize("drop, says", [(ring_tie, "no metal path"), (ring_right_side, "right side")])
def test_guard_rings_fails_a_cut_tie_or_a_bare_side(tmp_path, name, drop, says):
    failures = run("guard_rings", [damaged(tmp_path, ARRAYS[name], drop)])
    assert failures and all(says in failure for failure in failures), failures
