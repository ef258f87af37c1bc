from pathlib import Path

import klayout.db as db

from aalbiasprims.tech import LAYERS


class Sketch:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def shape(self, name, shape, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*LAYERS[name])).insert(shape)

    def box(self, name, x0, y0, x1, y1, cell=None):
        self.shape(name, db.Box(x0, y0, x1, y1), cell)

    def label(self, metal, net, x0, y0, x1, y1, cell=None):
        self.box(metal + ".pin", x0, y0, x1, y1, cell)
        self.shape(metal + ".text", db.Text(net, db.Trans(db.Vector((x0 + x1) // 2, (y0 + y1) // 2))), cell)

    def write(self, folder):
        path = Path(folder) / "gds" / f"{self.cell.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def garbled(folder, name="broken"):
    path = Path(folder) / "gds" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    return path
