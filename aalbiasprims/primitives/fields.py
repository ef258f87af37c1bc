import math
import re
from numbers import Integral, Real

from ..tech import to_dbu

SPICE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


def name(value, field):
    if not isinstance(value, str) or not SPICE_NAME.match(value):
        raise ValueError(f"{field}: {value!r} is not a name of a letter followed by letters, digits or '_'")
    return value


def whole(value, field, least=1):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{field}: {value!r} is not a whole number")
    if value < least:
        raise ValueError(f"{field}: {value} is under {least}")
    return int(value)


def length(value, field, least=None, greatest=None):
    """A length in um on the grid, returned in nm, with optional bounds in nm."""
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{field}: {value!r} is not a finite length in um")
    nm = to_dbu(float(value), field)
    if least is not None and nm < least:
        raise ValueError(f"{field}: {value} um is under {least / 1000:g} um")
    if greatest is not None and nm > greatest:
        raise ValueError(f"{field}: {value} um is over {greatest / 1000:g} um")
    return nm


def choice(value, field, choices):
    if value not in choices:
        raise ValueError(f"{field}: {value!r} is not one of {', '.join(map(str, choices))}")
    return value


def outputs(value, count):
    """Output names, out0 onwards when none are given, one for each of count outputs."""
    if not isinstance(value, tuple):
        raise ValueError("outputs: give a tuple of names")
    value = value or tuple(f"out{index}" for index in range(count))
    if len(value) != count:
        raise ValueError(f"outputs: {len(value)} names for {count} outputs")
    for output in value:
        name(output, "outputs")
    return value
