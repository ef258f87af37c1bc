from pathlib import Path

import klayout.db as db

from aalbiasprims.tech import DBU_UM, LAYERS

GDS_MAGIC = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError("file not found")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_MAGIC:
            raise CheckError("not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS ({str(error).splitlines()[0]})") from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise CheckError(f"database unit is {layout.dbu} um, expected {DBU_UM} um")
    return layout


def top_cell(layout):
    tops = [cell for cell in layout.top_cells() if not cell.name.startswith("$$$")]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"expected one top cell, found {names}")
    return tops[0]


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def region(layout, cell, name, depth=None):
    shapes = cell.begin_shapes_rec(layer(layout, name))
    if depth is not None:
        shapes.max_depth = depth
    # copy the shapes, a region made straight from the iterator goes empty once the layout is freed
    copy = db.Region()
    copy.insert(shapes)
    return copy
