from dataclasses import dataclass, field
from pathlib import Path

from aalbiasprims.checks.layout import CheckError
from aalbiasprims.tech import MODELS

KINDS = {model: kind for kind, model in MODELS.items()}
# every MOS model of the kit, so a line of an unsupported one is refused rather than skipped
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def netlist_path(gds):
    gds = Path(gds)
    return gds.parent.parent / "spice" / (gds.stem + ".spice")


def is_mos_line(words):
    return bool(words) and words[0][0] in "XxMm" and any(word.lower() in MOS_MODELS for word in words)


def device_name(device):
    kind, gate, (first, second) = device
    return f"{kind} ({gate}; {first}, {second})"


@dataclass
class Subckt:
    name: str
    fingers: dict = field(default_factory=dict)
    bulks: dict = field(default_factory=dict)

    def add(self, kind, drain, gate, source, bulk, count):
        device = (kind, gate, tuple(sorted((source, drain))))
        self.fingers[device] = self.fingers.get(device, 0) + count
        self.bulks.setdefault(device, set()).add(bulk)

    def groups(self):
        """Matched groups by (kind, gate), each a dict of device to finger count."""
        groups = {}
        for device, count in self.fingers.items():
            kind, gate, (source, drain) = device
            if source != drain:
                groups.setdefault((kind, gate), {})[device] = count
        return {key: devices for key, devices in groups.items() if len(devices) > 1}


def whole(value, name, number, line):
    try:
        count = int(value)
    except ValueError:
        count = 0
    if count < 1:
        raise CheckError(f"netlist line {number}: {name}={value} is not a whole number: {line}")
    return count


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def parse(text):
    subckts = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CheckError(f"netlist line {number}: .subckt inside subckt {current.name}")
            if len(words) < 2:
                raise CheckError(f"netlist line {number}: .subckt without a name")
            if words[1] in subckts:
                raise CheckError(f"netlist line {number}: subckt {words[1]} is defined twice")
            current = subckts[words[1]] = Subckt(words[1])
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"netlist line {number}: .ends outside a subckt")
            if len(words) > 1 and words[1] != current.name:
                raise CheckError(f"netlist line {number}: .ends {words[1]} closes subckt {current.name}")
            current = None
        elif is_mos_line(words):
            if len(words) < 6 or words[5].lower() not in MOS_MODELS:
                raise CheckError(f"netlist line {number}: not a MOS line of four nets and a model: {line}")
            if words[5].lower() not in KINDS:
                raise CheckError(f"netlist line {number}: model {words[5]} is not one of {', '.join(KINDS)}")
            if current is None:
                raise CheckError(f"netlist line {number}: MOS line outside a subckt: {line}")
            parameters = {}
            for word in words[6:]:
                key, equals, value = word.partition("=")
                if not equals or not value:
                    raise CheckError(f"netlist line {number}: {word!r} is not a parameter: {line}")
                parameters[key.lower()] = value
            count = (whole(parameters.get("m", "1"), "m", number, line)
                     * whole(parameters.get("ng", "1"), "ng", number, line))
            drain, gate, source, bulk = words[1:5]
            current.add(KINDS[words[5].lower()], drain, gate, source, bulk, count)
    if current is not None:
        raise CheckError(f"netlist ends inside subckt {current.name}")
    return subckts


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"netlist {path} unreadable ({error})") from None
    return parse(text)
