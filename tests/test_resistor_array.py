import math
import os
import subprocess
import sys
from collections import Counter

import pytest
from cases import resistor_arrays
from cases.resistor_arrays import PARALLEL, SERIES, SHORT, SINGLE, views
from cases.ties import trunk_ties

from aalbiasprims.checks import klayout_lvs, run
from aalbiasprims.checks.guard_rings import extract_units
from aalbiasprims.checks.layout import CheckError, read_gds, top_cell
from aalbiasprims.checks.netlist import parse
from aalbiasprims.primitives import ResistorArray
from aalbiasprims.primitives.resistor_array import kit_bounds

ARRAYS = [SERIES, SHORT, PARALLEL, SINGLE,
          ResistorArray("even", "rppd", 0.5, 4.0, 4, dummies=2),
          ResistorArray("wide", "rsil", 1.5, 3.0, 3, connection="parallel")]


# fields

def fields(**change):
    values = dict(name="bad", material="rppd", unit_width=0.5, unit_length=4.0, units=3)
    values.update(change)
    return values


@pytest.mark.parametrize("field, change", [
    ("name", {"name": ""}),
    ("name", {"name": "2r"}),
    ("material", {"material": "rhigh"}),
    ("material", {"material": "nokit_res"}),
    ("unit_width", {"unit_width": 0.495}),
    ("unit_width", {"unit_width": 0.502}),
    ("unit_width", {"unit_width": math.nan}),
    ("unit_width", {"unit_width": "0.5"}),
    ("unit_width", {"unit_width": True}),
    ("unit_width", {"unit_width": 1000.005}),
    ("unit_length", {"unit_length": 0.495}),
    ("unit_length", {"unit_length": math.inf}),
    ("unit_length", {"unit_length": 1000.005}),
    ("unit_length", {"material": "rsil", "unit_length": 0.495}),
    ("units", {"units": 0}),
    ("units", {"units": 2.5}),
    ("units", {"units": True}),
    ("units", {"units": "3"}),
    ("connection", {"connection": "ladder"}),
    ("ends", {"ends": ("a",)}),
    ("ends", {"ends": ["a", "b"]}),
    ("ends", {"ends": ("a", "a")}),
    ("ends", {"ends": ("a", "b c")}),
    ("ends", {"ends": ("n2", "b")}),
    ("rail", {"rail": "b"}),
    ("rail", {"rail": "V SS"}),
    ("dummies", {"dummies": 0}),
    ("dummies", {"dummies": 1.5}),
    ("dummies", {"dummies": False}),
])
def test_resistor_array_refuses_a_bad_field(field, change):
    with pytest.raises(ValueError, match=f"^{field}:"):
        ResistorArray(**fields(**change))


def test_bounds_come_from_the_kit_and_hold_at_their_ends():
    assert kit_bounds("rppd") == (500, 1000000, 500, 1000000)
    ResistorArray(**fields(unit_width=0.5, unit_length=0.5))
    ResistorArray(**fields(material="rsil", unit_width=1000.0, unit_length=1000.0))


def test_inner_node_names_are_free_for_parallel_ends():
    ResistorArray(**fields(connection="parallel", ends=("n1", "n2")))


def test_resistor_array_is_frozen():
    with pytest.raises(AttributeError):
        SERIES.units = 5


# netlist

def test_series_netlist_chains_the_units_and_lists_the_dummies():
    assert SHORT.netlist().splitlines() == [
        ".subckt rppd_series a b VSS",
        "XR1 a n1 VSS rppd w=0.5u l=4u b=0 m=1",
        "XR2 n1 n2 VSS rppd w=0.5u l=4u b=0 m=1",
        "XR3 n2 b VSS rppd w=0.5u l=4u b=0 m=1",
        "XRdummy1 VSS VSS VSS rppd w=0.5u l=4u b=0 m=1",
        "XRdummy2 VSS VSS VSS rppd w=0.5u l=4u b=0 m=1",
        ".ends rppd_series",
    ]


def test_parallel_netlist_puts_every_unit_between_the_ends():
    lines = PARALLEL.netlist().splitlines()
    assert lines[0] == ".subckt rsil_parallel p q VSS"
    assert lines[1:5] == [f"XR{number} p q VSS rsil w=0.5u l=10u b=0 m=1" for number in range(1, 5)]
    assert len([line for line in lines if line.startswith("XRdummy")]) == 2


def test_matched_groups_and_ports():
    assert SERIES.matched_groups == ("rsil",)
    assert SINGLE.matched_groups == ()
    assert PARALLEL.ports == ["p", "q", "VSS"]


# drawing

@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name)
def test_every_tie_to_a_trunk_has_two_cuts_in_each_via_layer(array):
    # the rail trunk takes the ring at the bottom and top, each end a track on Metal2
    assert trunk_ties(array.drawing()) == 2 * 2 + len(array.ends)


@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name)
def test_ports_are_metal3_trunks_right_of_the_row_at_the_origin(array):
    drawing = array.drawing()
    assert drawing.bbox()[:2] == (0, 0)
    row_right = max(box[2] for box in drawing.shapes["PolyRes"])
    assert [pin.name for pin in drawing.pins] == array.ports
    assert all(pin.layer == "Metal3" and pin.box[0] > row_right for pin in drawing.pins)
    assert len(drawing.shapes["PolyRes"]) == array.units + 2 * array.dummies


@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name)
def test_units_are_wired_as_the_netlist_says(tmp_path, array):
    layout = read_gds(views(tmp_path, array))
    units = sorted(extract_units(layout, top_cell(layout)), key=lambda unit: unit.body.bbox().left)
    dummies, active = units[:array.dummies] + units[-array.dummies:], units[array.dummies:-array.dummies]
    assert all(unit.dummy for unit in dummies)
    assert len({unit.first for unit in dummies}) == 1
    assert not any(unit.dummy for unit in active)
    if array.connection == "parallel":
        assert len({frozenset((unit.first, unit.second)) for unit in active}) == 1
    else:
        for left, right in zip(active, active[1:]):
            assert len({left.first, left.second} & {right.first, right.second}) == 1
        ends = Counter(net for unit in active for net in (unit.first, unit.second))
        assert sorted(ends.values()) == [1, 1] + [2] * (array.units - 1)


# guard_rings on resistor arrays

@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name)
def test_guard_rings_passes_every_array(tmp_path, array):
    assert run("guard_rings", [views(tmp_path, array)]) == []


def test_bare_right_side_of_the_ring_fails(tmp_path):
    failures = run("guard_rings", [views(tmp_path, SERIES, resistor_arrays.ring_right_metal)])
    assert failures and all("resistor group rsil: the right side of the ptap ring" in failure and "no Metal1" in failure
                            for failure in failures), failures


def test_ring_without_its_right_side_fails(tmp_path):
    failures = run("guard_rings", [views(tmp_path, SERIES, resistor_arrays.ring_right_activ)])
    assert len(failures) == 1 and "resistor group rsil: the ptap ring" in failures[0] and "not closed" in failures[0]


def test_resistor_lines_without_a_ring_fail(tmp_path):
    failures = run("guard_rings", [views(tmp_path, SERIES, resistor_arrays.ring)])
    assert len(failures) == 1 and "resistor group rsil: no ptap ring around" in failures[0]


def test_a_single_unit_without_a_ring_fails(tmp_path):
    failures = run("guard_rings", [views(tmp_path, SINGLE, resistor_arrays.ring)])
    assert len(failures) == 1 and "rppd unit at" in failures[0] and "is not inside a ptap ring" in failures[0]


def test_nested_rings_fail(tmp_path):
    failures = run("guard_rings", [views(tmp_path, SERIES, extra=resistor_arrays.outer_ring)])
    assert len(failures) == 1 and "2 ptap rings" in failures[0] and "nested" in failures[0]


@pytest.mark.parametrize("units", [3, 5])
def test_unit_count_must_equal_the_netlist(tmp_path, units):
    netlist = ResistorArray("rsil_series", "rsil", 0.5, 10.0, units).netlist()
    failures = run("guard_rings", [views(tmp_path, SERIES, netlist=netlist)])
    assert failures == [f"{tmp_path / 'gds' / 'rsil_series.gds'}: cell rsil_series: resistor group rsil: "
                        f"the layout has 4 active units and the netlist {units}"]


def test_group_of_another_model_is_missing(tmp_path):
    netlist = SERIES.netlist().replace(" rsil ", " rppd ")
    failures = run("guard_rings", [views(tmp_path, SERIES, netlist=netlist)])
    assert len(failures) == 1 and "resistor group rppd: no active rppd units in the layout" in failures[0]


def test_bulk_net_comes_from_the_netlist(tmp_path):
    failures = run("guard_rings", [views(tmp_path, SERIES, netlist=SERIES.netlist().replace("VSS rsil", "sub rsil"))])
    assert len(failures) == 1 and "no metal path from the ptap ring" in failures[0] and "label sub" in failures[0]
    netlist = SERIES.netlist().replace("n1 VSS rsil", "n1 sub rsil")
    failures = run("guard_rings", [views(tmp_path, SERIES, netlist=netlist)])
    assert len(failures) == 1 and "bulk nets VSS, sub" in failures[0]
    netlist = SERIES.netlist().replace("n1 VSS rsil", "n1 rsil")
    failures = run("guard_rings", [views(tmp_path, SERIES, netlist=netlist)])
    assert len(failures) == 1 and "no bulk net" in failures[0]


def test_resistor_group_without_a_layout_cell_fails(tmp_path):
    netlist = SERIES.netlist() + SHORT.netlist()
    failures = run("guard_rings", [views(tmp_path, SERIES, netlist=netlist)])
    assert len(failures) == 1 and "subckt rppd_series has matched groups (resistor rppd)" in failures[0]


# netlist parsing

def test_resistor_groups_of_a_subckt():
    (subckt,) = parse(SHORT.netlist() + "").values()
    devices = {("resistor", "rppd", ("a", "n1")): 1, ("resistor", "rppd", ("n1", "n2")): 1,
               ("resistor", "rppd", ("b", "n2")): 1}
    assert subckt.resistor_groups() == {("resistor", "rppd"): devices}
    assert subckt.units[("resistor", "rppd", ("VSS", "VSS"))] == 2
    assert subckt.groups() == {}
    (subckt,) = parse(SINGLE.netlist()).values()
    assert subckt.resistor_groups() == {}
    (subckt,) = parse(".subckt two a b\nRR1 a b VSS rsil w=1u l=2u m=2\n.ends two\n").values()
    assert subckt.resistor_groups() == {("resistor", "rsil"): {("resistor", "rsil", ("a", "b")): 2}}


@pytest.mark.parametrize("line", ["XR1 a b VSS rhigh w=0.5u l=4u", "XR1 a rppd w=0.5u l=4u",
                                  "XR1 a b VSS n rppd w=0.5u l=4u", "XR1 a b VSS rppd w=0.5u m=zero",
                                  "XR1 a b VSS rppd w=0.5u m=0", "XR1 a b VSS rppd 4u"])
def test_garbled_resistor_line_fails(line):
    with pytest.raises(CheckError, match="netlist line 2"):
        parse(f".subckt cell a b VSS\n{line}\n.ends cell\n")


def test_resistor_line_outside_a_subckt_fails():
    with pytest.raises(CheckError, match="outside a subckt"):
        parse("XR1 a b VSS rppd w=0.5u l=4u\n")


# the kit's KLayout LVS

def test_cdl_takes_resistors_as_r_lines_and_drops_shorted_dummies():
    cdl = klayout_lvs.cdl_text(SHORT.netlist())
    assert "RXR1 a n1 VSS rppd w=0.5u l=4u b=0 m=1" in cdl.splitlines()
    assert "dummy" not in cdl
    assert not any(line.startswith("X") for line in cdl.splitlines())


def test_cdl_refuses_a_garbled_resistor_line():
    with pytest.raises(CheckError, match="line 2"):
        klayout_lvs.cdl_text(".subckt cell a b\nXR1 a b rppd w=0.5u l=4u\n.ends\n")


def test_klayout_lvs_matches_an_array(tmp_path):
    assert run("klayout_lvs", [views(tmp_path, SHORT)], run_dir=tmp_path / "runs") == []


def test_klayout_lvs_counts_the_units(tmp_path):
    netlist = ResistorArray("rppd_series", "rppd", 0.5, 4.0, 4).netlist()
    failures = run("klayout_lvs", [views(tmp_path, SHORT, netlist=netlist)], run_dir=tmp_path / "runs")
    assert len(failures) == 1 and "don't match" in failures[0]


def test_loading_the_kit_cells_leaves_the_shared_temp_folder_alone(tmp_path):
    # the kit's library writes and removes a preprocessed module under a fixed name in the temp
    # folder, which broke a build that ran beside another; a file of that name must survive
    sentinel = tmp_path / "via_stack_code_pre.py"
    sentinel.write_text("# stands for another build's file\n")
    code = "from aalbiasprims.primitives.resistor_array import load_kit_cells; load_kit_cells()"
    subprocess.run([sys.executable, "-c", code], check=True, env={**os.environ, "TMPDIR": str(tmp_path)})
    assert sentinel.read_text() == "# stands for another build's file\n"
