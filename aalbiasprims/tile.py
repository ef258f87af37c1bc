from dataclasses import dataclass
from functools import cached_property

import klayout.db as db

from . import cells
from .layout import Drawing, beside_wide, via_pair, wide_part
from .primitives.device_array import pitches
from .tech import DBU_UM, rule, space_beside, to_dbu, wide_rules

# chosen: space between cell outlines, between the channel and the cells next to it, and the width
# of the supply tracks, wide so that the return currents of the cells move the reference's ground little
GAP = 2000
CHANNEL_MARGIN = 1000
SUPPLY_WIDTH = 2000
SUPPLIES = ("VDD", "VSS")

# chosen: how near a noisy wire may come to a quiet one, in the channel or along a trunk, without a
# VSS track between them; side coupling of two Metal4 lines 5 um apart is a few aF per um
NOISE_SPACE = 5000


@dataclass(frozen=True)
class Instance:
    """A cell placed in a tier, with the tile nets of those ports whose net is not their own name."""

    cell: object
    nets: tuple = ()
    x: float = None

    @property
    def name(self):
        return f"X{self.cell.name}"

    def net(self, port):
        return dict(self.nets).get(port, port)


@dataclass(frozen=True)
class Tile:
    """Cells in tiers above and below one routing channel, nearest tier first, in a west section and
    an east section to its right.

    Every cell keeps its ports on vertical Metal3 trunks. Each trunk runs on in Metal3 to the
    channel, where a Via3 pair joins it to a horizontal Metal4 track of its net. A net that only one
    section reaches shares its track's height with one of the other section. Ports are pinned at the
    channel's left end, those in east_ports at its right end. A net of star has a track of its own
    for each section, joined only at its pin, so that the east's current never flows along the west's.
    Noisy nets (clocks, switch gates) never come near quiet ones (gate lines, outputs) unless a VSS
    track lies between them.
    """

    name: str
    ports: tuple
    below: tuple
    above: tuple
    east_below: tuple = ()
    east_above: tuple = ()
    east_ports: tuple = ()
    star: tuple = ()
    noisy: tuple = ()
    quiet: tuple = ()
    source = "aalbiasprims.tile"

    def __post_init__(self):
        self.routing

    @property
    def instances(self):
        return [instance for tier in (*self.below, *self.above, *self.east_below, *self.east_above)
                for instance in tier]

    def sections(self):
        return (("west", self.below, self.above), ("east", self.east_below, self.east_above))

    @cached_property
    def section(self):
        """The section of every instance by name."""
        return {instance.name: name for name, below, above in self.sections()
                for tier in (*below, *above) for instance in tier}

    def track(self, instance, port):
        """The track that a port of an instance reaches: its net's, or its section's own for a star net."""
        net = instance.net(port)
        if net in self.star and self.section[instance.name] == "east":
            return f"{net}/east"
        return net

    @property
    def tracks(self):
        found = list(self.ports)
        for instance in self.instances:
            for port in instance.cell.ports:
                if self.track(instance, port) not in found:
                    found.append(self.track(instance, port))
        return found

    @property
    def cells(self):
        unique = {}
        for instance in self.instances:
            unique.setdefault(instance.cell.name, instance.cell)
        return list(unique.values())

    @property
    def nets(self):
        nets = list(self.ports)
        for instance in self.instances:
            for port in instance.cell.ports:
                if instance.net(port) not in nets:
                    nets.append(instance.net(port))
        return nets

    @property
    def matched_groups(self):
        return ()

    # netlist

    def netlist(self):
        lines = []
        for cell in self.cells:
            lines.append(cell.netlist().rstrip("\n"))
            lines.append("")
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        for instance in self.instances:
            nets = " ".join(instance.net(port) for port in instance.cell.ports)
            lines.append(f"{instance.name} {nets} {instance.cell.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # floorplan

    @cached_property
    def drawings(self):
        return {cell.name: cell.drawing() for cell in self.cells}

    def size(self, cell):
        x0, y0, x1, y1 = self.drawings[cell.name].bbox()
        return x1 - x0, y1 - y0

    def track_pitch(self):
        return pitches().trunk_pitch

    def track_width(self, track):
        return SUPPLY_WIDTH if net_of(track) in SUPPLIES else pitches().trunk_width

    def channel_height(self):
        return self.track_stack()[1] + CHANNEL_MARGIN

    def trunk_band(self, cell):
        """x range of a cell's trunks from its outline's left edge, with a trunk pitch each side."""
        drawing = self.drawings[cell.name]
        left = drawing.bbox()[0]
        xs = [pin.box[0] for pin in drawing.pins] + [pin.box[2] for pin in drawing.pins]
        return min(xs) - left - self.track_pitch(), max(xs) - left + self.track_pitch()

    def trunk_xs(self, instance):
        """Centre of each trunk from the cell outline's left edge, with its tile net."""
        drawing = self.drawings[instance.cell.name]
        left = drawing.bbox()[0]
        return [((pin.box[0] + pin.box[2]) // 2 - left, self.track(instance, pin.name)) for pin in drawing.pins]

    @cached_property
    def placement(self):
        """Lower left corner of every instance in nm, the channel from y = 0 up.

        Each tier is packed left to right, and each cell moves towards the channel until it meets a
        cell of a nearer tier or the channel's edge, and right until its trunks pass clear of every
        trunk placed before, so that each trunk can run straight to the channel.
        """
        corners = {}
        track_y = self.track_y()
        reach = rule("Vn.a") // 2 + rule("Mn.c1") + rule("Mn.b")
        # trunks are wide lines, so two that run side by side keep the wide-line space
        across = pitches().trunk_width + space_beside("Metal3", pitches().trunk_width)
        trunks = []
        start = 0
        for _, below, above in self.sections():
            boxes = []
            for side, tiers, edge in (("below", below, -GAP), ("above", above, self.channel_height() + GAP)):
                placed, bands = [], []
                for tier in tiers:
                    x = start
                    for instance in tier:
                        if instance.x is not None:
                            x = start + to_dbu(instance.x, "x")
                        width, height = self.size(instance.cell)
                        low, high = self.trunk_band(instance.cell)
                        own = self.trunk_xs(instance)
                        moved = True
                        while moved:
                            moved = False
                            for band_low, band_high in bands:
                                if x + low < band_high and x + high > band_low:
                                    x, moved = band_high - low, True
                            # a trunk from the other side may share an x only where the two stop short of each other
                            for offset, net in own:
                                for other_x, other_net, other_side in trunks:
                                    if other_side == side or abs(x + offset - other_x) >= across:
                                        continue
                                    lower, upper = (net, other_net) if side == "below" else (other_net, net)
                                    if track_y[lower] + reach > track_y[upper] - reach:
                                        x, moved = other_x + across - offset, True
                        under = [box for box in placed if box[0] < x + width + GAP and box[2] + GAP > x]
                        if side == "below":
                            top = min([edge] + [box[1] - GAP for box in under])
                            box = (x, top - height, x + width, top)
                        else:
                            bottom = max([edge] + [box[3] + GAP for box in under])
                            box = (x, bottom, x + width, bottom + height)
                        corners[instance.name] = box[:2]
                        placed.append(box)
                        bands.append((x + low, x + high))
                        trunks += [(x + offset, net, side) for offset, net in own]
                        x += width + GAP
                boxes += placed
            if boxes:
                start = max(box[2] for box in boxes) + NOISE_SPACE
        return corners

    def reached(self):
        """Sides of the channel and sections of the tile from which each net is reached."""
        sides = {track: set() for track in self.tracks}
        for section, below, above in self.sections():
            for side, tiers in (("below", below), ("above", above)):
                for tier in tiers:
                    for instance in tier:
                        for port in instance.cell.ports:
                            sides[self.track(instance, port)] |= {side, section}
        for port in self.ports:
            sides[port].add("east" if port in self.east_ports else "west")
        # a star net's east track runs from its pin through the west
        for net in self.star:
            if f"{net}/east" in sides:
                sides[f"{net}/east"].add("west")
        return sides

    def track_order(self):
        """Nets that only cells below reach go low in the channel, those only above reach go high."""
        sides = self.reached()
        rank = {("below",): 0, ("above", "below"): 1, ("above",): 2}
        # within a rank, nets of both sections first, so that those of one section can pair up above them
        return sorted(self.tracks, key=lambda net: (rank.get(tuple(sorted(sides[net] & {"above", "below"})), 1),
                                                  not {"west", "east"} <= sides[net]))

    def track_stack(self):
        """Centre of every net's track, and the top of the stack.

        Going up the track order, a net of one section takes the lowest height above the last track
        of both sections that no net of its section holds yet.
        """
        space = self.track_pitch() - pitches().trunk_width
        sections = self.reached()
        tops = {"west": CHANNEL_MARGIN, "east": CHANNEL_MARGIN}
        centres = {}
        for net in self.track_order():
            own = sections[net] & {"west", "east"}
            width = self.track_width(net) + space
            bottom = max(tops[section] for section in own)
            centres[net] = bottom + space // 2 + self.track_width(net) // 2
            for section in own:
                tops[section] = bottom + width
            if len(own) > 1:
                tops = {section: max(tops.values()) for section in tops}
        return centres, max(tops.values())

    def track_y(self):
        return self.track_stack()[0]

    # routing

    @cached_property
    def routing(self):
        """Top-level shapes and pins, after a check that no two nets meet in Metal3 or Metal4."""
        pitch = pitches()
        drawing = Drawing(self.name)
        track_y = self.track_y()
        cap = rule("Vn.a") // 2 + rule("Mn.c1")
        half = pitch.trunk_width // 2
        names = {instance.name for instance in self.instances}
        if len(names) != len(self.instances):
            raise ValueError("below, above: a cell is placed twice")

        metal3 = {}
        runs = []
        reach = {track: [] for track in self.tracks}
        for instance in self.instances:
            x0, y0 = self.placement[instance.name]
            cell_drawing = self.drawings[instance.cell.name]
            bx, by, _, _ = cell_drawing.bbox()
            dx, dy = x0 - bx, y0 - by
            trunks = {}
            for pin in cell_drawing.pins:
                box = (pin.box[0] + dx, pin.box[1] + dy, pin.box[2] + dx, pin.box[3] + dy)
                trunks[pin.name] = box
            for box in cell_drawing.shapes.get("Metal3", []):
                moved = (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
                owner = next((self.track(instance, port) for port, trunk in trunks.items()
                              if db.Box(*trunk).overlaps(db.Box(*moved))), f"{instance.name}/metal3")
                metal3.setdefault(owner, []).append(moved)
            missing = set(instance.cell.ports) - set(trunks)
            if missing:
                raise ValueError(f"{instance.cell.name}: no trunk for {', '.join(sorted(missing))}")
            for port, (tx0, ty0, tx1, ty1) in trunks.items():
                net = self.track(instance, port)
                x = (tx0 + tx1) // 2
                y = track_y[net]
                low, high = (ty1, y + cap) if ty1 <= y else (y - cap, ty0)
                drawing.rect("Metal3", x - half, min(low, ty0), x + half, max(high, ty1))
                metal3.setdefault(net, []).append((x - half, min(low, ty0), x + half, max(high, ty1)))
                runs.append((net, instance.name, (x - half, min(low, ty0), x + half, max(high, ty1))))
                via_pair(drawing, "Via3", x, y)
                reach[net].append(x)
        left = min(x for x, _ in self.placement.values())

        # each star net's east track joins the west one at the pin, in Metal3 along the left edge
        for place_number, net in enumerate(self.star):
            if f"{net}/east" not in reach:
                continue
            x = left + half + place_number * self.track_pitch()
            low, high = sorted((track_y[net], track_y[f"{net}/east"]))
            metal3.setdefault(net, []).append((x - half, low - cap, x + half, high + cap))
            drawing.rect("Metal3", x - half, low - cap, x + half, high + cap)
            for y in (low, high):
                via_pair(drawing, "Via3", x, y)
            reach[f"{net}/east"].append(x)
        self._check_spacing(metal3, "Metal3")

        right = max(x + self.size(instance.cell)[0]
                    for instance in self.instances for x in [self.placement[instance.name][0]])
        metal4 = {}
        for net, xs in reach.items():
            if not xs:
                raise ValueError(f"net {net} reaches no cell")
            y, width = track_y[net], self.track_width(net)
            start, end = min(xs) - pitch.pad_half_width, max(xs) + pitch.pad_half_width
            if net in self.ports:
                start, end = (start, right) if net in self.east_ports else (left, end)
            box = (start, y - width // 2, end, y + width // 2)
            drawing.rect("Metal4", *box)
            metal4[net] = [box]
            if net in self.east_ports:
                drawing.pin(net, "Metal4", right - pitch.trunk_width, y - width // 2, right, y + width // 2)
            elif net in self.ports:
                drawing.pin(net, "Metal4", left, y - width // 2, left + pitch.trunk_width, y + width // 2)
        self._check_spacing(metal4, "Metal4")
        self._check_noise(runs, {net: boxes[0] for net, boxes in metal4.items()})
        return drawing

    def _check_spacing(self, shapes, layer):
        """Refuse shapes of two nets on one layer that touch or come closer than the spacing rule,
        or closer than a wide-line space rule beside a line of the other net wider than its width,
        where the two run side by side over more than its run."""
        space = rule("Mn.b")
        joined = {}
        for track, boxes in shapes.items():
            joined.setdefault(net_of(track), []).extend(boxes)
        regions = {net: db.Region([db.Box(*box) for box in boxes]).merged() for net, boxes in joined.items()}
        names = sorted(regions)
        for place, net in enumerate(names):
            for other in names[place + 1:]:
                near = regions[net].separation_check(regions[other], space)
                touch = regions[net] & regions[other]
                if not touch.is_empty() or not near.is_empty():
                    where = (touch.bbox() if not touch.is_empty() else near.polygons().bbox())
                    raise ValueError(f"nets {net} and {other}: {layer} closer than {space} nm at {where}")
        for wide in wide_rules(layer):
            lines = {net: wide_part(region, wide.width) for net, region in regions.items()}
            for net in names:
                for other in names:
                    if other == net or lines[other].is_empty():
                        continue
                    near = beside_wide(regions[net], wide, lines[other])
                    if not near.is_empty():
                        raise ValueError(f"nets {net} and {other}: {layer} closer than {wide.space} nm beside a "
                                         f"line of {other} wider than {wide.width} nm over more than {wide.run} nm "
                                         f"({wide.name}) at {near.polygons().bbox()}")

    def _check_noise(self, trunks, tracks):
        """Refuse a noisy wire near a quiet one without the VSS track between them, and a noisy trunk over
        a cell other than its own, naming every such wire."""
        outlines = {}
        for instance in self.instances:
            x0, y0 = self.placement[instance.name]
            width, height = self.size(instance.cell)
            outlines[instance.name] = db.Box(x0, y0, x0 + width, y0 + height)
        wires = [(net_of(net), f"trunk of {net_of(net)} from {owner}", db.Box(*box)) for net, owner, box in trunks]
        wires += [(net_of(net), f"track of {net}", db.Box(*box)) for net, box in tracks.items()]
        grounds = [db.Box(*box) for net, box in tracks.items() if net_of(net) == "VSS"]
        faults = []
        for net, name, box in wires:
            if net not in self.noisy:
                continue
            if name.startswith("trunk"):
                owner = name.rsplit(" ", 1)[1]
                faults += [f"{name} runs over {other}" for other, outline in outlines.items()
                           if other != owner and box.overlaps(outline)]
            for other_net, other_name, other_box in wires:
                if other_net not in self.quiet or not box.enlarged(NOISE_SPACE, NOISE_SPACE).overlaps(other_box):
                    continue
                if any(self._screened(box, other_box, ground) for ground in grounds):
                    continue
                faults.append(f"{name} comes within {NOISE_SPACE} nm of the {other_name} with no VSS track between")
        if faults:
            raise ValueError("noisy wires near quiet ones: " + "; ".join(faults))

    @staticmethod
    def _screened(box, other, ground):
        """Whether the ground track lies between two wires in y and spans both where they face."""
        lower, upper = sorted((box, other), key=lambda wire: wire.bottom)
        if not (lower.top <= ground.bottom and ground.top <= upper.bottom):
            return False
        ends = sorted((max(box.left, other.left), min(box.right, other.right)))
        return ground.left <= ends[0] and ground.right >= ends[1]

    # views

    def origin_shift(self):
        boxes = [self.routing.bbox()]
        for instance in self.instances:
            x0, y0 = self.placement[instance.name]
            width, height = self.size(instance.cell)
            boxes.append((x0, y0, x0 + width, y0 + height))
        return -min(box[0] for box in boxes), -min(box[1] for box in boxes)

    def drawing(self):
        """Every shape of the tile in one flat drawing, with the tile's pins only, for the LEF."""
        dx, dy = self.origin_shift()
        flat = Drawing(self.name)
        flat.merge(self.routing, dx, dy)
        for instance in self.instances:
            x0, y0 = self.placement[instance.name]
            cell_drawing = self.drawings[instance.cell.name]
            bx, by, _, _ = cell_drawing.bbox()
            for layer, boxes in cell_drawing.shapes.items():
                for box in boxes:
                    flat.rect(layer, box[0] - bx + x0 + dx, box[1] - by + y0 + dy,
                              box[2] - bx + x0 + dx, box[3] - by + y0 + dy)
        return flat

    def to_layout(self, layout):
        """The tile cell with an instance of every cell, and its own routing and pins."""
        dx, dy = self.origin_shift()
        moved = Drawing(self.name)
        moved.merge(self.routing, dx, dy)
        top = moved.to_cell(layout)
        for cell in self.cells:
            if hasattr(cell, "to_layout"):
                cell.to_layout(layout)
            else:
                self.drawings[cell.name].to_cell(layout)
        for instance in self.instances:
            x0, y0 = self.placement[instance.name]
            cell_drawing = self.drawings[instance.cell.name]
            bx, by, _, _ = cell_drawing.bbox()
            child = layout.cell(instance.cell.name)
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(x0 - bx + dx, y0 - by + dy)))
        return top

    def area_um2(self):
        x0, y0, x1, y1 = self.drawing().bbox()
        return (x1 - x0) * (y1 - y0) * DBU_UM * DBU_UM


def net_of(track):
    return track.split("/")[0]


def place(cell, **nets):
    return Instance(cell, tuple(nets.items()))


CLOCKS = tuple(f"ph_{phase}{suffix}" for suffix in ("", "_b") for phase in cells.PHASES)

bias_tile = Tile(
    "bias_tile", ("VDD", "VSS", "isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1", *CLOCKS, "exc"),
    below=(
        (place(cells.bias_p), place(cells.start_inject), place(cells.core_pcascode), place(cells.drv_ncascode),
         place(cells.drv_pbias)),
        (place(cells.core_rppd), place(cells.dist_source)),
        (place(cells.core_pair), place(cells.core_rsil, rb="VSS")),
    ),
    above=(
        (place(cells.dist_sink), place(cells.drv_nbias)),
        (place(cells.start_sense), place(cells.bias_n), place(cells.core_ncascode), place(cells.core_mirror)),
    ),
    east_below=(
        tuple(place(cell) for cell in cells.SWITCHES.values()),
        (place(cells.drv_source),),
    ),
    east_above=(
        (place(cells.drv_buffer_p), place(cells.drv_buffer_n)),
    ),
    east_ports=(*CLOCKS, "exc"),
    star=("VDD", "VSS"),
    noisy=(*CLOCKS, "exc", *(f"{stage}_{phase}" for stage in ("bx", "bd", "sx", "sd") for phase in cells.PHASES)),
    quiet=("gp", "vcp", "vcn", "na", "go", "isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1"),
)

TILES = {bias_tile.name: bias_tile}
