import json
import os
import xml.etree.ElementTree as ElementTree
from collections.abc import Mapping
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

DBU_UM = 0.001

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RAILS = {"nmos": "VSS", "pmos": "VDD", "ptap": "VSS", "ntap": "VDD"}

SI_PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# layer name here: purpose in the kit's layer properties
LAYER_PURPOSES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal2.pin": "Metal2.pin",
    "Metal2.text": "Metal2.text",
    "Via2": "Via2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal3.pin": "Metal3.pin",
    "Metal3.text": "Metal3.text",
    "Via3": "Via3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal4.pin": "Metal4.pin",
    "Metal4.text": "Metal4.text",
    "TEXT": "TEXT.drawing",
    "SalBlock": "SalBlock.drawing",
    "PolyRes": "PolyRes.drawing",
    "EXTBlock": "EXTBlock.drawing",
    "RES": "RES.drawing",
    "HeatRes": "HeatRes.drawing",
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")

# every rule the drawers read, by its name in the kit's DRC deck
DRAWN_RULES = (
    "Act.a", "Act.b", "Gat.a", "Gat.b", "Gat.c",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c1", "M1.e", "M1.e_w", "M1.e_cr", "M1.f", "M1.f_w", "M1.f_cr",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Mn.a", "Mn.b", "Mn.c", "Mn.c1", "Mn.d", "Mn.e", "Mn.e_w", "Mn.e_cr", "Mn.f", "Mn.f_w", "Mn.f_cr",
    "Vn.a", "Vn.b", "Vn.c", "Vn.c1",
    "pSD.c", "pSD.c1", "NW.e",
)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def tech_json():
    return kit_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def layer_properties():
    return kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"


@lru_cache(maxsize=None)
def _tech_params():
    with open(tech_json()) as handle:
        return json.load(handle)["techParams"]


@lru_cache(maxsize=None)
def _kit_layers():
    sources = {}
    for properties in ElementTree.parse(layer_properties()).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.strip().split("@")[0].split("/")
            sources[name.strip()] = (int(number), int(datatype))
    layers = {}
    for name, purpose in LAYER_PURPOSES.items():
        if purpose not in sources:
            raise RuntimeError(f"{purpose} is not in {layer_properties()}")
        layers[name] = sources[purpose]
    return layers


class _Layers(Mapping):
    """(layer, datatype) by name, read from the kit when first asked for."""

    def __getitem__(self, name):
        return _kit_layers()[name]

    def __iter__(self):
        return iter(LAYER_PURPOSES)

    def __len__(self):
        return len(LAYER_PURPOSES)

    def __contains__(self, name):
        return name in LAYER_PURPOSES


LAYERS = _Layers()


def rule_um(name):
    if name not in DRAWN_RULES:
        raise KeyError(f"rule {name} is not one that the drawers read")
    key = name.replace(".", "_")
    params = _tech_params()
    if key not in params:
        raise KeyError(f"rule {name} is not in {tech_json()}")
    return float(params[key])


def rule(name):
    """Rule value in database units (nm)."""
    return int(round(rule_um(name) / DBU_UM))


@dataclass(frozen=True)
class WideRule:
    """A space rule beside a wide line: the least space to a line wider than width, where the two
    run side by side over more than run, in nm."""

    name: str
    width: int
    space: int
    run: int


def wide_rules(metal):
    """The wide-line space rules of a metal layer, by their names in the kit's DRC deck."""
    if metal not in METALS:
        raise KeyError(f"{metal} is not one of {', '.join(METALS)}")
    family = "M1" if metal == "Metal1" else "Mn"
    return tuple(WideRule(f"M{metal[5:]}.{letter}", rule(f"{family}.{letter}_w"), rule(f"{family}.{letter}"),
                          rule(f"{family}.{letter}_cr"))
                 for letter in ("e", "f"))


def space_beside(metal, width):
    """The least space of any line to a line of this width in nm, over a run of any length."""
    plain = rule("M1.b" if metal == "Metal1" else "Mn.b")
    return max([plain] + [wide.space for wide in wide_rules(metal) if width > wide.width])


def _parameter_um(key):
    params = _tech_params()
    if key not in params:
        raise KeyError(f"{key} is not in {tech_json()}")
    text = str(params[key]).strip()
    scale = 1.0
    if text and text[-1] in SI_PREFIXES:
        text, scale = text[:-1], SI_PREFIXES[text[-1]] / 1e-6
    try:
        return float(text) * scale
    except ValueError:
        raise ValueError(f"{key} in {tech_json()} is not a length: {params[key]!r}") from None


@lru_cache(maxsize=None)
def grid():
    """Manufacturing grid in database units."""
    return int(round(_parameter_um("grid") / DBU_UM))


def device_bounds(kind):
    """Least and greatest finger width and length of a MOS kind, in nm."""
    if kind not in MODELS:
        raise KeyError(f"{kind} is not one of {', '.join(MODELS)}")
    return tuple(int(round(_parameter_um(f"{kind}_{bound}") / DBU_UM))
                 for bound in ("minW", "maxW", "minL", "maxL"))


def default_rail(kind):
    return RAILS[kind]


def snap(value, down=False):
    """A length in nm on the manufacturing grid, rounded up unless down is set."""
    step = grid()
    if down:
        return int(value) // step * step
    return -(-int(value) // step) * step


def to_dbu(um, field="value"):
    value = int(round(um / DBU_UM))
    if value % grid() or abs(value * DBU_UM - um) > 1e-9:
        raise ValueError(f"{field}: {um} um is off the {grid()} nm grid")
    return value
