import klayout.db as db

from aalbiasprims.checks.extract import check_files, matched_groups, reached_labels
from aalbiasprims.checks.netlist import device_name

TAP = {"nmos": "ptap", "pmos": "ntap"}

# longest stretch of a ring side without a contact, in nm; the rings are drawn at a 340 nm
# contact pitch, so this passes a contact or two left out but not a side left bare
CONTACT_GAP = 1000


def convex_hull(points):
    points = sorted(set((point.x, point.y) for point in points))
    if len(points) < 3:
        return points

    def cross(origin, a, b):
        return (a[0] - origin[0]) * (b[1] - origin[1]) - (a[1] - origin[1]) * (b[0] - origin[0])

    def half(sequence):
        chain = []
        for point in sequence:
            while len(chain) >= 2 and cross(chain[-2], chain[-1], point) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]

    return half(points) + half(reversed(points))


def hull_contains(polygon, box):
    hull = db.Polygon([db.Point(x, y) for x, y in convex_hull(polygon.each_point_hull())])
    corners = (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom))
    return all(hull.inside(corner) for corner in corners)


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())]


def gate_region(fingers):
    region = db.Region()
    for finger in fingers:
        region.insert(finger.polygon)
    return region


def is_rectangle(points):
    return db.SimplePolygon(list(points)).is_box()


def sides(ring, hole):
    """The four sides of a rectangular ring by name: the band across the ring, and the span along it."""
    outer = ring.bbox()
    return {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, hole.bottom), (hole.left, hole.right), "x"),
        "top": (db.Box(outer.left, hole.top, outer.right, outer.top), (hole.left, hole.right), "x"),
        "left": (db.Box(outer.left, outer.bottom, hole.left, outer.top), (hole.bottom, hole.top), "y"),
        "right": (db.Box(hole.right, outer.bottom, outer.right, outer.top), (hole.bottom, hole.top), "y"),
    }


def check_side(extraction, ring, band, span, axis):
    """Where a side lacks Metal1 or contacts, as a message, or None."""
    start, end = span
    if axis == "x":
        middle = (band.bottom + band.top) // 2
        line = db.Box(start, middle - 1, end, middle + 1)
    else:
        middle = (band.left + band.right) // 2
        line = db.Box(middle - 1, start, middle + 1, end)
    bare = db.Region(line) - extraction.metal1
    if not bare.is_empty():
        box = bare.bbox()
        low, high = (box.left, box.right) if axis == "x" else (box.bottom, box.top)
        return f"has no Metal1 over {axis}={low}..{high}"

    contacts = extraction.cont.inside(extraction.metal1).inside(db.Region(ring)) & db.Region(band)
    centres = sorted((box.center().x if axis == "x" else box.center().y)
                     for box in (polygon.bbox() for polygon in contacts.each()))
    stops = [start] + [min(max(centre, start), end) for centre in centres] + [end]
    gap, first = max((second - first, first) for first, second in zip(stops, stops[1:]))
    if gap > CONTACT_GAP:
        return (f"has no contact under Metal1 over {axis}={first}..{first + gap}, a gap of {gap} nm "
                f"where the limit is {CONTACT_GAP} nm")
    return None


def check_group(extraction, kind, gate, group, others):
    name = f"cell {extraction.cell}: {kind} group {gate}"
    tap = TAP[kind]
    gates = gate_region(finger for fingers in group.values() for finger in fingers)
    area = extraction.activ.interacting(gates).bbox()

    rings = [polygon for polygon in extraction.taps[kind].each() if hull_contains(polygon, area)]
    if not rings:
        return [f"{name}: no {tap} ring around {area}"]
    if len(rings) > 1:
        return [f"{name}: {len(rings)} {tap} rings around {area}, rings must not be nested"]

    ring = rings[0]
    inside = [hole for hole in holes(ring) if (db.Region(area) - db.Region(hole)).is_empty()]
    if not inside:
        return [f"{name}: the {tap} ring at {ring.bbox()} is not closed around {area}"]

    failures = []
    hole = inside[0]
    enclosed = sorted(other for other, other_gates in others.items() if not (other_gates & db.Region(hole)).is_empty())
    if enclosed:
        failures.append(f"{name}: the {tap} ring at {ring.bbox()} also encloses group {', '.join(enclosed)}")

    if not (is_rectangle(ring.each_point_hull()) and is_rectangle(hole.each_point_hull())):
        failures.append(f"{name}: the {tap} ring at {ring.bbox()} is not a rectangle, so its sides can't be checked")
    else:
        for side, (band, span, axis) in sides(ring, hole.bbox()).items():
            problem = check_side(extraction, ring, band, span, axis)
            if problem:
                failures.append(f"{name}: the {side} side of the {tap} ring at {ring.bbox()} {problem}")

    bulks = sorted(set().union(*(extraction.subckt.bulks[device] for device in group)))
    if len(bulks) != 1:
        failures.append(f"{name}: the netlist gives the group's devices bulk nets {', '.join(bulks)}, expected one")
    elif bulks[0] not in reached_labels(extraction, db.Region(ring)):
        failures.append(f"{name}: no metal path from the {tap} ring at {ring.bbox()} to a label {bulks[0]}")
    return failures


def unringed(extraction, kind, fingers):
    holes_of_kind = db.Region()
    for polygon in extraction.taps[kind].each():
        for hole in holes(polygon):
            holes_of_kind.insert(hole)
    return [finger for finger in fingers if not (db.Region(finger.polygon) - holes_of_kind).is_empty()]


def check_cell(extraction):
    groups, failures = matched_groups(extraction)
    regions = {key: gate_region(finger for fingers in group.values() for finger in fingers)
               for key, group in groups.items()}
    for (kind, gate), group in groups.items():
        others = {f"{other_kind} {other_gate}": region for (other_kind, other_gate), region in regions.items()
                  if (other_kind, other_gate) != (kind, gate)}
        failures += check_group(extraction, kind, gate, group, others)

    # fingers outside the groups, which the group checks above do not place
    grouped = {device for group in groups.values() for device in group}
    for kind, tap in TAP.items():
        loose = [finger for finger in extraction.fingers
                 if finger.kind == kind and not finger.dummy and finger.device not in grouped]
        for finger in unringed(extraction, kind, loose):
            failures.append(f"cell {extraction.cell}: {device_name(finger.device)} finger at "
                            f"{finger.polygon.bbox()} is not inside a {tap} ring")
    return failures


def check_cells(extractions):
    failures = []
    for extraction in extractions:
        failures += check_cell(extraction)
    if not any(not finger.dummy for extraction in extractions for finger in extraction.fingers):
        failures.append("no MOS finger that is not a dummy")
    return failures


def check(paths, netlist=None):
    return check_files(paths, check_cells, netlist)
