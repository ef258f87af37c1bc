import os
import sys
from pathlib import Path

import klayout.db as db

from . import Sketch


def kit_nmos(layout):
    root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    for path in (root, root + "/pycell4klayout-api/source/python"):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

    return layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "1u", "ng": "1"})


def draw(folder, name="nfet"):
    sketch = Sketch(name)
    device = kit_nmos(sketch.layout)
    sketch.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # gate contact above the channel, the kit cell leaves the gate open
    sketch.box("GatPoly", 590, 2100, 1090, 2600)
    sketch.box("Cont", 760, 2350, 920, 2510)
    sketch.box("Metal1", 680, 2300, 1000, 2580)
    sketch.label("Metal1", "g", 680, 2300, 1000, 2580)
    sketch.label("Metal1", "s", 70, 0, 230, 2000)
    sketch.label("Metal1", "d", 1450, 0, 1610, 2000)

    # substrate tap
    sketch.box("Activ", -1000, 0, -500, 2000)
    sketch.box("pSD", -1100, -100, -400, 2100)
    sketch.box("Cont", -830, 920, -670, 1080)
    sketch.box("Metal1", -900, 0, -600, 2000)
    sketch.label("Metal1", "VSS", -900, 0, -600, 2000)
    return sketch.write(folder)


def netlist(folder, name="nfet", width="2u"):
    path = Path(folder) / "spice" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}", f".subckt {name} d g s VSS", f"XM1 d g s VSS sg13_lv_nmos w={width} l=1u ng=1 m=1",
             "XMdummy VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=2", f".ends {name}"]
    path.write_text("\n".join(lines) + "\n")
    return path
