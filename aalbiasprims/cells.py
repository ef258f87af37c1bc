from .primitives import Device, DeviceArray, Mirror, ResistorArray

# reference core pair, 1:15 near weak inversion, an island for each unit since the sources differ
core_pair = DeviceArray(
    "core_pair", "nmos", finger_width=6.0, finger_length=2.0,
    devices=(Device("ma", "na", "na", "VSS", 2), Device("mb", "db", "na", "sb", 30)),
    pattern="common_centroid", rows=4)

# core pmos mirror with its copy into the output diode, diode on the degenerated branch
core_mirror = DeviceArray(
    "core_mirror", "pmos", finger_width=4.0, finger_length=6.0,
    devices=(Device("mdiode", "gp", "gp", "VDD", 2), Device("mcore", "pa", "gp", "VDD", 2),
             Device("mcopy", "pc", "gp", "VDD", 2)),
    pattern="common_centroid", rows=3, island_units=2)

# pmos cascodes of the core mirror output and of the copy
core_pcascode = DeviceArray(
    "core_pcascode", "pmos", finger_width=4.0, finger_length=1.0,
    devices=(Device("mcore", "na", "vcp", "pa", 4), Device("mcopy", "go", "vcp", "pc", 4)),
    pattern="common_centroid", rows=2)

# nmos cascodes of the degenerated device, the output diode and isnk0
core_ncascode = DeviceArray(
    "core_ncascode", "nmos", finger_width=4.0, finger_length=1.0,
    devices=(Device("mcore", "gp", "vcn", "db", 2), Device("mdiode", "go", "vcn", "od", 2),
             Device("mout", "isnk0", "vcn", "o0", 4)),
    pattern="common_centroid", rows=2)

# moderate-inversion output diode and the 1:2 copy into isnk0
output_sink = DeviceArray(
    "output_sink", "nmos", finger_width=3.0, finger_length=10.0,
    devices=(Device("mdiode", "od", "go", "VSS", 2), Device("mout", "o0", "go", "VSS", 4)),
    pattern="common_centroid", rows=3, island_units=2)

# nmos cascode bias, two stacked diodes
bias_n = DeviceArray(
    "bias_n", "nmos", finger_width=1.0, finger_length=8.0,
    devices=(Device("mtop", "vcn", "vcn", "xb", 1), Device("mbottom", "xb", "xb", "VSS", 1)),
    pattern="row", rows=2)

# pmos cascode bias diode, the copy that feeds bias_n, and the start-up pull-up
bias_p = DeviceArray(
    "bias_p", "pmos", finger_width=0.74, finger_length=10.0,
    devices=(Device("mfeed", "vcn", "gp", "VDD", 2), Device("mdiode", "vcp", "vcp", "VDD", 1),
             Device("mpull", "y", "y", "VDD", 1), Device("mgate", "su", "vcn", "y", 1)),
    pattern="row", rows=5)

# copies of the core nmos gate: the vcp sink and the start-up sense
start_sense = DeviceArray(
    "start_sense", "nmos", finger_width=1.2, finger_length=2.4,
    devices=(Device("mbias", "vcp", "na", "VSS", 4), Device("msense", "su", "na", "VSS", 4)),
    pattern="common_centroid", rows=2)

# start-up injectors into the core pmos gate and the pmos cascode bias
start_inject = DeviceArray(
    "start_inject", "nmos", finger_width=1.2, finger_length=1.2,
    devices=(Device("mcore", "gp", "su", "sb", 2), Device("mbias", "vcp", "su", "sb", 2)),
    pattern="common_centroid", rows=2)

# core resistor, rppd in series with rsil, the split that aalbiasprims.design.resistor_ratio
# chooses for CORE_OHMS as extracted at typ and 27 C (a test holds the two together)
CORE_OHMS = 19000
CORE_RPPD = (0.5, 1.0, 1)
CORE_RSIL = (0.5, 40.0, 32)
core_rppd = ResistorArray("core_rppd", "rppd", *CORE_RPPD, ends=("sb", "rm"))
core_rsil = ResistorArray("core_rsil", "rsil", *CORE_RSIL, ends=("rm", "rb"))

# distribution sinks: the diode takes 5 uA, each output 10 uA
sink_mirror = Mirror(
    "sink_mirror", "nmos", unit_width=2.0, unit_length=6.0, ratios=(1, 2, 2, 2, 2),
    outputs=("out0", "out1", "out2", "out3"), rows=3)

# distribution sources, 5 uA each from a 5 uA diode, two units to an island
source_mirror = Mirror(
    "source_mirror", "pmos", unit_width=2.0, unit_length=4.0, ratios=(2, 2, 2),
    outputs=("out0", "out1"), rows=3, island_units=2)

REFERENCE = (core_pair, core_mirror, core_pcascode, core_ncascode, output_sink, bias_n, bias_p,
             start_sense, start_inject, core_rppd, core_rsil)
CELLS = {cell.name: cell for cell in (*REFERENCE, sink_mirror, source_mirror)}
