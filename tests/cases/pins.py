from pathlib import Path

from . import Sketch

PINS = {
    "in": [("Metal1", (100, 200, 500, 600))],
    "out": [("Metal2", (1000, 0, 1300, 400)), ("Metal2", (2000, 0, 2300, 400))],
    "VSS": [("Metal3", (0, 1000, 3000, 1300))],
}


def draw(folder, pins=PINS, name="pins"):
    sketch = Sketch(name)
    for net, shapes in pins.items():
        for metal, box in shapes:
            sketch.box(metal, *box)
            sketch.label(metal, net, *box)
    return sketch.write(folder)


def lef(folder, pins=PINS, name="pins", pin_line=None):
    def microns(value):
        return f"{value / 1000:.3f}"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             "  SIZE 3.000 BY 1.300 ;"]
    for net, shapes in pins.items():
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", "    USE SIGNAL ;"]
        if pin_line:
            lines.append(f"    {pin_line}")
        lines.append("    PORT")
        for metal, box in shapes:
            lines += [f"      LAYER {metal} ;", f"        RECT {' '.join(microns(value) for value in box)} ;"]
        lines += ["    END", f"  END {net}"]
    lines += [f"END {name}", "", "END LIBRARY"]

    path = Path(folder) / "lef" / f"{name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
