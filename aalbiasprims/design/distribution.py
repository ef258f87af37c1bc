import argparse
import sys
from dataclasses import dataclass

from . import reference
from .matching import three_sigma_pct

# the design aims below the rows' 3 %, since a 40-sample sigma scatters by about 11 %
LIMIT_PCT = 2.5

# the corners at which the mismatch rows are judged
CORNERS = ("tt", "slow", "fast")


@dataclass(frozen=True)
class Pair:
    """Two outputs of one mirror array whose difference a mismatch row holds."""

    name: str
    cell: str
    first: str
    second: str


PAIRS = (
    Pair("nmos outputs", "dist_sink_mirror", "isnk0", "isnk1"),
    Pair("pmos outputs", "dist_source_mirror", "isrc0", "isrc1"),
)

# the stage of the reference's budget that the nmos diode and isnk0 share
SHARED_STAGE = "nmos diode and output"


def devices():
    return [(pair.cell, name) for pair in PAIRS for name in (pair.first, pair.second)]


def pair_rows(figures_by_corner):
    """Each pair's three sigma at its largest gm/Id over the corners, and the area that meets LIMIT_PCT."""
    if not figures_by_corner:
        raise ValueError("no operating point to size from")
    rows = []
    for pair in PAIRS:
        array, _ = reference.device(pair.cell, pair.first)
        area = reference.gate_area(pair.cell, pair.first)
        if reference.gate_area(pair.cell, pair.second) != area:
            raise ValueError(f"{pair.name}: {pair.first} and {pair.second} differ in gate area")
        readings = []
        for corner, figures in figures_by_corner.items():
            for name in (pair.first, pair.second):
                key = f"{pair.cell}_{name}_gmid"
                if key not in figures:
                    raise ValueError(f"{pair.name}: no {key} in the operating point at {corner}")
                readings.append((figures[key], corner))
        gm_over_id, corner = max(readings)
        sigma = three_sigma_pct(array.kind, gm_over_id, area)
        rows.append({"pair": pair.name, "corner": corner, "gm_over_id": gm_over_id, "three_sigma_pct": sigma,
                     "area_um2": area, "least_area_um2": area * (sigma / LIMIT_PCT) ** 2})
    return rows


def shared_least_area(budget_rows):
    """The output area that the reference's share for the nmos diode and isnk0 asks for."""
    stage = next(stage for stage in reference.STAGES if stage.name == SHARED_STAGE)
    row = next((row for row in budget_rows if row["stage"] == SHARED_STAGE), None)
    if row is None:
        raise ValueError(f"the budget has no stage {SHARED_STAGE}")
    ratio = reference.gate_area(stage.cell, stage.second) / reference.gate_area(stage.cell, stage.first)
    return row["least_area_um2"] * ratio


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalbiasprims.design.distribution")
    parser.add_argument("netlist", nargs="?", default="build/spice/bias_tile.spice")
    args = parser.parse_args(argv)
    figures = {corner: reference.operating_point(args.netlist, corner, devices()) for corner in CORNERS}
    rows = pair_rows(figures)
    print(f"{'pair':14} {'corner':7} {'gm/Id':>6} {'area um2':>9} {'3 sigma %':>10} {'least um2':>10}")
    for row in rows:
        print(f"{row['pair']:14} {row['corner']:7} {row['gm_over_id']:6.1f} {row['area_um2']:9.1f} "
              f"{row['three_sigma_pct']:10.2f} {row['least_area_um2']:10.1f}")
    for corner in reference.BUDGET_CORNERS:
        budget = reference.budget(reference.operating_point(args.netlist, corner))
        print(f"isnk0 for the reference's {SHARED_STAGE} share at {corner}: least {shared_least_area(budget):.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
