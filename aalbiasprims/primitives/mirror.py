from dataclasses import dataclass

from .device_array import Device, DeviceArray


@dataclass(frozen=True)
class Mirror:
    """A simple current mirror on a DeviceArray: the first ratio is the diode, the rest are outputs."""

    name: str
    kind: str
    unit_width: float
    unit_length: float
    ratios: tuple
    outputs: tuple = ()
    input: str = "in"
    pattern: str = "common_centroid"
    rows: int = 1
    rail: str = ""

    def __post_init__(self):
        if self.pattern not in ("common_centroid", "interdigitated"):
            raise ValueError(f"pattern: {self.pattern!r} is not common_centroid or interdigitated")
        if len(self.ratios) < 2:
            raise ValueError("ratios: give the diode and at least one output")
        if not self.outputs:
            object.__setattr__(self, "outputs", tuple(f"out{index}" for index in range(len(self.ratios) - 1)))
        if len(self.outputs) != len(self.ratios) - 1:
            raise ValueError(f"outputs: {len(self.outputs)} names for {len(self.ratios) - 1} outputs")
        self.array

    @property
    def array(self):
        rail = self.rail or ("VSS" if self.kind == "nmos" else "VDD")
        devices = [Device("in", self.input, self.input, rail, self.ratios[0])]
        devices += [Device(name, name, self.input, rail, ratio)
                    for name, ratio in zip(self.outputs, self.ratios[1:])]
        return DeviceArray(self.name, self.kind, self.unit_width, self.unit_length, tuple(devices),
                           self.pattern, self.rows, 1, rail)

    @property
    def matched_groups(self):
        return self.array.matched_groups

    @property
    def ports(self):
        return self.array.ports

    def netlist(self):
        return self.array.netlist()

    def drawing(self):
        return self.array.drawing()
