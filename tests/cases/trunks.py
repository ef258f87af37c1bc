import klayout.db as db

from aalbiasprims.tech import LAYERS

from . import Sketch

TRUNK = 620
HEIGHT = 12000
CUT = 190
# cut centres across a trunk, a pair at the arrays' via pitch
CUT_X = (105, 515)
BUS_Y = (1500, 4000)
TRACK_Y = 6500
STRAP_Y = (9000, 11000)
# the second trunk's place, clear of every tie to the first
BARE_X = 3000


def cuts(sketch, layer, y, count, x=0, cell=None):
    for centre in CUT_X[:count]:
        sketch.box(layer, x + centre - CUT // 2, y - CUT // 2, x + centre + CUT // 2, y + CUT // 2, cell)


def trunk(sketch, net, x=0, metal=True, cell=None):
    if metal:
        sketch.box("Metal3", x, 0, x + TRUNK, HEIGHT, cell)
    sketch.label("Metal3", net, x, 0, x + TRUNK, HEIGHT, cell)


def bus_tie(sketch, y, via1, via2, cell=None):
    """A Metal1 bus from the left, up through a Metal2 pad into the trunk."""
    sketch.box("Metal1", -4000, y - 250, TRUNK + 100, y + 250, cell)
    sketch.box("Metal2", -100, y - 250, TRUNK + 100, y + 250, cell)
    cuts(sketch, "Via1", y, via1, cell=cell)
    cuts(sketch, "Via2", y, via2, cell=cell)


def track_tie(sketch, y, via2, metal=True, cell=None):
    """A Metal2 track from a diffusion strip's single Via1 into the trunk, or without the track."""
    sketch.box("Metal1", -3300, y - 1000, -3000, y + 1000, cell)
    sketch.box("Via1", -3245, y - CUT // 2, -3055, y + CUT // 2, cell)
    if metal:
        sketch.box("Metal2", -3400, y - 200, TRUNK + 100, y + 200, cell)
    cuts(sketch, "Via2", y, via2, cell=cell)


def strap_tie(sketch, y, via3, x=0, cell=None):
    sketch.box("Metal4", x - 4000, y - 250, x + TRUNK + 100, y + 250, cell)
    cuts(sketch, "Via3", y, via3, x, cell)


def tied(folder, buses=((2, 2),), tracks=(2,), straps=(2,), ports=("VSS",), bare=None, loose=None,
         track_metal=True):
    """A VSS trunk with ties of the given cut counts, Via1 and Via2 for each bus, Via2 for each track
    and Via3 for each strap, from the bottom up.

    Bare adds a trunk of that net with no tie, and loose a Metal3 label of that net with no Metal3
    under it, each a port of the subckt too. Without track_metal the track's cuts meet no Metal2.
    """
    sketch = Sketch("tied")
    trunk(sketch, "VSS")
    for y, (via1, via2) in zip(BUS_Y, buses):
        bus_tie(sketch, y, via1, via2)
    for via2 in tracks:
        track_tie(sketch, TRACK_Y, via2, track_metal)
    for y, via3 in zip(STRAP_Y, straps):
        strap_tie(sketch, y, via3)
    ports = list(ports)
    if bare:
        trunk(sketch, bare, BARE_X)
        ports.append(bare)
    if loose:
        trunk(sketch, loose, 2 * BARE_X, metal=False)
        ports.append(loose)
    sketch.subckt(ports)
    return sketch.write(folder)


def joined(folder, first, second):
    """Two bus ties to one trunk whose Metal2 pads a bar along the trunk joins into one polygon."""
    sketch = Sketch("joined")
    trunk(sketch, "VSS")
    for y, via2 in zip(BUS_Y, (first, second)):
        bus_tie(sketch, y, 2, via2)
    sketch.box("Metal2", -100, BUS_Y[0], 100, BUS_Y[1])
    sketch.subckt(["VSS"])
    return sketch.write(folder)


def hierarchy(folder, via3=2):
    """A tied trunk in a subcell, and over it a Metal4 track of the top cell with its Via3 tie."""
    sketch = Sketch("top")
    sub = sketch.layout.create_cell("sub")
    trunk(sketch, "VSS", cell=sub)
    bus_tie(sketch, BUS_Y[0], 2, 2, cell=sub)
    shift = db.Vector(1000, 2000)
    sketch.cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(shift)))
    y = STRAP_Y[0] + shift.y
    strap_tie(sketch, y, via3, shift.x)
    sketch.label("Metal4", "VSS", shift.x - 4000, y - 250, shift.x - 3400, y + 250)
    sketch.subckt(["VSS"], sub)
    sketch.subckt(["VSS"])
    return sketch.write(folder)


def untrunked(folder):
    """A port on Metal2 only, so that nothing is a trunk."""
    sketch = Sketch("untrunked")
    sketch.box("Metal2", 0, 0, TRUNK, HEIGHT)
    sketch.label("Metal2", "VSS", 0, 0, TRUNK, HEIGHT)
    sketch.subckt(["VSS"])
    return sketch.write(folder)


def flat(layout, top, name):
    copy = db.Region()
    copy.insert(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return copy


def drop_cut(gds, copy, layer, cut_cell, trunk_cell, net, over=None, side="bottom"):
    """Copy a GDS without one cut of a tie to a trunk, edited in the file.

    The trunk is the Metal3 that carries the label net of trunk_cell, and the tie is the lowest or
    highest pair of cuts of layer that cut_cell draws inside it, over the layer named by over if
    given. The left cut of the pair goes.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    points = []
    texts = top.begin_shapes_rec(layout.layer(*LAYERS["Metal3.text"]))
    while not texts.at_end():
        if texts.cell().name == trunk_cell and texts.shape().text_string == net:
            points.append(texts.shape().text.transformed(texts.trans()).position())
        texts.next()
    assert len(points) == 1, f"{len(points)} labels {net} in {trunk_cell}"
    (trunk_polygon,) = [polygon for polygon in flat(layout, top, "Metal3").merged().each()
                        if polygon.inside(points[0])]

    below = flat(layout, top, over) if over else None
    found = []
    shapes = top.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not shapes.at_end():
        box = shapes.shape().polygon.transformed(shapes.trans()).bbox()
        if (shapes.cell().name == cut_cell and (db.Region(box) - db.Region(trunk_polygon)).is_empty()
                and (below is None or not (db.Region(box) & below).is_empty())):
            found.append((box, shapes.shape()))
        shapes.next()
    assert found, f"no {layer} cut of {cut_cell} in trunk {net}"
    level = (min if side == "bottom" else max)(box.center().y for box, _ in found)
    pair = sorted((item for item in found if item[0].center().y == level), key=lambda item: item[0].left)
    assert len(pair) == 2, f"{len(pair)} {layer} cuts at y = {level} in trunk {net}"

    pair[0][1].delete()
    layout.write(str(copy))
    return copy
