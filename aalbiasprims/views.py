import argparse
import sys
from pathlib import Path

import klayout.db as db

from .tech import DBU_UM, METALS

GENERATOR = "aalbiasprims.views"
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def spice_text(cell):
    source = getattr(cell, "source", "aalbiasprims.cells")
    return f"* {cell.name}: written by {GENERATOR} from {source}\n" + cell.netlist()


def write_gds(drawing, path):
    layout = db.Layout()
    layout.dbu = DBU_UM
    if hasattr(drawing, "to_layout"):
        drawing.to_layout(layout)
    else:
        drawing.to_cell(layout)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout


def lef_text(drawing):
    x0, y0, x1, y1 = drawing.bbox()
    if (x0, y0) != (0, 0):
        raise ValueError(f"{drawing.name} does not start at the origin")
    um = lambda value: f"{value * DBU_UM:.3f}"
    lines = [
        f"# {drawing.name}: written by {GENERATOR} from aalbiasprims.cells",
        'VERSION 5.8 ;',
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {drawing.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {drawing.name} 0 0 ;",
        f"  SIZE {um(x1)} BY {um(y1)} ;",
    ]
    pin_boxes = {metal: [] for metal in METALS}
    for name in sorted({pin.name for pin in drawing.pins}):
        lines.append(f"  PIN {name}")
        lines.append("    DIRECTION INOUT ;")
        lines.append(f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;")
        lines.append("    PORT")
        for pin in (pin for pin in drawing.pins if pin.name == name):
            metal = pin.layer.split(".")[0]
            pin_boxes[metal].append(db.Box(*pin.box))
            lines.append(f"      LAYER {metal} ;")
            lines.append("        RECT " + " ".join(um(value) for value in pin.box) + " ;")
        lines.append("    END")
        lines.append(f"  END {name}")
    lines.append("  OBS")
    for metal in METALS:
        region = db.Region([db.Box(*box) for box in drawing.shapes.get(metal, [])])
        region -= db.Region(pin_boxes[metal])
        boxes = sorted((polygon.bbox() for polygon in region.merged().decompose_trapezoids_to_region().each()),
                       key=lambda box: (box.left, box.bottom))
        if boxes:
            lines.append(f"    LAYER {metal} ;")
        for box in boxes:
            lines.append("      RECT " + " ".join(um(value) for value in (box.left, box.bottom, box.right, box.top)) + " ;")
    lines.append("  END")
    lines.append(f"END {drawing.name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write_views(cell, build):
    build = Path(build)
    drawing = cell.drawing()
    spice = build / "spice" / f"{cell.name}.spice"
    lef = build / "lef" / f"{cell.name}.lef"
    spice.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(spice_text(cell))
    write_gds(cell if hasattr(cell, "to_layout") else drawing, build / "gds" / f"{cell.name}.gds")
    lef.write_text(lef_text(drawing))
    return drawing


def main(argv=None):
    from .cells import CELLS
    from .tile import TILES

    CELLS = {**CELLS, **TILES}

    parser = argparse.ArgumentParser(prog="python -m aalbiasprims.views")
    parser.add_argument("--build", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"unknown cells: {' '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        write_views(CELLS[name], args.build)
        print(f"{name}: spice, gds and lef written under {args.build}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
