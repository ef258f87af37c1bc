from dataclasses import dataclass

from ..tech import MODELS, default_rail
from . import fields
from .device_array import Device, DeviceArray
from .patterns import MATCHED

# a field of the array by the name it has here
ARRAY_FIELDS = {"finger_width": "unit_width", "finger_length": "unit_length", "devices": "ratios"}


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
    island_units: int = 1
    rail: str = ""

    def __post_init__(self):
        fields.name(self.name, "name")
        fields.choice(self.kind, "kind", tuple(MODELS))
        fields.length(self.unit_width, "unit_width", least=1)
        fields.length(self.unit_length, "unit_length", least=1)
        if not isinstance(self.ratios, tuple) or len(self.ratios) < 2:
            raise ValueError("ratios: give a tuple of the diode and at least one output")
        for ratio in self.ratios:
            fields.whole(ratio, "ratios")
        object.__setattr__(self, "outputs", fields.outputs(self.outputs, len(self.ratios) - 1))
        fields.name(self.input, "input")
        if len({self.input, *self.outputs}) != len(self.outputs) + 1:
            raise ValueError("outputs: the input and every output must be nets of their own")
        if self.rail:
            fields.name(self.rail, "rail")
        if (self.rail or default_rail(self.kind)) in (self.input, *self.outputs):
            raise ValueError(f"rail: {self.rail or default_rail(self.kind)} is the input or an output")
        fields.choice(self.pattern, "pattern", MATCHED)
        try:
            self.array
        except ValueError as error:
            field, _, reason = str(error).partition(": ")
            raise ValueError(f"{ARRAY_FIELDS.get(field, field)}: {reason}") from None

    @property
    def array(self):
        rail = self.rail or default_rail(self.kind)
        devices = [Device("in", self.input, self.input, rail, self.ratios[0])]
        devices += [Device(name, name, self.input, rail, ratio)
                    for name, ratio in zip(self.outputs, self.ratios[1:])]
        return DeviceArray(self.name, self.kind, self.unit_width, self.unit_length, tuple(devices),
                           self.pattern, self.rows, 1, self.island_units, rail)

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
