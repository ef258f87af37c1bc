from itertools import combinations

from aalbiasprims.checks.extract import device_name, load, matched_groups
from aalbiasprims.checks.layout import per_file
from aalbiasprims.tech import GRID

TOLERANCE = GRID / 2


def ring_moments(points):
    area = moment_x = moment_y = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross
        moment_x += (x0 + x1) * cross
        moment_y += (y0 + y1) * cross
    sign = 1 if area >= 0 else -1
    return sign * area / 2, sign * moment_x / 6, sign * moment_y / 6


def polygon_moments(polygon):
    def points(ring):
        return [(point.x, point.y) for point in ring]

    area, moment_x, moment_y = ring_moments(points(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = ring_moments(points(polygon.each_point_hole(hole)))
        area -= hole_area
        moment_x -= hole_x
        moment_y -= hole_y
    return area, moment_x, moment_y


def centroid(fingers):
    area = moment_x = moment_y = 0.0
    for finger in fingers:
        finger_area, finger_x, finger_y = polygon_moments(finger.polygon)
        area += finger_area
        moment_x += finger_x
        moment_y += finger_y
    return moment_x / area, moment_y / area


def rows(fingers):
    by_row = {}
    for finger in fingers:
        box = finger.polygon.bbox()
        by_row.setdefault((box.bottom, box.top), []).append(finger)
    return {key: sorted(row, key=lambda finger: finger.polygon.bbox().left) for key, row in sorted(by_row.items())}


def check_cell(extraction):
    failures = []
    cell = extraction.cell

    for (kind, gate), group in matched_groups(extraction.fingers).items():
        centers = {device: centroid(fingers) for device, fingers in group.items()}
        offsets = {(first, second): (centers[second][0] - centers[first][0], centers[second][1] - centers[first][1])
                   for first, second in combinations(centers, 2)}
        (first, second), (dx, dy) = max(offsets.items(), key=lambda item: max(map(abs, item[1])))
        if abs(dx) >= TOLERANCE or abs(dy) >= TOLERANCE:
            failures.append(f"cell {cell}: {kind} group {gate}: centroid of {device_name(second)} is off "
                            f"by dx={dx:.2f} nm, dy={dy:.2f} nm from {device_name(first)}")

    for (bottom, top), row in rows(extraction.fingers).items():
        for end, finger in (("start", row[0]), ("end", row[-1])):
            if not finger.dummy:
                box = finger.polygon.bbox()
                failures.append(f"cell {cell}: row y={bottom}..{top} has no dummy at its {end} "
                                f"(gate at x={box.left}..{box.right} of {device_name(finger.device)})")
    return failures


def check(paths):
    def check_file(path):
        return [failure for extraction in load(path) for failure in check_cell(extraction)]

    return per_file(paths, check_file)
