from dataclasses import dataclass
from functools import cached_property

import klayout.db as db

from ..layout import Drawing, via_pair
from ..tech import MODELS, default_rail, rule, snap
from . import fields
from .device_array import Device, DeviceArray, pitches
from .patterns import MATCHED

# chosen: space between the outlines of the two arrays, wide enough for two wells of one net
ARRAY_GAP = 2000


@dataclass(frozen=True)
class CascodeMirror:
    """A mirror with a cascode above every branch, mirror and cascode devices on two matched arrays.

    The ratios give each branch's mirror units, the diode's first when diode is set. Its cascode
    drain is the input and holds the mirror gate (the wide-swing connection). Without a diode
    the input is the gate of a mirror drawn elsewhere. The two arrays are cells of their own,
    the cascode array on the left and the mirror array mirrored to its right, so that both
    channels of trunks meet in the middle, where Metal4 straps join the nets they share.
    """

    name: str
    kind: str
    mirror_width: float
    mirror_length: float
    cascode_width: float
    cascode_length: float
    ratios: tuple
    outputs: tuple = ()
    input: str = "in"
    cascode_gate: str = "vc"
    diode: bool = True
    cascode_ratios: tuple = ()
    pattern: str = "common_centroid"
    mirror_rows: int = 1
    cascode_rows: int = 1
    island_units: int = 1
    rail: str = ""

    def __post_init__(self):
        fields.name(self.name, "name")
        fields.choice(self.kind, "kind", tuple(MODELS))
        if not isinstance(self.diode, bool):
            raise ValueError(f"diode: {self.diode!r} is not True or False")
        branches = 1 + self.diode
        for field in ("ratios", "cascode_ratios"):
            value = getattr(self, field)
            if not isinstance(value, tuple):
                raise ValueError(f"{field}: give a tuple of unit counts")
            for ratio in value:
                fields.whole(ratio, field)
        if len(self.ratios) < branches:
            raise ValueError("ratios: give the diode and at least one output" if self.diode
                             else "ratios: give at least one output")
        if not self.cascode_ratios:
            object.__setattr__(self, "cascode_ratios", self.ratios)
        if len(self.cascode_ratios) != len(self.ratios):
            raise ValueError(f"cascode_ratios: {len(self.cascode_ratios)} counts for {len(self.ratios)} branches")
        object.__setattr__(self, "outputs", fields.outputs(self.outputs, len(self.ratios) - self.diode))
        fields.name(self.input, "input")
        fields.name(self.cascode_gate, "cascode_gate")
        if self.rail:
            fields.name(self.rail, "rail")
        else:
            object.__setattr__(self, "rail", default_rail(self.kind))
        if self.rail in (self.input, self.cascode_gate, *self.outputs):
            raise ValueError(f"rail: {self.rail} is the input, the cascode gate or an output")
        if len(set(self.ports)) != len(self.ports):
            raise ValueError("outputs: the input, the cascode gate, every output and the rail must be nets of "
                             "their own")
        inner = set(self.middles.values())
        if inner & set(self.ports):
            raise ValueError(f"outputs: {', '.join(sorted(inner & set(self.ports)))} would name a port and a "
                             "node between a mirror device and its cascode")
        fields.choice(self.pattern, "pattern", MATCHED)
        for role, ratios in (("mirror", "ratios"), ("cascode", "cascode_ratios")):
            try:
                getattr(self, role)
            except ValueError as error:
                field, _, reason = str(error).partition(": ")
                names = {"finger_width": f"{role}_width", "finger_length": f"{role}_length", "rows": f"{role}_rows",
                         "devices": ratios}
                raise ValueError(f"{names.get(field, field)}: {reason}") from None

    # circuit

    @property
    def branches(self):
        return ("diode",) * self.diode + self.outputs

    @property
    def middles(self):
        """The node between each branch's mirror device and its cascode."""
        return {branch: f"{branch}_m" for branch in self.branches}

    @property
    def ports(self):
        return [self.input, self.cascode_gate, *self.outputs, self.rail]

    @property
    def mirror(self):
        devices = tuple(Device(branch, self.middles[branch], self.input, self.rail, units)
                        for branch, units in zip(self.branches, self.ratios))
        return DeviceArray(f"{self.name}_mirror", self.kind, self.mirror_width, self.mirror_length, devices,
                           self.pattern, self.mirror_rows, 1, self.island_units, self.rail)

    @property
    def cascode(self):
        tops = (self.input,) * self.diode + self.outputs
        devices = tuple(Device(branch, top, self.cascode_gate, self.middles[branch], units)
                        for branch, top, units in zip(self.branches, tops, self.cascode_ratios))
        # the drains differ from branch to branch, so every unit is an island
        return DeviceArray(f"{self.name}_cascode", self.kind, self.cascode_width, self.cascode_length, devices,
                           self.pattern, self.cascode_rows, 1, 1, self.rail)

    @property
    def instances(self):
        """Each array with the name of its instance in this cell's subckt."""
        return (("Xcascode", self.cascode), ("Xmirror", self.mirror))

    @property
    def arrays(self):
        return tuple(array for _, array in self.instances)

    @property
    def matched_groups(self):
        return tuple(sorted({group for array in self.arrays for group in array.matched_groups}))

    def netlist(self):
        lines = [array.netlist().rstrip("\n") for array in self.arrays]
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        for instance, array in self.instances:
            lines.append(f"{instance} {' '.join(array.ports)} {array.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # layout

    @cached_property
    def _parts(self):
        """Both array drawings, the transformation of each, and the shapes and pins of this cell."""
        pitch = pitches()
        cascode, mirror = (array.drawing() for array in self.arrays)
        _, _, cascode_width, cascode_height = cascode.bbox()
        _, _, mirror_width, mirror_height = mirror.bbox()
        height = max(cascode_height, mirror_height)
        # the mirror array turned about a vertical axis, its channel facing the cascode array's
        mirror_right = cascode_width + ARRAY_GAP + mirror_width
        transforms = {"cascode": db.Trans(0, 0), "mirror": db.Trans(db.Trans.M90, mirror_right, 0)}

        trunks = {}
        for role, drawing in (("cascode", cascode), ("mirror", mirror)):
            for pin in drawing.pins:
                box = db.Box(*pin.box).transformed(transforms[role])
                trunks.setdefault(pin.name, {})[role] = box

        own = Drawing(self.name)
        # every trunk runs the cell's full height, so that the tile can take a port either way
        for sides in trunks.values():
            for box in sides.values():
                own.rect("Metal3", box.left, 0, box.right, height)

        # a strap across the gap for every net that both arrays hold
        shared = [net for net in self.cascode.ports if net in self.mirror.ports]
        step = pitch.trunk_pitch
        first = snap((height - (len(shared) - 1) * step) // 2, down=True)
        for place, net in enumerate(shared):
            y = first + place * step
            xs = [trunks[net][role].center().x for role in ("cascode", "mirror")]
            half = pitch.trunk_width // 2
            own.rect("Metal4", min(xs) - pitch.pad_half_width, y - half, max(xs) + pitch.pad_half_width, y + half)
            for x in xs:
                via_pair(own, "Via3", x, y)

        # the input's pin on the mirror array, the rest on the cascode array
        for net in self.ports:
            role = "mirror" if net == self.input else "cascode"
            box = trunks[net][role]
            own.pin(net, "Metal3", box.left, 0, box.right, height)
        if len(shared) * step > height - 2 * rule("Mn.b"):
            raise ValueError(f"mirror_rows, cascode_rows: {len(shared)} straps do not fit a cell "
                             f"{height / 1000:g} um high")
        return {"cascode": cascode, "mirror": mirror}, transforms, own

    def drawing(self):
        """Every shape in one flat drawing with this cell's pins only, for the LEF and the tile's router."""
        drawings, transforms, own = self._parts
        flat = Drawing(self.name)
        flat.merge(own)
        for role, drawing in drawings.items():
            for layer, boxes in drawing.shapes.items():
                for box in boxes:
                    moved = db.Box(*box).transformed(transforms[role])
                    flat.rect(layer, moved.left, moved.bottom, moved.right, moved.top)
        return flat

    def to_layout(self, layout):
        drawings, transforms, own = self._parts
        top = own.to_cell(layout)
        for role, drawing in drawings.items():
            child = drawing.to_cell(layout)
            top.insert(db.CellInstArray(child.cell_index(), transforms[role]))
        return top

