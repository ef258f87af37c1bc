import math

import klayout.db as db
import pytest

from aalbiasprims import CascodeMirror
from aalbiasprims.cells import dist_sink, dist_source
from aalbiasprims.primitives.cascode_mirror import ARRAY_GAP

# two outputs over a diode, the shape of the sinks at the smallest size
small = CascodeMirror("small", "nmos", 2.0, 1.0, 2.0, 0.5, ratios=(1, 2, 2), outputs=("a", "b"), cascode_rows=5)


def fields(**change):
    values = dict(name="bad", kind="nmos", mirror_width=2.0, mirror_length=1.0, cascode_width=2.0,
                  cascode_length=0.5, ratios=(1, 2, 2), cascode_rows=5)
    values.update(change)
    return values


@pytest.mark.parametrize("field, change", [
    ("name", {"name": "a b"}),
    ("kind", {"kind": "nokit"}),
    ("mirror_width", {"mirror_width": 0.1}),
    ("mirror_width", {"mirror_width": math.inf}),
    ("mirror_length", {"mirror_length": 10.5}),
    ("cascode_width", {"cascode_width": "2"}),
    ("cascode_length", {"cascode_length": 0.05}),
    ("ratios", {"ratios": (1,)}),
    ("ratios", {"ratios": (), "diode": False, "outputs": ()}),
    ("ratios", {"ratios": [1, 2, 2]}),
    ("ratios", {"ratios": (1, 0, 2)}),
    ("ratios", {"ratios": (1, 3, 2)}),
    ("cascode_ratios", {"cascode_ratios": (1, 2)}),
    ("cascode_ratios", {"cascode_ratios": (1, 2.0, 2)}),
    ("cascode_ratios", {"cascode_ratios": (1, 1, 3)}),
    ("outputs", {"outputs": ("a",)}),
    ("outputs", {"outputs": ("a", "b c")}),
    ("outputs", {"outputs": ("a", "a")}),
    ("outputs", {"outputs": ("in", "b")}),
    ("outputs", {"outputs": ("vc", "b")}),
    ("outputs", {"outputs": ("a", "diode_m")}),
    ("input", {"input": "1in"}),
    ("cascode_gate", {"cascode_gate": ""}),
    ("diode", {"diode": 1}),
    ("pattern", {"pattern": "row"}),
    ("mirror_rows", {"mirror_rows": 2}),
    ("cascode_rows", {"cascode_rows": 0}),
    ("island_units", {"island_units": 3}),
    ("rail", {"rail": "in"}),
    ("rail", {"rail": "V SS"}),
])
def test_cascode_mirror_refuses_a_bad_field(field, change):
    with pytest.raises(ValueError, match=f"^{field}:"):
        CascodeMirror(**fields(**change))


def test_the_diode_cascode_drives_the_mirror_gate():
    text = small.netlist()
    assert ".subckt small in vc a b VSS" in text
    assert "XMdiode diode_m in VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2" in text
    assert "XMdiode in vc diode_m VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=2" in text
    assert "XMa a vc a_m VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4" in text
    assert "Xmirror in diode_m VSS a_m b_m small_mirror" in text


def test_without_a_diode_the_input_is_only_a_gate():
    mirror = CascodeMirror("gate_only", "pmos", 4.0, 6.0, 4.0, 1.0, ratios=(2, 2), outputs=("a", "b"),
                           input="g", diode=False)
    devices = mirror.mirror.devices + mirror.cascode.devices
    assert [device.name for device in devices] == ["a", "b", "a", "b"]
    assert all(device.gate == "g" for device in mirror.mirror.devices)
    assert all("g" not in (device.drain, device.source) for device in devices)
    assert mirror.ports == ["g", "vc", "a", "b", "VDD"]


@pytest.mark.parametrize("mirror", [small, dist_sink, dist_source], ids=lambda mirror: mirror.name)
def test_every_cascode_unit_is_an_island_and_every_group_is_named(mirror):
    cascode = mirror.cascode
    for row in cascode.placement():
        assert all(len(island) == 1 for island in cascode.islands(row))
    assert mirror.matched_groups == tuple(sorted((mirror.input, mirror.cascode_gate)))


@pytest.mark.parametrize("mirror", [small, dist_sink, dist_source], ids=lambda mirror: mirror.name)
def test_straps_join_the_shared_nets_and_only_ports_are_pins(mirror):
    drawing = mirror.drawing()
    shared = [net for net in mirror.cascode.ports if net in mirror.mirror.ports]
    assert len(drawing.shapes["Metal4"]) == len(shared)
    assert len(drawing.shapes["Via3"]) == 4 * len(shared)
    assert sorted(pin.name for pin in drawing.pins) == sorted(mirror.ports)

    # every pin runs the cell's height, so that the tile can take it up or down
    _, y0, _, y1 = drawing.bbox()
    assert all(pin.box[1] == y0 and pin.box[3] == y1 for pin in drawing.pins)


@pytest.mark.parametrize("mirror", [small, dist_sink, dist_source], ids=lambda mirror: mirror.name)
def test_the_two_arrays_and_their_rings_stand_apart(mirror):
    layout = db.Layout()
    layout.dbu = 0.001
    top = mirror.to_layout(layout)
    boxes = [layout.cell(instance.cell_index).bbox().transformed(instance.trans) for instance in top.each_inst()]
    assert len(boxes) == 2
    left, right = sorted(boxes, key=lambda box: box.left)
    assert right.left - left.right == ARRAY_GAP
    names = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert names == [f"{mirror.name}_cascode", f"{mirror.name}_mirror"]
