import json
import os
from functools import lru_cache
from pathlib import Path

DBU_UM = 0.001
GRID = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "TEXT": (63, 0),
}

METALS = ("Metal1", "Metal2", "Metal3")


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


@lru_cache(maxsize=None)
def _tech_params():
    path = tech_json()
    with open(path) as handle:
        return json.load(handle)["techParams"]


def rule_um(name):
    params = _tech_params()
    if name not in params:
        raise KeyError(f"rule {name} is not in {tech_json()}")
    return float(params[name])


def rule(name):
    """Rule value in database units (nm)."""
    return int(round(rule_um(name) / DBU_UM))


def snap(value):
    """Round a length in nm up to the manufacturing grid."""
    return -(-int(value) // GRID) * GRID


def to_dbu(um, field="value"):
    value = int(round(um / DBU_UM))
    if value % GRID or abs(value * DBU_UM - um) > 1e-9:
        raise ValueError(f"{field}: {um} um is off the {GRID} nm grid")
    return value
