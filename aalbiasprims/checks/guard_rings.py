import klayout.db as db

from aalbiasprims.checks.extract import load, matched_groups
from aalbiasprims.checks.layout import per_file

TAP = {"nmos": "ptap", "pmos": "ntap"}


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
    hole = db.Region(inside[0])
    enclosed = sorted(other for other, other_gates in others.items() if not (other_gates & hole).is_empty())
    if enclosed:
        failures.append(f"{name}: the {tap} ring at {ring.bbox()} also encloses group {', '.join(enclosed)}")
    contacts = extraction.cont & db.Region(ring)
    if (contacts & extraction.metal1).is_empty():
        failures.append(f"{name}: the {tap} ring at {ring.bbox()} has no Cont with Metal1 over it")
    return failures


def check_cell(extraction):
    groups = matched_groups(extraction.fingers)
    regions = {key: gate_region(finger for fingers in group.values() for finger in fingers)
               for key, group in groups.items()}
    failures = []
    for (kind, gate), group in groups.items():
        others = {f"{other_kind} {other_gate}": region for (other_kind, other_gate), region in regions.items()
                  if (other_kind, other_gate) != (kind, gate)}
        failures += check_group(extraction, kind, gate, group, others)
    return failures


def check(paths):
    def check_file(path):
        return [failure for extraction in load(path) for failure in check_cell(extraction)]

    return per_file(paths, check_file)
