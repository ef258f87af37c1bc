import klayout.db as db

from aalbiasprims.checks import netlist as spice
from aalbiasprims.checks.extract import check_files
from aalbiasprims.checks.layout import CheckError, layer, read_gds, region, top_cell
from aalbiasprims.checks.trunk_ties import where
from aalbiasprims.layout import beside_wide, wide_part
from aalbiasprims.tech import METALS, wide_rules


def load(path, netlist=None):
    """Each metal of the flattened layout, and a failure for each port of the subckt with no label on metal."""
    layout = read_gds(path)
    top = top_cell(layout)
    netlist = netlist or spice.netlist_path(path)
    subckts = spice.read(netlist)
    if top.name not in subckts:
        raise CheckError(f"netlist {netlist} has no subckt {top.name}")
    metals = {metal: region(layout, top, metal).merged() for metal in METALS}
    labelled = set()
    for metal in METALS:
        for shape in top.shapes(layer(layout, metal + ".text")).each():
            if not shape.is_text():
                continue
            point = shape.text.position()
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not metals[metal].interacting(spot).is_empty():
                labelled.add(shape.text_string)
    failures = [f"port {port} of subckt {top.name} has no label on metal in the top cell"
                for port in subckts[top.name].ports if port not in labelled]
    if not subckts[top.name].ports:
        failures.append(f"subckt {top.name} of {netlist} has no port")
    return metals, failures


def judge(metals):
    """A failure for each place where a line comes too near a wide one, and one if no line is wide."""
    failures = []
    wide_lines = 0
    for metal in METALS:
        for wide in wide_rules(metal):
            wide_lines += wide_part(metals[metal], wide.width).count()
            places = {}
            for pair in beside_wide(metals[metal], wide).each():
                # the two lines give the same pair from either side
                places.setdefault(pair.bbox(), pair.distance())
            for box, distance in sorted(places.items(), key=lambda item: (item[0].left, item[0].bottom)):
                failures.append(f"{wide.name}: {metal} {distance} nm from a line wider than {wide.width} nm over "
                                f"a run of more than {wide.run} nm at {where(box)}, {wide.space} nm or more is "
                                "needed")
    if not wide_lines:
        failures.append("no metal line is wider than a wide-line rule's width, nothing to judge")
    return failures


def check(paths, netlist=None):
    return check_files(paths, judge, netlist, load)
