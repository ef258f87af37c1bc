from pathlib import Path

from aalbiasprims.primitives import GuardRing, ResistorArray
from aalbiasprims.views import spice_text, write_gds

SERIES = ResistorArray("rsil_series", "rsil", 0.5, 10.0, 4)
SHORT = ResistorArray("rppd_series", "rppd", 0.5, 4.0, 3)
PARALLEL = ResistorArray("rsil_parallel", "rsil", 0.5, 10.0, 4, connection="parallel", ends=("p", "q"))
SINGLE = ResistorArray("rppd_single", "rppd", 1.0, 2.0, 1)


def views(folder, cell, drop=None, netlist=None, extra=None):
    """GDS and SPICE views of a resistor array, written by aalbiasprims.views into folder.

    Drop picks shapes to leave out of the drawing, netlist replaces the cell's own subckt text,
    and extra draws more shapes into the drawing before it is written.
    """
    drawing = cell.drawing()
    if drop:
        # drop sees the whole drawing, never one with some layers already thinned
        whole = cell.drawing()
        for layer, boxes in drawing.shapes.items():
            drawing.shapes[layer] = [box for box in boxes if not drop(layer, box, whole)]
    if extra:
        extra(drawing)
    gds = Path(folder) / "gds" / f"{cell.name}.gds"
    write_gds(drawing, gds)
    spice = Path(folder) / "spice" / f"{cell.name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    text = spice_text(cell)
    if netlist is not None:
        text = text.splitlines()[0] + "\n" + netlist
    spice.write_text(text)
    return gds


def ring_right_metal(layer, box, drawing):
    side = max(drawing.shapes["Metal1"], key=lambda metal: metal[0])
    return layer in ("Metal1", "Cont") and box[0] >= side[0] and box[1] >= side[1] and box[3] <= side[3]


def ring_right_activ(layer, box, drawing):
    return layer == "Activ" and box[0] == max(activ[0] for activ in drawing.shapes["Activ"])


def ring(layer, box, drawing):
    return layer == "Activ"


def outer_ring(drawing):
    """A second ptap ring 1 um around the drawing's own."""
    x0, y0, x1, y1 = drawing.bbox()
    inner = tuple(value / 1000 for value in (x0 - 1000, y0 - 1000, x1 + 1000, y1 + 1000))
    drawing.merge(GuardRing("outer", "ptap", inner).drawing())
