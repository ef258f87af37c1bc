from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

from aalbiasprims.checks.layout import CheckError, layer, read_gds, top_cell
from aalbiasprims.tech import METALS

# statements that carry nothing the pin comparison needs
SKIPPED = {
    "top": {"VERSION", "NAMESCASESENSITIVE", "BUSBITCHARS", "DIVIDERCHAR", "MANUFACTURINGGRID", "CLEARANCEMEASURE"},
    "units": {"DATABASE", "TIME", "CAPACITANCE", "RESISTANCE", "POWER", "CURRENT", "VOLTAGE", "FREQUENCY"},
    "macro": {"CLASS", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "PROPERTY", "SOURCE", "EEQ", "LEQ", "FIXEDMASK"},
    "pin": {"DIRECTION", "USE", "SHAPE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "MUSTJOIN",
            "PROPERTY", "TAPERRULE"},
    "port": {"CLASS"},
}
BLOCKS = {"OBS", "PROPERTYDEFINITIONS", "SITE", "LAYER", "VIA", "VIARULE", "SPACING", "NONDEFAULTRULE"}


def lef_path(gds):
    gds = Path(gds)
    return gds.parent.parent / "lef" / (gds.stem + ".lef")


def statements(text):
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split(";")
        for part in parts[:-1]:
            words = part.split()
            if words:
                yield number, words, True
        if parts[-1].split():
            yield number, parts[-1].split(), False


def micron(word, number):
    try:
        return Decimal(word)
    except InvalidOperation:
        raise CheckError(f"LEF line {number}: {word!r} is not a number") from None


def parse_lef(text, macro_name):
    pins = {}
    scopes = ["top"]
    found = False
    pin = layer_name = current_macro = None
    origin = (Decimal(0), Decimal(0))

    for number, words, closed in statements(text):
        keyword, scope = words[0].upper(), scopes[-1]

        def fail(reason="cannot parse"):
            raise CheckError(f"LEF line {number}: {reason}: {' '.join(words)}")

        if scope == "skip":
            if keyword == "END" and not closed:
                scopes.pop()
            continue

        if keyword == "END" and not closed:
            if scope == "top":
                if words[1:] != ["LIBRARY"]:
                    fail()
                scopes.append("done")
                continue
            if scope == "done":
                fail("text after END LIBRARY")
            expected = {"units": ["UNITS"], "macro": [current_macro], "pin": [pin], "port": []}[scope]
            if words[1:] != expected:
                fail(f"expected END {' '.join(expected)}".rstrip())
            if scope == "pin":
                pin = None
            scopes.pop()
            continue
        if scope == "done":
            fail("text after END LIBRARY")

        if closed and (keyword in SKIPPED[scope] or scope == "pin" and keyword.startswith("ANTENNA")):
            if scope == "units" and keyword == "DATABASE" and (len(words) != 3 or words[1].upper() != "MICRONS"):
                fail()
            if scope == "units" and keyword == "DATABASE":
                micron(words[2], number)
            continue

        if scope == "top" and keyword == "UNITS" and len(words) == 1 and not closed:
            scopes.append("units")
        elif scope == "top" and keyword == "MACRO" and len(words) == 2 and not closed:
            current_macro = words[1]
            found = found or current_macro == macro_name
            scopes.append("macro")
        elif scope in ("top", "macro") and keyword in BLOCKS and not closed:
            scopes.append("skip")
        elif scope == "macro" and keyword == "ORIGIN" and closed and len(words) == 3:
            if current_macro == macro_name:
                origin = (micron(words[1], number), micron(words[2], number))
        elif scope == "macro" and keyword == "PIN" and len(words) == 2 and not closed:
            pin = words[1]
            scopes.append("pin")
            if current_macro == macro_name:
                pins.setdefault(pin, set())
        elif scope == "pin" and keyword == "PORT" and len(words) == 1 and not closed:
            layer_name = None
            scopes.append("port")
        elif scope == "port" and keyword == "LAYER" and closed and len(words) == 2:
            layer_name = words[1]
        elif scope == "port" and keyword == "RECT" and closed and len(words) == 5:
            if layer_name is None:
                fail("RECT before LAYER")
            if current_macro == macro_name:
                pins[pin].add((layer_name, tuple(micron(word, number) for word in words[1:])))
        else:
            fail()

    if scopes[-1] not in ("top", "done"):
        raise CheckError(f"LEF ends inside a {scopes[-1]} block")
    if not found:
        raise CheckError(f"LEF has no MACRO {macro_name}")
    if any(origin):
        raise CheckError(f"MACRO {macro_name} has ORIGIN {origin[0]} {origin[1]}, only ORIGIN 0 0 is supported")
    return pins


def to_database(pins, dbu):
    step = Decimal(str(dbu))
    result = {}
    for name, shapes in pins.items():
        result[name] = set()
        for layer_name, coordinates in shapes:
            values = [value / step for value in coordinates]
            if any(value != value.to_integral_value() for value in values):
                raise CheckError(f"LEF pin {name} has a RECT off the {dbu} um database grid")
            x0, y0, x1, y1 = (int(value) for value in values)
            result[name].add((layer_name, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
    return result


def gds_pins(layout, cell):
    pins = {}
    failures = []
    for metal in METALS:
        shapes = [shape.polygon for shape in cell.shapes(layer(layout, metal + ".pin")).each()
                  if shape.is_box() or shape.is_polygon() or shape.is_path()]
        for text in cell.shapes(layer(layout, metal + ".text")).each():
            if not text.is_text():
                continue
            name, point = text.text_string, text.text_pos
            under = [polygon for polygon in shapes if polygon.inside(point)]
            if len(under) != 1:
                failures.append(f"label {name} on {metal} is over {len(under)} pin shapes, expected one")
            elif not under[0].is_box():
                failures.append(f"label {name} on {metal} is over a pin shape that is not a rectangle")
            else:
                pins.setdefault(name, set()).add((metal, under[0].bbox()))
    return pins, failures


def describe(shapes):
    return ", ".join(f"{metal} {box}" for metal, box in sorted(shapes, key=lambda item: (item[0], str(item[1]))))


def check_file(gds, lef=None):
    layout = read_gds(gds)
    cell = top_cell(layout)
    if cell.name != Path(gds).stem:
        raise CheckError(f"top cell {cell.name} does not match the file name")
    lef = Path(lef) if lef else lef_path(gds)
    if not lef.is_file():
        raise CheckError(f"LEF {lef} not found")
    try:
        text = lef.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"LEF {lef} unreadable ({error})") from None
    lef_pins = to_database(parse_lef(text, cell.name), layout.dbu)
    layout_pins, failures = gds_pins(layout, cell)
    if not lef_pins and not layout_pins and not failures:
        raise CheckError(f"cell {cell.name} has no pins, neither in the LEF nor in the GDS")

    for name in sorted(set(lef_pins) | set(layout_pins)):
        unknown = {metal for metal, _ in lef_pins.get(name, ())} - set(METALS)
        if unknown:
            failures.append(f"LEF pin {name} is on {', '.join(sorted(unknown))}, expected one of {', '.join(METALS)}")
        elif name not in layout_pins:
            failures.append(f"LEF pin {name} has no label in the GDS")
        elif name not in lef_pins:
            failures.append(f"GDS label {name} is not a pin in the LEF")
        elif lef_pins[name] != layout_pins[name]:
            failures.append(f"pin {name}: LEF has {describe(lef_pins[name]) or 'no shapes'}, "
                            f"GDS has {describe(layout_pins[name])}")
    return failures


def check(paths, lef=None):
    paths = [str(path) for path in paths]
    lefs = [path for path in paths if path.lower().endswith(".lef")]
    layouts = [path for path in paths if path not in lefs]
    if lef is not None:
        lefs.append(str(lef))
    if not layouts:
        return ["no GDS file given"]
    if len(lefs) > 1 or (lefs and len(layouts) > 1):
        return ["give one GDS with an explicit LEF"]
    failures = []
    for gds in layouts:
        try:
            failures += [f"{gds}: {message}" for message in check_file(gds, lefs[0] if lefs else None)]
        except CheckError as error:
            failures.append(f"{gds}: {error}")
    return failures
