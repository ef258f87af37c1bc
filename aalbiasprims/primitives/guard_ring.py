from dataclasses import dataclass

from ..layout import Drawing, contact_column, contact_row
from ..tech import default_rail, rule, snap, to_dbu
from . import fields

KINDS = ("ptap", "ntap")


@dataclass(frozen=True)
class GuardRing:
    """A closed, contacted ring of substrate tap (ptap) or well tap (ntap) with Metal1 over it.

    The inner box is the hole, in um. An ntap ring also draws the NWell under the ring and
    its whole hole.
    """

    name: str
    kind: str
    inner: tuple
    width: float = 0.5
    net: str = ""

    def __post_init__(self):
        fields.name(self.name, "name")
        fields.choice(self.kind, "kind", KINDS)
        if not isinstance(self.inner, tuple) or len(self.inner) != 4:
            raise ValueError("inner: give (x0, y0, x1, y1) in um")
        x0, y0, x1, y1 = (fields.length(value, "inner") for value in self.inner)
        # the hole holds a contact of each side column and keeps Activ and Metal1 apart across it
        hole = max(rule("Cnt.a") + rule("Cnt.b"), rule("Act.b"), rule("M1.b"))
        if x1 - x0 < hole or y1 - y0 < hole:
            raise ValueError(f"inner: {self.inner} is not a box of at least {hole / 1000:g} um a side")
        fields.length(self.width, "width", least=rule("Cnt.a") + 2 * rule("Cnt.c"))
        if self.net:
            fields.name(self.net, "net")
        else:
            object.__setattr__(self, "net", default_rail(self.kind))

    @property
    def matched_groups(self):
        return ()

    def ring_boxes(self, margin=0):
        x0, y0, x1, y1 = (to_dbu(value) for value in self.inner)
        width = to_dbu(self.width)
        ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
        return [
            (ox0 - margin, oy0 - margin, ox1 + margin, y0 + margin),
            (ox0 - margin, y1 - margin, ox1 + margin, oy1 + margin),
            (ox0 - margin, y0 + margin, x0 + margin, y1 - margin),
            (x1 - margin, y0 + margin, ox1 + margin, y1 - margin),
        ]

    def drawing(self):
        drawing = Drawing(self.name)
        x0, y0, x1, y1 = (to_dbu(value) for value in self.inner)
        width = to_dbu(self.width)
        for box in self.ring_boxes():
            drawing.rect("Activ", *box)
        metal_inset = (width - max(rule("Cnt.a"), rule("M1.a"))) // 2
        metal_inset = min(metal_inset, rule("Cnt.c"))
        for box in self.ring_boxes(-metal_inset):
            drawing.rect("Metal1", *box)

        # contacts along the centre line, corners held by the bottom and top rows
        size, space, edge = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
        bottom_y = y0 - width // 2
        top_y = y1 + width // 2
        left_x = x0 - width // 2
        right_x = x1 + width // 2
        for y in (bottom_y, top_y):
            contact_row(drawing, "Cont", snap(y, down=True), x0 - width, x1 + width, size, space, edge)
        for x in (left_x, right_x):
            contact_column(drawing, "Cont", snap(x, down=True), y0 + space // 2, y1 - space // 2, size, space, 0)

        if self.kind == "ptap":
            grow = rule("pSD.c1")
            for box in self.ring_boxes(grow):
                drawing.rect("pSD", *box)
        else:
            grow = rule("NW.e")
            drawing.rect("NWell", x0 - width - grow, y0 - width - grow, x1 + width + grow, y1 + width + grow)
        return drawing
