from dataclasses import dataclass
from functools import lru_cache

from ..layout import Drawing, contact_column, via1, via2
from ..tech import rule, rule_um, snap, to_dbu
from .guard_ring import GuardRing

PATTERNS = ("common_centroid", "interdigitated", "row")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

RING_WIDTH = 0.5


@dataclass(frozen=True)
class Pitches:
    """Drawing dimensions in nm: rule-bound ones from their rules plus a margin, and chosen channel and ring gaps."""

    strip: int
    strip_metal: int
    strip_inset: int
    island_gap: int
    track_width: int
    track_pitch: int
    track_edge: int
    head_width: int
    head_start: int
    head_contact: int
    head_reach: int
    bus_low: int
    bus_high: int
    row_gap: int
    channel_gap: int
    trunk_width: int
    trunk_pitch: int
    trunk_least: int
    ring_gap: int


@lru_cache(maxsize=None)
def pitches():
    contact = rule("Cnt.a")
    strip_metal = max(rule("V1.a") + 2 * rule("V1.c"), contact, rule("M1.a"))
    strip_inset = rule("Cnt.c") - rule("M1.c1")
    track_width = max(rule("V1.a") + 2 * rule("Mn.c"), rule("Mn.a"))
    head_contact = snap(max(rule("Cnt.e"), rule("M1.b") + rule("M1.c1") - strip_inset) + 10)
    head_reach = head_contact + contact + rule("Cnt.d")
    trunk_width = 300
    return Pitches(
        strip=2 * rule("Cnt.f") + contact,
        strip_metal=strip_metal,
        strip_inset=strip_inset,
        island_gap=snap(rule("Act.b") + 90),
        track_width=track_width,
        track_pitch=snap(track_width + rule("Mn.b") + 50),
        track_edge=strip_inset + rule("V1.c1") + rule("V1.a") // 2,
        head_width=contact + 2 * rule("Cnt.d"),
        head_start=head_contact - rule("Cnt.d"),
        head_contact=head_contact,
        head_reach=head_reach,
        bus_low=head_contact - rule("M1.c1"),
        bus_high=head_contact + contact + rule("M1.c1"),
        row_gap=snap(max(rule("Gat.b"), rule("M1.b")) + 220),
        channel_gap=700,
        trunk_width=trunk_width,
        trunk_pitch=trunk_width + 400,
        trunk_least=snap(rule_um("Mn.d") * 1e6 / trunk_width) + 120,
        ring_gap=800,
    )


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    units: int


@dataclass(frozen=True)
class DeviceArray:
    """MOS fingers of several devices in rows, with dummies at both ends of every row.

    A unit is two fingers around a shared drain. Neighbouring units share a source strip
    only where their source nets agree, and each unit gets an island of its own otherwise.
    Every row carries one gate net; dummies tie gate, source and drain to the rail.
    """

    name: str
    kind: str
    finger_width: float
    finger_length: float
    devices: tuple
    pattern: str = "common_centroid"
    rows: int = 1
    dummies: int = 1
    rail: str = ""

    def __post_init__(self):
        pitch = pitches()
        if self.kind not in MODELS:
            raise ValueError(f"kind: {self.kind!r} is not nmos or pmos")
        width = to_dbu(self.finger_width, "finger_width")
        length = to_dbu(self.finger_length, "finger_length")
        if not rule("Act.a") <= width <= 10000:
            raise ValueError(f"finger_width: {self.finger_width} um is outside 0.15 um to 10 um")
        if not rule("Gat.a") <= length <= 10000:
            raise ValueError(f"finger_length: {self.finger_length} um is outside 0.13 um to 10 um")
        if self.pattern not in PATTERNS:
            raise ValueError(f"pattern: {self.pattern!r} is not one of {', '.join(PATTERNS)}")
        if not self.devices:
            raise ValueError("devices: none given")
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise ValueError("devices: names repeat")
        for device in self.devices:
            if int(device.units) != device.units or device.units < 1:
                raise ValueError(f"devices: {device.name} has {device.units} units")
        if self.rows < 1:
            raise ValueError(f"rows: {self.rows}")
        if self.dummies < 1:
            raise ValueError("dummies: every row needs at least one dummy at each end")
        gates = [device.gate for device in self.devices]
        if self.pattern == "row" and len(set(gates)) != len(gates):
            raise ValueError("pattern: devices that share a gate are a matched group, drawn common_centroid "
                             "or interdigitated")
        if not self.rail:
            object.__setattr__(self, "rail", "VSS" if self.kind == "nmos" else "VDD")
        if any(self.rail in (device.drain, device.gate) for device in self.devices):
            raise ValueError(f"rail: {self.rail} is a drain or gate of a device")
        self.placement()
        for row in self.placement():
            gates = {self.devices[index].gate for index in row}
            if len(gates) > 1:
                raise ValueError(f"devices: a row would carry gates {sorted(gates)}, one is drawn")
            nets = self.row_nets(row)
            if (len(nets) - 1) * pitch.track_pitch > width - 2 * pitch.track_edge:
                raise ValueError(
                    f"finger_width: {self.finger_width} um holds no {len(nets)} tracks ({', '.join(nets)})")

    # placement

    def placement(self):
        counts = [device.units for device in self.devices]
        total = sum(counts)
        if total % self.rows:
            raise ValueError(f"rows: {total} units do not fill {self.rows} rows")
        columns = total // self.rows
        if self.pattern == "row":
            order = [index for index, count in enumerate(counts) for _ in range(count)]
            return [order[row * columns:(row + 1) * columns] for row in range(self.rows)]
        if self.pattern == "interdigitated" and self.rows != 1:
            raise ValueError("rows: the interdigitated pattern is one row")

        odd = [index for index, count in enumerate(counts) if count % 2]
        if len(odd) > (total % 2):
            raise ValueError(
                "devices: a common centroid takes one device with an odd unit count, and only "
                "on an odd number of places")
        pairs = _spread([count // 2 for count in counts])
        grid = [[None] * columns for _ in range(self.rows)]
        for place, index in enumerate(pairs):
            row, column = divmod(place, columns)
            grid[row][column] = index
            grid[self.rows - 1 - row][columns - 1 - column] = index
        if odd:
            grid[self.rows // 2][columns // 2] = odd[0]
        return grid

    def row_nets(self, row):
        nets = [self.rail]
        for index in row:
            device = self.devices[index]
            for net in (device.source, device.drain):
                if net not in nets:
                    nets.append(net)
        return nets

    @property
    def matched_groups(self):
        if self.pattern == "row":
            return ()
        gates = {}
        for device in self.devices:
            gates.setdefault(device.gate, []).append(device.name)
        return tuple(sorted(gate for gate, members in gates.items() if len(members) > 1))

    @property
    def ports(self):
        nets = []
        for device in self.devices:
            for net in (device.gate, device.drain, device.source):
                if net not in nets:
                    nets.append(net)
        if self.rail not in nets:
            nets.append(self.rail)
        return nets

    # netlist

    def netlist(self):
        model = MODELS[self.kind]
        size = f"w={self.finger_width:g}u l={self.finger_length:g}u ng=1"
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            lines.append(f"XM{device.name} {device.drain} {device.gate} {device.source} {self.rail} "
                         f"{model} {size} m={2 * device.units}")
        rail = self.rail
        lines.append(f"XMdummy {rail} {rail} {rail} {rail} {model} {size} m={2 * self.dummies * self.rows}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # layout

    def _row_elements(self, row):
        """Strips, gates and island breaks of one row, left to right."""
        rail = self.rail
        elements = []

        def strip(net):
            if elements and elements[-1][0] == "strip":
                if elements[-1][1] == net:
                    return
                elements.append(("gap",))
            elements.append(("strip", net))

        for _ in range(self.dummies):
            strip(rail)
            elements.append(("gate", rail))
            strip(rail)
        for index in row:
            device = self.devices[index]
            strip(device.source)
            elements.append(("gate", device.gate))
            strip(device.drain)
            elements.append(("gate", device.gate))
            strip(device.source)
        for _ in range(self.dummies):
            strip(rail)
            elements.append(("gate", rail))
            strip(rail)
        return elements

    def _draw_row(self, drawing, row, y, tracks, bus_reach):
        pitch = pitches()
        width = to_dbu(self.finger_width)
        length = to_dbu(self.finger_length)
        track_y = {}
        count = len(tracks)
        for place, net in enumerate(tracks):
            offset = (2 * place - (count - 1)) * pitch.track_pitch // 2
            centre = y + width // 2 + offset
            track_y[net] = centre - centre % 5

        x = 0
        island_start = None
        strips, gates = [], []
        for element in self._row_elements(row):
            if element[0] == "gap":
                drawing.rect("Activ", island_start, y, x, y + width)
                island_start = None
                x += pitch.island_gap
            elif element[0] == "strip":
                if island_start is None:
                    island_start = x
                strips.append((x + pitch.strip // 2, element[1]))
                x += pitch.strip
            else:
                gates.append((x, element[1]))
                x += length
        drawing.rect("Activ", island_start, y, x, y + width)

        size, space, edge = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
        half_metal = pitch.strip_metal // 2
        for centre, net in strips:
            contact_column(drawing, "Cont", centre, y, y + width, size, space, edge)
            drawing.rect("Metal1", centre - half_metal, y + pitch.strip_inset, centre + half_metal, y + width - pitch.strip_inset)
            via1(drawing, centre, track_y[net])

        head_half = max(length // 2, pitch.head_width // 2)
        active = [gx for gx, net in gates if net != self.rail]
        dummy_gates = [gx for gx, net in gates if net == self.rail]
        for gx in active:
            centre = gx + length // 2
            drawing.rect("GatPoly", gx, y - rule("Gat.c"), gx + length, y + width + pitch.head_start)
            drawing.rect("GatPoly", centre - head_half, y + width + pitch.head_start,
                         centre + head_half, y + width + pitch.head_reach)
            drawing.rect("Cont", centre - size // 2, y + width + pitch.head_contact,
                         centre + size // 2, y + width + pitch.head_contact + size)
        for gx in dummy_gates:
            centre = gx + length // 2
            drawing.rect("GatPoly", gx, y - pitch.head_start, gx + length, y + width + rule("Gat.c"))
            drawing.rect("GatPoly", centre - head_half, y - pitch.head_reach, centre + head_half, y - pitch.head_start)
            drawing.rect("Cont", centre - size // 2, y - pitch.head_contact - size,
                         centre + size // 2, y - pitch.head_contact)

        # dummy gates tie to their own rail strips below the row
        for end in (strips[: self.dummies + 1], strips[-(self.dummies + 1):]):
            left = end[0][0] - half_metal
            right = end[-1][0] + half_metal
            drawing.rect("Metal1", left, y - pitch.bus_high, right, y - pitch.bus_low)
            for centre, _ in end:
                drawing.rect("Metal1", centre - half_metal, y - pitch.bus_high, centre + half_metal, y + width - pitch.strip_inset)

        # gate bus over the heads, out to the channel
        first = active[0] + length // 2 - head_half
        drawing.rect("Metal1", first, y + width + pitch.bus_low, bus_reach, y + width + pitch.bus_high)

        return track_y, y + width + (pitch.bus_low + pitch.bus_high) // 2

    def drawing(self):
        pitch = pitches()
        width = to_dbu(self.finger_width)
        drawing = Drawing(self.name)
        grid = self.placement()
        row_pitch = width + 2 * pitch.head_reach + pitch.row_gap

        nets = self.ports
        row_length = max(self._row_length(row) for row in grid)
        trunk_x = {net: row_length + pitch.channel_gap + place * pitch.trunk_pitch for place, net in enumerate(nets)}
        channel_end = row_length + pitch.channel_gap + (len(nets) - 1) * pitch.trunk_pitch + pitch.trunk_width // 2

        reach = {net: [] for net in nets}
        half_track = pitch.track_width // 2
        via_pad = rule("V1.a") // 2 + rule("Mn.c1")
        for place, row in enumerate(grid):
            y = place * row_pitch
            tracks = self.row_nets(row)
            gate = self.devices[row[0]].gate
            track_y, bus_y = self._draw_row(drawing, row, y, tracks, trunk_x[gate] + 200)
            for net, ty in track_y.items():
                drawing.rect("Metal2", 0, ty - half_track, trunk_x[net] + via_pad, ty + half_track)
                via2(drawing, trunk_x[net], ty)
                reach[net].append(ty)
            via1(drawing, trunk_x[gate], bus_y)
            drawing.rect("Metal2", trunk_x[gate] - 370, bus_y - 100, trunk_x[gate] + 370, bus_y + 100)
            via2(drawing, trunk_x[gate], bus_y)
            reach[gate].append(bus_y)

        # guard ring around rows and channel
        array_top = (len(grid) - 1) * row_pitch + width + pitch.head_reach
        inner = (-pitch.ring_gap, -pitch.head_reach - pitch.ring_gap, channel_end + pitch.ring_gap, array_top + pitch.ring_gap)
        ring = GuardRing(f"{self.name}_ring", "ptap" if self.kind == "nmos" else "ntap",
                         tuple(value / 1000 for value in inner), RING_WIDTH, self.rail)
        drawing.merge(ring.drawing())
        ring_y = inner[1] - to_dbu(RING_WIDTH) // 2
        ring_y -= ring_y % 5
        reach[self.rail].append(ring_y)
        rx = trunk_x[self.rail]
        via1(drawing, rx, ring_y)
        drawing.rect("Metal2", rx - 200, ring_y - 200, rx + 200, ring_y + 200)
        via2(drawing, rx, ring_y)

        # trunks, each a port
        half_trunk = pitch.trunk_width // 2
        for net in nets:
            low, high = min(reach[net]) - via_pad, max(reach[net]) + via_pad
            if high - low < pitch.trunk_least:
                low = (low + high) // 2 - pitch.trunk_least // 2
                low -= low % 5
                high = low + pitch.trunk_least
            drawing.pin(net, "Metal3", trunk_x[net] - half_trunk, low, trunk_x[net] + half_trunk, high)

        if self.kind == "pmos":
            grow = rule("pSD.c") + 20
            drawing.rect("pSD", -grow, -rule("Gat.c") - grow, row_length + grow,
                         (len(grid) - 1) * row_pitch + width + rule("Gat.c") + grow)
        return drawing.moved_to_origin()

    def _row_length(self, row):
        pitch = pitches()
        length = to_dbu(self.finger_length)
        total = 0
        for element in self._row_elements(row):
            total += {"gap": pitch.island_gap, "strip": pitch.strip, "gate": length}[element[0]]
        return total


def _spread(pairs):
    """Interleave the pair counts of the devices, most remaining first, ties by order."""
    remaining = list(pairs)
    order = []
    last = None
    while any(remaining):
        choices = [index for index, count in enumerate(remaining) if count]
        choices.sort(key=lambda index: (-remaining[index], index == last, index))
        pick = choices[0]
        order.append(pick)
        remaining[pick] -= 1
        last = pick
    return order
