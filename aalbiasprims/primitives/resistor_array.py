import re
import sys
import tempfile
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from ..layout import Drawing, via, via_pair
from ..tech import DBU_UM, LAYERS, _parameter_um, kit_root, rule, snap, to_dbu
from . import fields
from .device_array import pitches
from .guard_ring import GuardRing

MATERIALS = ("rppd", "rsil")
CONNECTIONS = ("series", "parallel")
INNER_NODE = re.compile(r"n[0-9]+\Z")


def kit_bounds(material):
    """Least and greatest unit width and length of a resistor material, in nm."""
    return tuple(int(round(_parameter_um(f"{material}_{bound}") / DBU_UM))
                 for bound in ("minW", "maxW", "minL", "maxL"))


def unit_space():
    """Space between the bodies of neighbouring units, in nm.

    The kit cell's markers (SalBlock, EXTBlock, pSD) reach at least this far past a body, so
    at this space they overlap their neighbours' and merge into one shape along the row, and
    their own width and space rules never see a sliver between two units.
    """
    return snap(max(rule("Gat.b"), rule("M1.b")))


@dataclass(frozen=True)
class Unit:
    """Shapes of one kit resistor in nm by layer name, its body from (0, 0) to (width, length)."""

    shapes: tuple
    bottom: tuple
    top: tuple


def load_kit_cells():
    python = kit_root() / "libs.tech/klayout/python"
    for path in (python, python / "pycell4klayout-api/source/python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # the kit's library writes its preprocessed modules under fixed names in the temp folder and
    # removes them, so two builds at once break each other; each import gets a folder of its own
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library
        finally:
            tempfile.tempdir = saved


@lru_cache(maxsize=None)
def kit_unit(material, width, length):
    load_kit_cells()
    layout = db.Layout()
    layout.dbu = DBU_UM
    parameters = {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "b": "0"}
    cell = layout.create_cell(material, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"the kit's SG13_dev library has no {material} cell")

    # the kit cell's pin shapes are left out, the ports are drawn on the trunks
    names = {LAYERS[name]: name for name in LAYERS}
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        name = names.get((info.layer, info.datatype))
        if region.is_empty() or (name and name.endswith(".pin")):
            continue
        if name is None:
            raise RuntimeError(f"the kit's {material} cell draws on {info}, which has no name in LAYER_PURPOSES")
        for polygon in region.each():
            if not polygon.is_box():
                raise RuntimeError(f"the kit's {material} cell draws a {name} shape that is not a box")
            box = polygon.bbox()
            shapes.setdefault(name, []).append((box.left, box.bottom, box.right, box.top))

    if shapes.get("PolyRes") != [(0, 0, width, length)]:
        raise RuntimeError(f"the kit's {material} cell of {parameters} has the body {shapes.get('PolyRes')}")
    bottom = [box for box in shapes["Metal1"] if box[3] <= 0]
    top = [box for box in shapes["Metal1"] if box[1] >= length]
    if len(bottom) != 1 or len(top) != 1:
        raise RuntimeError(f"the kit's {material} cell has no single Metal1 head at each end")
    return Unit(tuple((name, tuple(boxes)) for name, boxes in shapes.items()), bottom[0], top[0])


def tie(drawing, x, y):
    """Metal1 to a Metal3 trunk at x through a pad of Metal2, two cuts in each via layer."""
    pitch = pitches()
    via_pair(drawing, "Via1", x, y)
    via_pair(drawing, "Via2", x, y)
    drawing.rect("Metal2", x - pitch.pad_half_width, y - pitch.pad_half_height,
                 x + pitch.pad_half_width, y + pitch.pad_half_height)


@dataclass(frozen=True)
class ResistorArray:
    """Poly resistor units of the kit in one row, in series or in parallel, between two dummies.

    Units stand upright side by side, each with a head of Metal1 at both ends. In series the
    heads are joined alternately at the top and at the bottom, starting at the top, and in
    parallel every bottom head is on the first end and every top head on the second. The
    dummies at both ends of the row have both heads tied to the guard ring, on the rail.
    """

    name: str
    material: str
    unit_width: float
    unit_length: float
    units: int
    connection: str = "series"
    ends: tuple = ("a", "b")
    rail: str = "VSS"
    dummies: int = 1

    def __post_init__(self):
        fields.name(self.name, "name")
        fields.choice(self.material, "material", MATERIALS)
        least_width, most_width, least_length, most_length = kit_bounds(self.material)
        fields.length(self.unit_width, "unit_width", least_width, most_width)
        fields.length(self.unit_length, "unit_length", least_length, most_length)
        fields.whole(self.units, "units")
        fields.choice(self.connection, "connection", CONNECTIONS)
        if not isinstance(self.ends, tuple) or len(self.ends) != 2:
            raise ValueError(f"ends: {self.ends!r} is not a tuple of two net names")
        for end in self.ends:
            fields.name(end, "ends")
        if self.ends[0] == self.ends[1]:
            raise ValueError(f"ends: both ends are {self.ends[0]}")
        inner = [end for end in self.ends if INNER_NODE.match(end)]
        if inner and self.connection == "series":
            raise ValueError(f"ends: {inner[0]} is the name of a node between two units")
        fields.name(self.rail, "rail")
        if self.rail in self.ends:
            raise ValueError(f"rail: {self.rail} is also an end")
        fields.whole(self.dummies, "dummies")

    @property
    def ports(self):
        return [*self.ends, self.rail]

    @property
    def matched_groups(self):
        return (self.material,) if self.units > 1 else ()

    # netlist

    def unit_nets(self):
        """(first, second) net of every active unit, left to right."""
        first, second = self.ends
        if self.connection == "parallel":
            return [(first, second)] * self.units
        nodes = [first] + [f"n{number}" for number in range(1, self.units)] + [second]
        return list(zip(nodes, nodes[1:]))

    def netlist(self):
        size = f"w={self.unit_width:g}u l={self.unit_length:g}u b=0 m=1"
        rail = self.rail
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for number, (first, second) in enumerate(self.unit_nets(), 1):
            lines.append(f"XR{number} {first} {second} {rail} {self.material} {size}")
        for number in range(1, 2 * self.dummies + 1):
            lines.append(f"XRdummy{number} {rail} {rail} {rail} {self.material} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # layout

    def port_heads(self):
        """The unit and head side that each end is taken from."""
        first, last = self.dummies, self.dummies + self.units - 1
        if self.connection == "parallel":
            return {self.ends[0]: (last, "bottom"), self.ends[1]: (last, "top")}
        return {self.ends[0]: (first, "bottom"), self.ends[1]: (last, "top" if self.units % 2 else "bottom")}

    def drawing(self):
        pitch = pitches()
        width, length = to_dbu(self.unit_width), to_dbu(self.unit_length)
        unit = kit_unit(self.material, width, length)
        step = width + unit_space()
        drawing = Drawing(self.name)

        # units, dummies included
        for place in range(self.units + 2 * self.dummies):
            for layer, boxes in unit.shapes:
                for x0, y0, x1, y1 in boxes:
                    drawing.rect(layer, x0 + place * step, y0, x1 + place * step, y1)
        row_right = drawing.bbox()[2]

        def head(place, side):
            x0, y0, x1, y1 = unit.bottom if side == "bottom" else unit.top
            return x0 + place * step, y0, x1 + place * step, y1

        # straps between the active units
        first, last = self.dummies, self.dummies + self.units - 1
        if self.connection == "series":
            for place in range(first, last):
                side = "top" if (place - first) % 2 == 0 else "bottom"
                left, right = head(place, side), head(place + 1, side)
                drawing.rect("Metal1", left[0], left[1], right[2], right[3])
        else:
            for side in ("bottom", "top"):
                left, right = head(first, side), head(last, side)
                drawing.rect("Metal1", left[0], left[1], right[2], right[3])

        channel = row_right + pitch.channel_gap + pitch.trunk_width // 2
        trunk_x = {net: channel + place * pitch.trunk_pitch for place, net in enumerate(self.ports)}
        channel_end = trunk_x[self.rail] + pitch.pad_half_width

        # ends out to their trunks on Metal2, a second end on the same side one track further out
        reach = {net: [] for net in self.ports}
        lanes = {"bottom": 0, "top": 0}
        for net, (place, side) in self.port_heads().items():
            x0, y0, x1, y1 = head(place, side)
            outward = -1 if side == "bottom" else 1
            x = snap((x0 + x1) // 2, down=True)
            y = snap((y0 + y1) // 2, down=True) + outward * lanes[side] * pitch.track_pitch
            if lanes[side]:
                drawing.rect("Metal1", x0, (y0 + y1) // 2, x1, y + outward * (rule("V1.a") // 2 + rule("V1.c1")))
            lanes[side] += 1
            via(drawing, "Via1", x, y)
            half_track = pitch.track_width // 2
            drawing.rect("Metal2", x - rule("V1.a") // 2 - rule("Mn.c1"), y - half_track,
                         trunk_x[net] + pitch.pad_half_width, y + half_track)
            via_pair(drawing, "Via2", trunk_x[net], y)
            reach[net].append(y)

        # guard ring around row, tracks and channel, tied to the rail trunk at the bottom and top
        x0, y0, _, y1 = drawing.bbox()
        inner = (snap(x0 - pitch.ring_gap, down=True), snap(y0 - pitch.ring_gap, down=True),
                 snap(channel_end + pitch.ring_gap), snap(y1 + pitch.ring_gap))
        ring = GuardRing(f"{self.name}_ring", "ptap", tuple(value / 1000 for value in inner),
                         pitch.ring_width / 1000, self.rail)
        drawing.merge(ring.drawing())
        ring_y = {"bottom": snap(inner[1] - pitch.ring_width // 2, down=True),
                  "top": snap(inner[3] + pitch.ring_width // 2, down=True)}
        for y in ring_y.values():
            tie(drawing, trunk_x[self.rail], y)
            reach[self.rail].append(y)

        # dummy heads straight out to the ring
        for place in [*range(first), *range(last + 1, last + 1 + self.dummies)]:
            for side in ("bottom", "top"):
                hx0, hy0, hx1, hy1 = head(place, side)
                drawing.rect("Metal1", hx0, hy1 if side == "bottom" else hy0, hx1, ring_y[side])

        # trunks, each a port
        cap = rule("Vn.a") // 2 + rule("Mn.c1")
        half_trunk = pitch.trunk_width // 2
        for net in self.ports:
            low, high = min(reach[net]) - cap, max(reach[net]) + cap
            if high - low < pitch.trunk_least:
                low = snap((low + high - pitch.trunk_least) // 2, down=True)
                high = low + pitch.trunk_least
            drawing.pin(net, "Metal3", trunk_x[net] - half_trunk, low, trunk_x[net] + half_trunk, high)
        return drawing.moved_to_origin()
