import klayout.db as db

from . import Sketch

LENGTH = 300
DIFFUSION = 500
WIDTH = 2000
PITCH = 1500
MARGIN = 1500

VSS_DUMMY = ("VSS", "VSS", "VSS")
VDD_DUMMY = ("VDD", "VDD", "VDD")
A = ("g", "da", "VSS")
B = ("g", "db", "sb")


def contact_pad(sketch, net, x, y, cell):
    sketch.box("Cont", x - 80, y - 80, x + 80, y + 80, cell)
    sketch.box("Metal1", x - 200, y - 200, x + 200, y + 200, cell)
    sketch.label("Metal1", net, x - 200, y - 200, x + 200, y + 200, cell)


def finger(sketch, x, y, nets, kind="nmos", cell=None):
    gate, left, right = nets
    gate_x = x + DIFFUSION
    sketch.box("Activ", x, y, gate_x + LENGTH + DIFFUSION, y + WIDTH, cell)
    if kind == "pmos":
        sketch.box("pSD", x - 100, y - 100, gate_x + LENGTH + DIFFUSION + 100, y + WIDTH + 100, cell)
    sketch.box("GatPoly", gate_x, y - 180, gate_x + LENGTH, y + WIDTH + 700, cell)
    contact_pad(sketch, gate, gate_x + LENGTH // 2, y + WIDTH + 450, cell)
    contact_pad(sketch, left, x + DIFFUSION // 2, y + WIDTH // 2, cell)
    contact_pad(sketch, right, gate_x + LENGTH + DIFFUSION // 2, y + WIDTH // 2, cell)


def row(sketch, fingers, y=0, kind="nmos", shifts=None, cell=None):
    shifts = shifts or {}
    for number, nets in enumerate(fingers):
        finger(sketch, number * PITCH + shifts.get(number, 0), y, nets, kind, cell)
    return db.Box(0, y, len(fingers) * PITCH - 200, y + WIDTH)


def ring(sketch, area, margin=MARGIN, width=400, kind="ptap", cut=None, cell=None, contacts=True):
    inner = db.Box(area.left - margin, area.bottom - margin, area.right + margin, area.top + margin)
    outer = inner.enlarged(width, width)
    shape = db.Region(outer) - db.Region(inner)
    if cut is not None:
        shape -= db.Region(db.Box(inner.right - 10, inner.bottom + cut[0], outer.right + 10, inner.bottom + cut[1]))
    for polygon in shape.each():
        sketch.shape("Activ", polygon, cell)
        sketch.shape("Metal1", polygon, cell)
    if kind == "ptap":
        for polygon in (db.Region(outer.enlarged(100, 100)) - db.Region(inner.enlarged(-100, -100))).each():
            sketch.shape("pSD", polygon, cell)
    center = outer.bottom + width // 2
    for x in range(inner.left + 200, inner.right - 200, 1000) if contacts else ():
        sketch.box("Cont", x - 80, center - 80, x + 80, center + 80, cell)
    return outer


def pair(folder, shift=0, start=True, end=True, contacts=True):
    sketch = Sketch("pair")
    fingers = [VSS_DUMMY] * start + [B, B, A, B, B] + [VSS_DUMMY] * end
    area = row(sketch, fingers, shifts={2 + start: shift})
    ring(sketch, area, contacts=contacts)
    return sketch.write(folder)


def mirror(folder, diode_first=True):
    diode, out0, out1 = ("in", "in", "VSS"), ("in", "out0", "VSS"), ("in", "out1", "VSS")
    if diode_first:
        middle = [diode, out0, out1, out1, out0, diode]
    else:
        middle = [out0, out1, diode, diode, out1, out0]
    fingers = [VSS_DUMMY] + middle + [VSS_DUMMY]
    # one finger of out1 moves 20 nm and one of out0 moves 10 nm, so out1 ends 10 nm from the diode
    shifts = {fingers.index(out1): 20, fingers.index(out0): 10}
    sketch = Sketch("mirror")
    ring(sketch, row(sketch, fingers, shifts=shifts))
    return sketch.write(folder)


def nested(folder, open_ring):
    sketch = Sketch("nested")
    area = row(sketch, [VSS_DUMMY, B, A, A, B, VSS_DUMMY])
    ring(sketch, area, cut=(0, 10000) if open_ring == "inner" else None)
    ring(sketch, area, margin=3000, cut=(0, 20000) if open_ring == "outer" else None)
    return sketch.write(folder)


def open_ring(folder, gap):
    sketch = Sketch("open")
    ring(sketch, row(sketch, [VSS_DUMMY, B, A, A, B, VSS_DUMMY]), cut=(1000, 1000 + gap))
    return sketch.write(folder)


def two_groups(folder):
    sketch = Sketch("two")
    first, second = (("g1", "a", "VSS"), ("g1", "b", "VSS")), (("g2", "c", "VSS"), ("g2", "d", "VSS"))
    first = row(sketch, [VSS_DUMMY, *first, *reversed(first), VSS_DUMMY])
    second = row(sketch, [VSS_DUMMY, *second, *reversed(second), VSS_DUMMY], y=4000)
    ring(sketch, first + second)
    return sketch.write(folder)


def pmos_pair(folder, tap):
    sketch = Sketch("pmos_pair")
    left, right = ("g", "da", "VDD"), ("g", "db", "VDD")
    area = row(sketch, [VDD_DUMMY, left, right, right, left, VDD_DUMMY], kind="pmos")
    if tap == "ntap":
        sketch.shape("NWell", area.enlarged(MARGIN + 900, MARGIN + 900))
    else:
        sketch.shape("NWell", area.enlarged(500, 1200))
    ring(sketch, area, kind=tap)
    return sketch.write(folder)


def hierarchy(folder, shift=0):
    sketch = Sketch("top")
    child = sketch.layout.create_cell("pair")
    area = row(sketch, [VSS_DUMMY, B, B, A, B, B, VSS_DUMMY], shifts={3: shift}, cell=child)
    ring(sketch, area, cell=child)
    sketch.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(10000, 5000))))
    return sketch.write(folder)


def ring_only(folder):
    sketch = Sketch("empty")
    ring(sketch, db.Box(0, 0, 5000, 2000))
    return sketch.write(folder)
