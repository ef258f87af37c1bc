from dataclasses import dataclass, field

import klayout.db as db

from .tech import LAYERS, rule, snap


@dataclass
class Pin:
    name: str
    layer: str
    box: tuple


@dataclass
class Drawing:
    """Shapes of one flat cell in nm, by layer name, with its ports."""

    name: str
    shapes: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        left, right = sorted((int(x0), int(x1)))
        bottom, top = sorted((int(y0), int(y1)))
        if left == right or bottom == top:
            raise ValueError(f"empty {layer} box at ({left}, {bottom})")
        self.shapes.setdefault(layer, []).append((left, bottom, right, top))

    def pin(self, name, layer, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.rect(layer, *box)
        self.pins.append(Pin(name, layer, box))

    def merge(self, other, dx=0, dy=0):
        for layer, boxes in other.shapes.items():
            for x0, y0, x1, y1 in boxes:
                self.rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for pin in other.pins:
            x0, y0, x1, y1 = pin.box
            self.pins.append(Pin(pin.name, pin.layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))

    def moved_to_origin(self):
        x0, y0, _, _ = self.bbox()
        moved = Drawing(self.name)
        moved.merge(self, -x0, -y0)
        return moved

    def bbox(self):
        boxes = [box for layer_boxes in self.shapes.values() for box in layer_boxes]
        if not boxes:
            raise ValueError(f"{self.name} is empty")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def to_cell(self, layout):
        cell = layout.create_cell(self.name)
        for layer, boxes in self.shapes.items():
            index = layout.layer(*LAYERS[layer])
            region = db.Region([db.Box(*box) for box in boxes])
            cell.shapes(index).insert(region.merged())
        for pin in self.pins:
            metal = pin.layer.split(".")[0]
            pin_layer = layout.layer(*LAYERS[metal + ".pin"])
            text_layer = layout.layer(*LAYERS[metal + ".text"])
            box = db.Box(*pin.box)
            cell.shapes(pin_layer).insert(box)
            cell.shapes(text_layer).insert(db.Text(pin.name, db.Trans(box.center().x, box.center().y)))
        return cell


def cut_positions(layer, low, high, size, space, enclosure):
    """Lower edges of the cuts that fit, centred, between low and high with an end enclosure."""
    pitch = size + space
    room = (high - low) - 2 * enclosure
    if room < size:
        raise ValueError(f"no room for {layer} between {low} and {high}")
    count = (room - size) // pitch + 1
    start = snap(low + (high - low - (count - 1) * pitch - size) // 2, down=True)
    return [start + index * pitch for index in range(count)]


def contact_column(drawing, layer, x_center, y0, y1, size, space, enclosure):
    for bottom in cut_positions(layer, y0, y1, size, space, enclosure):
        drawing.rect(layer, x_center - size // 2, bottom, x_center + size // 2, bottom + size)


def contact_row(drawing, layer, y_center, x0, x1, size, space, enclosure):
    for left in cut_positions(layer, x0, x1, size, space, enclosure):
        drawing.rect(layer, left, y_center - size // 2, left + size, y_center + size // 2)


VIA_RULES = {"Via1": ("V1.a", "V1.b"), "Via2": ("Vn.a", "Vn.b"), "Via3": ("Vn.a", "Vn.b")}


def via(drawing, layer, x, y):
    half = rule(VIA_RULES[layer][0]) // 2
    drawing.rect(layer, x - half, y - half, x + half, y + half)


def via_pair_offset(layer):
    size, space = (rule(name) for name in VIA_RULES[layer])
    return snap((size + space) // 2)


def via_pair(drawing, layer, x, y):
    """Two cuts side by side in x, centred on (x, y)."""
    offset = via_pair_offset(layer)
    for centre in (x - offset, x + offset):
        via(drawing, layer, centre, y)


def wide_part(region, width):
    """The parts of a region's lines that are wider than width, an even length in nm: what is left
    of the region after it shrinks by half the width and grows back."""
    if width % 2:
        raise ValueError(f"width {width} nm is odd, so half of it is off the database grid")
    half = width // 2
    return region.merged().sized(-half).sized(half)


def beside_wide(region, wide, lines=None):
    """Edge pairs where a region comes closer than a wide-line rule's space to lines wider than the rule's
    width, its own wide part unless other lines are given, over a run of more than the rule's run.

    The check is not shielded: an edge of the wide part lies on an edge of the region, and where both
    lines are wide, a shielded check counts each line's own edge as lying between the two, so it finds
    no pair.
    """
    lines = wide_part(region, wide.width) if lines is None else lines
    return region.separation_check(lines, wide.space, False, db.Metrics.Euclidian, None, wide.run + 1, None, False)
