import pytest

from aalbiasprims import Device, DeviceArray, GuardRing, Mirror
from aalbiasprims.cells import CELLS, core_pair, sink_mirror, source_mirror


def letters(array):
    names = [device.name for device in array.devices]
    return [[names[index] for index in row] for row in array.placement()]


def test_core_pair_places_the_single_unit_in_the_middle():
    assert letters(core_pair) == [["mb", "mb", "ma", "mb", "mb"]]


def test_sink_mirror_is_point_symmetric():
    grid = letters(sink_mirror.array)
    assert grid[1][1] == "in"
    for row in range(3):
        for column in range(3):
            assert grid[row][column] == grid[2 - row][2 - column]


def test_source_mirror_rows_mirror_each_other():
    grid = letters(source_mirror.array)
    assert grid[0] == grid[1][::-1]


@pytest.mark.parametrize("field, change", [
    ("finger_width", {"finger_width": 0.1}),
    ("finger_width", {"finger_width": 2.001}),
    ("finger_length", {"finger_length": 0.12}),
    ("finger_width", {"finger_width": 1.0}),
    ("pattern", {"pattern": "spiral"}),
    ("kind", {"kind": "nokit_nmos"}),
    ("rows", {"rows": 2}),
    ("dummies", {"dummies": 0}),
    ("devices", {"devices": ()}),
    ("devices", {"devices": (Device("a", "d", "g", "VSS", 1), Device("b", "e", "g", "VSS", 1))}),
    ("rail", {"rail": "g"}),
])
def test_device_array_refuses_a_bad_field(field, change):
    fields = dict(name="bad", kind="nmos", finger_width=2.0, finger_length=1.0,
                  devices=core_pair.devices, pattern="common_centroid")
    fields.update(change)
    with pytest.raises(ValueError, match=field):
        DeviceArray(**fields)


def test_a_row_pattern_refuses_a_shared_gate():
    with pytest.raises(ValueError, match="pattern"):
        DeviceArray("bad", "nmos", 2.0, 1.0, core_pair.devices, "row")


def test_a_row_with_two_gate_nets_is_refused():
    devices = (Device("a", "d", "g1", "VSS", 2), Device("b", "e", "g2", "VSS", 2))
    with pytest.raises(ValueError, match="devices"):
        DeviceArray("bad", "nmos", 2.0, 1.0, devices, "interdigitated")


@pytest.mark.parametrize("field, change", [
    ("ratios", {"ratios": (1,)}),
    ("outputs", {"outputs": ("out0",)}),
    ("pattern", {"pattern": "row"}),
])
def test_mirror_refuses_a_bad_field(field, change):
    fields = dict(name="bad", kind="nmos", unit_width=2.0, unit_length=1.0, ratios=(2, 2, 2))
    fields.update(change)
    with pytest.raises(ValueError, match=field):
        Mirror(**fields)


@pytest.mark.parametrize("field, change", [
    ("kind", {"kind": "nokit_tap"}),
    ("inner", {"inner": (0, 0, 0, 5)}),
    ("width", {"width": 0.25}),
])
def test_guard_ring_refuses_a_bad_field(field, change):
    fields = dict(name="bad", kind="ptap", inner=(0, 0, 5, 5), width=0.5)
    fields.update(change)
    with pytest.raises(ValueError, match=field):
        GuardRing(**fields)


def test_primitives_are_frozen():
    with pytest.raises(AttributeError):
        core_pair.finger_width = 3.0


def test_strips_share_diffusion_only_within_one_net():
    for cell in CELLS.values():
        array = getattr(cell, "array", cell)
        for row in array.placement():
            elements = array._row_elements(row)
            for before, after in zip(elements, elements[1:]):
                assert not (before[0] == after[0] == "strip"), f"{cell.name}: two strips abut"


def test_core_pair_islands_separate_the_two_sources():
    elements = core_pair._row_elements(core_pair.placement()[0])
    islands, current = [], set()
    for element in elements:
        if element[0] == "gap":
            islands.append(current)
            current = set()
        elif element[0] == "strip":
            current.add(element[1])
    islands.append(current)
    for nets in islands:
        assert not {"VSS", "sb"} <= nets


def test_netlist_lists_every_finger_and_dummy():
    text = sink_mirror.netlist()
    fingers = sum(int(line.split("m=")[1]) for line in text.splitlines() if line.startswith("XM"))
    assert fingers == 2 * 9 + 2 * 3
    assert "XMdummy VSS VSS VSS VSS" in text
