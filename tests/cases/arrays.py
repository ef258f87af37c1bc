from pathlib import Path

import klayout.db as db

from aalbiasprims.tech import LAYERS
from aalbiasprims.views import write_views

GATE_LAYERS = ("GatPoly", "Cont")
UNIT_LAYERS = ("PolyRes", "RES", "HeatRes", "GatPoly", "Cont")


def views(folder, cell):
    """The views of a real cell or tile as make views writes them; returns the GDS."""
    write_views(cell, folder)
    return Path(folder) / "gds" / f"{cell.name}.gds"


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def own(layout, cell, name):
    return db.Region(layout.cell(cell).shapes(layout.layer(*LAYERS[name])))


def end_gate(gds, cell, side, row=0):
    """The GatPoly polygon of the gate at one end of a row of a MOS array, rows counted from the bottom."""
    layout = read(gds)
    poly = own(layout, cell, "GatPoly").merged()
    gates = list((poly & own(layout, cell, "Activ")).each())
    spans = sorted({(gate.bbox().bottom, gate.bbox().top) for gate in gates})
    members = sorted((gate for gate in gates if (gate.bbox().bottom, gate.bbox().top) == spans[row]),
                     key=lambda gate: gate.bbox().left)
    gate = members[0 if side == "start" else -1]
    (polygon,) = poly.interacting(db.Region(gate)).each()
    return polygon


def end_unit(gds, cell, side):
    """The outline of the resistor unit at one end of a resistor array, its body with the poly ends."""
    layout = read(gds)
    bodies = sorted(own(layout, cell, "PolyRes").merged().each(), key=lambda body: body.bbox().left)
    body = db.Region(bodies[0 if side == "start" else -1])
    return (body + own(layout, cell, "GatPoly").interacting(body)).bbox()


def edit(gds, cell, area, layers, step=None):
    """Delete the shapes of the layers that lie inside area in one cell of a GDS, or move them by step nm in x."""
    layout = read(gds)
    target = layout.cell(cell)
    area = db.Region(area)
    picked = 0
    for name in layers:
        index = layout.layer(*LAYERS[name])
        shapes = db.Region(target.shapes(index))
        inside = shapes.inside(area)
        picked += inside.count()
        target.clear(index)
        target.shapes(index).insert(shapes.not_inside(area))
        if step is not None:
            target.shapes(index).insert(inside.moved(step, 0))
    assert picked, f"nothing of {', '.join(layers)} inside {area.bbox()} in cell {cell}"
    layout.write(str(gds))
    return gds


def without_gate(gds, cell, side, row=0):
    return edit(gds, cell, end_gate(gds, cell, side, row), GATE_LAYERS)


def moved_gate(gds, cell, side, step, row=0):
    return edit(gds, cell, end_gate(gds, cell, side, row), GATE_LAYERS, step)


def without_unit(gds, cell, side):
    return edit(gds, cell, end_unit(gds, cell, side), UNIT_LAYERS)


def moved_unit(gds, cell, side, step):
    return edit(gds, cell, end_unit(gds, cell, side), UNIT_LAYERS, step)
