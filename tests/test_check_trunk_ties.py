import subprocess
import sys
from pathlib import Path

import pytest
from cases import garbled, spice_path, trunks

from aalbiasprims.cells import CELLS
from aalbiasprims.checks import run
from aalbiasprims.checks.netlist import parse
from aalbiasprims.primitives import CascodeMirror, ResistorArray
from aalbiasprims.tile import bias_tile

# the ring's tie to the rail trunk of every array, by GDS, array cell and rail; a cascode
# mirror's arrays are subcells of its GDS, and a resistor array ties its ring at both ends
RING_TIES = [(name, array.name, array.rail, "bottom") for name, cell in CELLS.items()
             if not isinstance(cell, ResistorArray)
             for array in getattr(cell, "arrays", (getattr(cell, "array", cell),))]
RING_TIES += [(name, name, cell.rail, side) for name, cell in CELLS.items() if isinstance(cell, ResistorArray)
              for side in ("bottom", "top")]

# the nets that a strap joins across each cascode mirror
STRAPS = [(name, net) for name, cell in CELLS.items() if isinstance(cell, CascodeMirror)
          for net in cell.cascode.ports if net in cell.mirror.ports]

# the first and last port of every cell in the tile, each tied to its track by the tile
TRACK_TIES = sorted({(instance.cell.name, port) for instance in bias_tile.instances
                     for port in (instance.cell.ports[0], instance.cell.ports[-1])})


def one_cut(failures, text):
    return len(failures) == 1 and text in failures[0] and "has 1 cut," in failures[0]


# sketches

def test_two_cuts_in_each_via_layer_pass(tmp_path):
    assert run("trunk_ties", [trunks.tied(tmp_path)]) == []


@pytest.mark.parametrize("layer, counts", [
    ("Via1", {"buses": ((1, 2),)}),
    ("Via2", {"buses": ((2, 1),)}),
    ("Via2", {"tracks": (1,)}),
    ("Via3", {"straps": (1,)}),
])
def test_one_cut_fails(tmp_path, layer, counts):
    failures = run("trunk_ties", [trunks.tied(tmp_path, **counts)])
    assert one_cut(failures, f"cell tied: {layer} tie to trunk VSS at"), failures


@pytest.mark.parametrize("buses, place", [(((1, 2), (2, 2)), trunks.BUS_Y[0]), (((2, 2), (1, 2)), trunks.BUS_Y[1])])
def test_the_single_via1_cut_is_found_below_or_above_a_pair(tmp_path, buses, place):
    failures = run("trunk_ties", [trunks.tied(tmp_path, buses=buses)])
    x = trunks.CUT_X[0] / 1000
    assert one_cut(failures, f"Via1 tie to trunk VSS at ({x:.3f}, {place / 1000:.3f}) um"), failures


@pytest.mark.parametrize("straps, place", [((1, 2), trunks.STRAP_Y[0]), ((2, 1), trunks.STRAP_Y[1])])
def test_the_single_via3_cut_is_found_below_or_above_a_pair(tmp_path, straps, place):
    failures = run("trunk_ties", [trunks.tied(tmp_path, straps=straps)])
    x = trunks.CUT_X[0] / 1000
    assert one_cut(failures, f"Via3 tie to trunk VSS at ({x:.3f}, {place / 1000:.3f}) um"), failures


@pytest.mark.parametrize("first, second, place", [(1, 2, trunks.BUS_Y[0]), (2, 1, trunks.BUS_Y[1]), (2, 2, None)])
def test_ties_on_one_metal_polygon_are_counted_apart(tmp_path, first, second, place):
    failures = run("trunk_ties", [trunks.joined(tmp_path, first, second)])
    if place is None:
        assert failures == []
    else:
        x = trunks.CUT_X[0] / 1000
        assert one_cut(failures, f"Via2 tie to trunk VSS at ({x:.3f}, {place / 1000:.3f}) um"), failures


@pytest.mark.parametrize("via3", [2, 1])
def test_tie_of_a_top_cell_to_a_trunk_of_a_subcell(tmp_path, via3):
    failures = run("trunk_ties", [trunks.hierarchy(tmp_path, via3)])
    if via3 == 2:
        assert failures == []
    else:
        assert one_cut(failures, "cell top: Via3 tie to trunk VSS of sub at"), failures


def test_cuts_that_meet_no_metal_fail(tmp_path):
    failures = run("trunk_ties", [trunks.tied(tmp_path, track_metal=False)])
    assert len(failures) == 2 and all("Via2 cut in trunk VSS" in failure and "meets no Metal2" in failure
                                      for failure in failures)


def test_trunk_without_a_tie_fails(tmp_path):
    failures = run("trunk_ties", [trunks.tied(tmp_path, bare="VDD")])
    assert len(failures) == 1 and "cell tied: trunk VDD at" in failures[0] and "no tie" in failures[0]


def test_trunks_without_any_tie_fail(tmp_path):
    failures = run("trunk_ties", [trunks.tied(tmp_path, buses=(), tracks=(), straps=())])
    assert len(failures) == 2
    assert "trunk VSS at" in failures[0] and "no tie to a trunk in the layout" in failures[1]


def test_port_without_a_label_fails(tmp_path):
    failures = run("trunk_ties", [trunks.tied(tmp_path, ports=("VSS", "spare"))])
    assert len(failures) == 1 and "port spare of subckt tied has no label" in failures[0]


def test_port_label_on_no_metal3_fails(tmp_path):
    failures = run("trunk_ties", [trunks.tied(tmp_path, loose="VDD")])
    assert len(failures) == 1 and "Metal3 label VDD" in failures[0] and "lies on no Metal3" in failures[0]


def test_subckt_without_a_cell_fails(tmp_path):
    gds = trunks.tied(tmp_path)
    path = spice_path(gds)
    path.write_text(path.read_text() + ".subckt spare a\n.ends spare\n")
    failures = run("trunk_ties", [gds])
    assert len(failures) == 1 and "subckt spare" in failures[0] and "no layout cell spare" in failures[0]


def test_layout_without_trunks_fails(tmp_path):
    failures = run("trunk_ties", [trunks.untrunked(tmp_path)])
    assert len(failures) == 2
    assert "no port of the netlist is labelled on Metal3" in failures[0]
    assert "no tie to a trunk" in failures[1]


# unreadable inputs

def test_missing_or_garbled_gds_fails(tmp_path):
    assert "file not found" in run("trunk_ties", [tmp_path / "none.gds"])[0]
    assert run("trunk_ties", [garbled(tmp_path)]) != []
    assert run("trunk_ties", []) == ["no GDS file given"]


@pytest.mark.parametrize("text, says", [(None, "not found"), ("", "has no subckt"),
                                        ("not a netlist at all\n", "has no subckt"),
                                        (".subckt tied VSS\n", "ends inside subckt"),
                                        (".subckt tied VSS params: 2\n.ends tied\n", "not a parameter"),
                                        (b"\xff\xfe\x00", "unreadable")])
def test_missing_or_garbled_netlist_fails(tmp_path, text, says):
    gds = trunks.tied(tmp_path)
    path = spice_path(gds)
    if text is None:
        path.unlink()
    elif isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    failures = run("trunk_ties", [gds])
    assert len(failures) == 1 and says in failures[0], failures


def test_subckt_ports_are_read():
    subckts = parse(".subckt a in out\n+ VSS params: w=1u\n.ends a\n.subckt b\n.ends b\n")
    assert subckts["a"].ports == ["in", "out", "VSS"] and subckts["b"].ports == []


def test_netlist_option(tmp_path):
    gds = trunks.tied(tmp_path)
    netlist = spice_path(gds).rename(tmp_path / "tied.cir")
    command = [sys.executable, "-m", "aalbiasprims.checks", "trunk_ties", str(gds)]
    folder = Path(__file__).parents[1]
    assert subprocess.run(command, capture_output=True, timeout=120, cwd=folder).returncode == 1
    result = subprocess.run([*command, "--netlist", str(netlist)], capture_output=True, text=True, timeout=120,
                            cwd=folder)
    assert result.returncode == 0 and result.stdout == "trunk_ties: pass\n"


# faults edited into the written views

@pytest.mark.parametrize("layer", ["Via1", "Via2"])
@pytest.mark.parametrize("name, array, rail, side", RING_TIES)
def test_ring_tie_with_one_cut_fails(build, tmp_path, layer, name, array, rail, side):
    gds = build / "gds" / f"{name}.gds"
    assert run("trunk_ties", [gds]) == []
    copy = trunks.drop_cut(gds, tmp_path / f"{name}.gds", layer, array, array, rail, over="Activ", side=side)
    failures = run("trunk_ties", [copy], netlist=spice_path(gds))
    assert one_cut(failures, f"cell {array}: {layer} tie to trunk {rail} at"), failures


@pytest.mark.parametrize("name, net", STRAPS)
def test_strap_with_one_cut_fails(build, tmp_path, name, net):
    gds = build / "gds" / f"{name}.gds"
    assert run("trunk_ties", [gds]) == []
    copy = trunks.drop_cut(gds, tmp_path / f"{name}.gds", "Via3", name, f"{name}_cascode", net)
    failures = run("trunk_ties", [copy], netlist=spice_path(gds))
    assert one_cut(failures, f"cell {name}: Via3 tie to trunk {net}"), failures


@pytest.mark.parametrize("cell, port", TRACK_TIES)
def test_track_tie_in_the_tile_with_one_cut_fails(build, tmp_path, cell, port):
    gds = build / "gds" / "bias_tile.gds"
    assert run("trunk_ties", [gds]) == []
    copy = trunks.drop_cut(gds, tmp_path / "bias_tile.gds", "Via3", "bias_tile", cell, port)
    failures = run("trunk_ties", [copy], netlist=spice_path(gds))
    assert one_cut(failures, f"cell bias_tile: Via3 tie to trunk {port} of {cell}"), failures
