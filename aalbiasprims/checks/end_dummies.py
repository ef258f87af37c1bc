from collections import Counter
from functools import partial

from aalbiasprims.checks import guard_rings
from aalbiasprims.checks.extract import check_files, row_end_failures, rows
from aalbiasprims.checks.netlist import device_name
from aalbiasprims.checks.surroundings import Undefined, channel


def usual(spaces):
    """The most common space, a tie going to the smaller, and how often it occurs.

    A tie is named in the count, since either end of a row of two spaces can then be the one off.
    """
    counts = Counter(spaces)
    space = max(counts, key=lambda value: (counts[value], -value))
    tied = sorted(value for value in counts if value != space and counts[value] == counts[space])
    return space, f"{counts[space]} of {len(spaces)}" + "".join(f", as often as {value} nm" for value in tied)


def across(box):
    return f"x={box.left}..{box.right}"


def tally_failures(name, noun, expected, active, drawn, describe):
    """A failure for each kind with active devices and no dummy line, and for each count of dummies that
    differs between layout and netlist, the counts keyed by tuples that start with the kind."""
    failures = [f"{name}: the netlist has {kind} {noun} and no {kind} dummy line"
                for kind in sorted(active - {key[0] for key in expected})]
    for key in sorted(set(expected) | set(drawn)):
        if drawn[key] != expected[key]:
            failures.append(f"{name}: {drawn[key]} {describe(key)} in the layout and {expected[key]} in the netlist")
    return failures


def count_failures(extraction, units):
    name = f"cell {extraction.cell}"
    subckt = extraction.subckt

    # mos fingers by kind and diffusion net
    expected, active = Counter(), set()
    for (kind, _, (first, second)), count in subckt.fingers.items():
        if first == second:
            expected[(kind, first)] += count
        else:
            active.add(kind)
    drawn = Counter((finger.kind, finger.source) for finger in extraction.fingers if finger.dummy)
    failures = tally_failures(name, "devices", expected, active, drawn,
                              lambda key: f"{key[0]} dummy fingers on {key[1]}")

    # resistor units by model
    expected, active = Counter(), set()
    for (_, model, (first, second)), count in subckt.units.items():
        if first == second:
            expected[(model,)] += count
        else:
            active.add(model)
    drawn = Counter((unit.model,) for unit in units if unit.dummy)
    failures += tally_failures(name, "units", expected, active, drawn, lambda key: f"{key[0]} dummy units")
    return failures


def mos_row_failures(extraction, span, row):
    """Dummies at both ends of a row and of each of its islands, each at the row's usual gate space."""
    name = f"cell {extraction.cell}: row y={span[0]}..{span[1]}"
    failures = row_end_failures(extraction.cell, span, row)

    islands = {}
    for finger in row:
        try:
            axis, gate, island = channel(extraction, finger)
        except Undefined as error:
            # once for an island, not for each of its gates
            if f"{name}: {error}" not in failures:
                failures.append(f"{name}: {error}")
            continue
        if axis != "x":
            failures.append(f"{name}: the gate at {gate} has its channel along y, across the row")
            continue
        islands.setdefault((island.left, island.right), []).append(finger)

    spaces = {place: [second.polygon.bbox().left - first.polygon.bbox().right
                      for first, second in zip(fingers, fingers[1:])]
              for place, fingers in islands.items()}
    every = [space for values in spaces.values() for space in values]
    if every:
        usual_space, share = usual(every)

    for (left, right), fingers in sorted(islands.items()):
        where = f"island x={left}..{right}"
        gaps = spaces[(left, right)]
        for end, finger, outer in (("start", fingers[0], 0), ("end", fingers[-1], -1)):
            box = finger.polygon.bbox()
            if not finger.dummy:
                # a row's own ends are judged above
                if finger is not (row[0] if end == "start" else row[-1]):
                    failures.append(f"{name}: {where} has no dummy at its {end} (gate at {across(box)} of "
                                    f"{device_name(finger.device)})")
            elif len(fingers) == 1:
                failures.append(f"{name}: {where} holds one gate, a dummy, so its space can't be judged")
                break
            elif gaps[outer] != usual_space:
                failures.append(f"{name}: the dummy at {across(box)} at the {end} of {where} is {gaps[outer]} nm "
                                f"from the next gate inward, the row's usual gate space is {usual_space} nm "
                                f"({share})")
    return failures


def resistor_row_failures(cell, span, row):
    """Dummy units at both ends of a row, each at the row's usual body space."""
    name = f"cell {cell}: resistor row y={span[0]}..{span[1]}"
    failures = []
    for end, unit in (("start", row[0]), ("end", row[-1])):
        if not unit.dummy:
            failures.append(f"{name} has no dummy at its {end} ({unit.model} unit at {across(unit.body.bbox())})")
    if len(row) == 1:
        if row[0].dummy:
            failures.append(f"{name} holds one unit, a dummy, so its space can't be judged")
        return failures

    boxes = [unit.body.bbox() for unit in row]
    spaces = [second.left - first.right for first, second in zip(boxes, boxes[1:])]
    usual_space, share = usual(spaces)
    for end, unit, space in (("start", row[0], spaces[0]), ("end", row[-1], spaces[-1])):
        if unit.dummy and space != usual_space:
            failures.append(f"{name}: the dummy at {across(unit.body.bbox())} at its {end} is {space} nm from "
                            f"the next body, the row's usual body space is {usual_space} nm ({share})")
    return failures


def check_cells(cells):
    failures = []
    judged = 0
    for extraction, units in cells:
        if extraction.subckt is not None:
            failures += count_failures(extraction, units)
            judged += bool(extraction.subckt.fingers or extraction.subckt.units)
        for span, row in rows(extraction.fingers).items():
            failures += mos_row_failures(extraction, span, row)
        for span, row in rows(units, box=lambda unit: unit.body.bbox()).items():
            failures += resistor_row_failures(extraction.cell, span, row)
    if not judged:
        failures.append("the netlist lists no MOS device or resistor unit of any cell in the layout, so no array "
                        "can be judged")
    return failures


def check(paths, netlist=None):
    return check_files(paths, check_cells, netlist, loader=partial(guard_rings.load, every_device=True))
