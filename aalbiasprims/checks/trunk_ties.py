from dataclasses import dataclass, field

import klayout.db as db

from aalbiasprims.checks import netlist as spice
from aalbiasprims.checks.extract import check_files
from aalbiasprims.checks.layout import CheckError, layer, read_gds, region, top_cell
from aalbiasprims.layout import VIA_RULES
from aalbiasprims.tech import DBU_UM, METALS, rule

# the metal whose polygons part the cuts of a via layer into ties
PARTING = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal4"}
LEAST_CUTS = 2


@dataclass
class Label:
    name: str
    cell: str
    point: db.Point


@dataclass
class Trunk:
    polygon: db.Polygon
    labels: list
    ties: int = 0

    @property
    def name(self):
        return "/".join(sorted({label.name for label in self.labels}))

    @property
    def cells(self):
        return sorted({label.cell for label in self.labels})


@dataclass
class Flat:
    """The layout flattened from its top cell, with the cell of every cut and Metal3 label."""

    layers: dict = field(default_factory=dict)
    cuts: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    own_labels: dict = field(default_factory=dict)


def where(box):
    centre = box.center()
    return f"({centre.x * DBU_UM:.3f}, {centre.y * DBU_UM:.3f}) um"


def each_shape(layout, top, name):
    """Every shape of a layer below the top cell, with its transformation into the top and its cell."""
    shapes = top.begin_shapes_rec(layer(layout, name))
    while not shapes.at_end():
        yield shapes.shape(), shapes.trans(), shapes.cell().name
        shapes.next()


def flatten(layout):
    top = top_cell(layout)
    flat = Flat()
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", *PARTING):
        flat.layers[name] = region(layout, top, name).merged()
    for name in PARTING:
        flat.cuts[name] = [(shape.polygon.transformed(trans).bbox(), cell)
                           for shape, trans, cell in each_shape(layout, top, name) if not shape.is_text()]
    for shape, trans, cell in each_shape(layout, top, "Metal3.text"):
        if shape.is_text():
            text = shape.text.transformed(trans)
            flat.labels.append(Label(text.string, cell, text.position()))

    # each cell's own labels on every metal, for the ports of its subckt
    for cell in layout.each_cell():
        flat.own_labels[cell.name] = {shape.text_string for metal in METALS
                                      for shape in cell.shapes(layer(layout, metal + ".text")).each()
                                      if shape.is_text()}
    return flat


def trunks_of(flat):
    """Every Metal3 polygon that carries a Metal3 label, and a failure for each label on no Metal3."""
    trunks = [Trunk(polygon, []) for polygon in flat.layers["Metal3"].each()]
    failures = []
    for label in flat.labels:
        under = [trunk for trunk in trunks if trunk.polygon.inside(label.point)]
        if not under:
            place = where(db.Box(label.point, label.point))
            failures.append(f"cell {label.cell}: Metal3 label {label.name} at {place} lies on no Metal3")
        for trunk in under:
            trunk.labels.append(label)
    return [trunk for trunk in trunks if trunk.labels], failures


def parted(cuts, metal, name):
    """Cuts grouped by the metal polygon that each overlaps, and the cuts that overlap none.

    The cuts on one polygon part further into clusters whose neighbours lie no further apart than
    the via layer's spacing rule, so that two ties joined by one polygon are counted apart.
    """
    reach = rule(VIA_RULES[name][1]) // 2 + 1
    groups = []
    for polygon in metal.interacting(cuts).each():
        members = cuts.overlapping(db.Region(polygon))
        for cluster in members.sized(reach).merged().each():
            groups.append((polygon, members.interacting(db.Region(cluster))))
    return groups, cuts.not_overlapping(metal)


def cut_cells(flat, name, cuts):
    boxes = [polygon.bbox() for polygon in cuts.each()]
    return ", ".join(sorted({cell for box, cell in flat.cuts[name] if any(box.overlaps(cut) for cut in boxes)}))


def judge_tie(flat, trunk, name, cuts):
    count = cuts.count()
    if count >= LEAST_CUTS:
        return []
    cells = cut_cells(flat, name, cuts)
    # name the trunk's own cell where the tie is drawn by another, as the tile's are
    owner = "" if set(cells.split(", ")) & set(trunk.cells) else f" of {', '.join(trunk.cells)}"
    return [f"cell {cells}: {name} tie to trunk {trunk.name}{owner} at {where(cuts.bbox())} has {count} cut"
            f"{'' if count == 1 else 's'}, {LEAST_CUTS} or more are needed"]


def loose_cuts(flat, trunk, name, cuts, metal):
    return [f"cell {cut_cells(flat, name, db.Region(polygon))}: {name} cut in trunk {trunk.name} at "
            f"{where(polygon.bbox())} meets no {metal}" for polygon in cuts.each()]


def judge_trunk(flat, trunk):
    """Failures of the ties to one trunk, which are counted on it."""
    inside = db.Region(trunk.polygon)
    lower = flat.layers["Via1"].inside(inside)
    failures = []
    for name in ("Via2", "Via3"):
        groups, loose = parted(flat.layers[name].inside(inside), flat.layers[PARTING[name]], name)
        failures += loose_cuts(flat, trunk, name, loose, PARTING[name])
        for metal, cuts in groups:
            trunk.ties += 1
            failures += judge_tie(flat, trunk, name, cuts)
            if name != "Via2":
                continue

            # Via1 under a tied Metal2 polygon, a tie for each Metal1 polygon below
            lower_groups, lower_loose = parted(lower.inside(db.Region(metal)), flat.layers["Metal1"], "Via1")
            failures += loose_cuts(flat, trunk, "Via1", lower_loose, "Metal1")
            for _, lower_cuts in lower_groups:
                failures += judge_tie(flat, trunk, "Via1", lower_cuts)

    if not trunk.ties:
        failures.append(f"cell {', '.join(trunk.cells)}: trunk {trunk.name} at {where(trunk.polygon.bbox())} has "
                        "no tie in Via2 or Via3")
    return failures


def load(path, netlist=None):
    """The flat layout with the ports of each cell's subckt, and a failure for each port without a label."""
    flat = flatten(read_gds(path))
    netlist = netlist or spice.netlist_path(path)
    subckts = spice.read(netlist)
    if not subckts:
        raise CheckError(f"netlist {netlist} has no subckt")
    failures, ports = [], {}
    for name, subckt in subckts.items():
        if name not in flat.own_labels:
            failures.append(f"subckt {name} of {netlist} has no layout cell {name}")
            continue
        ports[name] = set(subckt.ports)
        for port in subckt.ports:
            if port not in flat.own_labels[name]:
                failures.append(f"cell {name}: port {port} of subckt {name} has no label in the cell")
    return (flat, ports), failures


def check_layout(loaded):
    flat, ports = loaded
    trunks, failures = trunks_of(flat)

    # a port labelled on Metal3 lies on a trunk or fails above, and every trunk needs a tie
    if not any(label.name in ports.get(label.cell, ()) for label in flat.labels):
        failures.append("no port of the netlist is labelled on Metal3 in the layout")
    for trunk in trunks:
        failures += judge_trunk(flat, trunk)
    if not any(trunk.ties for trunk in trunks):
        failures.append("no tie to a trunk in the layout")
    return failures


def check(paths, netlist=None):
    return check_files(paths, check_layout, netlist, load)
