from itertools import combinations

from aalbiasprims.checks.extract import check_files, group_failures, row_end_failures, rows
from aalbiasprims.checks.netlist import device_name
from aalbiasprims.tech import grid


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


def check_group(extraction, kind, gate, group):
    name = f"cell {extraction.cell}: {kind} group {gate}"
    failures = []
    for device, fingers in group.items():
        expected = extraction.subckt.fingers[device]
        if len(fingers) != expected:
            failures.append(f"{name}: {device_name(device)} has {len(fingers)} fingers in the layout "
                            f"and {expected} in the netlist")

    # half a grid step, so any offset a drawing on the grid can make fails
    tolerance = grid() / 2
    centers = {device: centroid(fingers) for device, fingers in group.items()}
    offsets = {(first, second): (centers[second][0] - centers[first][0], centers[second][1] - centers[first][1])
               for first, second in combinations(centers, 2)}
    (first, second), (dx, dy) = max(offsets.items(), key=lambda item: max(map(abs, item[1])))
    if abs(dx) >= tolerance or abs(dy) >= tolerance:
        failures.append(f"{name}: centroid of {device_name(second)} is off by dx={dx:.2f} nm, dy={dy:.2f} nm "
                        f"from {device_name(first)}, the limit is under {tolerance:g} nm")
    return failures


def check_cells(extractions):
    failures = group_failures(extractions, check_group)
    for extraction in extractions:
        for span, row in rows(extraction.fingers).items():
            failures += row_end_failures(extraction.cell, span, row)
    return failures


def check(paths, netlist=None, notes=None):
    return check_files(paths, check_cells, netlist, notes=notes)
