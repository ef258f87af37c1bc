import argparse
import math
import re
import sys
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from ..tech import LAYERS, kit_root
from . import ngspice

MATERIALS = ("rppd", "rsil")
TEMPERATURES = (-40, 27, 125)
CORNERS = ("typ", "bcs", "wcs")
ROOM = 27
KELVIN = 273.15
PROBE_CURRENT = 10e-6
TOLERANCE = 0.02


class Candidate(NamedTuple):
    rppd: int
    rsil: int
    ohms: float
    figure: float
    segment: object = None


def models_folder():
    return kit_root() / "libs.tech/ngspice/models"


def magic_folder():
    return kit_root() / "libs.tech/magic"


def _material(material):
    if material not in MATERIALS:
        raise ValueError(f"material: {material!r} is not one of {', '.join(MATERIALS)}")


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{what} {path} is missing")
    return path.read_text()


def corner_library(corner, material, models=None):
    """The kit's resistor library section of one corner, with its includes as absolute paths."""
    _material(material)
    folder = Path(models) if models else models_folder()
    path = folder / "cornerRES.lib"
    text = _read(path, "resistor corner library")
    section = re.search(rf"^\.lib\s+res_{corner}\s*\n(.*?)^\.endl\s+res_{corner}\s*$", text,
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not section:
        raise ValueError(f"{path} has no complete section res_{corner}")
    sheet = rf"^[ \t]*\.param[ \t]+rsh_{material}[ \t]*=[ \t]*[0-9.eE+-]+[ \t]*$"
    if not re.search(sheet, section.group(1), re.MULTILINE):
        raise ValueError(f"section res_{corner} of {path} sets no sheet resistance rsh_{material}")

    # ngspice would look up a relative include on the kit's sourcepath first, and so read the kit's
    # own file in place of a missing or changed one here
    lines, included = [], []
    for line in section.group(1).splitlines():
        include = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if include:
            target = folder / include.group(1)
            included.append((target, _read(target, f"resistor model file (included by res_{corner} in {path})")))
            line = f".include {target}"
        lines.append(line)

    for target, body in included:
        subcircuit = re.search(rf"^\.subckt\s+{material}\s(.*?)^\.ends\s+{material}\s*$", body,
                               re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if subcircuit and re.search(r"\bpostsim\s*=", subcircuit.group(1)):
            return "\n".join(lines)
    raise ValueError(f"no file included by res_{corner} in {path} holds a complete subcircuit "
                     f"{material} with a postsim parameter")


def magic_contact_ohms(path=None):
    """Resistance of one poly contact cut in Magic's default extraction variant."""
    path = Path(path) if path else magic_folder() / "ihp-sg13g2-extract.tech"
    variants = ["*"]
    for line in _read(path, "Magic extraction rules").splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variants = "".join(words[1:]).split(",")
        elif words[:2] == ["contact", "pc"] and ("()" in variants or "*" in variants):
            try:
                return float(words[2]) / 1000
            except (IndexError, ValueError):
                raise ValueError(f"poly contact line in {path} has no resistance: {line.strip()!r}") from None
    raise ValueError(f"{path} gives no poly contact (pc) resistance for the default variant")


def magic_contact_squares(path=None):
    """Border, size and separation (nm) of the cuts that Magic places in a small contact area."""
    path = Path(path) if path else magic_folder() / "ihp-sg13g2-cifout.tech"
    inside = False
    for line in _read(path, "Magic GDS output rules").splitlines():
        words = line.split()
        if words[:1] in (["layer"], ["templayer"]):
            inside = words[:2] == ["layer", "CONT"]
        elif inside and words[:1] == ["squares-grid"]:
            try:
                border, size, separation = (int(word) for word in words[1:4])
            except ValueError:
                break
            if size > 0 and separation > 0:
                return border, size, separation
            break
    raise ValueError(f"{path} gives no squares-grid border, size and separation for layer CONT")


@lru_cache(maxsize=None)
def end_cuts(material, width, length):
    """Cuts that Magic counts in the contact at one end of the kit's PCell unit."""
    _material(material)
    python = kit_root() / "libs.tech/klayout/python"
    for folder in (python, python / "pycell4klayout-api/source/python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    parameters = {"w": f"{width:g}u", "l": f"{length:g}u"}
    if material == "rppd":
        parameters["b"] = "0"
    unit = layout.create_cell(material, "SG13_dev", parameters)
    if unit is None:
        raise RuntimeError(f"the kit's SG13_dev library drew no {material} PCell")
    # Magic puts one cut's resistance in parallel over the cuts that its GDS output would draw in the
    # bar, so a 1 um wide unit has three cuts and 5 Ohm at each end
    border, size, separation = magic_contact_squares()
    step = size + separation
    cuts = 0
    for shape in unit.shapes(layout.layer(*LAYERS["Cont"])).each():
        box = shape.bbox()
        if box.center().y < 0:
            across = (box.width() - 2 * border + separation) // step
            along = (box.height() - 2 * border + separation) // step
            cuts += max(across, 0) * max(along, 0)
    if cuts == 0:
        raise RuntimeError(f"the {material} PCell of {width:g} um by {length:g} um has no contact cut at its end")
    return cuts


def contact_ohms(material, width, length):
    """Resistance that Magic adds to both ends of one extracted unit, without temperature coefficient."""
    return 2 * magic_contact_ohms() / end_cuts(material, width, length)


def _measure(devices, temps, corner, material, models=None):
    library = corner_library(corner, material, models)
    steps = "\n".join(f"option temp={temp}\nop\nlet ohms{index} = v(a)/{PROBE_CURRENT}\nprint ohms{index}"
                      for index, temp in enumerate(temps))
    deck = f"""resistance of one unit
{library}
{devices}
iprobe 0 a dc {PROBE_CURRENT}
.control
{steps}
.endc
.end
"""
    figures = ngspice.run(deck)
    missing = [temp for index, temp in enumerate(temps) if f"ohms{index}" not in figures]
    if missing:
        raise RuntimeError(f"ngspice printed no resistance at {', '.join(f'{temp} C' for temp in missing)} "
                           f"({corner})")
    return [figures[f"ohms{index}"] for index in range(len(temps))]


def _unit_runs(material, width, length, temps, corner, extracted, models):
    _material(material)
    if width <= 0 or length <= 0:
        raise ValueError("width and length must be positive")
    bends = " b=0" if material == "rppd" else ""
    device = f"xr a 0 0 {material} w={width:g}u l={length:g}u{bends} m=1 postsim={int(extracted)}"
    ohms = _measure(device, temps, corner, material, models)
    if extracted:
        contacts = contact_ohms(material, width, length)
        ohms = [value + contacts for value in ohms]
    return ohms


def unit_ohms(material, width, length, temp, corner="typ", extracted=True, models=None):
    """Resistance of one unit (um) at one temperature and resistor corner, as extracted unless told."""
    return _unit_runs(material, width, length, [temp], corner, extracted, models)[0]


def unit_table(material, width, length, temps=TEMPERATURES, corners=CORNERS, extracted=True, models=None):
    """Resistance of one unit by (temperature, corner), one ngspice run per corner."""
    table = {}
    for corner in corners:
        for temp, ohms in zip(temps, _unit_runs(material, width, length, temps, corner, extracted, models)):
            table[(temp, corner)] = ohms
    return table


def netlist_ohms(path, cell, temps=TEMPERATURES, corner="typ", models=None):
    """Resistance between the two ports of an extracted resistor cell, one ngspice run."""
    text = _read(path, "extracted netlist")
    if not re.search(rf"^\.subckt\s+{cell}\s+\S+\s+\S+\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise ValueError(f"{path} has no subcircuit {cell} with two ports")
    used = re.search(rf"^x\S*(?:\s+\S+){{3}}\s+({'|'.join(MATERIALS)})\s", text, re.IGNORECASE | re.MULTILINE)
    if not used:
        raise ValueError(f"{path} holds no {' or '.join(MATERIALS)} unit")
    material = used.group(1).lower()
    return _measure(f".include {Path(path).resolve()}\nxcell a 0 {cell}", temps, corner, material, models)


def _checked(table, name, points):
    values = {}
    for point in points:
        if point not in table:
            raise ValueError(f"the {name} table has no point at {point[0]} C, {point[1]}")
        value = table[point]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} table holds {value!r} at {point[0]} C, {point[1]}")
        values[point] = float(value)
    return values


def current_spread(table):
    """Greatest over least of the weak-inversion current figure T/R over the points of a table."""
    figures = [(temp + KELVIN) / ohms for (temp, _), ohms in table.items()]
    if not figures:
        raise ValueError("the table is empty")
    return max(figures) / min(figures)


def box_tc_ppm(table):
    """Box temperature coefficient (ppm/C) of a table of one corner, over its span of temperatures."""
    if len(table) < 2:
        raise ValueError("a box coefficient needs two temperatures or more")
    temps = [temp for temp, _ in table]
    values = list(table.values())
    return (max(values) - min(values)) / min(values) / (max(temps) - min(temps)) * 1e6


def _nearest(fixed_ohms, target_ohm, unit_ohms):
    # half-way ties go to the smaller count
    return max(1, math.ceil((target_ohm - fixed_ohms) / unit_ohms - 0.5))


def _counts(rppd_ohms, rsil_ohms, target_ohm, tolerance):
    if not target_ohm > 0:
        raise ValueError(f"target {target_ohm} Ohm must be positive")
    if not 0 <= tolerance < 1:
        raise ValueError(f"tolerance {tolerance} must lie in [0, 1)")
    found = []
    for rppd in range(1, int((target_ohm * (1 + tolerance) - rsil_ohms) // rppd_ohms) + 1):
        rsil = _nearest(rppd * rppd_ohms, target_ohm, rsil_ohms)
        ohms = rppd * rppd_ohms + rsil * rsil_ohms
        if abs(ohms - target_ohm) <= tolerance * target_ohm:
            found.append((rppd, rsil, ohms))
    return found


def _best(candidates, target_ohm, describe):
    if not candidates:
        raise ValueError(f"no series of at least one unit of each material reaches {target_ohm:g} Ohm "
                         f"within the tolerance ({describe})")
    return min(candidates, key=lambda candidate: (round(candidate.figure, 9), candidate.rppd + candidate.rsil,
                                                  abs(candidate.ohms - target_ohm), candidate.rppd,
                                                  str(candidate.segment)))


def split(rppd, rsil, target_ohm, tolerance=TOLERANCE, temps=TEMPERATURES, corners=CORNERS):
    """Unit counts (n_rppd, n_rsil) near a target at typ and 27 C with the flattest current figure T/R."""
    points = [(temp, corner) for corner in corners for temp in temps]
    if (ROOM, "typ") not in points:
        raise ValueError("the points must include 27 C at typ")
    rppd, rsil = _checked(rppd, "rppd", points), _checked(rsil, "rsil", points)
    candidates = []
    for n_rppd, n_rsil, ohms in _counts(rppd[(ROOM, "typ")], rsil[(ROOM, "typ")], target_ohm, tolerance):
        series = {point: n_rppd * rppd[point] + n_rsil * rsil[point] for point in points}
        candidates.append(Candidate(n_rppd, n_rsil, ohms, current_spread(series)))
    best = _best(candidates, target_ohm, f"{tolerance:.1%}, units {rppd[(ROOM, 'typ')]:.1f} and "
                                         f"{rsil[(ROOM, 'typ')]:.1f} Ohm")
    return (best.rppd, best.rsil), candidates


def least_tc(segments, rsil, target_ohm, tolerance=TOLERANCE, temps=TEMPERATURES):
    """Segment name and counts (segment, n_rppd, n_rsil) of a given total with the least box coefficient at typ.

    segments maps a name (such as the rppd length) to the table of that rppd unit."""
    points = [(temp, "typ") for temp in temps]
    if (ROOM, "typ") not in points:
        raise ValueError("the temperatures must include 27 C")
    if not segments:
        raise ValueError("no rppd segment is given")
    rsil = _checked(rsil, "rsil", points)
    candidates = []
    for segment, table in segments.items():
        rppd = _checked(table, f"rppd {segment}", points)
        for n_rppd, n_rsil, ohms in _counts(rppd[(ROOM, "typ")], rsil[(ROOM, "typ")], target_ohm, tolerance):
            series = {point: n_rppd * rppd[point] + n_rsil * rsil[point] for point in points}
            candidates.append(Candidate(n_rppd, n_rsil, ohms, box_tc_ppm(series), segment))
    best = _best(candidates, target_ohm, f"{tolerance:.1%}")
    return (best.segment, best.rppd, best.rsil), candidates


def format_table(name, table, temps=TEMPERATURES, corners=CORNERS):
    lines = []
    for corner in corners:
        values = " ".join(f"{table[(temp, corner)]:10.1f}" for temp in temps)
        lines.append(f"{name:<34} {corner:<4} {values}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalbiasprims.design.resistor_ratio",
                                     description="Split the core resistor into rppd and rsil units as extracted.")
    parser.add_argument("target", type=float, help="series resistance at typ and 27 C, Ohm")
    parser.add_argument("--rppd", type=float, nargs=2, default=(0.5, 4), metavar=("W", "L"),
                        help="rppd unit width and length, um (default 0.5 4)")
    parser.add_argument("--rsil", type=float, nargs=2, default=(0.5, 40), metavar=("W", "L"),
                        help="rsil unit width and length, um (default 0.5 40)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help=f"largest relative distance of the total from the target (default {TOLERANCE})")
    arguments = parser.parse_args(argv)

    tables = {}
    heading = " ".join(f"{temp:>8} C" for temp in TEMPERATURES)
    print(f"{'unit, Ohm':<34} {'':<4} {heading}")
    for material in ("rsil", "rppd"):
        width, length = getattr(arguments, material)
        for extracted in (False, True):
            table = unit_table(material, width, length, extracted=extracted)
            view = "extracted" if extracted else "schematic"
            for line in format_table(f"{material} {width:g} x {length:g} um {view}", table):
                print(line)
            tables[material, extracted] = table
    print(f"magic poly contact {magic_contact_ohms():g} Ohm per cut, cuts per end: "
          f"rsil {end_cuts('rsil', *arguments.rsil)}, rppd {end_cuts('rppd', *arguments.rppd)}")

    counts, candidates = split(tables["rppd", True], tables["rsil", True], arguments.target, arguments.tolerance)
    print(f"\n{'n_rppd':>6} {'n_rsil':>6} {'ohms':>10} {'spread':>8}")
    for candidate in candidates:
        print(f"{candidate.rppd:>6} {candidate.rsil:>6} {candidate.ohms:>10.1f} {candidate.figure:>8.4f}")
    print(f"\nsplit: {counts[0]} rppd and {counts[1]} rsil units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
