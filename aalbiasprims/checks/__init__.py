from aalbiasprims.checks import (centroids, end_dummies, guard_rings, klayout_lvs, lef_pins, surroundings, trunk_ties,
                                 wide_space)

CHECKS = {
    "lef_pins": lef_pins.check,
    "centroids": centroids.check,
    "guard_rings": guard_rings.check,
    "surroundings": surroundings.check,
    "end_dummies": end_dummies.check,
    "klayout_lvs": klayout_lvs.check,
    "trunk_ties": trunk_ties.check,
    "wide_space": wide_space.check,
}

# checks that compare the layout with its SPICE view
READ_NETLIST = ("centroids", "guard_rings", "surroundings", "end_dummies", "klayout_lvs", "trunk_ties",
                "wide_space")

# checks that can pass with a note
NOTING = ("centroids", "surroundings")


def run(name, paths, notes=None, **options):
    """Run one check and return its failure messages, an empty list on a pass.

    A list given as notes takes the check's notes, which never count as failures.
    """
    if name not in CHECKS:
        raise ValueError(f"unknown check {name!r}, known checks are {', '.join(CHECKS)}")
    said = []
    if name in NOTING:
        options["notes"] = said
    try:
        failures = CHECKS[name](list(paths), **options)
    except Exception as error:
        failures = [f"{name} crashed: {type(error).__name__}: {error}"]
    if notes is not None:
        notes += [" ".join(note.split()) for note in said]
    return [" ".join(str(failure).split()) for failure in failures]
