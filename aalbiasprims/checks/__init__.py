from aalbiasprims.checks import centroids, guard_rings, klayout_lvs, lef_pins, surroundings, trunk_ties

CHECKS = {
    "lef_pins": lef_pins.check,
    "centroids": centroids.check,
    "guard_rings": guard_rings.check,
    "surroundings": surroundings.check,
    "klayout_lvs": klayout_lvs.check,
    "trunk_ties": trunk_ties.check,
}

# checks that compare the layout with its SPICE view
READ_NETLIST = ("centroids", "guard_rings", "surroundings", "klayout_lvs", "trunk_ties")


def run(name, paths, **options):
    """Run one check and return its failure messages, an empty list on a pass."""
    if name not in CHECKS:
        raise ValueError(f"unknown check {name!r}, known checks are {', '.join(CHECKS)}")
    try:
        failures = CHECKS[name](list(paths), **options)
    except Exception as error:
        failures = [f"{name} crashed: {type(error).__name__}: {error}"]
    return [" ".join(str(failure).split()) for failure in failures]
