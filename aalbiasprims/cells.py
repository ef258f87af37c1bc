from .primitives import Device, DeviceArray, Mirror

# reference core pair, 1:4, an island for each unit since the sources differ
core_pair = DeviceArray(
    "core_pair", "nmos", finger_width=2.0, finger_length=1.0,
    devices=(Device("ma", "da", "g", "VSS", 1), Device("mb", "db", "g", "sb", 4)),
    pattern="common_centroid")

# distribution sinks: the diode takes 5 uA, each output 10 uA
sink_mirror = Mirror(
    "sink_mirror", "nmos", unit_width=2.0, unit_length=6.0, ratios=(1, 2, 2, 2, 2),
    outputs=("out0", "out1", "out2", "out3"), rows=3)

# distribution sources, 5 uA each from a 5 uA diode, two units to an island
source_mirror = Mirror(
    "source_mirror", "pmos", unit_width=2.0, unit_length=4.0, ratios=(2, 2, 2),
    outputs=("out0", "out1"), rows=3, island_units=2)

CELLS = {cell.name: cell for cell in (core_pair, sink_mirror, source_mirror)}
