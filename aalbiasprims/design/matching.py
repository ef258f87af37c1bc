import math
import re

from ..tech import MODELS, kit_root
from . import ngspice


def mismatch_file():
    return kit_root() / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def coefficients(kind, path=None):
    """Threshold (V um) and current-factor (um) sigmas of one device, from the kit's mismatch file."""
    if kind not in MODELS:
        raise ValueError(f"kind: {kind!r} is not nmos or pmos")
    text = (path or mismatch_file()).read_text()
    values = {}
    for name in ("delvto", "factuo"):
        key = f"sg13g2_lv_{kind}_{name}_mm"
        match = re.search(rf"^\.param\s+{key}\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{key} is not in {path or mismatch_file()}")
        values[name] = float(match.group(1))
    return values["delvto"], values["factuo"]


def three_sigma_pct(kind, gm_over_id, area_um2, path=None):
    """Three sigma of the current difference of two devices of one gate area, over their mean, in %."""
    if area_um2 <= 0 or gm_over_id <= 0:
        raise ValueError("area and gm/Id must be positive")
    threshold, factor = coefficients(kind, path)
    one = math.hypot(gm_over_id * threshold, factor) / math.sqrt(area_um2)
    return 300 * math.sqrt(2) * one


def gm_over_id(kind, width, length, fingers, current):
    """gm/Id of a diode-connected device at the typical corner, from two nearby ngspice points."""
    model = MODELS[kind]
    low, high = current * 0.99, current * 1.01
    if kind == "nmos":
        devices = f"xm d d 0 0 {model} w={width}u l={length}u ng=1 m={fingers}\nid vdd d dc {low}"
        voltage = "v(d)"
    else:
        devices = f"xm d d vdd vdd {model} w={width}u l={length}u ng=1 m={fingers}\nid d 0 dc {low}"
        voltage = "(v(vdd)-v(d))"
    deck = f"""gm/Id of one device
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
{devices}
.control
dc id {low} {high} {(high - low) / 2}
let vgs = {voltage}
let vlow = vgs[0]
let vhigh = vgs[2]
let gmid = ln({high / low}) / (vhigh - vlow)
print gmid
print vlow
.endc
.end
"""
    figures = ngspice.run(deck)
    if "gmid" not in figures:
        raise RuntimeError("ngspice printed no gm/Id")
    return figures["gmid"], figures["vlow"]
