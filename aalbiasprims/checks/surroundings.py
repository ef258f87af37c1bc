from collections import Counter
from fractions import Fraction

import klayout.db as db

from aalbiasprims.checks.extract import check_files, group_failures
from aalbiasprims.checks.netlist import device_name

LISTED = 5
SIDES = {"x": ("left", "right"), "y": ("bottom", "top")}


class Undefined(Exception):
    pass


def channel(extraction, finger):
    """Channel axis of a finger, its gate box and the box of its rectangular Activ island."""
    gate = finger.polygon.bbox()
    islands = list(extraction.activ.interacting(db.Region(finger.polygon)).each())
    if len(islands) != 1:
        raise Undefined(f"gate at {gate} lies on {len(islands)} Activ islands")
    island = islands[0]
    if not island.is_box():
        raise Undefined(f"the Activ island at {island.bbox()} is not a rectangle")
    island = island.bbox()
    along_x = island.left < gate.left or island.right > gate.right
    along_y = island.bottom < gate.bottom or island.top > gate.top
    if along_x == along_y:
        raise Undefined(f"the gate at {gate} has no single channel direction in its island at {island}")
    return ("x" if along_x else "y"), gate, island


def span(box, axis):
    return (box.left, box.right) if axis == "x" else (box.bottom, box.top)


def across(box, axis):
    return span(box, "y" if axis == "x" else "x")


def surrounding(axis, gate, island):
    low, high = span(gate, axis)
    island_low, island_high = span(island, axis)
    return tuple(sorted((low - island_low, island_high - high)))


def per_finger(pairs):
    counts = Counter(pairs)
    return {pair: Fraction(count, len(pairs)) for pair, count in sorted(counts.items())}


def describe(shares):
    return ", ".join(f"{first}/{second} nm x {share}" for (first, second), share in shares.items())


def listed(name, messages):
    if len(messages) > LISTED:
        return messages[:LISTED] + [f"{name}: and {len(messages) - LISTED} more like these"]
    return messages


def neighbours(extraction, finger, axis):
    """Edge-to-edge distance to the nearest MOS gate below and above the finger along the channel."""
    gate = finger.polygon.bbox()
    low, high = span(gate, axis)
    across_low, across_high = across(gate, axis)
    below = above = None
    for other in extraction.fingers:
        box = other.polygon.bbox()
        other_low, other_high = across(box, axis)
        if other is finger or min(across_high, other_high) <= max(across_low, other_low):
            continue
        start, end = span(box, axis)
        if end <= low and (below is None or low - end < below):
            below = low - end
        if start >= high and (above is None or start - high < above):
            above = start - high
    return below, above


def check_group(extraction, kind, gate, group):
    name = f"cell {extraction.cell}: {kind} group {gate}"
    shapes, undefined = {}, {}
    for device, fingers in group.items():
        for finger in fingers:
            try:
                shapes[id(finger)] = channel(extraction, finger)
            except Undefined as error:
                undefined.setdefault(str(error), []).append(device_name(device))
    if undefined:
        return listed(name, [f"{name}: SA and SB of {', '.join(sorted(set(devices)))} are undefined, {reason}"
                             for reason, devices in undefined.items()])

    failures = []

    # diffusion lengths per finger of each device
    shares = {device: per_finger([surrounding(*shapes[id(finger)]) for finger in fingers])
              for device, fingers in group.items()}
    # the first device of the most common share is the reference
    counts = Counter(tuple(share.items()) for share in shares.values())
    reference = max(shares, key=lambda device: counts[tuple(shares[device].items())])
    for device, share in shares.items():
        if share != shares[reference]:
            failures.append(f"{name}: {device_name(device)} takes SA/SB {describe(share)} per finger, "
                            f"{device_name(reference)} takes {describe(shares[reference])}")

    # gate neighbours along the channel
    spacings, lonely = [], []
    for device, fingers in group.items():
        for finger in fingers:
            axis = shapes[id(finger)][0]
            where = f"{device_name(device)} finger at {finger.polygon.bbox()}"
            for side, distance in zip(SIDES[axis], neighbours(extraction, finger, axis)):
                if distance is None:
                    lonely.append(f"{name}: {where} has no gate on its {side}")
                else:
                    spacings.append((distance, where, side))
    failures += listed(name, lonely)
    counts = Counter(distance for distance, _, _ in spacings)
    if counts:
        # most common spacing, a tie goes to the smaller
        usual = max(counts, key=lambda distance: (counts[distance], -distance))
        odd = [f"{name}: {where} has the gate on its {side} {distance} nm away, the group's usual spacing is "
               f"{usual} nm ({counts[usual]} of {len(spacings)})"
               for distance, where, side in spacings if distance != usual]
        failures += listed(name, odd)
    return failures


def check(paths, netlist=None, notes=None):
    return check_files(paths, lambda extractions: group_failures(extractions, check_group), netlist, notes=notes)
